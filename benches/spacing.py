"""Phase spacing under mismatch."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import line  # noqa: E402
from benches import codes  # noqa: E402
from benches import measure  # noqa: E402
from benches import spicerun  # noqa: E402

PERIOD = 500e-12

BAND = None
CORNER = None
TEMPERATURE = None
TAPS = ["tap0", "ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "tap8"]
PHASES = [f"ph{k}" for k in range(1, 9)]
OUTPUTS = [f"v(out{k})" for k in range(1, 9)]

# Search vctrl until tap8 sits one period after tap0, as the loop would hold it. The search uses
# the rising edges that the detector compares, because mismatch moves the rising and the falling
# delay of the line apart by several ps, and their mean is not what the loop locks.
TOLERANCE = 0.3e-12
SEARCH_RUNS = 5

# Stop the search a little inside the tolerance, because the flops move the delay by up to
# 0.05 ps and a repeated full run costs as much as four search runs
SEARCH_TOLERANCE = 0.2e-12

# A secant step of up to 2.5 ps landed within 0.1 ps of one period in every tt sample, so from
# that close the full run takes the last step itself instead of a search run confirming it. A
# delay that flattens near one period (ff_cold, sample 2) then needs a second full run.
NEAR = 2.5e-12
VCTRL_RANGE = (0.3, 2.4)

# Start each corner near the middle of the vctrl that its samples need, and take the first step
# with their typical rising-edge slope there. Mismatch moves the found vctrl by up to 0.2 V and
# the slope from -80 to -190 ps/V a sample, so the later steps are secants.
START = {"tt": 1.08, "ss_hot": 1.27, "ss_cold": 1.30, "ff_cold": 1.37}
SLOPE = {"tt": -155e-12, "ss_hot": -145e-12, "ss_cold": -100e-12, "ff_cold": -115e-12}

# Measure one period later than the line bench, because at ff_cold the rising delay alone still
# moves by 8 to 9 ps from one period to the next at 1.6 ns, while the mean of both edges holds
SETTLE = line.SETTLE + PERIOD

# The full run records the converter outputs over three periods after the line settles
RECORD = 3 * PERIOD

# Temperature from which the search runs start from the deck's own node sets
HOT = 100

# tap0 follows each rising reference edge by one stage, well within a quarter period
TAP0_LAG = PERIOD / 4

# The full run keeps of each kit flop only the devices that its switching pin sees. A
# serializer or stage-0 flop has D low and reset high, so only its clock inverters and the
# gates they drive move, and every other inner node stays at the level in CLOCK_HELD. A sampler
# has its clock held low, so its data pin sees the input stage and the open master gate. The
# connections are those of the kit's netlist and are checked against it.
FLOP = "sg13g2_dfrbp_1"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FLOP_PINS = "Q Q_N CLK D RESET_B VDD VSS"
CLOCK_DEVICES = {
    "XN2": "clkneg CLK VSS VSS", "XP2": "clkneg CLK VDD VDD",
    "XN3": "clkpos clkneg VSS VSS", "XP3": "clkpos clkneg VDD VDD",
    "XN4": "Db clkneg net6 VSS", "XP4": "Db clkpos net6 VDD", "XP6": "net6 clkneg net7 VDD",
    "XN5": "net6 clkpos net9 VSS", "XN9": "net4 clkpos net5 VSS", "XP9": "net4 clkneg net5 VDD",
    "XN10": "net5 clkneg net12 VSS", "XP11": "net5 clkpos net3 VDD",
}
CLOCK_HELD = {"Db": "VDD", "net6": "VDD", "net7": "VDD", "net9": "VDD",
              "net4": "VSS", "net5": "VSS", "net12": "VSS", "net3": "VSS"}
DATA_DEVICES = {
    "XN0": "Db D net10 VSS", "XN1": "net10 RESET_B VSS VSS", "XP0": "Db RESET_B VDD VDD",
    "XP1": "Db D VDD VDD", "XN4": "Db clkneg net6 VSS", "XP4": "Db clkpos net6 VDD",
    "XN8": "net4 net6 VSS VSS", "XP8": "net4 net6 VDD VDD",
}
DATA_HELD = {"clkneg": "VDD", "clkpos": "VSS"}


def kit_flop(pdk_root=None):
    """Device lines of the kit flop, as (name, four nodes, rest of the line)."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise spicerun.RunError("PDK_ROOT is not set")
    path = Path(root) / STDCELL
    if not path.is_file():
        raise spicerun.RunError(f"missing kit cell netlist {path}")
    found = re.search(rf"^\.subckt {FLOP} (.*?)$(.*?)^\.ends", path.read_text(),
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise spicerun.RunError(f"{path} has no subcircuit {FLOP}")
    if found.group(1).split() != FLOP_PINS.split():
        raise spicerun.RunError(f"{FLOP} has pins {found.group(1).strip()}, expected {FLOP_PINS}")
    devices = []
    for text in found.group(2).strip().splitlines():
        fields = text.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            raise spicerun.RunError(f"{FLOP}: unexpected line {text.strip()!r}")
        devices.append((fields[0], fields[1:5], fields[5:]))
    return devices


def mos_draws(header):
    """Random draws of one instance of each kit MOS subcircuit that the header loads.

    ngspice evaluates the mismatch expressions of every branch of the subcircuit, so an
    instance takes as many draws as the subcircuit holds agauss calls, 24 with mismatch.
    """
    draws = {}
    for folder, name, section in re.findall(r"^\.lib\s+(\S*/)(cornerMOSlv\.lib)\s+(\S+)\s*$",
                                           Path(header).read_text(),
                                           flags=re.MULTILINE | re.IGNORECASE):
        library = Path(folder.strip("'\"")) / name
        if not library.is_file():
            raise spicerun.RunError(f"missing model library {library}")
        body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl",
                         library.read_text(), flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if body is None:
            raise spicerun.RunError(f"{library} has no section {section}")
        for include in re.findall(r"^\s*\.include\s+(\S+)", body.group(1),
                                  flags=re.MULTILINE | re.IGNORECASE):
            text = (library.parent / include.strip("'\"")).read_text()
            for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                found = re.search(rf"^\.subckt\s+{model}\s(.*?)^\.ends", text,
                                  flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
                if found:
                    draws[model] = found.group(1).lower().count("agauss(")
    if set(draws) != {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise spicerun.RunError(f"{header}: the low-voltage MOS subcircuits were not found")
    return draws


def flop_loads(header, pdk_root=None):
    """Subcircuits of the clock pin and the data pin of the kit flop.

    Every left-out device is replaced by a resistor from VSS to VSS that takes the device's
    random draws, because the mismatch of every device after it in the deck follows from the
    count of draws before it. A device added or left out elsewhere moved mismatch_ps by 0.5 ps.
    """
    draws = mos_draws(header)
    devices = kit_flop(pdk_root)
    text = []
    for name, kept, held in (("flop_clock_load", CLOCK_DEVICES, CLOCK_HELD),
                             ("flop_data_load", DATA_DEVICES, DATA_HELD)):
        lines = [f".subckt {name} {FLOP_PINS}"]
        for device, nodes, rest in devices:
            if device in kept:
                if " ".join(nodes) != kept[device]:
                    raise spicerun.RunError(f"{FLOP}: {device} connects {' '.join(nodes)}, "
                                            f"expected {kept[device]}")
                lines.append(" ".join([device] + [held.get(node, node) for node in nodes]
                                      + rest))
                continue
            model = rest[0].lower()
            if model not in draws:
                raise spicerun.RunError(f"{FLOP}: {device} is a {rest[0]}, not a low-voltage MOS")
            value = "+".join(["1"] + ["0*agauss(0,1,1)"] * draws[model])
            lines.append(f"R{device} VSS VSS r={{{value}}}")
        missing = set(kept) - {device for device, _, _ in devices}
        if missing:
            raise spicerun.RunError(f"{FLOP} has no {', '.join(sorted(missing))}")
        text.append("\n".join(lines + [".ends"]))
    return "\n\n".join(text) + "\n"


def reduce_flops(text, ground):
    """Each kit flop instance of a netlist replaced by the load of its switching pin."""
    lines = []
    for row in text.splitlines():
        fields = row.split()
        if len(fields) == 9 and fields[-1].lower() == FLOP:
            _, _, clock, data, reset, supply, _ = fields[1:8]
            if clock == "clk_logic" and reset == supply:
                row = " ".join(fields[:-1] + ["flop_data_load"])
            elif data == ground and reset == supply:
                row = " ".join(fields[:-1] + ["flop_clock_load"])
            else:
                raise spicerun.RunError(f"no reduced load for the flop {fields[0]} "
                                        f"({' '.join(fields[1:8])})")
        elif FLOP in row.lower() and not row.lstrip().startswith("*"):
            raise spicerun.RunError(f"unexpected flop line {row.strip()!r}")
        lines.append(row)
    return "\n".join(lines) + "\n"


def full_deck(folder, header):
    """The whole load, with each flop replaced by the devices that its switching pin sees."""
    folder = Path(folder)
    deck = line.line_deck(folder, flops=True)
    if not re.search(r"^Vclk\s+clk_logic\s+0\s+0\s*$", deck, flags=re.MULTILINE):
        raise spicerun.RunError("the line deck does not hold clk_logic low")
    loads = folder / "flop_loads.spice"
    loads.write_text(flop_loads(header))
    source = line.ROOT / "spice/phases.spice"
    phases = folder / "phases_loads.spice"
    phases.write_text(reduce_flops(source.read_text(), "vss"))
    include = f".include {source.resolve()}"
    if include not in deck:
        raise spicerun.RunError(f"the line deck does not include {source}")
    deck = deck.replace(include, f".include {phases.resolve()}\n.include {loads.resolve()}")
    return reduce_flops(deck, "0")


def tap_columns():
    return [f"v({stage}_{side})" for stage in TAPS for side in "pn"]


def rising_delay(path, period=PERIOD, settle=SETTLE):
    """tap0 to tap8 on the rising edge that leaves tap0 within one period after settle."""
    data = measure.read_wrdata(path, tap_columns())
    time = data["time"]
    chain = [measure.crossings(time, data[f"v({stage}_p)"], data[f"v({stage}_n)"], "rise")
             for stage in TAPS]
    stamps, delays = measure.chain_delays(chain)
    starts = stamps - delays / 2
    now = (starts >= settle) & (starts < settle + period)
    before = (starts >= settle - period) & (starts < settle)
    if np.count_nonzero(now) != 1 or np.count_nonzero(before) != 1:
        raise ValueError(f"{Path(path).name}: no single rising edge passes all stages after "
                         f"{settle * 1e9:.2f} ns")

    # Refuse a line that is not yet switching steadily
    delay, earlier = delays[now][0], delays[before][0]
    if abs(delay - earlier) > line.SETTLED * delay:
        raise ValueError(f"{Path(path).name}: delay {delay * 1e12:.1f} ps, still "
                         f"{(delay - earlier) * 1e12:+.1f} ps from the period before")
    return delay


def search_stop(period=PERIOD, settle=SETTLE):
    """End of a search run: the last reference rise that can start the measured edge, the lag
    of tap0 behind it and the longest line that the search accepts."""
    first = line.FIRST_EDGE + line.EDGE / 2
    last = first + period * np.floor((settle + period - first) / period)
    if last >= settle + period:
        last -= period
    return last + TAP0_LAG + line.MARGIN * period + 50e-12


def initial_solution(log, deck):
    """Node voltages of the operating point that a transient started from, without branch
    currents and the nodes that the deck's sources hold."""
    count = log.count(line.SOLUTION)
    if count != 1:
        raise spicerun.RunError(f"the log holds {count} initial transient solutions, "
                                "expected one")
    return line.read_operating_point(log, deck)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def seeded_transient(deck, header, cells, folder, tag, params, stop, columns, nodes):
    """One transient from a solved node set with stepping switched off, so that a node set that
    does not fit fails within seconds; None when it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    own = line.nodeset_line(deck)
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10", "optran 1 0 0 0 0 0",
               f"option itl1={line.SOLVED_ITERATIONS}", line.tran_line(stop),
               f"wrdata {tag}.txt {' '.join(columns)}"]
    path = folder / f"{tag}.sp"
    path.write_text(deck.replace(own, next(line.node_sets(own, nodes))) + "\n"
                    + "\n".join([".control", *control, ".endc", ".end"]) + "\n")
    try:
        spicerun.run(path, header, [cells], folder, params, log_name=f"{tag}.log")
    except spicerun.RunError:
        return None
    return folder / f"{tag}.txt"


def tap_delay(deck, header, cells, folder, tag, vctrl, stop, extra=(), nodes=None,
              seeded=False):
    """Rising tap0 to tap8 delay of one run, its waveform file, its operating point and whether
    the given node set failed or needed gmin stepping.

    A seeded run tries the node set with stepping off, and else runs from the deck's own.
    """
    params = line.line_params(BAND, PERIOD, vctrl)
    columns = tap_columns() + list(extra)
    path = None
    failed = False
    if seeded and nodes:
        path = seeded_transient(deck, header, cells, folder, tag, params, stop, columns, nodes)
        if path is None:
            print(f"spacing: {tag}: no operating point from the solved node set without "
                  "stepping, so it runs from the deck's own", flush=True)
            failed = True
            nodes = None
    stepped = failed
    if path is None:
        path, stepped = line.transient(deck, header, cells, folder, tag, params, stop,
                                       columns, nodes)
        stepped = stepped or failed
    log = Path(folder) / f"{tag}.log"
    if not log.is_file():
        raise spicerun.RunError(f"{tag}: no log {log}")
    return path, rising_delay(path), initial_solution(log.read_text(), deck), stepped


def next_vctrl(points):
    """Secant step from the last point and the latest one at another vctrl, or the nominal
    slope when there is none.

    The full-load run repeats the search's last vctrl, so that pair gives no slope.
    """
    v2, d2 = points[-1]
    others = [(v, d) for v, d in points[:-1] if abs(v - v2) > 1e-6]
    if not others:
        vctrl, delay = points[-1]
        step = (PERIOD - delay) / SLOPE[CORNER]
    else:
        v1, d1 = others[-1]
        slope = (d2 - d1) / (v2 - v1)
        if not slope < 0:
            raise ValueError(f"the delay does not fall as vctrl rises ({v1:.4f} V: "
                             f"{d1 * 1e12:.2f} ps, {v2:.4f} V: {d2 * 1e12:.2f} ps)")
        vctrl, delay = points[-1]
        step = (PERIOD - delay) / slope
    result = vctrl + float(np.clip(step, -0.4, 0.4))
    if not VCTRL_RANGE[0] <= result <= VCTRL_RANGE[1]:
        raise ValueError(f"band {BAND} needs vctrl {result:.3f} V for a {PERIOD * 1e12:.0f} ps "
                         f"line, outside {VCTRL_RANGE[0]} to {VCTRL_RANGE[1]} V")
    return result


def search(header, cells, folder):
    """vctrl for one period of delay, found on the line and converters without the flops, the
    search's points, and the waveform file and operating point of its last run.

    Only the first run solves its operating point from the deck's own node sets, and every
    later run starts from the point solved before it. At 125 C that start needed gmin stepping
    in every ss_hot sample and took 17 to 29 s against 6 to 9 s from the deck's own, so there
    and after any run that reports it the search goes on from the deck's own node sets.
    """
    deck = line.line_deck(folder)
    stop = search_stop()
    points = []
    nodes = None
    reuse = TEMPERATURE < HOT
    vctrl = START[CORNER]
    for run in range(SEARCH_RUNS):
        cpu = children_cpu()
        path, delay, solved, stepped = tap_delay(deck, header, cells, folder, f"search{run}",
                                                 vctrl, stop, OUTPUTS, nodes)
        print(f"spacing: search {run}: vctrl {vctrl:.4f} V, tap0 to tap8 "
              f"{delay * 1e12:.2f} ps, {children_cpu() - cpu:.1f} s", flush=True)
        if stepped:
            print(f"spacing: search {run}: the solved node set failed or needed gmin stepping, "
                  "so the search goes on from the deck's own", flush=True)
            reuse = False
        nodes = solved if reuse else None
        points.append((vctrl, delay))
        if abs(delay - PERIOD) < SEARCH_TOLERANCE:
            return vctrl, points, path, solved
        vctrl = next_vctrl(points)
        if len(points) >= 2 and abs(delay - PERIOD) < NEAR:
            return vctrl, points, path, solved
    raise ValueError(f"no vctrl within {NEAR * 1e12} ps of one period after "
                     f"{SEARCH_RUNS} runs")


def phase_columns():
    return [f"v({phase}_{side})" for phase in PHASES for side in "pn"]


def spacing_run(header, cells, folder, vctrl, points, nodes=None):
    """The whole load at the found vctrl, corrected once more if it misses the period.

    Each run starts from a solved node set, the search's last for the first run, with stepping
    switched off, and from the deck's own node sets where that fails. The nodes of the flop
    loads are not in the search's set and converge from it within about 25 iterations at tt.
    At 125 C no solved node set converged (ss_hot, samples 1 to 3, 200 iterations), so there
    every run starts from the deck's own.
    """
    deck = full_deck(folder, header)
    stop = SETTLE + RECORD + 300e-12
    if TEMPERATURE >= HOT:
        nodes = None
    for run in range(2):
        cpu = children_cpu()
        path, delay, solved, _ = tap_delay(deck, header, cells, folder, f"full{run}", vctrl,
                                           stop, ["v(ph8_p)", "v(ph8_n)"] + OUTPUTS, nodes,
                                           seeded=True)
        nodes = solved if TEMPERATURE < HOT else None
        print(f"spacing: full load: vctrl {vctrl:.4f} V, tap0 to tap8 {delay * 1e12:.2f} ps, "
              f"{children_cpu() - cpu:.1f} s", flush=True)
        if abs(delay - PERIOD) < TOLERANCE:
            return path, vctrl, delay
        points = points + [(vctrl, delay)]
        vctrl = next_vctrl(points)
    raise ValueError(f"the full load leaves tap0 to tap8 at {delay * 1e12:.2f} ps")


def check_switching(path, vddl):
    """Refuse a run in which a converter output does not swing from rail to rail after the
    line settles."""
    data = measure.read_wrdata(path, OUTPUTS)
    window = data["time"] >= SETTLE
    if np.count_nonzero(window) < 2:
        raise ValueError(f"{Path(path).name} ends before {SETTLE * 1e9:.2f} ns")
    for name in OUTPUTS:
        check_swing(name, data[name][window], vddl)


def check_swing(name, values, vddl):
    """Refuse a converter output that does not cross SWING_LOW and SWING_HIGH of vddl."""
    low, high = float(np.min(values)), float(np.max(values))
    if measure.short_swings({name: (low, high)}, measure.SWING_LOW * vddl,
                            measure.SWING_HIGH * vddl):
        raise ValueError(f"{name} swings from {low:.3f} to {high:.3f} V on a {vddl:.3f} V rail, "
                         "so its converter does not switch")


def spacing_figures(path, vddl):
    """Spacing at the converter outputs, and at the line's own differential crossings."""
    data = measure.read_wrdata(path, OUTPUTS + phase_columns())
    time = data["time"]
    start = SETTLE
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ValueError(f"{path.name} ends before {start * 1e9:.2f} ns")

    # Check every converter output first
    for name in OUTPUTS:
        check_swing(name, data[name][window], vddl)

    # Take rising edges at mid-rail and at the line's zero crossings
    outputs = [measure.crossings(time[window], data[name][window], vddl / 2, edge="rise")
               for name in OUTPUTS]
    phases = [measure.crossings(time[window], data[f"v({phase}_p)"][window],
                                data[f"v({phase}_n)"][window], edge="rise")
              for phase in PHASES]
    return measure.spacing_errors(outputs, PERIOD), measure.spacing_errors(phases, PERIOD)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    if not all([args.header, args.cells, args.dir, args.corner]) or args.temp is None:
        parser.error("corner, temperature, header, cells netlist and run folder are needed "
                     "(SIGNOFF_* or options)")
    if args.corner not in START:
        parser.error(f"no start for corner {args.corner}")

    # Use the band that the loop bench locks in at this corner
    global BAND, CORNER, TEMPERATURE
    try:
        BAND = codes.corner_codes(args.corner)[0]
    except codes.CodesError as error:
        parser.error(str(error))
    CORNER = args.corner
    TEMPERATURE = args.temp
    vddl = float(os.environ.get("SIGNOFF_VDDL", 1.2))
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"spacing: corner {args.corner}, seed "
          f"{os.environ.get('SIGNOFF_SEED', 'none')}, band {BAND}, "
          f"{1e-9 / PERIOD:.1f} GHz", flush=True)

    # Set vctrl, then measure on the whole load, on the drawn line's extraction where the cells
    # bring it (spicerun then leaves out the line's schematic level)
    before = children_cpu()
    try:
        drawn = spicerun.defines_line([args.cells])
        if drawn:
            line.use_flat_names()
        print(f"drawn_line = {int(drawn)}")
        vctrl, points, last, solved = search(args.header, args.cells, folder / "search")

        # Stop on a converter that does not switch at the search's last vctrl, because the
        # flops only add load to its output
        check_switching(last, vddl)
        path, vctrl, delay = spacing_run(args.header, args.cells, folder / "full", vctrl,
                                         points, solved)
        spacing, phases = spacing_figures(path, vddl)
    except (spicerun.RunError, ValueError) as error:
        print(f"spacing: stopped after {children_cpu() - before:.0f} s of CPU", flush=True)
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = children_cpu() - before

    # Report
    print("spacing: converter outputs, pairs ph1-ph2 to ph8-ph1: "
          + ", ".join(f"{error * 1e12:+.2f}" for error in spacing.errors) + " ps", flush=True)
    print("spacing: line crossings, pairs ph1-ph2 to ph8-ph1: "
          + ", ".join(f"{error * 1e12:+.2f}" for error in phases.errors) + " ps", flush=True)
    converters = spacing.errors - phases.errors
    print(f"mismatch_ps = {spacing.worst * 1e12:.3f}")
    print(f"mismatch_pair = {spacing.pair + 1}")
    print(f"line_mismatch_ps = {phases.worst * 1e12:.3f}")
    print(f"converter_share_ps = {np.max(np.abs(converters)) * 1e12:.3f}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"residual_ps = {(delay - PERIOD) * 1e12:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
