"""Tests of the hand analysis."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import hand_analysis as hand  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(hand.__file__)


def core_devices(case):
    subckts = hand.read_subckts((CASES / case).read_text())
    nets = hand.fixture_nets("xlow")
    ports = [nets[port] for port in
             ("vdd", "vss", "vssa", "iref", "pd_a", "boost", "xin", "xout", "vbp")]
    return hand.find_core(hand.flatten(subckts, "xo_core", ports, "xlow.xcore"), nets)


def square_law_sweep(beta, threshold, start, stop, step=0.001):
    count = int(round((stop - start) / step)) + 1
    vgs = [start + index * step for index in range(count)]
    return vgs, [beta / 2 * max(v - threshold, 0.0) ** 2 for v in vgs]


# Three-capacitor negative resistance

def test_rneg_at_known_point():
    # 3 mS, C1 = C2 = 20 pF, C3 = 3 pF, 16 MHz:
    # sum of products 520e-24 F^2, w * sum = 5.2276e-14, so
    # Rneg = 3e-3 * 400e-24 / ((9e-15)^2 + (5.2276e-14)^2) = 426.5 ohm
    rneg = hand.negative_resistance(3e-3, 20e-12, 20e-12, 3e-12)
    assert rneg == pytest.approx(426.5, rel=1e-3)
    assert hand.negative_resistance(1.5e-3, 20e-12, 20e-12, 3e-12) == pytest.approx(
        1.5e-3 * 400e-24 / ((4.5e-15) ** 2 + (5.2276e-14) ** 2), rel=1e-3)


def test_rneg_peak_matches_architecture_formula():
    # Peak at gm = w * 520e-24 / 3e-12 = 17.43 mS, value 400e-24 / (2 w 3e-12 520e-24) = 1275 ohm
    gm_peak, rneg_peak = hand.peak_resistance(20e-12, 20e-12, 3e-12)
    assert gm_peak == pytest.approx(17.43e-3, rel=1e-3)
    assert rneg_peak == pytest.approx(1275.3, rel=1e-3)
    assert hand.negative_resistance(gm_peak, 20e-12, 20e-12, 3e-12) == pytest.approx(rneg_peak)
    assert hand.negative_resistance(gm_peak * 1.1, 20e-12, 20e-12, 3e-12) < rneg_peak


def test_gm_window_gives_smaller_root_first_for_either_pin_order():
    for c1, c2 in ((20e-12, 15e-12), (15e-12, 20e-12)):
        least, most = hand.gm_window(300, c1, c2, 3e-12)
        assert least < most
        assert hand.negative_resistance(least, c1, c2, 3e-12) == pytest.approx(300)
        assert hand.negative_resistance(most, c1, c2, 3e-12) == pytest.approx(300)
    assert hand.gm_window(300, 20e-12, 15e-12, 3e-12) == pytest.approx(
        hand.gm_window(300, 15e-12, 20e-12, 3e-12))


def test_gm_window_beyond_peak_is_none():
    assert hand.gm_window(1300, 20e-12, 20e-12, 3e-12) is None


def test_pin_capacitances_from_impedance_matrix():
    w = hand.OMEGA
    c1, c2, c3, gm = 20e-12, 15e-12, 3e-12, 3e-3
    y11, y22 = 1j * w * (c1 + c3) + 1e-6, 1j * w * (c2 + c3) + 30e-6
    y12, y21 = -1j * w * c3, gm - 1j * w * c3
    determinant = y11 * y22 - y12 * y21
    z = {"z11": y22 / determinant, "z22": y11 / determinant,
         "z12": -y12 / determinant, "z21": -y21 / determinant}
    pins = hand.pin_capacitances(**z)
    assert (pins["c1"], pins["c2"], pins["c3"]) == pytest.approx((c1, c2, c3), rel=1e-9)
    assert (pins["g1"], pins["g2"]) == pytest.approx((1e-6, 30e-6), rel=1e-6)
    assert pins["y21"].real == pytest.approx(gm)


# Square law and small-signal cells

def test_square_law_fit_returns_threshold_and_beta():
    vgs, ids = square_law_sweep(2e-3, 0.5, 0.3, 1.4)
    threshold, beta = hand.square_law(vgs, ids, 250e-6)
    assert threshold == pytest.approx(0.5, abs=1e-3)
    assert beta == pytest.approx(2e-3, rel=1e-3)
    # 250 uA at beta 2 mA/V^2 is Ueff 0.5 V, so gm = 2 ID / Ueff = 1 mS
    assert hand.transconductance(beta, 250e-6) == pytest.approx(1e-3, rel=1e-3)


def test_square_law_fit_reads_a_descending_sweep():
    vgs, ids = square_law_sweep(2e-3, 0.5, 0.3, 1.4)
    threshold, beta = hand.square_law(vgs[::-1], ids[::-1], 250e-6)
    assert (threshold, beta) == pytest.approx((0.5, 2e-3), rel=1e-3)


def test_square_law_fails_when_the_sweep_stops_short():
    vgs, ids = square_law_sweep(2e-3, 0.5, 0.3, 0.6)
    with pytest.raises(hand.HandError):
        hand.square_law(vgs, ids, 250e-6)


def test_channel_modulation_gives_the_drain_slope():
    vds = [0.65 + 0.005 * index for index in range(21)]
    ids = [250e-6 * (1 + 0.1 * v) for v in vds]
    lam = hand.channel_modulation(vds, ids, 0.7)
    # gds = lambda ID must be the drain slope 25 uS
    assert lam * 250e-6 * (1 + 0.07) == pytest.approx(25e-6, rel=1e-6)


def test_crossing_in_both_directions():
    assert hand.crossing([0, 1, 2], [0, 10, 20], 15) == pytest.approx(1.5)
    assert hand.crossing([0, 1, 2], [20, 10, 0], 15) == pytest.approx(0.5)
    assert hand.crossing([2, 1, 0], [0, 10, 20], 15) == pytest.approx(0.5)


def test_cells_give_the_textbook_values():
    # r_o = gm3 rds2 rds3 = 2 mS / (10 uS * 20 uS) = 10 Mohm
    assert hand.cascode_resistance(2e-3, 10e-6, 20e-6) == pytest.approx(10e6)
    assert hand.cascode_resistance(2e-3, 20e-6, 10e-6) == pytest.approx(10e6)
    assert hand.common_source_gain(3e-3, 30e-6, 0.0) == pytest.approx(-100)
    assert hand.common_source_gain(3e-3, 20e-6, 10e-6) == pytest.approx(-100)
    assert hand.push_pull_gain(0.15e-3, 0.1e-3, 2e-6, 3e-6) == pytest.approx(-50)
    assert hand.degenerated(10e-3, 10.0) == pytest.approx(10e-3 / 1.1)


def test_worst_margin_in_either_order():
    assert hand.worst_margin({"m1": 0.3, "m2": 0.05}) == ("m2", 0.05)
    assert hand.worst_margin({"m2": 0.05, "m1": 0.3}) == ("m2", 0.05)
    assert hand.worst_margin({"m3": -0.02, "m2": 0.05}) == ("m3", -0.02)


def test_pmos_bias_is_oriented_by_voltage():
    device = {"type": "p", "drain": "vdd", "gate": "g", "source": "n2", "bulk": "vdd"}
    point = hand.bias(device, {"vdd": 1.8, "g": 0.77, "n2": 1.59})
    assert point["vs"] == 1.8 and point["vd"] == 1.59
    assert point["vgs"] == pytest.approx(1.03) and point["vds"] == pytest.approx(0.21)


def test_ratio_of_zero_fails():
    with pytest.raises(hand.HandError):
        hand.ratio(1.0, 0.0)


# Devices in the netlist

@pytest.mark.parametrize("case", ["hand_core_flat.spice", "hand_core_schematic.spice"])
def test_core_devices_found_in_both_netlist_forms(case):
    core = core_devices(case)
    assert hand.geometry(core["m1"]) == (80, 0.5)
    assert hand.geometry(core["m1b"]) == (240, 0.5)
    assert hand.geometry(core["m2"]) == (400, 0.5)
    assert hand.geometry(core["m3"]) == (100, 1)
    assert core["m1"]["gate"] == "xlow.xin"
    assert "boost" not in core["m2"]["drain"] + core["m2"]["source"]


def test_slicer_inverter_found():
    subckts = hand.read_subckts((CASES / "hand_core_flat.spice").read_text())
    nets = hand.fixture_nets("xlow")
    ports = [nets[port] for port in ("vdd", "vss", "xin", "vbp", "pd_a", "sclk", "qual")]
    slicer = hand.find_slicer(hand.flatten(subckts, "xo_slicer", ports, "xlow.xslicer"),
                              "xlow.xslicer")
    assert slicer["mn"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert slicer["mp"]["source"] == "xlow.xslicer.rail"
    assert hand.geometry(slicer["mp"]) == (48, 0.75)
    assert any(token.startswith("ad='int(") for token in slicer["mp"]["params"])


@pytest.mark.parametrize("case", ["hand_core_no_m1.spice", "hand_core_two_loads.spice"])
def test_missing_or_ambiguous_device_fails(case):
    with pytest.raises(hand.HandError):
        core_devices(case)


# ngspice output

def test_figures_read():
    values = hand.parse_figures((CASES / "hand_figures_good.log").read_text(),
                                ["hf_rneg", "hf_gm1", "op_iamp"])
    assert values["hf_rneg"] == pytest.approx(637.6, rel=1e-4)
    assert values["op_iamp"] == pytest.approx(245.8e-6, rel=1e-3)


@pytest.mark.parametrize("case", ["hand_figures_missing.log", "hand_figures_garbled.log",
                                  "hand_figures_nan.log"])
def test_missing_or_garbled_figure_fails(case):
    with pytest.raises(hand.HandError):
        hand.parse_figures((CASES / case).read_text(), ["hf_rneg", "hf_gm1"])


def test_sweep_read():
    sweep, current = hand.read_sweep(CASES / "hand_sweep_good.txt")
    assert len(sweep) == len(current) == 21
    assert sweep[0] == pytest.approx(0.68837, rel=1e-4)
    assert current[0] < 0


def test_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(hand.HandError):
        hand.read_sweep(CASES / "hand_sweep_garbled.txt")
    with pytest.raises(hand.HandError):
        hand.read_sweep(tmp_path / "absent.txt")


def test_failed_simulation_fails(tmp_path):
    deck = "broken deck\n.include /nonexistent/models.spice\nr1 a 0 1k\n.end\n"
    with pytest.raises(hand.HandError):
        hand.run_ngspice(deck, tmp_path, "broken")


def test_script_without_signoff_exits_nonzero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_negative_resistance_sign_follows_gm():
    assert hand.negative_resistance(3e-3, 20e-12, 20e-12, 3e-12) > 0
    assert math.isclose(hand.negative_resistance(0.0, 20e-12, 20e-12, 3e-12), 0.0)
