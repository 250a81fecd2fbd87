"""Tests of the sg13_lv terminal check."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import lv_stress

CASES = Path(__file__).resolve().parent / "cases" / "lv"


def devices():
    subckts, top = lv_stress.read_netlist(CASES / "deck.sp")
    return lv_stress.lv_devices(subckts, top)


def own_devices():
    return [d for d in devices() if not lv_stress.is_kit_cell(d)]


def worst(raw):
    return lv_stress.worst_stress(own_devices(), lv_stress.read_raw(CASES / raw))


# Cases

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_lv_cases.py"), str(tmp_path)],
                   check=True, capture_output=True)
    made = sorted(p.name for p in tmp_path.iterdir())
    assert made == sorted(p.name for p in CASES.iterdir() if p.suffix != ".py")
    for name in made:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), name


# Netlist

def test_flattens_lv_devices_only():
    found = {d.name: d for d in devices()}
    assert sorted(found) == ["xa.xml", "xa.xmp", "xb.xml", "xb.xmp", "xk.xn", "xk.xp"]
    assert found["xk.xp"].nets == {"d": "kout", "g": "lvl", "s": "vdd12", "b": "vdd12"}
    assert [d.name for d in devices() if lv_stress.is_kit_cell(d)] == ["xk.xn", "xk.xp"]
    assert found["xa.xmp"].nets == {"d": "mid_a", "g": "in_a", "s": "0", "b": "0"}
    assert found["xb.xmp"].nets == {"d": "mid_b", "g": "in_b", "s": "0", "b": "0"}
    assert found["xb.xml"].nets == {"d": "mid_b", "g": "mid_b", "s": "vdd12", "b": "vdd12"}
    assert found["xa.xml"].model == "sg13_lv_pmos"


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include missing.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        lv_stress.read_netlist(deck)


def test_undefined_subckt_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nX1 a b c mystery\n.end\n")
    subckts, top = lv_stress.read_netlist(deck)
    with pytest.raises(ValueError, match="mystery"):
        lv_stress.lv_devices(subckts, top)


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {CASES / 'sub.spice'}\nX1 a b c half\n.end\n")
    subckts, top = lv_stress.read_netlist(deck)
    with pytest.raises(ValueError, match="ports"):
        lv_stress.lv_devices(subckts, top)


def test_unclosed_subckt_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt open a b\nXM a b 0 0 sg13_lv_nmos\n.end\n")
    with pytest.raises(ValueError, match="no .ends"):
        lv_stress.read_netlist(deck)


# Raw files

def test_reads_binary_and_ascii_alike():
    binary = lv_stress.read_raw(CASES / "worst_a.raw")
    ascii_ = lv_stress.read_raw(CASES / "worst_a_ascii.raw")
    assert set(binary) == set(ascii_)
    assert binary["time"].size == 101
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=0), name
    assert binary["in_a"].max() == pytest.approx(1.45)


@pytest.mark.parametrize("raw", ["short.raw", "short_ascii.raw", "headless.raw"])
def test_garbled_raw_fails(raw):
    with pytest.raises(ValueError):
        lv_stress.read_raw(CASES / raw)


def test_reads_ngspice_raw(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\n.subckt half a\nR1 a m 1k\nR2 m 0 1k\n.ends\n"
                    "V1 top 0 pwl(0 0 1n 1.3)\nX1 top half\n.tran 0.1n 1n\n"
                    ".control\nrun\nwrite divider.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    waves = lv_stress.read_raw(tmp_path / "divider.raw")
    assert waves["top"][-1] == pytest.approx(1.3)
    assert waves["x1.m"][-1] == pytest.approx(0.65)


# Worst terminal voltage

def test_worst_in_first_half():
    stress = worst("worst_a.raw")
    assert stress.volts == pytest.approx(1.45)
    assert (stress.device, stress.pair) == ("xa.xmp", "g-s")
    assert 0.4e-9 < stress.time < 0.6e-9


def test_worst_in_second_half():
    stress = worst("worst_b.raw")
    assert stress.volts == pytest.approx(1.45)
    assert (stress.device, stress.pair) == ("xb.xmp", "g-s")
    assert 0.6e-9 < stress.time < 0.8e-9


def test_negative_difference_counts():
    stress = worst("dip.raw")
    assert stress.volts == pytest.approx(1.7)
    assert (stress.device, stress.pair) == ("xa.xml", "d-s")


def test_kit_cells_apart():
    kit = [d for d in devices() if lv_stress.is_kit_cell(d)]
    stress = lv_stress.worst_stress(kit, lv_stress.read_raw(CASES / "worst_a.raw"))
    assert stress.volts == pytest.approx(2.0)
    assert stress.device == "xk.xn"
    assert worst("worst_a.raw").volts == pytest.approx(1.45)


def test_missing_net_fails():
    with pytest.raises(ValueError, match="mid_b"):
        worst("no_mid_b.raw")


def test_no_devices_fails():
    with pytest.raises(ValueError, match="no sg13_lv"):
        lv_stress.worst_stress([], lv_stress.read_raw(CASES / "worst_a.raw"))


def test_command_prints_figure(tmp_path):
    for name in ("sub.spice", "worst_a.raw"):
        (tmp_path / name).write_bytes((CASES / name).read_bytes())
    (tmp_path / "run.sp").write_text((CASES / "deck.sp").read_text())
    result = subprocess.run([sys.executable, "-m", "benches.lv_stress", str(tmp_path), "worst_a.raw"],
                            cwd=CASES.parent.parent.parent, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lv_stress_v = 1.4500" in result.stdout
    assert "lv_stress_kit_v = 2.0000" in result.stdout


def test_command_without_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text((CASES / "deck.sp").read_text())
    (tmp_path / "sub.spice").write_text((CASES / "sub.spice").read_text())
    result = subprocess.run([sys.executable, "-m", "benches.lv_stress", str(tmp_path)],
                            cwd=CASES.parent.parent.parent, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lv_stress_v" not in result.stdout
