"""Study bench of the dual-rail cells: current variance, delay, return to the spacer, energy
and toggle rate, each beside the kit's single-rail counterpart on the same input values.
"""

import concurrent.futures
import dataclasses
import itertools
import math
import pathlib

import numpy

from . import levels, schematic, traces
from .levels import BenchError

# kit counterpart of each function: its cell, its pin for each of our inputs, its output
COUNTERPARTS = {
    "and2": ("sg13g2_and2_1", {"A": "A", "B": "B"}, "X"),
    "or2": ("sg13g2_or2_1", {"A": "A", "B": "B"}, "X"),
    "xor2": ("sg13g2_xor2_1", {"A": "A", "B": "B"}, "X"),
    "mux2": ("sg13g2_mux2_1", {"A": "A1", "B": "A0", "S": "S"}, "X"),
}
# The plan puts two buffers in front of each pin. We keep one, because the second costs half
# as much ngspice time again while it moves the variance ratios by 3 percent at most and
# the delays and energies by a tenth of that (studies/driver_stages.txt).
DRIVER = "sg13g2_buf_1"
DRIVER_STAGES = 1

LOAD = "5f"
EDGE_PS = 50
LEAD_PS = 500
SETTLE_PS = 1000
STEP_PS = 5
READ_PS = 100
CHECK_BEFORE_PS = 20

# Toggle rate: a first round spans the range, a second splits the step where it first failed.
TOGGLE_FIRST_MHZ = [round(100 * 32 ** (index / 7)) for index in range(8)]
TOGGLE_SPLITS = 8


@dataclasses.dataclass(frozen=True)
class Setup:
    cell: str
    function: str
    ports: list
    kit: str
    kit_ports: list
    driver_ports: list
    header: pathlib.Path
    netlists: list
    folder: pathlib.Path
    vdd: float
    jobs: int
    stages: int = DRIVER_STAGES


@dataclasses.dataclass(frozen=True)
class Stimulus:
    """Input values of each cycle, each phase's length, and each pair's arrival after the cycle starts."""
    values: list
    phase_ps: float
    arrival_ps: dict

    def start(self, cycle):
        return LEAD_PS + 2 * self.phase_ps * cycle

    @property
    def stop_ps(self):
        return self.start(len(self.values) + 1)

    def window_starts(self):
        """Start of each cycle that follows another, in seconds: one window per ordered pair of values."""
        return [self.start(cycle) * 1e-12 for cycle in range(1, len(self.values))]


def inputs(function):
    return levels.inputs(function)


def rails(function):
    return [rail for name in inputs(function) for rail in (name, f"{name}_N")]


def outputs(function, values):
    return [levels.FUNCTIONS[function](value) for value in values]


# setup

def port_list(path, cell):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from None
    ports, _ = levels.subcircuit(text, cell)
    return [port.upper() for port in ports]


def prepare(cell, header, netlist, extracted, folder, vdd, jobs=1, stages=DRIVER_STAGES):
    """Check every file the bench reads and every port it must drive, before any run."""
    if schematic.CELLS.get(cell) not in COUNTERPARTS:
        known = [name for name, function in schematic.CELLS.items() if function in COUNTERPARTS]
        raise BenchError(f"the study bench knows no cell {cell}; it knows {', '.join(known)}")
    if stages < 1:
        raise BenchError(f"the bench needs one or more driver stages, not {stages}")
    function = schematic.CELLS[cell]
    kit, pins, output = COUNTERPARTS[function]
    header, folder = pathlib.Path(header).resolve(), pathlib.Path(folder).resolve()
    if not header.is_file():
        raise BenchError(f"no header {header}")
    kit_netlist = pathlib.Path(extracted).resolve() / f"{kit}.spice"
    driver_netlist = pathlib.Path(extracted).resolve() / f"{DRIVER}.spice"
    for path in (kit_netlist, driver_netlist):
        if not path.is_file():
            raise BenchError(f"no extracted netlist {path}; `make extract` writes it with signoff extract")
    ports = port_list(netlist, cell)
    expected = set(rails(function)) | {"Y", "Y_N", "VDD", "VSS"}
    if set(ports) != expected:
        raise BenchError(f"{cell} has ports {' '.join(ports)}; the bench drives {' '.join(sorted(expected))}")
    kit_ports = port_list(kit_netlist, kit)
    if set(kit_ports) != set(pins.values()) | {output, "VDD", "VSS"}:
        raise BenchError(f"{kit} has ports {' '.join(kit_ports)}, not those the bench drives")
    driver_ports = port_list(driver_netlist, DRIVER)
    if set(driver_ports) != {"A", "X", "VDD", "VSS"}:
        raise BenchError(f"{DRIVER} has ports {' '.join(driver_ports)}, not A X VDD VSS")
    folder.mkdir(parents=True, exist_ok=True)
    netlists = [pathlib.Path(netlist).resolve(), kit_netlist, driver_netlist]
    return Setup(cell, function, ports, kit, kit_ports, driver_ports, header, netlists, folder, vdd, max(1, jobs), stages)


