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


def test_bandwidth_gain_follows_the_loop_at_a_fixed_period():
    params = quiet_params(preset_delay_ps=[300.0 + 40 * band for band in range(8)],
                          preset_period_ps=[625.0] * 8, lock_period_slope=0.3)
    errors = model_errors(params, 3, 7, 2.0, -10.0, 120)
    static = bandwidth.gain_per_cycle(params.line_table(), 3, 7, 2.0)[3]
    plain = bandwidth.gain_per_cycle(quiet_params().line_table(), 3, 7, 2.0)[3]
    print(f"gain per cycle {static:.3f} with the lock slope, {plain:.3f} without")
    assert static == pytest.approx(0.7 * plain, rel=0.01)
    expected = math.log(0.1) / math.log(1 - static)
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


# Thermal drift, enable delay and the lock slope

def drift_record(settled, share, tau, start=0.0, stop=30000.0, step=500.0):
    stamps = np.arange(start, stop, step)
    return stamps, settled * (1 + share / 100 * np.exp(-stamps / tau))


@pytest.mark.parametrize("share, tau", [(1.4, 10700.0), (-0.7, 4000.0), (2.8, 21000.0)])
def test_thermal_drift_of_a_known_exponential(share, tau):
    print(f"drift of {share}% with tau {tau / 1e3} ns")
    settled, found_share, found_tau = bench.thermal_drift(*drift_record(495.0, share, tau))
    assert settled == pytest.approx(495.0, abs=0.1)
    assert found_share == pytest.approx(share, rel=0.05)
    assert found_tau == pytest.approx(tau, rel=0.05)


def test_thermal_drift_of_a_flat_record_is_none():
    stamps = np.arange(0.0, 30000.0, 500.0)
    assert bench.thermal_drift(stamps, np.full(stamps.size, 480.0)) == (480.0, 0.0, 0.0)


def test_thermal_drift_rejects_bad_records():
    stamps, delays = drift_record(495.0, 1.4, 10700.0)
    with pytest.raises(bench.BenchError):
        bench.thermal_drift(stamps[:6], delays[:6])
    delays[10] = np.nan
    with pytest.raises(bench.BenchError):
        bench.thermal_drift(stamps, delays)
    with pytest.raises(bench.BenchError):
        bench.thermal_drift(stamps, delays[:-1])


def test_thermal_drift_too_slow_for_the_record_fails():
    stamps = np.arange(0.0, 30000.0, 500.0)
    with pytest.raises(bench.BenchError):
        bench.thermal_drift(stamps, 480.0 + 1e-4 * stamps)


def write_enable(path, enable_ps, switch_ps, polarity=1.0, twice=False):
    time = np.arange(0.0, 4000.0, 2.0)
    en = np.where(time > enable_ps, 1.2, 0.0)
    if twice:
        en = np.where((time > enable_ps + 1000.0) & (time < enable_ps + 1500.0), 0.0, en)
    d_p = np.where(time > switch_ps, 2.2, 1.9) if polarity > 0 else np.full(time.size, 2.2)
    d_n = 4.1 - d_p
    rows = [" time v(en_l) v(xpfd.xret.d_p) v(xpfd.xret.d_n)"]
    rows += [f" {t * 1e-12:.6e} {a:.6e} {b:.6e} {c:.6e}" for t, a, b, c in zip(time, en, d_p, d_n)]
    path.write_text("\n".join(rows) + "\n")


def test_enable_delay_of_a_known_record(tmp_path):
    for enable, switch in [(1000.0, 1578.0), (1500.0, 1700.0)]:
        write_enable(tmp_path / "enable.txt", enable, switch)
        assert bench.enable_delay(tmp_path / "enable.txt", 1.2) == pytest.approx(
            switch - enable, abs=3.0)


