"""Tests of the loop gain read off the transistor loop's settling"""

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import loop_gain_sweep  # noqa: E402
from benches.loop import gain_lines  # noqa: E402
from model import bandwidth, loop_gain, trim_table  # noqa: E402
from model.compare import model_errors  # noqa: E402
from model.loop import Params  # noqa: E402

CASES = ROOT / "tests/cases/gain"
SS_HOT = ROOT / "tests/cases/model/ss_hot_params.json"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def delays(params):
    return params.tau_ctrl_ps, params.pump_delay_ps, params.tau_ctrl2_ps


# Gain per cycle from a time constant

def test_matching_gain_returns_the_gain_that_made_the_time_constant():
    params = Params.load(SS_HOT)
    for gain in (0.04, 0.1):
        tau = bandwidth.step_tau_ns(gain, 2.0, *delays(params))
        assert bandwidth.matching_gain(tau, 2.0, *delays(params)) == pytest.approx(gain, rel=1e-3)

    # past about 0.17 the response rings and a lower gain gives the same time constant
    tau = bandwidth.step_tau_ns(0.18, 2.0, *delays(params))
    matched = bandwidth.matching_gain(tau, 2.0, *delays(params))
    assert matched < 0.17
    assert bandwidth.step_tau_ns(matched, 2.0, *delays(params)) == pytest.approx(tau, rel=1e-3)


def test_a_loop_twice_as_slow_has_about_half_the_gain():
    gain = bandwidth.matching_gain(8.0, 2.0)
    half = bandwidth.matching_gain(16.0, 2.0)
    assert 0.45 < half / gain < 0.55


def test_first_order_loop_time_constant_without_latency():
    # e[n] = (1 - a)^n has a time constant of -1 / ln(1 - a) cycles
    tau = bandwidth.step_tau_ns(0.1, 2.0) * 2.0
    assert tau == pytest.approx(-1 / math.log(0.9), rel=2e-3)


@pytest.mark.parametrize("tau", [0.0, -3.0, math.nan, math.inf, "3"])
def test_matching_gain_refuses_a_bad_time_constant(tau):
    with pytest.raises(ValueError):
        bandwidth.matching_gain(tau, 2.0)


@pytest.mark.parametrize("tau", [0.2, 500.0])
def test_matching_gain_refuses_a_time_constant_out_of_reach(tau):
    with pytest.raises(ValueError):
        bandwidth.matching_gain(tau, 2.0)


def test_ss_hot_record_at_trim_6_is_under_30_mhz():
    # The loop bench at ss_hot, band 1, trim 6 read a time constant of 6.34 ns on transistors
    params = Params.load(SS_HOT)
    lines = dict(line.split(" = ") for line in gain_lines(params, {"band": 1, "trim": 6}, 2.0,
                                                          6.34, "ss_hot", CASES / "none.json"))
    assert float(lines["bw_transistor_mhz"]) == pytest.approx(24.1, abs=0.1)
    assert float(lines["loop_gain_measured"]) == pytest.approx(0.631, abs=0.002)
    assert "loop_gain_change_pct" not in lines


def test_gain_lines_compare_with_the_table(tmp_path):
    params = Params.load(SS_HOT)
    table = tmp_path / "loop_gain.json"
    table.write_text(json.dumps({"corners": {"ss_hot": {"trims": {"5": {"loop_gain": 0.6},
                                                                  "7": {"loop_gain": 0.8}}}}}))
    lines = dict(line.split(" = ") for line in gain_lines(params, {"band": 1, "trim": 6}, 2.0,
                                                          6.34, "ss_hot", table))
    assert float(lines["loop_gain_change_pct"]) == pytest.approx((1 - 0.631 / 0.7) * 100, abs=0.3)


def test_gain_lines_read_the_block_model_whatever_the_params_carry():
    params = Params.load(SS_HOT)
    plain = gain_lines(params, {"band": 1, "trim": 6}, 2.0, 6.34, "ss_hot", CASES / "none.json")
    scaled = gain_lines(replace(params, loop_gain=[0.5] * 16), {"band": 1, "trim": 6}, 2.0, 6.34,
                        "ss_hot", CASES / "none.json")
    assert plain == scaled


# The loop gain in the model

def test_loop_gain_scales_the_bandwidth_gain():
    params = Params.load(SS_HOT)
    full = bandwidth.gain_per_cycle(params.line_table(), 1, 6, 2.0)[3]
    gains = [1.0] * 16
    gains[6] = 0.5
    half = bandwidth.gain_per_cycle(replace(params, loop_gain=gains).line_table(), 1, 6, 2.0)[3]
    other = bandwidth.gain_per_cycle(replace(params, loop_gain=gains).line_table(), 1, 7, 2.0)[3]
    assert half == pytest.approx(full / 2, rel=1e-9)
    assert other == pytest.approx(full * 8 / 7, rel=1e-9)


