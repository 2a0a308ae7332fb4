import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "block"))

import netlist  # noqa: E402
from netlist import BlockError  # noqa: E402

CONFIG = ROOT / "signoff" / "bolanes.toml"
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


def instances(text):
    return re.findall(r"^\s+(\w+) (\w+) \((.*)\);$", text, re.M)


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "block" / "bolanes_block.v").read_text() == netlist.verilog(netlist.library_cells(CONFIG))


def test_every_listed_cell_is_used():
    cells = netlist.library_cells(CONFIG)
    used = {cell for cell, _, _ in instances(netlist.verilog(cells))}
    assert set(cells) <= used


@pytest.mark.parametrize("cells", [["sdmlp_and2_1"], ["sdmlp_and2_1", "sdmlp_xor2_1"], ["sdmlp_xor2_1"] * 6])
def test_each_stage_drives_the_next_and_both_rails_are_captured(cells):
    text = netlist.verilog(cells)
    chains = max(netlist.LEAST_CHAINS, len(cells))
    stages = {name: pins for _, name, pins in instances(text) if name.startswith("chain")}
    assert len(stages) == chains * netlist.STAGES
    for chain in range(chains):
        for stage in range(1, netlist.STAGES):
            pins = stages[f"chain{chain}_stage{stage}"]
            assert f".A(c{chain}s{stage - 1})" in pins and f".A_N(c{chain}s{stage - 1}_n)" in pins
        last = f"c{chain}s{netlist.STAGES - 1}"
        assert re.search(rf"\.D\({last}\)", text) and re.search(rf"\.D\({last}_n\)", text)


def test_no_stage_takes_one_pair_twice():
    for _, name, pins in instances(netlist.verilog(netlist.library_cells(CONFIG))):
        if name.startswith("chain"):
            pairs = re.findall(r"\.[AB]\((\w+)\)", pins)
            assert len(pairs) == len(set(pairs)), name


@pytest.mark.parametrize("text, message", [
    (None, "no signoff configuration"),
    ("[library]\ncells = [\n", "cannot read \\[library\\].cells"),
    ("[library]\nlayout = 'x'\n", "cannot read \\[library\\].cells"),
    ("[library]\ncells = []\n", "\\[library\\].cells is empty"),
    ("[library]\ncells = ['sdmlp_and2_1', 'sdmlp_nand3_1']\n", "no schematic function for sdmlp_nand3_1"),
])
def test_bad_configuration_fails(tmp_path, text, message):
    config = tmp_path / "bolanes.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(BlockError, match=message):
        netlist.library_cells(config)


def test_command_line_fails_without_writing(tmp_path):
    out = tmp_path / "block.v"
    done = subprocess.run([sys.executable, "block/netlist.py", "--config", str(tmp_path / "none.toml"), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "block: " in done.stderr and "no signoff configuration" in done.stderr
    assert not out.exists()


def test_yosys_links_the_netlist_against_both_libraries(tmp_path):
    yosys = shutil.which("yosys")
    if not yosys:
        pytest.fail("yosys is not on PATH")
    kit = KIT_LIB / "sg13g2_stdcell_typ_1p50V_25C.lib"
    if not kit.is_file():
        pytest.fail(f"{kit} is missing")
    script = (f"read_liberty -lib {kit}; read_liberty -lib {ROOT / 'lib' / 'bolanes_tt.lib'}; "
              f"read_verilog {ROOT / 'block' / 'bolanes_block.v'}; hierarchy -check -top {netlist.MODULE}; stat")
    done = subprocess.run([yosys, "-q", "-p", script, "-l", str(tmp_path / "yosys.txt")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    log = (tmp_path / "yosys.txt").read_text()
    for cell in netlist.library_cells(CONFIG):
        assert re.search(rf"^\s+[1-9]\d*\s+{cell}\s*$", log, re.M), cell
