import itertools
import math

import numpy as np
import pytest

from octant.rules import (
    BAND_WINDOW, FINAL_WINDOW, OSCILLATOR_EDGES, RING_EDGES, SAR_WINDOW, TRACK_DEADBAND,
    TrackingLimit, band_search, band_target, count, nearer_search, ring_search, ring_target, track,
    track_step, tracking_target)


def ring_count(frequency, window=FINAL_WINDOW, phase=0.0):
    return count(frequency, window, RING_EDGES, phase)


def main_ring(code, scale=1.0):
    # 1.2 % a code
    return scale * 690e6 * (1 + 0.012 * code)


def replica_ring(code, scale=1.0):
    # 0.6 % faster than the main ring at every code
    return 1.006 * main_ring(code, scale)


# COUNTS

def test_windows_and_targets():
    assert (BAND_WINDOW, SAR_WINDOW, FINAL_WINDOW) == (128, 100, 250)
    assert (RING_EDGES, OSCILLATOR_EDGES) == (0.25, 0.0625)
    assert ring_target(FINAL_WINDOW) == 1000
    assert ring_target(SAR_WINDOW) == 400
    assert band_target() == 256
    assert TRACK_DEADBAND == 4


@pytest.mark.parametrize("frequency, final, sar", [
    (800e6, 1000, 400),
    (800.79e6, 1000, 400),        # 1000.9875
    (800.7999e6, 1000, 400),      # 1000.999875
    (800.8e6, 1001, 400),         # 1001.0 exactly
    (800.81e6, 1001, 400),        # 1001.0125
    (799.2e6, 999, 399),
    (799.19e6, 998, 399),         # 998.9875
    (802e6, 1002, 401),
    (400e6, 500, 200),
])
def test_ring_counts(frequency, final, sar):
    assert ring_count(frequency) == final
    assert ring_count(frequency, SAR_WINDOW) == sar


def test_oscillator_counts_rising_edges_of_fb100():
    assert count(1.6e9, BAND_WINDOW, OSCILLATOR_EDGES) == 256
    assert count(1.6e9 - 1, BAND_WINDOW, OSCILLATOR_EDGES) == 255
    assert count(1.63e9, BAND_WINDOW, OSCILLATOR_EDGES) == 260       # 260.8
    # the ring's both edges of /8 count four times as fast as fb100's rising edges
    assert count(1.6e9, BAND_WINDOW, RING_EDGES) == 1024


def test_start_phase_adds_before_floor():
    assert ring_count(800.7e6, phase=0.0) == 1000                     # 1000.875
    assert ring_count(800.7e6, phase=0.1) == 1000
    assert ring_count(800.7e6, phase=0.125) == 1001
    assert ring_count(800e6, phase=0.999) == 1000
    assert ring_count(0.0) == 0


@pytest.mark.parametrize("arguments", [
    (-1.0, 250, RING_EDGES), (math.nan, 250, RING_EDGES), (math.inf, 250, RING_EDGES),
    ("800e6", 250, RING_EDGES), (None, 250, RING_EDGES),
    (800e6, 0, RING_EDGES), (800e6, -250, RING_EDGES), (800e6, 2.5, RING_EDGES),
    (800e6, 250, 0.0), (800e6, 250, -0.25), (800e6, 250, math.nan),
    (800e6, 250, RING_EDGES, 1.0), (800e6, 250, RING_EDGES, -0.1), (800e6, 250, RING_EDGES, math.nan),
])
def test_count_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        count(*arguments)


# SEARCH

def test_rising_search_takes_the_step_the_plain_sar_misses():
    calls = []

    def trial(code):
        calls.append(code)
        return 680e6 * (1 + 0.012 * code)

    code, record = ring_search(trial)
    # SAR stops at 14 (794.24 MHz, 992); 15 (802.4 MHz, 1003) is nearer
    assert record.tried == [32, 16, 8, 12, 14, 15, 14, 15]
    assert record.final_counts == {14: 992, 15: 1003}
    assert code == 15
    assert record.frequencies[15] == pytest.approx(802.4e6)
    assert sorted(calls) == sorted(set(calls)) == [8, 12, 14, 15, 16, 32]


