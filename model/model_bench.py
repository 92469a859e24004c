#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import hd3  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "liavga.osdi"
CODES = (0, 1, 2, 3, 4)
FREQ = 1e6
TARGET_PPD = 0.4
LOW_PPD = 0.2                       # second tone level for the cubic fit
TOLERANCE = 0.05                    # reached output against TARGET_PPD
CUBIC_CODE = 0                      # code whose tones give a3
SETTLE = 1e-6
PERIODS = 2
MAX_STEP = 1e-8
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


# INPUT

def read_columns(path, columns):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise BenchError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise BenchError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: first column is not increasing")
    return data


def read_ac(path):
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_tran(path):
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


# FITTING

def gain_at(freq, response, at):
    """Magnitude of the response at one swept frequency."""
    index = np.flatnonzero(np.isclose(freq, at, rtol=1e-9, atol=0.0))
    if len(index) != 1:
        raise BenchError(f"the sweep holds no point at {at:g} Hz")
    return abs(response[index[0]])


def corner_frequency(freq, response, reference):
    """First frequency above the reference where the gain is 3 dB below its value there."""
    magnitude = 20.0 * np.log10(np.abs(response))
    level = 20.0 * math.log10(gain_at(freq, response, reference)) - 3.0
    for index in range(1, len(freq)):
        if freq[index] <= reference:
            continue
        if magnitude[index - 1] >= level > magnitude[index]:
            # Log-frequency interpolation between the two swept points
            share = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
            low, high = math.log10(freq[index - 1]), math.log10(freq[index])
            return 10.0 ** (low + share * (high - low))
    raise BenchError(f"the gain does not fall 3 dB below its value at {reference:g} Hz")


def pole_gain_db(gain, freq, pole_hz):
    """Low-frequency gain of one pole at pole_hz that has the given gain at freq."""
    return 20.0 * math.log10(gain) + 10.0 * math.log10(1.0 + (freq / pole_hz) ** 2)


def window(time, values, freq, periods):
    """Last whole periods of a record on a uniform grid, as the hd3 bench takes them."""
    try:
        return hd3.window(time, values, freq, periods)
    except hd3.MeasureError as error:
        raise BenchError(str(error))


def phasor(time, values, freq):
    """Complex amplitude at freq, so that values = Re(phasor * exp(j w t)) for a pure tone."""
    return 2.0 * np.dot(values, np.exp(-2j * np.pi * freq * time)) / len(values)


def tone(time, values, freq, periods):
    grid, uniform = window(time, values, freq, periods)
    return phasor(grid, uniform, freq), phasor(grid, uniform, 3 * freq)


def signed_hd3(first, third, freq, pole_hz):
    """Third harmonic over fundamental, positive for a compressing output.

    The output path's pole is taken out of both phasors first. For vout = g (u - a3 u^3)
    and u = A cos(w t), the third harmonic is -a3 A^3 / 4 in phase with 3 w t.
    """
    first = first * (1 + 1j * freq / pole_hz)
    third = third * (1 + 3j * freq / pole_hz)
    if abs(first) == 0:
        raise BenchError("no fundamental")
    return -(third * abs(first) ** 2 / first ** 3).real


def cubic_from_hd3(ratio, amplitude):
    """a3 of vout = g (u - a3 u^3) that gives the signed HD3 ratio at input amplitude A."""
    return 4.0 * ratio / (amplitude ** 2 * (1.0 + 3.0 * ratio))


def cubic_intercept(amplitudes, ratios):
    """a3 at zero amplitude from two tones, a3(A) being taken as a3 + k A^2."""
    if len(amplitudes) != 2 or len(ratios) != 2:
        raise BenchError("the cubic fit takes exactly two tones")
    (low, high), (ratio_low, ratio_high) = amplitudes, ratios
    if not 0 < low < high:
        raise BenchError("the two tones need increasing positive amplitudes")
    cubic_low = cubic_from_hd3(ratio_low, low)
    cubic_high = cubic_from_hd3(ratio_high, high)
    slope = (cubic_high - cubic_low) / (high ** 2 - low ** 2)
    return cubic_low - slope * low ** 2


