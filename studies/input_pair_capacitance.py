"""Wiring capacitance of each paired net in the extracted SDMLp cells.

Run from the project root as `python3 -m studies.input_pair_capacitance`. The plan matches
and measures only X with X_N and Y with Y_N, and the second review of the plan asks how far
the input pairs are from the same bound.
"""

import pathlib
import sys

from bolanes import levels, netlist, schematic

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = tuple(schematic.CELLS)
PAIRS = (("X", "X_N"), ("Y", "Y_N"), ("A", "A_N"), ("B", "B_N"))
SELECT = ("S", "S_N")


def pairs(cell):
    """The pairs to compare in a cell, its select pair too where its schematic has one."""
    return PAIRS + ((SELECT,) if SELECT[0] in schematic.ports(schematic.CELLS[cell]) else ())
BOUND_FF = 0.15



class StudyError(Exception):
    """A netlist, net or capacitor value the study needs is missing or unreadable."""


def farads(text):
    value = netlist.number(text)
    if value is None:
        raise StudyError(f"unreadable capacitance {text!r}")
    value = float(value)
    if value < 0:
        raise StudyError(f"negative capacitance {text!r}")
    return value


def totals(text, cell):
    """{net: farads} summed over every capacitor touching each net of `.subckt CELL`, net names in upper case."""
    try:
        ports, body = levels.subcircuit(text, cell)
    except levels.BenchError as error:
        raise StudyError(str(error)) from None
    found = {port.upper(): 0.0 for port in ports}
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("C"):
            for node in [word for word in words[1:] if "=" not in word][:-1]:
                found.setdefault(node.upper(), 0.0)
            continue
        if len(words) != 4:
            raise StudyError(f"a capacitor line needs a name, two nodes and a value: {line.strip()!r}")
        first, second = words[1].upper(), words[2].upper()
        if first == second:
            raise StudyError(f"a capacitor has both ends on {first}: {line.strip()!r}")
        value = farads(words[3])
        found[first] = found.get(first, 0.0) + value
        found[second] = found.get(second, 0.0) + value
    return found


def differences(found, pairs=PAIRS):
    """(true net, its fF, false net, its fF, difference in fF) for each pair."""
    rows = []
    for true, false in pairs:
        if missing := [net for net in (true, false) if net not in found]:
            raise StudyError(f"the netlist has no net {', '.join(missing)}")
        true_ff, false_ff = found[true] * 1e15, found[false] * 1e15
        rows.append((true, true_ff, false, false_ff, abs(true_ff - false_ff)))
    return rows


def largest(rows):
    return max(rows, key=lambda row: row[4])


def main():
    report = ["Wiring capacitance of paired nets in build/extracted/CELL.spice, in fF. A net's total is the sum",
              "of every capacitor touching it, to any node, so a capacitor between the two nets of a pair counts",
              f"on both. The pair bound of the specification is {BOUND_FF} fF."]
    try:
        for cell in CELLS:
            path = ROOT / "build" / "extracted" / f"{cell}.spice"
            try:
                text = path.read_text()
            except OSError as error:
                raise StudyError(f"can't read {path}: {error.strerror}; run `signoff extract signoff/bolanes.toml`") from None
            rows = differences(totals(text, cell), pairs(cell))
            report += ["", cell, f"{'pair':10} {'true_ff':>8} {'false_ff':>8} {'diff_ff':>8} {'past_bound_ff':>13}"]
            for true, true_ff, false, false_ff, difference in rows:
                report.append(f"{true + '/' + false:10} {true_ff:8.3f} {false_ff:8.3f} {difference:8.3f} {difference - BOUND_FF:13.3f}")
            true, _, false, _, difference = largest(rows)
            report.append(f"largest difference: {true}/{false}, {difference:.3f} fF")
    except StudyError as error:
        print(f"input_pair_capacitance: {error}", file=sys.stderr)
        return 1
    print("Printed by `python3 -m studies.input_pair_capacitance` from the project root.")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
