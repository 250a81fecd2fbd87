"""Tests of the spacing bench's figures."""

from pathlib import Path

import numpy as np
import pytest

from benches import spacing, spicerun

CASES = Path(__file__).resolve().parent / "cases" / "spacing"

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
    spacing.check_swing("out1", np.array([0.1, 1.1]), VDDL)
    with pytest.raises(ValueError, match="0.200 to 1.000"):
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
    (tmp_path / "s1.log").write_text((CASES / "initial_solution.log").read_text())
    calls = []

    def transient(deck, header, cells, folder, tag, params, stop, columns, nodes=None):
        calls.append((tag, params["vset"], stop, list(columns), nodes))
        return path, False

    monkeypatch.setattr(spacing.line, "transient", transient)
    monkeypatch.setattr(spacing, "BAND", 2)
    found, delay, solved, stepped = spacing.tap_delay(DECK, "header", "cells", tmp_path, "s1",
                                                      1.25, 3e-9, nodes={"xline.vnt": "1.0"})
    assert found == path
    assert delay / PS == pytest.approx(505, abs=0.1)
    assert calls == [("s1", "1.25000", 3e-9, spacing.tap_columns(), {"xline.vnt": "1.0"})]
    assert solved["xline.vnt"] == "1.04007"
    assert stepped is False


def test_tap_delay_without_a_log_fails(tmp_path, monkeypatch):
    path = write_chain(tmp_path / "run.txt", 505 * PS, 480 * PS)
    monkeypatch.setattr(spacing.line, "transient", lambda *args, **kwargs: (path, False))
    monkeypatch.setattr(spacing, "BAND", 2)
    with pytest.raises(spicerun.RunError, match="no log"):
        spacing.tap_delay(DECK, "header", "cells", tmp_path, "s1", 1.25, 3e-9)


def test_correction_at_a_repeated_vctrl_uses_the_last_other_point(monkeypatch):
    monkeypatch.setattr(spacing, "BAND", 2)
    monkeypatch.setattr(spacing, "CORNER", "tt")
    period = spacing.PERIOD
    points = [(1.00, period + 10e-12), (1.05, period + 0.2e-12), (1.05, period + 0.4e-12)]
    slope = (0.4e-12 - 10e-12) / 0.05
    expected = 1.05 + (-0.4e-12) / slope
    assert spacing.next_vctrl(points) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(ValueError):
        spacing.next_vctrl([(1.05, period), (1.00, period - 10e-12)])


def test_first_step_and_repeated_point_use_the_nominal_slope(monkeypatch):
    monkeypatch.setattr(spacing, "BAND", 2)
    monkeypatch.setattr(spacing, "CORNER", "tt")
    period = spacing.PERIOD
    one = spacing.next_vctrl([(1.0, period + 5e-12)])
    twice = spacing.next_vctrl([(1.0, period + 5e-12), (1.0, period + 5e-12)])
    assert one == pytest.approx(twice)
    assert one == pytest.approx(1.0 + 5e-12 / -spacing.SLOPE["tt"], abs=1e-6)
    assert spacing.next_vctrl([(1.0, period - 5e-12)]) < 1.0


# search_stop

def test_search_stop_covers_the_measured_edge():
    # The reference rises at 2.1125 ns in the period after 2.1 ns
    stop = spacing.search_stop(PERIOD, 2.1e-9)
    assert stop / 1e-9 == pytest.approx(2.1125 + 0.125 + 1.15 * 0.5 + 0.05, abs=1e-6)
    assert stop < spacing.SETTLE + PERIOD + 1.15 * PERIOD + 50 * PS


def test_search_stop_moves_with_the_window():
    assert spacing.search_stop(PERIOD, 2.0e-9) == pytest.approx(spacing.search_stop(PERIOD,
                                                                                    2.1e-9))
    later = spacing.search_stop(PERIOD, 2.2e-9) - spacing.search_stop(PERIOD, 2.1e-9)
    assert later / PS == pytest.approx(500, abs=1e-6)
    # A rise exactly at the window's end belongs to the next window
    assert spacing.search_stop(PERIOD, 1.6125e-9) / 1e-9 == pytest.approx(
        1.6125 + 0.125 + 1.15 * 0.5 + 0.05, abs=1e-6)


