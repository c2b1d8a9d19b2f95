#!/usr/bin/env python3
"""Missing-edge timer schematic."""

import argparse
import sys

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
CELL = "VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ "
JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


class Sheet:
    def __init__(self):
        self.lines = [HEADER]
        self.labels = 0

    def label(self, x, y, flip, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, index, net):
        self.lines.append(f"C {{devices/iopin.sym}} -400 {-560 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # Place a MOS with drain or source on top, as the kit's symbols have them
    def mos(self, model, name, x, y, length, width, top, gate, bottom, body):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nW={width}\n"
                          f"nf=1\nmult=1\n{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n}}")
        self.label(x + 20, y - 30, 1, top)
        self.label(x - 20, y, 0, gate)
        self.label(x + 20, y + 30, 1, bottom)
        self.label(x + 20, y, 1, body)

    def mim(self, name, x, y, top, bottom, side):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, 0, top)
        self.label(x, y + 30, 0, bottom)

    def inverter(self, name, x, y, a, out):
        self.lines.append(f"C {{sky130_stdcells/inv_1.sym}} {x} {y} 0 0 {{name={name} {CELL}}}")
        self.label(x - 40, y, 0, a)
        self.label(x + 40, y, 1, out)

    def nor(self, name, x, y, a, b, out):
        self.lines.append(f"C {{sky130_stdcells/nor2_1.sym}} {x} {y} 0 0 {{name={name} {CELL}}}")
        self.label(x - 60, y - 20, 0, a)
        self.label(x - 60, y + 20, 0, b)
        self.label(x + 60, y, 1, out)


# One timing node: reset pair, sink, preset, switched feedback sink and MIM
def timing_node(sheet, y, node, reset_gate, suffix, feedback):
    middle = f"R{suffix}"
    tail = f"F{suffix}"
    sheet.mos("pfet_01v8", f"MR{suffix}1", 0, y, 0.5, 2, "VDD", reset_gate, middle, "VDD")
    sheet.mos("pfet_01v8", f"MR{suffix}2", 200, y, 0.5, 2, middle, "PD_A", node, "VDD")
    sheet.mos("nfet_01v8", f"MS{suffix}", 400, y, 4, 0.42, node, "NB", "VSS", "VSS")
    sheet.mos("nfet_01v8", f"MZ{suffix}", 600, y, 0.15, 0.42, node, "PD_A", "VSS", "VSS")
    sheet.mos("nfet_01v8", f"MF{suffix}", 800, y, 0.15, 0.42, node, feedback, tail, "VSS")
    sheet.mos("nfet_01v8", f"MG{suffix}", 1000, y, 4, 3.36, tail, "NB", "VSS", "VSS")
    sheet.mim(f"CT{suffix}", 1200, y, node, "VSS", 4)


def build():
    sheet = Sheet()

    # Title and pins
    sheet.text("Missing-edge timer", -400, -660, 0.4)
    for index, net in enumerate(["VDD", "VSS", "SCLK", "VBP", "PD_A", "STOP"]):
        sheet.pin(index, net)
    sheet.text("TH is charged to VDD while SCLK is low and TL while it is high.\n"
               "Each is drained at about 90 nA in the other phase, and STOP rises\n"
               "when either falls past its inverter's trip. Nodes that start at VSS\n"
               "read as stopped, so STOP is high from power-up and in power-down", -100, -660)

    # Sink bias
    sheet.text("L 4 W 0.42 on VBP, as QUAL's recharge:\nabout 90 nA, mirrored 1:1 into both sinks", -100, -540)
    sheet.mos("pfet_01v8", "MCB", 0, -400, 4, 0.42, "VDD", "VBP", "NB", "VDD")
    sheet.mos("nfet_01v8", "MNB", 200, -400, 4, 0.42, "NB", "NB", "VSS", "VSS")

    # Timing nodes
    sheet.text("Reset pair at L 0.5: off while PD_A is high,\nso it never fights the preset, and long\n"
               "enough to leak under a nanoamp at ff_hot", -100, -280)
    sheet.text("4 x 4 um MIM and the device loads, about\n55 fF, drained from VDD to the trip at\n"
               "90 nA: 0.4 to 0.8 us over the corners", 360, -280)
    sheet.text("Preset to VSS\nwith PD_A high", 560, -260)
    sheet.text("Past the trip HB switches in an eight-fold\nsink copy, so the node leaves the inverter trip\n"
               "nine times faster. Being a mirror copy, it can\nnever hold the node against the reset pair", 760, -300)
    timing_node(sheet, -150, "TH", "SCLK", "H", "HB")
    timing_node(sheet, 100, "TL", "SCLKB", "L", "LB")

    # Output
    sheet.inverter("xsinv", 0, 350, "SCLK", "SCLKB")
    sheet.inverter("xhinv", 200, 350, "TH", "HB")
    sheet.inverter("xlinv", 400, 350, "TL", "LB")
    sheet.nor("xrun", 600, 350, "HB", "LB", "RUN")
    sheet.inverter("xstop", 800, 350, "RUN", "STOP")
    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", default="xschem/xo_edge_timer.sch")
    args = parser.parse_args(argv)
    with open(args.output, "w") as handle:
        handle.write(build())
    print(f"edge_timer_sch: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
