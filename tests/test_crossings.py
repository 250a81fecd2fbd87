"""Tests of the crossings report."""

import json
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from benches import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"

# figures as the typical corner prints them
DIV2 = {"fout_3g2_ghz": 1.6, "fout_4g4_ghz": 2.2, "fout_5g0_ghz": 2.5, "duty_4g4_pct": 50.0,
        "swing_4g4_mv": 307.7, "hold_4g4_mv": 183.8, "tail_min_v": 0.79, "current_ma": 2.91}
BIAS = {"vbg_v": 1.2, "vpre_v": 1.8019, "vfix_v": 1.3015, "vref0_v": 0.90093,
        "vref1_v": 1.0511, "vref2_v": 1.5516, "vref3_v": 1.7018, "vbg_span_pct": 0.15,
        "ib_cp_ua": 100.05, "ib_vcdl_ua": 100.05, "settle_vpre_ns": 141.8, "idd_ma": 0.81}
PHASES = {"delay_ps": 156.9, "delay_spread_ps": 0.03, "duty_pct": 49.9, "sampled_word": 7,
          "lv_stress_v": 1.2405, "lv_stress_kit_v": 1.4456, "i_vdd25_ma": 2.07,
          "i_vdd12_ma": 3.12}
# vcdl delays at 1.05, 1.3 and 1.55 V by band, as the typical corner prints them
LINE_DELAYS = [(419.9, 371.1, 332.7), (473.7, 421.9, 380.8), (523.9, 469.9, 426.8),
               (569.0, 512.5, 467.7), (668.6, 600.4, 545.8), (713.9, 643.4, 587.1),
               (759.0, 685.0, 627.2), (803.9, 723.9, 664.0)]


def line_figures(delays):
    figures = {"tail_v130_ma": 0.567}
    for band, values in enumerate(delays):
        for tag, value in zip(("105", "130", "155"), values):
            figures[f"delay_b{band}_v{tag}_ps"] = value
        figures[f"k_b{band}_ps_per_v"] = (values[2] - values[0]) / 0.5
    return figures


VCDL_STEP = {"delay_v130_ps": 496.1, "delay_v150_ps": 451.3, "settle_up_ns": 0.82,
             "settle_down_ns": 0.85, "overshoot_pct": 4.1, "lost_edges": 0,
             "tap8_min_swing_mv": 212.0, "cpu_s": 95}


def result(figures, returncode=0, errors=()):
    return {"returncode": returncode, "figures": dict(figures), "errors": list(errors),
            "notes": [], "stdout": "", "stderr": "signoff: deck not found"}


def verdict(bench, figures, **changes):
    return crossings.judge(bench, result({**figures, **changes}))[1:]


# Log reading

def test_reads_figures_last_kept():
    figures = crossings.read_figures((CASES / "run.log").read_text())
    assert figures["fout_3g2_ghz"] == 1.6
    assert figures["fout_4g4_ghz"] == 1.1
    assert figures["q_on_fc"] == pytest.approx(-0.0632547)
    assert figures["r1a"] == pytest.approx(4.12e-9)
    assert math.isnan(figures["swing_4g4_mv"])
    assert "label" not in figures


def test_reads_errors_not_warnings():
    errors = crossings.read_errors((CASES / "run.log").read_text())
    assert len(errors) == 2
    assert errors[0].startswith("Error: measure")
    assert errors[1].endswith("failed!")


# Verdicts

def test_divider_works_at_typical():
    assert verdict("div2", DIV2) == ("works", "")


def test_divider_at_half_rate_fails():
    state, reasons = verdict("div2", DIV2, fout_4g4_ghz=1.1)
    assert state == "fails"
    assert "stops dividing" in reasons


def test_divider_swing_collapse_fails():
    assert verdict("div2", DIV2, swing_4g4_mv=150)[0] == "fails"


def test_low_tail_misses():
    assert verdict("div2", DIV2, tail_min_v=0.25)[0] == "misses"


@pytest.mark.parametrize("vbg, state", [(1.2, "works"), (1.19, "works"), (1.23, "fails"),
                                        (1.17, "fails")])
def test_bias_two_percent(vbg, state):
    assert verdict("bias", BIAS, vbg_v=vbg)[0] == state


