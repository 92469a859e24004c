#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import model_bench as bench

CODES = (0, 1, 2, 3, 4)
SWEEP = np.geomspace(0.01, 1.0, 16)        # input amplitude, V peak differential
SWEEP_SETTLE = 0.2e-6
TWO_TONE_CODE = 4
TWO_TONES = (0.95e6, 1.05e6)
TWO_TONE_PPD = 0.4                         # output of each tone
TWO_TONE_SETTLE = 1e-6
TWO_TONE_LENGTH = 200e-6                   # ten periods of the 50 kHz common period
TWO_TONE_STEP = 5e-9
COMPRESSION_DB = 1.0

TWO_TONE_FIXTURE = """\
Vreference reference 0 {vdd}
Ireference reference iref {iref}
Vocm vocm_source 0 {vocm}
Rocm vocm_source vocm 1k
Rsourcep sp inp 500 noisy=0
Rsourcen sn inn 500 noisy=0
Cloadp outp 0 1p
Cloadn outn 0 1p
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 100
"""


def read_parameters(path):
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise bench.BenchError(f"cannot read {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        name, _, value = line.removeprefix(".param fit_").partition("=")
        if not line.startswith(".param fit_") or not value:
            raise bench.BenchError(f"{path}:{number}: not a fitted parameter: {line}")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise bench.BenchError(f"{path}:{number}: not a number: {value}")
    missing = ({f"gain{code}_db" for code in CODES} | {"pole_hz", "a3"}) - set(parameters)
    if missing:
        raise bench.BenchError(f"{path}: no {', '.join(sorted(missing))}")
    return parameters


def compression_point(amplitudes, outputs, gain):
    """Input amplitude where the output falls COMPRESSION_DB below gain times the input."""
    shortfall = 20.0 * np.log10(gain * np.asarray(amplitudes) / np.asarray(outputs))
    for index in range(1, len(shortfall)):
        if shortfall[index - 1] < COMPRESSION_DB <= shortfall[index]:
            share = (COMPRESSION_DB - shortfall[index - 1]) / (shortfall[index] - shortfall[index - 1])
            return amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    return None


def spectrum(time, values, start, step):
    """Peak amplitude spectrum of the record after start, resampled onto a uniform grid."""
    grid = np.arange(start, time[-1], step)
    uniform = np.interp(grid, time, values)
    uniform -= uniform.mean()
    window = np.hanning(len(uniform))
    amplitude = 2.0 * np.abs(np.fft.rfft(uniform * window)) / window.sum()
    return np.fft.rfftfreq(len(uniform), step), amplitude


def line_at(freq, amplitude, at):
    index = int(np.argmin(np.abs(freq - at)))
    return amplitude[max(index - 2, 0):index + 3].max()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain compression and two-tone records of the liavga model")
    parser.add_argument("parameters", help="parameters.spice written by the model bench")
    parser.add_argument("folder", help="output folder")
    args = parser.parse_args(argv)

    try:
        parameters = read_parameters(args.parameters)
        folder = Path(args.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(bench.spiceinit(os.environ.get("PDK_ROOT", "/nonexistent")))
        header = folder / "header.spice"
        header.write_text(".param vdd=1.2 vicm=0.85 vocm=0.65 iref=10e-6\n")
        parameter_path = Path(args.parameters).resolve()
        cells = bench.model_cells(header, parameter_path)

        # COMPRESSION
        tones = [(f"sweep_{code}_{index}", code, amplitude / 2.0)
                 for code in CODES for index, amplitude in enumerate(SWEEP)]
        deck = bench.tran_deck("liavga model: gain compression at 1 MHz", cells, tones,
                               settle=SWEEP_SETTLE, max_step=2e-9)
        bench.simulate(folder, "compression", deck, "tran done")
        measured = bench.measure_tones(folder, tones, parameters["pole_hz"])
        rows = ["code,input_vppd,output_vppd"]
        print(f"{'code':>4} {'gain_db':>8} {'p1db_in_vppd':>13} {'p1db_out_vppd':>14} {'out_at_2vppd_in':>15}")
        for code in CODES:
            outputs = [2.0 * measured[f"sweep_{code}_{index}"][0] for index in range(len(SWEEP))]
            rows += [f"{code},{2 * a:.6g},{o:.6g}" for a, o in zip(SWEEP, outputs)]
            gain = 10 ** (parameters[f"gain{code}_db"] / 20) / math.hypot(1, bench.FREQ / parameters["pole_hz"])
            point = compression_point(list(SWEEP), [o / 2.0 for o in outputs], gain)
            reached = "not reached" if point is None else f"{2 * point:.3g}"
            reached_out = "" if point is None else f"{2 * point * gain * 10 ** (-COMPRESSION_DB / 20):.3g}"
            print(f"{code:>4} {parameters[f'gain{code}_db']:>8.3f} {reached:>13} {reached_out:>14} {outputs[-1]:>15.4g}")
        (folder / "compression.csv").write_text("\n".join(rows) + "\n")

        # TWO TONES
        gain = 10 ** (parameters[f"gain{TWO_TONE_CODE}_db"] / 20)
        drive = TWO_TONE_PPD / (4.0 * gain)
        low, high = TWO_TONES
        bits = [(TWO_TONE_CODE >> bit) & 1 for bit in range(3)]
        stop = TWO_TONE_SETTLE + TWO_TONE_LENGTH
        deck = "\n".join([
            "liavga model: two tones at code 4", str(cells), TWO_TONE_FIXTURE,
            f"Vtonep1 sp tp 0 sin(0 {drive:.9g} {low:g})",
            f"Vtonep2 tp 0 dc {{vicm}} sin({{vicm}} {drive:.9g} {high:g})",
            f"Vtonen1 sn tn 0 sin(0 {-drive:.9g} {low:g})",
            f"Vtonen2 tn 0 dc {{vicm}} sin({{vicm}} {-drive:.9g} {high:g})",
            *(f"Vg{bit} g{bit} 0 {{vdd*{value}}}" for bit, value in enumerate(bits)),
            ".control", "save outp outn",
            f"tran {TWO_TONE_STEP:g} {stop:g} 0 {TWO_TONE_STEP:g}",
            "let vout = v(outp) - v(outn)", "wrdata two_tone.txt vout",
            "echo tran done", ".endc", ".end", ""])
        bench.simulate(folder, "two_tone", deck, "tran done")
        time, vout = bench.read_tran(folder / "two_tone.txt")
        freq, amplitude = spectrum(time, vout, TWO_TONE_SETTLE, TWO_TONE_STEP)
        lines = {name: line_at(freq, amplitude, at) for name, at in (
            ("f1", low), ("f2", high), ("im3_low", 2 * low - high), ("im3_high", 2 * high - low),
            ("hd3_f1", 3 * low))}
        floor = float(np.median(amplitude[(freq > 3e6) & (freq < 10e6)]))
        input_amplitude = 2.0 * drive
        expected = 20 * math.log10(max(0.75 * abs(parameters["a3"]) * input_amplitude ** 2, 1e-30))
        rows = ["freq_hz,amplitude_v"] + [f"{f:.6g},{a:.6g}" for f, a in zip(freq, amplitude) if f < 5e6]
        (folder / "two_tone.csv").write_text("\n".join(rows) + "\n")
        print(f"two tones {low / 1e6:g} and {high / 1e6:g} MHz, code {TWO_TONE_CODE}, "
              f"{2 * lines['f1']:.4g} and {2 * lines['f2']:.4g} Vppd out")
        for name in ("im3_low", "im3_high", "hd3_f1"):
            print(f"{name}: {20 * math.log10(lines[name] / lines['f1']):.1f} dBc")
        print(f"im3 of the cubic alone: {expected:.1f} dBc; floor {20 * math.log10(floor / lines['f1']):.1f} dBc")
    except bench.BenchError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