# initial_solution

DECK = """loaded line
Vdd vdd25 0 {vdd}
Vctl vctrl 0 {vset}
Fline vdd25 ib_vcdl Vsense 1
.nodeset v(xline.vnt)=1.05 v(xline.xvi.x)={vset}
"""


def solution_log():
    return (CASES / "initial_solution.log").read_text()


def test_initial_solution_values():
    nodes = spacing.initial_solution(solution_log(), DECK)
    assert nodes == {"ib_vcdl": "1.11258", "ib_phases": "0.584751", "xline.xvi.x": "1.35532",
                     "xline.vnt": "1.04007", "xline.vpb": "0.803861",
                     "xline.xrep.cb": "1.64544", "xline.xs0.xq1.t": "0.593308",
                     "xphases.xconv1.e_p": "0.625649"}


def test_initial_solution_keeps_nodes_that_no_source_holds():
    nodes = spacing.initial_solution(solution_log(), DECK.replace("Vdd vdd25", "Vdd vddx"))
    assert nodes["vdd25"] == "2.5"
    assert "vctrl" not in nodes


def test_initial_solution_bad_input():
    log = solution_log()
    with pytest.raises(spicerun.RunError, match="not a number"):
        spacing.initial_solution(log.replace("1.04007", "1.04x07"), DECK)
    with pytest.raises(spicerun.RunError, match="nan"):
        spacing.initial_solution(log.replace("0.803861", "nan"), DECK)
    with pytest.raises(spicerun.RunError, match="garbled row"):
        spacing.initial_solution(log.replace("xline.vpb      ", "xline vpb      "), DECK)
    with pytest.raises(spicerun.RunError, match="no node voltages"):
        spacing.initial_solution(log.replace("xline.xvi.x ", "xline.xvi.y "), DECK)
    with pytest.raises(spicerun.RunError, match="no heading"):
        spacing.initial_solution(log.replace("----  ", "====  "), DECK)
    with pytest.raises(spicerun.RunError, match="holds 0"):
        spacing.initial_solution(log.replace("Initial Transient", "Initial"), DECK)
    with pytest.raises(spicerun.RunError, match="holds 2"):
        spacing.initial_solution(log + log, DECK)
    with pytest.raises(spicerun.RunError, match="holds 0"):
        spacing.initial_solution("", DECK)


# search and spacing_run

def fake_runs(monkeypatch, delay_at, stepped=()):
    """Replace the simulations by a delay curve, recording each call."""
    calls = []

    def tap_delay(deck, header, cells, folder, tag, vctrl, stop, extra=(), nodes=None,
                  seeded=False):
        calls.append({"tag": tag, "vctrl": vctrl, "stop": stop, "nodes": nodes,
                      "flops": "flop_clock_load" in deck, "seeded": seeded,
                      "outputs": set(spacing.OUTPUTS) <= set(extra)})
        return Path(folder) / f"{tag}.txt", delay_at(vctrl), {"solved": tag}, tag in stepped

    monkeypatch.setattr(spacing, "tap_delay", tap_delay)
    monkeypatch.setattr(spacing, "full_deck", lambda folder, header: "Xs1 flop_clock_load")
    monkeypatch.setattr(spacing, "BAND", 2)
    monkeypatch.setattr(spacing, "CORNER", "tt")
    monkeypatch.setattr(spacing, "TEMPERATURE", 27.0)
    return calls