def test_bias_outputs_either_order():
    low_first = crossings.judge("bias", result({**BIAS, "ib_cp_ua": 90.0, "ib_vcdl_ua": 110.0}))
    high_first = crossings.judge("bias", result({**BIAS, "ib_cp_ua": 110.0, "ib_vcdl_ua": 90.0}))
    assert "outputs 90 to 110 uA" in low_first[0]
    assert "outputs 90 to 110 uA" in high_first[0]


@pytest.mark.parametrize("volts, state", [(1.30, "works"), (1.35, "misses")])
def test_converter_terminal_limit(volts, state):
    assert verdict("phases", PHASES, lv_stress_v=volts)[0] == state


def test_kit_flop_figure_is_reported_not_judged():
    state, _ = verdict("phases", PHASES, lv_stress_kit_v=1.6)
    assert state == "works"


@pytest.mark.parametrize("word, valid", [(7, True), (15, True), (0b11100001, True),
                                         (0b00010111, False), (0, False), (255, False),
                                         (0b00000011, False), (7.5, False)])
def test_guard_word(word, valid):
    assert crossings.guard_word_valid(word) is valid


def test_line_works_at_typical():
    key, state, reasons = crossings.judge("vcdl", result(line_figures(LINE_DELAYS)))
    assert (state, reasons) == ("works", "")
    assert "delay 333 ps (band 0, 1.55 V) to 804 ps (band 7, 1.05 V)" in key


@pytest.mark.parametrize("band_delays", [(489.4, 465.3, 466.3), (470.0, 512.5, 467.7)])
def test_line_delay_turning_up_fails(band_delays):
    # the end points still fall, but the delay rises over one half of the window
    delays = list(LINE_DELAYS)
    delays[3] = band_delays
    state, reasons = crossings.judge("vcdl", result(line_figures(delays)))[1:]
    assert state == "fails"
    listed = ", ".join(f"{value:.4g}" for value in band_delays)
    assert f"throughout the window in band 3 (band 3: {listed} ps at 1.05" in reasons


def test_line_delay_turning_up_names_every_band():
    delays = [(values[0], values[2], values[1]) for values in LINE_DELAYS]
    state, reasons = crossings.judge("vcdl", result(line_figures(delays)))[1:]
    assert state == "fails"
    assert "in bands 0, 1, 2, 3, 4, 5, 6, 7 (band 0: 419.9, 332.7, 371.1 ps" in reasons


def test_line_gain_sign_fails():
    delays = list(LINE_DELAYS)
    delays[5] = (587.1, 643.4, 713.9)
    state, reasons = crossings.judge("vcdl", result(line_figures(delays)))[1:]
    assert state == "fails"
    assert "band 5 gain 254 ps/V has lost its sign" in reasons


def test_line_step_works_within_a_nanosecond():
    key, state, reasons = crossings.judge("vcdl_step", result(VCDL_STEP))
    assert (state, reasons) == ("works", "")
    assert "settles in 0.82 ns up and 0.85 ns down" in key
    assert "0 edges lost" in key


@pytest.mark.parametrize("up, down, state", [(1.0, 0.5, "works"), (0.5, 1.0, "works"),
                                             (2.1, 0.5, "misses"), (0.5, 2.1, "misses"),
                                             (1.02, 0.9, "misses")])
def test_line_step_settling_limit(up, down, state):
    assert verdict("vcdl_step", VCDL_STEP, settle_up_ns=up, settle_down_ns=down)[0] == state


def test_line_step_names_both_settling_times():
    state, reasons = verdict("vcdl_step", VCDL_STEP, settle_up_ns=1.33, settle_down_ns=0.61)
    assert state == "misses"
    assert "1.33 ns up and 0.61 ns down" in reasons


@pytest.mark.parametrize("lost, state", [(0, "works"), (1, "misses"), (32, "misses")])
def test_line_step_lost_edges(lost, state):
    state_seen, reasons = verdict("vcdl_step", VCDL_STEP, lost_edges=lost)
    assert state_seen == state
    if lost:
        assert f"{lost} edges lost" in reasons


