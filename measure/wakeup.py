#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

COLUMNS = 8
MIN_POINTS_PER_PERIOD = 8
WINDOW_STEP = 0.25
GAIN_TOLERANCE_DB = 0.1
CM_TOLERANCE = 5e-3
REFERENCE_PERIODS = 3


class MeasureError(Exception):
    pass


# INPUT

def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Time, differential input, differential output, output CM and EN from wrdata's pairs."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if number == 1 and not any(is_number(x) for x in tokens):
            continue
        if len(tokens) != COLUMNS:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {COLUMNS}")
        try:
            rows.append([float(x) for x in tokens])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if not rows:
        raise MeasureError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    for column in (2, 4, 6):
        if not np.allclose(data[:, column], time, rtol=1e-6, atol=0.0):
            raise MeasureError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time axis is not increasing")
    return time, data[:, 1], data[:, 3], data[:, 5], data[:, 7]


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
    # Points interpolated at the window's ends serve the mean only.
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]])
    spans = np.diff(points)
    weights = np.sqrt((spans[:-1] + spans[1:]) / 2)
    phase = 2 * math.pi * freq * (points[1:-1] - start)
    basis = np.column_stack([np.ones_like(phase), points[1:-1] - start - period / 2,
                             np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], values[1:-1] * weights, rcond=None)
    mean = float(np.sum((values[1:] + values[:-1]) * spans) / 2 / period)
    return math.hypot(coefficients[2], coefficients[3]), mean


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


def measure(path, freq, final_cases, names):
    time, vin, vout, vcm, enable = read_wrdata(path)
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
    input_amplitude, _ = tone(time, vin, falls[0] - 2 * period, freq)

    figures = {"gain_before_db": 20 * math.log10(before[0] / input_amplitude),
               "gain_final_db": 20 * math.log10(after[0] / input_amplitude)}
    for case, (name, edge) in enumerate(zip(names, wakes), 1):
        next_falls = [t for t in falls if t > edge]
        stop = next_falls[0] if next_falls else time[-1] - REFERENCE_PERIODS * period
        reference = after if case in final_cases else before
        figures[name] = settle_time(time, vout, vcm, edge, stop, reference, freq)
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
    for name, value in figures.items():
        if value is None:
            print(f"wakeup: {name} has not settled at the end of its span")
        elif name.endswith("_us"):
            print(f"{name} = {value * 1e6:.3f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
