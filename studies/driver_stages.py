"""Study bench figures with one and with two extracted sg13g2_buf_1 in front of each input pin.

Run from the project root as `python3 -m studies.driver_stages`. The plan shapes the input
edges with a pair of buffers per rail, and the bench keeps one to save run time. We run the
bench's together stimulus and every arrival order of its skewed one with each driver, for
every cell at tt and ss, and print the figures side by side.
"""

import concurrent.futures
import dataclasses
import math
import os
import pathlib
import resource
import sys

from bolanes import schematic, study
from bolanes.levels import BenchError
from studies import corners
from studies.corners import StudyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "studies" / "driver_stages"

CELLS = tuple(schematic.CELLS)
CORNERS = ("tt", "ss")
STAGES = (1, 2)
PARALLEL = 4

FIGURES = ("variance_ua2", "kit_variance_ua2", "variance_ratio", "variance_at_ps", "kit_variance_at_ps", "delay_ps",
           "kit_delay_ps", "delay_ratio", "spacer_ps", "energy_fj", "kit_energy_fj", "energy_ratio", "ned", "nsd",
           "quiet_evaluation_ua", "quiet_spacer_ua", "skew_lead_ps", "variance_skew_ratio", "variance_skew_ua2",
           "skew_kit_variance_ua2")


@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    vdd: float
    header: pathlib.Path
    stages: int
    order: tuple | None = None
    lead: int | None = None

    @property
    def name(self):
        return "together" if self.order is None else f"skew_{study.order_name(self.order)}"


# setup

def kit_setup():
    """The tt and ss corners, each with its header written for the runs, and the kit's .spiceinit for ngspice."""
    found = {corner["name"]: corner for corner in corners.corners()}
    if missing := [name for name in CORNERS if name not in found]:
        raise StudyError(f"the limits file has no corner {', '.join(missing)}")
    corners.spiceinit(FOLDER)
    os.environ["OMP_NUM_THREADS"] = "1"
    headers = {}
    for name in CORNERS:
        text, _ = corners.checked_header(found[name], CELLS[0])
        headers[name] = FOLDER / f"header_{name}.spice"
        headers[name].write_text(text)
    return [found[name] for name in CORNERS], headers


# runs

