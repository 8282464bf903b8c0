import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit("no %s: run the bench first (make sim BENCH=... CORNER=...)" % path)
    found = list(csv.DictReader(path.open()))
    if not found:
        raise SystemExit("%s holds no rows" % path)
    return found


def newest(runs, pattern):
    """The newest file under the signoff output folders in runs that matches the pattern."""
    found = sorted(Path(runs).glob("**/" + pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit("no %s under %s: run the bench first (make sim BENCH=... CORNER=...)" % (pattern, runs))
    return found[-1]


def bank_plot(runs, image):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        curve = rows(newest(runs, "spec/bank/%s/bank_curve.csv" % corner))
        axes.plot([int(row["code"]) for row in curve], [float(row["free_run_mhz"]) for row in curve],
                  label=corner)
    for level in (760, 800, 840):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle=":" if level != 800 else "-")
    axes.set_xlabel("ring code")
    axes.set_ylabel("free run (MHz)")
    axes.set_title("Ring bank, schematic (bank bench)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(image)


def ramp_plot(runs, image):
    folder = newest(runs, "spec/release/tt/release/stage1_phase00.csv").parent
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for path in sorted(folder.glob("stage1_phase*.csv")):
        trace = rows(path)
        axes.plot([float(row["period_start_ns"]) for row in trace], [float(row["stage1_drop_v"]) for row in trace],
                  linewidth=0.8)
    axes.set_xlabel("time (ns), injection returns at 5 ns")
    axes.set_ylabel("stage 1 load drop (V)")
    axes.set_title("Injection return at tt, 16 phases (release bench)")
    figure.tight_layout()
    figure.savefig(image)


def main(runs, folder):
    folder = Path(folder)
    bank_plot(runs, folder / "bank.png")
    ramp_plot(runs, folder / "ramp_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m octant.plot_ring SIGNOFF_OUTPUT_FOLDER PLOT_FOLDER")
    main(*sys.argv[1:])