def test_settling_comparison_runs_the_block_model():
    params = Params.load(SS_HOT)
    plain = model_errors(params, 1, 6, 2.0, -30.0, 40)
    scaled = model_errors(replace(params, loop_gain=[0.5] * 16), 1, 6, 2.0, -30.0, 40)
    assert list(plain) == list(scaled)


def test_trim_table_raises_the_trim_where_the_loop_gain_is_low():
    typical = Params.nominal()
    weak = Params.nominal()
    weak.corner = "ss_hot"
    frequencies = bandwidth.frequency_grid()
    even = trim_table.best_trim([typical.line_table(), weak.line_table()], 3, frequencies,
                                (30.0, 70.0))[0]
    weak.loop_gain = [0.6] * 16
    low = trim_table.best_trim([typical.line_table(), weak.line_table()], 3, frequencies,
                               (30.0, 70.0))[0]
    assert low > even


def test_trim_table_without_a_corner_loop_gain_writes_nothing(tmp_path):
    params = tmp_path / "tt.json"
    Params.nominal().save(params)
    gains = tmp_path / "loop_gain.json"
    gains.write_text(json.dumps({"corners": {"ss_hot": {"trims": {"6": {"loop_gain": 0.7}}}}}))
    header, table = tmp_path / "trim_table.svh", tmp_path / "trim_table.json"
    code = trim_table.main(["--params", str(params), "--loop-gain", str(gains),
                            "--header", str(header), "--table", str(table)])
    assert code != 0
    assert not header.exists() and not table.exists()


# The table and its generator

def test_table_from_four_logs(tmp_path):
    table = tmp_path / "loop_gain.json"
    code = loop_gain.main([str(CASES / f"{corner}.log") for corner in CORNERS]
                          + ["--table", str(table)])
    assert code == 0
    data = json.loads(table.read_text())
    assert data["corners"]["ss_hot"]["trims"]["8"]["loop_gain"] == 0.6308
    assert data["corners"]["tt"] == {"band": 2, "trims": {"8": {
        "loop_gain": 0.7836, "tau_transistor_ns": 3.63, "bw_transistor_mhz": 42.22}}}
    assert loop_gain.load("ss_hot", table) == [0.6308] * 16
    assert loop_gain.load("tt", table) == [0.7836] * 16


def test_table_holds_each_trim_of_a_corner(tmp_path):
    second = tmp_path / "tt_trim10.log"
    second.write_text((CASES / "tt.log").read_text().replace("trim 8,", "trim 10,")
                      .replace("loop_gain_measured = 0.7836", "loop_gain_measured = 0.9836"))
    table = tmp_path / "loop_gain.json"
    logs = [str(CASES / f"{corner}.log") for corner in CORNERS] + [str(second)]
    assert loop_gain.main(logs + ["--table", str(table)]) == 0
    gains = loop_gain.load("tt", table)
    assert gains[:9] == [0.7836] * 9
    assert gains[9] == pytest.approx(0.8836)
    assert gains[10:] == [0.9836] * 6


def test_table_names_the_line_that_the_runs_simulated(tmp_path):
    logs = []
    for corner in CORNERS:
        log = tmp_path / f"{corner}.log"
        log.write_text("drawn_line = 1\n" + (CASES / f"{corner}.log").read_text())
        logs.append(str(log))
    table = tmp_path / "loop_gain.json"
    assert loop_gain.main(logs + ["--table", str(table)]) == 0
    assert "drawn line's extraction" in json.loads(table.read_text())["source"]
    assert loop_gain.main([str(CASES / f"{corner}.log") for corner in CORNERS]
                          + ["--table", str(table)]) == 0
    assert "line's schematic" in json.loads(table.read_text())["source"]


def test_logs_of_both_lines_write_nothing(tmp_path):
    mixed = tmp_path / "tt.log"
    mixed.write_text("drawn_line = 1\n" + (CASES / "tt.log").read_text())
    logs = [str(CASES / f"{corner}.log") for corner in CORNERS if corner != "tt"] + [str(mixed)]
    table = tmp_path / "loop_gain.json"
    assert loop_gain.main(logs + ["--table", str(table)]) != 0
    assert not table.exists()


def test_by_trim_in_both_orders():
    assert loop_gain.by_trim({4: 1.0, 2: 0.5})[:6] == [0.5, 0.5, 0.5, 0.75, 1.0, 1.0]
    assert loop_gain.by_trim({2: 1.0, 4: 0.5})[:6] == [1.0, 1.0, 1.0, 0.75, 0.5, 0.5]


