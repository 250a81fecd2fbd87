#!/usr/bin/env python3
"""Charge pump over the reference's span"""

import argparse
import csv
import io
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/murline.limits.toml"
DECK = ROOT / "benches/pump_span.sp"
PUMP = ROOT / "spice/cp.spice"
CELLS = ["cp_core", "cp_amp", "cp_window", "cp_preset"]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUT = Path("build/pump_span")
DOC = Path("doc/pump_span.md")
TABLE = Path("doc/pump_span.csv")

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
REFERENCES_MA = [0.15, 0.3, 0.45, 0.6, 0.75]
TRIMS = [4, 7, 15]
VCTRL_V = [0.9, 1.05, 1.3, 1.55, 1.7]

# The master's headroom is also swept finely with both switches off, at trim 7 and 1.3 V
SWEEP_MA = (0.1, 0.8, 0.005)

# Devices whose Vds and Vdsat are read, with the switch state they are read in
DEVICES = {
    "master": ("up", "xmr0", "pmos"),
    "cascode": ("up", "xmrc", "pmos"),
    "sink_copy": ("up", "xmr1", "pmos"),
    "up_unit": ("up", "xmp0", "pmos"),
    "dn_unit": ("dn", "xmn0", "nmos"),
}
STATES = {"up": "iup_ua", "dn": "idn_ua"}
POINT = re.compile(r"^pump_(up|dn)\s+(.*)$")
FAILED = re.compile(r"^\s*(Error\b|.*simulation interrupted|.*no simulations run|.*aborted"
                    r"|.*iteration limit|.*timestep too small"
                    r"|.*not available or has zero length)", re.IGNORECASE)


class SpanError(Exception):
    pass


def device_vector(name, quantity):
    _, instance, kind = DEVICES[name]
    return f"@n.xcp.xcore.{instance}.nsg13_hv_{kind}[{quantity}]"


def state_devices(state):
    return [name for name, (where, _, _) in DEVICES.items() if where == state]


def load_corners(names=CORNERS, path=LIMITS):
    """The named sign-off corners from the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpanError(f"cannot read the corners from {path}: {error}") from None
    found = {corner.get("name"): corner for corner in data.get("corner", [])}
    corners = {}
    for name in names:
        corner = found.get(name)
        if corner is None:
            raise SpanError(f"{path} has no corner {name}")
        try:
            corners[name] = {"name": name, "process": str(corner["process"]),
                             "vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
                             "vddl": float(corner.get("params", {})["vddl"]),
                             "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                             "hbt": corner.get("hbt", "typ")}
        except (KeyError, TypeError, ValueError):
            raise SpanError(f"corner {name} in {path} lacks a process, vdd, temp or vddl") \
                from None
    return corners


def header_text(corner):
    """The corner's header as signoff sim writes it."""
    process = corner["process"]
    sections = [("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                ("cornerRES", f"res_{corner['res']}"), ("cornerCAP", f"cap_{corner['cap']}"),
                ("cornerHBT", f"hbt_{corner['hbt']}"), ("cornerDIO", f"dio_{process}")]
    lines = [f"* run at {corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C"]
    lines += [f".lib {MODELS}/{name}.lib {section}" for name, section in sections]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1",
              f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}",
              f".param vddl={corner['vddl']:g}", f'.include "{STDCELLS}"']
    return "\n".join(lines) + "\n"


def spiceinit():
    return spicerun.spiceinit() + "set ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def echo_line(state):
    """The line a point prints: state, reference, trim, vctrl, current, then Vds and Vdsat of
    each device read in that state."""
    names = ["ma", "code", "vc"]
    values = [f"${name}" for name in names] + ["$&current"]
    for name in state_devices(state):
        values += [f"$&{name}_vds", f"$&{name}_vdss"]
    return f"echo pump_{state} " + " ".join(values)


