import argparse
import itertools

from octant import measure, rules, trials
from octant.spice import Corner

COLD = -40.0
HOT = 125.0
# The ring injected at 800 MHz (rows spacing, duty and tracked_spacing, with mismatch): 20 ns, read from
# 12 to 20 ns. Read so from the 25 ns runs of the .ci/run check at commit b78a50c in place of 15 to 25 ns,
# the spacing moved -0.058 to +0.086 deg and the duty -0.012 to +0.014 points over its 93 ring runs (worst
# spacing at ff 2.636 to 2.682 deg, limit 4), the tracked spacing -0.030 to +0.011 deg over its 15.
INJECT_STOP = 20e-9
INJECT_WINDOW = (12e-9, 20e-9)
# The ring injected at its own free run without mismatch (row spacing_sys, limit 0.4 deg) keeps 25 ns
# read from 15 ns: at ff the same waveforms read 0.354 deg from 15 to 25 ns and 0.377 from 12 to 20.
SYS_STOP = 25e-9
SYS_WINDOW = (15e-9, 25e-9)
TRACK_PERIODS = 64
# In tracking, a decision trial stands only for a replica more than this far from the frequency that
# counts the target; nearer, the code is simulated in full. 3 % is six times SHORT_ERROR and over two
# bank steps, so that a period's two readings lie on one side of the target.
DECISION_GUARD = 0.03
# A code that the codes already simulated put within NEAR_SLACK of where a decision trial would not
# stand is simulated in full at once, as a decision trial there would mostly be repeated in full.
NEAR_SLACK = 0.01
# counts a Hz of the tracking counter
FINAL_COUNTS_PER_HZ = rules.RING_EDGES * rules.FINAL_WINDOW / rules.F_REF


def far_temperature(temp):
    """The end of the temperature range farther from the corner's."""
    return HOT if abs(HOT - temp) >= abs(temp - COLD) else COLD


class Trials:
    """Free-run trials of one session at its present temperature. A code is simulated once in full;
    a decision trial (trials.SHORT_STOP) stands in for it only where the logic's decision can't turn
    on the trial's error, and every figure comes from full trials."""

    def __init__(self, ring):
        self.ring = ring
        self.seen = {}

    def at(self, code, full=True):
        """(main, replica) Hz at the code; full=False accepts a decision trial."""
        key = (code, self.ring.temperature)
        known = self.seen.get(key)
        if known and (known[2] or not full):
            return known[:2]
        result = None if full else self.ring.free_run(code, short=True)
        complete = result is None
        if complete:
            result = self.ring.free_run(code)
        self.seen[key] = (result[0], result[1], complete)
        main, replica = result
        print("%g C, code %d: %.2f MHz%s%s" % (self.ring.temperature, code, main / 1e6,
                                               "" if replica is None else ", replica %.2f MHz" % (replica / 1e6),
                                               "" if complete else " (decision trial)"))
        return result

    def full(self, code):
        return self.seen[(code, self.ring.temperature)][2]

    def main(self, code):
        return self.at(code)[0]

    def expected(self, code, ring):
        """The free run of ring 0 (main) or 1 (replica) at the code, interpolated between the two
        codes nearest to it already simulated at this temperature. With fewer than two, the session's
        other temperature stands in: the code's free run there (itself or interpolated), moved by the
        ratio of a code simulated at both. None without either. It only chooses a trial's length."""
        here = self.ring.temperature
        guess = self.interpolated(code, ring, here)
        if guess is not None:
            return guess
        # tracking's first periods at the corner's temperature, after the search at the far end
        for temp in sorted({temp for _, temp in self.seen if temp != here}):
            known = (self.seen[(code, temp)][ring] if (code, temp) in self.seen
                     else self.interpolated(code, ring, temp))
            if known is None:
                continue
            both = sorted((abs(at - code), at) for at, other in self.seen if other == here
                          and (at, temp) in self.seen)
            if both:
                at = both[0][1]
                known *= self.seen[(at, here)][ring] / self.seen[(at, temp)][ring]
            return known
        return None

    def interpolated(self, code, ring, temp):
        """The two codes nearest to the code simulated at temp, the code itself left out, interpolated;
        None with fewer than two."""
        known = sorted(((abs(at - code), at, values[ring]) for (at, other), values in self.seen.items()
                        if other == temp and at != code), key=lambda item: item[:2])[:2]
        if len(known) < 2:
            return None
        (_, code_a, hz_a), (_, code_b, hz_b) = known
        return hz_a + (hz_b - hz_a) * (code - code_a) / (code_b - code_a)

    def main_decision(self, code):
        """The main ring for one SAR step of the search: a decision trial stands when the SAR's count
        falls on the same side of its target at either end of its error."""
        error = trials.SHORT_ERROR + trials.SHORT_SPREAD

        def undecided(hz, margin):
            return sar_side(hz * (1 - margin)) != sar_side(hz * (1 + margin))

        expected = self.expected(code, 0)
        hz = self.at(code, full=expected is not None and undecided(expected, error + NEAR_SLACK))[0]
        if not self.full(code) and undecided(hz, error):
            hz = self.main(code)
        return hz

    def replica_count(self, code):
        return rules.count(self.at(code)[1], rules.FINAL_WINDOW, rules.RING_EDGES)

    def replica_decision(self, code, target_hz):
        """The replica for a tracking period: a decision trial unless the code lies, or is expected to
        lie, near the frequency that counts the target."""
        expected = self.expected(code, 1)
        near = expected is not None and abs(expected / target_hz - 1) < DECISION_GUARD + NEAR_SLACK
        hz = self.at(code, full=near)[1]
        if abs(hz / target_hz - 1) < DECISION_GUARD:
            hz = self.at(code)[1]
        return hz


