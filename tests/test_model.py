import math
from dataclasses import replace

import numpy as np
import pytest

from octant import model
from octant.model import LoopParameters, ModelError, NoiseSource

PERIOD = 20e-9
STEP = -200e-12


def critically_damped(icp=200e-6, c2=0.0):
    """zeta = 1 without C2: R = 2 / (C1 wn)."""
    loop = LoopParameters(icp_a=icp, kvco_hz_per_v=80e6, r_ohm=1.0, c1_f=15e-12, c2_f=c2)
    omega, _ = model.natural_frequency(loop)
    return replace(loop, r_ohm=2 / (loop.c1_f * omega))


# S-DOMAIN

def test_bandwidth_closed_form_at_zeta_one():
    loop = critically_damped()
    omega, zeta = model.natural_frequency(loop)
    assert zeta == pytest.approx(1.0)
    assert omega == pytest.approx(math.sqrt(200e-6 * 80e6 / (32 * 15e-12)))
    expected = omega * math.sqrt(3 + math.sqrt(10)) / (2 * math.pi)
    assert expected == pytest.approx(2.2811e6, rel=1e-4)
    assert model.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-6)


def test_phase_margin_closed_form_at_zeta_one():
    loop = critically_damped()
    omega, _ = model.natural_frequency(loop)
    crossover = omega * math.sqrt(2 + math.sqrt(5))
    assert model.crossover_hz(loop) == pytest.approx(crossover / (2 * math.pi), rel=1e-6)
    assert model.phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(2 * crossover / omega)),
                                                         rel=1e-6)
    assert model.phase_margin_deg(loop) == pytest.approx(76.35, abs=0.01)


def test_peaking_closed_form_at_zeta_one():
    # |H|^2 = (1 + 4 x^2) / (1 + x^2)^2 at zeta 1, x = w / wn: largest at x^2 = 1/2, where it is 4/3
    loop = critically_damped()
    assert model.peaking_db(loop) == pytest.approx(10 * math.log10(4 / 3), abs=0.002)
    assert model.peaking_db(loop) == pytest.approx(1.249, abs=0.002)


def test_margin_and_peaking_refuse_a_loop_that_never_crosses():
    # Icp at 1e-22 A: the open loop stays below unity over the whole grid, so there is no crossover and
    # no -3 dB point, and both must raise rather than read a number
    starved = replace(critically_damped(), icp_a=1e-22)
    with pytest.raises(ModelError):
        model.phase_margin_deg(starved)
    with pytest.raises(ModelError):
        model.bandwidth_hz(starved)


def test_blocks_at_one_frequency_by_hand():
    loop = LoopParameters(icp_a=200e-6, kvco_hz_per_v=80e6, r_ohm=25e3, c1_f=15e-12, c2_f=3e-12)
    f = 1e6
    s = 2j * math.pi * f
    assert model.pump_gain(loop) == pytest.approx(200e-6 / (2 * math.pi))
    assert model.divider_gain(loop) == pytest.approx(1 / 32)
    assert model.oscillator_gain(loop, s) == pytest.approx(2 * math.pi * 80e6 / s)
    # C2 beside R + 1/(s C1), by admittances
    z = 1 / (s * 3e-12 + 1 / (25e3 + 1 / (s * 15e-12)))
    assert model.filter_impedance(loop, s) == pytest.approx(z)
    assert abs(z) == pytest.approx(2.1067e4, rel=1e-4)   # |(25k - j10.61k) || -j53.05k| by hand
    loop_gain = 200e-6 / (2 * math.pi) * z * 2 * math.pi * 80e6 / s / 32
    assert model.open_loop(loop, f)[()] == pytest.approx(loop_gain)
    # what the loop passes of the reference (over N) and leaves of the oscillator add up to one
    assert model.error_transfer(loop, f)[()] == pytest.approx(1 / (1 + loop_gain))
    assert (model.closed_loop(loop, f) / 32 + model.error_transfer(loop, f))[()] == pytest.approx(1.0)


