"""Levels bench of the SDMLp cells: how far the levels on X and X_N stay from the gain -1
points of the inverter that restores each rail.

bolanes/bench.py runs it beside the study bench, once per cell and corner.
"""

import dataclasses
import pathlib
import re
import subprocess

import numpy

from bolanes import schematic, traces
from bolanes.traces import NUMBER

# value of the true rail Y for each Table I function the bench knows
FUNCTIONS = {
    "and2": lambda value: value["A"] & value["B"],
    "or2": lambda value: value["A"] | value["B"],
    "xor2": lambda value: value["A"] ^ value["B"],
    "mux2": lambda value: value["A"] if value["S"] else value["B"],
}

# pass-network output of each rail
RAILS = {"x": "X", "xn": "X_N"}
PROBED = ["X", "X_N", "Z", "Z_N"]

LOAD = "5f"
LEAD_PS = 1000
PHASE_PS = 2000
EDGE_PS = 50
READ_BEFORE_PS = 20
MAX_STEP = "5p"
SWEEP_STEP = "1m"

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                     r"could not find|unknown subckt|too (few|many) parameters", re.I)


class BenchError(Exception):
    """A simulation failed, or a value the bench needs is missing or unreadable."""


@dataclasses.dataclass(frozen=True)
class Level:
    rail: str
    side: str
    history: int
    volts: float
    reading: str = ""


@dataclasses.dataclass(frozen=True)
class Setup:
    cell: str
    function: str
    ports: list
    header: pathlib.Path
    netlist: pathlib.Path
    probed: pathlib.Path
    folder: pathlib.Path


# netlist

def subcircuit(text, cell):
    """Ports and body lines of `.subckt CELL`, with continuation lines joined."""
    lines = re.sub(r"\n[ \t]*\+", " ", text).split("\n")
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            break
    else:
        raise BenchError(f"the netlist has no .subckt {cell}")
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
            return words[2:], [line for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    raise BenchError(f".subckt {cell} has no .ends")


def probed_subcircuit(text, cell):
    """A copy of the cell named CELL_probed, with the probed nets added to its ports."""
    ports, body = subcircuit(text, cell)
    nets = {word.lower() for line in body for word in line.split()[1:] if "=" not in word}
    if missing := [net for net in PROBED if net.lower() not in nets]:
        raise BenchError(f"{cell} has no net {', '.join(missing)}, so its levels can't be probed")
    name = f"{cell}_probed"
    return ports, "\n".join([f".subckt {name} {' '.join(ports + PROBED)}", *body, f".ends {name}", ""])


def prepare(cell, header, netlist, folder):
    known = [name for name, function in schematic.CELLS.items() if function in FUNCTIONS]
    if cell not in known:
        raise BenchError(f"the levels bench knows no cell {cell}; it knows {', '.join(known)}")
    header, netlist, folder = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve(), pathlib.Path(folder).resolve()
    if not header.is_file():
        raise BenchError(f"no header {header}")
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"can't read the netlist: {error}") from None
    ports, copy = probed_subcircuit(text, cell)
    folder.mkdir(parents=True, exist_ok=True)
    probed = folder / f"{cell}_probed.spice"
    probed.write_text(copy)
    return Setup(cell, schematic.CELLS[cell], ports, header, netlist, probed, folder)


def inputs(function):
    return [port for port in schematic.ports(function) if port not in ("Y", "Y_N", "VDD", "VSS") and not port.endswith("_N")]


def instance(setup, nodes):
    """The instance line, each port on the node that `nodes` gives for it."""
    named = []
    for port in setup.ports + PROBED:
        if port.upper() not in nodes:
            raise BenchError(f"the bench has nothing to connect to port {port} of {setup.cell}")
        named.append(nodes[port.upper()])
    return f"Xcell {' '.join(named)} {setup.cell}_probed"


# ngspice

def simulate(deck, folder):
    """Run a deck in its own folder and return what ngspice printed on stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    if failed := [line.strip() for line in (done.stdout + done.stderr).split("\n") if FAILURE.search(line)]:
        raise BenchError(f"ngspice: {failed[0]}; see {folder / 'ngspice.log'}")
    return done.stdout


def read_measures(text, names):
    """{name: value} for the `name = value` lines of the measures named, each one required."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\w+)\s*=\s*(.*)$", line)
        if not match or match[1].lower() not in names:
            continue
        value = match[2].split()[0] if match[2].split() else ""
        if not NUMBER.fullmatch(value):
            raise BenchError(f"unreadable value in ngspice output: {line.strip()!r}")
        if found.setdefault(match[1].lower(), float(value)) != float(value):
            raise BenchError(f"ngspice printed {match[1]} twice with different values")
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"ngspice printed no value for {', '.join(missing[:4])}" + " and more" * (len(missing) > 4))
    return found


