from benches import spicerun


def test_clean_log_passes():
    assert not spicerun.log_failed("Circuit: deck\nNo. of Data Rows : 120\n", 0)


def test_abort_error_interrupt_or_exit_code_fails():
    assert spicerun.log_failed("doAnalyses: TRAN: Timestep too small\n\nrun simulation(s) aborted\n", 0)
    assert spicerun.log_failed("Error: unknown subckt: x1\n", 0)
    assert spicerun.log_failed("  simulation interrupted\n", 0)
    assert spicerun.log_failed("meas tran d trig v(a) ... \nmeasure d failed\n", 0)
    assert spicerun.log_failed("No. of Data Rows : 120\n", 1)


# The drawn line in place of the line's schematic level

import pytest  # noqa: E402

LINE_DECK = """line deck
.include ../spice/vcdl.spice
xline in_p in_n ph0_p ph0_n
+ vctrl vdd25 vss vcdl
.nodeset v(xline.xvi.x)=1.3 v(xline.vnt)=1.0 v(ibias)=0.8
.save v(xline.xs4.tail) v(ph0_p)
"""


def write_deck(folder):
    deck = folder / "deck" / "line.sp"
    deck.parent.mkdir()
    deck.write_text(LINE_DECK.replace("../spice/vcdl.spice", str(spicerun.LINE_LEVEL)))
    header = folder / "header.spice"
    header.write_text(".temp 27\n")
    return deck, header


def test_signoff_cells_that_include_the_extraction_bring_the_line(tmp_path):
    extracted = tmp_path / "vcdl.spice"
    extracted.write_text(".subckt vcdl in_p in_n vss\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* The cells of bench loop\n.include "{extracted}"\n.subckt dl_stage a b\n.ends\n')
    assert spicerun.defines_line([cells])
    assert not spicerun.defines_line([spicerun.LINE_LEVEL])


def test_schematic_cells_do_not_bring_the_line(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dl_stage a b\n.ends\n.subckt dl_vi a b\n.ends\n")
    assert not spicerun.defines_line([cells, spicerun.LINE_LEVEL])


def test_missing_include_or_netlist_is_an_error(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{tmp_path / "gone.spice"}"\n')
    with pytest.raises(spicerun.RunError, match="missing"):
        spicerun.defines_line([cells])
    with pytest.raises(spicerun.RunError, match="missing netlist"):
        spicerun.defines_line([tmp_path / "none.spice"])


def test_compose_runs_the_extraction_with_flat_names(tmp_path):
    deck, header = write_deck(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vcdl in_p in_n ph0_p ph0_n vctrl vdd25 vss\n.ends\n")
    text = spicerun.compose(deck, header, [cells, spicerun.LINE_LEVEL])
    assert str(spicerun.LINE_LEVEL) not in text
    assert "* vcdl from the extraction of the drawn line" in text
    assert "v(xline.xvi_x)=1.3 v(xline.vnt)=1.0 v(ibias)=0.8" in text
    assert "v(xline.xs4_tail) v(ph0_p)" in text


def test_compose_keeps_the_schematic_line(tmp_path):
    deck, header = write_deck(tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dl_stage a b\n.ends\n")
    text = spicerun.compose(deck, header, [cells])
    assert f".include {spicerun.LINE_LEVEL}" in text
    assert "v(xline.xvi.x)=1.3" in text
    assert "v(xline.xs4.tail)" in text
