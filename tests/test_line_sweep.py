"""Tests of the line bench's runs over both temperature ends on a line with known delays."""

import pytest

from benches import line

PS = 1e-12
ACQUISITION = (1.06, 1.56)
LOCK = (0.9, 1.71)
MIDDLE = round((ACQUISITION[0] + LOCK[1]) / 2, 3)


class FakeRunner:
    def __init__(self, deck, header, cells, folder, vctrl, vdd, label, solved=True,
                 borrowed=None, variant=0):
        self.label, self.vctrl = label, vctrl
        self.solved, self.variant, self.first, self.dropped = solved, variant, None, False

    def close(self):
        pass


def fake_line(monkeypatch, tmp_path, bottoms, limit=770, stops=()):
    """A line whose delay falls from bottoms[temp][band] ps at the window's bottom by 26% a volt
    (so the top is 0.87 of the bottom), stopping above limit ps and at the points in stops
    (temp, band, vctrl); returns the header and the runs made."""
    made = []
    thresholds = {(k, way): v for k, v in enumerate((0.9, 1.06, 1.56, 1.71))
                  for way in ("up", "down")}
    monkeypatch.setattr(line, "windows", lambda *args: (thresholds, ACQUISITION, LOCK))
    monkeypatch.setattr(line, "Runner", FakeRunner)

    def run_point(runner, band, vctrl, guess, label, what=""):
        temp = int(runner.label.split(" at ")[1].split()[0])
        made.append((temp, band, round(vctrl, 3), what))
        delay = bottoms[temp][band] * (1 - 0.26 * (vctrl - ACQUISITION[0])) * PS
        if delay > limit * PS or (temp, band, round(vctrl, 3)) in stops:
            raise ValueError(f"b{band}: delay {delay / PS:.1f} ps, still moving")
        return delay, min(delay, line.LONGEST), False

    monkeypatch.setattr(line, "run_point", run_point)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 125\n.param vdd=2.375\n")
    return header, made


def corner(header, tmp_path, own=125):
    return line.sweep_corner("deck", header, "cells", tmp_path / "run", "ss", own)


SLOW_COLD = [480, 530, 590, 695, 767, 818, 865, 880]
SLOW_HOT = [470, 520, 580, 690, 756, 805, 850, 870]


def test_bands_slow_at_both_ends_are_skipped_without_their_points(monkeypatch, tmp_path):
    header, made = fake_line(monkeypatch, tmp_path, {-40: SLOW_COLD, 125: SLOW_HOT})
    runs, reasons = corner(header, tmp_path)
    assert sorted(reasons) == [5, 6, 7]
    assert "711.7 ps at the acquisition window's top" in reasons[5]["ss at -40 C"]
    assert reasons[6]["ss at 125 C"] == "slower than band 5"
    assert sorted(runs[125]["curves"]) == sorted(runs[-40]["curves"]) == [0, 1, 2, 3, 4]

    # band 5 runs only at the window's top, and bands 6 and 7 never
    assert sorted(run for run in made if run[1] == 5) == [(-40, 5, 1.56, "probe"),
                                                         (125, 5, 1.56, "probe")]
    assert not [run for run in made if run[1] > 5]
    for temp in (-40, 125):
        for vctrl in (ACQUISITION[0], MIDDLE, LOCK[1]):
            assert (temp, 4, vctrl, "") in made


def test_fast_band_skips_its_later_points(monkeypatch, tmp_path):
    cold, hot = [400] + SLOW_COLD[1:], [410] + SLOW_HOT[1:]
    header, made = fake_line(monkeypatch, tmp_path, {-40: cold, 125: hot})
    runs, reasons = corner(header, tmp_path, own=-40)
    assert sorted(reasons) == [0, 5, 6, 7]
    assert "400.0 ps at the acquisition window's bottom" in reasons[0]["ss at -40 C"]
    assert [run for run in made if run[1] == 0] == [(-40, 0, 1.06, ""), (125, 0, 1.06, "")]
    assert sorted(runs[-40]["curves"]) == [1, 2, 3, 4]


def test_band_serving_at_one_end_whose_point_stops_fails(monkeypatch, tmp_path):
    # band 5 serves at 125 C (674 ps at the top) but stops at its bottom (775 ps)
    hot = SLOW_HOT[:5] + [775, 850, 870]
    header, _ = fake_line(monkeypatch, tmp_path, {-40: SLOW_COLD, 125: hot})
    with pytest.raises(ValueError, match="125 C: band 5 serves here"):
        corner(header, tmp_path)


def test_band_serving_at_the_other_end_whose_point_stops_fails(monkeypatch, tmp_path):
    # band 5 serves at -40 C (661 ps at the top) and stops at 125 C, where it is slow
    cold = SLOW_COLD[:5] + [760, 865, 880]
    header, made = fake_line(monkeypatch, tmp_path, {-40: cold, 125: SLOW_HOT})
    with pytest.raises(ValueError, match="125 C: band 5 serves at the other end"):
        corner(header, tmp_path)
    assert (125, 5, 1.56, "probe") in made


def test_band_serving_at_its_own_temperature_runs_everywhere(monkeypatch, tmp_path):
    cold = [430, 470, 515, 565, 620, 680, 720, 750]
    hot = [round(0.98 * delay, 1) for delay in cold]
    header, made = fake_line(monkeypatch, tmp_path, {-40: cold, 125: hot, 27: cold})
    runs, reasons = corner(header, tmp_path, own=27)
    assert reasons == {}
    assert not [run for run in made if run[3] == "probe"]
    for temp in (-40, 125, 27):
        assert sorted(runs[temp]["curves"]) == list(line.BANDS)
    assert len(made) == 3 * 3 * 8


def test_later_point_that_stops_fails_a_band_that_serves(monkeypatch, tmp_path):
    header, _ = fake_line(monkeypatch, tmp_path, {-40: SLOW_COLD, 125: SLOW_HOT},
                          stops={(125, 3, MIDDLE)})
    with pytest.raises(ValueError, match="125 C: band 3 serves at one end at least"):
        corner(header, tmp_path)


def test_later_point_that_stops_skips_a_band_slow_at_both_ends(monkeypatch, tmp_path):
    # band 5 settles at its bottom (800 and 795 ps, unknown at both ends until its top is run),
    # then stops in the middle at -40 C; its tops are 696 and 692 ps
    cold = [480, 530, 590, 720, 745, 800, 850, 880]
    hot = [470, 520, 580, 700, 722.6, 795, 850, 870]
    header, made = fake_line(monkeypatch, tmp_path, {-40: cold, 125: hot}, limit=900,
                             stops={(-40, 5, MIDDLE)})
    runs, reasons = corner(header, tmp_path)
    assert sorted(reasons) == [5, 6, 7]
    assert (125, 5, 1.56, "probe") in made and (-40, 5, 1.56, "probe") in made
    assert (125, 5, MIDDLE, "") not in made
    assert sorted(runs[125]["curves"]) == [0, 1, 2, 3, 4]
