import math

import numpy as np
import pytest

from octant import noise
from octant.model import ModelError, NoiseSource
from octant.spice import SimulationError

PERIOD = 625e-12


def edge_train(kick, shift, count=60, first=0.0, drift=0.0):
    """Rising edges every PERIOD, each edge after the kick moved by shift; drift stretches the period."""
    index = np.arange(count)
    edges = first + index * PERIOD * (1 + drift * index)
    return np.where(edges > kick, edges + shift, edges)


# IMPULSE SENSITIVITY

def test_phase_shift_recovers_a_delay_and_the_kick_place():
    kick = 20 * PERIOD + 0.3 * PERIOD
    delay, place = noise.phase_shift(edge_train(kick, 1.5e-12), kick, (-4e-9, -0.2e-9), (3e-9, 7.6e-9))
    assert delay == pytest.approx(1.5e-12, abs=1e-17)
    assert place == pytest.approx(0.3, abs=1e-9)


def test_phase_shift_keeps_the_sign_of_an_advance():
    kick = 20 * PERIOD + 0.75 * PERIOD
    delay, place = noise.phase_shift(edge_train(kick, -0.8e-12), kick, (-4e-9, -0.2e-9), (3e-9, 7.6e-9))
    assert delay == pytest.approx(-0.8e-12, abs=1e-17)
    assert place == pytest.approx(0.75, abs=1e-9)


def test_phase_shift_holds_under_a_slow_drift():
    kick = 20 * PERIOD + 0.5 * PERIOD
    edges = edge_train(kick, 1.0e-12, drift=1e-7)
    delay, _ = noise.phase_shift(edges, kick, (-4e-9, -0.2e-9), (3e-9, 7.6e-9))
    assert delay == pytest.approx(1.0e-12, abs=0.02e-12)


def test_phase_shift_raises_on_short_or_garbled_edges():
    kick = 20 * PERIOD
    edges = edge_train(kick, 1e-12)
    with pytest.raises(ValueError):
        noise.phase_shift(edges[:21], kick, (-4e-9, -0.2e-9), (3e-9, 7.6e-9))
    with pytest.raises(ValueError):
        noise.phase_shift(edges[::-1], kick, (-4e-9, -0.2e-9), (3e-9, 7.6e-9))
    with pytest.raises(ValueError):
        noise.phase_shift(np.where(np.arange(edges.size) == 5, np.nan, edges), kick)


def test_isf_with_white_noise_and_a_tail_source_in_and_out_of_phase():
    phase = (np.arange(32) + 0.5) / 32
    peak = 3e11
    isf = peak * np.cos(2 * np.pi * phase)
    points = (np.arange(12) + 0.5) / 12
    ones = np.ones(points.size)
    white_only, flicker = noise.oscillator_phase_noise(phase, isf, points, 1e-22 * ones, 0 * ones, 0 * ones,
                                                       ones)
    assert flicker == 0
    assert white_only == pytest.approx(peak ** 2 * 1e-22 / 2 / (2 * math.pi) ** 2, rel=0.01)
    # a tail source whose share follows the ISF's sign adds (2 / pi)^2 of its peak, one at right angles none
    aligned = np.cos(2 * np.pi * points)
    across = np.sin(2 * np.pi * points)
    _, flicker_aligned = noise.oscillator_phase_noise(phase, isf, points, 0 * ones, 0 * ones, 1e-13 * ones,
                                                      aligned)
    _, flicker_across = noise.oscillator_phase_noise(phase, isf, points, 0 * ones, 0 * ones, 1e-13 * ones,
                                                     across)
    mean_abs_cos = float(np.mean(np.abs(aligned)))
    assert flicker_aligned == pytest.approx((peak * mean_abs_cos) ** 2 * 1e-13 / (2 * math.pi) ** 2, rel=0.02)
    assert flicker_across < 1e-3 * flicker_aligned


def test_isf_inputs_that_must_raise():
    phase = (np.arange(32) + 0.5) / 32
    isf = np.cos(2 * np.pi * phase)
    points = (np.arange(12) + 0.5) / 12
    ones = np.ones(12)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(phase[:4], isf[:4], points, ones, ones, ones, ones)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(phase, isf, points, ones[:11], ones, ones, ones)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(phase, isf, points, ones, ones, ones, np.zeros(12))
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(phase, isf, points, -ones, ones, ones, ones)


