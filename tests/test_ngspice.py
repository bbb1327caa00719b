from pathlib import Path

import pytest

from ragsum import ngspice

CASES = Path(__file__).parent / "cases"


def test_source_stepping_passes():
    assert ngspice.problems((CASES / "ngspice_source_stepping.log").read_text()) == []


def test_transient_operating_point_fails():
    found = ngspice.problems((CASES / "ngspice_transient_op.log").read_text())
    assert found == ["Note: Transient op started", "Note: Transient op finished successfully"]


def test_transient_operating_point_fails_as_a_warning():
    assert ngspice.problems("Warning: Transient op started\n")


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 7.56419e-07, timestep = 1.25e-20",
    "run simulation(s) aborted",
])
def test_fatal_lines_fail(line):
    assert ngspice.problems(f"Note: first\n{line}\nNote: last\n") == [line]


def test_warnings_pass():
    assert ngspice.problems("Warning: Dynamic gmin stepping failed\n") == []
