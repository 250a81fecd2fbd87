"""Tests of the bands that serve and the figures over 455 to 625 ps."""

import json
from pathlib import Path

import numpy as np
import pytest

from benches import line, measure

CASES = Path(__file__).resolve().parent / "cases" / "line"
PS = 1e-12
WINDOW = (1.05, 1.55)
LOCK = (0.9, 1.7)


def table(name):
    """Own statuses at -40 C and 125 C from a table of delays at the window's bottom and top"""
    case = json.loads((CASES / "serving.json").read_text())[name]
    statuses = {}
    for end in ("cold", "hot"):
        bottom, top = case[end]["bottom"], case[end]["top"]
        statuses[end] = [line.end_status(None if b is None else b * PS, None if t is None else t * PS)
                         for b, t in zip(bottom, top)]
    return statuses["cold"], statuses["hot"]


def curves(case, name):
    data = json.loads((CASES / case).read_text())
    return {band: measure.DelayCurve(data["vctrl"], np.array(delays) * PS)
            for band, delays in enumerate(data[name])}


# end_status on single bands

def test_status_from_the_window_ends():
    assert line.end_status(top=700 * PS) == "slow"
    assert line.end_status(bottom=800 * PS, top=687.6 * PS) == "slow"
    assert line.end_status(bottom=800 * PS, top=687.4 * PS) == "serves"
    assert line.end_status(bottom=413.1 * PS) == "fast"
    assert line.end_status(bottom=413.3 * PS) == "serves"
    assert line.end_status(bottom=600 * PS) == "serves"
    assert line.end_status(top=450 * PS) == "serves"


def test_status_unknown_while_the_delays_cannot_tell():
    assert line.end_status() is None
    # longer than 687.5 ps at the bottom: the top may still be under it
    assert line.end_status(bottom=767 * PS) is None
    # shorter than 413.2 ps at the top: the bottom may still be over it
    assert line.end_status(top=400 * PS) is None


def test_status_bad_input():
    with pytest.raises(ValueError, match="bottom is nan"):
        line.end_status(bottom=np.nan)
    with pytest.raises(ValueError, match="top is -6"):
        line.end_status(top=-6e-10)
    with pytest.raises(ValueError, match="bottom is '700p'"):
        line.end_status(bottom="700p")
    with pytest.raises(ValueError, match="longer than at its bottom"):
        line.end_status(bottom=600 * PS, top=650 * PS)


# skipped_bands from delay tables

def test_bands_slow_at_both_ends_are_skipped():
    cold, hot = table("ss")
    assert line.skipped_bands(cold, hot) == [5, 6, 7]
    assert line.skipped_bands(hot, cold) == [5, 6, 7]


def test_band_serving_at_one_end_is_kept():
    cold, hot = table("one_end")
    assert cold[5] == "slow" and hot[5] == "serves"
    assert line.skipped_bands(cold, hot) == [6, 7]
    assert line.skipped_bands(hot, cold) == [6, 7]


def test_band_within_ten_percent_is_kept():
    cold, hot = table("near")
    assert line.skipped_bands(cold, hot) == [7]
    assert line.skipped_bands(hot, cold) == [7]


def test_fast_bands():
    cold, hot = table("fast")
    assert line.skipped_bands(cold, hot) == [0, 5, 6, 7]
    assert line.skipped_bands(hot, cold) == [0, 5, 6, 7]
    cold, hot = table("fast_one_end")
    assert line.skipped_bands(cold, hot) == [5, 6, 7]
    assert line.skipped_bands(hot, cold) == [5, 6, 7]


def test_unknown_end_keeps_a_band():
    cold, hot = table("ss")
    hot[5] = None
    assert line.skipped_bands(cold, hot) == []
    assert line.skipped_bands(hot, cold) == []


def test_skip_rule_bad_input():
    cold, hot = table("ss")
    with pytest.raises(ValueError, match="7 band statuses"):
        line.skipped_bands(cold[:-1], hot)
    with pytest.raises(ValueError, match="status 'slowish'"):
        line.skipped_bands(cold[:4] + ["slowish"] + cold[5:], hot)
    with pytest.raises(ValueError, match="band 5 is slow but band 6 above it is serves"):
        line.skipped_bands(cold[:6] + ["serves", None], hot)
    with pytest.raises(ValueError, match="band 0 is slow but band 2 above it is fast"):
        line.skipped_bands(["slow", None, "fast"] + cold[3:], hot)


# figures over the bands that serve

def test_overlap_judges_pairs_that_hand_over_inside_the_range():
    # overlaps 0-1 to 5-6: -80, 20, 30, 30, 10, -70%; pairs 0-1 and 5-6 hand over below 455
    # and above 625 ps
    main = {"acquisition": WINDOW, "curves": curves("handover.json", "worst_high")}
    result, overlaps, inside = line.figures(main)
    assert [round(100 * overlaps[band], 6) for band in range(6)] == [-80, 20, 30, 30, 10, -70]
    assert inside == [1, 2, 3, 4]
    assert result["overlap_pct"] == pytest.approx(10)
    assert result["overlap_pair"] == 4
    assert result["fmin_ghz"] == pytest.approx(1 / 0.725)
    assert result["fmax_ghz"] == pytest.approx(1 / 0.345)


