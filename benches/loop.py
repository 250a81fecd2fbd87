"""Whole-loop bench."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from benches import measure  # noqa: E402
from benches import model as model_bench  # noqa: E402
from model import compare  # noqa: E402
from model.loop import ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["bias", "div2", "vcdl", "pfd", "cp", "phases", "div32"]
LEAVES = ["in_buf", "lvl_up"]
REFERENCE_HZ = 2e9
LOCK_WINDOW = (0.9, 1.7)

# Preset codes at each corner, chosen so the loop locks inside the acquisition window. The trim
# brings the gain per cycle near 0.12 at every corner. The start voltage comes from the line
# measured by the model bench's decks at the corner, so that the line starts START_ERROR_PS
# short of one period.
PRESETS = {
    "tt": {"band": 2, "trim": 7},
    "ss_hot": {"band": 0, "trim": 9},
    "ss_cold": {"band": 2, "trim": 11},
    "ff_cold": {"band": 6, "trim": 5},
}
START_ERROR_PS = -30.0
START_NODES = ("x1.vctrl", "x1.xcp.xcloop.1", "x1.xcp.dump", "x1.xcp.xcore.xcd.1")

# Lock is declared when the last SETTLED_EDGES phase errors lie within LOCK_SPREAD_PS of each
# other, their mean is under LOCK_ERROR_PS and vctrl ends inside the lock window.
SETTLED_EDGES = 10
LOCK_SPREAD_PS = 2.0
LOCK_ERROR_PS = 10.0


def top_level(standins, folder):
    text = (ROOT / "spice/murline.spice").read_text()

    # join continuation lines, then rename the stood-in instances' subcircuits
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    lines = []
    for line in logical:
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


WARM_UP = 300e-9
WARM_STEPS = (70e-12, 40e-12)
WARM_CLOCK = 5e-9
WARM_FLOAT = 2e-9
WARM_DRIFT = 2e-3
NODE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", re.IGNORECASE)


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


def warm_up(header, files, folder, params, deck):
    """Power the deck up from zero, and return its state as initial conditions.

    The input clock starts a whole number of its periods before the end, so the detector's retiming
    flop has cleared and the source stands at the phase that the real run starts from. The preset
    lets go of vctrl shortly before the end, so the real run starts with its switch off.
    """
    held = set()
    for line in deck.splitlines():
        words = line.lower().split()
        if words and words[0].startswith("v"):
            held.update(words[1:3])
    control = deck[deck.index(".control"):deck.index(".endc")]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lead = params["lead"]
    warm = dict(params, ramp=1, hold=1, tclock=WARM_UP - lead, tpreset=WARM_UP - WARM_FLOAT)

    # Use gear and a tight reltol here, because trap rings on this stiff circuit at large steps
    # and the default reltol lets the first clock edges into div32 stall the run. An npn's
    # self-heating node can still turn NaN on a long step while the bias starts, so a warm-up that
    # stops on a time step too small is run once more with shorter steps.
    for attempt, step in enumerate(WARM_STEPS, start=1):
        text = deck.replace(".tran {tstep} {tstop} 0 {tstep}",
                            f".save v(x1.vbg) v(x1.vpre) v(x1.vctrl)\n"
                            f".tran 5p {WARM_UP} 0 {step} uic")
        text = text.replace(".options method=trap", ".options method=gear reltol=1e-4")
        text = text.replace(control, ".control\nset wr_singlescale\nset wr_vecnames\n"
                                     "set numdgt=12\nrun\n"
                                     "wrdata warm.txt v(x1.vbg) v(x1.vpre) v(x1.vctrl)\n"
                                     "wrnodev warm.ic\n")
        path = folder / "warm.sp"
        path.write_text(text)
        try:
            spicerun.run(path, header, files, folder, warm, log_name=f"warm{attempt}.log")
            break
        except spicerun.RunError:
            log = (folder / f"warm{attempt}.log").read_text()
            if attempt == len(WARM_STEPS) or "Timestep too small" not in log:
                raise
            print(f"loop: warm-up stopped on a time step too small with {step * 1e12:.0f} ps "
                  f"steps; running it again with {WARM_STEPS[attempt] * 1e12:.0f} ps steps",
                  flush=True)

    # refuse a state whose bias or preset is still moving before the clock starts
    data = measure.read_wrdata(folder / "warm.txt", ["v(x1.vbg)", "v(x1.vpre)", "v(x1.vctrl)"])
    time = data["time"]
    for name in ["v(x1.vbg)", "v(x1.vpre)", "v(x1.vctrl)"]:
        late = np.interp([WARM_UP - lead - 20e-9, WARM_UP - lead], time, data[name])
        if abs(late[1] - late[0]) > WARM_DRIFT:
            raise spicerun.RunError(f"{name} still moved {abs(late[1] - late[0]) * 1e3:.1f} mV "
                                    f"in the last 20 ns of the warm-up; see {folder}")

    # Start vctrl and the dump node away from lock, inner nodes of their cmim included, because
    # a cmim keeps its charge on the node behind its 55 mohm terminal resistor. The rest of the
    # control path follows in a nanosecond, before the detector is enabled.
    lines = []
    for line in (folder / "warm.ic").read_text().splitlines():
        match = NODE.match(line)
        if match and match.group(1).lower() not in held:
            value = params["vstart"] if match.group(1).lower() in START_NODES else match.group(2)
            lines.append(f".ic v({match.group(1)})={value}")
    if not lines:
        raise spicerun.RunError(f"the warm-up wrote no node voltages; see {folder}")
    seeds = folder / "state.spice"
    seeds.write_text("\n".join(lines) + "\n")
    return seeds, len(lines), float(data["v(x1.vctrl)"][-1])


def phase_figures(data, period):
    ref = measure.crossings(data["time"], data["v(x1.tap0_p)"], data["v(x1.tap0_n)"], edge="rise")
    fb = measure.crossings(data["time"], data["v(x1.tap8_p)"], data["v(x1.tap8_n)"], edge="rise")
    errors = measure.phase_errors(ref, fb, period)
    if len(errors) < 2 * SETTLED_EDGES:
        raise ValueError(f"only {len(errors)} feedback edges, too few to judge lock")

    # fail on a swallowed or doubled edge over the judged window
    measure.check_edge_counts(ref, fb[-SETTLED_EDGES - 1:], period, stop=data["time"][-1])
    window = errors[-SETTLED_EDGES:]
    signed, magnitude = measure.static_phase_error(errors, len(errors) - SETTLED_EDGES)
    spread = float(np.max(window) - np.min(window))
    return ref, fb, errors, signed, magnitude, spread


def release_delay(data, start, vddl):
    """Eight-stage delay of the first edge after start, followed through ph1 to ph8."""
    time = data["time"]
    chain = [measure.crossings(time, data[f"v(ph_p{k % 8})"], vddl / 2, edge="rise")
             for k in range(1, 9)]
    return measure.chain_delay(chain, start) * 8 / 7


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--standin", default="", help="blocks replaced by stand-ins, comma separated")
    parser.add_argument("--tstop", type=float, default=24e-9)
    parser.add_argument("--trelease", type=float, default=1.5e-9)
    parser.add_argument("--frequency-ghz", type=float, default=REFERENCE_HZ * 1e-9,
                        help="reference frequency, for runs away from the sign-off point")
    parser.add_argument("--band", type=int, help="band in place of the corner's preset")
    parser.add_argument("--trim", type=int, help="trim in place of the corner's preset")
    args = parser.parse_args(argv)
    if not all([args.corner, args.header, args.cells, args.dir]):
        parser.error("corner, header, cells netlist and run folder are needed (SIGNOFF_* or options)")
    if args.corner not in PRESETS:
        parser.error(f"no preset codes for corner {args.corner}")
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
    preset = dict(PRESETS[args.corner])
    if args.band is not None:
        preset["band"] = args.band
    if args.trim is not None:
        preset["trim"] = args.trim
    frequency_hz = args.frequency_ghz * 1e9
    period = 1 / frequency_hz
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Measure the model's parameters at this corner for the preset band alone, because the
    # comparison and the start voltage use no other, and the model bench measures the full set
    print(f"loop: measuring the model's parameters at {args.corner} on the schematic for band "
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
    params = dict(preset, vstart=round(vstart, 4), trelease=args.trelease, tstop=args.tstop,
                  tstep=2.5e-12, tpreset=0, tin=period / 2, lead=clock_lead(period))
    middle = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: the parameter decks took "
          f"{middle.ru_utime + middle.ru_stime - before.ru_utime - before.ru_stime:.0f} s of CPU",
          flush=True)

    # run the deck
    print(f"loop: {args.corner}, band {preset['band']}, trim {preset['trim']}, "
          f"vctrl from {params['vstart']:.3f} V, "
          f"stand-ins: {', '.join(standins) or 'none'}", flush=True)
    files = netlists(args.cells, standins, folder)
    try:
        deck = loop_deck(standins)
        seeds, count, vctrl_start = warm_up(args.header, files, folder / "warm", params, deck)
        print(f"loop: warm-up gave the state of {count} nodes, vctrl {vctrl_start:.3f} V",
              flush=True)
        (folder / "deck").mkdir(exist_ok=True)
        (folder / "deck/loop.sp").write_text(deck)
        spicerun.run(folder / "deck/loop.sp", args.header, files + [seeds], folder,
                     dict(params, ramp=0, hold=0, tclock=0))
    except spicerun.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"loop: ngspice took {cpu:.0f} s of CPU", flush=True)

    # measure
    names = ["v(x1.tap0_p)", "v(x1.tap0_n)", "v(x1.tap8_p)", "v(x1.tap8_n)", "v(x1.vctrl)",
             "i(vdd25)", "i(vdd12)"] + [f"v(ph_p{k})" for k in range(8)]
    try:
        data = measure.read_wrdata(folder / "loop.txt", names)
        ref, fb, errors, signed, magnitude, spread = phase_figures(data, period)
        delay = release_delay(data, params["trelease"], vddl)
        start = fb[-SETTLED_EDGES]
        time = data["time"]
        window = time >= start
        phase = measure.crossings(time[window], data["v(ph_p0)"][window], vddl / 2, edge="rise")
        jitter = measure.ripple_jitter(phase, period)
        power = measure.average_power(time, [(-data["i(vdd25)"], vdd), (-data["i(vdd12)"], vddl)],
                                      start, time[-1])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    vctrl_end = float(data["v(x1.vctrl)"][-1])
    locked = (spread < LOCK_SPREAD_PS * 1e-12 and magnitude < LOCK_ERROR_PS * 1e-12
              and LOCK_WINDOW[0] < vctrl_end < LOCK_WINDOW[1])
    settle = measure.settled_index(errors, 1.0, SETTLED_EDGES)
    released = np.flatnonzero(fb > params["trelease"])
    if released.size == 0:
        print("error: no feedback edge after the detector was enabled", file=sys.stderr)
        return 1
    start_error = errors[released[0]]

    # report
    print(f"loop: error at release {start_error * 1e12:.1f} ps, last {errors[-1] * 1e12:.2f} ps, "
          f"spread of the last {SETTLED_EDGES} edges {spread * 1e12:.2f} ps", flush=True)
    print(f"locked = {int(locked)}")
    print(f"spe_ps = {magnitude * 1e12:.3f}")
    print(f"spe_signed_ps = {signed * 1e12:.3f}")
    print(f"dj_pp_ps = {jitter * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vctrl_v = {vctrl_end:.4f}")
    print(f"start_error_ps = {start_error * 1e12:.2f}")
    print(f"release_delay_ps = {delay * 1e12:.1f}")
    if settle is not None:
        print(f"settle_ns = {(fb[settle] - params['trelease']) * 1e9:.2f}")

    # compare the settling with the model's from the same first error
    try:
        # The line has switched since the warm-up's clock started, and the model's reference
        # edges are placed where the run's fall
        schedule = {"release": params["trelease"] * 1e12, "switching": -params["lead"] * 1e12,
                    "ref_phase": float(ref[0]) * 1e12}
        agreement = compare.settle_error_pct(errors[released[0]:] * 1e12, model, preset["band"],
                                             preset["trim"], frequency_hz * 1e-9,
                                             schedule=schedule)
        print(f"settle_error_pct = {agreement:.1f}")
    except (ParamsError, ValueError) as error:
        # Print no "error:" line here, because signoff voids every figure of a run that prints
        # one, and a missing comparison must fail model_agreement alone.
        print(f"loop: no settling comparison with the model, so settle_error_pct is missing: "
              f"{error}", flush=True)
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
