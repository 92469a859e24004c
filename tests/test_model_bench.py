import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "model" / "model_bench.py"


def synthetic_tone(a3, amplitude, gain=2.0, pole_hz=None, freq=1e6, periods=5):
    """vout = gain (u - a3 u^3) for u = A sin(w t), each harmonic through one pole,
    on an uneven time axis as ngspice writes it."""
    rng = np.random.default_rng(1)
    steps = rng.uniform(0.5e-9, 1.5e-9, size=int(periods / freq / 1e-9) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= periods / freq]
    first = gain * (amplitude - 0.75 * a3 * amplitude ** 3)
    third = gain * 0.25 * a3 * amplitude ** 3
    vout = np.zeros_like(time)
    for order, size in ((1, first), (3, third)):
        response = 1.0 if pole_hz is None else 1.0 / (1 + 1j * order * freq / pole_hz)
        vout += size * abs(response) * np.sin(2 * np.pi * order * freq * time + np.angle(response))
    return time, vout


# INPUT

def test_ac_case_reads_one_pole():
    freq, response = bench.read_ac(CASES / "model_ac_code4.txt")
    assert 20 * math.log10(bench.gain_at(freq, response, 1e6)) == pytest.approx(12.0 - 0.0069, abs=1e-3)
    assert bench.corner_frequency(freq, response, 1e6) == pytest.approx(25.04e6, rel=0.01)


