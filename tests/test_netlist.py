import pathlib
import subprocess
import sys

import pytest

from bolanes import netlist, schematic
from bolanes.netlist import NetlistError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SUPPLIES = ("VDD", "VSS")


def pins(text):
    """Turn 'XM1.drain XM2.gate' into a set of (device, terminal) pairs."""
    return {tuple(pin.split(".")) for pin in text.split()}


BUFFERS = {
    "X": pins("XM1.source XM2.source XM3.drain XN1T.gate XP1T.gate"),
    "X_N": pins("XM7.source XM8.source XM9.drain XN1F.gate XP1F.gate"),
    "MID": pins("XM3.source XM4.drain"),
    "MID_N": pins("XM9.source XM10.drain"),
    "Z": pins("XN1T.drain XP1T.drain XN2T.gate XP2T.gate"),
    "Z_N": pins("XN1F.drain XP1F.drain XN2F.gate XP2F.gate"),
    "Y": pins("XN2T.drain XP2T.drain"),
    "Y_N": pins("XN2F.drain XP2F.drain"),
    "VSS": pins("XM1.body XM2.body XM7.body XM8.body XM4.source XM10.source "
                "XN1T.source XN1T.body XN2T.source XN2T.body XN1F.source XN1F.body XN2F.source XN2F.body"),
    "VDD": pins("XM3.body XM4.body XM9.body XM10.body "
                "XP1T.source XP1T.body XP2T.source XP2T.body XP1F.source XP1F.body XP2F.source XP2F.body"),
}

EXPECTED_NETS = {
    "sdmlp_and2_1": BUFFERS | {
        "A": pins("XM1.drain"),
        "A_N": pins("XM7.drain"),
        "B": pins("XM1.gate XM2.drain XM7.gate XM3.gate XM9.gate"),
        "B_N": pins("XM2.gate XM8.drain XM8.gate XM4.gate XM10.gate"),
    },
    "sdmlp_or2_1": BUFFERS | {
        "A": pins("XM2.drain"),
        "A_N": pins("XM8.drain"),
        "B": pins("XM1.drain XM1.gate XM7.gate XM3.gate XM9.gate"),
        "B_N": pins("XM2.gate XM7.drain XM8.gate XM4.gate XM10.gate"),
    },
    "sdmlp_mux2_1": BUFFERS | {
        "A": pins("XM1.drain"),
        "A_N": pins("XM7.drain"),
        "B": pins("XM2.drain"),
        "B_N": pins("XM8.drain"),
        "S": pins("XM1.gate XM7.gate XM3.gate XM9.gate"),
        "S_N": pins("XM2.gate XM8.gate XM4.gate XM10.gate"),
    },
    "sdmlp_xor2_1": BUFFERS | {
        "A": pins("XM2.drain XM7.drain"),
        "A_N": pins("XM1.drain XM8.drain"),
        "B": pins("XM1.gate XM7.gate XM3.gate XM9.gate"),
        "B_N": pins("XM2.gate XM8.gate XM4.gate XM10.gate"),
    },
}


# file, subcircuit, required ports, line named in the message (None: none), words of the message
ERRORS = [
    ("netlist_does_not_exist.spice", None, (), None, "no such file"),
    ("netlist_no_subckt.spice", None, (), None, "no .subckt in the file"),
    ("netlist_missing_ends.spice", None, (), 2, ".subckt netlist_missing_ends has no .ends"),
    ("netlist_two_subckts.spice", "netlist_nand", (), None, "no subcircuit named netlist_nand"),
    ("netlist_two_subckts.spice", None, (), None, "2 subcircuits (netlist_inverter, netlist_buffer); name the one"),
    ("netlist_unknown_model.spice", None, (), 3, "device XN1 has unknown model sg13_hv_nmos"),
    ("netlist_wrong_kit.spice", None, (), 3, "device XN1 has unknown model nokit_nmos"),
    ("netlist_three_terminals.spice", None, (), 4, "device XP1 has 3 terminals, sg13_lv_pmos takes 4"),
    ("netlist_five_terminals.spice", None, (), 3, "device XN1 has 5 terminals, sg13_lv_nmos takes 4"),
    ("netlist_missing_width.spice", None, (), 4, "device XP1 has no w"),
    ("netlist_missing_length.spice", None, (), 3, "device XN1 has no l"),
    ("netlist_bad_width.spice", None, (), 3, "device XN1 has an unparsable w=0.32q"),
    ("netlist_bad_length.spice", None, (), 4, "device XP1 has an unparsable l=short"),
    ("netlist_zero_width.spice", None, (), 3, "device XN1 has w=0, which is not positive"),
    ("netlist_zero_fingers.spice", None, (), 3, "device XN1 has ng=0, which is not a whole number of 1 or more"),
    ("netlist_floating_port.spice", None, (), 2, "port B of netlist_floating_port is touched by no device"),
    ("netlist_no_vdd_port.spice", None, SUPPLIES, 2, "required port VDD is missing from .subckt netlist_no_vdd_port"),
    ("netlist_garbled.spice", None, (), 4, "garbled line '0.50u 0.13u XP1'"),
    ("netlist_plain_mosfet.spice", None, (), 3, "garbled line 'MN1 Y A VSS VSS sg13_lv_nmos"),
    ("netlist_unsupported_statement.spice", None, (), 2, "unsupported statement '.param'"),
    ("netlist_orphan_continuation.spice", None, (), 1, "continuation line with no line to continue"),
    ("netlist_device_outside.spice", None, (), 2, "device XN0 outside any .subckt"),
    ("netlist_nested.spice", None, (), 4, ".subckt inside .subckt netlist_nested of line 2"),
    ("netlist_stray_ends.spice", None, (), 6, ".ends with no open .subckt"),
    ("netlist_wrong_ends.spice", None, (), 5, "'.ends netlist_other' does not close .subckt netlist_wrong_ends"),
    ("netlist_empty_subckt.spice", None, (), 3, "subcircuit netlist_empty_subckt has no devices"),
    ("netlist_duplicate_device.spice", None, (), 4, "a second device named xn1"),
    ("netlist_duplicate_port.spice", None, (), 2, "port A listed twice"),
    ("netlist_duplicate_subckt.spice", None, (), 6, "a second subcircuit named NETLIST_DUPLICATE_SUBCKT"),
    ("netlist_parameter_first.spice", None, (), 3, "device XN1 has a parameter before its model"),
    ("netlist_subckt_parameters.spice", None, (), 2, "subcircuit parameters are not supported (params:)"),
]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "bolanes.netlist", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("cell", sorted(EXPECTED_NETS))
def test_cell_schematic_reads_back(cell):
    circuit = netlist.read(ROOT / "cells" / f"{cell}.spice", required_ports=SUPPLIES)

    assert circuit.name == cell
    selects = ["S", "S_N"] if cell == "sdmlp_mux2_1" else []
    assert circuit.ports == ["A", "A_N", "B", "B_N", *selects, "Y", "Y_N", "VDD", "VSS"]
    assert len(circuit.devices) == 16
    assert {net: set(found) for net, found in circuit.nets.items()} == EXPECTED_NETS[cell]
    for device in circuit.devices:
        assert device.length == 0.13
        assert (device.fingers, device.multiplier) == (1, 1)
        if device.model == "sg13_lv_nmos":
            assert device.width == 0.32
        else:
            assert (device.model, device.width) == ("sg13_lv_pmos", 0.50)


