import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc/plots"))
import plot_tuning  # noqa: E402


def params(tmp_path, **change):
    data = {"corner": "tt", "vgrid_v": [1.0, 1.5], "thresholds_v": [0.9, 1.05, 1.55, 1.7],
            "delay_ps": [[500.0 - 10 * band, 450.0 - 10 * band] for band in range(8)]}
    data.update(change)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_reads_a_corner(tmp_path):
    corner, grid, delays, window = plot_tuning.read_params(params(tmp_path))
    assert corner == "tt" and grid == [1.0, 1.5] and window == (1.05, 1.55)
    assert delays[7] == [430.0, 380.0]


def test_refuses_missing_bands_or_bad_delays(tmp_path):
    with pytest.raises(ValueError, match="8 bands"):
        plot_tuning.read_params(params(tmp_path, delay_ps=[[500.0, 450.0]]))
    with pytest.raises(ValueError, match="not positive"):
        plot_tuning.read_params(params(tmp_path, delay_ps=[[500.0, 0.0]] * 8))
    with pytest.raises(ValueError, match="not a model bench"):
        plot_tuning.read_params(params(tmp_path, vgrid_v="x"))
    (tmp_path / "params.json").write_text("{")
    with pytest.raises(ValueError, match="not a model bench"):
        plot_tuning.read_params(tmp_path / "params.json")


def test_garbled_input_writes_no_plot(tmp_path):
    (tmp_path / "bad.json").write_text("{")
    out = tmp_path / "out.png"
    assert plot_tuning.main([str(tmp_path / "bad.json"), str(out)]) == 1
    assert not out.exists()
