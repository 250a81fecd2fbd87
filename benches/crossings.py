#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("benches/crossings/crossings.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")
TABLE = Path("doc/crossings.csv")

# words for each crossing, in the order of the table
CROSSINGS = {
    "ff_cold_wcs": "fast MOS against slow passives and npn",
    "ss_hot_bcs": "slow MOS against fast passives and npn",
    "ff_hot_low": "fast and hot at low supply",
    "ss_cold_split": "slow and cold with vdd25 high and vdd12 low",
    "ff_cold_split": "fast and cold with vdd25 low and vdd12 high",
    "ff_hot_split": "the converter at 125 C with vdd25 high and vdd12 low (DR-12)",
}

# the line's benches go last because its cells are still being changed
BENCHES = ["in_buf", "div2", "pfd", "cp", "phases", "div32", "lvl_up", "bias", "vcdl",
           "vcdl_step"]
LINE_BENCHES = ("vcdl", "vcdl_step")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*error\b|failed!|interrupted|timestep too small|doanalyses",
                   re.IGNORECASE)

# limits that a crossing is judged against
SWING_MIN_MV = 200
DIVIDE_TOLERANCE = 0.01
BIAS_TOLERANCE = 0.02
LV_MAX_V = 1.32
TAIL_MIN_V = 0.3
RESET_PS = (50, 80)
DELAY_RANGE_PS = (455, 625)
DUTY_PCT = (40, 60)
BIAS_VOLTS = {"vbg_v": 1.2, "vpre_v": 1.8, "vfix_v": 1.3, "vref0_v": 0.9, "vref1_v": 1.05,
              "vref2_v": 1.55, "vref3_v": 1.7}
GUARD_ONES = (3, 5)
PROJECT = ROOT / "signoff/murline.toml"