@pytest.mark.parametrize("f", [0.0, -1e6, float("nan"), float("inf"), []])
def test_transfers_refuse_garbled_frequencies(f):
    loop = critically_damped()
    for call in (model.open_loop, model.closed_loop, model.error_transfer):
        with pytest.raises(ModelError):
            call(loop, f)
    with pytest.raises(ModelError):
        model.edge_time_transfer(loop, "pump", f)


def test_edge_time_transfer_points_by_hand_and_unknown_point():
    loop = critically_damped(c2=1.5e-12)
    f = np.array([1e4, 1e6, 1e8])
    s = 2j * np.pi * f
    np.testing.assert_allclose(model.edge_time_transfer(loop, "output", f), 1.0)
    np.testing.assert_allclose(model.edge_time_transfer(loop, "oscillator", f), model.error_transfer(loop, f))
    np.testing.assert_allclose(model.edge_time_transfer(loop, "reference", f), model.closed_loop(loop, f) / 32)
    volts_to_seconds = loop.kvco_hz_per_v / (loop.f_vco * s)
    np.testing.assert_allclose(model.edge_time_transfer(loop, "pump", f),
                               model.filter_impedance(loop, s) * volts_to_seconds * model.error_transfer(loop, f))
    with pytest.raises(ModelError):
        model.edge_time_transfer(loop, "nokit", f)


def test_ripple_capacitor_lowers_margin_and_raises_peaking():
    bare = critically_damped()
    rippled = replace(bare, c2_f=bare.c1_f / 10)
    assert model.phase_margin_deg(rippled) < model.phase_margin_deg(bare) - 10
    assert model.peaking_db(rippled) > model.peaking_db(bare) > 0


def test_bandwidth_follows_pump_current_both_ways():
    loop = critically_damped(c2=1.5e-12)
    base = model.bandwidth_hz(loop)
    assert model.bandwidth_hz(loop.scaled(2)) > 1.4 * base
    assert model.bandwidth_hz(loop.scaled(0.5)) < base / 1.4


def test_closed_loop_gain_is_n_at_low_frequency_and_falls_above():
    loop = critically_damped(c2=1.5e-12)
    assert abs(model.closed_loop(loop, 100.0)[()]) == pytest.approx(32, rel=1e-6)
    assert abs(model.closed_loop(loop, 100e6)[()]) < 32 * 0.05


# Z-DOMAIN

def test_first_error_is_the_step_and_the_loop_pulls_it_in():
    loop = critically_damped(c2=1.5e-12)
    errors = model.step_errors(loop, STEP, 40)
    assert errors[0] == STEP
    assert STEP < errors[1] < 0
    assert abs(errors[-1]) < 0.05 * abs(STEP)
    mirrored = model.step_errors(loop, -STEP, 40)
    np.testing.assert_allclose(mirrored, -errors, atol=1e-18)


def test_sampled_response_matches_continuous_loop_when_slow():
    # wn T = 0.02: e(t) = step (1 - wn t) exp(-wn t) for zeta = 1 without C2
    loop = critically_damped(icp=200e-6 * 0.03, c2=15e-15)
    omega, zeta = model.natural_frequency(loop)
    assert omega * PERIOD == pytest.approx(0.02, rel=0.01)
    errors = model.step_errors(loop, STEP, 400)
    time_axis = np.arange(400) * PERIOD
    expected = STEP * (1 - omega * time_axis) * np.exp(-omega * time_axis)
    assert np.max(np.abs(errors - expected)) < 0.02 * abs(STEP)
    assert np.min(errors) == pytest.approx(STEP, rel=1e-9)
    assert np.max(errors) == pytest.approx(-STEP * math.exp(-2), rel=0.05)


def test_step_settles_to_the_pump_offset():
    loop = replace(critically_damped(c2=1.5e-12), offset_s=3e-12)
    errors = model.step_errors(loop, STEP, 120)
    assert errors[0] == STEP
    assert errors[-1] == pytest.approx(3e-12, abs=0.05e-12)


def test_settling_time_last_exit_interpolated():
    errors = np.array([-200, -100, -50, 30, -25, 30, 10, 0, 2, -3]) * 1e-12
    assert model.settling_time(errors, STEP, PERIOD) == pytest.approx(5.5 * PERIOD)
    assert model.settling_time(errors[::-1][3:] * 0 + errors[6:7], STEP, PERIOD) == 0.0
    assert model.settling_time(errors + 25e-12, STEP, PERIOD, final_s=25e-12) == pytest.approx(5.5 * PERIOD)


