import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

from bolanes import levels, study, traces
from bolanes.levels import BenchError, Level

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "study_header.spice"
FAKE_CELL = CASES / "study_cell_rc.spice"
VDD = 1.5
PS = 1e-12

# the fake cells of tests/cases: time constants with the bench's 5 fF load, and capacitances
TAU_Y_PS = 5.0e3 * 20e-15 / PS
TAU_Y_N_PS = 7.8e3 * 20e-15 / PS
TAU_KIT_PS = 4.0e3 * 15e-15 / PS
OUTPUT_F = 20e-15
KIT_OUTPUT_F = 15e-15
PIN_F = 2e-15
KIT_PIN_F = 1e-15


def key(value):
    return tuple(sorted(value.items()))


# synthetic traces: every ramp is linear between whole picoseconds, so a crossing or an
# integral of the trace is exact

EDGE = 50


def corners(points, times):
    """The trace over `times` (s) through the (ps, value) corners."""
    return numpy.interp(times, numpy.array([time for time, _ in points]) * PS, [value for _, value in points])


def dual_rail(stimulus, function, evaluation=None, spacer=None, kit=None, step_ps=1.0):
    """The bench's voltages for a cell and kit cell that behave exactly as asked.

    Each rail of an input ramps up over 50 ps from its pair's arrival and back down at the
    end of the phase, so it crosses VDD/2 25 ps after each. The output rail of each cycle
    crosses VDD/2 evaluation[cycle] ps after the last rail does and falls through 10 percent
    spacer[cycle] ps after the first rail falls through VDD/2. The kit's pins move when
    their value changes, and its output crosses VDD/2 kit[cycle] ps after the last changed
    pin does.
    """
    count = len(stimulus.values)
    evaluation = evaluation or [40.0] * count
    spacer = spacer or [60.0] * count
    kit = kit or [30.0] * count
    times = numpy.arange(0, stimulus.stop_ps + step_ps / 2, step_ps) * PS
    phase, names = stimulus.phase_ps, study.inputs(function)
    pins = {rail: [(0.0, 0.0)] for rail in study.rails(function)}
    outputs = {"y": [(0.0, 0.0)], "y_n": [(0.0, 0.0)]}
    kit_pins = {name: [(0.0, 0.0)] for name in names}
    kit_output = [(0.0, 0.0)]
    expected = study.outputs(function, stimulus.values)
    before, was = {name: 0 for name in names}, 0
    for cycle, value in enumerate(stimulus.values):
        start = stimulus.start(cycle)
        arrive = {name: start + stimulus.arrival_ps.get(name, 0) for name in names}
        for name in names:
            at = arrive[name]
            pins[name if value[name] else f"{name}_N"] += [(at, 0), (at + EDGE, VDD), (at + phase, VDD), (at + phase + EDGE, 0)]
        rise = max(arrive.values()) + evaluation[cycle]
        fall = min(arrive.values()) + phase + EDGE / 2 + spacer[cycle] - 0.9 * EDGE
        outputs["y" if expected[cycle] else "y_n"] += [(rise, 0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0)]
        changed = [name for name in names if value[name] != before[name]]
        for name in changed:
            kit_pins[name] += [(arrive[name], VDD * before[name]), (arrive[name] + EDGE, VDD * value[name])]
        if expected[cycle] != was:
            change = max(arrive[name] for name in changed) + kit[cycle]
            kit_output += [(change, VDD * was), (change + EDGE, VDD * expected[cycle])]
        before, was = value, expected[cycle]
    trace = {"time": times}
    trace |= {f"v(pin_cell_{rail.lower()})": corners(points, times) for rail, points in pins.items()}
    trace |= {f"v(cell_{rail})": corners(points, times) for rail, points in outputs.items()}
    trace |= {f"v(pin_kit_{name.lower()})": corners(points, times) for name, points in kit_pins.items()}
    trace["v(kit_x)"] = corners(kit_output, times)
    return trace


def held(trace, column, at_ps, level):
    """The trace with one column at `level` in the sample at at_ps alone, so that a reading 1 ps
    earlier or later sees the column as it was."""
    changed = dict(trace)
    changed[column] = numpy.where(numpy.abs(trace["time"] - at_ps * PS) < 0.5 * PS, level, trace[column])
    return changed


TOGETHER = study.Stimulus(study.every_transition("and2"), 1000, {})
EXPECTED = study.outputs("and2", TOGETHER.values)
Y_CYCLE = EXPECTED.index(1)
Y_N_CYCLE = EXPECTED.index(0)
SETUP = study.Setup("sdmlp_and2_1", "and2", [], "sg13g2_and2_1", [], [], HEADER, [], pathlib.Path("."), VDD, 4)


# stimulus

@pytest.mark.parametrize("function, count", [("and2", 4), ("or2", 4), ("xor2", 4), ("mux2", 8)])
def test_windows_visit_every_ordered_pair_once(function, count):
    values = study.every_transition(function)
    stimulus = study.Stimulus(values, 1000, {})
    pairs = [(key(values[cycle - 1]), key(values[cycle])) for cycle in range(1, len(values))]
    assert len(set(pairs)) == len(pairs) == count ** 2
    assert stimulus.window_starts() == pytest.approx([(500 + 2000 * cycle) * PS for cycle in range(1, len(values))])
    assert stimulus.stop_ps == 500 + 2000 * (len(values) + 1)


def test_arrival_orders_of_two_pairs_are_both_strict_orders():
    assert study.arrival_orders("and2") == [(("A",), ("B",)), (("B",), ("A",))]


def test_arrival_orders_of_three_pairs_include_each_pair_last_alone():
    orders = study.arrival_orders("mux2")
    assert len(orders) == len(set(orders)) == 9
    assert {order for order in orders if len(order) == 3} == {tuple((name,) for name in names) for names in
                                                              [("A", "B", "S"), ("A", "S", "B"), ("B", "A", "S"),
                                                               ("B", "S", "A"), ("S", "A", "B"), ("S", "B", "A")]}
    assert {order for order in orders if len(order) == 2} == {(("B", "S"), ("A",)), (("A", "S"), ("B",)), (("A", "B"), ("S",))}
    assert len({study.order_name(order) for order in orders}) == 9


def test_a_skewed_stimulus_delays_each_group_and_lengthens_the_phase():
    stimulus = study.skewed("mux2", (("A", "S"), ("B",)), 70)
    assert stimulus.arrival_ps == {"A": 0, "S": 0, "B": 70}
    assert stimulus.phase_ps == study.SETTLE_PS + 70
    stimulus = study.skewed("mux2", (("S",), ("B",), ("A",)), 70)
    assert stimulus.arrival_ps == {"S": 0, "B": 70, "A": 140}
    assert stimulus.phase_ps == study.SETTLE_PS + 140