@pytest.mark.parametrize("name", ["no_gain", "garbled", "fallback", "twice"])
def test_a_bad_log_writes_nothing(tmp_path, name):
    table = tmp_path / "loop_gain.json"
    table.write_text("previous")
    logs = [str(CASES / f"{corner}.log") for corner in CORNERS[1:]] + [str(CASES / f"{name}.log")]
    assert loop_gain.main(logs + ["--table", str(table)]) != 0
    assert table.read_text() == "previous"


def test_a_missing_corner_a_doubled_trim_or_a_second_band_writes_nothing(tmp_path):
    table = tmp_path / "loop_gain.json"
    three = [str(CASES / f"{corner}.log") for corner in CORNERS[:3]]
    four = three + [str(CASES / "ff_cold.log")]
    other_band = tmp_path / "tt_band3.log"
    text = (CASES / "tt.log").read_text()
    other_band.write_text(text.replace("band 2, trim 8", "band 3, trim 9"))
    assert loop_gain.main(three + ["--table", str(table)]) != 0
    assert loop_gain.main(four + [three[0], "--table", str(table)]) != 0
    assert loop_gain.main(four + [str(other_band), "--table", str(table)]) != 0
    assert loop_gain.main(three + [str(CASES / "missing.log"), "--table", str(table)]) != 0
    assert not table.exists()


@pytest.mark.parametrize("text", ["{", "[]", '{"corners": {}}', '{"corners": {"tt": {}}}',
                                  '{"corners": {"tt": {"trims": {}}}}',
                                  '{"corners": {"tt": {"trims": {"x": {"loop_gain": 0.8}}}}}',
                                  '{"corners": {"tt": {"trims": {"16": {"loop_gain": 0.8}}}}}',
                                  '{"corners": {"tt": {"trims": {"7": {"loop_gain": 0}}}}}',
                                  '{"corners": {"tt": {"trims": {"7": {"loop_gain": "0.8"}}}}}'])
def test_load_refuses_a_garbled_table(tmp_path, text):
    table = tmp_path / "loop_gain.json"
    table.write_text(text)
    with pytest.raises(loop_gain.GainError):
        loop_gain.load("tt", table)


def test_load_of_a_missing_table_fails(tmp_path):
    with pytest.raises(loop_gain.GainError):
        loop_gain.load("tt", tmp_path / "none.json")


def test_committed_table_covers_every_corner():
    for corner in CORNERS:
        assert len(loop_gain.load(corner)) == 16


# The sweep's runs

def test_sweep_plan_takes_the_codes_and_their_neighbours(tmp_path):
    table = tmp_path / "codes.txt"
    table.write_text("tt 2 7\nss_hot 1 8\n")
    assert loop_gain_sweep.plan(["tt", "ss_hot"], [], table) == [
        ("tt", 2, 6), ("tt", 2, 7), ("tt", 2, 8), ("ss_hot", 1, 7), ("ss_hot", 1, 8),
        ("ss_hot", 1, 9)]
    assert loop_gain_sweep.plan(["tt"], ["tt:10,8"], table) == [("tt", 2, 8), ("tt", 2, 10)]


@pytest.mark.parametrize("trims", [["tt:x"], ["ff_cold:7"], ["tt:16"], ["tt:"]])
def test_sweep_plan_refuses_bad_trims(tmp_path, trims):
    table = tmp_path / "codes.txt"
    table.write_text("tt 2 7\n")
    with pytest.raises(loop_gain_sweep.SweepError):
        loop_gain_sweep.plan(["tt"], trims, table)


def test_sweep_plan_refuses_a_corner_without_codes(tmp_path):
    table = tmp_path / "codes.txt"
    table.write_text("tt 2 7\n")
    with pytest.raises(loop_gain_sweep.SweepError):
        loop_gain_sweep.plan(["tt", "ss_hot"], [], table)


def test_matching_gain_takes_the_lowest_match_where_the_step_response_rings():
    # control poles and pump delay of an ss_hot run with faster detector outputs, where a root
    # search over the whole range returned 0.2247 for 3.66 ns, at a jump of the fitted time constant
    ringing = (782.32, 119.08, 556.66)
    assert bandwidth.step_tau_ns(0.2245, 2.0, *ringing) > 3.66 > bandwidth.step_tau_ns(0.2247, 2.0, *ringing)
    gain = bandwidth.matching_gain(3.66, 2.0, *ringing)
    assert 0.08 < gain < 0.09
    assert bandwidth.step_tau_ns(gain, 2.0, *ringing) == pytest.approx(3.66, rel=1e-3)
