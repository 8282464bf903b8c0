import argparse
import csv
import os
import sys
import time

import numpy as np

from octant import measure
from octant.spice import ROOT, Corner, SimulationError, run

F_VCO = 1.6e9
F_RING = 800e6
F_REF = 50e6
T_REF = 1 / F_REF
STEP_ERROR = 200e-12
CYCLES = 40
LAST = 5
MAX_STEP = 12e-12              # 52 steps a 1.6 GHz cycle
BAND_BITS = 4
RING_BITS = 6
RING_LOAD = 20e-15
LOOP_DECK = ROOT / "benches" / "loop.sp"
TOP_VECTORS = (["v(ref)", "v(xtop.fb50)", "v(vtune)"] + ["v(ph%d)" % n for n in range(8)] +
               ["i(vsup)"])
TOP_NAMES = ["ref", "fb50", "vtune"] + ["ph%d" % n for n in range(8)] + ["isup"]


# DECK PIECES

def bits(name, code, width, vdd):
    return "".join("v%s%d %s%d 0 %g\n" % (name, bit, name, bit, vdd if code >> bit & 1 else 0)
                   for bit in range(width))


def bus(name, width):
    return " ".join("%s%d" % (name, bit) for bit in reversed(range(width)))


BIAS = ("xbias vdd vss pd vmid ib_cp ib_vco ib_div ib_ring " +
        " ".join("ib_buf%d" % n for n in range(10)) + " octant_bias\n")


def spare_bias(used):
    """Bias lines that a trial deck leaves unused end in a resistor near a diode's voltage."""
    return "".join("rspare%d ib_buf%d 0 30k\n" % (n, n) for n in range(10) if n not in used)


def supplies(vdd):
    return "vsup vdd 0 %g\nvgnd vss 0 0\nvpd pd 0 0\n" % vdd


def control(tstop, vectors, output):
    names = " ".join(vectors)
    return (".tran 1p %g 0 %g\n.control\nset num_threads=1\nset wr_singlescale\nsave %s\nrun\n"
            "wrdata %s %s\n.endc\n.end\n" % (tstop, MAX_STEP, names, output, names))


def oscillator_deck(corner, behavioural, band, vt_force, vtune0, tstop):
    """The LC oscillator with its filter, CML divider and feedback divider; the pump is left out."""
    deck = "* band trial\n" + corner.includes(behavioural) + supplies(corner.vdd)
    deck += BIAS + spare_bias([9]) + "rspare_cp ib_cp 0 30k\nrspare_ring ib_ring 0 30k\n"
    deck += "xlf vtune vt_force vmid vss octant_lf\n"
    deck += "xvco tp tn vtune %s vmid ib_vco vdd vss octant_vco\n" % bus("band", BAND_BITS)
    deck += "xcoil tp tn vss octant_coil\n"
    deck += "xdiv tp tn injp injn ib_div vdd vss octant_div2cml\n"
    deck += "xfb injp injn rstb fb100 fb50 ib_buf9 vdd vss octant_fbdiv\n"
    deck += "* ring injection pair gates, estimated\ncinjp injp 0 40f\ncinjn injn 0 40f\n"
    deck += bits("band", band, BAND_BITS, corner.vdd)
    deck += "vrstb rstb 0 %g\n" % corner.vdd
    deck += "vforce vt_force 0 %g\n" % (corner.vdd if vt_force else 0)
    ic = ".ic v(tp)=%g v(tn)=%g" % (corner.vdd / 2 + 0.1, corner.vdd / 2 - 0.1)
    if vtune0 is not None:
        ic += " v(vtune)=%g" % vtune0
    deck += ic + "\n"
    deck += control(tstop, ["v(tp)", "v(tn)", "v(vtune)"], "tank.txt")
    return deck


