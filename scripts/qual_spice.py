#!/usr/bin/env python3
"""Gate netlist to transistor-level SPICE."""

import argparse
import os
import re
import sys

DEFAULT_PORTS = ["VDD", "VSS", "SCLK", "QUAL", "PD", "STOP", "CLK_OUT", "READY", "BOOST", "PD_A"]
POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
RAILS = {"VDD", "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}

TOKEN = re.compile(r"""
    \\(?P<escaped>\S+)\s?          # escaped identifier
  | (?P<constant>\d+'[bhd][0-9a-fA-FxXzZ]+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<symbol>[()\[\]{},;.:=\#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def log(message):
    print(f"qual_spice: {message}", file=sys.stderr)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected text at line {line}: {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        tokens.append(("word" if kind == "escaped" else kind, value))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset]
        return (None, None)

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early")
        token = self.tokens[self.index]
        if expected is not None and token[1] != expected:
            raise NetlistError(f"expected {expected!r}, found {token[1]!r}")
        self.index += 1
        return token

    def name(self):
        kind, value = self.take()
        if kind != "word":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def skip_range(self):
        if self.peek()[1] == "[":
            while self.take()[1] != "]":
                pass

    def signal(self):
        # Return one bit: a name, a bit of a vector or a constant
        kind, value = self.peek()
        if kind == "constant":
            self.take()
            if value not in CONSTANTS:
                raise NetlistError(f"constant {value} is not a single known bit")
            return CONSTANTS[value]
        if value == "{":
            raise NetlistError("concatenations are not supported on a cell pin")
        name = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.take()
            if bit[0] != "number":
                raise NetlistError(f"bad bit select on {name}")
            self.take("]")
            name = f"{name}[{bit[1]}]"
        return name


def parse_module(text, top):
    parser = Parser(tokenize(text))
    while parser.peek()[0] is not None:
        if parser.take()[1] != "module":
            continue
        name = parser.name()
        ports = []
        parser.take("(")
        while parser.peek()[1] != ")":
            ports.append(parser.name())
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        if name != top:
            while parser.take()[1] != "endmodule":
                pass
            continue
        return name, ports, parse_body(parser)
    raise NetlistError(f"module {top} not found")


def parse_body(parser):
    instances = []
    assigns = []
    while True:
        kind, value = parser.take()
        if value == "endmodule":
            return instances, assigns
        if value in ("input", "output", "inout", "wire"):
            while parser.take()[1] != ";":
                pass
        elif value == "assign":
            left = parser.signal()
            parser.take("=")
            right = parser.signal()
            parser.take(";")
            assigns.append((left, right))
        elif kind == "word":
            cell = value
            if parser.peek()[1] == "#":
                raise NetlistError(f"parameters on {cell} are not supported")
            instance = parser.name()
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                parser.take(".")
                pin = parser.name()
                parser.take("(")
                if parser.peek()[1] == ")":
                    net = None
                else:
                    net = parser.signal()
                parser.take(")")
                if pin in pins:
                    raise NetlistError(f"pin {pin} of {instance} given twice")
                pins[pin] = net
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"unexpected {value!r} in module body")


def read_kit_cells(path):
    # Return each subckt's ports and its transistor count
    ports = {}
    devices = {}
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    current = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            current = fields[1]
            ports[current] = fields[2:]
            devices[current] = 0
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xm" and "fet" in line:
            devices[current] += 1
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports, devices


def spice_name(net):
    name = re.sub(r"\[(\d+)\]", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve_assigns(assigns, module_ports):
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in assigns:
        left, right = root(left), root(right)
        if left == right:
            continue
        fixed = [net for net in (left, right) if net in module_ports or net in RAILS]
        if len(fixed) == 2:
            raise NetlistError(f"assign joins {left} and {right}, which SPICE can't merge")
        if fixed and fixed[0] == left:
            alias[right] = left
        else:
            alias[left] = right
    return root


def write_spice(netlist_path, kit_path, top, ports):
    with open(netlist_path) as handle:
        text = handle.read()
    name, module_ports, (instances, assigns) = parse_module(text, top)
    log(f"read {len(instances)} cells of {name} from {netlist_path}")

    # Check ports against the requested order
    signal_ports = [port for port in ports if port not in RAILS]
    if sorted(signal_ports) != sorted(module_ports) or not RAILS <= set(ports):
        raise NetlistError(f"ports {module_ports} don't match the requested {ports}")

    kit_ports, kit_devices = read_kit_cells(kit_path)
    root = resolve_assigns(assigns, set(module_ports))

    # Map every net to one SPICE name
    names = {}

    def node(net):
        net = root(net)
        if net in RAILS:
            return net
        spice = spice_name(net)
        if spice in RAILS or names.setdefault(spice, net) != net:
            raise NetlistError(f"nets {names.get(spice)} and {net} both map to {spice}")
        return spice

    # Write one line per cell, pins in the kit's order
    lines = [f".subckt {top} {' '.join(ports)}"]
    instance_names = set()
    for cell, instance, pins in instances:
        if cell not in kit_ports:
            raise NetlistError(f"cell {cell} of {instance} is not in {kit_path}")
        unknown = set(pins) - set(kit_ports[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has no pin {sorted(unknown)[0]}")
        label = "X" + spice_name(instance)
        if label in instance_names:
            raise NetlistError(f"instance name {label} appears twice")
        instance_names.add(label)
        nodes = []
        for pin in kit_ports[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pins.get(pin) is None:
                nodes.append(f"{spice_name(instance)}_{pin}_open")
                log(f"{instance} ({cell}) pin {pin} left open")
            else:
                nodes.append(node(pins[pin]))
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    transistors = sum(kit_devices[cell] for cell, _, _ in instances)
    return lines, len(instances), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="structural Verilog from Yosys")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", default="xo_qual")
    parser.add_argument("--ports", nargs="+", default=DEFAULT_PORTS)
    parser.add_argument("--kit-spice", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args(argv)

    try:
        lines, count, transistors = write_spice(args.netlist, args.kit_spice, args.top, args.ports)
    except (OSError, NetlistError) as error:
        log(f"error: {error}")
        return 1

    title = f"* {args.top} from {os.path.basename(args.netlist)}"
    with open(args.output, "w") as handle:
        handle.write("\n".join([title] + lines) + "\n")
    log(f"wrote {count} cells, {transistors} transistors, to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
