"""Tests of the logic bench's readers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
from logic_results import (read_cases, read_lock_codes, read_lock_time, read_unknown_outputs,  # noqa: E402
                           worst_lock_time)

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def test_cases_failure_and_error_count():
    cases = read_cases(CASES / "results_mixed.xml")
    assert cases == [("lock_1g6", True), ("search_fail", False), ("registers", False)]


@pytest.mark.parametrize("name", ["results_empty.xml", "results_truncated.xml", "absent.xml"])
def test_cases_bad_file_fails(name):
    with pytest.raises(RuntimeError):
        read_cases(CASES / name)


def test_lock_time_read():
    assert read_lock_time(CASES / "lock_locked.json") == pytest.approx(0.74)
    assert read_lock_time(CASES / "lock_unlocked.json") is None


@pytest.mark.parametrize("name", ["lock_missing_field.json", "lock_negative.json",
                                  "lock_truncated.json", "absent.json"])
def test_lock_time_bad_file_fails(name):
    with pytest.raises(RuntimeError):
        read_lock_time(CASES / name)


def test_lock_codes_read():
    assert read_lock_codes(CASES / "lock_locked.json") == (6, 7)
    assert read_lock_codes(CASES / "lock_unlocked.json") is None


@pytest.mark.parametrize("name", ["lock_band_range.json", "lock_trim_text.json", "lock_no_trim.json",
                                  "lock_band_null.json", "lock_truncated.json", "absent.json"])
def test_lock_codes_bad_file_fails(name):
    with pytest.raises(RuntimeError):
        read_lock_codes(CASES / name)


def test_worst_lock_time_both_orders():
    assert worst_lock_time({1.6: 1.1, 2.2: 0.5}) == 1.1
    assert worst_lock_time({1.6: 0.5, 2.2: 1.1}) == 1.1


def test_worst_lock_time_no_lock_fails():
    with pytest.raises(ValueError, match="2.2 GHz"):
        worst_lock_time({1.6: 0.7, 2.2: None})
    with pytest.raises(ValueError):
        worst_lock_time({})


def test_unknown_outputs_read():
    assert read_unknown_outputs((CASES / "reset_output.txt").read_text()) == 3


@pytest.mark.parametrize("text", ["reset_test: release with varied inputs\n",
                                  "unknown_outputs = three\n",
                                  "unknown_outputs = 1\nunknown_outputs = 0\n"])
def test_unknown_outputs_bad_text_fails(text):
    with pytest.raises(ValueError):
        read_unknown_outputs(text)
