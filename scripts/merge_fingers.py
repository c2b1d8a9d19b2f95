"""Merge the parallel fingers of an extracted netlist into multiplied devices."""

import argparse
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


def parse_params(words):
    params = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"expected name=value, got {word!r}")
        name, value = word.split("=", 1)
        params[name.lower()] = value
    return params


def number(text):
    scale = {"k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = match.groups()
    return float(value) * scale.get(suffix.lower(), 1.0) if suffix else float(value)


def merge(lines):
    """Return the netlist with parallel MOS fingers merged, and the counts before and after."""
    # Join continuation lines
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    if not any(line.lower().startswith(".subckt") for line in joined):
        raise ValueError("no .subckt in the netlist")

    # Group fingers by model, gate, bulk, the drain and source pair, width and length
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in joined:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and MOS.match(words[5]):
            name, drain, gate, source, bulk, model = words[:6]
            params = parse_params(words[6:])
            for key in ("w", "l"):
                if key not in params:
                    raise ValueError(f"{name}: no {key}")
            key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                               "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "params": params}
                order.append(key)
                out.append(key)
            group = groups[key]
            swapped = drain != group["drain"]
            for side, other in (("ad", "as"), ("pd", "ps")):
                mine, theirs = (other, side) if swapped else (side, other)
                group[side] += number(params.get(mine, "0"))
                group[other] += number(params.get(theirs, "0"))
            group["count"] += 1
            fingers += 1
        else:
            out.append(line)

    # Write each group as one device carrying its finger count
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            n = group["count"]
            each = {side: group[side] / n for side in ("ad", "as", "pd", "ps")}
            model, gate, bulk = item[0], item[1], item[2]
            text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                        f"ad={each['ad']:.6g} pd={each['pd']:.6g} as={each['as']:.6g} ps={each['ps']:.6g} "
                        f"w={item[4]} l={item[5]} mult={n} m={n}")
        else:
            text.append(item)
    return text, fingers, len(order)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    with open(args.netlist) as handle:
        try:
            text, fingers, devices = merge(handle.readlines())
        except ValueError as error:
            sys.exit(f"{args.netlist}: {error}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"merge_fingers: {fingers} MOS fingers into {devices} devices, wrote {args.output}")


if __name__ == "__main__":
    main()
