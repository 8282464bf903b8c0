import json
import math

import pytest

from octant import rules
from octant.plant import (ClockTrack, PlantModel, check_parameters, load_parameters, loop_error,
                          rising_edges, scaled, search_outcomes)
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "plant_known.json"
WINDOW_PS = 128 * 20000.0     # 128 reference cycles


@pytest.fixture
def typical():
    return load_parameters(KNOWN)


# CLOCK GENERATION

@pytest.mark.parametrize("frequency, rises", [
    (100e6, 256),              # fb100 at 1.6 GHz / 16
    (50e6, 128),               # a clock at half the rate counts half
    (1.6042e9 / 16, 256),      # 256.67
    (1.63e9 / 16, 260),        # 260.8
])
def test_rising_edges_count_known_frequency(frequency, rises):
    assert rising_edges(frequency, WINDOW_PS) == rises
    assert rising_edges(frequency, WINDOW_PS) == rules.count(frequency * 16, 128, rules.OSCILLATOR_EDGES)


def test_rising_edges_window_phase():
    # 256.67 periods: a window that starts 0.4 period after an edge holds 257
    period = 1e12 / (1.6042e9 / 16)
    assert rising_edges(1.6042e9 / 16, WINDOW_PS, start_ps=0.4 * period) == 257
    assert rising_edges(1.6042e9 / 16, WINDOW_PS, start_ps=0.9 * period) == 256


def test_clock_track_half_periods_and_edges():
    track = ClockTrack(1000.0)
    assert track.toggle(100e6) == 1 and track.last_rise_ps == 1000.0 and track.next_ps == 6000.0
    assert track.toggle(100e6) == 0 and track.next_ps == 11000.0
    # a faster clock shortens the next half period only
    assert track.toggle(200e6) == 1 and track.next_ps == 13500.0


@pytest.mark.parametrize("frequency", [0.0, -1e6, math.nan, math.inf])
def test_clock_track_refuses_bad_frequency(frequency):
    with pytest.raises(ValueError):
        ClockTrack(0.0).toggle(frequency)


# MODEL

def test_band_frequency_through_measured_codes(typical):
    model = PlantModel(typical)
    assert model.band_frequency(7) == pytest.approx(1.6042e9, rel=1e-12)
    assert model.band_frequency(4) == pytest.approx(1.6725e9, rel=1e-12)
    # 1/f^2 halfway between codes 4 and 6
    assert model.band_frequency(5) == pytest.approx(((1.6725e9 ** -2 + 1.6261e9 ** -2) / 2) ** -0.5)
    # extended past code 8 along the 7-8 segment: falls with code
    assert model.band_frequency(9) < model.band_frequency(8) < model.band_frequency(7)
    low, high = model.tuning_range(7)
    assert high - low == pytest.approx(78.3e6 * 1.2)
    assert low < 1.6e9 < high


def test_ring_frequency_code_and_temperature(typical):
    model = PlantModel(typical)
    assert model.ring_frequency(28, 27) == pytest.approx(797.22e6)
    assert model.ring_frequency(28, 27, replica=True) == pytest.approx(795.70e6)
    assert model.ring_frequency(26, 27) == pytest.approx((765.79e6 + 797.22e6) / 2)
    # -0.094 %/C: 100 C hotter is 9.4 % slower, not faster
    assert model.ring_frequency(28, 127) == pytest.approx(797.22e6 * (1 - 0.094))
    assert model.ring_frequency(28, -73) == pytest.approx(797.22e6 * (1 + 0.094))


def test_closed_loop_target_and_rails(typical):
    model = PlantModel(typical)
    assert model.closed_target(7, True) == 1.6e9
    assert model.closed_target(7, False) == model.tuning_range(7)[0]
    slow = PlantModel(scaled(typical, band=0.85))
    assert slow.closed_target(0, True) == slow.tuning_range(0)[1] < 1.6e9


def test_closed_loop_driven_to_a_rail(typical):
    model = PlantModel(typical)
    low, high = model.tuning_range(7)
    # 1.6042 GHz - 78.3 MHz/V x 0.619 V and + 78.3 MHz/V x 0.581 V, the reference running
    assert model.closed_target(7, True, "low") == low == pytest.approx(1.55573e9, rel=1e-5)
    assert model.closed_target(7, True, "high") == high == pytest.approx(1.64969e9, rel=1e-5)
    assert model.closed_target(7, True, None) == 1.6e9
    # fb50 off by more than one count of a 64-period lock window at either rail
    assert 64 * abs(low / 1.6e9 - 1) > 1 and 64 * abs(high / 1.6e9 - 1) > 1


