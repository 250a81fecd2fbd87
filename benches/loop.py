"""Whole-loop bench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import codes  # noqa: E402
from benches import spicerun  # noqa: E402
from benches import measure  # noqa: E402
from benches import model as model_bench  # noqa: E402
from benches.loop_record import (ACQUIRE_STOP, EXTEND_TIME, PHASES, SAVED,  # noqa: E402
                                 SETTLED_EDGES, WARM_UP, WINDOW_OUTPUTS, comparison_schedule,
                                 error_change, joined_segments, line_figures, phase_figures)
from model import bandwidth, compare, loop_gain  # noqa: E402
from model.loop import ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["bias", "div2", "vcdl", "pfd", "cp", "phases", "div32"]
LEAVES = ["in_buf", "lvl_up"]
REFERENCE_HZ = 2e9
LOCK_WINDOW = (0.9, 1.7)

# The band and trim come from the codes table, the ones that the logic's search reaches at the
# corner. The start voltage comes from the line measured by the model bench's decks at the corner,
# so that the line starts START_ERROR_PS short of one period.
START_ERROR_PS = -30.0

# Every phase output must cross measure.SWING_LOW and SWING_HIGH of vddl over the read cycles, or
# no figure is read on them. The run must end inside the acquisition window, as read from the
# window comparators, because the logic flags lock only there.
SWING_LOW = measure.SWING_LOW
SWING_HIGH = measure.SWING_HIGH

# Lock is declared when the last SETTLED_EDGES phase errors lie within LOCK_SPREAD_PS of each
# other, their mean is under LOCK_ERROR_PS and vctrl ends inside the acquisition window (the lock
# window, LOCK_WINDOW, for runs placed near its ends). The row
# loop_settled holds the error's change over those edges under SETTLED_CHANGE_PS.
LOCK_SPREAD_PS = 2.0
LOCK_ERROR_PS = 10.0
SETTLED_CHANGE_PS = 0.1

# The run steps at most ACQUIRE_STEP, 50 steps a cycle, from the warm-up's state to
# ACQUIRE_STOP, and the figures come from its last cycles. A loop not settled by then runs
# EXTEND_TIME more from the end state, up to EXTEND_MAX times. The operating point at such a
# handover kicks the error by about 1 ps, and the loop takes several nanoseconds to recover, so the
# read window then starts at least GUARD_CYCLES after the handover.
ACQUIRE_STEP = 10e-12

# An npn's self-heating node in div32's converter can turn NaN on one step and stop the run on a
# time step too small (tt, band 4 at 1.877 GHz, 9.65 ns into the run), so such a run is made once
# more from the same state with a shorter step limit.
ACQUIRE_RETRY_STEP = 8e-12
EXTEND_MAX = 1
GUARD_CYCLES = 25

# Each pump segment's mirror gate (pg0 to pg3) reaches the pump reference through a switch when its
# trim bit is set, and the reference moves with vctrl. The warm-up must leave them at the
# reference, the DC value they settle to.
PUMP_REFERENCE = "x1.icp_ref"
TRIM_GATE = "x1.xcp.xcore.pg{bit}"
TRIM_BITS = 4


# Lines of a netlist with its continuation lines joined
logical_lines = spicerun.logical_lines


def top_level(standins, folder):
    text = (ROOT / "spice/murline.spice").read_text()

    # rename the stood-in instances' subcircuits
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in standins:
            words[-1] = "standin_" + words[-1]
            line = " ".join(words)
        lines.append(line)
    path = Path(folder) / "murline.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlists(cells, standins, folder):
    files = [Path(cells)]
    if standins:
        files.append(ROOT / "model/standins/common.spice")
    for block in LEVELS + LEAVES:
        if block in standins:
            files.append(ROOT / f"model/standins/{block}.spice")
        elif block in LEVELS:
            files.append(ROOT / f"spice/{block}.spice")
    files.append(top_level(standins, folder))
    return files


WARM_STEPS = (100e-12, 40e-12)
WARM_RELTOL = (1e-3, 1e-4)
WARM_TIGHTEN = 2e-9
WARM_CLOCK = 6e-9
WARM_FLOAT = 4e-9
WARM_DRIFT = 2e-3
WARM_START_ERROR = 5e-3
HOLD_SIEMENS = 0.01
THERMAL_SPAN = 3e-9
NODE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", re.IGNORECASE)
PAUSE = re.compile(r"^\s*(run )?simulation interrupted\s*$", re.IGNORECASE | re.MULTILINE)
NPN = re.compile(r"^(x\S+)\s.*\snpn13g2(\s|$)", re.IGNORECASE)
NX = re.compile(r"\snx\s*=\s*(\S+)", re.IGNORECASE)


def loop_deck(standins):
    """Text of the loop deck.

    KLU cannot take an initial condition on a node that only behavioural sources touch, so the
    stand-in runs keep the default solver.
    """
    deck = (ROOT / "benches/loop.sp").read_text()
    if standins:
        deck = deck.replace(".options method=trap klu", ".options method=trap")
    return deck


def clock_lead(period):
    """Whole reference periods nearest WARM_CLOCK, so the run starts where the warm-up's clock stood."""
    return max(1, round(WARM_CLOCK / period)) * period


