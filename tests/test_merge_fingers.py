"""Tests of the finger merge for extracted netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* test
.subckt cell A B G VDD
X0 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=0.5
X1 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=3 pd=8 as=5 ps=10 w=4 l=0.5
X2 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=7 pd=12 as=11 ps=14
+ w=4 l=0.5
X3 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=1
X4 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=10 l=1
X5 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 A B 1.5f
.ends
"""


def device(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def test_parallel_fingers_merge_in_either_orientation():
    lines, fingers, devices = merge_fingers.merge(NETLIST.splitlines())
    assert (fingers, devices) == (5, 3)
    merged = device(lines, "X0").split()
    assert merged[1:6] == ["A", "G", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"]
    params = dict(word.split("=") for word in merged[6:])
    # X1 is drawn the other way round, so its as counts on the drain A
    assert float(params["ad"]) * 3 == pytest.approx(1 + 5 + 7)
    assert float(params["as"]) * 3 == pytest.approx(2 + 3 + 11)
    assert float(params["pd"]) * 3 == pytest.approx(4 + 10 + 12)
    assert params["m"] == "3" and params["mult"] == "3"
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_other_lengths_and_devices_stay_apart():
    lines, _, _ = merge_fingers.merge(NETLIST.splitlines())
    assert "l=1 mult=1 m=1" in device(lines, "X3")
    assert "pfet_01v8_lvt" in device(lines, "X4")
    assert device(lines, "X5") == "X5 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30"
    assert device(lines, "C0") == "C0 A B 1.5f"


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 A G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5"])


def test_garbled_device_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt cell A G VDD\nX0 A G VDD VDD sky130_fd_pr__pfet_01v8 w=4 0.5\n.ends\n")
    result = subprocess.run([sys.executable, str(Path(merge_fingers.__file__)), str(bad), "-o",
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "expected name=value" in result.stderr
