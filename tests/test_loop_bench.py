"""Tests of the loop bench's own helpers."""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import loop, spicerun

CASES = Path(__file__).resolve().parent / "cases" / "loop"
NS = 1e-9
PS = 1e-12
PERIOD = 500 * PS


# ngspice logs

def test_log_with_its_one_pause_passes():
    output = (CASES / "pause.log").read_text()
    print("pause.log with one stop asked for")
    assert not loop.log_failed(output, 0, pauses=1)


def test_unexpected_or_missing_pause_fails():
    assert loop.log_failed((CASES / "pause.log").read_text(), 0, pauses=0)
    assert loop.log_failed((CASES / "plain.log").read_text(), 0, pauses=1)
    assert not loop.log_failed((CASES / "plain.log").read_text(), 0, pauses=0)


def test_two_pauses_pass_only_when_asked_for():
    output = (CASES / "pause2.log").read_text()
    print("pause2.log with two stops asked for")
    assert not loop.log_failed(output, 0, pauses=2)
    assert loop.log_failed(output, 0, pauses=1)


def test_run_restarted_after_an_abort_fails():
    output = (CASES / "aborted.log").read_text()
    assert output.count("pause requested") == 2
    assert loop.log_failed(output, 0, pauses=2)


def test_stopped_run_or_exit_code_fails():
    assert loop.log_failed((CASES / "stopped.log").read_text(), 0, pauses=1)
    assert loop.log_failed((CASES / "plain.log").read_text(), 1, pauses=0)


# Node voltages

def test_read_state_keeps_every_node():
    state = loop.read_state(CASES / "warm.ic")
    assert len(state) == 6
    assert state["x1.xline.xs3.c"] == pytest.approx(2.3387)


@pytest.mark.parametrize("name", ["garbled.ic", "missing.ic", "../empty.txt"])
def test_read_state_refuses_bad_files(name):
    with pytest.raises(spicerun.RunError):
        loop.read_state(CASES / name)


def test_write_state_skips_held_nodes_and_replaces(tmp_path):
    state = loop.read_state(CASES / "warm.ic")
    count = loop.write_state(tmp_path / "state.spice", state, {"x1.xline.xs3.c"},
                             {"x1.xbias.xcore.t": 1.5})
    text = (tmp_path / "state.spice").read_text()
    assert count == 5
    assert "x1.xline.xs3.c)" not in text
    assert ".ic v(x1.xbias.xcore.t)=1.5\n" in text
    with pytest.raises(spicerun.RunError):
        loop.write_state(tmp_path / "none.spice", {"a": 1.0}, {"a"})


# Pump trim gates

def test_trim_gates_of_set_bits_take_the_reference():
    state = loop.read_state(CASES / "pump.ic")
    gates = loop.trim_gates(state, 9)
    print(f"trim 9 gates: {gates}")
    assert gates == {"x1.xcp.xcore.pg0": 1.2579, "x1.xcp.xcore.pg3": 1.2579}
    assert set(loop.trim_gates(state, 6)) == {"x1.xcp.xcore.pg1", "x1.xcp.xcore.pg2"}
    assert loop.trim_gates(state, 0) == {}


def test_trim_gates_refuse_a_bad_code_or_missing_nodes():
    state = loop.read_state(CASES / "pump.ic")
    with pytest.raises(ValueError):
        loop.trim_gates(state, 16)
    with pytest.raises(ValueError, match="pg2"):
        loop.trim_gates({k: v for k, v in state.items() if not k.endswith("pg2")}, 1)
    with pytest.raises(ValueError, match="icp_ref"):
        loop.trim_gates({k: v for k, v in state.items() if k != "x1.icp_ref"}, 1)


# Thermal nodes

def test_start_offset_names_the_worst_node():
    state = {"x1.vctrl": 1.302, "x1.icp_ref": 1.1, "x1.xcp.xcore.pg0": 1.097}
    gates = {"x1.xcp.xcore.pg0": 1.1}
    worst, offset = loop.start_offset(state, gates, 1.3)
    assert worst == "x1.xcp.xcore.pg0" and offset == pytest.approx(-3e-3)
    worst, offset = loop.start_offset(state, {}, 1.3)
    assert worst == "x1.vctrl" and offset == pytest.approx(2e-3)


def test_start_offset_of_a_missing_or_nan_vctrl_is_not_a_pass():
    worst, offset = loop.start_offset({"x1.icp_ref": 1.1}, {}, 1.3)
    assert worst == "x1.vctrl" and not abs(offset) <= loop.WARM_START_ERROR
    worst, offset = loop.start_offset({"x1.vctrl": float("nan")}, {}, 1.3)
    assert not abs(offset) <= loop.WARM_START_ERROR


def test_hold_source_releases_after_the_float():
    text = loop.hold_source(1.2875, 246e-9)
    assert text.startswith("bhold x1.vctrl 0 i=")
    assert "1.2875*min(time/1n,1)" in text and "(time-2.46e-07)/100p" in text


def test_npn_sizes_reads_every_instance():
    assert loop.npn_sizes([CASES / "npn.spice"]) == {"xq1": 1, "xq2": 1, "xq9": 4}


def test_npn_name_with_two_sizes_fails():
    with pytest.raises(ValueError, match="xq9"):
        loop.npn_sizes([CASES / "npn_conflict.spice"])


def test_thermal_tau_of_the_kit_device():
    assert loop.thermal_tau(1) == pytest.approx(4.867 * NS, rel=1e-3)
    assert loop.thermal_tau(4) == pytest.approx(1.60e-12 * 3.26e3, rel=1e-9)
    with pytest.raises(ValueError):
        loop.thermal_tau(0)


