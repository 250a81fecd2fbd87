"""Settling comparison of the model against the transistor loop."""

import ast
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.compare import (approach, compare_sequences, fit_time_constant,  # noqa: E402
                           fit_window, settle_cycles, settle_errors)
from model.loop import Params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 500.0


def decay(first, ratio, cycles=80, final=0.0):
    """Errors that start at first and approach final by ratio each cycle."""
    return final + (first - final) * ratio ** np.arange(cycles)


# Time constant

def test_time_constant_of_a_geometric_decay():
    assert fit_time_constant(decay(-50.0, 0.8)) == pytest.approx(-1 / math.log(0.8), rel=1e-3)


def test_time_constant_ignores_the_final_error():
    errors = decay(-40.0, 0.7, final=3.0)
    assert fit_time_constant(errors) == pytest.approx(-1 / math.log(0.7), rel=1e-3)


def test_time_constant_doubles_with_a_loop_twice_as_slow():
    fast = fit_time_constant(decay(-50.0, 0.8))
    slow = fit_time_constant(decay(-50.0, math.sqrt(0.8), cycles=160))
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_time_constant_rejects_bad_records():
    with pytest.raises(ValueError):
        fit_time_constant([-30.0, -20.0, -10.0])
    with pytest.raises(ValueError):
        fit_time_constant(np.full(40, np.nan))
    with pytest.raises(ValueError):
        fit_time_constant(np.full(40, -2.0))
    with pytest.raises(ValueError, match="never comes within"):
        fit_time_constant(30.0 * np.cos(np.arange(60) * 2 * math.pi / 10))


def held(first, ratio, dead, cycles=80, final=0.0):
    """A decay that holds its first error for dead cycles before it starts."""
    steps = np.maximum(np.arange(cycles) - dead, 0)
    return final + (first - final) * ratio ** steps


def test_time_constant_after_a_dead_time():
    # A fit without the dead time gave 15.5 cycles for this record
    tau = fit_time_constant(held(-50.0, math.exp(-1 / 4.0), 3))
    print(f"tau after 3 dead cycles: {tau:.3f} cycles")
    assert tau == pytest.approx(4.0, rel=1e-3)


def test_time_constant_of_a_tail_slower_than_its_start():
    # The error halves its distance every 2 cycles down to a quarter, then every 8
    errors = np.concatenate([-40.0 * 0.5 ** (np.arange(5) / 2),
                             -10.0 * 0.5 ** (np.arange(1, 76) / 8)])
    tau = fit_time_constant(errors)
    print(f"tau of a slowing tail: {tau:.2f} cycles")
    assert 2 / math.log(2) < tau < 8 / math.log(2)
    assert tau > 6.0, "the slow tail should dominate the approach from 60% to 5%"


# Three errors

def test_a_sequence_against_itself_has_no_error():
    errors = decay(-30.0, 0.85, final=-2.0)
    result = compare_sequences(errors, errors, PERIOD_PS)
    assert result["settle_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["tau_transistor_ns"] == pytest.approx(-PERIOD_PS / math.log(0.85) * 1e-3,
                                                        rel=1e-3)


def test_a_model_twice_as_slow():
    transistor = decay(-30.0, 0.8)
    model = decay(-30.0, math.sqrt(0.8), cycles=160)
    result = compare_sequences(transistor, model, PERIOD_PS)
    assert result["tau_pct"] == pytest.approx(100.0, rel=0.02)
    assert result["count_pct"] == pytest.approx(100.0, rel=0.1)
    assert result["tau_model_ns"] / result["tau_transistor_ns"] == pytest.approx(2.0, rel=0.01)
    assert result["settle_error_pct"] == max(result["count_pct"], result["tau_pct"],
                                             result["sequence_pct"])


def test_the_transistor_loop_twice_as_slow():
    transistor = decay(-30.0, math.sqrt(0.8), cycles=160)
    model = decay(-30.0, 0.8, cycles=160)
    result = compare_sequences(transistor, model, PERIOD_PS)
    assert result["tau_pct"] == pytest.approx(50.0, rel=0.02)
    assert result["settle_error_pct"] == max(result["count_pct"], result["tau_pct"],
                                             result["sequence_pct"])


def test_a_dead_time_in_either_record_leaves_the_time_constants_alone():
    prompt = held(-30.0, 0.8, 0)
    late = held(-30.0, 0.8, 3)
    for transistor, model in ((prompt, late), (late, prompt)):
        result = compare_sequences(transistor, model, PERIOD_PS)
        print(f"dead time: {result}")
        assert result["tau_pct"] < 1.0
        assert result["sequence_pct"] > 20.0
        assert result["settle_error_pct"] == result["sequence_pct"]


def test_a_slow_model_behind_a_dead_time():
    transistor = held(-30.0, 0.8, 0, cycles=160)
    model = held(-30.0, math.sqrt(0.8), 3, cycles=160)
    result = compare_sequences(transistor, model, PERIOD_PS)
    assert result["tau_model_ns"] / result["tau_transistor_ns"] == pytest.approx(2.0, rel=0.01)
    reverse = compare_sequences(model, transistor, PERIOD_PS)
    assert reverse["tau_pct"] == pytest.approx(50.0, rel=0.02)
    assert result["tau_pct"] == pytest.approx(100.0, rel=0.02)