def sar_side(hz):
    """The SAR's decision at a ring's free run: its count at or under the SAR's target (rules.nearer_search)."""
    return rules.count(hz, rules.SAR_WINDOW, rules.RING_EDGES) <= rules.ring_target(rules.SAR_WINDOW)


def tracking_rule(free, target):
    """rules.track_step on decision trials of the replica. A period's decision stands when the
    decision trials it read, moved together to either end of trials.SHORT_ERROR and each to either
    end of trials.SHORT_SPREAD, leave it the same; otherwise the period decides on full_count, the count
    of full trials that rules.track passes."""
    target_hz = target / FINAL_COUNTS_PER_HZ

    def counted(hz):
        return rules.count(hz, rules.FINAL_WINDOW, rules.RING_EDGES)

    def step(code, full_count, target_count, width):
        read = []

        def nominal(at):
            read.append(at)
            return counted(free.replica_decision(at, target_hz))

        outcome = rules.track_step(code, nominal, target_count, width)
        short = sorted({at for at in read if not free.full(at)})
        for common, *signs in itertools.product((-1, 1), repeat=len(short) + 1):
            scale = {at: common * trials.SHORT_ERROR + sign * trials.SHORT_SPREAD for at, sign in zip(short, signs)}

            def moved(at):
                return counted(free.replica_decision(at, target_hz) * (1 + scale.get(at, 0.0)))

            if rules.track_step(code, moved, target_count, width) != outcome:
                return rules.track_step(code, full_count, target_count, width)
        return outcome

    return step


def injected_figures(ring, code, f_ring, level, stop=INJECT_STOP, window=INJECT_WINDOW):
    """Spacing and duty of the buffered phases with the ring injected at f_ring."""
    data = ring.injected(code, f_ring, stop)
    edges = trials.phase_edges(data, *window, level)
    return {
        "spacing_err_deg": measure.spacing_errors(edges, 1 / f_ring),
        "duty_err_pct": max(measure.duty_error(data["time"], data["v(%s)" % name], level, *window)
                            for name in trials.PHASES),
        "lock_ppm": 1e6 * (trials.ring_frequency(data, *window, level) / f_ring - 1),
    }


def trimmed(corner):
    """The logic's search at the corner's temperature, then the ring injected at 800 MHz; without
    mismatch also at its own free run, which leaves the injection's own spacing error."""
    level = corner.vdd / 2
    with trials.RingRun(corner, corner.folder / "ring") as ring:
        free = Trials(ring)
        code, _ = rules.ring_search(free.main_decision, final_trial=free.main)
        frequency = free.main(code)
        figures = {"code": code, "free_run_mhz": frequency / 1e6,
                   "trim_err_pct": abs(measure.frequency_offset_pct(frequency, trials.F_RING))}
        figures.update(injected_figures(ring, code, trials.F_RING, level))
        if not corner.seed:
            figures["spacing_sys_deg"] = injected_figures(ring, code, frequency, level, SYS_STOP,
                                                         SYS_WINDOW)["spacing_err_deg"]
        figures["minutes"] = ring.session.seconds / 60
    return figures


def track_from_far(corner, free):
    """Both rings searched at the far end of the temperature range and the replica's target stored,
    then the code tracked at the corner's temperature by the logic's rule. The session must hold the
    replica. Returns the figures of the tracking; the code is the last."""
    far = far_temperature(corner.temp)
    free.ring.set_temperature(far)
    start, _ = rules.ring_search(free.main_decision, final_trial=free.main)
    main_count = rules.count(free.main(start), rules.FINAL_WINDOW, rules.RING_EDGES)
    target = rules.tracking_target(main_count, free.replica_count(start))
    free.ring.set_temperature(corner.temp)
    codes = rules.track(start, free.replica_count, target, trials.RING_BITS, TRACK_PERIODS,
                        step_rule=tracking_rule(free, target))
    return {"far_temp": far, "start_code": start, "target": target, "steps": len(codes) - 1,
            "code": codes[-1]}


def tracked(corner):
    """The main ring free and injected at the code that tracking leaves after a trim at the far end."""
    level = corner.vdd / 2
    with trials.RingRun(corner, corner.folder / "tracked", replica=0) as ring:
        free = Trials(ring)
        figures = track_from_far(corner, free)
        frequency = free.main(figures["code"])
        figures.update({"free_run_mhz": frequency / 1e6,
                        "err_pct": abs(measure.frequency_offset_pct(frequency, trials.F_RING))})
        figures.update(injected_figures(ring, figures["code"], trials.F_RING, level))
        figures["minutes"] = ring.session.seconds / 60
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.ring")
    parser.add_argument("--tracked", action="store_true",
                        help="trim at the far end of the temperature range and track to the corner's")
    args = parser.parse_args(argv)
    corner = Corner()
    figures = tracked(corner) if args.tracked else trimmed(corner)
    print("session: %.1f minutes on one thread" % figures.pop("minutes"))
    trials.print_figures(figures)
    return 0


if __name__ == "__main__":
    trials.run_bench("ring", main)
