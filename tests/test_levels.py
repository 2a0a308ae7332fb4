import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from bolanes import levels, schematic
from bolanes.levels import BenchError, Level

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POINTS = {"x": (0.64, 0.85), "xn": (0.64, 0.85)}


def clean(**changes):
    """Levels on both rails and histories with 200 mV to spare, some of them changed."""
    volts = {
        ("x", "high", 1): 1.05, ("x", "high", 0): 1.05, ("x", "low", 1): 0.44, ("x", "low", 0): 0.44,
        ("xn", "high", 1): 1.05, ("xn", "high", 0): 1.05, ("xn", "low", 1): 0.44, ("xn", "low", 0): 0.44,
    }
    for key, value in changes.items():
        rail, side, history = key.split("_")
        volts[rail, side, int(history)] = value
    return [Level(rail, side, history, value) for (rail, side, history), value in volts.items()]


# margin arithmetic

@pytest.mark.parametrize("change, expected", [
    ({"x_high_1": 0.85 + 0.0399}, 39.9),
    ({"x_high_1": 0.85 + 0.0401}, 40.1),
    ({"x_low_1": 0.64 - 0.0399}, 39.9),
    ({"x_low_1": 0.64 - 0.0401}, 40.1),
])
def test_margin_at_the_limit(change, expected):
    margin = levels.figures(clean(**change), POINTS)["margin_mv"]
    assert margin == pytest.approx(expected, abs=1e-9)
    assert (margin >= 40) == (expected > 40)


@pytest.mark.parametrize("change, margin, on_xn, after_one, side", [
    ({"x_high_1": 0.95, "xn_high_1": 0.97}, 100, 0, 1, "high"),
    ({"x_high_1": 0.97, "xn_high_1": 0.95}, 100, 1, 1, "high"),
    ({"x_high_0": 0.95, "x_low_0": 0.56}, 80, 0, 0, "low"),
    ({"x_high_0": 0.91, "x_low_0": 0.56}, 60, 0, 0, "high"),
    ({"xn_low_1": 0.52, "xn_low_0": 0.50}, 120, 1, 1, "low"),
    ({"xn_low_1": 0.50, "xn_low_0": 0.52}, 120, 1, 0, "low"),
])
def test_margin_picks_the_smallest(change, margin, on_xn, after_one, side):
    found = levels.figures(clean(**change), POINTS)
    assert found["margin_mv"] == pytest.approx(margin)
    assert found[f"margin_{side}_mv"] == pytest.approx(margin)
    assert (found["worst_on_xn"], found["worst_after_one"]) == (on_xn, after_one)


def test_margin_uses_each_rails_own_inverter():
    found = levels.figures(clean(x_high_1=0.95, xn_high_1=0.95), {"x": (0.64, 0.85), "xn": (0.64, 0.88)})
    assert found["margin_mv"] == pytest.approx(70)
    assert found["worst_on_xn"] == 1


def test_worst_levels_are_reported():
    found = levels.figures(clean(x_high_0=0.98, x_high_1=1.01, xn_low_0=0.47, xn_low_1=0.46), POINTS)
    assert (found["x_high_v"], found["xn_high_v"], found["x_low_v"], found["xn_low_v"]) == (0.98, 1.05, 0.44, 0.47)


def test_a_rail_without_a_high_level_fails():
    with pytest.raises(BenchError, match="no high level"):
        levels.figures([level for level in clean() if (level.rail, level.side) != ("xn", "high")], POINTS)


# stimulus

@pytest.mark.parametrize("count", [4, 8])
def test_every_ordered_pair_is_visited(count):
    sequence = levels.every_ordered_pair(count)
    assert len(sequence) == count * count + 1
    assert set(zip(sequence, sequence[1:])) == {(a, b) for a in range(count) for b in range(count)}


@pytest.mark.parametrize("function", ["and2", "or2", "xor2", "mux2"])
def test_each_rail_is_read_after_both_values(function):
    _, outputs = levels.evaluations(function)
    read = {(rail, side, history) for _, rail, side, history, *_ in levels.readings(outputs)}
    assert read == {(rail, side, history) for rail in ("x", "xn") for side in ("high", "low") for history in (0, 1)}


def test_readings_carry_the_previous_value():
    read = {name: (side, history) for name, _, side, history, *_ in levels.readings([0, 1, 1, 0])}
    assert "x_e0" not in read
    assert read["x_s0"] == ("low", 0)
    assert read["x_e1"] == ("high", 0)
    assert read["x_e2"] == ("high", 1)
    assert read["xn_e3"] == ("high", 0)
    assert read["xn_s2"] == ("low", 0)