def test_a_static_offset_shows_in_the_sequence_alone():
    transistor = decay(-30.0, 0.8, final=-3.0)
    model = decay(-30.0, 0.8, final=0.0)
    result = compare_sequences(transistor, model, PERIOD_PS)
    assert result["count_pct"] < 1.0 and result["tau_pct"] < 1.0
    assert result["sequence_pct"] == pytest.approx(10.0, rel=1e-6)
    assert result["settle_error_pct"] == result["sequence_pct"]


def test_a_model_of_the_wrong_sign():
    transistor = decay(-30.0, 0.8)
    result = compare_sequences(transistor, -transistor, PERIOD_PS)
    assert result["sequence_pct"] == pytest.approx(200.0, rel=1e-6)


def test_compare_rejects_garbled_model_records():
    transistor = decay(-30.0, 0.8)
    with pytest.raises(ValueError):
        compare_sequences(transistor, transistor[:20], PERIOD_PS)
    with pytest.raises(ValueError):
        compare_sequences(transistor, np.where(np.arange(80) == 5, np.nan, transistor), PERIOD_PS)
    with pytest.raises(ValueError):
        compare_sequences(transistor, transistor, 0.0)
    with pytest.raises(ValueError):
        compare_sequences(np.full(80, -0.5), transistor, PERIOD_PS)


# Records cut off before they settle

def cut(first, tau, final=-2.0, dead=0, ripple=0.0, spans=3.0, cycles=None):
    """An approach with time constant tau cycles after dead cycles of its first error, cut off
    spans time constants after the dead time, with a ripple of +/-ripple ps a cycle."""
    cycles = cycles or dead + math.ceil(spans * tau)
    steps = np.maximum(np.arange(cycles) - dead, 0)
    wobble = ripple * np.where(np.arange(cycles) % 2, 1.0, -1.0)
    return final + (first - final) * np.exp(-steps / tau) + wobble


def test_a_record_cut_off_after_three_time_constants_reads_its_own_approach():
    errors = cut(-30.0, 12.0)
    fit = approach(errors)
    print(f"36 cycles of a 12-cycle approach: {fit}")
    assert errors.size == 36
    assert fit.final == pytest.approx(-2.0, abs=1e-3)
    assert fit_time_constant(errors) == pytest.approx(12.0, rel=1e-4)
    assert settle_cycles(errors) == pytest.approx(12.0 * math.log(10), abs=0.05)
    assert fit_window(errors) == (fit.first, 36)
    assert fit.first == math.ceil(12.0 * math.log(1 / 0.6))


@pytest.mark.parametrize("dead, ripple", [(0, 0.0), (3, 0.02)])
@pytest.mark.parametrize("ratio", [0.8, 1.2])
def test_time_constants_twenty_percent_apart_in_records_cut_off_early(ratio, dead, ripple):
    # Each record ends three of its own time constants after its dead time, and the model's is
    # fitted over the transistor record's 36 cycles
    tau = 12.0
    transistor = cut(-30.0, tau, dead=dead, ripple=ripple)
    model = cut(-30.0, tau * ratio, dead=dead, ripple=-ripple,
                cycles=max(transistor.size, dead + math.ceil(3 * tau * ratio)))
    result = compare_sequences(transistor, model, PERIOD_PS)
    print(f"model tau {ratio} of the transistor's, dead time {dead}, ripple {ripple} ps: "
          f"tau_pct {result['tau_pct']:.3f}, count_pct {result['count_pct']:.3f}")
    assert result["tau_pct"] == pytest.approx(20.0, abs=0.3)
    assert result["tau_transistor_ns"] == pytest.approx(tau * PERIOD_PS * 1e-3, rel=0.01)
    assert result["tau_model_ns"] == pytest.approx(tau * ratio * PERIOD_PS * 1e-3, rel=0.01)
    assert result["settle_error_pct"] == max(result["count_pct"], result["tau_pct"],
                                             result["sequence_pct"])


def test_noise_free_records_give_exact_figures():
    transistor = cut(-30.0, 12.0)
    model = cut(-30.0, 14.4, cycles=44)
    result = compare_sequences(transistor, model, PERIOD_PS)
    assert result["tau_pct"] == pytest.approx(20.0, abs=1e-3)
    assert result["cycles_transistor"] == pytest.approx(12.0 * math.log(10), abs=0.05)
    assert result["cycles_model"] == pytest.approx(14.4 * math.log(10), abs=0.05)


def test_a_record_cut_off_at_one_time_constant_fails():
    with pytest.raises(ValueError, match="beyond the record"):
        fit_time_constant(cut(-30.0, 12.0, spans=1.0, cycles=14))
    with pytest.raises(ValueError, match="beyond the record"):
        settle_cycles(cut(-30.0, 12.0, spans=1.0, cycles=14))


