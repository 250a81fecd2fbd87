"""Tests of the crossings report."""

import math
from pathlib import Path

import pytest

from benches import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"

# figures as the typical corner prints them
DIV2 = {"fout_3g2_ghz": 1.6, "fout_4g4_ghz": 2.2, "fout_5g0_ghz": 2.5, "duty_4g4_pct": 50.0,
        "swing_4g4_mv": 307.7, "hold_4g4_mv": 183.8, "tail_min_v": 0.79, "current_ma": 2.91}
BIAS = {"vbg_v": 1.2, "vpre_v": 1.8019, "vfix_v": 1.3015, "vref0_v": 0.90093,
        "vref1_v": 1.0511, "vref2_v": 1.5516, "vref3_v": 1.7018, "vbg_span_pct": 0.15,
        "ib_cp_ua": 100.05, "ib_vcdl_ua": 100.05, "settle_vpre_ns": 141.8, "idd_ma": 0.81}
PHASES = {"delay_ps": 156.9, "delay_spread_ps": 0.03, "duty_pct": 49.9, "sampled_word": 7,
          "lv_stress_v": 1.2405, "lv_stress_kit_v": 1.4456, "i_vdd25_ma": 2.07,
          "i_vdd12_ma": 3.12}


def result(figures, returncode=0, errors=()):
    return {"returncode": returncode, "figures": dict(figures), "errors": list(errors),
            "notes": [], "stdout": "", "stderr": "signoff: deck not found"}


def verdict(bench, figures, **changes):
    return crossings.judge(bench, result({**figures, **changes}))[1:]


# Log reading

def test_reads_figures_last_kept():
    figures = crossings.read_figures((CASES / "run.log").read_text())
    assert figures["fout_3g2_ghz"] == 1.6
    assert figures["fout_4g4_ghz"] == 1.1
    assert figures["q_on_fc"] == pytest.approx(-0.0632547)
    assert figures["r1a"] == pytest.approx(4.12e-9)
    assert math.isnan(figures["swing_4g4_mv"])
    assert "label" not in figures


def test_reads_errors_not_warnings():
    errors = crossings.read_errors((CASES / "run.log").read_text())
    assert len(errors) == 2
    assert errors[0].startswith("Error: measure")
    assert errors[1].endswith("failed!")


# Verdicts

def test_divider_works_at_typical():
    assert verdict("div2", DIV2) == ("works", "")


def test_divider_at_half_rate_fails():
    state, reasons = verdict("div2", DIV2, fout_4g4_ghz=1.1)
    assert state == "fails"
    assert "stops dividing" in reasons


def test_divider_swing_collapse_fails():
    assert verdict("div2", DIV2, swing_4g4_mv=150)[0] == "fails"


def test_low_tail_misses():
    assert verdict("div2", DIV2, tail_min_v=0.25)[0] == "misses"


@pytest.mark.parametrize("vbg, state", [(1.2, "works"), (1.19, "works"), (1.23, "fails"),
                                        (1.17, "fails")])
def test_bias_two_percent(vbg, state):
    assert verdict("bias", BIAS, vbg_v=vbg)[0] == state


def test_bias_outputs_either_order():
    low_first = crossings.judge("bias", result({**BIAS, "ib_cp_ua": 90.0, "ib_vcdl_ua": 110.0}))
    high_first = crossings.judge("bias", result({**BIAS, "ib_cp_ua": 110.0, "ib_vcdl_ua": 90.0}))
    assert "outputs 90 to 110 uA" in low_first[0]
    assert "outputs 90 to 110 uA" in high_first[0]


@pytest.mark.parametrize("volts, state", [(1.30, "works"), (1.35, "misses")])
def test_converter_terminal_limit(volts, state):
    assert verdict("phases", PHASES, lv_stress_v=volts)[0] == state


def test_kit_flop_figure_is_reported_not_judged():
    state, _ = verdict("phases", PHASES, lv_stress_kit_v=1.6)
    assert state == "works"


@pytest.mark.parametrize("word, valid", [(7, True), (15, True), (0b11100001, True),
                                         (0b00010111, False), (0, False), (255, False),
                                         (0b00000011, False), (7.5, False)])
def test_guard_word(word, valid):
    assert crossings.guard_word_valid(word) is valid


def test_nan_figure_fails():
    state, reasons = verdict("div2", DIV2, hold_4g4_mv=math.nan)
    assert state == "fails"
    assert "hold_4g4_mv is nan" in reasons


def test_missing_figure_fails():
    figures = dict(DIV2)
    del figures["fout_3g2_ghz"]
    state, reasons = crossings.judge("div2", result(figures))[1:]
    assert state == "fails"
    assert "fout_3g2_ghz not printed" in reasons


def test_failed_simulation_fails():
    state, reasons = crossings.judge("div2", result(DIV2, returncode=1))[1:]
    assert state == "fails"
    assert "exited 1" in reasons and "deck not found" in reasons


def test_ngspice_error_fails_despite_exit_zero():
    state, reasons = crossings.judge("div2", result(DIV2, errors=["Error: measure r1a"]))[1:]
    assert state == "fails"
    assert "measure r1a" in reasons


def test_no_result_is_not_run():
    assert crossings.judge("div2", None) == ("", "not run", "")


# Configuration

def test_garbled_config_stops(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(SystemExit, match="cannot read"):
        crossings.load_config(path)


def test_config_with_other_corners_stops(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(SystemExit, match="corners"):
        crossings.load_config(path)


def test_project_config_matches_script():
    corners = crossings.load_config(crossings.ROOT / crossings.CONFIG)
    assert list(corners) == list(crossings.CROSSINGS)
