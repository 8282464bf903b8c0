from pathlib import Path

import numpy as np
import pytest

from octant.measure import (TooFewEdges,
    WaveformError, average_power, window_mean, crossings, duty_cycles, duty_error, edge_errors, frequency,
    frequency_offset_pct, min_pulse_pct, pulse_widths, read_wrdata, spacing_degrees, spacing_errors,
    worst, worst_offset_pct)

CASES = Path(__file__).resolve().parent / "cases" / "measure"
PERIOD = 1.25e-9
PHASES = [f"v(ph{index})" for index in range(8)]


def phase_edges():
    data = read_wrdata(CASES / "phases_ph5_late_3deg.txt", PHASES)
    return [crossings(data["time"], data[name], 0.9) for name in PHASES]


# READ

def test_read_both_layouts_from_ngspice():
    multi = read_wrdata(CASES / "ngspice_multi.txt", ["v(clock)", "i(vdd)"])
    single = read_wrdata(CASES / "ngspice_single.txt", ["v(clock)", "i(vdd)"])
    assert set(multi) == set(single) == {"time", "v(clock)", "i(vdd)"}
    for name in multi:
        np.testing.assert_array_equal(multi[name], single[name])
    assert multi["time"].size == 136
    assert multi["time"][-1] == pytest.approx(3.2e-9)
    assert multi["v(clock)"][0] == pytest.approx(0.5)
    np.testing.assert_allclose(multi["i(vdd)"], -1.8e-3)


def test_read_single_vector():
    data = read_wrdata(CASES / "sine_800m_uneven.txt", ["v(clock)"])
    assert data["time"].size == data["v(clock)"].size == 239
    assert data["v(clock)"].max() == pytest.approx(1.3, abs=1e-3)


def test_read_header_line():
    data = read_wrdata(CASES / "named_header.txt", ["a", "v(b)"])
    np.testing.assert_allclose(data["a"], [0.0, 0.1, 0.2, 0.3, 0.4])
    np.testing.assert_allclose(data["v(b)"], [0.0, -0.1, -0.2, -0.3, -0.4])
    with pytest.raises(WaveformError, match="named_header.txt.*header"):
        read_wrdata(CASES / "named_header.txt", ["v(b)", "v(a)"])


@pytest.mark.parametrize("name, reason", [
    ("garbled_truncated.txt", "truncated last line"),
    ("garbled_cut_number.txt", "truncated last line"),
    ("garbled_ragged.txt", "ragged last line"),
    ("garbled_token.txt", "line 4 column 4: non-numeric token"),
    ("garbled_nan.txt", "line 3 column 2: non-finite"),
    ("garbled_columns.txt", "5 columns, expected 4"),
    ("garbled_time_backwards.txt", "time not increasing at line 4"),
    ("garbled_time_columns.txt", "time columns differ"),
    ("garbled_one_row.txt", "need at least 2"),
    ("garbled_empty.txt", "empty file"),
    ("missing.txt", "file not found"),
])
def test_read_garbled_names_file(name, reason):
    path = CASES / name
    with pytest.raises(WaveformError) as error:
        read_wrdata(path, ["v(a)", "v(b)"])
    assert str(path) in str(error.value)
    assert reason in str(error.value)


def test_read_wrong_names_count():
    with pytest.raises(WaveformError, match="ngspice_multi.txt.*repeats time"):
        read_wrdata(CASES / "ngspice_multi.txt", ["v(clock)", "i(vdd)", "v(extra)"])
    with pytest.raises(WaveformError, match="ngspice_single.txt.*3 columns"):
        read_wrdata(CASES / "ngspice_single.txt", ["v(clock)", "i(vdd)", "v(extra)"])


# CROSSINGS AND FREQUENCY

def test_sine_uneven_steps_frequency():
    data = read_wrdata(CASES / "sine_800m_uneven.txt", ["v(clock)"])
    time, value = data["time"], data["v(clock)"]
    edges = crossings(time, value, 0.9)
    np.testing.assert_allclose(edges, PERIOD * np.arange(1, 8), rtol=0, atol=0.1e-12)
    assert frequency(time, value, 0.9, 0.0, time[-1]) == pytest.approx(800e6, rel=1e-4)
    assert frequency(time, value, 0.9, 2e-9, 7e-9) == pytest.approx(800e6, rel=1e-4)


