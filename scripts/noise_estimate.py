#!/usr/bin/env python3
# Edge jitter and phase-noise floor from the noise bench

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hand_analysis import TOKEN, join_lines, read_subckts  # noqa: E402

FREQUENCY = 16e6
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$")
TOTAL = re.compile(r"^\s*(inoise_total\S*)\s*=\s*(\S+)\s*$")
DECK_FIGURES = ("op_ok", "slicer_gain", "noise_input_total_v", "noise_release_amp_v",
                "noise_settled_amp_v", "noise_band_low_hz", "noise_band_high_hz")


class NoiseError(Exception):
    pass


def say(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def real(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{where}: not finite: {text!r}")
    return value


# Read the deck's output

def read_deck_figures(text):
    """Take each figure the deck echoes; each must be printed once, as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in DECK_FIGURES:
            if match.group(1) in found:
                raise NoiseError(f"run.log: {match.group(1)} printed twice")
            found[match.group(1)] = real(match.group(2), f"run.log: {match.group(1)}")
    missing = [name for name in DECK_FIGURES if name not in found]
    if missing:
        raise NoiseError(f"run.log: no {', '.join(missing)}")
    return found


def read_totals(text):
    totals = {}
    for line in text.splitlines():
        match = TOTAL.match(line)
        if match:
            totals[match.group(1)] = real(match.group(2), f"noise_totals.txt: {match.group(1)}")
    if "inoise_total" not in totals:
        raise NoiseError("noise_totals.txt: no inoise_total")
    return totals


def device_totals(totals):
    """Keep each device's total, the names that its own sources extend."""
    names = sorted(totals)
    devices = {}
    for name in names:
        if name == "inoise_total":
            continue
        if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names
               if other != name):
            devices[name] = totals[name]
    if not devices:
        raise NoiseError("noise_totals.txt: no device totals (was the summary asked for?)")
    return devices


# Find M1 and Rf in the netlist

def leaves(subckts, name, nets, prefix):
    """List the kit devices below one instance with their nets."""
    if name not in subckts:
        raise NoiseError(f"subcircuit {name} is not in the netlist")
    cell = subckts[name]
    found = []
    for line in cell["lines"]:
        if line[0] not in "Xx":
            continue
        positional = [token for token in TOKEN.findall(line) if "=" not in token]
        model = positional[-1].lower()
        path = f"{prefix}.{positional[0].lower()}"
        inner = []
        for net in positional[1:-1]:
            net = net.lower()
            inner.append(nets[cell["ports"].index(net)] if net in cell["ports"]
                         else f"{prefix}.{net}")
        if model.startswith("sky130_fd_pr__"):
            found.append({"path": path, "model": model, "nets": inner})
        elif model in subckts:
            found += leaves(subckts, model, inner, path)
    return found


def top_instances(text):
    inside = False
    lines = []
    for line in join_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head.startswith("x"):
            lines.append(line)
    return lines


def find_m1_rf(text, core="xcore"):
    """Pick M1 (nfet, XOUT to VSSA, gate XIN) and Rf (res_high_po, XOUT to XIN)."""
    subckts = read_subckts(text)
    for line in top_instances(text):
        positional = [token for token in TOKEN.findall(line) if "=" not in token]
        if positional[0].lower() == core:
            nets = [net.lower() for net in positional[1:-1]]
            devices = leaves(subckts, positional[-1].lower(), nets, core)
            break
    else:
        raise NoiseError(f"no instance {core} at the top of the deck")
    m1 = [device for device in devices if device["model"].startswith("sky130_fd_pr__nfet_")
          and device["nets"][:3] == ["xout", "xin", "vssa"]]
    rf = [device for device in devices if device["model"].startswith("sky130_fd_pr__res_high_po")
          and set(device["nets"][:2]) == {"xout", "xin"}]
    if len(m1) != 1 or len(rf) != 1:
        raise NoiseError(f"expected one M1 and one Rf in {core}, found {len(m1)} and {len(rf)}")
    return m1[0]["path"], rf[0]["path"]


def share(devices, path):
    """Root-sum-square of the device totals at or below one instance."""
    parts = [value for name, value in devices.items() if f".{path}." in name]
    if not parts:
        raise NoiseError(f"no noise total for {path}")
    return math.sqrt(sum(value ** 2 for value in parts))


# Estimates

def edge_jitter(noise_v, amplitude, frequency=FREQUENCY):
    """RMS edge displacement of a sine of this amplitude under this noise at its crossing."""
    if amplitude <= 0:
        raise NoiseError(f"amplitude {amplitude} V is not positive")
    return noise_v / (2 * math.pi * frequency * amplitude)


def phase_noise_floor(jitter_s, frequency=FREQUENCY):
    """Phase-noise floor in dBc/Hz of edges with white, independent timing errors.

    Sampled once a period, the phase error spreads its variance over 0 to f0/2, so
    L = (2 pi f0 sigma)^2 / f0.
    """
    if jitter_s <= 0:
        raise NoiseError(f"jitter {jitter_s} s is not positive")
    return 10 * math.log10((2 * math.pi * frequency * jitter_s) ** 2 / frequency)


def estimate(folder):
    folder = Path(folder)
    texts = {}
    for name in ("run.log", "run.sp", "noise_totals.txt"):
        path = folder / name
        if not path.is_file():
            raise NoiseError(f"missing {path}")
        texts[name] = path.read_text(errors="replace")
    cells = folder / "cells.spice"
    netlist = texts["run.sp"] + ("\n" + cells.read_text() if cells.is_file() else "")

    deck = read_deck_figures(texts["run.log"])
    if deck["op_ok"] != 1:
        raise NoiseError("the operating point is not the self-biased one (op_ok = 0)")
    if deck["slicer_gain"] <= 1:
        raise NoiseError(f"slicer gain {deck['slicer_gain']} is not above 1")
    totals = read_totals(texts["noise_totals.txt"])
    noise_v = totals["inoise_total"]
    if abs(noise_v / deck["noise_input_total_v"] - 1) > 1e-3:
        raise NoiseError(f"noise_totals.txt gives {noise_v:.4g} V, the deck printed "
                         f"{deck['noise_input_total_v']:.4g} V")
    devices = device_totals(totals)

    # Check that the device totals make up the total
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / noise_v - 1) > 0.01:
        raise NoiseError(f"device totals give {summed:.4g} V against inoise_total {noise_v:.4g} V")
    m1, rf = find_m1_rf(netlist)
    say(f"M1 is {m1}, Rf is {rf}")

    settled = edge_jitter(noise_v, deck["noise_settled_amp_v"])
    figures = {
        "noise_input_uv": noise_v * 1e6,
        "noise_m1_uv": share(devices, m1) * 1e6,
        "noise_rf_uv": share(devices, rf) * 1e6,
        "noise_core_uv": share(devices, "xcore") * 1e6,
        "noise_slicer_uv": share(devices, "xslicer") * 1e6,
        "jitter_release_ps": edge_jitter(noise_v, deck["noise_release_amp_v"]) * 1e12,
        "jitter_settled_ps": settled * 1e12,
        "phase_noise_floor_dbc_hz": phase_noise_floor(settled),
    }
    for name in ("noise_m1_uv", "noise_rf_uv"):
        if not figures[name] > 0:
            raise NoiseError(f"{name} is {figures[name]}, so that device makes no noise")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge jitter and phase-noise floor from .noise")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="the noise bench's run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        say("error: no run folder (give --dir or run under signoff)")
        return 1
    try:
        say(f"reading {args.dir}")
        figures = estimate(args.dir)
    except (OSError, NoiseError) as error:
        say(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
