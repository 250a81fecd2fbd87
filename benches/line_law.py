#!/usr/bin/env python3
"""Line delay at a fixed tail current"""

import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import line as bench  # noqa: E402
from benches import measure  # noqa: E402
from benches import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/murline.limits.toml"
CONFIG = ROOT / "signoff/murline.toml"
DECK = ROOT / "benches/line_law.sp"
LINE = ROOT / "spice/vcdl.spice"
CELLS = ["dl_replica", "dl_stage", "dl_tap"]
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OUT = Path("build/line_law")
DOC = Path("doc/line_law.md")
TABLE = Path("doc/line_law.csv")

# Each process runs at the supply of the sign-off corner that carries it
PROCESS_CORNERS = {"tt": "tt", "ss": "ss_hot", "ff": "ff_cold"}
TEMPERATURES = [-40, 27, 125]
TAILS_MA = [0.3, 0.4, 0.5, 0.7, 0.9, 1.1, 1.3]
BANDS = [0, 3, 7]
DROPS = [0.9, 1.0, 1.1]
STEPS = 50
EDGE = 25e-12
FIRST_EDGE = 100e-12

# Input period as in the line bench: the band's own delay, held within 1.6 to 2.2 GHz, found
# again at a new period until the two agree. The first try comes from a rough delay at 0.3 mA
# at tt, scaled with the current and the drop, or from the band's last point in the group.
FIRST_DELAY_PS = {0: 520.0, 3: 760.0, 7: 1100.0}
FIRST_CURRENT_MA = 0.3
CURRENT_EXPONENT = -0.6
DROP_EXPONENT = 0.35

# The replica loop rings for about a nanosecond once the line starts to switch, so the edges
# are taken from those that leave tap0 after SETTLE, over EDGES_TAKEN of each direction. A run
# lasts MARGIN times the larger of the period and the delay expected past the last edge taken.
SETTLE = 1.6e-9
EDGES_TAKEN = 2
MARGIN = 1.5

# Start of the load gate in the deck's node set, and the start tried after a failed run. At ss
# and the highest currents vpb sits near 0 V and the operating point fails from the first.
VPB_START = "v(xline.vpb)=0.75"
VPB_LOW_START = "v(xline.vpb)=0.3"

# Flags on the loads and the tail
VPB_FLOOR = 0.3
VCE_FLOOR = 0.3
DROP_EXCESS = 0.01

STAGES = ["tap0"] + [f"ph{k}" for k in range(1, 8)] + ["tap8"]
COLUMNS = ([f"v({stage}_{side})" for stage in STAGES for side in "pn"]
           + ["v(ph4_p)", "v(ph4_n)", "v(xline.xs4.tail)", "v(xline.vpb)", "v(vnt)"])