def test_garbled_file_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_ac(CASES / "model_ac_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_tran(tmp_path / "absent.txt")


def test_wrong_columns_and_empty_fail(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("1e6 1.0\n2e6 0.5\n")
    with pytest.raises(bench.BenchError, match="columns"):
        bench.read_ac(path)
    path.write_text("")
    with pytest.raises(bench.BenchError, match="no data"):
        bench.read_tran(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("0 0.1\n1e-9 nan\n2e-9 0.1\n")
    with pytest.raises(bench.BenchError, match="NaN"):
        bench.read_tran(path)


def test_sweep_without_the_frequency_fails():
    freq = np.array([1.1e6, 2e6, 4e6])
    with pytest.raises(bench.BenchError, match="no point"):
        bench.gain_at(freq, np.ones(3, dtype=complex), 1e6)


def test_flat_response_has_no_corner():
    freq = np.logspace(6, 8, 41)
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.corner_frequency(freq, np.ones(41, dtype=complex), 1e6)


# FITTING

def test_pole_gain_adds_the_pole_loss():
    assert bench.pole_gain_db(1.0, 30e6, 30e6) == pytest.approx(3.0103, abs=1e-4)
    assert bench.pole_gain_db(2.0, 1e6, 30e6) == pytest.approx(6.0206 + 0.00482, abs=1e-4)


@pytest.mark.parametrize("a3", [1.5, -1.5])
def test_cubic_from_one_tone(a3):
    time, vout = synthetic_tone(a3, 0.2)
    first, third = bench.tone(time, vout, 1e6, 3)
    assert 2 * abs(first) == pytest.approx(2 * 2.0 * (0.2 - 0.75 * a3 * 0.008), rel=1e-4)
    ratio = bench.signed_hd3(first, third, 1e6, 1e12)
    assert bench.cubic_from_hd3(ratio, 0.2) == pytest.approx(a3, rel=0.01)


def test_cubic_through_the_pole():
    time, vout = synthetic_tone(2.0, 0.2, pole_hz=5e6)
    first, third = bench.tone(time, vout, 1e6, 3)
    ratio = bench.signed_hd3(first, third, 1e6, 5e6)
    assert bench.cubic_from_hd3(ratio, 0.2) == pytest.approx(2.0, rel=0.01)
    # Ignoring the pole turns the third harmonic by 31 degrees and reads a3 low.
    assert bench.cubic_from_hd3(bench.signed_hd3(first, third, 1e6, 1e12), 0.2) < 1.9


def test_intercept_of_two_tones():
    def ratio(a3, amplitude):
        return 0.25 * a3 * amplitude ** 2 / (1 - 0.75 * a3 * amplitude ** 2)

    # a3(A) = 1 + 10 A^2
    amplitudes = [0.1, 0.2]
    ratios = [ratio(1 + 10 * a ** 2, a) for a in amplitudes]
    assert bench.cubic_intercept(amplitudes, ratios) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.cubic_intercept(amplitudes[::-1], ratios[::-1])
    with pytest.raises(bench.BenchError):
        bench.cubic_intercept([0.2], [ratios[1]])


def test_short_record_fails():
    time, vout = synthetic_tone(1.0, 0.1, periods=2)
    with pytest.raises(bench.BenchError, match="periods"):
        bench.tone(time, vout, 1e6, 3)


def test_worst_error_either_order():
    assert bench.worst_error({0: 1.1, 1: 2.0}, {0: 1.0, 1: 2.2})[:2] == (pytest.approx(0.2), 1)
    assert bench.worst_error({0: 0.8, 1: 2.1}, {0: 1.0, 1: 2.0})[:2] == (pytest.approx(0.2), 0)


def test_worst_error_needs_the_same_codes():
    with pytest.raises(bench.BenchError):
        bench.worst_error({0: 1.0, 1: 2.0}, {0: 1.0})


def test_parameter_file():
    text = bench.parameter_file({"gain0_db": 0.25, "a3": -1.5})
    assert text == ".param fit_gain0_db=0.25\n.param fit_a3=-1.5\n"


# SIMULATION

DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
op
{measure}
echo {marker}
.endc
.end
"""


def test_simulation_that_ends_passes(tmp_path):
    bench.simulate(tmp_path, "divider", DIVIDER.format(measure="print v(b)", marker="op done"), "op done")


def test_failed_measure_fails(tmp_path):
    deck = DIVIDER.format(measure="meas dc half when v(b)=2", marker="op done")
    deck = deck.replace("op\n", "dc V1 0 1 0.1\n")
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "divider", deck, "op done")


def test_gmin_stepping_handed_over_passes(tmp_path):
    measure = "echo Warning: Dynamic gmin stepping failed\necho Note: Source stepping completed\nprint v(b)"
    bench.simulate(tmp_path, "divider", DIVIDER.format(measure=measure, marker="op done"), "op done")


def test_gmin_warning_inside_a_debug_line_passes(tmp_path):
    measure = "echo OSDI(debug) n.x1: WARNWarning: True gmin stepping failed\nprint v(b)"
    bench.simulate(tmp_path, "divider", DIVIDER.format(measure=measure, marker="op done"), "op done")


def test_aborted_analysis_after_stepping_fails(tmp_path):
    measure = "echo Warning: True gmin stepping failed\necho op simulation(s) aborted"
    with pytest.raises(bench.BenchError, match="aborted"):
        bench.simulate(tmp_path, "divider", DIVIDER.format(measure=measure, marker="op done"), "op done")


def test_simulation_without_its_end_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="did not run to its end"):
        bench.simulate(tmp_path, "divider", DIVIDER.format(measure="print v(b)", marker="stopped"), "op done")


# MAIN

def test_without_signoff_environment_fails_silently(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)})
    assert result.returncode == 1
    assert result.stdout == ""
    assert "is not set" in result.stderr


# ENABLE

def test_both_decks_hold_en_high():
    header, parameters = Path("header.spice"), Path("parameters.spice")
    decks = {
        "transistors": bench.ac_deck("t", bench.transistor_cells(header, Path("netlist.spice"), Path("cells.spice")), [0]),
        "model": bench.tran_deck("m", bench.model_cells(header, parameters), [("tone_0", 0, 0.1)]),
    }
    for name, deck in decks.items():
        lines = deck.splitlines()
        assert "Ven en_source 0 {vdd}" in lines and "Ren en_source en 100" in lines, name
        instance = next(line for line in lines if line.startswith("Xdut "))
        assert instance.split()[-2:] == ["en", "liavga" if name == "transistors" else "liavga_model"], instance


POWER_DOWN = """liavga model in power-down
.include {model}
Vdd vdd 0 1.2
Vocm vocm 0 0.65
Vinp inp 0 dc 0.85 sin(0.85 0.05 1meg)
Vinn inn 0 dc 0.85 sin(0.85 -0.05 1meg)
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 1.2
Ven en 0 pwl(0 1.2 10u 1.2 10.001u 0 30u 0 30.001u 1.2)
Riref iref 0 1k
Xdut vdd 0 inp inn outp outn vocm iref g0 g1 g2 en liavga_model wake_us=2
.control
tran 10n 50u
meas tran asleep_p find v(outp) at=29.25u
meas tran asleep_n find v(outn) at=29.25u
meas tran falling find v(outp) at=12.251u
meas tran rising find v(outp) at=32.251u
meas tran woken find v(outp) at=49.25u
echo power-down done
.endc
.end
"""


def test_model_sleeps_and_wakes_first_order(tmp_path):
    """Outputs at VSS with EN low; each EN edge moves them with one time constant, wake_us.

    The readings fall on a peak of the 1 MHz tone, where OUTP would sit at VOCM plus half of
    four times the 0.1 V input, 0.85 V, when awake."""
    osdi = ROOT / "build" / "model" / "liavga.osdi"
    assert osdi.is_file(), f"missing {osdi}: run make model"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck = POWER_DOWN.format(model=ROOT / "model" / "liavga_model.spice")
    bench.simulate(tmp_path, "power_down", deck, "power-down done")
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", (tmp_path / "power_down.log").read_text()))
    awake = 0.65 + 0.5 * 10 ** (12 / 20) * 0.1 / abs(1 + 1j * 1e6 / 30e6)
    share = math.exp(-2.25 / 2)  # of the old level, 2.25 us after the edge
    assert abs(float(values["asleep_p"])) < 1e-3 and abs(float(values["asleep_n"])) < 1e-3
    assert float(values["woken"]) == pytest.approx(awake, abs=5e-3)
    assert float(values["falling"]) == pytest.approx(awake * share, abs=5e-3)
    assert float(values["rising"]) == pytest.approx(awake * (1 - share), abs=5e-3)