def test_rail_edges_rise_in_each_evaluation_of_their_value_and_fall_in_the_spacer():
    values = [{"A": 1, "B": 0}, {"A": 1, "B": 1}, {"A": 0, "B": 0}]
    stimulus = study.Stimulus(values, 1000, {"B": 100})
    assert study.rail_edges(stimulus, "A", VDD) == [(500, VDD), (1500, 0.0), (2500, VDD), (3500, 0.0)]
    assert study.rail_edges(stimulus, "A_N", VDD) == [(4500, VDD), (5500, 0.0)]
    assert study.rail_edges(stimulus, "B", VDD) == [(2600, VDD), (3600, 0.0)]
    assert study.rail_edges(stimulus, "B_N", VDD) == [(600, VDD), (1600, 0.0), (4600, VDD), (5600, 0.0)]
    assert study.kit_edges(stimulus, "B", VDD) == [(600, 0.0), (2600, VDD), (4600, 0.0)]


def test_pwl_ramps_only_where_the_level_changes():
    text = study.pwl("src_cell_a", [(500, VDD), (1500, 0.0), (2500, 0.0), (4500, VDD)])
    assert text.split("\n")[0] == "Vsrc_cell_a src_cell_a 0 PWL("
    words = " ".join(line.lstrip("+") for line in text.split("\n")[1:]).replace(")", "").split()
    points = [(words[n], words[n + 1]) for n in range(0, len(words), 2)]
    assert points == [("0", "0"), ("500.00p", "0"), ("550.00p", "1.5"), ("1500.00p", "1.5"), ("1550.00p", "0"),
                      ("4500.00p", "0"), ("4550.00p", "1.5")]


# setup

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    shutil.copy(CASES / "study_kit_and2.spice", folder / "sg13g2_and2_1.spice")
    shutil.copy(CASES / "study_buf.spice", folder / "sg13g2_buf_1.spice")
    return folder


@pytest.fixture(scope="module")
def fake(extracted, tmp_path_factory):
    return study.prepare("sdmlp_and2_1", HEADER, FAKE_CELL, extracted, tmp_path_factory.mktemp("study") / "run", VDD, jobs=4)


def test_prepare_reads_every_port(fake, extracted):
    assert (fake.cell, fake.function, fake.kit) == ("sdmlp_and2_1", "and2", "sg13g2_and2_1")
    assert fake.ports == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]
    assert fake.kit_ports == ["X", "A", "B", "VDD", "VSS"]
    assert fake.driver_ports == ["X", "A", "VDD", "VSS"]
    assert fake.netlists == [FAKE_CELL, extracted / "sg13g2_and2_1.spice", extracted / "sg13g2_buf_1.spice"]
    assert fake.folder.is_dir() and fake.jobs == 4


def test_the_deck_connects_each_port_by_name(extracted, tmp_path):
    setup = study.prepare("sdmlp_and2_1", HEADER, CASES / "study_cell_ports_moved.spice", extracted, tmp_path, VDD, jobs=0)
    assert setup.jobs == 1
    deck = study.deck(setup, TOGETHER, "ports").split("\n")
    assert "Xcell 0 cell_y_n cell_b_n cell_a_n cell_vdd cell_y cell_b cell_a sdmlp_and2_1" in deck
    assert "Xkit kit_x kit_a kit_b kit_vdd 0 sg13g2_and2_1" in deck
    assert "Xdrive0_cell_a_n pin_cell_a_n src_cell_a_n vdd 0 sg13g2_buf_1" in deck
    assert "Vcell_a_n pin_cell_a_n cell_a_n 0" in deck
    assert "Vcell_vdd vdd cell_vdd 0" in deck and "Vkit_vdd vdd kit_vdd 0" in deck
    assert f".tran 5.000p {TOGETHER.stop_ps:.2f}p 0 5.000p" in deck
    assert f"wrdata trace.txt {' '.join(study.columns(setup.function)[1:])}" in deck
    alone = study.deck(setup, TOGETHER, "alone", kit=False, step_ps=2.5)
    assert "Xkit" not in alone and "kit" not in alone.split("wrdata")[1] and ".tran 2.500p" in alone


@pytest.mark.parametrize("cell, netlist, kit, driver, message", [
    ("sdmlp_nand2_1", FAKE_CELL, "study_kit_and2.spice", "study_buf.spice", "knows no cell sdmlp_nand2_1"),
    ("sg13g2_and2_1", FAKE_CELL, "study_kit_and2.spice", "study_buf.spice", "knows no cell sg13g2_and2_1"),
    ("sdmlp_and2_1", CASES / "study_absent.spice", "study_kit_and2.spice", "study_buf.spice", "can't read"),
    ("sdmlp_and2_1", CASES / "study_kit_and2.spice", "study_kit_and2.spice", "study_buf.spice", "no .subckt sdmlp_and2_1"),
    ("sdmlp_and2_1", CASES / "study_cell_wrong_ports.spice", "study_kit_and2.spice", "study_buf.spice",
     "has ports A A_N B S S_N Y Y_N VDD VSS; the bench drives"),
    ("sdmlp_and2_1", FAKE_CELL, None, "study_buf.spice", "no extracted netlist .*sg13g2_and2_1.spice"),
    ("sdmlp_and2_1", FAKE_CELL, "study_kit_and2.spice", None, "no extracted netlist .*sg13g2_buf_1.spice"),
    ("sdmlp_and2_1", FAKE_CELL, "study_kit_wrong_ports.spice", "study_buf.spice", "sg13g2_and2_1 has ports Y A B VDD VSS"),
    ("sdmlp_and2_1", FAKE_CELL, "study_kit_and2.spice", "study_buf_wrong_ports.spice", "sg13g2_buf_1 has ports X A VDD VSS VNW"),
])
def test_prepare_fails_on_a_missing_or_mismatched_netlist(tmp_path, cell, netlist, kit, driver, message):
    folder = tmp_path / "extracted"
    folder.mkdir()
    if kit:
        shutil.copy(CASES / kit, folder / "sg13g2_and2_1.spice")
    if driver:
        shutil.copy(CASES / driver, folder / "sg13g2_buf_1.spice")
    with pytest.raises(BenchError, match=message):
        study.prepare(cell, HEADER, netlist, folder, tmp_path / "run", VDD)
    assert not (tmp_path / "run").exists()


def test_prepare_fails_without_a_header(extracted, tmp_path):
    with pytest.raises(BenchError, match="no header"):
        study.prepare("sdmlp_and2_1", CASES / "study_no_header.spice", FAKE_CELL, extracted, tmp_path, VDD)


# a cell's own current and power

def test_own_current_and_power_add_the_supply_and_every_pin():
    trace = {"i(vcell_vdd)": numpy.array([2e-6, -1e-6]), "v(pin_cell_a)": numpy.array([1.5, 0.0]),
             "i(vcell_a)": numpy.array([3e-6, 5e-6]), "v(pin_cell_a_n)": numpy.array([0.5, 1.0]),
             "i(vcell_a_n)": numpy.array([-4e-6, 1e-6])}
    assert study.own_current(trace, "cell", ["A", "A_N"]) == pytest.approx([1e-6, 5e-6])
    assert study.own_power(trace, "cell", ["A", "A_N"], 1.2) == pytest.approx([1.2 * 2e-6 + 1.5 * 3e-6 - 0.5 * 4e-6,
                                                                              -1.2 * 1e-6 + 0.0 * 5e-6 + 1.0 * 1e-6])


# variance, energy, NED and NSD against closed forms

