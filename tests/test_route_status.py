import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
sys.path.insert(0, str(ROOT / "block"))

import route_status  # noqa: E402

CLEAN = FIXTURES / "route_clean"
FOLLOWPINS = FIXTURES / "route_metal2_followpins"


def run(capsys, report, log):
    status = route_status.main(["--report", str(report), "--log", str(log)])
    out, err = capsys.readouterr()
    return status, out + err


def test_clean_route_passes(capsys):
    status, text = run(capsys, CLEAN / "5_route_drc.rpt", CLEAN / "5_2_route.log")
    assert status == 0
    assert "no violation" in text


def test_route_under_metal2_followpins_fails_with_its_count(capsys):
    status, text = run(capsys, FOLLOWPINS / "5_route_drc.rpt", FOLLOWPINS / "5_2_route.log")
    assert status == 1
    assert "8 violations in its last iteration and 8 in" in text
    assert "(8 Metal Spacing)" in text


def test_one_listed_violation_fails_even_with_a_clean_count(capsys):
    status, text = run(capsys, CASES / "route_one_violation.rpt", CLEAN / "5_2_route.log")
    assert status == 1
    assert "0 violations in its last iteration and 1 in" in text


def test_a_last_count_of_one_fails_with_an_empty_report(tmp_path, capsys):
    log = tmp_path / "route.log"
    log.write_text((CLEAN / "5_2_route.log").read_text() + "[INFO DRT-0199]   Number of violations = 1.\n")
    status, text = run(capsys, CLEAN / "5_route_drc.rpt", log)
    assert status == 1
    assert "1 violations in its last iteration and 0 in" in text


def test_only_the_last_iteration_counts(tmp_path, capsys):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert run(capsys, CLEAN / "5_route_drc.rpt", log)[0] == 0
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 5.\n")
    assert run(capsys, CLEAN / "5_route_drc.rpt", log)[0] == 1


@pytest.mark.parametrize("report, log, message", [
    (CASES / "none.rpt", CLEAN / "5_2_route.log", "can't read the route DRC report"),
    (CLEAN / "5_route_drc.rpt", CASES / "none.log", "can't read the route log"),
    (CASES / "route_garbled.rpt", CLEAN / "5_2_route.log", "unread line 'something the report never says'"),
    (CLEAN / "5_route_drc.rpt", CASES / "route_no_count.log", "no 'Number of violations' line"),
])
def test_missing_or_garbled_input_fails(capsys, report, log, message):
    status, text = run(capsys, report, log)
    assert status == 1
    assert message in text


def test_command_line_exit_status():
    done = subprocess.run([sys.executable, "block/route_status.py", "--report", str(FOLLOWPINS / "5_route_drc.rpt"),
                           "--log", str(FOLLOWPINS / "5_2_route.log")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("route: ")
