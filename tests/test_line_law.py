"""Line law sweep"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import line_law  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def stage_waves(time, delays, period, swing=0.3):
    """Differential square-ish waves, one pair a stage, each later by its delay."""
    data = {"time": time}
    start = 0.0
    for stage, delay in zip(line_law.STAGES, delays):
        start += delay
        phase = 2 * np.pi * (time - start) / period
        wave = np.tanh(4 * np.sin(phase)) * swing / 2
        data[f"v({stage}_p)"] = 2.5 - swing / 2 + wave / 2
        data[f"v({stage}_n)"] = 2.5 - swing / 2 - wave / 2
    return data


def test_figures_are_read_from_the_run_output():
    output = "law_vpb_v = 0.5695\nnoise\nlaw_tail_ma = 7.3e-01\n"
    assert line_law.figures_of(output) == {"vpb_v": 0.5695, "tail_ma": 0.73}


def test_a_garbled_figure_stops_with_its_name():
    with pytest.raises(line_law.LawError, match="law_vpb_v"):
        line_law.figures_of("law_vpb_v = 0.5.6\n")
    with pytest.raises(line_law.LawError, match="law_drop_v"):
        line_law.figures_of("law_drop_v = nan\n")


def test_corners_come_from_the_limits_file():
    corners = line_law.load_corners()
    assert corners["tt"]["vdd"] == 2.5 and corners["tt"]["res"] == "typ"
    assert corners["ss"]["name"] == "ss_hot" and corners["ss"]["hbt"] == "wcs"
    assert corners["ff"]["vdd"] == 2.625 and corners["ff"]["vddl"] == 1.26


def test_a_limits_file_without_a_corner_stops(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 2.5\n'
                      'params = {vddl = 1.2}\n')
    with pytest.raises(line_law.LawError, match="no corner ss_hot"):
        line_law.load_corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(line_law.LawError, match="cannot read"):
        line_law.load_corners(limits)


def test_header_follows_the_corner_at_any_temperature():
    corner = line_law.load_corners()["ss"]
    text = line_law.header_text(corner, -40)
    assert "cornerMOShv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text
    assert "cornerDIO.lib dio_ss" in text
    assert ".temp -40\n" in text and ".param vdd=2.375\n" in text


def test_line_netlist_loses_dl_vi_and_brings_out_vnt():
    text = line_law.line_text((ROOT / "spice/vcdl.spice").read_text())
    assert "dl_vi" not in text
    assert "vss vnt ibias_rep\n" in text
    assert "Xrep vnt ibias_rep vdd25 vss vpb dl_replica" in text
    assert ".ends line_law_line" in text


def test_a_changed_line_netlist_stops():
    text = (ROOT / "spice/vcdl.spice").read_text().replace("dl_vi", "dl_other")
    with pytest.raises(line_law.LawError, match="Xvi"):
        line_law.line_text(text)


def test_delays_follow_the_chain_of_stages():
    period = 500e-12
    time = np.arange(0, 4e-9, period / 200)
    delays = [60e-12] + [40e-12] * 8
    data = stage_waves(time, delays, period)
    result = line_law.edge_delays(data, settle=1e-9)
    assert result["rise"] == pytest.approx(320e-12, abs=0.2e-12)
    assert result["fall"] == pytest.approx(320e-12, abs=0.2e-12)
    assert abs(result["rise_moves"]) < 0.1e-12


def test_a_delay_longer_than_the_period_is_still_followed():
    period = 500e-12
    time = np.arange(0, 6e-9, period / 200)
    data = stage_waves(time, [60e-12] + [80e-12] * 8, period)
    result = line_law.edge_delays(data, settle=1e-9)
    assert result["rise"] == pytest.approx(640e-12, abs=0.3e-12)


def test_too_short_a_run_stops():
    period = 500e-12
    time = np.arange(0, 1.6e-9, period / 200)
    data = stage_waves(time, [60e-12] + [40e-12] * 8, period)
    with pytest.raises(line_law.LawError, match="needed"):
        line_law.edge_delays(data, settle=1.2e-9)


def test_headroom_takes_the_worst_after_settling():
    time = np.linspace(0, 2e-9, 5)
    data = {"time": time, "v(ph4_p)": np.array([2.0, 2.2, 2.5, 2.2, 2.5]),
            "v(ph4_n)": np.array([2.5, 2.5, 2.2, 2.5, 2.2]),
            "v(xline.xs4.tail)": np.array([1.0, 1.6, 1.55, 1.6, 1.6])}
    found = line_law.headroom(data, settle=0.5e-9)
    assert found["vce_min_v"] == pytest.approx(0.6)
    assert found["tail_min_v"] == pytest.approx(1.55)
    assert found["swing_v"] == pytest.approx(0.3)


def test_flags_name_each_range_left():
    row = {"vpb_v": 0.29, "vce_min_v": 0.25, "tail_min_v": 0.3, "vdss_v": 0.35}
    assert line_law.flags_of(row) == ["vpb under range", "pair near saturation",
                                      "tail out of saturation"]
    row = {"vpb_v": 0.5, "vce_min_v": 0.5, "tail_min_v": 1.5, "vdss_v": 0.35}
    assert line_law.flags_of(row) == []


def test_drop_sensitivity_uses_the_measured_drops():
    low = {"drop_v": 0.27, "delay_ps": 450.0}
    middle = {"drop_v": 0.30, "delay_ps": 500.0}
    high = {"drop_v": 0.33, "delay_ps": 550.0}
    assert line_law.drop_sensitivity(low, middle, high) == pytest.approx(1.0)
    with pytest.raises(line_law.LawError):
        line_law.drop_sensitivity(high, middle, low)


def test_current_exponent_of_a_power_law():
    currents = np.array([0.5, 0.7, 0.9, 1.1])
    assert line_law.current_exponent(currents, 400 * currents ** -0.6) == pytest.approx(-0.6)
    with pytest.raises(line_law.LawError):
        line_law.current_exponent([0.5], [400])
    with pytest.raises(line_law.LawError):
        line_law.current_exponent([0.5, -0.7], [400, 300])


def rows_of(delays, vpb=0.6):
    """Measured rows from {(process, temp, tail, band, drop): delay}."""
    return [{"process": key[0], "temp": key[1], "tail_set_ma": key[2], "band": key[3],
             "drop_scale": key[4], "delay_ps": delay, "tail_ma": key[2], "vpb_v": vpb,
             "outcome": "measured"} for key, delay in delays.items()]


def test_temperature_slope_and_process_change():
    table = line_law.measured(rows_of({
        ("tt", -40, 0.7, 0, 1.0): 300.0, ("tt", 27, 0.7, 0, 1.0): 310.0,
        ("tt", 125, 0.7, 0, 1.0): 333.0, ("ss", 27, 0.7, 0, 1.0): 341.0,
        ("ff", 27, 0.7, 0, 1.0): 279.0}))
    slopes = line_law.temperature_slopes(table, ["tt"], [0.7], [0])
    assert slopes["tt", 0, 0.7] == pytest.approx(33 / 310 / 165 * 1e6)
    changes = line_law.process_changes(table, [0.7], [0])
    assert changes["ss", 0, 0.7] == pytest.approx(10.0)
    assert changes["ff", 0, 0.7] == pytest.approx(-10.0)


def test_figures_on_a_load_out_of_range_are_marked():
    table = line_law.measured(rows_of({
        ("tt", -40, 1.1, 0, 1.0): 300.0, ("tt", 27, 1.1, 0, 1.0): 310.0,
        ("tt", 125, 1.1, 0, 1.0): 333.0}, vpb=0.2))
    marked = set()
    line_law.temperature_slopes(table, ["tt"], [1.1], [0], marked)
    assert marked == {("tt", 0, 1.1)}
    assert line_law.current_exponents(table, ["tt"], [27], [1.1], [0]) == {}


def test_a_point_measured_twice_stops():
    rows = rows_of({("tt", 27, 0.7, 0, 1.0): 300.0}) * 2
    with pytest.raises(line_law.LawError, match="twice"):
        line_law.measured(rows)


def test_a_garbled_saved_point_stops(tmp_path):
    saved = tmp_path / "point.json"
    saved.write_text('{"band": 0,')
    with pytest.raises(line_law.LawError, match="cannot read"):
        line_law.read_point(saved)
    saved.write_text('{"band": 0}')
    with pytest.raises(line_law.LawError, match="no point"):
        line_law.read_point(saved)


def test_failure_reasons_from_the_log():
    assert line_law.failure_of("ok\n", 0) is None
    assert "timestep too small" in line_law.failure_of("doAnalyses: timestep too small\n", 0)
    assert line_law.failure_of("fine\n", 1) == "ngspice exit 1"


def test_period_follows_the_delay_within_the_bench_range():
    assert line_law.bench_period(300e-12) == pytest.approx(1 / 2.2e9)
    assert line_law.bench_period(500e-12) == pytest.approx(500e-12)
    assert line_law.bench_period(900e-12) == pytest.approx(625e-12)


def test_first_delay_scales_the_last_point():
    assert line_law.first_delay(7, 0.3, 1.0) == pytest.approx(1100e-12)
    last = (0.5, 1.0, 400e-12)
    assert line_law.first_delay(0, 0.5, 1.1, last) == pytest.approx(400e-12 * 1.1 ** 0.35)
    assert line_law.first_delay(0, 0.7, 1.0, last) == pytest.approx(400e-12 * 1.4 ** -0.6)


def test_stop_time_leaves_room_for_a_slow_delay():
    period = 625e-12
    assert line_law.stop_time(period, 300e-12) == pytest.approx(
        line_law.SETTLE + 2.5 * period + 1.5 * period)
    assert line_law.stop_time(period, 1000e-12) == pytest.approx(
        line_law.SETTLE + 2.5 * period + 1.5e-9)


def test_settling_takes_the_mean_of_both_directions():
    move, settled = line_law.settling({"rise_moves": 10e-12, "fall_moves": -4e-12}, 500e-12)
    assert move == pytest.approx(3e-12) and settled
    move, settled = line_law.settling({"rise_moves": 10e-12, "fall_moves": 6e-12}, 500e-12)
    assert move == pytest.approx(8e-12) and not settled


def fake_runs(delay_of, outcomes=()):
    """A run function whose delay follows the period, and the periods it was given."""
    given = []
    outcomes = list(outcomes)

    def run(attempt, period, expected):
        given.append((period, expected))
        if outcomes:
            return {"outcome": outcomes.pop(0), "cpu_s": 1.0}
        return {"outcome": "measured", "cpu_s": 1.0, "delay_ps": delay_of(period) * 1e12}
    return run, given


def test_period_search_meets_the_delay():
    run, given = fake_runs(lambda period: 400e-12 + 0.25 * period)
    row = line_law.period_search(run, 500e-12)
    assert row["period_matched"] and row["runs"] == len(given) == 2
    assert row["cpu_s"] == pytest.approx(2.0)
    assert given[1][0] == pytest.approx(400e-12 / 0.75)


def test_period_search_holds_the_range_ends():
    run, given = fake_runs(lambda period: 900e-12)
    row = line_law.period_search(run, 1100e-12)
    assert row["period_matched"] and row["runs"] == 1
    assert given == [(pytest.approx(625e-12), 1100e-12)]


def test_period_search_keeps_the_last_run_when_it_never_meets():
    periods = iter([500e-12, 560e-12, 420e-12, 600e-12])
    run, given = fake_runs(lambda period: next(periods))
    row = line_law.period_search(run, 520e-12)
    assert not row["period_matched"] and row["runs"] == 4


def test_period_search_runs_a_short_run_again_once_longer():
    run, given = fake_runs(lambda period: period, ["no delay: 1 rise edges reach tap8 after "
                                                   "1.60 ns, 2 needed"])
    row = line_law.period_search(run, 500e-12)
    assert row["outcome"] == "measured" and row["runs"] == 2
    assert given[1][1] == pytest.approx(1000e-12)
    run, given = fake_runs(lambda period: 600e-12, ["no delay: 2 needed"] * 2)
    assert line_law.period_search(run, 500e-12)["outcome"] == "no delay: 2 needed"
    run, given = fake_runs(lambda period: 600e-12, ["run failed: timestep too small"])
    assert line_law.period_search(run, 500e-12)["runs"] == 1


def test_settled_limit_takes_the_most_periods_of_settled_points():
    rows = rows_of({("ss", -40, tail, 7, 1.0): delay
                    for tail, delay in [(0.3, 1100.0), (0.4, 900.0), (0.5, 800.0)]})
    for row in rows:
        row["period_ps"] = 625.0
        row["periods"] = row["delay_ps"] / 625.0
        row["settled"] = row["tail_set_ma"] != 0.3
    table = line_law.measured(rows)
    limits = line_law.settled_limits(table, ["ss"], [-40], [0.3, 0.4, 0.5, 0.7], [7])
    highest, unsettled = limits["ss", -40, 7]
    assert highest["tail_set_ma"] == 0.4 and highest["periods"] == pytest.approx(1.44)
    assert unsettled == [0.3, 0.7]
    assert list(line_law.settled_only(table)) == [("ss", -40, 0.4, 7, 1.0),
                                                   ("ss", -40, 0.5, 7, 1.0)]


def test_flags_name_an_unsettled_point():
    row = {"vpb_v": 0.5, "vce_min_v": 0.5, "tail_min_v": 1.5, "vdss_v": 0.35,
           "settled": False, "period_matched": False}
    assert line_law.flags_of(row) == ["not settled", "period unmatched"]


def test_a_failed_operating_point_is_tried_again_with_vpb_low(monkeypatch):
    decks = []

    def run_once(point, period, expected, folder, header, cells, deck, tag):
        decks.append((deck, tag))
        if line_law.VPB_START in deck:
            return {"outcome": "run failed: Error", "cpu_s": 60.0}
        return {**point, "outcome": "measured", "cpu_s": 5.0, "delay_ps": 300.0,
                "period_ps": 454.5, "vpb_v": 0.06, "vce_min_v": 0.5, "tail_min_v": 1.0,
                "vdss_v": 0.3, "settled": True}

    monkeypatch.setattr(line_law, "run_once", run_once)
    point = {"process": "ss", "temp": 27, "tail_set_ma": 1.3, "band": 0, "drop_scale": 0.9}
    deck = f".nodeset v(vnt)=1.05 {line_law.VPB_START}\n"
    row = line_law.run_point(point, None, None, None, deck, 300e-12)
    assert [tag for _, tag in decks] == ["i1300_b0_r090_0", "i1300_b0_r090_low_0"]
    assert line_law.VPB_LOW_START in decks[1][0]
    assert row["runs"] == 2 and row["cpu_s"] == pytest.approx(65.0)
    assert row["flags"] == "vpb under range"