# decks

def pwl(node, edges):
    """A PWL source on node that starts at 0 and moves to each (time in ps, level in V) as a ramp."""
    points, level = ["0 0"], 0.0
    for time, target in edges:
        if target != level:
            points += [f"{time:.2f}p {level:g}", f"{time + EDGE_PS:.2f}p {target:g}"]
            level = target
    lines = [f"V{node} {node} 0 PWL("]
    lines += [f"+ {' '.join(points[n:n + 8])}" for n in range(0, len(points), 8)]
    return "\n".join(lines) + "\n+ )"


def rail_edges(stimulus, rail, vdd):
    """Edges of one dual-rail input: up in each evaluation where the rail is true, down in the spacer after it."""
    name, false = rail.removesuffix("_N"), rail.endswith("_N")
    edges = []
    for cycle, value in enumerate(stimulus.values):
        if value[name] != false:
            start = stimulus.start(cycle) + stimulus.arrival_ps.get(name, 0)
            edges += [(start, vdd), (start + stimulus.phase_ps, 0.0)]
    return edges


def kit_edges(stimulus, name, vdd):
    """Edges of one single-rail input: the cycle's value, held with no spacer."""
    return [(stimulus.start(cycle) + stimulus.arrival_ps.get(name, 0), vdd * value[name])
            for cycle, value in enumerate(stimulus.values)]


def driven(tag, edges, setup):
    """An ideal source, setup.stages extracted buffers and a 0 V source that senses the pin's current."""
    lines = [pwl(f"src_{tag}", edges)]
    node = f"src_{tag}"
    for stage in range(setup.stages):
        out = f"pin_{tag}" if stage == setup.stages - 1 else f"mid{stage}_{tag}"
        nodes = {"A": node, "X": out, "VDD": "vdd", "VSS": "0"}
        lines.append(f"Xdrive{stage}_{tag} {' '.join(nodes[port] for port in setup.driver_ports)} {DRIVER}")
        node = out
    lines.append(f"V{tag} pin_{tag} {tag} 0")
    return lines


def columns(function, kit=True):
    names = ["time", "v(cell_y)", "v(cell_y_n)"]
    names += [f"v(pin_cell_{rail.lower()})" for rail in rails(function)]
    names += ["i(vcell_vdd)"] + [f"i(vcell_{rail.lower()})" for rail in rails(function)]
    if kit:
        names += ["v(kit_x)"] + [f"v(pin_kit_{name.lower()})" for name in inputs(function)]
        names += ["i(vkit_vdd)"] + [f"i(vkit_{name.lower()})" for name in inputs(function)]
    return names


