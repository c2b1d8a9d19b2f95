#!/usr/bin/env python3
"""Qualifier logic runs."""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
RESET_TEST = [os.path.join(HERE, "qual_reset_test.sv")]
ROOT = os.path.dirname(os.path.dirname(HERE))
BENCH = [os.path.join(HERE, "qual_bench.sv"), os.path.join(HERE, "qual_source.sv"),
         os.path.join(ROOT, "model", "xo_edge_timer_model.sv")]
BENCH_ARGS = ["+stop_high=500", "+stop_low=500"]
MODEL_BENCH = [os.path.join(HERE, "model_bench.sv"), os.path.join(ROOT, "model", "xo_model.sv"),
               os.path.join(ROOT, "model", "xo_edge_timer_model.sv")]
MODEL_ARGS = os.path.join(ROOT, "tests", "cases", "logic_model.args")
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


class RunError(Exception):
    pass


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def simulate(name, sources, models, out_dir, expected, plusargs=()):
    # Compile and run one bench, and return its figures
    image = os.path.join(out_dir, f"{name}.vvp")
    log_path = os.path.join(out_dir, f"{name}.log")
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                       "-o", image] + sources + models
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"{name}: iverilog failed\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", image] + list(plusargs), capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{name}: vvp exited with {result.returncode}, see {log_path}")

    # Read each expected figure exactly once
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in expected:
            if match.group(1) in figures:
                raise RunError(f"{name}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise RunError(f"{name}: no {', '.join(missing)} in {log_path}")
    if any(value < 0 for value in figures.values()):
        raise RunError(f"{name}: negative count in {log_path}")
    log(f"{name}: " + ", ".join(f"{key} = {value}" for key, value in figures.items()))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--strict", action="store_true",
                        help="exit non-zero unless both figures are zero")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog"))
    args = parser.parse_args(argv)

    models = [os.path.join(args.cells, "primitives.v"),
              os.path.join(args.cells, "sky130_fd_sc_hd.v")]
    os.makedirs(args.out, exist_ok=True)

    # Run the reset test, the bench on the stand-in and the bench on the model,
    # on the RTL and on the gates
    runs = []
    for design, source in (("rtl", args.rtl), ("gate", args.netlist)):
        runs.append((f"reset_{design}", RESET_TEST + [source], ("unknown_outputs", "reset_failures"), ()))
        runs.append((f"bench_{design}", BENCH + [source], ("failures",), "bench"))
        runs.append((f"model_{design}", MODEL_BENCH + [source], ("failures",), "model"))

    unknown = 0
    failures = 0
    try:
        for path in [args.rtl, args.netlist, MODEL_ARGS] + models + MODEL_BENCH:
            if not os.path.isfile(path):
                raise RunError(f"missing {path}")
        with open(MODEL_ARGS) as handle:
            model_args = handle.read().split()
        for name, sources, expected, plusargs in runs:
            log(f"{name}: running")
            figures = simulate(name, sources, models, args.out, expected,
                               {"model": model_args, "bench": BENCH_ARGS}.get(plusargs, ()))
            unknown += figures.get("unknown_outputs", 0)
            failures += figures.get("reset_failures", 0) + figures.get("failures", 0)
    except (OSError, RunError) as error:
        log(f"error: {error}")
        return 1

    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    if args.strict and (unknown or failures):
        log("logic checks failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
