import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "gain_decoder_tb.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LINE = re.compile(r"en (\S) code (\d) enb (\S{4}) pd (\S) pd_b (\S)")
DECODER_MK = ROOT / "rtl" / "decoder.mk"
SUBCKT = ".subckt gain_decoder G0 G1 G2 EN ENB1 ENB2 ENB3 ENB4 PD PD_B VDD VSS"
SLEEPS = [(0, 4), (4, 0), (2, 3), (3, 1), (1, 1)]  # held and woken code of each power-down in the bench


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def expected(code):
    level = min(code, 4)
    return "".join("0" if level >= k else "1" for k in range(1, 5))


def simulate(sources, work):
    binary = work / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, cwd=work)
    assert run.returncode == 0, run.stderr
    return run.stdout


def read_samples(output):
    samples = []
    for line in output.splitlines():
        match = LINE.fullmatch(line.strip())
        if match:
            samples.append((match[1], int(match[2]), match[3], match[4], match[5]))
    return samples


def check_codes(output):
    """Every sample against a latch that follows the code while EN is high and holds it while low."""
    samples = read_samples(output)
    count = 8 + 12 * len(SLEEPS)
    assert len(samples) == count, f"{len(samples)} samples in bench output, expected {count}:\n{output}"
    assert [code for en, code, *_ in samples[:8]] == list(range(8)) and all(en == "1" for en, *_ in samples[:8])
    held = sum(1 for en, *_ in samples if en == "0")
    assert held == 10 * len(SLEEPS), f"{held} samples in power-down, expected {10 * len(SLEEPS)}"

    latched = None
    for number, (en, code, enables, pd, pd_b) in enumerate(samples):
        where = f"sample {number} (EN {en}, code {code})"
        assert not re.search(r"[xXzZ]", enables + pd + pd_b), f"{where}: unknown output {enables} {pd} {pd_b}"
        assert en in "01", f"{where}: EN unknown"
        if en == "1":
            latched = code
        assert latched is not None, f"{where}: power-down before any code was taken"
        assert enables == expected(latched), \
            f"{where}: ENB1..4 = {enables}, expected {expected(latched)} of code {latched}"
        assert (pd, pd_b) == (("1", "0") if en == "0" else ("0", "1")), f"{where}: PD {pd}, PD_B {pd_b}"


def bench_lines(asleep):
    """The bench's output for a decoder whose enables in power-down are asleep(held, code)."""
    def line(en, code, enables):
        return f"en {en} code {code} enb {enables} pd {1 - en} pd_b {en}"

    lines = [line(1, code, expected(code)) for code in range(8)]
    for held, woken in SLEEPS:
        lines.append(line(1, held, expected(held)))
        lines += [line(0, code, asleep(held, code)) for code in [held, *range(8), woken]]
        lines.append(line(1, woken, expected(woken)))
    return "\n".join(lines)


def test_checker_catches_a_decoder_that_does_not_hold():
    check_codes(bench_lines(lambda held, code: expected(held)))
    with pytest.raises(AssertionError, match="ENB1..4"):
        check_codes(bench_lines(lambda held, code: expected(code)))
    with pytest.raises(AssertionError, match="PD"):
        check_codes(bench_lines(lambda held, code: expected(held)).replace("pd 1 pd_b 0", "pd 1 pd_b 1", 1))
    with pytest.raises(AssertionError, match="samples"):
        check_codes(bench_lines(lambda held, code: expected(held)).rsplit("\n", 1)[0])


def test_expected_thermometer():
    assert [expected(code) for code in range(8)] == ["1111", "0111", "0011", "0001"] + ["0000"] * 4


def test_rtl(tmp_path):
    check_codes(simulate([BENCH, ROOT / "rtl" / "gain_decoder.sv"], tmp_path))


def test_synthesised_netlist(tmp_path):
    liberty = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.is_file(), f"missing {liberty}"
    environment = dict(os.environ, TMPDIR="/tmp", LIBERTY=str(liberty), OUT_DIR=str(tmp_path))
    synthesis = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "synth.log"),
                                "-c", str(ROOT / "rtl" / "synth.tcl")],
                               capture_output=True, text=True, env=environment, timeout=300)
    assert synthesis.returncode == 0, synthesis.stderr

    # Icarus prints "sorry" notes on the edge-sensitive timing paths of the kit's flops and still compiles.
    models = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
    check_codes(simulate([BENCH, tmp_path / "gain_decoder.v", *models], tmp_path))

    # SPICE VIEW
    # The port order that the top level connects, a latch of the kit per enable, and a drive-2
    # cell of its own on each power-down line.
    ports = re.search(r"(?m)^DECODER_PORTS := (\S+)$", DECODER_MK.read_text())
    assert ports, f"no DECODER_PORTS in {DECODER_MK}"
    spice = tmp_path / "gain_decoder.spice"
    kit = CELLS / "spice" / "sg13g2_stdcell.spice"
    port_order = subprocess.run([sys.executable, str(ROOT / "scripts" / "kit_port_order.py"), "--ports", ports[1],
                                 str(tmp_path / "gain_decoder.json"), str(kit), str(spice)],
                                capture_output=True, text=True)
    assert port_order.returncode == 0, port_order.stderr
    lines = spice.read_text().splitlines()
    assert lines[1] == SUBCKT
    cells = [line.split() for line in lines[2:-1]]
    drivers = {words[1]: words[-1] for words in cells}
    assert drivers["PD"] == "sg13g2_inv_2" and drivers["PD_B"] == "sg13g2_buf_2"
    assert sorted(words[1] for words in cells if words[-1] == "sg13g2_dlhq_1") == ["ENB1", "ENB2", "ENB3", "ENB4"]
    assert all(words[3] == "EN" for words in cells if words[-1] == "sg13g2_dlhq_1")


def test_top_level_instances_match_the_subcircuit():
    width = len(SUBCKT.split()) - 2
    for path in (ROOT / "spice" / "liavga.spice", ROOT / "benches" / "loops.inc"):
        lines = [line.split() for line in path.read_text().splitlines() if line.lower().startswith("xdecoder ")]
        assert len(lines) == 1, f"{path}: {len(lines)} decoder instances"
        assert len(lines[0]) == width + 2 and lines[0][-1] == "gain_decoder", f"{path}: {' '.join(lines[0])}"
