import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit("no phase noise at %s: run the noise functions first" % path)
    rows = list(csv.reader(path.open()))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or "total" not in rows[0]:
        raise SystemExit("%s is not a phase noise table" % path)
    names = rows[0][1:]
    frequency = [float(row[0]) for row in rows[1:]]
    levels = {name: [float(row[column + 1]) for row in rows[1:]] for column, name in enumerate(names)}
    return frequency, levels


def main(table, image, corner):
    frequency, levels = read_levels(table)
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, values in levels.items():
        if name == "total":
            continue
        axes.semilogx(frequency, values, linewidth=1, label=name)
    axes.semilogx(frequency, levels["total"], color="black", linewidth=1.5, linestyle="--", label="total")
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-190, -70)
    axes.axvspan(1e4, 1e8, color="grey", alpha=0.08)  # jitter band
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at 800 MHz (dBc/Hz)")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.suptitle("Phase noise by source at %s: estimate from simulated device noise\n(octant/noise.py, "
                    "octant/plot_noise.py)" % corner, fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m octant.plot_noise PHASE_NOISE.csv IMAGE.png CORNER")
    main(*sys.argv[1:])
