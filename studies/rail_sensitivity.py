"""Sensitivity of sdmlp_and2_1's variance_ratio to capacitance added on its internal net X.

Run from the project root as `python3 -m studies.rail_sensitivity`. Finding R4 of the plan's
review sizes the rail_lengthened fault from this run: a detour on X of twice the capacitance
that puts the ratio past the specification's bound at both corners.

Each point takes the extracted cell (build/extracted/sdmlp_and2_1.spice), adds a capacitor
of C fF from its internal net x to VSS inside a copy of the subcircuit, and runs the study
bench's simultaneous-arrival stimulus on it beside the kit counterpart, at each corner of
the locked specification, with the header that signoff writes for that corner. The points
run side by side, each ngspice on one thread in its own folder under
build/studies/rail_sensitivity. The ratio need not rise with C, so the study prints every
crossing of the bound, takes the added capacitance from which the ratio stays past it at
both corners to the end of the sweep, and runs one more point at twice that."""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import shutil
import sys
import time

from bolanes import levels, study
from bolanes.levels import BenchError
from studies import corners
from studies import input_pair_capacitance as capacitance
from studies.corners import StudyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "sdmlp_and2_1"
NET = "x"           # X, the paper's Out, as the extracted netlist names it
EXTRACTED = ROOT / "build" / "extracted"
NETLIST = EXTRACTED / f"{CELL}.spice"
ROW = f"{CELL}_variance"
FIGURE = f"{CELL}.variance_ratio"
FOLDER = ROOT / "build" / "studies" / "rail_sensitivity"

# added capacitance on X, fF
STEPS_FF = tuple(step / 2 for step in range(15))
# the sweep must end this far past the bound at every corner
CLEARLY_PAST = 0.02


# configuration

