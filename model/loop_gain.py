"""Loop gain table from the transistor loop's settling"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.compare import run_codes, run_fallback  # noqa: E402
from model.loop import TRIMS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "model/loop_gain.json"
LIMITS = ROOT / "signoff/murline.limits.toml"
FIGURES = ("loop_gain_measured", "tau_transistor_ns", "bw_transistor_mhz")


class GainError(ValueError):
    pass


def corners(path=LIMITS):
    """Corner names of the specification's limits file."""
    try:
        names = [corner["name"] for corner in tomllib.loads(Path(path).read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise GainError(f"{path} lists no corners ({error})") from None
    if not names:
        raise GainError(f"{path} lists no corners")
    return names


def read_run(text, label):
    """Corner, codes and figures of one loop bench log."""
    try:
        corner, band, trim = run_codes(text)
        fallback = run_fallback(text)
    except ValueError as error:
        raise GainError(f"{label}: {error}") from None
    if fallback:
        raise GainError(f"{label}: the run is in the fallback mode, whose gain the table does not "
                        "hold")
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in FIGURES:
            continue
        if name in found:
            raise GainError(f"{label}: {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise GainError(f"{label}: garbled {name} {value.strip()!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise GainError(f"{label}: garbled {name} {value.strip()!r}")
        found[name] = number
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise GainError(f"{label}: no {', '.join(missing)} in the log")
    drawn = re.findall(r"^drawn_line = (\S+)$", text, re.MULTILINE)
    if len(drawn) > 1 or drawn and drawn[0] not in ("0", "1"):
        raise GainError(f"{label}: garbled drawn_line lines {drawn}")
    return corner, {"band": band, "trim": trim, "loop_gain": round(found["loop_gain_measured"], 4),
                    "tau_transistor_ns": found["tau_transistor_ns"],
                    "bw_transistor_mhz": found["bw_transistor_mhz"],
                    "drawn": bool(drawn) and drawn[0] == "1"}


def by_trim(points):
    """Loop gain at every trim from the measured {trim: gain}, linear between measured trims and
    the nearest measured value outside them."""
    measured = sorted(points.items())
    trims = [trim for trim, _ in measured]
    gains = [gain for _, gain in measured]
    return [float(np.interp(trim, trims, gains)) for trim in range(TRIMS)]


def load(corner, path=TABLE):
    """Loop gain of one corner at every trim, from the committed table."""
    path = Path(path)
    if not path.is_file():
        raise GainError(f"no loop gain table {path}; run model/loop_gain.py")
    try:
        runs = json.loads(path.read_text())["corners"][corner]["trims"]
        points = {int(trim): run["loop_gain"] for trim, run in runs.items()}
    except json.JSONDecodeError as error:
        raise GainError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError):
        raise GainError(f"{path} gives no loop gain by trim for corner {corner}") from None
    if not points:
        raise GainError(f"{path} gives no loop gain by trim for corner {corner}")
    for trim, gain in points.items():
        if not 0 <= trim < TRIMS:
            raise GainError(f"{path}: trim {trim} at {corner} is outside 0 to {TRIMS - 1}")
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not 0.1 <= gain <= 10:
            raise GainError(f"{path}: loop gain {gain!r} at {corner}, trim {trim} is outside "
                            "0.1 to 10")
    return by_trim(points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+",
                        help="loop bench output, one log a corner and trim, on the corner's band")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        names = corners(args.limits)
        runs = {}
        for log in args.logs:
            path = Path(log)
            if not path.is_file():
                raise GainError(f"no loop bench log {path}")
            corner, run = read_run(path.read_text(), str(path))
            corner_runs = runs.setdefault(corner, {})
            if run["trim"] in corner_runs:
                raise GainError(f"{path}: a second log of corner {corner} at trim {run['trim']}")
            bands = {other["band"] for other in corner_runs.values()} | {run["band"]}
            if len(bands) > 1:
                raise GainError(f"{path}: the logs of corner {corner} run bands "
                                f"{', '.join(map(str, sorted(bands)))}, not one")
            corner_runs[run["trim"]] = run
        unknown = sorted(set(runs) - set(names))
        missing = [name for name in names if name not in runs]
        if unknown or missing:
            raise GainError(f"the logs must cover the corners {', '.join(names)} "
                            f"(missing {', '.join(missing) or 'none'}, unknown "
                            f"{', '.join(unknown) or 'none'})")
    except GainError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The line that the runs simulated, which must be the same in every run
    views = {run["drawn"] for corner_runs in runs.values() for run in corner_runs.values()}
    if len(views) != 1:
        print("error: the logs mix runs on the drawn line's extraction and on the line's "
              "schematic", file=sys.stderr)
        return 1
    line = "the drawn line's extraction" if views.pop() else "the line's schematic"

    # write the table
    table = {}
    for name in names:
        table[name] = {"trims": {}}
        for trim in sorted(runs[name]):
            run = runs[name][trim]
            print(f"loop_gain: {name} band {run['band']} trim {trim}: tau "
                  f"{run['tau_transistor_ns']:.2f} ns, loop gain {run['loop_gain']:.4f}, "
                  f"{run['bw_transistor_mhz']:.1f} MHz", flush=True)
            table[name]["band"] = run["band"]
            table[name]["trims"][str(trim)] = {key: run[key] for key in
                                               ("loop_gain", "tau_transistor_ns",
                                                "bw_transistor_mhz")}
    Path(args.table).write_text(json.dumps(
        {"generator": "model/loop_gain.py from the loop bench's output at each corner and trim",
         "source": f"loop bench on {line}, at the corner's band of the codes table",
         "corners": table}, indent=1) + "\n")
    print(f"loop_gain: wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