def test_search_reuses_each_solved_point_and_hands_over_near_the_period(tmp_path, monkeypatch):
    def curve(vctrl):
        return PERIOD + (vctrl - 1.05) * -120e-12 + 40e-12 * (vctrl - 1.05) ** 2

    calls = fake_runs(monkeypatch, curve)
    vctrl, points, last, solved = spacing.search("header", "cells", tmp_path)
    assert [call["nodes"] for call in calls] == [None] + [{"solved": call["tag"]}
                                                          for call in calls[:-1]]
    assert last.name == f"{calls[-1]['tag']}.txt" and solved == {"solved": calls[-1]["tag"]}
    assert all(call["outputs"] and not call["seeded"] for call in calls)
    assert calls[0]["vctrl"] == spacing.START["tt"]
    assert all(call["stop"] == spacing.search_stop() and not call["flops"] for call in calls)
    assert len(points) >= 2 and abs(points[-1][1] - PERIOD) < spacing.NEAR
    assert all(abs(d - PERIOD) >= spacing.NEAR for _, d in points[1:-1])
    assert vctrl == pytest.approx(spacing.next_vctrl(points))
    assert abs(curve(vctrl) - PERIOD) < spacing.TOLERANCE


def test_search_needs_a_secant_before_it_hands_over(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch,
                      lambda v: PERIOD + 1e-12 + (v - spacing.START["tt"]) * -150e-12)
    vctrl, points, _, _ = spacing.search("header", "cells", tmp_path)
    assert len(calls) == 2
    assert abs(points[-1][1] - PERIOD) < spacing.SEARCH_TOLERANCE
    assert vctrl == points[-1][0]


def test_search_drops_the_solved_point_once_it_needs_gmin_stepping(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, lambda v: PERIOD + 5e-12 - 1e-12 * v, stepped=("search1",))
    with pytest.raises(ValueError):
        spacing.search("header", "cells", tmp_path)
    assert [call["nodes"] for call in calls] == [None, {"solved": "search0"}, None, None, None]


def test_search_at_125_c_starts_every_run_from_the_deck_node_sets(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, lambda v: PERIOD + 5e-12 - 1e-12 * v)
    monkeypatch.setattr(spacing, "TEMPERATURE", 125.0)
    with pytest.raises(ValueError):
        spacing.search("header", "cells", tmp_path)
    assert [call["nodes"] for call in calls] == [None] * 5


def test_main_needs_a_temperature(tmp_path, monkeypatch):
    for name in ("SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        spacing.main(["--header", "h", "--cells", "c", "--dir", str(tmp_path), "--corner", "tt"])


def test_search_that_never_reaches_the_period_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, lambda v: PERIOD + 2e-12 + 1e-12 * np.sin(40 * v))
    with pytest.raises(ValueError):
        spacing.search("header", "cells", tmp_path)


def test_full_run_starts_from_the_search_point(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, lambda v: PERIOD + (v - 1.05) * -120e-12)
    path, vctrl, delay = spacing.spacing_run("header", "cells", tmp_path, 1.05,
                                             [(1.05, PERIOD + 0.1e-12)], {"solved": "search1"})
    assert len(calls) == 1
    assert calls[0]["nodes"] == {"solved": "search1"} and calls[0]["flops"]
    assert calls[0]["seeded"] and calls[0]["outputs"]
    assert calls[0]["stop"] == pytest.approx(spacing.SETTLE + spacing.RECORD + 300 * PS)
    assert vctrl == 1.05 and path.name == "full0.txt"


def test_full_run_corrects_once_from_its_own_point(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, lambda v: PERIOD + 0.5e-12 + (v - 1.05) * -120e-12)
    _, vctrl, delay = spacing.spacing_run("header", "cells", tmp_path, 1.05,
                                          [(1.00, PERIOD + 6.5e-12), (1.05, PERIOD + 0.2e-12)])
    assert [call["nodes"] for call in calls] == [None, {"solved": "full0"}]
    assert all(call["seeded"] for call in calls)
    assert abs(delay - PERIOD) < spacing.TOLERANCE


# seeded full runs

def test_seeded_run_falls_back_to_the_deck_node_sets(tmp_path, monkeypatch):
    path = write_chain(tmp_path / "full0.txt", 500 * PS, 490 * PS)
    (tmp_path / "full0.log").write_text(solution_log())
    seeded, plain = [], []
    monkeypatch.setattr(spacing, "seeded_transient",
                        lambda *args: seeded.append(args[-1]) or None)
    monkeypatch.setattr(spacing.line, "transient",
                        lambda *args: plain.append(args[-1]) or (path, False))
    monkeypatch.setattr(spacing, "BAND", 2)
    _, delay, _, stepped = spacing.tap_delay(DECK, "header", "cells", tmp_path, "full0", 1.1,
                                             3.9e-9, nodes={"xline.vnt": "1.0"}, seeded=True)
    assert seeded == [{"xline.vnt": "1.0"}] and plain == [None]
    assert stepped is True
    assert delay / PS == pytest.approx(500, abs=0.1)


