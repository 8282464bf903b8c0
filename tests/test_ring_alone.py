import math

import pytest

from octant.ring_alone import range_margin_pct


def test_margin_set_by_the_top_code():
    # 880 MHz is 10 % above 800 MHz, 700 MHz 12.5 % below it
    assert range_margin_pct(880e6, 700e6) == pytest.approx(10.0)


def test_margin_set_by_the_bottom_code():
    # 1000 MHz is 25 % above, 760 MHz 5 % below
    assert range_margin_pct(1000e6, 760e6) == pytest.approx(5.0)


def test_margin_negative_where_an_end_falls_short():
    # code 63 at 780 MHz does not reach 800 MHz: -2.5 %
    assert range_margin_pct(780e6, 500e6) == pytest.approx(-2.5)
    # code 0 at 820 MHz starts above it: -2.5 %
    assert range_margin_pct(1200e6, 820e6) == pytest.approx(-2.5)


def test_margin_about_another_target():
    assert range_margin_pct(1.1e9, 0.8e9, target_hz=1e9) == pytest.approx(10.0)


@pytest.mark.parametrize("top, bottom", [
    (math.nan, 700e6),
    (900e6, -700e6),
    (900e6, 0.0),
    (math.inf, 700e6),
    ("about 900 MHz", 700e6),
    (700e6, 900e6),      # the codes swapped
    (800e6, 800e6),      # one frequency at both codes
])
def test_garbled_frequencies_raise(top, bottom):
    with pytest.raises(ValueError):
        range_margin_pct(top, bottom)


# Code 0's window (window_stop): three whole periods of the slowest ring after the start.

import numpy as np

from octant import measure
from octant.ring_alone import window_stop


def test_window_holds_three_periods_of_the_slowest_ring():
    # 4 ns + 3 / 250 MHz = 16 ns
    assert window_stop(4e-9, 250e6) == pytest.approx(16e-9)
    assert window_stop(0.0, 1e9, edges=2) == pytest.approx(2e-9)


def test_slow_ring_read_in_the_longer_window():
    # a 330 MHz ring: 4 to 10 ns (under two periods) holds two rising edges at most, 4 to 16 ns three or more
    t = np.linspace(0.0, 16e-9, 16001)
    v = np.sin(2 * np.pi * 330e6 * t + 1.0)
    with pytest.raises(measure.TooFewEdges):
        measure.frequency(t, v, 0.0, 4e-9, 10e-9)
    stop = window_stop(4e-9, 250e6)
    assert measure.frequency(t, v, 0.0, 4e-9, stop) == pytest.approx(330e6, rel=1e-4)


def test_slowest_ring_still_has_three_edges_at_any_phase():
    stop = window_stop(4e-9, 250e6)
    t = np.linspace(0.0, stop, 24001)
    for phase in np.linspace(0.0, 2 * np.pi, 13):
        v = np.sin(2 * np.pi * 250e6 * t + phase)
        assert measure.frequency(t, v, 0.0, 4e-9, stop) == pytest.approx(250e6, rel=1e-3)


@pytest.mark.parametrize("start, slowest, edges", [
    (4e-9, 0.0, 3),
    (4e-9, -250e6, 3),
    (4e-9, math.nan, 3),
    (math.inf, 250e6, 3),
    (-1e-9, 250e6, 3),
    ("4 ns", 250e6, 3),
    (4e-9, 250e6, 1),
    (4e-9, 250e6, 2.5),
    (4e-9, 250e6, True),
])
def test_garbled_window_raises(start, slowest, edges):
    with pytest.raises(ValueError):
        window_stop(start, slowest, edges)