def test_settling_time_picks_the_last_exit_not_the_first():
    late = np.array([-200, 5, 5, 5, 5, -30, 5, 5]) * 1e-12
    early = np.array([-200, -30, 5, 5, 5, 5, 5, 5]) * 1e-12
    assert model.settling_time(late, STEP, PERIOD) == pytest.approx((5 + 10 / 25) * PERIOD)
    assert model.settling_time(early, STEP, PERIOD) == pytest.approx((1 + 10 / 25) * PERIOD)


def test_settling_time_raises_when_never_settled_or_garbled():
    with pytest.raises(ModelError):
        model.settling_time(np.array([-200, -100, -50]) * 1e-12, STEP, PERIOD)
    with pytest.raises(ModelError):
        model.settling_time(np.array([-200, np.nan, 0, 0]) * 1e-12, STEP, PERIOD)
    with pytest.raises(ModelError):
        model.settling_time(["a", "b", "c"], STEP, PERIOD)
    with pytest.raises(ModelError):
        model.settling_time(np.zeros(5), 0.0, PERIOD)


def test_fit_recovers_a_known_loop_gain():
    loop = critically_damped(c2=1.5e-12)
    truth = replace(loop.scaled(0.7), offset_s=3e-12)
    errors = model.step_errors(truth, STEP, 40, frequency_error=1e-4)
    fit = model.fit_loop_gain(loop, errors, STEP)
    assert fit["scale"] == pytest.approx(0.7, rel=1e-4)
    assert fit["offset_s"] == pytest.approx(3e-12, abs=1e-15)
    assert fit["frequency_error"] == pytest.approx(1e-4, rel=1e-3)
    assert fit["rms_residual_s"] < 1e-15
    high = model.fit_loop_gain(loop, model.step_errors(loop.scaled(1.4), STEP, 40), STEP)
    assert high["scale"] == pytest.approx(1.4, rel=1e-4)


def test_fit_rejects_a_sequence_of_the_wrong_sign_or_garbled():
    loop = critically_damped(c2=1.5e-12)
    errors = model.step_errors(loop, STEP, 40)
    with pytest.raises(ModelError):
        model.fit_loop_gain(loop, -errors, STEP)
    with pytest.raises(ModelError):
        model.fit_loop_gain(loop, errors[:4], STEP)
    with pytest.raises(ModelError):
        model.fit_loop_gain(loop, np.where(np.arange(40) == 7, np.inf, errors), STEP)


def test_compare_reads_zero_on_its_own_response_and_the_gain_error_otherwise():
    loop = critically_damped(c2=1.5e-12)
    same = model.compare(loop, model.step_errors(loop, STEP, 80), STEP)
    assert same["bw_err_pct"] == pytest.approx(0, abs=0.01)
    assert same["settle_err_pct"] == pytest.approx(0, abs=0.01)
    slow = model.compare(loop, model.step_errors(loop.scaled(0.5), STEP, 80), STEP)
    assert slow["fit_scale"] == pytest.approx(0.5, rel=1e-4)
    assert slow["bw_transistor_hz"] < slow["bw_model_hz"]
    expected = 100 * (model.bandwidth_hz(loop) / model.bandwidth_hz(loop.scaled(0.5)) - 1)
    assert slow["bw_err_pct"] == pytest.approx(expected, rel=1e-3)
    assert slow["bw_err_pct"] > 20


@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_transistor_bandwidth_is_the_model_at_the_fitted_gain_both_ways(gain):
    loop = critically_damped(c2=1.5e-12)
    result = model.compare(loop, model.step_errors(loop.scaled(gain), STEP, 40), STEP)
    assert result["bw_transistor_hz"] == pytest.approx(model.bandwidth_hz(loop.scaled(gain)), rel=1e-3)
    assert (result["bw_transistor_hz"] > result["bw_model_hz"]) == (gain > 1)


