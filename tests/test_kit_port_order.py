import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "kit_port_order.py"
CASES = ROOT / "tests" / "cases"
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref"
             / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")


def convert(netlist, kit, output, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options, str(netlist), str(kit), str(output)],
                          capture_output=True, text=True)


def assert_fails(result, output, reason):
    assert result.returncode != 0
    assert "kit_port_order:" in result.stderr and reason in result.stderr, result.stderr
    assert not output.exists()


def edited_netlist(tmp_path, edit):
    netlist = json.loads((CASES / "port_order.json").read_text())
    edit(netlist["modules"]["swap_check"])
    path = tmp_path / "port_order.json"
    path.write_text(json.dumps(netlist))
    return path


@pytest.fixture
def kit():
    assert KIT_SPICE.is_file(), f"missing {KIT_SPICE}"
    return KIT_SPICE


# KNOWN ANSWER
def test_known_answer(kit, tmp_path):
    output = tmp_path / "out.spice"
    result = convert(CASES / "port_order.json", kit, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines() == (CASES / "port_order.expected.spice").read_text().splitlines()
    assert "m=" not in output.read_text()


# MISSING AND GARBLED INPUTS
def test_missing_netlist(kit, tmp_path):
    output = tmp_path / "out.spice"
    assert_fails(convert(tmp_path / "absent.json", kit, output), output, "absent.json")


def test_missing_kit(tmp_path):
    output = tmp_path / "out.spice"
    assert_fails(convert(CASES / "port_order.json", tmp_path / "absent.spice", output), output, "absent.spice")


def test_garbled_netlist(kit, tmp_path):
    netlist = tmp_path / "garbled.json"
    netlist.write_text((CASES / "port_order.json").read_text()[:300])
    output = tmp_path / "out.spice"
    assert_fails(convert(netlist, kit, output), output, "unreadable input")


def test_netlist_without_cells_entry(kit, tmp_path):
    netlist = edited_netlist(tmp_path, lambda module: module.pop("cells"))
    output = tmp_path / "out.spice"
    assert_fails(convert(netlist, kit, output), output, "unreadable input")


def test_garbled_kit_line(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n.subckt\n")
    output = tmp_path / "out.spice"
    assert_fails(convert(CASES / "port_order.json", kit, output), output, "garbled .subckt line 3")


# CELLS AND PINS THE KIT CANNOT TAKE
def test_cell_missing_from_kit(kit, tmp_path):
    def edit(module):
        module["cells"]["first"]["type"] = "sg13g2_nand9_1"
    output = tmp_path / "out.spice"
    assert_fails(convert(edited_netlist(tmp_path, edit), kit, output), output, "sg13g2_nand9_1")


def test_unknown_pin(kit, tmp_path):
    def edit(module):
        module["cells"]["first"]["connections"]["Z"] = module["cells"]["first"]["connections"].pop("Y")
    output = tmp_path / "out.spice"
    assert_fails(convert(edited_netlist(tmp_path, edit), kit, output), output, "'Z'")


def test_unconnected_pin(kit, tmp_path):
    def edit(module):
        del module["cells"]["third"]["connections"]["A"]
    output = tmp_path / "out.spice"
    assert_fails(convert(edited_netlist(tmp_path, edit), kit, output), output, "pin A")


def test_constant_input(kit, tmp_path):
    def edit(module):
        module["cells"]["first"]["connections"]["B"] = ["1"]
    output = tmp_path / "out.spice"
    assert_fails(convert(edited_netlist(tmp_path, edit), kit, output), output, "constant")


def test_private_cell_name(kit, tmp_path):
    def edit(module):
        module["cells"]["$abc$12$auto$13"] = module["cells"].pop("first")
    output = tmp_path / "out.spice"
    assert_fails(convert(edited_netlist(tmp_path, edit), kit, output), output, "unsafe for SPICE")


# PORT ORDER
def test_given_port_order(kit, tmp_path):
    output = tmp_path / "out.spice"
    result = convert(CASES / "port_order.json", kit, output, "--ports", "OUT_N,IN_B,OUT,IN_A")
    assert result.returncode == 0, result.stderr
    expected = (CASES / "port_order.expected.spice").read_text().splitlines()
    expected[1] = ".subckt swap_check OUT_N IN_B OUT IN_A VDD VSS"
    assert output.read_text().splitlines() == expected


@pytest.mark.parametrize("order, reason", [
    ("IN_A,IN_B,OUT", "missing ['OUT_N']"),
    ("IN_A,IN_B,OUT,OUT_N,EN", "not ports ['EN']"),
    ("IN_A,IN_B,OUT,OUT_N,IN_A", "['IN_A'] more than once"),
])
def test_port_order_that_does_not_match(kit, tmp_path, order, reason):
    output = tmp_path / "out.spice"
    assert_fails(convert(CASES / "port_order.json", kit, output, "--ports", order), output, reason)