def project_max(name, path=PROJECT):
    """The max of one of the project's own [[spec]] rows, so the crossings judge vcdl_step by
    the sign-off's own bound."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
        return float(next(row["max"] for row in rows if row["name"] == name))
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError,
            ValueError) as error:
        raise SystemExit(f"crossings: error: {path} gives no max for row {name} ({error!r})")


SETTLE_UP_MAX_NS = project_max("control_settle_up")
SETTLE_DOWN_MAX_NS = project_max("control_settle_down")
LOST_EDGES_MAX = project_max("line_edges")


class Judge:
    def __init__(self, figures, notes=()):
        self.figures = figures
        self.notes = list(notes)
        self.fails = []
        self.misses = []

    def get(self, name):
        if name not in self.figures:
            self.fails.append(f"{name} not printed")
            return math.nan
        value = self.figures[name]
        if not math.isfinite(value):
            self.fails.append(f"{name} is {value}")
        return value

    def fail_if(self, condition, text):
        if condition:
            self.fails.append(text)

    def miss_if(self, condition, text):
        if condition:
            self.misses.append(text)

    def verdict(self):
        if self.fails:
            return "fails", "; ".join(self.fails + self.misses)
        if self.misses:
            return "misses", "; ".join(self.misses)
        return "works", ""


def number(value, digits=3):
    if not math.isfinite(value):
        return str(value)
    return f"{value:.{digits}g}"


def judge_in_buf(j):
    swing_low = j.get("swing_3g2_mv")
    swing_high = j.get("swing_4g4_mv")
    j.fail_if(min(swing_low, swing_high) < SWING_MIN_MV,
              f"swing collapsed to {number(min(swing_low, swing_high))} mV")
    return (f"swing {number(swing_low)} and {number(swing_high)} mV at 3.2 and 4.4 GHz, "
            f"edges {number(j.get('rise_4g4_ps'))} ps, {number(j.get('current_ma'))} mA")


def judge_div2(j):
    for name, expected in (("fout_3g2_ghz", 1.6), ("fout_4g4_ghz", 2.2)):
        value = j.get(name)
        j.fail_if(abs(value / expected - 1) > DIVIDE_TOLERANCE,
                  f"{name} is {number(value)} against {expected}, it stops dividing")
    swing = j.get("swing_4g4_mv")
    hold = j.get("hold_4g4_mv")
    tail = j.get("tail_min_v")
    j.fail_if(swing < SWING_MIN_MV, f"swing collapsed to {number(swing)} mV")
    j.fail_if(hold <= 0, f"output does not hold between edges ({number(hold)} mV)")
    j.miss_if(tail < TAIL_MIN_V, f"tail at {number(tail)} V, under {TAIL_MIN_V} V of headroom")
    margin = j.figures.get("fout_5g0_ghz", math.nan)
    beyond = "divides" if abs(margin / 2.5 - 1) <= DIVIDE_TOLERANCE else "fails"
    return (f"{number(j.get('fout_3g2_ghz'))} and {number(j.get('fout_4g4_ghz'))} GHz out, "
            f"duty {number(j.get('duty_4g4_pct'))}%, swing {number(swing)} mV, hold "
            f"{number(hold)} mV, tail {number(tail)} V, 5 GHz input {beyond}, "
            f"{number(j.get('current_ma'))} mA")


def judge_vcdl(j):
    # a point that passes no edge prints lost_b{band}_v{tag} and no delay
    lost = [(band, tag) for band in range(8) for tag in ("105", "130", "155")
            if j.figures.get(f"lost_b{band}_v{tag}") == 1]
    lost_bands = {band for band, _ in lost}
    gains = {}
    turning = {}
    for band in range(8):
        if band in lost_bands:
            continue
        delays = [j.get(f"delay_b{band}_v{tag}_ps") for tag in ("105", "130", "155")]
        gain = j.get(f"k_b{band}_ps_per_v")
        gains[band] = gain
        j.fail_if(gain >= 0, f"band {band} gain {number(gain)} ps/V has lost its sign")

        # the end points alone miss a delay that turns back up inside the window
        if gain < 0 and not delays[0] > delays[1] > delays[2]:
            turning[band] = delays
    if turning:
        first = min(turning)
        j.fail_if(True, "delay does not fall throughout the window in "
                  + ("band " if len(turning) == 1 else "bands ")
                  + ", ".join(str(band) for band in turning) + f" (band {first}: "
                  + ", ".join(number(d, 4) for d in turning[first])
                  + " ps at 1.05, 1.3 and 1.55 V)")
    j.miss_if(bool(lost), "no edge passes in "
              + ", ".join(f"band {band} at {int(tag) / 100:.2f} V" for band, tag in lost))
    fastest = j.get("delay_b0_v155_ps")
    slowest = math.nan if (7, "105") in lost else j.get("delay_b7_v105_ps")
    ratios = [j.figures.get(f"delay_b{b}_v105_ps", math.nan)
              / j.figures.get(f"delay_b{b}_v155_ps", math.nan) for b in range(8)]
    ratios = [ratio for ratio in ratios if math.isfinite(ratio)]
    tuning = min(ratios) if ratios else math.nan
    j.miss_if(fastest > DELAY_RANGE_PS[0],
              f"band 0 at 1.55 V gives {number(fastest)} ps, over the {DELAY_RANGE_PS[0]} ps "
              "that 2.2 GHz needs")
    j.miss_if(slowest < DELAY_RANGE_PS[1],
              f"band 7 at 1.05 V gives {number(slowest)} ps, under the {DELAY_RANGE_PS[1]} ps "
              "that 1.6 GHz needs")
    slow_text = "no edge" if (7, "105") in lost else f"{number(slowest)} ps"
    return (f"delay {number(fastest)} ps (band 0, 1.55 V) to {slow_text} "
            f"(band 7, 1.05 V), least tuning {number(tuning)}, band 3 gain "
            f"{number(gains.get(3, math.nan))} ps/V, tail {number(j.get('tail_v130_ma'))} mA "
            "at 1.30 V")


def judge_vcdl_step(j):
    up = j.get("settle_up_ns")
    down = j.get("settle_down_ns")
    lost = j.get("lost_edges")
    bound = SETTLE_UP_MAX_NS if up > SETTLE_UP_MAX_NS else SETTLE_DOWN_MAX_NS
    j.miss_if(up > SETTLE_UP_MAX_NS or down > SETTLE_DOWN_MAX_NS,
              f"settles in {number(up)} ns up and {number(down)} ns down, over "
              f"{number(bound)} ns")
    j.miss_if(lost > LOST_EDGES_MAX, f"{number(lost)} edges lost at tap8 in the vctrl sweep")
    return (f"settles in {number(up)} ns up and {number(down)} ns down (worst of 1.3 and "
            f"1.5 V), overshoot {number(j.get('overshoot_pct'))}%, delay "
            f"{number(j.get('delay_v130_ps'))} and {number(j.get('delay_v150_ps'))} ps, "
            f"{number(lost)} edges lost, tap8 swing at least "
            f"{number(j.get('tap8_min_swing_mv'))} mV")


def judge_pfd(j):
    reset = j.get("reset_ps")
    gain = j.get("gain")
    j.fail_if(not 0.5 < gain < 2, f"gain {number(gain)} (UP minus DN against phase)")
    for name in ("up_off_max_mv", "dn_off_max_mv"):
        j.fail_if(j.get(name) >= 0, f"disabled detector asserts ({name} {number(j.get(name))})")
    j.miss_if(not RESET_PS[0] <= reset <= RESET_PS[1],
              f"reset {number(reset)} ps outside {RESET_PS[0]} to {RESET_PS[1]} ps")
    return (f"reset {number(reset)} ps, gain {number(gain)}, offset "
            f"{number(j.get('offset_ps'))} ps, {number(j.get('idd_ma'))} mA")


def judge_cp(j):
    currents = []
    mismatch = 0.0
    for tag in ("090", "105", "130", "155", "170"):
        up = j.get(f"iup_t7_v{tag}_ua")
        down = j.get(f"idn_t7_v{tag}_ua")
        currents += [up, down]
        mismatch = max(mismatch, abs(j.get(f"mismatch_t7_v{tag}_pct")))
    j.fail_if(min(currents) < 150, f"pump current at trim 7 falls to {number(min(currents))} uA")
    thresholds = [j.get(f"vth{k}_rise_v") for k in range(4)]
    j.fail_if(any(b <= a for a, b in zip(thresholds, thresholds[1:])),
              "window thresholds out of order")
    for k, target in enumerate((0.9, 1.05, 1.55, 1.7)):
        j.miss_if(abs(thresholds[k] - target) > 0.04,
                  f"threshold {k} at {number(thresholds[k])} V against {target} V")
    preset = j.get("vctrl_preset_v")
    j.fail_if(abs(preset - 1.8) > 0.036, f"preset reaches {number(preset)} V")
    return (f"UP/DN at trim 7 {number(min(currents))} to {number(max(currents))} uA, mismatch "
            f"within {number(mismatch, 2)}% over 0.9 to 1.7 V, thresholds "
            + ", ".join(number(t) for t in thresholds)
            + f" V, charge per cycle {number(j.get('q_on_v130_fc'))} and "
            f"{number(j.get('q_on_fc'))} fC at 1.3 and 1.55 V (amplifier on), "
            f"{number(j.get('q_fb_fc'))} fC in fallback, {number(j.get('i_vdd25_ma'))} mA")


def judge_phases(j):
    duty = j.get("duty_pct")
    word = j.get("sampled_word")
    own = j.get("lv_stress_v")
    kit = j.get("lv_stress_kit_v")
    j.fail_if(not DUTY_PCT[0] <= duty <= DUTY_PCT[1], f"duty {number(duty)}%")
    j.miss_if(not guard_word_valid(word),
              f"guard word {number(word)} is not one cyclic run of {GUARD_ONES[0]} to "
              f"{GUARD_ONES[1]} ones")
    j.miss_if(own > LV_MAX_V, f"{number(own)} V between two terminals of an sg13_lv device "
                              f"of the converter, over {LV_MAX_V} V")
    where = {}
    for note in j.notes:
        match = re.match(r"lv_stress: (own cells|kit standard cells): \S+ V on (\S+ \S+)", note)
        if match:
            where[match.group(1)] = f" ({match.group(2)})"
    return (f"delay {number(j.get('delay_ps'))} ps, spread {number(j.get('delay_spread_ps'))} "
            f"ps, duty {number(duty)}%, guard word {number(word)}, sg13_lv worst "
            f"{number(own)} V in the converters{where.get('own cells', '')} and {number(kit)} V "
            f"in the kit flops{where.get('kit standard cells', '')}, "
            f"{number(j.get('i_vdd25_ma'))} and {number(j.get('i_vdd12_ma'))} mA")


def guard_word_valid(word, bits=8):
    """True for one cyclic run of ones, as eight phases 45 degrees apart sample at 2 GHz."""
    if not math.isfinite(word) or word != int(word) or not 0 <= word < 2 ** bits:
        return False
    pattern = [(int(word) >> k) & 1 for k in range(bits)]
    ones = sum(pattern)
    rises = sum(1 for k in range(bits) if pattern[k] and not pattern[k - 1])
    return GUARD_ONES[0] <= ones <= GUARD_ONES[1] and rises == 1


def judge_div32(j):
    freq = j.get("freq_mhz")
    j.fail_if(abs(freq / 62.5 - 1) > DIVIDE_TOLERANCE,
              f"clk_logic at {number(freq)} MHz against 62.5, it stops dividing")
    return (f"clk_logic {number(freq)} MHz, duty {number(j.get('duty_pct'))}%, "
            f"{number(j.get('i_vdd25_ma'))} and {number(j.get('i_vdd12_ma'))} mA")


def judge_lvl_up(j):
    return (f"delay {number(j.get('rise_delay_ps'))} ps rising and "
            f"{number(j.get('fall_delay_ps'))} ps falling, static {number(j.get('static_na'))} nA")


def judge_bias(j):
    for name, target in BIAS_VOLTS.items():
        value = j.get(name)
        j.fail_if(abs(value / target - 1) > BIAS_TOLERANCE,
                  f"{name} {number(value, 4)} V is more than 2% from {target} V")
    span = j.get("vbg_span_pct")
    j.fail_if(span > 2, f"VBG moves {number(span)}% over temperature")
    currents = [j.get(n) for n in sorted(j.figures) if n.startswith("ib_") and n.endswith("_ua")]
    settle = j.get("settle_vpre_ns")
    return (f"VBG {number(j.get('vbg_v'), 4)} V ({number(span)}% over temperature), vpre "
            f"{number(j.get('vpre_v'), 4)} V, outputs {number(min(currents))} to "
            f"{number(max(currents))} uA, vpre settles in {number(settle)} ns, "
            f"{number(j.get('idd_ma'))} mA")


JUDGES = {"in_buf": judge_in_buf, "div2": judge_div2, "vcdl": judge_vcdl,
          "vcdl_step": judge_vcdl_step, "pfd": judge_pfd, "cp": judge_cp,
          "phases": judge_phases, "div32": judge_div32, "lvl_up": judge_lvl_up,
          "bias": judge_bias}


def read_figures(text):
    """Figures printed as 'name = number' in a run's log, the last one of each name kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def read_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def judge(bench, result):
    """Key figures, verdict and reasons of one run."""
    if result is None:
        return "", "not run", ""
    if result["returncode"] != 0:
        reason = f"signoff sim exited {result['returncode']}"
        said = result["errors"] or (result["stderr"] + result["stdout"]).strip().splitlines()[-1:]
        if said:
            reason += ": " + said[0].strip()[:160]
        return "", "fails", reason
    checker = Judge(result["figures"], result.get("notes", []))
    checker.fail_if(not result["figures"], "no figure printed")
    checker.fail_if(bool(result["errors"]), "ngspice: " + "; ".join(result["errors"][:2])[:200])
    key = JUDGES[bench](checker)
    for name, value in result["figures"].items():
        if not math.isfinite(value) and f"{name} is {value}" not in checker.fails:
            checker.fails.append(f"{name} is {value}")
    verdict, reasons = checker.verdict()
    return key, verdict, reasons


