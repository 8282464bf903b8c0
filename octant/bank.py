import csv

import numpy as np

from octant import measure, trials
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


def main():
    corner = Corner()
    frequencies = []
    with trials.RingRun(corner, corner.folder / "bank") as ring:
        for code in range(CODES):
            frequencies.append(ring.free_run(code)[0])
            print("code %d: %.2f MHz" % (code, frequencies[-1] / 1e6))
        seconds = ring.session.seconds
    with open(corner.folder / "bank_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "free_run_mhz"])
        writer.writerows([code, "%.4f" % (frequency / 1e6)] for code, frequency in enumerate(frequencies))

    figures = bank_figures(frequencies)
    print("bank sweep: %.1f minutes on one thread" % (seconds / 60))
    trials.print_figures(figures)
    return 0


if __name__ == "__main__":
    trials.run_bench("bank", main)
