"""Tests of the loop model and the model bench's measurements"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402
from model import bandwidth, search, trim_table  # noqa: E402
from model.compare import model_errors, settle_cycles, settle_error_pct  # noqa: E402
from model.loop import Params, ParamsError, Plant  # noqa: E402


def quiet_params(**changes):
    """Nominal parameters without the control pole, pump delay and mismatch."""
    params = Params.nominal()
    params.tau_ctrl_ps = 0.0
    params.pump_delay_ps = 0.0
    params.icp_up_ua = list(params.icp_dn_ua)
    for name, value in changes.items():
        setattr(params, name, value)
    return params


def released_plant(params, f_ghz, band, trim, delay_ps):
    """Plant held at the vctrl that gives delay_ps, detector about to be enabled."""
    plant = Plant(params, f_ghz, vctrl_v=0.0)
    low, high = 0.0, params.vdd_v
    for _ in range(60):
        middle = (low + high) / 2
        if plant.table.delay_ps(band, middle) > delay_ps:
            low = middle
        else:
            high = middle
    plant.vctrl = plant.veff = middle
    plant.set_outputs(band, trim, 0, 0, 0)
    plant.run_until(plant.time + 2 * plant.period)
    plant.pfd_en = 1
    return plant


# Bandwidth

def test_first_order_bandwidth_near_40_mhz():
    print("a = 0.12 at 2 GHz")
    assert bandwidth.first_order_mhz(0.12, 2.0) == pytest.approx(40.75, abs=0.05)


def test_discrete_loop_matches_the_closed_form_without_latency():
    for a, f in [(0.12, 2.0), (0.22, 1.6), (0.05, 2.2)]:
        exact = bandwidth.bandwidth_mhz(a, f, tau_ps=0.0, delay_ps=0.0)
        assert exact == pytest.approx(bandwidth.first_order_mhz(a, f), rel=1e-4)


def test_review_case_at_ff_cold_and_1_6_ghz():
    # a = 0.22 at 1.6 GHz: 56 MHz by a f / 2 pi, about 64 MHz from the discrete loop
    assert 0.22 * 1600 / (2 * math.pi) == pytest.approx(56.0, abs=0.1)
    assert bandwidth.bandwidth_mhz(0.22, 1.6) == pytest.approx(63.6, abs=0.3)


def test_bandwidth_scales_with_the_trim():
    table = quiet_params().line_table()
    point = {trim: bandwidth.gain_per_cycle(table, 3, trim, 2.0, 1.3)[3] for trim in (0, 7, 15)}
    assert point[0] == pytest.approx(point[7] / 8, rel=1e-9)
    assert point[15] == pytest.approx(point[7] * 2, rel=1e-9)
    assert point[0] > 0


def test_extremes_in_both_orders():
    low = bandwidth.OperatingPoint(1, 2.0, 1.3, -150, 300, 0.1, 33.0)
    high = bandwidth.OperatingPoint(5, 1.6, 1.2, -200, 300, 0.2, 61.0)
    middle = bandwidth.OperatingPoint(3, 1.8, 1.4, -180, 300, 0.15, 45.0)
    for points in ([low, middle, high], [high, middle, low]):
        lowest, highest = bandwidth.extremes(points)
        assert (lowest.band, highest.band) == (1, 5)


# Detector pairing

def test_delay_over_half_a_period_pumps_down():
    print("delay 0.55 T: the detector pairs the right edges, DN lowers vctrl")
    params = quiet_params()
    plant = released_plant(params, 1.6, 0, 7, 0.55 * 625)
    start = plant.vctrl_v
    plant.run_until(plant.time + 4 * plant.period)
    assert plant.vctrl_v < start - 0.05


def test_delay_under_half_a_period_pumps_the_wrong_way():
    print("delay 0.45 T: the detector pairs the wrong edges, UP raises vctrl")
    params = quiet_params()
    plant = released_plant(params, 1.6, 0, 7, 0.45 * 625)
    start = plant.vctrl_v
    plant.run_until(plant.time + 4 * plant.period)
    assert plant.vctrl_v > start + 0.05


def test_late_feedback_raises_vctrl():
    plant = released_plant(quiet_params(), 2.0, 3, 7, 520.0)
    start = plant.vctrl_v
    plant.run_until(plant.time + 3 * plant.period)
    assert plant.vctrl_v > start


def test_pump_charge_scales_with_trim():
    print("charge of a 20 ps late error at trims 0, 7 and 15")
    steps = {}
    for trim in (0, 7, 15):
        plant = released_plant(quiet_params(tau_ctrl_ps=1e5), 2.0, 3, trim, 520.0)
        start = plant.vctrl_v
        plant.run_until(plant.time + 1.5 * plant.period)
        steps[trim] = plant.vctrl_v - start
    assert steps[0] > 0
    assert steps[0] == pytest.approx(steps[7] / 8, rel=0.03)
    assert steps[15] == pytest.approx(steps[7] * 2, rel=0.03)


def test_up_and_dn_currents_kept_apart():
    params = quiet_params(icp_up_ua=[2 * value for value in Params.nominal().icp_dn_ua],
                          tau_ctrl_ps=1e5, reset_ps=0.0)
    late = released_plant(params, 2.0, 3, 7, 520.0)
    start = late.vctrl_v
    late.run_until(late.time + 1.5 * late.period)
    early = released_plant(params, 2.0, 3, 7, 480.0)
    begin = early.vctrl_v
    early.run_until(early.time + 1.5 * early.period)
    rise, fall = late.vctrl_v - start, begin - early.vctrl_v
    assert rise > 0 and fall > 0
    assert rise / fall == pytest.approx(2.0, rel=0.15)


def test_loop_settles_as_first_order_without_latency():
    errors = model_errors(quiet_params(), 3, 7, 2.0, -40.0, 80)
    table = quiet_params().line_table(500.0)
    measured = bandwidth.gain_per_cycle(table, 3, 7, 2.0)[3]
    expected = math.log(0.1) / math.log(1 - measured)
    assert settle_cycles(errors) == pytest.approx(expected, abs=1.5)


# Search

def test_pairing_margin_known_values():
    assert search.preset_margin(500.0, 500.0) == pytest.approx(50.0)
    assert search.preset_margin(275.0, 500.0) == pytest.approx(5.0)
    assert search.preset_margin(725.0, 500.0) == pytest.approx(5.0)
    assert search.preset_margin(240.0, 500.0) < 0


def test_pairing_margin_worst_in_both_orders():
    params = Params.nominal()
    forward = search.pairing_margin(params, [1.6, 1.9, 2.2])
    backward = search.pairing_margin(params, [2.2, 1.9, 1.6])
    assert forward == backward


def test_search_starts_at_band_4():
    table = Params.nominal().line_table(500.0)
    assert search.visited_bands(table, 500.0)[0] == 4


# Settling comparison

def test_settle_cycles_of_a_geometric_decay():
    errors = -50.0 * 0.8 ** np.arange(60)
    expected = math.log(0.1) / math.log(0.8)
    assert settle_cycles(errors) == pytest.approx(expected, abs=0.5)


def test_settle_counts_from_the_final_error():
    errors = 3.0 - 50.0 * 0.8 ** np.arange(60)
    assert settle_cycles(errors) == pytest.approx(math.log(0.1) / math.log(0.8), abs=0.5)


def test_settle_error_of_the_model_against_itself_is_small():
    params = Params.nominal()
    errors = model_errors(params, 3, 7, 2.0, -50.0, 60)
    assert settle_error_pct(errors, params, 3, 7, 2.0) < 3.0


def test_settle_error_sees_a_loop_twice_as_slow():
    params = Params.nominal()
    slow = model_errors(params, 3, 3, 2.0, -50.0, 120)
    assert settle_error_pct(slow, params, 3, 7, 2.0) > 40.0


def test_settle_rejects_bad_errors():
    with pytest.raises(ValueError):
        settle_cycles([1.0, 2.0])
    with pytest.raises(ValueError):
        settle_cycles([np.nan] * 30)


# Params files

def test_params_round_trip(tmp_path):
    params = Params.nominal()
    path = tmp_path / "params.json"
    params.save(path)
    assert Params.load(path) == params


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"corner": "tt"}'])
def test_garbled_params_file_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ParamsError):
        Params.load(path)


def test_params_with_a_short_band_row_fail(tmp_path):
    data = json.loads(json.dumps(Params.nominal().__dict__))
    data["delay_ps"][5] = data["delay_ps"][5][:-1]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_bench_with_garbled_params_overwrites_nothing(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "params.json").write_text("previous")
    code = bench.main(["--corner", "tt", "--dir", str(folder), "--params", str(garbled)])
    assert code != 0
    assert (folder / "params.json").read_text() == "previous"


def test_trim_table_with_missing_params_writes_nothing(tmp_path):
    header = tmp_path / "trim_table.svh"
    table = tmp_path / "trim_table.json"
    code = trim_table.main(["--params", str(tmp_path / "none.json"), "--header", str(header),
                            "--table", str(table)])
    assert code != 0
    assert not header.exists() and not table.exists()


def test_trim_table_reads_the_bandwidth_limits():
    assert trim_table.bandwidth_limits() == (30.0, 70.0)


def test_trim_table_with_garbled_limits_writes_nothing(tmp_path):
    params = tmp_path / "tt.json"
    Params.nominal().save(params)
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]\nname = \"bandwidth_low\"\n")
    header, table = tmp_path / "trim_table.svh", tmp_path / "trim_table.json"
    code = trim_table.main(["--params", str(params), "--limits", str(limits),
                            "--header", str(header), "--table", str(table)])
    assert code != 0
    assert not header.exists() and not table.exists()


def test_trim_table_needs_the_typical_corner(tmp_path):
    params = Params.nominal()
    params.corner = "ss_hot"
    path = tmp_path / "ss_hot.json"
    params.save(path)
    header, table = tmp_path / "trim_table.svh", tmp_path / "trim_table.json"
    code = trim_table.main(["--params", str(path), "--header", str(header), "--table", str(table)])
    assert code != 0
    assert not header.exists()


def test_trim_table_raises_the_trim_of_a_weak_corner(tmp_path):
    typical = Params.nominal()
    weak = Params.nominal()
    weak.corner = "ss_hot"
    weak.icp_up_ua = [value / 2 for value in weak.icp_up_ua]
    weak.icp_dn_ua = [value / 2 for value in weak.icp_dn_ua]
    tables = [typical.line_table()]
    both = tables + [weak.line_table()]
    frequencies = bandwidth.frequency_grid()
    alone = trim_table.best_trim(tables, 3, frequencies, (30.0, 70.0))[0]
    together = trim_table.best_trim(both, 3, frequencies, (30.0, 70.0))[0]
    assert together > alone


# Bench measurements

def test_switch_points_of_a_comparator_with_hysteresis():
    volts = np.arange(0.8, 1.8, 0.002)
    rising = np.where(volts > 1.063, 1.2, 0.0)
    falling = np.where(volts > 1.043, 1.2, 0.0)
    half = np.full(volts.size, 0.6)
    threshold, hysteresis = bench.switch_points(volts, rising, volts[::-1], falling[::-1], half)
    assert threshold == pytest.approx(1.063, abs=0.002)
    assert hysteresis == pytest.approx(20.0, abs=2.5)


def test_pole_of_a_first_order_response():
    frequency = np.logspace(6, 10, 200)
    tau = 600e-12
    magnitude = 0.5 / np.abs(1 + 2j * math.pi * frequency * tau)
    assert bench.pole_ps(frequency, magnitude) == pytest.approx(600.0, rel=0.02)
    assert bench.pole_ps(frequency, magnitude * 3) == pytest.approx(600.0, rel=0.02)


def test_pole_without_a_corner_fails():
    frequency = np.logspace(6, 8, 50)
    with pytest.raises(bench.BenchError):
        bench.pole_ps(frequency, np.ones(50))


def test_search_halves_towards_the_slow_bands():
    params = Params.nominal()
    table = params.line_table(625.0)
    visited = search.visited_bands(table, 625.0)
    assert visited[:2] == [4, 6]
    assert search.verdict(table, visited[-1], 625.0) == "hit"


def test_search_without_a_hit_scans_every_band():
    params = Params.nominal()
    params.delay_ps = [[value * 3 for value in row] for row in params.delay_ps]
    table = params.line_table(500.0)
    visited = search.visited_bands(table, 500.0)
    assert visited[:3] == [4, 2, 1]
    assert visited[-8:] == list(range(8))
