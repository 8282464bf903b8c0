import csv

import numpy as np

from octant import measure, trials
from octant.ring import COLD, HOT
from octant.spice import Corner

CODES = 1 << trials.RING_BITS


def bank_figures(frequencies):
    """Steps, span and margins of a free-run curve over every code."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != CODES or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("the bank curve needs %d positive frequencies" % CODES)
    steps = 100 * (frequencies[1:] / frequencies[:-1] - 1)
    return {
        "step_max_pct": float(np.max(np.abs(steps))),
        "step_min_pct": float(np.min(steps)),
        "nonmonotonic_steps": int(np.sum(steps <= 0)),
        "span_ratio": float(frequencies[-1] / frequencies[0]),
        "margin_top_pct": measure.frequency_offset_pct(frequencies[-1], trials.F_RING),
        "margin_bottom_pct": -measure.frequency_offset_pct(frequencies[0], trials.F_RING),
    }


def slope_pct_per_c(points):
    """Largest |(f(T)/f(Tcorner) - 1) / (T - Tcorner)| x 100 over (temperature, frequency) pairs,
    the corner's first."""
    points = [(float(temp), float(frequency)) for temp, frequency in points]
    if len(points) < 2:
        raise ValueError("the slope needs the corner and at least one other temperature")
    temp0, f0 = points[0]
    if not all(np.isfinite(temp) for temp, _ in points):
        raise ValueError("a temperature is not finite")
    if not all(np.isfinite(frequency) and frequency > 0 for _, frequency in points):
        raise ValueError("the slope needs positive frequencies")
    if any(temp == temp0 for temp, _ in points[1:]):
        raise ValueError("a temperature equals the corner's")
    return max(abs((frequency / f0 - 1) / (temp - temp0)) * 100 for temp, frequency in points[1:])


def other_ends(temp):
    """The ends of the temperature range other than the corner's."""
    return [end for end in (COLD, HOT) if end != temp]


def main():
    corner = Corner()
    frequencies = []
    with trials.RingRun(corner, corner.folder / "bank") as ring:
        for code in range(CODES):
            frequencies.append(ring.free_run(code)[0])
            print("code %d: %.2f MHz" % (code, frequencies[-1] / 1e6))
        nearest = int(np.argmin(np.abs(np.asarray(frequencies) - trials.F_RING)))
        points = [(corner.temp, frequencies[nearest])]
        for temp in other_ends(corner.temp):
            ring.set_temperature(temp)
            points.append((temp, ring.free_run(nearest)[0]))
        ring.set_temperature(corner.temp)
        seconds = ring.session.seconds
    with open(corner.folder / "bank_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "free_run_mhz"])
        writer.writerows([code, "%.4f" % (frequency / 1e6)] for code, frequency in enumerate(frequencies))

    figures = bank_figures(frequencies)
    for temp, frequency in points:
        print("slope code %d at %g C: %.2f MHz" % (nearest, temp, frequency / 1e6))
    figures["slope_code"] = nearest
    figures["slope_pct_per_c"] = slope_pct_per_c(points)
    print("bank sweep: %.1f minutes on one thread" % (seconds / 60))
    trials.print_figures(figures)
    return 0


if __name__ == "__main__":
    trials.run_bench("bank", main)
