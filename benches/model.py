"""Model bench"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402
from benches.codes import CODES, CodesError, corner_codes  # noqa: E402
from model import bandwidth, loop_gain  # noqa: E402
from model.loop import BANDS, LOCK_SLOPE_SPAN, Params, ParamsError  # noqa: E402
from model.search import pairing_margin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches/params"
TRIM_TABLE = ROOT / "model/trim_table.json"
LOCK_TIME = ROOT / "tb/lock_time.py"
LOCK_FIGURES = ("lock_us", "search_band", "search_trim")
CODES_GHZ = 2.0

# Line points, measured from the fast end down so each run's period can follow the delay
VGRID = [0.9, 1.05, 1.2, 1.35, 1.5, 1.85]
STAGE_TAPS = ["tap0", "ph2", "ph4", "ph6", "tap8"]
# vctrl of the line deck as written, where its operating point is solved first
DECK_VCTRL_V = 1.3

# The pfd deck's reference edges cross at PFD_START_PS + PFD_EDGE_HALF_PS = 245 ps plus whole
# periods, and the cycles judged are those from 3.2 ns, after the enable has reached the retime
# cell at every corner
PFD_CYCLES_PS = (3000.0, 3900.0)

# The detector is driven by tap0's and tap8's own edges, copied from the lock-slope run of the
# line deck at the corner (its shorter period): each rising and falling edge PFD_EDGE_HALF_PS
# either side of its crossing, set into one PFD_PERIOD_PS period with the rise at 0 and the fall
# half a period later, and repeated. The period starts PFD_START_PS after time zero, so the
# deck's operating point sits on a flat part of both inputs.
PFD_PERIOD_PS = 500.0
PFD_EDGE_HALF_PS = 120.0
PFD_START_PS = 125.0
PFD_EDGE_STEP_PS = 10.0
# The deck's own clock sources, which run_pfd replaces and write_nodeset keeps
PFD_SOURCES = "xref ref_p ref_n vddclk 0 source delay=0\nxfb fb_p fb_n vddclk 0 source delay={late}\n"
LINE_STEPS = 50
LINE_STEP_MIN_PS = 10.0
PERIOD_TOLERANCE = 0.05
RATIO_MAX = 0.3
PERIOD_MIN_PS = 300.0
PERIOD_MAX_PS = 1200.0
LOST_EDGE_STRETCH = 1.5

# Band 0's delay at 1.3 V, the step a band and the tail's offset voltage of the typical corner,
# for the first guess of each band's period. PILOT_SLOPE is a typical delay change per unit of
# period near lock, which brings a pilot run at a guessed period to its lock delay.
GUESS_BAND0_PS = 342.0
GUESS_STEP = 0.18
GUESS_OFFSET_V = 1.0
PILOT_SLOPE = 0.3

FREQUENCIES_GHZ = bandwidth.frequency_grid(1.6, 2.2, 10)

# Thermal drift run: a band at its lock voltage for 2 GHz, switching from a static start. The
# fit skips the first edges, which still carry the control path's own settling.
DRIFT_PERIOD_PS = 500.0
DRIFT_STOP_NS = 20.0
DRIFT_FIT_FROM_PS = 3000.0
DRIFT_TAU_RANGE_PS = (500.0, 200e3)
DRIFT_MIDDLE_V = 1.3
DRIFT_NONE = 2e-4


IC_NODE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"model: {text}", flush=True)


def deck_text(name, commands="", nodeset=None):
    template = DECKS / f"{name}.sp"
    text = template.read_text().replace("* points", commands)
    if nodeset is not None:
        own = [line for line in text.splitlines() if line.lower().startswith(".nodeset")]
        if len(own) != 1:
            raise BenchError(f"the {name} deck has {len(own)} .nodeset lines, not one")
        text = text.replace(own[0], f".include {Path(nodeset).resolve()}")
    return spicerun.absolute_includes(text, template.parent)


def simulate(name, header, netlists, folder, params=None, commands="", nodeset=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck_text(name, commands, nodeset))
    start = children_seconds()
    try:
        return spicerun.run(path, header, netlists, folder, params)
    finally:
        log(f"{folder.name}: {children_seconds() - start:.1f} s of CPU")


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def values(output, prefix):
    """Lines 'prefix name value' or 'name = value' of an ngspice log, as a dict."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith(prefix):
            found[words[0]] = float(words[2])
    return found


def read_table(path, names):
    """Columns of a wrdata file whose scale is not time (dc sweeps, ac)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a non-numeric field") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise BenchError(f"{path} has too few rows or ragged columns")
    result = {"scale": rows[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise BenchError(f"{path} has no column {name}")
        result[name] = rows[:, header.index(name.lower())]
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} holds NaN or infinite values")
    return result


# Operating point of the line

HELD = re.compile(r"^[ve]\S*\s+(\S+)\s+(\S+)", re.IGNORECASE)
LINE_NODE = re.compile(r"^(xdut\..*|ibias|(ph|tap)\d_[pn])$")


def line_operating_point(header, netlists, folder):
    """Node sets for the line and control decks, from the line deck's own operating point at
    band 0 and 1.3 V with the clock static.

    The control deck takes the line's nodes alone. Both decks start from their own six node sets
    otherwise, from which every operating point needs dynamic gmin stepping, about half of a
    line run's CPU.
    """
    folder = folder / "line_op"
    simulate("line", header, netlists, folder, None, "op\nwrnodev line_op.ic")
    nodes = line_nodes(folder / "line_op.ic")
    line_file = folder / "line_nodeset.spice"
    control_file = folder / "control_nodeset.spice"
    write_nodeset_file(line_file, nodes)
    write_nodeset_file(control_file, {name: value for name, value in nodes.items()
                                      if LINE_NODE.match(name)})
    return line_file, control_file


def line_nodes(path):
    """Node voltages of a line deck's operating point written by wrnodev, without the nodes
    its sources hold."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        match = IC_NODE.match(line)
        if match:
            nodes[match.group(1)] = match.group(2)
    return free_nodes(nodes, path)


