"""Tests of the line step measurements and the vcdl_step post script."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches import vcdl_step

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SETTLE = CASES / "settle"
GENERATOR = CASES / "make_settle_cases.py"
PS = 1e-12
NS = 1e-9


def chain_edges(edge):
    stages = ["tap0", "ph2", "ph4", "ph6", "tap8"]
    columns = [f"v({stage}_{side})" for stage in stages for side in "pn"]
    data = measure.read_wrdata(SETTLE / "chain.txt", columns)
    return [measure.crossings(data["time"], data[f"v({stage}_p)"], data[f"v({stage}_n)"], edge)
            for stage in stages]


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "benches/vcdl_step.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def synthetic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    print(f"writing a synthetic run to {folder}")
    subprocess.run([sys.executable, str(GENERATOR), str(folder), "--run"], check=True,
                   capture_output=True)
    return folder


# Cases

def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(GENERATOR), str(tmp_path)], check=True,
                   capture_output=True)
    made = sorted(p.name for p in tmp_path.glob("*.txt"))
    assert made == sorted(p.name for p in SETTLE.glob("*.txt"))
    for name in made:
        assert (tmp_path / name).read_text() == (SETTLE / name).read_text(), name


def test_cases_are_small():
    for path in SETTLE.glob("*.txt"):
        assert path.stat().st_size < 50_000, path.name


# chain_delays

@pytest.mark.parametrize("edge, first", [("rise", 0), ("fall", 1)])
def test_chain_delays_known(edge, first):
    stamps, delays = measure.chain_delays(chain_edges(edge))

    # Edges 10 and 11 are still inside the line at the end of the record
    numbers = np.arange(first, 10, 2)
    expected = 400 * PS + 2 * PS * numbers
    starts = 100 * PS + 250 * PS * numbers
    assert delays == pytest.approx(expected, abs=0.01 * PS)
    assert stamps == pytest.approx(starts + expected / 2, abs=0.01 * PS)


def test_chain_delays_needs_two_stages():
    with pytest.raises(ValueError, match="at least 2 stages"):
        measure.chain_delays([np.array([1e-9, 2e-9])])


def test_chain_delays_no_edge_through():
    with pytest.raises(ValueError, match="no edge passes all 3 stages"):
        measure.chain_delays([[1e-9], [1.1e-9], [0.5e-9]])


def test_chain_delays_unsorted():
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.chain_delays([[2e-9, 1e-9], [1.1e-9, 2.1e-9]])


# settle_time

def first_order(change, tau, count=80):
    stamps = np.arange(count) * 0.25 * NS
    values = change * (1 - np.exp(-np.clip(stamps - 5 * NS, 0, None) / tau))
    return stamps, values


@pytest.mark.parametrize("change", [-3 * PS, 3 * PS])
def test_settle_first_order(change):
    stamps, values = first_order(change, 0.4 * NS)
    settling = measure.settle_time(stamps, values, 5 * NS, 20 * NS)

    # Within 10% after 0.4 ns * ln(10) = 0.92 ns, so at the next stamp, 1.0 ns
    assert settling.time == pytest.approx(1.0 * NS)
    assert settling.change == pytest.approx(change, rel=1e-4)
    assert settling.overshoot == pytest.approx(0, abs=1e-4)


def test_settle_overshoot():
    stamps = np.arange(12) * NS
    values = np.array([0, 0, 0, 0, 5, 12, 10.5, 10, 10, 10, 10, 10]) * PS
    settling = measure.settle_time(stamps, values, 3.5 * NS, 20 * NS)
    assert settling.time == pytest.approx(2.5 * NS)
    assert settling.change == pytest.approx(10 * PS)
    assert settling.overshoot == pytest.approx(0.2)


def test_settle_guard_moves_levels():
    stamps, values = first_order(-3 * PS, 0.4 * NS)
    plain = measure.settle_time(stamps, values, 5 * NS, 20 * NS)
    guarded = measure.settle_time(stamps, values, 5 * NS, 20 * NS, guard=0.3 * NS)
    assert guarded.time == plain.time
    assert guarded.change == pytest.approx(plain.change)


def test_settle_not_settled():
    stamps = np.arange(12) * NS
    values = np.array([0, 0, 0, 0, 10, 10, 10, 10, 10, 10, 10, 14]) * PS
    with pytest.raises(ValueError, match="still outside 10% of the change"):
        measure.settle_time(stamps, values, 3.5 * NS, 20 * NS)


def test_settle_no_change():
    stamps = np.arange(12) * NS
    with pytest.raises(ValueError, match="changes nothing"):
        measure.settle_time(stamps, np.zeros(12), 3.5 * NS, 20 * NS)


@pytest.mark.parametrize("step, stop, message", [
    (1.5 * NS, 20 * NS, "2 values before the step"),
    (3.5 * NS, 6.5 * NS, "3 values between"),
    (3.5 * NS, 3.5 * NS, "is not after the step"),
])
def test_settle_windows(step, stop, message):
    stamps = np.arange(12) * NS
    values = np.arange(12) * PS
    with pytest.raises(ValueError, match=message):
        measure.settle_time(stamps, values, step, stop)


def test_settle_garbled():
    stamps = np.arange(12) * NS
    values = np.arange(12) * PS
    values[6] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.settle_time(stamps, values, 3.5 * NS, 20 * NS)
    with pytest.raises(ValueError, match="11 samples, time has 12"):
        measure.settle_time(stamps, values[:-1], 3.5 * NS, 20 * NS)


# Post script parts

def generator():
    spec = importlib.util.spec_from_file_location("make_settle_cases", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [["130", "150"], ["150", "130"]])
def test_worst_over_levels(order):
    levels = {
        "130": {"settle_up_v130_ns": 1.2, "settle_down_v130_ns": 0.7,
                "overshoot_up_v130_pct": 5.0, "overshoot_down_v130_pct": 30.0},
        "150": {"settle_up_v150_ns": 0.9, "settle_down_v150_ns": 1.1,
                "overshoot_up_v150_pct": 12.0, "overshoot_down_v150_pct": 2.0},
    }
    worst = vcdl_step.worst({level: levels[level] for level in order})
    assert worst == {"settle_up_ns": 1.2, "settle_down_ns": 1.1, "overshoot_pct": 30.0}


@pytest.mark.parametrize("offset", [0.0, 2.5 * PS, 7.0 * PS])
def test_refined_crossings_exponential_edge(offset):
    # An RC edge of 50 ps from -0.2 V towards +0.2 V, sampled every 10 ps, crosses at tau ln 2
    time = np.arange(0, 1 * NS, 10 * PS)
    start = 300 * PS + offset
    rising = np.where(time > start, 0.2 * (1 - 2 * np.exp(-(time - start) / (50 * PS))), -0.2)
    expected = start + 50 * PS * np.log(2)
    refined = vcdl_step.refined_crossings(time, rising, 0.0, "rise")
    linear = measure.crossings(time, rising, 0.0, "rise")
    assert refined == pytest.approx([expected], abs=0.01 * PS)
    assert abs(linear[0] - expected) > 0.1 * PS
    falling = vcdl_step.refined_crossings(time, 0.0, rising, "fall")
    assert falling == pytest.approx([expected], abs=0.01 * PS)
    with pytest.raises(ValueError, match="no rise edges"):
        vcdl_step.refined_crossings(time, 0.0, rising, "rise")


def test_refined_crossings_flat():
    time = np.arange(0, 1 * NS, 10 * PS)
    with pytest.raises(ValueError, match="no rise edges"):
        vcdl_step.refined_crossings(time, np.zeros(time.size), 0.0, "rise")


def test_step_times_known(synthetic_run):
    path = synthetic_run / "step_v150.txt"
    data = vcdl_step.read_step_run(path)
    up, down = vcdl_step.step_times(path, data, 1.5)
    assert up == pytest.approx(5 * NS, abs=0.001 * PS)
    assert down == pytest.approx(11 * NS, abs=0.001 * PS)


def test_step_times_wrong_level(synthetic_run):
    path = synthetic_run / "step_v150.txt"
    data = vcdl_step.read_step_run(path)
    with pytest.raises(ValueError, match="vctrl leaves 1.3 to 1.32 V"):
        vcdl_step.step_times(path, data, 1.3)


def test_step_times_without_step(synthetic_run):
    path = synthetic_run / "ref_v130.txt"
    data = vcdl_step.read_step_run(path)
    with pytest.raises(ValueError, match="does not step once up from 1.3 V"):
        vcdl_step.step_times(path, data, 1.3)


def count_case(name, period=1 / 2.2e9):
    data = measure.read_wrdata(SETTLE / name, ["v(tap8_p)", "v(tap8_n)"])
    swing = data["v(tap8_p)"] - data["v(tap8_n)"]
    crossings = vcdl_step.upward_crossings(data["time"], swing)
    return vcdl_step.count_edges(data["time"], swing, crossings, 14 * NS + 10 * period, period)


def test_count_edges_lost_edge():
    edges, swing = count_case("sweep_lost.txt")
    assert edges == 7
    assert swing == pytest.approx(0.2)


def test_count_edges_crossing_at_both_ends():
    edges, _ = count_case("sweep_boundary.txt")
    assert edges == 8


def test_count_edges_no_samples():
    with pytest.raises(ValueError, match="no samples over the counted periods"):
        count_case("sweep_lost.txt", period=1e-15)


def test_sweep_points_known(synthetic_run):
    points = vcdl_step.sweep_points(synthetic_run, "7")
    assert list(points) == vcdl_step.SWEEP
    assert points["0.25"][0] == 7
    assert all(edges == 8 for level, (edges, _) in points.items() if level != "0.25")
    points = vcdl_step.sweep_points(synthetic_run, "0")
    assert points["0"] == (0, pytest.approx(0.05))
    assert points["2.5"] == (8, pytest.approx(0.2))


def test_sweep_points_short_level(tmp_path):
    generator().sweep_run(tmp_path, "7", 1 / 1.6e9, {}, hold=10)
    with pytest.raises(ValueError, match="holds 2.25 V for 6.250 ns, under 7.494 ns"):
        vcdl_step.sweep_points(tmp_path, "7")


def test_sweep_points_levels_out_of_order(tmp_path, monkeypatch):
    generator().sweep_run(tmp_path, "0", 1 / 2.2e9, {})
    monkeypatch.setattr(vcdl_step, "SWEEP", ["2.5", "2", "2.25"])
    with pytest.raises(ValueError, match="does not hold 2.25 V after"):
        vcdl_step.sweep_points(tmp_path, "0")


def test_sweep_points_level_left_out(tmp_path, monkeypatch):
    generator().sweep_run(tmp_path, "0", 1 / 2.2e9, {})
    monkeypatch.setattr(vcdl_step, "SWEEP", vcdl_step.SWEEP[:-1])
    with pytest.raises(ValueError, match="vctrl moves after its last level"):
        vcdl_step.sweep_points(tmp_path, "0")


def test_sweep_points_wrong_record(tmp_path):
    shutil.copy(SETTLE / "sweep_lost.txt", tmp_path / "sweep_b0.txt")
    with pytest.raises(ValueError, match="no column v\\(vctrl\\)"):
        vcdl_step.sweep_points(tmp_path, "0")


@pytest.mark.parametrize("times", [(12.5, 61.75), (61.75, 12.5)])
def test_cpu_seconds(tmp_path, times):
    (tmp_path / "run.log").write_text("".join(f"Total analysis time (seconds) = {value}\n"
                                              for value in times))
    assert vcdl_step.cpu_seconds(tmp_path) == 61.75


def test_cpu_seconds_missing(tmp_path):
    with pytest.raises(ValueError, match="run.log does not exist"):
        vcdl_step.cpu_seconds(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) =\n")
    with pytest.raises(ValueError, match="reports no analysis time"):
        vcdl_step.cpu_seconds(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(ValueError, match="unreadable analysis time"):
        vcdl_step.cpu_seconds(tmp_path)


# Post script on whole runs

def test_step_under_half_picosecond(monkeypatch):
    stamps = np.arange(2, 20, 0.25) * NS
    values = np.where((stamps > 8.5 * NS) & (stamps < 14.5 * NS), -0.3 * PS, 0.0)

    def difference(step_path, reference_path, level):
        delays = np.full(stamps.size, 480 * PS)
        series = {"rise": (stamps, values, delays), "fall": (stamps + 0.1 * NS, values, delays)}
        return series, (8 * NS, 14 * NS, 20 * NS)

    monkeypatch.setattr(vcdl_step, "difference", difference)
    with pytest.raises(ValueError, match="vctrl 1.3 V, step up, rise edges: the delay changes -0.300 ps"):
        vcdl_step.step_figures(Path("unused"), "130")


def test_post_synthetic_run(synthetic_run):
    result, figures = post(synthetic_run)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # 0.4 ns and 0.8 ns time constants settle within a period after 0.92 ns and 1.84 ns
    assert figures["change_up_v130_ps"] == pytest.approx(-3.0, abs=0.01)
    assert figures["change_down_v130_ps"] == pytest.approx(3.0, abs=0.01)
    assert 0.92 < figures["settle_up_v130_ns"] < 0.92 + 0.5
    assert 1.84 < figures["settle_up_v150_ns"] < 1.84 + 0.5
    assert figures["settle_up_ns"] == figures["settle_up_v150_ns"]
    assert figures["settle_down_ns"] == figures["settle_down_v150_ns"]
    assert figures["overshoot_pct"] < 1
    assert figures["lost_edges"] == 9
    assert figures["tap8_min_swing_mv"] == pytest.approx(50)
    assert figures["cpu_s"] == 62


def test_post_without_folder():
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/vcdl_step.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_post_missing_file(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    (tmp_path / "ref_v150.txt").unlink()
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "ref_v150.txt does not exist" in result.stderr

    # The other level still prints, but no worst figure over a missing level
    assert "settle_up_v130_ns" in figures
    assert "settle_up_ns" not in figures
    assert "lost_edges" in figures


def test_post_missing_log(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    (tmp_path / "run.log").unlink()
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "run.log does not exist" in result.stderr
    assert "cpu_s" not in figures
    assert "lost_edges" in figures


def test_post_garbled_file(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "garbled_row.txt", tmp_path / "sweep_b7.txt")
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "sweep_b7.txt" in result.stderr
    assert "lost_edges" not in figures
    assert "tap8_min_swing_mv" not in figures


def test_post_small_change(tmp_path):
    cases = generator()
    cases.step_runs(tmp_path, "130", 1.3, 0.0, 0.4 * NS)
    with pytest.raises(ValueError, match="vctrl 1.3 V, step up, rise edges: the step at 5.000 ns "
                                         "changes nothing"):
        vcdl_step.step_figures(tmp_path, "130")


def test_post_swapped_runs(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    shutil.copy(synthetic_run / "ref_v130.txt", tmp_path / "step_v130.txt")
    shutil.copy(synthetic_run / "step_v130.txt", tmp_path / "ref_v130.txt")
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "step_v130.txt: vctrl does not step once up from 1.3 V" in result.stderr
    assert "change_up_v130_ps" not in figures


def test_post_reference_with_step(tmp_path):
    generator().step_runs(tmp_path, "150", 1.5, -2 * PS, 0.8 * NS, reference_step=0.02)
    with pytest.raises(ValueError, match="ref_v150.txt: vctrl moves 20.0 mV from 1.5 V"):
        vcdl_step.step_figures(tmp_path, "150")
