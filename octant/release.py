import argparse
import csv

import numpy as np

from octant import measure, trials
from octant.ring import Trials, track_from_far
from octant.spice import Corner, SimulationError

OUTAGE_CHANGE = 20.0
DRIFT_LIMIT = 2.0              # the release row's limit, for the outage the datasheet states
RELEASE_AT = 20e-9
# 30 ns of the free ring after the release: its narrowest pulse there equals 70 ns's at tt and ss and
# reads 0.02 points wider at ff, where its pulses still narrow slowly (doc/failures.md, bench time)
RELEASE_STOP = 50e-9
RETURN_AT = 5e-9
RETURN_STOP = 50e-9
RETURN_PHASES = 16
CARRIES = [(15, 16), (16, 15), (31, 32), (32, 31), (47, 48), (48, 47)]
CARRY_AT = 15e-9
CARRY_STOP = 25e-9
SETTLED = 10e-9
# a bank gate that moves less than this in a code step did not switch
MIN_GATE_SWING = 0.3
RING_VECTORS = ["v(%s)" % name for name in trials.PHASES]
GATE_VECTORS = ["v(xring.bankgate%d)" % bit for bit in range(trials.RING_BITS)]
PHASE_VECTORS = RING_VECTORS + ["v(o1p)", "v(o1n)", "v(injp)", "v(injn)"]


def narrowest(data, start, stop, period, level):
    """Narrowest high or low pulse of any buffered phase in the window, in percent of period."""
    return min(measure.min_pulse_pct(data["time"], data[vector], level, start, stop, period)
               for vector in RING_VECTORS)


def return_phase(data, at):
    """Phase of the ring's stage 1 against the injection just before injection returns, in degrees."""
    time_axis = data["time"]
    ring = measure.crossings(time_axis, data["v(o1p)"] - data["v(o1n)"], 0.0, "rise")
    drive = measure.crossings(time_axis, data["v(injp)"] - data["v(injn)"], 0.0, "rise")
    ring, drive = ring[ring < at], drive[drive < at]
    if ring.size < 2 or drive.size < 2:
        raise SimulationError("no ring or injection edge before the return at %g s" % at)
    return float(360 * ((ring[-1] - drive[-1]) / (drive[-1] - drive[-2]) % 1))


def stage_one_drop(data, start, stop, vdd):
    """Mean drop across stage 1's loads, o1p and o1n together, over each ring period in the window:
    it follows stage 1's load current."""
    time_axis = data["time"]
    drop = 2 * vdd - data["v(o1p)"] - data["v(o1n)"]
    edges = np.arange(start, stop - 1 / trials.F_RING / 2, 1 / trials.F_RING)
    means = []
    for edge in edges:
        inside = (time_axis >= edge) & (time_axis <= edge + 1 / trials.F_RING)
        means.append(np.trapezoid(drop[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0]))
    return edges, np.array(means)


def gate_skew(data, code_a, code_b, after):
    """Spread of the crossings of the bank gates whose bit changes in a code step, each at the middle of
    its own swing (vdd and vss for the source switches)."""
    time_axis = data["time"]
    times = []
    for bit in range(trials.RING_BITS):
        if (code_a ^ code_b) >> bit & 1:
            gate = data["v(xring.bankgate%d)" % bit]
            before, end = float(np.interp(after, time_axis, gate)), float(gate[-1])
            if abs(end - before) < MIN_GATE_SWING:
                raise SimulationError("bank gate %d did not switch in the step %d to %d (%.3f V to %.3f V)"
                                      % (bit, code_a, code_b, before, end))
            edges = measure.crossings(time_axis, gate, (before + end) / 2, "rise" if end > before else "fall")
            edges = edges[edges > after]
            if edges.size == 0:
                raise SimulationError("bank gate %d did not switch in the step %d to %d" % (bit, code_a, code_b))
            times.append(edges[0])
    return float(max(times) - min(times))


# CASES

def held_codes(corner, report):
    """The code that tracking leaves after a trim at the far end, the free ring's offset there, and its
    drift through an outage that changes the temperature."""
    with trials.RingRun(corner, corner.folder / "held", replica=0) as ring:
        free = Trials(ring)
        tracking = track_from_far(corner, free)
        code = tracking["code"]
        held = measure.frequency_offset_pct(free.main(code), trials.F_RING)
        change = OUTAGE_CHANGE if corner.temp + OUTAGE_CHANGE <= 125 else -OUTAGE_CHANGE
        ring.set_temperature(corner.temp + change)
        outage = measure.frequency_offset_pct(free.main(code), trials.F_RING)
        report["held_minutes"] = ring.session.seconds / 60
    per_degree = (outage - held) / change
    report.update({"code": code, "start_code": tracking["start_code"], "steps": tracking["steps"],
                   "held_offset_pct": held, "outage_temp_change": change, "outage_offset_pct": outage,
                   "drift_per_c_pct": per_degree,
                   "outage_tolerance_c": (DRIFT_LIMIT - abs(held)) / abs(per_degree)})
    return code


