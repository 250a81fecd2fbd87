"""Pump span sweep"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import pump_span  # noqa: E402

UP = "pump_up 0.45 15 1.7 555.37 0.2 0.5 1.5 0.6 0.3 0.25 0.1 0.3"
DN = "pump_dn 0.45 15 1.7 591.255 0.4 0.3"


def run_output(*lines):
    return "\n".join(["Note: Starting dynamic gmin stepping", *lines, "No. of Data Rows : 1"])


def test_points_are_read_with_their_margins():
    points = pump_span.parse_points(run_output(UP, DN))
    up, down = points
    assert up["state"] == "up" and up["iref_ma"] == 0.45 and up["trim"] == 15
    assert up["vctrl_v"] == 1.7 and up["current_ua"] == 555.37
    assert up["master_margin_v"] == pytest.approx(-0.3)
    assert up["cascode_margin_v"] == pytest.approx(0.9)
    assert up["up_unit_margin_v"] == pytest.approx(-0.2)
    assert down["dn_unit_margin_v"] == pytest.approx(0.1)
    assert up["trouble"] is None and down["trouble"] is None


def test_a_short_or_garbled_point_stops():
    with pytest.raises(pump_span.SpanError, match="up on prints 7 fields, expected 12"):
        pump_span.parse_points("pump_up 0.45 15 1.7 555.37 0.2 0.5 1.5\n")
    with pytest.raises(pump_span.SpanError, match="up current"):
        pump_span.parse_points(UP.replace("555.37", "5.5.5"))
    with pytest.raises(pump_span.SpanError, match="dn current is nan"):
        pump_span.parse_points(DN.replace("591.255", "nan"))


def test_trouble_marks_only_the_next_point():
    output = run_output(UP, "Error: no convergence in operating point", DN, UP)
    first, second, third = pump_span.parse_points(output)
    assert first["trouble"] is None and third["trouble"] is None
    assert second["trouble"].startswith("Error: no convergence")
    assert "current_ua" not in second


def test_values_after_a_failed_op_are_not_read():
    output = run_output("op simulation(s) aborted", "Error: &current: no such variable.",
                        "pump_dn 0.15 15 1.05 -NAN -NAN")
    (point,) = pump_span.parse_points(output)
    assert point["trouble"] == "op simulation(s) aborted"
    assert point["iref_ma"] == 0.15 and "current_ua" not in point


def test_mismatch_follows_the_cp_bench():
    assert pump_span.mismatch_pct(300.0, 300.0) == 0
    assert pump_span.mismatch_pct(555.37, 591.255) == pytest.approx(-6.2592, abs=1e-3)
    with pytest.raises(pump_span.SpanError):
        pump_span.mismatch_pct(0.0, 0.0)


def test_rows_join_up_and_down():
    rows = pump_span.combine(pump_span.parse_points(run_output(UP, DN)), "tt")
    assert len(rows) == 1
    row = rows[0]
    assert row["outcome"] == "measured" and row["corner"] == "tt"
    assert row["iup_ua"] == 555.37 and row["idn_ua"] == 591.255
    assert row["mismatch_pct"] == pytest.approx(-6.2592, abs=1e-3)
    assert row["dn_unit_margin_v"] == pytest.approx(0.1)


def test_a_failed_or_lone_point_is_kept_with_its_reason():
    failed = pump_span.combine(pump_span.parse_points(
        run_output(UP, "doAnalyses: iteration limit reached", DN)), "ss_cold")
    assert failed[0]["outcome"].startswith("run failed: doAnalyses")
    lone = pump_span.combine(pump_span.parse_points(run_output(UP)), "tt")
    assert lone[0]["outcome"] == "missing dn"
    with pytest.raises(pump_span.SpanError, match="appears twice"):
        pump_span.combine(pump_span.parse_points(run_output(UP, UP)), "tt")


def test_grid_must_be_complete():
    rows = pump_span.combine(pump_span.parse_points(run_output(UP, DN)), "tt")
    pump_span.check_grid(rows, "tt", [0.45], [15], [1.7])
    with pytest.raises(pump_span.SpanError, match="1 points for a grid of 2"):
        pump_span.check_grid(rows, "tt", [0.3, 0.45], [15], [1.7])


def test_saturation_ranges_interpolate_each_crossing():
    currents = [0.1, 0.2, 0.3, 0.4, 0.5]
    ranges = pump_span.saturated_ranges(currents, [-0.1, 0.1, 0.3, 0.1, -0.3])
    assert ranges == [pytest.approx((0.15, 0.425))]
    assert pump_span.saturated_ranges(currents, [0.2] * 5) == [(0.1, 0.5)]
    assert pump_span.saturated_ranges(currents, [-0.2] * 5) == []
    assert pump_span.saturated_ranges(currents, [0.1, -0.1, 0.1, -0.1, 0.1]) == [
        pytest.approx((0.1, 0.15)), pytest.approx((0.25, 0.35)), pytest.approx((0.45, 0.5))]


def test_master_leaves_saturation_once_or_never():
    currents = [0.1, 0.2, 0.3]
    assert pump_span.leaves_saturation(currents, [0.3, 0.1, -0.1]) == pytest.approx(0.25)
    assert pump_span.leaves_saturation(currents, [0.3, 0.2, 0.1]) is None
    assert pump_span.leaves_saturation(currents, [-0.1, 0.1, 0.2]) == 0.1
    with pytest.raises(pump_span.SpanError, match="must rise"):
        pump_span.leaves_saturation([0.1, 0.1], [0.1, 0.1])
    with pytest.raises(pump_span.SpanError, match="one margin"):
        pump_span.leaves_saturation([0.1, 0.2], [0.1])


def test_worst_mismatch_is_by_magnitude():
    rows = [{"corner": "tt", "iref_ma": 0.3, "outcome": "measured", "mismatch_pct": value}
            for value in (1.0, -4.0, 3.0)]
    rows.append({"corner": "tt", "iref_ma": 0.3, "outcome": "run failed: x"})
    assert pump_span.worst_mismatch(rows)[("tt", 0.3)]["mismatch_pct"] == -4.0


def test_sweep_is_read_from_wrdata(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" i-sweep master_margin cascode_margin\n"
                    " 1e-4 0.2 -0.05\n 2e-4 0.1 0.05\n 3e-4 -0.1 0.1\n")
    figures = pump_span.sweep_figures(path)
    assert figures["master_ma"] == pytest.approx(0.25)
    assert figures["cascode_ranges"] == [pytest.approx((0.15, 0.3))]
    assert figures["span_ma"] == pytest.approx((0.1, 0.3))
    path.write_text(" v-sweep master_margin cascode_margin\n 1 2 3\n")
    with pytest.raises(pump_span.SpanError, match="master sweep"):
        pump_span.sweep_figures(path)


def test_corners_come_from_the_limits_file(tmp_path):
    corners = pump_span.load_corners()
    assert list(corners) == pump_span.CORNERS
    assert corners["ss_cold"]["temp"] == -40 and corners["ss_cold"]["res"] == "wcs"
    assert corners["ff_cold"]["vdd"] == 2.625 and corners["ff_cold"]["vddl"] == 1.26
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 2.5\ntemp = 27\n')
    with pytest.raises(pump_span.SpanError, match="lacks"):
        pump_span.load_corners(["tt"], limits)
    with pytest.raises(pump_span.SpanError, match="no corner ss_hot"):
        pump_span.load_corners(["ss_hot"], limits)


def test_header_matches_the_sign_off_header():
    text = pump_span.header_text(pump_span.load_corners(["ss_hot"])["ss_hot"])
    lines = text.splitlines()
    assert lines[0] == "* run at ss_hot, 2.375 V, 125 C"
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[3].endswith("cornerRES.lib res_wcs")
    assert ".temp 125" in lines and ".param vddl=1.14" in lines


def test_control_prints_every_device_of_a_state():
    lines = pump_span.grid_lines([0.15, 0.3], [4, 15], [0.9, 1.7])
    assert "foreach ma 0.15 0.3" in lines and "foreach vc 0.9 1.7" in lines
    up = next(line for line in lines if line.startswith("echo pump_up"))
    down = next(line for line in lines if line.startswith("echo pump_dn"))
    assert len(up.split()) == 2 + 4 + 2 * 4 and len(down.split()) == 2 + 4 + 2
    assert "let dn_unit_vdss = @n.xcp.xcore.xmn0.nsg13_hv_nmos[vdss]" in lines


def test_table_names_the_script_and_rounds():
    rows = pump_span.combine(pump_span.parse_points(run_output(UP, DN)), "tt")
    text = pump_span.table_text(rows, "commit abc1234")
    first, header, row = text.splitlines()
    assert "benches/pump_span.py" in first and "abc1234" in first
    assert header.split(",") == pump_span.FIELDS
    assert ",-6.259," in row and row.endswith(",measured")


def test_a_missing_netlist_stops_before_any_result(tmp_path, monkeypatch):
    monkeypatch.setattr(pump_span, "CELLS", ["no_such_cell"])
    doc = tmp_path / "doc.md"
    table = tmp_path / "table.csv"
    code = pump_span.main(["--out", str(tmp_path / "out"), "--doc", str(doc),
                           "--table", str(table)])
    assert code == 1 and not doc.exists() and not table.exists()


def test_sweep_writes_both_margins():
    lines = pump_span.sweep_lines((0.1, 0.8, 0.005))
    assert "dc Iref 0.1m 0.8m 0.005m" in lines
    assert lines[-1] == "wrdata sweep.txt master_margin cascode_margin"


def test_lists_end_with_and():
    assert pump_span.listing(["a"]) == "a"
    assert pump_span.listing(["a", "b", "c"]) == "a, b and c"


def test_master_spread_lists_only_the_groups_that_move():
    rows = [{"corner": "tt", "iref_ma": 0.3, "master_margin_v": value} for value in (0.1, 0.1005)]
    rows += [{"corner": "ss_hot", "iref_ma": 0.75, "master_margin_v": value}
             for value in (-1.3, -1.24)]
    spreads = pump_span.master_spreads(rows)
    assert list(spreads) == [("ss_hot", 0.75)]
    assert spreads["ss_hot", 0.75] == pytest.approx(0.06)
    assert "ss_hot and 0.75 mA (60 mV)" in pump_span.spread_text(rows)


def test_a_failed_point_is_retried_alone(tmp_path, monkeypatch):
    grid = run_output(UP, "op simulation(s) aborted", DN)
    calls = []

    def simulate(folder, name, deck, header, cells, control):
        calls.append(name)
        if name == "sweep":
            (folder / "sweep.txt").write_text(" i-sweep master_margin cascode_margin\n"
                                              " 1e-4 0.2 0.1\n 2e-4 -0.1 0.1\n")
            return "", 0, 1.0
        return (grid if name == "grid" else run_output(UP, DN)), 0, 2.0

    monkeypatch.setattr(pump_span, "simulate", simulate)
    corner = pump_span.load_corners(["tt"])["tt"]
    rows, sweep, seconds = pump_span.run_corner(corner, tmp_path, tmp_path / "cells.spice", "",
                                                [0.45], [15], [1.7])
    assert calls == ["grid", "retry_0.45_15_1.7", "sweep"]
    assert rows[0]["outcome"] == "measured" and rows[0]["grid"].startswith("run failed")
    assert sweep["master_ma"] == pytest.approx(0.1667, abs=1e-4) and seconds == 5.0

    grid = run_output(UP, "op simulation(s) aborted", DN)
    monkeypatch.setattr(pump_span, "simulate", lambda folder, name, *rest: (
        simulate(folder, name, *rest) if name != "retry_0.45_15_1.7" else (grid, 1, 2.0)))
    rows, _, _ = pump_span.run_corner(corner, tmp_path, tmp_path / "cells.spice", "",
                                      [0.45], [15], [1.7])
    assert rows[0]["outcome"].startswith("run failed") and rows[0]["corner"] == "tt"