def read_table(text, columns):
    """Rows of floats from a wrdata file whose header names the columns."""
    try:
        table = traces.read(text, columns)
    except traces.TraceError as error:
        raise BenchError(str(error)) from None
    return numpy.column_stack([table[column.lower()] for column in columns]).tolist()


# INV1 transfer

def gain_points(xs, zs):
    """(vil, vih): the first point where dz/dx falls through -1 and the last where it rises back.

    The slope of each step is taken at its midpoint, and the points are interpolated between
    midpoints, so a curve whose slope varies linearly gives them exactly.
    """
    if len(xs) != len(zs) or len(xs) < 3 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise BenchError("a transfer curve needs three or more points in increasing order")
    middles = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    gains = [(z1 - z0) / (x1 - x0) for x0, x1, z0, z1 in zip(xs, xs[1:], zs, zs[1:])]
    falls, rises = [], []
    for m0, m1, g0, g1 in zip(middles, middles[1:], gains, gains[1:]):
        if g0 > -1 >= g1 or g0 <= -1 < g1:
            (falls if g1 <= -1 else rises).append(m0 + (m1 - m0) * (-1 - g0) / (g1 - g0))
    if not falls or not rises or rises[-1] <= falls[0]:
        raise BenchError(f"the transfer curve never passes through gain -1 and back (steepest gain {min(gains):.3f})")
    return falls[0], rises[-1]


def inverter_points(setup):
    """{rail: (vil, vih)} of each rail's INV1, its input forced while the cell's inputs stay in the spacer."""
    nodes = {port: "0" for name in inputs(setup.function) for port in (name, f"{name}_N")}
    nodes |= {"Y": "y", "Y_N": "y_n", "VDD": "vdd", "VSS": "0", "X": "xin", "X_N": "xin", "Z": "z", "Z_N": "z_n"}
    deck = "\n".join([
        f"* INV1 transfer of {setup.cell}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{setup.probed}"',
        "VDD vdd 0 {vdd}",
        "VX xin 0 0",
        instance(setup, nodes),
        f".dc VX 0 {{vdd}} {SWEEP_STEP}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        "wrdata transfer.txt v(z) v(z_n)",
        ".endc",
        ".end",
        "",
    ])
    folder = setup.folder / "dc"
    simulate(deck, folder)
    try:
        text = (folder / "transfer.txt").read_text()
    except OSError:
        raise BenchError(f"ngspice wrote no transfer table; see {folder / 'ngspice.log'}") from None
    rows = read_table(text, ["v-sweep", "v(z)", "v(z_n)"])
    xs = [row[0] for row in rows]
    return {"x": gain_points(xs, [row[1] for row in rows]), "xn": gain_points(xs, [row[2] for row in rows])}


# rail levels

def every_ordered_pair(count):
    """Values 0 .. count-1 in an order where each ordered pair, repeats included, follows once."""
    sequence = []
    for first in range(count):
        sequence.append(first)
        for second in range(first + 1, count):
            sequence += [first, second]
    return sequence + sequence[:1]


def evaluations(function):
    """The input values of each evaluation, and the value of the true rail Y after it."""
    names = inputs(function)
    values = [{name: (index >> bit) & 1 for bit, name in enumerate(names)} for index in every_ordered_pair(2 ** len(names))]
    return values, [FUNCTIONS[function](value) for value in values]


def rail_values(outputs):
    return {"x": list(outputs), "xn": [1 - value for value in outputs]}


def readings(outputs):
    """(measure name, rail, side, history, evaluation, phases) for each level the bench reads,
    at the end of the evaluation (one phase) or of the spacer after it (two phases).

    The first evaluation has no history, so only the spacer after it is read.
    """
    found = []
    for rail, values in rail_values(outputs).items():
        for index, value in enumerate(values):
            if index:
                found.append((f"{rail}_e{index}", rail, "high" if value else "low", values[index - 1], index, 1))
            found.append((f"{rail}_s{index}", rail, "low", value, index, 2))
    return found


def levels_from(outputs, measured):
    return [Level(rail, side, history, measured[name], name) for name, rail, side, history, *_ in readings(outputs)]


def source(node, times, pattern):
    """A PWL source that rises in each evaluation where pattern holds and falls in the following spacer."""
    points = ["0 0"]
    for start, high in zip(times, pattern):
        if high:
            points += [f"{start}p 0", f"{start + EDGE_PS}p {{vdd}}", f"{start + PHASE_PS}p {{vdd}}", f"{start + PHASE_PS + EDGE_PS}p 0"]
    lines = [f"V{node} {node} 0 PWL("]
    lines += [f"+ {' '.join(points[n:n + 8])}" for n in range(0, len(points), 8)]
    return "\n".join(lines) + "\n+ )"


