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


def run_tables(run):
    """The phase noise tables of a signoff run folder (its --out), as (bench, corner, table) found at
    spec/BENCH/CORNER/phase_noise.csv."""
    run = Path(run)
    tables = sorted(run.glob("spec/*/*/phase_noise.csv"))
    if not tables:
        raise SystemExit("no spec/BENCH/CORNER/phase_noise.csv under %s: run the model bench there first" % run)
    return [(table.parent.parent.name, table.parent.name, table) for table in tables]


def draw(table, image, title):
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
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(image, dpi=80)
    plt.close(figure)


def main(run, plots="doc/plots"):
    """One plot a corner of the run, doc/plots/phase_noise_CORNER.png, titled with its bench, corner,
    commit and run folder."""
    written = []
    for bench, corner, table in run_tables(run):
        commit_file = table.parent / "phase_noise_commit.txt"
        commit = commit_file.read_text().strip() if commit_file.is_file() else "not recorded"
        title = ("Phase noise by source: estimate from simulated device noise (octant/noise.py)\n"
                 "bench %s, corner %s, commit %s, run %s" % (bench, corner, commit, Path(run).name))
        image = Path(plots) / ("phase_noise_%s.png" % corner)
        draw(table, image, title)
        written.append(image)
        print("%s from %s" % (image, table))
    return written


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python3 -m octant.plot_noise RUN_FOLDER [PLOT_FOLDER, default doc/plots]")
    main(*sys.argv[1:])
