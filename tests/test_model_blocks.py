"""Tests of the model's block-run arithmetic"""

import cmath
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import blocks  # noqa: E402
import wake  # noqa: E402


def test_spice_numbers():
    print("reading SPICE suffixes")
    assert blocks.spice_number("29.84m") == pytest.approx(29.84e-3)
    assert blocks.spice_number("3.316f") == pytest.approx(3.316e-15)
    assert blocks.spice_number("2Meg") == pytest.approx(2e6)
    assert blocks.spice_number("60") == 60
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("sixty")


def test_three_capacitor_formula():
    # Slow pins of 19.8 pF, C3 of 3.2 pF and 3.2 mS give about 444 ohm
    print("three-capacitor Rneg at the slow corner's capacitances")
    rneg = blocks.pierce_rneg(3.2e-3, 19.8e-12, 19.8e-12, 3.2e-12, 16e6)
    assert rneg == pytest.approx(444, abs=1.5)

    # The peak lies at gm = w (C1 C2 + C1 C3 + C2 C3) / C3
    w = 2 * math.pi * 16e6
    total = 19.8e-12 ** 2 + 2 * 19.8e-12 * 3.2e-12
    peak = blocks.pierce_rneg(w * total / 3.2e-12, 19.8e-12, 19.8e-12, 3.2e-12, 16e6)
    assert peak == pytest.approx(19.8e-12 ** 2 / (2 * w * 3.2e-12 * total), rel=1e-9)


def test_two_port_recovers_the_stage():
    # Build the pi network's impedances and split them again
    print("splitting a known Pierce stage")
    gm, c1, c2, c3, rf, gds = 3.7e-3, 17e-12, 18e-12, 0.12e-12, 400e3, 40e-6
    w = 2 * math.pi * 16e6
    feed = 1 / rf + 1j * w * c3
    y11, y12 = 1j * w * c1 + feed, -feed
    y21, y22 = gm - feed, gds + 1j * w * c2 + feed
    det = y11 * y22 - y12 * y21
    z11, z12, z21, z22 = y22 / det, -y12 / det, -y21 / det, y11 / det
    stage = blocks.two_port(z11, z12, z21, z22, 16e6)
    assert stage["gm"] == pytest.approx(gm, rel=1e-6)
    assert stage["c1"] == pytest.approx(c1, rel=1e-6)
    assert stage["c2"] == pytest.approx(c2, rel=1e-6)
    assert stage["c3"] == pytest.approx(c3, rel=1e-6)
    assert stage["g2"] == pytest.approx(gds, rel=1e-6)

    # Swapped transfer terms turn gm negative
    swapped = blocks.two_port(z11, z21, z12, z22, 16e6)
    assert swapped["gm"] < 0


def swing_table(current, biases, swings):
    # Lay out a fixture table as the core_dc deck writes it
    table = {"u": list(swings)}
    for k, bias in enumerate(biases):
        table[f"x_low_{k}"] = [bias + u for u in swings]
        table[f"i_low_{k}"] = [current(bias, u) for u in swings]
    return table


def square_law(bias, u, k=2e-3, threshold=0.45, load=45e-6):
    return k * max(0.0, bias + u - threshold) ** 2 - load


BIASES = [0.20 + 0.02 * n for n in range(31)]
SWINGS = [-0.6 + 0.005 * n for n in range(241)]


def test_describing_gain_of_a_square_law():
    # With 45 uA of load the bias settles 0.15 V over threshold, so gm is 0.6 mS
    print("describing function of a square-law device with its mean current held")
    grid = blocks.swing_grid(swing_table(square_law, BIASES, SWINGS), "low", len(BIASES))
    small = blocks.describing_gain(grid, 1e-3)
    assert small == pytest.approx(2 * 2e-3 * 0.15, rel=0.02)
    large = blocks.describing_gain(grid, 0.4)
    assert large < 0.6 * small
    knee, gm = blocks.knee_amplitude(grid, largest=0.5)
    assert gm == pytest.approx(small, rel=1e-6)
    half = blocks.describing_gain(grid, knee * math.sqrt(3))
    assert half / small == pytest.approx(0.5, abs=0.01)


def test_describing_gain_of_a_line():
    print("describing function of a linear device")
    grid = blocks.swing_grid(swing_table(lambda bias, u: 1e-3 * (bias + u - 0.6), BIASES, SWINGS),
                             "low", len(BIASES))
    assert blocks.describing_gain(grid, 0.3) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.knee_amplitude(grid, largest=0.5)


def test_swing_grid_needs_rising_biases():
    print("fixtures out of order")
    table = swing_table(square_law, list(reversed(BIASES)), SWINGS)
    with pytest.raises(blocks.BlockError):
        blocks.swing_grid(table, "low", len(BIASES))
    table = swing_table(square_law, BIASES, list(reversed(SWINGS)))
    with pytest.raises(blocks.BlockError):
        blocks.swing_grid(table, "low", len(BIASES))


def test_error_in_both_orders():
    print("agreement error, model above and below")
    assert wake.error_pct(660, 600) == pytest.approx(10)
    assert wake.error_pct(540, 600) == pytest.approx(10)
    assert wake.error_pct(600, 660) == pytest.approx(100 * 60 / 660)
    with pytest.raises(blocks.BlockError):
        wake.error_pct(600, 0)


