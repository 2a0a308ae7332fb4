"""Early evaluation of the extracted sdmlp_and2_1 when one input pair leads the other.

Run from the project root as `python3 -m studies.early_evaluation`. The second review of
the plan expects Y_N to rise on B = 0 without waiting for A, which would make the cell's
timing and current depend on B.
"""

import dataclasses
import os
import pathlib
import shutil
import subprocess
import sys

import numpy

from bolanes import levels, traces

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "sdmlp_and2_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
FOLDER = ROOT / "build" / "studies" / "early_evaluation"

VDD = 1.5
TEMP = 25
LOAD = "5f"
EDGE_PS = 50
LEAD_PS = 300
START_PS = 1000
PHASE_PS = 2000
MAX_STEP = "5p"

INPUTS = ("A", "A_N", "B", "B_N")
CURRENTS = ["i(vsense_vdd)"] + [f"i(vsense_{pin.lower()})" for pin in INPUTS]
COLUMNS = ["time", "v(y)", "v(y_n)"] + CURRENTS


class StudyError(Exception):
    """A tool, file or value the study needs is missing or unreadable."""


@dataclasses.dataclass(frozen=True)
class Phase:
    """What one phase did: when each output crossed VDD/2 and the peak of the cell's own current."""
    y_ps: float | None
    y_n_ps: float | None
    peak_ua: float
    peak_ps: float


@dataclasses.dataclass(frozen=True)
class Case:
    lead: str
    a: int
    b: int
    leading_edge_ps: float
    trailing_edge_ps: float
    evaluation: Phase
    spacer: Phase


def edges(lead):
    """Start times in ps of each pair's rising edge and of its return to the spacer."""
    first, second = START_PS, START_PS + LEAD_PS
    timing = {lead: first, "A" if lead == "B" else "B": second}
    return {pair: (start, start + PHASE_PS) for pair, start in timing.items()}


def source(node, rise_ps, fall_ps, high):
    if not high:
        return f"V{node} {node} 0 0"
    return (f"V{node} {node} 0 PWL(0 0 {rise_ps}p 0 {rise_ps + EDGE_PS}p {VDD} "
            f"{fall_ps}p {VDD} {fall_ps + EDGE_PS}p 0)")