def initial_nodes(log_text, source):
    """Node voltages of the first initial transient solution that ngspice printed."""
    lines = log_text.splitlines()
    try:
        start = next(k for k, line in enumerate(lines)
                     if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise BenchError(f"{source} holds no initial transient solution") from None
    nodes = {}
    for line in lines[start + 5:]:
        words = line.split()
        if len(words) != 2:
            break
        nodes[words[0]] = words[1]
    return free_nodes(nodes, source)


def free_nodes(nodes, source):
    """The nodes of an operating point that no source of the line deck holds, checked."""
    held = set()
    for line in (DECKS / "line.sp").read_text().splitlines():
        match = HELD.match(line)
        if match:
            held.update(node.lower() for node in match.groups())
    nodes = {name: value for name, value in nodes.items()
             if "#" not in name and name.lower() not in held}
    if "xdut.vnt" not in nodes:
        raise BenchError(f"the operating point in {source} holds no line nodes")
    for value in nodes.values():
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"the operating point in {source} holds {value}") from None
        if not math.isfinite(number):
            raise BenchError(f"the operating point in {source} holds {value}")
    return nodes


def write_nodeset_file(path, nodes):
    Path(path).write_text("".join(f".nodeset v({name})={value}\n" for name, value in nodes.items()))


# Bias and references

def run_bias(header, netlists, folder):
    output = simulate("bias", header, netlists, folder / "bias")
    found = values(output, "v")
    names = ["vpre_v", "vfix_v", "vref0_v", "vref1_v", "vref2_v", "vref3_v"]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bias deck printed no {', '.join(missing)}")
    return {name[:-2]: found[name] for name in names}


# Pump reference and control path

def pole_ps(frequency, magnitude):
    """Time constant of a first-order pole at the response's -3 dB frequency."""
    ratio = np.asarray(magnitude) / magnitude[0]
    below = np.flatnonzero(ratio < 1 / math.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise BenchError("the control path shows no -3 dB point")
    k = below[0]
    corner = np.exp(np.interp(1 / math.sqrt(2), [ratio[k], ratio[k - 1]],
                              [math.log(frequency[k]), math.log(frequency[k - 1])]))
    return 1e12 / (2 * math.pi * corner)


def run_control(header, netlists, folder, nodeset=None):
    folder = folder / "control"
    simulate("control", header, netlists, folder, nodeset=nodeset)

    # Take the tail-gate and vpb paths, each as the pole of its -3 dB point
    ac = read_table(folder / "control.txt", ["vnt_mag", "vpb_mag", "cin_real"])
    frequency = ac["scale"]
    poles = {node: pole_ps(frequency, ac[f"{node}_mag"]) for node in ("vnt", "vpb")}
    at = int(np.searchsorted(frequency, 200e6))
    cin = -ac["cin_real"][at] / (2 * math.pi * frequency[at])
    return poles, cin


# Pump currents, window and preset

def switch_points(rise_volts, rise_out, fall_volts, fall_out, half):
    """Rising threshold (V) and hysteresis (mV) of a comparator from an up and a down sweep."""
    edges = []
    for volts, output in ((rise_volts, rise_out), (fall_volts, fall_out)):
        above = np.asarray(output) > np.asarray(half)
        change = np.flatnonzero(above[1:] != above[:-1])
        if change.size != 1:
            raise BenchError(f"the output switches {change.size} times in a sweep")
        j = change[0]
        edges.append((volts[j] + volts[j + 1]) / 2)
    return float(edges[0]), float((edges[0] - edges[1]) * 1e3)


def run_pump(header, netlists, folder, references, icp_ua, vdd):
    commands = []
    for volts, current in zip(VGRID, icp_ua):
        tag = f"{volts:.3f}"
        commands += [f"alter iref dc = {current * 1e-6:.6e}", f"alter vc dc = {volts}"]
        for state, source in (("idle", None), ("up", "vsu"), ("dn", "vsd")):
            if source:
                commands.append(f"alter {source} dc = 1")
            commands += ["op", "let x = i(vc)", f'echo "{state}_{tag} = $&x"']
            if source:
                commands.append(f"alter {source} dc = 0")
    params = {name: f"{value:.6f}" for name, value in references.items()}
    output = simulate("pump", header, netlists, folder / "pump", params, "\n".join(commands))
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                continue
    idle, up, down = [], [], []
    for volts in VGRID:
        tag = f"{volts:.3f}"
        try:
            idle.append(found[f"idle_{tag}"])
            up.append(found[f"up_{tag}"] - found[f"idle_{tag}"])
            down.append(found[f"idle_{tag}"] - found[f"dn_{tag}"])
        except KeyError as error:
            raise BenchError(f"the pump deck printed no {error.args[0]}") from None
    for name in ("c_pump", "i_preset"):
        if name not in found:
            raise BenchError(f"the pump deck printed no {name}")

    # Find each comparator's rising and falling threshold in the two sweeps
    thresholds, hysteresis = [], []
    names = [f"v(vc{k})" for k in range(4)] + ["v(half)"]
    rise = read_table(folder / "pump/rise.txt", names)
    fall = read_table(folder / "pump/fall.txt", names)
    for k in range(4):
        try:
            threshold, width = switch_points(rise["scale"], rise[f"v(vc{k})"], fall["scale"],
                                             fall[f"v(vc{k})"], rise["v(half)"])
        except BenchError as error:
            raise BenchError(f"comparator {k}: {error}") from None
        thresholds.append(threshold)
        hysteresis.append(width)
    return {
        "idle_na": [value * 1e9 for value in idle],
        "up_ua": [value * 1e6 for value in up],
        "dn_ua": [value * 1e6 for value in down],
        "c_pump_pf": found["c_pump"] * 1e12,
        "preset_ohm": 0.1 / found["i_preset"],
        "thresholds_v": thresholds,
        "hysteresis_mv": hysteresis,
    }


# Detector reset and pump timing

def pulse_figures(path, period_ps):
    names = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(up_p)", "v(up_n)", "v(dn_p)",
             "v(dn_n)", "i(vc)"]
    data = measure.read_wrdata(path, names)
    time = data["time"] * 1e12
    ref = measure.crossings(time, data["v(ref_p)"], data["v(ref_n)"], "rise")
    fb = measure.crossings(time, data["v(fb_p)"], data["v(fb_n)"], "rise")
    up_rise = measure.crossings(time, data["v(up_p)"], data["v(up_n)"], "rise")
    up_fall = measure.crossings(time, data["v(up_p)"], data["v(up_n)"], "fall")
    dn_rise = measure.crossings(time, data["v(dn_p)"], data["v(dn_n)"], "rise")
    dn_fall = measure.crossings(time, data["v(dn_p)"], data["v(dn_n)"], "fall")

    # Judge the two whole cycles that start inside the window
    cycles = []
    starts = ref[(ref >= PFD_CYCLES_PS[0]) & (ref < PFD_CYCLES_PS[1])]
    if starts.size != 2:
        raise BenchError(f"{path.name}: {starts.size} reference edges from {PFD_CYCLES_PS[0]:.0f} "
                         f"to {PFD_CYCLES_PS[1]:.0f} ps, not 2")
    for start in starts:
        stop = start + period_ps
        window = (time >= start - period_ps / 4) & (time < stop - period_ps / 4)
        t = time[window]
        current = data["i(vc)"][window] * 1e6
        charge = np.trapezoid(current, t)
        weight = np.trapezoid(np.abs(current), t)
        centroid = np.trapezoid(np.abs(current) * t, t) / weight
        feedback = fb[np.argmin(np.abs(fb - start))]
        ups = up_rise[(up_rise > start - 50) & (up_rise < stop - 50)]
        dns = dn_rise[(dn_rise > start - 200) & (dn_rise < stop - 200)]
        if ups.size != 1 or dns.size != 1:
            raise BenchError(f"{path.name}: no single UP and DN pulse in the cycle at "
                             f"{start:.0f} ps")
        up_end = up_fall[up_fall > ups[0]][0]
        dn_end = dn_fall[dn_fall > dns[0]][0]
        overlap = min(up_end, dn_end) - max(ups[0], dns[0])
        cycles.append((charge, centroid - (start + feedback) / 2, overlap, feedback - start))
    return np.mean(np.array(cycles), axis=0)


