import pathlib
import shutil
import subprocess

import pytest

from bolanes import traces
from studies import early_evaluation
from studies import input_pair_capacitance as capacitance
from studies.early_evaluation import StudyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def extracted_and2():
    """The extracted AND2. `make check` does not extract, so the test runs signoff extract when the build has none."""
    netlist = early_evaluation.NETLIST
    if netlist.is_file():
        return netlist
    if shutil.which("signoff") is None:
        pytest.fail(f"no {netlist}, and signoff is not on PATH to extract it")
    done = subprocess.run(["signoff", "extract", "signoff/bolanes.toml", early_evaluation.CELL],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode or not netlist.is_file():
        pytest.fail(f"signoff extract wrote no {netlist}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return netlist


# second review, case 1

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="second review case 1: with B = 0 the Table I AND2 raises Y_N from B_N before A arrives; listed miss")
def test_and2_outputs_wait_for_the_later_pair(tmp_path):
    """With B leading A by 300 ps, neither output crosses VDD/2 before A's edge."""
    netlist = extracted_and2()
    early = []
    for b in (0, 1):
        for a in (0, 1):
            case = early_evaluation.run_case("B", a, b, tmp_path / f"a{a}_b{b}", netlist)
            for output in ("y", "y_n"):
                at = getattr(case.evaluation, f"{output}_ps")
                if at is not None and at < case.trailing_edge_ps:
                    early.append(f"A = {a}, B = {b}: {output.upper()} {case.trailing_edge_ps - at:.0f} ps before A")
    assert not early, "; ".join(early)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    netlist = extracted_and2()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="ngspice is not on PATH"):
        early_evaluation.run_case("B", 0, 0, tmp_path / "run", netlist)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        early_evaluation.run_case("B", 0, 0, tmp_path / "run", tmp_path / "none.spice")


@pytest.mark.parametrize("volts, rising, expected", [
    ([0.0, 0.5, 1.0, 1.5], True, 1.5),
    ([1.5, 1.0, 0.5, 0.0], False, 1.5),
    ([0.0, 0.5, 0.7, 0.74], True, None),
    ([1.5, 1.0, 0.5, 0.0], True, None),
])
def test_crossing(volts, rising, expected):
    assert traces.crossing([0.0, 1.0, 2.0, 3.0], volts, 0.75, rising, 0.0, 4.0) == expected


@pytest.mark.parametrize("start, expected", [(0.49, 0.5), (0.51, 2.5)])
def test_crossing_ignores_what_lies_before_the_window(start, expected):
    volts = [0.0, 1.5, 0.0, 1.5]
    assert traces.crossing([0.0, 1.0, 2.0, 3.0], volts, 0.75, True, start, 4.0) == expected


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (3.0, 1.0)), ([3.0, 1.0, 2.0], (3.0, 0.0))])
def test_peak_takes_the_largest(values, expected):
    assert early_evaluation.peak([0.0, 1.0, 2.0], values, 0.0, 3.0) == expected


def test_a_peak_outside_the_trace_fails():
    with pytest.raises(StudyError, match="no point"):
        early_evaluation.peak([0.0, 1.0], [1.0, 2.0], 5e-9, 6e-9)


# second review, case 4

def caps(name):
    return capacitance.totals((CASES / name).read_text(), "review_caps")


def test_pair_totals_by_hand():
    found = caps("review_caps.spice")
    in_ff = {net: found[net] * 1e15 for net in ("A", "A_N", "B", "B_N", "VSS")}
    assert in_ff == pytest.approx({"A": 3.0, "A_N": 1.5, "B": 0.5, "B_N": 1.25, "VSS": 3.25})


@pytest.mark.parametrize("pairs", [(("A", "A_N"), ("B", "B_N")), (("B", "B_N"), ("A", "A_N"))])
def test_largest_difference_in_either_order(pairs):
    rows = capacitance.differences(caps("review_caps.spice"), pairs)
    assert {row[0]: row[4] for row in rows} == pytest.approx({"A": 1.5, "B": 0.75})
    assert capacitance.largest(rows)[0] == "A"


@pytest.mark.parametrize("name, message", [
    ("review_caps_garbled.spice", "needs a name, two nodes and a value"),
    ("review_caps_bad_value.spice", "unreadable capacitance"),
])
def test_a_garbled_capacitor_fails(name, message):
    with pytest.raises(capacitance.StudyError, match=message):
        caps(name)


def test_a_missing_pair_net_fails():
    with pytest.raises(capacitance.StudyError, match="no net Y, Y_N"):
        capacitance.differences(caps("review_caps.spice"), (("Y", "Y_N"),))


def test_the_select_pair_is_compared_where_the_schematic_has_one():
    assert ("S", "S_N") in capacitance.pairs("sdmlp_mux2_1")
    assert ("S", "S_N") not in capacitance.pairs("sdmlp_and2_1")
    with pytest.raises(capacitance.StudyError, match="no net S, S_N"):
        capacitance.differences(caps("review_caps.spice"), capacitance.pairs("sdmlp_mux2_1")[-1:])
