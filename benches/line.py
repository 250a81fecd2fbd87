"""Line range and band overlap."""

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

ROOT = Path(__file__).resolve().parent.parent
BANDS = range(8)
COLD = -40
HOT = 125
STAGES = [f"ph{k}" for k in range(9)]

EDGE = 25e-12
FIRST_EDGE = 100e-12

# A slow band does not settle within half a period at 2.2 GHz, so its delay depends on the input
# period (band 3 at tt and 1.3 V: 481 ps at 2.2 GHz, 531 ps at 1.6 GHz). Each point therefore runs
# with the period equal to its own delay, as in lock, and is run again with the measured delay
# as the period until the two agree within AGREE. A delay outside the 1.6 to 2.2 GHz range is
# taken at the nearest end of it, because closer to the delay the line swings from edge to edge by
# several ps through its shared bias.
AGREE = 0.015
SHORTEST = 1 / 2.2e9
LONGEST = 1 / 1.6e9
RUNS = 3
FIRST_GUESS = 450e-12
NEXT_BAND = 1.1

# The replica loop rings for about a nanosecond once the line starts to switch, so the delay is
# taken from the edges that leave stage 0 within one period after SETTLE. The mean of the rising
# and the falling edge is used, because at -40 C and low vctrl the two drift apart by tens of ps
# over several periods while their mean holds.
SETTLE = 1.6e-9
MARGIN = 1.15
SETTLED = 0.015

# Comparator outputs, and the edges of the two windows taken from them
COMPARATORS = ["v(vc0)", "v(vc1)", "v(vc2)", "v(vc3)"]