def bumps(stimulus, times, at_ps, amplitudes):
    """A triangle of 100 ps on either side of at_ps in each window, as high as its amplitude."""
    found = numpy.zeros(len(times))
    for start, amplitude in zip(stimulus.window_starts(), amplitudes):
        found += amplitude * numpy.clip(1 - numpy.abs(times - start - at_ps * PS) / (100 * PS), 0, None)
    return found


@pytest.mark.parametrize("early, late, value, at", [
    # population variances: 125 uA2 of 10, 40, 20, 30 uA and 100 uA2 of 0, 20, 0, 20 uA
    ([10e-6, 40e-6, 20e-6, 30e-6], [0, 20e-6, 0, 20e-6], 125.0, 300),
    ([0, 20e-6, 0, 20e-6], [10e-6, 40e-6, 20e-6, 30e-6], 125.0, 1500),
    ([30e-6, 30e-6, 30e-6, 30e-6], [0, 20e-6, 0, 20e-6], 100.0, 1500),
])
def test_variance_of_windows_built_by_hand(early, late, value, at):
    stimulus = study.Stimulus([{"A": 0, "B": 0}] * 5, 1000, {})
    times = numpy.arange(0, stimulus.stop_ps + 0.5) * PS
    current = 100e-6 + bumps(stimulus, times, 300, early) + bumps(stimulus, times, 1500, late)
    found, found_at = study.variance({"time": times}, stimulus, current)
    assert found == pytest.approx(value, rel=1e-9)
    assert found_at == pytest.approx(at)


def test_energy_ned_and_nsd_of_windows_built_by_hand():
    # a trapezoid of power in each window, 10 ps ramps and 190 ps flat: energy = power * 200 ps
    stimulus = study.Stimulus([{"A": 0, "B": 0}] * 5, 1000, {})
    times = numpy.arange(0, stimulus.stop_ps + 0.5) * PS
    fj = [2.0, 3.0, 4.0, 3.0]
    points = [(0, 0)]
    for start, energy in zip(stimulus.window_starts(), fj):
        start, power = start / PS + 700, energy * 1e-15 / 200e-12
        points += [(start, 0), (start + 10, power), (start + 200, power), (start + 210, 0)]
    power = corners(points + [(stimulus.stop_ps, 0)], times)
    found = study.energies({"time": times}, stimulus, power)
    assert found == pytest.approx(fj, rel=1e-9)
    ned, nsd = traces.spread(found)
    assert ned == pytest.approx((4 - 2) / 4)
    assert nsd == pytest.approx(math.sqrt(((2 - 3) ** 2 + 0 + (4 - 3) ** 2 + 0) / 4) / 3)


# phases that end where they should

def test_a_working_cell_is_settled():
    trace = dual_rail(TOGETHER, "and2")
    study.settled(trace, TOGETHER, "and2", VDD)
    study.kit_settled(trace, TOGETHER, "and2", VDD)


def end_of_evaluation(cycle):
    return TOGETHER.start(cycle) + TOGETHER.phase_ps - study.CHECK_BEFORE_PS


def end_of_spacer(cycle):
    return TOGETHER.start(cycle) + 2 * TOGETHER.phase_ps - study.CHECK_BEFORE_PS


@pytest.mark.parametrize("column, at, level, message", [
    ("v(cell_y)", end_of_evaluation(Y_CYCLE), 0.9 * VDD - 0.001, "Y is at 1.349 V at the end of the evaluation"),
    ("v(cell_y)", end_of_evaluation(Y_CYCLE), 0.9 * VDD + 0.001, None),
    ("v(cell_y_n)", end_of_evaluation(Y_CYCLE), 0.1 * VDD + 0.001, "Y_N is at 0.151 V at the end of the evaluation"),
    ("v(cell_y_n)", end_of_evaluation(Y_CYCLE), 0.1 * VDD - 0.001, None),
    ("v(cell_y_n)", end_of_evaluation(Y_N_CYCLE), 0.9 * VDD - 0.001, "Y_N is at 1.349 V"),
    ("v(cell_y_n)", end_of_evaluation(Y_N_CYCLE), 0.9 * VDD + 0.001, None),
    ("v(cell_y)", end_of_evaluation(Y_N_CYCLE), 0.1 * VDD + 0.001, "Y is at 0.151 V"),
    ("v(cell_y)", end_of_spacer(Y_CYCLE), 0.1 * VDD + 0.001, "Y is at 0.151 V at the end of the spacer"),
    ("v(cell_y)", end_of_spacer(Y_CYCLE), 0.1 * VDD - 0.001, None),
    ("v(cell_y_n)", end_of_spacer(Y_N_CYCLE), 0.1 * VDD + 0.001, "Y_N is at 0.151 V at the end of the spacer"),
    ("v(cell_y_n)", end_of_spacer(Y_N_CYCLE), 0.1 * VDD - 0.001, None),
])
def test_settled_at_its_limits(column, at, level, message):
    trace = held(dual_rail(TOGETHER, "and2"), column, at, level)
    if message:
        with pytest.raises(BenchError, match=message):
            study.settled(trace, TOGETHER, "and2", VDD)
    else:
        study.settled(trace, TOGETHER, "and2", VDD)


@pytest.mark.parametrize("cycle, level, fails", [
    (Y_CYCLE, 0.9 * VDD - 0.001, True),
    (Y_CYCLE, 0.9 * VDD + 0.001, False),
    (Y_N_CYCLE, 0.1 * VDD + 0.001, True),
    (Y_N_CYCLE, 0.1 * VDD - 0.001, False),
])
def test_kit_settled_at_its_limits(cycle, level, fails):
    trace = held(dual_rail(TOGETHER, "and2"), "v(kit_x)", TOGETHER.start(cycle + 1) - study.CHECK_BEFORE_PS, level)
    if fails:
        with pytest.raises(BenchError, match="the kit's output is at"):
            study.kit_settled(trace, TOGETHER, "and2", VDD)
    else:
        study.kit_settled(trace, TOGETHER, "and2", VDD)


def end_of_kit_cycle(cycle):
    return TOGETHER.start(cycle + 1) - study.CHECK_BEFORE_PS


@pytest.mark.parametrize("column, at, level, message", [
    ("v(cell_y)", end_of_evaluation(Y_CYCLE), 0.9 * VDD - 0.001, "Y is at 1.349 V at the end of the evaluation"),
    ("v(cell_y)", end_of_evaluation(Y_CYCLE), 0.9 * VDD + 0.001, None),
    ("v(cell_y_n)", end_of_spacer(Y_N_CYCLE), 0.1 * VDD + 0.001, "Y_N is at 0.151 V at the end of the spacer"),
    ("v(kit_x)", end_of_kit_cycle(Y_CYCLE), 0.9 * VDD - 0.001, "the kit's output is at 1.349 V"),
    ("v(kit_x)", end_of_kit_cycle(Y_CYCLE), 0.9 * VDD + 0.001, None),
    ("v(kit_x)", end_of_kit_cycle(Y_N_CYCLE), 0.1 * VDD + 0.001, "the kit's output is at 0.151 V"),
])
def test_figures_are_taken_only_when_the_cell_and_the_kit_settle(column, at, level, message):
    trace = held(dual_rail(TOGETHER, "and2"), column, at, level)
    # every current at zero, so that a trace that got past the checks would give figures
    zero = numpy.zeros(len(trace["time"]))
    trace = {name: trace.get(name, zero) for name in study.columns("and2")}
    if message:
        with pytest.raises(BenchError, match=message):
            study.run_figures(trace, TOGETHER, SETUP)
    else:
        assert study.run_figures(trace, TOGETHER, SETUP)[:2] == (0.0, 0.0)