def test_falling_band_search_takes_the_nearer_step():
    code, record = band_search(lambda code: 1.9e9 - 45e6 * code)
    # 6 gives 1.63 GHz (260), 7 gives 1.585 GHz (253)
    assert record.tried == [8, 4, 6, 7, 6, 7]
    assert record.final_counts == {6: 260, 7: 253}
    assert code == 7


def test_falling_search_keeps_the_sar_code_when_nearer():
    code, record = band_search(lambda code: 1.905e9 - 48e6 * code)
    # 6 gives 1.617 GHz (258), 7 gives 1.569 GHz (251)
    assert record.tried == [8, 4, 6, 7, 6, 7]
    assert record.final_counts == {6: 258, 7: 251}
    assert code == 6


def test_same_bank_searched_rising_and_falling():
    rising, _ = nearer_search(lambda code: 680e6 * (1 + 0.012 * code), 6, 800e6, True,
                              SAR_WINDOW, FINAL_WINDOW, RING_EDGES)
    falling, _ = nearer_search(lambda code: 680e6 * (1 + 0.012 * (63 - code)), 6, 800e6, False,
                               SAR_WINDOW, FINAL_WINDOW, RING_EDGES)
    assert (rising, falling) == (15, 63 - 15)


def test_tie_keeps_the_sar_code():
    code, record = ring_search(lambda code: 796e6 + 8e6 * (code - 20))
    assert record.final_counts == {20: 995, 21: 1005}
    assert code == 20


def test_neighbour_below_when_the_final_window_reads_above():
    # 40 counts 400 over 100 cycles but 1002 over 250: the crossing lies below it
    code, record = ring_search(lambda code: 801.6e6 + 2e6 * (code - 40))
    assert record.tried[-2:] == [40, 39]
    assert record.final_counts == {40: 1002, 39: 999}
    assert code == 39
    code, record = ring_search(lambda code: 801.2e6 + 2e6 * (code - 40))
    assert record.final_counts == {40: 1001, 39: 999}
    assert code == 40


def test_edge_codes_measure_no_neighbour_outside():
    code, record = ring_search(lambda code: 900e6 + 1e6 * code)
    assert code == 0
    assert record.tried == [32, 16, 8, 4, 2, 1, 0]
    assert record.final_counts == {0: 1125}
    code, record = ring_search(lambda code: 600e6 + 1e6 * code)
    assert code == 63
    assert record.tried == [32, 48, 56, 60, 62, 63, 63]
    assert record.final_counts == {63: 828}


def test_edge_codes_compare_with_the_inner_neighbour():
    code, record = ring_search(lambda code: 797e6 + 6e6 * code)
    assert record.tried[-2:] == [0, 1]
    assert record.final_counts == {0: 996, 1: 1003}
    assert code == 1
    # 63 counts 400 over 100 cycles but 1002 over 250
    code, record = ring_search(lambda code: 801.6e6 - 6e6 * (63 - code))
    assert record.tried[-2:] == [63, 62]
    assert record.final_counts == {63: 1002, 62: 994}
    assert code == 63
    code, record = ring_search(lambda code: 801.6e6 - 2e6 * (63 - code))
    assert record.final_counts == {63: 1002, 62: 999}
    assert code == 62


@pytest.mark.parametrize("change", [
    {"width": 0}, {"width": -1}, {"width": 2.5},
    {"target_frequency": 0.0}, {"target_frequency": -800e6}, {"target_frequency": math.nan},
    {"target_frequency": math.inf},
    {"rising": 1}, {"sar_cycles": 0}, {"final_cycles": -250}, {"edges_per_cycle": 0.0},
    {"trial": lambda code: math.nan}, {"trial": lambda code: -1.0}, {"trial": lambda code: None},
    {"trial": 800e6},
])
def test_search_rejects_bad_input(change):
    arguments = {"trial": lambda code: 700e6 + 5e6 * code, "width": 6, "target_frequency": 800e6,
                 "rising": True, "sar_cycles": SAR_WINDOW, "final_cycles": FINAL_WINDOW,
                 "edges_per_cycle": RING_EDGES}
    arguments.update(change)
    with pytest.raises(ValueError):
        nearer_search(**arguments)