@pytest.mark.parametrize("rail", ["mid", "", 0, True])
def test_closed_loop_unknown_rail_raises(typical, rail):
    with pytest.raises(ValueError):
        PlantModel(typical).closed_target(7, True, rail)


def test_loop_error_second_order(typical):
    wn = typical["loop_natural_rad_s"]
    assert loop_error(typical, 0) == 1.0
    assert loop_error(typical, 1 / wn) == pytest.approx(2 / math.e)
    under = dict(typical, loop_damping=0.5)
    over = dict(typical, loop_damping=2.0)
    # less damping overshoots: the error changes sign
    assert min(loop_error(under, t / wn) for t in range(1, 10)) < 0
    assert min(loop_error(over, t / wn) for t in range(1, 10)) > 0


# PARAMETERS

def test_garbled_parameter_file_raises():
    with pytest.raises(ValueError, match="six"):
        load_parameters(CASES / "logic" / "garbled_parameters.json")


def test_not_json_raises(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(KNOWN.read_text()[:100])
    with pytest.raises(ValueError, match="not JSON"):
        load_parameters(path)


@pytest.mark.parametrize("key, value", [
    ("kvco_hz_per_v", "78.3e6"),
    ("loop_damping", -1.0),
    ("vmid_v", 2.0),
    ("ring_hz", {"28": 797.22e6}),
    ("replica_hz", {"28": 795.7e6, "64": 1e9}),
    ("reference_hz", True),
    ("div_realign_s", -0.1e-9),
    ("div_realign_s", 25e-9),
])
def test_bad_parameter_raises(typical, key, value):
    with pytest.raises(ValueError):
        check_parameters(dict(typical, **{key: value}))


def test_missing_parameter_raises(typical):
    del typical["run"]
    with pytest.raises(ValueError, match="run"):
        check_parameters(typical)


# SEARCH OUTCOMES

def test_search_outcomes_cover_a_count_one_high(typical):
    model = PlantModel(typical)
    # code 7 reads 256.67: 256 or 257, so two SAR paths end on code 7
    outcomes = search_outcomes(model.band_frequency, "band")
    assert {code for code, _ in outcomes} == {7}
    assert (7, (8, 4, 6, 7, 6, 7)) in outcomes and (7, (8, 4, 6, 7, 7, 8)) in outcomes
    assert rules.band_search(model.band_frequency)[1].tried == [8, 4, 6, 7, 6, 7]


def test_search_outcomes_single_when_decisive(typical):
    model = PlantModel(scaled(typical, ring=0.99721))
    outcomes = search_outcomes(lambda code: model.ring_frequency(code, 27), "ring")
    assert outcomes == {(29, (32, 16, 24, 28, 30, 29, 28, 29))}
    # the rules' count is restored afterwards
    assert rules.count(800e6, 250, rules.RING_EDGES) == 1000


def test_search_outcomes_unknown_kind_raises(typical):
    with pytest.raises(ValueError):
        search_outcomes(PlantModel(typical).band_frequency, "vco")


# LOCK TRACE

def test_lock_trace_reads_columns_and_first_times(tmp_path):
    from octant.plot_logic import first_time, read_trace
    path = tmp_path / "trace.csv"
    path.write_text("time_us,oscillator_ghz,ring_mhz,band,rcode,vt_force,inj_en,locked\n"
                    "0.1,1.583,797.2,8,32,1,0,0\n"
                    "0.2,1.600,800.0,7,28,0,0,0\n"
                    "0.3,1.600,800.0,7,28,0,1,1\n")
    trace = read_trace(path)
    assert trace["band"] == [8.0, 7.0, 7.0]
    assert first_time(trace, "vt_force", 0) == 0.2
    assert first_time(trace, "locked", 1) == 0.3
    assert first_time(trace, "inj_en", 1) == 0.3 and first_time(trace, "band", 3) is None


@pytest.mark.parametrize("text", ["", "time_us,band\n0.1,8\n",
                                  "time_us,oscillator_ghz,ring_mhz,band,rcode,vt_force,inj_en,locked\n0.1,x,1,1,1,1,1,1\n"])
def test_lock_trace_garbled_raises(tmp_path, text):
    from octant.plot_logic import read_trace
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_trace(path)