# EDGES AND SPECTRA

def test_slew_at_crossings_of_a_ramp_both_edges():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    rise, times = noise.slew_at_crossings(t, v, 0.9, "rise")
    fall, _ = noise.slew_at_crossings(t, v, 0.9, "fall")
    assert rise[0] == pytest.approx(2 * np.pi * 1e9 * 0.5, rel=1e-4)
    assert fall[0] == pytest.approx(-2 * np.pi * 1e9 * 0.5, rel=1e-4)
    assert times[0] == pytest.approx(1e-9, abs=1e-15)
    with pytest.raises(ValueError):
        noise.slew_at_crossings(t, v, 2.0)


def test_fit_white_flicker_recovers_both_terms():
    f = np.logspace(4, 7, 13)
    white, flicker = noise.fit_white_flicker(f, 1e-20 + 1e-14 / f)
    assert white == pytest.approx(1e-20, rel=1e-6)
    assert flicker == pytest.approx(1e-14, rel=1e-6)
    with pytest.raises(ValueError):
        noise.fit_white_flicker(f, -np.ones(f.size))
    with pytest.raises(ValueError):
        noise.fit_white_flicker(f[:5], np.ones(6))


def test_edge_time_psd_of_white_jitter():
    assert noise.edge_time_psd(1e-12, 800e6) == pytest.approx(2.5e-33)
    assert noise.edge_time_psd(1e-12, 50e6) == pytest.approx(16 * 2.5e-33)
    with pytest.raises(ValueError):
        noise.edge_time_psd(-1e-12, 800e6)


def test_read_complex_point(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 8.00000000e+08  7.16956800e+02 -4.50477243e+02 \n")
    assert noise.read_complex_point(good) == complex(716.9568, -450.477243)
    for name, text in (("two.txt", "1 2 3\n4 5 6\n"), ("token.txt", "1 x 3\n"), ("short.txt", "1 2\n"),
                       ("nan.txt", "1 nan 3\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(SimulationError):
            noise.read_complex_point(path)
    with pytest.raises(SimulationError):
        noise.read_complex_point(tmp_path / "missing.txt")


def test_noise_source_table_in_log_log():
    source = NoiseSource("pump", "pump", h0=1e-30, table_hz=(1e3, 1e5), table_psd=(1e-20, 1e-22))
    assert source.psd(1e4) == pytest.approx(1e-21 + 1e-30, rel=1e-9)
    assert source.psd(1e7) == pytest.approx(1e-22 + 1e-30, rel=1e-9)
    with pytest.raises(ModelError):
        NoiseSource("pump", "pump", table_hz=(1e5, 1e3), table_psd=(1e-20, 1e-22))
    with pytest.raises(ModelError):
        NoiseSource("pump", "pump", table_hz=(1e3, 1e5), table_psd=(1e-20,))


def test_integrated_sigma_of_a_flat_spectrum():
    f = np.linspace(1e4, 1e9, 101)
    assert noise.integrated_sigma(f, np.full(f.size, 4e-18)) == pytest.approx(math.sqrt(4e-18 * (1e9 - 1e4)))
    with pytest.raises(ValueError):
        noise.integrated_sigma(f[::-1], np.full(f.size, 4e-18))
    with pytest.raises(ValueError):
        noise.integrated_sigma(f, np.full(f.size, -4e-18))


def test_plot_table_reads_back_and_refuses_garbage(tmp_path):
    from octant import plot_noise
    table = tmp_path / "phase_noise.csv"
    noise.write_phase_noise(table, [1e4, 1e5], {"pump": np.array([-100.0, -110.0]),
                                                "total": np.array([-99.0, -109.5])})
    frequency, levels = plot_noise.read_levels(table)
    assert frequency == [1e4, 1e5]
    assert levels["pump"] == [-100.0, -110.0] and levels["total"] == [-99.0, -109.5]
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("f,pump\n1e4,-100\n1e5,-110\n")
    with pytest.raises(SystemExit):
        plot_noise.read_levels(garbled)
    with pytest.raises(SystemExit):
        plot_noise.read_levels(tmp_path / "missing.csv")