def ring_deck(corner, behavioural, rcode, tstop):
    """Bias and the free ring with its phase buffers and divider, loaded as in the top level."""
    deck = "* ring trial\n" + corner.includes(behavioural) + supplies(corner.vdd)
    deck += BIAS + spare_bias(range(9)) + "rspare_cp ib_cp 0 30k\nrspare_vco ib_vco 0 30k\n"
    deck += "rspare_div ib_div 0 30k\n"
    deck += ("xring injp injn inj_en %s o1p o1n o2p o2n o3p o3n o4p o4n ib_ring vdd vss octant_ring\n"
             % bus("rcode", RING_BITS))
    deck += bits("rcode", rcode, RING_BITS, corner.vdd)
    deck += "vinj inj_en 0 0\nvinjp injp 0 %g\nvinjn injn 0 %g\nvrstb rstb 0 %g\n" % (
        corner.vdd - 0.2, corner.vdd - 0.2, corner.vdd)
    pairs = [("o1p", "o1n"), ("o2p", "o2n"), ("o3p", "o3n"), ("o4p", "o4n")]
    for phase in range(8):
        inp, inn = pairs[phase % 4] if phase < 4 else pairs[phase % 4][::-1]
        deck += "xph%d %s %s ph%d ib_buf%d vdd vss octant_c2c\n" % (phase, inp, inn, phase, phase)
        deck += "cph%d ph%d 0 %g\n" % (phase, phase, RING_LOAD)
    deck += "xrdiv o4p o4n rstb clk_ring ib_buf8 vdd vss octant_ringdiv\n"
    deck += ".ic v(o1p)=%g v(o1n)=%g\n" % (corner.vdd, corner.vdd - 0.4)
    deck += control(tstop, ["v(o1p)", "v(o1n)"], "ring.txt")
    return deck


def top_run(corner, behavioural, name, band, rcode, vtune0, t_ref, t_pump, tstop):
    """The whole deck, benches/loop.sp as it stands, with this run's set-up beside it."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    setup = corner.includes(behavioural)
    if behavioural:
        # Trapezoidal integration stalls ("timestep too small") on the behavioural oscillator driving
        # transistor dividers; runs with behavioural cells use Gear's method.
        setup += ".option method=gear\n"
    setup += ".param vdd_run=%g t_ref=%g t_pump=%g vtune0=%g\n" % (corner.vdd, t_ref, t_pump, vtune0)
    setup += ".param band_code=%d ring_code=%d\n" % (band, rcode)
    setup += control(tstop, TOP_VECTORS, "loop.txt").replace(".end\n", "")
    (folder / "loop_setup.spice").write_text(setup)
    minutes = run(LOOP_DECK.read_text(), folder, "loop") / 60
    return measure.read_wrdata(folder / "loop.txt", TOP_NAMES), minutes


# MEASUREMENTS ON THE TRIAL RUNS

def differential_frequency(path, names, t_start, t_stop):
    data = measure.read_wrdata(path, names)
    difference = data[names[0]] - data[names[1]]
    return measure.frequency(data["time"], difference, 0.0, t_start, t_stop), data


def time_mean(time_axis, values, start, stop):
    """Mean over a window, weighted by time: the pump's pulses crowd the time steps."""
    inside = (time_axis >= start) & (time_axis <= stop)
    return float(np.trapezoid(values[inside], time_axis[inside]) /
                 (time_axis[inside][-1] - time_axis[inside][0]))


def nearer_search(trial, width, target, rising):
    """SAR on a code, then the other neighbour of the crossing, keeping the nearer code."""
    code = 0
    seen = {}

    def measured(value):
        if value not in seen:
            seen[value] = trial(value)
        return seen[value]

    for bit in reversed(range(width)):
        candidate = code | 1 << bit
        below = measured(candidate) <= target
        if below == rising:
            code = candidate
    neighbour = code + 1
    if neighbour < 1 << width and abs(measured(neighbour) - target) < abs(measured(code) - target):
        code = neighbour
    measured(code)
    return code, seen


