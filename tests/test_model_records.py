import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench as bench  # noqa: E402
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_parameters_case():
    parameters = records.read_parameters(CASES / "model_parameters.spice")
    assert parameters["gain4_db"] == pytest.approx(12.0433395)
    assert parameters["pole_hz"] == pytest.approx(29.59e6, rel=1e-3)
    assert parameters["a3"] == pytest.approx(-0.055)


def test_parameters_missing_one_fail(tmp_path):
    path = tmp_path / "short.spice"
    lines = (CASES / "model_parameters.spice").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "pole_hz" not in line) + "\n")
    with pytest.raises(bench.BenchError, match="no pole_hz"):
        records.read_parameters(path)


def test_parameters_garbled_fail(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".param fit_gain0_db=0.1x\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        records.read_parameters(path)
    path.write_text("gain0_db = 0.1\n")
    with pytest.raises(bench.BenchError, match="not a fitted parameter"):
        records.read_parameters(path)


def test_compression_point_of_a_cubic():
    # gain 2, a3 = 1: 1 dB down where 0.75 A^2 = 1 - 10^(-1/20), at A = 0.3808
    amplitudes = list(np.geomspace(0.01, 0.6, 40))
    outputs = [2 * (a - 0.75 * a ** 3) for a in amplitudes]
    assert records.compression_point(amplitudes, outputs, 2.0) == pytest.approx(0.3808, rel=0.01)


def test_expanding_output_has_no_compression_point():
    amplitudes = list(np.geomspace(0.01, 0.6, 40))
    outputs = [2 * (a + 0.75 * a ** 3) for a in amplitudes]
    assert records.compression_point(amplitudes, outputs, 2.0) is None


def test_two_tone_lines():
    step = 5e-9
    time = np.arange(0, 201e-6, step)
    values = 0.2 * np.sin(2 * np.pi * 0.95e6 * time) + 2e-5 * np.sin(2 * np.pi * 0.85e6 * time)
    freq, amplitude = records.spectrum(time, values, 1e-6, step)
    assert records.line_at(freq, amplitude, 0.95e6) == pytest.approx(0.2, rel=0.02)
    assert records.line_at(freq, amplitude, 0.85e6) == pytest.approx(2e-5, rel=0.05)


def test_two_tone_deck_holds_en_high():
    lines = records.TWO_TONE_FIXTURE.splitlines()
    assert "Ven en_source 0 {vdd}" in lines and "Ren en_source en 100" in lines
