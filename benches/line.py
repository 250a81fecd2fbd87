"""Line range and band overlap."""

import argparse
import os
import re
import resource
import subprocess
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
# with the period equal to its own delay, as in lock, and is run again at a new period until the
# two agree within AGREE. A delay outside the 1.6 to 2.2 GHz range is
# taken at the nearest end of it, because closer to the delay the line swings from edge to edge by
# several ps through its shared bias.
AGREE = 0.015
SHORTEST = 1 / 2.2e9
LONGEST = 1 / 1.6e9
RUNS = 3
FIRST_GUESS = 450e-12
NEXT_BAND = 1.1

# A band's delay takes up about a quarter of a change in the input period (band 3 at tt and
# 1.3 V: 50 ps over 170 ps of period), so a run that misses is run again at the period where the
# two would meet on that slope, and on the slope of its two runs after that
PERIOD_SLOPE = 0.25

# Time step of a run: 50 a period, but never under 10 ps. The lock margin across temperature
# at ff_cold moves by about 6 mV for 0.1 ps of band 0 at 125 C, and band 0 moved by 0.5 ps
# (0.11%) from 10 ps to 9.1 ps steps, so the fast bands keep the 10 ps step.
STEPS = 50
LONGEST_STEP = 10e-12

# The replica loop rings for about a nanosecond once the line starts to switch, so the delay is
# taken from the edges that leave stage 0 within one period after SETTLE. The mean of the rising
# and the falling edge is used, because at -40 C and low vctrl the two drift apart by tens of ps
# over several periods while their mean holds.
SETTLE = 1.6e-9
MARGIN = 1.15
SETTLED = 0.015

# Comparator outputs, and the edges of the two windows taken from them
COMPARATORS = ["v(vc0)", "v(vc1)", "v(vc2)", "v(vc3)"]

# CPU seconds of the simulations, by temperature and kind of run
SPENT = {}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def charge(label, kind, seconds):
    runs, spent = SPENT.get((label, kind), (0, 0.0))
    SPENT[label, kind] = (runs + 1, spent + seconds)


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


def header_vdd(header):
    """The supply that the header sets, which a session's source changes need as a number."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text(),
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise spicerun.RunError(f"{header} holds {len(found)} vdd parameters, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise spicerun.RunError(f"{header}: vdd = {found[0]} is not a number") from None


def windows(header, cells, folder, vddl):
    """Rising and falling thresholds of the four comparators, and the two windows."""
    spicerun.run(ROOT / "benches/window.sp", header, [cells], folder, log_name="window.log")
    thresholds = {}
    for number, name in enumerate(COMPARATORS):
        for direction in ("up", "down"):
            data = measure.read_wrdata(Path(folder) / f"window_{direction}_{number}.txt", [name],
                                       scale="v-sweep")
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


def reference_waveforms(vdd, period):
    """Corners of the two reference sources of line.sp (Vrp, Vrn) as numbers, for a session
    to set; the sources repeat from FIRST_EDGE on."""
    times = [0.0, 20e-12, 20e-12 + EDGE, FIRST_EDGE, FIRST_EDGE + EDGE,
             FIRST_EDGE + period / 2, FIRST_EDGE + period / 2 + EDGE, FIRST_EDGE + period]
    low, high, middle = vdd - 0.3, vdd, vdd - 0.15
    positive = [middle, middle, low, low, high, high, low, low]
    negative = [middle, middle, high, high, low, low, high, high]
    return ([value for pair in zip(times, positive) for value in pair],
            [value for pair in zip(times, negative) for value in pair])


# Node sets tried in turn, because an npn self-heating node can turn NaN on the way to the
# operating point and which start avoids that changes with corner, band and vctrl
NODESETS = [
    {},
    {"xline.xvi.x": 1.3},
    {"xline.vpb": 0.85, "xline.vnt": 1.0, "xline.xrep.cb": 1.75},
]

# dl_vi's copy of vctrl, whose node set follows vctrl. use_flat_names renames it, and the
# entries of NODESETS, for a flat extraction of the line.
VCTRL_NODE = "xline.xvi.x"


def flat(name):
    """A node inside the line as a flat extraction names it (xline.xvi.x becomes xline.xvi_x)."""
    top, *inner = name.split(".")
    return ".".join([top, "_".join(inner)]) if len(inner) > 1 else name


def use_flat_names():
    """Name the bench's own node sets and its vctrl node as the flat extraction does."""
    global NODESETS, VCTRL_NODE
    NODESETS = [{flat(name): value for name, value in start.items()} for start in NODESETS]
    VCTRL_NODE = flat(VCTRL_NODE)

# A node set on every node from one solved operating point of the same temperature and vctrl
# cuts the operating point of each later run from about 4 s to well under 1 s of CPU (tt, 27 C),
# with the same delay to within 0.001 ps. At 125 C the same node set sends ngspice into gmin
# stepping for about 20 s, so a temperature where that happens goes on without it. KLU takes
# no node set on a node that a source ties to ground.
SOURCE_NODE = re.compile(r"^V\S*\s+(\S+)\s+0\s", re.IGNORECASE | re.MULTILINE)
PRINTED_NODE = re.compile(r"^(\S+) = (\S+)\s*$", re.MULTILINE)
SOLUTION = "Initial Transient Solution"


