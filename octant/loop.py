import argparse
import csv
import os
import time

import numpy as np

from octant import measure, rules, trials
from octant.spice import ROOT, Corner, SimulationError, run
from octant.vco import band_trial, control, fit_vtune, search_band, time_mean

F_VCO = 1.6e9
F_RING = 800e6
F_REF = 50e6
T_REF = 1 / F_REF
STEP_ERROR = 200e-12
CYCLES = 40
LAST = 5
PRERUN_ATTEMPTS = 3
PRERUN_TOLERANCE = 2e-4
LOOP_DECK = ROOT / "benches" / "loop.sp"
TOP_VECTORS = (["v(ref)", "v(xtop.fb50)", "v(vtune)"] + ["v(ph%d)" % n for n in range(8)] +
               ["i(vsup)"])
TOP_NAMES = ["ref", "fb50", "vtune"] + ["ph%d" % n for n in range(8)] + ["isup"]


# RING

def search_ring(corner, behavioural):
    """The logic's ring search, both rings at the same code; returns the code, its free run and the
    replica's supply power there."""
    seen = {}
    with trials.RingRun(corner, corner.folder / "ring", replica=0, behavioural=behavioural) as rings:
        def trial(code):
            seen[code] = rings.free_run(code)
            print("ring trial: code %d gives %.2f MHz (replica %.2f MHz)"
                  % (code, seen[code][0] / 1e6, seen[code][1] / 1e6))
            return seen[code][0]

        code, _ = rules.ring_search(trial)
        replica_power = rings.replica_power(code)
    print("ring code %d: free run %.2f MHz, replica ring %.3f mW" % (code, seen[code][0] / 1e6, replica_power * 1e3))
    return code, seen[code][0], replica_power


# WHOLE DECK

