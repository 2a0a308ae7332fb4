"""Cell schematics read from SPICE subcircuits into devices and nets.

Run as `python3 -m bolanes.netlist FILE [NAME]` to check a schematic and print
what the generator will see.
"""

import argparse
import collections
import dataclasses
import decimal
import pathlib
import re
import sys

# The only devices the generator can draw, both with terminals d g s b.
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "body")

SCALES = {
    "t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3",
    "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18",
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(Exception):
    """A schematic that cannot be read, with its file and line in the message."""


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int = 1
    multiplier: int = 1
    parameters: dict = dataclasses.field(default_factory=dict)
    line: int = 0

    def terminals(self):
        return [(terminal, getattr(self, terminal)) for terminal in TERMINALS]


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list
    nets: dict
    path: str = ""
    line: int = 0

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")


def read(path, name=None, required_ports=()):
    """Return the subcircuit `name` of a SPICE file, or its only one."""
    path = pathlib.Path(path)
    subcircuits = _parse(path, _lines(path))
    if not subcircuits:
        raise NetlistError(f"{path}: no .subckt in the file")

    if name is None:
        if len(subcircuits) > 1:
            names = ", ".join(subcircuit.name for subcircuit in subcircuits)
            raise NetlistError(f"{path}: {len(subcircuits)} subcircuits ({names}); name the one to read")
        chosen = subcircuits[0]
    else:
        matches = [subcircuit for subcircuit in subcircuits if subcircuit.name.lower() == name.lower()]
        if not matches:
            names = ", ".join(subcircuit.name for subcircuit in subcircuits)
            raise NetlistError(f"{path}: no subcircuit named {name} (the file holds {names})")
        chosen = matches[0]

    _check_ports(chosen, required_ports)
    return chosen


def _lines(path):
    """Return (line number, text) for each logical line, continuations joined."""
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file ({error.reason} at byte {error.start})") from None
    except OSError as error:
        raise NetlistError(f"{path}: cannot read it ({error.strerror})") from None

    logical = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = _strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise NetlistError(f"{path}:{number}: continuation line with no line to continue")
            start, previous = logical[-1]
            logical[-1] = (start, previous + " " + line[1:].strip())
            continue
        logical.append((number, line))
    return logical


def _strip_comment(line):
    # An inline '$' starts a comment only after white space, as in ngspice.
    line = line.split(";", 1)[0]
    match = re.search(r"(^|\s)\$", line)
    return line[:match.start()] if match else line


def _parse(path, lines):
    subcircuits = []
    current = None
    for number, line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        where = f"{path}:{number}"

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name} of line {current.line}")
            current = _start(where, words, number)
            current.path = str(path)
            if any(subcircuit.name.lower() == current.name.lower() for subcircuit in subcircuits):
                raise NetlistError(f"{where}: a second subcircuit named {current.name}")
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no open .subckt")
            if len(words) > 2 or len(words) == 2 and words[1].lower() != current.name.lower():
                raise NetlistError(f"{where}: '{line}' does not close .subckt {current.name}")
            if not current.devices:
                raise NetlistError(f"{where}: subcircuit {current.name} has no devices")
            current.nets = _nets(current.devices)
            subcircuits.append(current)
            current = None
        elif keyword.startswith("."):
            raise NetlistError(f"{where}: unsupported statement '{words[0]}'; a schematic holds only .subckt, devices and .ends")
        elif keyword[0] == "x" and len(words) > 1 and "=" not in words[0]:
            if current is None:
                raise NetlistError(f"{where}: device {words[0]} outside any .subckt")
            device = _device(where, words, number)
            if any(other.name.lower() == device.name.lower() for other in current.devices):
                raise NetlistError(f"{where}: a second device named {device.name}")
            current.devices.append(device)
        else:
            raise NetlistError(f"{where}: garbled line '{line}'; a schematic holds only comments, .subckt, "
                               f"X instances of {' or '.join(MODELS)} and .ends")

    if current is not None:
        raise NetlistError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return subcircuits


