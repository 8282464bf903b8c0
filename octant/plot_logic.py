import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("time_us", "oscillator_ghz", "ring_mhz", "band", "rcode", "vt_force", "inj_en", "locked")


def read_trace(path):
    """Columns of the logic bench's lock trace as lists of floats; ValueError if any is missing."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no lock trace at {path}: run make logic first")
    rows = list(csv.DictReader(path.open()))
    if not rows:
        raise ValueError(f"{path} holds no samples")
    missing = [name for name in COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    try:
        return {name: [float(row[name]) for row in rows] for name in COLUMNS}
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: unreadable sample ({error})") from None


def first_time(trace, name, value):
    for time, level in zip(trace["time_us"], trace[name]):
        if level == value:
            return time
    return None


def main(path, image, run):
    trace = read_trace(path)
    time = trace["time_us"]
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    axes[0].plot(time, trace["oscillator_ghz"])
    axes[0].axhline(1.6, color="grey", linewidth=0.5)
    axes[0].set_ylabel("oscillator (GHz)")
    axes[1].plot(time, trace["ring_mhz"])
    axes[1].axhline(800, color="grey", linewidth=0.5)
    axes[1].set_ylabel("main ring (MHz)")
    axes[2].step(time, trace["band"], where="post", label="band")
    axes[2].step(time, trace["rcode"], where="post", label="rcode")
    axes[2].set_ylabel("code")
    axes[2].set_xlabel("time from reset (us)")
    axes[2].legend(fontsize=8)
    for name, value, label in (("vt_force", 0, "loop closed"), ("inj_en", 1, "injection"),
                               ("locked", 1, "locked")):
        moment = first_time(trace, name, value)
        if moment is not None:
            for axis in axes:
                axis.axvline(moment, color="orange", linewidth=0.8)
            axes[0].annotate(label, (moment, axes[0].get_ylim()[1]), fontsize=7, rotation=90,
                             va="top", ha="right")
    figure.suptitle(f"Lock from power-up, logic around the plant ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m octant.plot_logic TRACE.csv IMAGE.png RUN")
    main(*sys.argv[1:])