# MEASURED CHARGE A CYCLE

def linear_curve(icp=200e-6, zero=0.0):
    errors = np.array([-300, -200, -100, -40, -10, 0, 10, 40, 100, 200, 300]) * 1e-12
    return model.ChargeCurve(errors, -icp * (errors - zero))


@pytest.mark.parametrize("offset, zero", [(0.0, 0.0), (3e-12, 0.0), (3e-12, -2e-12)])
def test_a_linear_charge_curve_gives_the_present_model_exactly(offset, zero):
    loop = replace(critically_damped(c2=1.5e-12), offset_s=offset)
    measured = replace(loop, charge=linear_curve(zero=zero))
    for step, drift in ((STEP, 0.0), (-STEP, 0.0), (STEP, 1e-4)):
        np.testing.assert_allclose(model.step_errors(measured, step, 60, drift),
                                   model.step_errors(loop, step, 60, drift), rtol=1e-12, atol=1e-24)
    truth = model.step_errors(loop.scaled(1.2), STEP, 40, 5e-5)
    with_curve, without = model.compare(measured, truth, STEP), model.compare(loop, truth, STEP)
    for name in ("settle_model_s", "bw_model_hz", "fit_scale", "settle_err_pct"):
        assert with_curve[name] == pytest.approx(without[name], rel=1e-6)


def test_a_known_curve_gives_its_charge_in_the_first_cycle():
    # UP 1.5 times Icp at the step's width, Icp near zero: the first cycle's change of the edge error is
    # linear in the charge of the pulse, which has the same width, so it comes out 1.5 times the linear one
    loop = critically_damped(c2=1.5e-12)
    errors = np.array([-300, -200, -20, 0, 20, 300]) * 1e-12
    charges = np.array([450, 300 * 1.5 * 200 / 300, 20, 0, -20, -300]) * 1e-12 * 200e-6
    curve = model.ChargeCurve(errors, charges)
    assert curve.charge(-200e-12) == pytest.approx(60e-15, rel=1e-12, abs=0)
    assert curve.charge(-110e-12) == pytest.approx(0.5 * (60e-15 + 4e-15), rel=1e-12, abs=0)
    assert curve.charge(-400e-12) == pytest.approx(120e-15, rel=1e-12, abs=0)    # end segment carried on
    assert curve.charge(400e-12) == pytest.approx(-80e-15, rel=1e-12, abs=0)
    assert model.pump_current(replace(loop, charge=curve), -200e-12, 200e-12) == pytest.approx(300e-6, abs=0)
    linear = model.step_errors(loop, STEP, 2)
    measured = model.step_errors(replace(loop, charge=curve), STEP, 2)
    assert measured[0] == linear[0] == STEP
    assert (measured[1] - STEP) == pytest.approx(1.5 * (linear[1] - STEP), rel=1e-9)


def test_the_curve_is_moved_so_that_its_zero_falls_at_the_offset():
    curve = linear_curve(zero=-2e-12)
    assert curve.zero_s == pytest.approx(-2e-12, abs=1e-18)
    loop = replace(critically_damped(c2=1.5e-12), offset_s=3e-12, charge=curve)
    assert model.pump_current(loop, 3e-12, 0.0) == 0.0
    assert model.pump_current(loop, -97e-12, 100e-12) == pytest.approx(200e-6, rel=1e-9, abs=0)
    assert model.step_errors(loop, STEP, 120)[-1] == pytest.approx(3e-12, abs=0.05e-12)


def test_scaling_the_loop_scales_the_curve_and_the_fit_finds_it():
    loop = replace(critically_damped(c2=1.5e-12), charge=linear_curve())
    assert loop.scaled(0.5).charge.charge(-100e-12) == pytest.approx(10e-15, rel=1e-12, abs=0)
    assert loop.scaled(0.5).icp_a == pytest.approx(100e-6, rel=1e-12, abs=0)
    errors = np.array([-300, -100, -30, 0, 30, 100, 300]) * 1e-12
    bent = replace(loop, charge=model.ChargeCurve(errors, -200e-6 * errors * (1 + np.abs(errors) / 1e-9)))
    truth = model.step_errors(replace(bent.scaled(0.8), offset_s=2e-12), STEP, 40, 1e-4)
    fit = model.fit_loop_gain(bent, truth, STEP)
    assert fit["scale"] == pytest.approx(0.8, rel=1e-4)
    assert fit["offset_s"] == pytest.approx(2e-12, abs=1e-15)