OP_VALUES = {
    "vpb_v": "v(xline.vpb)",
    "vnt_v": "v(vnt)",
    "tail_v": "v(xline.xs4.tail)",
    "drop_v": "v(vdd25)-v(xline.xrep.ref)",
    "half_drop_v": "v(vdd25)-v(xline.xrep.half)",
    "tail_ma": "@n.xline.xs4.xm3.nsg13_hv_nmos[ids]*1e3",
    "vdss_v": "@n.xline.xs4.xm3.nsg13_hv_nmos[vdss]",
}
FIGURE = re.compile(r"^law_(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class LawError(Exception):
    pass


def figures_of(text):
    """The law_NAME = VALUE lines that a run printed."""
    values = {}
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise LawError(f"unreadable figure law_{name} = {value}") from None
        if not math.isfinite(number):
            raise LawError(f"figure law_{name} is {value}")
        values[name] = number
    return values


def load_corners(path=LIMITS):
    """The corner of each process that the line law runs, from the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LawError(f"cannot read the corners from {path}: {error}") from None
    found = {corner.get("name"): corner for corner in data.get("corner", [])}
    corners = {}
    for process, name in PROCESS_CORNERS.items():
        corner = found.get(name)
        if corner is None:
            raise LawError(f"{path} has no corner {name}")
        if corner.get("process") != process:
            raise LawError(f"corner {name} in {path} is process {corner.get('process')}, "
                           f"expected {process}")
        try:
            vdd = float(corner["vdd"])
            vddl = float(corner.get("params", {})["vddl"])
        except (KeyError, TypeError, ValueError):
            raise LawError(f"corner {name} in {path} lacks a numeric vdd or vddl") from None
        corners[process] = {"name": name, "process": process, "vdd": vdd, "vddl": vddl,
                            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"),
                            "hbt": corner.get("hbt", "typ")}
    return corners


def header_text(corner, temp):
    """The corner's header as signoff sim writes it, at a temperature of its own."""
    process = corner["process"]
    sections = [("cornerMOSlv", f"mos_{process}"), ("cornerMOShv", f"mos_{process}"),
                ("cornerRES", f"res_{corner['res']}"), ("cornerCAP", f"cap_{corner['cap']}"),
                ("cornerHBT", f"hbt_{corner['hbt']}"), ("cornerDIO", f"dio_{process}")]
    lines = [f"* {corner['name']} process at {temp} C"]
    lines += [f".lib {MODELS}/{name}.lib {section}" for name, section in sections]
    lines += [f".include {MODELS}/sg13g2_bondpad.lib", ".option seed=1", f".temp {temp}",
              f".param vdd={corner['vdd']:g}", f".param vddl={corner['vddl']:g}"]
    return "\n".join(lines) + "\n"


def line_text(text):
    """The vcdl subcircuit with dl_vi taken out and vnt and the replica's ibias brought out."""
    edits = [
        (r"^\.subckt vcdl (.*\S)\s*$", r".subckt line_law_line \1 vnt ibias_rep"),
        (r"^Xvi .*\bdl_vi\s*\n", ""),
        (r"^(Xrep vnt )ibias( .*\bdl_replica\s*)$", r"\1ibias_rep\2"),
        (r"^\.ends vcdl\s*$", ".ends line_law_line"),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise LawError(f"the line netlist matches {pattern!r} {count} times, expected once")
    return text


def point_tag(point):
    """File name of a point, without its attempt number."""
    return (f"i{round(point['tail_set_ma'] * 1000):04d}_b{point['band']}"
            f"_r{round(point['drop_scale'] * 100):03d}")


def point_params(point, period):
    band = point["band"]
    return {"itail": f"{point['tail_set_ma']:g}m", "rep": f"{point['drop_scale']:g}",
            "bit0": band & 1, "bit1": (band >> 1) & 1, "bit2": (band >> 2) & 1,
            "per": f"{period * 1e12:.4f}p", "edge": EDGE, "tfirst": FIRST_EDGE}


def stop_time(period, delay):
    """Long enough for EDGES_TAKEN edges of each direction after SETTLE, each given MARGIN
    times the larger of the period and the expected delay to reach tap8."""
    return SETTLE + (EDGES_TAKEN + 0.5) * period + MARGIN * max(period, delay)


def control_lines(tag, period, delay):
    step = period / STEPS
    stop = stop_time(period, delay)
    prints = [f"echo law_{name} = $&{name}" for name in OP_VALUES]
    lets = [f"let {name} = {expression}" for name, expression in OP_VALUES.items()]
    return ["set wr_singlescale", "set wr_vecnames", "set numdgt=10", "op", *lets, *prints,
            f"tran {step / 2 * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p",
            f"wrdata {tag}.txt {' '.join(dict.fromkeys(COLUMNS))}"]


def bench_period(delay):
    """The input period that the line bench gives a band of this delay."""
    return float(np.clip(delay, bench.SHORTEST, bench.LONGEST))


def first_delay(band, tail, drop, last=None):
    """Expected delay of a point, from the band's last point (tail, drop, delay) if any."""
    if last is None:
        last = (FIRST_CURRENT_MA, 1.0, FIRST_DELAY_PS[band] * 1e-12)
    last_tail, last_drop, delay = last
    return delay * (tail / last_tail) ** CURRENT_EXPONENT * (drop / last_drop) ** DROP_EXPONENT


def settling(delays, delay):
    """The line bench's test between two periods: the mean of the rising and falling delays
    may move by at most SETTLED of the delay. Returns the move and whether it passes."""
    move = (delays["rise_moves"] + delays["fall_moves"]) / 2
    return move, abs(move) <= bench.SETTLED * delay


def edge_delays(data, settle=SETTLE, taken=EDGES_TAKEN):
    """Rising and falling tap0 to tap8 delays of the first edges that leave tap0 after
    settle, each direction the mean of taken edges, and the change between its first two."""
    time = data["time"]
    result = {}
    for edge in ("rise", "fall"):
        try:
            chain = [measure.crossings(time, data[f"v({stage}_p)"], data[f"v({stage}_n)"], edge)
                     for stage in STAGES]
            stamps, delays = measure.chain_delays(chain)
        except ValueError as error:
            raise LawError(f"{edge} edges: {error}") from None
        starts = stamps - delays / 2
        chosen = delays[starts >= settle][:taken]
        if chosen.size < taken:
            raise LawError(f"{chosen.size} {edge} edges reach tap8 after "
                           f"{settle * 1e9:.2f} ns, {taken} needed")
        result[edge] = float(np.mean(chosen))
        result[f"{edge}_moves"] = float(chosen[-1] - chosen[0])
    return result


def headroom(data, settle=SETTLE):
    """Least collector-emitter voltage of stage 4's switching pair, least tail drain voltage
    and largest differential swing after settle."""
    late = data["time"] >= settle
    if not np.any(late):
        raise LawError(f"the run ends before {settle * 1e9:.2f} ns")
    tail = data["v(xline.xs4.tail)"][late]
    low = np.minimum(data["v(ph4_p)"], data["v(ph4_n)"])[late]
    swing = np.abs(data["v(ph4_p)"] - data["v(ph4_n)"])[late]
    return {"vce_min_v": float(np.min(low - tail)), "tail_min_v": float(np.min(tail)),
            "swing_v": float(np.max(swing))}


def flags_of(row):
    flags = []
    if row["vpb_v"] < VPB_FLOOR:
        flags.append("vpb under range")
    if row["vce_min_v"] < VCE_FLOOR:
        flags.append("pair near saturation")
    if row["tail_min_v"] < row["vdss_v"]:
        flags.append("tail out of saturation")
    if not row.get("settled", True):
        flags.append("not settled")
    if not row.get("period_matched", True):
        flags.append("period unmatched")
    return flags


def simulate(source, header, cells, folder, tag, params):
    """One ngspice run; returns what it printed and its CPU seconds."""
    text = spicerun.compose(source, header, [cells], params)
    path = folder / f"{tag}.sp"
    path.write_text(text)
    with open(folder / f"{tag}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / f"{tag}.log").read_text()
    return output, usage.ru_utime + usage.ru_stime, process.returncode


FAILED = re.compile(r"^\s*(Error|.*simulation interrupted|.*no simulations run|.*aborted"
                    r"|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


def failure_of(output, returncode):
    """A short reason when a run failed, else None."""
    match = FAILED.search(output)
    if match:
        return match.group(0).strip()[:120]
    if returncode != 0:
        return f"ngspice exit {returncode}"
    return None


def run_once(point, period, expected, folder, header, cells, deck, tag):
    """Simulate and measure one point at one input period; a failed run keeps its reason in
    outcome."""
    source = folder / f"{tag}.cir"
    source.write_text(deck + "\n" + "\n".join([".control", *control_lines(tag, period, expected),
                                               ".endc", ".end"]) + "\n")
    row = dict(point, period_ps=round(period * 1e12, 4))
    output, seconds, returncode = simulate(source, header, cells, folder, tag,
                                           point_params(point, period))
    row["cpu_s"] = round(seconds, 2)
    failure = failure_of(output, returncode)
    if failure:
        row["outcome"] = f"run failed: {failure}"
        return row
    try:
        values = figures_of(output)
        missing = [name for name in OP_VALUES if name not in values]
        if missing:
            raise LawError(f"the run printed no {', '.join(missing)}")
        row.update(values)
        data = measure.read_wrdata(folder / f"{tag}.txt", list(dict.fromkeys(COLUMNS)))
        row.update(headroom(data))
        delays = edge_delays(data)
    except (LawError, ValueError) as error:
        row["outcome"] = f"no delay: {error}"
        return row
    row["delay_rise_ps"] = delays["rise"] * 1e12
    row["delay_fall_ps"] = delays["fall"] * 1e12
    row["delay_ps"] = (delays["rise"] + delays["fall"]) / 2 * 1e12
    row["moves_ps"] = max(abs(delays["rise_moves"]), abs(delays["fall_moves"])) * 1e12
    move, row["settled"] = settling(delays, row["delay_ps"] * 1e-12)
    row["mean_moves_ps"] = move * 1e12
    row["periods"] = row["delay_ps"] / row["period_ps"]
    row["outcome"] = "measured"
    return row


def period_search(run, expected):
    """The point at the line bench's input period, from run(attempt, period, expected delay),
    which returns a row. Up to the bench's own number of retries are made, and the last row
    is kept with period_matched false when delay and period still disagree."""
    period = bench_period(expected)
    tried = []
    spent = 0.0
    longer = False
    attempt = 0
    while True:
        row = run(attempt, period, expected)
        attempt += 1
        spent += row["cpu_s"]
        row["runs"] = attempt
        row["cpu_s"] = round(spent, 2)

        # Give a run that ended before its edges reached tap8 twice the expected delay, once
        if row["outcome"].endswith("needed") and not longer:
            expected *= 2
            longer = True
            continue
        if row["outcome"] != "measured":
            return row
        delay = row["delay_ps"] * 1e-12
        row["period_matched"] = abs(bench_period(delay) - period) < bench.AGREE * period
        if row["period_matched"] or len(tried) == bench.RUNS:
            return row
        tried.append((period, delay))
        period = bench.next_period(tried)
        expected = delay


def run_point(point, folder, header, cells, deck, expected):
    """One point at the line bench's input period for its delay."""
    tag = point_tag(point)
    starts = [(deck, tag)]
    if VPB_START in deck:
        starts.append((deck.replace(VPB_START, VPB_LOW_START), f"{tag}_low"))
    spent = 0.0
    runs = 0
    for text, name in starts:

        def run(attempt, period, delay, text=text, name=name):
            return run_once(point, period, delay, folder, header, cells, text,
                            f"{name}_{attempt}")

        row = period_search(run, expected)
        spent += row["cpu_s"]
        runs += row["runs"]
        if not row["outcome"].startswith("run failed"):
            break
    row["cpu_s"] = round(spent, 2)
    row["runs"] = runs
    if row["outcome"] == "measured":
        row["flags"] = "; ".join(flags_of(row))
    return row


def sweep_points(corners, processes, temperatures, tails, bands, drops):
    points = []
    for process in processes:
        for temp in temperatures:
            for tail in tails:
                for band in bands:
                    for drop in drops:
                        points.append({"process": process, "corner": corners[process]["name"],
                                       "vdd": corners[process]["vdd"], "temp": temp,
                                       "tail_set_ma": tail, "band": band, "drop_scale": drop})
    return points


def in_range(row):
    return row["vpb_v"] >= VPB_FLOOR


def measured(rows):
    """Measured rows by process, temperature, set tail current, band and drop scale."""
    table = {}
    for row in rows:
        if row.get("outcome") == "measured":
            key = (row["process"], row["temp"], row["tail_set_ma"], row["band"],
                   row["drop_scale"])
            if key in table:
                raise LawError(f"point {key} appears twice")
            table[key] = row
    return table


def temperature_slopes(table, processes, tails, bands, outside=None, cold=-40, room=27,
                       hot=125):
    """Relative change of the delay per kelvin from cold to hot at the nominal drop, in ppm/K
    of the room temperature delay, by process, band and tail current. Keys where a point has
    vpb out of range are added to outside."""
    outside = set() if outside is None else outside
    slopes = {}
    for process in processes:
        for band in bands:
            for tail in tails:
                ends = [table.get((process, temp, tail, band, 1.0)) for temp in (cold, room, hot)]
                if all(ends):
                    change = ends[2]["delay_ps"] - ends[0]["delay_ps"]
                    slopes[process, band, tail] = change / ends[1]["delay_ps"] / (hot - cold) * 1e6
                    if not all(in_range(row) for row in ends):
                        outside.add((process, band, tail))
    return slopes


def process_changes(table, tails, bands, outside=None, temp=27, base="tt"):
    """Delay of each other process against the base process at the nominal drop, in percent.
    Keys where a point has vpb out of range are added to outside."""
    outside = set() if outside is None else outside
    changes = {}
    for process in ("ss", "ff"):
        for band in bands:
            for tail in tails:
                pair = [table.get((name, temp, tail, band, 1.0)) for name in (base, process)]
                if all(pair):
                    changes[process, band, tail] = (pair[1]["delay_ps"] / pair[0]["delay_ps"]
                                                    - 1) * 100
                    if not all(in_range(row) for row in pair):
                        outside.add((process, band, tail))
    return changes


def drop_sensitivity(low, middle, high):
    """Percent change of the delay for one percent of replica drop, from three rows at the low,
    nominal and high drop, on their measured drops."""
    span = (high["drop_v"] - low["drop_v"]) / middle["drop_v"]
    if span <= 0:
        raise LawError("the replica drop does not rise with its scale")
    return (high["delay_ps"] - low["delay_ps"]) / middle["delay_ps"] / span


def drop_sensitivities(table, processes, temperatures, tails, bands, drops):
    found = {}
    for process in processes:
        for temp in temperatures:
            for tail in tails:
                for band in bands:
                    rows = [table.get((process, temp, tail, band, drop))
                            for drop in (min(drops), 1.0, max(drops))]
                    if (all(rows) and min(drops) < 1.0 < max(drops)
                            and all(in_range(row) for row in rows)):
                        found[process, temp, tail, band] = drop_sensitivity(*rows)
    return found


def settled_only(table):
    """The measured rows whose edges passed the line bench's settling test."""
    return {key: row for key, row in table.items() if row.get("settled", True)}


def settled_limits(table, processes, temperatures, tails, bands, drop=1.0):
    """By process, temperature and band at one drop: the settled row of the most periods of
    delay, or None, and the set currents whose point is missing or has not settled."""
    limits = {}
    for process in processes:
        for temp in temperatures:
            for band in bands:
                rows = {tail: table.get((process, temp, tail, band, drop)) for tail in tails}
                steady = [row for row in rows.values() if row and row.get("settled", True)]
                highest = max(steady, key=lambda row: row["periods"]) if steady else None
                unsettled = [tail for tail, row in rows.items()
                             if row is None or not row.get("settled", True)]
                limits[process, temp, band] = (highest, unsettled)
    return limits


def current_exponent(currents, delays):
    """d ln delay / d ln I, the slope of a straight-line fit in log-log."""
    currents = np.asarray(currents, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if currents.size < 2 or currents.size != delays.size:
        raise LawError("an exponent needs at least two currents with a delay each")
    if np.any(currents <= 0) or np.any(delays <= 0):
        raise LawError("an exponent needs positive currents and delays")
    return float(np.polyfit(np.log(currents), np.log(delays), 1)[0])


def current_exponents(table, processes, temperatures, tails, bands):
    found = {}
    for process in processes:
        for temp in temperatures:
            for band in bands:
                rows = [table.get((process, temp, tail, band, 1.0)) for tail in tails]
                rows = [row for row in rows if row and in_range(row)]
                if len(rows) >= 2:
                    found[process, temp, band] = current_exponent(
                        [row["tail_ma"] for row in rows], [row["delay_ps"] for row in rows])
    return found


FIELDS = ["process", "corner", "vdd", "temp", "tail_set_ma", "tail_ma", "band", "drop_scale",
          "drop_v", "half_drop_v", "period_ps", "period_matched", "delay_rise_ps",
          "delay_fall_ps", "delay_ps", "moves_ps", "mean_moves_ps", "settled", "periods",
          "vpb_v", "vnt_v", "tail_v", "tail_min_v", "vdss_v", "vce_min_v", "swing_v", "flags",
          "runs", "cpu_s", "outcome"]
DIGITS = {"_ps": 2, "_v": 4, "_ma": 4, "periods": 3}


def rounded(name, value):
    if isinstance(value, float):
        for suffix, digits in DIGITS.items():
            if name.endswith(suffix):
                return round(value, digits)
    return value


def write_table(rows, path):
    text = io.StringIO()
    text.write(f"# generated by benches/line_law.py (make line_law) from the schematic of "
               f"{commit_name()}\n")
    writer = csv.DictWriter(text, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: rounded(name, row.get(name, "")) for name in FIELDS})
    Path(path).write_text(text.getvalue())


def read_point(path):
    """A point saved by an earlier run of the sweep."""
    try:
        row = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LawError(f"cannot read the saved point {path}: {error}") from None
    if not isinstance(row, dict) or "outcome" not in row:
        raise LawError(f"{path} holds no point with an outcome")
    return row


def run_group(process, temp, points, corners, cells, deck, out, reuse):
    """The points of one process and temperature, in a folder of their own."""
    folder = out / f"{process}_{temp:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corners[process], temp))
    (folder / ".spiceinit").write_text(spicerun.spiceinit())
    rows = []
    last = {}
    for point in points:
        band = point["band"]
        saved = folder / f"{point_tag(point)}.json"
        expected = first_delay(band, point["tail_set_ma"], point["drop_scale"], last.get(band))
        if reuse and saved.is_file():
            row = read_point(saved)
        else:
            row = run_point(point, folder, header, cells, deck, expected)
            saved.write_text(json.dumps(row))
            if "delay_ps" in row:
                delay = (f"{row['delay_ps']:.1f} ps at {row['period_ps']:.1f} ps, "
                         f"{'settled' if row['settled'] else 'not settled'}")
            else:
                delay = row["outcome"]
            print(f"line_law: {process} {temp:+d} C {point['tail_set_ma']:.1f} mA band "
                  f"{band} drop x{point['drop_scale']:.1f}: {delay} "
                  f"({row.get('runs', 1)} runs, {row['cpu_s']:.1f} s)", flush=True)
        if row["outcome"] == "measured":
            last[band] = (point["tail_set_ma"], point["drop_scale"], row["delay_ps"] * 1e-12)
        rows.append(row)
    return rows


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
    """The line netlist, the cells and the deck, written into the run folder."""
    cells = []
    for cell in CELLS:
        path = ROOT / "build/netlist" / f"{cell}.spice"
        if not path.is_file():
            raise LawError(f"missing netlist {path}; run make netlists")
        cells.append(path.read_text())
    (out / "cells.spice").write_text("\n".join(cells))
    if not LINE.is_file() or not DECK.is_file():
        raise LawError(f"missing {LINE if not LINE.is_file() else DECK}")
    line = out / "line_law_line.spice"
    line.write_text(line_text(LINE.read_text()))
    deck = DECK.read_text()
    include = ".include line_law_line.spice"
    if deck.count(include) != 1:
        raise LawError(f"{DECK} must include line_law_line.spice exactly once")
    return out / "cells.spice", deck.replace(include, f".include {line.resolve()}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="take the points that the run folder already holds")
    parser.add_argument("--process", nargs="+", default=list(PROCESS_CORNERS),
                        choices=list(PROCESS_CORNERS))
    parser.add_argument("--temp", nargs="+", type=int, default=TEMPERATURES)
    parser.add_argument("--tail", nargs="+", type=float, default=TAILS_MA)
    parser.add_argument("--band", nargs="+", type=int, default=BANDS, choices=BANDS)
    parser.add_argument("--drop", nargs="+", type=float, default=DROPS)
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        corners = load_corners()
        cells, deck = prepare(out)
    except (LawError, spicerun.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    points = sweep_points(corners, args.process, args.temp, args.tail, args.band, args.drop)
    groups = {}
    for point in points:
        groups.setdefault((point["process"], point["temp"]), []).append(point)
    print(f"line_law: {len(points)} points in {len(groups)} groups, {args.jobs} at a time",
          flush=True)
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda item: run_group(*item[0], item[1], corners, cells,
                                                           deck, out, args.reuse),
                                    groups.items()))
        rows = [row for group in results for row in group]
        text = summary(rows, args, corners)
    except (LawError, spicerun.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(rows, ROOT / args.table)
    (ROOT / args.doc).write_text(text)
    failed = [row for row in rows if row["outcome"] != "measured"]
    print(f"line_law: {len(rows) - len(failed)} of {len(rows)} points measured, "
          f"{sum(row['cpu_s'] for row in rows):.0f} CPU s; wrote {args.doc} and {args.table}")
    return 0


def delay_cell(row):
    if row is None:
        return "none"
    return f"{row['delay_ps']:.1f}" + ("" if row.get("settled", True) else "#")


def cell(value, digits=1, sign=False):
    if value is None:
        return "none"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def spread(values, digits=2, sign=False):
    """Mean of a list of values, with their range."""
    if not values:
        return "none"
    low, high = min(values), max(values)
    mean = sum(values) / len(values)
    return (f"{cell(mean, digits, sign)} ({cell(low, digits, sign)} to "
            f"{cell(high, digits, sign)})")


def summary(rows, args, corners):
    """The document: delays, the four derived figures, the loads and tail, and the failures."""
    table = measured(rows)
    processes, temps, tails = args.process, args.temp, args.tail
    bands, drops = args.band, args.drop
    lines = [
        "# Line delay at a fixed tail current",
        "",
        "This page is generated by `benches/line_law.py` (`make line_law`, outside CI) from the",
        f"schematic of {commit_name()}, and its table of every point is `doc/line_law.csv`.",
        "",
        "The deck holds the line's ten stages, nine taps and replica (dl_stage, dl_tap and",
        "dl_replica as in the vcdl subcircuit) without dl_vi. The tail gate vnt comes from a",
        "diode-connected copy of dl_vi's output diode (24u/0.5u) fed by an ideal current, so every",
        "tail carries a fixed current close to the set one. The replica's ibias comes from a master",
        "of its own, scaled by 0.9, 1.0 or 1.1, which moves the replica drop (ibias times R1) and",
        "nothing else in the line. The reference enters at L0 levels through the divider's rppd",
        "load as in the line bench, and each phase carries a converter input copy as in the vcdl",
        "bench. Each process runs at its sign-off corner's supply and passives, with the",
        "temperature replaced.",
        "",
        "| Process | Corner | vdd (V) | Passives and npn |",
        "|---|---|---|---|",
    ]
    for process in processes:
        corner = corners[process]
        lines.append(f"| {process} | {corner['name']} | {corner['vdd']:g} | {corner['res']} |")
    lines += [
        "",
        "Each point runs at the input period that the line bench gives it, by the line bench's",
        "own rule and constants: the period equals the band's delay, held within",
        f"{bench.SHORTEST * 1e12:.1f} to {bench.LONGEST * 1e12:.1f} ps (2.2 to 1.6 GHz), and a "
        "point whose delay",
        f"and period differ by {bench.AGREE * 100:g}% or more runs again at a new period, up to "
        f"{bench.RUNS} times. In practice",
        "band 0 runs near 455 ps and band 7 near 625 ps except where their delay falls inside",
        "the range. The time step is a fiftieth of the period, with ngspice's default reltol",
        "and the kit's npn self-heating. The delay is taken from tap0 to tap8 at the",
        f"differential zero crossings, over the first {EDGES_TAKEN} edges of each direction that "
        "leave tap0",
        f"after {SETTLE * 1e9:g} ns, and the figures below use the mean of the rising and falling "
        "delays.",
        "Tail currents are the set values, and the measured current of stage 4's tail is in the",
        "table of every point.",
        "",
        "A point has settled edges when the mean of its rising and falling delays moves by at",
        f"most {bench.SETTLED * 100:g}% of the delay from one period to the next, which is the "
        "line bench's own test.",
        "A point that fails it keeps its figures, and the table of every point marks it in the",
        "settled column. The temperature, process, drop and current figures below take settled",
        "points only. Where a stage loses edges on the way to tap8, the crossings pair edges of",
        "different periods, so such a point can read a delay of several periods that moves by",
        "about a whole period between edges.",
        "",
        "## Delay at the nominal drop",
        "",
        "A hash marks a delay whose edges have not settled.",
        "",
        "| Process | Temp (C) | Tail set (mA) | Tail (mA) | "
        + " | ".join(f"Band {band} (ps)" for band in bands) + " |",
        "|---|---|---|---|" + "---|" * len(bands),
    ]
    for process in processes:
        for temp in temps:
            for tail in tails:
                found = [table.get((process, temp, tail, band, 1.0)) for band in bands]
                current = next((row["tail_ma"] for row in found if row), None)
                lines.append(f"| {process} | {temp} | {tail:g} | {cell(current, 3)} | "
                             + " | ".join(delay_cell(row) for row in found) + " |")

    limits = settled_limits(table, processes, temps, tails, bands)
    lines += [
        "",
        "## Settled edges",
        "",
        "The most periods of its input period that each band reaches with settled edges, over",
        "the set currents at the nominal drop, with the current and input period of that point.",
        "The last column lists the set currents whose point has not settled or passed no",
        "edges. Where it is empty, the limit lies below the lowest current of the sweep and the",
        "figure is only a lower bound.",
        "",
        "| Process | Temp (C) | Band | Delay (periods) | Delay (ps) | Period (ps) | "
        "Tail set (mA) | Not settled (mA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for process in processes:
        for temp in temps:
            for band in bands:
                highest, unsettled = limits[process, temp, band]
                if highest is None:
                    figures = "none | none | none | none"
                else:
                    figures = (f"{highest['periods']:.3f} | {highest['delay_ps']:.1f} | "
                               f"{highest['period_ps']:.1f} | {highest['tail_set_ma']:g}")
                lines.append(f"| {process} | {temp} | {band} | {figures} | "
                             + ", ".join(f"{tail:g}" for tail in unsettled) + " |")

    steady = settled_only(table)
    marked = set()
    slopes = temperature_slopes(steady, processes, tails, bands, marked)
    lines += [
        "",
        "## Temperature",
        "",
        "The change of the delay from -40 C to 125 C, per kelvin and relative to the delay at",
        "27 C, at a fixed set current and the nominal drop. A star marks a figure that takes",
        f"a point with vpb under {VPB_FLOOR:g} V, where the replica no longer holds its drop:",
        "",
        "| Process | Band | " + " | ".join(f"{tail:g} mA (ppm/K)" for tail in tails) + " |",
        "|---|---|" + "---|" * len(tails),
    ]
    for process in processes:
        for band in bands:
            lines.append(f"| {process} | {band} | " + " | ".join(
                cell(slopes.get((process, band, tail)), 0, True)
                + ("*" if (process, band, tail) in marked else "") for tail in tails) + " |")

    marked = set()
    changes = process_changes(steady, tails, bands, marked)
    lines += [
        "",
        "## Process",
        "",
        "The delay at ss and ff against tt, at 27 C, a fixed set current and the nominal drop.",
        "Note that each process runs at its own corner's supply and passives. A star marks a",
        f"figure that takes a point with vpb under {VPB_FLOOR:g} V.",
        "",
        "| Band | Tail set (mA) | ss against tt (%) | ff against tt (%) |",
        "|---|---|---|---|",
    ]
    for band in bands:
        for tail in tails:
            lines.append(f"| {band} | {tail:g} | " + " | ".join(
                cell(changes.get((process, band, tail)), 1, True)
                + ("*" if (process, band, tail) in marked else "")
                for process in ("ss", "ff")) + " |")

    sensitivities = drop_sensitivities(steady, processes, temps, tails, bands, drops)
    lines += [
        "",
        "## Replica drop",
        "",
        "The percent change of the delay for one percent of replica drop, from the points at 0.9",
        "and 1.1 times the nominal drop on their measured drops. Each cell gives the mean over",
        "the temperatures and currents, and the range, over the points where vpb stays in range",
        "at all three drops:",
        "",
        "| Process | " + " | ".join(f"Band {band}" for band in bands) + " |",
        "|---|" + "---|" * len(bands),
    ]
    for process in processes:
        lines.append(f"| {process} | " + " | ".join(
            spread([value for key, value in sensitivities.items()
                    if key[0] == process and key[3] == band]) for band in bands) + " |")

    exponents = current_exponents(steady, processes, temps, tails, bands)
    lines += [
        "",
        "## Tail current",
        "",
        "The exponent d ln(delay) / d ln(I) of a straight-line fit over the set currents, on the",
        "measured tail current, at the nominal drop, over the settled points where vpb stays in",
        "range (none where fewer than two are):",
        "",
        "| Process | Temp (C) | " + " | ".join(f"Band {band}" for band in bands) + " |",
        "|---|---|" + "---|" * len(bands),
    ]
    for process in processes:
        for temp in temps:
            lines.append(f"| {process} | {temp} | " + " | ".join(
                cell(exponents.get((process, temp, band)), 3, True) for band in bands) + " |")

    lines += [
        "",
        "## Loads and tail",
        "",
        "vpb is the PMOS load gate and the drops are the replica's reference (R1) and its half",
        "stage, at the operating point and the nominal drop. The pair's VCE is the least",
        "collector-emitter voltage of stage 4's switching npn while it switches, and the tail",
        "margin is the least tail drain voltage less the tail's saturation voltage, each the",
        f"worst over the bands and drops. A point is flagged where vpb is under {VPB_FLOOR:g} V,",
        f"the VCE under {VCE_FLOOR:g} V or the tail margin negative.",
        "",
        "| Process | Temp (C) | Tail set (mA) | vpb (V) | Drop (V) | Half drop (V) | "
        "Pair VCE (V) | Tail margin (V) | Flags |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for process in processes:
        for temp in temps:
            for tail in tails:
                group = [row for key, row in table.items() if key[:3] == (process, temp, tail)]
                nominal = next((row for row in group if row["drop_scale"] == 1.0), None)
                if nominal is None:
                    lines.append(f"| {process} | {temp} | {tail:g} | none | none | none | none "
                                 "| none | |")
                    continue
                flags = sorted({flag for row in group for flag in row["flags"].split("; ")
                                if flag})
                lines.append(
                    f"| {process} | {temp} | {tail:g} | {nominal['vpb_v']:.3f} | "
                    f"{nominal['drop_v']:.3f} | {nominal['half_drop_v']:.3f} | "
                    f"{min(row['vce_min_v'] for row in group):.3f} | "
                    f"{min(row['tail_min_v'] - row['vdss_v'] for row in group):.3f} | "
                    f"{', '.join(flags)} |")

    failed = [row for row in rows if row["outcome"] != "measured"]
    lines += ["", "## Points not measured", ""]
    if failed:
        lines += ["| Process | Temp (C) | Tail set (mA) | Band | Drop scale | Outcome |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {row['process']} | {row['temp']} | {row['tail_set_ma']:g} | {row['band']} "
                  f"| {row['drop_scale']:g} | {row['outcome']} |" for row in failed]
    else:
        lines.append("Every point passed its edges and was measured.")
    done = [row for row in rows if row["outcome"] == "measured"]
    steady_rows = [row for row in done if row.get("settled", True)]
    if steady_rows:
        apart = max(steady_rows,
                    key=lambda row: abs(row["delay_rise_ps"] - row["delay_fall_ps"]))
        lines += ["", "Over the settled points, the rising and falling delays differ by at most "
                  f"{abs(apart['delay_rise_ps'] - apart['delay_fall_ps']):.2f} ps "
                  f"({apart['process']}, {apart['temp']} C, {apart['tail_set_ma']:g} mA, band "
                  f"{apart['band']}, drop scale {apart['drop_scale']:g})."]
    moving = [row for row in done if not row.get("settled", True)]
    if moving:
        moves = sorted(abs(row["mean_moves_ps"]) for row in moving)
        worst = max(moving, key=lambda row: abs(row["mean_moves_ps"]))
        lines += ["", f"{len(moving)} of the {len(done)} measured points have not settled. "
                  f"Their mean delay moved by {moves[0]:.1f} to {moves[-1]:.1f} ps from one "
                  f"period to the next, the most at {worst['process']}, {worst['temp']} C, "
                  f"{worst['tail_set_ma']:g} mA, band {worst['band']} and drop scale "
                  f"{worst['drop_scale']:g}."]
    unmatched = [row for row in done if not row.get("period_matched", True)]
    if unmatched:
        lines += ["", f"In {len(unmatched)} measured points the delay and the period still "
                  f"differed by {bench.AGREE * 100:g}% or more after {bench.RUNS} retries, and "
                  "the last run is kept."]
    runs = sum(row.get("runs", 1) for row in rows)

    cpu = {}
    for row in rows:
        cpu.setdefault((row["process"], row["temp"]), []).append(row["cpu_s"])
    total = sum(sum(values) for values in cpu.values())
    lines += ["", "## CPU", "",
              f"The {len(rows)} points took {runs} runs and {total / 60:.1f} CPU minutes in all:",
              "", "| Process | Temp (C) | Points | CPU (s) |", "|---|---|---|---|"]
    lines += [f"| {process} | {temp} | {len(values)} | {sum(values):.0f} |"
              for (process, temp), values in cpu.items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
