import argparse
import csv
import os
import time

import numpy as np

from octant import logic, measure, model, noise, pump, ring, rules, trials
from octant.spice import ROOT, Corner, SimulationError, run
from octant.vco import band_trial, control, fit_vtune, search_band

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
TOP_VECTORS = (["v(ref)", "v(xtop.fb50)", "v(vtune)", "v(xtop.xpll.xlf.zero)"] + ["v(ph%d)" % n for n in range(8)] +
               ["i(vsup)"])
TOP_NAMES = ["ref", "fb50", "vtune", "c1"] + ["ph%d" % n for n in range(8)] + ["isup"]
# vtune and C1 averaged over five periods of the 3.2 GHz tone that vtune carries, before the step's edge
START_WINDOW = 5 / (2 * F_VCO)
TUNE_MARGIN = 0.3              # the pump's compliance, from either rail
# The free-run slope the plant carries, as a fraction a degree: the bank bench's code 32 at tt read
# 797.50 MHz at 27 C and 790.06 MHz at 125 C (signoff sim of the bank bench at tt, commit e1fe62a), the
# steeper side of the range. The lock cases hold one temperature.
RING_SLOPE_PER_C = -0.000095
INJECTION_RANGE = 0.03         # the plant's lock range of the injected ring, as a fraction


# RING

def search_ring(corner, behavioural, seen=None, both=True):
    """The logic's ring search; returns the code, its free run and the replica's supply power there.
    With both, every trial runs both rings at the same code in full and leaves (main, replica) in seen
    by code (the model bench's plant takes the curves of both rings from them), and the power is None:
    the model bench does not use it. Without, the trials run the main ring alone, with the ring
    bench's decision trials for the SAR steps (octant/ring.py), and the replica's power comes from a
    run of its own at the searched code."""
    seen = {} if seen is None else seen
    replica = 0 if both else None
    with trials.RingRun(corner, corner.folder / "ring", replica=replica, behavioural=behavioural) as rings:
        if both:
            def trial(code):
                seen[code] = rings.free_run(code)
                print("ring trial: code %d gives %.2f MHz (replica %.2f MHz)"
                      % (code, seen[code][0] / 1e6, seen[code][1] / 1e6))
                return seen[code][0]

            code, _ = rules.ring_search(trial)
        else:
            free = ring.Trials(rings)
            code, _ = rules.ring_search(free.main_decision, final_trial=free.main)
            seen[code] = free.at(code)
    if both:
        print("ring code %d: free run %.2f MHz" % (code, seen[code][0] / 1e6))
        return code, seen[code][0], None
    with trials.RingRun(corner, corner.folder / "replica", replica=code, behavioural=behavioural) as rings:
        replica_power = rings.replica_power(code)
    print("ring code %d: free run %.2f MHz, replica ring %.3f mW" % (code, seen[code][0] / 1e6, replica_power * 1e3))
    return code, seen[code][0], replica_power


# MODEL

def block_parameters(corner, band, vtune0, kvco, errors=pump.CHARGE_ERRORS):
    """The pump, PFD and filter measured at the corner, with the varactors' capacitance on vtune:
    the loop model's parameters and the figures behind them. errors are the charge curve's edge errors."""
    figures = {}
    currents = pump.pump_currents(corner, band)
    figures.update(icp_a=currents["icp_a"], match_pct=currents["match_pct"])
    figures.update(reset_delay_s=pump.pfd_reset_delay(corner, band, vtune0)["reset_delay_s"])
    figures.update(c_vtune_f=pump.vtune_capacitance(corner, band, vtune0)["c_vtune_f"])
    figures.update(offset_s=pump.static_offset(corner, band, figures["c_vtune_f"], vtune=vtune0)["offset_s"])
    figures.update(pump.filter_values(corner))
    curve = pump.charge_curve(corner, band, vtune0, figures["offset_s"], figures["icp_a"], errors=errors)
    charge = model.ChargeCurve(curve["errors_s"], curve["charges_c"])
    # The step response takes the pump's charge a cycle from the measured curve. The linear model's Icp
    # is the curve's slope at its zero, -dQ/de, the PFD and pump's small-signal gain in lock, which sets
    # the bandwidth; narrow pulses inside the reset overlap give more charge than the pump's current
    # (1.07 times it at tt). The fitted gain then scales one pump in both.
    loop = model.LoopParameters.from_pump({**figures, "icp_a": curve["slope_a"]}, kvco, charge=charge)
    print("blocks: Icp %.1f uA (UP/DN within %.2f %%), reset delay %.0f ps, static offset %.2f ps"
          % (figures["icp_a"] * 1e6, figures["match_pct"], figures["reset_delay_s"] * 1e12,
             figures["offset_s"] * 1e12))
    print("blocks: charge a cycle %.2f fC at %.0f ps, %.2f fC at %+.0f ps; slope %.1f uA about its zero at "
          "%.2f ps (%.3f of Icp); UP %.1f uA, DN %.1f uA over the widest pulses (%.0f s of ngspice)"
          % (curve["charges_c"][0] * 1e15, curve["errors_s"][0] * 1e12, curve["charges_c"][-1] * 1e15,
             curve["errors_s"][-1] * 1e12, curve["slope_a"] * 1e6, curve["zero_s"] * 1e12,
             curve["slope_ratio"], curve["up_wide_a"] * 1e6, curve["dn_wide_a"] * 1e6, curve["seconds"]))
    print("blocks: R %.2f kohm, C1 %.2f pF, C2 %.2f pF and %.2f pF on vtune from the varactors"
          % (figures["r_ohm"] / 1e3, figures["c1_f"] * 1e12, figures["c2_f"] * 1e12,
             figures["c_vtune_f"] * 1e12))
    print("model: bandwidth %.3f MHz, peaking %.2f dB, phase margin %.1f deg"
          % (model.bandwidth_hz(loop) / 1e6, model.peaking_db(loop), model.phase_margin_deg(loop)))
    return loop


