import math

import numpy as np
import pytest

from octant import pump
from octant.spice import SimulationError

T_REF = 20e-9


def uneven_time(stop, step, seed=7):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * stop / step))
    time_axis = np.concatenate(([0.0], np.cumsum(steps)))
    return time_axis[time_axis <= stop]


# FOURIER COMPONENT

def test_fourier_amplitude_keeps_50mhz_and_drops_3g2_tone():
    time_axis = uneven_time(5 * T_REF, 2e-12)
    vtune = (0.86 + 100e-6 * np.sin(2 * np.pi * 50e6 * time_axis + 0.3)
             + 20e-3 * np.sin(2 * np.pi * 3.2e9 * time_axis)
             + 40e-6 * np.cos(2 * np.pi * 100e6 * time_axis))
    amplitude = pump.fourier_amplitude(time_axis, vtune, 50e6, 20e-9, 80e-9)
    assert amplitude == pytest.approx(100e-6, rel=0.01)
    assert pump.fourier_amplitude(time_axis, vtune, 100e6, 20e-9, 80e-9) == pytest.approx(40e-6, rel=0.02)


def test_fourier_amplitude_of_a_pulse_train():
    # 1 mV for a tenth of each period: first harmonic 2 mV sin(pi / 10) / pi
    time_axis = uneven_time(3 * T_REF, 1e-12)
    vtune = np.where((time_axis % T_REF) < T_REF / 10, 1e-3, 0.0)
    expected = 2e-3 * math.sin(math.pi / 10) / math.pi
    assert pump.fourier_amplitude(time_axis, vtune, 50e6, 0, 2 * T_REF) == pytest.approx(expected, rel=0.01)


def test_fourier_amplitude_needs_whole_periods():
    time_axis = np.linspace(0, 3 * T_REF, 30001)
    vtune = np.sin(2 * np.pi * 50e6 * time_axis)
    with pytest.raises(ValueError, match="whole number"):
        pump.fourier_amplitude(time_axis, vtune, 50e6, 0, 1.5 * T_REF)
    with pytest.raises(ValueError, match="outside data"):
        pump.fourier_amplitude(time_axis, vtune, 50e6, 0, 4 * T_REF)


def test_fourier_amplitude_rejects_missing_and_garbled_traces():
    time_axis = np.linspace(0, 2 * T_REF, 2001)
    with pytest.raises(ValueError):
        pump.fourier_amplitude(time_axis, np.array([]), 50e6, 0, T_REF)
    garbled = np.sin(2 * np.pi * 50e6 * time_axis)
    garbled[500] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pump.fourier_amplitude(time_axis, garbled, 50e6, 0, T_REF)
    with pytest.raises(ValueError, match="not increasing"):
        pump.fourier_amplitude(time_axis[::-1], np.sin(time_axis), 50e6, 0, T_REF)


def test_whole_periods_ends_on_the_last_boundary():
    time_axis = np.linspace(0, 127e-9, 1001)
    assert pump.whole_periods(time_axis, 5e-9, T_REF, 2) == pytest.approx((85e-9, 125e-9))
    with pytest.raises(ValueError, match="whole periods"):
        pump.whole_periods(time_axis, 5e-9, T_REF, 7)


# SPUR

def test_spur_against_a_hand_value():
    # 80 MHz/V, 1 mV at 50 MHz: 80e3 / 2e8 = 4e-4, -67.96 dBc
    assert pump.spur_dbc(80e6, 1e-3, 50e6) == pytest.approx(-67.959, abs=0.01)
    # ten times the ripple is 20 dB more
    assert pump.spur_dbc(80e6, 10e-3, 50e6) == pytest.approx(-47.959, abs=0.01)


def test_spur_rejects_a_missing_gain_or_ripple():
    for arguments in ((0.0, 1e-3), (80e6, -1e-3), (float("nan"), 1e-3)):
        with pytest.raises(ValueError):
            pump.spur_dbc(*arguments)


# MATCH

def test_match_picks_the_worst_point_in_both_orders():
    up = np.array([200e-6, 203e-6, 199e-6])
    down = np.array([200e-6, 200e-6, 200e-6])
    assert pump.match_pct(up, down) == pytest.approx(1.5)
    assert pump.match_pct(down, up) == pytest.approx(100 * (1 - 200 / 203))
    assert pump.match_pct(up[::-1], down) == pytest.approx(1.5)