def write_nodeset(header, netlists, folder, corner):
    """Operating point of the pfd deck as the nodeset file that the deck includes."""
    template = DECKS / "pfd.sp"
    text = template.read_text()
    text = text.replace(".include pfd_nodeset.spice\n", ".nodeset v(ibias)=0.85 v(ibc)=0.85\n")
    text = text[:text.index(".control")] + ".control\nop\nwrnodev pfd_op.ic\n.endc\n.end\n"
    folder = Path(folder) / "nodeset"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pfd.sp"
    path.write_text(spicerun.absolute_includes(text, template.parent))
    spicerun.run(path, header, netlists, folder)
    lines = [f"* Written by benches/model.py --write-nodeset from the pfd deck's operating point "
             f"at {corner}; do not edit"]
    for line in (folder / "pfd_op.ic").read_text().splitlines():
        if line.startswith(".ic") and "#branch" not in line:
            lines.append(".nodeset" + line[3:])
    (DECKS / "pfd_nodeset.spice").write_text("\n".join(lines) + "\n")
    log(f"wrote {len(lines) - 1} node voltages to {DECKS / 'pfd_nodeset.spice'}")


def enable_delay(path, vddl):
    """Time from pfd_en crossing vddl/2 to the retime cell's input pair switching (ps)."""
    names = ["v(en_l)", "v(xpfd.xret.d_p)", "v(xpfd.xret.d_n)"]
    data = measure.read_wrdata(path, names)
    time = data["time"] * 1e12
    enabled = measure.crossings(time, data["v(en_l)"], vddl / 2, "rise")
    if enabled.size != 1:
        raise BenchError(f"{path.name}: pfd_en rises {enabled.size} times, not once")
    difference = data["v(xpfd.xret.d_p)"] - data["v(xpfd.xret.d_n)"]
    before = difference[time <= enabled[0]]
    if before.size == 0 or before[-1] >= 0:
        raise BenchError(f"{path.name}: the retime input does not stand at disabled before pfd_en")
    switched = measure.crossings(time, difference, 0.0, "rise")
    switched = switched[switched > enabled[0]]
    if switched.size == 0:
        raise BenchError(f"{path.name}: the retime input never switches after pfd_en")
    return float(switched[0] - enabled[0])


def lock_edges(path):
    """One period of tap0's and tap8's edges, from a line run's record, as (times in ps, p side,
    n side) for each tap: the last whole rising edge centred at 0 and the falling edge after it at
    half a period."""
    path = Path(path)
    names = [f"v({tap}_{side})" for tap in ("tap0", "tap8") for side in "pn"]
    if not path.is_file():
        raise BenchError(f"no line record {path} for the detector's edges")
    data = measure.read_wrdata(path, names)
    time = np.asarray(data["time"], dtype=float) * 1e12
    span = np.arange(-PFD_EDGE_HALF_PS, PFD_EDGE_HALF_PS + PFD_EDGE_STEP_PS / 2, PFD_EDGE_STEP_PS)
    frames = {}
    for tap in ("tap0", "tap8"):
        p, n = data[f"v({tap}_p)"], data[f"v({tap}_n)"]
        try:
            rises = measure.crossings(time, p, n, "rise")
            falls = measure.crossings(time, p, n, "fall")
        except ValueError as error:
            raise BenchError(f"{path.name}: no whole rising and falling edge of {tap}: "
                             f"{error}") from None
        usable = [rise for rise in rises[:-1]
                  if rise - PFD_EDGE_HALF_PS >= time[0]
                  and np.any((falls > rise) & (falls + PFD_EDGE_HALF_PS <= time[-1]))]
        if not usable:
            raise BenchError(f"{path.name}: no whole rising and falling edge of {tap}")
        rise = usable[-1]
        fall = falls[falls > rise][0]
        if not PFD_EDGE_HALF_PS < fall - rise < 1000.0 - PFD_EDGE_HALF_PS:
            raise BenchError(f"{path.name}: {tap} falls {fall - rise:.1f} ps after it rises")
        times = np.concatenate([span, PFD_PERIOD_PS / 2 + span])
        frames[tap] = (times, np.interp(np.concatenate([rise + span, fall + span]), time, p),
                       np.interp(np.concatenate([rise + span, fall + span]), time, n))
    return frames


def pfd_sources(frames):
    """PWL sources of the pfd deck's ref (tap0's edges) and fb (tap8's, moved by the deck's
    late parameter), repeating every PFD_PERIOD_PS."""
    lines = []
    for node, tap, delay in (("ref", "tap0", f"{PFD_START_PS:g}p"),
                             ("fb", "tap8", f"{{{PFD_START_PS:g}p+late}}")):
        times, p, n = frames[tap]
        start = times[0]
        for side, values in (("p", p), ("n", n)):
            points = [(time - start, value) for time, value in zip(times, values)]
            points.append((PFD_PERIOD_PS, values[0]))
            text = " ".join(f"{time:.1f}p {value:.5f}" for time, value in points)
            lines.append(f"v{node}{side} {node}_{side} 0 pwl({text}) r=0 td={delay}")
    return "\n".join(lines) + "\n"