def test_overlap_worst_pair_in_the_other_place():
    main = {"acquisition": WINDOW, "curves": curves("handover.json", "worst_low")}
    result, overlaps, inside = line.figures(main)
    assert inside == [1, 2, 3, 4]
    assert result["overlap_pct"] == pytest.approx(5)
    assert result["overlap_pair"] == 1


def test_range_over_the_bands_that_serve():
    serving = {band: curve for band, curve in curves("handover.json", "worst_high").items()
               if 1 <= band <= 5}
    result, _, _ = line.figures({"acquisition": WINDOW, "curves": serving})
    assert result["fmin_ghz"] == pytest.approx(1 / 0.640)
    assert result["fmax_ghz"] == pytest.approx(1 / 0.435)


def test_gap_inside_the_range_is_judged():
    # band 5 of worst_high moved up to 695..645 ps leaves 595 to 645 ps to no band
    bands = curves("handover.json", "worst_high")
    bands[5] = measure.DelayCurve([0.9, 1.3, 1.7], np.array([710.0, 670.0, 630.0]) * PS)
    result, _, inside = line.figures({"acquisition": WINDOW, "curves": bands})
    assert 4 in inside
    assert result["overlap_pct"] == pytest.approx(-100)


def test_figures_bad_input():
    bands = curves("handover.json", "worst_high")
    with pytest.raises(ValueError, match="no band serves"):
        line.figures({"acquisition": WINDOW, "curves": {}})
    with pytest.raises(ValueError, match="leave a gap"):
        line.figures({"acquisition": WINDOW, "curves": {0: bands[0], 2: bands[2]}})
    with pytest.raises(ValueError, match="not slower"):
        line.figures({"acquisition": WINDOW, "curves": {0: bands[2], 1: bands[1]}})
    with pytest.raises(ValueError, match="hand over between 455 and 625"):
        line.figures({"acquisition": WINDOW, "curves": {0: bands[0], 1: bands[1]}})


# lock across temperature over 455 to 625 ps

def ends():
    cold = {"acquisition": WINDOW, "lock": LOCK, "curves": curves("margins.json", "cold")}
    hot = {"acquisition": WINDOW, "lock": LOCK, "curves": curves("margins.json", "hot")}
    return cold, hot


def test_lock_margin_within_the_range():
    fast, hot = curves("margins.json", "cold")[0], curves("margins.json", "hot")[0]
    # fast reaches 445 to 495 ps in the window; hot holds 454.5 to 495 ps at 1.125 to 1.462 V
    margin = measure.lock_margin(fast, WINDOW, hot, LOCK, span=(line.SHORTEST, line.LONGEST))
    assert margin == pytest.approx(0.225)
    assert measure.lock_margin(fast, WINDOW, hot, LOCK) == pytest.approx(1.7 - 185 / 120)


def test_lock_margin_of_a_band_outside_the_range():
    band = curves("margins.json", "cold")[1]
    assert measure.lock_margin(band, WINDOW, band, LOCK, span=(line.SHORTEST, line.LONGEST)) is None
    with pytest.raises(ValueError, match="not a range"):
        measure.lock_margin(band, WINDOW, band, LOCK, span=(line.LONGEST, line.SHORTEST))
    with pytest.raises(ValueError, match="not a range"):
        measure.lock_margin(band, WINDOW, band, LOCK, span=(np.nan, line.LONGEST))


def test_temperature_margin_leaves_out_delays_below_the_range():
    # band 1 alone would give -125 mV (407 ps at -40 C found at 1.825 V at 125 C)
    cold, hot = ends()
    result, margins = line.temperature_figures(cold, hot)
    assert margins[0, 1] is None and margins[1, 1] is None
    assert margins[0, 0] == pytest.approx(0.225)
    assert margins[1, 0] == pytest.approx(0.06)
    assert result["temp_margin_mv"] == pytest.approx(60)
    assert result["temp_margin_band"] == 0


def test_temperature_margin_in_both_orders():
    cold, hot = ends()
    result, margins = line.temperature_figures(hot, cold)
    assert margins[0, 0] == pytest.approx(0.06)
    assert result["temp_margin_mv"] == pytest.approx(60)


def test_temperature_margin_bad_input():
    cold, hot = ends()
    with pytest.raises(ValueError, match="differ"):
        line.temperature_figures(cold, {**hot, "curves": {0: hot["curves"][0]}})
    only = {**cold, "curves": {1: cold["curves"][1]}}
    with pytest.raises(ValueError, match="reaches 455 to 625 ps"):
        line.temperature_figures(only, {**hot, "curves": {1: hot["curves"][1]}})