def run_deck(deck, header, files, folder, params, log_name, pauses=0):
    """Run a deck as spicerun.run does, allowing exactly `pauses` stops of its control block."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spicerun.spiceinit())
    text = spicerun.compose(deck, header, files, params)
    run = folder / (Path(deck).stem + ".sp")
    run.write_text(text)
    with open(folder / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / log_name).read_text()
    if log_failed(output, result.returncode, pauses):
        raise spicerun.RunError(f"ngspice failed on {run}; see {folder / log_name}")
    return output


def log_failed(output, returncode, pauses=0):
    """True when an ngspice log shows a failure, or other than exactly `pauses` stops."""
    stops = output.count("pause requested")
    cleared, found = PAUSE.subn("", output, count=pauses)
    return bool(returncode != 0 or stops != pauses or found != pauses or spicerun.FAILED.search(cleared))


def read_state(path):
    """Node voltages of a wrnodev file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise spicerun.RunError(f"ngspice wrote no node voltages to {path}")
    state = {}
    for line in path.read_text().splitlines():
        match = NODE.match(line)
        if match:
            try:
                state[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise spicerun.RunError(f"{path}: unreadable value in {line!r}") from None
    if not state:
        raise spicerun.RunError(f"{path} holds no node voltages")
    return state


def npn_sizes(files):
    """nx of every npn13G2 instance name in the netlists, 1 where none is given.

    A name used with two sizes fails, because the thermal nodes carry only the instance name.
    """
    sizes = {}
    for path in files:
        for line in logical_lines(Path(path).read_text()):
            match = NPN.match(line.strip())
            if match:
                name = match.group(1).lower()
                size = NX.search(line)
                try:
                    nx = int(size.group(1)) if size else 1
                except ValueError:
                    raise ValueError(f"npn13G2 instance {name} has an unreadable nx") from None
                if sizes.setdefault(name, nx) != nx:
                    raise ValueError(f"npn13G2 instance name {name} is used with nx {sizes[name]} "
                                     f"and {nx}")
    return sizes


def thermal_tau(nx):
    """rth times cth of one npn13G2 (sg13g2_hbt_mod.lib), in seconds."""
    if nx < 1:
        raise ValueError(f"npn13G2 needs nx of at least 1, got {nx}")
    return 1.60e-12 * (nx * 0.25) ** 0.95 * 3.26e3 * (4 / nx) ** 0.9


def settled_temperatures(first, last, span, sizes):
    """Thermal node of every npn, extrapolated to the end of its approach to the switching state.

    first and last are node voltages span seconds apart while the clock runs. Each thermal node
    is a single rth-cth pole fed by the device's mean power, so its final value follows from the
    two samples and the pole alone.
    """
    if not span > 0:
        raise ValueError(f"the two samples must be apart in time, got {span} s")
    settled = {}
    for name, value in last.items():
        parts = name.split(".")
        if len(parts) < 3 or parts[-1] != "t" or parts[-2] not in sizes:
            continue
        if name not in first:
            raise ValueError(f"thermal node {name} is missing from the first sample")
        decay = math.exp(-span / thermal_tau(sizes[parts[-2]]))
        settled[name] = (value - decay * first[name]) / (1 - decay)
    if not settled:
        raise ValueError("no npn13G2 thermal node found in the node voltages")
    return settled


def held_nodes(deck):
    held = set()
    for line in deck.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("v"):
            held.update(words[1:3])
    return held


def write_state(path, state, held, replace=None):
    """Initial conditions of every node that no source drives, with replaced values."""
    replace = replace or {}
    lines = [f".ic v({name})={replace.get(name, value):.9g}" for name, value in state.items()
             if name not in held]
    if not lines:
        raise spicerun.RunError(f"no node voltages to start from for {path}")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)