@pytest.mark.parametrize("errors, charges", [
    ([-300e-12, 0, 300e-12], [60e-15, 0, -60e-15, 0]),                   # lengths differ
    ([-300e-12, 300e-12], [60e-15, -60e-15]),                            # too few points
    ([-300e-12, 0, -100e-12, 300e-12], [60e-15, 0, 20e-15, -60e-15]),    # errors not increasing
    ([-300e-12, -100e-12, 0, 300e-12], [60e-15, 70e-15, 0, -60e-15]),    # non-monotonic charge
    ([-300e-12, 0, 300e-12], [60e-15, float("nan"), -60e-15]),           # NaN
    ([-300e-12, 0, 300e-12], [-60e-15, 0, 60e-15]),                      # UP and DN reversed
    ([-300e-12, 0, 300e-12], [90e-15, 30e-15, 10e-15]),                  # no zero crossing
    ([-300e-12, "a", 300e-12], [60e-15, 0, -60e-15]),                    # not numbers
])
def test_garbled_charge_curves_raise(errors, charges):
    with pytest.raises(ModelError):
        model.ChargeCurve(errors, charges)


def test_a_curve_that_does_not_span_the_step_raises():
    short = model.ChargeCurve(np.array([-150, 0, 150]) * 1e-12, np.array([30, 0, -30]) * 1e-15)
    loop = replace(critically_damped(c2=1.5e-12), charge=short)
    with pytest.raises(ModelError, match="span"):
        model.step_errors(loop, STEP, 40)
    with pytest.raises(ModelError):
        replace(loop, charge=[(-1e-10, 1e-14)])


# PARAMETERS

def test_parameters_from_pump_add_the_vtune_capacitance():
    pump = {"icp_a": 2e-4, "match_pct": 0.5, "reset_delay_s": 1.6e-10, "offset_s": 1e-12, "r_ohm": 25e3,
            "c1_f": 15e-12, "c2_f": 1.5e-12, "c_vtune_f": 1.1e-12}
    loop = LoopParameters.from_pump(pump, 78e6)
    assert loop.c2_f == pytest.approx(2.6e-12)
    assert loop.reset_delay_s == 1.6e-10 and loop.n == 32 and loop.f_vco == 1.6e9
    for name in ("icp_a", "c_vtune_f", "offset_s"):
        with pytest.raises(ModelError):
            LoopParameters.from_pump({key: value for key, value in pump.items() if key != name}, 78e6)
    with pytest.raises(ModelError):
        LoopParameters.from_pump({**pump, "r_ohm": "25k"}, 78e6)
    with pytest.raises(ModelError):
        LoopParameters.from_pump({**pump, "c1_f": float("nan")}, 78e6)
    with pytest.raises(ModelError):
        LoopParameters(icp_a=-2e-4, kvco_hz_per_v=78e6, r_ohm=25e3, c1_f=15e-12, c2_f=1.5e-12)


# PHASE NOISE

def test_integrated_jitter_of_flat_phase_noise():
    f = np.logspace(3, 9, 50)
    expected = math.sqrt(2 * 1e-12 * (1e8 - 1e4)) / (2 * math.pi * 800e6)
    assert expected == pytest.approx(2.8134e-12, rel=1e-4)
    assert model.integrated_jitter_s(f, np.full(f.size, -120.0)) == pytest.approx(expected, rel=1e-9)
    assert model.integrated_jitter_s(f, np.full(f.size, -114.0)) == pytest.approx(
        expected * 10 ** 0.3, rel=1e-9)


def test_integrated_jitter_of_twenty_db_a_decade():
    f = np.logspace(3, 9, 61)
    level = -100 - 20 * np.log10(f / 1e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 800e6)
    assert model.integrated_jitter_s(f, level) == pytest.approx(expected, rel=1e-3)