@pytest.mark.parametrize("name", ["settle_up_ns", "settle_down_ns", "lost_edges"])
def test_line_step_missing_figure_fails(name):
    figures = dict(VCDL_STEP)
    del figures[name]
    state, reasons = crossings.judge("vcdl_step", result(figures))[1:]
    assert state == "fails"
    assert f"{name} not printed" in reasons


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_line_step_figure_not_finite_fails(value):
    state, reasons = verdict("vcdl_step", VCDL_STEP, settle_down_ns=value)
    assert state == "fails"
    assert f"settle_down_ns is {value}" in reasons


def test_line_step_log_names():
    # the post script's output at ff_cold_split
    figures = crossings.read_figures((CASES / "vcdl_step.log").read_text())
    assert crossings.read_errors((CASES / "vcdl_step.log").read_text()) == []
    key, state, reasons = crossings.judge("vcdl_step", result(figures))
    assert state == "misses"
    assert "settles in 1.02 ns up and 1.25 ns down" in key
    assert "delay 419 and 385 ps" in key
    assert "32 edges lost" in reasons


def test_nan_figure_fails():
    state, reasons = verdict("div2", DIV2, hold_4g4_mv=math.nan)
    assert state == "fails"
    assert "hold_4g4_mv is nan" in reasons


def test_missing_figure_fails():
    figures = dict(DIV2)
    del figures["fout_3g2_ghz"]
    state, reasons = crossings.judge("div2", result(figures))[1:]
    assert state == "fails"
    assert "fout_3g2_ghz not printed" in reasons


def test_failed_simulation_fails():
    state, reasons = crossings.judge("div2", result(DIV2, returncode=1))[1:]
    assert state == "fails"
    assert "exited 1" in reasons and "deck not found" in reasons


def test_ngspice_error_fails_despite_exit_zero():
    state, reasons = crossings.judge("div2", result(DIV2, errors=["Error: measure r1a"]))[1:]
    assert state == "fails"
    assert "measure r1a" in reasons


def test_no_result_is_not_run():
    assert crossings.judge("div2", None) == ("", "not run", "")


# Configuration

