"""The feedback divider's realignment on transistors: the delay from div_rstb's rise to fb50's first
rising edge, released at several phases of the 800 MHz clock (review D4)."""
import sys

import numpy as np

from octant import measure
from octant.spice import ROOT, Corner, SimulationError, run

T_800 = 1 / 800e6
RELEASES = 8                   # release phases, evenly over one 800 MHz period
# The logic holds div_rstb low for two reference cycles (40 ns); the divider's stages reach their reset
# state within a nanosecond of it, so each hold here is 10 ns, and the delays read as after 40 ns holds
# (doc/failures.md, divider realignment bench). The first release comes 40 ns in, as with 40 ns holds
# from the start, so the CML divider has run as long before it.
T_LOW = 10e-9
T_FIRST = 40e-9
T_START = T_FIRST - T_LOW
T_CYCLE = 12 * T_800 + T_800 / RELEASES
EDGE = 100e-12                 # the logic flop's edges
AFTER = 4e-9                   # after the last release: fb50 comes within two 800 MHz periods
MAX_STEP = 12e-12             # 52 steps a 1.6 GHz cycle, as the band trials
DECK = ROOT / "benches" / "divider.sp"
VECTORS = ["v(div_rstb)", "v(fb50)", "v(xfb.clk800)"]
NAMES = ["div_rstb", "fb50", "clk800"]


# MEASUREMENTS ON WAVEFORMS

def realign_delays(t, div_rstb, fb50, level):
    """(release times, delays): for each rise of div_rstb through level, the time to fb50's first
    rise through level before div_rstb falls again. A release without such an edge, a trace without
    a release, or an fb50 rise while div_rstb is low raises ValueError."""
    releases = measure.crossings(t, div_rstb, level, "rise")
    holds = measure.crossings(t, div_rstb, level, "fall")
    if np.asarray(div_rstb, dtype=float)[0] < level:
        holds = np.concatenate(([t[0]], holds))     # held from the start
    fb = measure.crossings(t, fb50, level, "rise")
    if releases.size == 0:
        raise ValueError("div_rstb is never released")
    for hold in holds:
        later = releases[releases > hold]
        end = later[0] if later.size else np.inf
        inside = fb[(fb >= hold) & (fb < end)]
        if inside.size:
            raise ValueError("fb50 rose at %.4g s while div_rstb held the divider from %.4g s"
                             % (inside[0], hold))
    delays = []
    for release in releases:
        later = holds[holds > release]
        end = later[0] if later.size else t[-1]
        inside = fb[(fb > release) & (fb < end)]
        if inside.size == 0:
            raise ValueError("no fb50 edge after the release at %.4g s" % release)
        delays.append(inside[0] - release)
    return releases, np.array(delays)


def release_phases(t, clock, releases, level):
    """Phase of each release in the clock's period (0 at its rising edge, 0.5 at its falling edge),
    from the rises either side; a release without a clock rise on both sides raises ValueError."""
    rises = measure.crossings(t, clock, level, "rise")
    phases = []
    for release in np.atleast_1d(releases):
        before = rises[rises <= release]
        after = rises[rises > release]
        if before.size == 0 or after.size == 0:
            raise ValueError("no clock edge on both sides of the release at %.4g s" % release)
        phases.append((release - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


# BENCH

def realign_delay(corner):
    """benches/divider.sp at the corner: div_rstb released RELEASES times, once at each of RELEASES
    phases of the 800 MHz clock; the mean delay to fb50's first edge, its spread and each release."""
    folder = corner.folder / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    stop = T_START + (RELEASES - 1) * T_CYCLE + T_LOW + 2 * EDGE + AFTER
    setup = corner.includes() + ".options klu\n"
    setup += ".param vdd_run=%g t_start=%.6g t_low=%.6g t_cycle=%.6g\n" % (corner.vdd, T_START, T_LOW, T_CYCLE)
    setup += (".control\nset num_threads=1\nset wr_singlescale\nsave %s\ntran 1p %g 0 %g\nwrdata %s %s\n.endc\n"
              % (" ".join(VECTORS), stop, MAX_STEP, "divider.txt", " ".join(VECTORS)))
    (folder / "divider_setup.spice").write_text(setup)
    seconds = run(DECK.read_text(), folder, "divider")
    data = measure.read_wrdata(folder / "divider.txt", NAMES)
    level = corner.vdd / 2
    releases, delays = realign_delays(data["time"], data["div_rstb"], data["fb50"], level)
    if releases.size != RELEASES:
        raise SimulationError("divider: %d releases of div_rstb in the run, not %d" % (releases.size, RELEASES))
    phases = release_phases(data["time"], data["clk800"], releases, level)
    return {"delay_s": float(np.mean(delays)), "spread_s": float(np.ptp(delays)),
            "min_s": float(np.min(delays)), "max_s": float(np.max(delays)),
            "delays_s": [float(d) for d in delays], "phases": [float(p) for p in phases],
            "seconds": seconds}


def report(figures):
    for phase, delay in sorted(zip(figures["phases"], figures["delays_s"])):
        print("release at phase %.3f of the 800 MHz clock: fb50 %.3f ns after div_rstb" % (phase, delay * 1e9))
    print("realignment delay %.3f ns mean, %.3f to %.3f ns (spread %.3f ns), %.0f s on one thread"
          % (figures["delay_s"] * 1e9, figures["min_s"] * 1e9, figures["max_s"] * 1e9,
             figures["spread_s"] * 1e9, figures["seconds"]))


def main():
    report(realign_delay(Corner()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