# delays

def spread_over(count, base, changes):
    found = [base] * count
    for cycle, value in changes.items():
        found[cycle] = value
    return found


@pytest.mark.parametrize("evaluation, spacer, expected", [
    ({5: 70.0, 12: 50.0}, {3: 90.0, 14: 120.0}, (70.0, 120.0)),
    ({5: 50.0, 12: 70.0}, {3: 120.0, 14: 90.0}, (70.0, 120.0)),
    ({0: 300.0}, {0: 400.0}, (40.0, 60.0)),
])
def test_delays_are_the_slowest_over_the_windows(evaluation, spacer, expected):
    count = len(TOGETHER.values)
    trace = dual_rail(TOGETHER, "and2", spread_over(count, 40.0, evaluation), spread_over(count, 60.0, spacer))
    assert study.delays(trace, TOGETHER, "and2", VDD) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("function, arrival", [
    ("and2", {"B": 100}), ("and2", {"A": 100}), ("mux2", {"A": 0, "B": 80, "S": 160}), ("mux2", {"S": 0, "A": 80, "B": 80}),
])
def test_delays_run_from_the_last_arrival_and_the_first_departure(function, arrival):
    stimulus = study.Stimulus(study.every_transition(function), 1000 + max(arrival.values()), arrival)
    count = len(stimulus.values)
    trace = dual_rail(stimulus, function, spread_over(count, 40.0, {7: 55.0}), spread_over(count, 60.0, {9: 75.0}))
    assert study.delays(trace, stimulus, function, VDD) == pytest.approx((55.0, 75.0), abs=1e-6)


def test_a_missing_output_edge_fails():
    trace = dual_rail(TOGETHER, "and2")
    start, stop = TOGETHER.start(Y_CYCLE) * PS, TOGETHER.start(Y_CYCLE + 1) * PS
    trace["v(cell_y)"] = numpy.where((trace["time"] >= start) & (trace["time"] < stop), 0.0, trace["v(cell_y)"])
    with pytest.raises(BenchError, match=f"cycle {Y_CYCLE} .*edge is missing"):
        study.delays(trace, TOGETHER, "and2", VDD)


def kit_changes(stimulus, function):
    expected = study.outputs(function, stimulus.values)
    return [cycle for cycle in range(1, len(expected)) if expected[cycle] != expected[cycle - 1]]


@pytest.mark.parametrize("first, second", [(45.0, 35.0), (35.0, 45.0)])
def test_kit_delay_is_the_slowest_output_change(first, second):
    changes = kit_changes(TOGETHER, "and2")
    trace = dual_rail(TOGETHER, "and2", kit=spread_over(len(TOGETHER.values), 20.0, {changes[1]: first, changes[-1]: second}))
    assert study.kit_delay(trace, TOGETHER, "and2", VDD) == pytest.approx(45.0, abs=1e-6)


@pytest.mark.parametrize("function, arrival", [("and2", {"A": 100}), ("xor2", {"B": 100}), ("mux2", {"S": 150, "A": 75})])
def test_kit_delay_runs_from_the_last_input_that_changed(function, arrival):
    stimulus = study.Stimulus(study.every_transition(function), 1000 + max(arrival.values()), arrival)
    changes = kit_changes(stimulus, function)
    trace = dual_rail(stimulus, function, kit=spread_over(len(stimulus.values), 20.0, {changes[2]: 33.0}))
    assert study.kit_delay(trace, stimulus, function, VDD) == pytest.approx(33.0, abs=1e-6)


def test_a_kit_output_that_never_changes_fails():
    stimulus = study.Stimulus([{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 0, "B": 0}], 1000, {})
    with pytest.raises(BenchError, match="never changed"):
        study.kit_delay(dual_rail(stimulus, "and2"), stimulus, "and2", VDD)


# quiet currents

def quiet_trace(stimulus, evaluation, spacer):
    """A current of 1 mA through each phase but its last 100 ps, which ramp from 0 to twice
    that window's quiet current, so that only a mean over exactly those 100 ps gives it."""
    points = [(0, 0.0)]
    for start, during, after in zip(stimulus.window_starts(), evaluation, spacer):
        start, middle = start / PS, start / PS + stimulus.phase_ps
        stop = middle + stimulus.phase_ps
        points += [(start + 1, 1e-3), (middle - 101, 1e-3), (middle - 100, 0.0), (middle, 2 * during),
                   (middle + 1, 1e-3), (stop - 101, 1e-3), (stop - 100, 0.0), (stop, 2 * after)]
    times = numpy.arange(0, stimulus.stop_ps + 0.5) * PS
    return {"time": times}, corners(points + [(stimulus.stop_ps, 0.0)], times)


@pytest.mark.parametrize("evaluation, spacer, expected", [
    ([2e-6, -3e-6, 1e-6], [0.5e-6, -0.25e-6, 0.1e-6], (-3.0, 0.5)),
    ([-3e-6, 2e-6, 1e-6], [-0.25e-6, 0.1e-6, 0.5e-6], (-3.0, 0.5)),
    ([3e-6, -2e-6, 1e-6], [0.1e-6, 0.25e-6, -0.5e-6], (3.0, -0.5)),
])
def test_quiet_currents_are_the_largest_in_magnitude_with_their_sign(evaluation, spacer, expected):
    stimulus = study.Stimulus([{"A": 0, "B": 0}] * 4, 1000, {})
    trace, current = quiet_trace(stimulus, evaluation, spacer)
    assert study.quiet_currents(trace, stimulus, current) == pytest.approx(expected, rel=1e-9)


# toggling

TOGGLE = study.toggle_stimulus("and2", 1000)
PULSE_EDGE = 8


def pulse_list(stimulus, function, rail, lag_ps=0.0):
    """[rise, top, fall, level after] of each pulse of one output rail, one per cycle in which the rail is high."""
    value = 1 if rail == "y" else 0
    return [[stimulus.start(cycle) + lag_ps, VDD, stimulus.start(cycle) + lag_ps + stimulus.phase_ps, 0.0]
            for cycle, high in enumerate(study.outputs(function, stimulus.values)) if high == value]


def pulse_trace(stimulus, pulses, step_ps=1.0, first=0.0, extra=()):
    """Output traces made of 8 ps ramps through each pulse's corners, from `first` at 0 ps
    to 0 V at 100 ps; `extra` adds (rail, rise, top, fall) excursions."""
    times = numpy.arange(0, stimulus.stop_ps + step_ps / 2, step_ps) * PS
    trace = {"time": times}
    for rail, found in pulses.items():
        found = sorted(found + [[rise, top, fall, 0.0] for name, rise, top, fall in extra if name == rail])
        points, level = [(0, first), (100, 0.0)], 0.0
        for rise, top, fall, after in found:
            points += [(rise, level), (rise + PULSE_EDGE, top), (fall, top), (fall + PULSE_EDGE, after)]
            level = after
        trace[f"v(cell_{rail})"] = corners(points + [(stimulus.stop_ps, level)], times)
    return trace