def bound(path=corners.LIMITS):
    """The bound of the variance row that the fault must break."""
    rows = [row for row in corners.limits(path).get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or rows[0].get("figure") != FIGURE or "max" not in rows[0]:
        raise StudyError(f"{path} has no row {ROW} with figure {FIGURE} and a max")
    return float(rows[0]["max"])


# netlist

def loaded(text, added_ff, cell=CELL, net=NET):
    """The subcircuit alone, with a capacitor of added_ff from net to VSS before its .ends."""
    try:
        ports, body = levels.subcircuit(text, cell)
    except BenchError as error:
        raise StudyError(str(error)) from None
    nodes = {word for line in body for word in line.split()[1:] if "=" not in word}
    if net not in nodes:
        raise StudyError(f"{cell} has no net {net}")
    if net.upper() in (port.upper() for port in ports):
        raise StudyError(f"{net} is a port of {cell}, not its internal net")
    if "VSS" not in ports:
        raise StudyError(f"{cell} has no port VSS")
    lines = [f"* {cell} as extracted, with {added_ff:g} fF added from {net} to VSS by studies/rail_sensitivity.py",
             f".subckt {cell} {' '.join(ports)}", *body]
    if added_ff:
        lines.append(f"Cstudy_{net} {net} VSS {added_ff:g}f")
    return "\n".join(lines + [f".ends {cell}", ""])


def net_ff(text, cell=CELL, net=NET):
    try:
        return capacitance.totals(text, cell)[net.upper()] * 1e15
    except (capacitance.StudyError, KeyError) as error:
        raise StudyError(f"no capacitance of {net} in {cell}: {error}") from None


# runs

def point(corner, head, added_ff, text, name=None):
    """(variance_ratio, cell variance uA2, kit variance uA2, time of the cell's peak in ps) with added_ff on X
    at one corner, or the bench's message when the loaded cell no longer settles in its phases."""
    folder = FOLDER / (name or f"{corner['name']}_{added_ff:g}ff")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(head)
    (folder / f"{CELL}.spice").write_text(loaded(text, added_ff))
    setup = study.prepare(CELL, folder / "header.spice", folder / f"{CELL}.spice", EXTRACTED, folder, corner["vdd"])
    stimulus = study.Stimulus(study.every_transition(setup.function), study.SETTLE_PS, {})
    trace = study.simulate(setup, stimulus, "together")
    try:
        study.settled(trace, stimulus, setup.function, setup.vdd)
    except BenchError as error:
        return str(error)
    cell_variance, kit_variance, at, _ = study.run_figures(trace, stimulus, setup)
    return cell_variance / kit_variance, cell_variance, kit_variance, at


def crossings(steps, ratios, bound):
    """(added fF, +1 going past the bound or -1 coming back under it, slope per fF of the segment) of each
    crossing, interpolated between the points around it. A clean cell past the bound crosses at 0."""
    found = [(0.0, 1, None)] if ratios[0] > bound else []
    for c0, r0, c1, r1 in zip(steps, ratios, steps[1:], ratios[1:]):
        if (r0 > bound) != (r1 > bound):
            found.append((c0 + (c1 - c0) * (bound - r0) / (r1 - r0), 1 if r1 > bound else -1, (r1 - r0) / (c1 - c0)))
    return found


def past_from(found):
    """Added fF from which the ratio stays past the bound to the end of the sweep, or None."""
    return found[-1][0] if found and found[-1][1] > 0 else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="variance_ratio of sdmlp_and2_1 against capacitance added on X")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2, help="ngspice runs side by side")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        found, limit = corners.corners(), bound()
        heads = {corner["name"]: corners.checked_header(corner, CELL) for corner in found}
        try:
            text = NETLIST.read_text()
        except OSError as error:
            raise StudyError(f"can't read {NETLIST}: {error.strerror}; `make extract` writes it") from None
        clean_ff = net_ff(text)
        if FOLDER.exists():
            shutil.rmtree(FOLDER)
        corners.spiceinit(FOLDER / "spice")
        names = [corner["name"] for corner in found]
        with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
            def sweep(jobs, folder=None):
                """{(corner name, added fF): result} of points run side by side."""
                run = lambda job: point(job[0], heads[job[0]["name"]][0], job[1], text, folder and f"{job[0]['name']}_{folder}")
                return {(corner["name"], added): result for (corner, added), result in zip(jobs, pool.map(run, jobs))}

            table = sweep([(corner, added) for corner in found for added in STEPS_FF])
            if failed := [f"{name} {added:g} fF: {result}" for (name, added), result in table.items() if isinstance(result, str)]:
                raise StudyError(f"the sweep must settle at every point; {failed[0]}")
            ratios = {name: [table[name, added][0] for added in STEPS_FF] for name in names}
            found_crossings = {name: crossings(STEPS_FF, ratios[name], limit) for name in names}
            if short := [name for name in names if past_from(found_crossings[name]) is None or ratios[name][-1] < limit + CLEARLY_PAST]:
                raise StudyError(f"at {', '.join(short)} the ratio is not {CLEARLY_PAST} past {limit} at the end of the sweep, "
                                 f"{STEPS_FF[-1]:g} fF; extend STEPS_FF")
            needed = max(past_from(found_crossings[name]) for name in names)
            size = round(2 * needed, 3)
            detour = {name: result for (name, _), result in sweep([(corner, size) for corner in found], "detour").items()}
    except (StudyError, BenchError) as error:
        print(f"rail_sensitivity: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("Printed by `python3 -m studies.rail_sensitivity` from the project root.")
    print(f"{CELL}, extracted, with C fF added from its internal net {NET} (X) to VSS inside a copy of its")
    print("subcircuit. The study bench's simultaneous-arrival stimulus (every ordered pair of input values,")
    print(f"each evaluation after a spacer, {study.SETTLE_PS} ps phases, {study.STEP_PS} ps step), with "
          f"{study.COUNTERPARTS['and2'][0]} beside it on the same values.")
    print(f"X carries {clean_ff:.3f} fF of extracted wiring capacitance before any is added (x_ff = that plus C).")
    for corner in found:
        same = "the same as signoff's" if heads[corner["name"]][1] else "not compared, signoff's not found"
        kit = [table[corner["name"], added][2] for added in STEPS_FF]
        print(f"Corner {corner['name']}: mos_{corner['process']}, {corner['vdd']} V, {corner['temp']} C, header {same}; "
              f"kit variance {min(kit):.1f} to {max(kit):.1f} uA2.")
    print(f"Specification row {ROW}: variance_ratio at most {limit}. at_ps is the time of the cell's")
    print("peak variance after the cycle starts.")
    print()
    columns = "".join(f" {name + '_ratio':>9} {name + '_ua2':>9} {name + '_at_ps':>9}" for name in names)
    print(f"{'C_ff':>5} {'x_ff':>6}{columns}")
    for added in STEPS_FF:
        cells = "".join(f" {table[name, added][0]:9.4f} {table[name, added][1]:9.1f} {table[name, added][3]:9.0f}" for name in names)
        print(f"{added:5.2f} {clean_ff + added:6.3f}{cells}")
    print()
    for name in names:
        words = []
        for at, sense, per_ff in found_crossings[name]:
            if per_ff is None:
                words.append("past the bound with nothing added (crossing 0 fF)")
            else:
                words.append(f"{'past' if sense > 0 else 'back under'} it at {at:.2f} fF (slope {per_ff:+.4f} per fF there)")
        print(f"{name}: {'; '.join(words)}")
    print(f"Past the bound at both corners from {needed:.2f} fF added on, to the end of the sweep.")
    print(f"Detour size for rail_lengthened, twice that: {size:.2f} fF added on X ({clean_ff + size:.2f} fF on X).")
    for name in names:
        result = detour[name]
        if isinstance(result, str):
            print(f"At that size, {name}: the cell no longer settles in the bench's phases ({result}).")
        else:
            print(f"At that size, {name}: variance_ratio {result[0]:.4f}.")
    print(f"{len(STEPS_FF) * len(names) + len(names)} runs, {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU minutes in ngspice, "
          f"{time.monotonic() - started:.0f} s on {args.jobs} threads.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