def run(job):
    """(figures, CPU seconds of its ngspice) of one run.

    Each job runs in a worker process of its own with one ngspice at a time, so the
    worker's child usage before and after the run is that run's CPU time alone.
    """
    folder = FOLDER / job.cell / job.corner / f"stages_{job.stages}"
    setup = study.prepare(job.cell, job.header, EXTRACTED / f"{job.cell}.spice", EXTRACTED, folder, job.vdd, 1,
                          job.stages)
    spent = []

    def simulate(stimulus, name):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        trace = study.simulate(setup, stimulus, name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
        return trace

    if job.order is None:
        stimulus = study.Stimulus(study.every_transition(setup.function), study.SETTLE_PS, {})
        figures = study.main_figures(simulate(stimulus, job.name), stimulus, setup)
    else:
        ratio, variance, kit_variance = study.skew_figures(simulate, setup, job.order, job.lead)
        figures = {"variance_skew_ratio": ratio, "variance_skew_ua2": variance, "skew_kit_variance_ua2": kit_variance}
    return {name: float(value) for name, value in figures.items()}, spent[0]


def run_all(headers, corner_list):
    """{(cell, corner, run name, stages): (job, figures, CPU seconds)} of every together run and every skewed run."""
    pool = concurrent.futures.ProcessPoolExecutor(PARALLEL)
    try:
        jobs = [Job(cell, corner["name"], corner["vdd"], headers[corner["name"]], stages)
                for cell in CELLS for corner in corner_list for stages in STAGES]
        together = {pool.submit(run, job): job for job in jobs}
        skewed = {}
        for future in concurrent.futures.as_completed(together):
            job = together[future]
            figures, _ = future.result()
            lead = math.ceil(figures["delay_ps"] / 10) * 10
            for order in study.arrival_orders(schematic.CELLS[job.cell]):
                skew = dataclasses.replace(job, order=order, lead=lead)
                skewed[pool.submit(run, skew)] = skew
        return {(job.cell, job.corner, job.name, job.stages): (job, *future.result())
                for future, job in (together | skewed).items()}
    finally:
        pool.shutdown(cancel_futures=True)


# figures

def bench_figures(results, cell, corner, stages):
    """The figures that the bench prints for one cell, corner and driver, with the worst skewed order."""
    _, together, _ = results[cell, corner, "together", stages]
    skews = [(job, figures) for job, figures, _ in results.values()
             if (job.cell, job.corner, job.stages) == (cell, corner, stages) and job.order is not None]
    worst, figures = max(skews, key=lambda skew: skew[1]["variance_skew_ratio"])
    return together | figures | {"skew_lead_ps": worst.lead}, study.order_name(worst.order)


def difference(one, two):
    if one == 0:
        return 0.0 if two == 0 else math.inf
    return (two - one) / abs(one)


def main():
    try:
        corner_list, headers = kit_setup()
        results = run_all(headers, corner_list)
    except (StudyError, BenchError) as error:
        print(f"driver_stages: {error}", file=sys.stderr)
        return 1

    print("Printed by `python3 -m studies.driver_stages` from the project root.")
    print("The study bench's figures with one and with two extracted sg13g2_buf_1 in front of every")
    print(f"input pin, on the extracted cells and kit counterparts, with {study.LOAD} on each output and")
    print(f"{study.EDGE_PS} ps edges at the ideal sources. Corners as the limits file gives them:")
    print(" and ".join(f"{corner['name']} (mos_{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)"
                       for corner in corner_list) + ".")
    print("Together is the bench's stimulus with every pair arriving at once. Skew is the worst of the")
    print("bench's arrival orders by variance ratio, each pair leading the next by the slowest")
    print("evaluation delay of the together run rounded up to 10 ps, so each driver runs with its own")
    print("lead. The difference is (two - one) / |one|. The times of the variance peaks and the")
    print("windows of the quiet currents count from the ideal source's edge, so the second buffer's")
    print("delay moves every pin edge against them.")

    largest = {}
    for cell in CELLS:
        for corner in CORNERS:
            (one, one_order), (two, two_order) = (bench_figures(results, cell, corner, stages) for stages in STAGES)
            print()
            print(f"{cell}, {corner}")
            print(f"{'figure':24} {'one':>12} {'two':>12} {'difference':>11}")
            print(f"{'skew worst order':24} {one_order:>12} {two_order:>12}")
            for name in FIGURES:
                change = difference(one[name], two[name])
                print(f"{name:24} {one[name]:12.4f} {two[name]:12.4f} {change:+11.2%}")
                if name not in largest or abs(change) > abs(largest[name][0]):
                    largest[name] = (change, cell, corner)

    print()
    print("Largest difference of each figure over the cells and corners")
    print(f"{'figure':24} {'difference':>11}  where")
    for name in FIGURES:
        change, cell, corner = largest[name]
        print(f"{name:24} {change:+11.2%}  {cell}, {corner}")

    print()
    print(f"CPU seconds of each ngspice run, user and system time, {PARALLEL} runs at a time")
    print(f"{'cell':14} {'corner':6} {'run':14} {'one':>8} {'two':>8} {'two/one':>8}")
    totals = {stages: 0.0 for stages in STAGES}
    keys = [key for key in results if key[3] == STAGES[0]]
    keys.sort(key=lambda key: (CELLS.index(key[0]), CORNERS.index(key[1]), key[2] != "together", key[2]))
    for cell, corner, name, _ in keys:
        one, two = (results[cell, corner, name, stages][2] for stages in STAGES)
        totals[STAGES[0]] += one
        totals[STAGES[1]] += two
        print(f"{cell:14} {corner:6} {name:14} {one:8.1f} {two:8.1f} {two / one:8.2f}")
    one, two = totals.values()
    print(f"{'all runs':36} {one:8.1f} {two:8.1f} {two / one:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