def worst_error(model_db, transistor_db):
    """Largest magnitude of model less transistors over the codes, and that code."""
    if set(model_db) != set(transistor_db) or not model_db:
        raise BenchError("the model and the transistors were measured at other codes")
    errors = {code: model_db[code] - transistor_db[code] for code in model_db}
    code = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[code]), code, errors


# DECKS

FIXTURE = """\
.option noopiter
Vreference reference 0 {{vdd}}
Ireference reference iref {{iref}}
Vocm vocm_source 0 {{vocm}}
Rocm vocm_source vocm 1k
Rsourcep sp inp 500 noisy=0
Rsourcen sn inn 500 noisy=0
Cloadp outp 0 1p
Cloadn outn 0 1p
.param code=0 amplitude=0
.param bit0={{code-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}} bit2={{floor(code/4)}}
Vdd vdd 0 {{vdd}}
Vsourcep sp 0 dc {{vicm}} ac 0.5 sin({{vicm}} {{amplitude}} {freq:g})
Vsourcen sn 0 dc {{vicm}} ac -0.5 sin({{vicm}} {{-amplitude}} {freq:g})
Vg0 g0 0 {{vdd*bit0}}
Vg1 g1 0 {{vdd*bit1}}
Vg2 g2 0 {{vdd*bit2}}
Ven en_source 0 {{vdd}}
Ren en_source en 100
"""


def transistor_cells(header, netlist, stdcells):
    return "\n".join([
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'liavga.spice'}",
        f".include {ROOT / 'build' / 'rtl' / 'gain_decoder.spice'}",
        f".include {stdcells}",
        "Xdut vdd 0 inp inn outp outn vocm iref g0 g1 g2 en liavga",
    ])


def model_cells(header, parameters):
    return "\n".join([
        f".include {header}",
        f".include {ROOT / 'model' / 'liavga_model.spice'}",
        f".include {parameters}",
        "Xdut vdd 0 inp inn outp outn vocm iref g0 g1 g2 en liavga_model",
        "+ gain0_db={fit_gain0_db} gain1_db={fit_gain1_db} gain2_db={fit_gain2_db}",
        "+ gain3_db={fit_gain3_db} gain4_db={fit_gain4_db} pole_hz={fit_pole_hz} a3={fit_a3}",
    ])


def ac_deck(title, cells, codes):
    lines = [title, cells, FIXTURE.format(freq=FREQ), ".control"]
    for code in codes:
        lines += [
            f"alterparam code={code}",
            "reset",
            f"ac dec 40 {FREQ:g} 300meg",
            "let vout = v(outp) - v(outn)",
            f"wrdata ac_{code}.txt vout",
        ]
    lines += ["echo ac done", ".endc", ".end", ""]
    return "\n".join(lines)


def tran_deck(title, cells, tones, settle=SETTLE, max_step=MAX_STEP):
    stop = settle + PERIODS / FREQ
    lines = [title, cells, FIXTURE.format(freq=FREQ), ".control", "save outp outn"]
    for name, code, amplitude in tones:
        lines += [
            f"alterparam code={code}",
            f"alterparam amplitude={amplitude:.9g}",
            "reset",
            f"tran {max_step:g} {stop:g} 0 {max_step:g}",
            "let vout = v(outp) - v(outn)",
            f"wrdata {name}.txt vout",
        ]
    lines += ["echo tran done", ".endc", ".end", ""]
    return "\n".join(lines)


def parameter_file(parameters):
    return "".join(f".param fit_{name}={value:.9g}\n" for name, value in parameters.items())


# SIMULATION

def spiceinit(pdk_root):
    osdi = [Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / name
            for name in KIT_OSDI] + [OSDI]
    for path in osdi:
        if not path.is_file():
            raise BenchError(f"{path} not found")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck, done):
    """Run one deck in the bench's folder; any error or a missing end marker fails."""
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}.sp, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        # A failed gmin stepping hands over to the next method, and only the last one's
        # failure aborts the analysis, which the other patterns catch. The warning can
        # share its line with a device's debug output.
        if "gmin stepping failed" in lowered:
            continue
        if (lowered.startswith("error") or "failed" in lowered or "aborted" in lowered
                or "timestep too small" in lowered):
            raise BenchError(f"{name}.sp: {line.strip()}")
    if done not in text:
        raise BenchError(f"{name}.sp did not run to its end, see {log}")