def release_case(ring, code, level):
    ring.set_codes(code)
    ring.set_drive(2 * trials.F_RING)
    ring.set_enable_edges(True, [RELEASE_AT])
    data = ring.transient(RELEASE_STOP, RING_VECTORS)
    return narrowest(data, SETTLED, RELEASE_STOP, 1 / trials.F_RING, level)


def return_cases(ring, code, level, folder):
    """Injection returns at RETURN_AT into the free ring, started at RETURN_PHASES kick times over one
    ring period. Stage 1's load drop of each case is written per ring period, and its largest deviation
    from the locked end returned."""
    pulses, phases, deviation = [], [], 0.0
    ring.set_codes(code)
    ring.set_drive(2 * trials.F_RING)
    ring.set_enable_edges(False, [RETURN_AT])
    for step in range(RETURN_PHASES):
        ring.set_kick(trials.KICK_AT + step / RETURN_PHASES / trials.F_RING)
        data = ring.transient(RETURN_STOP, PHASE_VECTORS)
        phases.append(return_phase(data, RETURN_AT))
        pulses.append(narrowest(data, RETURN_AT, RETURN_STOP, 1 / trials.F_RING, level))
        starts, drops = stage_one_drop(data, RETURN_AT, RETURN_STOP, 2 * level)
        deviation = max(deviation, float(np.max(np.abs(drops / drops[-1] - 1))) * 100)
        with open(folder / ("stage1_phase%02d.csv" % step), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["period_start_ns", "stage1_drop_v"])
            writer.writerows(["%.4f" % (start * 1e9), "%.5f" % drop] for start, drop in zip(starts, drops))
        print("kick %d: returned at %.1f deg of the ring, narrowest pulse %.2f %%" % (step, phases[-1], pulses[-1]))
    ring.set_kick(trials.KICK_AT)
    return pulses, phases, deviation


def carry_cases(ring, level):
    """Code steps across the bank's carries in lock, injected halfway between the two codes' free runs
    so that both lie inside the lock range; pulses in percent of the injected period, and the spread of
    the switching bank gates in seconds."""
    free = Trials(ring)
    pulses, skews = [], []
    for code_a, code_b in CARRIES:
        f_ring = (free.main(code_a) + free.main(code_b)) / 2
        ring.set_code_step(code_a, code_b, CARRY_AT)
        ring.set_drive(2 * f_ring)
        ring.set_enable(True)
        data = ring.transient(CARRY_STOP, RING_VECTORS + GATE_VECTORS)
        pulses.append(narrowest(data, SETTLED, CARRY_STOP, 1 / f_ring, level))
        skews.append(gate_skew(data, code_a, code_b, CARRY_AT))
        print("step %d to %d at %.2f MHz: narrowest pulse %.2f %%, bank gates within %.1f ps"
              % (code_a, code_b, f_ring / 1e6, pulses[-1], skews[-1] * 1e12))
    ring.set_code_step(CARRIES[0][0], CARRIES[0][0], CARRY_AT)
    return min(pulses), max(skews)


# BENCHES

def release_bench(corner):
    level = corner.vdd / 2
    report = {}
    code = held_codes(corner, report)
    minutes = report.pop("held_minutes")
    with trials.RingRun(corner, corner.folder / "release", code=code) as ring:
        returns, phases, report["ramp_drop_dev_pct"] = return_cases(ring, code, level, ring.folder)
        report["release_pulse_pct"] = release_case(ring, code, level)
        minutes += ring.session.seconds / 60
    gaps = np.diff(np.sort(np.array(phases)))
    report["return_pulse_pct"] = min(returns)
    report["return_phase_gap_deg"] = float(max(np.max(gaps), 360 - np.ptp(phases)))
    report["min_pulse_pct"] = min(report["release_pulse_pct"], report["return_pulse_pct"])
    report["drift_pct"] = abs(report["held_offset_pct"])
    return report, minutes


def carry_bench(corner):
    with trials.RingRun(corner, corner.folder / "carry") as ring:
        pulse, skew = carry_cases(ring, corner.vdd / 2)
        minutes = ring.session.seconds / 60
    return {"min_pulse_pct": pulse, "gate_skew_ps": skew * 1e12}, minutes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.release")
    parser.add_argument("--carries", action="store_true", help="only the code steps across the carries")
    args = parser.parse_args(argv)
    corner = Corner()
    report, minutes = carry_bench(corner) if args.carries else release_bench(corner)
    print("sessions: %.1f minutes on one thread" % minutes)
    trials.print_figures(report)
    return 0


if __name__ == "__main__":
    trials.run_bench("release", main)
