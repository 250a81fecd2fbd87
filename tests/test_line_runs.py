"""Tests of the line bench's runs: sources, node sets, periods and windows."""

import re
from pathlib import Path

import numpy as np
import pytest

from benches import line, spicerun

CASES = Path(__file__).resolve().parent / "cases" / "line"
PS = 1e-12
DECK = """loaded line
Vdd vdd25 0 {vdd}
Vctl vctrl 0 {vset}
.nodeset v(xline.vnt)=1.05 v(xline.xvi.x)={vset}
"""


def solution():
    return (CASES / "tran_solution.log").read_text()


# reference_waveforms

def deck_source(name, values):
    """The pwl corners of one reference source of line.sp, evaluated with values."""
    text = (Path(line.ROOT) / "benches/line.sp").read_text()
    match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)\s*\+?\s*r=", text, re.MULTILINE | re.DOTALL)
    body = match.group(1).replace("\n+", " ")
    numbers = []
    for token in body.split():
        token = token.strip("{}").replace("20p", "20e-12")
        numbers.append(eval(token, {}, dict(values)))
    return numbers


@pytest.mark.parametrize("period", [455 * PS, 625 * PS])
def test_reference_waveforms_match_the_deck(period):
    values = {"vdd": 2.5, "per": period, "edge": line.EDGE, "tfirst": line.FIRST_EDGE}
    positive, negative = line.reference_waveforms(2.5, period)
    assert positive == pytest.approx(deck_source("Vrp", values), abs=1e-15)
    assert negative == pytest.approx(deck_source("Vrn", values), abs=1e-15)


def test_reference_waveforms_follow_the_supply():
    positive, negative = line.reference_waveforms(2.25, 500 * PS)
    assert positive[1::2] == pytest.approx([2.1, 2.1, 1.95, 1.95, 2.25, 2.25, 1.95, 1.95])
    assert negative[1::2] == pytest.approx([2.1, 2.1, 2.25, 2.25, 1.95, 1.95, 2.25, 2.25])
    assert positive[::2][-1] == pytest.approx(line.FIRST_EDGE + 500 * PS)


# read_operating_point on an initial transient solution

def test_solution_values():
    nodes = line.read_operating_point(solution(), DECK)
    assert nodes == {"ib_vcdl": "1.12484", "xline.vnt": "1.14107", "xline.vpb": "0.447859",
                     "xline.xvi.x": "1.38886", "xline.xrep.xq3.t": "10.8317"}


def test_solution_bad_input():
    with pytest.raises(spicerun.RunError, match="garbled"):
        line.read_operating_point(solution().replace("0.447859", "0.447859 -nan"), DECK)
    with pytest.raises(spicerun.RunError, match="xline.vpb = -nan"):
        line.read_operating_point(solution().replace("0.447859", "-nan"), DECK)
    with pytest.raises(spicerun.RunError, match="not a number"):
        line.read_operating_point(solution().replace("0.447859", "0.44x"), DECK)
    with pytest.raises(spicerun.RunError, match="heading"):
        line.read_operating_point(solution().replace("----  ", "xxxx  "), DECK)
    with pytest.raises(spicerun.RunError, match="no node voltages"):
        line.read_operating_point(solution().replace("xline.xvi.x ", "xline.xvi.y "), DECK)


# header_vdd

