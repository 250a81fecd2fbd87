"""Readers of the logic bench's results."""

import json
import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


def read_cases(path):
    """(name, passed) for every case in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuntimeError(f"unreadable results file {path}: {error}") from error
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"a case without a name in {path}")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        cases.append((name, not failed))
    if not cases:
        raise RuntimeError(f"no cases in {path}")
    return cases


def read_lock_time(path):
    """Lock time (us) that one lock-time run wrote, or None when it did not lock."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no lock-time result {path}")
    try:
        record = json.loads(path.read_text())
        value = record["lock_us"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"garbled lock-time result {path}") from error
    if value is None:
        return None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise RuntimeError(f"garbled lock time {value!r} in {path}")
    return float(value)


def read_lock_codes(path):
    """Band and trim at lock that one lock-time run wrote, or None when it did not lock."""
    if read_lock_time(path) is None:
        return None
    record = json.loads(Path(path).read_text())
    codes = []
    for name, top in (("band", 7), ("trim", 15)):
        value = record.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
            raise RuntimeError(f"garbled {name} {value!r} in {path}")
        codes.append(value)
    return tuple(codes)


def worst_lock_time(times):
    """Longest lock time over frequencies; fails when any frequency did not lock."""
    if not times:
        raise ValueError("no lock times")
    missing = [f for f, value in times.items() if value is None]
    if missing:
        raise ValueError("no lock at " + ", ".join(f"{f:g} GHz" for f in sorted(missing)))
    return max(times.values())


def read_unknown_outputs(text):
    """The unknown_outputs figure that the reset test printed."""
    found = re.findall(r"^unknown_outputs = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one unknown_outputs line, found {len(found)}")
    if not found[0].isdigit():
        raise ValueError(f"garbled unknown_outputs value {found[0]!r}")
    return int(found[0])