# TRACKING TARGET

@pytest.mark.parametrize("main, replica, target", [
    (1003, 995, 992), (995, 1003, 1008),
    (997, 1003, 1006), (1003, 997, 994),
    (1000, 990, 990), (990, 1000, 1010),
])
def test_tracking_target_keeps_the_replica_offset(main, replica, target):
    assert tracking_target(main, replica) == target
    assert tracking_target(np.int64(main), float(replica)) == target


def test_tracking_target_in_other_windows():
    assert tracking_target(401, 398, SAR_WINDOW) == 397
    assert tracking_target(398, 401, SAR_WINDOW) == 403


@pytest.mark.parametrize("arguments", [
    (-1, 1000), (1000, -1), (1000.5, 1000), (1000, math.nan), (None, 1000), (True, 1000),
    (2001, 0), (1000, 1000, 0),
])
def test_tracking_target_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        tracking_target(*arguments)


# TRACKING

def trimmed_cold():
    code, _ = ring_search(main_ring)
    main = ring_count(main_ring(code))
    replica = ring_count(replica_ring(code))
    return code, main, replica


def test_track_to_the_hot_code_on_a_bank_8_percent_slower():
    code, main, replica = trimmed_cold()
    assert (code, main, replica) == (13, 997, 1003)
    target = tracking_target(main, replica)
    assert target == 1006

    def hot(code):
        return ring_count(replica_ring(code, 0.92))

    codes = track(code, hot, target, 6, 30)
    assert codes == list(range(13, 23))
    # the main ring at 22 counts 1002, the nearest to 1000 of any code
    main_hot = [ring_count(main_ring(code, 0.92)) for code in range(64)]
    assert main_hot[21:24] == [993, 1002, 1012]
    assert int(np.argmin(np.abs(np.array(main_hot) - 1000))) == 22
    # aimed at the replica's own trimmed count it stops a code short
    assert track(code, hot, replica, 6, 30)[-1] == 21
    # cold again it stays
    assert track(code, lambda code: ring_count(replica_ring(code)), target, 6, 30) == [13]


def test_track_down_when_the_bank_speeds_up():
    code, main, replica = trimmed_cold()
    target = tracking_target(main, replica)
    codes = track(code, lambda code: ring_count(replica_ring(code, 1.05)), target, 6, 30)
    assert codes[0] == 13
    assert np.all(np.diff(codes) == -1)
    main_fast = np.array([ring_count(main_ring(code, 1.05)) for code in range(64)])
    assert codes[-1] == int(np.argmin(np.abs(main_fast - 1000)))
    assert codes[-1] < 13


def test_track_step_deadband_and_direction():
    counts = {29: 990, 30: 995, 31: 1005, 32: 1016}
    assert track_step(30, counts.get, 999) == 30                 # 4 off: inside the deadband
    assert track_step(30, counts.get, 991) == 30
    assert track_step(30, counts.get, 1000) == 30                # 5 off, 31 also 5 off
    assert track_step(30, counts.get, 1001) == 31                # 6 off, 31 is 4 off
    assert track_step(30, counts.get, 990) == 29                 # 5 above, 29 on target
    assert track_step(31, counts.get, 998) == 30                 # 7 above, 30 is 3 off
    assert track_step(31, counts.get, 1010) == 31                # 5 below, 32 is 6 off


def test_track_step_stays_inside_the_code_range():
    # a code past the end would read the target
    assert track_step(63, lambda code: 900 if code == 63 else 1000, 1000) == 63
    assert track_step(0, lambda code: 1100 if code == 0 else 1000, 1000) == 0
    assert track_step(15, lambda code: 900 if code == 15 else 1000, 1000, width=4) == 15


