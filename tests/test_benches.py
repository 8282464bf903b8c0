import numpy as np
import pytest

from octant.bank import bank_figures, other_ends, slope_pct_per_c
from octant.release import gate_skew, narrowest, return_phase
from octant.ring import far_temperature
from octant.spice import SimulationError

PERIOD = 1.25e-9


def square(time, period, delay, duty=0.5):
    return np.where(((time - delay) / period) % 1 < duty, 1.8, 0.0)


# BANK

def test_bank_figures_known_curve():
    frequencies = 700e6 * 1.01 ** np.arange(64)
    frequencies[40] = frequencies[39] * 1.02
    figures = bank_figures(frequencies)
    assert figures["step_max_pct"] == pytest.approx(2.0)
    assert figures["step_min_pct"] == pytest.approx(100 * (1.01 ** 41 / (1.01 ** 39 * 1.02) - 1))
    assert figures["nonmonotonic_steps"] == 0
    assert figures["span_ratio"] == pytest.approx(1.01 ** 63)
    assert figures["margin_top_pct"] == pytest.approx(100 * (700 * 1.01 ** 63 / 800 - 1))
    assert figures["margin_bottom_pct"] == pytest.approx(12.5)


def test_bank_figures_count_falling_steps_and_sign():
    frequencies = np.linspace(760e6, 840e6, 64)
    frequencies[[10, 30]] = frequencies[[9, 29]] * 0.99
    figures = bank_figures(frequencies)
    assert figures["nonmonotonic_steps"] == 2
    assert figures["step_min_pct"] == pytest.approx(-1.0)
    assert figures["margin_top_pct"] == pytest.approx(5.0)
    assert figures["margin_bottom_pct"] == pytest.approx(5.0)
    assert bank_figures(frequencies[::-1])["margin_top_pct"] == pytest.approx(-5.0)


@pytest.mark.parametrize("frequencies", [np.full(63, 800e6), np.r_[np.full(63, 800e6), np.nan],
                                         np.r_[np.full(63, 800e6), 0.0]])
def test_bank_figures_garbled(frequencies):
    with pytest.raises(ValueError):
        bank_figures(frequencies)


def test_slope_known_answer():
    # 800 MHz at 27 C, -0.1 %/C to 125 C: 800 x (1 - 0.098)
    assert slope_pct_per_c([(27, 800e6), (125, 721.6e6)]) == pytest.approx(0.1)


def test_slope_takes_the_worst_end_in_either_order():
    cold = (-40, 800e6 * (1 + 0.0002 * 67))  # -0.02 %/C
    hot = (125, 800e6 * (1 - 0.0005 * 98))  # -0.05 %/C
    assert slope_pct_per_c([(27, 800e6), cold, hot]) == pytest.approx(0.05)
    assert slope_pct_per_c([(27, 800e6), hot, cold]) == pytest.approx(0.05)
    cold = (-40, 800e6 * (1 - 0.0004 * 67))  # +0.04 %/C
    assert slope_pct_per_c([(27, 800e6), hot, cold]) == pytest.approx(0.05)
    assert slope_pct_per_c([(27, 800e6), (-40, 800e6 * (1 + 0.0006 * 67)), hot]) == pytest.approx(0.06)


def test_slope_divides_by_the_span_from_the_corner():
    # 1 % over the whole 165 C: 0.00606 %/C, not twice it, not over 98 C, and relative to the corner's
    assert slope_pct_per_c([(125, 800e6), (-40, 808e6)]) == pytest.approx(1 / 165)
    assert slope_pct_per_c([(-40, 808e6), (125, 800e6)]) == pytest.approx(100 * (1 - 800 / 808) / 165)


@pytest.mark.parametrize("points", [[(27, 800e6)], [], [(27, 800e6), (27, 790e6)],
                                    [(27, 800e6), (125, float("nan"))], [(27, 0.0), (125, 790e6)],
                                    [(27, 800e6), (-40, -790e6)], [(27, 800e6), (float("inf"), 790e6)]])
