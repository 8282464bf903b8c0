import sys
from pathlib import Path

import matplotlib
import numpy as np

from octant import measure, pump

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def last_trial(folder):
    """The spur bench's final lock trial in a corner's run folder."""
    trials = sorted((folder / "offset").glob("lock[0-9][0-9].txt"))
    if not trials:
        raise SystemExit("no lock trials under %s: run the spur bench first" % folder)
    return trials[-1]


def main(image, folders):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for folder in folders:
        folder = Path(folder)
        data = measure.read_wrdata(last_trial(folder), ["ref", "fb", "i", "vtune"])
        start, stop = pump.whole_periods(data["time"], pump.EDGE_AT - pump.T_REF / 2, pump.T_REF, pump.LOCK_LAST)
        inside = (data["time"] >= start) & (data["time"] <= stop)
        vtune = data["vtune"][inside]
        ripple = pump.fourier_amplitude(data["time"], data["vtune"], pump.F_REF, start, stop)
        axis.plot((data["time"][inside] - start) * 1e9, (vtune - np.mean(vtune)) * 1e3, linewidth=0.8,
                  label="%s: 50 MHz component %.0f uV" % (folder.name, ripple * 1e6))
    axis.set_xlabel("time from half a period before a reference edge (ns)")
    axis.set_ylabel("vtune - mean (mV)")
    axis.legend(fontsize=7)
    figure.suptitle("vtune in lock at zero net charge (spur bench, octant/plot_spur.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: python3 -m octant.plot_spur IMAGE.png CORNER_FOLDER ...")
    main(sys.argv[1], sys.argv[2:])