def plant_parameters(corner, loop, band_seen, vmid, ring_seen):
    """The analog side as the logic sees it, from this corner's trials and the divider's realignment
    bench, for the cocotb plant."""
    from octant import divider
    omega, damping = model.natural_frequency(loop)
    realign = divider.realign_delay(corner)
    divider.report(realign)
    return {
        "run": "model bench at %s, this run's band and ring trials and loop model" % corner.name,
        "reference_hz": F_REF,
        "band_at_vmid_hz": {str(code): hertz for code, (hertz, _) in sorted(band_seen.items())},
        "kvco_hz_per_v": loop.kvco_hz_per_v,
        "vmid_v": vmid,
        "vtune_min_v": TUNE_MARGIN,
        "vtune_max_v": corner.vdd - TUNE_MARGIN,
        "loop_natural_rad_s": omega,
        "loop_damping": damping,
        "ring_hz": {str(code): main for code, (main, _) in sorted(ring_seen.items())},
        "replica_hz": {str(code): replica for code, (_, replica) in sorted(ring_seen.items())},
        "ring_measured_at_c": corner.temp,
        "ring_slope_per_c": RING_SLOPE_PER_C,
        "injection_range": INJECTION_RANGE,
        "temperature_c": corner.temp,
        "div_realign_s": realign["delay_s"],
    }


def model_bench(corner, behavioural):
    """The blocks at the corner, the model fitted to them, its jitter from device noise, and the
    logic closed around it."""
    band_seen, ring_seen = {}, {}
    band, vmid, f_vmid = search_band(corner, behavioural, band_seen)
    vtune0, kvco = fit_vtune(corner, behavioural, band, vmid, f_vmid)
    rcode, _, _ = search_ring(corner, behavioural, ring_seen)
    loop = block_parameters(corner, band, vtune0, kvco)
    estimate = noise.estimate(corner, loop, band, vtune0, rcode)
    times = logic.lock_times(plant_parameters(corner, loop, band_seen, vmid, ring_seen), corner.folder / "logic")
    print("jitter is an estimate from simulated device noise (impulse sensitivity and .noise at held bias "
          "points), the reference taken as noiseless")
    return {"bw_mhz": model.bandwidth_hz(loop) / 1e6, "jitter_ps": estimate["jitter_ps"],
            "lock_us": times["lock_us"], "relock_us": times["relock_us"],
            "peaking_db": model.peaking_db(loop), "phase_margin_deg": model.phase_margin_deg(loop),
            "kvco_mhz_per_v": kvco / 1e6,
            "band_code": band, "ring_code": rcode}


def gain_bench(corner, behavioural):
    """The band, the oscillator's gain and the pump, PFD and filter at the corner: the loop model's
    open and closed loop, without the noise, the ring and the logic."""
    band, vmid, f_vmid = search_band(corner, behavioural)
    vtune0, kvco = fit_vtune(corner, behavioural, band, vmid, f_vmid)
    # the open and closed loop take the charge curve's slope alone, not its far points
    loop = block_parameters(corner, band, vtune0, kvco, errors=pump.SLOPE_ERRORS)
    return {"bw_mhz": model.bandwidth_hz(loop) / 1e6, "peaking_db": model.peaking_db(loop),
            "phase_margin_deg": model.phase_margin_deg(loop), "kvco_mhz_per_v": kvco / 1e6, "band_code": band}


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
        "start": start_state(time_axis, data["vtune"], data["c1"], ref_edges[0], window),
        "lock_err_ps": float(np.max(np.abs(errors[CYCLES - LAST:CYCLES]))) * 1e12,
        "ring_err_ppm": abs(ring / F_RING - 1) * 1e6,
        "power_mw": measure.average_power(time_axis, -data["isup"], corner.vdd, *window) * 1e3,
        "vtune_v": measure.window_mean(time_axis, data["vtune"], *window),
        "spacing_err_deg": measure.spacing_errors(phase_edges, 1 / F_RING),
        "duty_err_pct": max(abs(measure.duty_error(time_axis, data["ph%d" % n], half, *window))
                            for n in range(8)),
    }, ref_time, errors


