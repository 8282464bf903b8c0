import argparse

from octant import measure, rules, trials
from octant.spice import Corner

COLD = -40.0
HOT = 125.0
INJECT_STOP = 25e-9
INJECT_WINDOW = (15e-9, 25e-9)
TRACK_PERIODS = 64


def far_temperature(temp):
    """The end of the temperature range farther from the corner's."""
    return HOT if abs(HOT - temp) >= abs(temp - COLD) else COLD


class Trials:
    """Free-run trials of one session at its present temperature, each code simulated once."""

    def __init__(self, ring):
        self.ring = ring
        self.seen = {}

    def at(self, code):
        key = (code, self.ring.temperature)
        if key not in self.seen:
            self.seen[key] = self.ring.free_run(code)
            main, replica = self.seen[key]
            print("%g C, code %d: %.2f MHz%s" % (self.ring.temperature, code, main / 1e6,
                                                 "" if replica is None else ", replica %.2f MHz" % (replica / 1e6)))
        return self.seen[key]

    def main(self, code):
        return self.at(code)[0]

    def replica_count(self, code):
        return rules.count(self.at(code)[1], rules.FINAL_WINDOW, rules.RING_EDGES)


def injected_figures(ring, code, f_ring, level):
    """Spacing and duty of the buffered phases with the ring injected at f_ring."""
    data = ring.injected(code, f_ring, INJECT_STOP)
    edges = trials.phase_edges(data, *INJECT_WINDOW, level)
    return {
        "spacing_err_deg": measure.spacing_errors(edges, 1 / f_ring),
        "duty_err_pct": max(measure.duty_error(data["time"], data["v(%s)" % name], level, *INJECT_WINDOW)
                            for name in trials.PHASES),
        "lock_ppm": 1e6 * (trials.ring_frequency(data, *INJECT_WINDOW, level) / f_ring - 1),
    }


def trimmed(corner):
    """The logic's search at the corner's temperature, then the ring injected at 800 MHz; without
    mismatch also at its own free run, which leaves the injection's own spacing error."""
    level = corner.vdd / 2
    with trials.RingRun(corner, corner.folder / "ring") as ring:
        free = Trials(ring)
        code, _ = rules.ring_search(free.main)
        frequency = free.main(code)
        figures = {"code": code, "free_run_mhz": frequency / 1e6,
                   "trim_err_pct": abs(measure.frequency_offset_pct(frequency, trials.F_RING))}
        figures.update(injected_figures(ring, code, trials.F_RING, level))
        if not corner.seed:
            figures["spacing_sys_deg"] = injected_figures(ring, code, frequency, level)["spacing_err_deg"]
        figures["minutes"] = ring.session.seconds / 60
    return figures


def track_from_far(corner, free):
    """Both rings searched at the far end of the temperature range and the replica's target stored,
    then the code tracked at the corner's temperature by the logic's rule. The session must hold the
    replica. Returns the figures of the tracking; the code is the last."""
    far = far_temperature(corner.temp)
    free.ring.set_temperature(far)
    start, _ = rules.ring_search(free.main)
    main_count = rules.count(free.at(start)[0], rules.FINAL_WINDOW, rules.RING_EDGES)
    target = rules.tracking_target(main_count, free.replica_count(start))
    free.ring.set_temperature(corner.temp)
    codes = rules.track(start, free.replica_count, target, trials.RING_BITS, TRACK_PERIODS)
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
