"""Tests of the waveform measurements."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import measure

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
PERIOD = 500 * PS
TAPS = ["v(x1.tap0_p)", "v(x1.tap0_n)", "v(x1.tap8_p)", "v(x1.tap8_n)"]
OUTPUTS = [f"v(out{k})" for k in range(1, 9)]


def edges(name, pair, edge="rise", **options):
    data = measure.read_wrdata(CASES / name, pair)
    return measure.crossings(data["time"], data[pair[0]], data[pair[1]], edge, **options)


def loop_errors(name):
    data = measure.read_wrdata(CASES / name, TAPS)
    ref = measure.crossings(data["time"], data[TAPS[0]], data[TAPS[1]])
    fb = measure.crossings(data["time"], data[TAPS[2]], data[TAPS[3]])
    return measure.phase_errors(ref, fb, PERIOD)


def phase_edges(name):
    data = measure.read_wrdata(CASES / name, OUTPUTS)
    return [measure.crossings(data["time"], data[n], 0.6) for n in OUTPUTS]


# Cases

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                   check=True, capture_output=True)
    made = sorted(p.name for p in tmp_path.glob("*.txt"))
    assert made == sorted(p.name for p in CASES.glob("*.txt"))
    for name in made:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_cases_are_small():
    for path in CASES.glob("*.txt"):
        assert path.stat().st_size < 50_000, path.name


# read_wrdata

def test_read_columns():
    data = measure.read_wrdata(CASES / "sine_clock.txt", ["v(ck_p)", "v(ck_n)"])
    assert set(data) == {"time", "v(ck_p)", "v(ck_n)"}
    assert data["time"].size == 301
    assert data["time"][-1] == pytest.approx(3000 * PS)
    assert np.all(data["v(ck_p)"] + data["v(ck_n)"] == pytest.approx(2.9))
    assert data["v(ck_p)"][0] < data["v(ck_n)"][0]


def test_read_subcircuit_names():
    data = measure.read_wrdata(CASES / "loop_late.txt", ["v(x1.tap8_n)"])
    assert data["v(x1.tap8_n)"][0] == pytest.approx(1.6)


def test_read_missing_file():
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_wrdata(CASES / "no_such_case.txt", ["v(a)"])


def test_read_missing_column():
    with pytest.raises(ValueError, match=r"no column v\(ck_x\)"):
        measure.read_wrdata(CASES / "sine_clock.txt", ["v(ck_p)", "v(ck_x)"])


@pytest.mark.parametrize("name, message", [
    ("garbled_row.txt", "line 4: non-numeric"),
    ("short_row.txt", "line 5: 2 fields, expected 3"),
    ("nan_row.txt", "line 5: NaN"),
    ("time_back.txt", "line 5: time is not increasing"),
    ("one_row.txt", "1 data rows, at least 2"),
    ("headless.txt", "expected time"),
    ("empty.txt", "is empty"),
])
def test_read_broken(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(a)", "v(b)"])


# crossings

def test_sine_edges():
    pair = ["v(ck_p)", "v(ck_n)"]
    rises = edges("sine_clock.txt", pair)
    falls = edges("sine_clock.txt", pair, "fall")
    assert rises / PS == pytest.approx(37 + 500 * np.arange(6), abs=0.01)
    assert falls / PS == pytest.approx(287 + 500 * np.arange(6), abs=0.01)
    assert edges("sine_clock.txt", pair, "both") == pytest.approx(np.sort(np.r_[rises, falls]))


def test_swapped_inputs_swap_edges():
    data = measure.read_wrdata(CASES / "sine_clock.txt", ["v(ck_p)", "v(ck_n)"])
    swapped = measure.crossings(data["time"], data["v(ck_n)"], data["v(ck_p)"], "rise")
    assert swapped == pytest.approx(edges("sine_clock.txt", ["v(ck_p)", "v(ck_n)"], "fall"))


def test_ringing_gives_one_edge():
    pair = ["v(ring_p)", "v(ring_n)"]
    cycles = 500 * np.arange(4)
    assert edges("ringing.txt", pair) / PS == pytest.approx(110.5 + cycles, abs=1e-3)
    assert edges("ringing.txt", pair, "fall") / PS == pytest.approx(360.5 + cycles, abs=1e-3)


def test_narrow_hysteresis_sees_ringing():
    pair = ["v(ring_p)", "v(ring_n)"]
    rises = edges("ringing.txt", pair, hysteresis=0.005)
    expected = (np.array([100, 110.5, 357]) + 500 * np.arange(4)[:, None]).ravel()
    assert rises / PS == pytest.approx(expected, abs=1e-3)


def test_scalar_threshold():
    rises = phase_edges("phases_a.txt")[0]
    assert rises / PS == pytest.approx(162.5 + 500 * np.arange(4), abs=1e-3)


def test_crossings_bad_input():
    time = np.arange(10.0)
    wave = np.sin(time)
    with pytest.raises(ValueError, match="9 samples, time has 10"):
        measure.crossings(time, wave[:9], 0.0)
    with pytest.raises(ValueError, match="NaN"):
        measure.crossings(time, np.where(time == 3, np.nan, wave), 0.0)
    with pytest.raises(ValueError, match="no rise edges"):
        measure.crossings(time, np.full(10, 0.01), 0.0)
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.crossings(time[::-1], wave, 0.0)
    with pytest.raises(ValueError, match="edge must be"):
        measure.crossings(time, wave, 0.0, "up")
    with pytest.raises(ValueError, match="hysteresis"):
        measure.crossings(time, wave, 0.0, hysteresis=0)


# phase_errors, settled_index, static_phase_error

def test_late_feedback_errors():
    errors = loop_errors("loop_late.txt")
    expected = 3 + 5 * np.maximum(6 - np.arange(23), 0)
    assert errors / PS == pytest.approx(expected, abs=0.01)


def test_early_and_late_are_opposite():
    late = loop_errors("loop_late.txt")
    early = loop_errors("loop_early.txt")
    late_error = measure.static_phase_error(late, measure.settled_index(late, 2.0, 5))
    early_error = measure.static_phase_error(early, measure.settled_index(early, 2.0, 5))
    assert late_error.mean / PS == pytest.approx(3.0, abs=0.01)
    assert early_error.mean / PS == pytest.approx(-3.0, abs=0.01)
    assert late_error.magnitude == pytest.approx(early_error.magnitude, abs=0.01 * PS)
    assert early_error.magnitude / PS == pytest.approx(3.0, abs=0.01)


def loop_edges(name):
    data = measure.read_wrdata(CASES / name, TAPS)
    ref = measure.crossings(data["time"], data[TAPS[0]], data[TAPS[1]])
    fb = measure.crossings(data["time"], data[TAPS[2]], data[TAPS[3]])
    return ref, fb


def test_edge_counts_match():
    ref, fb = loop_edges("loop_late.txt")
    assert measure.check_edge_counts(ref, fb, PERIOD) == 23


def test_swallowed_edge_fails():
    ref, fb = loop_edges("loop_swallowed.txt")
    with pytest.raises(ValueError, match="swallowed"):
        measure.check_edge_counts(ref, fb, PERIOD)

    # Judged from the last edges only, the counts still expose it
    with pytest.raises(ValueError, match="swallowed"):
        measure.check_edge_counts(ref, fb[-10:], PERIOD)


def test_edge_counts_near_the_end():
    ref, fb = loop_edges("loop_early.txt")

    # The last reference edge is cut off, so its early feedback edge is left out
    assert measure.check_edge_counts(ref[:-1], fb, PERIOD, stop=ref[-2] + 0.6 * PERIOD) == 22
    with pytest.raises(ValueError, match="22 reference edges against 23"):
        measure.check_edge_counts(ref[:-1], fb, PERIOD)


def test_reference_count_mismatch_fails():
    ref, fb = loop_edges("loop_late.txt")
    with pytest.raises(ValueError, match="2 reference edges against 6 feedback"):
        measure.check_edge_counts(ref[:3], fb[:6], PERIOD)


def test_chain_delay():
    data = measure.read_wrdata(CASES / "phases_a.txt", OUTPUTS)
    chain = [measure.crossings(data["time"], data[n], 0.6) for n in OUTPUTS]

    # ph1 to ph8 is seven steps of 62.5 ps plus the offsets of ph8 and ph1 (4.0 and 0 ps)
    assert measure.chain_delay(chain, 0.0) / PS == pytest.approx(7 * 62.5 + 4.0, abs=0.05)
    assert measure.chain_delay(chain[::-1][:2], 0.0) / PS == pytest.approx(500 - 62.5 - 2.5,
                                                                          abs=0.05)


def test_chain_delay_bad_input():
    data = measure.read_wrdata(CASES / "phases_a.txt", OUTPUTS)
    chain = [measure.crossings(data["time"], data[n], 0.6) for n in OUTPUTS]
    with pytest.raises(ValueError, match="at least 2 stages"):
        measure.chain_delay(chain[:1], 0.0)
    with pytest.raises(ValueError, match="no edge after"):
        measure.chain_delay(chain, 1.9e-9)


def test_edge_counts_bad_input():
    ref, fb = loop_edges("loop_late.txt")
    with pytest.raises(ValueError, match="at least 2"):
        measure.check_edge_counts(ref, fb[:1], PERIOD)
    with pytest.raises(ValueError, match="period"):
        measure.check_edge_counts(ref, fb, 0)


def test_settled_index():
    errors = loop_errors("loop_early.txt")
    assert measure.settled_index(errors, 2.0, 5) == 6
    assert measure.settled_index(errors, 6.0, 5) == 5
    assert measure.settled_index(errors, 2.0, 17) == 6
    assert measure.settled_index(errors, 2.0, 18) is None


def test_settled_index_bad_input():
    errors = loop_errors("loop_late.txt")
    with pytest.raises(ValueError, match="picoseconds"):
        measure.settled_index(errors, 2e-12, 5)
    with pytest.raises(ValueError, match="fewer than hold"):
        measure.settled_index(errors, 2.0, 24)
    with pytest.raises(ValueError, match="non-empty"):
        measure.settled_index([], 2.0, 5)


def test_static_phase_error_needs_settling():
    errors = loop_errors("loop_late.txt")
    with pytest.raises(ValueError, match="never settled"):
        measure.static_phase_error(errors, None)
    with pytest.raises(ValueError, match="outside"):
        measure.static_phase_error(errors, 23)


def test_phase_error_wraps():
    ref = np.array([0.0, 500.0]) * PS
    errors = measure.phase_errors(ref, np.array([-200.0, 260.0, 790.0, 1250.0]) * PS, PERIOD)
    assert errors / PS == pytest.approx([-200, -240, 290 - 500, 250])


def test_phase_errors_bad_input():
    ref = np.array([0.0, 500.0]) * PS
    with pytest.raises(ValueError, match="fb_edges has 0 edges"):
        measure.phase_errors(ref, [], PERIOD)
    with pytest.raises(ValueError, match="NaN"):
        measure.phase_errors([0.0, np.nan], ref, PERIOD)
    with pytest.raises(ValueError, match="period"):
        measure.phase_errors(ref, ref, -PERIOD)


# spacing_errors

def test_spacing_worst_negative_last():
    spacing = measure.spacing_errors(phase_edges("phases_a.txt"), PERIOD)
    assert spacing.errors / PS == pytest.approx([0.5, -0.5, -1, 1, 0.5, 1, 2.5, -4], abs=0.01)
    assert spacing.worst / PS == pytest.approx(4.0, abs=0.01)
    assert spacing.pair == 7


def test_spacing_worst_positive_first():
    spacing = measure.spacing_errors(phase_edges("phases_b.txt"), PERIOD)
    assert spacing.errors / PS == pytest.approx([3.5, -2.5, -1, 0, 0, 0, 0, 0], abs=0.01)
    assert spacing.worst / PS == pytest.approx(3.5, abs=0.01)
    assert spacing.pair == 0


def test_spacing_bad_input():
    phases = phase_edges("phases_a.txt")
    with pytest.raises(ValueError, match="8 phases"):
        measure.spacing_errors(phases[:7], PERIOD)
    with pytest.raises(ValueError, match="ph3 edges has 0 edges"):
        measure.spacing_errors(phases[:2] + [[]] + phases[3:], PERIOD)
    with pytest.raises(ValueError, match="no ph2 edge"):
        measure.spacing_errors([phases[0], phases[1] + 1e-6] + phases[2:], PERIOD)


# ripple_jitter

def test_ripple_jitter():
    pair = ["v(x1.ph3_p)", "v(x1.ph3_n)"]
    assert measure.ripple_jitter(edges("ripple.txt", pair), PERIOD) / PS == pytest.approx(
        1.2, abs=0.01)
    assert measure.ripple_jitter(edges("ripple.txt", pair, "fall"), PERIOD) / PS == (
        pytest.approx(1.2, abs=0.01))


def test_ripple_jitter_bad_input():
    pair = ["v(x1.ph3_p)", "v(x1.ph3_n)"]
    with pytest.raises(ValueError, match="two edges fall in one period"):
        measure.ripple_jitter(edges("ripple.txt", pair, "both"), PERIOD)
    with pytest.raises(ValueError, match="at least 3 needed"):
        measure.ripple_jitter([0.0, PERIOD], PERIOD)


# average_power

def power_case():
    names = ["v(vdd25)", "i(vdd25)", "v(vdd12)", "i(vdd12)"]
    return measure.read_wrdata(CASES / "power.txt", names)


def test_average_power():
    data = power_case()
    supplies = [(-data["i(vdd25)"], data["v(vdd25)"]), (-data["i(vdd12)"], data["v(vdd12)"])]
    power = measure.average_power(data["time"], supplies, 505 * PS, 1505 * PS)
    assert power == pytest.approx(39.975e-3, rel=1e-6)
    supplies = [(-data["i(vdd25)"], 2.5), (-data["i(vdd12)"], 1.2)]
    power = measure.average_power(data["time"], supplies, 0.0, 1000 * PS)
    assert power == pytest.approx(28.6e-3, rel=1e-6)


def test_average_power_bad_input():
    data = power_case()
    time = data["time"]
    supplies = [(-data["i(vdd25)"], 2.5)]
    with pytest.raises(ValueError, match="negative"):
        measure.average_power(time, [(data["i(vdd25)"], 2.5)], 0.0, 1000 * PS)
    with pytest.raises(ValueError, match="not inside"):
        measure.average_power(time, supplies, 0.0, 4000 * PS)
    with pytest.raises(ValueError, match="300 samples, time has 301"):
        measure.average_power(time, [(-data["i(vdd25)"][1:], 2.5)], 0.0, 1000 * PS)
    with pytest.raises(ValueError, match="no supplies"):
        measure.average_power(time, [], 0.0, 1000 * PS)


# Output swing

def test_swing_reads_the_window_only():
    time = np.linspace(0, 4e-9, 401)
    values = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    values[time > 3e-9] = 2.0
    lowest, highest = measure.swing(time, values, 1e-9, 3e-9)
    print(f"swing {lowest:.3f} to {highest:.3f} V")
    assert lowest == pytest.approx(0.1, abs=1e-3)
    assert highest == pytest.approx(1.1, abs=1e-3)


def test_swing_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.swing(time, np.zeros(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.swing(time, np.zeros(10), 0, 1e-9)


@pytest.mark.parametrize("order", [("full", "short"), ("short", "full")])
def test_short_swings_names_each_output_that_misses_a_level(order):
    levels = {"full": (0.02, 1.15), "short": (0.39, 0.82)}
    swings = {name: levels[name] for name in order}
    assert measure.short_swings(swings, 0.12, 1.08) == ["short"]
    assert measure.short_swings({"high": (0.5, 1.15)}, 0.12, 1.08) == ["high"]
    assert measure.short_swings({"low": (0.0, 0.9)}, 0.12, 1.08) == ["low"]


def test_short_swings_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.short_swings({}, 0.12, 1.08)
    with pytest.raises(ValueError):
        measure.short_swings({"x": (1.0, 0.2)}, 0.12, 1.08)
    with pytest.raises(ValueError):
        measure.short_swings({"x": (0.0, 1.2)}, 1.08, 0.12)