def test_ngspice_sine_rise_and_fall():
    data = read_wrdata(CASES / "ngspice_single.txt", ["v(clock)", "i(vdd)"])
    time, value = data["time"], data["v(clock)"]
    np.testing.assert_allclose(crossings(time, value, 0.9), PERIOD * np.array([0.25, 1.25, 2.25]), atol=0.2e-12)
    np.testing.assert_allclose(crossings(time, value, 0.9, "fall"), PERIOD * np.array([0.75, 1.75]), atol=0.2e-12)
    assert frequency(time, value, 0.9, 0.0, time[-1]) == pytest.approx(800e6, rel=1e-4)


def test_hysteresis_counts_chatter_once():
    data = read_wrdata(CASES / "chatter_800m.txt", ["v(out)"])
    time, value = data["time"], data["v(out)"]
    starts = 0.3e-9 + PERIOD * np.arange(5)
    plain = crossings(time, value, 0.9)
    assert plain.size == 10
    np.testing.assert_allclose(plain, np.sort(np.concatenate((starts, starts + 40e-12))), atol=1e-15)
    np.testing.assert_allclose(crossings(time, value, 0.9, hysteresis=0.15), starts + 40e-12, atol=1e-15)
    np.testing.assert_allclose(crossings(time, value, 0.9, "fall", hysteresis=0.15), starts + 0.625e-9, atol=1e-15)
    assert frequency(time, value, 0.9, 0.0, time[-1], hysteresis=0.15) == pytest.approx(800e6, rel=1e-9)
    assert frequency(time, value, 0.9, 0.0, time[-1]) > 1.5 * 800e6


