import numpy as np
import pytest

from octant import loop, model
from octant.model import LoopParameters, ModelError
from octant.spice import SimulationError


def traces():
    # vtune steps 12 mV above its lock value 5 ns before the step and carries a 3.2 GHz tone of 50 mV;
    # C1 sits 4 mV below lock and both settle to 0.85 V by the locked window
    t = np.arange(0, 120e-9, 2e-12)
    lock = 0.85
    vtune = np.where(t < 55e-9, lock + 0.003, lock + 0.012) + 0.05 * np.sin(2 * np.pi * 3.2e9 * t)
    vtune = np.where(t > 70e-9, lock + 0.05 * np.sin(2 * np.pi * 3.2e9 * t), vtune)
    c1 = np.where(t > 70e-9, lock, lock - 0.004)
    return t, vtune, c1


def test_start_state_reads_each_node_less_its_lock_value():
    t, vtune, c1 = traces()
    start = loop.start_state(t, vtune, c1, 60e-9, (100e-9, 115e-9))
    assert start[0] == pytest.approx(-0.004, abs=1e-6)
    assert start[1] == pytest.approx(0.012, abs=2e-5)    # the window holds five whole tone periods


def test_start_state_refuses_a_run_that_starts_inside_the_window():
    t, vtune, c1 = traces()
    with pytest.raises(SimulationError):
        loop.start_state(t[t > 59.2e-9], vtune[t > 59.2e-9], c1[t > 59.2e-9], 60e-9, (100e-9, 115e-9))


def test_model_started_off_lock_moves_the_early_cycles_and_the_fit_finds_the_gain():
    p = LoopParameters(icp_a=200e-6, kvco_hz_per_v=80e6, r_ohm=20e3, c1_f=15e-12, c2_f=1.5e-12)
    plain = model.step_errors(p, -200e-12, 40)
    started = model.step_errors(p, -200e-12, 40, start=(-0.004, 0.012))
    # vtune 12 mV high runs the oscillator fast, so the feedback catches up sooner in the first cycles
    assert started[1] > plain[1] + 5e-12
    deck = model.step_errors(p.scaled(1.1), -200e-12, 40, start=(-0.004, 0.012))
    agreement = model.compare(p, deck, -200e-12, start=(-0.004, 0.012))
    assert agreement["fit_scale"] == pytest.approx(1.1, rel=1e-3)
    assert agreement["fit_frequency_error"] == 0.0


@pytest.mark.parametrize("start", [None, (0.01,), (0.01, float("nan")), "ab", (0.0, 0.0, 0.0)])
def test_step_errors_refuse_a_garbled_start(start):
    p = LoopParameters(icp_a=200e-6, kvco_hz_per_v=80e6, r_ohm=20e3, c1_f=15e-12, c2_f=1.5e-12)
    with pytest.raises(ModelError):
        model.step_errors(p, -200e-12, 10, start=start)
