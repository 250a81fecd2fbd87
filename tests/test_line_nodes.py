"""Tests of the line bench's node sets."""

from pathlib import Path

import pytest

from benches import line, spicerun

CASES = Path(__file__).resolve().parent / "cases" / "line"
DECK = """loaded line
Vdd vdd25 0 {vdd}
Vctl vctrl 0 {vset}
Vb0 band_h0 0 {bit0*vdd}
Fline vdd25 ib_vcdl Vsense 1
.nodeset v(xline.vnt)=1.05 v(xline.vpb)=0.75 v(xline.xvi.x)={vset}
"""


def printed():
    return (CASES / "op_print.log").read_text()


def test_operating_point_values():
    nodes = line.read_operating_point(printed(), DECK)
    assert nodes == {"ib_vcdl": "1.11011", "xline.vnt": "1.04274", "xline.vpb": "0.82514",
                     "xline.xvi.x": "1.06315", "xline.xs0.xq1.t": "0.012"}


def test_operating_point_keeps_nodes_of_current_sources():
    nodes = line.read_operating_point(printed(), DECK.replace("Vdd vdd25", "Vdd vddx"))
    assert nodes["vdd25"] == "2.5"
    assert "ib_vcdl" in nodes


def test_operating_point_bad_input():
    with pytest.raises(spicerun.RunError, match="not a number"):
        line.read_operating_point(printed().replace("8.2513989893e-01", "8.25e-01x"), DECK)
    with pytest.raises(spicerun.RunError, match="nan"):
        line.read_operating_point(printed().replace("1.0427358244e+00", "nan"), DECK)
    with pytest.raises(spicerun.RunError, match="no node voltages"):
        line.read_operating_point(printed().replace("xline.xvi.x =", "xline.xvi.y ="), DECK)
    with pytest.raises(spicerun.RunError, match="no node voltages"):
        line.read_operating_point("", DECK)


def test_node_sets_start_from_the_solved_point():
    own = DECK.splitlines()[-1]
    nodes = line.read_operating_point(printed(), DECK)
    sets = list(line.node_sets(own, nodes))
    assert len(sets) == 1 + len(line.NODESETS)
    assert sets[0].startswith(".nodeset v(ib_vcdl)=1.11011 v(xline.vnt)=1.04274")
    assert "v(xline.xvi.x)={vset}" in sets[0]
    assert "1.06315" not in sets[0]
    assert sets[1] == own


def test_node_sets_without_a_solved_point():
    own = DECK.splitlines()[-1]
    sets = list(line.node_sets(own, None))
    assert len(sets) == len(line.NODESETS)
    assert sets[0] == own
    assert "v(xline.xvi.x)=1.3" in sets[1]
    assert "v(xline.vpb)=0.85" in sets[2]


# lean_nodes and the options a run starts with

def test_lean_nodes_drop_thermal_and_substrate_nodes():
    nodes = {"xline.xs0.xq1.t": "10.8", "xline.xs0.xq1.s1": "3.8e-08", "xsense.dt": "0",
             "xline.xs0.tail": "0.41", "xline.xvi.x": "1.06", "xline.vnt": "1.04",
             "xline.xrep.ht": "2.2"}
    assert line.lean_nodes(nodes) == {"xline.xs0.tail": "0.41", "xline.xvi.x": "1.06",
                                      "xline.vnt": "1.04", "xline.xrep.ht": "2.2"}
    assert line.lean_nodes({}) == {}


def test_start_options():
    solved = line.start_options(True)
    assert "optran 1 0 0 0 0 0" in solved
    assert f"option itl1={line.SOLVED_ITERATIONS}" in solved
    assert "option noopiter" not in solved
    assert line.start_options(False) == ["option noopiter"]


class FakeNgspice:
    """A pipe-mode ngspice that echoes each mark it is sent and records the rest."""

    def __init__(self, args, cwd, **kwargs):
        self.sent = []
        self.stdin = self
        self.stdout = self.lines()
        self.pid = 0

    def write(self, text):
        self.sent.append(text)

    def flush(self):
        pass

    def lines(self):
        while True:
            yield self.sent[-1].split()[-1] + "\n"

    def poll(self):
        return 0


def fake_session(monkeypatch, tmp_path, nodes):
    monkeypatch.setattr(line.subprocess, "Popen", FakeNgspice)
    monkeypatch.setattr(spicerun, "spiceinit", lambda: "")
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".temp 27\n")
    cells.write_text("* cells\n")
    session = line.Session(DECK, header, cells, tmp_path, "s", 1.3, 2.5, nodes)
    return session, (tmp_path / "s_deck.sp").read_text()


def test_session_starts_from_the_lean_solved_point(monkeypatch, tmp_path):
    nodes = {"xline.vnt": "1.04274", "xline.xs0.xq1.t": "0.012", "xline.xvi.x": "1.06315"}
    session, deck = fake_session(monkeypatch, tmp_path, nodes)
    assert "v(xline.vnt)=1.04274" in deck
    assert "xq1.t" not in deck
    assert "v(xline.xvi.x)={vset}" in deck
    assert "option itl1=" in session.process.sent[0]
    assert "noopiter" not in session.process.sent[0]
    session.close()


def test_session_from_the_own_node_set_skips_the_direct_iteration(monkeypatch, tmp_path):
    session, deck = fake_session(monkeypatch, tmp_path, None)
    assert DECK.splitlines()[-1] in deck
    assert "option noopiter" in session.process.sent[0]
    assert "itl1" not in session.process.sent[0]
    session.close()
