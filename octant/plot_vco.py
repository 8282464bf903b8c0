import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    """Curves of the vco bench's CSV by band, and the searched band."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit("no tuning curves at %s: run the vco bench first" % path)
    curves, searched = {}, None
    for row in csv.DictReader(path.open()):
        band = int(row["band"])
        curves.setdefault(band, []).append((float(row["vtune_v"]), float(row["frequency_ghz"])))
        if int(row["searched"]):
            searched = band
    if not curves or searched is None:
        raise SystemExit("%s holds no curves or no searched band" % path)
    return curves, searched


def main(table, image):
    curves, searched = read_curves(table)
    corner = Path(table).parent.name
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    figure, axis = plt.subplots(figsize=(6, 4.5))
    for band, points in sorted(curves.items()):
        points.sort()
        volts = [point[0] for point in points]
        hertz = [point[1] for point in points]
        if band == searched:
            axis.plot(volts, hertz, "o-", color="red", linewidth=2, markersize=4, label="band %d (searched)" % band)
        else:
            axis.plot(volts, hertz, ".-", color="grey", linewidth=0.8)
            axis.annotate(str(band), (volts[-1], hertz[-1]), fontsize=6, xytext=(2, 0), textcoords="offset points")
    axis.axhline(1.6, color="blue", linewidth=0.5)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("tank frequency (GHz)")
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("Tuning curves, bench vco, corner %s, commit %s" % (corner, commit), fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m octant.plot_vco CURVES.csv IMAGE.png")
    main(sys.argv[1], sys.argv[2])
