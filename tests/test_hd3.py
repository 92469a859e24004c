import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "hd3.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("hd3", SCRIPT)
hd3 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hd3)

FREQ = 2e6
PERIOD = 1 / FREQ
OMEGA = 2 * np.pi * FREQ


# HELPERS

def dbc_amplitude(dbc, fundamental=0.2):
    return fundamental * 10 ** (dbc / 20)


def uneven_time(periods=10, step=2e-9, seed=1):
    """Time points with steps between 0.2 and 1.8 times step, ending at a whole period."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.8, int(periods * PERIOD / step * 1.2))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods * PERIOD]
    return np.append(t, periods * PERIOD)


def signal(t, a2=0.0, a3=0.0, phase=0.7):
    return (0.2 * np.sin(OMEGA * t)
            + a2 * np.sin(2 * OMEGA * t + 0.3)
            + a3 * np.sin(3 * OMEGA * t + phase))


def ripple(t, amplitude=3e-3):
    return 0.8 + amplitude * np.sin(2 * OMEGA * t + 1.1)


def write_wrdata(path, t, vout, vctrl):
    rows = np.column_stack((t, vout, t, vctrl))
    np.savetxt(path, rows, fmt="% .9e")
    return path


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# KNOWN ANSWERS

@pytest.mark.parametrize("dbc", [-46.0, -30.0])
def test_hd3_known(dbc):
    t = uneven_time()
    results = hd3.measure(t, signal(t, a3=dbc_amplitude(dbc)), ripple(t), FREQ, 8, 2 * FREQ)
    assert results["hd3_dbc"] == pytest.approx(dbc, abs=0.1)


def test_hd2_known():
    t = uneven_time()
    v = signal(t, a2=dbc_amplitude(-50), a3=dbc_amplitude(-46))
    results = hd3.measure(t, v, ripple(t), FREQ, 8, 2 * FREQ)
    assert results["hd2_dbc"] == pytest.approx(-50, abs=0.1)
    assert results["hd3_dbc"] == pytest.approx(-46, abs=0.1)


def test_harmonic_amplitudes():
    t = uneven_time()
    h1, h2, h3 = hd3.harmonics(t, signal(t, a2=4e-3, a3=1e-3), FREQ, 8)
    assert h1 == pytest.approx(0.2, rel=1e-4)
    assert h2 == pytest.approx(4e-3, rel=1e-3)
    assert h3 == pytest.approx(1e-3, rel=1e-3)


def test_vctrl_ripple_known():
    t = uneven_time()
    results = hd3.measure(t, signal(t, a3=1e-3), ripple(t, 3e-3), FREQ, 8, 2 * FREQ)
    assert results["vctrl_ripple_mv"] == pytest.approx(3.0, rel=0.02)


def test_ripple_at_other_frequency():
    t = uneven_time()
    vctrl = 0.8 + 3e-3 * np.sin(OMEGA / 4 * t)
    results = hd3.measure(t, signal(t, a3=1e-3), vctrl, FREQ, 8, FREQ / 4)
    assert results["vctrl_ripple_mv"] == pytest.approx(3.0, rel=0.02)


def test_swapped_sign():
    t = uneven_time()
    v = signal(t, a3=dbc_amplitude(-46))
    direct = hd3.measure(t, v, ripple(t), FREQ, 8, 2 * FREQ)
    inverted = hd3.measure(t, -v, ripple(t), FREQ, 8, 2 * FREQ)
    assert inverted["hd3_dbc"] == pytest.approx(direct["hd3_dbc"], abs=1e-6)
    assert inverted["vout_ppd"] == pytest.approx(0.4, rel=1e-3)
    assert direct["vout_ppd"] == pytest.approx(0.4, rel=1e-3)


def test_startup_transient_outside_window():
    t = uneven_time(periods=12)
    startup = np.where(t < 3 * PERIOD, 1.0 + 0.5 * np.sin(3 * OMEGA * t), 0.0)
    v = signal(t, a3=dbc_amplitude(-46)) + startup
    results = hd3.measure(t, v, ripple(t) + startup, FREQ, 8, 2 * FREQ)
    assert results["hd3_dbc"] == pytest.approx(-46, abs=0.1)
    assert results["vout_ppd"] == pytest.approx(0.4, rel=1e-3)
    assert results["vctrl_ripple_mv"] == pytest.approx(3.0, rel=0.02)


def test_default_window_is_last_four_periods(tmp_path):
    # The bench records 3 us, 2 periods of lead-in and the 4 periods that are read.
    t = uneven_time(periods=6)
    lead = np.where(t < 2 * PERIOD, 0.05 * np.sin(3 * OMEGA * t), 0.0)
    v = signal(t, a3=dbc_amplitude(-46)) + lead
    result = run(write_wrdata(tmp_path / "hd3.txt", t, v, ripple(t)))
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["hd3_dbc"] == pytest.approx(-46, abs=0.1)


def test_coarse_steps_varying_with_signal():
    # Steps shrink where the signal is steep, as in ngspice; 50 points per period.
    phase = np.linspace(0, 10 * 2 * np.pi, 501)
    phase = phase + 0.4 * np.sin(2 * phase)
    t = phase / OMEGA
    results = hd3.measure(t, signal(t, a3=dbc_amplitude(-46)), ripple(t), FREQ, 8, 2 * FREQ)
    assert results["hd3_dbc"] == pytest.approx(-46, abs=0.1)


# SCRIPT

def test_script_ngspice_record():
    result = run(CASES / "hd3_ngspice.txt")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert list(values) == ["hd3_dbc", "hd2_dbc", "vout_ppd", "vctrl_ripple_mv"]
    assert values["hd3_dbc"] == pytest.approx(-46, abs=0.1)
    assert values["hd2_dbc"] < -90
    assert values["vout_ppd"] == pytest.approx(0.4, rel=1e-3)
    assert values["vctrl_ripple_mv"] == pytest.approx(3.0, rel=0.02)


def test_script_signoff_dir(tmp_path):
    t = uneven_time()
    write_wrdata(tmp_path / "hd3.txt", t, signal(t, a3=dbc_amplitude(-30)), ripple(t))
    result = run(env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["hd3_dbc"] == pytest.approx(-30, abs=0.1)


def test_script_options(tmp_path):
    t = uneven_time(periods=6) * 2
    vout = 0.2 * np.sin(OMEGA / 2 * t) + dbc_amplitude(-40) * np.sin(3 * OMEGA / 2 * t)
    vctrl = 0.8 + 2e-3 * np.sin(OMEGA / 2 * t)
    path = write_wrdata(tmp_path / "hd3.txt", t, vout, vctrl)
    result = run(path, "--freq", "1e6", "--periods", "4", "--ripple-freq", "1e6")
    assert result.returncode == 0, result.stderr
    values = parse(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-40, abs=0.1)
    assert values["vctrl_ripple_mv"] == pytest.approx(2.0, rel=0.02)


# OUTPUT AMPLITUDE

@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_amplitude_inside_tolerance(tmp_path, scale):
    t = uneven_time()
    path = write_wrdata(tmp_path / "hd3.txt", t, scale * signal(t, a3=1e-3), ripple(t))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["vout_ppd"] == pytest.approx(0.4 * scale, rel=1e-3)


@pytest.mark.parametrize("scale", [0.97, 1.03, 0.865])
def test_amplitude_outside_tolerance(tmp_path, scale):
    t = uneven_time()
    path = write_wrdata(tmp_path / "hd3.txt", t, scale * signal(t, a3=1e-3), ripple(t))
    assert_fails(run(path), "not within 2 % of 0.4 Vppd")


def test_amplitude_other_target(tmp_path):
    t = uneven_time()
    path = write_wrdata(tmp_path / "hd3.txt", t, 0.5 * signal(t, a3=1e-3), ripple(t))
    assert run(path, "--target-ppd", "0.2").returncode == 0
    assert_fails(run(path), "not within")


def test_bad_target(tmp_path):
    t = uneven_time()
    path = write_wrdata(tmp_path / "hd3.txt", t, signal(t), ripple(t))
    assert_fails(run(path, "--target-ppd", "0"), "must be positive")


# FAILURES

@pytest.fixture
def good_lines():
    t = uneven_time()
    rows = np.column_stack((t, signal(t, a3=1e-3), t, ripple(t)))
    return [" ".join(f"{x:.9e}" for x in row) for row in rows]


def write_lines(tmp_path, lines):
    path = tmp_path / "hd3.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "hd3.txt"), "cannot read")


def test_no_input():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run(env=env), "no input")


def test_empty_file(tmp_path):
    assert_fails(run(write_lines(tmp_path, [])), "no data")


def test_header_only(tmp_path):
    assert_fails(run(write_lines(tmp_path, ["time v(outp,outn) time v(vctrl)"])), "no data")


def test_header_accepted(tmp_path, good_lines):
    path = write_lines(tmp_path, ["time v(outp,outn) time v(vctrl)"] + good_lines)
    result = run(path)
    assert result.returncode == 0, result.stderr


def test_header_later_fails(tmp_path, good_lines):
    lines = good_lines[:100] + ["time v(outp,outn) time v(vctrl)"] + good_lines[100:]
    assert_fails(run(write_lines(tmp_path, lines)), ":101: not a number")


def test_garbled_value(tmp_path, good_lines):
    good_lines[500] = good_lines[500].replace("e", "x", 1)
    assert_fails(run(write_lines(tmp_path, good_lines)), ":501: not a number")


def test_wrong_column_count(tmp_path, good_lines):
    good_lines[500] = good_lines[500].rsplit(" ", 1)[0]
    assert_fails(run(write_lines(tmp_path, good_lines)), ":501: 3 columns")


def test_too_short(tmp_path):
    t = uneven_time(periods=3.5)
    path = write_wrdata(tmp_path / "hd3.txt", t, signal(t, a3=1e-3), ripple(t))
    assert_fails(run(path), "need 4")


def test_too_few_points(tmp_path):
    t = np.linspace(0, 10 * PERIOD, 101)
    path = write_wrdata(tmp_path / "hd3.txt", t, signal(t, a3=1e-3), ripple(t))
    assert_fails(run(path), "points in the last 4 periods")


@pytest.mark.parametrize("column", [0, 1, 3])
def test_nan(tmp_path, column):
    t = uneven_time()
    rows = np.column_stack((t, signal(t, a3=1e-3), t, ripple(t)))
    rows[-50, column] = math.nan
    path = tmp_path / "hd3.txt"
    np.savetxt(path, rows, fmt="% .9e")
    assert_fails(run(path), "NaN")


def test_time_not_increasing(tmp_path):
    t = uneven_time()
    t[len(t) - 50] = t[len(t) - 51]
    path = write_wrdata(tmp_path / "hd3.txt", t, signal(t, a3=1e-3), ripple(t))
    assert_fails(run(path), "not increasing")


def test_time_columns_differ(tmp_path):
    t = uneven_time()
    rows = np.column_stack((t, signal(t), t * 1.01, ripple(t)))
    path = tmp_path / "hd3.txt"
    np.savetxt(path, rows, fmt="% .9e")
    assert_fails(run(path), "time columns differ")


@pytest.mark.parametrize("amplitude", [0.0, 0.5e-3])
def test_no_signal(tmp_path, amplitude):
    t = uneven_time()
    path = write_wrdata(tmp_path / "hd3.txt", t, amplitude * np.sin(OMEGA * t), ripple(t))
    assert_fails(run(path), "no signal")


def test_incoherent_ripple_frequency(tmp_path):
    t = uneven_time()
    path = write_wrdata(tmp_path / "hd3.txt", t, signal(t, a3=1e-3), ripple(t))
    assert_fails(run(path, "--ripple-freq", "4.1e6"), "not coherent")