@pytest.mark.parametrize("function", sorted(schematic.TABLE_I))
def test_schematic_script_output_reads_back(function, tmp_path):
    path = tmp_path / f"sdmlp_{function}_1.spice"
    path.write_text(schematic.subcircuit(f"sdmlp_{function}_1", function))

    circuit = netlist.read(path, required_ports=SUPPLIES)

    assert circuit.ports == schematic.ports(function)
    rows = [(device.name, device.drain, device.gate, device.source, device.body, device.model, device.width)
            for device in circuit.devices]
    assert rows == schematic.devices(function)


def test_continuations_comments_and_suffixes():
    circuit = netlist.read(CASES / "netlist_continuation.spice", "NETLIST_CONTINUATION")

    sizes = {device.name: (device.model, device.width, device.length, device.fingers, device.multiplier)
             for device in circuit.devices}
    assert sizes == {
        "XN1": ("sg13_lv_nmos", 0.32, 0.13, 1, 1),
        "XP1": ("sg13_lv_pmos", 0.50, 0.13, 2, 3),
        "XN2": ("sg13_lv_nmos", 0.32, 0.13, 1, 1),
        "XP2": ("sg13_lv_pmos", 0.50, 0.13, 1, 1),
    }
    assert circuit.device("XP1").parameters == {"w": "0.5e-6", "l": "130N", "ng": "2", "m": "3"}
    assert set(circuit.nets["Z"]) == pins("XN1.drain XP1.drain XN2.gate XP2.gate")
    assert circuit.device("XN1").line == 4


def test_one_of_two_subcircuits_by_name():
    circuit = netlist.read(CASES / "netlist_two_subckts.spice", "netlist_buffer")

    assert circuit.name == "netlist_buffer"
    assert [device.name for device in circuit.devices] == ["XN1", "XP1", "XN2", "XP2"]
    assert set(circuit.nets["Z"]) == pins("XN1.drain XP1.drain XN2.gate XP2.gate")


@pytest.mark.parametrize("case, name, required, line, words", ERRORS, ids=[row[0][8:-6] + ("_" + row[1] if row[1] else "") for row in ERRORS])
def test_error_names_file_line_and_problem(case, name, required, line, words):
    path = CASES / case

    with pytest.raises(NetlistError) as caught:
        netlist.read(path, name, required_ports=required)

    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert words in message


@pytest.mark.parametrize("case, name, line, words", [(case, name, line, words) for case, name, required, line, words in ERRORS if not required])
def test_cli_fails_on_error(case, name, line, words):
    result = run_cli(CASES / case, *([name] if name else []))

    assert result.returncode == 1
    assert result.stdout == ""
    assert words in result.stderr


def test_cli_prints_summary():
    result = run_cli("cells/sdmlp_and2_1.spice")

    assert result.returncode == 0, result.stderr
    assert "devices  16 (8 sg13_lv_nmos, 8 sg13_lv_pmos)" in result.stdout
    assert "X      XM1.source XM2.source XM3.drain XN1T.gate XP1T.gate" in result.stdout


@pytest.mark.parametrize("args", [(), ("cells/sdmlp_and2_1.spice", "sdmlp_and2_1", "extra")])
def test_cli_bad_usage(args):
    result = run_cli(*args)

    assert result.returncode == 2
    assert "usage:" in result.stderr
