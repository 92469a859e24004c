import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# HELPERS

def write_tone(path, amplitude, hd3_dbc, freq=2e6, periods=10, points=4000):
    time = np.linspace(0, periods / freq, points)
    third = amplitude * 10 ** (hd3_dbc / 20)
    vout = amplitude * np.sin(2 * np.pi * freq * time) + third * np.sin(6 * np.pi * freq * time)
    vctrl = 0.7 + 1e-6 * np.sin(4 * np.pi * freq * time)
    np.savetxt(path, np.column_stack([time, vout, vctrl]))


# READING

def test_columns_are_read(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, [[1e4, -3.0], [1e5, -0.5], [1e6, 0.0]])
    data = plots.read_columns(path, 2)
    assert data.shape == (3, 2)
    assert data[1, 1] == pytest.approx(-0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "none.txt", 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency gain\n1e4 minus three\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 2)


def test_too_few_columns_fail(tmp_path):
    path = tmp_path / "hd3.txt"
    np.savetxt(path, [[0.0, 0.1], [1e-9, 0.2]])
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 3)


# HD3 OF A KNOWN TONE

@pytest.mark.parametrize("amplitude, level", [(0.2, -60.0), (0.1, -75.0)])
def test_known_tone(tmp_path, amplitude, level):
    path = tmp_path / "hd3.txt"
    write_tone(path, amplitude, level)
    data = plots.read_columns(path, 3)
    results = plots.hd3.measure(data[:, 0], data[:, 1], data[:, 2], 2e6, 8, 4e6)
    assert results["hd3_dbc"] == pytest.approx(level, abs=0.2)
    assert results["vout_ppd"] == pytest.approx(2 * amplitude, rel=0.01)