def header_at(header, temp, folder):
    """The corner's header with its temperature replaced."""
    text = Path(header).read_text()
    lines = re.findall(r"^\.temp\s+\S+\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(lines) != 1:
        raise spicerun.RunError(f"{header} holds {len(lines)} .temp lines, expected one")
    path = Path(folder) / f"header_{temp:+d}.spice"
    path.write_text(re.sub(r"^\.temp\s+\S+\s*$", f".temp {temp}", text,
                           flags=re.MULTILINE | re.IGNORECASE))
    return path


def windows(header, cells, folder, vddl):
    """Rising and falling thresholds of the four comparators, and the two windows."""
    spicerun.run(ROOT / "benches/window.sp", header, [cells], folder, log_name="window.log")
    thresholds = {}
    for direction in ("up", "down"):
        data = measure.read_wrdata(Path(folder) / f"window_{direction}.txt", COMPARATORS,
                                   scale="v-sweep")
        for number, name in enumerate(COMPARATORS):
            thresholds[number, direction] = measure.switch_point(data["v-sweep"], data[name],
                                                                 vddl / 2)

    # The search accepts a band between the rising thresholds of vc1 and vc2, and loss of lock
    # trips when vctrl falls through vc0 or rises through vc3.
    acquisition = (thresholds[1, "up"], thresholds[2, "up"])
    lock = (thresholds[0, "down"], thresholds[3, "up"])
    return thresholds, acquisition, lock


def line_deck(folder, flops=False):
    """The loaded line, by default without the sampler and serializer flops.

    The flops hang behind the converters: with them in place the eight-stage delay moved by
    under 0.05 ps (tt, band 2, 2 GHz) and a run took 60% longer.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    phases = ROOT / "spice/phases.spice"
    deck = (ROOT / "benches/line.sp").read_text()
    if not flops:
        flop = re.compile(r"^X\S+\s.*\ssg13g2_dfrbp_1\s*$\n?", re.IGNORECASE | re.MULTILINE)
        text = flop.sub("", phases.read_text())
        phases = folder / "phases_converters.spice"
        phases.write_text(text)
        deck = flop.sub("", deck)
        if "sg13g2_dfrbp_1" in deck + text:
            raise spicerun.RunError("a flop is left in the line deck")
    deck = deck.replace(".include ../spice/phases.spice", f".include {phases.resolve()}")
    return deck.replace(".include ../spice/vcdl.spice",
                        f".include {(ROOT / 'spice/vcdl.spice').resolve()}")


# Node sets tried in turn, because an npn self-heating node can turn NaN on the way to the
# operating point and which start avoids that changes with corner, band and vctrl
NODESETS = [
    {},
    {"xline.xvi.x": 1.3},
    {"xline.vpb": 0.85, "xline.vnt": 1.0, "xline.xrep.cb": 1.75},
]

# A node set on every node from one solved operating point of the same temperature cuts the
# operating point of each later run from about 5.6 s to about 1 s of CPU (tt, 27 C), with the
# same delay to within 0.001 ps. At 125 C the same node set sends ngspice into gmin stepping
# for about 20 s or fails, so a temperature where that happens goes on without it. KLU takes
# no node set on a node that a source ties to ground.
SOURCE_NODE = re.compile(r"^V\S*\s+(\S+)\s+0\s", re.IGNORECASE | re.MULTILINE)
PRINTED_NODE = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)


def read_operating_point(log, deck):
    """Node voltages printed by "print all" after an op, without branch currents and without
    the nodes that the deck's sources hold."""
    held = {name.lower() for name in SOURCE_NODE.findall(deck)}
    nodes = {}
    for name, value in PRINTED_NODE.findall(log):
        if "#" in name or name.lower() in held:
            continue
        try:
            number = float(value)
        except ValueError:
            raise spicerun.RunError(f"operating point: {name} = {value} is not a number") from None
        if not np.isfinite(number):
            raise spicerun.RunError(f"operating point: {name} = {value}")
        nodes[name] = f"{number:.6g}"
    if "xline.xvi.x" not in nodes:
        raise spicerun.RunError("operating point: no node voltages of the line were printed")
    return nodes


def node_sets(line, nodes):
    """Node set lines to try in turn: every node of a solved operating point when there is
    one, then the deck's own line with each entry of NODESETS."""
    own = dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    starts = []
    if nodes:
        starts.append({**nodes, "xline.xvi.x": own.get("xline.xvi.x", "{vset}")})
    for changes in NODESETS:
        starts.append({**own, **{name: str(value) for name, value in changes.items()}})
    for start in starts:
        entries = [f"v({name})={value}" for name, value in start.items()]
        yield ".nodeset " + "\n+ ".join(" ".join(entries[k:k + 8])
                                          for k in range(0, len(entries), 8))


def simulate(deck, header, cells, folder, tag, params, control, nodes=None):
    """One run of a deck with a control block, from the first node set that reaches an
    operating point; returns the log and the number of node sets that failed before."""
    line = re.search(r"^\.nodeset .*$", deck, flags=re.MULTILINE)
    if line is None:
        raise spicerun.RunError("the line deck has no .nodeset line")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    starts = list(node_sets(line.group(0), nodes))
    for attempt, start in enumerate(starts):
        path = folder / f"{tag}.sp"
        path.write_text(deck.replace(line.group(0), start) + "\n"
                        + "\n".join([".control", *control, ".endc", ".end"]) + "\n")
        try:
            return spicerun.run(path, header, [cells], folder, params,
                                log_name=f"{tag}.log"), attempt
        except spicerun.RunError:
            log = (folder / f"{tag}.log").read_text()
            solved_start = nodes and attempt == 0
            if attempt == len(starts) - 1 or not (solved_start
                                                   or "operating point could not" in log):
                raise
            print(f"line: {tag}: no operating point, trying node set {attempt + 2}", flush=True)


def operating_point(deck, header, cells, folder, params, nodes=None):
    """Every node voltage of the line at one point, as a node set for the runs after it."""
    log, _ = simulate(deck, header, cells, folder, "op", params, ["op", "print all"], nodes)
    return read_operating_point(log, deck)


def transient(deck, header, cells, folder, tag, params, stop, columns, nodes=None):
    """One transient from its own operating point; returns the waveform file and whether the
    solved node set failed or needed gmin stepping."""
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               f"tran 5p {stop * 1e9:.4f}n 0 10p", f"wrdata {tag}.txt {' '.join(columns)}"]
    log, failed = simulate(deck, header, cells, folder, tag, params, control, nodes)
    return Path(folder) / f"{tag}.txt", bool(nodes) and (failed > 0 or "gmin stepping" in log)


def line_params(band, period, vctrl):
    return {"bit0": band & 1, "bit1": (band >> 1) & 1, "bit2": (band >> 2) & 1,
            "per": period, "edge": EDGE, "tfirst": FIRST_EDGE, "vset": f"{vctrl:.5f}"}