def test_frequency_needs_three_edges():
    data = read_wrdata(CASES / "sine_800m_uneven.txt", ["v(clock)"])
    with pytest.raises(ValueError, match="2 rising edges"):
        frequency(data["time"], data["v(clock)"], 0.9, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        crossings(data["time"], data["v(clock)"], 0.9, "up")


def test_frequency_from_two_edges_when_asked():
    data = read_wrdata(CASES / "sine_800m_uneven.txt", ["v(clock)"])
    # the window of the three-edge test holds two edges: one whole period
    assert frequency(data["time"], data["v(clock)"], 0.9, 1e-9, 3e-9, min_edges=2) == pytest.approx(800e6, rel=1e-3)
    with pytest.raises(TooFewEdges):
        frequency(data["time"], data["v(clock)"], 0.9, 1e-9, 2e-9, min_edges=2)
    for bad in (1, 2.0, True, None):
        with pytest.raises(ValueError):
            frequency(data["time"], data["v(clock)"], 0.9, 1e-9, 3e-9, min_edges=bad)


# EDGE ERRORS

def test_ref_leading_fb_gives_negative_error():
    data = read_wrdata(CASES / "ref_leads_fb_200ps_multi.txt", ["v(ref)", "v(fb)"])
    ref = crossings(data["time"], data["v(ref)"], 0.9)
    fb = crossings(data["time"], data["v(fb)"], 0.9)
    times, errors = edge_errors(ref, fb)
    np.testing.assert_allclose(times, [2e-9, 22e-9, 42e-9, 62e-9], atol=1e-15)
    np.testing.assert_allclose(errors, -200e-12, rtol=0, atol=0.01e-12)
    np.testing.assert_allclose(edge_errors(fb, ref)[1], +200e-12, rtol=0, atol=0.01e-12)


def test_edge_errors_pick_nearest():
    times, errors = edge_errors([10.0, 20.0, 30.0], [9.0, 21.5, 29.0, 100.0])
    np.testing.assert_allclose(errors, [1.0, -1.5, 1.0])


# PHASE SPACING

def test_one_phase_late_3_degrees():
    spacings = spacing_degrees(phase_edges(), PERIOD)
    means = [float(np.mean(spacing)) for spacing in spacings]
    np.testing.assert_allclose(means, [45, 45, 45, 45, 48, 42, 45, 45], atol=0.01)
    assert spacing_errors(phase_edges(), PERIOD) == pytest.approx(3.0, abs=0.01)


def test_adjacent_phases_swapped_fail():
    edges = phase_edges()
    swapped = edges[:3] + [edges[4], edges[3]] + edges[5:]
    # ph4 then ph3 reads -45 deg against +45: 90 deg off
    assert spacing_errors(swapped, PERIOD) == pytest.approx(90.0, abs=0.01)
    wrapped = [edges[7]] + edges[1:7] + [edges[0]]
    assert spacing_errors(wrapped, PERIOD) == pytest.approx(90.0, abs=0.01)
    assert spacing_errors(edges[::-1], PERIOD) > 80.0


def test_wrap_pair_counts():
    base = 0.1e-9 + PERIOD * np.arange(4)
    edges = [base + index * PERIOD / 8 for index in range(8)]
    assert spacing_errors(edges, PERIOD) == pytest.approx(0.0, abs=1e-9)
    edges[0] = edges[0] + 3 / 360 * PERIOD
    assert spacing_errors(edges, PERIOD) == pytest.approx(3.0, abs=1e-9)
    assert float(np.mean(spacing_degrees(edges, PERIOD)[7])) == pytest.approx(48.0, abs=1e-9)


def test_missing_edge_is_large_error():
    base = 0.1e-9 + PERIOD * np.arange(6)
    edges = [base + index * PERIOD / 8 for index in range(8)]
    edges[2] = np.delete(edges[2], 3)
    assert spacing_errors(edges, PERIOD) > 100.0


# DUTY AND POWER

def test_duty_60_40():
    data = read_wrdata(CASES / "duty_60_40_single.txt", ["v(out)", "i(vdd)"])
    time, out = data["time"], data["v(out)"]
    np.testing.assert_allclose(duty_cycles(time, out, 0.9, 0.1e-9, 5.1e-9), [60, 60, 60], atol=1e-3)
    np.testing.assert_allclose(duty_cycles(time, 1.8 - out, 0.9, 0.1e-9, 5.1e-9), [40, 40, 40], atol=1e-3)
    assert duty_error(time, out, 0.9, 0.1e-9, 5.1e-9) == pytest.approx(10.0, abs=1e-3)
    with pytest.raises(ValueError, match="no whole cycle"):
        duty_cycles(time, out, 0.9, 0.1e-9, 1.3e-9)


# PULSE WIDTHS

def narrow_pulses():
    data = read_wrdata(CASES / "narrow_pulse_800m.txt", ["v(short_high)", "v(short_low)"])
    return data["time"], data["v(short_high)"], data["v(short_low)"]


def test_narrow_high_pulse():
    time, short_high, _ = narrow_pulses()
    high, low = pulse_widths(time, short_high, 0.9, 0.0, time[-1])
    np.testing.assert_allclose(high, [0.625e-9, 0.625e-9, 0.5e-9, 0.625e-9, 0.625e-9, 0.625e-9], atol=1e-15)
    np.testing.assert_allclose(low, [0.625e-9, 0.625e-9, 0.75e-9, 0.625e-9, 0.625e-9], atol=1e-15)
    assert min_pulse_pct(time, short_high, 0.9, 0.0, time[-1], PERIOD) == pytest.approx(40.0, abs=1e-4)
    # inverted, the narrow pulse is low
    high, low = pulse_widths(time, 1.8 - short_high, 0.9, 0.0, time[-1])
    assert low.min() == pytest.approx(0.5e-9, abs=1e-15)
    assert high.min() == pytest.approx(0.625e-9, abs=1e-15)


def test_narrow_low_pulse():
    time, _, short_low = narrow_pulses()
    high, low = pulse_widths(time, short_low, 0.9, 0.0, time[-1])
    np.testing.assert_allclose(high, [0.625e-9, 0.625e-9, 0.625e-9, 0.75e-9, 0.625e-9, 0.625e-9], atol=1e-15)
    np.testing.assert_allclose(low, [0.625e-9, 0.625e-9, 0.5e-9, 0.625e-9, 0.625e-9], atol=1e-15)
    assert min_pulse_pct(time, short_low, 0.9, 0.0, time[-1], PERIOD) == pytest.approx(40.0, abs=1e-4)
    assert min_pulse_pct(time, short_low, 0.9, 0.0, time[-1], 2 * PERIOD) == pytest.approx(20.0, abs=1e-4)


def test_pulse_across_the_window_edge_not_counted():
    time, short_high, short_low = narrow_pulses()
    # short high pulse 2.7 .. 3.2 ns, short low pulse 3.325 .. 3.825 ns
    high, low = pulse_widths(time, short_high, 0.9, 2.9e-9, time[-1])
    np.testing.assert_allclose(high, [0.625e-9] * 3, atol=1e-15)
    np.testing.assert_allclose(low, [0.75e-9, 0.625e-9, 0.625e-9], atol=1e-15)
    assert min_pulse_pct(time, short_high, 0.9, 2.9e-9, time[-1], PERIOD) == pytest.approx(50.0, abs=1e-4)
    assert min_pulse_pct(time, short_high, 0.9, 0.1e-9, 3.0e-9, PERIOD) == pytest.approx(50.0, abs=1e-4)
    assert min_pulse_pct(time, short_high, 0.9, 0.1e-9, 3.2e-9, PERIOD) == pytest.approx(40.0, abs=1e-4)
    assert min_pulse_pct(time, short_low, 0.9, 3.5e-9, time[-1], PERIOD) == pytest.approx(50.0, abs=1e-4)
    assert min_pulse_pct(time, short_low, 0.9, 0.1e-9, 3.7e-9, PERIOD) == pytest.approx(50.0, abs=1e-4)
    assert min_pulse_pct(time, short_low, 0.9, 3.3e-9, 4.6e-9, PERIOD) == pytest.approx(40.0, abs=1e-4)


def test_window_without_whole_pulses_raises():
    time, short_high, _ = narrow_pulses()
    with pytest.raises(ValueError, match="0 whole high and 0 whole low"):
        pulse_widths(time, short_high, 0.9, 0.3e-9, 0.9e-9)
    with pytest.raises(ValueError, match="1 whole high and 0 whole low"):
        min_pulse_pct(time, short_high, 0.9, 0.1e-9, 0.9e-9, PERIOD)
    with pytest.raises(ValueError, match="0 whole high and 0 whole low"):
        pulse_widths(time, np.full(time.size, 1.8), 0.9, 0.0, time[-1])
    with pytest.raises(ValueError, match="outside data"):
        pulse_widths(time, short_high, 0.9, 0.0, 8e-9)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan"), float("inf")])
def test_min_pulse_rejects_bad_period(period):
    time, short_high, _ = narrow_pulses()
    with pytest.raises(ValueError):
        min_pulse_pct(time, short_high, 0.9, 0.0, time[-1], period)


@pytest.mark.parametrize("name", [
    "garbled_truncated.txt", "garbled_ragged.txt", "garbled_token.txt", "garbled_nan.txt",
    "garbled_time_backwards.txt", "garbled_one_row.txt", "garbled_empty.txt", "missing.txt",
])
def test_min_pulse_of_garbled_file_raises(name):
    with pytest.raises(WaveformError):
        data = read_wrdata(CASES / name, ["v(a)", "v(b)"])
        min_pulse_pct(data["time"], data["v(a)"], 0.0, data["time"][0], data["time"][-1], PERIOD)


def test_pulse_widths_reject_garbled_arrays():
    time, short_high, _ = narrow_pulses()
    broken = short_high.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pulse_widths(time, broken, 0.9, 0.0, time[-1])
    backwards = time.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(ValueError, match="time not increasing"):
        pulse_widths(backwards, short_high, 0.9, 0.0, time[-1])
    with pytest.raises(ValueError, match="differ in shape"):
        pulse_widths(time[:-1], short_high, 0.9, 0.0, time[-2])


def test_average_power_sign_and_value():
    data = read_wrdata(CASES / "duty_60_40_single.txt", ["v(out)", "i(vdd)"])
    time, current = data["time"], -data["i(vdd)"]
    # 1 mA low 40 %, 2 mA high 60 %, whole periods
    assert average_power(time, current, 1.8, 0.1e-9, 5.1e-9) == pytest.approx(1.8 * 1.6e-3, rel=1e-6)
    assert average_power(time, current, np.full(time.size, 1.8), 0.3e-9, 4.05e-9) == pytest.approx(2.88e-3, rel=1e-6)
    assert average_power(time, data["i(vdd)"], 1.8, 0.1e-9, 5.1e-9) == pytest.approx(-2.88e-3, rel=1e-6)
    with pytest.raises(ValueError):
        average_power(time, current, 1.8, 0.1e-9, 7e-9)


def test_average_power_ngspice_source_sign():
    data = read_wrdata(CASES / "ngspice_single.txt", ["v(clock)", "i(vdd)"])
    # 1.8 V into 1 kohm: ngspice i(vdd) = -1.8 mA
    assert average_power(data["time"], -data["i(vdd)"], 1.8, 0.5e-9, 3e-9) == pytest.approx(3.24e-3, rel=1e-9)


def test_average_power_trapezoid_not_sample_mean():
    time = np.array([0.0, 1.0, 4.0])
    current = np.array([0.0, 2.0, 2.0])
    # area 1 + 6 over 4
    assert average_power(time, current, 1.0, 0.0, 4.0) == pytest.approx(7 / 4)
    assert average_power(time, current, 1.0, 0.5, 4.0) == pytest.approx((0.75 + 6) / 3.5)


# WORST

@pytest.mark.parametrize("values, expected", [
    ([2.0, -5.0], -5.0), ([-5.0, 2.0], -5.0),
    ([5.0, -2.0], 5.0), ([-2.0, 5.0], 5.0),
    ([1.0, -3.0, 2.5], -3.0), ([2.5, -3.0, 1.0], -3.0),
])
def test_worst_keeps_sign(values, expected):
    assert worst(values) == expected
    assert worst(np.array(values)) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([1.0, float("nan")])


# FREQUENCY OFFSET

def test_frequency_offset_sign_and_scale():
    assert frequency_offset_pct(800.8e6, 800e6) == pytest.approx(0.1, abs=1e-12)
    assert frequency_offset_pct(799.2e6, 800e6) == pytest.approx(-0.1, abs=1e-12)
    assert frequency_offset_pct(1.6e9, 800e6) == pytest.approx(100.0, abs=1e-12)
    assert frequency_offset_pct(800e6, 1.6e9) == pytest.approx(-50.0, abs=1e-12)


@pytest.mark.parametrize("frequencies, expected", [
    ([801.6e6, 799.2e6], 0.2), ([799.2e6, 801.6e6], 0.2),
    ([800.8e6, 798.4e6], -0.2), ([798.4e6, 800.8e6], -0.2),
    ([800.4e6, 797.6e6, 801.6e6], -0.3), ([801.6e6, 797.6e6, 800.4e6], -0.3),
])
def test_worst_offset_keeps_sign(frequencies, expected):
    assert worst_offset_pct(frequencies, 800e6) == pytest.approx(expected, abs=1e-12)
    assert worst_offset_pct(np.array(frequencies), 800e6) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("frequencies, target", [
    ([800e6, float("nan")], 800e6), ([800e6, float("inf")], 800e6), ([800e6, 0.0], 800e6),
    ([800e6, -800e6], 800e6), ([800e6], 0.0), ([800e6], -800e6), ([800e6], float("nan")), ([], 800e6),
])
def test_offsets_reject_bad_input(frequencies, target):
    with pytest.raises(ValueError):
        worst_offset_pct(frequencies, target)


def test_window_mean_weights_by_time_not_by_sample():
    # 1 V for 1 ns on two samples, then 3 V for 3 ns on many: the mean over time is 2.5 V
    time_axis = np.concatenate([[0.0, 1e-9], np.linspace(1e-9 + 1e-12, 4e-9, 301)])
    values = np.concatenate([[1.0, 1.0], np.full(301, 3.0)])
    assert window_mean(time_axis, values, 0.0, 4e-9) == pytest.approx(2.5, rel=2e-3)
    assert window_mean(time_axis, values, 2e-9, 4e-9) == pytest.approx(3.0)


@pytest.mark.parametrize("time_axis, values, window", [
    ([0.0, 1e-9, 2e-9], [1.0, 2.0, 3.0], (5e-9, 6e-9)),          # no point in the window
    ([0.0, 1e-9, 2e-9], [1.0, float("nan"), 3.0], (0.0, 2e-9)),  # a lost sample
    ([0.0, 2e-9, 1e-9], [1.0, 2.0, 3.0], (0.0, 2e-9)),           # time out of order
    ([0.0, 1e-9], [1.0, 2.0, 3.0], (0.0, 2e-9)),                 # shapes differ
])
def test_window_mean_garbled_raises(time_axis, values, window):
    with pytest.raises(ValueError):
        window_mean(np.array(time_axis), np.array(values), *window)

