#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

SHORT_SLEEP = 3e-6
VG_TOLERANCE = 5e-3
DROOP_SLEEP = 20e-6
MIN_POINTS_PER_PERIOD = 8
WINDOW_STEP = 0.25
GAIN_TOLERANCE_DB = 0.1
# A first-order return comes within GAIN_TOLERANCE_DB after this many time constants.
TAU_PER_SETTLE = math.log(1 / (1 - 10 ** (-GAIN_TOLERANCE_DB / 20)))
CM_TOLERANCE = 5e-3
REFERENCE_PERIODS = 3


class MeasureError(Exception):
    pass


# INPUT

REQUIRED = ("time", "vin", "vout", "vcm", "enable")
HELD = ("vctrl", "vcx", "gp", "gn")


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_record(path):
    """Columns of a wrdata record written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0].split()
    if not names or any(is_number(x) for x in names) or len(set(names)) != len(names):
        raise MeasureError(f"{path}: the first line is not a header of distinct names")
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {len(names)}")
        try:
            rows.append([float(x) for x in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if not rows:
        raise MeasureError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time axis is not increasing")
    return {name: data[:, i] for i, name in enumerate(names)}


# ANALYSIS

def edges(time, level, threshold, rising):
    """Times where level crosses threshold in the given direction, interpolated."""
    above = level > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    out = []
    for i in index:
        fraction = (threshold - level[i]) / (level[i + 1] - level[i])
        out.append(time[i] + fraction * (time[i + 1] - time[i]))
    return out


def tone(time, signal, start, freq):
    """Amplitude at freq and mean over one period from start, by a least-squares fit of
    a constant, a slope, a sine and a cosine, so a drifting baseline does not count."""
    period = 1.0 / freq
    stop = start + period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"{np.count_nonzero(inside)} points in the window at {start:.4g} s, "
                           f"need {MIN_POINTS_PER_PERIOD}")

    # The solver's own points are fitted, each weighted by the time it stands for, because
    # interpolating between points some 100 ns apart would read the amplitude percents low.
    points = np.concatenate([[start], time[inside], [stop]])
    spans = np.diff(points)
    weights = np.sqrt((spans[:-1] + spans[1:]) / 2)
    phase = 2 * math.pi * freq * (points[1:-1] - start)
    basis = np.column_stack([np.ones_like(phase), points[1:-1] - start - period / 2,
                             np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], signal[inside] * weights, rcond=None)
    return math.hypot(coefficients[2], coefficients[3]), window_mean(time, signal, start, stop)


def settle_time(time, vout, vcm, edge, stop, reference, freq):
    """Time from edge to the end of the last window off by more than the tolerances, or
    None when the last window before stop is still off."""
    ref_amplitude, ref_cm = reference
    period = 1.0 / freq
    last_bad = edge
    start = edge
    step = WINDOW_STEP * period
    last_ok = True
    while start + period <= stop + 1e-12 * period:
        amplitude, _ = tone(time, vout, start, freq)
        _, cm = tone(time, vcm, start, freq)
        error_db = abs(20 * math.log10(amplitude / ref_amplitude)) if amplitude > 0 else math.inf
        last_ok = error_db <= GAIN_TOLERANCE_DB and abs(cm - ref_cm) <= CM_TOLERANCE
        if not last_ok:
            last_bad = start + period
        start += step
    if start == edge:
        raise MeasureError(f"no whole window between {edge:.4g} s and {stop:.4g} s")
    if not last_ok:
        return None
    return last_bad - edge


def reference_window(time, vout, vcm, stop, freq):
    """Amplitude and output CM over the last periods before stop."""
    period = 1.0 / freq
    amplitudes, cms = [], []
    for k in range(REFERENCE_PERIODS):
        amplitude, _ = tone(time, vout, stop - (k + 1) * period, freq)
        _, cm = tone(time, vcm, stop - (k + 1) * period, freq)
        amplitudes.append(amplitude)
        cms.append(cm)
    return float(np.mean(amplitudes)), float(np.mean(cms))


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def time_below(time, level, threshold):
    """Total time that level spends below threshold, with the crossings interpolated."""
    total = 0.0
    for i in range(len(time) - 1):
        a, b = level[i] - threshold, level[i + 1] - threshold
        span = time[i + 1] - time[i]
        if a < 0 and b < 0:
            total += span
        elif a < 0 or b < 0:
            total += span * (-min(a, b)) / abs(a - b)
    return total


def run_delay(time, run, threshold, fall, rise, stop, name="RUN"):
    """Time from EN's rise to that of RUN (or another enable), or None where it stayed high
    through the sleep."""
    if not any(t < rise for t in edges(time, run, threshold, False) if t > fall):
        return None
    after = [t for t in edges(time, run, threshold, True) if t > rise]
    if not after or after[0] > stop:
        raise MeasureError(f"{name} does not rise between {rise:.4g} s and {stop:.4g} s")
    return after[0] - rise


def held_steps(time, level, fall, rise):
    """Steps of a held node across one sleep, in mV, and its droop in mV/ms when the sleep is
    long enough to read one. A sleep shorter than 3 us gives one step from before EN's
    fall to after its rise."""
    before = window_mean(time, level, fall - 1e-6, fall)
    after_rise = window_mean(time, level, rise + 2e-6, rise + 3e-6)
    asleep = rise - fall
    if asleep < SHORT_SLEEP:
        return {"step_mv": (after_rise - before) * 1e3}
    steps = {"fall_mv": (window_mean(time, level, fall + 1e-6, fall + 2e-6) - before) * 1e3,
             "rise_mv": (after_rise - window_mean(time, level, rise - 1e-6, rise)) * 1e3}
    if asleep >= DROOP_SLEEP:
        early = window_mean(time, level, fall + 8e-6, fall + 12e-6)
        late = window_mean(time, level, rise - 4e-6, rise)
        steps["droop_mv_per_ms"] = (late - early) / (rise - fall - 12e-6)
    return steps


def measure(path, freq, final_cases, names):
    """Figures in print order, as (name, value) pairs; a case name may repeat. Each wake is
    judged against the periods before its own power-down, or against the end of the record.
    VG's lowest point is taken from where the pair's gates rejoin it: the rise of JOIN where
    the record has it, else of RUN, else of EN."""
    record = read_record(path)
    time, enable = record["time"], record["enable"]
    vout, vcm = record["vout"], record["vcm"]
    threshold = 0.5 * float(np.max(enable))
    rises = edges(time, enable, threshold, True)
    falls = edges(time, enable, threshold, False)
    if not falls:
        raise MeasureError(f"{path}: EN never falls")
    wakes = [t for t in rises if t > falls[0]]
    if len(wakes) != len(names):
        raise MeasureError(f"{path}: {len(wakes)} wake edges, expected {len(names)}")

    period = 1.0 / freq
    before = reference_window(time, vout, vcm, falls[0] - period, freq)
    after = reference_window(time, vout, vcm, time[-1], freq)
    input_amplitude, _ = tone(time, record["vin"], falls[0] - 2 * period, freq)

    figures = [("gain_before_db", 20 * math.log10(before[0] / input_amplitude)),
               ("gain_final_db", 20 * math.log10(after[0] / input_amplitude))]
    for case, (name, fall, edge) in enumerate(zip(names, falls, wakes), 1):
        next_falls = [t for t in falls if t > edge]
        stop = next_falls[0] if next_falls else time[-1] - REFERENCE_PERIODS * period
        if case in final_cases:
            reference = after
        else:
            reference = reference_window(time, vout, vcm, fall - period, freq)
        settle = settle_time(time, vout, vcm, edge, stop, reference, freq)
        figures.append((name, settle))

        stem = name[:-len("_us")]
        # The time constant of a first-order wake that comes within the gain tolerance at the
        # same time, which the Verilog-A model takes as its wake_us.
        if settle is not None:
            figures.append((f"{stem}_tau_us", settle / TAU_PER_SETTLE))
        # The levels that the pins sit at just before EN rises, for a sleep long enough to read.
        if edge - fall >= SHORT_SLEEP:
            figures.append((f"{stem}_out_asleep_v", window_mean(time, vcm, edge - 1e-6, edge)))
            if "iref" in record:
                figures.append((f"{stem}_iref_asleep_v", window_mean(time, record["iref"], edge - 1e-6, edge)))
        delays = {}
        for line in ("run", "join"):
            if line in record:
                delays[line] = run_delay(time, record[line], threshold, fall, edge, stop, line.upper())
                figures.append((f"{stem}_{line}_delay_us", delays[line]))
        if "vg" in record:
            vg = record["vg"]
            start = edge + (delays.get("join", delays.get("run")) or 0.0)
            span = (time >= start) & (time <= stop)
            lowest = float(np.min(vg[span]))
            level = window_mean(time, vg, fall - 1e-6, fall)
            figures.append((f"{stem}_vg_min", lowest))
            figures.append((f"{stem}_vg_dip_mv", (level - lowest) * 1e3))
            figures.append((f"{stem}_vg_low_us", time_below(time[span], vg[span], level - VG_TOLERANCE)))
        for node in HELD:
            if node in record:
                for key, value in held_steps(time, record[node], fall, edge).items():
                    figures.append((f"{stem}_{node}_{key}", value))
    return figures


def read_cases(path):
    """Names of the wakes in order, and the 1-based cases judged against the end."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    names, final_cases = [], set()
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 or not fields[0].endswith("_us") or fields[1] not in ("before", "end"):
            raise MeasureError(f"{path}: line {number} is not 'NAME_us before' or 'NAME_us end'")
        names.append(fields[0])
        if fields[1] == "end":
            final_cases.add(number)
    if not names:
        raise MeasureError(f"{path}: no wake is named")
    return names, final_cases


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("path", nargs="?")
    parser.add_argument("--freq", type=float, default=1e6)
    parser.add_argument("--cases", help="the bench's list of wakes, wakeup_cases.txt beside the record by default")
    args = parser.parse_args(argv)
    path = args.path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wakeup.txt")
    cases = args.cases or os.path.join(os.path.dirname(path) or ".", "wakeup_cases.txt")
    try:
        names, final_cases = read_cases(cases)
        figures = measure(path, args.freq, final_cases, names)
    except MeasureError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    # A wake that has not settled has no figure, and neither have the other wakes of the run
    # under the same name: the row takes the worst of a run's values, and the one that is
    # missing is the worst, so printing the others would let the row pass without it.
    unsettled = {name for name, value in figures if value is None and not name.endswith("_delay_us")}
    for name, value in figures:
        if value is None and name.endswith("_delay_us"):
            print(f"wakeup: {name} not printed, the enable stayed high through the sleep")
        elif value is None:
            print(f"wakeup: {name} has not settled at the end of its span")
        elif name in unsettled:
            print(f"wakeup: {name} not printed, another wake under its name has not settled")
        elif name.endswith("_us"):
            print(f"{name} = {value * 1e6:.3f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