def toggle_pulses(lag_ps=0.0):
    return {rail: pulse_list(TOGGLE, "and2", rail, lag_ps) for rail in ("y", "y_n")}


def test_outputs_that_follow_every_cycle_toggle():
    assert study.toggles(pulse_trace(TOGGLE, toggle_pulses()), TOGGLE, "and2", VDD)


@pytest.mark.parametrize("rail, index, top, passes", [
    ("y", 2, 0.9 * VDD - 0.001, False),
    ("y", 2, 0.9 * VDD + 0.001, True),
    ("y_n", -1, 0.9 * VDD - 0.001, False),
    ("y_n", -1, 0.9 * VDD + 0.001, True),
])
def test_a_pulse_must_reach_ninety_percent(rail, index, top, passes):
    pulses = toggle_pulses()
    pulses[rail][index][1] = top
    assert study.toggles(pulse_trace(TOGGLE, pulses), TOGGLE, "and2", VDD) is passes


@pytest.mark.parametrize("level, passes", [(0.1 * VDD + 0.001, False), (0.1 * VDD - 0.001, True)])
def test_two_pulses_in_a_row_must_part_below_ten_percent(level, passes):
    pulses = toggle_pulses()
    # Y is high in the last two evaluations before the final one
    assert [TOGGLE.start(cycle) for cycle in (14, 15)] == [pulse[0] for pulse in pulses["y"][2:4]]
    pulses["y"][2][3] = level
    assert study.toggles(pulse_trace(TOGGLE, pulses), TOGGLE, "and2", VDD) is passes


@pytest.mark.parametrize("level, passes", [(0.1 * VDD + 0.001, False), (0.1 * VDD - 0.001, True)])
def test_a_glitch_in_a_cycle_of_the_other_value_counts_from_ten_percent(level, passes):
    extra = [("y", TOGGLE.start(1) + 100, level, TOGGLE.start(1) + 200)]
    assert study.toggles(pulse_trace(TOGGLE, toggle_pulses(), extra=extra), TOGGLE, "and2", VDD) is passes


PERIOD = 2 * TOGGLE.phase_ps
# A pulse's 8 ps ramps are read on 1 ps samples: it is at 90 percent from the sample at the
# top corner and under 10 percent from the sample one edge after the fall corner.
LAST_LAG = PERIOD - TOGGLE.phase_ps - PULSE_EDGE


@pytest.mark.parametrize("lag, passes", [
    (-PULSE_EDGE - 1, False),            # 90 percent 1 ps before its cycle starts
    (-PULSE_EDGE, True),                 # at the start
    (LAST_LAG - 1, True),                # under 10 percent 1 ps before its cycle ends
    (LAST_LAG + 1, False),               # 1 ps after
    (PERIOD - PULSE_EDGE - 1, False),    # 90 percent 1 ps before its cycle ends, and down in the next
    (1.2 * PERIOD, False),               # well into the next cycle
])
def test_each_pulse_must_rise_and_fall_back_within_its_own_cycle(lag, passes):
    assert study.toggles(pulse_trace(TOGGLE, toggle_pulses(lag)), TOGGLE, "and2", VDD) is passes


@pytest.mark.parametrize("rail, cycle, past_end, passes", [
    ("y", 6, -PULSE_EDGE - 1, True),     # under 10 percent 1 ps before Y_N's evaluation
    ("y", 6, -PULSE_EDGE + 1, False),    # 1 ps into it
    ("y", 6, 100, False),                # still at VDD 100 ps into it
    ("y_n", 5, -PULSE_EDGE - 1, True),
    ("y_n", 5, -PULSE_EDGE + 1, False),
    ("y_n", 5, 100, False),
])
def test_a_rail_must_be_low_before_the_other_rail_evaluates(rail, cycle, past_end, passes):
    value = 1 if rail == "y" else 0
    assert EXPECTED[cycle] == value and EXPECTED[cycle + 1] == 1 - value
    pulses = toggle_pulses()
    pulse = next(pulse for pulse in pulses[rail] if pulse[0] == TOGGLE.start(cycle))
    pulse[2] = TOGGLE.start(cycle + 1) + past_end
    assert study.toggles(pulse_trace(TOGGLE, pulses), TOGGLE, "and2", VDD) is passes


@pytest.mark.parametrize("first", [0.1 * VDD + 0.001, 0.5 * VDD])
def test_an_output_that_starts_above_ten_percent_fails(first):
    with pytest.raises(BenchError, match="starts at .* above 10 percent"):
        study.toggles(pulse_trace(TOGGLE, toggle_pulses(), first=first), TOGGLE, "and2", VDD)


def test_an_output_that_starts_just_under_ten_percent_is_read():
    assert study.toggles(pulse_trace(TOGGLE, toggle_pulses(), first=0.1 * VDD - 0.001), TOGGLE, "and2", VDD)


@pytest.mark.parametrize("level, passes", [(0.1 * VDD + 0.001, False), (0.1 * VDD, True)])
def test_an_output_still_above_ten_percent_when_the_run_ends_does_not_toggle(level, passes):
    pulses = toggle_pulses()
    pulses["y_n"][-1][3] = level
    assert study.toggles(pulse_trace(TOGGLE, pulses), TOGGLE, "and2", VDD) is passes


@pytest.mark.parametrize("rates, passed, expected", [
    ([100, 200, 300, 400], [True, True, False, False], (200, 300)),
    ([400, 300, 200, 100], [False, False, True, True], (200, 300)),
    ([300, 100, 400, 200], [False, True, False, True], (200, 300)),
    ([100, 200, 300, 400], [True, False, True, False], (100, 200)),
    ([400, 300, 200, 100], [False, True, False, True], (100, 200)),
    ([100, 200, 300, 400], [True, True, True, True], (400, None)),
    ([400, 100, 300, 200], [True, False, True, True], (None, 100)),
])
def test_highest_passing_is_the_highest_below_the_first_failure(rates, passed, expected):
    assert study.highest_passing(rates, passed) == expected


def fake_run(limit_mhz, beyond="short", calls=None):
    """A `run` for toggle_rate whose outputs follow every cycle up to limit_mhz. Beyond it
    they reach only 80 percent of VDD (short), Y_N stays high from its last pulse (stuck), or
    Y's first pulse stays at VDD 100 ps into the next cycle, in which Y_N evaluates (late)."""
    def run(stimulus, name, kit, step_ps):
        mhz = 1e6 / (2 * stimulus.phase_ps)
        if calls is not None:
            calls.append((name, kit, step_ps, mhz))
        pulses = {rail: pulse_list(stimulus, "and2", rail) for rail in ("y", "y_n")}
        if mhz > limit_mhz * (1 + 1e-9):
            if beyond == "short":
                for pulse in pulses["y"] + pulses["y_n"]:
                    pulse[1] = 0.8 * VDD
            elif beyond == "late":
                pulses["y"][0][2] = stimulus.start(EXPECTED.index(1) + 1) + 100
            else:
                pulses["y_n"][-1][3] = VDD
        return pulse_trace(stimulus, pulses, step_ps)
    return run