def test_enable_delay_rejects_bad_records(tmp_path):
    path = tmp_path / "enable.txt"
    with pytest.raises((bench.BenchError, ValueError)):
        bench.enable_delay(path, 1.2)
    write_enable(path, 1000.0, 1500.0, polarity=-1.0)
    with pytest.raises(bench.BenchError):
        bench.enable_delay(path, 1.2)
    write_enable(path, 1000.0, 1500.0, twice=True)
    with pytest.raises(bench.BenchError):
        bench.enable_delay(path, 1.2)
    write_enable(path, 1000.0, 900.0)
    with pytest.raises(bench.BenchError):
        bench.enable_delay(path, 1.2)


def first_pump_time(params, enable_ps):
    params.enable_delay_ps = enable_ps
    plant = released_plant(params, 2.0, 3, 7, 480.0)
    released = plant.time
    while not (plant.pump_up or plant.pump_dn):
        plant.run_until(plant.time + 10.0)
    return plant.time - released


def test_enable_delay_holds_the_detector_for_whole_periods():
    without = first_pump_time(quiet_params(), 0.0)
    late = first_pump_time(quiet_params(), 550.0)
    print(f"first pump {without:.0f} ps after release without the delay, {late:.0f} ps with it")
    assert late - without == pytest.approx(500.0, abs=11.0)
    assert first_pump_time(quiet_params(), 300.0) - without == pytest.approx(500.0, abs=11.0)
    assert first_pump_time(quiet_params(), 50.0) == pytest.approx(without, abs=11.0)


def test_line_scale_relaxes_from_its_start():
    params = quiet_params(settled_shift_pct=-1.0, thermal_pct=2.0, thermal_tau_ps=10000.0)
    plant = Plant(params, 2.0, vctrl_v=1.2, switching_ps=-5000.0)
    assert plant.line_scale(-5000.0) == pytest.approx(0.99 * 1.02)
    assert plant.line_scale(5000.0) == pytest.approx(0.99 * (1 + 0.02 * math.exp(-1)))
    assert plant.line_scale(1e7) == pytest.approx(0.99)
    started = Plant(params, 2.0, vctrl_v=1.2, switching_ps=plant.time)
    started.set_outputs(3, 7, 0, 0, 0)
    assert started.delay_ps == pytest.approx(
        quiet_params().line_table(500.0).delay_ps(3, 1.2) * 0.99 * 1.02, rel=1e-6)


def test_lock_slope_sets_the_gain_near_lock_and_keeps_the_preset_point():
    params = Params.nominal()
    params.preset_delay_ps = [300.0 + 40 * band for band in range(8)]
    params.preset_period_ps = [625.0] * 8
    before = params.line_table(500.0)
    preset, distance = before.preset_slope(3)
    params.lock_period_slope = 2 * preset
    after = params.line_table(500.0)
    static = params.line_table()
    lock = static.lock_voltage(3, 500.0)
    for volts in (lock - 0.02, lock + 0.02):
        offset = 500.0 - static.delay_ps(3, volts)
        assert after.delay_ps(3, volts) - static.delay_ps(3, volts) == pytest.approx(
            2 * preset * offset, rel=0.2)
    shift = after.period_shift(3, np.array([625.0 - distance]), 625.0)
    assert shift[0] == pytest.approx(preset * distance, rel=1e-6)


def test_lock_slope_equal_to_the_preset_slope_keeps_the_old_line():
    params = Params.nominal()
    params.preset_delay_ps = [300.0 + 40 * band for band in range(8)]
    params.preset_period_ps = [625.0] * 8
    before = params.line_table(500.0)
    params.lock_period_slope = before.period_slope(3)
    for volts in (0.9, 1.2, 1.6):
        assert params.line_table(500.0).delay_ps(3, volts) == pytest.approx(
            before.delay_ps(3, volts))


# Parameters of some bands only

def partial_params():
    params = Params.nominal()
    params.delay_ps = [row if band == 2 else None for band, row in enumerate(params.delay_ps)]
    return params


