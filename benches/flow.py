#!/usr/bin/env python3
"""Flow bench: the logic through the kit's OpenROAD flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "murline_logic"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TIMING_CORNERS = ["slow", "fast"]
POWER_CORNER = "typ"
POWER_PERIOD_NS = 16.0

DRC_LINE = re.compile(r"^(violation type: .+|\t(srcs|comment): .*|\tbbox = .+ on Layer \S+)$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNROUTED_LINE = re.compile(r"^unrouted nets (\d+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


# Report parsers

def parse_drc(text):
    """Violations in the detailed router's final DRC report; an empty report has none."""
    count = 0
    for line in text.splitlines():
        if not DRC_LINE.match(line):
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
        count += line.startswith("violation type:")
    return count


def parse_antennas(text):
    """Net violations of the last antenna check in the route log."""
    found = ANTENNA_LINE.findall(text)
    if not found:
        raise FlowError("the route log holds no antenna check (ANT-0002)")
    return int(found[-1])


def parse_unrouted(text):
    """Count from the report that flow/unrouted.tcl writes after detailed route."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise FlowError(f"the unrouted-net report has {len(lines)} lines, not one")
    match = UNROUTED_LINE.match(lines[0])
    if not match:
        raise FlowError(f"unparsed line in the unrouted-net report: {lines[0]!r}")
    return int(match.group(1))


def check_sta_log(text):
    """Stop on any error or warning that OpenSTA printed."""
    for line in text.splitlines():
        if re.match(r"^\s*(\[?(ERROR|WARNING)|Error|Warning)\b", line):
            raise FlowError(f"OpenSTA reported: {line.strip()}")


def parse_slacks(text):
    """Worst setup (max) and hold (min) slack in ns from the timing log."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        kind = match.group(1)
        if kind in slacks:
            raise FlowError(f"the timing log gives worst slack {kind} twice")
        slacks[kind] = number(match.group(2), f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log gives no worst slack {kind}")
    return slacks["max"], slacks["min"]


def parse_power(text):
    """Total power in mW from report_power's Total row, which is in watts."""
    rows = [line for line in text.splitlines() if line.startswith("Total")]
    if len(rows) != 1:
        raise FlowError(f"the power report has {len(rows)} Total rows, not one")
    match = POWER_LINE.match(rows[0].strip())
    if not match:
        raise FlowError(f"unparsed Total row in the power report: {rows[0]!r}")
    internal, switching, leakage, total = (number(value, "power") for value in match.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power report's Total row does not add up: {rows[0]!r}")
    return total * 1e3


# Flow run

def check_setup():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    libraries = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    needed = [flow_home / "Makefile", FLOW / "config.mk", FLOW / "constraint.sdc", FLOW / "timing.tcl",
              FLOW / "unrouted.tcl"] + [libraries / name for name in LIBERTY.values()]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"missing file {path}")
    return flow_home, {corner: libraries / name for corner, name in LIBERTY.items()}


def clean_environment():
    environment = dict(os.environ)
    # Drop an outer make's flags, so that a `make flow` run stays serial and repeatable.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_flow(flow_home, work):
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            "NUM_CORES=1"]
    environment = clean_environment()
    log_path = work / "make.log"
    with open(log_path, "w") as log:
        for stage in STAGES:
            start = time.monotonic()
            print(f"flow: {stage}", flush=True)
            result = subprocess.run(make + [stage], stdout=log, stderr=subprocess.STDOUT, env=environment)
            if result.returncode != 0:
                raise FlowError(f"make {stage} exited with {result.returncode} (log in {log_path})")
            print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def run_sta(work, results, corner, liberty, power_period=None):
    environment = clean_environment()
    environment.update(MURLINE_RESULTS=str(results), MURLINE_LIBERTY=str(liberty), MURLINE_CORNER=corner)
    if power_period is not None:
        environment["MURLINE_POWER_PERIOD"] = f"{power_period:g}"
    log_path = work / f"sta_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["sta", "-no_splash", "-exit", str(FLOW / "timing.tcl")], stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA exited with {result.returncode} at {corner} (log in {log_path})")
    text = read_text(log_path)
    check_sta_log(text)
    return text


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def measure():
    flow_home, liberty = check_setup()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    design_path = Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / design_path
    reports = work / "reports" / design_path
    logs = work / "logs" / design_path

    # start from an empty work area
    for area in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / area / design_path, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # run the flow
    print(f"flow: {DESIGN} on {PLATFORM}, work area {work}", flush=True)
    run_flow(flow_home, work)
    for name in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    # read the routing reports
    drc = parse_drc(read_text(reports / "5_route_drc.rpt"))
    antennas = parse_antennas(read_text(logs / "5_2_route.log"))
    unrouted = parse_unrouted(read_text(reports / "5_route_unrouted.rpt"))
    print(f"flow: {drc} DRC violations, {antennas} antenna violations, {unrouted} unrouted nets", flush=True)

    # time the routed logic
    setup = []
    hold = []
    for corner in TIMING_CORNERS:
        worst_setup, worst_hold = parse_slacks(run_sta(work, results, corner, liberty[corner]))
        print(f"flow: {corner} setup slack {worst_setup:.4f} ns, hold slack {worst_hold:.4f} ns", flush=True)
        setup.append(worst_setup)
        hold.append(worst_hold)

    # power at the nominal clock
    power = parse_power(run_sta(work, results, POWER_CORNER, liberty[POWER_CORNER], POWER_PERIOD_NS))
    print(f"flow: {POWER_CORNER} power {power:.4f} mW at {POWER_PERIOD_NS:g} ns", flush=True)

    return {
        "violations": drc + antennas + unrouted,
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "power_mw": power,
    }


def main():
    try:
        figures = measure()
    except FlowError as error:
        print(f"error: {error}", flush=True)
        print(f"flow: cpu {cpu_seconds():.0f} s", flush=True)
        return 2
    print(f"violations = {figures['violations']}", flush=True)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}", flush=True)
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}", flush=True)
    print(f"power_mw = {figures['power_mw']:.4f}", flush=True)
    print(f"flow: cpu {cpu_seconds():.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