def load_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"crossings: error: cannot read {path}: {error}")
    corners = {c.get("name"): c for c in config.get("corner", [])}
    benches = {b.get("name") for b in config.get("bench", [])}
    if set(corners) != set(CROSSINGS):
        raise SystemExit(f"crossings: error: {path} has corners {sorted(corners)}, "
                         f"the script knows {sorted(CROSSINGS)}")
    if benches != set(BENCHES):
        raise SystemExit(f"crossings: error: {path} has benches {sorted(benches)}, "
                         f"the script knows {sorted(BENCHES)}")
    return corners


def run_command(command, cwd=ROOT):
    """Exit code, output, error output and CPU seconds of one command and its children.

    The CPU time comes from wait4 on the command's own process, because the usage of every
    child of this process would also count the runs beside it.
    """
    with tempfile.TemporaryFile("w+") as output, tempfile.TemporaryFile("w+") as errors:
        process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=errors, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        errors.seek(0)
        return (process.returncode, output.read(), errors.read(),
                usage.ru_utime + usage.ru_stime)


def run_one(config, bench, corner, out):
    """Run one bench at one crossing through signoff sim, and keep what it printed."""
    folder = out / corner / bench
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    start = time.time()
    returncode, stdout, stderr, cpu = run_command(command)
    logs = sorted((ROOT / folder).glob(f"spec/{bench}/*/run.log"))
    logs += sorted((ROOT / folder).glob(f"spec/{bench}/*/post.log"))
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    result = {
        "bench": bench,
        "corner": corner,
        "command": " ".join(command),
        "returncode": returncode,
        "cpu_s": round(cpu, 1),
        "wall_s": round(time.time() - start, 1),
        "figures": read_figures(text),
        "errors": read_errors(text)[:20],
        "notes": [line for line in text.splitlines() if line.startswith("lv_stress: ")],
        "stdout": stdout[-4000:],
        "stderr": stderr[-4000:],
    }
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def run_all(runs, config, out, jobs=1, keep=False):
    """Run (bench, crossing) pairs, up to jobs at once, and print each start and verdict in the
    order of runs. Returns the CPU seconds of the runs made."""
    kept = {index for index, (bench, corner) in enumerate(runs, 1)
            if keep and load_result(out, corner, bench) is not None}
    started = {index: threading.Event() for index in range(1, len(runs) + 1)}

    def start(index, bench, corner):
        started[index].set()
        return run_one(config, bench, corner, out)

    total = 0.0
    pool = ThreadPoolExecutor(max_workers=jobs)
    futures = {index: pool.submit(start, index, bench, corner)
               for index, (bench, corner) in enumerate(runs, 1) if index not in kept}
    try:
        for index, (bench, corner) in enumerate(runs, 1):
            if index in kept:
                print(f"crossings: [{index}/{len(runs)}] {bench} at {corner}: kept", flush=True)
                continue
            started[index].wait()
            print(f"crossings: [{index}/{len(runs)}] {bench} at {corner} ...", flush=True)
            result = futures[index].result()
            total += result["cpu_s"]
            _, verdict, reasons = judge(bench, result)
            print(f"crossings: {bench} at {corner}: {verdict} {reasons} "
                  f"({result['cpu_s']:.0f} s CPU)", flush=True)
    finally:
        # leave the queued runs unstarted when one raises
        pool.shutdown(wait=True, cancel_futures=True)
    return total


