import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import wakeup  # noqa: E402

FREQ = 1e6
STEP = 10e-9
FALL1, RISE1, FALL2, RISE2, STOP = 10e-6, 20e-6, 40e-6, 41e-6, 60e-6


def record(path, amplitude=lambda t: 0.2, cm=lambda t: 0.65, offset=lambda t: 0.0,
           rises=(RISE1, RISE2), falls=(FALL1, FALL2), stop=STOP, gain=2.0, extra=None):
    """A wrdata record with one time column and a header, as the bench writes it; extra
    maps more column names to functions of time and EN."""
    time = np.arange(0, stop + STEP / 2, STEP)
    enable = np.ones_like(time)
    for fall, rise in zip(falls, rises):
        enable[(time >= fall) & (time < rise)] = 0.0
    amp = np.array([amplitude(t) for t in time])
    vout = amp * np.sin(2 * math.pi * FREQ * time + 0.3) + np.array([offset(t) for t in time])
    vin = (0.2 / gain) * np.sin(2 * math.pi * FREQ * time + 0.3)
    vcm = np.array([cm(t) for t in time])
    columns = {"time": time, "vin": vin, "vout": vout, "vcm": vcm, "enable": enable}
    for name, function in (extra or {}).items():
        columns[name] = np.array([function(t, e) for t, e in zip(time, enable)])
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12e",
               header=" ".join(columns), comments="")
    return path


def run(path, final="", names=("first_us", "second_us")):
    """The figures as a dict; where a name repeats, the last value."""
    return dict(wakeup.measure(str(path), FREQ, {int(x) for x in final.split(",") if x}, list(names)))


# KNOWN ANSWERS

