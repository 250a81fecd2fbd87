from benches import spicerun


def test_clean_log_passes():
    assert not spicerun.log_failed("Circuit: deck\nNo. of Data Rows : 120\n", 0)


def test_abort_error_interrupt_or_exit_code_fails():
    assert spicerun.log_failed("doAnalyses: TRAN: Timestep too small\n\nrun simulation(s) aborted\n", 0)
    assert spicerun.log_failed("Error: unknown subckt: x1\n", 0)
    assert spicerun.log_failed("  simulation interrupted\n", 0)
    assert spicerun.log_failed("meas tran d trig v(a) ... \nmeasure d failed\n", 0)
    assert spicerun.log_failed("No. of Data Rows : 120\n", 1)
