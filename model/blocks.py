"""Block runs for the model"""

import bisect
import cmath
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
FATAL = ("run simulation(s) aborted", "timestep too small", "no such vector",
         "error on line", "circuit not parsed", "doanalyses:")


class BlockError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    # Read a SPICE value with its scale suffix
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


def read_figures(text, names, source="run"):
    # Collect every value printed under each name; each must appear
    values = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in values:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{source}: {match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise BlockError(f"{source}: {match.group(1)} is {match.group(2)}")
            values[match.group(1)].append(value)
    missing = [name for name in names if not values[name]]
    if missing:
        raise BlockError(f"{source}: no {', '.join(missing)}")
    return values


def one_figure(values, name):
    if len(values[name]) != 1:
        raise BlockError(f"{name} printed {len(values[name])} times")
    return values[name][0]


def subckt_names(path):
    names = set()
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    return names


def compose_deck(template, header, netlist, params=None):
    # Put the corner's header and cells in front of a deck
    # As signoff does for plain decks, an include that defines a cell of the
    # netlist is dropped, so the configured netlist is the one simulated.
    cells = subckt_names(netlist)
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BlockError(f"{template} is empty")
    params = dict(params or {})
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", ROOT)
        words = line.split()
        if words and words[0].lower() == ".include":
            path = words[1].strip('"')
            if not os.path.isfile(path):
                raise BlockError(f"{template} includes missing {path}")
            if subckt_names(path) & cells:
                continue
        elif words and words[0].lower() == ".param" and params:
            fields = []
            for word in words[1:]:
                name, _, value = word.partition("=")
                if name in params:
                    value = repr(params.pop(name))
                fields.append(f"{name}={value}")
            line = ".param " + " ".join(fields)
        body.append(line)
    if params:
        raise BlockError(f"{template} has no .param {', '.join(params)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(name, deck, work_dir):
    # Run one deck in batch mode and return what it printed
    deck_path = os.path.join(work_dir, f"{name}.sp")
    log_path = os.path.join(work_dir, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    log(f"{name}: running ngspice")
    start_cpu = child_cpu_seconds()
    start_wall = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work_dir,
                            capture_output=True, text=True)
    log(f"{name}: {child_cpu_seconds() - start_cpu:.1f} s of CPU, "
        f"{time.monotonic() - start_wall:.1f} s of wall time")
    text = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if any(marker in line.lower() for marker in FATAL):
            raise BlockError(f"{name}: {line.strip()} (see {log_path})")
    return text


def crystal(board):
    # Read the bench crystal's arm and shunt from the board file
    parts = {}
    inside = False
    with open(board) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 3 and words[0].lower() == ".subckt":
                inside = words[1].lower() == "crystal"
            elif words and words[0].lower() == ".ends":
                inside = False
            elif inside and len(words) >= 4 and words[0].lower() in ("rm", "lm", "cm", "c0"):
                parts[words[0].lower()] = spice_number(words[3])
    missing = [name for name in ("rm", "lm", "cm", "c0") if name not in parts]
    if missing:
        raise BlockError(f"{board}: crystal has no {', '.join(missing)}")
    return parts


def two_port(z11, z12, z21, z22, freq):
    # Split the pin admittances into the Pierce stage's elements
    det = z11 * z22 - z12 * z21
    if abs(det) == 0:
        raise BlockError("singular impedance matrix")
    y11, y12, y21, y22 = z22 / det, -z12 / det, -z21 / det, z11 / det
    w = 2 * math.pi * freq
    feed = -y12
    return {
        "gm": (y21 - y12).real,
        "c1": (y11 + y12).imag / w,
        "c2": (y22 + y12).imag / w,
        "c3": feed.imag / w,
        "g1": (y11 + y12).real,
        "g2": (y22 + y12).real,
        "gf": feed.real,
    }


def pierce_rneg(gm, c1, c2, c3, freq):
    # Three-capacitor negative resistance
    w = 2 * math.pi * freq
    total = c1 * c2 + c1 * c3 + c2 * c3
    return gm * c1 * c2 / ((gm * c3) ** 2 + (w * total) ** 2)


def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect.bisect_right(xs, x)
    t = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + t * (ys[k] - ys[k - 1])


def swing_grid(table, level, count):
    # Arrange the fixtures' sweeps as a grid over bias and swing
    # Each fixture holds one bias, read as its XIN at zero swing.
    swings = table["u"]
    if any(b <= a for a, b in zip(swings, swings[1:])):
        raise BlockError("the swing sweep does not rise")
    biases = [interpolate(swings, table[f"x_{level}_{k}"], 0.0) for k in range(count)]
    if any(b <= a for a, b in zip(biases, biases[1:])):
        raise BlockError(f"the {level} fixtures' biases do not rise: {biases}")
    currents = [table[f"i_{level}_{k}"] for k in range(count)]
    return biases, swings, currents


def grid_current(grid, x, y):
    # Bilinear current at a point, held at the grid's edge beyond it
    xs, ys, currents = grid
    x = min(max(x, xs[0]), xs[-1])
    y = min(max(y, ys[0]), ys[-1])
    i = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    j = min(max(bisect.bisect_right(ys, y) - 1, 0), len(ys) - 2)
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    low = currents[i][j] + tx * (currents[i + 1][j] - currents[i][j])
    high = currents[i][j + 1] + tx * (currents[i + 1][j + 1] - currents[i][j + 1])
    return low + ty * (high - low)


def harmonics(grid, bias, amplitude, points=128):
    # Mean and fundamental of the core's current under the Pierce swing
    mean = 0.0
    first = 0.0
    for k in range(points):
        phase = math.cos(2 * math.pi * k / points)
        current = grid_current(grid, bias, amplitude * phase)
        mean += current
        first += current * phase
    return mean / points, 2 * first / points


def describing_gain(grid, amplitude):
    # Fundamental transconductance at a swing, with no mean current
    # Rf ties both pins' mean to one bias, and C2 passes no DC, so the bias
    # settles where the core's mean current at XOUT is zero.
    xs = grid[0]
    low, high = xs[0], xs[-1]
    if harmonics(grid, low, amplitude)[0] > 0 or harmonics(grid, high, amplitude)[0] < 0:
        raise BlockError(f"no bias gives zero mean current at {amplitude} V")
    for _ in range(50):
        middle = (low + high) / 2
        if harmonics(grid, middle, amplitude)[0] < 0:
            low = middle
        else:
            high = middle
    return harmonics(grid, (low + high) / 2, amplitude)[1] / amplitude


def knee_amplitude(grid, largest=0.85):
    # Swing at which gm falls to half, as the model's knee
    # The model's factor 1 / sqrt(1 + (A / knee)^2) is one half at A = knee sqrt(3).
    small = describing_gain(grid, 1e-3)
    if small <= 0:
        raise BlockError("the core's current does not rise with XIN")
    low = 1e-3
    high = None
    amplitude = low
    while amplitude < largest:
        amplitude *= 1.25
        if describing_gain(grid, amplitude) / small < 0.5:
            high = amplitude
            break
        low = amplitude
    if high is None:
        raise BlockError(f"gm does not fall to half below {largest} V")
    for _ in range(30):
        middle = (low + high) / 2
        if describing_gain(grid, middle) / small < 0.5:
            high = middle
        else:
            low = middle
    return (low + high) / 2 / math.sqrt(3), small


def read_table(path, columns):
    # Read an ngspice wrdata table with its names line
    if not os.path.isfile(path):
        raise BlockError(f"missing {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise BlockError(f"{path} is empty")
    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise BlockError(f"{path} has no {', '.join(missing)}")
    table = {name: [] for name in columns}
    for row in lines[1:]:
        if len(row) != len(names):
            raise BlockError(f"{path}: row of {len(row)} fields, expected {len(names)}")
        for name in columns:
            try:
                table[name].append(float(row[names.index(name)]))
            except ValueError:
                raise BlockError(f"{path}: {row[names.index(name)]!r} is not a number")
    if len(table[columns[0]]) < 10:
        raise BlockError(f"{path}: only {len(table[columns[0]])} rows")
    return table