def run_point(deck, header, cells, folder, band, vctrl, guess, nodes=None):
    """Delay of a band at one vctrl with the input period equal to that delay, the period, and
    whether the solved node set failed or needed gmin stepping.

    Each vctrl gets its own node set, because the dl_vi amplifier input must follow vctrl: at
    -40 C the operating point fails to converge near the lock window's low end from the node set
    of the middle, and no stepping method recovers.
    """
    columns = [f"v({stage}_{side})" for stage in STAGES for side in "pn"]
    period = float(np.clip(guess, SHORTEST, LONGEST))
    settle = SETTLE
    slow = False
    for run in range(RUNS + 1):
        stop = settle + period + MARGIN * period + 50e-12
        tag = f"b{band}_v{round(vctrl * 1e4):05d}_{run}"
        path, stepped = transient(deck, header, cells, folder, tag,
                                  line_params(band, period, vctrl), stop, columns, nodes)
        if stepped:
            slow = True
            nodes = None

        # Give a slow start one more nanosecond, once
        try:
            delay = point_delay(path, period, settle=settle)
        except ValueError as error:
            if settle > SETTLE:
                raise ValueError(f"band {band} at {vctrl:.3f} V: {error}") from None
            print(f"line: {tag}: {error}; running it again 1 ns longer", flush=True)
            settle += 1e-9
            continue
        target = float(np.clip(delay, SHORTEST, LONGEST))
        if abs(target - period) < AGREE * period:
            return delay, period, slow
        period = target
    raise ValueError(f"band {band} at {vctrl:.3f} V: the delay ({delay * 1e12:.1f} ps) still "
                     f"moves with the period after {RUNS} runs")


def point_delay(path, period, stages=STAGES, settle=SETTLE):
    """Delay from the first to the last stage, mean of the rising and the falling edge that
    leave the first stage within one period after settle."""
    columns = [f"v({stage}_{side})" for stage in stages for side in "pn"]
    data = measure.read_wrdata(path, columns)
    time = data["time"]
    results = {}
    for edge in ("rise", "fall"):
        chain = [measure.crossings(time, data[f"v({stage}_p)"], data[f"v({stage}_n)"], edge)
                 for stage in stages]
        stamps, delays = measure.chain_delays(chain)
        starts = stamps - delays / 2
        now = (starts >= settle) & (starts < settle + period)
        before = (starts >= settle - period) & (starts < settle)
        if np.count_nonzero(now) != 1 or np.count_nonzero(before) != 1:
            raise ValueError(f"{path.name}: no single {edge} edge passes all stages after "
                             f"{settle * 1e9:.2f} ns (the run may be too short, or an edge "
                             "was lost)")
        results[edge] = (delays[now][0], delays[before][0])
    delay = (results["rise"][0] + results["fall"][0]) / 2
    earlier = (results["rise"][1] + results["fall"][1]) / 2

    # Refuse a line that is not yet switching steadily
    if abs(delay - earlier) > SETTLED * delay:
        raise ValueError(f"{path.name}: delay {delay * 1e12:.1f} ps, still "
                         f"{(delay - earlier) * 1e12:+.1f} ps from the period before")
    return delay