def run_pfd(header, netlists, folder, up_ratio, vddl, frames):
    folder = folder / "pfd"
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text("pfd")
    if text.count(PFD_SOURCES) != 1:
        raise BenchError("the pfd deck does not hold its two clock sources once")
    path = folder / "pfd.sp"
    path.write_text(text.replace(PFD_SOURCES, pfd_sources(frames)))
    start = children_seconds()
    try:
        spicerun.run(path, header, netlists, folder)
    finally:
        log(f"pfd: {children_seconds() - start:.1f} s of CPU")
    late = pulse_figures(folder / "late.txt", 500.0)
    early = pulse_figures(folder / "early.txt", 500.0)
    offset = late[3] - early[3]
    if not 80 < offset < 120:
        raise BenchError(f"the pfd deck's feedback offsets differ by {offset:.1f} ps, not 100")

    # Charge per picosecond of error against the pump's static current (fC/ps is mA)
    gain = (late[0] - early[0]) / offset / (300.0 * up_ratio)
    return {"reset_ps": (late[2] + early[2]) / 2, "pump_delay_ps": (late[1] + early[1]) / 2,
            "pump_gain": gain, "charge_fc": (late[0] + early[0]) / 2 * 1e-3,
            "enable_delay_ps": enable_delay(folder / "enable.txt", vddl)}


# Line delay

def guess_delay(band, volts):
    return (GUESS_BAND0_PS * (1 + GUESS_STEP * band) * (1.3 + GUESS_OFFSET_V)
            / (volts + GUESS_OFFSET_V))


def max_step_ps(period):
    """Longest time step of a line run: a fiftieth of the period, but never under the 10 ps
    that the fast bands have always been run with."""
    return max(period / LINE_STEPS, LINE_STEP_MIN_PS)


def line_commands(runs, ramp, short=()):
    """Commands of a line round. The runs numbered in short pass one edge fewer."""
    commands = []
    for number, (band, volts, period, expected) in enumerate(runs):
        half = period / 2 - 25
        edges = (5 if expected > 1.1 * period else 4) - (number in short)
        stop = (edges - 1) * period + 1.3 * expected + 100
        commands += [
            f'echo "line: run {number}, band {band}, vctrl {volts:.3f} V, period {period:.1f} ps"',
            f"alter vs0 dc = {band % 2}", f"alter vs1 dc = {(band // 2) % 2}",
            f"alter vs2 dc = {band // 4}",
            f"alter @vclkp[pulse] = [ -0.3 0 0 25p 25p {half:.2f}p {period:.2f}p ]",
            f"alter @vclkn[pulse] = [ 0 -0.3 0 25p 25p {half:.2f}p {period:.2f}p ]"]
        if ramp:
            stop += 2000
            commands.append(f"alter @vstp[pwl] = [ 0 0 0.5n {volts - 1.3:.4f} ]")
        else:
            commands.append(f"alter vctl dc = {volts:.4f}")
        names = " ".join(f"v({tap}_{side})" for tap in STAGE_TAPS for side in "pn")
        commands += [f"tran 5p {stop:.0f}p 0 {max_step_ps(period):.1f}p",
                     f"wrdata line{number}.txt {names}", f"wrdata icp{number}.txt i(vicp)",
                     "destroy all"]
        if not ramp:
            commands.append("alter vctl dc = 1.3")
    return "\n".join(commands)


def edge_ratio(each_ps, period_ps):
    """Ratio of the last two changes between whole edges of a run, or None where the run's
    period missed its delay by more than the tolerance or the edges do not close in."""
    if len(each_ps) < 4:
        return None
    first, second, third = each_ps[-3:]
    if abs(third - period_ps) > PERIOD_TOLERANCE * period_ps or first == second:
        return None
    ratio = (second - third) / (first - second)
    return ratio if 0.0 <= ratio <= RATIO_MAX else None


def next_edge(each_ps, ratio):
    """Delay of the edge after a run's last whole one, closing in by ratio a change."""
    before, last = each_ps[-2:]
    return last - ratio * (before - last)


def line_round(header, netlists, folder, runs, label, mode, lenient=False, shorten=False):
    """Delay of each (band, vctrl, period, expected delay) run, from its last whole edge.

    With lenient set, a run whose line passed too few edges gives None in place of its delay,
    so that it can be run again at a longer period.

    With shorten set, every run but the middle one passes one edge fewer, and its last edge is
    carried one edge on with the ratio of the middle run's last changes. A run whose period
    missed its delay gives its last edge as it is, and the list of runs that need measuring
    again comes back as well.

    Once an operating point at a run's own level has failed, every later run starts from the
    one at 1.3 V and ramps vctrl (mode["ramp"]), which costs 2 ns more a run, and no run is
    shortened.
    """
    folder = folder / f"line_{label}"
    # Start from the operating point of the nearest level solved so far, and keep this one's,
    # which ngspice prints before the first run
    levels = mode.setdefault("levels", {})
    nodeset = nearest_nodeset(mode, runs[0][1])
    middle = len(runs) // 2
    short = [number for number in range(len(runs)) if number != middle] if shorten else []
    try:
        output = simulate("line", header, netlists, folder, None,
                          line_commands(runs, mode["ramp"], short=() if mode["ramp"] else short),
                          nodeset)
    except spicerun.RunError:
        if mode["ramp"]:
            raise
        log(f"line round {label}: an operating point failed, so every run from here on starts "
            "at 1.3 V")
        mode["ramp"] = True
        output = simulate("line", header, netlists, folder, None, line_commands(runs, ramp=True),
                          nodeset)
    if mode["ramp"]:
        short = []
    mode.setdefault("icp", {})[runs[0][1]] = pump_reference_ua(folder / "icp0.txt",
                                                                runs[0][2] * 1e-12)
    if nodeset is not None and "gmin stepping failed" in output:
        # At ss_hot ngspice falls back to true gmin stepping even from a solved node set, which
        # takes longer than dynamic gmin stepping from the deck's own six, so the node sets are
        # dropped for the rest of the run
        log(f"line round {label}: gmin stepping failed from the node set, so the runs from here "
            "on start from the deck's own")
        mode["nodeset"] = None
        levels.clear()
    elif not mode["ramp"] and mode.get("nodeset") is not None:
        level_file = folder / "level_nodeset.spice"
        write_nodeset_file(level_file, initial_nodes(output, folder / "run.log"))
        levels[runs[0][1]] = level_file

    # Read the whole runs first, because their ratios carry the short ones
    names = [f"v({tap}_{side})" for tap in STAGE_TAPS for side in "pn"]
    order = [number for number in range(len(runs)) if number not in short] + short
    delays = [None] * len(runs)
    again = []
    for number in order:
        band, volts, period, _ = runs[number]
        data = measure.read_wrdata(folder / f"line{number}.txt", names)
        try:
            chain = [measure.crossings(data["time"], data[f"v({tap}_p)"], data[f"v({tap}_n)"],
                                       "rise") for tap in STAGE_TAPS]
            _, each = measure.chain_delays(chain)
        except ValueError as error:
            if lenient:
                continue
            raise BenchError(f"band {band} at {volts} V: {error}") from None
        if each.size < 3:
            if lenient:
                continue
            raise BenchError(f"band {band} at {volts} V passed only {each.size} edges")
        each = each * 1e12
        if number not in short:
            ratio = edge_ratio(each, period)
            if ratio is not None:
                mode["ratio"] = ratio
            delays[number] = float(each[-1])
        elif abs(each[-1] - period) > PERIOD_TOLERANCE * period:
            delays[number] = float(each[-1])
        elif mode.get("ratio") is not None:
            delays[number] = next_edge(each, mode["ratio"])
        else:
            delays[number] = float(each[-1])
            again.append(number)
    return (delays, again) if shorten else delays