def measure_tones(folder, tones, pole_hz):
    """Fundamental and signed HD3 ratio of each tone from its wrdata file."""
    results = {}
    for name, _, _ in tones:
        time, vout = read_tran(folder / f"{name}.txt")
        first, third = tone(time, vout, FREQ, PERIODS)
        results[name] = (abs(first), signed_hd3(first, third, FREQ, pole_hz))
    return results


# MAIN

def run(folder, header, netlist, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    stdcells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    transistors = transistor_cells(header, netlist, stdcells)

    # TRANSISTOR GAIN AND POLE
    simulate(folder, "transistor_ac",
             ac_deck("liavga model bench: transistor gain per code", transistors, CODES), "ac done")
    gains = {}
    for code in CODES:
        freq, response = read_ac(folder / f"ac_{code}.txt")
        gains[code] = gain_at(freq, response, FREQ)
        if code == 4:
            pole_hz = corner_frequency(freq, response, FREQ)

    # TRANSISTOR TONES
    # The source amplitude per side is a quarter of the output swing over the gain.
    drives = {code: TARGET_PPD / (4.0 * gains[code]) for code in CODES}
    tones = [(f"tone_{code}", code, drives[code]) for code in CODES]
    low_drive = LOW_PPD / (4.0 * gains[CUBIC_CODE])
    tones.append((f"tone_{CUBIC_CODE}_low", CUBIC_CODE, low_drive))
    simulate(folder, "transistor_tran",
             tran_deck("liavga model bench: transistor tones at 1 MHz", transistors, tones), "tran done")
    measured = measure_tones(folder, tones, pole_hz)
    for code in CODES:
        reached = 2.0 * measured[f"tone_{code}"][0]
        if abs(reached / TARGET_PPD - 1.0) > TOLERANCE:
            raise BenchError(f"code {code}: the transistors reach {reached:.4g} Vppd, "
                             f"not {TARGET_PPD:g} Vppd within {TOLERANCE * 100:g} %")

    # PARAMETERS
    amplitudes = [2.0 * low_drive, 2.0 * drives[CUBIC_CODE]]
    ratios = [measured[f"tone_{CUBIC_CODE}_low"][1], measured[f"tone_{CUBIC_CODE}"][1]]
    parameters = {f"gain{code}_db": pole_gain_db(gains[code], FREQ, pole_hz) for code in CODES}
    parameters["pole_hz"] = pole_hz
    parameters["a3"] = cubic_intercept(amplitudes, ratios)
    parameter_path = folder / "parameters.spice"
    parameter_path.write_text(parameter_file(parameters))

    # MODEL ON THE SAME TONES
    model_tones = [(f"model_{code}", code, drives[code]) for code in CODES]
    simulate(folder, "model_tran",
             tran_deck("liavga model bench: model tones at 1 MHz", model_cells(header, parameter_path),
                       model_tones), "tran done")
    modelled = measure_tones(folder, model_tones, pole_hz)

    transistor_db = {code: 20.0 * math.log10(measured[f"tone_{code}"][0]) for code in CODES}
    model_db = {code: 20.0 * math.log10(modelled[f"model_{code}"][0]) for code in CODES}
    worst, _, errors = worst_error(model_db, transistor_db)

    figures = dict(parameters)
    figures["hd3_0_low_dbc"] = 20.0 * math.log10(abs(ratios[0]))
    figures["hd3_0_dbc"] = 20.0 * math.log10(abs(ratios[1]))
    figures.update({f"err{code}_db": errors[code] for code in CODES})
    figures["gain_err_db"] = worst
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit the liavga model to the transistors at one corner and compare the gain at 1 MHz")
    parser.parse_args(argv)

    try:
        environment = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
            environment[name] = os.environ[name]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(environment[name]).is_file():
                raise BenchError(f"{environment[name]} not found")
        figures = run(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                      environment["SIGNOFF_NETLIST"], environment["PDK_ROOT"])
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
