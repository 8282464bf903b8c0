import shutil
from pathlib import Path

import pytest

from octant.spice import Session, SimulationError

DECK = Path(__file__).resolve().parent / "cases" / "spice" / "rc.sp"


def final_value(session):
    lines = session.command("tran 10p 10n", "print v(out)[999]")
    values = [line.split("=")[1] for line in lines if line.startswith("v(out)[999]")]
    assert len(values) == 1
    return float(values[0])


@pytest.fixture
def session(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with Session(tmp_path, "rc", DECK, ("rc_setup.spice", ".param level=1\n")) as running:
        yield running


def test_setup_and_alter_reach_the_circuit(session):
    # 1 kohm and 1 pF settle within 9 ns to the step's level
    assert final_value(session) == pytest.approx(1.0, abs=1e-3)
    session.command("alter @vstep[pwl] = [ 0 0 1n 2 ]")
    assert final_value(session) == pytest.approx(2.0, abs=2e-3)
    assert session.seconds > 0


def test_errors_raise(session):
    with pytest.raises(SimulationError, match="TSTOP"):
        session.command("tran 10p")
    with pytest.raises(SimulationError, match="not available"):
        session.command("print v(nosuch)")


def test_closed_session_raises(tmp_path):
    running = Session(tmp_path, "rc", DECK, ("rc_setup.spice", ".param level=1\n"))
    running.close()
    with pytest.raises(SimulationError, match="exited"):
        running.command("tran 10p 10n")