SECOND = [1273.6, 1358.1, 1442.7, 1527.2, 1611.8, 1696.3, 1780.9, 1865.4]


def test_toggle_rate_runs_two_rounds_of_eight():
    calls = []
    assert study.toggle_rate(SETUP, fake_run(1300, calls=calls)) == 1273.6
    assert study.TOGGLE_FIRST_MHZ == [100, 164, 269, 442, 725, 1189, 1950, 3200]
    assert sorted(name for name, *_ in calls) == sorted([f"toggle_first_{mhz}" for mhz in study.TOGGLE_FIRST_MHZ] +
                                                        [f"toggle_second_{mhz}" for mhz in SECOND])
    for name, kit, step_ps, mhz in calls:
        assert not kit
        assert mhz == pytest.approx(float(name.split("_")[-1]))
        assert step_ps == pytest.approx(1e6 / mhz / 2 / 50)


@pytest.mark.parametrize("limit, expected", [
    (1300, 1273.6),
    (1273.5, 1189),
    (100, 100),
    (3199.9, 3061.1),
    (1950, 1950),
])
def test_toggle_rate_is_the_highest_passing_of_either_round(limit, expected):
    assert study.toggle_rate(SETUP, fake_run(limit)) == expected


@pytest.mark.parametrize("limit, message", [
    (99.9, "fails to toggle even at 100 MHz"),
    (3200, "toggles at 3200 MHz, the highest rate the bench tries"),
])
def test_toggle_rate_fails_outside_the_first_round(limit, message):
    with pytest.raises(BenchError, match=message):
        study.toggle_rate(SETUP, fake_run(limit))


@pytest.mark.parametrize("beyond", ["stuck", "late"])
def test_a_rate_at_which_an_output_stays_high_only_fails_that_rate(beyond):
    assert study.toggle_rate(SETUP, fake_run(1300, beyond=beyond)) == 1273.6


# the worst arrival order

@pytest.mark.parametrize("worst", [0, 8])
def test_measure_reports_the_order_with_the_largest_variance_ratio(monkeypatch, tmp_path, worst):
    setup = study.Setup("sdmlp_mux2_1", "mux2", [], "sg13g2_mux2_1", [], [], HEADER, [], tmp_path, VDD, 2)
    orders = study.arrival_orders("mux2")
    figures = {study.order_name(order): (1.0 + index / 100, 200.0 - index, 190.0) for index, order in enumerate(orders)}
    figures[study.order_name(orders[worst])] = (1.5, 120.0, 80.0)
    figures[study.order_name(orders[8 - worst])] = (1.4, 700.0, 500.0)
    seen = []

    def skew_figures(run, setup, order, lead):
        seen.append((order, lead))
        return figures[study.order_name(order)]

    monkeypatch.setattr(study, "simulate", lambda *arguments: {})
    monkeypatch.setattr(study, "main_figures", lambda trace, stimulus, setup: {"delay_ps": 41.2})
    monkeypatch.setattr(study, "toggle_rate", lambda setup, run: 1234.5)
    monkeypatch.setattr(study, "skew_figures", skew_figures)
    result = study.measure(setup)
    assert (result["variance_skew_ratio"], result["variance_skew_ua2"], result["skew_kit_variance_ua2"]) == (1.5, 120.0, 80.0)
    assert result["skew_lead_ps"] == 50 and result["toggle_mhz"] == 1234.5 and result["delay_ps"] == 41.2
    assert sorted(seen) == sorted((order, 50) for order in orders)
    log = (tmp_path / "skew.log").read_text().split("\n")
    assert [line.split()[0] for line in log[1:] if line] == [study.order_name(order) for order in orders]


# levels: spacer readings

def spacer_readings(x_one, x_zero, xn_one, xn_zero):
    found = [Level("x", "high", 1, 1.2, "x_e3"), Level("x", "low", 1, 0.9, "x_e4"), Level("xn", "low", 0, 0.8, "xn_e2")]
    for rail, history, volts in (("x", 1, x_one), ("x", 0, x_zero), ("xn", 1, xn_one), ("xn", 0, xn_zero)):
        found += [Level(rail, "low", history, value, f"{rail}_s{index}") for index, value in enumerate(volts)]
    return found


@pytest.mark.parametrize("x_one, x_zero, xn_one, xn_zero", [
    ([0.52, 0.55], [0.02, 0.01], [0.54, 0.53], [0.03, 0.04]),
    ([0.55, 0.52], [0.01, 0.02], [0.53, 0.54], [0.04, 0.03]),
])
def test_spacer_levels_are_the_highest_after_a_one_and_the_lowest_after_a_zero(x_one, x_zero, xn_one, xn_zero):
    assert levels.spacer_levels(spacer_readings(x_one, x_zero, xn_one, xn_zero)) == {
        "x_spacer_after_one_v": 0.55, "x_spacer_after_zero_v": 0.01,
        "xn_spacer_after_one_v": 0.54, "xn_spacer_after_zero_v": 0.03,
    }


def test_a_rail_never_read_in_the_spacer_after_a_one_fails():
    with pytest.raises(BenchError, match="rail X_N is never read in the spacer after a 1"):
        levels.spacer_levels(spacer_readings([0.5], [0.0], [], [0.0]))


# ngspice on the fake cells of tests/cases

@pytest.fixture(scope="module")
def together(fake):
    stimulus = study.Stimulus(study.every_transition("and2"), study.SETTLE_PS, {})
    return stimulus, study.simulate(fake, stimulus, "together")


LEAD_PS = 100


@pytest.fixture(scope="module")
def skew(fake):
    stimulus = study.skewed("and2", (("A",), ("B",)), LEAD_PS)
    return stimulus, study.simulate(fake, stimulus, "skew_a_b")


def test_energy_is_c_vdd_squared_per_cycle(together):
    stimulus, trace = together
    rails, names = study.rails("and2"), study.inputs("and2")
    # one output of 20 fF charged from VDD in every evaluation and discharged to VSS in the spacer
    cell = study.energies(trace, stimulus, study.own_power(trace, "cell", rails, VDD))
    assert cell == pytest.approx([OUTPUT_F * VDD ** 2 * 1e15] * 16, rel=0.01)
    # the pins' 2 fF alone: half C V^2 into each of the two rails that rise, all of it back in the spacer
    pins = study.own_power(trace, "cell", rails, 0.0)
    assert study.energies(trace, stimulus, pins) == pytest.approx([0.0] * 16, abs=0.01 * PIN_F * VDD ** 2 * 1e15)
    rising = [traces.integral(trace["time"], pins, start, start + stimulus.phase_ps * PS) * 1e15 for start in stimulus.window_starts()]
    assert rising == pytest.approx([2 * PIN_F * VDD ** 2 / 2 * 1e15] * 16, rel=0.01)
    # the kit cell: 15 fF from VDD when its output rises, and half C V^2 into or out of each pin that moves
    expected = []
    outputs = study.outputs("and2", stimulus.values)
    for cycle in range(1, len(stimulus.values)):
        energy = KIT_OUTPUT_F * VDD ** 2 * (outputs[cycle] > outputs[cycle - 1])
        energy += sum(KIT_PIN_F * VDD ** 2 / 2 * (stimulus.values[cycle][name] - stimulus.values[cycle - 1][name]) for name in names)
        expected.append(energy * 1e15)
    kit = study.energies(trace, stimulus, study.own_power(trace, "kit", names, VDD))
    assert kit == pytest.approx(expected, abs=0.01 * KIT_OUTPUT_F * VDD ** 2 * 1e15)