def grid_lines(references, trims, vctrls):
    lines = [f"foreach ma {' '.join(f'{value:g}' for value in references)}",
             "alter Iref dc = $ma*1e-3",
             f"foreach code {' '.join(str(code) for code in trims)}",
             "let c = $code",
             "alter Vs0 dc = c - 2*floor(c/2)",
             "alter Vs1 dc = floor(c/2) - 2*floor(c/4)",
             "alter Vs2 dc = floor(c/4) - 2*floor(c/8)",
             "alter Vs3 dc = floor(c/8)",
             f"foreach vc {' '.join(f'{value:g}' for value in vctrls)}",
             "alter Vc dc = $vc"]
    for state, (up, down, sign) in {"up": (1, 0, ""), "dn": (0, 1, "-")}.items():
        lines += [f"alter Vsu dc = {up}", f"alter Vsd dc = {down}", "op",
                  f"let current = {sign}i(Vc)*1e6"]
        for name in state_devices(state):
            lines += [f"let {name}_vds = {device_vector(name, 'vds')}",
                      f"let {name}_vdss = {device_vector(name, 'vdss')}"]
        lines.append(echo_line(state))
    return lines + ["end", "end", "end"]


def sweep_lines(sweep=SWEEP_MA):
    """A DC sweep of the reference with both switches off, at the deck's trim 7 and 1.3 V."""
    low, high, step = sweep
    vectors = [device_vector(name, quantity) for name in ("master", "cascode")
               for quantity in ("vds", "vdss")]
    return ["set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(vectors),
            f"dc Iref {low:g}m {high:g}m {step:g}m",
            "let master_margin = " + f"{vectors[0]} - {vectors[1]}",
            "let cascode_margin = " + f"{vectors[2]} - {vectors[3]}",
            "wrdata sweep.txt master_margin cascode_margin"]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SpanError(f"unreadable {what}: {text!r}") from None
    if not math.isfinite(value):
        raise SpanError(f"{what} is {text}")
    return value


def parse_points(output):
    """The points a run printed, each with the trouble ngspice reported since the point before."""
    points = []
    trouble = None
    for line in output.splitlines():
        if FAILED.match(line):
            trouble = trouble or line.strip()[:120]
            continue
        match = POINT.match(line.strip())
        if not match:
            continue
        state, fields = match.group(1), match.group(2).split()
        devices = state_devices(state)
        if len(fields) < 3:
            raise SpanError(f"a point with {state} on is not named: {line.strip()[:120]}")
        point = {"state": state, "iref_ma": number(fields[0], "reference"),
                 "trim": int(number(fields[1], "trim")), "vctrl_v": number(fields[2], "vctrl"),
                 "trouble": trouble}
        points.append(point)
        trouble = None

        # A failed op leaves stale or NaN values, which are not read
        if point["trouble"]:
            continue
        if len(fields) != 4 + 2 * len(devices):
            raise SpanError(f"a point with {state} on prints {len(fields)} fields, expected "
                            f"{4 + 2 * len(devices)}: {line.strip()[:120]}")
        point["current_ua"] = number(fields[3], f"{state} current")
        for index, name in enumerate(devices):
            vds = number(fields[4 + 2 * index], f"{name} vds")
            vdss = number(fields[5 + 2 * index], f"{name} vdsat")
            point[f"{name}_vds_v"] = vds
            point[f"{name}_vdsat_v"] = vdss
            point[f"{name}_margin_v"] = vds - vdss
    return points


def mismatch_pct(up, down):
    """UP less DN over their mean, as the cp bench gives it."""
    if up + down <= 0:
        raise SpanError(f"UP {up} uA and DN {down} uA leave no mean current")
    return 200 * (up - down) / (up + down)


def combine(points, corner):
    """One row for each reference, trim and vctrl from its UP and DN points."""
    found = {}
    for point in points:
        key = (point["iref_ma"], point["trim"], point["vctrl_v"])
        if point["state"] in found.setdefault(key, {}):
            raise SpanError(f"{corner}: point {key} {point['state']} appears twice")
        found[key][point["state"]] = point
    rows = []
    for (iref, trim, vctrl), states in found.items():
        row = {"corner": corner, "iref_ma": iref, "trim": trim, "vctrl_v": vctrl}
        missing = [state for state in STATES if state not in states]
        trouble = [states[state]["trouble"] for state in STATES
                   if state in states and states[state]["trouble"]]
        if missing or trouble:
            row["outcome"] = ("missing " + " and ".join(missing) if missing
                              else f"run failed: {trouble[0]}")
            rows.append(row)
            continue
        for state, column in STATES.items():
            row[column] = states[state]["current_ua"]
            for name in state_devices(state):
                for quantity in ("vds_v", "vdsat_v", "margin_v"):
                    row[f"{name}_{quantity}"] = states[state][f"{name}_{quantity}"]
        row["mismatch_pct"] = mismatch_pct(row["iup_ua"], row["idn_ua"])
        row["outcome"] = "measured"
        rows.append(row)
    return rows


