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
    assert gate_skew(data, 31, 32, 1e-9) == pytest.approx(30e-12, abs=0.5e-12)
    # 15 to 16 changes bits 0 to 4 only
    assert gate_skew(data, 15, 16, 1e-9) == pytest.approx(20e-12, abs=0.5e-12)
    with pytest.raises(SimulationError, match="did not switch"):
        gate_skew(data, 31, 32, 3e-9)


def test_gate_skew_at_each_gates_own_middle():
    # the on level is vbpon (0.95 V here): bit 5 falls from 1.8 to 0.95 V, its middle 1.375 V, which it
    # crosses halfway through its 40 ps ramp; the others rise from 0.95 V, crossing at their ramp's middle
    time = np.arange(0, 4e-9, 1e-12)
    data = {"time": time}
    for bit in range(6):
        at = 2.0e-9 + (50e-12 if bit == 5 else 0.0)
        ramp = np.clip((time - at) / 40e-12 + 0.5, 0, 1)
        data["v(xring.bankgate%d)" % bit] = 1.8 - 0.85 * ramp if bit == 5 else 0.95 + 0.85 * ramp
    assert gate_skew(data, 31, 32, 1e-9) == pytest.approx(50e-12, abs=0.5e-12)
    # a gate that moves 0.1 V did not switch
    data["v(xring.bankgate5)"] = 1.8 - 0.1 * np.clip((time - 2e-9) / 40e-12, 0, 1)
    with pytest.raises(SimulationError, match="bank gate 5 did not switch"):
        gate_skew(data, 31, 32, 1e-9)


# DECISION TRIALS

class FakeRing:
    """A ring whose decision trials read `bias` high; full trials read the given curves."""

    def __init__(self, main, replica, bias):
        self.temperature = 27.0
        self.curves = (main, replica)
        self.bias = bias
        self.runs = []

    def free_run(self, code, short=False):
        self.runs.append((code, short))
        scale = 1 + self.bias if short else 1.0
        return self.curves[0](code) * scale, self.curves[1](code) * scale


def tracked_codes(ring, start, target):
    from octant import rules
    from octant.ring import Trials, tracking_rule
    free = Trials(ring)
    return rules.track(start, free.replica_count, target, 6, 64, step_rule=tracking_rule(free, target))


def test_tracking_on_decision_trials_takes_the_full_trials_codes():
    from octant import rules
    from octant.trials import SHORT_ERROR

    def replica(code):
        return 700e6 * 1.012 ** code

    exact = rules.track(2, lambda code: rules.count(replica(code), 250, 0.25), 1000, 6, 64)
    for bias in (0.0, 0.003, SHORT_ERROR, -SHORT_ERROR):
        ring = FakeRing(replica, replica, bias)
        assert tracked_codes(ring, 2, 1000) == exact
        full = {code for code, short in ring.runs if not short}
        # far codes stay decision trials; codes within 3 % of 800 MHz, or expected within 4 %, in full
        assert 3 not in full and exact[-1] in full
        assert all(abs(replica(code) / 800e6 - 1) < 0.04 + 0.012 for code in full)


def test_tracking_decides_on_full_trials_where_the_error_could_turn_a_period():
    from octant import rules
    from octant.trials import SHORT_ERROR
    # codes 10 and 11 lie 5 % under the target's frequency with a step of only 2 counts, so that
    # the period at 10 steps on the full trials and would not with 11's reading moved down
    counts = {10: 950.5, 11: 952.5}

    def replica(code):
        return counts.get(code, 940 + 12 * (code - 10) if code < 10 else 952.5 + 12 * (code - 11)) / 1.25e-6

    exact = rules.track_step(10, lambda code: rules.count(replica(code), 250, 0.25), 1000)
    assert exact == 11
    ring = FakeRing(replica, replica, SHORT_ERROR)
    from octant.ring import Trials, tracking_rule
    free = Trials(ring)
    step = tracking_rule(free, 1000)
    assert step(10, free.replica_count, 1000, 6) == exact
    assert (10, False) in ring.runs and (11, False) in ring.runs


