import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "gain_decoder_tb.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LINE = re.compile(r"code (\d) enb (\S{4})")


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


def check_codes(output):
    seen = {}
    for line in output.splitlines():
        match = LINE.fullmatch(line.strip())
        if match:
            seen[int(match[1])] = match[2]
    assert sorted(seen) == list(range(8)), f"codes missing from bench output:\n{output}"
    for code, enables in seen.items():
        assert not re.search(r"[xXzZ]", enables), f"code {code}: unknown output {enables}"
        assert enables == expected(code), f"code {code}: ENB1..4 = {enables}, expected {expected(code)}"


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