def check_grid(rows, corner, references, trims, vctrls):
    keys = {(row["iref_ma"], row["trim"], row["vctrl_v"]) for row in rows}
    wanted = {(iref, trim, vctrl) for iref in references for trim in trims for vctrl in vctrls}
    if keys != wanted:
        lost = sorted(wanted - keys)
        extra = sorted(keys - wanted)
        raise SpanError(f"{corner}: the run printed {len(keys)} points for a grid of "
                        f"{len(wanted)}" + (f", none for {lost[0]}" if lost else "")
                        + (f", an unexpected {extra[0]}" if extra else ""))


def saturated_ranges(currents, margins):
    """The ranges of current over which a margin is not negative, each end interpolated to the
    zero crossing; an end at the first or last current means the range runs on past it."""
    if len(currents) != len(margins) or not currents:
        raise SpanError("a saturation search needs one margin for each current")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise SpanError("the currents of a saturation search must rise")
    ranges = []
    start = currents[0] if margins[0] >= 0 else None
    for index in range(1, len(currents)):
        before, after = margins[index - 1], margins[index]
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        crossing = currents[index - 1] + share * (currents[index] - currents[index - 1])
        if after < 0:
            ranges.append((start, crossing))
        else:
            start = crossing
    if margins[-1] >= 0:
        ranges.append((start, currents[-1]))
    return ranges


def leaves_saturation(currents, margins):
    """The first current at which a margin falls through zero, None where it never does, and
    the first current where the margin starts negative."""
    ranges = saturated_ranges(currents, margins)
    if not ranges or ranges[0][0] != currents[0]:
        return currents[0]
    if ranges[0][1] == currents[-1]:
        return None
    return ranges[0][1]


def worst_mismatch(rows):
    """The measured row of largest mismatch magnitude for each corner and reference."""
    worst = {}
    for row in rows:
        if row.get("outcome") != "measured":
            continue
        key = (row["corner"], row["iref_ma"])
        if key not in worst or abs(row["mismatch_pct"]) > abs(worst[key]["mismatch_pct"]):
            worst[key] = row
    return worst


def read_sweep(path):
    try:
        data = measure.read_wrdata(path, ["master_margin", "cascode_margin"], scale="i-sweep")
    except ValueError as error:
        raise SpanError(f"master sweep: {error}") from None
    currents = [value * 1e3 for value in data["i-sweep"]]
    return currents, list(data["master_margin"]), list(data["cascode_margin"])


def sweep_figures(path):
    currents, master, cascode = read_sweep(path)
    return {"master_ma": leaves_saturation(currents, master),
            "cascode_ranges": saturated_ranges(currents, cascode),
            "span_ma": (currents[0], currents[-1])}


