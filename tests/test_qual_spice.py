# SPICE writer tests

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "qual_spice.py")
CASES = os.path.join(ROOT, "tests", "cases")
NETLIST = os.path.join(CASES, "qual_spice_small.v")
EXPECTED = os.path.join(CASES, "qual_spice_small.spice")
PORTS = ["VDD", "VSS", "IN_A", "IN_B", "CK", "OUT"]
KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def write(netlist, output, ports=PORTS, top="tiny"):
    command = [sys.executable, SCRIPT, str(netlist), "-o", str(output), "--top", top,
               "--kit-spice", KIT_SPICE, "--ports"] + ports
    return subprocess.run(command, capture_output=True, text=True)


def test_kit_present():
    assert os.path.isfile(KIT_SPICE), f"the tests need {KIT_SPICE}"


def test_small_netlist_matches(tmp_path):
    # Pins come out in the kit's order, ties and constants on the rails
    output = tmp_path / "tiny.spice"
    result = write(NETLIST, output)
    print(result.stderr)
    assert result.returncode == 0
    with open(EXPECTED) as handle:
        expected = handle.read()
    assert output.read_text() == expected


def test_port_order_follows_request(tmp_path):
    output = tmp_path / "tiny.spice"
    ports = ["VSS", "VDD", "OUT", "CK", "IN_B", "IN_A"]
    assert write(NETLIST, output, ports=ports).returncode == 0
    assert output.read_text().splitlines()[1] == ".subckt tiny " + " ".join(ports)


@pytest.mark.parametrize("ports", [
    ["VDD", "VSS", "IN_A", "IN_B", "CK"],
    ["VDD", "IN_A", "IN_B", "CK", "OUT"],
    ["VDD", "VSS", "IN_A", "IN_B", "CK", "OUT", "SPARE"],
])
def test_port_mismatch_fails(tmp_path, ports):
    output = tmp_path / "tiny.spice"
    assert write(NETLIST, output, ports=ports).returncode != 0
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "tiny.spice"
    result = write(tmp_path / "absent.v", output)
    assert result.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.9])
def test_truncated_netlist_fails(tmp_path, cut):
    text = open(NETLIST).read()
    netlist = tmp_path / "cut.v"
    netlist.write_text(text[:int(len(text) * cut)])
    assert write(netlist, tmp_path / "tiny.spice").returncode != 0


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_7"),
    (".B(IN_B)", ".Z(IN_B)"),
    (".B1(1'b0)", ".B1(1'bx)"),
    ("module tiny", "module other"),
    (".A(IN_A)", ".A(IN_A) @"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = open(NETLIST).read()
    assert old in text
    netlist = tmp_path / "garbled.v"
    netlist.write_text(text.replace(old, new))
    assert write(netlist, tmp_path / "tiny.spice").returncode != 0