def test_period_limit_is_reported():
    code, main, replica = trimmed_cold()
    target = tracking_target(main, replica)
    with pytest.raises(TrackingLimit) as error:
        track(code, lambda code: ring_count(replica_ring(code, 0.92)), target, 6, 4)
    assert error.value.codes == [13, 14, 15, 16, 17]
    assert "4 periods" in str(error.value)
    assert track(code, lambda code: ring_count(replica_ring(code, 0.92)), target, 6, 10)[-1] == 22


def test_no_dither_on_counts_straddling_the_deadband():
    # code 30 reads 4 then 5 below the target in turn, 31 reads 8 then 7 above
    readings = {30: itertools.cycle([996, 995]), 31: itertools.cycle([1008, 1007])}
    codes = [30]
    for _ in range(40):
        codes.append(track_step(codes[-1], lambda code: next(readings[code]), 1000))
    assert codes == [30] * 41

    # 30 reads 7 then 6 below, 31 reads 5 then 6 above: one step up and no step back
    readings = {30: itertools.cycle([993, 994]), 31: itertools.cycle([1005, 1006])}
    codes = [30]
    for _ in range(40):
        codes.append(track_step(codes[-1], lambda code: next(readings[code]), 1000))
    assert codes == [30] + [31] * 40


def test_no_dither_when_a_reading_is_one_count_high():
    # halfway between codes 30 and 31, each reading is one count high every other time; a rule that
    # steps on a neighbour nearer by one count would go 30, 31, 30, 31
    readings = {30: itertools.cycle([993, 994]), 31: itertools.cycle([1006, 1007])}
    codes = [30]
    for _ in range(40):
        codes.append(track_step(codes[-1], lambda code: next(readings[code]), 1000))
    assert codes == [30] * 41
    assert track_step(30, {30: 993, 31: 1005}.get, 1000) == 31
    assert track_step(30, {30: 993, 31: 1006}.get, 1000) == 30


@pytest.mark.parametrize("change", [
    {"code": 64}, {"code": -1}, {"code": 2.5}, {"target": -1}, {"target": math.nan},
    {"target": 1000.5}, {"width": 0},
    {"replica_count_at": lambda code: math.nan}, {"replica_count_at": lambda code: 1000.5},
    {"replica_count_at": lambda code: -3}, {"replica_count_at": None},
])
def test_track_step_rejects_bad_input(change):
    arguments = {"code": 30, "replica_count_at": lambda code: 990, "target": 1000, "width": 6}
    arguments.update(change)
    with pytest.raises(ValueError):
        track_step(**arguments)


@pytest.mark.parametrize("periods", [0, -1, 2.5, None])
def test_track_rejects_bad_period_limit(periods):
    with pytest.raises(ValueError):
        track(30, lambda code: 1000, 1000, 6, periods)


# BENCH HOOKS

def test_final_trial_gives_the_final_pair():
    coarse, fine = [], []

    def trial(code):
        coarse.append(code)
        return 680e6 * (1 + 0.012 * code) * 1.003

    def final_trial(code):
        fine.append(code)
        return 680e6 * (1 + 0.012 * code)

    code, record = ring_search(trial, final_trial=final_trial)
    # the same search as without the hook; the pair's counts from final_trial alone
    assert code == 15
    assert record.final_counts == {14: 992, 15: 1003}
    assert fine == [14, 15]
    assert record.frequencies[15] == pytest.approx(802.4e6)
    assert 15 in coarse and 14 in coarse


def test_track_takes_its_step_rule():
    calls = []

    def rule(code, count_at, target, width):
        calls.append(code)
        return min(code + 1, 20)

    assert track(17, lambda code: 1000, 1000, 6, 10, step_rule=rule) == [17, 18, 19, 20]
    assert calls == [17, 18, 19, 20]
    with pytest.raises(ValueError):
        track(17, lambda code: 1000, 1000, 6, 10, step_rule=3)