@pytest.mark.parametrize("name", ["ramp", "noise", "spike", "infinite", "short"])
def test_garbled_records_fail(name):
    rng = np.random.default_rng(5)
    records = {
        "ramp": -30.0 + 0.5 * np.arange(40),
        "noise": rng.normal(0.0, 10.0, 50),
        "spike": np.where(np.arange(40) == 20, 30.0, 0.0) + cut(-30.0, 5.0, final=0.0, cycles=40),
        "infinite": np.where(np.arange(40) == 7, np.inf, cut(-30.0, 5.0, cycles=40)),
        "short": cut(-30.0, 2.0, cycles=11),
    }
    with pytest.raises(ValueError) as error:
        fit_time_constant(records[name])
    print(f"{name}: {error.value}")
    with pytest.raises(ValueError):
        settle_cycles(records[name])


# Against the model

def test_settle_errors_of_the_model_against_itself():
    from model.compare import model_errors
    params = Params.nominal()
    errors = model_errors(params, 3, 7, 2.0, -30.0, 60)
    result = settle_errors(errors, params, 3, 7, 2.0)
    print(f"model against itself: {result}")
    assert result["settle_error_pct"] < 3.0




# Kept runs

LOG = """model: lock: band 2 at 1.107 V moves 0.299 ps per ps of period
loop: the parameter decks took 119 s of CPU
loop: ss_cold, band 2, trim 11, vctrl from 1.894 V, stand-ins: none
locked = 1
"""


def test_run_codes_from_the_log():
    from model.compare import run_codes
    assert run_codes(LOG) == ("ss_cold", 2, 11)


def test_run_codes_and_fallback_from_a_log_that_prints_the_bit():
    from model.compare import run_codes, run_fallback
    log = LOG.replace("trim 11, vctrl", "trim 11, fallback 1, vctrl")
    assert run_codes(log) == ("ss_cold", 2, 11)
    assert run_fallback(log) == 1
    assert run_fallback(log.replace("fallback 1", "fallback 0")) == 0
    assert run_fallback(LOG) == 0


def test_run_codes_of_a_garbled_log_fail():
    from model.compare import run_codes
    with pytest.raises(ValueError):
        run_codes(LOG.replace("band 2,", "band two,"))
    with pytest.raises(ValueError):
        run_codes(LOG + LOG)
    with pytest.raises(ValueError):
        run_codes(LOG.replace("trim 11, vctrl", "trim 11, fallback 2, vctrl"))


def test_a_kept_run_without_its_files_fails(tmp_path):
    from model.compare import kept_run, main
    with pytest.raises(ValueError, match="no loop bench log"):
        kept_run(tmp_path)
    (tmp_path / "command.log").write_text(LOG)
    with pytest.raises(ValueError, match="params"):
        kept_run(tmp_path)
    assert main([str(tmp_path)]) == 1


def test_a_kept_run_with_an_edge_swallowed_after_the_release_fails(tmp_path):
    from model.compare import kept_run
    (tmp_path / "command.log").write_text(LOG)
    (tmp_path / "model").mkdir()
    Params.nominal().save(tmp_path / "model/params.json")
    (tmp_path / "acquire").mkdir()
    cases = ROOT / "tests/cases/loop"
    (tmp_path / "acquire/loop.txt").write_text((cases / "swallowed_feedback/loop.txt").read_text())
    with pytest.raises(ValueError, match="swallowed or doubled"):
        kept_run(tmp_path)


# Module tree

def project_imports():
    """Modules of benches/ and model/, each with the project modules it imports."""
    files = {f"{folder}.{path.stem}": path for folder in ("benches", "model")
             for path in sorted((ROOT / folder).glob("*.py")) if path.stem != "__init__"}
    graph = {}
    for name, path in files.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                assert node.level == 0, f"{path} uses a relative import"
                found.add(node.module)
                found.update(f"{node.module}.{alias.name}" for alias in node.names)
        graph[name] = sorted(found & set(files))
    return files, graph


def test_the_module_tree_has_no_cycle():
    _, graph = project_imports()
    state = {}

    def visit(name, path):
        if state.get(name) == "open":
            raise AssertionError("import cycle: " + " -> ".join(path + [name]))
        if state.get(name) == "done":
            return
        state[name] = "open"
        for other in graph[name]:
            visit(other, path + [name])
        state[name] = "done"

    for name in graph:
        visit(name, [])
    print(f"{len(graph)} modules, no import cycle")


def test_the_model_imports_no_bench_script():
    files, graph = project_imports()
    scripts = {name for name, path in files.items()
               if name.startswith("benches.") and "__main__" in path.read_text()}
    assert "benches.loop" in scripts and "benches.loop_record" not in scripts
    reached = set()
    waiting = [name for name in graph if name.startswith("model.")]
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting.extend(graph[name])
    print(f"the model reaches {sorted(name for name in reached if name.startswith('benches.'))}")
    assert not reached & scripts