def solution_rows(log):
    """Name and value of every row of the initial transient solution in a log."""
    lines = log.split(SOLUTION, 1)[1].splitlines()
    heading = [number for number, line in enumerate(lines) if line.split()[:1] == ["----"]]
    if not heading:
        raise spicerun.RunError("operating point: the initial transient solution has no heading")
    rows = []
    for line in lines[heading[0] + 1:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise spicerun.RunError(f"operating point: garbled row {line.strip()!r}")
        rows.append(fields)
    return rows


def read_operating_point(log, deck):
    """Node voltages that a run printed, from "print all" after an op or from the initial
    transient solution, without branch currents, inner device nodes and the nodes that the
    deck's sources hold."""
    held = {name.lower() for name in SOURCE_NODE.findall(deck)}
    rows = solution_rows(log) if SOLUTION in log else PRINTED_NODE.findall(log)
    nodes = {}
    for name, value in rows:
        if "#" in name or name.lower() in held:
            continue
        try:
            number = float(value)
        except ValueError:
            raise spicerun.RunError(f"operating point: {name} = {value} is not a number") from None
        if not np.isfinite(number):
            raise spicerun.RunError(f"operating point: {name} = {value}")
        nodes[name] = f"{number:.6g}"
    if VCTRL_NODE not in nodes:
        raise spicerun.RunError("operating point: no node voltages of the line were printed")
    return nodes


def node_sets(line, nodes):
    """Node set lines to try in turn: every node of a solved operating point when there is
    one, then the deck's own line with each entry of NODESETS."""
    own = dict(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    starts = []
    if nodes:
        starts.append({**nodes, VCTRL_NODE: own.get(VCTRL_NODE, "{vset}")})
    for changes in NODESETS:
        starts.append({**own, **{name: str(value) for name, value in changes.items()}})
    for start in starts:
        entries = [f"v({name})={value}" for name, value in start.items()]
        yield ".nodeset " + "\n+ ".join(" ".join(entries[k:k + 8])
                                          for k in range(0, len(entries), 8))


def nodeset_line(deck):
    line = re.search(r"^\.nodeset .*$", deck, flags=re.MULTILINE)
    if line is None:
        raise spicerun.RunError("the line deck has no .nodeset line")
    return line.group(0)


def simulate(deck, header, cells, folder, tag, params, control, nodes=None, skip=0):
    """One run of a deck with a control block, from the first node set that reaches an
    operating point, leaving out the first skip of them; returns the log and the place of that
    node set among them all."""
    line = nodeset_line(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    starts = list(node_sets(line, nodes))
    for attempt, start in enumerate(starts):
        if attempt < skip:
            continue
        path = folder / f"{tag}.sp"
        path.write_text(deck.replace(line, start) + "\n"
                        + "\n".join([".control", *control, ".endc", ".end"]) + "\n")
        try:
            return spicerun.run(path, header, [cells], folder, params,
                                log_name=f"{tag}.log"), attempt
        except spicerun.RunError:
            log = (folder / f"{tag}.log").read_text()
            solved_start = nodes and attempt == skip
            if attempt == len(starts) - 1 or not (solved_start
                                                   or "operating point could not" in log):
                raise
            print(f"line: {tag}: no operating point, trying node set {attempt + 2}", flush=True)


def tran_line(stop, step=None):
    if step is None:
        return f"tran 5p {stop * 1e9:.4f}n 0 10p"
    return f"tran {step / 2 * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p"


def transient(deck, header, cells, folder, tag, params, stop, columns, nodes=None, step=None):
    """One transient from its own operating point; returns the waveform file and whether the
    solved node set failed or needed gmin stepping. The time step is 10 ps unless given."""
    control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
               tran_line(stop, step), f"wrdata {tag}.txt {' '.join(columns)}"]
    log, failed = simulate(deck, header, cells, folder, tag, params, control, nodes)
    return Path(folder) / f"{tag}.txt", bool(nodes) and (failed > 0 or "gmin stepping" in log)


def line_params(band, period, vctrl):
    return {"bit0": band & 1, "bit1": (band >> 1) & 1, "bit2": (band >> 2) & 1,
            "per": period, "edge": EDGE, "tfirst": FIRST_EDGE, "vset": f"{vctrl:.5f}"}


COLUMNS = [f"v({stage}_{side})" for stage in STAGES for side in "pn"]

# From a solved node set the operating point takes 10 to 20 iterations at 27 C and -40 C. Where
# it takes more, the node set does not fit.
SOLVED_ITERATIONS = 40

# Leave the npn and resistor thermal nodes and the npn substrate nodes out of a solved node set.
# Without them an operating point at 27 C took 0.2 s less a run, to the same delay within
# 0.0001 ps, and a node set that does not fit at 125 C fails sooner.
THERMAL_NODE = re.compile(r"\.(t|s1|dt)$")


def lean_nodes(nodes):
    """A solved operating point without its thermal and substrate nodes."""
    return {name: value for name, value in nodes.items() if not THERMAL_NODE.search(name)}


def start_options(solved):
    """Options of a run, by whether it starts from a solved node set.

    From a solved node set, stepping and the transient op are switched off, so that one which
    does not fit fails within seconds rather than settling through a transient op. From the
    deck's own node set the direct iteration never converged (every corner and temperature of
    commit 3182cd9), so it is skipped, which saves about 0.2 s a run at 125 C with the same
    operating point.
    """
    if solved:
        return ["optran 1 0 0 0 0 0", f"option itl1={SOLVED_ITERATIONS}"]
    return ["option noopiter"]


FAILED = re.compile(r"^\s*(Error|.*simulation interrupted|.*no simulations run|.*aborted"
                    r"|.*timestep too small|.*no such command)", re.IGNORECASE | re.MULTILINE)


class Session:
    """One ngspice process in pipe mode that holds the line deck at one vctrl and runs it at
    any band, input period and length. Each run there skips parsing the kit's models again,
    about 1.3 s of CPU of a 4.5 s run at tt and 27 C."""

    def __init__(self, deck, header, cells, folder, tag, vctrl, vdd, nodes=None, variant=0):
        self.folder = Path(folder)
        self.vdd = vdd
        self.count = 0
        line = nodeset_line(deck)
        if nodes:
            start = next(node_sets(line, lean_nodes(nodes)))
        else:
            start = list(node_sets(line, None))[variant]
        source = self.folder / f"{tag}_deck.sp"
        source.write_text(deck.replace(line, start) + "\n.end\n")
        self.path = self.folder / f"{tag}.sp"
        self.path.write_text(spicerun.compose(source, header, [cells],
                                              line_params(0, FIRST_GUESS, vctrl)))
        (self.folder / ".spiceinit").write_text(spicerun.spiceinit())
        self.log = open(self.folder / f"{tag}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.solved = bool(nodes)
        self.send(["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
                   *start_options(self.solved)])

    def send(self, commands):
        """Run commands, and return what ngspice printed until it echoed a mark after them."""
        self.count += 1
        mark = f"line_session_mark_{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise spicerun.RunError(f"ngspice stopped on {self.path}; "
                                    f"see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise spicerun.RunError(f"ngspice stopped on {self.path}; see {self.log.name}")
        self.log.flush()
        output = "".join(lines)
        if FAILED.search(output):
            raise spicerun.RunError(f"ngspice failed in {self.path}; see {self.log.name}")
        return output

    def cpu(self):
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def run(self, tag, band, period, stop, step):
        """One transient; returns the waveform file, whether it needed gmin stepping from a
        solved node set, its CPU seconds and what ngspice printed."""
        positive, negative = reference_waveforms(self.vdd, period)
        commands = [f"alter vb{bit} dc={((band >> bit) & 1) * self.vdd:.6g}" for bit in range(3)]
        commands += [f"alter @vrp[pwl] = [ {' '.join(f'{v:.9g}' for v in positive)} ]",
                     f"alter @vrn[pwl] = [ {' '.join(f'{v:.9g}' for v in negative)} ]",
                     tran_line(stop, step), f"wrdata {tag}.txt {' '.join(COLUMNS)}",
                     "destroy all"]
        start = self.cpu()
        output = self.send(commands)
        return (self.folder / f"{tag}.txt", self.solved and "gmin stepping" in output,
                self.cpu() - start, output)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class Runner:
    """The runs at one vctrl and temperature, in a session.

    The session starts from a solved node set: the first solution at the vctrl before, or else
    that of a first run alone from the deck's own node set. From a solved node set the
    operating point must converge without stepping, because gmin stepping from a full node set
    takes about 20 s at 125 C. Where it does not, a node set of the vctrl before gives way to a
    run alone, and one of the vctrl's own to the deck's own node set for the rest of the
    temperature. A run that fails from the deck's own node set runs alone from each entry of
    NODESETS in turn, and the one that worked starts the next session.
    """

    def __init__(self, deck, header, cells, folder, vctrl, vdd, label, solved=True,
                 borrowed=None, variant=0):
        self.deck, self.header, self.cells, self.label = deck, header, cells, label
        self.folder, self.vctrl, self.vdd = Path(folder), vctrl, vdd
        self.solved = solved
        self.nodes = borrowed if solved else None
        self.borrowed = solved and borrowed is not None
        self.variant = variant
        self.first = None
        self.dropped = False
        self.session = None

    def alone(self, tag, band, period, stop, step):
        """One run from the deck's own node set and then each entry of NODESETS after it."""
        control = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
                   *start_options(False), tran_line(stop, step),
                   f"wrdata {tag}.txt {' '.join(COLUMNS)}"]
        start = children_cpu()
        _, self.variant = simulate(self.deck, self.header, self.cells, self.folder, tag,
                                   line_params(band, period, self.vctrl), control,
                                   skip=self.variant)
        return self.folder / f"{tag}.txt", False, children_cpu() - start

    def __call__(self, tag, band, period, stop, step):
        if self.solved and self.nodes is None:
            result = self.alone(tag, band, period, stop, step)
            self.nodes = read_operating_point((self.folder / f"{tag}.log").read_text(),
                                              self.deck)
            self.first = self.nodes
            return result
        if self.session is None:
            start = "solved" if self.solved else f"own{self.variant}"
            self.session = Session(self.deck, self.header, self.cells, self.folder,
                                   f"session_v{round(self.vctrl * 1e4):05d}_{tag}_{start}",
                                   self.vctrl, self.vdd, self.nodes if self.solved else None,
                                   self.variant)
            charge(self.label, "session start", self.session.cpu())
        try:
            path, stepped, seconds, output = self.session.run(tag, band, period, stop, step)
        except spicerun.RunError as error:
            self.close()
            if not self.solved:
                print(f"line: {tag}: {error}; running it alone from each node set in turn",
                      flush=True)
                return self.alone(tag, band, period, stop, step)
            if self.borrowed:
                print(f"line: {tag}: no operating point from the node set of the vctrl before, "
                      "so it runs alone from the deck's own", flush=True)
                self.borrowed = False
                self.nodes = None
            else:
                print(f"line: {tag}: no operating point without stepping from the solved node "
                      "set, so the runs go on from the deck's own", flush=True)
                self.solved = False
                self.dropped = True
            return self(tag, band, period, stop, step)
        if self.first is None and self.solved:
            self.first = read_operating_point(output, self.deck)
        return path, stepped, seconds

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


def run_length(settle, period, delay):
    """Stop time of a run: the later of the two edges measured leaves stage 0 within a period
    after settle, and needs the delay and a margin to reach the last stage.

    Stage 0 passes each reference edge on about an eighth of the line's delay later (tt, 455 to
    625 ps), so that edge is found from the reference and given 30 ps more. A line slower than
    its period holds the margin to one period, which every run of commit 0b5c062 met.
    """
    count = int(2 * (settle + period) / period) + 2
    edges = FIRST_EDGE + EDGE / 2 + delay / 8 + period / 2 * np.arange(count)
    last = min(edges[edges < settle + period + 30e-12].max(), settle + period)
    return min(last + MARGIN * delay, settle + period + MARGIN * min(period, delay)) + 50e-12


def next_period(tried):
    """The input period at which delay and period meet, from the runs so far."""
    period, delay = tried[-1]
    slope = PERIOD_SLOPE
    if len(tried) >= 2 and tried[-2][0] != period:
        slope = (delay - tried[-2][1]) / (period - tried[-2][0])
        slope = float(np.clip(slope, 0.0, 0.8))
    return float(np.clip((delay - slope * period) / (1 - slope), SHORTEST, LONGEST))


def run_point(run, band, vctrl, guess, label, what=""):
    """Delay of a band at one vctrl with the input period equal to that delay, the period, and
    whether a run needed gmin stepping from a solved node set.

    run(tag, band, period, stop, step) makes one transient and returns its waveform file,
    whether it needed gmin stepping and its CPU seconds. what names the kind of point in the
    CPU record.
    """
    period = float(np.clip(guess, SHORTEST, LONGEST))
    expected = guess
    settle = SETTLE
    longer = False
    slow = False
    tried = []
    kind = "first run"
    for attempt in range(RUNS + 1):
        stop = run_length(settle, period, expected)
        tag = f"b{band}_v{round(vctrl * 1e4):05d}_{attempt}"
        path, stepped, seconds = run(tag, band, period, stop, max(LONGEST_STEP, period / STEPS))
        charge(label, f"{what} {kind}".strip(), seconds)
        slow = slow or stepped

        # Give a slow start one more nanosecond, once
        try:
            delay = point_delay(path, period, settle=settle)
        except ValueError as error:
            if longer:
                raise ValueError(f"band {band} at {vctrl:.3f} V: {error}") from None
            print(f"line: {tag}: {error}; running it again 1 ns longer", flush=True)
            settle += 1e-9
            expected = max(expected, period)
            longer = True
            kind = "longer run"
            continue
        target = float(np.clip(delay, SHORTEST, LONGEST))
        if abs(target - period) < AGREE * period:
            return delay, period, slow
        tried.append((period, delay))
        period = next_period(tried)
        expected = delay
        kind = "period retry"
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


def first_guess(delays, reference, band, number):
    """Input period to try first at a point, from the points measured so far.

    At the first temperature a band follows the two bands below it. At a later temperature the
    point follows the same point at the first, scaled as the band below (or else the point
    below) moved between the temperatures. With the corner's own temperature first, over the
    runs of commit 0b5c062 at tt and ff_cold, that guess came within 1% of every delay, where
    the bands' own trend missed by up to 3.2%. A point that the first temperature did not run
    follows the bands' own trend.
    """
    if reference is not None and (band, number) in reference:
        for other in ((band - 1, number), (band, number - 1)):
            if other in delays and other in reference:
                return reference[band, number] * delays[other] / reference[other]
        return reference[band, number]
    if (band - 1, number) in delays and (band - 2, number) in delays:
        return delays[band - 1, number] ** 2 / delays[band - 2, number]
    if (band - 1, number) in delays:
        return delays[band - 1, number] * NEXT_BAND
    if (band, number - 1) in delays:
        return delays[band, number - 1] * 0.87
    return FIRST_GUESS


# A band serves no frequency at a temperature when every delay that it reaches over the
# acquisition window lies more than 10% outside 455 to 625 ps. The delay falls as vctrl rises,
# so the delay at the window's top tells a slow band and the one at its bottom a fast one. The
# bottom is the first point of every band. The top is no point of the curve, and a slow band's
# points may not settle, so the top is run alone (a probe) wherever a band may be slow and its
# curve can't tell. Bands slow down with their code at every vctrl (the overlap check refuses
# bands out of that order), so every band above a slow one is slow and every band below a fast
# one is fast, and neither needs a run to show it. A band is skipped only when both
# temperature ends show that it serves no frequency, and a band that serves at either end runs
# every point at both.
SERVE_MARGIN = 1.1
SLOW_BOUND = LONGEST * SERVE_MARGIN
FAST_BOUND = SHORTEST / SERVE_MARGIN
OUT = ("slow", "fast")
STATUSES = (None, "serves") + OUT

# A band's top is probed before its bottom point when that point's first guess is beyond 1.25
# periods at 1.6 GHz, or the band is already slow at the other end. At ss, bottom and top
# points of 757 to 793 ps did not settle at -40 C and 125 C, while 756 and 767 ps did.
DOUBTFUL = 1.25 * LONGEST

# Delay at the window's top over that at its bottom (ss, band 4: 0.87 at -40 C and 125 C)
TOP = 0.87


def end_status(bottom=None, top=None):
    """How a band serves at one temperature from its delays at the acquisition window's bottom
    and top, either of which may be unknown: "slow" or "fast" when it serves no frequency,
    "serves", or None while the delays known can't tell."""
    known = []
    for name, delay in (("bottom", bottom), ("top", top)):
        if delay is None:
            continue
        try:
            delay = float(delay)
        except (TypeError, ValueError):
            raise ValueError(f"delay at the acquisition window's {name} is {delay!r}") from None
        if not (np.isfinite(delay) and delay > 0):
            raise ValueError(f"delay at the acquisition window's {name} is {delay}")
        known.append(delay)
    if bottom is not None and top is not None and float(top) > float(bottom):
        raise ValueError(f"delay at the acquisition window's top ({float(top) * 1e12:.1f} ps) is "
                         f"longer than at its bottom ({float(bottom) * 1e12:.1f} ps)")
    if top is not None and float(top) > SLOW_BOUND:
        return "slow"
    if bottom is not None and float(bottom) < FAST_BOUND:
        return "fast"
    if any(d <= SLOW_BOUND for d in known) and any(d >= FAST_BOUND for d in known):
        return "serves"
    return None


def end_statuses(own, label):
    """Every band's status at one temperature end: its own (None where unknown), widened to
    the bands above a slow band and below a fast one."""
    if len(own) != len(BANDS):
        raise ValueError(f"{label}: {len(own)} band statuses, expected {len(BANDS)}")
    result = list(own)
    for band, status in enumerate(own):
        if status not in STATUSES:
            raise ValueError(f"{label}: band {band} has status {status!r}")
        if status == "slow":
            others, where = range(band + 1, len(BANDS)), "above"
        elif status == "fast":
            others, where = range(band), "below"
        else:
            continue
        for other in others:
            if own[other] not in (None, status):
                raise ValueError(f"{label}: band {band} is {status} but band {other} {where} "
                                 f"it is {own[other]}, so the bands are out of order")
            result[other] = status
    return result


def skipped_bands(cold, hot):
    """Bands that serve no frequency at either end, from every band's own status at -40 C and
    at 125 C."""
    cold = end_statuses(cold, f"{COLD} C")
    hot = end_statuses(hot, f"{HOT} C")
    return [band for band in BANDS if cold[band] in OUT and hot[band] in OUT]


class Sweep:
    """The runs at one temperature: its windows, every band's delay at three vctrl points, and
    the delay at the acquisition window's top where a band may serve no frequency."""

    def __init__(self, deck, header, cells, folder, label, vdd, vddl, reference=None):
        self.deck, self.header, self.cells, self.label = deck, header, cells, label
        self.folder, self.vdd, self.reference = Path(folder), vdd, reference
        self.folder.mkdir(parents=True, exist_ok=True)
        start = children_cpu()
        self.thresholds, self.acquisition, self.lock = windows(header, cells, self.folder, vddl)
        charge(label, "window", children_cpu() - start)
        print(f"line: {label}: thresholds rising "
              + " ".join(f"{self.thresholds[k, 'up']:.4f}" for k in range(4))
              + ", falling " + " ".join(f"{self.thresholds[k, 'down']:.4f}" for k in range(4))
              + " V", flush=True)

        # Run from the acquisition window's low end up to the lock window's high end. Below the
        # acquisition window the line at -40 C drifts in duty cycle and settles too slowly for a
        # short run, so the lock window's low end is reached along the curve's tangent.
        self.points = [self.acquisition[0], (self.acquisition[0] + self.lock[1]) / 2,
                       self.lock[1]]
        self.delays = {}
        self.tops = {}
        self.stops = {}

        # Each vctrl gets its own node set, because the dl_vi amplifier input must follow vctrl:
        # at -40 C the operating point fails to converge near the lock window's low end from
        # the node set of the middle, and no stepping method recovers.
        self.solved, self.nodes, self.variant = True, None, 0
        self.bottom_nodes = None
        self.prober = None

    def open(self, number):
        return Runner(self.deck, self.header, self.cells, self.folder, self.points[number],
                      self.vdd, self.label, self.solved, self.nodes, self.variant)

    def close(self, runner, number):
        runner.close()
        self.solved = self.solved and not runner.dropped
        self.nodes = runner.first if self.solved else None
        self.variant = runner.variant
        if number == 0:
            self.bottom_nodes = self.nodes

    def finish(self):
        if self.prober is not None:
            self.prober.close()
            self.prober = None

    def measure(self, runner, band, vctrl, guess, what=""):
        delay, _, slow = run_point(runner, band, vctrl, guess, self.label, what)
        if slow and runner.solved:
            print(f"line: {self.label}: band {band} at {vctrl:.3f} V needed gmin stepping from "
                  "the solved node set, so the runs go on from the deck's own", flush=True)
            runner.close()
            runner.solved = False
            runner.dropped = True
        return delay

    def point(self, runner, band, number):
        guess = first_guess(self.delays, self.reference, band, number)
        self.delays[band, number] = self.measure(runner, band, self.points[number], guess)

    def has_curve(self, band):
        return all((band, number) in self.delays for number in range(len(self.points)))

    def curve(self, band):
        return measure.DelayCurve(self.points,
                                  [self.delays[band, number] for number in range(len(self.points))])

    def top(self, band):
        """Delay at the acquisition window's top, probed or from the curve, or None"""
        if band in self.tops:
            return self.tops[band]
        if self.has_curve(band):
            return self.curve(band).delay(self.acquisition[1])
        return None

    def own_statuses(self):
        return [end_status(self.delays.get((band, 0)), self.top(band)) for band in BANDS]

    def statuses(self):
        return end_statuses(self.own_statuses(), self.label)

    def probe(self, band, nodes=None):
        """Delay at the acquisition window's top of a band whose points can't tell whether it
        serves here."""
        if band in self.tops:
            return
        guess = self.delays.get((band, 0)) or first_guess(self.delays, self.reference, band, 0)
        if self.prober is None:
            self.prober = Runner(self.deck, self.header, self.cells, self.folder,
                                 self.acquisition[1], self.vdd, self.label, self.solved,
                                 nodes or self.bottom_nodes, self.variant)
        try:
            self.tops[band] = self.measure(self.prober, band, self.acquisition[1], guess * TOP,
                                           "probe")
        except ValueError as error:
            raise ValueError(f"{self.label}: band {band} does not settle at the acquisition "
                             f"window's top either, so whether it serves can't be told: "
                             f"{error}") from None
        print(f"line: {self.label}: band {band}: {self.tops[band] * 1e12:.1f} ps at the "
              f"acquisition window's top ({self.acquisition[1]:.3f} V)", flush=True)

    def bottom(self, other=None):
        """The acquisition window's bottom, the first point, of every band that may serve here;
        other holds the statuses at the other end when it has run."""
        runner = self.open(0)
        try:
            for band in BANDS:
                if self.statuses()[band] == "slow":
                    continue
                guess = first_guess(self.delays, self.reference, band, 0)
                if guess > DOUBTFUL or (other is not None and other[band] == "slow"):
                    self.probe(band, runner.first)
                    if self.statuses()[band] == "slow":
                        continue
                try:
                    self.delays[band, 0] = self.measure(runner, band, self.points[0], guess)
                except ValueError as error:
                    self.stops[band] = str(error)
                    self.probe(band, runner.first)
                    if self.statuses()[band] != "slow":
                        raise ValueError(f"{self.label}: band {band} serves here "
                                         f"({self.tops[band] * 1e12:.1f} ps at the acquisition "
                                         f"window's top), but its point stops: {error}") from None
                    print(f"line: {self.label}: band {band} stops at {self.points[0]:.3f} V "
                          "and is slow here", flush=True)
        finally:
            self.close(runner, 0)

    def catch_up(self, serving):
        """The bottom of every band that serves at the other end only"""
        for band in serving:
            if band in self.stops:
                raise ValueError(f"{self.label}: band {band} serves at the other end, so every "
                                 f"point of it runs here too, but one stops: {self.stops[band]}")
        missing = [band for band in serving if (band, 0) not in self.delays]
        if not missing:
            return
        runner = Runner(self.deck, self.header, self.cells, self.folder, self.points[0],
                        self.vdd, self.label, self.solved, self.bottom_nodes, self.variant)
        try:
            for band in missing:
                print(f"line: {self.label}: band {band} serves at the other end, so it runs here "
                      "too", flush=True)
                try:
                    self.point(runner, band, 0)
                except ValueError as error:
                    raise ValueError(f"{self.label}: band {band} serves at the other end, so "
                                     f"every point of it runs here too, but {error}") from None
        finally:
            runner.close()

    def later(self, number, skipped, stopped):
        """One later point of every band not skipped; stopped(band, sweep, error) is asked
        about a point that stops."""
        runner = self.open(number)
        try:
            for band in BANDS:
                if band in skipped:
                    continue
                try:
                    self.point(runner, band, number)
                except ValueError as error:
                    stopped(band, self, error)
        finally:
            self.close(runner, number)

    def full(self, serving):
        """Every point of the bands that serve, at a temperature that decides no band"""
        for number in range(len(self.points)):
            runner = self.open(number)
            try:
                for band in serving:
                    try:
                        self.point(runner, band, number)
                    except ValueError as error:
                        raise ValueError(f"{self.label}: band {band} serves, but {error}") from None
            finally:
                self.close(runner, number)

    def reason(self, band):
        """Why a band serves no frequency here, in words"""
        own, status = self.own_statuses(), self.statuses()[band]
        if own[band] == "slow":
            return (f"{self.top(band) * 1e12:.1f} ps at the acquisition window's top "
                    f"({self.acquisition[1]:.3f} V)")
        if own[band] == "fast":
            return (f"{self.delays[band, 0] * 1e12:.1f} ps at the acquisition window's bottom "
                    f"({self.points[0]:.3f} V)")
        if status == "slow":
            return f"slower than band {max(b for b in range(band) if own[b] == 'slow')}"
        return f"faster than band {min(b for b in range(band + 1, len(BANDS)) if own[b] == 'fast')}"

    def result(self, serving):
        """Windows and the curves of the bands that serve"""
        for band in serving:
            print(f"line: {self.label}: band {band}: "
                  + ", ".join(f"{self.delays[band, n] * 1e12:.1f} ps at {v:.3f} V"
                              for n, v in enumerate(self.points)), flush=True)
        return {"thresholds": self.thresholds, "acquisition": self.acquisition,
                "lock": self.lock, "curves": {band: self.curve(band) for band in serving}}


def sweep_corner(deck, header, cells, folder, corner, own):
    """Curves of the bands that serve at -40 C, at 125 C and at the corner's temperature, and
    the bands skipped with the reason at each end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vddl = float(os.environ.get("SIGNOFF_VDDL", 1.2))
    vdd = header_vdd(header)

    def sweep(temp, reference):
        at = header if temp == own else header_at(header, temp, folder)
        return Sweep(deck, at, cells, folder / f"t{temp:+d}", f"{corner} at {temp} C", vdd, vddl,
                     reference)

    cold = sweep(COLD, None)
    hot = sweep(HOT, cold.delays)
    ends = (cold, hot)
    skipped = set()

    def stopped(band, where, error):
        where.stops[band] = str(error)
        for end in ends:
            if end.statuses()[band] is None:
                end.probe(band)
        now = skipped_bands(cold.own_statuses(), hot.own_statuses())
        if band not in now:
            raise ValueError(f"{where.label}: band {band} serves at one end at least, but its "
                             f"point stops: {error}")
        skipped.update(now)

    try:
        # Bottom of the acquisition window at both ends, and the tops where a band may be slow
        cold.bottom()
        hot.bottom(cold.statuses())

        # Probe a band that is out at one end where the other end can't tell yet
        for end, other in ((cold, hot), (hot, cold)):
            for band in BANDS:
                if other.statuses()[band] in OUT and end.statuses()[band] is None:
                    end.probe(band)
        skipped.update(skipped_bands(cold.own_statuses(), hot.own_statuses()))
        for end in ends:
            end.catch_up([band for band in BANDS if band not in skipped])

        # Later points at both ends
        for number in range(1, len(cold.points)):
            for end in ends:
                end.later(number, skipped, stopped)
    finally:
        for end in ends:
            end.finish()

    # Bands whose curves show that they serve no frequency at either end
    skipped.update(skipped_bands(cold.own_statuses(), hot.own_statuses()))
    serving = [band for band in BANDS if band not in skipped]
    reasons = {band: {end.label: end.reason(band) for end in ends} for band in sorted(skipped)}

    runs = {COLD: cold.result(serving), HOT: hot.result(serving)}
    if own not in runs:
        middle = sweep(own, cold.delays)
        middle.full(serving)
        runs[own] = middle.result(serving)
    return runs, reasons


def judged(faster, slower, low, high):
    """Whether a pair of adjacent bands hands over between 455 and 625 ps: the faster band's
    longest delay in the window and the slower band's shortest, their overlap or the gap
    between them, meet that range."""
    ends = sorted((faster.delay(low), slower.delay(high)))
    return ends[1] >= SHORTEST and ends[0] <= LONGEST


def figures(main):
    """Range and band overlap at the corner's temperature over the bands that serve.

    A pair whose overlap or gap lies wholly outside 455 to 625 ps is not judged, because one
    of its bands then reaches that end of the range alone."""
    low, high = main["acquisition"]
    curves = main["curves"]
    bands = sorted(curves)
    if not bands:
        raise ValueError("no band serves")
    if bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"the bands that serve ({', '.join(map(str, bands))}) leave a gap")
    result = {
        "fmin_ghz": 1e-9 / max(curves[band].delay(low) for band in bands),
        "fmax_ghz": 1e-9 / min(curves[band].delay(high) for band in bands),
        "acquisition_low_v": low,
        "acquisition_high_v": high,
    }
    overlaps = {band: measure.band_overlap(curves[band], curves[band + 1], low, high)
                for band in bands[:-1]}
    inside = [band for band in bands[:-1]
              if judged(curves[band], curves[band + 1], low, high)]
    if not inside:
        raise ValueError("no two adjacent bands that serve hand over between 455 and 625 ps")
    pair = min(inside, key=overlaps.get)
    result["overlap_pct"] = 100 * overlaps[pair]
    result["overlap_pair"] = pair
    return result, overlaps, inside


def temperature_figures(cold, hot):
    """A band acquired at one end of the temperature range must hold lock at the other, for
    every delay from 455 to 625 ps that it reaches inside the acquisition window."""
    if sorted(cold["curves"]) != sorted(hot["curves"]):
        raise ValueError("the bands that serve differ between -40 C and 125 C")
    margins = {}
    for direction, (source, target) in enumerate(((cold, hot), (hot, cold))):
        for band in sorted(source["curves"]):
            margins[direction, band] = measure.lock_margin(
                source["curves"][band], source["acquisition"], target["curves"][band],
                target["lock"], span=(SHORTEST, LONGEST))
    known = {key: margin for key, margin in margins.items() if margin is not None}
    if not known:
        raise ValueError("no band that serves reaches 455 to 625 ps inside the acquisition "
                         "window at either end")
    worst = min(known, key=known.get)
    return {"temp_margin_mv": 1e3 * known[worst], "temp_margin_band": worst[1]}, margins


def print_spent():
    for label in dict.fromkeys(label for label, _ in SPENT):
        print(f"line: CPU at {label}: " + ", ".join(
            f"{kind} {runs}x {seconds:.1f} s" for (where, kind), (runs, seconds) in SPENT.items()
            if where == label), flush=True)


def listed(values, scale, digits, unit):
    """Values in a line, with a dash for a band that has none"""
    text = ", ".join("-" if value is None else f"{value * scale:.{digits}f}" for value in values)
    return text + unit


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

    # Sweep both temperature ends, then the corner's own temperature, on the drawn line's
    # extraction where the cells bring it (spicerun then leaves out the line's schematic level)
    try:
        drawn = spicerun.defines_line([args.cells])
        if drawn:
            use_flat_names()
        print(f"drawn_line = {int(drawn)}")
        deck = line_deck(folder)
        runs, reasons = sweep_corner(deck, args.header, args.cells, folder, args.corner,
                                     args.temp)
        for band, why in reasons.items():
            print(f"line: band {band} skipped, it serves no frequency (every delay over the "
                  f"acquisition window above {SLOW_BOUND * 1e12:.1f} ps or below "
                  f"{FAST_BOUND * 1e12:.1f} ps at both ends): "
                  + "; ".join(f"{label}: {text}" for label, text in why.items()), flush=True)
        result, overlaps, inside = figures(runs[args.temp])
        extra, margins = temperature_figures(runs[COLD], runs[HOT])
        result.update(extra)
    except (spicerun.RunError, ValueError) as error:
        print_spent()
        print(f"error: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # Report
    low, high = runs[args.temp]["acquisition"]
    curves = runs[args.temp]["curves"]
    for band, curve in curves.items():
        print(f"delay_b{band}_low_ps = {curve.delay(low) * 1e12:.1f}")
        print(f"delay_b{band}_high_ps = {curve.delay(high) * 1e12:.1f}")
    print("line: bands skipped: " + (", ".join(map(str, reasons)) or "none"), flush=True)
    print("line: overlap of bands 0-1 to 6-7: "
          + listed([overlaps.get(band) for band in BANDS[:-1]], 100, 1, "%")
          + "; judged between 455 and 625 ps: "
          + ", ".join(f"{band}-{band + 1}" for band in inside), flush=True)
    for direction, (source, target) in enumerate(((COLD, HOT), (HOT, COLD))):
        print(f"line: lock margin from {source} C at {target} C over 455 to 625 ps, bands 0 to "
              "7: " + listed([margins.get((direction, band)) for band in BANDS], 1e3, 0, " mV"),
              flush=True)
    print_spent()
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