def test_search_on_decision_trials_takes_the_full_trials_code():
    from octant import rules
    from octant.ring import Trials

    def main(code):
        return 680e6 * (1 + 0.012 * code)

    exact, _ = rules.ring_search(main)
    for bias in (0.0, 0.0032, -0.005, 0.005):
        ring = FakeRing(main, main, bias)
        free = Trials(ring)
        code, _ = rules.ring_search(free.main_decision, final_trial=free.main)
        assert code == exact == 15
        shorts = {code for code, short in ring.runs if short}
        assert {32, 16, 8}.issubset(shorts)
        assert free.full(15) and free.full(14)
        # 14 and 15 lie within 1.6 % of the SAR's 802 MHz by the codes before them: full at once
        assert not shorts & {14, 15}


def test_a_decision_trial_without_edges_falls_back_to_a_full_trial():
    from octant.ring import Trials

    class Slow(FakeRing):
        def free_run(self, code, short=False):
            self.runs.append((code, short))
            return None if short else (500e6, 500e6)

    ring = Slow(None, None, 0.0)
    assert Trials(ring).main_decision(5) == 500e6
    assert ring.runs == [(5, True), (5, False)]


def test_loop_ring_search_takes_the_full_trials_code_and_the_replica_run(monkeypatch, tmp_path):
    from octant import loop, rules, trials

    def main(code):
        return 680e6 * (1 + 0.012 * code)

    exact, _ = rules.ring_search(main)
    for bias in (0.0, 0.005, -0.005):
        sessions = []

        class Run(FakeRing):
            def __init__(self, corner, folder, replica=None, behavioural=()):
                super().__init__(main, main, bias)
                self.replica = replica
                sessions.append(self)

            def __enter__(self):
                return self

            def __exit__(self, *exc):
                return False

            def replica_power(self, code):
                self.runs.append((code, "power"))
                return 8e-3

        monkeypatch.setattr(trials, "RingRun", Run)

        class Corner:
            folder = tmp_path

        seen = {}
        code, hertz, power = loop.search_ring(Corner(), (), seen, both=False)
        assert code == exact == 15 and hertz == main(15) and power == 8e-3
        search, replica = sessions
        assert search.replica is None and replica.replica == 15
        assert (32, True) in search.runs and (15, False) in search.runs
        assert replica.runs == [(15, "power")]

class DriftingRing(FakeRing):
    """FakeRing whose curves run 0.03 % a degree slower above 27 C."""

    def set_temperature(self, temp):
        self.temperature = temp

    def free_run(self, code, short=False):
        self.runs.append((code, short, self.temperature))
        scale = (1 + self.bias if short else 1.0) * (1 - 3e-4 * (self.temperature - 27))
        return self.curves[0](code) * scale, self.curves[1](code) * scale


def test_tracking_after_the_far_search_runs_no_code_twice():
    from types import SimpleNamespace
    from octant import rules
    from octant.ring import Trials, track_from_far

    def main(code):
        return 690e6 * 1.011 ** code

    def replica(code):
        return 0.95 * main(code)

    for bias in (0.0, 0.003, -0.005, 0.005):
        ring = DriftingRing(main, replica, bias)
        tracking = track_from_far(SimpleNamespace(temp=27.0), Trials(ring))
        exact = DriftingRing(main, replica, 0.0)
        exact.set_temperature(125.0)
        start, _ = rules.ring_search(lambda code: exact.free_run(code)[0])

        def replica_count(code):
            return rules.count(exact.free_run(code)[1], 250, 0.25)

        target = rules.tracking_target(rules.count(exact.free_run(start)[0], 250, 0.25), replica_count(start))
        exact.set_temperature(27.0)
        codes = rules.track(start, replica_count, target, 6, 64)
        assert (tracking["start_code"], tracking["target"], tracking["code"]) == (start, target, codes[-1])
        assert tracking["steps"] == len(codes) - 1 >= 2
        # the tracked codes lie near the target: each runs once, in full, with no decision trial first
        tracked = [(code, short) for code, short, temp in ring.runs if temp == 27.0]
        assert tracked and all(not short for _, short in tracked)
        assert len({code for code, _ in tracked}) == len(tracked)
