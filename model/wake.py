#!/usr/bin/env python3
"""Wake-up and agreement runs of the model"""

import argparse
import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from blocks import (ROOT, BlockError, child_cpu_seconds, compose_deck, crystal, knee_amplitude,
                    log, one_figure, read_figures, read_table, run_ngspice, swing_grid, two_port)

MODEL = os.path.join(ROOT, "model")
BENCHES = os.path.join(ROOT, "benches")
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
TIME_STEP_NS = 10
START_AMP_V = 1e-6
CORE_DC_FIXTURES = 10


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: no {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def block_run(env, name, template, params=None):
    deck = compose_deck(template, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params)
    return run_ngspice(name, deck, env["SIGNOFF_DIR"])


def amplifier_figures(env):
    # Take gm and the pin capacitances from the pin admittances
    text = block_run(env, "core_y", os.path.join(MODEL, "blocks", "core_y.sp"))
    names = ["xin_op_v", "xout_op_v", "freq_hz"] + [f"z{k}_{part}" for k in range(8)
                                                    for part in ("re", "im")]
    values = read_figures(text, names, "core_y")
    figure = {name: one_figure(values, name) for name in names}
    z = [complex(figure[f"z{k}_re"], figure[f"z{k}_im"]) for k in range(8)]
    freq = figure["freq_hz"]

    # Columns are the driven pin: z0 and z1 drive XIN, z2 and z3 drive XOUT
    run = two_port(z[0], z[2], z[1], z[3], freq)
    wake = two_port(z[4], z[6], z[5], z[7], freq)
    for label, stage in (("run", run), ("wake", wake)):
        if stage["gm"] <= 0 or min(stage["c1"], stage["c2"], stage["c3"]) <= 0:
            raise BlockError(f"core_y: {label} stage has gm {stage['gm']:.4g} S and "
                             f"C {stage['c1']:.4g}, {stage['c2']:.4g}, {stage['c3']:.4g} F")

    # Take the large-signal fall of gm from the core's DC current along the swing
    params = {"vop": figure["xin_op_v"], "ratio": run["c1"] / run["c2"]}
    block_run(env, "core_dc", os.path.join(MODEL, "blocks", "core_dc.sp"), params)
    columns = ["u"] + [f"{kind}_{level}_{k}" for level in ("low", "high")
                       for k in range(CORE_DC_FIXTURES) for kind in ("x", "i")]
    table = read_table(os.path.join(env["SIGNOFF_DIR"], "core_dc.dat"), columns)
    for level, stage in (("low", run), ("high", wake)):
        stage["knee"], stage["gm_dc"] = knee_amplitude(swing_grid(table, level, CORE_DC_FIXTURES))
    return run, wake


def bias_figures(env):
    # Take the bias start-up from the startup bench's deck
    text = block_run(env, "startup", os.path.join(BENCHES, "startup.sp"))
    values = read_figures(text, ["settle_us", "op_ok"], "startup")
    settle = one_figure(values, "settle_us")
    if one_figure(values, "op_ok") != 1 or not 0 < settle < 1e3:
        raise BlockError(f"startup: settle_us = {settle}, op_ok = {values['op_ok']}")
    return settle


def slicer_figures(env):
    # Take offset, delay and QUAL from the slicer's release deck
    text = block_run(env, "slicer_match", os.path.join(BENCHES, "slicer_match.sp"))
    names = ["release_offset_mv", "slicer_delay_ns", "qual_threshold_mv", "qual_rise_us",
             "qual_drop_us"]
    values = read_figures(text, names, "slicer_match")
    figure = {name: one_figure(values, name) for name in names}
    if not 0 < figure["qual_threshold_mv"] < 100:
        raise BlockError(f"slicer_match: qual_threshold_mv = {figure['qual_threshold_mv']}")
    for name in ("slicer_delay_ns", "qual_rise_us", "qual_drop_us"):
        if not 0 < figure[name] < 100:
            raise BlockError(f"slicer_match: {name} = {figure[name]}")
    return figure


def timer_figures(env):
    # Take the missing-edge time-outs from the timer's own deck
    text = block_run(env, "edge_timer", os.path.join(BENCHES, "edge_timer.sp"))
    values = read_figures(text, ["stop_high_us", "stop_low_us"], "edge_timer")
    figure = {name: one_figure(values, name) for name in ("stop_high_us", "stop_low_us")}
    for name, value in figure.items():
        if not 0 < value < 5:
            raise BlockError(f"edge_timer: {name} = {value}")
    return figure


def plusargs(run, wake, arm, settle=None, slicer=None, timer=None):
    args = {
        "gm_run": run["gm"], "gm_wake": wake["gm"],
        "knee_run": run["knee"], "knee_wake": wake["knee"],
        "c1_run": run["c1"], "c2_run": run["c2"], "c3_run": run["c3"],
        "c1_wake": wake["c1"], "c2_wake": wake["c2"], "c3_wake": wake["c3"],
        "rm": arm["rm"], "lm": arm["lm"], "cm": arm["cm"], "c0": arm["c0"],
        "time_step": TIME_STEP_NS,
    }
    if settle is not None:
        args.update({
            "bias_delay": settle * 1e3,
            "start_amp": START_AMP_V,
            "offset": slicer["release_offset_mv"] * 1e-3,
            "slicer_delay": slicer["slicer_delay_ns"],
            "qual_threshold": slicer["qual_threshold_mv"] * 1e-3,
            "qual_rise": slicer["qual_rise_us"] * 1e3,
            "qual_drop": slicer["qual_drop_us"] * 1e3,
            "stop_high": timer["stop_high_us"] * 1e3,
            "stop_low": timer["stop_low_us"] * 1e3,
        })
    return [f"+{name}={value:.9g}" for name, value in args.items()]


def run_model(env, args, names):
    # Compile the model with the qualifier RTL and run it
    work = env["SIGNOFF_DIR"]
    image = os.path.join(work, "wake.vvp")
    sources = [os.path.join(MODEL, "wake_bench.sv"), os.path.join(MODEL, "xo_model.sv"),
               os.path.join(MODEL, "xo_edge_timer_model.sv"),
               os.path.join(ROOT, "rtl", "xo_qual.sv"),
               os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]
    for path in sources:
        if not os.path.isfile(path):
            raise BlockError(f"missing {path}")
    log("compiling the model")
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                             "-s", "wake_bench", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"iverilog failed\n{result.stdout}{result.stderr}")
    log("running the model")
    start_cpu = child_cpu_seconds()
    result = subprocess.run(["vvp", "-n", image] + args, cwd=work, capture_output=True, text=True)
    log(f"model: {child_cpu_seconds() - start_cpu:.1f} s of CPU")
    with open(os.path.join(work, "wake.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"vvp exited with {result.returncode}, see {work}/wake.log")
    values = read_figures(result.stdout, names, "model")
    return {name: one_figure(values, name) for name in names}


def error_pct(model, transistors):
    # Absolute error against the transistors' figure
    if transistors <= 0:
        raise BlockError(f"transistor figure {transistors} is not positive")
    return 100 * abs(model - transistors) / transistors


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def amplifier_report(run, wake):
    return {
        "gm_run_ms": run["gm"] * 1e3, "gm_wake_ms": wake["gm"] * 1e3,
        "gm_run_dc_ms": run["gm_dc"] * 1e3, "gm_wake_dc_ms": wake["gm_dc"] * 1e3,
        "knee_run_mv": run["knee"] * 1e3, "knee_wake_mv": wake["knee"] * 1e3,
        "c1_pf": run["c1"] * 1e12, "c2_pf": run["c2"] * 1e12, "c3_device_pf": run["c3"] * 1e12,
    }


def wake(env):
    arm = crystal(os.path.join(BENCHES, "lib", "board.spice"))
    run, boosted = amplifier_figures(env)
    settle = bias_figures(env)
    slicer = slicer_figures(env)
    timer = timer_figures(env)
    figures = amplifier_report(run, boosted)
    figures.update({"bias_delay_us": settle, "offset_mv": slicer["release_offset_mv"],
                    "slicer_delay_ns": slicer["slicer_delay_ns"],
                    "qual_threshold_mv": slicer["qual_threshold_mv"],
                    "qual_rise_us": slicer["qual_rise_us"], "qual_drop_us": slicer["qual_drop_us"],
                    "stop_high_us": timer["stop_high_us"], "stop_low_us": timer["stop_low_us"]})
    figure_args = plusargs(run, boosted, arm, settle, slicer, timer)

    # Keep the figures with the run, as the source of the macro view's parameters
    with open(os.path.join(env["SIGNOFF_DIR"], "wake.args"), "w") as handle:
        handle.write("\n".join(figure_args) + "\n")
    envelope = os.path.join(env["SIGNOFF_DIR"], "wake_envelope.csv")
    args = figure_args + [f"+envelope={envelope}"]
    figures.update(run_model(env, args, ["model_rneg_ohm", "model_rneg_boost_ohm",
                                         "model_growth_us", "wake_ms"]))
    print_figures(figures)


def agreement(env):
    arm = crystal(os.path.join(BENCHES, "lib", "board.spice"))
    run, boosted = amplifier_figures(env)
    figures = amplifier_report(run, boosted)
    figures.update(run_model(env, plusargs(run, boosted, arm) + ["+figures_only"],
                             ["model_rneg_ohm", "model_rneg_boost_ohm"]))

    # Compare with the rneg bench's transistors at the same corner
    text = block_run(env, "rneg", os.path.join(BENCHES, "rneg.sp"))
    values = read_figures(text, ["rneg_ohm", "rneg_boost_ohm", "op_ok"], "rneg")
    transistors = one_figure(values, "rneg_ohm")
    if one_figure(values, "op_ok") != 1 or transistors <= 0:
        raise BlockError(f"rneg: rneg_ohm = {transistors}, op_ok = {values['op_ok']}")
    figures["transistor_rneg_ohm"] = transistors
    figures["transistor_rneg_boost_ohm"] = one_figure(values, "rneg_boost_ohm")
    figures["rneg_err_pct"] = error_pct(figures["model_rneg_ohm"], transistors)
    figures["rneg_boost_err_pct"] = error_pct(figures["model_rneg_boost_ohm"],
                                              figures["transistor_rneg_boost_ohm"])
    print_figures(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=["wake", "agreement"])
    args = parser.parse_args(argv)
    try:
        env = environment()
        log(f"{args.run} at {env['SIGNOFF_CORNER']}")
        if args.run == "wake":
            wake(env)
        else:
            agreement(env)
    except (OSError, BlockError) as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
