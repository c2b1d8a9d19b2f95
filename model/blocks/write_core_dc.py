#!/usr/bin/env python3
"""Write the core_dc block deck"""

# The deck holds one fixture per bias and boost level, which is too regular to
# type by hand. Run this script after changing the biases; it rewrites core_dc.sp.

import os

OFFSETS = [-0.28, -0.24, -0.20, -0.16, -0.12, -0.08, -0.04, 0.0, 0.04, 0.08]
SWING_FROM_V = -0.9
SWING_STEPS = 90
SWING_STEP_V = 0.02
STEP_US = 10
HERE = os.path.dirname(os.path.abspath(__file__))

HEAD = """core_dc: pin current of the core along the Pierce swing, boost low and high
* Written by model/blocks/write_core_dc.py; edit that script, not this deck.
.include $ROOT/spice/xo_core.spice
.include $ROOT/benches/lib/board.spice
.param vop=0.66 ratio=1

* Core with XIN at bias + u and XOUT at bias - ratio u, current read into XOUT
* Rf ties both pins' mean to one bias, so each fixture holds one bias.
.subckt core_dc_fixture vdd vss u params: bias=0.6 boost_level=0
xref vdd iref bench_iref
xcore vdd vss vss iref pd_a boost xin xout vbp xo_core
bxin xin vss v = max(0, {bias} + v(u))
bxout xout_drive vss v = max(0, {bias} - {ratio}*v(u))
vsense xout_drive xout 0
vpd pd_a vss 0
vboost boost vss {boost_level}
.ends

* Biases from 0.28 V below the self-biased point to 0.08 V above it
vsupply vdd 0 {vdd}
"""

SWEEP = """
* Ramp the swing from -0.9 to 0.9 V in a transient, 20 mV every 10 us
* A DC sweep needed gmin stepping at every point, while each time step starts from
* the last. Every grid point is a corner of the ramp, so a time point falls on it,
* and the ramp is slow enough that the capacitive current stays below 1 uA.
"""


def sweep_source():
    corners = [f"{k * STEP_US}u {SWING_FROM_V + SWING_STEP_V * k:.2f}" for k in range(SWING_STEPS + 1)]
    rows = [" ".join(corners[k:k + 8]) for k in range(0, len(corners), 8)]
    return "vsweep u 0 pwl(" + "\n+ ".join(rows) + ")"


def deck():
    lines = [HEAD.rstrip("\n")]
    levels = (("low", "0"), ("high", "{vdd}"))
    for level, boost in levels:
        for k, offset in enumerate(OFFSETS):
            lines.append(f"x{level}{k} vdd 0 u core_dc_fixture bias={{vop{offset:+.2f}}} "
                         f"boost_level={boost}")
    lines += SWEEP.rstrip("\n").split("\n") + [sweep_source()]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_US}u {SWING_STEPS * STEP_US}u 0 {STEP_US}u", "linearize"]
    names = []
    for level, _ in levels:
        for k in range(len(OFFSETS)):
            lines.append(f"let x_{level}_{k} = v(x{level}{k}.xin)")
            lines.append(f"let i_{level}_{k} = v.x{level}{k}.vsense#branch")
            names += [f"x_{level}_{k}", f"i_{level}_{k}"]
    lines += ["let u = v(u)", "wrdata core_dc.dat u " + " ".join(names),
              "let points = length(u)", 'echo "core_dc_points = $&points"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = os.path.join(HERE, "core_dc.sp")
    with open(path, "w") as handle:
        handle.write(deck())
    print(f"write_core_dc: wrote {path}")
