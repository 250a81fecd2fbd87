"""Static phase error sweep across the lock window"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spe_window  # noqa: E402
from model.loop import Params  # noqa: E402


def test_points_sit_inside_each_end_of_the_lock_window():
    params = Params.nominal()
    points = spe_window.choose_points(params, [4] * 8)
    low, high = points
    assert low["vctrl_aim_v"] == pytest.approx(params.thresholds_v[0] + 0.05)
    assert high["vctrl_aim_v"] == pytest.approx(params.thresholds_v[3] - 0.05)
    table = params.line_table()
    for point in points:
        delay = table.delay_ps(point["band"], point["vctrl_aim_v"])
        assert point["f_ghz"] == pytest.approx(1000.0 / delay, rel=1e-3)


def test_each_end_takes_the_band_nearest_two_gigahertz():
    params = Params.nominal()
    table = params.line_table()
    for point in spe_window.choose_points(params, list(range(8))):
        assert point["trim"] == point["band"]
        distances = [abs(1000.0 / table.delay_ps(band, point["vctrl_aim_v"]) - 2.0)
                     for band in range(8)]
        assert distances[point["band"]] == min(distances)


def test_figures_are_read_and_garbled_ones_fail():
    assert spe_window.figures_of("loop: text\nlocked = 1\nspe_signed_ps = -3.05\n") == {
        "locked": 1.0, "spe_signed_ps": -3.05}
    with pytest.raises(spe_window.WindowError):
        spe_window.figures_of("spe_signed_ps = nan-ish\n")


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(spe_window.WindowError):
        spe_window.load_trims(tmp_path / "none.json")


def test_acquisition_points_sit_inside_its_ends_in_both_modes():
    params = Params.nominal()
    points = spe_window.with_modes(spe_window.choose_points(params, [4] * 8, "acquisition"),
                                   "both")
    assert [(point["point"], point["fallback"]) for point in points] == [
        ("low end", 0), ("low end", 1), ("high end", 0), ("high end", 1)]
    assert points[0]["vctrl_aim_v"] == pytest.approx(params.thresholds_v[1] + 0.05)
    assert points[2]["vctrl_aim_v"] == pytest.approx(params.thresholds_v[2] - 0.05)


def test_unknown_window_fails():
    with pytest.raises(spe_window.WindowError):
        spe_window.choose_points(Params.nominal(), [4] * 8, "capture")


def test_a_named_point_runs_its_band_trim_and_frequency():
    points = spe_window.with_modes(spe_window.named_point("0,10,2.2"), "on")
    assert points == [{"point": "band 0 trim 10", "band": 0, "trim": 10, "f_ghz": 2.2,
                       "vctrl_aim_v": None, "fallback": 0}]


@pytest.mark.parametrize("text", ["0,10", "9,10,2.2", "0,16,2.2", "0,10,5", "a,b,c", "0,1,2,3"])
def test_a_garbled_point_fails(text):
    with pytest.raises(spe_window.WindowError):
        spe_window.named_point(text)


def test_results_give_both_static_phase_errors(tmp_path):
    rows = [{"point": "band 0 trim 10", "band": 0, "trim": 10, "fallback": 0, "f_ghz": 2.2,
             "vctrl_aim_v": None, "vctrl_v": 1.2, "locked": 1.0, "spe_signed_ps": 4.08,
             "spe_line_signed_ps": 7.15, "cpu_s": 900.0, "outcome": "locked"}]
    doc, table = tmp_path / "point.md", tmp_path / "point.csv"
    spe_window.write_results(rows, "ss_hot", "a model run", doc, table, "lock", "spe_top_ss_hot")
    text = doc.read_text()
    assert "`make spe_top_ss_hot`" in text
    assert "| +4.08 | +7.15 | locked |" in text
    assert "on the line's phases over the points that locked is 7.15 ps" in text
    assert "spe_line_signed_ps" in table.read_text().splitlines()[0]


def test_results_name_the_commit_given(tmp_path):
    rows = [{"point": "band 1 trim 8", "band": 1, "trim": 8, "fallback": 0, "f_ghz": 2.0,
             "vctrl_aim_v": None, "outcome": "bench failed (exit 1)"}]
    doc, table = tmp_path / "point.md", tmp_path / "point.csv"
    spe_window.write_results(rows, "tt", "a model run", doc, table, "lock", "spe_top_ss_hot",
                             "commit 0123abc")
    assert "commit 0123abc, from the transistor loop bench" in doc.read_text()
    assert "| none | none | bench failed (exit 1) |" in doc.read_text()