def measured_deck(setup, stimulus, function):
    """The bench's deck with a plain .meas TRIG/TARG for every delay of every window: the
    evaluation from the B pair (last to arrive), the spacer from the A pair (first to leave),
    and the kit's output from the last of its inputs that changed."""
    lines, values = [], stimulus.values
    expected = study.outputs(function, values)
    for cycle in range(1, len(values)):
        value, before = values[cycle], values[cycle - 1]
        start, middle = stimulus.start(cycle), stimulus.start(cycle) + stimulus.phase_ps
        output = "y" if expected[cycle] else "y_n"
        last = "b" if value["B"] else "b_n"
        first = "a" if value["A"] else "a_n"
        lines.append(f".meas tran ev{cycle} TRIG v(pin_cell_{last}) VAL={VDD / 2} TD={start}p RISE=1 "
                     f"TARG v(cell_{output}) VAL={VDD / 2} TD={start}p RISE=1")
        lines.append(f".meas tran sp{cycle} TRIG v(pin_cell_{first}) VAL={VDD / 2} TD={middle}p FALL=1 "
                     f"TARG v(cell_{output}) VAL={0.1 * VDD} TD={middle}p FALL=1")
        if expected[cycle] != expected[cycle - 1]:
            changed = "B" if value["B"] != before["B"] else "A"
            sense = "RISE" if value[changed] else "FALL"
            output_sense = "RISE" if expected[cycle] else "FALL"
            lines.append(f".meas tran kit{cycle} TRIG v(pin_kit_{changed.lower()}) VAL={VDD / 2} TD={start}p {sense}=1 "
                         f"TARG v(kit_x) VAL={VDD / 2} TD={start}p {output_sense}=1")
    deck = study.deck(setup, stimulus, "delays by .meas")
    return deck.replace("\n.control\n", "\n" + "\n".join(lines) + "\n.control\n"), [line.split()[2] for line in lines]


def test_delays_agree_with_plain_meas_and_the_rc(fake, skew):
    stimulus, trace = skew
    evaluation, spacer = study.delays(trace, stimulus, "and2", VDD)
    kit = study.kit_delay(trace, stimulus, "and2", VDD)

    deck, names = measured_deck(fake, stimulus, "and2")
    measured = levels.read_measures(levels.simulate(deck, fake.folder / "meas"), names)
    worst = {kind: max(value for name, value in measured.items() if re.fullmatch(rf"{kind}\d+", name)) / PS
             for kind in ("ev", "sp", "kit")}
    # ngspice prints six digits, a thousandth of a picosecond here
    assert evaluation == pytest.approx(worst["ev"], abs=0.01)
    assert spacer == pytest.approx(worst["sp"], abs=0.01)
    assert kit == pytest.approx(worst["kit"], abs=0.01)

    # the slower output, Y_N, is an RC of 156 ps switched within a time step of the input's
    # midpoint: VDD/2 after ln 2 time constants, 10 percent after ln 10
    assert evaluation == pytest.approx(TAU_Y_N_PS * math.log(2), abs=5)
    assert spacer == pytest.approx(TAU_Y_N_PS * math.log(10), abs=5)
    assert kit == pytest.approx(TAU_KIT_PS * math.log(2), abs=5)


def test_toggle_rate_agrees_with_a_serial_sweep_and_the_rc(fake):
    def run(stimulus, name, kit=True, step_ps=study.STEP_PS):
        return study.simulate(fake, stimulus, name, kit, step_ps)

    rate = study.toggle_rate(fake, run)
    step = 50
    sweep = list(range(1200, 1501, step))
    passed = []
    for mhz in sweep:
        stimulus = study.toggle_stimulus("and2", mhz)
        passed.append(study.toggles(run(stimulus, f"sweep_{mhz}", False, stimulus.phase_ps / 50), stimulus, "and2", VDD))
    assert passed == sorted(passed, reverse=True) and passed[0] and not passed[-1]
    best = max(mhz for mhz, ok in zip(sweep, passed) if ok)
    assert best - step <= rate <= best

    # Y_N's switches turn over when its pins cross 0.76 V, 25.3 ps into their 50 ps ramp and
    # 4 ps later behind the driver's 2 k and the pin's 2 fF. So Y_N charges for one phase T
    # from switch_ps after its cycle starts, and discharges from switch_ps after its spacer
    # starts. Its first pulse starts from 0 V and reaches 90 percent if T >= tau ln 10.
    # Y_N is high in cycles 0 to 5 in a row, each pulse charging from what the last left, so
    # there it peaks at VDD / (1 + exp(-T / tau)) and falls back to 10 percent within its
    # cycle if switch_ps + tau ln(10 / (1 + exp(-T / tau))) <= T.
    switch_ps, tau = 25.3 + 4.0, TAU_Y_N_PS
    phase = tau * math.log(10)
    for _ in range(50):
        phase = max(tau * math.log(10), switch_ps + tau * math.log(10 / (1 + math.exp(-phase / tau))))
    limit = 1e6 / (2 * phase)
    # The bench sees the fall on the first sample under 10 percent, up to a hundredth of the
    # period late, so its rate lies up to 2 percent under the limit. Y_N's 7.8 k puts the
    # limit, 1333 MHz, further than that from the sweep's rates and the bench's.
    assert limit == pytest.approx(1333, abs=1)
    assert best <= limit < best + step
    assert rate <= limit


def test_a_working_cell_gives_every_figure(fake, together):
    stimulus, trace = together
    found = study.main_figures(trace, stimulus, fake)
    assert found["energy_fj"] == pytest.approx(OUTPUT_F * VDD ** 2 * 1e15, rel=0.01)
    assert found["variance_ratio"] == pytest.approx(found["variance_ua2"] / found["kit_variance_ua2"])
    assert found["delay_ratio"] == pytest.approx(found["delay_ps"] / found["kit_delay_ps"])
    assert found["energy_ratio"] == pytest.approx(found["energy_fj"] / found["kit_energy_fj"])
    assert 0 <= found["ned"] < 0.01 and 0 <= found["nsd"] < 0.01


# ngspice on a fake cell whose current flows through its pins

# currents of the paths in study_cell_pins.spice and study_kit_pins.spice, in uA
PIN_A_UA, PIN_A_N_UA, SUPPLY_B_UA, A_FIRST_UA = 250.0, 125.0, 200.0, 250.0
KIT_PIN_A_UA, KIT_SUPPLY_B_UA = 300.0, 150.0