def test_settled_temperatures_reach_the_final_value():
    first = loop.read_state(CASES / "sample.ic")
    last = loop.read_state(CASES / "warm.ic")
    settled = loop.settled_temperatures(first, last, 3 * NS, loop.npn_sizes([CASES / "npn.spice"]))
    print(f"settled thermal nodes: {settled}")
    assert set(settled) == {"x1.xline.xs3.xq1.t", "x1.xline.xs3.xq2.t", "x1.xbias.xcore.xq1.t"}
    assert settled["x1.xline.xs3.xq1.t"] == pytest.approx(0.6, abs=1e-6)
    assert settled["x1.xline.xs3.xq2.t"] == pytest.approx(0.6, abs=1e-6)
    assert settled["x1.xbias.xcore.xq1.t"] == pytest.approx(0.044541, abs=1e-6)


def test_settled_temperatures_catch_swapped_samples_and_a_wrong_span():
    first = loop.read_state(CASES / "sample.ic")
    last = loop.read_state(CASES / "warm.ic")
    sizes = loop.npn_sizes([CASES / "npn.spice"])
    swapped = loop.settled_temperatures(last, first, 3 * NS, sizes)
    doubled = loop.settled_temperatures(first, last, 6 * NS, sizes)
    assert abs(swapped["x1.xline.xs3.xq1.t"] - 0.6) > 0.1
    assert abs(doubled["x1.xline.xs3.xq1.t"] - 0.6) > 0.02


def test_settled_temperatures_refuse_missing_nodes():
    last = loop.read_state(CASES / "warm.ic")
    sizes = loop.npn_sizes([CASES / "npn.spice"])
    with pytest.raises(ValueError, match="missing"):
        loop.settled_temperatures({}, last, 3 * NS, sizes)
    with pytest.raises(ValueError, match="no npn13G2"):
        loop.settled_temperatures(last, last, 3 * NS, {"xr1": 1})
    with pytest.raises(ValueError):
        loop.settled_temperatures(last, last, 0.0, sizes)


# Segments

def test_clock_lead_is_whole_periods():
    lead = loop.clock_lead(PERIOD)
    assert lead == pytest.approx(loop.WARM_CLOCK)
    assert math.isclose(lead / PERIOD, round(lead / PERIOD))
    assert loop.clock_lead(1 / 2.13e9) / (1 / 2.13e9) == pytest.approx(13)


def test_segment_control_writes_data_and_state():
    deck = loop.loop_deck([])
    text = loop.segment_control(deck, "loop.txt", "end.ic")
    control = text[text.index(".control"):text.index(".endc")]
    assert "wrdata loop.txt " + " ".join(loop.SAVED) in control
    assert "wrnodev end.ic" in control
    assert "wrnodev" not in loop.segment_control(deck, "loop.txt")


def test_acquired_change_of_a_rising_error():
    change = loop.acquired_change([(CASES / "segment1", 24 * PERIOD)], PERIOD)
    print(f"change over the last ten cycles of segment1: {change / PS:.4f} ps")
    assert change == pytest.approx(0.45 * PS, rel=1e-3)


def test_acquired_change_of_a_missing_segment_fails(tmp_path):
    with pytest.raises(spicerun.RunError):
        loop.acquired_change([(tmp_path, 24 * PERIOD)], PERIOD)


# Phase outputs and the acquisition window

def segment_data():
    return loop.joined_segments([(CASES / "segment1", 24 * PERIOD)])


def test_full_phase_outputs_count_no_short_swing():
    data = segment_data()
    swings = loop.phase_swings(data, 2 * NS, data["time"][-1])
    assert len(swings) == 16
    assert loop.short_outputs(swings, 1.2) == []


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_short_side_counts_its_output(side):
    data = dict(segment_data())
    data[f"v(ph_{side}5)"] = 0.3 + 0.5 * data[f"v(ph_{side}5)"]
    data["v(ph_p2)"] = 0.5 * data["v(ph_p2)"]
    swings = loop.phase_swings(data, 2 * NS, data["time"][-1])
    print({name: swings[name] for name in ("ph_p2", f"ph_{side}5")})
    assert loop.short_outputs(swings, 1.2) == [2, 5]


def test_output_jitter_of_clean_edges_is_zero_and_sees_one_late_edge():
    data = dict(segment_data())
    jitter = loop.output_jitter(data, 2 * NS, PERIOD, 1.2)
    assert len(jitter) == 16
    assert max(jitter.values()) < 0.05 * PS
    # delay every sample of ph_p3 past 6 ns by 2 ps
    time = data["time"]
    late = time > 6 * NS
    shifted = np.interp(time - 2 * PS, time, data["v(ph_p3)"])
    data["v(ph_p3)"] = np.where(late, shifted, data["v(ph_p3)"])
    jitter = loop.output_jitter(data, 2 * NS, PERIOD, 1.2)
    print(f"ph_p3 {jitter['ph_p3'] / PS:.3f} ps")
    assert 1.0 * PS < jitter["ph_p3"] < 2.5 * PS
    assert jitter["ph_p4"] < 0.05 * PS


@pytest.mark.parametrize("levels, inside", [((1.2, 0.0), True), ((0.0, 0.0), False),
                                            ((1.2, 1.2), False)])
def test_window_state_reads_the_comparators(levels, inside):
    data = dict(segment_data())
    data["v(vc1)"] = np.full(data["time"].size, levels[0])
    data["v(vc2)"] = np.full(data["time"].size, levels[1])
    assert loop.window_state(data, 1.2) is inside


def test_window_state_refuses_a_comparator_between_levels():
    data = dict(segment_data())
    data["v(vc2)"] = np.full(data["time"].size, 0.6)
    with pytest.raises(ValueError):
        loop.window_state(data, 1.2)