def test_partial_params_serve_their_own_band(tmp_path):
    params = partial_params()
    params.save(tmp_path / "params.json")
    loaded = Params.load(tmp_path / "params.json")
    assert loaded.measured_bands() == [2]
    table = loaded.line_table(500.0)
    assert table.delay_ps(2, 1.2) == pytest.approx(Params.nominal().line_table(500.0).delay_ps(
        2, 1.2))
    with pytest.raises(ValueError):
        table.delay_ps(3, 1.2)
    with pytest.raises(ValueError):
        bandwidth.band_points(table, [7] * 8, [2.0])


def test_params_without_any_band_fail(tmp_path):
    params = Params.nominal()
    params.delay_ps = [None] * 8
    with pytest.raises(ParamsError):
        params.check()


def test_drift_point_is_the_lock_nearest_the_middle():
    band, volts = bench.drift_point(Params.nominal(), range(8))
    table = Params.nominal().line_table()
    others = [abs(table.lock_voltage(b, 500.0) - 1.3) for b in range(8)
              if table.lock_voltage(b, 500.0) is not None]
    assert abs(volts - 1.3) == pytest.approx(min(others))
    assert table.delay_ps(band, volts) == pytest.approx(500.0, abs=0.5)
    assert bench.drift_point(partial_params(), [2])[0] == 2


def test_settle_error_with_a_schedule_against_itself_is_small():
    params = Params.nominal()
    params.enable_delay_ps = 578.0
    params.thermal_pct, params.thermal_tau_ps = 1.4, 10700.0
    schedule = {"release": 1500.0, "switching": -5000.0, "ref_phase": 240.0}
    errors = model_errors(params, 3, 7, 2.0, -30.0, 60, schedule=schedule)
    assert settle_error_pct(errors, params, 3, 7, 2.0, schedule=schedule) < 3.0


# Control path of two poles

def held_step(params, start_v, step_v, span_ps):
    """veff after span_ps with vctrl stepped from a settled start and the pump idle."""
    plant = Plant(params, 2.0, vctrl_v=start_v)
    plant.vctrl = start_v + step_v
    plant._advance_to(plant.time + span_ps)
    return plant.veff


@pytest.mark.parametrize("first, second", [(786.0, 554.0), (374.0, 304.0), (500.0, 500.0)])
def test_two_poles_follow_their_step_response(first, second):
    params = quiet_params(tau_ctrl_ps=first, tau_ctrl2_ps=second, leak_na=[0.0] * 8)
    for span in (200.0, 800.0, 2000.0):
        if first == second:
            share = 1 - (1 + span / first) * math.exp(-span / first)
        else:
            share = 1 - (first * math.exp(-span / first) - second * math.exp(-span / second)) / (
                first - second)
        found = (held_step(params, 1.2, 0.1, span) - 1.2) / 0.1
        print(f"poles {first:.0f} and {second:.0f} ps, {span:.0f} ps: {found:.4f} of the step")
        assert found == pytest.approx(share, abs=1e-5)


def test_second_pole_of_zero_keeps_the_one_pole_path():
    params = quiet_params(tau_ctrl_ps=600.0, tau_ctrl2_ps=0.0, leak_na=[0.0] * 8)
    found = (held_step(params, 1.2, 0.1, 600.0) - 1.2) / 0.1
    assert found == pytest.approx(1 - math.exp(-1), abs=1e-6)


def test_a_set_control_path_starts_settled():
    params = quiet_params(tau_ctrl_ps=786.0, tau_ctrl2_ps=554.0, leak_na=[0.0] * 8)
    plant = Plant(params, 2.0, vctrl_v=0.0)
    plant.vctrl = plant.veff = 1.2
    plant._advance_to(plant.time + 1000.0)
    assert plant.veff == pytest.approx(1.2, abs=1e-9)