def simulate(folder, name, deck, header, cells, control):
    """One ngspice run in folder; its output, exit code and CPU seconds."""
    source = folder / f"{name}.cir"
    source.write_text(deck + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    path = folder / f"{name}.sp"
    path.write_text(spicerun.compose(source, header, [cells]))

    # Line-buffer the output, because ngspice's notes on stderr otherwise split the point lines
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = (folder / f"{name}.log").read_text()
    return output, os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def run_corner(corner, out, cells, deck, references, trims, vctrls):
    """The grid and the master sweep at a corner; its rows, the sweep figures and CPU seconds.

    The sweep runs in an ngspice of its own, because after the grid's operating points its
    first point fails to converge at ss_hot while it converges from a fresh start."""
    name = corner["name"]
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ["grid.log", "sweep.log", "sweep.txt", *folder.glob("retry_*")]:
        (folder / stale).unlink(missing_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    (folder / ".spiceinit").write_text(spiceinit())
    print(f"pump_span: {name} started", flush=True)

    # grid, where a failed point is kept with its reason as long as every point printed
    output, code, grid_seconds = simulate(folder, "grid", deck, header, cells,
                                          grid_lines(references, trims, vctrls))
    try:
        rows = combine(parse_points(output), name)
        check_grid(rows, name, references, trims, vctrls)
    except SpanError as error:
        raise SpanError(f"{error} (ngspice exit {code}; see {folder / 'grid.log'})") from None

    # retry each failed point alone in a fresh run
    retry_seconds = 0.0
    for index, row in enumerate(rows):
        if row["outcome"] == "measured":
            continue
        tag = f"retry_{row['iref_ma']:g}_{row['trim']}_{row['vctrl_v']:g}"
        output, _, used = simulate(folder, tag, deck, header, cells,
                                   grid_lines([row["iref_ma"]], [row["trim"]], [row["vctrl_v"]]))
        retry_seconds += used
        try:
            (again,) = combine(parse_points(output), name)
        except (SpanError, ValueError):
            again = {"outcome": "no point printed"}
        print(f"pump_span: {name} {row['iref_ma']:g} mA trim {row['trim']} "
              f"{row['vctrl_v']:g} V retried: {again['outcome']}", flush=True)
        again["grid"] = row["outcome"]
        if again["outcome"] != "measured":
            again.update({key: row[key] for key in ("corner", "iref_ma", "trim", "vctrl_v")})
        rows[index] = again

    # master sweep
    output, code, sweep_seconds = simulate(folder, "sweep", deck, header, cells, sweep_lines())
    if code != 0 or any(FAILED.match(line) for line in output.splitlines()):
        raise SpanError(f"{name}: the master sweep failed; see {folder / 'sweep.log'}")
    sweep = sweep_figures(folder / "sweep.txt")

    seconds = grid_seconds + retry_seconds + sweep_seconds
    rows.sort(key=lambda row: (row["iref_ma"], row["trim"], row["vctrl_v"]))
    measured = sum(row["outcome"] == "measured" for row in rows)
    print(f"pump_span: {name} {measured} of {len(rows)} points measured, master leaves "
          f"saturation at {cell(sweep['master_ma'], 3)} mA ({seconds:.1f} s)", flush=True)
    return rows, sweep, seconds


def commit_name():
    """Short hash of the checked-out commit, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def prepare(out):
    """The cells and the deck, with the pump's subcircuit at an absolute path."""
    texts = []
    for name in CELLS:
        path = ROOT / "build/netlist" / f"{name}.spice"
        if not path.is_file():
            raise SpanError(f"missing netlist {path}; run make netlists")
        texts.append(path.read_text())
    cells = out / "cells.spice"
    cells.write_text("\n".join(texts))
    for path in (DECK, PUMP):
        if not path.is_file():
            raise SpanError(f"missing {path}")
    deck = DECK.read_text()
    include = ".include ../spice/cp.spice"
    if deck.count(include) != 1:
        raise SpanError(f"{DECK} must include ../spice/cp.spice exactly once")
    return cells, deck.replace(include, f".include {PUMP}")


FIELDS = ["corner", "iref_ma", "trim", "vctrl_v", "iup_ua", "idn_ua", "mismatch_pct",
          "master_vds_v", "master_vdsat_v", "master_margin_v", "cascode_vds_v",
          "cascode_vdsat_v", "cascode_margin_v", "sink_copy_margin_v", "up_unit_margin_v",
          "dn_unit_margin_v", "outcome"]
DIGITS = {"_ua": 3, "_pct": 3, "_v": 4}


def rounded(name, value):
    if isinstance(value, float):
        for suffix, digits in DIGITS.items():
            if name.endswith(suffix):
                return round(value, digits)
    return value


def table_text(rows, commit):
    text = io.StringIO()
    text.write(f"# generated by benches/pump_span.py (make pump_span) from the schematic of "
               f"{commit}\n")
    writer = csv.DictWriter(text, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: rounded(name, row.get(name, "")) for name in FIELDS})
    return text.getvalue()


def cell(value, digits=1, sign=False):
    if value is None:
        return "none"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def saturation_cell(value, span):
    if value is None:
        return f"above {span[1]:g}"
    if value <= span[0]:
        return f"below {span[0]:g}"
    return f"{value:.3f}"


def ranges_cell(ranges, span):
    if not ranges:
        return "nowhere"
    parts = []
    for low, high in ranges:
        low_text = "start" if low == span[0] else f"{low:.3f}"
        high_text = "end" if high == span[1] else f"{high:.3f}"
        parts.append(f"{low_text} to {high_text}")
    return ", ".join(parts)


def master_spreads(rows, floor=0.002):
    """The change of the master's margin with trim and vctrl at each corner and reference,
    where it exceeds floor."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["iref_ma"]), []).append(row["master_margin_v"])
    return {key: max(group) - min(group) for key, group in groups.items()
            if max(group) - min(group) > floor}


def spread_text(measured):
    spreads = master_spreads(measured)
    if not spreads:
        return "These differ by less than 2 mV with trim and vctrl."
    return ("These differ by less than 2 mV with trim and vctrl, except at " + ", ".join(
        f"{corner} and {reference:g} mA ({spread * 1000:.0f} mV)"
        for (corner, reference), spread in spreads.items()) + ".")


def first_negative(rows, corner, column):
    """The lowest reference at a corner where a margin goes negative at any trim and vctrl."""
    found = [row["iref_ma"] for row in rows if row["corner"] == corner and row[column] < 0]
    return min(found, default=None)


def paragraph(text):
    return textwrap.fill(text, width=100)


def listing(parts):
    """Items joined with commas and a final "and"."""
    parts = list(parts)
    if len(parts) < 2:
        return "".join(parts)
    return ", ".join(parts[:-1]) + " and " + parts[-1]


def point_text(row):
    return f"{row['iref_ma']:g} mA, trim {row['trim']} and {row['vctrl_v']:g} V"


def findings(measured, worst, sweeps, corners):
    """The results in sentences, from the measured rows."""
    texts = []
    by_corner = {}
    for (name, _), row in worst.items():
        if name not in by_corner or abs(row["mismatch_pct"]) > abs(by_corner[name]["mismatch_pct"]):
            by_corner[name] = row
    parts = [f"{by_corner[name]['mismatch_pct']:+.1f}% at {name} ({point_text(by_corner[name])})"
             for name in corners if name in by_corner]
    if parts:
        texts.append("The worst mismatch over the span is " + listing(parts) + ".")
    lowest = min((row["iref_ma"] for row in measured), default=None)
    low_rows = [row for row in measured if row["iref_ma"] == lowest]
    if low_rows:
        texts.append(f"At {lowest:g} mA it stays within "
                     f"{max(abs(row['mismatch_pct']) for row in low_rows):.1f}% at every corner, "
                     "trim and vctrl.")
    texts.append("The master MR0 leaves saturation at " + listing(
        f"{saturation_cell(sweeps[name]['master_ma'], sweeps[name]['span_ma'])} mA at {name}"
        for name in corners) + ".")
    parts = []
    for name in corners:
        ranges, span = sweeps[name]["cascode_ranges"], sweeps[name]["span_ma"]
        if ranges and ranges[0][0] > span[0]:
            parts.append(f"below {ranges[0][0]:.3f} mA at {name}")
    if parts:
        texts.append("The cascode MRC is out of saturation at the low end, "
                     + listing(parts) + ".")
    parts = []
    for name in corners:
        first = first_negative(measured, name, "up_unit_margin_v")
        parts.append(f"{first:g} mA at {name}" if first is not None else f"nowhere at {name}")
    texts.append("The UP source's always-on unit MP0 first shows a negative margin, at its "
                 "worst trim and vctrl, at " + listing(parts) + ".")
    case = {row["vctrl_v"]: row for row in measured
            if row["corner"] == "ss_hot" and row["iref_ma"] == 0.3 and row["trim"] == 15}
    if 1.55 in case and 1.7 in case:
        mean = sum(case[1.55][column] for column in STATES.values()) / 2000
        texts.append(f"At ss_hot, trim 15 and the cp bench's 0.3 mA, the mismatch is "
                     f"{case[1.55]['mismatch_pct']:+.1f}% at 1.55 V and "
                     f"{case[1.7]['mismatch_pct']:+.1f}% at 1.7 V, with a mean output of "
                     f"{mean:.2f} mA at 1.55 V.")
    return " ".join(texts)


def summary(rows, sweeps, seconds, corners, references, commit):
    worst = worst_mismatch(rows)
    measured = [row for row in rows if row["outcome"] == "measured"]
    trims = sorted({row["trim"] for row in rows})
    vctrls = sorted({row["vctrl_v"] for row in rows})
    total = sum(seconds.values())
    lines = [
        "# Charge pump over the reference's span",
        "",
        paragraph("The pump copies its reference icp_ref into an UP source and a DN sink, each "
                  "(1 + trim)/8 of icp_ref, through the master MR0 and its cascode MRC. icp_ref "
                  "comes from dl_vi as a copy of the line's tail current, so over the line's "
                  "current law it runs from about 0.14 to 0.73 mA (Design review, section "
                  "\"Review of the line's current law\", finding LB-6), while the cp bench holds "
                  "it at 0.3 mA. This page gives the UP and DN currents over that span with "
                  "icp_ref from an ideal source, and the headroom of the reference mirror."),
        "",
        paragraph("It is generated by `benches/pump_span.py` (`make pump_span`, outside CI) "
                  f"from the schematic of {commit}, and every point is in "
                  "`doc/pump_span.csv`. You can rerun it with `make pump_span`, which took "
                  f"{total / 60:.0f} CPU minutes, two corners at a time."),
        "",
        "## Bench",
        "",
        paragraph("The deck `benches/pump_span.sp` holds the whole cp subcircuit (cp_core, "
                  "cp_amp, cp_window and cp_preset) with the cp bench's supplies, bias, L1 drive "
                  "and trim bits. vctrl is held by an ideal source. Each point is a DC operating "
                  "point with UP on and then one with DN on, as the cp bench measures its pump "
                  "currents. The mismatch is UP less DN over their mean, so it is negative where "
                  "DN is larger. Every corner runs with its sign-off header:"),
        "",
        "| Corner | Process | vdd (V) | Temp (C) | Passives and npn |",
        "|---|---|---|---|---|",
    ]
    for corner in corners.values():
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {corner['res']} |")
    lines += [
        "",
        paragraph(f"The references are {', '.join(f'{value:g}' for value in references)} mA, "
                  f"the trims {', '.join(str(code) for code in trims)} and vctrl "
                  f"{', '.join(f'{value:g}' for value in vctrls)} V."),
        "",
        "## Results",
        "",
        paragraph(findings(measured, worst, sweeps, corners)),
        "",
        "## Worst mismatch",
        "",
        paragraph("The largest mismatch magnitude over the trims and vctrl, in percent, with the "
                  "trim and vctrl where it occurs:"),
        "",
        "| Corner | " + " | ".join(f"{value:g} mA" for value in references) + " |",
        "|---|" + "---|" * len(references),
    ]
    for name in corners:
        cells = []
        for reference in references:
            row = worst.get((name, reference))
            cells.append("none" if row is None else
                         f"{row['mismatch_pct']:+.1f} (trim {row['trim']}, "
                         f"{row['vctrl_v']:g} V)")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Mismatch at trim 15",
        "",
        "The mismatch in percent at the highest trim, where the output currents are largest:",
        "",
        "| Corner | icp_ref (mA) | " + " | ".join(f"{value:g} V" for value in vctrls) + " |",
        "|---|---|" + "---|" * len(vctrls),
    ]
    by_point = {(row["corner"], row["iref_ma"], row["trim"], row["vctrl_v"]): row
                for row in measured}
    for name in corners:
        for reference in references:
            found = [by_point.get((name, reference, 15, vctrl)) for vctrl in vctrls]
            lines.append(f"| {name} | {reference:g} | " + " | ".join(
                cell(row["mismatch_pct"] if row else None, 1, True) for row in found) + " |")

    lines += [
        "",
        "## Reference mirror headroom",
        "",
        paragraph("The margin is Vds less Vdsat, as the PSP model reports them at the operating "
                  "point, for the master MR0 and its cascode MRC. A negative margin means the "
                  "device has left saturation. The crossings come from a DC sweep of icp_ref "
                  f"from {SWEEP_MA[0]:g} to {SWEEP_MA[1]:g} mA in {SWEEP_MA[2] * 1000:g} uA "
                  "steps with both switches off, trim 7 and vctrl at 1.3 V, and a range that "
                  "reaches the sweep's start or end runs on past it. The master's margin at "
                  "each reference is the least over the UP points. " + spread_text(measured)),
        "",
        "| Corner | Master leaves saturation (mA) | Cascode saturated (mA) | "
        + " | ".join(f"Master at {value:g} mA (V)" for value in references) + " |",
        "|---|---|---|" + "---|" * len(references),
    ]
    for name in corners:
        sweep = sweeps[name]
        margins = []
        for reference in references:
            group = [row["master_margin_v"] for row in measured
                     if row["corner"] == name and row["iref_ma"] == reference]
            margins.append(cell(min(group), 3, True) if group else "none")
        lines.append(f"| {name} | {saturation_cell(sweep['master_ma'], sweep['span_ma'])} | "
                     f"{ranges_cell(sweep['cascode_ranges'], sweep['span_ma'])} | "
                     + " | ".join(margins) + " |")

    lines += [
        "",
        "## Output devices",
        "",
        paragraph("The least margin of the UP source's always-on unit MP0 (UP on), the DN "
                  "sink's always-on unit MN0 (DN on) and the sink's reference copy MR1, over the "
                  "trims and vctrl, in volts:"),
        "",
        "| Corner | icp_ref (mA) | UP unit | DN unit | Sink copy |",
        "|---|---|---|---|---|",
    ]
    for name in corners:
        for reference in references:
            group = [row for row in measured
                     if row["corner"] == name and row["iref_ma"] == reference]
            least = [cell(min(row[column] for row in group), 3, True) if group else "none"
                     for column in ("up_unit_margin_v", "dn_unit_margin_v",
                                    "sink_copy_margin_v")]
            lines.append(f"| {name} | {reference:g} | " + " | ".join(least) + " |")

    troubled = [row for row in rows if row.get("grid")]
    lines += ["", "## Convergence", ""]
    if troubled:
        lines += [paragraph("A point whose operating point fails in the grid run is run again "
                            "alone in a fresh ngspice. These points failed in the grid run:"),
                  "", "| Corner | icp_ref (mA) | Trim | vctrl (V) | Grid run | Outcome |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {row['corner']} | {row['iref_ma']:g} | {row['trim']} | "
                  f"{row['vctrl_v']:g} | {row['grid']} | "
                  f"{'measured alone' if row['outcome'] == 'measured' else row['outcome']} |"
                  for row in troubled]
    else:
        lines.append("Every point converged in the grid run and was measured.")

    lines += ["", "## CPU", "",
              f"The grid and the sweep at the {len(seconds)} corners took {total:.0f} CPU "
              "seconds in all:", "", "| Corner | CPU (s) |", "|---|---|"]
    lines += [f"| {name} | {seconds[name]:.1f} |" for name in corners]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", nargs="+", default=CORNERS, choices=CORNERS)
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        corners = load_corners(args.corner)
        cells, deck = prepare(out)
        commit = commit_name()
        print(f"pump_span: {len(corners)} corners, {args.jobs} at a time", flush=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda corner: run_corner(
                corner, out, cells, deck, REFERENCES_MA, TRIMS, VCTRL_V), corners.values()))
        rows = [row for result in results for row in result[0]]
        sweeps = {name: result[1] for name, result in zip(corners, results)}
        seconds = {name: result[2] for name, result in zip(corners, results)}
        text = summary(rows, sweeps, seconds, corners, REFERENCES_MA, commit)
        table = table_text(rows, commit)
    except (SpanError, spicerun.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (ROOT / args.table).write_text(table)
    (ROOT / args.doc).write_text(text)
    failed = sum(row["outcome"] != "measured" for row in rows)
    print(f"pump_span: {len(rows) - failed} of {len(rows)} points measured, "
          f"{sum(seconds.values()):.0f} CPU s; wrote {args.doc} and {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