# WHOLE RUN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.loop")
    parser.add_argument("--behavioural", default=os.environ.get("OCTANT_BEHAVIOURAL", ""),
                        help="comma-separated leaf cells to run as behavioural models")
    args = parser.parse_args(argv)
    behavioural = [cell for cell in args.behavioural.replace(" ", ",").split(",") if cell]
    corner = Corner()
    folder = corner.folder
    started = time.monotonic()
    if behavioural:
        print("behavioural cells in this run: %s" % " ".join(behavioural))

    # band: vtune forced to vmid, higher code is lower frequency
    def band_trial(code):
        run(oscillator_deck(corner, behavioural, code, True, None, 45e-9), folder / "band",
            "band%02d" % code)
        frequency, _ = differential_frequency(folder / "band" / "tank.txt",
                                              ["tp", "tn", "vtune"], 30e-9, 45e-9)
        print("band trial: code %d gives %.4f GHz" % (code, frequency / 1e9))
        return frequency

    band, band_seen = nearer_search(band_trial, BAND_BITS, F_VCO, rising=False)
    vmid = measure.read_wrdata(folder / "band" / "tank.txt", ["tp", "tn", "vtune"])["vtune"][-1]

    # vtune for 1.6 GHz at that band, pump off, filter holding its initial condition
    points = []
    for offset in (-0.15, 0.15):
        vtune0 = vmid + offset
        run(oscillator_deck(corner, behavioural, band, False, vtune0, 45e-9), folder / "band",
            "tune%+.2f" % offset)
        frequency, data = differential_frequency(folder / "band" / "tank.txt",
                                                 ["tp", "tn", "vtune"], 30e-9, 45e-9)
        points.append((float(np.mean(data["vtune"])), frequency))
    points.append((vmid, band_seen[band]))
    points.sort()
    volts = np.array([p[0] for p in points])
    hertz = np.array([p[1] for p in points])
    fit = np.polyfit(volts, hertz, 2)
    roots = np.roots(fit - np.array([0, 0, F_VCO]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SimulationError("no vtune gives 1.6 GHz at band %d" % band)
    vtune0 = float(roots[np.argmin(abs(roots - vmid))])
    kvco = float(np.polyval(np.polyder(fit), vtune0))
    print("band %d: vtune %.4f V for 1.6 GHz, Kvco %.1f MHz/V" % (band, vtune0, kvco / 1e6))

    # ring: free run, higher code is higher frequency
    def ring_trial(code):
        run(ring_deck(corner, behavioural, code, 16e-9), folder / "ring", "ring%02d" % code)
        frequency, _ = differential_frequency(folder / "ring" / "ring.txt", ["o1p", "o1n"],
                                              6e-9, 16e-9)
        print("ring trial: code %d gives %.2f MHz" % (code, frequency / 1e6))
        return frequency

    rcode, ring_seen = nearer_search(ring_trial, RING_BITS, F_RING, rising=True)
    print("ring code %d: free run %.2f MHz" % (rcode, ring_seen[rcode] / 1e6))

    # where the feedback edges fall with the pump off, and how late the reference reaches the PFD
    t_first = 40e-9
    t_probe = 15e-9
    for attempt in range(3):
        data, _ = top_run(corner, behavioural, "prerun", band, rcode, vtune0, t_probe, 1.0,
                          t_first + 2.2 * T_REF)
        fb = measure.crossings(data["time"], data["fb50"], corner.vdd / 2, "rise")
        late = fb[fb > t_first]
        if late.size < 2:
            raise SimulationError("the feedback divider gave %d edges in the run without the pump"
                                  % late.size)
        period = float(np.mean(np.diff(late)))
        print("pump off: feedback period %.4f ns at vtune %.4f V" % (period * 1e9, vtune0))
        if abs(period * F_REF - 1) < 2e-4 or attempt == 2:
            break
        vtune0 += (F_VCO - 32 / period) / kvco
    ref = measure.crossings(data["time"], data["ref"], corner.vdd / 2, "rise")
    if ref.size < 1:
        raise SimulationError("the reference gave no edge at the PFD input")
    ref_delay = float(ref[-1] - t_probe) % T_REF

    # Before the reference starts, the feedback edges leave the PFD holding DN. A priming reference
    # edge half a period ahead clears it, so the first real pair reads as the reference 200 ps ahead.
    # Two feedback edges must come first, which clears any UP state from the operating point.
    aligned = max(2, int(np.argmax(fb > t_first)))
    t_ref = float(fb[aligned]) - STEP_ERROR - ref_delay
    tstop = t_ref + CYCLES * T_REF + 1e-9

    data, deck_minutes = top_run(corner, behavioural, "loop", band, rcode, vtune0, t_ref,
                                 t_ref - T_REF / 4, tstop)
    time_axis = data["time"]
    half = corner.vdd / 2

    ref_edges = measure.crossings(time_axis, data["ref"], half, "rise")
    ref_edges = ref_edges[ref_edges > t_ref - T_REF / 4]
    fb_edges = measure.crossings(time_axis, data["fb50"], half, "rise")
    if ref_edges.size < CYCLES:
        raise SimulationError("only %d reference edges in the run" % ref_edges.size)
    ref_time, errors = measure.edge_errors(ref_edges[:CYCLES], fb_edges)
    lock_err = float(np.mean(np.abs(errors[CYCLES - LAST:CYCLES])))
    window = (ref_edges[CYCLES - LAST], ref_edges[CYCLES - LAST] + LAST * T_REF)

    frequencies = [measure.frequency(time_axis, data["ph%d" % n], half, *window) for n in range(8)]
    ring_frequency = float(np.mean(frequencies))
    ring_err = abs(ring_frequency / F_RING - 1) * 1e6
    phase_edges = []
    for n in range(8):
        edges = measure.crossings(time_axis, data["ph%d" % n], half, "rise")
        phase_edges.append(edges[(edges >= window[0]) & (edges <= window[1])])
    spacing = measure.spacing_errors(phase_edges, 1 / F_RING)
    duty = max(abs(measure.duty_error(time_axis, data["ph%d" % n], half, *window)) for n in range(8))
    power = measure.average_power(time_axis, -data["isup"], corner.vdd, *window)
    vtune_end = time_mean(time_axis, data["vtune"], *window)

    with open(folder / "loop_trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_s", "edge_error_s", "vtune_v", "ring_mhz"])
        ph0 = measure.crossings(time_axis, data["ph0"], half, "rise")
        for cycle, (edge, error) in enumerate(zip(ref_time, errors), start=1):
            inside = ph0[(ph0 >= edge) & (ph0 < edge + T_REF)]
            ring_mhz = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6 if inside.size > 2 else ""
            vtune_now = time_mean(time_axis, data["vtune"], edge, edge + T_REF)
            writer.writerow([cycle, "%.6e" % edge, "%.6e" % error, "%.5f" % vtune_now, ring_mhz])

    print("whole deck: %.1f minutes on one thread, %.1f minutes in all"
          % (deck_minutes, (time.monotonic() - started) / 60))
    print("lock_err_ps = %.3f" % (lock_err * 1e12))
    print("ring_err_ppm = %.3f" % ring_err)
    print("power_mw = %.3f" % (power * 1e3))
    print("band_code = %d" % band)
    print("ring_code = %d" % rcode)
    print("vtune_v = %.4f" % vtune_end)
    print("kvco_mhz_per_v = %.2f" % (kvco / 1e6))
    print("spacing_err_deg = %.3f" % spacing)
    print("duty_err_pct = %.3f" % duty)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.WaveformError, ValueError) as problem:
        print("loop bench failed: %s" % problem, file=sys.stderr)
        sys.exit(1)