def test_figures_are_read_once():
    print("reading printed figures")
    text = "note\nrneg_ohm = 405.1\nop_ok = 1\nduty = 48\nduty = 51\n"
    values = blocks.read_figures(text, ["rneg_ohm", "op_ok", "duty"])
    assert blocks.one_figure(values, "rneg_ohm") == pytest.approx(405.1)
    assert values["duty"] == [48, 51]
    with pytest.raises(blocks.BlockError):
        blocks.one_figure(values, "duty")


@pytest.mark.parametrize("text", ["op_ok = 1\n", "rneg_ohm = \nop_ok = 1\n",
                                  "rneg_ohm = fast\nop_ok = 1\n", "rneg_ohm = nan\nop_ok = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    print(f"garbled output {text!r}")
    with pytest.raises(blocks.BlockError):
        blocks.read_figures(text, ["rneg_ohm", "op_ok"])


def write(path, text):
    path.write_text(text)
    return str(path)


def test_table(tmp_path):
    print("reading a wrdata table")
    rows = "".join(f" {n} {0.1 * n} {1e-4 * n}\n" for n in range(12))
    good = write(tmp_path / "good.dat", " v-sweep v_low i_low\n" + rows)
    table = blocks.read_table(good, ["v_low", "i_low"])
    assert table["i_low"][3] == pytest.approx(3e-4)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(good, ["v_low", "i_high"])
    with pytest.raises(blocks.BlockError):
        blocks.read_table(write(tmp_path / "short.dat", " v-sweep v_low i_low\n 0 1\n" + rows),
                          ["v_low"])
    with pytest.raises(blocks.BlockError):
        blocks.read_table(write(tmp_path / "text.dat", " v-sweep v_low i_low\n 0 one 2\n" + rows),
                          ["v_low"])
    with pytest.raises(blocks.BlockError):
        blocks.read_table(str(tmp_path / "none.dat"), ["v_low"])


def test_deck_takes_the_configured_cells(tmp_path):
    print("composing a deck around the configured netlist")
    netlist = write(tmp_path / "cells.spice", ".subckt xo_core a b\n.ends\n")
    header = write(tmp_path / "header.spice", "* tt\n")
    own = write(tmp_path / "own.spice", ".subckt xo_core a b\nr1 a b 1\n.ends\n")
    board = write(tmp_path / "board.spice", ".subckt xtal_pins a b\n.ends\n")
    template = write(tmp_path / "deck.sp", f"title\n.include {own}\n.include {board}\n"
                                           ".param vin=0.6 vout=0.7\n.end\n")
    deck = blocks.compose_deck(template, header, netlist, {"vin": 0.71})
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert f".include {own}" not in lines
    assert f".include {board}" in lines
    assert ".param vin=0.71 vout=0.7" in lines
    with pytest.raises(blocks.BlockError):
        blocks.compose_deck(template, header, netlist, {"vbias": 1})
    missing = write(tmp_path / "missing.sp", f"title\n.include {tmp_path}/gone.spice\n")
    with pytest.raises(blocks.BlockError):
        blocks.compose_deck(missing, header, netlist)


def test_crystal_from_the_board(tmp_path):
    print("reading the bench crystal")
    arm = blocks.crystal(os.path.join(blocks.ROOT, "benches", "lib", "board.spice"))
    assert arm["lm"] == pytest.approx(29.84e-3)
    assert arm["cm"] == pytest.approx(3.316e-15)
    assert arm["rm"] == 60
    assert arm["c0"] == pytest.approx(3e-12)
    broken = write(tmp_path / "board.spice", ".subckt crystal xin xout\nrm xin m1 60\n.ends\n")
    with pytest.raises(blocks.BlockError):
        blocks.crystal(broken)


def core_dc_writer():
    sys.path.insert(0, os.path.join(blocks.ROOT, "model", "blocks"))
    import write_core_dc
    return write_core_dc


def ramp_corners(deck):
    # Read the swing ramp's corners back from the written deck
    text = deck.split("vsweep u 0 pwl(", 1)[1].split(")", 1)[0]
    words = text.replace("\n+", " ").split()
    times = [blocks.spice_number(word) for word in words[0::2]]
    swings = [float(word) for word in words[1::2]]
    return times, swings


def test_core_dc_ramp_lands_on_the_swing_grid():
    print("core_dc ramp: 91 corners from -0.9 to 0.9 V, 20 mV every 10 us")
    deck = core_dc_writer().deck()
    times, swings = ramp_corners(deck)
    assert len(times) == len(swings) == 91
    assert swings[0] == pytest.approx(-0.9)
    assert swings[-1] == pytest.approx(0.9)
    for k in range(1, 91):
        assert times[k] - times[k - 1] == pytest.approx(10e-6)
        assert swings[k] - swings[k - 1] == pytest.approx(0.02)

    # The transient's output step must be the ramp's, so that linearize reads the corners
    assert "tran 10u 900u 0 10u" in deck.splitlines()
    assert "linearize" in deck.splitlines()


def test_core_dc_deck_on_disk_is_the_written_one():
    print("core_dc.sp matches its writer")
    writer = core_dc_writer()
    with open(os.path.join(writer.HERE, "core_dc.sp")) as handle:
        assert handle.read() == writer.deck()


def test_child_cpu_time_counts_a_child(tmp_path):
    # A child that burns 0.4 s of its own CPU time must add about that much
    print("CPU time of a finished child")
    script = write(tmp_path / "burn.py", "import time\nwhile time.process_time() < 0.4:\n    pass\n")
    before = blocks.child_cpu_seconds()
    subprocess.run([sys.executable, script], check=True)
    spent = blocks.child_cpu_seconds() - before
    assert 0.4 <= spent < 0.7
