import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(trace, image):
    trace = Path(trace)
    if not trace.is_file():
        raise SystemExit("no loop trace at %s: run the loop bench first" % trace)
    rows = list(csv.DictReader(trace.open()))
    if not rows:
        raise SystemExit("%s holds no cycles" % trace)
    cycle = [int(row["cycle"]) for row in rows]
    error = [float(row["edge_error_s"]) * 1e12 for row in rows]
    vtune = [float(row["vtune_v"]) for row in rows]
    ring = [(int(row["cycle"]), float(row["ring_mhz"])) for row in rows if row["ring_mhz"]]

    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(cycle, error, "o-", markersize=3)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].axvspan(35.5, 40.5, color="orange", alpha=0.2)
    axes[0].set_ylabel("ref - fb (ps)")
    axes[1].plot(cycle, vtune, "o-", markersize=3)
    axes[1].set_ylabel("vtune (V)")
    axes[2].plot([c for c, _ in ring], [f for _, f in ring], "o-", markersize=3)
    axes[2].axhline(800, color="grey", linewidth=0.5)
    axes[2].set_ylabel("ph0 (MHz)")
    axes[2].set_xlabel("reference cycle")
    figure.suptitle("Whole loop on transistors at %s (make loop, octant/plot_lock.py)"
                    % trace.parent.name, fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m octant.plot_lock TRACE.csv IMAGE.png")
    main(sys.argv[1], sys.argv[2])