def _start(where, words, number):
    if len(words) < 2:
        raise NetlistError(f"{where}: .subckt without a name")
    name, ports = words[1], words[2:]
    odd = [port for port in ports if "=" in port or port.endswith(":")]
    if odd:
        raise NetlistError(f"{where}: subcircuit parameters are not supported ({odd[0]})")
    seen = set()
    for port in ports:
        if port in seen:
            raise NetlistError(f"{where}: port {port} listed twice")
        seen.add(port)
    return Subcircuit(name=name, ports=ports, devices=[], nets={}, line=number)


def _device(where, words, number):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if words[1:len(positional) + 1] != positional:
        raise NetlistError(f"{where}: device {name} has a parameter before its model")
    if not positional:
        raise NetlistError(f"{where}: device {name} has no terminals and no model")

    model, nodes = positional[-1], positional[:-1]
    if model.lower() not in MODELS:
        raise NetlistError(f"{where}: device {name} has unknown model {model} (known: {', '.join(MODELS)})")
    if len(nodes) != len(TERMINALS):
        raise NetlistError(f"{where}: device {name} has {len(nodes)} terminals, {model} takes 4 (d g s b)")

    parameters = {}
    for setting in settings:
        key, value = setting.split("=", 1)
        key = key.lower()
        if not key or key in parameters:
            raise NetlistError(f"{where}: device {name} has a garbled or repeated parameter '{setting}'")
        parameters[key] = value

    width = _size(where, name, parameters, "w")
    length = _size(where, name, parameters, "l")
    fingers = _count(where, name, parameters, "ng")
    multiplier = _count(where, name, parameters, "m")
    return Device(name, model.lower(), *nodes, width, length, fingers, multiplier, parameters, number)


def _size(where, name, parameters, key):
    """A length in metres, as written, returned in um."""
    if key not in parameters:
        raise NetlistError(f"{where}: device {name} has no {key}")
    value = number(parameters[key])
    if value is None:
        raise NetlistError(f"{where}: device {name} has an unparsable {key}={parameters[key]}")
    if value <= 0:
        raise NetlistError(f"{where}: device {name} has {key}={parameters[key]}, which is not positive")
    return float(value * decimal.Decimal("1e6"))


def _count(where, name, parameters, key):
    if key not in parameters:
        return 1
    value = number(parameters[key])
    if value is None or value < 1 or value != value.to_integral_value():
        raise NetlistError(f"{where}: device {name} has {key}={parameters[key]}, which is not a whole number of 1 or more")
    return int(value)


def number(text):
    """A SPICE number with its scale suffix, as a Decimal, or None if the text is not one."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value = decimal.Decimal(match.group(1))
    if match.group(2):
        value *= decimal.Decimal(SCALES[match.group(2).lower()])
    return value


def _nets(devices):
    nets = {}
    for device in devices:
        for terminal, net in device.terminals():
            nets.setdefault(net, []).append((device.name, terminal))
    return nets


def _check_ports(subcircuit, required_ports):
    where = f"{subcircuit.path}:{subcircuit.line}"
    for port in subcircuit.ports:
        if port not in subcircuit.nets:
            raise NetlistError(f"{where}: port {port} of {subcircuit.name} is touched by no device")
    for port in required_ports:
        if port not in subcircuit.ports:
            raise NetlistError(f"{where}: required port {port} is missing from .subckt {subcircuit.name}")


def summary(subcircuit):
    models = collections.Counter(device.model for device in subcircuit.devices)
    counts = ", ".join(f"{count} {model}" for model, count in sorted(models.items()))
    lines = [
        f"{subcircuit.name} in {subcircuit.path}",
        f"ports    {' '.join(subcircuit.ports)}",
        f"devices  {len(subcircuit.devices)} ({counts})",
        f"nets     {len(subcircuit.nets)}",
    ]
    width = max(len(net) for net in subcircuit.nets)
    for net, pins in subcircuit.nets.items():
        lines.append(f"  {net:<{width}}  " + " ".join(f"{device}.{terminal}" for device, terminal in pins))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bolanes.netlist", description="read a cell schematic and print its devices and nets")
    parser.add_argument("file", help="SPICE file holding the subcircuit")
    parser.add_argument("name", nargs="?", help="subcircuit to read (default: the only one in the file)")
    args = parser.parse_args(argv)
    try:
        subcircuit = read(args.file, args.name)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(summary(subcircuit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
