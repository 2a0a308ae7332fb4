import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "block"))

import pair_capacitance  # noqa: E402
from pair_capacitance import PairError  # noqa: E402

# Kit values copied into pairs_tech.lef, in pF/um2 and pF/um, with both layers 0.20 um wide.
METAL2 = (1.81e-5, 4.47e-5)
METAL3 = (1.20e-5, 4.48e-5)
WIDTH = 0.20
DIGEST = "0123456789abcdef" * 4


def wire_ff(layer, length):
    per_square, per_edge = layer
    return (length * WIDTH * per_square + 2 * length * per_edge) * 1000


def run(tmp_path, spef="pairs_two_pf.spef", layout="pairs_two.def", **paths):
    """Exit code and report text, None when no report was written, of one run on the block of pairs_source.v."""
    out = tmp_path / "report.txt"
    digest = tmp_path / "inputs.sha256"
    if not digest.exists():
        digest.write_text(DIGEST + "\n")
    arguments = {"spef": CASES / spef, "def": CASES / layout, "source": CASES / "pairs_source.v",
                 "config": CASES / "pairs_config.mk", "tech-lef": CASES / "pairs_tech.lef",
                 "cell-lef": CASES / "pairs_cells.lef", "digest": digest, "out": out, **paths}
    argv = [word for option, path in arguments.items() for word in (f"--{option}", str(path))]
    code = pair_capacitance.main(argv)
    return code, out.read_text() if out.is_file() else None


def row(report, true):
    """The seven figures of the pair table's row for the pair whose true net is `true`."""
    for line in report.splitlines():
        words = line.split()
        if len(words) > 8 and true in words and true + "_n" in words:
            return [float(word) for word in words[-7:]]
    raise AssertionError(f"no row for {true} in\n{report}")


# reported values

@pytest.mark.parametrize("spef", ["pairs_two_pf.spef", "pairs_two_ff.spef"])
def test_reported_totals_equal_the_spef(tmp_path, spef):
    code, report = run(tmp_path, spef)
    assert code == 0
    d0 = wire_ff(METAL2, 10) + wire_ff(METAL3, 10)
    d0_n = wire_ff(METAL2, 10) + wire_ff(METAL3, 12)
    c0s0 = wire_ff(METAL2, 5)
    c0s0_n = wire_ff(METAL2, 5) + wire_ff(METAL3, 1)
    assert row(report, "d0") == pytest.approx([1.900, 2.300, 0.400, 1.900, 2.300, round(d0, 3), round(d0_n, 3)])
    assert row(report, "c0s0") == pytest.approx([0.600, 0.620, 0.020, 0.600, 0.620, round(c0s0, 3), round(c0s0_n, 3)])
    assert "convert0_true Y, convert0_false Y" in report
    assert "chain0_stage0 Y, Y_N" in report
    assert "1 of 2 pairs differ by more than" in report


def test_report_names_the_run_without_its_date(tmp_path):
    _, report = run(tmp_path)
    assert "platform  ihp-sg13g2" in report
    assert "seed      OR_SEED 11" in report
    assert f"inputs    sha256 {DIGEST}" in report
    for line in ('*DESIGN "pairs"', '*PROGRAM "pairs fixture"', '*VERSION "1"'):
        assert line in report
    assert "*DATE" not in report


@pytest.mark.parametrize("spef, worst", [("pairs_two_pf.spef", "0.400 fF, on d0/d0_n"),
                                         ("pairs_last_larger.spef", "0.250 fF, on c0s0/c0s0_n")])
def test_largest_difference_first_and_last(tmp_path, spef, worst):
    code, report = run(tmp_path, spef)
    assert code == 0
    assert f"The largest difference is {worst}." in report


@pytest.mark.parametrize("false_pf, over", [("0.000751", 2), ("0.000749", 1)])
def test_pair_bound_counts_only_pairs_past_it(tmp_path, false_pf, over):
    spef = tmp_path / "bound.spef"
    spef.write_text((CASES / "pairs_two_pf.spef").read_text().replace("*D_NET *2 0.00062", f"*D_NET *2 {false_pf}"))
    _, report = run(tmp_path, spef)
    assert f"{over} of 2 pairs differ by more than the specification's pair bound of 0.15 fF." in report