def start_state(time_axis, vtune, c1, step_edge, window):
    """The filter's state at the step for the model: C1's voltage and vtune, each averaged over
    START_WINDOW before the step's reference edge, less its mean over the locked window."""
    start = (step_edge - START_WINDOW, step_edge)
    if start[0] < time_axis[0]:
        raise SimulationError("the run starts %.2f ns before the step, under the %.1f ns start window"
                              % ((step_edge - time_axis[0]) * 1e9, START_WINDOW * 1e9))
    return tuple(measure.window_mean(time_axis, node, *start) - measure.window_mean(time_axis, node, *window)
                 for node in (c1, vtune))


def write_trace(corner, data, ref_time, errors):
    time_axis = data["time"]
    ph0 = measure.crossings(time_axis, data["ph0"], corner.vdd / 2, "rise")
    with open(corner.folder / "loop_trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_edge_s", "edge_error_s", "vtune_v", "ring_mhz"])
        for cycle, (edge, error) in enumerate(zip(ref_time, errors), start=1):
            inside = ph0[(ph0 >= edge) & (ph0 < edge + T_REF)]
            ring_mhz = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6 if inside.size > 2 else ""
            vtune_now = measure.window_mean(time_axis, data["vtune"], edge, edge + T_REF)
            writer.writerow([cycle, "%.6e" % edge, "%.6e" % error, "%.5f" % vtune_now, ring_mhz])


def loop_bench(corner, behavioural, started):
    """Codes and blocks by short runs, the whole transistor deck from a 200 ps reference phase step,
    and the model's response to the same step beside it."""
    band, vmid, f_vmid = search_band(corner, behavioural)
    vtune0, kvco = fit_vtune(corner, behavioural, band, vmid, f_vmid)
    rcode, _, replica_power = search_ring(corner, behavioural, both=False)
    loop = block_parameters(corner, band, vtune0, kvco)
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

    # the reference leads, so the first error is -STEP_ERROR. The deck does not start in lock: the pump's
    # enable 5 ns before the step kicks vtune, and the pump-off interval leaves C1 off its lock value;
    # the model starts from the deck's measured filter state
    start = figures.pop("start")
    print("start of the step: C1 %+.2f mV and vtune %+.2f mV from their lock values"
          % (start[0] * 1e3, start[1] * 1e3))
    agreement = model.compare(loop, errors[:CYCLES], -STEP_ERROR, start=start)
    print("model against transistors: bandwidth %.3f against %.3f MHz (fitted gain %.3f), settling %.1f "
          "against %.1f ns" % (agreement["bw_model_hz"] / 1e6, agreement["bw_transistor_hz"] / 1e6,
                              agreement["fit_scale"], agreement["settle_model_s"] * 1e9,
                              agreement["settle_transistor_s"] * 1e9))
    figures.update(bw_err_pct=agreement["bw_err_pct"], settle_err_pct=agreement["settle_err_pct"],
                   bw_transistor_mhz=agreement["bw_transistor_hz"] / 1e6, band_code=band, ring_code=rcode,
                   kvco_mhz_per_v=kvco / 1e6)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.loop")
    parser.add_argument("--behavioural", default=os.environ.get("OCTANT_BEHAVIOURAL", ""),
                        help="comma-separated leaf cells to run as behavioural models")
    parser.add_argument("--model", action="store_true",
                        help="stop before the whole deck: the model, its jitter and the logic's lock times")
    parser.add_argument("--gain", action="store_true",
                        help="the loop model's margin and peaking from the band, pump, PFD and filter alone")
    args = parser.parse_args(argv)
    behavioural = [cell for cell in args.behavioural.replace(" ", ",").split(",") if cell]
    corner = Corner()
    started = time.monotonic()
    if behavioural:
        print("behavioural cells in this run: %s" % " ".join(behavioural))

    if args.gain:
        figures = gain_bench(corner, behavioural)
        names = ["bw_mhz", "peaking_db", "phase_margin_deg", "kvco_mhz_per_v", "band_code"]
    elif args.model:
        figures = model_bench(corner, behavioural)
        names = ["bw_mhz", "jitter_ps", "lock_us", "relock_us", "peaking_db", "phase_margin_deg", "kvco_mhz_per_v",
                 "band_code", "ring_code"]
    else:
        figures = loop_bench(corner, behavioural, started)
        names = ["lock_err_ps", "ring_err_ppm", "power_mw", "bw_err_pct", "settle_err_pct", "bw_transistor_mhz",
                 "band_code", "ring_code", "vtune_v", "kvco_mhz_per_v", "spacing_err_deg", "duty_err_pct"]
    print("bench: %.1f minutes on one thread" % ((time.monotonic() - started) / 60))
    trials.print_figures({name: figures[name] for name in names})
    return 0


if __name__ == "__main__":
    trials.run_bench("loop", main)