def test_seeded_run_that_converges_runs_once(tmp_path, monkeypatch):
    path = write_chain(tmp_path / "full0.txt", 500 * PS, 490 * PS)
    (tmp_path / "full0.log").write_text(solution_log())
    monkeypatch.setattr(spacing, "seeded_transient", lambda *args: path)
    monkeypatch.setattr(spacing.line, "transient",
                        lambda *args: pytest.fail("ran from the deck's own node sets"))
    monkeypatch.setattr(spacing, "BAND", 2)
    _, _, solved, stepped = spacing.tap_delay(DECK, "header", "cells", tmp_path, "full0", 1.1,
                                              3.9e-9, nodes={"xline.vnt": "1.0"}, seeded=True)
    assert stepped is False and solved["xline.vnt"] == "1.04007"


# flop loads

KIT_FLOP = """* cells
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN11 net12 net2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n
{kept}
XP16 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
"""


def kit(tmp_path, changes=None):
    devices = {**spacing.CLOCK_DEVICES, **spacing.DATA_DEVICES, **(changes or {})}
    kept = "\n".join(f"{name} {nodes} {'sg13_lv_pmos' if 'P' in name else 'sg13_lv_nmos'} "
                     "w=1u l=130.00n" for name, nodes in devices.items())
    folder = tmp_path / "pdk"
    path = folder / spacing.STDCELL
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(KIT_FLOP.format(kept=kept))
    return folder


def model_header(tmp_path, draws=3):
    models = tmp_path / "models"
    models.mkdir(exist_ok=True)
    body = " ".join(["agauss(0, 1, 1)"] * draws)
    (models / "mos_mismatch.lib").write_text(
        f".subckt sg13_lv_nmos d g s b\nN1 d g s b psp w='{body}'\n.ends\n"
        f".subckt sg13_lv_pmos d g s b\nN1 d g s b psp l='{body} agauss(1,1,1)'\n.ends\n")
    (models / "cornerMOSlv.lib").write_text(
        ".LIB mos_tt\n.include other.lib\n.ENDL mos_tt\n"
        ".LIB mos_tt_mismatch\n.include mos_mismatch.lib\n.ENDL mos_tt_mismatch\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt sample 1\n.lib {models}/cornerMOSlv.lib mos_tt_mismatch\n.temp 27\n")
    return header


def test_draws_follow_the_model_subcircuits(tmp_path):
    assert spacing.mos_draws(model_header(tmp_path, 3)) == {"sg13_lv_nmos": 3,
                                                            "sg13_lv_pmos": 4}


def test_draws_need_the_mos_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(spicerun.RunError, match="not found"):
        spacing.mos_draws(header)


def test_flop_loads_keep_the_pin_devices_and_the_draws(tmp_path):
    text = spacing.flop_loads(model_header(tmp_path, 3), kit(tmp_path))
    clock, data = text.split(".subckt ")[1:]
    clock_lines = clock.strip().splitlines()
    assert clock_lines[0] == "flop_clock_load " + spacing.FLOP_PINS
    names = [row.split()[0] for row in clock_lines[1:-1]]
    assert names[0] == "RXN11" and names[-1] == "RXP16"
    assert len(names) == 2 + len(set(spacing.CLOCK_DEVICES) | set(spacing.DATA_DEVICES))

    # Held nodes go to the rails and the pins stay
    assert "XN4 VDD clkneg VDD VSS sg13_lv_nmos w=1u l=130.00n" in clock_lines
    assert "XN2 clkneg CLK VSS VSS sg13_lv_nmos w=1u l=130.00n" in clock_lines
    assert "XP4 Db VSS net6 VDD sg13_lv_pmos w=1u l=130.00n" in data.splitlines()

    # Each left-out device takes its model's draws
    placeholder = next(row for row in clock_lines if row.startswith("RXN11"))
    assert placeholder.startswith("RXN11 VSS VSS r=") and placeholder.count("agauss(") == 3
    placeholder = next(row for row in clock_lines if row.startswith("RXP16"))
    assert placeholder.count("agauss(") == 4
    assert not any(row.startswith("RXN2 ") for row in clock_lines)
    assert any(row.startswith("RXN2 ") for row in data.splitlines())