def test_header_vdd(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=2.375\n.param vddl=1.2\n")
    assert line.header_vdd(header) == pytest.approx(2.375)
    header.write_text(".temp 27\n.param vddl=1.2\n")
    with pytest.raises(spicerun.RunError, match="0 vdd"):
        line.header_vdd(header)
    header.write_text(".param vdd=2.5v\n")
    with pytest.raises(spicerun.RunError, match="not a number"):
        line.header_vdd(header)


# next_period and first_guess

def test_next_period_on_the_assumed_slope():
    # delay = 300 ps + 0.25 period meets the period at 400 ps
    assert line.next_period([(500 * PS, 425 * PS)]) == pytest.approx(line.SHORTEST)
    assert line.next_period([(600 * PS, 450 * PS)]) == pytest.approx(line.SHORTEST)
    # delay = 375 ps + 0.25 period meets it at 500 ps, from below and from above
    assert line.next_period([(460 * PS, 490 * PS)]) == pytest.approx(500 * PS)
    assert line.next_period([(560 * PS, 515 * PS)]) == pytest.approx(500 * PS)


def test_next_period_on_the_measured_slope():
    # delay = 250 ps + 0.5 period meets the period at 500 ps
    tried = [(460 * PS, 480 * PS), (480 * PS, 490 * PS)]
    assert line.next_period(tried) == pytest.approx(500 * PS)
    assert line.next_period(tried[::-1]) == pytest.approx(500 * PS)


def test_next_period_stays_in_range():
    assert line.next_period([(620 * PS, 700 * PS)]) == pytest.approx(line.LONGEST)


def test_first_guess_at_the_own_temperature():
    delays = {(0, 0): 400 * PS, (1, 0): 440 * PS, (0, 1): 360 * PS}
    assert line.first_guess({}, None, 0, 0) == pytest.approx(line.FIRST_GUESS)
    assert line.first_guess(delays, None, 0, 1) == pytest.approx(400 * PS * 0.87)
    assert line.first_guess(delays, None, 1, 1) == pytest.approx(360 * PS * line.NEXT_BAND)
    assert line.first_guess(delays, None, 2, 0) == pytest.approx(484 * PS)


def test_first_guess_from_the_reference():
    reference = {(0, 0): 400 * PS, (0, 1): 360 * PS, (1, 1): 420 * PS, (1, 0): 460 * PS}
    assert line.first_guess({}, reference, 0, 0) == pytest.approx(400 * PS)
    # band 0 follows the point below, a later band the band below
    delays = {(0, 0): 440 * PS}
    assert line.first_guess(delays, reference, 0, 1) == pytest.approx(396 * PS)
    delays = {(0, 1): 342 * PS}
    assert line.first_guess(delays, reference, 1, 1) == pytest.approx(399 * PS)


# run_point on a line with a known period response

def fake_line(monkeypatch, response):
    """A runner whose delay follows response(period), and the runs it made."""
    made = []

    def run(tag, band, period, stop, step):
        made.append((period, stop, step))
        return Path(f"{tag}:{period!r}"), False, 1.0

    def delay(path, period, settle=line.SETTLE):
        return response(float(str(path).split(":")[1]))

    monkeypatch.setattr(line, "point_delay", delay)
    return run, made


def test_run_point_meets_the_period(monkeypatch):
    run, made = fake_line(monkeypatch, lambda period: 300 * PS + 0.5 * period)
    delay, period, slow = line.run_point(run, 3, 1.3, 470 * PS, "test")
    assert abs(delay - period) < line.AGREE * period
    assert delay == pytest.approx(600 * PS, rel=0.01)
    assert not slow
    assert len(made) <= 3
    assert made[0][2] == pytest.approx(line.LONGEST_STEP)
    assert made[-1][2] == pytest.approx(made[-1][0] / line.STEPS)
    assert made[-1][2] > 11.5 * PS


def test_run_point_clips_to_the_range(monkeypatch):
    run, made = fake_line(monkeypatch, lambda period: 330 * PS + 0.05 * period)
    delay, period, _ = line.run_point(run, 0, 1.7, 350 * PS, "test")
    assert period == pytest.approx(line.SHORTEST)
    assert delay == pytest.approx(330 * PS + 0.05 * line.SHORTEST)
    assert len(made) == 1

    assert made[0][1] == pytest.approx(line.run_length(line.SETTLE, line.SHORTEST, 350 * PS))


def test_run_length_follows_the_last_edge():
    # reference edges leave stage 0 at 157.875 ps + k 227.5 ps, the last before 1655 ps at k = 6
    assert line.run_length(1.2e-9, 455 * PS, 363 * PS) == pytest.approx(
        (1522.875 + 1.15 * 363 + 50) * PS)

    # a line slower than its period keeps one period of margin
    assert line.run_length(1.6e-9, 625 * PS, 767 * PS) == pytest.approx(
        (1600 + 625 + 1.15 * 625 + 50) * PS)


def test_run_point_fails_on_a_line_that_runs_away(monkeypatch):
    run, made = fake_line(monkeypatch, lambda period: 550 * PS if period < 520 * PS else 480 * PS)
    with pytest.raises(ValueError, match="still moves with the period"):
        line.run_point(run, 5, 1.1, 500 * PS, "test")
    assert len(made) == line.RUNS + 1


def test_run_point_gives_a_slow_start_one_longer_run(monkeypatch):
    calls = []

    def delay(path, period, settle=line.SETTLE):
        calls.append(settle)
        if len(calls) == 1:
            raise ValueError("no single rise edge passes all stages")
        return period

    monkeypatch.setattr(line, "point_delay", delay)
    made = []
    result = line.run_point(lambda *args: (made.append(args) or Path("x"), False, 1.0), 7, 1.0,
                            625 * PS, "test")
    assert result[0] == pytest.approx(line.LONGEST)
    assert calls == pytest.approx([line.SETTLE, line.SETTLE + 1e-9])

    def never(path, period, settle=line.SETTLE):
        raise ValueError("no single rise edge passes all stages")

    monkeypatch.setattr(line, "point_delay", never)
    with pytest.raises(ValueError, match="band 7"):
        line.run_point(lambda *args: (Path("x"), False, 1.0), 7, 1.0, 625 * PS, "test")


# windows from the segment sweeps

def write_segment(path, name, start, stop, switch, rising):
    values = np.arange(start, stop + (0.25e-3 if stop > start else -0.25e-3),
                       0.5e-3 if stop > start else -0.5e-3)
    high = values > switch if rising else values >= switch
    output = np.where(high, 1.2, 0.0)
    lines = [f"v-sweep {name}"] + [f"{v:.8e} {o:.8e}" for v, o in zip(values, output)]
    path.write_text("\n".join(lines) + "\n")


TAPS = [0.9, 1.05, 1.55, 1.7]


def fake_window(monkeypatch, tmp_path, shifts):
    monkeypatch.setattr(spicerun, "run", lambda *args, **kwargs: "")
    for number, tap in enumerate(TAPS):
        name = line.COMPARATORS[number]
        write_segment(tmp_path / f"window_up_{number}.txt", name, tap - 0.05, tap + 0.05,
                      tap + shifts[number], True)
        write_segment(tmp_path / f"window_down_{number}.txt", name, tap + 0.05, tap - 0.05,
                      tap + shifts[number] - 0.025, False)


def test_windows_from_the_segments(monkeypatch, tmp_path):
    fake_window(monkeypatch, tmp_path, [0.012, 0.0125, 0.012, 0.0125])
    thresholds, acquisition, lock = line.windows("header", "cells", tmp_path, 1.2)
    assert acquisition == pytest.approx((1.0625, 1.562), abs=3e-4)
    assert lock == pytest.approx((0.887, 1.7125), abs=3e-4)
    assert thresholds[0, "up"] == pytest.approx(0.912, abs=3e-4)


def test_windows_bad_input(monkeypatch, tmp_path):
    fake_window(monkeypatch, tmp_path, [0.012, 0.0125, 0.012, 0.0125])
    (tmp_path / "window_down_0.txt").unlink()
    with pytest.raises(ValueError, match="does not exist"):
        line.windows("header", "cells", tmp_path, 1.2)

    # a comparator that does not switch inside its segment
    fake_window(monkeypatch, tmp_path, [0.012, 0.08, 0.012, 0.0125])
    with pytest.raises(ValueError, match="no both edges"):
        line.windows("header", "cells", tmp_path, 1.2)


# failures that a session must catch

@pytest.mark.parametrize("text", [
    "Error: no such device or model name vrq\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n",
    "tran simulation(s) aborted\n",
    "alterx: no such command available in ngspice\n",
])
def test_session_failures(text):
    assert line.FAILED.search("ngspice 4 -> tran 5p 2n 0 10p\n" + text)


def test_session_warnings_pass():
    assert not line.FAILED.search("Warning: singular matrix:  check node ph7_n\n"
                                  "Note: Starting dynamic gmin stepping\n")


# simulate: node sets in turn, from a given place

def fake_ngspice(monkeypatch, tmp_path, works):
    """spicerun.run that finds an operating point only from a node set holding works."""
    tried = []

    def run(path, header, netlists, folder, params, log_name):
        text = Path(path).read_text()
        tried.append(text)
        if works not in text:
            (Path(folder) / log_name).write_text("Error: operating point could not be found\n")
            raise spicerun.RunError("ngspice failed")
        return "log"

    monkeypatch.setattr(spicerun, "run", run)
    return tried


def test_simulate_tries_node_sets_in_turn(monkeypatch, tmp_path):
    tried = fake_ngspice(monkeypatch, tmp_path, "v(xline.xvi.x)=1.3")
    log, place = line.simulate(DECK, "header", "cells", tmp_path, "run", {}, ["op"])
    assert (log, place) == ("log", 1)
    assert len(tried) == 2


def test_simulate_starts_at_the_node_set_that_worked(monkeypatch, tmp_path):
    tried = fake_ngspice(monkeypatch, tmp_path, "v(xline.xvi.x)=1.3")
    _, place = line.simulate(DECK, "header", "cells", tmp_path, "run", {}, ["op"], skip=1)
    assert place == 1
    assert len(tried) == 1


def test_simulate_fails_when_no_node_set_works(monkeypatch, tmp_path):
    tried = fake_ngspice(monkeypatch, tmp_path, "v(xline.xvi.x)=1.3")
    with pytest.raises(spicerun.RunError):
        line.simulate(DECK, "header", "cells", tmp_path, "run", {}, ["op"], skip=2)
    assert len(tried) == 1
