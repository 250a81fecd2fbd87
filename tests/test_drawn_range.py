"""Tests of the drawn line's range bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import drawn_range, line, spicerun

ROOT = Path(__file__).resolve().parent.parent


def test_flat_names():
    assert drawn_range.flat("xline.xvi.x") == "xline.xvi_x"
    assert drawn_range.flat("xline.xrep.cb") == "xline.xrep_cb"
    assert drawn_range.flat("xline.xs0.xq1.t") == "xline.xs0_xq1_t"
    assert drawn_range.flat("xline.vnt") == "xline.vnt"
    assert drawn_range.flat("ib_vcdl") == "ib_vcdl"


def test_range_margin_known_answers():
    # One period at 2.2 GHz is 454.545 ps
    assert drawn_range.range_margin(379.6e-12, 778.1e-12) == pytest.approx(74.945e-12, abs=1e-15)
    assert drawn_range.range_margin(469.9e-12, 759.2e-12) == pytest.approx(-15.355e-12, abs=1e-15)


def test_range_margin_takes_the_smaller_end():
    assert drawn_range.range_margin(450e-12, 700e-12) == pytest.approx(4.545e-12, abs=1e-15)
    assert drawn_range.range_margin(300e-12, 630e-12) == pytest.approx(5e-12, abs=1e-15)
    assert drawn_range.range_margin(300e-12, 610e-12) == pytest.approx(-15e-12, abs=1e-15)


def test_range_margin_refuses_no_range():
    with pytest.raises(ValueError, match="not a range"):
        drawn_range.range_margin(700e-12, 450e-12)
    with pytest.raises(ValueError, match="not a range"):
        drawn_range.range_margin(0.0, 450e-12)


def schematics(folder):
    folder.mkdir()
    (folder / "cml2cmos.spice").write_text(".subckt cml2cmos a b\nR1 a b 1k\n.ends\n")
    (folder / "vcdl_leaf.spice").write_text(".subckt VCDL a b\nR1 a b 2k\n.ends\n")
    return folder


def test_cells_netlist_keeps_schematics_of_undrawn_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(drawn_range, "SCHEMATICS", schematics(tmp_path / "netlist"))
    extracted = tmp_path / "vcdl.spice"
    extracted.write_text("* extracted\n.subckt vcdl in_p in_n\nC1 in_p in_n 1f\n.ends\n")
    path, drawn = drawn_range.cells_netlist(extracted, tmp_path)
    text = path.read_text()
    assert drawn == {"vcdl"}
    assert ".subckt cml2cmos" in text
    assert "R1 a b 2k" not in text
    assert text.count(".subckt vcdl") == 1


def test_cells_netlist_bad_input(tmp_path, monkeypatch):
    monkeypatch.setattr(drawn_range, "SCHEMATICS", schematics(tmp_path / "netlist"))
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(spicerun.RunError, match="no subcircuit"):
        drawn_range.cells_netlist(empty, tmp_path)
    with pytest.raises(FileNotFoundError):
        drawn_range.cells_netlist(tmp_path / "missing.spice", tmp_path)
    monkeypatch.setattr(drawn_range, "SCHEMATICS", tmp_path / "none")
    extracted = tmp_path / "vcdl.spice"
    extracted.write_text(".subckt vcdl a\n.ends\n")
    with pytest.raises(spicerun.RunError, match="make netlists"):
        drawn_range.cells_netlist(extracted, tmp_path)


def test_loaded_deck_takes_the_extracted_line(tmp_path, monkeypatch):
    monkeypatch.setattr(line, "NODESETS", [dict(start) for start in line.NODESETS])
    monkeypatch.setattr(line, "VCTRL_NODE", line.VCTRL_NODE)
    deck = drawn_range.loaded_deck(tmp_path, {"vcdl"})
    assert "spice/vcdl.spice" not in deck
    nodeset = line.nodeset_line(deck)
    assert "v(xline.xvi_x)={vset}" in nodeset
    assert "v(xline.xrep_cb)=" in nodeset
    assert "v(xline.vnt)=" in nodeset
    assert "xline.xvi.x" not in nodeset
    assert line.VCTRL_NODE == "xline.xvi.x"


def test_flat_names_for_the_line_bench(monkeypatch):
    monkeypatch.setattr(line, "NODESETS", [dict(start) for start in line.NODESETS])
    monkeypatch.setattr(line, "VCTRL_NODE", line.VCTRL_NODE)
    drawn_range.use_flat_names()
    drawn_range.use_flat_names()
    assert line.VCTRL_NODE == "xline.xvi_x"
    assert {"xline.xrep_cb": 1.75, "xline.vpb": 0.85, "xline.vnt": 1.0} in line.NODESETS
    assert {"xline.xvi_x": 1.3} in line.NODESETS


def test_loaded_deck_keeps_the_schematic_line(tmp_path, monkeypatch):
    monkeypatch.setattr(line, "VCTRL_NODE", line.VCTRL_NODE)
    deck = drawn_range.loaded_deck(tmp_path, {"dl_stage", "dl_vi"})
    assert deck == line.line_deck(tmp_path)
    assert line.VCTRL_NODE == "xline.xvi.x"


def test_plot_layout_refuses_a_missing_view(tmp_path):
    python = os.environ.get("PYTHON_EXE") or sys.executable
    out = tmp_path / "layout.png"
    result = subprocess.run([python, str(ROOT / "doc/plots/plot_layout.py"),
                             str(tmp_path / "missing.gds"), str(out)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "make layout" in result.stderr
    assert not out.exists()


def test_line_bench_takes_flat_names_once(monkeypatch):
    monkeypatch.setattr(line, "NODESETS", [dict(start) for start in line.NODESETS])
    monkeypatch.setattr(line, "VCTRL_NODE", line.VCTRL_NODE)
    line.use_flat_names()
    line.use_flat_names()
    assert line.VCTRL_NODE == "xline.xvi_x"
    assert {"xline.xvi_x": 1.3} in line.NODESETS