def test_slope_garbled(points):
    with pytest.raises(ValueError):
        slope_pct_per_c(points)


@pytest.mark.parametrize("temp, ends", [(27, [-40.0, 125.0]), (125, [-40.0]), (-40, [125.0])])
def test_slope_other_ends(temp, ends):
    assert other_ends(temp) == ends


# RING

@pytest.mark.parametrize("temp, far", [(27, 125), (-40, 125), (125, -40), (40, 125), (43, -40)])
def test_far_temperature(temp, far):
    assert far_temperature(temp) == far


# RELEASE

def phases_with(narrow=None, narrow_phase=0):
    time = np.arange(0, 10e-9, 1e-12)
    data = {"time": time}
    for index in range(8):
        data["v(ph%d)" % index] = square(time, PERIOD, index * PERIOD / 8)
    if narrow is not None:
        vector = data["v(ph%d)" % narrow_phase]
        cut = (time > 5.1e-9) & (time < 5.1e-9 + narrow)
        vector[cut] = 1.8 - vector[cut]
    return data


def test_narrowest_pulse_of_any_phase():
    assert narrowest(phases_with(), 1e-9, 9e-9, PERIOD, 0.9) == pytest.approx(50.0, abs=0.2)
    # ph3 flips for 0.125 ns: a 10 % pulse wherever it falls
    assert narrowest(phases_with(0.125e-9, 3), 1e-9, 9e-9, PERIOD, 0.9) == pytest.approx(10.0, abs=0.2)
    assert narrowest(phases_with(0.125e-9, 3), 1e-9, 9e-9, 2 * PERIOD, 0.9) == pytest.approx(5.0, abs=0.1)
    with pytest.raises(ValueError):
        narrowest(phases_with(), 1e-9, 1.5e-9, PERIOD, 0.9)


@pytest.mark.parametrize("lag_deg", [10.0, 45.0, 90.0, 200.0, 337.5])
def test_return_phase_known_lag(lag_deg):
    time = np.arange(0, 6e-9, 1e-12)
    drive = np.sin(2 * np.pi * 800e6 * time)
    ring = np.sin(2 * np.pi * 800e6 * time - np.radians(lag_deg))
    data = {"time": time, "v(o1p)": 0.5 * ring, "v(o1n)": -0.5 * ring, "v(injp)": drive, "v(injn)": 0 * drive}
    assert return_phase(data, 5e-9) == pytest.approx(lag_deg, abs=0.5)
    swapped = dict(data, **{"v(o1p)": data["v(o1n)"], "v(o1n)": data["v(o1p)"]})
    assert return_phase(swapped, 5e-9) == pytest.approx((lag_deg + 180) % 360, abs=0.5)


def test_return_phase_needs_edges():
    time = np.arange(0, 6e-9, 1e-12)
    flat = np.zeros(time.size)
    with pytest.raises(SimulationError, match="no ring or injection edge"):
        return_phase({"time": time, "v(o1p)": flat, "v(o1n)": flat, "v(injp)": flat, "v(injn)": flat}, 5e-9)


def test_gate_skew_of_the_switching_bits():
    time = np.arange(0, 4e-9, 1e-12)
    data = {"time": time}
    # 31 to 32: every bit switches; bit 5's gate falls 30 ps after the others rise
    for bit in range(6):
        at = 2.0e-9 + (30e-12 if bit == 5 else 5e-12 * bit)
        rising = bit != 5
        step = np.clip((time - at) / 20e-12 + 0.5, 0, 1) * 1.8
        data["v(xring.bankgate%d)" % bit] = step if rising else 1.8 - step
    assert gate_skew(data, 31, 32, 1e-9, 0.9) == pytest.approx(30e-12, abs=0.5e-12)
    # 15 to 16 changes bits 0 to 4 only
    assert gate_skew(data, 15, 16, 1e-9, 0.9) == pytest.approx(20e-12, abs=0.5e-12)
    with pytest.raises(SimulationError, match="did not switch"):
        gate_skew(data, 31, 32, 3e-9, 0.9)
