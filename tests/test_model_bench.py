"""Tests of the model bench's node sets, pump reference and pfd cycles"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model as bench  # noqa: E402

CASES = ROOT / "tests/cases/model"


# Node sets

def test_line_nodes_leave_out_held_nodes_and_branches():
    nodes = bench.line_nodes(CASES / "line_op.ic")
    print(f"node set of {len(nodes)} nodes")
    assert nodes["xdut.vnt"] == "1.04672"
    assert nodes["ibias"] == "1.11011"
    assert "vctrl" not in nodes and "vdd25" not in nodes and "band_h0" not in nodes
    assert not any("#" in name for name in nodes)


def test_line_nodes_reject_missing_and_bad_files(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.line_nodes(tmp_path / "none.ic")
    bad = tmp_path / "nan.ic"
    bad.write_text((CASES / "line_op.ic").read_text().replace("1.04672", "nan"))
    with pytest.raises(bench.BenchError):
        bench.line_nodes(bad)
    empty = tmp_path / "empty.ic"
    empty.write_text(".ic v(vdd25)=2.5\n")
    with pytest.raises(bench.BenchError):
        bench.line_nodes(empty)


def test_control_nodes_are_the_line_alone():
    nodes = bench.line_nodes(CASES / "line_op.ic")
    kept = [name for name in nodes if bench.LINE_NODE.match(name)]
    print(f"{len(kept)} of {len(nodes)} nodes go to the control deck")
    assert "xdut.vnt" in kept and "ibias" in kept and "tap8_p" in kept
    assert "xc0.e_p" not in kept and "in_p" not in kept


def test_nearest_nodeset_picks_the_closest_level_either_way():
    mode = {"nodeset": "base", "levels": {1.3: "a", 1.5: "b", 1.05: "c"}}
    assert bench.nearest_nodeset(mode, 1.45) == "b"
    assert bench.nearest_nodeset(mode, 1.12) == "c"
    assert bench.nearest_nodeset(mode, 1.33) == "a"
    assert bench.nearest_nodeset({"nodeset": "base"}, 0.9) == "base"


def test_deck_text_swaps_the_one_nodeset_line(tmp_path):
    nodeset = tmp_path / "set.spice"
    nodeset.write_text(".nodeset v(ibias)=1.1\n")
    text = bench.deck_text("line", "", nodeset)
    assert f".include {nodeset.resolve()}" in text
    assert ".nodeset v(ibias)=1.0" not in text
    with pytest.raises(bench.BenchError):
        bench.deck_text("pump", "", nodeset)


# Line runs

def test_max_step_is_a_fiftieth_of_the_period_above_10_ps():
    assert bench.max_step_ps(1000.0) == pytest.approx(20.0)
    assert bench.max_step_ps(300.0) == pytest.approx(10.0)
    assert bench.max_step_ps(500.0) == pytest.approx(10.0)


def write_icp(path, current_ua, ripple_ua=0.0, stop_ps=2000.0):
    time = np.arange(0.0, stop_ps, 5.0)
    current = -(current_ua + ripple_ua * np.sin(2 * np.pi * time / 500.0)) * 1e-6
    current[time < 500.0] = -1e-6
    rows = [" time i(vicp)"] + [f" {t * 1e-12:.6e} {i:.6e}" for t, i in zip(time, current)]
    path.write_text("\n".join(rows) + "\n")


def test_pump_reference_is_the_mean_of_the_last_period(tmp_path):
    for value in (246.2, 331.3):
        write_icp(tmp_path / "icp0.txt", value, ripple_ua=3.0)
        found = bench.pump_reference_ua(tmp_path / "icp0.txt", 500e-12)
        print(f"pump reference {value} uA read as {found:.2f} uA")
        assert found == pytest.approx(value, abs=0.1)


def test_pump_reference_rejects_bad_records(tmp_path):
    with pytest.raises(ValueError):
        bench.pump_reference_ua(tmp_path / "none.txt", 500e-12)
    write_icp(tmp_path / "icp0.txt", -100.0)
    with pytest.raises(bench.BenchError):
        bench.pump_reference_ua(tmp_path / "icp0.txt", 500e-12)
    (tmp_path / "bad.txt").write_text(" time i(vicp)\n 0 x\n 1e-12 y\n")
    with pytest.raises(ValueError):
        bench.pump_reference_ua(tmp_path / "bad.txt", 500e-12)


# Detector cycles

def write_pfd(path, late_ps, stop_ps=4300.0, reset_ps=60.0, period=500.0):
    """Reference and feedback clocks with UP and DN pulses that clear reset_ps after the later
    edge, and the pump current of the difference."""
    time = np.arange(0.0, stop_ps, 1.0)
    ref = np.array([200.0 + period * k for k in range(int(stop_ps / period) + 1)])
    phase = (time - 200.0) % period
    ref_on = (time >= 200.0) & (phase < period / 2)
    fb_phase = (time - 200.0 - late_ps) % period
    fb_on = (time >= 200.0 + late_ps) & (fb_phase < period / 2)
    up = np.zeros(time.size, dtype=bool)
    dn = np.zeros(time.size, dtype=bool)
    for edge in ref:
        up_start, dn_start = edge + 20.0, edge + late_ps + 20.0
        end = max(up_start, dn_start) + reset_ps
        up |= (time >= up_start) & (time < end)
        dn |= (time >= dn_start) & (time < end)
    current = (up.astype(float) - dn.astype(float)) * 300e-6
    columns = {"v(ref_p)": np.where(ref_on, 1.6, 1.3), "v(fb_p)": np.where(fb_on, 1.6, 1.3),
               "v(up_p)": np.where(up, 1.6, 1.3), "v(dn_p)": np.where(dn, 1.6, 1.3)}
    names = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(up_p)", "v(up_n)", "v(dn_p)",
             "v(dn_n)", "i(vc)"]
    values = []
    for name in names:
        if name == "i(vc)":
            values.append(current)
        elif name.endswith("_n)"):
            values.append(2.9 - columns[name.replace("_n)", "_p)")])
        else:
            values.append(columns[name])
    rows = [" time " + " ".join(names)]
    rows += [f" {t * 1e-12:.6e} " + " ".join(f"{v[k]:.6e}" for v in values)
             for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_pfd_cycles_of_a_known_record(tmp_path):
    for late in (50.0, -50.0):
        write_pfd(tmp_path / "pfd.txt", late)
        charge, centroid, overlap, offset = bench.pulse_figures(tmp_path / "pfd.txt", 500.0)
        print(f"feedback {late:+.0f} ps: charge {charge:.0f} uA ps, overlap {overlap:.1f} ps, "
              f"offset {offset:.1f} ps")
        assert offset == pytest.approx(late, abs=1.0)
        assert overlap == pytest.approx(60.0, abs=2.0)
        assert charge == pytest.approx(300.0 * late, rel=0.05)


def test_pfd_record_that_ends_early_fails(tmp_path):
    write_pfd(tmp_path / "pfd.txt", 50.0, stop_ps=3500.0)
    with pytest.raises(bench.BenchError):
        bench.pulse_figures(tmp_path / "pfd.txt", 500.0)


# The detector's edges from the lock-slope run

def write_line(path, period=450.0, stop_ps=2600.0, tap8_delay=520.0, names=None):
    """tap0 and tap8 as tanh edges of 0.2 V a side, tap8 tap8_delay ps after tap0, and the other
    taps of the line deck's record as flat lines."""
    time = np.arange(0.0, stop_ps, 1.0)
    def side(delay):
        phase = (time - 100.0 - delay) % period
        level = np.tanh((phase - 0.0) / 30.0) - np.tanh((phase - period / 2) / 30.0) - 1.0
        level = np.where(phase > 0.75 * period, np.tanh((phase - period) / 30.0), level)
        return 2.4 + 0.1 * level, 2.4 - 0.1 * level
    p0, n0 = side(0.0)
    p8, n8 = side(tap8_delay)
    columns = {"v(tap0_p)": p0, "v(tap0_n)": n0, "v(tap8_p)": p8, "v(tap8_n)": n8}
    names = names or [f"v({tap}_{s})" for tap in bench.STAGE_TAPS for s in "pn"]
    rows = [" time " + " ".join(names)]
    rows += [f" {t * 1e-12:.6e} " + " ".join(f"{columns.get(name, np.full(time.size, 2.3))[k]:.6e}"
                                             for name in names)
             for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_lock_edges_centre_each_rise_at_zero_and_its_fall_half_a_period_on(tmp_path):
    write_line(tmp_path / "line0.txt")
    frames = bench.lock_edges(tmp_path / "line0.txt")
    for tap in ("tap0", "tap8"):
        times, p, n = frames[tap]
        assert times[0] == pytest.approx(-bench.PFD_EDGE_HALF_PS)
        assert times[-1] == pytest.approx(bench.PFD_PERIOD_PS / 2 + bench.PFD_EDGE_HALF_PS)
        middle = int(np.argmin(np.abs(times)))
        assert p[middle] == pytest.approx(n[middle], abs=2e-3)
        assert p[0] < n[0] and p[middle + 3] > n[middle + 3]
        half = int(np.argmin(np.abs(times - bench.PFD_PERIOD_PS / 2)))
        assert p[half] == pytest.approx(n[half], abs=2e-3)


def test_lock_edges_refuse_a_missing_or_short_record(tmp_path):
    with pytest.raises(bench.BenchError, match="no line record"):
        bench.lock_edges(tmp_path / "line0.txt")
    write_line(tmp_path / "line0.txt", stop_ps=300.0)
    with pytest.raises(bench.BenchError, match="no whole rising and falling edge"):
        bench.lock_edges(tmp_path / "line0.txt")


def test_pfd_sources_repeat_one_period_and_move_the_feedback_by_late(tmp_path):
    write_line(tmp_path / "line0.txt")
    text = bench.pfd_sources(bench.lock_edges(tmp_path / "line0.txt"))
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == ["vrefp", "vrefn", "vfbp", "vfbn"]
    for line in lines:
        assert line.split()[1] in ("ref_p", "ref_n", "fb_p", "fb_n")
        assert " r=0 td=" in line
        assert f"pwl(0.0p " in line and f" {bench.PFD_PERIOD_PS:.1f}p " in line
    assert lines[0].endswith(f"td={bench.PFD_START_PS:g}p")
    assert lines[2].endswith(f"td={{{bench.PFD_START_PS:g}p+late}}")


def test_the_pfd_deck_holds_the_sources_that_run_pfd_replaces():
    assert bench.deck_text("pfd").count(bench.PFD_SOURCES) == 1


# Short runs

def geometric_edges(settled, first_change, ratio, count):
    """A first long edge from the static start, then edges closing in on settled by ratio."""
    edges = [2 * settled]
    for k in range(count - 1):
        edges.append(settled + first_change * ratio ** k)
    return np.array(edges)


def test_edge_ratio_of_a_geometric_approach():
    for ratio in (0.107, 0.14):
        each = geometric_edges(500.0, 30.0, ratio, 4)
        assert bench.edge_ratio(each, 500.0) == pytest.approx(ratio, rel=1e-9)


def test_edge_ratio_refuses_a_run_off_its_period_or_too_short():
    each = geometric_edges(500.0, 30.0, 0.11, 4)
    assert bench.edge_ratio(each, 560.0) is None
    assert bench.edge_ratio(each[:3], 500.0) is None
    assert bench.edge_ratio(np.array([1000.0, 531.0, 520.0, 532.0]), 530.0) is None


def test_next_edge_carries_a_short_run_one_edge_on():
    full = geometric_edges(640.0, 41.0, 0.12, 4)
    short = full[:3]
    found = bench.next_edge(short, 0.12)
    print(f"fourth edge {full[-1]:.3f} ps, carried from the third {found:.3f} ps")
    assert found == pytest.approx(full[-1], abs=1e-9)
    assert bench.next_edge(short, 0.0) == short[-1]


def test_short_runs_pass_one_edge_fewer():
    runs = [(0, 1.35, 330.0, 330.0), (3, 1.35, 500.0, 500.0), (7, 1.35, 750.0, 750.0)]
    commands = bench.line_commands(runs, False, short=(0, 2)).splitlines()
    stops = [float(line.split()[2].rstrip("p")) for line in commands if line.startswith("tran")]
    print("stops", stops)
    assert stops[0] == pytest.approx(2 * 330.0 + 1.3 * 330.0 + 100, abs=1)
    assert stops[1] == pytest.approx(3 * 500.0 + 1.3 * 500.0 + 100, abs=1)
    assert stops[2] == pytest.approx(2 * 750.0 + 1.3 * 750.0 + 100, abs=1)


def test_initial_nodes_of_a_line_run():
    text = (CASES / "line_run.log").read_text()
    nodes = bench.initial_nodes(text, "line_run.log")
    print(f"{len(nodes)} nodes from the printed initial solution")
    assert nodes["ibias"] == "1.11011"
    assert "vctrl" not in nodes and "vsense#branch" not in nodes
    assert "xdut.vnt" in nodes


def test_initial_nodes_reject_a_log_without_them():
    with pytest.raises(bench.BenchError):
        bench.initial_nodes("line: run 0\nNo. of Data Rows : 176\n", "empty log")
    text = (CASES / "line_run.log").read_text()
    lines = [("ibias" + " " * 30 + "nan") if line.split()[:1] == ["ibias"] else line
             for line in text.splitlines()]
    with pytest.raises(bench.BenchError, match="nan"):
        bench.initial_nodes("\n".join(lines), "nan log")


# Table at each delay's own period

def test_entries_come_to_their_own_period_along_the_slope():
    slope = 0.3
    lock = [[500.0, 600.0], None]
    periods = [[470.0, 640.0], None]
    measured = [[lock[0][k] + slope * (periods[0][k] - lock[0][k]) for k in range(2)], None]
    found = bench.at_own_period(measured, periods, slope)
    print("measured", measured[0], "brought back to", found[0])
    assert found[0] == pytest.approx(lock[0], abs=1e-9)
    assert found[1] is None
    assert bench.at_own_period(measured, periods, 0.0)[0] == measured[0]


def test_own_period_refuses_a_slope_that_cannot_be():
    with pytest.raises(bench.BenchError):
        bench.at_own_period([[500.0]], [[480.0]], 1.0)


# Lock time and the codes at 2 GHz

CODES = ROOT / "tests/cases/codes"


def lock_figures(band, trim, lock_us=0.612):
    return {"lock_us": lock_us, "search_band": band, "search_trim": trim}


def test_lock_figures_of_a_full_run():
    figures = bench.read_lock_figures((CASES / "lock_time_ok.txt").read_text())
    assert figures == {"lock_us": pytest.approx(0.612), "search_band": 2, "search_trim": 8}


def test_lock_figures_of_a_run_without_lock_at_2_ghz():
    figures = bench.read_lock_figures((CASES / "lock_time_no_codes.txt").read_text())
    assert figures == {"lock_us": None, "search_band": None, "search_trim": None}


@pytest.mark.parametrize("name", ["lock_time_band_text.txt", "lock_time_band_range.txt",
                                  "lock_time_trim_negative.txt", "lock_time_one_code.txt",
                                  "lock_time_twice.txt", "lock_time_nan.txt"])
def test_garbled_lock_figures_fail(name):
    with pytest.raises(bench.BenchError):
        bench.read_lock_figures((CASES / name).read_text())


@pytest.mark.parametrize("corner, band, trim, differ", [
    ("tt", 2, 8, 0), ("tt", 3, 8, 1), ("tt", 2, 9, 1), ("tt", 1, 9, 2),
    ("ss_hot", 1, 9, 0), ("ss_hot", 2, 8, 2), ("ss_hot", 1, 8, 1), ("ss_hot", 2, 9, 1)])
def test_codes_differ_counts_each_code(corner, band, trim, differ):
    lines, errors = bench.lock_lines(corner, lock_figures(band, trim), table=CODES / "two_corners.txt")
    assert errors == []
    assert lines == ["lock_us = 0.612", f"search_band = {band}", f"search_trim = {trim}",
                     f"codes_differ = {differ}"]


def test_missing_corner_leaves_codes_differ_missing():
    lines, errors = bench.lock_lines("ff_cold", lock_figures(6, 5), table=CODES / "two_corners.txt")
    assert lines == ["lock_us = 0.612", "search_band = 6", "search_trim = 5"]
    assert len(errors) == 1 and "ff_cold" in errors[0] and "codes_differ is missing" in errors[0]


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
def test_missing_or_garbled_table_leaves_codes_differ_missing(name):
    lines, errors = bench.lock_lines("tt", lock_figures(2, 8), table=CODES / name)
    assert not any(line.startswith("codes_differ") for line in lines)
    assert len(errors) == 1 and "codes_differ is missing" in errors[0]


def test_no_lock_at_2_ghz_leaves_every_code_figure_missing():
    lines, errors = bench.lock_lines("tt", lock_figures(None, None, lock_us=None),
                                     "tb/lock_time.py failed with exit code 1",
                                     table=CODES / "two_corners.txt")
    assert lines == []
    assert errors[0] == "tb/lock_time.py failed with exit code 1"
    assert any("2.0 GHz" in error and "codes_differ are missing" in error for error in errors)
    assert any("lock_us" in error for error in errors)