def test_exponential_gain_recovery(tmp_path):
    tau = 2e-6
    path = record(tmp_path / "w.txt",
                  amplitude=lambda t: 0.2 * (1 - 0.5 * math.exp(-(t - RISE1) / tau)) if RISE1 <= t < FALL2 else 0.2)
    figures = run(path)
    # 0.1 dB is 1.16 %, reached 2 us * ln(0.5 / 0.0116) = 7.5 us after the edge
    assert 7.0e-6 < figures["first_us"] < 8.8e-6
    assert figures["second_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gain_before_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_gain_in_decibels_not_ratio(tmp_path):
    path = record(tmp_path / "w.txt", gain=4.0)
    figures = run(path)
    assert figures["gain_before_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["gain_final_db"] == pytest.approx(12.04, abs=0.01)


def test_output_cm_error(tmp_path):
    path = record(tmp_path / "w.txt", cm=lambda t: 0.66 if RISE1 <= t < RISE1 + 3e-6 else 0.65)
    figures = run(path)
    assert 3.0e-6 < figures["first_us"] <= 4.0e-6


def test_cm_within_tolerance_passes(tmp_path):
    path = record(tmp_path / "w.txt", cm=lambda t: 0.654 if RISE1 <= t < RISE1 + 3e-6 else 0.65)
    assert run(path)["first_us"] == pytest.approx(0.0, abs=1e-9)


def test_drifting_baseline_is_not_a_gain_error(tmp_path):
    path = record(tmp_path / "w.txt",
                  offset=lambda t: 0.1 * math.exp(-(t - RISE1) / 8e-6) if t >= RISE1 else 0.0)
    assert run(path)["first_us"] <= 0.25e-6


def test_last_failure_decides_either_order(tmp_path):
    early_gain = record(tmp_path / "a.txt",
                        amplitude=lambda t: 0.1 if RISE1 <= t < RISE1 + 2e-6 else 0.2,
                        cm=lambda t: 0.67 if RISE1 + 5e-6 <= t < RISE1 + 6e-6 else 0.65)
    early_cm = record(tmp_path / "b.txt",
                      amplitude=lambda t: 0.1 if RISE1 + 5e-6 <= t < RISE1 + 6e-6 else 0.2,
                      cm=lambda t: 0.67 if RISE1 <= t < RISE1 + 2e-6 else 0.65)
    for path in (early_gain, early_cm):
        assert 6.0e-6 < run(path)["first_us"] <= 7.0e-6


def test_moved_code_is_judged_against_the_end(tmp_path):
    path = record(tmp_path / "w.txt", amplitude=lambda t: 0.4 if t >= RISE2 + 2e-6 else 0.2)
    figures = run(path, final="2")
    assert 2.0e-6 < figures["second_us"] <= 3.0e-6
    assert figures["gain_final_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_not_settled_gives_none(tmp_path):
    path = record(tmp_path / "w.txt", amplitude=lambda t: 0.1 if RISE1 <= t < FALL2 else 0.2)
    assert run(path)["first_us"] is None


def test_coarse_uneven_steps_keep_the_amplitude():
    # 70 to 150 ns steps, as the solver takes them: linear interpolation between them
    # would read about 3 % low, the fit of the points themselves reads exact.
    rng = np.random.default_rng(7)
    time = np.cumsum(np.concatenate([[0.0], rng.uniform(70e-9, 150e-9, 60)]))
    signal = 0.65 + 0.2 * np.sin(2 * math.pi * FREQ * time + 1.1) + 0.01 * time / 1e-6
    amplitude, mean = wakeup.tone(time, signal, 2e-6, FREQ)
    assert 20 * math.log10(amplitude / 0.2) == pytest.approx(0.0, abs=0.005)
    assert mean == pytest.approx(0.65 + 0.025, abs=0.002)


def test_amplitude_scale_and_offset_sign():
    time = np.arange(0, 4e-6, 37e-9)
    amplitude, mean = wakeup.tone(time, -0.5 - 0.1 * np.cos(2 * math.pi * FREQ * time), 1e-6, FREQ)
    assert amplitude == pytest.approx(0.1, rel=0.005)
    assert mean == pytest.approx(-0.5, abs=0.001)


def run_level(delay):
    """RUN as the bias_mirror makes it: low 20 ns after EN falls, high delay after it rises."""
    def level(t, enable):
        for fall, rise in ((FALL1, RISE1), (FALL2, RISE2)):
            if fall + 20e-9 <= t < rise + delay:
                return 0.0
        return 1.0
    return level


def test_run_delay_known_answer(tmp_path):
    path = record(tmp_path / "w.txt", extra={"run": run_level(0.7e-6)})
    figures = wakeup.measure(str(path), FREQ, set(), ["first_us", "second_us"])
    delays = [value for name, value in figures if name.endswith("_run_delay_us")]
    assert delays == [pytest.approx(0.7e-6, abs=2 * STEP)] * 2


def test_run_and_join_delays_apart_either_order(tmp_path):
    for run_after, join_after in ((1.3e-6, 2.3e-6), (2.3e-6, 1.3e-6)):
        path = record(tmp_path / "w.txt", extra={"run": run_level(run_after), "join": run_level(join_after)})
        figures = run(path)
        assert figures["first_run_delay_us"] == pytest.approx(run_after, abs=2 * STEP)
        assert figures["first_join_delay_us"] == pytest.approx(join_after, abs=2 * STEP)


def test_run_that_stays_high_gives_no_delay(tmp_path):
    path = record(tmp_path / "w.txt", extra={"run": lambda t, e: 1.0})
    assert run(path)["first_run_delay_us"] is None


def test_vg_dip_known_answer_either_wake(tmp_path):
    # 80 mV down for 1 us after the first wake, then 30 mV after the second, and the
    # other way round: each wake reads its own dip.
    for first, second in ((0.08, 0.03), (0.03, 0.08)):
        def vg(t, enable, first=first, second=second):
            if RISE1 < t < RISE1 + 1e-6:
                return 0.6 - first
            if RISE2 < t < RISE2 + 1e-6:
                return 0.6 - second
            return 0.6
        figures = run(record(tmp_path / "w.txt", extra={"vg": vg}))
        assert figures["first_vg_dip_mv"] == pytest.approx(first * 1e3, abs=0.5)
        assert figures["second_vg_dip_mv"] == pytest.approx(second * 1e3, abs=0.5)
        assert figures["first_vg_min"] == pytest.approx(0.6 - first, abs=1e-4)


def test_held_steps_sign_and_size(tmp_path):
    # 5 mV down at the fall, 2 mV up at the rise of the 10 us sleep, and a net 3 mV up over
    # the 1 us one, which is read as one step.
    def vctrl(t, enable):
        level = 0.9
        if FALL1 < t:
            level -= 5e-3
        if RISE1 < t:
            level += 2e-3
        if RISE2 < t:
            level += 3e-3
        return level
    figures = run(record(tmp_path / "w.txt", extra={"vctrl": vctrl}))
    assert figures["first_vctrl_fall_mv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["first_vctrl_rise_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["second_vctrl_step_mv"] == pytest.approx(3.0, abs=0.05)
    assert "second_vctrl_fall_mv" not in figures


def test_droop_in_millivolts_per_millisecond(tmp_path):
    # 0.2 V/ms down while asleep for 50 us reads -200 mV/ms.
    fall, rise, stop = 10e-6, 60e-6, 80e-6
    def gp(t, enable):
        return 0.6 - 200.0 * (min(max(t, fall), rise) - fall)
    path = record(tmp_path / "w.txt", rises=(rise,), falls=(fall,), stop=stop, extra={"gp": gp})
    figures = run(path, names=["wakeup_us"])
    assert figures["wakeup_gp_droop_mv_per_ms"] == pytest.approx(-200.0, rel=0.01)


def test_each_wake_is_judged_against_its_own_power_down(tmp_path):
    # The gain steps 0.3 dB up 5 us after the first wake and keeps it: the first wake never
    # returns to its gain before, while the second is judged against the gain just before its
    # own power-down and reads settled at once.
    path = record(tmp_path / "w.txt", amplitude=lambda t: 0.2 * 10 ** (0.3 / 20) if t >= RISE1 + 5e-6 else 0.2)
    figures = run(path)
    assert figures["first_us"] is None
    assert figures["second_us"] == pytest.approx(0.0, abs=1e-9)


def test_vg_lowest_point_counts_from_join(tmp_path):
    # VG is 200 mV low until 1 us after the wake, where JOIN rises, then 20 mV low for 0.5 us.
    def vg(t, enable):
        if RISE1 <= t < RISE1 + 1e-6:
            return 0.4
        if RISE1 + 1.2e-6 <= t < RISE1 + 1.7e-6:
            return 0.58
        return 0.6
    def join(t, enable):
        return 0.0 if FALL1 + 40e-9 <= t < RISE1 + 1e-6 or FALL2 + 40e-9 <= t < RISE2 + 1e-6 else 1.0
    figures = run(record(tmp_path / "w.txt", extra={"vg": vg, "join": join}))
    assert figures["first_vg_dip_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["first_vg_low_us"] == pytest.approx(0.5e-6, abs=2 * STEP)


def test_time_below_interpolates_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    level = np.array([1.0, -1.0, -1.0, 1.0])
    assert wakeup.time_below(time, level, 0.0) == pytest.approx(2.0)
    assert wakeup.time_below(time, -level, 0.0) == pytest.approx(1.0)


def test_repeated_case_name_prints_each(tmp_path):
    path = record(tmp_path / "w.txt", amplitude=lambda t: 0.1 if RISE2 <= t < RISE2 + 2e-6 else 0.2)
    figures = wakeup.measure(str(path), FREQ, set(), ["pulse_us", "pulse_us"])
    values = [value for name, value in figures if name == "pulse_us"]
    assert values[0] == pytest.approx(0.0, abs=1e-9)
    assert 2.0e-6 < values[1] <= 3.0e-6


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(wakeup.MeasureError):
        run(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = record(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("vcm", "vcx")
    path.write_text("\n".join(lines))
    with pytest.raises(wakeup.MeasureError):
        run(path)


def test_record_without_header(tmp_path):
    path = record(tmp_path / "w.txt")
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(wakeup.MeasureError):
        run(path)


def test_run_that_never_rises_again_fails(tmp_path):
    path = record(tmp_path / "w.txt", extra={"run": lambda t, e: 0.0 if t > FALL1 else 1.0})
    with pytest.raises(wakeup.MeasureError):
        run(path)


def test_garbled_line(tmp_path):
    path = record(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines))
    with pytest.raises(wakeup.MeasureError):
        run(path)


def test_not_a_number(tmp_path):
    path = record(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(wakeup.MeasureError):
        run(path)


def test_too_few_points_in_a_window():
    time = np.arange(0, 4e-6, 200e-9)
    with pytest.raises(wakeup.MeasureError):
        wakeup.tone(time, np.sin(2 * math.pi * FREQ * time), 1e-6, FREQ)


def test_wrong_number_of_wakes(tmp_path):
    path = record(tmp_path / "w.txt", rises=(RISE1,), falls=(FALL1,))
    with pytest.raises(wakeup.MeasureError):
        run(path)


def test_cases_file(tmp_path):
    path = tmp_path / "wakeup_cases.txt"
    path.write_text("wakeup_us before\ncode_change_us end\n")
    assert wakeup.read_cases(str(path)) == (["wakeup_us", "code_change_us"], {2})


def test_cases_file_with_unknown_reference(tmp_path):
    path = tmp_path / "wakeup_cases.txt"
    path.write_text("wakeup_us before\ncode_change_us after\n")
    with pytest.raises(wakeup.MeasureError):
        wakeup.read_cases(str(path))


def test_command_reads_the_cases_beside_the_record(tmp_path):
    record(tmp_path / "wakeup.txt", amplitude=lambda t: 0.4 if t >= RISE2 + 2e-6 else 0.2)
    (tmp_path / "wakeup_cases.txt").write_text("wakeup_us before\ncode_change_us end\n")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wakeup.py"), str(tmp_path / "wakeup.txt")],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "wakeup_us = 0.000" in result.stdout
    figure = float(result.stdout.split("code_change_us = ")[1].split()[0])
    assert 2.0 < figure <= 3.0


def test_command_without_cases_fails(tmp_path):
    record(tmp_path / "wakeup.txt")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wakeup.py"), str(tmp_path / "wakeup.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_command_fails_without_figures(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wakeup.py"), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_wake_time_constant_of_a_first_order_return(tmp_path):
    # A first-order return with tau = 2 us reads a wake time constant of 2 us, within the
    # 0.25 us steps of the windows; a factor of 2 either way falls outside.
    tau = 2e-6
    path = record(tmp_path / "w.txt",
                  amplitude=lambda t: 0.2 * (1 - math.exp(-(t - RISE1) / tau)) if RISE1 <= t < FALL2 else 0.2)
    figures = run(path)
    assert figures["first_tau_us"] == pytest.approx(tau, rel=0.1)
    assert figures["second_tau_us"] == pytest.approx(0.0, abs=1e-9)


def test_levels_asleep_read_just_before_the_rise(tmp_path):
    # The outputs sink from 0.65 V to 0.2 V and IREF sits at 0.1 V through the 10 us sleep;
    # both are read over the last microsecond before EN rises, not before the fall. The 1 us
    # sleep is too short to read.
    def cm(t):
        return 0.2 if FALL1 + 2e-6 < t < RISE1 else 0.65
    def iref(t, enable):
        return 0.1 if enable < 0.5 else 0.64
    figures = run(record(tmp_path / "w.txt", cm=cm, extra={"iref": iref}))
    assert figures["first_out_asleep_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["first_iref_asleep_v"] == pytest.approx(0.1, abs=1e-3)
    assert "second_out_asleep_v" not in figures


@pytest.mark.parametrize("unsettled_first", [True, False])
def test_an_unsettled_wake_withholds_its_name_either_order(tmp_path, capsys, unsettled_first):
    # Two wakes under one name, as the pulse sequence writes them: one settles at once and the
    # other never does. Neither value of that name is printed, in either order, so the row
    # reads no value instead of the settled one alone.
    # Unsettled first: the gain stays low from the first wake to the second fall, and the
    # second wake, judged against the end of the record, settles at once.
    bad_from, bad_to = (RISE1, FALL2) if unsettled_first else (RISE2, STOP)
    path = record(tmp_path / "w.txt",
                  amplitude=lambda t: 0.1 if bad_from <= t < bad_to else 0.2)
    second = "end" if unsettled_first else "before"
    (tmp_path / "wakeup_cases.txt").write_text(f"pulse_us before\npulse_us {second}\n")
    figures = dict(wakeup.measure(str(path), FREQ, {2} if unsettled_first else set(),
                                  ["pulse_us", "other_us"]))
    assert figures["pulse_us"] is None if unsettled_first else figures["pulse_us"] is not None
    assert (figures["other_us"] is None) != unsettled_first
    assert wakeup.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "pulse_us has not settled" in out
    assert not any(line.startswith("pulse_us =") for line in out.splitlines())
    assert "gain_before_db =" in out