# ngspice output

def test_measures_are_read():
    found = levels.read_measures("x_e1                =  1.034e+00\nxn_e1 = -2.5e-02 at= 3e-09\n", ["x_e1", "xn_e1"])
    assert found == {"x_e1": 1.034, "xn_e1": -0.025}


@pytest.mark.parametrize("text, message", [
    ("", "no value for x_e1"),
    ("x_e1 = 1.034\n", "no value for xn_e1"),
    ("x_e1 = 1.0.3\nxn_e1 = 0.1\n", "unreadable"),
    ("x_e1 = failed\nxn_e1 = 0.1\n", "unreadable"),
    ("x_e1 = 1.0\nxn_e1 = 0.1\nx_e1 = 1.1\n", "twice"),
])
def test_bad_measures_fail(text, message):
    with pytest.raises(BenchError, match=message):
        levels.read_measures(text, ["x_e1", "xn_e1"])


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(z)\n 0 1.5\n 0.001 1.5\n 0.002 1.5\n",
    " v-sweep v(z) v(z_n)\n 0 1.5 1.5\n 0.001 1.5x 1.5\n 0.002 1.5 1.5\n",
    " v-sweep v(z) v(z_n)\n 0 1.5 1.5\n 0.001 1.5\n 0.002 1.5 1.5\n",
    " v-sweep v(z) v(z_n)\n 0 1.5 1.5\n",
])
def test_bad_tables_fail(text):
    with pytest.raises(BenchError):
        levels.read_table(text, ["v-sweep", "v(z)", "v(z_n)"])


# gain -1 points

def bent(x):
    """Gain 0 to 0.5 V, ramping to -4 at 0.7 V, -4 to 0.8 V, back to 0 at 1.0 V: gain -1 at 0.55 and 0.95 V."""
    if x <= 0.5:
        return 1.5
    if x <= 0.7:
        return 1.5 - 10 * (x - 0.5) ** 2
    if x <= 0.8:
        return 1.1 - 4 * (x - 0.7)
    if x <= 1.0:
        return 0.7 - 4 * (x - 0.8) + 10 * (x - 0.8) ** 2
    return 0.3


def broken(x, corners):
    """Straight pieces between the (x, z) corners."""
    for (x0, z0), (x1, z1) in zip(corners, corners[1:]):
        if x <= x1:
            return z0 + (z1 - z0) * (x - x0) / (x1 - x0)
    return corners[-1][1]


SWEEP = [step / 1000 for step in range(1501)]


def test_gain_points_of_a_linear_gain_are_exact():
    assert levels.gain_points(SWEEP, [bent(x) for x in SWEEP]) == pytest.approx((0.55, 0.95), abs=1e-9)


def test_gain_points_of_straight_pieces_sit_at_the_corners():
    # slopes 0, -0.5, -3, -0.5, 0: the gain passes -1 at the corners 0.6 V and 0.9 V
    corners = [(0, 1.5), (0.4, 1.5), (0.6, 1.4), (0.9, 0.5), (1.1, 0.4), (1.5, 0.4)]
    vil, vih = levels.gain_points(SWEEP, [broken(x, corners) for x in SWEEP])
    assert vil == pytest.approx(0.6, abs=0.001)
    assert vih == pytest.approx(0.9, abs=0.001)


@pytest.mark.parametrize("corners", [
    [(0, 1.5), (0.4, 1.5), (1.1, 0.94), (1.5, 0.9)],
    [(0, 1.5), (0.4, 1.5), (1.5, 0.1)],
    [(0, 0), (1.5, 1.5)],
])
def test_gain_points_fail_without_gain_minus_one_and_back(corners):
    with pytest.raises(BenchError, match="never passes"):
        levels.gain_points(SWEEP, [broken(x, corners) for x in SWEEP])


# netlist

def test_probed_copy_joins_continuation_lines():
    ports, copy = levels.probed_subcircuit((CASES / "levels_continued.spice").read_text(), "sdmlp_and2_1")
    assert ports == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]
    assert copy.split("\n")[0] == ".subckt sdmlp_and2_1_probed A A_N B B_N Y Y_N VDD VSS X X_N Z Z_N"
    assert "XM1 A B X VSS sg13_lv_nmos w=0.32u l=0.13u".split() in [line.split() for line in copy.split("\n")]