def test_flop_loads_refuse_a_changed_kit(tmp_path):
    header = model_header(tmp_path)
    with pytest.raises(spicerun.RunError, match="XN2 connects"):
        spacing.flop_loads(header, kit(tmp_path, {"XN2": "clkneg CLK net1 VSS"}))
    with pytest.raises(spicerun.RunError, match="missing kit cell netlist"):
        spacing.flop_loads(header, tmp_path / "nowhere")
    folder = kit(tmp_path)
    path = folder / spacing.STDCELL
    path.write_text(path.read_text().replace("Q Q_N CLK D", "Q CLK D"))
    with pytest.raises(spicerun.RunError, match="has pins"):
        spacing.flop_loads(header, folder)


def test_flops_become_the_load_of_their_switching_pin():
    text = ("Xs1 sq1 sqb1 out1 0 vser vser 0 sg13g2_dfrbp_1\n"
            "Xsamp1 ph_s1 ph_sb1 clk_logic guard1 vdd12 vdd12 vss sg13g2_dfrbp_1\n"
            "Cwo1 out1 vss 4f\n")
    rows = spacing.reduce_flops(text, "0").splitlines()
    assert rows[0] == "Xs1 sq1 sqb1 out1 0 vser vser 0 flop_clock_load"
    assert rows[1] == "Xsamp1 ph_s1 ph_sb1 clk_logic guard1 vdd12 vdd12 vss flop_data_load"
    assert rows[2] == "Cwo1 out1 vss 4f"


def test_a_flop_that_switches_otherwise_is_refused():
    with pytest.raises(spicerun.RunError, match="no reduced load for the flop Xs1"):
        spacing.reduce_flops("Xs1 sq1 sqb1 out1 data vser vser 0 sg13g2_dfrbp_1\n", "0")
    with pytest.raises(spicerun.RunError, match="no reduced load"):
        spacing.reduce_flops("Xs1 sq1 sqb1 out1 0 reset vser 0 sg13g2_dfrbp_1\n", "0")
    with pytest.raises(spicerun.RunError, match="unexpected flop line"):
        spacing.reduce_flops("Xs1 sq1 sqb1 out1 0 vser vser 0 sg13g2_dfrbp_1 m=1\n", "0")


# check_switching

def test_switching_outputs_pass_and_a_stuck_one_stops(tmp_path):
    spacing.check_switching(write_run(tmp_path / "run.txt", np.zeros(8), np.zeros(8)), VDDL)
    path = write_run(tmp_path / "stuck.txt", np.zeros(8), np.zeros(8), swing=(0.11, 0.71))
    with pytest.raises(ValueError, match="v\\(out1\\) swings from 0.110 to 0.710"):
        spacing.check_switching(path, VDDL)


def test_switching_needs_the_settled_window(tmp_path):
    path = write_run(tmp_path / "run.txt", np.zeros(8), np.zeros(8))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2000]) + "\n")
    with pytest.raises(ValueError, match="ends before"):
        spacing.check_switching(path, VDDL)
    with pytest.raises(ValueError):
        spacing.check_switching(tmp_path / "none.txt", VDDL)


def test_full_run_at_125_c_starts_from_the_deck_node_sets(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, lambda v: PERIOD + 0.5e-12 + (v - 1.05) * -120e-12)
    monkeypatch.setattr(spacing, "TEMPERATURE", 125.0)
    spacing.spacing_run("header", "cells", tmp_path, 1.05,
                        [(1.00, PERIOD + 6.5e-12), (1.05, PERIOD + 0.2e-12)], {"solved": "s1"})
    assert [call["nodes"] for call in calls] == [None, None]