def pump_reference_ua(path, period):
    """dl_vi's pump reference current at the end of a line run, as the mean of its last
    period (uA)."""
    data = measure.read_wrdata(path, ["i(vicp)"])
    time = data["time"]
    last = time >= time[-1] - period
    if last.sum() < 2:
        raise BenchError(f"{path} holds less than a period")
    current = -float(np.mean(data["i(vicp)"][last])) * 1e6
    if not current > 0:
        raise BenchError(f"the line's pump reference current is {current:.1f} uA in {path}")
    return current


def nearest_nodeset(mode, volts):
    levels = mode.get("levels")
    if levels:
        return levels[min(levels, key=lambda level: abs(level - volts))]
    return mode.get("nodeset")


def pilot_scale(scales, band):
    """Scale of a band's guess, linear in the band between the pilots' own."""
    if not scales:
        return 1.0
    known = sorted(scales)
    return float(np.interp(band, known, [scales[number] for number in known]))


def clamp_period(value):
    return min(max(value, PERIOD_MIN_PS), PERIOD_MAX_PS)


def run_line(header, netlists, folder, vpre, bands=tuple(range(BANDS)), mode=None):
    """Curves at the period equal to the delay, then each band's preset point.

    Bands left out of bands keep None in every list. mode carries the node sets and the ramp
    from round to round.
    """
    bands = list(bands)
    delay = [[None] * len(VGRID) for _ in range(BANDS)]
    period = [[None] * len(VGRID) for _ in range(BANDS)]
    order = sorted(range(len(VGRID)), key=lambda k: -VGRID[k])
    done = []
    if mode is None:
        mode = {"ramp": False}
    for k in order:
        volts = VGRID[k]

        # Scale the guesses of the first level by the fastest and slowest bands' delays there,
        # because at the slow corners every band misses the guess by more than the tolerance
        scales = {}
        kept = {}
        if not done and len(bands) > 1:
            guesses = {band: guess_delay(band, volts) for band in (bands[0], bands[-1])}
            pilots = [(band, volts, clamp_period(guess), guess) for band, guess in guesses.items()]
            values = line_round(header, netlists, folder, pilots, f"{volts:.2f}p", mode,
                                lenient=True)
            for run, value in zip(pilots, values):
                band, _, used, guess = run
                if value is not None:
                    scales[band] = (value - PILOT_SLOPE * used) / (1 - PILOT_SLOPE) / guess
                    if abs(value - used) <= PERIOD_TOLERANCE * used:
                        kept[band] = (run, value)
            log(f"line at {volts:.2f} V: " + ", ".join(
                f"band {band} at {scale:.3f} of the guess" for band, scale in scales.items()))
        runs = []
        for band in bands:
            if len(done) >= 2:
                first, second = done[-2], done[-1]
                slope = ((1 / delay[band][second] - 1 / delay[band][first])
                         / (VGRID[second] - VGRID[first]))
                expected = 1 / (1 / delay[band][second] + slope * (volts - VGRID[second]))
            elif done:
                last = done[-1]
                expected = delay[band][last] * guess_delay(band, volts) / guess_delay(
                    band, VGRID[last])
            else:
                expected = guess_delay(band, volts) * pilot_scale(scales, band)
            runs.append(kept[band][0] if band in kept else
                        (band, volts, clamp_period(expected), expected))

        # A pilot whose period came within the tolerance of its delay stands as it is
        todo = [slot for slot, run in enumerate(runs) if run[0] not in kept]
        found, flagged = [], []
        if todo:
            found, flagged = line_round(header, netlists, folder, [runs[slot] for slot in todo],
                                        f"{volts:.2f}", mode, lenient=True, shorten=True)
        measured = [kept[run[0]][1] if run[0] in kept else None for run in runs]
        unsure = set()
        for number, slot in enumerate(todo):
            measured[slot] = found[number]
            if number in flagged:
                unsure.add(slot)

        # Measure again where the period missed the delay by more than the tolerance or a short
        # run had no ratio to close in by, and at a longer period where a slow band passed no
        # edges at the guessed one
        again = [(band, volts, clamp_period(LOST_EDGE_STRETCH * used), LOST_EDGE_STRETCH * used)
                 if value is None else (band, volts, clamp_period(value), value)
                 for number, ((band, _, used, _), value) in enumerate(zip(runs, measured))
                 if value is None or number in unsure
                 or (abs(value - used) > PERIOD_TOLERANCE * used and clamp_period(value) != used)]
        if again:
            log(f"line at {volts:.2f} V: bands {' '.join(str(run[0]) for run in again)} again "
                f"with the period at their delay")
            remeasured = line_round(header, netlists, folder, again, f"{volts:.2f}b", mode)
            for run, value in zip(again, remeasured):
                slot = bands.index(run[0])
                runs[slot] = run
                measured[slot] = value
        for slot, band in enumerate(bands):
            delay[band][k] = measured[slot]
            period[band][k] = runs[slot][2]
        log(f"line at {volts:.2f} V: " + " ".join(f"{value:.1f}" for value in measured)
            + f" ps (bands {' '.join(map(str, bands))})")
        done.append(k)

    # Preset delay at the period where its pairing is tightest: 1.6 GHz for a delay under the
    # middle of the range, 2.2 GHz above it. A band whose preset delay is beyond 1.4 periods at
    # 2.2 GHz is measured at 1.6 GHz, because its edges die out at 2.2 GHz at ss_hot.
    runs = []
    for band in bands:
        rate = [1 / value for value in delay[band]]
        expected = 1 / float(np.interp(vpre, VGRID, rate)) if vpre <= VGRID[-1] else 1 / (
            rate[-1] + (rate[-1] - rate[-2]) / (VGRID[-1] - VGRID[-2]) * (vpre - VGRID[-1]))
        critical = 1000 / 2.2 if 540.0 <= expected < 1.4 * 1000 / 2.2 else 625.0
        runs.append((band, vpre, critical, expected))
    measured = line_round(header, netlists, folder, runs, "preset", mode)
    log("preset delays: " + " ".join(f"{value:.1f}" for value in measured) + " ps")
    preset = [None] * BANDS
    preset_period = [None] * BANDS
    for run, value in zip(runs, measured):
        preset[run[0]] = value
        preset_period[run[0]] = run[2]
    delay = [row if band in bands else None for band, row in enumerate(delay)]
    period = [row if band in bands else None for band, row in enumerate(period)]
    return delay, period, preset, preset_period