def test_match_rejects_garbled_curves():
    with pytest.raises(ValueError, match="shape"):
        pump.match_pct([1e-4, 2e-4], [1e-4])
    with pytest.raises(ValueError, match="not positive"):
        pump.match_pct([2e-4, -2e-4], [2e-4, 2e-4])
    with pytest.raises(ValueError, match="non-finite"):
        pump.match_pct([2e-4, np.nan], [2e-4, 2e-4])


def test_value_at_interpolates_inside_only():
    assert pump.value_at([0.3, 0.9, 1.5], [1.0, 2.0, 4.0], 1.2) == pytest.approx(3.0)
    with pytest.raises(ValueError, match="outside"):
        pump.value_at([0.3, 0.9, 1.5], [1.0, 2.0, 4.0], 1.6)


# PULSES AND CHARGE

def test_pulse_width_of_known_pulses():
    time_axis = np.linspace(0, 60e-9, 60001)
    up = np.where(((time_axis - 15e-9) % T_REF) < 160e-12, 1.8, 0.0)
    assert pump.pulse_width(time_axis, up, 0.9, 25e-9, 58e-9) == pytest.approx(160e-12, abs=2e-12)


def test_pulse_width_raises_without_a_whole_pulse():
    time_axis = np.linspace(0, 40e-9, 40001)
    stuck = np.where(time_axis > 35e-9, 1.8, 0.0)
    with pytest.raises(ValueError, match="does not fall"):
        pump.pulse_width(time_axis, stuck, 0.9, 25e-9, 38e-9)
    with pytest.raises(ValueError, match="no rising edge"):
        pump.pulse_width(time_axis, np.zeros_like(time_axis), 0.9, 25e-9, 38e-9)


def test_net_charge_sign_and_size():
    time_axis = uneven_time(20e-9, 5e-12)
    current = np.where((time_axis > 5e-9) & (time_axis < 5.5e-9), 200e-6, 0.0)
    assert pump.net_charge(time_axis, current, 1e-9, 19e-9) == pytest.approx(100e-15, rel=0.02)
    assert pump.net_charge(time_axis, -current, 1e-9, 19e-9) == pytest.approx(-100e-15, rel=0.02)


def test_pulse_current_removes_the_idle_current():
    time_axis = np.linspace(0, 2.5e-9, 2501)
    current = 1e-6 + np.where((time_axis > 1e-9) & (time_axis < 1.3e-9), 200e-6, 0.0)
    charge = pump.pulse_current(time_axis, current, 1e-9, 0.3e-9)
    assert charge == pytest.approx(60e-15, rel=0.01)


def test_slope_of_a_ramp_with_ripple():
    time_axis = uneven_time(30e-9, 10e-12)
    vtune = 0.8 + 5e6 * time_axis + 5e-3 * np.sin(2 * np.pi * 3.2e9 * time_axis)
    assert pump.slope(time_axis, vtune, 5e-9, 25e-9) == pytest.approx(5e6, rel=0.01)
    assert pump.slope(time_axis, -vtune, 5e-9, 25e-9) == pytest.approx(-5e6, rel=0.01)


# FILTER FIT