def test_step_weights_of_two_poles_sample_the_step_response():
    period, delay, first, second = 500.0, 100.0, 786.0, 554.0
    h0, terms = bandwidth.step_weights(period, first, delay, second)
    entries = np.arange(8) * period / 8 - delay

    def response(t):
        t = np.maximum(t, 0)
        return 1 - (first * np.exp(-t / first) - second * np.exp(-t / second)) / (first - second)

    assert h0 == pytest.approx(float(np.mean(np.where(entries > 0, response(entries), 0))))
    for j in (1, 2, 5):
        expected = float(np.mean(response(entries + j * period)))
        found = 1 - sum(share * ratio ** j for share, ratio in terms)
        assert found == pytest.approx(expected, abs=1e-9)


def test_second_pole_raises_the_peaking_bandwidth():
    one = bandwidth.bandwidth_mhz(0.13, 2.0, 786.0, 120.0)
    two = bandwidth.bandwidth_mhz(0.13, 2.0, 786.0, 120.0, 554.0)
    none = bandwidth.bandwidth_mhz(0.13, 2.0, 786.0, 120.0, 0.0)
    print(f"bandwidth {one:.1f} MHz with one pole, {two:.1f} MHz with two")
    assert none == one
    assert two > one * 1.05


def test_params_without_a_second_pole_load_as_one_pole(tmp_path):
    path = tmp_path / "params.json"
    data = json.loads(json.dumps(Params.nominal().__dict__))
    data.pop("tau_ctrl2_ps")
    path.write_text(json.dumps(data))
    assert Params.load(path).tau_ctrl2_ps == 0.0
    data["tau_ctrl2_ps"] = -1.0
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        Params.load(path)


def test_control_path_relaxes_from_where_the_line_settled():
    params = quiet_params(tau_ctrl_ps=786.0, tau_ctrl2_ps=554.0, leak_na=[0.0] * 8)
    plant = Plant(params, 2.0, vctrl_v=0.0)
    plant.set_control(1.18, line_v=1.82)
    assert plant.vctrl == 1.18 and plant.veff == 1.82
    plant._advance_to(plant.time + 1500.0)
    share = 1 - (786.0 * math.exp(-1500.0 / 786.0) - 554.0 * math.exp(-1500.0 / 554.0)) / 232.0
    print(f"line's control at {plant.veff:.4f} V after 1.5 ns")
    assert plant.veff == pytest.approx(1.82 - 0.64 * share, abs=1e-6)
    plant.set_control(1.3)
    assert plant.veff == 1.3


def spreads_of(monkeypatch, spreads):
    monkeypatch.setattr(trim_table, "band_points", lambda tables, band, frequencies: [])
    monkeypatch.setattr(trim_table, "trim_spread",
                        lambda tables, points, band, trim: spreads[trim])


def test_best_trim_takes_the_highest_trim_inside_the_margin(monkeypatch):
    # bandwidth grows with the trim; trims 4 to 6 keep 10% from 30 and 70 MHz
    spreads = [(20.0 + 4 * trim, 30.0 + 5 * trim) for trim in range(16)]
    spreads_of(monkeypatch, spreads)
    trim, margin, low, high = trim_table.best_trim([], 0, [], (30.0, 70.0))
    assert trim == 6
    assert (low, high) == (44.0, 60.0)
    assert margin == pytest.approx(70 / 60 - 1)


def test_best_trim_falls_back_to_the_largest_margin(monkeypatch):
    # no trim keeps 10%, and the best ratio is at trim 2, not at the highest trim
    spreads = [(10.0, 75.0)] * 16
    spreads[2] = (29.0, 69.0)
    spreads[9] = (28.0, 71.0)
    spreads_of(monkeypatch, spreads)
    trim, margin, _, _ = trim_table.best_trim([], 0, [], (30.0, 70.0))
    assert trim == 2
    assert margin == pytest.approx(29 / 30 - 1)
