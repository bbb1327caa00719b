import re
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


def final_value(output, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
    assert match, output
    return float(match.group(1))


def test_session_keeps_the_deck_across_alterparam(tmp_path):
    session = ngspice.Session((CASES / "rc_step.sp").read_text(), "rc", tmp_path)
    session.command("tran 0.1n 50n")
    unloaded = final_value(session.command("meas tran vend find v(out) at=50n"), "vend")
    session.command("alterparam rload=1k")
    session.command("reset")
    session.command("tran 0.1n 50n")
    loaded = final_value(session.command("meas tran vend find v(out) at=50n"), "vend")
    assert unloaded == pytest.approx(0.981, abs=0.002)
    assert loaded == pytest.approx(0.500, abs=0.002)
    assert (tmp_path / "rc.log").read_text().count("> tran") == 2


def test_session_command_error_raises(tmp_path):
    session = ngspice.Session((CASES / "rc_step.sp").read_text(), "rc", tmp_path)
    session.command("tran 0.1n 50n")
    with pytest.raises(ngspice.SimulationError, match="not available"):
        session.command("print v(nowhere)")


def test_session_bad_deck_raises(tmp_path):
    deck = (CASES / "rc_step.sp").read_text().replace(".end", "x1 out 0 nosuchcell\n.end")
    with pytest.raises(ngspice.SimulationError):
        ngspice.Session(deck, "bad", tmp_path)