def run_lock_slope(header, netlists, folder, band, volts, period, mode=None):
    """Change of the delay per unit change of the period at a lock point, from periods 10%
    either side."""
    runs = [(band, volts, period * (1 + side * LOCK_SLOPE_SPAN), period) for side in (-1, 1)]
    short, long = line_round(header, netlists, folder, runs, "lock", dict(mode or {}, ramp=False))
    return (long - short) / (2 * LOCK_SLOPE_SPAN * period)


# Thermal drift of the line

def drift_commands(band, volts, period, stop_ns):
    half = period / 2 - 25
    names = " ".join(f"v({tap}_{side})" for tap in STAGE_TAPS for side in "pn")
    return "\n".join([
        f'echo "drift: band {band}, vctrl {volts:.3f} V, period {period:.1f} ps, {stop_ns:g} ns"',
        f"alter vs0 dc = {band % 2}", f"alter vs1 dc = {(band // 2) % 2}",
        f"alter vs2 dc = {band // 4}",
        f"alter @vclkp[pulse] = [ -0.3 0 0 25p 25p {half:.2f}p {period:.2f}p ]",
        f"alter @vclkn[pulse] = [ 0 -0.3 0 25p 25p {half:.2f}p {period:.2f}p ]",
        f"alter vctl dc = {volts:.4f}",
        f"tran 5p {stop_ns:g}n 0 10p", f"wrdata drift.txt {names}"])


def thermal_drift(stamps_ps, delays_ps, fit_from_ps=DRIFT_FIT_FROM_PS,
                  tau_range_ps=DRIFT_TAU_RANGE_PS):
    """Fit delay = settled (1 + share exp(-t / tau)) to the delays after fit_from_ps.

    Returns the settled delay (ps), the share at t = 0 (percent) and tau (ps). The time constant
    comes from a log-spaced search with a linear fit at each step, and one on either end of the
    range means that the record does not resolve it. A record flatter than DRIFT_NONE of its
    delay has no drift.
    """
    stamps = np.asarray(stamps_ps, dtype=float)
    delays = np.asarray(delays_ps, dtype=float)
    if stamps.shape != delays.shape or stamps.ndim != 1:
        raise BenchError("the drift fit needs one delay for each stamp")
    if not (np.all(np.isfinite(stamps)) and np.all(np.isfinite(delays))):
        raise BenchError("the drift record holds NaN or infinite values")
    used = stamps >= fit_from_ps
    if used.sum() < 8:
        raise BenchError(f"only {int(used.sum())} edges after {fit_from_ps:.0f} ps, too few to "
                         "fit the drift")
    stamps, delays = stamps[used], delays[used]
    if np.ptp(delays) < DRIFT_NONE * np.mean(delays):
        return float(np.mean(delays)), 0.0, 0.0
    taus = np.geomspace(tau_range_ps[0], tau_range_ps[1], 300)
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones(stamps.size), np.exp(-stamps / tau)])
        coefficients = np.linalg.lstsq(basis, delays, rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - delays) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    _, tau, (settled, amplitude) = best
    if tau in (taus[0], taus[-1]):
        raise BenchError(f"the drift's time constant lies at the end of the search "
                         f"({tau:.0f} ps), so the record does not resolve it")
    return float(settled), float(amplitude / settled * 100), float(tau)


def run_drift(header, netlists, folder, band, volts, period, mode=None):
    nodeset = nearest_nodeset(mode or {}, volts)
    folder = folder / "drift"
    simulate("line", header, netlists, folder, None,
             drift_commands(band, volts, period, DRIFT_STOP_NS), nodeset)
    names = [f"v({tap}_{side})" for tap in STAGE_TAPS for side in "pn"]
    data = measure.read_wrdata(folder / "drift.txt", names)
    chain = [measure.crossings(data["time"], data[f"v({tap}_p)"], data[f"v({tap}_n)"], "rise")
             for tap in STAGE_TAPS]
    stamps, delays = measure.chain_delays(chain)
    return thermal_drift(stamps * 1e12, delays * 1e12)


def drift_point(params, bands):
    """Band and vctrl of the drift run: the lock at 2 GHz nearest the middle of the window."""
    table = params.line_table()
    points = []
    for band in bands:
        volts = table.lock_voltage(band, DRIFT_PERIOD_PS)
        if volts is not None:
            points.append((abs(volts - DRIFT_MIDDLE_V), band, volts))
    if not points:
        raise BenchError(f"no measured band locks at {DRIFT_PERIOD_PS:.0f} ps")
    _, band, volts = min(points)
    return band, volts


