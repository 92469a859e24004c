#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

COLUMNS = 4
PERIODS = 4
SAMPLES_PER_PERIOD = 1024
MIN_POINTS_PER_PERIOD = 20
MIN_FUNDAMENTAL = 1e-3
TARGET_PPD = 0.4
TOLERANCE = 0.02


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
    if not np.allclose(data[:, 2], time, rtol=1e-6, atol=0.0):
        raise MeasureError(f"{path}: the two time columns differ")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time axis is not increasing")
    return time, data[:, 1], data[:, 3]


# ANALYSIS

def window(t, v, freq, periods):
    """Last whole periods of the record, resampled onto a uniform grid."""
    length = periods / freq
    start = t[-1] - length
    if start < t[0] - 1e-9 / freq:
        raise MeasureError(
            f"record holds {(t[-1] - t[0]) * freq:.3g} periods, need {periods}")

    first = max(np.searchsorted(t, start, side="right") - 1, 0)
    if len(t) - first < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(
            f"{len(t) - first} points in the last {periods} periods, "
            f"need {MIN_POINTS_PER_PERIOD * periods}")

    # Cubic rather than linear: linear error follows the local step, and ngspice
    # shortens its steps in step with the signal, which adds false harmonics.
    count = SAMPLES_PER_PERIOD * periods
    grid = start + np.arange(count) * (length / count)
    uniform = CubicSpline(t[first:], v[first:])(grid)
    return grid - start, uniform - uniform.mean()


def amplitude(time, values, freq):
    """Peak amplitude at freq by a single DFT bin; exact when the window is coherent."""
    phasor = np.exp(-2j * np.pi * freq * time)
    return 2.0 * abs(np.dot(values, phasor)) / len(values)


def harmonics(t, v, freq, periods, orders=(1, 2, 3)):
    time, values = window(t, v, freq, periods)
    return [amplitude(time, values, k * freq) for k in orders]


def measure(t, vout, vctrl, freq, periods, ripple_freq):
    cycles = ripple_freq * periods / freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(
            f"ripple frequency {ripple_freq:g} Hz is not coherent with "
            f"{periods} periods of {freq:g} Hz")

    h1, h2, h3 = harmonics(t, vout, freq, periods)
    if h1 < MIN_FUNDAMENTAL:
        raise MeasureError(f"no signal: fundamental {h1 * 1e3:.3g} mV below 1 mV")

    time, ripple = window(t, vctrl, freq, periods)
    return {
        "hd3_dbc": 20.0 * math.log10(h3 / h1),
        "hd2_dbc": 20.0 * math.log10(h2 / h1),
        "vout_ppd": 2.0 * h1,
        "vctrl_ripple_mv": 1e3 * amplitude(time, ripple, ripple_freq),
    }


def check_amplitude(results, target, tolerance):
    """The harmonics count only at the output amplitude that the row names."""
    reached = results["vout_ppd"]
    if abs(reached / target - 1.0) > tolerance:
        raise MeasureError(
            f"output {reached:.4g} Vppd is not within {tolerance * 100:g} % of {target:g} Vppd")


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="HD3 of the differential output from the ngspice wrdata file hd3.txt")
    parser.add_argument("path", nargs="?", help="wrdata file, default $SIGNOFF_DIR/hd3.txt")
    parser.add_argument("--freq", type=float, default=2e6)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--ripple-freq", type=float, default=None)
    parser.add_argument("--target-ppd", type=float, default=TARGET_PPD)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    args = parser.parse_args(argv)

    try:
        if args.freq <= 0 or args.periods < 1:
            raise MeasureError("--freq and --periods must be positive")
        if args.target_ppd <= 0 or args.tolerance <= 0:
            raise MeasureError("--target-ppd and --tolerance must be positive")
        ripple_freq = 2.0 * args.freq if args.ripple_freq is None else args.ripple_freq
        path = args.path
        if path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise MeasureError("no input: give a path or set SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "hd3.txt")

        t, vout, vctrl = read_wrdata(path)
        results = measure(t, vout, vctrl, args.freq, args.periods, ripple_freq)
        check_amplitude(results, args.target_ppd, args.tolerance)
    except MeasureError as error:
        print(f"hd3: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {value:.6g}" for name, value in results.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
