
from octant import measure, trials
from octant.spice import Corner

CODES = (0, 32, 63)
STOP = 45e-9
WINDOW = (10e-9, 45e-9)              # three or four periods of the ring divider's output


def main():
    corner = Corner()
    level = corner.vdd / 2
    figures = {}
    with trials.RingRun(corner, corner.folder / "crossing") as ring:
        for code in CODES:
            figures["free_code%d_mhz" % code] = ring.free_run(code)[0] / 1e6
        ring.set_codes(CODES[1])
        data = ring.transient(STOP, ["v(%s)" % name for name in trials.PHASES] + ["v(clk_ring)"])
        minutes = ring.session.seconds / 60
    time_axis = data["time"]
    ring_hz = trials.ring_frequency(data, *WINDOW, level)
    divided = measure.frequency(time_axis, data["v(clk_ring)"], level, *WINDOW)
    figures["margin_top_pct"] = measure.frequency_offset_pct(figures["free_code63_mhz"] * 1e6, trials.F_RING)
    figures["margin_bottom_pct"] = -measure.frequency_offset_pct(figures["free_code0_mhz"] * 1e6, trials.F_RING)
    figures["buffer_duty_err_pct"] = max(measure.duty_error(time_axis, data["v(%s)" % name], level, *WINDOW)
                                         for name in trials.PHASES)
    figures["divider_ratio"] = ring_hz / divided
    print("session: %.1f minutes on one thread" % minutes)
    trials.print_figures(figures)
    return 0


if __name__ == "__main__":
    trials.run_bench("crossing", main)