# wire estimate

def test_straight_metal2_segment(tmp_path):
    layout = pair_capacitance.read_def(CASES / "pairs_segment.def")
    technology = pair_capacitance.read_technology(CASES / "pairs_tech.lef")
    wires = pair_capacitance.segments(layout.nets["wire0"], layout, technology)
    assert wires == [("Metal2", 12.5, 0.20)]
    # 12.5 um at 0.20 um: area 2.5 um2 times 1.81E-05 pF/um2, edges 25 um times 4.47E-05 pF/um
    assert pair_capacitance.estimate_ff(wires, technology) == pytest.approx(0.04525 + 1.1175)


@pytest.mark.parametrize("extracted, estimated, agrees", [
    (1.0, 2.1, False), (1.0, 1.9, True), (2.1, 1.0, False), (1.9, 1.0, True), (1.0, 2.0, True), (2.0, 1.0, True)])
def test_estimate_factor_limit(extracted, estimated, agrees):
    assert pair_capacitance.within_factor(extracted, estimated) == agrees


@pytest.mark.parametrize("ratio, passes", [(2.1, False), (1.9, True), (1 / 2.1, False), (1 / 1.9, True)])
def test_cross_check_on_one_net(tmp_path, ratio, passes):
    half_pf = ratio * (wire_ff(METAL2, 5) + wire_ff(METAL3, 1)) / 2000
    text = (CASES / "pairs_two_pf.spef").read_text()
    for old in ("*D_NET *2 0.00062", "1 *7:Y_N 0.00031", "2 *6:A 0.00031"):
        assert old in text
    text = text.replace("*D_NET *2 0.00062", f"*D_NET *2 {2 * half_pf:.6g}")
    text = text.replace("1 *7:Y_N 0.00031", f"1 *7:Y_N {half_pf:.6g}").replace("2 *6:A 0.00031", f"2 *6:A {half_pf:.6g}")
    spef = tmp_path / "ratio.spef"
    spef.write_text(text)
    code, report = run(tmp_path, spef)
    assert code == (0 if passes else 1)
    assert ("so the script fails" in report) != passes