def trim_gates(state, trim):
    """Pump trim gates whose bit is set, each with the pump reference's value in the state."""
    if not 0 <= trim < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {trim} is outside 0 to {2 ** TRIM_BITS - 1}")
    if PUMP_REFERENCE not in state:
        raise ValueError(f"the state holds no {PUMP_REFERENCE}")
    gates = {}
    for bit in range(TRIM_BITS):
        name = TRIM_GATE.format(bit=bit)
        if name not in state:
            raise ValueError(f"the state holds no {name}")
        if trim >> bit & 1:
            gates[name] = state[PUMP_REFERENCE]
    return gates


def start_offset(state, gates, vstart):
    """The node furthest from its start value (vctrl at vstart, trim gates at their reference)."""
    offsets = {name: state[name] - value for name, value in gates.items()}
    offsets["x1.vctrl"] = state.get("x1.vctrl", math.nan) - vstart
    worst = max(offsets, key=lambda name: abs(offsets[name]) if math.isfinite(offsets[name])
                else math.inf)
    return worst, offsets[worst]


def hold_source(vstart, release):
    """Bench source that holds vctrl at vstart, rising with the supplies, until release."""
    return (f"bhold x1.vctrl 0 i={HOLD_SIEMENS:g}*(v(x1.vctrl)-{vstart:.6g}*min(time/1n,1))"
            f"*(1-min(max((time-{release:.6g})/100p,0),1))")


def segment_control(deck, data_name, state_name=None):
    """The deck with its control block writing data_name, and its final state if asked."""
    control = deck[deck.index(".control"):deck.index(".endc")]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
             f"wrdata {data_name} " + " ".join(SAVED)]
    if state_name:
        lines.append(f"wrnodev {state_name}")
    return deck.replace(control, "\n".join(lines) + "\n")