def test_integrated_jitter_raises_on_short_or_garbled_data():
    f = np.logspace(5, 9, 20)
    with pytest.raises(ModelError):
        model.integrated_jitter_s(f, np.full(f.size, -120.0))
    f = np.logspace(3, 9, 20)
    with pytest.raises(ModelError):
        model.integrated_jitter_s(f, np.full(f.size - 1, -120.0))
    with pytest.raises(ModelError):
        model.integrated_jitter_s(f[::-1], np.full(f.size, -120.0))
    with pytest.raises(ModelError):
        model.integrated_jitter_s(f, np.where(np.arange(f.size) == 3, np.nan, -120.0))


def test_reference_noise_passes_inside_the_loop_and_oscillator_noise_outside():
    loop = critically_damped(c2=1.5e-12)
    f = np.array([1e3, 1e8])
    sources = [NoiseSource("ref", "reference", h0=1e-26), NoiseSource("osc", "oscillator", h2=1e-13)]
    levels = model.phase_noise_by_source(loop, sources, f)
    flat = model.ssb_from_time_psd(1e-26, 800e6)
    assert levels["ref"][0] == pytest.approx(flat, abs=0.01)
    assert levels["ref"][1] < flat - 30
    assert levels["osc"][1] == pytest.approx(model.ssb_from_time_psd(1e-13 / 1e16, 800e6), abs=0.05)
    assert levels["osc"][0] < model.ssb_from_time_psd(1e-13 / 1e6, 800e6) - 60
    both = 10 * np.log10(10 ** (levels["ref"] / 10) + 10 ** (levels["osc"] / 10))
    np.testing.assert_allclose(levels["total"], both, atol=1e-9)


def test_pump_noise_equals_the_same_noise_referred_to_the_reference():
    loop = critically_damped(c2=1.5e-12)
    f = np.logspace(3, 8, 11)
    current = 1e-22
    time_psd = current / (loop.icp_a * loop.f_ref) ** 2
    levels = model.phase_noise_by_source(
        loop, [NoiseSource("pump", "pump", h0=current), NoiseSource("ref", "reference", h0=time_psd)], f)
    np.testing.assert_allclose(levels["pump"], levels["ref"], atol=1e-6)


def test_resistor_noise_at_low_offsets_follows_the_loop_not_the_resistor():
    # below the zero the loop removes vtune noise: output edge noise falls as f rises to bandwidth
    loop = critically_damped(c2=1.5e-12)
    thermal = 4 * model.BOLTZMANN * 300 * loop.r_ohm
    f = np.array([1e4, 1e5, 1e6, 1e8])
    level = model.phase_noise_by_source(loop, [NoiseSource("resistor", "resistor", h0=thermal)], f)["resistor"]
    assert level[0] < level[1] < level[2]
    assert level[3] < level[2] - 20


def test_noise_inputs_that_must_raise():
    loop = critically_damped(c2=1.5e-12)
    with pytest.raises(ModelError):
        NoiseSource("x", "vtune", h0=1.0)
    with pytest.raises(ModelError):
        NoiseSource("x", "pump", h0=-1.0)
    with pytest.raises(ModelError):
        model.phase_noise_by_source(loop, [], np.array([1e6]))
    with pytest.raises(ModelError):
        model.phase_noise_by_source(loop, [NoiseSource("a", "pump", h0=1.0)] * 2, np.array([1e6]))
    with pytest.raises(ModelError):
        model.open_loop(loop, np.array([0.0, 1e6]))


def test_jitter_breakdown_of_a_white_output_source():
    # 1 ps rms white at 800 MHz edges: a quarter of the variance falls in 10 kHz to 100 MHz
    loop = critically_damped(c2=1.5e-12)
    psd = 2 * 1e-24 / 800e6
    breakdown = model.jitter_breakdown(loop, [NoiseSource("buffer", "output", h0=psd)])
    expected = math.sqrt(psd * (1e8 - 1e4))
    assert expected == pytest.approx(0.5e-12, rel=1e-3)
    assert breakdown["buffer"] == pytest.approx(expected, rel=1e-6)
    assert breakdown["total"] == pytest.approx(expected, rel=1e-6)
