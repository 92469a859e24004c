#!/usr/bin/env python3
"""Draws the datasheet's curves from simulations run here through signoff sim."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "measure"))
import hd3  # noqa: E402

CONFIG = "benches/plots.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_cold_high", "fast_hot_low")
CODES = range(5)
TARGETS = ("0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.7")
RUNS = pathlib.Path("build/signoff")


class PlotError(Exception):
    pass


# SIMULATION

def simulate(bench, corner, code=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if code is not None:
        command += ["--at", f"code={code}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    folder = RUNS / f"liavga.sim.{bench}" / "spec" / bench
    name = corner if code is None else f"{corner}_code_{code}.0"
    if not (folder / name).is_dir():
        name = corner if code is None else f"{corner}_code_{code}"
    if not (folder / name).is_dir():
        raise PlotError(f"no run folder for {bench} at {corner} in {folder}")
    return folder / name


def read_columns(path, count):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if data.ndim != 2 or data.shape[1] < count or len(data) < 2:
        raise PlotError(f"{path}: expected {count} columns of data")
    return data


# CURVES

def gain_curves():
    curves = {}
    for corner in CORNERS:
        folder = simulate("sweep", corner)
        for code in CODES:
            data = read_columns(folder / f"sweep_code{code}.txt", 2)
            curves[corner, code] = (data[:, 0], data[:, 1])
    return curves


def hd3_curves(corner="tt"):
    curves = {}
    for code in (0, 4):
        folder = simulate("hd3sweep", corner, code)
        points = []
        for target in TARGETS:
            data = read_columns(folder / f"hd3_{target}.txt", 3)
            results = hd3.measure(data[:, 0], data[:, 1], data[:, 2], 2e6, 8, 4e6)
            points.append((results["vout_ppd"], results["hd3_dbc"]))
        curves[code] = sorted(points)
    return curves


# PLOTS

def plot_gain(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    styles = dict(zip(CORNERS, ("-", "--", ":", "-.", (0, (5, 1)))))
    colours = plt.cm.viridis(np.linspace(0, 0.85, len(CODES)))
    for (corner, code), (freq, gain) in curves.items():
        axes.semilogx(freq, gain, linestyle=styles[corner], color=colours[code], linewidth=1,
                      label=corner if code == 0 else None)
    for code in CODES:
        axes.text(3e5, 3 * code + 0.5, f"code {code}", color=colours[code], fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-6, 18)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right", ncol=3, title="corner", title_fontsize=7)
    axes.set_title("liavga gain, extracted vga_core (benches/sweep.sp)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def plot_hd3(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for code, points in curves.items():
        amplitude, level = zip(*points)
        axes.plot(amplitude, level, marker="o", markersize=3, label=f"code {code}")
    axes.axhline(-40, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(0.4, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("output amplitude (Vppd)")
    axes.set_ylabel("HD3 at 2 MHz (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("liavga HD3 at tt, extracted vga_core (benches/hd3sweep.sp)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_gain(gain_curves(), out / "gain_vs_frequency.png")
        plot_hd3(hd3_curves(), out / "hd3_vs_amplitude.png")
    except (PlotError, hd3.MeasureError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
