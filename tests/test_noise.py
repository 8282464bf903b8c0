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


# PUMP IN THE RESET OVERLAP

PUMP_F = np.logspace(4, 8, 21)


def test_pump_parts_split_white_from_flicker_and_gates():
    own = 1.3e-22 + 1e-16 / PUMP_F                    # white floor and flicker of the sources
    gates = 8e-21 / (1 + (PUMP_F / 3e7) ** 2)          # what the gates carry, rolling off above 30 MHz
    white, slow = noise.pump_parts(PUMP_F, own + gates, own)
    # the floor at 100 MHz holds 1e-24 of flicker, which counts as white
    assert white == pytest.approx(1.3e-22 + 1e-24, rel=1e-9)
    assert slow == pytest.approx(1e-16 / PUMP_F - 1e-24 + gates, rel=1e-9)
    # gates quiet: the slow part is the flicker alone
    white, slow = noise.pump_parts(PUMP_F, own, own)
    assert slow[0] == pytest.approx(1e-20 - 1e-24, rel=1e-9) and slow[-1] == 0


def test_pump_source_scales_white_by_d_and_slow_by_d_squared():
    d = 0.0078                                         # 155 ps of 20 ns
    slow = 4e-20 / (1 + (PUMP_F / 1e6) ** 2)
    source = noise.pump_source(PUMP_F, 1e-22, slow, d)
    assert source.point == "pump"
    assert source.h0 == pytest.approx(7.8e-25, rel=1e-12)
    assert source.psd(1e4) == pytest.approx(7.8e-25 + 6.084e-5 * 4e-20 / 1.0001, rel=1e-9)
    # at 1 MHz the slow part is half its low-frequency value
    assert source.psd(1e6) == pytest.approx(7.8e-25 + 6.084e-5 * 2e-20, rel=1e-9)
    # a source on for the whole cycle keeps both densities
    whole = noise.pump_source(PUMP_F, 1e-22, slow, 1.0)
    assert whole.psd(1e6) == pytest.approx(1e-22 + 2e-20, rel=1e-9)
    # a slow part of zero at some frequency leaves the white alone there
    gap = noise.pump_source(PUMP_F, 1e-22, np.where(PUMP_F > 5e7, 0.0, slow), d)
    assert gap.psd(1e8) == pytest.approx(7.8e-25, rel=1e-9)


def test_pump_inputs_that_must_raise():
    slow = np.full(PUMP_F.size, 1e-20)
    for share in (-0.01, 0.0, 1.01, float("nan")):
        with pytest.raises(ValueError):
            noise.pump_source(PUMP_F, 1e-22, slow, share)
    with pytest.raises(ValueError):
        noise.pump_source(PUMP_F, 1e-22, slow[:-1], 0.01)
    with pytest.raises(ValueError):
        noise.pump_source(PUMP_F, 1e-22, np.where(PUMP_F > 1e6, np.nan, slow), 0.01)
    with pytest.raises(ValueError):
        noise.pump_source(PUMP_F, 1e-22, -slow, 0.01)
    with pytest.raises(ValueError):
        noise.pump_source(PUMP_F, float("nan"), slow, 0.01)
    with pytest.raises(ValueError):
        noise.pump_source(PUMP_F, -1e-22, slow, 0.01)
    own = np.full(PUMP_F.size, 1e-22)
    with pytest.raises(ValueError):
        noise.pump_parts(PUMP_F, own[:-1], own)
    with pytest.raises(ValueError):
        noise.pump_parts(PUMP_F, own, own.reshape(3, 7))
    with pytest.raises(ValueError):
        noise.pump_parts(PUMP_F, np.where(PUMP_F > 1e6, np.nan, own), own)
    with pytest.raises(ValueError):
        noise.pump_parts(PUMP_F, own, -own)
    with pytest.raises(ValueError):
        noise.pump_parts(PUMP_F, 0.5 * own, own)      # the sources' own above the total
    with pytest.raises(ValueError):
        noise.pump_parts(PUMP_F[::-1], own, own)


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


def test_plots_from_a_run_folder(tmp_path):
    from octant import plot_noise
    corner = tmp_path / "run" / "spec" / "model" / "ss"
    corner.mkdir(parents=True)
    noise.write_phase_noise(corner / "phase_noise.csv", [1e4, 1e5], {"pump": np.array([-100.0, -110.0]),
                                                                     "total": np.array([-99.0, -109.5])})
    (corner / "phase_noise_commit.txt").write_text("abc1234\n")
    assert plot_noise.run_tables(tmp_path / "run") == [("model", "ss", corner / "phase_noise.csv")]
    images = plot_noise.main(tmp_path / "run", tmp_path)
    assert images == [tmp_path / "phase_noise_ss.png"] and images[0].stat().st_size > 0
    with pytest.raises(SystemExit):
        plot_noise.run_tables(tmp_path / "empty")