def test_spef_off_by_a_unit_fails(tmp_path, capsys):
    spef = tmp_path / "unit.spef"
    spef.write_text((CASES / "pairs_two_pf.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert run(tmp_path, spef)[0] == 1
    assert "d0, d0_n, c0s0, c0s0_n is more than a factor of 2" in capsys.readouterr().err


def test_coupling_counts_in_the_total_and_not_in_the_ground_part(tmp_path):
    text = (CASES / "pairs_two_pf.spef").read_text()
    old = "1 *7:Y_N 0.00031\n2 *6:A 0.00031\n"
    assert old in text
    # c0s0_n gains 0.5 fF of coupling to its partner, which would fail the cross-check if it counted
    text = text.replace("*D_NET *2 0.00062", "*D_NET *2 0.00112").replace(old, old + "3 *7:Y_N *7:Y 0.0005\n")
    spef = tmp_path / "coupled.spef"
    spef.write_text(text)
    code, report = run(tmp_path, spef)
    assert code == 0
    assert row(report, "c0s0")[:5] == pytest.approx([0.600, 1.120, 0.520, 0.600, 0.620])


@pytest.mark.parametrize("text, message", [(None, "can't read the input digest"), ("not a digest\n", "not a sha256 digest")])
def test_missing_or_garbled_digest_fails(tmp_path, capsys, text, message):
    digest = tmp_path / "inputs.sha256"
    if text is None:
        digest = tmp_path / "none.sha256"
    else:
        digest.write_text(text)
    code, report = run(tmp_path, digest=digest)
    assert code == 1
    assert report is None
    assert message in capsys.readouterr().err


# changed nets

def test_split_and_renamed_nets_are_listed(tmp_path):
    code, report = run(tmp_path, "pairs_split.spef", "pairs_split.def")
    assert code == 0
    assert row(report, "c0s0") == pytest.approx([0.600, 0.500, 0.100, 0.600, 0.500, 0.465, 0.465])
    lines = report.splitlines()
    renamed = next(line.split() for line in lines if line.startswith("d0 "))
    assert renamed[:3] == ["d0", "renamed", "net9"]
    split = lines.index(next(line for line in lines if line.startswith("c0s0_n ")))
    assert lines[split].split()[:3] == ["c0s0_n", "split", "c0s0_n"]
    assert lines[split + 1].split() == ["net7", "0.200", f"{wire_ff(METAL3, 2):.3f}"]


def test_unchanged_nets_are_said_to_be_kept(tmp_path):
    _, report = run(tmp_path)
    assert "The flow kept every pair net of tests/cases/pairs_source.v whole" in report


# missing and garbled inputs

@pytest.mark.parametrize("case, message", [
    ({"spef": CASES / "none.spef"}, "can't read the SPEF"),
    ({"spef": "pairs_no_unit.spef"}, r"\*D_NET before any \*C_UNIT"),
    ({"spef": "pairs_garbled.spef"}, r"garbled \*D_NET line '\*D_NET \*1 0,0006 pF'"),
    ({"spef": "pairs_no_partner.spef"}, r"no \*D_NET for c0s0_n, the false rail of c0s0/c0s0_n"),
    ({"layout": CASES / "none.def"}, "can't read the DEF"),
    ({"layout": "pairs_unrouted.def"}, "DEF net d0_n has no routed wire"),
    ({"config": CASES / "pairs_source.v"}, "no PLATFORM or OR_SEED setting"),
])
def test_unreadable_input_fails(tmp_path, capsys, case, message):
    code, report = run(tmp_path, **case)
    assert code == 1
    assert report is None
    assert re.search(message, capsys.readouterr().err)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", "unreadable unit line"),
    ("*D_NET *1 0.0006", "*D_NET *1 -0.0006", "negative value"),
    ("*D_NET *1 0.0006", "*D_NET *11 0.0006", r"\*D_NET \*11 is not in the \*NAME_MAP"),
    ("1 *7:Y 0.0003", "1 *7:Y", r"garbled \*CAP line '1 \*7:Y' of c0s0"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    text = (CASES / "pairs_two_pf.spef").read_text()
    assert old in text
    spef = tmp_path / "garbled.spef"
    spef.write_text(text.replace(old, new))
    with pytest.raises(PairError, match=message):
        pair_capacitance.read_spef(spef)


@pytest.mark.parametrize("old, new, message", [
    ("( 30000 1000 ) ( * 6000 )", "( 30000 1000 ) ( 31000 6000 )", "diagonal wire"),
    ("( 30000 1000 ) ( * 6000 )", "( 30000 1000 ) Via1_YY ( * 6000 )", "does not read"),
    ("+ ROUTED Metal2 ( 30000 1000 )", "+ ROUTED Metal9 ( 30000 1000 )", "Metal9, which has no CPERSQDIST"),
    ("RECT ( -100 0 100 200 )", "RECT ( -100 0 100 )", "garbled RECT"),
])
def test_garbled_route_fails(tmp_path, old, new, message):
    text = (CASES / "pairs_two.def").read_text()
    assert old in text
    layout = tmp_path / "garbled.def"
    layout.write_text(text.replace(old, new))
    with pytest.raises(PairError, match=message):
        pair_capacitance.measure(CASES / "pairs_two_pf.spef", layout, CASES / "pairs_source.v",
                                 CASES / "pairs_tech.lef", [CASES / "pairs_cells.lef"])


def test_command_line_fails_on_a_missing_spef(tmp_path):
    digest = tmp_path / "inputs.sha256"
    digest.write_text(DIGEST + "\n")
    done = subprocess.run([sys.executable, "block/pair_capacitance.py", "--spef", str(tmp_path / "none.spef"), "--digest", str(digest),
                           "--tech-lef", str(CASES / "pairs_tech.lef"), "--cell-lef", str(CASES / "pairs_cells.lef"),
                           "--out", str(tmp_path / "report.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "pair_capacitance: can't read the SPEF" in done.stderr
    assert not (tmp_path / "report.txt").exists()
