"""Tests of the spacing bench's figures."""

import numpy as np
import pytest

from benches import spacing

PS = 1e-12
PERIOD = 500 * PS
VDDL = 1.2
RAMP = 40 * PS


def square(time, rises, low, high):
    """A clock with linear ramps centred on its rising edges and half a period later."""
    values = np.full(time.size, low)
    for rise in rises:
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - rise - PERIOD / 2) / RAMP + 0.5, 0, 1)
        values = values + (high - low) * (up - down)
    return values


def write_run(path, line_errors, converter_errors, swing=(0.0, VDDL)):
    """Line phases and converter outputs with known edge errors, in wrdata layout."""
    time = np.arange(0, 4.0e-9, 1 * PS)
    columns = {}
    for k in range(8):
        first = 1.0e-9 + (k + 1) * PERIOD / 8 + line_errors[k]
        rises = first + PERIOD * np.arange(6)
        difference = square(time, rises, -0.2, 0.2)
        columns[f"v(ph{k + 1}_p)"] = 2.3 + difference / 2
        columns[f"v(ph{k + 1}_n)"] = 2.3 - difference / 2
        columns[f"v(out{k + 1})"] = square(time, rises + 150 * PS + converter_errors[k], *swing)
    names = list(columns)
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in np.column_stack([time] + [columns[n] for n in names])]
    path.write_text("\n".join(lines) + "\n")
    return path


# spacing_figures

def test_converter_and_line_are_split(tmp_path):
    line_errors = np.array([0, 0, 0, 0, 2, 0, 0, 0]) * PS
    converter_errors = np.array([0, 0, 3, 0, 0, 0, 0, 0]) * PS
    path = write_run(tmp_path / "run.txt", line_errors, converter_errors)
    outputs, phases = spacing.spacing_figures(path, VDDL)
    assert phases.errors / PS == pytest.approx([0, 0, 0, 2, -2, 0, 0, 0], abs=0.05)
    assert outputs.errors / PS == pytest.approx([0, 3, -3, 2, -2, 0, 0, 0], abs=0.05)
    assert outputs.worst / PS == pytest.approx(3, abs=0.05)
    assert phases.worst / PS == pytest.approx(2, abs=0.05)


def test_early_output_gives_opposite_signs(tmp_path):
    converter_errors = np.array([0, 0, 0, 0, 0, 0, 0, -4]) * PS
    path = write_run(tmp_path / "run.txt", np.zeros(8), converter_errors)
    outputs, _ = spacing.spacing_figures(path, VDDL)
    assert outputs.errors[6] / PS == pytest.approx(-4, abs=0.05)
    assert outputs.errors[7] / PS == pytest.approx(4, abs=0.05)
    assert outputs.pair in (6, 7)


def test_partial_swing_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt", np.zeros(8), np.zeros(8), swing=(0.28, 0.73))
    with pytest.raises(ValueError, match="does not switch"):
        spacing.spacing_figures(path, VDDL)


def test_missing_column_is_refused(tmp_path):
    path = write_run(tmp_path / "run.txt", np.zeros(8), np.zeros(8))
    text = path.read_text().replace("v(ph8_n)", "v(ph9_n)")
    path.write_text(text)
    with pytest.raises(ValueError, match="no column v\\(ph8_n\\)"):
        spacing.spacing_figures(path, VDDL)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        spacing.spacing_figures(tmp_path / "none.txt", VDDL)


# check_swing

def test_swing_limits():
    spacing.check_swing("out1", np.array([0.2, 1.0]), VDDL)
    with pytest.raises(ValueError, match="0.300 to 1.150"):
        spacing.check_swing("out1", np.array([0.3, 1.15]), VDDL)
    with pytest.raises(ValueError, match="0.050 to 0.900"):
        spacing.check_swing("out1", np.array([0.05, 0.9]), VDDL)


# rising_delay

def write_chain(path, rise_delay, fall_delay, drift=0.0):
    """tap0 to tap8 with given rising and falling delays, in wrdata layout."""
    time = np.arange(0, 3.6e-9, 1 * PS)
    columns = {}
    for number, stage in enumerate(spacing.TAPS):
        rises = 0.3e-9 + PERIOD * np.arange(7)
        rises = rises + number * (rise_delay + drift * np.arange(7)) / 8
        falls = rises + PERIOD / 2 + number * (fall_delay - rise_delay) / 8
        difference = np.full(time.size, -0.2)
        for rise, fall in zip(rises, falls):
            up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
            down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
            difference = difference + 0.4 * (up - down)
        columns[f"v({stage}_p)"] = 2.3 + difference / 2
        columns[f"v({stage}_n)"] = 2.3 - difference / 2
    names = list(columns)
    lines = ["time " + " ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row)
              for row in np.column_stack([time] + [columns[n] for n in names])]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rising_delay_ignores_the_falling_edge(tmp_path):
    path = write_chain(tmp_path / "chain.txt", 505 * PS, 480 * PS)
    assert spacing.rising_delay(path) / PS == pytest.approx(505, abs=0.1)
    path = write_chain(tmp_path / "chain.txt", 480 * PS, 505 * PS)
    assert spacing.rising_delay(path) / PS == pytest.approx(480, abs=0.1)


def test_rising_delay_refuses_a_drifting_line(tmp_path):
    path = write_chain(tmp_path / "chain.txt", 500 * PS, 500 * PS, drift=20 * PS)
    with pytest.raises(ValueError, match="still"):
        spacing.rising_delay(path)


def test_rising_delay_refuses_a_short_run(tmp_path):
    path = write_chain(tmp_path / "chain.txt", 500 * PS, 500 * PS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1700]) + "\n")
    with pytest.raises(ValueError, match="no single rising edge"):
        spacing.rising_delay(path)


def test_tap_delay_runs_through_the_line_bench(tmp_path, monkeypatch):
    path = write_chain(tmp_path / "run.txt", 505 * PS, 480 * PS)
    calls = []

    def transient(deck, header, cells, folder, tag, params, stop, columns, nodes=None):
        calls.append((tag, params["vset"], stop, list(columns)))
        return path, False

    monkeypatch.setattr(spacing.line, "transient", transient)
    monkeypatch.setattr(spacing, "BAND", 2)
    found, delay = spacing.tap_delay("deck", "header", "cells", tmp_path, "s1", 1.25, 3e-9)
    assert found == path
    assert delay / PS == pytest.approx(505, abs=0.1)
    assert calls == [("s1", "1.25000", 3e-9, spacing.tap_columns())]


def test_correction_at_a_repeated_vctrl_uses_the_last_other_point(monkeypatch):
    monkeypatch.setattr(spacing, "BAND", 2)
    period = spacing.PERIOD
    points = [(1.00, period + 10e-12), (1.05, period + 0.2e-12), (1.05, period + 0.4e-12)]
    slope = (0.4e-12 - 10e-12) / 0.05
    expected = 1.05 + (-0.4e-12) / slope
    assert spacing.next_vctrl(points) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(ValueError):
        spacing.next_vctrl([(1.05, period), (1.00, period - 10e-12)])


def test_first_step_and_repeated_point_use_the_nominal_slope(monkeypatch):
    monkeypatch.setattr(spacing, "BAND", 2)
    period = spacing.PERIOD
    one = spacing.next_vctrl([(1.0, period + 5e-12)])
    twice = spacing.next_vctrl([(1.0, period + 5e-12), (1.0, period + 5e-12)])
    assert one == pytest.approx(twice)
    assert one > 1.0
