"""Tests of the line step measurements and the vcdl_step post script."""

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


def test_sweep_point_counts_lost_edge(tmp_path):
    shutil.copy(SETTLE / "sweep_lost.txt", tmp_path / "sweep_b0_v1.txt")
    edges, swing = vcdl_step.sweep_point(tmp_path, "0", "1")
    assert edges == 7
    assert swing == pytest.approx(0.2)


def test_sweep_point_crossing_at_both_ends(tmp_path):
    shutil.copy(SETTLE / "sweep_boundary.txt", tmp_path / "sweep_b0_v2.txt")
    edges, _ = vcdl_step.sweep_point(tmp_path, "0", "2")
    assert edges == 8


def test_sweep_point_wrong_length(tmp_path):
    shutil.copy(SETTLE / "sweep_lost.txt", tmp_path / "sweep_b7_v1.txt")
    with pytest.raises(ValueError, match="ends at 18.545 ns, expected 20.250 ns"):
        vcdl_step.sweep_point(tmp_path, "7", "1")


# Post script on whole runs

def test_step_under_half_picosecond(monkeypatch):
    stamps = np.arange(2, 20, 0.25) * NS
    values = np.where((stamps > 8.5 * NS) & (stamps < 14.5 * NS), -0.3 * PS, 0.0)

    def difference(step_path, reference_path):
        delays = np.full(stamps.size, 480 * PS)
        return {"rise": (stamps, values, delays), "fall": (stamps + 0.1 * NS, values, delays)}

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
    assert figures["tap8_min_swing_mv"] == pytest.approx(-50)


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


def test_post_garbled_file(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "garbled_row.txt", tmp_path / "sweep_b7_v1.txt")
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "sweep_b7_v1.txt" in result.stderr
    assert "lost_edges" not in figures
    assert "tap8_min_swing_mv" not in figures


def test_post_small_change(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    shutil.copy(tmp_path / "ref_v130.txt", tmp_path / "step_v130.txt")
    result, figures = post(tmp_path)
    assert result.returncode != 0
    assert "vctrl 1.3 V, step up, rise edges: the step at 8.000 ns changes nothing" in result.stderr
    assert "change_up_v130_ps" not in figures


def test_post_swapped_runs(synthetic_run, tmp_path):
    shutil.copytree(synthetic_run, tmp_path, dirs_exist_ok=True)
    shutil.copy(synthetic_run / "ref_v130.txt", tmp_path / "step_v130.txt")
    shutil.copy(synthetic_run / "step_v130.txt", tmp_path / "ref_v130.txt")
    result, figures = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["change_up_v130_ps"] == pytest.approx(3.0, abs=0.01)