def rail_levels(setup):
    """Every level of X and X_N, read at the end of each evaluation and each spacer."""
    values, outputs = evaluations(setup.function)
    starts = [LEAD_PS + 2 * PHASE_PS * index for index in range(len(values))]
    nodes = {"Y": "y", "Y_N": "y_n", "VDD": "vdd", "VSS": "0", "X": "x", "X_N": "x_n", "Z": "z", "Z_N": "z_n"}
    sources = []
    for name in inputs(setup.function):
        nodes |= {name: name.lower(), f"{name}_N": f"{name.lower()}_n"}
        sources.append(source(name.lower(), starts, [value[name] for value in values]))
        sources.append(source(f"{name.lower()}_n", starts, [1 - value[name] for value in values]))
    measures = []
    for name, rail, _, _, index, phases in readings(outputs):
        end = starts[index] + PHASE_PS * phases - READ_BEFORE_PS
        measures.append(f".meas tran {name} FIND v({RAILS[rail].lower()}) AT={end}p")
    stop = starts[-1] + 2 * PHASE_PS
    deck = "\n".join([
        f"* rail levels of {setup.cell}",
        f'.include "{setup.header}"',
        f'.include "{setup.netlist}"',
        f'.include "{setup.probed}"',
        "VDD vdd 0 {vdd}",
        *sources,
        instance(setup, nodes),
        f"CY y 0 {LOAD}",
        f"CY_N y_n 0 {LOAD}",
        f".tran {MAX_STEP} {stop}p 0 {MAX_STEP}",
        *measures,
        ".control",
        "set num_threads=1",
        "run",
        ".endc",
        ".end",
        "",
    ])
    text = simulate(deck, setup.folder / "tran")
    return levels_from(outputs, read_measures(text, [name for name, *_ in readings(outputs)]))


# margin

def margins(levels, points):
    """(margin in mV, level) for each level, against the gain -1 points of its own rail."""
    found = []
    for level in levels:
        vil, vih = points[level.rail]
        found.append((1000 * (level.volts - vih if level.side == "high" else vil - level.volts), level))
    return found


def figures(levels, points):
    for rail in RAILS:
        for side in ("high", "low"):
            if not any(level.rail == rail and level.side == side for level in levels):
                raise BenchError(f"no {side} level on rail {RAILS[rail]}")
    every = margins(levels, points)
    margin, worst = min(every, key=lambda pair: pair[0])
    result = {
        "margin_mv": margin,
        "margin_low_mv": min(value for value, level in every if level.side == "low"),
        "margin_high_mv": min(value for value, level in every if level.side == "high"),
    }
    for rail in RAILS:
        result[f"{rail}_high_v"] = min(level.volts for level in levels if level.rail == rail and level.side == "high")
        result[f"{rail}_low_v"] = max(level.volts for level in levels if level.rail == rail and level.side == "low")
    result["inv1_vil_v"], result["inv1_vih_v"] = points["x"]
    result["inv1n_vil_v"], result["inv1n_vih_v"] = points["xn"]
    result["worst_on_xn"] = int(worst.rail == "xn")
    result["worst_after_one"] = worst.history
    return result


def spacer_levels(levels):
    """Highest spacer level of each rail after a 1 and lowest after a 0, read from the spacer readings."""
    result = {}
    for rail in RAILS:
        for history, name, pick in ((1, "one", max), (0, "zero", min)):
            found = [level.volts for level in levels if level.rail == rail and level.reading.startswith(f"{rail}_s")
                     and level.history == history]
            if not found:
                raise BenchError(f"rail {RAILS[rail]} is never read in the spacer after a {history}")
            result[f"{rail}_spacer_after_{name}_v"] = pick(found)
    return result


def report(levels, points, path):
    lines = [f"{'reading':8} {'rail':4} {'side':4} {'after':5} {'volts':>8} {'margin_mv':>10}"]
    for margin, level in margins(levels, points):
        lines.append(f"{level.reading:8} {RAILS[level.rail]:4} {level.side:4} {level.history:5} {level.volts:8.4f} {margin:10.2f}")
    lines += [f"INV1 on {RAILS[rail]}: gain -1 at {vil:.4f} V and {vih:.4f} V" for rail, (vil, vih) in points.items()]
    path.write_text("\n".join(lines) + "\n")


def measure(cell, header, netlist, folder):
    setup = prepare(cell, header, netlist, folder)
    points = inverter_points(setup)
    found = rail_levels(setup)
    report(found, points, setup.folder / "levels.log")
    return figures(found, points) | spacer_levels(found)