def measure_params(corner, header, netlists, folder, vdd, vddl=1.2, bands=tuple(range(BANDS))):
    """Every parameter of the model at this corner, the line for the listed bands only."""
    bands = sorted(set(bands))
    if not bands or not all(0 <= band < BANDS for band in bands):
        raise BenchError(f"bands must be a non-empty selection of 0 to {BANDS - 1}")
    references = run_bias(header, netlists, folder)
    log(f"bias: vpre {references['vpre']:.4f} V, thresholds "
        + " ".join(f"{references[f'vref{k}']:.4f}" for k in range(4)) + " V")

    line_nodeset, control_nodeset = line_operating_point(header, netlists, folder)
    poles, cin = run_control(header, netlists, folder, control_nodeset)
    log(f"control: poles {poles['vnt']:.0f} ps (tail gate) and {poles['vpb']:.0f} ps (vpb), "
        f"line input {cin * 1e15:.1f} fF")

    mode = {"ramp": False, "nodeset": line_nodeset, "levels": {DECK_VCTRL_V: line_nodeset}}
    if "gmin stepping failed" in (folder / "control/run.log").read_text():
        log("control: gmin stepping failed from the line's nodes, so the line runs start from "
            "the deck's own node sets")
        mode = {"ramp": False, "nodeset": None, "levels": {}}
    delay, period, preset, preset_period = run_line(header, netlists, folder, references["vpre"],
                                                    bands, mode)
    missing = [volts for volts in VGRID if volts not in mode["icp"]]
    if missing:
        raise BenchError(f"no line run gave the pump reference at {missing} V")
    icp = [mode["icp"][volts] for volts in VGRID]
    log("line: pump reference " + " ".join(f"{value:.1f}" for value in icp) + " uA")

    pump = run_pump(header, netlists, folder, references, icp, vdd)
    log("pump: UP " + " ".join(f"{value:.1f}" for value in pump["up_ua"]) + " uA, DN "
        + " ".join(f"{value:.1f}" for value in pump["dn_ua"]) + " uA, thresholds "
        + " ".join(f"{value:.3f}" for value in pump["thresholds_v"]) + " V")

    middle = int(np.argmin(np.abs(np.array(VGRID) - 1.3)))
    up_ratio = pump["up_ua"][middle] / icp[middle]

    # The detector is measured on the line's own edges once the lock-slope run has made them, so
    # the parameters hold no detector figures until then
    detector = {"reset_ps": 0.0, "pump_delay_ps": 0.0, "pump_gain": 1.0, "charge_fc": 0.0,
                "enable_delay_ps": 0.0}

    # vctrl carries the pump's own node, the line's control input and the route between them
    c_loop = pump["c_pump_pf"] + cin * 1e12 + 0.020
    # The stages follow vpb, which the replica sets behind the tail gate, so the two poles are
    # taken in cascade
    tau_ctrl = max(poles.values())
    tau_ctrl2 = min(poles.values())
    params = Params(
        corner=corner, source=f"model bench at {corner}", vdd_v=vdd,
        vgrid_v=list(VGRID), delay_ps=delay, icp_up_ua=pump["up_ua"], icp_dn_ua=pump["dn_ua"],
        leak_na=pump["idle_na"], c_loop_pf=c_loop, reset_ps=detector["reset_ps"],
        pump_delay_ps=min(max(detector["pump_delay_ps"], 0.0), 400.0), tau_ctrl_ps=tau_ctrl,
        tau_ctrl2_ps=tau_ctrl2,
        thresholds_v=pump["thresholds_v"], hysteresis_mv=pump["hysteresis_mv"],
        vpre_v=references["vpre"], preset_tau_ps=pump["preset_ohm"] * c_loop,
        sample_offset_ps=150.0, preset_delay_ps=preset, preset_period_ps=preset_period,
        pump_gain=detector["pump_gain"], enable_delay_ps=detector["enable_delay_ps"],
        notes={"delay_period_ps": period, "icp_ref_ua": list(icp),
               "pole_tail_gate_ps": poles["vnt"], "pole_vpb_ps": poles["vpb"],
               "charge_per_cycle_fc": detector["charge_fc"],
               "sample_offset": "design value, not measured"})

    # The table's delays come from runs a few nanoseconds long, so the settled delay at the
    # drift point sets how far the whole table sits from the settled line
    band, volts = drift_point(params, bands)
    static = params.line_table().delay_ps(band, volts)
    settled, share, tau = run_drift(header, netlists, folder, band, volts, static, mode)
    params.settled_shift_pct = (settled / static - 1) * 100
    params.thermal_pct = share
    params.thermal_tau_ps = tau
    params.notes["drift_point"] = {"band": band, "vctrl_v": volts, "period_ps": static,
                                   "settled_ps": settled}
    log(f"drift: band {band} at {volts:.3f} V settles at {settled:.1f} ps, "
        f"{params.settled_shift_pct:+.2f}% from the table, {share:+.2f}% at the start, "
        f"tau {tau / 1e3:.1f} ns")

    # Every band at lock has the same stage delay against the period, so one band's slope
    # serves them all
    params.lock_period_slope = run_lock_slope(header, netlists, folder, band, volts, static,
                                              mode)
    log(f"lock: band {band} at {volts:.3f} V moves {params.lock_period_slope:.3f} ps per ps "
        "of period")

    # The detector and pump, driven by tap0's and tap8's edges from the shorter lock-slope run,
    # as the loop drives them from its tap followers
    detector = run_pfd(header, netlists, folder, up_ratio, vddl,
                       lock_edges(folder / "line_lock" / "line0.txt"))
    log(f"pfd: reset {detector['reset_ps']:.1f} ps, pump delay {detector['pump_delay_ps']:.1f} "
        f"ps, pump gain {detector['pump_gain']:.3f}, enable delay "
        f"{detector['enable_delay_ps']:.0f} ps, on band {band}'s edges at {volts:.3f} V")
    params.reset_ps = detector["reset_ps"]
    params.pump_delay_ps = min(max(detector["pump_delay_ps"], 0.0), 400.0)
    params.pump_gain = detector["pump_gain"]
    params.enable_delay_ps = detector["enable_delay_ps"]
    params.notes["charge_per_cycle_fc"] = detector["charge_fc"]

    # Bring every entry to a period equal to its own delay along the lock slope, because an
    # entry taken 5% off its period moves by 1.5% and the gains between two points by several
    # times that. The settled shift is then taken against the table as the model reads it at
    # the drift run's period.
    params.notes["delay_measured_ps"] = delay
    params.delay_ps = at_own_period(delay, period, params.lock_period_slope)
    params.settled_shift_pct = (settled / params.line_table(static).delay_ps(band, volts) - 1) * 100
    log(f"table at each delay's own period: {params.settled_shift_pct:+.2f}% to the settled line")
    params.check()
    return params


def at_own_period(delay, period, slope):
    """Each measured delay brought to a period equal to itself along the lock slope."""
    if not -0.5 < slope < 0.9:
        raise BenchError(f"a lock slope of {slope:.3f} cannot bring the table to its periods")
    return [None if row is None else
            [(value - slope * used) / (1 - slope) for value, used in zip(row, periods)]
            for row, periods in zip(delay, period)]


# Figures of the model

