"""Tests of the line and window measurements."""

import json
from pathlib import Path

import numpy as np
import pytest

from benches import measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
WINDOW = (1.05, 1.55)
LOCK = (0.9, 1.7)


def sweep(name, column="v(vc1)"):
    data = measure.read_wrdata(CASES / name, [column], scale="v-sweep")
    return data["v-sweep"], data[column]


def curve(name):
    bands = json.loads((CASES / "bands.json").read_text())
    return measure.DelayCurve(bands["vctrl"], np.array(bands[name]) * PS)


# switch_point

def test_switch_point_rising_sweep():
    assert measure.switch_point(*sweep("window_up.txt"), 0.6) == pytest.approx(1.0625, abs=1e-6)


def test_switch_point_falling_sweep():
    assert measure.switch_point(*sweep("window_down.txt"), 0.6) == pytest.approx(1.0382, abs=1e-6)


def test_switch_point_inverted_output():
    values, output = sweep("window_up.txt", "v(vc1b)")
    assert measure.switch_point(values, output, 0.6) == pytest.approx(1.0625, abs=1e-6)


def test_switch_point_level_matters():
    values, output = sweep("window_up.txt")
    assert measure.switch_point(values, output, 0.3) == pytest.approx(1.060, abs=1e-6)


def test_switch_point_bad_input():
    values, output = sweep("window_up.txt")
    with pytest.raises(ValueError, match="3 times"):
        measure.switch_point(*sweep("window_chatter.txt"), 0.6)
    with pytest.raises(ValueError, match="no both edges"):
        measure.switch_point(values, output, 1.5)
    with pytest.raises(ValueError, match="not monotonic"):
        measure.switch_point(np.r_[values[:10], values[9::-1]], np.r_[output[:10], output[9::-1]],
                             0.6)
    with pytest.raises(ValueError, match="samples"):
        measure.switch_point(values, output[:-1], 0.6)
    with pytest.raises(ValueError, match="NaN"):
        measure.switch_point(values, np.where(values > 1.5, np.nan, output), 0.6)


def test_read_sweep_scale():
    values, _ = sweep("window_down.txt")
    assert values[0] == pytest.approx(1.8)
    assert values[-1] == pytest.approx(0.8)
    with pytest.raises(ValueError, match="expected time"):
        measure.read_wrdata(CASES / "window_up.txt", ["v(vc1)"])
    with pytest.raises(ValueError, match="v-sweep is not monotonic"):
        sweep("window_turned.txt")


# DelayCurve

def test_curve_through_its_points():
    parabola = curve("parabola")
    assert parabola.delay(1.3) / PS == pytest.approx(528)
    assert parabola.delay(1.1) / PS == pytest.approx(562)
    assert parabola.vctrl(500 * PS) == pytest.approx(2 - np.sqrt(2) + 0.9)


def test_curve_goes_on_along_its_tangents():
    parabola = curve("parabola")
    assert parabola.delay(0.8) / PS == pytest.approx(620)
    assert parabola.delay(1.8) / PS == pytest.approx(460)
    assert parabola.vctrl(620 * PS) == pytest.approx(0.8)
    assert parabola.vctrl(460 * PS) == pytest.approx(1.8)


def test_curve_bad_input():
    with pytest.raises(ValueError, match="does not fall"):
        curve("rising")
    with pytest.raises(ValueError, match="does not fall"):
        curve("bent")
    with pytest.raises(ValueError, match="at least 3"):
        measure.DelayCurve([1.0, 1.5], [500 * PS, 450 * PS])
    with pytest.raises(ValueError, match="share one vctrl"):
        measure.DelayCurve([1.0, 1.0, 1.5], [500 * PS, 490 * PS, 450 * PS])
    with pytest.raises(ValueError, match="NaN"):
        measure.DelayCurve([1.0, 1.2, 1.5], [500 * PS, np.nan, 450 * PS])
    with pytest.raises(ValueError, match="not positive"):
        measure.DelayCurve([1.0, 1.2, 1.5], [-500 * PS, -510 * PS, -520 * PS])


# band_overlap

def test_overlap_smaller_share_of_slower_band():
    assert measure.band_overlap(curve("fast"), curve("slow_steep"), *WINDOW) == pytest.approx(0.30)


def test_overlap_smaller_share_of_faster_band():
    share = measure.band_overlap(curve("fast"), curve("slow_shallow"), *WINDOW)
    assert share == pytest.approx(0.09)


def test_overlap_gap_is_negative():
    share = measure.band_overlap(curve("fast"), curve("slow_gapped"), *WINDOW)
    assert share == pytest.approx(-0.09)


def test_overlap_bad_input():
    with pytest.raises(ValueError, match="not slower"):
        measure.band_overlap(curve("slow_steep"), curve("fast"), *WINDOW)
    with pytest.raises(ValueError, match="empty"):
        measure.band_overlap(curve("fast"), curve("slow_steep"), 1.55, 1.05)


# lock_margin

def test_lock_margin_high_end():
    margin = measure.lock_margin(curve("fast"), WINDOW, curve("hot_steep"), LOCK)
    assert margin == pytest.approx(0.075)


def test_lock_margin_low_end_outside():
    margin = measure.lock_margin(curve("fast"), WINDOW, curve("hot_shifted"), LOCK)
    assert margin == pytest.approx(-0.05)


def test_lock_margin_follows_the_windows():
    margin = measure.lock_margin(curve("fast"), (1.10, 1.55), curve("hot_shifted"), (0.8, 1.7))
    assert margin == pytest.approx(0.1)


def test_lock_margin_bad_input():
    with pytest.raises(ValueError, match="empty"):
        measure.lock_margin(curve("fast"), (1.55, 1.05), curve("hot_steep"), LOCK)
    with pytest.raises(ValueError, match="empty"):
        measure.lock_margin(curve("fast"), WINDOW, curve("hot_steep"), (1.7, 0.9))