def deck(lead, a, b, netlist):
    ports, _ = levels.subcircuit(netlist.read_text(), CELL)
    expected = list(INPUTS) + ["Y", "Y_N", "VDD", "VSS"]
    if [port.upper() for port in ports] != expected:
        raise StudyError(f"{netlist} has ports {' '.join(ports)}; the study drives {' '.join(expected)}")
    timing = edges(lead)
    values = {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}
    lines = [
        f"* {CELL}, pair {lead} leads by {LEAD_PS} ps, A = {a}, B = {b}",
        ".lib cornerMOSlv.lib mos_tt",
        f".temp {TEMP}",
        f'.include "{netlist}"',
        f"VDD vdd 0 {VDD}",
        "Vsense_vdd vdd vdd_cell 0",
    ]
    for pin in INPUTS:
        node = pin.lower()
        lines.append(source(node, *timing[pin[0]], values[pin]))
        lines.append(f"Vsense_{node} {node} {node}_cell 0")
    stop = max(fall for _, fall in timing.values()) + PHASE_PS
    lines += [
        f"Xcell a_cell a_n_cell b_cell b_n_cell y y_n vdd_cell 0 {CELL}",
        f"CY y 0 {LOAD}",
        f"CY_N y_n 0 {LOAD}",
        f".tran {MAX_STEP} {stop}p 0 {MAX_STEP}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "run",
        f"wrdata trace.txt {' '.join(COLUMNS[1:])}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(text, folder):
    """Run one deck in its own folder, beside a copy of the kit's .spiceinit, and return the trace rows."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise StudyError("PDK_ROOT is not set")
    spiceinit = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"no {spiceinit}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    (folder / "trace.txt").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    if done.returncode:
        raise StudyError(f"ngspice exited with {done.returncode}; see {folder / 'ngspice.log'}")
    if failed := [line.strip() for line in output.split("\n") if levels.FAILURE.search(line)]:
        raise StudyError(f"ngspice: {failed[0]}; see {folder / 'ngspice.log'}")
    try:
        trace = (folder / "trace.txt").read_text()
    except OSError:
        raise StudyError(f"ngspice wrote no trace; see {folder / 'ngspice.log'}") from None
    try:
        return levels.read_table(trace, COLUMNS)
    except levels.BenchError as error:
        raise StudyError(f"{folder / 'trace.txt'}: {error}") from None


def peak(times, values, start, stop):
    """(largest value, its time) within [start, stop)."""
    inside = [(value, time) for time, value in zip(times, values) if start <= time < stop]
    if not inside:
        raise StudyError(f"the trace has no point between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return max(inside)


def phase(rows, rising, start, stop):
    table = numpy.array(rows)
    times, own = table[:, 0], table[:, 3:].sum(axis=1)
    found = {}
    for column, name in ((1, "y"), (2, "y_n")):
        found[name] = traces.crossing(times, table[:, column], VDD / 2, rising, start, stop)
    current, at = peak(times, own, start, stop)
    to_ps = lambda value: None if value is None else value * 1e12
    return Phase(to_ps(found["y"]), to_ps(found["y_n"]), current * 1e6, at * 1e12)


def run_case(lead, a, b, folder, netlist=NETLIST):
    """Simulate one case and return its crossings and peaks; the function must hold, or it fails."""
    if not netlist.is_file():
        raise StudyError(f"no extracted netlist {netlist}; run `signoff extract signoff/bolanes.toml` first")
    rows = simulate(deck(lead, a, b, netlist), folder)
    timing = edges(lead)
    trailing = "A" if lead == "B" else "B"
    half = EDGE_PS / 2
    leading_edge, trailing_edge = timing[lead][0] + half, timing[trailing][0] + half
    evaluation = phase(rows, True, timing[lead][0] * 1e-12, timing[lead][1] * 1e-12)
    spacer = phase(rows, False, timing[lead][1] * 1e-12, rows[-1][0] + 1e-12)

    high = "y" if a & b else "y_n"
    low = "y_n" if high == "y" else "y"
    if getattr(evaluation, f"{high}_ps") is None or getattr(evaluation, f"{low}_ps") is not None:
        raise StudyError(f"A = {a}, B = {b}: AND2 should raise {high.upper()} alone; see {folder}")
    if getattr(spacer, f"{high}_ps") is None:
        raise StudyError(f"A = {a}, B = {b}: {high.upper()} never returned to the spacer; see {folder}")
    return Case(lead, a, b, leading_edge, trailing_edge, evaluation, spacer)


def switched(case, which):
    """(output, crossing in ps) of the output that switched in the phase."""
    found = getattr(case, which)
    return ("Y", found.y_ps) if found.y_ps is not None else ("Y_N", found.y_n_ps)


def table(cases, which):
    lead = cases[0].lead
    trailing = "A" if lead == "B" else "B"
    offset = PHASE_PS if which == "spacer" else 0
    lines = [f"{'A':>2} {'B':>2} {'output':>6} {f'from {lead}':>8} {f'from {trailing}':>8} "
             f"{'early':>5} {'peak_ua':>8} {f'peak from {lead}':>12} {f'peak from {trailing}':>12}"]
    for case in cases:
        output, at = switched(case, which)
        found = getattr(case, which)
        leading, trailing_edge = case.leading_edge_ps + offset, case.trailing_edge_ps + offset
        lines.append(f"{case.a:>2} {case.b:>2} {output:>6} {at - leading:8.1f} {at - trailing_edge:8.1f} "
                     f"{'yes' if at < trailing_edge else 'no':>5} {found.peak_ua:8.1f} "
                     f"{found.peak_ps - leading:12.1f} {found.peak_ps - trailing_edge:12.1f}")
    return lines


def main():
    try:
        found = {lead: [run_case(lead, a, b, FOLDER / f"lead_{lead.lower()}_a{a}_b{b}") for b in (0, 1) for a in (0, 1)]
                 for lead in ("B", "A")}
    except (StudyError, levels.BenchError) as error:
        print(f"early_evaluation: {error}", file=sys.stderr)
        return 1
    print("Printed by `python3 -m studies.early_evaluation` from the project root.")
    print(f"{CELL}, extracted, tt (mos_tt, {VDD} V, {TEMP} C), {LOAD} on Y and Y_N, {EDGE_PS} ps input edges")
    print(f"One pair leads the other by {LEAD_PS} ps on evaluation and again on the return to the spacer.")
    print("Times in ps from the 50 percent point of each pair's edge to the output crossing VDD/2.")
    print("Early means the output crossed before the trailing pair's edge. The peak is the largest")
    print("cell current (VDD plus input pins) in the phase, and its time from each edge.")
    for lead in ("B", "A"):
        for which, title in (("evaluation", "evaluation"), ("spacer", "return to the spacer")):
            print()
            print(f"{lead} leads, {title}")
            print("\n".join(table(found[lead], which)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
