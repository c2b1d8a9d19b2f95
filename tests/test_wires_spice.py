"""Tests of the wiring subcircuit writer."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import wires_spice  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "wires_spice.py")


def pairs_of(name):
    with open(os.path.join(CASES, name)) as handle:
        return wires_spice.fold(wires_spice.read_capacitors(handle.read()))


def test_known_wiring():
    pairs = pairs_of("wires_good.spice")
    assert pairs[("XIN", "VSS")] == pytest.approx(12e-15)
    assert pairs[("VBP", "VDD")] == pytest.approx(5e-15)
    assert pairs[("VBP", "VSS")] == pytest.approx(1.25e-15)
    assert pairs[("XOUT", "VSS")] == pytest.approx(4e-15)


def test_coupling_in_both_orders_is_one_pair():
    pairs = pairs_of("wires_good.spice")
    assert pairs[("XIN", "XOUT")] == pytest.approx(1.5e-15)
    assert ("XOUT", "XIN") not in pairs


def test_vdd_coupling_stays_on_vdd():
    pairs = pairs_of("wires_good.spice")
    assert ("VBP", "VSS") in pairs and ("VBP", "VDD") in pairs
    assert pairs[("VBP", "VDD")] != pairs[("VBP", "VSS")]


def test_subcircuit_values(tmp_path):
    output = tmp_path / "wires.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "wires_good.spice"),
                             "-o", str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt xo_analog_wires XIN XOUT VBP VDD VSS" in text
    assert "XIN XOUT 1.5000f" in text
    assert "XIN VSS 12.0000f" in text


@pytest.mark.parametrize("name", ["wires_garbled.spice", "wires_no_vbp.spice", "wires_missing.spice"])
def test_bad_input_fails(tmp_path, name):
    output = tmp_path / "wires.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name), "-o", str(output)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()
