"""Tests of the flow bench's report parsers."""

from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_drc_clean_report():
    assert flow.parse_drc(text("drc_clean.rpt")) == 0


def test_drc_shorts_counted():
    assert flow.parse_drc(text("drc_two_shorts.rpt")) == 2


def test_drc_truncated_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc(text("drc_truncated.rpt"))


def test_antennas_read_from_last_check():
    assert flow.parse_antennas(text("route_repaired.log")) == 0


def test_antennas_missing_check_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_antennas(text("route_no_check.log"))


@pytest.mark.parametrize("name, count", [("unrouted_none.rpt", 0), ("unrouted_three.rpt", 3)])
def test_unrouted_count(name, count):
    assert flow.parse_unrouted(text(name)) == count


@pytest.mark.parametrize("name", ["unrouted_garbled.rpt", "unrouted_empty.rpt"])
def test_unrouted_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_unrouted(text(name))


def test_slacks_read():
    assert flow.parse_slacks(text("timing_slow.log")) == pytest.approx((5.7141, 0.1536))
    assert flow.parse_slacks(text("timing_negative.log")) == pytest.approx((6.9760, -0.0125))


@pytest.mark.parametrize("name", ["timing_no_hold.log", "timing_garbled.log", "timing_twice.log"])
def test_slacks_bad_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text(name))


def test_sta_warning_fails():
    flow.check_sta_log(text("timing_slow.log"))
    with pytest.raises(flow.FlowError):
        flow.check_sta_log(text("timing_warning.log"))


def test_power_total_in_milliwatts():
    assert flow.parse_power(text("power_typ.log")) == pytest.approx(1.331573)


@pytest.mark.parametrize("name", ["power_no_total.log", "power_short_total.log", "power_wrong_sum.log"])
def test_power_bad_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_power(text(name))


def test_missing_file_fails():
    with pytest.raises(flow.FlowError):
        flow.read_text(CASES / "absent.rpt")


def test_missing_flow_prints_no_figure(monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "absent"))
    assert flow.main() != 0
    output = capsys.readouterr().out
    assert "error:" in output
    assert " = " not in output
