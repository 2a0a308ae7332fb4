"""Extracted capacitance of every dual-rail pair in the routed block.

Run as `python3 block/pair_capacitance.py` from the project root after `make block`. It
rewrites block/pair_capacitance.txt.
"""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "bolanes_block" / "base"
KIT_LEF = pathlib.Path("platforms") / "ihp-sg13g2" / "lef"

FLOW = "OpenROAD-flow-scripts"
FALSE_SUFFIX = "_n"
BOUND_FF = 0.15
ESTIMATE_FACTOR = 2.0

# SPEF header lines that name the run without its date
HEADER_KEPT = ("*DESIGN", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW")
C_UNITS_FF = {"PF": 1000.0, "FF": 1.0}

# LEF gives CPERSQDIST in pF/um2 and EDGECAPACITANCE in pF/um.
LEF_CAPACITANCE_FF = 1000.0

DEF_OPTIONS_IGNORED = {"USE", "SOURCE", "WEIGHT", "PROPERTY", "ORIGINAL", "PATTERN", "ESTCAP",
                       "XTALK", "FREQUENCY", "FIXEDBUMP", "SYNTHESIZED"}
DEF_WIRING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


class PairError(Exception):
    pass


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise PairError(f"can't read the {what} {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PairError(f"{where}: {text!r} is not a number") from None
    if value < 0:
        raise PairError(f"{where}: negative value {text}")
    return value


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


# flow configuration

def run_settings(path):
    settings = {}
    for line in read_text(path, "flow configuration").splitlines():
        match = re.match(r"\s*(?:export\s+)?(\w+)\s*[:?]?=\s*(.*?)\s*$", line)
        if match:
            settings[match[1]] = match[2]
    missing = [name for name in ("PLATFORM", "OR_SEED") if not settings.get(name)]
    if missing:
        raise PairError(f"{path}: no {' or '.join(missing)} setting")
    return settings


# SPEF

@dataclasses.dataclass
class Extraction:
    header: list
    totals_ff: dict
    ground_ff: dict


def read_spef(path):
    text = read_text(path, "SPEF")
    header, names, totals, ground = [], {}, {}, {}
    scale = None
    in_name_map = False
    net = None
    section = None
    for index, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{index}"
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]

        if section == "*CAP" and not keyword.startswith("*"):
            if len(words) not in (3, 4):
                raise PairError(f"{where}: garbled *CAP line {line.strip()!r} of {net}")
            value = number(words[-1], where) * scale
            if len(words) == 3:
                ground[net] += value
            continue
        if keyword.startswith("*") and net is not None:
            section = keyword if keyword in ("*CONN", "*CAP", "*RES") else None
            if keyword == "*END":
                net = None

        if in_name_map and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise PairError(f"{where}: garbled *NAME_MAP line {line.strip()!r}")
            names[keyword] = unescape(words[1])
            continue
        in_name_map = keyword == "*NAME_MAP"

        if keyword == "*C_UNIT":
            if scale is not None:
                raise PairError(f"{where}: a second *C_UNIT line")
            if len(words) != 3 or words[2].upper() not in C_UNITS_FF:
                raise PairError(f"{where}: unreadable unit line {line.strip()!r}, expected *C_UNIT, a factor and PF or FF")
            factor = number(words[1], where)
            if factor == 0:
                raise PairError(f"{where}: *C_UNIT factor of zero")
            scale = factor * C_UNITS_FF[words[2].upper()]
        elif keyword in HEADER_KEPT and not totals:
            header.append(" ".join(words))
        elif keyword == "*D_NET":
            if scale is None:
                raise PairError(f"{where}: *D_NET before any *C_UNIT line, so its unit is unknown")
            if len(words) not in (3, 5) or (len(words) == 5 and words[3] != "*V"):
                raise PairError(f"{where}: garbled *D_NET line {line.strip()!r}")
            name = words[1]
            if name.startswith("*"):
                if name not in names:
                    raise PairError(f"{where}: *D_NET {name} is not in the *NAME_MAP")
                name = names[name]
            else:
                name = unescape(name)
            if name in totals:
                raise PairError(f"{where}: a second *D_NET for {name}")
            totals[name] = number(words[2], where) * scale
            ground[name] = 0.0
            net, section = name, None

    if scale is None:
        raise PairError(f"{path}: no *C_UNIT line")
    if not totals:
        raise PairError(f"{path}: no *D_NET section")
    return Extraction(header, totals, ground)


# technology and cell LEF

@dataclasses.dataclass
class Layer:
    width: float = None
    per_square: float = None
    per_edge: float = None


def read_technology(path):
    text = re.sub(r"#[^\n]*", "", read_text(path, "technology LEF"))
    layers = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        name, layer = match[1], Layer()
        where = f"{path}, LAYER {name}"
        for words in (statement.split() for statement in match[2].split(";")):
            if words[:1] == ["WIDTH"] and len(words) == 2:
                layer.width = number(words[1], where)
            elif words[:2] == ["CAPACITANCE", "CPERSQDIST"] and len(words) == 3:
                layer.per_square = number(words[2], where)
            elif words[:1] == ["EDGECAPACITANCE"] and len(words) == 2:
                layer.per_edge = number(words[1], where)
        if layer.per_square is not None:
            layers[name] = layer
    if not layers:
        raise PairError(f"{path}: no LAYER with CAPACITANCE CPERSQDIST")
    return layers


def read_directions(paths):
    directions = {}
    for path in paths:
        macro = pin = None
        for line in re.sub(r"#[^\n]*", "", read_text(path, "cell LEF")).splitlines():
            words = line.replace(";", " ").split()
            if len(words) < 2:
                continue
            if words[0] == "MACRO":
                macro, pin = words[1], None
                directions[macro] = {}
            elif macro and words[0] == "PIN":
                pin = words[1]
            elif macro and pin and words[0] == "DIRECTION":
                directions[macro][pin] = words[1]
            elif words[0] == "END" and words[1] == pin:
                pin = None
            elif words[0] == "END" and words[1] == macro:
                macro = None
    if not directions:
        raise PairError(f"no MACRO in the cell LEF {', '.join(str(path) for path in paths)}")
    return directions


def cell_of(layout, instance, net):
    if instance not in layout.cells:
        raise PairError(f"DEF net {net} connects {instance}, which COMPONENTS does not list")
    return layout.cells[instance]


def outputs(directions, cell):
    if cell not in directions:
        raise PairError(f"no cell LEF has the MACRO {cell}")
    return [pin for pin, direction in directions[cell].items() if direction == "OUTPUT"]


# DEF

@dataclasses.dataclass
class Net:
    name: str
    pins: list
    options: list


@dataclasses.dataclass
class Layout:
    design: str
    units: float
    cells: dict
    ports: dict
    rules: dict
    nets: dict
    net_on: dict


def def_section(words, name, path):
    start = next((index for index, word in enumerate(words)
                  if word == name and (index == 0 or words[index - 1] != "END")), None)
    if start is None:
        return None
    try:
        end = words.index(name, start + 1)
    except ValueError:
        raise PairError(f"{path}: {name} has no END {name}") from None
    if words[end - 1] != "END":
        raise PairError(f"{path}: {name} has no END {name}")
    body = words[start + 1:end - 1]
    statements, current = [], None
    for word in body[2:]:
        if word == "-" and current is None:
            current = []
        elif word == ";" and current is not None:
            statements.append(current)
            current = None
        elif current is not None:
            current.append(word)
    if current is not None:
        raise PairError(f"{path}: a {name} statement has no closing ';'")
    return statements


def plus_options(words):
    options = []
    for word in words:
        if word == "+":
            options.append([])
        elif options:
            options[-1].append(word)
    return options


def read_def(path):
    words = re.sub(r"#[^\n]*", "", read_text(path, "DEF")).split()

    design = units = None
    for index, word in enumerate(words[:-1]):
        if word == "DESIGN" and design is None and (index == 0 or words[index - 1] != "END"):
            design = words[index + 1]
        if words[index:index + 3] == ["UNITS", "DISTANCE", "MICRONS"] and index + 3 < len(words):
            units = number(words[index + 3], f"{path}, UNITS")
    if not units:
        raise PairError(f"{path}: no UNITS DISTANCE MICRONS line")

    components = def_section(words, "COMPONENTS", path)
    nets = def_section(words, "NETS", path)
    if components is None or nets is None:
        raise PairError(f"{path}: no {'COMPONENTS' if components is None else 'NETS'} section")

    cells = {}
    for statement in components:
        if len(statement) < 2:
            raise PairError(f"{path}: garbled COMPONENTS statement {' '.join(statement)!r}")
        cells[unescape(statement[0])] = statement[1]

    ports = {}
    for statement in def_section(words, "PINS", path) or []:
        direction = next((option[1] for option in plus_options(statement)
                          if option[:1] == ["DIRECTION"] and len(option) > 1), None)
        ports[unescape(statement[0])] = direction

    rules = {}
    for statement in def_section(words, "NONDEFAULTRULES", path) or []:
        rules[statement[0]] = {option[1]: number(option[3], f"{path}, NONDEFAULTRULE {statement[0]}") / units
                               for option in plus_options(statement)
                               if option[:1] == ["LAYER"] and len(option) >= 4 and option[2] == "WIDTH"}

    layout = Layout(design, units, cells, ports, rules, {}, {})
    for statement in nets:
        name = unescape(statement[0])
        pins, index = [], 1
        while index < len(statement) and statement[index] == "(":
            close = statement.index(")", index) if ")" in statement[index:] else None
            if close is None or close - index < 3:
                raise PairError(f"{path}: garbled connection in net {name}")
            pins.append((unescape(statement[index + 1]), unescape(statement[index + 2])))
            index = close + 1
        if index < len(statement) and statement[index] != "+":
            raise PairError(f"{path}: net {name} has {statement[index]!r} where a connection or option belongs")
        layout.nets[name] = Net(name, pins, plus_options(statement[index:]))
        layout.net_on.update((pin, name) for pin in pins)
    return layout


# wire estimate

def segments(net, layout, technology):
    """(layer, length in um, width in um) of every routed wire segment of a net."""
    rule = None
    paths = []
    for option in net.options:
        key = option[0] if option else ""
        if key in DEF_WIRING:
            path = []
            for word in option[1:]:
                if word == "NEW":
                    paths.append(path)
                    path = []
                else:
                    path.append(word)
            paths.append(path)
        elif key == "NONDEFAULTRULE" and len(option) == 2:
            if option[1] not in layout.rules:
                raise PairError(f"DEF net {net.name} uses NONDEFAULTRULE {option[1]}, which the DEF does not define")
            rule = layout.rules[option[1]]
        elif key not in DEF_OPTIONS_IGNORED:
            raise PairError(f"DEF net {net.name} has the option + {' '.join(option)}, which this script does not read")

    found = []
    for path in paths:
        found += path_segments(net.name, path, layout, technology, rule)
    if not found:
        raise PairError(f"DEF net {net.name} has no routed wire")
    return found


def path_segments(name, words, layout, technology, rule):
    if not words:
        raise PairError(f"DEF net {name} has an empty route")
    layer = words[0]
    if layer not in technology:
        raise PairError(f"DEF net {name} is routed on {layer}, which has no CPERSQDIST in the technology LEF")
    width = technology[layer].width
    index = 1
    tapered = False
    while index < len(words) and words[index] in ("TAPER", "TAPERRULE", "STYLE"):
        if words[index] == "STYLE":
            raise PairError(f"DEF net {name} has a STYLE wire on {layer}, which this script does not read")
        tapered = True
        index += 1 if words[index] == "TAPER" else 2
    if rule and not tapered and layer in rule:
        width = rule[layer]
    if width is None:
        raise PairError(f"the technology LEF gives {layer} no default WIDTH")

    found = []
    previous = None
    after_via = False
    while index < len(words):
        word = words[index]
        if word == "(":
            if ")" not in words[index:]:
                raise PairError(f"DEF net {name} has an unclosed point on {layer}")
            close = words.index(")", index)
            values = words[index + 1:close]
            if len(values) not in (2, 3) or after_via:
                raise PairError(f"DEF net {name} has a route on {layer} that this script does not read: {' '.join(words)!r}")
            point = []
            for axis, value in enumerate(values[:2]):
                if value == "*":
                    if previous is None:
                        raise PairError(f"DEF net {name} starts a route on {layer} with '*'")
                    point.append(previous[axis])
                else:
                    try:
                        point.append(int(value))
                    except ValueError:
                        raise PairError(f"DEF net {name} has the coordinate {value!r} on {layer}") from None
            if previous is not None:
                dx, dy = abs(point[0] - previous[0]), abs(point[1] - previous[1])
                if dx and dy:
                    raise PairError(f"DEF net {name} has a diagonal wire on {layer}")
                found.append((layer, (dx + dy) / layout.units, width))
            previous = point
            index = close + 1
        elif word == "RECT":
            if words[index + 1:index + 2] != ["("] or words[index + 6:index + 7] != [")"]:
                raise PairError(f"DEF net {name} has a garbled RECT on {layer}")
            index += 7
        elif word == "MASK":
            index += 2
        elif word == "VIRTUAL":
            raise PairError(f"DEF net {name} has a VIRTUAL point on {layer}, which this script does not read")
        else:
            if previous is None:
                raise PairError(f"DEF net {name} has {word!r} before any point on {layer}")
            after_via = True
            index += 2 if index + 1 < len(words) and words[index + 1] in ORIENTATIONS else 1
    return found


def estimate_ff(wires, technology):
    total = 0.0
    for layer, length, width in wires:
        layer_data = technology[layer]
        if layer_data.per_edge is None:
            raise PairError(f"the technology LEF gives {layer} no EDGECAPACITANCE")
        total += length * width * layer_data.per_square + 2 * length * layer_data.per_edge
    return total * LEF_CAPACITANCE_FF


def within_factor(extracted_ff, estimated_ff, factor=ESTIMATE_FACTOR):
    return extracted_ff <= factor * estimated_ff and estimated_ff <= factor * extracted_ff


# source netlist

@dataclasses.dataclass
class Source:
    cells: dict
    connections: dict
    wires: list


def read_source(path):
    text = read_text(path, "source netlist")
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", " ", text), flags=re.S)
    source = Source({}, {}, [])
    connection = r"\.(\w+)\s*\(\s*([^()]*?)\s*\)"
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        keyword = statement.split(" ", 1)[0]
        if keyword in ("", "module", "input", "output", "inout", "endmodule"):
            continue
        if keyword == "wire":
            body = re.sub(r"\[[^\]]*\]", " ", statement[len("wire"):])
            source.wires += [name.strip() for name in body.split(",")]
            continue
        match = re.fullmatch(r"(\w+) (\w+) ?\((.*)\)", statement)
        if not match or not re.fullmatch(rf"\s*{connection}\s*(,\s*{connection}\s*)*", match[3]):
            raise PairError(f"{path}: can't read the statement {statement[:80]!r}")
        cell, instance, body = match.groups()
        source.cells[instance] = cell
        for pin, net in re.findall(connection, body):
            if net:
                source.connections.setdefault(net, []).append((instance, pin))
    if not source.cells:
        raise PairError(f"{path}: no cell instance")
    return source


# pairs

@dataclasses.dataclass
class Rail:
    name: str
    driver: tuple
    cell: str
    pieces: list
    status: list
    lost: list = dataclasses.field(default_factory=list)
    gained: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Pair:
    true: Rail
    false: Rail
    true_ff: float = 0.0
    false_ff: float = 0.0

    @property
    def name(self):
        return f"{self.true.name}/{self.false.name}"

    @property
    def difference_ff(self):
        return abs(self.true_ff - self.false_ff)


def paired(names):
    present = set(names)
    return [(name, name + FALSE_SUFFIX) for name in names if name + FALSE_SUFFIX in present]


def single_driver(net, pins, cell, directions, ports, where):
    drivers = [(instance, pin) for instance, pin in pins
               if (instance == "PIN" and ports.get(pin) == "INPUT")
               or (instance != "PIN" and pin in outputs(directions, cell(instance)))]
    if len(drivers) != 1:
        found = ", ".join(" ".join(driver) for driver in drivers) or "none"
        raise PairError(f"net {net} in the {where} needs one driver, found {found}")
    return drivers[0]


def trace(layout, directions, source, start):
    """The final nets that carry one source net, through the cells the flow inserted."""
    pieces = [start]
    for net in pieces:
        for instance, pin in layout.nets[net].pins:
            if instance == "PIN" or instance in source.cells:
                continue
            cell = cell_of(layout, instance, net)
            if pin in outputs(directions, cell):
                continue
            for output in outputs(directions, cell):
                following = layout.net_on.get((instance, output))
                if following and following not in pieces:
                    pieces.append(following)
    return pieces


def source_rail(name, layout, directions, source):
    pins = source.connections.get(name, [])
    instance, pin = single_driver(name, pins, source.cells.get, directions, {}, "source netlist")
    if instance not in layout.cells:
        raise PairError(f"the DEF has no instance {instance}, which drives {name} in the source netlist")
    start = layout.net_on.get((instance, pin))
    if start is None:
        raise PairError(f"the DEF leaves {instance} {pin} unconnected, which drives {name} in the source netlist")
    pieces = trace(layout, directions, source, start)

    kept = {pin for piece in pieces for pin in layout.nets[piece].pins if pin[0] in source.cells}
    drawn = set(pins)
    status = []
    if start != name:
        status.append("renamed")
    if len(pieces) > 1:
        status.append("split")
    if kept != drawn:
        status.append("rewired")
    return Rail(name, (instance, pin), layout.cells[instance], pieces, status,
                sorted(drawn - kept), sorted(kept - drawn))


def flow_rail(name, layout, directions):
    net = layout.nets[name]
    instance, pin = single_driver(name, net.pins, lambda instance: cell_of(layout, instance, name),
                                  directions, layout.ports, "DEF")
    cell = "block input" if instance == "PIN" else layout.cells[instance]
    return Rail(name, (instance, pin), cell, [name], ["not in the source netlist"])


def find_pairs(layout, directions, source):
    pairs = [Pair(source_rail(true, layout, directions, source), source_rail(false, layout, directions, source))
             for true, false in paired(source.wires)]
    drawn = {name for pair in pairs for name in (pair.true.name, pair.false.name)}
    pairs += [Pair(flow_rail(true, layout, directions), flow_rail(false, layout, directions))
              for true, false in paired(list(layout.nets)) if true not in drawn]
    if not pairs:
        raise PairError("neither the source netlist nor the DEF has a pair of nets N and N_n")
    return pairs


def largest(pairs):
    return max(pairs, key=lambda pair: pair.difference_ff)


# measurement

@dataclasses.dataclass
class Measurement:
    pairs: list
    extracted_ff: dict
    ground_ff: dict
    estimated_ff: dict
    header: list
    apart: list


def measure(spef_path, def_path, source_path, technology_path, cell_lef_paths):
    extraction = read_spef(spef_path)
    layout = read_def(def_path)
    technology = read_technology(technology_path)
    directions = read_directions(cell_lef_paths)
    source = read_source(source_path)

    spef_design = next((line.split(None, 1)[1].strip('"') for line in extraction.header
                        if line.startswith("*DESIGN ")), None)
    if spef_design and layout.design and spef_design != layout.design:
        raise PairError(f"the SPEF is of design {spef_design} and the DEF of {layout.design}")

    pairs = find_pairs(layout, directions, source)
    extracted, ground, estimated = {}, {}, {}
    for pair in pairs:
        for rail, role in ((pair.true, "true"), (pair.false, "false")):
            for net in rail.pieces:
                if net not in extraction.totals_ff:
                    raise PairError(f"the SPEF has no *D_NET for {net}, the {role} rail of {pair.name}")
                if net not in layout.nets:
                    raise PairError(f"the DEF has no net {net}, the {role} rail of {pair.name}")
                extracted[net] = extraction.totals_ff[net]
                ground[net] = extraction.ground_ff[net]
                estimated[net] = estimate_ff(segments(layout.nets[net], layout, technology), technology)
        pair.true_ff = extracted[pair.true.pieces[0]]
        pair.false_ff = extracted[pair.false.pieces[0]]

    # The estimate has no coupling term, so it stands against the ground part alone.
    apart = [net for net in extracted if not within_factor(ground[net], estimated[net])]
    return Measurement(pairs, extracted, ground, estimated, extraction.header, apart)


# report

def driver_text(pair):
    true_instance, true_pin = pair.true.driver
    false_instance, false_pin = pair.false.driver
    if true_instance == false_instance:
        return f"{true_instance} {true_pin}, {false_pin}", pair.true.cell
    cells = pair.true.cell if pair.true.cell == pair.false.cell else f"{pair.true.cell}, {pair.false.cell}"
    return f"{true_instance} {true_pin}, {false_instance} {false_pin}", cells


def ratio_text(measurement, net):
    estimated = measurement.estimated_ff[net]
    return f"{measurement.ground_ff[net] / estimated:.2f}" if estimated else "no estimate"


def table(rows, numbers_from):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(text.rjust(width) if column >= numbers_from else text.ljust(width)
                      for column, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in rows]


def report(measurement, settings, paths, digest):
    pairs = measurement.pairs
    estimated = measurement.estimated_ff
    header = measurement.header or ["no *DESIGN, *VENDOR, *PROGRAM or *VERSION line"]
    lines = [
        "Dual-rail pair capacitance of the routed block",
        "",
        "Written by `python3 block/pair_capacitance.py` from the project root, from",
        f"{pathlib.Path(paths.spef).name} and {pathlib.Path(paths.def_path).name} of this run.",
        "",
        f"flow      {FLOW} with {relative(paths.config)}",
        f"platform  {settings['PLATFORM']}",
        f"seed      OR_SEED {settings['OR_SEED']}",
        f"inputs    sha256 {digest}, as `make block` recorded it",
        f"SPEF      {header[0]}",
        *(f"          {line}" for line in header[1:]),
        "",
        "We pair each net N of the final netlist with its partner N_n. A net's capacitance is its",
        "*D_NET total, which OpenRCX extracted in the flow's final report with the platform's",
        "rcx_patterns.rules, and its ground part is the sum of the *CAP entries with one node.",
        "The estimate takes each routed wire segment of the DEF at its layer's width, and adds its",
        "area times CPERSQDIST to both long edges times EDGECAPACITANCE of the technology LEF. It",
        "leaves out vias, the router's patches, wire ends and the coupling to neighbouring wires,",
        "so it stands against the ground part.",
        "",
    ]

    # pair table
    ground = measurement.ground_ff
    rows = [["driver", "cell", "true net", "false net", "true_ff", "false_ff", "diff_ff",
             "true_ground_ff", "false_ground_ff", "true_est_ff", "false_est_ff"]]
    for pair in pairs:
        driver, cells = driver_text(pair)
        true, false = pair.true.pieces[0], pair.false.pieces[0]
        rows.append([driver, cells, true, false, f"{pair.true_ff:.3f}", f"{pair.false_ff:.3f}",
                     f"{pair.difference_ff:.3f}", f"{ground[true]:.3f}", f"{ground[false]:.3f}",
                     f"{estimated[true]:.3f}", f"{estimated[false]:.3f}"])
    worst = largest(pairs)
    over = [pair for pair in pairs if pair.difference_ff > BOUND_FF]
    lines += [
        *table(rows, 4),
        "",
        f"The largest difference is {worst.difference_ff:.3f} fF, on {worst.name}.",
        f"{len(over)} of {len(pairs)} pairs differ by more than the specification's pair bound of {BOUND_FF} fF.",
        "",
    ]

    # cross-check
    if not measurement.apart:
        lines.append(f"The ground part of every net listed here is within a factor of {ESTIMATE_FACTOR:g} of its estimate.")
    else:
        lines += [
            f"The ground part of these nets is more than a factor of {ESTIMATE_FACTOR:g} from the estimate,",
            "so the script fails.",
            "",
            *table([["net", "ground_ff", "est_ff", "ratio"]]
                   + [[net, f"{measurement.ground_ff[net]:.3f}", f"{estimated[net]:.3f}", ratio_text(measurement, net)]
                      for net in measurement.apart], 1),
        ]
    lines.append("")

    # flow changes
    changed = [rail for pair in pairs for rail in (pair.true, pair.false) if rail.status]
    if not changed:
        lines.append(f"The flow kept every pair net of {relative(paths.source)} whole, with its name and its pins.")
        return "\n".join(lines) + "\n"
    lines += [
        f"The flow changed these pair nets of {relative(paths.source)}.",
        "The pair table gives the piece on the driver's pin, and cells that the flow inserted join the pieces.",
        "",
    ]
    rows = [["rail", "change", "piece", "extracted_ff", "est_ff"]]
    for rail in changed:
        for index, net in enumerate(rail.pieces):
            rows.append([rail.name if index == 0 else "", ", ".join(rail.status) if index == 0 else "", net,
                         f"{measurement.extracted_ff[net]:.3f}", f"{estimated[net]:.3f}"])
    lines += table(rows, 3)
    for rail in changed:
        for label, pins in (("no longer reaches", rail.lost), ("now also reaches", rail.gained)):
            if pins:
                lines.append(f"{rail.name} {label} {', '.join(' '.join(pin) for pin in pins)}.")
    return "\n".join(lines) + "\n"


def default_lefs():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        return None, []
    kit = pathlib.Path(flow_home) / KIT_LEF
    return kit / "sg13g2_tech.lef", [kit / "sg13g2_stdcell.lef", *sorted((ROOT / "lef").glob("*.lef"))]


def relative(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    technology_default, cells_default = default_lefs()
    parser = argparse.ArgumentParser(description="report the extracted capacitance of every dual-rail pair of the routed block")
    parser.add_argument("--spef", default=str(RESULTS / "6_final.spef"), help="extracted parasitics of the routed block")
    parser.add_argument("--def", dest="def_path", default=str(RESULTS / "6_final.def"), help="routed DEF of the block")
    parser.add_argument("--source", default=str(ROOT / "block" / "bolanes_block.v"), help="netlist the flow started from")
    parser.add_argument("--config", default=str(ROOT / "block" / "config.mk"), help="flow configuration with PLATFORM and OR_SEED")
    parser.add_argument("--tech-lef", default=technology_default, help="technology LEF, the kit's from $FLOW_HOME by default")
    parser.add_argument("--cell-lef", action="append", help="cell LEF with pin directions, repeatable; the kit's and lef/*.lef by default")
    parser.add_argument("--digest", default=str(ROOT / "build" / "block" / "inputs.sha256"), help="digest of the run's inputs that `make block` wrote")
    parser.add_argument("--out", default=str(ROOT / "block" / "pair_capacitance.txt"), help="report to write")
    args = parser.parse_args(argv)

    try:
        if not args.tech_lef or not (args.cell_lef or cells_default):
            raise PairError("FLOW_HOME is not set, so give --tech-lef and --cell-lef")
        settings = run_settings(args.config)
        digest = read_text(args.digest, "input digest").strip()
        if not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise PairError(f"{args.digest}: not a sha256 digest")
        measurement = measure(args.spef, args.def_path, args.source, args.tech_lef, args.cell_lef or cells_default)
        text = report(measurement, settings, args, digest)
        try:
            pathlib.Path(args.out).write_text(text)
        except OSError as error:
            raise PairError(f"can't write {args.out}: {error.strerror}") from None
    except PairError as error:
        print(f"pair_capacitance: {error}", file=sys.stderr)
        return 1

    if measurement.apart:
        print(f"pair_capacitance: the ground part of {', '.join(measurement.apart)} is more than a factor of "
              f"{ESTIMATE_FACTOR:g} from the DEF estimate, see {args.out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