def sweep_temperature(deck, header, cells, folder, label):
    """Every band at the lock window's ends and middle, as a delay curve per band."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vddl = float(os.environ.get("SIGNOFF_VDDL", 1.2))
    thresholds, acquisition, lock = windows(header, cells, folder, vddl)
    print(f"line: {label}: thresholds rising "
          + " ".join(f"{thresholds[k, 'up']:.4f}" for k in range(4))
          + ", falling " + " ".join(f"{thresholds[k, 'down']:.4f}" for k in range(4))
          + " V", flush=True)

    # Run from the acquisition window's low end up to the lock window's high end. Below the
    # acquisition window the line at -40 C drifts in duty cycle and settles too slowly for a short
    # run, so the lock window's low end is reached along the curve's tangent.
    points = [acquisition[0], (acquisition[0] + lock[1]) / 2, lock[1]]

    nodes = [None] * len(points)
    solved = True
    curves = []
    history = []
    for band in BANDS:
        delays = []
        for number, vctrl in enumerate(points):

            # Guess the period from the bands before, or from the point before in band 0
            if len(history) >= 2:
                guess = history[-1][number] ** 2 / history[-2][number]
            elif history:
                guess = history[-1][number] * NEXT_BAND
            elif delays:
                guess = delays[-1] * 0.87
            else:
                guess = FIRST_GUESS

            # Solve band 0 once at each vctrl, as the node set of every run there
            if solved and nodes[number] is None:
                nodes[number] = operating_point(deck, header, cells, folder / f"op{number}",
                                                line_params(0, FIRST_GUESS, vctrl))
            delay, _, slow = run_point(deck, header, cells, folder, band, vctrl, guess,
                                       nodes[number] if solved else None)
            if slow:
                print(f"line: {label}: band {band} at {vctrl:.3f} V failed or needed gmin "
                      "stepping from the solved node set, so the runs go on from the deck's own",
                      flush=True)
                solved = False
            delays.append(delay)
        curves.append(measure.DelayCurve(points, delays))
        history.append(delays)
        print(f"line: {label}: band {band}: "
              + ", ".join(f"{d * 1e12:.1f} ps at {v:.3f} V" for v, d in zip(points, delays)),
              flush=True)
    return {"thresholds": thresholds, "acquisition": acquisition, "lock": lock,
            "curves": curves}


def figures(main):
    low, high = main["acquisition"]
    curves = main["curves"]
    result = {
        "fmin_ghz": 1e-9 / curves[-1].delay(low),
        "fmax_ghz": 1e-9 / curves[0].delay(high),
        "acquisition_low_v": low,
        "acquisition_high_v": high,
    }
    overlaps = [measure.band_overlap(curves[band], curves[band + 1], low, high)
                for band in BANDS[:-1]]
    result["overlap_pct"] = 100 * min(overlaps)
    result["overlap_pair"] = int(np.argmin(overlaps))
    return result, overlaps


def temperature_figures(cold, hot):
    """A band acquired at one end of the temperature range must hold lock at the other."""
    margins = []
    for source, target in ((cold, hot), (hot, cold)):
        margins += [measure.lock_margin(source["curves"][band], source["acquisition"],
                                        target["curves"][band], target["lock"])
                    for band in BANDS]
    result = {"temp_margin_mv": 1e3 * min(margins),
              "temp_margin_band": int(np.argmin(margins)) % len(BANDS)}
    return result, margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--cells", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    if not all([args.corner, args.header, args.cells, args.dir]) or args.temp is None:
        parser.error("corner, temperature, header, cells netlist and run folder are needed "
                     "(SIGNOFF_* or options)")
    args.temp = int(round(args.temp))
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Sweep the corner's own temperature
    try:
        deck = line_deck(folder)
        runs = {args.temp: sweep_temperature(deck, args.header, args.cells,
                                             folder / f"t{args.temp:+d}",
                                             f"{args.corner} at {args.temp} C")}
        result, overlaps = figures(runs[args.temp])
    except (spicerun.RunError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"line: {args.corner} at {args.temp} C: fmin {result['fmin_ghz']:.4f} GHz, fmax "
          f"{result['fmax_ghz']:.4f} GHz, overlap {result['overlap_pct']:.1f}%", flush=True)

    # Sweep both ends of the range. A line that loses or slips its edges there leaves the
    # temperature check without a figure, which fails its row, while the range figures stand.
    margins = None
    try:
        for temp in (COLD, HOT):
            if temp not in runs:
                runs[temp] = sweep_temperature(deck, header_at(args.header, temp, folder),
                                               args.cells, folder / f"t{temp:+d}",
                                               f"{args.corner} at {temp} C")
        extra, margins = temperature_figures(runs[COLD], runs[HOT])
        result.update(extra)
    except spicerun.RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"line: the lock check across temperature has no figure, so its row fails: {error}",
              flush=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # Report
    low, high = runs[args.temp]["acquisition"]
    for band, curve in enumerate(runs[args.temp]["curves"]):
        print(f"delay_b{band}_low_ps = {curve.delay(low) * 1e12:.1f}")
        print(f"delay_b{band}_high_ps = {curve.delay(high) * 1e12:.1f}")
    print("line: overlap of bands 0-1 to 6-7: "
          + ", ".join(f"{share * 100:.1f}%" for share in overlaps), flush=True)
    if margins is not None:
        print("line: lock margin from -40 C at 125 C, bands 0 to 7: "
              + ", ".join(f"{m * 1e3:.0f}" for m in margins[:8]) + " mV", flush=True)
        print("line: lock margin from 125 C at -40 C, bands 0 to 7: "
              + ", ".join(f"{m * 1e3:.0f}" for m in margins[8:]) + " mV", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