def test_garbled_config_stops(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(SystemExit, match="cannot read"):
        crossings.load_config(path)


def test_config_with_other_corners_stops(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(SystemExit, match="corners"):
        crossings.load_config(path)


def test_project_config_matches_script():
    corners = crossings.load_config(crossings.ROOT / crossings.CONFIG)
    assert list(corners) == list(crossings.CROSSINGS)


# Parallel runs

def fake_runs(monkeypatch, tmp_path, delays):
    """Stand in for signoff sim: each bench takes its delay and writes a result with fixed
    figures, and the most runs seen at once is kept."""
    figures = {"div2": DIV2, "bias": BIAS}
    running = []
    peak = []
    lock = threading.Lock()

    def run_one(config, bench, corner, out):
        with lock:
            running.append(bench)
            peak.append(len(running))
        time.sleep(delays[bench])
        result = {"bench": bench, "corner": corner, "command": "", "cpu_s": 12.0,
                  "returncode": 1 if bench == "vcdl" else 0,
                  "figures": dict(figures.get(bench, {})), "errors": [], "notes": [],
                  "stdout": "", "stderr": "Error: Transient op failed"}
        folder = out / corner / bench
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "result.json").write_text(json.dumps(result))
        with lock:
            running.remove(bench)
        return result

    monkeypatch.setattr(crossings, "run_one", run_one)
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.md")
    monkeypatch.setattr(crossings, "TABLE", tmp_path / "crossings.csv")
    return peak


def sweep(monkeypatch, tmp_path, capsys, jobs):
    # later runs finish first, so that a pool that prints as runs end gets the order wrong
    peak = fake_runs(monkeypatch, tmp_path, {"div2": 0.15, "bias": 0.08, "vcdl": 0.01})
    code = crossings.main(["--jobs", str(jobs), "--out", str(tmp_path / f"runs_{jobs}"),
                           "--crossings", "ss_hot_bcs,ff_hot_low",
                           "--benches", "vcdl,bias,div2"])
    printed = capsys.readouterr().out
    return code, printed, (tmp_path / "crossings.csv").read_text(), max(peak)


def test_jobs_keep_order_and_results(monkeypatch, tmp_path, capsys):
    one = sweep(monkeypatch, tmp_path, capsys, 1)
    three = sweep(monkeypatch, tmp_path, capsys, 3)
    print(f"crossings: at most {one[3]} and {three[3]} runs seen at once with 1 and 3 jobs")
    assert one[3] == 1
    assert three[3] == 3
    assert one[:3] == three[:3]
    assert one[0] == 1
    lines = [line for line in one[1].splitlines() if " ..." in line]
    assert lines[0] == "crossings: [1/6] div2 at ss_hot_bcs ..."
    assert lines[-1] == "crossings: [6/6] vcdl at ff_hot_low ..."
    assert "crossings: vcdl at ss_hot_bcs: fails" in one[1]


def test_jobs_below_one_stops():
    with pytest.raises(SystemExit, match="--jobs is 0"):
        crossings.main(["--jobs", "0", "--report"])


def test_cpu_of_each_run_alone():
    # a sleeping run that ends after a busy one must not be charged the busy one's CPU
    busy = [sys.executable, "-c",
            "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass"]
    idle = [sys.executable, "-c", "import time; time.sleep(0.8)"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        sleeping = pool.submit(crossings.run_command, idle)
        burning = pool.submit(crossings.run_command, busy)
        idle_cpu = sleeping.result()[3]
        busy_cpu = burning.result()[3]
    print(f"crossings: busy run {busy_cpu:.2f} s, idle run {idle_cpu:.2f} s of CPU")
    assert 0.4 <= busy_cpu < 0.8
    assert idle_cpu < 0.2


def test_run_command_output_and_exit():
    code, output, errors, _ = crossings.run_command(
        [sys.executable, "-c", "import sys; print('fout = 1.6'); sys.exit('no deck')"])
    assert code == 1
    assert output == "fout = 1.6\n"
    assert "no deck" in errors


def test_line_point_without_edges_misses_and_keeps_the_other_bands():
    figures = line_figures(LINE_DELAYS)
    for name in ("delay_b7_v105_ps", "k_b7_ps_per_v"):
        del figures[name]
    figures["lost_b7_v105"] = 1
    key, state, reasons = crossings.judge("vcdl", result(figures))
    assert state == "misses"
    assert reasons == "no edge passes in band 7 at 1.05 V"
    assert "to no edge (band 7, 1.05 V)" in key
    assert "band 3 gain -203 ps/V" in key


def test_line_point_without_edges_still_fails_a_turning_band():
    figures = line_figures([LINE_DELAYS[0], (470.0, 512.5, 467.7)] + LINE_DELAYS[2:])
    del figures["delay_b6_v105_ps"]
    figures["lost_b6_v105"] = 1
    state, reasons = crossings.judge("vcdl", result(figures))[1:]
    assert state == "fails"
    assert "band 1 (band 1: 470, 512.5, 467.7 ps" in reasons
    assert "no edge passes in band 6 at 1.05 V" in reasons


def test_step_bounds_come_from_the_project_rows():
    assert crossings.SETTLE_UP_MAX_NS == crossings.project_max("control_settle_up") == 1.0
    assert crossings.LOST_EDGES_MAX == 0.0


def test_step_bound_from_a_garbled_configuration_stops(tmp_path):
    path = tmp_path / "murline.toml"
    path.write_text('[[spec]]\nname = "control_settle_up"\nmax = "soon"\n')
    with pytest.raises(SystemExit, match="gives no max for row control_settle_up"):
        crossings.project_max("control_settle_up", path)
    with pytest.raises(SystemExit, match="gives no max for row line_edges"):
        crossings.project_max("line_edges", path)


def test_step_judged_by_its_own_bound_each_way(monkeypatch):
    monkeypatch.setattr(crossings, "SETTLE_DOWN_MAX_NS", 2.0)
    assert verdict("vcdl_step", VCDL_STEP, settle_up_ns=0.5, settle_down_ns=1.5)[0] == "works"
    state, reasons = verdict("vcdl_step", VCDL_STEP, settle_up_ns=0.5, settle_down_ns=2.5)
    assert state == "misses" and reasons.endswith("over 2 ns")
    state, reasons = verdict("vcdl_step", VCDL_STEP, settle_up_ns=1.5, settle_down_ns=0.5)
    assert state == "misses" and reasons.endswith("over 1 ns")
    assert crossings.step_bounds() == "up over 1 ns or down over 2 ns"
