#!/usr/bin/env python3
# Hand analysis beside ngspice

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 16e6
OMEGA = 2 * math.pi * FREQUENCY
RNEG_LEAST = 300.0
SELF_BIAS_TOLERANCE = 0.01
INVERTER_TOLERANCE = 0.05
CURRENT_TOLERANCE = 0.02
GATE_SPAN = 0.3
GATE_STEP = 0.002
DRAIN_SPAN = 0.05
DRAIN_STEP = 0.005
MOS = re.compile(r"^sky130_fd_pr__([np])fet_")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TOKEN = re.compile(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+")


class HandError(Exception):
    pass


def say(text):
    print(f"hand: {text}", file=sys.stderr, flush=True)


# Read the netlist

def join_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    """Map each subcircuit name to its ports and body lines."""
    subckts = {}
    current = None
    for line in join_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = {"ports": [port.lower() for port in ports], "lines": []}
            subckts[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(line)
    return subckts


def number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise HandError(f"not a number: {text!r}")
    value, suffix = match.groups()
    suffix = suffix.lower()
    for unit in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(unit):
            return float(value) * scale[unit]
    return float(value)


def flatten(subckts, name, port_nets, prefix):
    """List the kit transistors below one instance, with nets as ngspice vector names."""
    if name not in subckts:
        raise HandError(f"subcircuit {name} is not in the netlist")
    cell = subckts[name]
    devices = []
    for line in cell["lines"]:
        if line[0] not in "Xx":
            continue
        tokens = TOKEN.findall(line)
        positional = [token for token in tokens if "=" not in token]
        params = [token for token in tokens if "=" in token]
        model = positional[-1].lower()
        nets = []
        for net in positional[1:-1]:
            net = net.lower()
            nets.append(port_nets[cell["ports"].index(net)] if net in cell["ports"]
                        else f"{prefix}.{net}")
        path = f"{prefix}.{positional[0].lower()}"
        if model in subckts:
            child = subckts[model]
            if len(child["ports"]) != len(nets):
                raise HandError(f"{path}: {len(nets)} nets for {len(child['ports'])} ports")
            devices += flatten(subckts, model, nets, path)
        elif MOS.match(model):
            if len(nets) != 4:
                raise HandError(f"{path}: a transistor needs four nets")
            devices.append({"path": path, "model": model, "type": MOS.match(model).group(1),
                            "drain": nets[0], "gate": nets[1], "source": nets[2],
                            "bulk": nets[3], "params": params})
    return devices


def geometry(device):
    """Total width (fingers and copies) and length of a transistor, in um."""
    values = {}
    for token in device["params"]:
        key, value = token.split("=", 1)
        values[key.lower()] = value
    try:
        return number(values["w"]) * number(values.get("m", "1")), number(values["l"])
    except KeyError as missing:
        raise HandError(f"{device['path']}: no {missing.args[0]}") from None


def one(devices, what, test):
    found = [device for device in devices if test(device)]
    if len(found) != 1:
        raise HandError(f"expected one {what}, found {len(found)}")
    return found[0]


def ends(device):
    return {device["drain"], device["source"]}


def find_core(devices, nets):
    """Pick M1, the boost's M1 copy and switch, and the amplifier's load M2 with cascode M3."""
    xin, xout, vssa, vdd, vbp, boost = (nets[name] for name in
                                        ("xin", "xout", "vssa", "vdd", "vbp", "boost"))
    nfet = [device for device in devices if device["model"] == "sky130_fd_pr__nfet_01v8"]
    m1 = one(nfet, "M1 (nfet_01v8, gate XIN, XOUT to VSSA)",
             lambda device: device["gate"] == xin and ends(device) == {xout, vssa})
    m1b = one(nfet, "boost M1 copy (nfet_01v8, gate XIN, XOUT to the switch)",
              lambda device: device["gate"] == xin and xout in ends(device)
              and vssa not in ends(device))
    tail = (ends(m1b) - {xout}).pop()
    switch = one(nfet, "boost switch (nfet_01v8, gate BOOST)",
                 lambda device: device["gate"] == boost and ends(device) == {tail, vssa})

    # Pair each cascode on XOUT with its source; the boost's middle node carries its name
    stacks = []
    for cascode in devices:
        if cascode["model"] != "sky130_fd_pr__pfet_01v8_lvt" or xout not in ends(cascode):
            continue
        middle = (ends(cascode) - {xout}).pop()
        for source in devices:
            if (source["model"] == "sky130_fd_pr__pfet_01v8" and source["gate"] == vbp
                    and ends(source) == {vdd, middle}):
                stacks.append((source, cascode, middle))
    amp = [stack for stack in stacks if "boost" not in stack[2]]
    if len(amp) != 1:
        raise HandError(f"expected one cascoded load on XOUT outside the boost, found {len(amp)}")
    return {"m1": m1, "m2": amp[0][0], "m3": amp[0][1], "m1b": m1b, "switch": switch}


def find_slicer(devices, prefix):
    """Pick the slicer's first inverter, the pair gated by its AC-coupled input."""
    gate = f"{prefix}.in"
    mn = one(devices, "slicer input nfet (gate IN)",
             lambda device: device["type"] == "n" and device["gate"] == gate)
    mp = one(devices, "slicer input pfet (gate IN)",
             lambda device: device["type"] == "p" and device["gate"] == gate)
    return {"mn": mn, "mp": mp}


# Run ngspice

def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise HandError(f"ngspice exited {status} on {path.name}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b|no convergence|singular matrix|timestep too small", line, re.I):
            raise HandError(f"ngspice failed on {path.name}: {line.strip()}")
    return text


def parse_figures(text, names):
    """Read name = number lines and return the wanted ones, failing on a missing or bad value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise HandError(f"no {name} in the ngspice output")
        try:
            value = float(found[name])
        except ValueError:
            raise HandError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise HandError(f"{name} is not finite: {found[name]!r}")
        values[name] = value
    return values


def read_sweep(path):
    """Read a two-column wrdata file into its sweep and value lists."""
    if not path.exists():
        raise HandError(f"ngspice wrote no {path.name}")
    sweep, value = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            if sweep:
                raise HandError(f"{path.name}: garbled row {line.strip()!r}") from None
            continue
        if len(numbers) != 2 or not all(math.isfinite(x) for x in numbers):
            raise HandError(f"{path.name}: expected two numbers, got {line.strip()!r}")
        sweep.append(numbers[0])
        value.append(numbers[1])
    if len(sweep) < 3:
        raise HandError(f"{path.name}: too few points")
    return sweep, value


FIXTURE = """\
.subckt {name} vdd vss boost_level
xref vdd iref bench_iref
vsense vssa vss 0
xcore vdd vss vssa iref pd_a boost xin xout vbp xo_core
xwires xin xout vbp vdd vss xo_analog_wires
xcaps xin xout vss xo_caps
xslicer vdd vss xin vbp pd_a sclk qual xo_slicer
csclk sclk vss 5f
cqual qual vss 5f
xpins xin xout vss xtal_pins
c0 xin xout 3p
vpd pd_level vss 0
rpd pd_level pd_a 1k
rboost boost_level boost 1k
{drive}
.ends
"""

# Drive across the pins as the rneg bench does, and into each pin for the admittance matrix
DRIVES = {"hand_pins": "idrive xout xin dc 0 ac 1",
          "hand_into_xin": "idrive vss xin dc 0 ac 1",
          "hand_into_xout": "idrive vss xout dc 0 ac 1"}
INSTANCES = {"low": {"pins": "xlow", "into_xin": "xlowin", "into_xout": "xlowout"},
             "high": {"pins": "xhigh", "into_xin": "xhighin", "into_xout": "xhighout"}}


def fixture_nets(instance):
    nets = {net: f"{instance}.{net}" for net in
            ("vssa", "iref", "pd_a", "boost", "xin", "xout", "vbp", "sclk", "qual")}
    nets.update(vdd="vdd", vss="0")
    return nets


def circuit_devices(subckts, instance):
    nets = fixture_nets(instance)
    core_ports = [nets[port] for port in
                  ("vdd", "vss", "vssa", "iref", "pd_a", "boost", "xin", "xout", "vbp")]
    slicer_ports = [nets[port] for port in ("vdd", "vss", "xin", "vbp", "pd_a", "sclk", "qual")]
    core = find_core(flatten(subckts, "xo_core", core_ports, f"{instance}.xcore"), nets)
    slicer_prefix = f"{instance}.xslicer"
    slicer = find_slicer(flatten(subckts, "xo_slicer", slicer_ports, slicer_prefix),
                         slicer_prefix)
    return core, slicer


def vector(net):
    return "0" if net == "0" else f"v({net})"


def alias(net):
    return "op_" + re.sub(r"[^a-z0-9]", "_", net)


def op_deck(header, netlist, nets_low, nets_high):
    fixtures = "\n".join(FIXTURE.format(name=name, drive=drive) for name, drive in DRIVES.items())
    lines = ["hand analysis: operating point and pin admittances",
             f".include {header}", f".include {netlist}",
             f".include {ROOT}/benches/lib/board.spice", f".include {ROOT}/build/pex/xo_analog_wires.spice",
             "", fixtures, "vsupply vdd 0 {vdd}"]
    for level, boost in (("low", "0"), ("high", "vdd")):
        for drive, instance in INSTANCES[level].items():
            lines.append(f"{instance} vdd 0 {boost} hand_{drive}")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "op"]

    # Print node voltages and VSSA currents at both boost levels
    for net in sorted(set(nets_low) | set(nets_high)):
        if net != "0":
            lines += [f"let {alias(net)} = {vector(net)}", f"print {alias(net)}"]
    lines += ["let op_iamp = v.xlow.vsense#branch", "print op_iamp",
              "let op_iamp_boost = v.xhigh.vsense#branch", "print op_iamp_boost"]

    # Print pin impedances at 1 kHz and 16 MHz, and the slicer's gain in the circuit
    for tag, frequency in (("lf", "1k"), ("hf", "16meg")):
        lines.append(f"ac lin 1 {frequency} {frequency}")
        for level in ("low", "high"):
            into = INSTANCES[level]
            for column, instance in (("1", into["into_xin"]), ("2", into["into_xout"])):
                for row, pin in (("1", "xin"), ("2", "xout")):
                    name = f"{tag}_{level}_z{row}{column}"
                    lines += [f"let {name}_re = real(v({instance}.{pin}))",
                              f"let {name}_im = imag(v({instance}.{pin}))",
                              f"print {name}_re", f"print {name}_im"]
    lines += ["let hf_slicer_gain = vm(xlow.xslicer.o1) / vm(xlow.xslicer.in)",
              "let hf_rneg = -real(v(xlow.xin) - v(xlow.xout))",
              "let hf_rneg_boost = -real(v(xhigh.xin) - v(xhigh.xout))",
              "let hf_gm1 = real(v.xlow.vsense#branch / v(xlow.xin))",
              "let hf_gm_boost = real(v.xhigh.vsense#branch / v(xhigh.xin))",
              "print hf_slicer_gain", "print hf_rneg", "print hf_rneg_boost", "print hf_gm1",
              "print hf_gm_boost"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bias(device, volts):
    """Orient a transistor by its terminal voltages and return its bias."""
    drain, source = device["drain"], device["source"]
    sign = 1.0 if device["type"] == "n" else -1.0
    if sign * (volts[drain] - volts[source]) < 0:
        drain, source = source, drain
    return {"vd": volts[drain], "vg": volts[device["gate"]], "vs": volts[source],
            "vb": volts[device["bulk"]], "sign": sign,
            "vgs": sign * (volts[device["gate"]] - volts[source]),
            "vds": sign * (volts[drain] - volts[source]),
            "vsb": sign * (volts[source] - volts[device["bulk"]])}


def characterise_deck(header, folder, devices, inverter):
    """One transistor of each kind at its own W/L and bias, swept at the gate and the drain,
    and the slicer's inverter pair alone with its rail held."""
    lines = ["hand analysis: square-law characterisation", f".include {header}", ""]
    for name, (device, point) in devices.items():
        for node in ("d", "g", "s", "b"):
            lines.append(f"v{node}_{name} {node}_{name} 0 dc {point['v' + node]:.9g}")
        lines.append(f"x{name} d_{name} g_{name} s_{name} b_{name} {device['model']} "
                     + " ".join(device["params"]))
    nfet, pfet, vin, vrail = inverter
    lines += [f"vinv_in inv_in 0 dc {vin:.9g} ac 1", f"vinv_rail inv_rail 0 dc {vrail:.9g}",
              f"xinv_n inv_out inv_in 0 0 {nfet['model']} " + " ".join(nfet["params"]),
              f"xinv_p inv_out inv_in inv_rail inv_rail {pfet['model']} "
              + " ".join(pfet["params"])]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale",
              "op", "let inv_out = v(inv_out)", "print inv_out"]
    for name, (device, point) in devices.items():
        lines += [f"let id_{name} = {-point['sign']:g} * vd_{name}#branch", f"print id_{name}"]
    lines += ["ac lin 1 1k 1k", "let inv_gain = real(v(inv_out))", "print inv_gain"]
    for name, (device, point) in devices.items():
        gate, drain = point["vg"], point["vd"]
        lines += [f"dc vg_{name} {gate - GATE_SPAN:.9g} {gate + GATE_SPAN:.9g} {GATE_STEP:g}",
                  f"wrdata {folder}/sweep_{name}_gate.txt vd_{name}#branch",
                  f"dc vd_{name} {drain - DRAIN_SPAN:.9g} {drain + DRAIN_SPAN:.9g} "
                  f"{DRAIN_STEP:g}",
                  f"wrdata {folder}/sweep_{name}_drain.txt vd_{name}#branch"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Apply the hand formulas

def crossing(x, y, target):
    """Interpolate the x at which a monotonic y reaches target."""
    pairs = sorted(zip(x, y))
    xs = [pair[0] for pair in pairs]
    ys = [pair[1] for pair in pairs]
    rising = ys[-1] > ys[0]
    for index in range(len(xs) - 1):
        low, high = ys[index], ys[index + 1]
        if (rising and low <= target <= high) or (not rising and high <= target <= low):
            if high == low:
                return xs[index]
            return xs[index] + (target - low) * (xs[index + 1] - xs[index]) / (high - low)
    raise HandError(f"the sweep never reaches {target:.4g}")


def interpolate(x, y, at):
    pairs = sorted(zip(x, y))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1:
            return y0 if x1 == x0 else y0 + (at - x0) * (y1 - y0) / (x1 - x0)
    raise HandError(f"{at:.4g} lies outside the sweep")


def square_law(vgs, ids, current):
    """Threshold and beta = K W/L from the sqrt(ID) chord between ID/2 and 2 ID."""
    low = crossing(vgs, ids, current / 2)
    high = crossing(vgs, ids, current * 2)
    if high <= low:
        raise HandError("the current does not rise with the gate voltage")
    slope = (math.sqrt(2 * current) - math.sqrt(current / 2)) / (high - low)
    threshold = low - math.sqrt(current / 2) / slope
    return threshold, 2 * slope ** 2


def channel_modulation(vds, ids, at):
    """Lambda from the drain chord around the operating drain voltage."""
    pairs = sorted(zip(vds, ids))
    (v0, i0), (v1, i1) = pairs[0], pairs[-1]
    if not v0 < at < v1:
        raise HandError("the drain sweep does not straddle the operating point")
    return (i1 - i0) / (v1 - v0) / interpolate(vds, ids, at)


def transconductance(beta, current):
    return math.sqrt(2 * beta * current)


def cascode_resistance(gm_cascode, gds_source, gds_cascode):
    return gm_cascode / (gds_source * gds_cascode)


def common_source_gain(gm, gds, g_load):
    return -gm / (gds + g_load)


def push_pull_gain(gmn, gmp, gdsn, gdsp):
    return -(gmn + gmp) / (gdsn + gdsp)


def degenerated(gm, resistance):
    return gm / (1 + gm * resistance)


def capacitance_sum(c1, c2, c3):
    return c1 * c2 + c1 * c3 + c2 * c3


def negative_resistance(gm, c1, c2, c3, omega=OMEGA):
    total = capacitance_sum(c1, c2, c3)
    return gm * c1 * c2 / ((gm * c3) ** 2 + omega ** 2 * total ** 2)


def peak_resistance(c1, c2, c3, omega=OMEGA):
    """The gm at which Rneg peaks, and the peak."""
    total = capacitance_sum(c1, c2, c3)
    return omega * total / c3, c1 * c2 / (2 * omega * c3 * total)


def gm_window(target, c1, c2, c3, omega=OMEGA):
    """Smaller and larger gm at which Rneg equals target, or None beyond the peak."""
    total = capacitance_sum(c1, c2, c3)
    a = target * c3 ** 2
    b = -c1 * c2
    c = target * (omega * total) ** 2
    discriminant = b * b - 4 * a * c
    if discriminant < 0:
        return None
    roots = sorted(((-b - math.sqrt(discriminant)) / (2 * a),
                    (-b + math.sqrt(discriminant)) / (2 * a)))
    return roots[0], roots[1]


def pin_capacitances(z11, z12, z21, z22, omega=OMEGA):
    """C1, C2 and C3 of the pin network from its impedance matrix."""
    determinant = z11 * z22 - z12 * z21
    if abs(determinant) == 0:
        raise HandError("the pin impedance matrix is singular")
    y11, y12, y22 = z22 / determinant, -z12 / determinant, z11 / determinant
    y21 = -z21 / determinant
    return {"c1": (y11 + y12).imag / omega, "c2": (y22 + y12).imag / omega,
            "c3": -y12.imag / omega, "g1": (y11 + y12).real, "g2": (y22 + y12).real,
            "g3": -y12.real, "y11": y11, "y12": y12, "y21": y21, "y22": y22}


def worst_margin(margins):
    """The device nearest the edge of saturation."""
    if not margins:
        raise HandError("no saturation margins")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def ratio(hand, simulated):
    if simulated == 0:
        raise HandError("ngspice gave zero, so no ratio")
    return hand / simulated


# Analyse one corner

def terminals(group):
    return [device[key] for device in group.values() for key in ("drain", "gate", "source", "bulk")]


def impedance(values, tag, level):
    return {f"z{row}{column}": complex(values[f"{tag}_{level}_z{row}{column}_re"],
                                       values[f"{tag}_{level}_z{row}{column}_im"])
            for row in "12" for column in "12"}


def analyse(header, netlist, folder):
    subckts = read_subckts(Path(netlist).read_text())
    core_low, slicer_low = circuit_devices(subckts, "xlow")
    core_high, _ = circuit_devices(subckts, "xhigh")
    nets_low = terminals(core_low) + terminals(slicer_low) + ["vdd", "xlow.xin", "xlow.xout"]
    nets_high = terminals(core_high) + ["xhigh.xin", "xhigh.xout"]

    # Simulate the operating point and pin impedances
    say("operating point and .ac of the core with its pin loads")
    text = run_ngspice(op_deck(header, netlist, nets_low, nets_high), folder, "hand_op")
    wanted = [alias(net) for net in set(nets_low) | set(nets_high) if net != "0"]
    wanted += ["op_iamp", "op_iamp_boost", "hf_slicer_gain", "hf_rneg", "hf_rneg_boost",
               "hf_gm1", "hf_gm_boost"]
    wanted += [f"{tag}_{level}_z{row}{column}_{part}" for tag in ("lf", "hf")
               for level in ("low", "high") for row in "12" for column in "12"
               for part in ("re", "im")]
    values = parse_figures(text, wanted)
    volts = {net: values[alias(net)] for net in set(nets_low) | set(nets_high) if net != "0"}
    volts["0"] = 0.0

    # Check that both levels sit at the self-biased point
    for instance in ("xlow", "xhigh"):
        offset = volts[f"{instance}.xin"] - volts[f"{instance}.xout"]
        if abs(offset) > SELF_BIAS_TOLERANCE:
            raise HandError(f"{instance}: XIN and XOUT differ by {offset * 1e3:.1f} mV, "
                            "so the core is not at its self-biased point")
    current_amp = values["op_iamp"]
    current_total = values["op_iamp_boost"]
    if current_amp <= 0 or current_total <= current_amp:
        raise HandError("the VSSA currents do not show the amplifier and the boost conducting")

    # Characterise each transistor at its own bias
    chosen = {"m1": core_low["m1"], "m2": core_low["m2"], "m3": core_low["m3"],
              "m1h": core_high["m1"], "m1b": core_high["m1b"],
              "mn": slicer_low["mn"], "mp": slicer_low["mp"]}
    points = {name: bias(device, volts) for name, device in chosen.items()}
    say("square-law characterisation of M1, M2, M3, the boost copy and the slicer inverter")
    inverter = (slicer_low["mn"], slicer_low["mp"], points["mn"]["vg"], points["mp"]["vs"])
    text = run_ngspice(characterise_deck(header, folder,
                                         {name: (chosen[name], points[name]) for name in chosen},
                                         inverter), folder, "hand_char")
    own = parse_figures(text, [f"id_{name}" for name in chosen] + ["inv_out", "inv_gain"])
    shift = own["inv_out"] - points["mn"]["vd"]
    if abs(shift) > INVERTER_TOLERANCE:
        raise HandError(f"the slicer inverter alone sits {shift * 1e3:.0f} mV from its point "
                        "in the circuit")

    # Take branch currents where a branch carries the device alone
    boost_current = current_total - own["id_m1h"]
    if boost_current <= 0:
        raise HandError("no current left for the boost copy")
    currents = {"m1": current_amp, "m2": current_amp, "m3": current_amp, "m1h": own["id_m1h"],
                "m1b": boost_current, "mn": own["id_mn"], "mp": own["id_mp"]}

    # Check that the one-device decks carry the amplifier's branch current
    for name in ("m1", "m2", "m3"):
        if abs(own[f"id_{name}"] / current_amp - 1) > CURRENT_TOLERANCE:
            raise HandError(f"{name} alone carries {own[f'id_{name}'] * 1e6:.1f} uA against "
                            f"{current_amp * 1e6:.1f} uA in VSSA, so its geometry or bias is wrong")

    # Fit the square law of each transistor and apply it at the branch current
    devices = {}
    for name in chosen:
        point = points[name]
        gate_v, gate_i = read_sweep(folder / f"sweep_{name}_gate.txt")
        drain_v, drain_i = read_sweep(folder / f"sweep_{name}_drain.txt")
        sign = point["sign"]
        vgs = [sign * (v - point["vs"]) for v in gate_v]
        vds = [sign * (v - point["vs"]) for v in drain_v]
        ids_gate = [-sign * i for i in gate_i]
        ids_drain = [-sign * i for i in drain_i]
        threshold, beta = square_law(vgs, ids_gate, own[f"id_{name}"])
        lam = channel_modulation(vds, ids_drain, point["vds"])
        current = currents[name]
        width, length = geometry(chosen[name])
        devices[name] = {"vt": threshold, "beta": beta, "lambda": lam, "id": current,
                         "k": beta * length / width,
                         "gm": transconductance(beta, current), "gds": lam * current,
                         "veff": point["vgs"] - threshold,
                         "margin": point["vds"] - (point["vgs"] - threshold)}

    # Compute the amplifier, its load and gain
    m1, m2, m3 = devices["m1"], devices["m2"], devices["m3"]
    load = cascode_resistance(m3["gm"], m2["gds"], m3["gds"])
    gain_amp = common_source_gain(m1["gm"], m1["gds"], 1 / load)

    # Degenerate the boost copies by their switch, read by Ohm's law
    tail = points["m1b"]["vs"]
    switch_resistance = tail / boost_current
    gm_boost_copy = degenerated(devices["m1b"]["gm"], switch_resistance)
    gm_boosted = devices["m1h"]["gm"] + gm_boost_copy

    # Compute the slicer's first inverter
    mn, mp = devices["mn"], devices["mp"]
    gain_slicer = push_pull_gain(mn["gm"], mp["gm"], mn["gds"], mp["gds"])

    # Compute the pin network and negative resistance
    pins = {level: pin_capacitances(**impedance(values, "hf", level)) for level in ("low", "high")}
    low_y = pin_capacitances(**impedance(values, "lf", "low"))
    gain_amp_sim = -(low_y["y21"] / low_y["y22"]).real
    rneg = negative_resistance(m1["gm"], pins["low"]["c1"], pins["low"]["c2"], pins["low"]["c3"])
    rneg_boost = negative_resistance(gm_boosted, pins["high"]["c1"], pins["high"]["c2"],
                                     pins["high"]["c3"])
    gm_peak, rneg_peak = peak_resistance(pins["low"]["c1"], pins["low"]["c2"], pins["low"]["c3"])
    window = gm_window(RNEG_LEAST, pins["low"]["c1"], pins["low"]["c2"], pins["low"]["c3"])
    if window is None:
        raise HandError(f"Rneg never reaches {RNEG_LEAST:g} ohm with these pin capacitances")
    margins = {name: devices[name]["margin"] for name in ("m1", "m2", "m3", "mn", "mp")}
    worst_name, worst = worst_margin(margins)

    # Collect the figures
    figures = {}
    labels = {"m1": "m1", "m2": "m2", "m3": "m3", "m1b": "m1b", "mn": "slicer_n",
              "mp": "slicer_p"}
    for name, label in labels.items():
        device = devices[name]
        figures[f"hand_{label}_id_ua"] = device["id"] * 1e6
        figures[f"hand_{label}_vt_v"] = device["vt"]
        figures[f"hand_{label}_veff_v"] = device["veff"]
        figures[f"hand_{label}_k_ua_v2"] = device["k"] * 1e6
        figures[f"hand_{label}_lambda_per_v"] = device["lambda"]
        figures[f"hand_{label}_gm_ms"] = device["gm"] * 1e3
        figures[f"hand_{label}_gds_us"] = device["gds"] * 1e6
    figures["hand_gm1_ms"] = m1["gm"] * 1e3
    figures["ngspice_gm1_ms"] = values["hf_gm1"] * 1e3
    figures["hand_gm1_ratio"] = ratio(m1["gm"], values["hf_gm1"])
    figures["hand_switch_ohm"] = switch_resistance
    figures["hand_gm_boost_ms"] = gm_boosted * 1e3
    figures["ngspice_gm_boost_ms"] = values["hf_gm_boost"] * 1e3
    figures["hand_gm_boost_ratio"] = ratio(gm_boosted, values["hf_gm_boost"])
    figures["hand_load_ro_mohm"] = load / 1e6
    figures["hand_gain_amp"] = gain_amp
    figures["ngspice_gain_amp"] = gain_amp_sim
    figures["hand_gain_slicer"] = gain_slicer
    figures["ngspice_gain_slicer"] = own["inv_gain"]
    figures["hand_gain_slicer_ratio"] = ratio(gain_slicer, own["inv_gain"])
    figures["ngspice_slicer_gain_mag_16mhz"] = values["hf_slicer_gain"]
    for level, suffix in (("low", ""), ("high", "_boost")):
        for key in ("c1", "c2", "c3"):
            figures[f"ac_{key}{suffix}_pf"] = pins[level][key] * 1e12
        for key in ("g1", "g2", "g3"):
            figures[f"ac_{key}{suffix}_us"] = pins[level][key] * 1e6
    figures["hand_rneg_ohm"] = rneg
    figures["ngspice_rneg_ohm"] = values["hf_rneg"]
    figures["hand_rneg_ratio"] = ratio(rneg, values["hf_rneg"])
    figures["hand_rneg_boost_ohm"] = rneg_boost
    figures["ngspice_rneg_boost_ohm"] = values["hf_rneg_boost"]
    figures["hand_rneg_boost_ratio"] = ratio(rneg_boost, values["hf_rneg_boost"])
    figures["hand_rneg_peak_ohm"] = rneg_peak
    figures["hand_gm_peak_ms"] = gm_peak * 1e3
    figures["hand_gm_least_ms"] = window[0] * 1e3
    figures["hand_gm_most_ms"] = window[1] * 1e3
    figures["hand_sat_margin_v"] = worst
    return figures, labels.get(worst_name, worst_name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand analysis of the core beside ngspice")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise HandError(f"{' and '.join(missing)} not set; run through signoff")
        folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
        say(f"corner {corner}, pin capacitances from the ngspice .ac admittances at 16 MHz")
        figures, worst = analyse(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                 folder)
    except (HandError, OSError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    say(f"least saturation margin in {worst}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
