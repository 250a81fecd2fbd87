"""Tests of the loop codes table."""

from pathlib import Path

import pytest

from benches import codes

CASES = Path(__file__).resolve().parent / "cases"


def test_committed_table_names_every_corner():
    table = codes.read_codes()
    print("codes:", table)
    assert set(table) == {"tt", "ss_hot", "ss_cold", "ff_cold"}


def test_row_is_read_in_order(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# corner band trim\nss_hot 1 9  # comment\ntt 2 8\n")
    assert codes.read_codes(path) == {"ss_hot": (1, 9), "tt": (2, 8)}
    assert codes.corner_codes("tt", path) == (2, 8)


@pytest.mark.parametrize("name", ["codes/short_row.txt", "codes/twice.txt",
                                  "codes/band_range.txt", "codes/garbled.txt", "empty.txt",
                                  "codes/missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(codes.CodesError):
        codes.read_codes(CASES / name)


def test_unknown_corner_fails():
    with pytest.raises(codes.CodesError, match="xx_mid"):
        codes.corner_codes("xx_mid")