def deck(setup, stimulus, title, kit=True, step_ps=STEP_PS):
    vdd = setup.vdd
    lines = [f"* {title}", f'.include "{setup.header}"', *[f'.include "{path}"' for path in setup.netlists], "VDD vdd 0 {vdd}"]

    lines += ["* dual-rail cell", "Vcell_vdd vdd cell_vdd 0"]
    nodes = {"Y": "cell_y", "Y_N": "cell_y_n", "VDD": "cell_vdd", "VSS": "0"}
    for rail in rails(setup.function):
        lines += driven(f"cell_{rail.lower()}", rail_edges(stimulus, rail, vdd), setup)
        nodes[rail] = f"cell_{rail.lower()}"
    lines += [f"Xcell {' '.join(nodes[port] for port in setup.ports)} {setup.cell}",
              f"CY cell_y 0 {LOAD}", f"CY_N cell_y_n 0 {LOAD}"]

    if kit:
        _, pins, output = COUNTERPARTS[setup.function]
        lines += ["* kit counterpart, the same values with no spacer", "Vkit_vdd vdd kit_vdd 0"]
        nodes = {output: "kit_x", "VDD": "kit_vdd", "VSS": "0"}
        for name in inputs(setup.function):
            lines += driven(f"kit_{name.lower()}", kit_edges(stimulus, name, vdd), setup)
            nodes[pins[name]] = f"kit_{name.lower()}"
        lines += [f"Xkit {' '.join(nodes[port] for port in setup.kit_ports)} {setup.kit}", f"CX kit_x 0 {LOAD}"]

    lines += [
        f".tran {step_ps:.3f}p {stimulus.stop_ps:.2f}p 0 {step_ps:.3f}p",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        f"wrdata trace.txt {' '.join(columns(setup.function, kit)[1:])}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(setup, stimulus, name, kit=True, step_ps=STEP_PS):
    """Run one deck in its own folder and return its trace as {column: array}."""
    folder = setup.folder / name
    (folder / "trace.txt").unlink(missing_ok=True)
    levels.simulate(deck(setup, stimulus, f"{setup.cell}, {name}", kit, step_ps), folder)
    try:
        text = (folder / "trace.txt").read_text()
    except OSError:
        raise BenchError(f"ngspice wrote no trace; see {folder / 'ngspice.log'}") from None
    try:
        return traces.read(text, columns(setup.function, kit))
    except traces.TraceError as error:
        raise BenchError(f"{folder / 'trace.txt'}: {error}") from None


# figures of one run

def own_current(trace, side, names):
    """The cell's own current: its VDD current plus the current into every input pin."""
    return trace[f"i(v{side}_vdd)"] + sum(trace[f"i(v{side}_{name.lower()})"] for name in names)


def own_power(trace, side, names, vdd):
    """Power into the cell from VDD and from every input pin."""
    return vdd * trace[f"i(v{side}_vdd)"] + sum(trace[f"v(pin_{side}_{name.lower()})"] * trace[f"i(v{side}_{name.lower()})"]
                                                for name in names)


def settled(trace, stimulus, function, vdd):
    """Fail unless every cycle ends its evaluation with the right rail high and its spacer with both low."""
    expected = outputs(function, stimulus.values)
    for cycle, high in enumerate(expected):
        start = stimulus.start(cycle)
        for at, want in ((start + stimulus.phase_ps - CHECK_BEFORE_PS, high), (start + 2 * stimulus.phase_ps - CHECK_BEFORE_PS, None)):
            for rail, value in (("y", 1), ("y_n", 0)):
                level = float(numpy.interp(at * 1e-12, trace["time"], trace[f"v(cell_{rail})"]))
                if (want == value and level < 0.9 * vdd) or (want != value and level > 0.1 * vdd):
                    phase = "evaluation" if want is not None else "spacer"
                    raise BenchError(f"cycle {cycle} ({stimulus.values[cycle]}): {rail.upper()} is at {level:.3f} V "
                                     f"at the end of the {phase}, {at:.0f} ps")


def kit_settled(trace, stimulus, function, vdd):
    for cycle, high in enumerate(outputs(function, stimulus.values)):
        at = stimulus.start(cycle + 1) - CHECK_BEFORE_PS
        level = float(numpy.interp(at * 1e-12, trace["time"], trace["v(kit_x)"]))
        if abs(level - vdd * high) > 0.1 * vdd:
            raise BenchError(f"cycle {cycle} ({stimulus.values[cycle]}): the kit's output is at {level:.3f} V at {at:.0f} ps")


def variance(trace, stimulus, current):
    """(largest variance in uA2, its time in ps after the cycle starts) over the windows of every ordered pair."""
    offsets, rows = traces.windows(trace["time"], current, stimulus.window_starts(), 2 * stimulus.phase_ps * 1e-12, STEP_PS * 1e-12)
    value, index = traces.peak_variance(rows)
    return value * 1e12, offsets[index] * 1e12


def delays(trace, stimulus, function, vdd):
    """(slowest evaluation, slowest return to the spacer) in ps, each over the windows of every ordered pair."""
    times, half, expected = trace["time"], vdd / 2, outputs(function, stimulus.values)
    evaluation, spacer = [], []
    for cycle in range(1, len(stimulus.values)):
        start, middle, stop = (stimulus.start(cycle) * 1e-12, (stimulus.start(cycle) + stimulus.phase_ps) * 1e-12,
                               stimulus.start(cycle + 1) * 1e-12)
        value = stimulus.values[cycle]
        up = [rail for rail in rails(function) if value[rail.removesuffix("_N")] != rail.endswith("_N")]
        output = "v(cell_y)" if expected[cycle] else "v(cell_y_n)"
        arrive = [traces.crossing(times, trace[f"v(pin_cell_{rail.lower()})"], half, True, start, middle) for rail in up]
        leave = [traces.crossing(times, trace[f"v(pin_cell_{rail.lower()})"], half, False, middle, stop) for rail in up]
        rise = traces.crossing(times, trace[output], half, True, start, middle)
        fall = traces.crossing(times, trace[output], 0.1 * vdd, False, middle, stop)
        if None in arrive or None in leave or rise is None or fall is None:
            raise BenchError(f"cycle {cycle} ({value}): an input or output edge is missing from its phase")
        evaluation.append((rise - max(arrive)) * 1e12)
        spacer.append((fall - min(leave)) * 1e12)
    return max(evaluation), max(spacer)


def kit_delay(trace, stimulus, function, vdd):
    """The kit's slowest delay in ps, from the last input that changed to its output, over every output change."""
    times, half, expected = trace["time"], vdd / 2, outputs(function, stimulus.values)
    found = []
    for cycle in range(1, len(stimulus.values)):
        if expected[cycle] == expected[cycle - 1]:
            continue
        start, stop = stimulus.start(cycle) * 1e-12, stimulus.start(cycle + 1) * 1e-12
        before, value = stimulus.values[cycle - 1], stimulus.values[cycle]
        arrive = [traces.crossing(times, trace[f"v(pin_kit_{name.lower()})"], half, bool(value[name]), start, stop)
                  for name in inputs(function) if value[name] != before[name]]
        change = traces.crossing(times, trace["v(kit_x)"], half, bool(expected[cycle]), start, stop)
        if None in arrive or change is None:
            raise BenchError(f"cycle {cycle} ({value}): a kit input or output edge is missing")
        found.append((change - max(arrive)) * 1e12)
    if not found:
        raise BenchError("the kit's output never changed")
    return max(found)


def energies(trace, stimulus, power):
    """Energy in fJ of each window of an ordered pair."""
    length = 2 * stimulus.phase_ps * 1e-12
    return [traces.integral(trace["time"], power, start, start + length) * 1e15 for start in stimulus.window_starts()]


def quiet_currents(trace, stimulus, current):
    """(largest mean current in uA over the last READ_PS of an evaluation, and of a spacer), over every window."""
    times, evaluation, spacer = trace["time"], [], []
    for start in stimulus.window_starts():
        middle, stop = start + stimulus.phase_ps * 1e-12, start + 2 * stimulus.phase_ps * 1e-12
        evaluation.append(traces.mean(times, current, middle - READ_PS * 1e-12, middle) * 1e6)
        spacer.append(traces.mean(times, current, stop - READ_PS * 1e-12, stop) * 1e6)
    return max(evaluation, key=abs), max(spacer, key=abs)


# stimuli

def every_transition(function):
    values, _ = levels.evaluations(function)
    return values


def arrival_orders(function):
    """Each arrival order that the skewed stimulus runs, as a tuple of groups of pairs.

    Every strict order of the pairs, and with three pairs also each pair arriving last
    alone, after the other two together.
    """
    names = inputs(function)
    orders = [tuple((name,) for name in order) for order in itertools.permutations(names)]
    if len(names) > 2:
        orders += [(tuple(name for name in names if name != last), (last,)) for last in names]
    return orders


def together(function):
    """Every ordered pair of values, every pair arriving at once."""
    return Stimulus(every_transition(function), SETTLE_PS, {})


def order_name(order):
    return "_".join("".join(group).lower() for group in order)


def skewed(function, order, lead_ps):
    arrival = {name: position * lead_ps for position, group in enumerate(order) for name in group}
    return Stimulus(every_transition(function), SETTLE_PS + (len(order) - 1) * lead_ps, arrival)


# toggle rate

def pulses(times, volts, vdd):
    """Each excursion above 10 percent of VDD as (time it reaches 90 percent, or None, time it falls back),
    and (None, None) for one that has not fallen back when the run ends."""
    found, low, high = [], 0.1 * vdd, 0.9 * vdd
    if volts[0] > low:
        raise BenchError(f"an output starts at {volts[0]:.3f} V, above 10 percent of VDD")
    above = numpy.nonzero(numpy.diff((volts > low).astype(int)))[0]
    for up, down in itertools.zip_longest(above[0::2], above[1::2]):
        if down is None:
            found.append((None, None))
            break
        peak = numpy.nonzero(volts[up:down + 2] >= high)[0]
        found.append((float(times[up + peak[0]]) if len(peak) else None, float(times[down + 1])))
    return found


def toggles(trace, stimulus, function, vdd):
    """Whether both outputs reach 10 percent of each rail in every cycle, each pulse rising and falling
    back within its own cycle, so that the two rails are never high together."""
    period = 2 * stimulus.phase_ps * 1e-12
    for rail, value in (("y", 1), ("y_n", 0)):
        cycles = [cycle for cycle, high in enumerate(outputs(function, stimulus.values)) if high == value]
        found = pulses(trace["time"], trace[f"v(cell_{rail})"], vdd)
        if len(found) != len(cycles) or any(peak is None for peak, _ in found):
            return False
        for cycle, (peak, fall) in zip(cycles, found):
            start = stimulus.start(cycle) * 1e-12
            if not start <= peak < fall < start + period:
                return False
    return True


def toggle_stimulus(function, mhz):
    return Stimulus(every_transition(function), 1e6 / mhz / 2, {})


def highest_passing(rates, passed):
    """The highest rate below the first failure, or None when the lowest fails."""
    best = None
    for rate, ok in sorted(zip(rates, passed)):
        if not ok:
            return best, rate
        best = rate
    return best, None


def toggle_rate(setup, run):
    """Highest rate in MHz at which the cell toggles, from two rounds of fixed-rate runs side by side."""
    def passes(rates, round_name):
        def one(mhz):
            stimulus = toggle_stimulus(setup.function, mhz)
            trace = run(stimulus, f"toggle_{round_name}_{mhz:g}", False, stimulus.phase_ps / 50)
            return toggles(trace, stimulus, setup.function, setup.vdd)
        return each(setup, one, rates)

    first = TOGGLE_FIRST_MHZ
    best, failed = highest_passing(first, passes(first, "first"))
    if best is None:
        raise BenchError(f"the cell fails to toggle even at {first[0]} MHz")
    if failed is None:
        raise BenchError(f"the cell toggles at {first[-1]} MHz, the highest rate the bench tries")
    second = [round(best + (failed - best) * split / (TOGGLE_SPLITS + 1), 1) for split in range(1, TOGGLE_SPLITS + 1)]
    finer, _ = highest_passing(second, passes(second, "second"))
    return finer if finer is not None else best


# the bench

def each(setup, function, values):
    with concurrent.futures.ThreadPoolExecutor(setup.jobs) as pool:
        return list(pool.map(function, values))


def run_figures(trace, stimulus, setup):
    settled(trace, stimulus, setup.function, setup.vdd)
    kit_settled(trace, stimulus, setup.function, setup.vdd)
    cell_variance, at = variance(trace, stimulus, own_current(trace, "cell", rails(setup.function)))
    kit_variance, kit_at = variance(trace, stimulus, own_current(trace, "kit", inputs(setup.function)))
    return cell_variance, kit_variance, at, kit_at


def measure(setup):
    def run(stimulus, name, kit=True, step_ps=STEP_PS):
        return simulate(setup, stimulus, name, kit, step_ps)

    stimulus = together(setup.function)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        rate = pool.submit(toggle_rate, setup, run)
        trace = run(stimulus, "together")
        result = main_figures(trace, stimulus, setup)

        lead = math.ceil(result["delay_ps"] / 10) * 10
        orders = arrival_orders(setup.function)
        skews = each(setup, lambda order: skew_figures(run, setup, order, lead), orders)
        result["toggle_mhz"] = rate.result()

    worst = max(range(len(orders)), key=lambda index: skews[index][0])
    result["variance_skew_ratio"] = skews[worst][0]
    result["variance_skew_ua2"], result["skew_kit_variance_ua2"] = skews[worst][1:3]
    result["skew_lead_ps"] = lead
    lines = [f"{'order':>12} {'ratio':>8} {'variance_ua2':>13} {'kit_variance_ua2':>17}"]
    lines += [f"{order_name(order):>12} {ratio:8.4f} {cell:13.2f} {kit:17.2f}" for order, (ratio, cell, kit) in zip(orders, skews)]
    (setup.folder / "skew.log").write_text("\n".join(lines) + "\n")
    return result


def main_figures(trace, stimulus, setup):
    cell_variance, kit_variance, at, kit_at = run_figures(trace, stimulus, setup)
    delay, spacer = delays(trace, stimulus, setup.function, setup.vdd)
    kit = kit_delay(trace, stimulus, setup.function, setup.vdd)
    energy = energies(trace, stimulus, own_power(trace, "cell", rails(setup.function), setup.vdd))
    kit_energy = energies(trace, stimulus, own_power(trace, "kit", inputs(setup.function), setup.vdd))
    ned, nsd = traces.spread(energy)
    quiet_evaluation, quiet_spacer = quiet_currents(trace, stimulus, own_current(trace, "cell", rails(setup.function)))
    return {
        "variance_ua2": cell_variance,
        "kit_variance_ua2": kit_variance,
        "variance_ratio": cell_variance / kit_variance,
        "variance_at_ps": at,
        "kit_variance_at_ps": kit_at,
        "delay_ps": delay,
        "kit_delay_ps": kit,
        "delay_ratio": delay / kit,
        "spacer_ps": spacer,
        "energy_fj": float(numpy.mean(energy)),
        "kit_energy_fj": float(numpy.mean(kit_energy)),
        "energy_ratio": float(numpy.mean(energy) / numpy.mean(kit_energy)),
        "ned": ned,
        "nsd": nsd,
        "quiet_evaluation_ua": quiet_evaluation,
        "quiet_spacer_ua": quiet_spacer,
    }


def skew_figures(run, setup, order, lead):
    stimulus = skewed(setup.function, order, lead)
    trace = run(stimulus, f"skew_{order_name(order)}")
    cell_variance, kit_variance, _, _ = run_figures(trace, stimulus, setup)
    return cell_variance / kit_variance, cell_variance, kit_variance