def load_trims(path=TRIM_TABLE):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no trim table {path}; run model/trim_table.py")
    try:
        trims = json.loads(path.read_text())["trims"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise BenchError(f"{path} holds no trims") from None
    if (not isinstance(trims, list) or len(trims) != BANDS
            or not all(isinstance(t, int) and 0 <= t <= 15 for t in trims)):
        raise BenchError(f"{path}: trims must be {BANDS} integers from 0 to 15")
    return trims


def model_figures(params, trims):
    table = params.line_table()
    points = bandwidth.band_points(table, trims, FREQUENCIES_GHZ)
    lowest, highest = bandwidth.extremes(points)
    margin = pairing_margin(params, FREQUENCIES_GHZ)
    return points, lowest, highest, margin


def read_lock_figures(text):
    """lock_us, search_band and search_trim that tb/lock_time.py printed, None where missing."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name not in LOCK_FIGURES:
            continue
        if name in found:
            raise BenchError(f"tb/lock_time.py printed {name} twice")
        found[name] = value.strip()

    figures = dict.fromkeys(LOCK_FIGURES)
    if "lock_us" in found:
        try:
            value = float(found["lock_us"])
        except ValueError:
            raise BenchError(f"garbled lock_us {found['lock_us']!r} from tb/lock_time.py") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"garbled lock_us {found['lock_us']!r} from tb/lock_time.py")
        figures["lock_us"] = value
    for name, top in (("search_band", 7), ("search_trim", 15)):
        if name in found:
            word = found[name]
            if not word.isdigit() or int(word) > top:
                raise BenchError(f"garbled {name} {word!r} from tb/lock_time.py")
            figures[name] = int(word)
    if (figures["search_band"] is None) != (figures["search_trim"] is None):
        raise BenchError("tb/lock_time.py printed only one of search_band and search_trim")
    return figures


def lock_time(params_path):
    """Figures that tb/lock_time.py printed, and its failure or None."""
    if not LOCK_TIME.is_file():
        raise BenchError(f"{LOCK_TIME.relative_to(ROOT)} is missing, so lock_us cannot be run")
    result = subprocess.run([sys.executable, str(LOCK_TIME), "--params", str(params_path),
                             "--out", str(Path(params_path).parent / "lock_time")],
                            cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.partition(" = ")[0] not in LOCK_FIGURES:
            print(line, flush=True)
    failure = None
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-3000:])
        failure = f"tb/lock_time.py failed with exit code {result.returncode}"
    return read_lock_figures(result.stdout), failure


def lock_lines(corner, figures, failure=None, table=CODES):
    """Figure lines of the lock-time runs, and the errors that leave any of them missing."""
    lines = []
    errors = [failure] if failure else []

    # lock time over the frequencies
    if figures["lock_us"] is None:
        errors.append("tb/lock_time.py printed no lock_us")
    else:
        lines.append(f"lock_us = {figures['lock_us']:.3f}")

    # codes at 2 GHz against the committed table
    found = (figures["search_band"], figures["search_trim"])
    if None in found:
        errors.append(f"no codes from a lock at {CODES_GHZ:.1f} GHz, so search_band, search_trim "
                      "and codes_differ are missing")
    else:
        lines.append(f"search_band = {found[0]}")
        lines.append(f"search_trim = {found[1]}")
    try:
        committed = corner_codes(corner, table)
    except CodesError as error:
        errors.append(f"{error}, so codes_differ is missing")
        return lines, errors
    if None not in found:
        log(f"codes at {CODES_GHZ:.1f} GHz are band {found[0]}, trim {found[1]}, and the table "
            f"gives band {committed[0]}, trim {committed[1]} at {corner}")
        lines.append(f"codes_differ = {sum(a != b for a, b in zip(found, committed))}")
    return lines, errors


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="use this params file instead of measuring")
    parser.add_argument("--write-nodeset", action="store_true",
                        help="write the pfd deck's nodeset from this corner, then stop")
    args = parser.parse_args(argv)
    if not args.dir or not args.corner:
        parser.error("corner and run folder are needed (SIGNOFF_* or options)")
    if not args.params and not (args.header and args.cells):
        parser.error("header and cells netlist are needed to measure (SIGNOFF_* or options)")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 2.5))
    vddl = float(os.environ.get("SIGNOFF_VDDL", 1.2))
    netlists = [Path(args.cells).resolve()] if args.cells else []

    if args.write_nodeset:
        try:
            write_nodeset(args.header, netlists, folder, args.corner)
        except spicerun.RunError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        if args.params:
            params = Params.load(args.params)
            log(f"parameters from {args.params}")
        else:
            drawn = spicerun.defines_line(netlists)
            print(f"drawn_line = {int(drawn)}")
            view = "the drawn line's extraction" if drawn else "the line's schematic"
            log(f"measuring the loop's parameters at {args.corner} on {view} and the other "
                "blocks' schematics")
            params = measure_params(args.corner, args.header, netlists, folder, vdd, vddl)

        # Take the gain per cycle that the transistor loop delivers at this corner
        params.loop_gain = loop_gain.load(args.corner)
        log(f"loop gain by trim at {args.corner} from the loop gain table: "
            + " ".join(f"{gain:.3f}" for gain in params.loop_gain))
        params_path = folder / "params.json"
        params.save(params_path)
        log(f"parameters saved in {params_path}")

        trims = load_trims()
        points, lowest, highest, margin = model_figures(params, trims)
        log(f"bandwidth with trims {' '.join(map(str, trims))}: lowest {lowest.bw_mhz:.1f} MHz "
            f"(band {lowest.band}, {lowest.f_ghz:.3f} GHz, a {lowest.a:.3f}), highest "
            f"{highest.bw_mhz:.1f} MHz (band {highest.band}, {highest.f_ghz:.3f} GHz, "
            f"a {highest.a:.3f}) over {len(points)} points")
        log(f"pairing: smallest margin {margin.pct:.1f}% (band {margin.band} at "
            f"{margin.f_ghz:.2f} GHz, preset delay {margin.delay_ps:.1f} ps)")
        print(f"bw_min_mhz = {lowest.bw_mhz:.2f}")
        print(f"bw_max_mhz = {highest.bw_mhz:.2f}")
        print(f"pairing_margin_pct = {margin.pct:.2f}", flush=True)

        figures, failure = lock_time(params_path)
        lines, errors = lock_lines(args.corner, figures, failure)
        for line in lines:
            print(line, flush=True)
        for error in errors[:-1]:
            print(f"error: {error}", file=sys.stderr)
        if errors:
            raise BenchError(errors[-1])
    except (BenchError, ParamsError, spicerun.RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
