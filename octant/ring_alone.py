"""Bench ring_alone of signoff/ring.toml: the ring alone (schematic, or extracted once drawn) with the c2c
loads on its outputs, free at code 63 and at code 0 in one session; margin_pct is the smaller end's
margin about 800 MHz."""

import math

from octant import measure, trials
from octant.spice import BLOCKS, Corner, Session

DECK = trials.ROOT / "benches" / "ring_alone.sp"
TOP_CODE = (1 << trials.RING_BITS) - 1
BOTTOM_CODE = 0
# Code 0's window: the free-run trial's 4 ns start, and three whole periods of a ring as slow as
# SLOWEST_HZ after it: 4 to 10 ns held two rising edges of the extracted ring at ss (design failures).
# The measurement is the trial's own: whole periods between the first and last rising edge.
SLOWEST_HZ = 250e6
WINDOW_EDGES = 3
# The cells that the deck needs beside the ring, from their schematics: the configuration lists the ring
# alone, so $SIGNOFF_NETLIST holds only octant_ring. octant_top.spice gives octant_ringdiv.
OTHER_CELLS = ["octant_bias.spice", "octant_c2c.spice", "octant_tspc2.spice", "octant_top.spice"]


def range_margin_pct(top_hz, bottom_hz, target_hz=trials.F_RING):
    """The smaller of the free run at the top code above the target and at the bottom code below it,
    in % of the target: negative where an end does not reach past it."""
    top_hz, bottom_hz = float(top_hz), float(bottom_hz)
    above = measure.frequency_offset_pct(top_hz, target_hz)
    below = -measure.frequency_offset_pct(bottom_hz, target_hz)
    if top_hz <= bottom_hz:
        raise ValueError("the top code's free run %g Hz is not above the bottom code's %g Hz" % (top_hz, bottom_hz))
    return min(above, below)


def alone_setup(corner):
    """The setup file of benches/ring_alone.sp: models, cells, supply, the top code and the kick."""
    lines = [".include %s" % corner.header, ".include %s" % corner.netlist]
    lines += [".include %s" % (BLOCKS / name) for name in OTHER_CELLS]
    lines.append(".options klu")
    values = {"vdd_run": corner.vdd, "kick_at": trials.KICK_AT}
    for bit, level in enumerate(trials.code_bits(TOP_CODE, trials.RING_BITS, corner.vdd)):
        values["bit%d" % bit] = level
    lines += [".param %s=%.12g" % item for item in values.items()]
    return "\n".join(lines) + "\n"


def window_stop(start, slowest_hz, edges=WINDOW_EDGES):
    """End of a free-run window from start that holds at least `edges` rising edges of a ring at
    slowest_hz or faster: `edges` whole periods of the slowest."""
    if isinstance(edges, bool) or not isinstance(edges, int) or edges < 2:
        raise ValueError("edges must be a whole number of at least 2, not %r" % (edges,))
    start, slowest_hz = float(start), float(slowest_hz)
    if not (math.isfinite(start) and start >= 0):
        raise ValueError("start must be finite and not negative, not %r" % start)
    if not (math.isfinite(slowest_hz) and slowest_hz > 0):
        raise ValueError("slowest_hz must be finite and positive, not %r" % slowest_hz)
    return start + edges / slowest_hz


class AloneRun(trials.RingRun):
    """One ngspice session on benches/ring_alone.sp; the trials and codes are RingRun's."""

    def __init__(self, corner, folder, name="ring_alone"):
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = folder
        self.name = name
        self.replica = False
        self.session = Session(folder, name, DECK, ("ring_alone_setup.spice", alone_setup(corner)))
        self.temperature = corner.temp
        self.runs = 0

    def free_run_until(self, code, stop):
        """The main ring's free run at the code, injection off, as RingRun.free_run's full trial but
        with its window from FREE_START to stop."""
        self.set_codes(code)
        self.set_enable(False)
        data = self.transient(stop, ["v(o1p)", "v(o1n)"])
        return measure.frequency(data["time"], data["v(o1p)"] - data["v(o1n)"], 0.0, trials.FREE_START, stop)


def main():
    corner = Corner()
    with AloneRun(corner, corner.folder / "ring_alone") as ring:
        top_hz = ring.free_run(TOP_CODE)[0]
        print("code %d: %.2f MHz" % (TOP_CODE, top_hz / 1e6))
        bottom_hz = ring.free_run_until(BOTTOM_CODE, window_stop(trials.FREE_START, SLOWEST_HZ))
        print("code %d: %.2f MHz" % (BOTTOM_CODE, bottom_hz / 1e6))
        seconds = ring.session.seconds
    print("session: %.1f minutes on one thread" % (seconds / 60))
    trials.print_figures({
        "free_run_top_mhz": top_hz / 1e6,
        "free_run_bottom_mhz": bottom_hz / 1e6,
        "margin_top_pct": measure.frequency_offset_pct(top_hz, trials.F_RING),
        "margin_bottom_pct": -measure.frequency_offset_pct(bottom_hz, trials.F_RING),
        "margin_pct": range_margin_pct(top_hz, bottom_hz),
    })
    return 0


if __name__ == "__main__":
    trials.run_bench("ring_alone", main)