@pytest.mark.parametrize("text, message", [
    ((CASES / "levels_no_probe.spice").read_text(), "no net X_N"),
    (".subckt other A Y VDD VSS\n.ends\n", "no .subckt sdmlp_and2_1"),
    (".subckt sdmlp_and2_1 A Y VDD VSS\nXN1T Z X VSS VSS sg13_lv_nmos\n", "no .ends"),
])
def test_unusable_netlists_fail(text, message):
    with pytest.raises(BenchError, match=message):
        levels.probed_subcircuit(text, "sdmlp_and2_1")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="knows no cell nokit_and2_1"):
        levels.prepare("nokit_and2_1", CASES / "levels_header_tt.spice", CASES / "levels_continued.spice", tmp_path)


# the whole bench, with a stand-in for ngspice

def run(tmp_path, monkeypatch, mode="good", netlist=ROOT / "cells" / "sdmlp_and2_1.spice", fake=True):
    """levels.measure's figures, or the message of the BenchError it raised."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    if fake:
        (folder / "ngspice").write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "levels_fake_ngspice.py"}" "$@"\n')
        (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("LEVELS_FAKE", mode)
    try:
        return levels.measure("sdmlp_and2_1", CASES / "levels_header_tt.spice", netlist, tmp_path / "run")
    except BenchError as error:
        return str(error)


def test_bench_gives_every_figure(tmp_path, monkeypatch):
    found = run(tmp_path, monkeypatch)
    assert isinstance(found, dict), found
    # every evaluation reads 1.0 V, so the low rail of an evaluation sits 0.45 V above vil
    assert found["margin_mv"] == pytest.approx(-450, abs=0.01)
    assert found["margin_high_mv"] == pytest.approx(50, abs=0.01)
    assert found["inv1n_vil_v"] == pytest.approx(0.55, abs=1e-4)
    assert (tmp_path / "run" / "levels.log").is_file()


@pytest.mark.parametrize("arguments, message", [
    ({"mode": "silent"}, "no transfer table"),
    ({"mode": "garbled"}, "unreadable value"),
    ({"mode": "missing"}, "no value for"),
    ({"mode": "error"}, "the fake simulator was told to fail"),
    ({"fake": False}, "ngspice is not on PATH"),
    ({"netlist": CASES / "levels_absent.spice"}, "can't read the netlist"),
    ({"netlist": CASES / "levels_no_probe.spice"}, "no net X_N"),
])
def test_bench_fails_without_every_value(tmp_path, monkeypatch, arguments, message):
    found = run(tmp_path, monkeypatch, **arguments)
    assert isinstance(found, str) and message in found, found


# against a plain ngspice deck of INV1

def test_inverter_points_agree_with_a_plain_deck(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is needed for this comparison"
    init = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    (tmp_path / "init").mkdir()
    shutil.copy(init, tmp_path / "init")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    monkeypatch.setenv("PDK", "ihp-sg13g2")

    setup = levels.prepare("sdmlp_and2_1", CASES / "levels_header_tt.spice", ROOT / "cells" / "sdmlp_and2_1.spice", tmp_path / "bench")
    points = levels.inverter_points(setup)

    (tmp_path / "plain").mkdir()
    shutil.copy(CASES / "inv1_transfer_tt.sp", tmp_path / "plain")
    done = subprocess.run(["ngspice", "-b", "inv1_transfer_tt.sp"], cwd=tmp_path / "plain", capture_output=True, text=True)
    plain = {name: float(value) for name, value in re.findall(r"(?m)^(vil|vih)\s*=\s*(\S+)", done.stdout)}
    assert done.returncode == 0 and set(plain) == {"vil", "vih"}, done.stdout + done.stderr
    for rail in ("x", "xn"):
        assert points[rail] == pytest.approx((plain["vil"], plain["vih"]), abs=0.005)

    same = [Level(rail, side, history, 1.034 if side == "high" else 0.518) for rail in ("x", "xn") for side in ("high", "low") for history in (0, 1)]
    by_hand = 1000 * min(plain["vil"] - 0.518, 1.034 - plain["vih"])
    assert levels.figures(same, points)["margin_mv"] == pytest.approx(by_hand, abs=5)


@pytest.mark.parametrize("function", sorted(schematic.TABLE_I))
def test_bench_functions_match_the_table_i_wiring(function):
    wiring = schematic.TABLE_I[function]
    for value in levels.evaluations(function)[0]:
        rails = {name: value[name] for name in value} | {f"{name}_N": 1 - value[name] for name in value}
        multiplexer = rails[wiring["ip1"]] if rails[wiring["s"]] else rails[wiring["ip2"]]
        assert levels.FUNCTIONS[function](value) == multiplexer