def top_run(corner, behavioural, name, band, rcode, vtune0, t_ref, t_pump, tstop):
    """The whole deck, benches/loop.sp as it stands, with this run's set-up beside it."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    setup = corner.includes(behavioural)
    if behavioural:
        # Trapezoidal integration stalls ("timestep too small") on the behavioural oscillator driving
        # transistor dividers; runs with behavioural cells use Gear's method.
        setup += ".option method=gear\n"
    else:
        setup += ".options klu\n"
    setup += ".param vdd_run=%g t_ref=%g t_pump=%g vtune0=%g\n" % (corner.vdd, t_ref, t_pump, vtune0)
    setup += ".param band_code=%d ring_code=%d\n" % (band, rcode)
    setup += control(tstop, TOP_VECTORS, "loop.txt")
    (folder / "loop_setup.spice").write_text(setup)
    minutes = run(LOOP_DECK.read_text(), folder, "loop") / 60
    return measure.read_wrdata(folder / "loop.txt", TOP_NAMES), minutes


def place_reference(corner, behavioural, band, rcode, vtune0, kvco):
    """Pump-off runs of the whole deck until the feedback period is within PRERUN_TOLERANCE of 20 ns;
    returns vtune, the reference start that puts it 200 ps ahead of a feedback edge, and the stop."""
    t_first = 40e-9
    t_probe = 15e-9
    for attempt in range(1, PRERUN_ATTEMPTS + 1):
        data, _ = top_run(corner, behavioural, "prerun", band, rcode, vtune0, t_probe, 1.0,
                          t_first + 2.2 * T_REF)
        fb = measure.crossings(data["time"], data["fb50"], corner.vdd / 2, "rise")
        late = fb[fb > t_first]
        if late.size < 2:
            raise SimulationError("the feedback divider gave %d edges in the run without the pump"
                                  % late.size)
        period = float(np.mean(np.diff(late)))
        error = period * F_REF - 1
        print("pump off, attempt %d: feedback period %.4f ns at vtune %.4f V" % (attempt, period * 1e9, vtune0))
        if abs(error) < PRERUN_TOLERANCE:
            break
        if attempt == PRERUN_ATTEMPTS:
            raise SimulationError("the feedback period is still %.3f %% off 20 ns after %d pump-off runs"
                                  % (100 * error, PRERUN_ATTEMPTS))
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
    return vtune0, t_ref, t_ref + CYCLES * T_REF + 1e-9


def lock_figures(corner, data, t_ref):
    time_axis = data["time"]
    half = corner.vdd / 2
    ref_edges = measure.crossings(time_axis, data["ref"], half, "rise")
    ref_edges = ref_edges[ref_edges > t_ref - T_REF / 4]
    fb_edges = measure.crossings(time_axis, data["fb50"], half, "rise")
    if ref_edges.size < CYCLES:
        raise SimulationError("only %d reference edges in the run" % ref_edges.size)
    ref_time, errors = measure.edge_errors(ref_edges[:CYCLES], fb_edges)
    window = (ref_edges[CYCLES - LAST], ref_edges[CYCLES - LAST] + LAST * T_REF)
    ring = trials.ring_frequency({"time": time_axis, **{"v(ph%d)" % n: data["ph%d" % n] for n in range(8)}},
                                 *window, half)
    phase_edges = []
    for n in range(8):
        edges = measure.crossings(time_axis, data["ph%d" % n], half, "rise")
        phase_edges.append(edges[(edges >= window[0]) & (edges <= window[1])])
    return {
        "lock_err_ps": float(np.max(np.abs(errors[CYCLES - LAST:CYCLES]))) * 1e12,
        "ring_err_ppm": abs(ring / F_RING - 1) * 1e6,
        "power_mw": measure.average_power(time_axis, -data["isup"], corner.vdd, *window) * 1e3,
        "vtune_v": time_mean(time_axis, data["vtune"], *window),
        "spacing_err_deg": measure.spacing_errors(phase_edges, 1 / F_RING),
        "duty_err_pct": max(abs(measure.duty_error(time_axis, data["ph%d" % n], half, *window))
                            for n in range(8)),
    }, ref_time, errors


def write_trace(corner, data, ref_time, errors):
    time_axis = data["time"]
    ph0 = measure.crossings(time_axis, data["ph0"], corner.vdd / 2, "rise")
    with open(corner.folder / "loop_trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_s", "edge_error_s", "vtune_v", "ring_mhz"])
        for cycle, (edge, error) in enumerate(zip(ref_time, errors), start=1):
            inside = ph0[(ph0 >= edge) & (ph0 < edge + T_REF)]
            ring_mhz = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6 if inside.size > 2 else ""
            vtune_now = time_mean(time_axis, data["vtune"], edge, edge + T_REF)
            writer.writerow([cycle, "%.6e" % edge, "%.6e" % error, "%.5f" % vtune_now, ring_mhz])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.loop")
    parser.add_argument("--behavioural", default=os.environ.get("OCTANT_BEHAVIOURAL", ""),
                        help="comma-separated leaf cells to run as behavioural models")
    args = parser.parse_args(argv)
    behavioural = [cell for cell in args.behavioural.replace(" ", ",").split(",") if cell]
    corner = Corner()
    started = time.monotonic()
    if behavioural:
        print("behavioural cells in this run: %s" % " ".join(behavioural))

    band, vmid, f_vmid = search_band(corner, behavioural)
    vtune0, kvco = fit_vtune(corner, behavioural, band, vmid, f_vmid)
    rcode, _, replica_power = search_ring(corner, behavioural)
    vtune0, t_ref, tstop = place_reference(corner, behavioural, band, rcode, vtune0, kvco)
    data, deck_minutes = top_run(corner, behavioural, "loop", band, rcode, vtune0, t_ref,
                                 t_ref - T_REF / 4, tstop)
    figures, ref_time, errors = lock_figures(corner, data, t_ref)
    write_trace(corner, data, ref_time, errors)
    print("power: %.3f mW in the whole deck, %.3f mW of the replica ring in its own run"
          % (figures["power_mw"], replica_power * 1e3))
    figures["power_mw"] += replica_power * 1e3

    print("whole deck: %.1f minutes on one thread, %.1f minutes in all"
          % (deck_minutes, (time.monotonic() - started) / 60))
    for name in ("lock_err_ps", "ring_err_ppm", "power_mw"):
        print("%s = %.3f" % (name, figures[name]))
    print("band_code = %d" % band)
    print("ring_code = %d" % rcode)
    print("vtune_v = %.4f" % figures["vtune_v"])
    print("kvco_mhz_per_v = %.2f" % (kvco / 1e6))
    print("spacing_err_deg = %.3f" % figures["spacing_err_deg"])
    print("duty_err_pct = %.3f" % figures["duty_err_pct"])
    return 0


if __name__ == "__main__":
    trials.run_bench("loop", main)