def load_result(out, corner, bench):
    path = ROOT / out / corner / bench / "result.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"crossings: error: {path} is garbled: {error}")


def rows_of(out):
    rows = []
    for bench in BENCHES:
        for corner in CROSSINGS:
            result = load_result(out, corner, bench)
            key, verdict, reasons = judge(bench, result)
            cpu = "" if result is None else f"{result['cpu_s']:.0f}"
            rows.append({"block": bench, "crossing": corner, "key_figures": key,
                         "verdict": verdict, "reasons": reasons, "cpu_s": cpu})
    return rows


def write_csv(rows, path):
    buffer = io.StringIO()
    buffer.write("# written by benches/crossings.py (make crossings); do not edit\n")
    writer = csv.DictWriter(buffer, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.write_text(buffer.getvalue())


def step_bounds():
    if SETTLE_UP_MAX_NS == SETTLE_DOWN_MAX_NS:
        return f"up or down over {number(SETTLE_UP_MAX_NS)} ns"
    return f"up over {number(SETTLE_UP_MAX_NS)} ns or down over {number(SETTLE_DOWN_MAX_NS)} ns"


CHECKS = [
    ("every block", "signoff sim or ngspice reports an error, a measure fails, or a figure is "
     "missing or NaN", ""),
    ("in_buf", f"swing under {SWING_MIN_MV} mV at 3.2 or 4.4 GHz", ""),
    ("div2", f"output more than 1% from half of 3.2 or 4.4 GHz, swing under {SWING_MIN_MV} mV, "
     "or an output that does not hold between edges", f"a tail under {TAIL_MIN_V} V"),
    ("pfd", "UP minus DN gain outside 0.5 to 2, or a disabled detector that asserts",
     f"reset outside {RESET_PS[0]} to {RESET_PS[1]} ps"),
    ("cp", "pump current at trim 7 under 150 uA, window thresholds out of order, or a preset "
     "more than 2% from 1.8 V", "a threshold more than 40 mV from 0.9, 1.05, 1.55 or 1.7 V"),
    ("phases", f"converter duty outside {DUTY_PCT[0]} to {DUTY_PCT[1]}%",
     f"more than {LV_MAX_V} V between two terminals of an sg13_lv device of the converters, "
     f"or a sampled guard word that is not one cyclic run of {GUARD_ONES[0]} to "
     f"{GUARD_ONES[1]} ones"),
    ("div32", "clk_logic more than 1% from 62.5 MHz", ""),
    ("lvl_up", "(every block only)", ""),
    ("bias", "VBG, vpre, vfix or a threshold more than 2% from 1.2, 1.8, 1.3, 0.9, 1.05, 1.55 "
     "or 1.7 V, or VBG moving more than 2% from -40 to 125 C", ""),
    ("vcdl", "a band whose delay does not fall from 1.05 to 1.3 V and on to 1.55 V",
     f"band 0 at 1.55 V over {DELAY_RANGE_PS[0]} ps, or band 7 at 1.05 V under "
     f"{DELAY_RANGE_PS[1]} ps"),
    ("vcdl_step", "(every block only)",
     f"settling after the 20 mV vctrl step {step_bounds()}, or an edge lost "
     "or doubled at tap8 in the vctrl sweep"),
]


def lv_summary(out):
    """Sentence on the converter's sg13_lv terminal voltages over the crossings."""
    figures = {}
    for corner in CROSSINGS:
        result = load_result(out, corner, "phases")
        if result and result["returncode"] == 0 and "lv_stress_v" in result["figures"]:
            figures[corner] = (result["figures"]["lv_stress_v"],
                               result["figures"].get("lv_stress_kit_v", math.nan))
    if "ff_hot_split" not in figures:
        return ("The DR-12 crossing (ff_hot_split) has no `phases` result, so the converter's "
                "terminal voltages there are not known.")
    own, kit = figures["ff_hot_split"]
    worst = max(figures, key=lambda c: figures[c][0])
    worst_kit = max(figures, key=lambda c: figures[c][1])
    text = (f"At the DR-12 crossing (ff_hot_split) the largest voltage between two terminals of "
            f"an sg13_lv device of the converters is {own:.3f} V, against {LV_MAX_V} V. Over "
            f"every crossing run it is {figures[worst][0]:.3f} V, at {worst}. ")
    text += (f"The kit's flops (the samplers and the serializer loads) reach {kit:.3f} V at "
             f"ff_hot_split and {figures[worst_kit][1]:.3f} V at {worst_kit}, on a stacked "
             "internal node that floats above the 1.2 V rail between clock edges. That node "
             "rises above the rail at the typical corner too, so the flops are given apart and "
             "not judged.")
    return text


def write_doc(rows, corners, out, path):
    cpu = sum(float(r["cpu_s"]) for r in rows if r["cpu_s"])
    missing = [f"{r['block']} at {r['crossing']}" for r in rows if r["verdict"] == "not run"]
    lines = ["<!-- Written by benches/crossings.py (make crossings). Edit the script, not this "
             "file. -->", "",
             "# Crossings", "",
             "The sign-off corners move process, passives, both rails and temperature together. "
             "The specification's ranges also allow the crossings below, where the rails move "
             "apart and the passives and npn devices lean against the MOS devices. Each block's "
             "bench is run once at each crossing on the schematic, outside CI, and no sign-off "
             "row reads these figures.", "",
             "| Crossing | MOS | Passives and npn | Temperature (C) | vdd25 (V) | vdd12 (V) | "
             "Case |", "|---|---|---|---|---|---|---|"]
    for name, words in CROSSINGS.items():
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['res']} | {corner['temp']} | "
                     f"{corner['vdd']} | {corner['params']['vddl']} | {words} |")
    lines += ["", "## Running", "",
              "`make crossings` netlists the cells and runs `benches/crossings.py`. For every "
              "block bench and crossing it calls `signoff sim benches/crossings/crossings.toml "
              "BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH`, with vcdl and "
              "vcdl_step last, then reads the run's log and judges it. `--jobs N` runs up to N "
              "simulations at once (one by default), and the progress is printed in the same "
              "order either way. You can narrow the sweep with `--crossings` and `--benches`, "
              "reuse runs that already have a result with `--keep`, and rewrite the tables "
              "alone with `--report`. The script exits 1 when a block fails at a crossing. "
              "Every result is also written to `doc/crossings.csv`.", "",
              "## Results", "",
              "A block works, misses (it works but leaves a design figure) or fails. The CPU "
              "time is that of the whole run, one ngspice thread and the post script where "
              "there is one. The vcdl_step bench is judged against the limits of the sign-off "
              "rows control_settle_up, control_settle_down and line_edges, which are still "
              "open at the sign-off corners, so a miss there is expected. The vcdl bench "
              "follows each edge from tap0 to tap8, and a point where no edge reaches tap8 is "
              "a miss. It does not count edges lost on the way: where a slow band drops some "
              "of them, its delay jumps by a period or more above the band below, and only "
              "the vcdl_step sweep (bands 0 and 7) counts them.", "",
              "| Block | Crossing | Key figures | Verdict | Why | CPU (s) |",
              "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['block']} | {row['crossing']} | {row['key_figures']} | "
                     f"{row['verdict']} | {row['reasons']} | {row['cpu_s']} |")
    failing = [r for r in rows if r["verdict"] == "fails"]
    lines += ["", f"The runs took {cpu:.0f} s of CPU in all."]
    if failing:
        lines[-1] += (" Each failure is described in the design failure notes, under the "
                      "block's name.")
    lines += ["",
              "## Converter terminal voltages", "",
              "The `phases` bench writes its waveforms, and `benches/lv_stress.py` takes the "
              "largest voltage between any two terminals of any sg13_lv device over the whole "
              "transient, with the converters and the kit's flops given apart. "
              + lv_summary(out), "",
              "## Checks", "",
              "| Block | Fails when | Misses when |", "|---|---|---|"]
    for block, fails, misses in CHECKS:
        lines.append(f"| {block} | {fails} | {misses} |")
    lines += ["", "## Not run", "",
              "The loop bench is not run at the crossings, because its blocks are run here one "
              "by one. The slow and cold case with both rails low is the sign-off corner "
              "ss_cold, so it is not repeated here."]
    if missing:
        lines.append("These runs have no result: " + ", ".join(missing) + ".")
    else:
        lines.append("Every block bench has a result at every crossing.")
    lines.append("")
    path.write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description="block benches at the crossings")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--keep", action="store_true", help="reuse runs that have a result")
    parser.add_argument("--report", action="store_true", help="only write the tables")
    parser.add_argument("--jobs", type=int, default=1, help="simulations at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise SystemExit(f"crossings: error: --jobs is {args.jobs}, it must be at least 1")

    # check the names before anything runs
    corners = load_config(ROOT / args.config)
    crossings = [c for c in args.crossings.split(",") if c]
    benches = [b for b in args.benches.split(",") if b]
    unknown = [c for c in crossings if c not in CROSSINGS] + [b for b in benches
                                                              if b not in BENCHES]
    if unknown:
        raise SystemExit(f"crossings: error: unknown crossing or bench {', '.join(unknown)}")
    out = Path(args.out)

    # run the line's benches after every other bench
    order = [b for b in BENCHES if b in benches]
    runs = [(b, c) for b in order if b not in LINE_BENCHES for c in crossings]
    runs += [(b, c) for b in order if b in LINE_BENCHES for c in crossings]
    if args.report:
        runs = []
    total = run_all(runs, Path(args.config), out, args.jobs, args.keep)

    # write the tables from every result on disk
    rows = rows_of(out)
    write_csv(rows, ROOT / TABLE)
    write_doc(rows, corners, out, ROOT / DOC)
    print(f"crossings: wrote {DOC} and {TABLE}, {total:.0f} s of CPU in this call", flush=True)
    for row in rows:
        if row["verdict"] in ("fails", "not run"):
            print(f"crossings: {row['verdict'].upper()} {row['block']} at {row['crossing']} "
                  f"{row['reasons']}".rstrip())
    return 1 if any(r["verdict"] == "fails" for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
