import numpy as np
import pytest

from octant.vco import lock_point, range_pct, secant_at, spare_pct

VOLTS = np.linspace(0.3, 1.5, 9)


def rising(volts):
    """1.56 GHz at 0.3 V, 50 MHz/V, plus a bow of 10 MHz/V2 about 0.9 V"""
    return 1.56e9 + 50e6 * (volts - 0.3) + 10e6 * (volts - 0.9) ** 2


# SPARE

def test_spare_rising_curve():
    # ends 1.5636 and 1.6236 GHz: 36.4 MHz below, 23.6 MHz above, of 60 MHz
    hertz = rising(VOLTS)
    assert spare_pct(VOLTS, hertz) == pytest.approx(100 * 23.6 / 60.0, rel=1e-9)


def test_spare_falling_curve_and_unsorted_input():
    hertz = 1.64e9 - 50e6 * (VOLTS - 0.3)
    # ends 1.64 and 1.58 GHz: 40 MHz above, 20 MHz below
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    assert spare_pct(VOLTS[order], hertz[order]) == pytest.approx(100 * 20 / 60, rel=1e-9)


def test_spare_picks_nearer_end_both_ways():
    low = 1.56e9 + 50e6 * (VOLTS - 0.3)          # 1.56 .. 1.62: 20 MHz to the top
    high = 1.58e9 + 50e6 * (VOLTS - 0.3)         # 1.58 .. 1.64: 20 MHz to the bottom
    assert spare_pct(VOLTS, low) == pytest.approx(100 / 3, rel=1e-9)
    assert spare_pct(VOLTS, high) == pytest.approx(100 / 3, rel=1e-9)
    shifted = 1.55e9 + 50e6 * (VOLTS - 0.3)      # 50 below, 10 above
    assert spare_pct(VOLTS, shifted) == pytest.approx(100 / 6, rel=1e-9)


def test_range_in_percent_of_middle():
    hertz = 1.58e9 + 50e6 * (VOLTS - 0.3)
    assert range_pct(VOLTS, hertz) == pytest.approx(100 * 60e6 / 1.61e9, rel=1e-9)


# LOCK POINT

def test_lock_point_rising_quadratic():
    # 50 + 20 (v - 0.9) MHz/V; 1.6 GHz where 50 (v - 0.3) + 10 (v - 0.9)^2 = 40 MHz
    roots = np.roots([10, 50 - 18, 8.1 - 15 - 40])
    vtune = float(roots[(roots > 0.3) & (roots < 1.5)][0])
    found, slope = lock_point(VOLTS, rising(VOLTS))
    assert found == pytest.approx(vtune, abs=1e-9)
    assert slope == pytest.approx(50e6 + 20e6 * (vtune - 0.9), rel=1e-9)
    assert slope > 0


def test_lock_point_falling_has_negative_slope():
    hertz = 1.64e9 - 80e6 * (VOLTS - 0.3)
    found, slope = lock_point(VOLTS[::-1], hertz[::-1])
    assert found == pytest.approx(0.8, abs=1e-9)
    assert slope == pytest.approx(-80e6, rel=1e-9)


def test_lock_point_on_a_sample():
    hertz = 1.6e9 + 40e6 * (VOLTS - 0.9)
    assert lock_point(VOLTS, hertz)[0] == pytest.approx(0.9, abs=1e-12)


# REFUSED INPUT

def test_curve_that_never_reaches_target_raises():
    hertz = 1.50e9 + 50e6 * (VOLTS - 0.3)
    with pytest.raises(ValueError, match="never reaches"):
        spare_pct(VOLTS, hertz)
    with pytest.raises(ValueError, match="never reaches"):
        lock_point(VOLTS, hertz)


@pytest.mark.parametrize("volts, hertz", [
    (VOLTS, rising(VOLTS)[:-1]),                                    # ragged
    (VOLTS[:2], rising(VOLTS[:2])),                                 # too short
    (VOLTS, np.where(VOLTS > 1, np.nan, rising(VOLTS))),            # nan
    (VOLTS, -rising(VOLTS)),                                        # negative
    (np.r_[VOLTS[:-1], VOLTS[-2]], rising(VOLTS)),                  # repeated vtune
    (VOLTS, np.r_[rising(VOLTS)[:4], 1.55e9, rising(VOLTS)[5:]]),   # not monotonic
])
def test_garbled_curve_raises(volts, hertz):
    with pytest.raises(ValueError):
        spare_pct(volts, hertz)
    with pytest.raises(ValueError):
        lock_point(volts, hertz)



def test_secant_at_a_known_line_both_orders():
    # 80 MHz/V through 1.6 GHz at 0.85 V
    pair = [(0.81, 1.6e9 - 0.04 * 80e6), (0.89, 1.6e9 + 0.04 * 80e6)]
    for trials in (pair, pair[::-1]):
        vtune, slope = secant_at(trials, 1.6e9)
        assert vtune == pytest.approx(0.85, abs=1e-9)
        assert slope == pytest.approx(80e6, rel=1e-9)


@pytest.mark.parametrize("pair", [
    [(0.81, 1.6e9), (0.8105, 1.61e9)],            # trials too close together
    [(0.81, 1.61e9), (0.89, 1.60e9)],             # frequency falling with vtune
    [(0.81, float("nan")), (0.89, 1.6e9)],
    [(0.81, 1.6e9)],
    [(0.81, -1.0), (0.89, 1.6e9)],
])
def test_secant_at_refuses_garbled_trials(pair):
    with pytest.raises(ValueError):
        secant_at(pair, 1.6e9)
