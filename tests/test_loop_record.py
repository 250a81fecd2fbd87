"""Tests of the loop bench's records and figures."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import loop_record

CASES = Path(__file__).resolve().parent / "cases" / "loop"
PS = 1e-12
PERIOD = 500 * PS
RELEASE = 1.5e-9


def record(*names):
    return loop_record.joined_segments([(CASES / name, 24 * PERIOD) for name in names])


# Settling figures

def test_error_change_of_a_ramp_in_both_directions():
    rising = -3 * PS + 0.05 * PS * np.arange(30)
    assert loop_record.error_change(rising) == pytest.approx(0.45 * PS, rel=1e-9)
    assert loop_record.error_change(rising[::-1]) == pytest.approx(-0.45 * PS, rel=1e-9)


def test_error_change_of_a_settled_loop_with_ripple():
    ripple = 0.04 * PS * np.where(np.arange(40) % 2, 1.0, -1.0)
    change = loop_record.error_change(-2 * PS + ripple)
    print(f"change of a settled error with 0.08 ps of ripple: {change / PS:.4f} ps")
    assert abs(change) < 0.1 * PS


def test_error_change_refuses_short_or_garbled_errors():
    with pytest.raises(ValueError):
        loop_record.error_change(np.zeros(5))
    errors = np.zeros(20)
    errors[-3] = np.nan
    with pytest.raises(ValueError):
        loop_record.error_change(errors)


# Segments

def test_joined_segments_follow_in_time():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 2.0])}
    second = {"time": np.array([0.0, 0.5, 1.0]), "v(a)": np.array([2.0, 2.5, 3.0])}
    data = loop_record.joined(first, second, 2.0)
    assert list(data["time"]) == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert list(data["v(a)"]) == [0.0, 1.0, 2.0, 2.5, 3.0]


def test_segment_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_segments.py"), str(tmp_path)], check=True,
                   capture_output=True)
    for name in ("segment1", "segment2", "swallowed_feedback", "doubled_feedback",
                 "swallowed_reference"):
        print(f"comparing {name}/loop.txt with the generator's")
        assert (tmp_path / name / "loop.txt").read_text() == (CASES / name / "loop.txt").read_text()


def test_joined_segments_give_both_error_sequences():
    data = record("segment1", "segment2")
    _, fb, errors, signed, _, spread = loop_record.phase_figures(data, PERIOD, RELEASE)
    assert fb.size == 48
    assert errors[0] == pytest.approx(-3.2 * PS, abs=1e-4 * PS)
    assert errors[23] == pytest.approx(-2.05 * PS, abs=1e-4 * PS)
    assert signed == pytest.approx(-2.0 * PS, abs=1e-4 * PS)
    assert spread == pytest.approx(0.0, abs=1e-4 * PS)
    assert loop_record.error_change(errors) == pytest.approx(0.0, abs=1e-4 * PS)


def test_kept_segments_follow_the_run_order(tmp_path):
    period = 0.5e-9
    for name in ("acquire", "extend1"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "loop.txt").write_text("time v(x1.vctrl)\n")
    segments = loop_record.kept_segments(tmp_path, period)
    assert [folder.name for folder, _ in segments] == ["acquire", "extend1"]
    assert [round(length * 1e9, 3) for _, length in segments] == [40.0, 18.0]

    (tmp_path / "extend1" / "loop.txt").unlink()
    with pytest.raises(ValueError, match="no waveforms"):
        loop_record.kept_segments(tmp_path, period)


def test_comparison_schedule_in_picoseconds():
    schedule = loop_record.comparison_schedule(1.5e-9, [0.25e-9, 0.75e-9])
    assert schedule == pytest.approx({"release": 1500.0, "switching": -loop_record.WARM_UP * 1e12,
                                      "ref_phase": 250.0})


# Edge counts from the release

@pytest.mark.parametrize("name", ["swallowed_feedback", "doubled_feedback", "swallowed_reference"])
def test_an_edge_fault_soon_after_the_release_fails(name):
    # The fault lies at 3.1 ns, three cycles after the release and 18 cycles before the end, where
    # a check of the last eleven feedback edges passes either feedback fault
    data = record(name)
    print(f"{name}: fault three cycles after the release at {RELEASE * 1e9} ns")
    with pytest.raises(ValueError, match="swallowed or doubled"):
        loop_record.phase_figures(data, PERIOD, RELEASE)


def test_a_fault_in_a_later_segment_fails():
    data = record("segment2", "swallowed_feedback")
    with pytest.raises(ValueError, match="swallowed or doubled"):
        loop_record.phase_figures(data, PERIOD, RELEASE)


def test_a_clean_record_checks_every_edge_from_the_release():
    data = record("segment1")
    ref, fb, errors, signed, _, _ = loop_record.phase_figures(data, PERIOD, RELEASE)
    assert fb.size == 24 and ref.size == 24
    assert signed == pytest.approx(-2.275 * PS, abs=1e-3 * PS)


def test_a_release_outside_the_record_fails():
    data = record("segment1")
    with pytest.raises(ValueError, match="outside the record"):
        loop_record.phase_figures(data, PERIOD, 1.5)
    with pytest.raises(ValueError, match="outside the record"):
        loop_record.phase_figures(data, PERIOD, 20e-9)


# The line's own phases

def test_line_figures_add_the_tap_buffers_difference():
    # The generator delays tap0 38 ps and tap8 35 ps behind ph0 and ph8, so the line runs 3 ps
    # later than the detector's inputs over the same ten cycles
    data = record("segment1", "segment2")
    _, fb, _, signed, _, _ = loop_record.phase_figures(data, PERIOD, RELEASE)
    line_signed, line_magnitude = loop_record.line_figures(data, fb, PERIOD)
    assert signed == pytest.approx(-2.0 * PS, abs=1e-4 * PS)
    assert line_signed == pytest.approx(1.0 * PS, abs=1e-3 * PS)
    assert line_magnitude == pytest.approx(1.0 * PS, abs=1e-3 * PS)


def test_line_figures_read_the_same_cycles_as_the_taps():
    # segment1's error rises 0.05 ps a cycle, so the last ten cycles give -2.275 ps at the taps
    data = record("segment1")
    _, fb, _, signed, _, _ = loop_record.phase_figures(data, PERIOD, RELEASE)
    line_signed, _ = loop_record.line_figures(data, fb, PERIOD)
    assert line_signed - signed == pytest.approx(3.0 * PS, abs=1e-3 * PS)


def test_line_figures_refuse_a_record_without_ph8_edges():
    data = dict(record("segment2"))
    _, fb, _, _, _, _ = loop_record.phase_figures(data, PERIOD, RELEASE)
    data["v(x1.ph8_p)"] = np.full(data["time"].size, 2.2)
    data["v(x1.ph8_n)"] = np.full(data["time"].size, 2.4)
    with pytest.raises(ValueError, match="no rise edges"):
        loop_record.line_figures(data, fb, PERIOD)


def test_line_figures_refuse_ph8_edges_away_from_tap8():
    # ph8 with its sides swapped rises half a period away from where tap8 follows it
    data = dict(record("segment2"))
    _, fb, _, _, _, _ = loop_record.phase_figures(data, PERIOD, RELEASE)
    data["v(x1.ph8_p)"], data["v(x1.ph8_n)"] = data["v(x1.ph8_n)"], data["v(x1.ph8_p)"]
    with pytest.raises(ValueError, match="no rising ph8 edge"):
        loop_record.line_figures(data, fb, PERIOD)


def test_line_figures_refuse_too_few_feedback_edges():
    data = record("segment2")
    with pytest.raises(ValueError, match="feedback edges"):
        loop_record.line_figures(data, np.array([1e-9, 1.5e-9]), PERIOD)