@pytest.fixture(scope="module")
def pins(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted_pins")
    shutil.copy(CASES / "study_kit_pins.spice", folder / "sg13g2_and2_1.spice")
    shutil.copy(CASES / "study_buf.spice", folder / "sg13g2_buf_1.spice")
    run = tmp_path_factory.mktemp("study_pins") / "run"
    return study.prepare("sdmlp_and2_1", HEADER, CASES / "study_cell_pins.spice", folder, run, VDD, jobs=2)


def test_the_variance_counts_the_current_into_every_rail(pins):
    stimulus = study.together("and2")
    found = study.main_figures(study.simulate(pins, stimulus, "together"), stimulus, pins)

    # Each window evaluates one value, whose paths draw a fixed current once its edges are
    # done, and the variance over the windows peaks there. The VDD current alone would give
    # 10000 uA2 for the cell and 5625 for the kit, the true rails without the false ones 25625.
    values = stimulus.values[1:]
    cell = numpy.var([SUPPLY_B_UA * value["B"] + (PIN_A_UA if value["A"] else PIN_A_N_UA) for value in values])
    kit = numpy.var([KIT_SUPPLY_B_UA * value["B"] + KIT_PIN_A_UA * value["A"] for value in values])
    assert (cell, kit) == (13906.25, 28125.0)
    assert found["variance_ua2"] == pytest.approx(cell, rel=0.01)
    assert found["kit_variance_ua2"] == pytest.approx(kit, rel=0.01)
    assert found["variance_ratio"] == pytest.approx(cell / kit, rel=0.01)


def test_a_skewed_order_is_measured_on_its_own_run(pins):
    def run(stimulus, name, kit=True, step_ps=study.STEP_PS):
        return study.simulate(pins, stimulus, name, kit, step_ps)

    ratio, cell, kit = study.skew_figures(run, pins, (("A",), ("B",)), 200)

    # For the first 200 ps of each evaluation A holds its value and the B pair is still low,
    # so the A-first path draws beside A's rail and B's supply path does not yet. Pairs that
    # arrive together give 13906 uA2. The kit's pins change one after the other, which only
    # holds the same four values in another order over the windows.
    values = study.every_transition("and2")[1:]
    hand = numpy.var([PIN_A_UA + A_FIRST_UA if value["A"] else PIN_A_N_UA for value in values])
    kit_hand = numpy.var([KIT_SUPPLY_B_UA * value["B"] + KIT_PIN_A_UA * value["A"] for value in values])
    assert (hand, kit_hand) == (35156.25, 28125.0)
    assert cell == pytest.approx(hand, rel=0.01)
    assert kit == pytest.approx(kit_hand, rel=0.01)
    assert ratio == pytest.approx(hand / kit_hand, rel=0.01)


# ngspice that fails

def test_an_ngspice_error_fails(extracted, tmp_path):
    setup = study.prepare("sdmlp_and2_1", HEADER, CASES / "study_cell_unknown_subckt.spice", extracted, tmp_path, VDD)
    with pytest.raises(BenchError, match="ngspice (exited with 1|: ).*see .*ngspice.log"):
        study.simulate(setup, TOGGLE, "error", kit=False)


@pytest.mark.parametrize("mode, message", [
    ("silent", "ngspice wrote no trace"),
    ("error", "ngspice: Error: the fake simulator was told to fail"),
    ("header", "trace.txt: the trace's columns are time v\\(cell_z\\)"),
    ("short", "trace.txt: line 5 of the trace has 17 values, not 18"),
    ("nan", "trace.txt: line 5 of the trace is not a row of numbers"),
    ("absent", "ngspice is not on PATH"),
])
def test_a_missing_or_garbled_trace_fails(extracted, tmp_path, monkeypatch, mode, message):
    setup = study.prepare("sdmlp_and2_1", HEADER, FAKE_CELL, extracted, tmp_path / "run", VDD)
    folder = tmp_path / "bin"
    folder.mkdir()
    if mode != "absent":
        (folder / "ngspice").write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "study_fake_ngspice.py"}" "$@"\n')
        (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("STUDY_FAKE", mode)
    # a trace left by an earlier run must not stand in for this one
    (setup.folder / "together").mkdir(parents=True)
    shutil.copy(CASES / "study_stale_trace.txt", setup.folder / "together" / "trace.txt")
    with pytest.raises(BenchError, match=message):
        study.simulate(setup, TOGETHER, "together")


# the command signoff runs

def command(tmp_path, cell="sdmlp_and2_1", **changes):
    (tmp_path / "build" / "extracted").mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "study_kit_and2.spice", tmp_path / "build" / "extracted" / "sg13g2_and2_1.spice")
    shutil.copy(CASES / "study_buf.spice", tmp_path / "build" / "extracted" / "sg13g2_buf_1.spice")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= {"PYTHONPATH": str(ROOT), "SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(FAKE_CELL),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.5"}
    env |= changes
    env = {key: value for key, value in env.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "bolanes.bench", cell], cwd=tmp_path, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("cell, changes, message", [
    ("sdmlp_and2_1", {"SIGNOFF_VDD": "1.5V"}, "SIGNOFF_VDD is '1.5V', not a supply voltage"),
    ("sdmlp_and2_1", {"SIGNOFF_VDD": "one"}, "SIGNOFF_VDD is 'one', not a supply voltage"),
    ("sdmlp_and2_1", {"SIGNOFF_VDD": None}, "SIGNOFF_VDD not set"),
    ("sdmlp_and2_1", {"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD is 'nan', not a supply voltage"),
    ("sdmlp_and2_1", {"SIGNOFF_VDD": "-1.5"}, "SIGNOFF_VDD is '-1.5', not a supply voltage"),
    ("sdmlp_and2_1", {"SIGNOFF_HEADER": None, "SIGNOFF_DIR": ""}, "SIGNOFF_HEADER, SIGNOFF_DIR not set"),
    ("sdmlp_nand2_1", {}, "the study bench knows no cell sdmlp_nand2_1"),
    ("sdmlp_and2_1", {"SIGNOFF_NETLIST": str(CASES / "study_cell_wrong_ports.spice")}, "has ports A A_N B S S_N"),
])
def test_command_fails_before_any_run(tmp_path, cell, changes, message):
    done = command(tmp_path, cell, **changes)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""
    assert not (tmp_path / "run" / "study").exists()


def test_command_prints_the_levels_and_study_figures(tmp_path):
    done = command(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?(e[-+]\d+)?", line) for line in lines), done.stdout
    found = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    # Z inverts X with 1.5 V / (1 + exp(40 (x - 0.75))), whose gain is -1 at 0.75 V - 0.1015 V
    assert found["margin_mv"] == pytest.approx(648.5, abs=0.5)
    assert found["energy_fj"] == pytest.approx(OUTPUT_F * VDD ** 2 * 1e15, rel=0.01)
    assert found["delay_ps"] == pytest.approx(TAU_Y_N_PS * math.log(2), abs=5)
    assert found["spacer_ps"] == pytest.approx(TAU_Y_N_PS * math.log(10), abs=5)
    assert found["kit_delay_ps"] == pytest.approx(TAU_KIT_PS * math.log(2), abs=5)
    assert found["toggle_mhz"] == 1273.6
    assert found["skew_lead_ps"] == math.ceil(found["delay_ps"] / 10) * 10
    assert {"variance_ratio", "variance_skew_ratio", "ned", "nsd", "quiet_evaluation_ua", "quiet_spacer_ua"} <= set(found)
    assert (tmp_path / "run" / "study" / "skew.log").is_file() and (tmp_path / "run" / "levels.log").is_file()
