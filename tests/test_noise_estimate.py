"""Tests of the noise bench's estimate."""

import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_estimate as noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "noise_run"
TOP = ("xcore vdd 0 vssa iref pd_a boost xin xout vbp xo_core\n")


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


# Known answers

def test_edge_jitter_and_floor():
    # 100 uV over a 0.275 V, 16 MHz sine: 100e-6 / (2 pi 16e6 0.275) = 3.617 ps
    assert noise.edge_jitter(100e-6, 0.275) == pytest.approx(3.617e-12, rel=1e-3)
    assert noise.edge_jitter(100e-6, 0.06) == pytest.approx(16.58e-12, rel=1e-3)

    # 1 ps: (2 pi 16e6 1e-12)^2 / 16e6 = 6.317e-16, or -152.0 dBc/Hz
    assert noise.phase_noise_floor(1e-12) == pytest.approx(-151.995, abs=0.01)
    assert noise.phase_noise_floor(2e-12) == pytest.approx(-151.995 + 6.021, abs=0.01)


def test_estimate_of_a_run():
    figures = noise.estimate(RUN)
    assert figures["noise_input_uv"] == pytest.approx(104.5227, rel=1e-5)
    assert figures["noise_m1_uv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["noise_rf_uv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["noise_core_uv"] == pytest.approx(math.sqrt(30.0 ** 2 + 5.0 ** 2), rel=1e-6)
    assert figures["noise_slicer_uv"] == pytest.approx(100.0, rel=1e-6)
    assert figures["jitter_release_ps"] == pytest.approx(17.328, rel=1e-3)
    assert figures["jitter_settled_ps"] == pytest.approx(3.7808, rel=1e-3)
    assert figures["phase_noise_floor_dbc_hz"] == pytest.approx(-140.44, abs=0.01)


def test_device_totals_keep_whole_devices():
    totals = noise.read_totals((RUN / "noise_totals.txt").read_text())
    devices = noise.device_totals(totals)
    assert sorted(devices) == [
        "inoise_total.m.xcore.x158.msky130_fd_pr__nfet_01v8",
        "inoise_total.m.xslicer.xmn1.msky130_fd_pr__nfet_01v8_lvt",
        "inoise_total_r.xcore.x249.x0.rbody",
        "inoise_total_r.xcore.x249.x0.rhead",
    ]


# M1 and Rf by their nets

def test_find_m1_rf_extracted():
    text = (RUN / "run.sp").read_text() + (RUN / "cells.spice").read_text()
    assert noise.find_m1_rf(text) == ("xcore.x158", "xcore.x249")


def test_find_m1_rf_schematic():
    text = TOP + (CASES / "noise_core_schematic.spice").read_text()
    assert noise.find_m1_rf(text) == ("xcore.xamp.xm1", "xcore.xamp.xrf")


def test_two_m1_fail():
    text = TOP + (RUN / "cells.spice").read_text().replace("xboost_sb VSS", "VSSA VSS")
    with pytest.raises(noise.NoiseError, match="expected one M1 and one Rf .* found 2 and 1"):
        noise.find_m1_rf(text)


# Bad runs must fail

def test_missing_file_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / "noise_totals.txt").unlink()
    with pytest.raises(noise.NoiseError, match="missing .*noise_totals.txt"):
        noise.estimate(run)


def test_garbled_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace("slicer_gain = 26.0784", "slicer_gain = 26.07.84"))
    with pytest.raises(noise.NoiseError, match="slicer_gain: not a number"):
        noise.estimate(run)


def test_missing_figure_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace("noise_settled_amp_v = 0.275\n", ""))
    with pytest.raises(noise.NoiseError, match="no noise_settled_amp_v"):
        noise.estimate(run)


def test_bad_operating_point_fails(tmp_path):
    run = copy_run(tmp_path)
    log = run / "run.log"
    log.write_text(log.read_text().replace("op_ok = 1", "op_ok = 0"))
    with pytest.raises(noise.NoiseError, match="op_ok = 0"):
        noise.estimate(run)


def test_missing_device_share_fails(tmp_path):
    run = copy_run(tmp_path)
    totals = run / "noise_totals.txt"
    totals.write_text("\n".join(line for line in totals.read_text().splitlines()
                                if "xslicer" not in line))
    with pytest.raises(noise.NoiseError, match="device totals give"):
        noise.estimate(run)


def test_command_line_fails_without_folder(capsys):
    assert noise.main(["--dir", str(CASES / "no_such_run")]) == 1
    assert "missing" in capsys.readouterr().err