def test_fit_filter_recovers_known_values():
    frequency = np.logspace(3, 9, 121)
    impedance = 1 / pump.rc_admittance(frequency, 25e3, 15e-12, 1.5e-12)
    values = pump.fit_filter(frequency, impedance)
    assert values["r_ohm"] == pytest.approx(25e3, rel=1e-3)
    assert values["c1_f"] == pytest.approx(15e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(1.5e-12, rel=1e-3)


def test_fit_filter_does_not_swap_the_capacitors():
    frequency = np.logspace(3, 9, 121)
    impedance = 1 / pump.rc_admittance(frequency, 12e3, 3e-12, 9e-12)
    values = pump.fit_filter(frequency, impedance)
    assert values["c1_f"] == pytest.approx(3e-12, rel=1e-3)
    assert values["c2_f"] == pytest.approx(9e-12, rel=1e-3)
    assert values["r_ohm"] == pytest.approx(12e3, rel=1e-3)


def test_fit_filter_rejects_garbled_curves():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(ValueError, match="not that of an RC"):
        pump.fit_filter(frequency, np.full(frequency.size, 1e3 + 0j))
    impedance = 1 / pump.rc_admittance(frequency, 25e3, 15e-12, 1.5e-12)
    impedance[40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pump.fit_filter(frequency, impedance)
    with pytest.raises(ValueError, match="at least 10"):
        pump.fit_filter(frequency[:5], impedance[:5])



# OFFSET SEARCH

class FakeCorner:
    vdd = 1.8


def fake_lock(offset_zero, icp=200e-6, clock_to_edge=40e-12, moves=True):
    """A lock trial whose feedback edge follows the clock delay and whose net charge is Icp times the
    feedback's lag behind the zero-charge point."""
    def trial(corner, band, delay, vtune, name, c_vtune_f):
        offset = -(delay + clock_to_edge)
        charge = -icp * (offset - offset_zero) if moves else 1e-15
        time_axis = np.linspace(0, 2 * T_REF, 101)
        return {"offset_s": offset, "charge_c": charge, "window": (0.0, 2 * T_REF),
                "time": time_axis, "vtune": np.full(time_axis.size, vtune)}
    return trial


@pytest.mark.parametrize("offset_zero", [1.3e-12, -7.4e-12])
def test_static_offset_finds_the_zero_charge_point(monkeypatch, offset_zero):
    monkeypatch.setattr(pump, "lock_trial", fake_lock(offset_zero))
    result = pump.static_offset(FakeCorner(), 7, 1.4e-12, vtune=0.86)
    assert result["offset_s"] == pytest.approx(offset_zero, abs=0.01e-12)
    assert result["trials"] <= 4
    assert abs(result["residual_s"]) < 0.05e-12


@pytest.mark.parametrize("seed", range(20))
def test_static_offset_holds_its_slope_through_charge_scatter(monkeypatch, seed):
    # 0.02 fC of scatter a trial (seen at ff, 0.08 ps at 250 uA), drawn with fixed seeds: two trials a
    # few hundredths of a ps apart then give a two-point secant no usable slope (seed 6 stops a
    # two-point secant); the slope fitted over every trial finds the zero within 0.2 ps
    exact = fake_lock(4.53e-12, icp=250e-6)
    draw = np.random.default_rng(seed)

    def scattered(corner, band, delay, vtune, name, c_vtune_f):
        trial = exact(corner, band, delay, vtune, name, c_vtune_f)
        trial["charge_c"] += 0.02e-15 * draw.standard_normal()
        return trial
    monkeypatch.setattr(pump, "lock_trial", scattered)
    result = pump.static_offset(FakeCorner(), 12, 1.5e-12, vtune=1.03)
    assert result["offset_s"] == pytest.approx(4.53e-12, abs=0.2e-12)


def test_static_offset_raises_when_the_charge_does_not_move(monkeypatch):
    monkeypatch.setattr(pump, "lock_trial", fake_lock(0.0, moves=False))
    with pytest.raises(SimulationError, match="does not move"):
        pump.static_offset(FakeCorner(), 7, 1.4e-12, vtune=0.86)


@pytest.mark.parametrize("c_vtune", [0.0, -1e-12, float("nan"), 1.0])
def test_static_offset_refuses_a_garbled_vtune_load(monkeypatch, c_vtune):
    monkeypatch.setattr(pump, "lock_trial", fake_lock(1.3e-12))
    with pytest.raises(ValueError):
        pump.static_offset(FakeCorner(), 7, c_vtune, vtune=0.86)


def test_static_offset_raises_on_the_wrong_feedback_edge(monkeypatch):
    monkeypatch.setattr(pump, "lock_trial", fake_lock(0.0, clock_to_edge=10e-9))
    with pytest.raises(SimulationError, match="wrong clock edge"):
        pump.static_offset(FakeCorner(), 7, 1.4e-12, vtune=0.86)


# CHARGE A CYCLE

CURVE_ERRORS = np.array([-250, -170, -120, -80, -55, -35, -20, -10, -5, -2, 0, 2, 5, 10, 20, 35, 55, 80, 120,
                         170, 250]) * 1e-12


def test_charge_figures_of_a_linear_curve():
    charges = -200e-6 * (CURVE_ERRORS - 1e-12)
    figures = pump.charge_figures(CURVE_ERRORS, charges, 200e-6)
    assert figures["zero_s"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert figures["slope_a"] == pytest.approx(200e-6, rel=1e-9, abs=0)
    assert figures["slope_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert figures["up_wide_a"] == pytest.approx(200e-6, rel=1e-9, abs=0)
    assert figures["dn_wide_a"] == pytest.approx(200e-6, rel=1e-9, abs=0)


def test_charge_figures_of_a_curve_with_up_high():
    # UP 10 % high in every pulse: the slope over the symmetric points within 25 ps is the mean of the two
    charges = np.where(CURVE_ERRORS < 0, -220e-6, -200e-6) * CURVE_ERRORS
    figures = pump.charge_figures(CURVE_ERRORS, charges, 200e-6)
    assert figures["zero_s"] == 0.0
    assert figures["slope_a"] == pytest.approx(210e-6, rel=1e-9, abs=0)
    assert figures["slope_ratio"] == pytest.approx(1.05, rel=1e-9)
    assert figures["up_wide_a"] == pytest.approx(220e-6, rel=1e-9, abs=0)
    assert figures["dn_wide_a"] == pytest.approx(200e-6, rel=1e-9, abs=0)
    # a pulse that grows with its width: 250 ps delivers 1.25 times Icp's charge
    bent = -200e-6 * CURVE_ERRORS * (1 + np.abs(CURVE_ERRORS) / 1e-9)
    assert pump.charge_figures(CURVE_ERRORS, bent, 200e-6)["up_wide_a"] == pytest.approx(250e-6, rel=1e-9, abs=0)


def figures_or_error(errors, charges):
    try:
        return pump.charge_figures(errors, charges, 200e-6)
    except ValueError as error:
        return str(error)


@pytest.mark.parametrize("zero_ps", [-50, -30, -12, 0, 3, 17, 40, 54])
def test_slope_points_give_the_whole_curves_zero_and_slope(zero_ps):
    # a curve bent beyond its zero (UP 10 % high, pulses growing with width), its zero moved across the
    # 11 points' range: they give the 19 points' zero and slope, or the same refusal (at 54 ps only two
    # points of either set lie within 25 ps of the zero)
    def curve(errors):
        shifted = np.asarray(errors) - zero_ps * 1e-12
        return np.where(shifted < 0, -220e-6, -200e-6) * shifted * (1 + np.abs(shifted) / 1e-9)

    whole_errors = sorted(pump.CHARGE_ERRORS)
    slope_errors = sorted(pump.SLOPE_ERRORS)
    assert len(whole_errors) == 19 and len(slope_errors) == 11
    whole = figures_or_error(whole_errors, curve(whole_errors))
    part = figures_or_error(slope_errors, curve(slope_errors))
    if isinstance(whole, str) or isinstance(part, str):
        assert part == whole
        return
    assert part["zero_s"] == pytest.approx(whole["zero_s"], rel=1e-12, abs=0)
    assert part["slope_a"] == pytest.approx(whole["slope_a"], rel=1e-12, abs=0)


def test_slope_points_stop_on_a_zero_beyond_them():
    # the whole curve's zero at 70 ps: the 11 points within 55 ps do not cross zero
    slope = np.array(sorted(pump.SLOPE_ERRORS))
    with pytest.raises(ValueError, match="cross zero"):
        pump.charge_figures(slope, -200e-6 * (slope - 70e-12), 200e-6)


@pytest.mark.parametrize("garble", ["nan", "reversed", "bump", "no_zero", "sparse", "short", "unsorted"])
def test_charge_figures_garbled(garble):
    errors = CURVE_ERRORS.copy()
    charges = -200e-6 * errors
    if garble == "nan":
        charges[4] = np.nan
    elif garble == "reversed":
        charges = -charges
    elif garble == "bump":
        charges[3] = charges[1]
    elif garble == "no_zero":
        charges = charges + 60e-15
    elif garble == "sparse":
        keep = np.abs(errors) >= 20e-12
        errors, charges = errors[keep], charges[keep]
    elif garble == "short":
        errors, charges = errors[:4], charges[:4]
    elif garble == "unsorted":
        errors = errors[::-1]
    with pytest.raises(ValueError):
        pump.charge_figures(errors, charges, 200e-6)


def test_charge_edges_are_pwl_vectors_on_a_rising_axis():
    ref, clock = pump._charge_edges(1.8, (2e-9, 22e-9), (1.95e-9, 11.95e-9, 21.8e-9))
    for line, edges in ((ref, 2), (clock, 3)):
        values = [float(word) for word in line.split("= [")[1].split("]")[0].split()]
        times, levels = values[0::2], values[1::2]
        assert len(times) == 1 + 4 * edges
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert levels.count(1.8) == 2 * edges and levels[0] == 0.0 and levels[-1] == 0.0
    assert ref.startswith("alter @vrefsrc[pwl]") and clock.startswith("alter @vclksrc[pwl]")
