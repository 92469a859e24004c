import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "rtl" / "agc_search.sv"
BENCH = ROOT / "tests" / "cases" / "agc_search_tb.sv"
FAULT = ROOT / "tests" / "faults" / "agc_step_up_without_low.patch"
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LINE = re.compile(r"check (\w+) (pass|FAIL)")
CHECKS = [
    "reset_code", "window_holds_after_reset", "bottom_limit", "first_step_up",
    "hold_off_before_code_2", "hold_off_before_code_3", "hold_off_before_code_4", "top_limit",
    "both_flags_hold", "step_down", "hold_off_before_code_2_down", "window_holds_code_2",
    "step_up_to_3", "flag_within_hold_off_ignored", "hold_keeps_code_on_low", "hold_keeps_code_on_high",
    "hold_off_after_hold", "hold_through_reset", "hold_off_after_reset_and_hold", "reset_without_clock",
    "one_setting_per_step", "shortest_gap_is_hold_off", "code_never_above_4",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def simulate(sources, work, defines=()):
    binary = work / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", *[f"-D{name}" for name in defines], "-o", str(binary),
                               *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, cwd=work, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def failed_checks(output):
    """The checks that failed; an absent check, a missing count or a count that disagrees raises."""
    seen = dict(LINE.findall(output))
    missing = [name for name in CHECKS if name not in seen]
    assert not missing, f"checks missing from bench output: {missing}\n{output}"
    failed = [name for name in CHECKS if seen[name] != "pass"]
    count = re.search(r"(?m)^failures = (\d+)$", output)
    assert count, f"no failure count in bench output:\n{output}"
    assert int(count[1]) == len(failed), f"failures = {count[1]} but {failed} failed"
    assert ("BENCH PASS" in output) == (not failed)
    return failed


def synthesise(work, liberty=None):
    gates = work / "agc_search_gates.v"
    mapping = f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean -purge; " if liberty else ""
    script = (f"{f'read_liberty -lib {liberty}; ' if liberty else ''}read_slang -G HOLD_CYCLES=6 {SEARCH}; "
              f"synth -top agc_search -flatten; {mapping}check -assert; write_verilog -noattr {gates}")
    done = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR="/tmp"), timeout=120)
    assert done.returncode == 0, done.stderr
    return gates


def test_parser_rejects_gaps_and_failures():
    clean = "\n".join(f"check {name} pass" for name in CHECKS) + "\nfailures = 0\nBENCH PASS\n"
    assert failed_checks(clean) == []
    one_failed = clean.replace("check top_limit pass", "check top_limit FAIL").replace(
        "failures = 0\nBENCH PASS", "failures = 1\nBENCH FAIL")
    assert failed_checks(one_failed) == ["top_limit"]
    with pytest.raises(AssertionError):
        failed_checks(clean.replace("check both_flags_hold pass\n", ""))
    with pytest.raises(AssertionError):
        failed_checks(clean.replace("failures = 0\n", ""))
    with pytest.raises(AssertionError):
        failed_checks(one_failed.replace("failures = 1", "failures = 0"))


def test_rtl(tmp_path):
    assert failed_checks(simulate([BENCH, SEARCH], tmp_path)) == []


def test_gate_netlist(tmp_path):
    gates = synthesise(tmp_path)
    assert failed_checks(simulate([BENCH, gates], tmp_path, ["GATE_NETLIST"])) == []


def test_kit_cell_netlist(tmp_path):
    liberty = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.is_file(), f"missing {liberty}"
    gates = synthesise(tmp_path, liberty)
    assert "sg13g2_dfrbpq_1" in gates.read_text()
    models = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
    assert failed_checks(simulate([BENCH, gates, *models], tmp_path, ["GATE_NETLIST"])) == []


def test_bench_catches_planted_fault(tmp_path):
    copy = tmp_path / "rtl" / "agc_search.sv"
    copy.parent.mkdir()
    shutil.copy(SEARCH, copy)
    patched = subprocess.run([tool("patch"), "-p1", "-d", str(tmp_path), "-i", str(FAULT)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    failed = failed_checks(simulate([BENCH, copy], tmp_path))
    assert "window_holds_after_reset" in failed and "window_holds_code_2" in failed


def reset_bench(root, work):
    done = subprocess.run(["bash", str(root / "benches" / "reset.sh")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(work)), timeout=120)
    return done.returncode, dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))


def copy_reset_bench(target):
    for name in ("benches/reset.sh", "benches/reset_tb.sv", "rtl/agc_search.sv", "rtl/gain_decoder.sv"):
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target / name)


def test_reset_bench_known_search(tmp_path):
    status, counts = reset_bench(ROOT, tmp_path)
    assert status == 0
    assert counts == {"rtl_unknown_outputs": "0", "gates_unknown_outputs": "0", "unknown_outputs": "0"}


def test_reset_bench_counts_a_code_loaded_from_the_flags(tmp_path):
    copy_reset_bench(tmp_path)
    search = tmp_path / "rtl" / "agc_search.sv"
    text = search.read_text()
    assert "code       <= RESET_CODE;" in text
    search.write_text(text.replace("code       <= RESET_CODE;", "code       <= {1'b0, too_high, too_low};"))
    status, counts = reset_bench(tmp_path, tmp_path / "run")
    assert status == 0
    assert counts["rtl_unknown_outputs"] == "5"
    assert int(counts["unknown_outputs"]) >= 5


def test_reset_bench_fails_without_a_source(tmp_path):
    copy_reset_bench(tmp_path)
    (tmp_path / "rtl" / "gain_decoder.sv").unlink()
    status, counts = reset_bench(tmp_path, tmp_path / "run")
    assert status != 0
    assert "unknown_outputs" not in counts


def test_reset_bench_fails_without_a_count(tmp_path):
    copy_reset_bench(tmp_path)
    bench = tmp_path / "benches" / "reset_tb.sv"
    text = bench.read_text()
    assert '$display("unknown_outputs = ' in text
    bench.write_text(text.replace('$display("unknown_outputs = ', '$display("unknown outputs: '))
    status, counts = reset_bench(tmp_path, tmp_path / "run")
    assert status != 0
    assert "unknown_outputs" not in counts