def warm_up(header, files, folder, params, deck):
    """Power the deck up from zero, and return its state with the line thermally settled.

    The input clock starts a whole number of its periods before the end, so the detector's retiming
    flop has cleared and the source stands at the phase that the real run starts from. A bench
    source holds vctrl at the start voltage until WARM_FLOAT before the end, so the control path,
    the pump's trim gates and the npn temperatures settle where the real run starts, and the
    preset stays off throughout.
    """
    held = held_nodes(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lead = params["lead"]
    warm = dict(params, ramp=1, hold=1, enabled=0, tclock=WARM_UP - lead, tpreset=0,
                tstop=WARM_UP)
    span = max(1, round(THERMAL_SPAN / (2 * params["tin"]))) * 2 * params["tin"]
    sample = WARM_UP - span
    control = deck[deck.index(".control"):deck.index(".endc")]

    # Use gear here, because trap rings on this stiff circuit at large steps. The bias starts
    # under a loose reltol, and the tight one is set at a pause just before the clock, because
    # under the loose one the first clock edges into div32 stall the run. An npn's self-heating
    # node can turn NaN on a long step while the bias starts (250 ps at tt), so a warm-up that
    # stops on a time step too small is run once more with shorter steps.
    coarse, tight = WARM_RELTOL
    for attempt, step in enumerate(WARM_STEPS, start=1):
        text = deck.replace(".tran {tstep} {tstop} 0 {tstep}", f".tran 5p {WARM_UP} 0 {step} uic")
        text = text.replace(".save ", ".save v(x1.vpre) ", 1)
        text = text.replace(".options method=trap", hold_source(params["vstart"],
                                                                WARM_UP - WARM_FLOAT)
                            + "\n.options method=trap", 1)
        text = text.replace(".options method=trap", f".options method=gear reltol={coarse:g}")
        text = text.replace(control, "\n".join([
            ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            f"stop when time = {warm['tclock'] - WARM_TIGHTEN:.6g}",
            f"stop when time = {sample:.6g}", "run", f"option reltol={tight:g}", "resume",
            "wrnodev sample.ic", "resume",
            "wrdata warm.txt v(x1.vbg) v(x1.vpre) v(x1.vctrl)", "wrnodev warm.ic"]) + "\n")
        path = folder / "warm.sp"
        path.write_text(text)
        try:
            run_deck(path, header, files, folder, warm, f"warm{attempt}.log", pauses=2)
            break
        except spicerun.RunError:
            log = (folder / f"warm{attempt}.log").read_text()
            if attempt == len(WARM_STEPS) or "Timestep too small" not in log:
                raise
            print(f"loop: warm-up stopped on a time step too small with {step * 1e12:.0f} ps "
                  f"steps; running it again with {WARM_STEPS[attempt] * 1e12:.0f} ps steps",
                  flush=True)

    # refuse a state whose bias or control is still moving before the clock starts
    data = measure.read_wrdata(folder / "warm.txt", ["v(x1.vbg)", "v(x1.vpre)", "v(x1.vctrl)"])
    time = data["time"]
    for name in ["v(x1.vbg)", "v(x1.vpre)", "v(x1.vctrl)"]:
        late = np.interp([WARM_UP - lead - 20e-9, WARM_UP - lead], time, data[name])
        if abs(late[1] - late[0]) > WARM_DRIFT:
            raise spicerun.RunError(f"{name} still moved {abs(late[1] - late[0]) * 1e3:.1f} mV "
                                    f"in the last 20 ns of the warm-up; see {folder}")

    # Start the npn thermal nodes at their switching values. Refuse a state whose vctrl has left
    # the start voltage while it floated, or whose pump trim gates trail their reference.
    state = read_state(folder / "warm.ic")
    try:
        settled = settled_temperatures(read_state(folder / "sample.ic"), state, span,
                                       npn_sizes(files))
        gates = (trim_gates(state, params["trim"]) if TRIM_GATE.format(bit=0) in state
                 else {})
    except ValueError as error:
        raise spicerun.RunError(f"{error}; see {folder}") from None
    worst, offset = start_offset(state, gates, params["vstart"])
    if not abs(offset) <= WARM_START_ERROR:
        raise spicerun.RunError(f"{worst} ends the warm-up {offset * 1e3:+.1f} mV from where the "
                                f"run starts; see {folder}")
    replace = dict(settled)
    seeds = folder / "state.spice"
    count = write_state(seeds, state, held, replace)
    rise = max((settled[name] - state[name] for name in settled), key=abs)
    return seeds, count, float(data["v(x1.vctrl)"][-1]), len(settled), rise


def acquired_change(segments, period):
    """Change of the error over the last cycles of the acquisition so far."""
    try:
        data = joined_segments(segments)
        ref = measure.crossings(data["time"], data["v(x1.tap0_p)"], data["v(x1.tap0_n)"])
        fb = measure.crossings(data["time"], data["v(x1.tap8_p)"], data["v(x1.tap8_n)"])
        return error_change(measure.phase_errors(ref, fb, period))
    except ValueError as error:
        raise spicerun.RunError(f"the acquisition's phase errors cannot be read: {error}") from None


def phase_swings(data, start, stop):
    """Lowest and highest level of every phase output over [start, stop]."""
    return {name[2:-1]: measure.swing(data["time"], data[name], start, stop) for name in PHASES}


def short_outputs(swings, vddl):
    """Phase outputs (0 to 7) either side of which fails to cross SWING_LOW and SWING_HIGH."""
    short = measure.short_swings(swings, SWING_LOW * vddl, SWING_HIGH * vddl)
    return sorted({int(name[-1]) for name in short})


def output_jitter(data, start, period, vddl):
    """Ripple jitter of every phase output's rising edges from start on, by output name."""
    time = data["time"]
    window = time >= start
    jitter = {}
    for name in PHASES:
        edges = measure.crossings(time[window], data[name][window], vddl / 2, edge="rise")
        jitter[name[2:-1]] = measure.ripple_jitter(edges, period)
    return jitter


def window_state(data, vddl):
    """True when the window comparators end with vctrl inside the acquisition window."""
    levels = []
    for name in WINDOW_OUTPUTS:
        value = float(data[name][-1])
        if not (-0.1 * vddl < value < 0.2 * vddl or 0.8 * vddl < value < 1.1 * vddl):
            raise ValueError(f"{name} ends at {value:.3f} V, not a logic level of {vddl} V")
        levels.append(value > vddl / 2)
    above, below = levels
    return above and not below


def release_delay(data, start, vddl):
    """Eight-stage delay of the first edge after start, followed through ph1 to ph8."""
    time = data["time"]
    chain = [measure.crossings(time, data[f"v(ph_p{k % 8})"], vddl / 2, edge="rise")
             for k in range(1, 9)]
    return measure.chain_delay(chain, start) * 8 / 7


def gain_lines(params, preset, f_ghz, tau_ns, corner, table=loop_gain.TABLE):
    """Bandwidth that the record's time constant gives, the gain per cycle against the block
    decks' model, and its change from the loop gain table, as figure lines.

    The linearised loop, with the corner's control poles and pump delay, is given the gain per
    cycle at which its step response approaches lock with the record's time constant.
    """
    lines = []
    try:
        block = bandwidth.gain_per_cycle(replace(params, loop_gain=None).line_table(),
                                         preset["band"], preset["trim"], f_ghz)
        if block is None:
            raise ValueError(f"band {preset['band']} of the model does not lock at {f_ghz} GHz")
        delays = (params.tau_ctrl_ps, params.pump_delay_ps, params.tau_ctrl2_ps)
        matched = bandwidth.matching_gain(tau_ns, f_ghz, *delays)
        bw = bandwidth.bandwidth_mhz(matched, f_ghz, *delays)
    except ValueError as error:
        print(f"loop: no gain per cycle matches the record, so bw_transistor_mhz and the loop "
              f"gain are missing: {error}", flush=True)
        return lines
    measured = matched / block[3]
    print(f"loop: gain per cycle {matched:.4f} on transistors against {block[3]:.4f} from the "
          f"block decks at {block[0]:.3f} V", flush=True)
    lines += [f"bw_transistor_mhz = {bw:.2f}", f"loop_gain_measured = {measured:.4f}"]

    # compare with the table that the trims were chosen from
    try:
        committed = loop_gain.load(corner, table)[preset["trim"]]
    except loop_gain.GainError as error:
        print(f"loop: {error}, so loop_gain_change_pct is missing", flush=True)
        return lines
    print(f"loop: the loop gain table gives {committed:.4f} at {corner}, trim {preset['trim']}",
          flush=True)
    lines.append(f"loop_gain_change_pct = {abs(measured / committed - 1) * 100:.1f}")
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--standin", default="", help="blocks replaced by stand-ins, comma separated")
    parser.add_argument("--tstop", type=float, default=ACQUIRE_STOP,
                        help="end of the run; the figures come from its last cycles")
    parser.add_argument("--trelease", type=float, default=1.5e-9)
    parser.add_argument("--frequency-ghz", type=float, default=REFERENCE_HZ * 1e-9,
                        help="reference frequency, for runs away from the sign-off point")
    parser.add_argument("--band", type=int, help="band in place of the codes table's")
    parser.add_argument("--trim", type=int, help="trim in place of the codes table's")
    parser.add_argument("--fallback", type=int, choices=(0, 1), default=0,
                        help="1 runs the pump in its fallback mode, with the amplifier off")
    parser.add_argument("--window", choices=("acquisition", "lock"), default="acquisition",
                        help="window the run must end in; lock is for runs placed near its ends")
    args = parser.parse_args(argv)
    if not all([args.corner, args.header, args.cells, args.dir]):
        parser.error("corner, header, cells netlist and run folder are needed (SIGNOFF_* or options)")
    standins = [name for name in args.standin.split(",") if name]
    unknown = set(standins) - set(LEVELS + LEAVES)
    if unknown:
        parser.error(f"no stand-in for {', '.join(sorted(unknown))}")
    if standins and "SIGNOFF_DIR" in os.environ and os.environ["SIGNOFF_DIR"] == args.dir:
        parser.error("stand-ins are for design work, never inside a sign-off run")

    vdd = float(os.environ.get("SIGNOFF_VDD", 2.5))
    vddl = float(os.environ.get("SIGNOFF_VDDL", 1.2))
    if not 1.0 <= args.frequency_ghz <= 3.0:
        parser.error(f"reference frequency {args.frequency_ghz} GHz is outside 1 to 3 GHz")
    if args.band is not None and not 0 <= args.band <= 7:
        parser.error("band must be 0 to 7")
    if args.trim is not None and not 0 <= args.trim <= 15:
        parser.error("trim must be 0 to 15")
    try:
        band, trim = codes.corner_codes(args.corner)
    except codes.CodesError as error:
        parser.error(str(error))
    preset = {"band": band, "trim": trim, "fallback": args.fallback}
    if args.band is not None:
        preset["band"] = args.band
    if args.trim is not None:
        preset["trim"] = args.trim
    frequency_hz = args.frequency_ghz * 1e9
    period = 1 / frequency_hz
    acquire_stop = max(1, round(args.tstop / period)) * period
    if not acquire_stop > args.trelease + 2 * SETTLED_EDGES * period:
        parser.error("the acquisition segment must run well past the release")
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()

    # Measure the model's parameters at this corner for the preset band alone, because the
    # comparison and the start voltage use no other, and the model bench measures the full set.
    # Where the cells bring the drawn line's extraction, every deck runs it in place of the line's
    # schematic level, the parameter decks as much as the loop.
    try:
        drawn = spicerun.defines_line([args.cells])
    except (OSError, spicerun.RunError) as error:
        parser.error(f"cannot read the cells netlist: {error}")
    line_view = "the drawn line's extraction" if drawn else "the line's schematic"
    print(f"drawn_line = {int(drawn)}")
    print(f"loop: measuring the model's parameters at {args.corner} on {line_view} for band "
          f"{preset['band']}", flush=True)
    try:
        model = model_bench.measure_params(args.corner, args.header, [Path(args.cells).resolve()],
                                           folder / "model", vdd, vddl, bands=[preset["band"]])
        model.save(folder / "model/params.json")
        table = model.line_table(period * 1e12)
        vstart = compare.start_voltage(table, preset["band"], period * 1e12, START_ERROR_PS)
    except (model_bench.BenchError, ParamsError, spicerun.RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    params = dict(preset, vstart=round(vstart, 4), trelease=args.trelease, tstop=acquire_stop,
                  tstep=ACQUIRE_STEP, tpreset=0, enabled=0, tin=period / 2,
                  lead=clock_lead(period))
    marks = [cpu_seconds()]
    print(f"loop: the parameter decks took {marks[-1] - before:.0f} s of CPU", flush=True)

    # run the deck
    print(f"loop: {args.corner}, band {preset['band']}, trim {preset['trim']}, "
          f"fallback {preset['fallback']}, vctrl from {params['vstart']:.3f} V, "
          f"stand-ins: {', '.join(standins) or 'none'}", flush=True)
    files = netlists(args.cells, standins, folder)
    deck = loop_deck(standins)
    held = held_nodes(deck)
    try:
        seeds, count, vctrl_start, thermal, rise = warm_up(args.header, files, folder / "warm",
                                                           params, deck)
        marks.append(cpu_seconds())
        print(f"loop: warm-up gave the state of {count} nodes, vctrl {vctrl_start:.3f} V, "
              f"{thermal} npn thermal nodes moved by up to {rise:+.3f} K to their switching "
              f"values, {marks[-1] - marks[-2]:.0f} s of CPU", flush=True)

        # acquire and settle, with the clock source's phase continuous and the detector enabled
        # from the start
        acquire = folder / "acquire"
        acquire.mkdir(exist_ok=True)
        for step in (ACQUIRE_STEP, ACQUIRE_RETRY_STEP):
            # write the deck each time, because run_deck composes it in place
            (acquire / "loop.sp").write_text(segment_control(deck, "loop.txt", "end.ic"))
            try:
                run_deck(acquire / "loop.sp", args.header, files + [seeds], acquire,
                         dict(params, ramp=0, hold=0, tclock=0, tstep=step), "run.log")
                break
            except spicerun.RunError:
                log = (acquire / "run.log").read_text()
                if step == ACQUIRE_RETRY_STEP or "Timestep too small" not in log:
                    raise
                (acquire / "run.log").rename(acquire / "run_first.log")
                print(f"loop: the acquisition stopped on a time step too small with "
                      f"{step * 1e12:g} ps steps; running it again with "
                      f"{ACQUIRE_RETRY_STEP * 1e12:g} ps steps", flush=True)
        segments = [(acquire, acquire_stop)]
        marks.append(cpu_seconds())
        print(f"loop: acquisition to {acquire_stop * 1e9:.1f} ns with "
              f"{step * 1e12:g} ps steps took {marks[-1] - marks[-2]:.0f} s of CPU",
              flush=True)

        # extend while the error still moves
        extend = max(1, round(EXTEND_TIME / period)) * period
        for number in range(1, EXTEND_MAX + 1):
            change = acquired_change(segments, period)
            if abs(change) < SETTLED_CHANGE_PS * 1e-12:
                break
            more = folder / f"extend{number}"
            more.mkdir(exist_ok=True)
            write_state(more / "state.spice", read_state(segments[-1][0] / "end.ic"), held)
            (more / "loop.sp").write_text(segment_control(deck, "loop.txt", "end.ic"))
            run_deck(more / "loop.sp", args.header, files + [more / "state.spice"], more,
                     dict(params, ramp=0, hold=0, tclock=0, enabled=1, tstop=extend), "run.log")
            segments.append((more, extend))
            marks.append(cpu_seconds())
            print(f"loop: the error moved {change * 1e12:+.3f} ps over the last "
                  f"{SETTLED_EDGES} cycles, so the run went on {extend * 1e9:.1f} ns more, "
                  f"{marks[-1] - marks[-2]:.0f} s of CPU", flush=True)
    except spicerun.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = marks[-1] - before

    # measure
    try:
        data = joined_segments(segments)
        handover = sum(length for _, length in segments[:-1])
        ref, fb, errors, signed, magnitude, spread = phase_figures(data, period, params["trelease"])
        start = fb[-SETTLED_EDGES]
        if len(segments) > 1 and start < handover + GUARD_CYCLES * period:
            raise ValueError(f"the last {SETTLED_EDGES} cycles reach back to {start * 1e9:.3f} ns, "
                             f"before the last segment settles at "
                             f"{(handover + GUARD_CYCLES * period) * 1e9:.3f} ns")
        change = error_change(errors)
        time = data["time"]
        swings = phase_swings(data, start, time[-1])
        short = short_outputs(swings, vddl)
        jitter = None if short else output_jitter(data, start, period, vddl)
        delay = None if short else release_delay(data, params["trelease"], vddl)
        inside = window_state(data, vddl)
        power = measure.average_power(time, [(-data["i(vdd25)"], vdd), (-data["i(vdd12)"], vddl)],
                                      start, time[-1])
        released = np.flatnonzero(fb > params["trelease"])
        if released.size == 0:
            raise ValueError("no feedback edge after the detector was enabled")
        approach = errors[released[0]:] * 1e12
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vctrl_end = float(data["v(x1.vctrl)"][-1])
    if args.window == "acquisition":
        in_window = inside
    else:
        in_window = LOCK_WINDOW[0] < vctrl_end < LOCK_WINDOW[1]
    locked = (spread < LOCK_SPREAD_PS * 1e-12 and magnitude < LOCK_ERROR_PS * 1e-12 and in_window)
    settle = measure.settled_index(errors, 1.0, SETTLED_EDGES)
    start_error = errors[released[0]]

    # report
    print(f"loop: error at release {start_error * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps, "
          f"spread of the last {SETTLED_EDGES} edges {spread * 1e12:.2f} ps, dump node "
          f"{(data['v(x1.xcp.dump)'][-1] - vctrl_end) * 1e3:+.1f} mV from vctrl", flush=True)
    thresholds = (float(data["v(x1.vref1)"][-1]), float(data["v(x1.vref2)"][-1]))
    print(f"loop: vctrl ends at {vctrl_end:.4f} V, "
          f"{'inside' if inside else 'outside'} the acquisition window "
          f"(taps {thresholds[0]:.3f} to {thresholds[1]:.3f} V, read from vc1 and vc2)", flush=True)
    for number in range(8):
        low_p, high_p = swings[f"ph_p{number}"]
        low_n, high_n = swings[f"ph_n{number}"]
        shown = ("" if jitter is None else f", ripple jitter {jitter[f'ph_p{number}'] * 1e12:.3f}"
                 f" / {jitter[f'ph_n{number}'] * 1e12:.3f} ps")
        print(f"loop: phase output {number} swings {low_p:.3f} to {high_p:.3f} V (p), "
              f"{low_n:.3f} to {high_n:.3f} V (n){shown}", flush=True)
    print(f"band = {preset['band']}")
    print(f"trim = {preset['trim']}")
    print(f"fallback = {preset['fallback']}")
    print(f"locked = {int(locked)}")
    print(f"spe_ps = {magnitude * 1e12:.3f}")
    print(f"spe_signed_ps = {signed * 1e12:.3f}")
    # The line's own phases over the same cycles; a record they cannot be read from leaves the
    # figure out, which fails its row, and not the figures above
    try:
        line_signed, line_magnitude = line_figures(data, fb, period)
    except ValueError as error:
        print(f"loop: the line's own phases give no static phase error, so spe_line_ps is "
              f"missing: {error}", flush=True)
    else:
        print(f"spe_line_ps = {line_magnitude * 1e12:.3f}")
        print(f"spe_line_signed_ps = {line_signed * 1e12:.3f}")
    print(f"spe_change_ps = {abs(change) * 1e12:.3f}")
    print(f"spe_change_signed_ps = {change * 1e12:.3f}")
    print(f"phase_swing_short = {len(short)}")
    if short:
        # Leave the jitter figure out, because a serializer flop does not toggle on such a clock
        print(f"loop: phase outputs {', '.join(map(str, short))} do not cross "
              f"{SWING_LOW:.0%} and {SWING_HIGH:.0%} of vddl, so dj_pp_ps and release_delay_ps "
              f"are not given", flush=True)
    else:
        print(f"dj_pp_ps = {max(jitter.values()) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vctrl_v = {vctrl_end:.4f}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    if delay is not None:
        print(f"release_delay_ps = {delay * 1e12:.1f}")

    # A record that the fit refuses leaves the comparison's figures out, not the loop's
    try:
        tau = compare.fit_time_constant(approach) * period * 1e9
    except ValueError as error:
        print(f"loop: no time constant from the error record, so tau_transistor_ns, "
              f"bw_transistor_mhz and the loop gain are missing: {error}", flush=True)
    else:
        print(f"tau_transistor_ns = {tau:.2f}")
        for line in gain_lines(model, preset, frequency_hz * 1e-9, tau, args.corner):
            print(line, flush=True)
    if settle is not None:
        print(f"settle_ns = {(fb[settle] - params['trelease']) * 1e9:.2f}")

    # compare the settling with the model's from the same first error
    try:
        schedule = comparison_schedule(params["trelease"], ref)
        agreement = compare.settle_errors(approach, model, preset["band"], preset["trim"],
                                          frequency_hz * 1e-9, fallback=preset["fallback"],
                                          schedule=schedule)
    except (ParamsError, ValueError) as error:
        # Print no "error:" line here, because signoff voids every figure of a run that prints
        # one, and a missing comparison must fail model_agreement alone.
        print(f"loop: no settling comparison with the model, so settle_error_pct is missing: "
              f"{error}", flush=True)
    else:
        print(f"settle_error_pct = {agreement['settle_error_pct']:.1f}")
        print(f"settle_count_pct = {agreement['count_pct']:.1f}")
        print(f"settle_tau_pct = {agreement['tau_pct']:.1f}")
        print(f"settle_sequence_pct = {agreement['sequence_pct']:.1f}")
        print(f"tau_model_ns = {agreement['tau_model_ns']:.2f}")
    print(f"cpu_s = {cpu:.0f}")
    if not in_window:
        print(f"error: vctrl ends at {vctrl_end:.4f} V, outside the {args.window} window, where "
              f"the logic would not flag lock", file=sys.stderr)
        return 1
    # Judge the settling by the row loop_settled rather than by the exit code, because an
    # error line would void the corner's lock, static phase error and jitter figures with it
    if abs(change) >= SETTLED_CHANGE_PS * 1e-12:
        print(f"loop: the phase error still moved {change * 1e12:+.3f} ps over the last "
              f"{SETTLED_EDGES} cycles, at least {SETTLED_CHANGE_PS} ps, so the loop had not "
              f"settled when its figures were read (row loop_settled)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
