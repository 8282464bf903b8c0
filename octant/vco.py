import argparse
import csv
import os

import numpy as np

from octant import measure, rules, trials
from octant.spice import ROOT, Corner, Session, SessionRun, SimulationError, run

F_VCO = 1.6e9
MAX_STEP = 12e-12              # 52 steps a 1.6 GHz cycle
BAND_STOP = 45e-9
BAND_WINDOW = (30e-9, 45e-9)
TUNE_OFFSET = 0.15
# the local secant about the lock point: the curve's slope falls by 20 % within 0.15 V of it at ss
# (band 3: 80 MHz/V at 0.72 to 0.86 V, 64 MHz/V at 0.58 to 0.72 V), where the quadratic through
# vmid and vmid +/- 0.15 V read 83.6 MHz/V at 0.70 V; +/- 0.04 V keeps the secant within 2 % of the slope
KVCO_SPAN = 0.04
BANDS = 1 << trials.BAND_BITS
VCO_DECK = ROOT / "benches" / "vco.sp"
# pump's compliance range, vdd - 0.3 V at the top
TUNE_MARGIN = 0.3
CURVE_POINTS = 5
SEARCHED_POINTS = 9
CURVE_STOP = 20e-9
CURVE_WINDOW = (10e-9, 20e-9)
# 0.08 V over the coil's 2.5 ohm: a coil current near the amplitude's
START_SWING = 0.04


def control(tstop, vectors, output):
    names = " ".join(vectors)
    return (".control\nset num_threads=1\nset wr_singlescale\nsave %s\ntran 1p %g 0 %g\n"
            "wrdata %s %s\n.endc\n" % (names, tstop, MAX_STEP, output, names))


# BAND TRIALS OF THE LOOP BENCH

def band_trial(corner, behavioural, name, band, force, vtune0=None):
    """benches/band.sp with this trial's set-up: the tank's frequency and the mean vtune over
    BAND_WINDOW."""
    folder = corner.folder / "band"
    setup = corner.includes(behavioural) + ".options klu\n"
    setup += ".param vdd_run=%g band_code=%d force=%d\n" % (corner.vdd, band, 1 if force else 0)
    setup += ".ic v(tp)=%g v(tn)=%g" % (corner.vdd / 2 + 0.1, corner.vdd / 2 - 0.1)
    setup += " v(vtune)=%g\n" % vtune0 if vtune0 is not None else "\n"
    setup += control(BAND_STOP, ["v(tp)", "v(tn)", "v(vtune)"], "%s.txt" % name)
    (folder / "band_setup.spice").parent.mkdir(parents=True, exist_ok=True)
    (folder / "band_setup.spice").write_text(setup)
    run(trials.BAND_DECK.read_text(), folder, name)
    data = measure.read_wrdata(folder / ("%s.txt" % name), ["tp", "tn", "vtune"])
    frequency = measure.frequency(data["time"], data["tp"] - data["tn"], 0.0, *BAND_WINDOW)
    return frequency, measure.window_mean(data["time"], data["vtune"], *BAND_WINDOW)


def search_band(corner, behavioural, seen=None):
    """The logic's band search with vtune forced to vmid; returns the code, vmid and its frequency.
    Every trial's (frequency, vmid) is left in seen by code."""
    seen = {} if seen is None else seen

    def trial(code):
        frequency, vtune = band_trial(corner, behavioural, "band%02d" % code, code, True)
        seen[code] = (frequency, vtune)
        print("band trial: code %d gives %.4f GHz" % (code, frequency / 1e9))
        return frequency

    band, _ = rules.band_search(trial)
    frequency, vmid = seen[band]
    return band, vmid, frequency


def fit_vtune(corner, behavioural, band, vmid, f_vmid):
    """vtune for 1.6 GHz at the band, from a quadratic through three trials with the pump off."""
    points = [(vmid, f_vmid)]
    for offset in (-TUNE_OFFSET, TUNE_OFFSET):
        frequency, vtune = band_trial(corner, behavioural, "tune%+.2f" % offset, band, False, vmid + offset)
        points.append((vtune, frequency))
    points.sort()
    volts = np.array([point[0] for point in points])
    hertz = np.array([point[1] for point in points])
    fit = np.polyfit(volts, hertz, 2)
    roots = np.roots(fit - np.array([0, 0, F_VCO]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SimulationError("no vtune gives 1.6 GHz at band %d" % band)
    vtune0 = float(roots[np.argmin(abs(roots - vmid))])
    quadratic = float(np.polyval(np.polyder(fit), vtune0))
    pair = []
    for offset in (-KVCO_SPAN, KVCO_SPAN):
        frequency, vtune = band_trial(corner, behavioural, "lock%+.2f" % offset, band, False, vtune0 + offset)
        pair.append((vtune, frequency))
    vtune0, kvco = secant_at(pair, F_VCO)
    print("band %d: vtune %.4f V for 1.6 GHz, Kvco %.1f MHz/V there (secant over %.2f V; the quadratic "
          "through vmid read %.1f MHz/V)" % (band, vtune0, kvco / 1e6, 2 * KVCO_SPAN, quadratic / 1e6))
    return vtune0, kvco


def secant_at(pair, target):
    """vtune for target on the line through two (vtune, frequency) trials, and its slope."""
    try:
        (v0, f0), (v1, f1) = [(float(v), float(f)) for v, f in pair]
    except (TypeError, ValueError):
        raise ValueError("a secant needs two (vtune, frequency) pairs, not %r" % (pair,)) from None
    if not all(np.isfinite([v0, f0, v1, f1, target])) or min(f0, f1, target) <= 0:
        raise ValueError("a secant needs finite vtune and positive frequencies: %r" % (pair,))
    if abs(v1 - v0) < 1e-3:
        raise ValueError("the secant's trials are %.1f mV apart" % (1e3 * abs(v1 - v0)))
    slope = (f1 - f0) / (v1 - v0)
    if slope <= 0:
        raise ValueError("the frequency does not rise with vtune over the secant: %g Hz/V" % slope)
    return v0 + (target - f0) / slope, slope


# CURVE MEASUREMENTS

def _curve(volts, hertz):
    volts = np.asarray(volts, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if volts.ndim != 1 or volts.shape != hertz.shape:
        raise ValueError("vtune and frequency differ in shape: %s %s" % (volts.shape, hertz.shape))
    if volts.size < 3:
        raise ValueError("a tuning curve needs at least 3 points, not %d" % volts.size)
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))) or np.any(hertz <= 0):
        raise ValueError("a tuning curve needs finite vtune and positive frequencies")
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("repeated vtune in a tuning curve")
    steps = np.diff(hertz)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the tuning curve is not monotonic")
    return volts, hertz


def spare_pct(volts, hertz, target=F_VCO):
    """The nearer end's distance from target over the curve's whole range, in % of that range."""
    volts, hertz = _curve(volts, hertz)
    low, high = hertz.min(), hertz.max()
    if not low <= target <= high:
        raise ValueError("the curve spans %.4f .. %.4f GHz and never reaches %.4f GHz"
                         % (low / 1e9, high / 1e9, target / 1e9))
    return 100 * min(high - target, target - low) / (high - low)


def range_pct(volts, hertz):
    """Tuning range in % of the curve's middle frequency."""
    volts, hertz = _curve(volts, hertz)
    return 200 * (hertz.max() - hertz.min()) / (hertz.max() + hertz.min())


def lock_point(volts, hertz, target=F_VCO):
    """vtune where the curve crosses target and the slope there (Hz/V, signed), from the quadratic
    through the three points nearest the crossing."""
    volts, hertz = _curve(volts, hertz)
    if not hertz.min() <= target <= hertz.max():
        raise ValueError("the curve spans %.4f .. %.4f GHz and never reaches %.4f GHz"
                         % (hertz.min() / 1e9, hertz.max() / 1e9, target / 1e9))
    above = hertz >= target
    if np.all(above):
        segment = 0 if hertz[0] == target else volts.size - 2
    else:
        segment = int(np.flatnonzero(above[:-1] != above[1:])[0])
    # three points: the crossing's segment and the neighbour nearer the crossing
    if segment == 0:
        first = 0
    elif segment == volts.size - 2:
        first = volts.size - 3
    else:
        before = abs(hertz[segment - 1] - target)
        after = abs(hertz[segment + 2] - target)
        first = segment - 1 if before < after else segment
    fit = np.polyfit(volts[first:first + 3], hertz[first:first + 3], 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= volts[segment] - 1e-9) & (roots <= volts[segment + 1] + 1e-9)]
    if roots.size != 1:
        raise ValueError("no single crossing of %.4f GHz in %.3f .. %.3f V"
                         % (target / 1e9, volts[segment], volts[segment + 1]))
    vtune = float(roots[0])
    return vtune, float(np.polyval(np.polyder(fit), vtune))


# TUNING BENCH

def vco_setup(corner):
    text = corner.includes() + ".options klu\n"
    text += ".param vdd_run=%g\n" % corner.vdd
    text += ".ic v(tp)=%g v(tn)=%g\n" % (corner.vdd / 2 + START_SWING, corner.vdd / 2 - START_SWING)
    return text


class TuningRun(SessionRun):
    """One ngspice session on benches/vco.sp: codes and vtune altered between short transients."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.session = Session(folder, "vco", VCO_DECK, ("vco_setup.spice", vco_setup(corner)))
        self.runs = 0

    def frequency(self, band, vtune):
        """The tank's frequency at a band with vtune held at a value; returns it and the mean vtune."""
        lines = ["alter @vband%d[dc] = %g" % (bit, level)
                 for bit, level in enumerate(trials.code_bits(band, trials.BAND_BITS, self.corner.vdd))]
        lines.append("alter @vset[dc] = %g" % vtune)
        self.runs += 1
        output = "vco_%03d.txt" % self.runs
        vectors = ["v(tp)", "v(tn)", "v(vtune)"]
        lines += ["tran 1p %g 0 %g" % (CURVE_STOP, MAX_STEP), "set wr_singlescale",
                  "wrdata %s %s" % (output, " ".join(vectors)), "destroy all"]
        self.session.command(*lines)
        data = measure.read_wrdata(self.folder / output, vectors)
        hertz = measure.frequency(data["time"], data["v(tp)"] - data["v(tn)"], 0.0, *CURVE_WINDOW)
        (self.folder / output).unlink()
        return hertz, measure.window_mean(data["time"], data["v(vtune)"], *CURVE_WINDOW)


def sweep_points(vdd, count):
    return np.linspace(TUNE_MARGIN, vdd - TUNE_MARGIN, count)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.vco")
    parser.add_argument("--bands", default=os.environ.get("OCTANT_BANDS", ""),
                        help="comma-separated bands to sweep beside the searched one, or 'all'")
    parser.add_argument("--points", type=int, default=int(os.environ.get("OCTANT_BAND_POINTS", CURVE_POINTS)),
                        help="points on each band beside the searched one (the pump trim's survey takes 13)")
    args = parser.parse_args(argv)
    corner = Corner()
    bands = list(range(BANDS)) if args.bands == "all" else [int(band) for band in args.bands.split(",") if band]
    curves = {}
    # the band the logic's search picks, on the same trials as the loop and model benches (vtune held
    # at vmid by the filter's own clamp), so that all three benches judge one band
    band, vmid, _ = search_band(corner, ())
    with TuningRun(corner, corner.folder / "vco") as tuning:
        for code in bands + ([band] if band not in bands else []):
            count = SEARCHED_POINTS if code == band else args.points
            curves[code] = [tuning.frequency(code, vtune) for vtune in sweep_points(corner.vdd, count)]
            print("band %d: %s GHz" % (code, " ".join("%.4f" % (point[0] / 1e9) for point in curves[code])))
        seconds = tuning.session.seconds

    with open(corner.folder / "vco_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vtune_v", "frequency_ghz", "searched"])
        for code in sorted(curves):
            for hertz, vtune in curves[code]:
                writer.writerow([code, "%.4f" % vtune, "%.6f" % (hertz / 1e9), int(code == band)])

    # the lock point of every swept band that reaches 1.6 GHz (the pump trim's survey)
    for code in sorted(curves):
        volts = [point[1] for point in curves[code]]
        hertz = [point[0] for point in curves[code]]
        if min(hertz) <= F_VCO <= max(hertz):
            vtune_lock, kvco = lock_point(volts, hertz)
            print("band %d: 1.6 GHz at %.4f V, Kvco %.1f MHz/V" % (code, vtune_lock, kvco / 1e6))

    volts = [point[1] for point in curves[band]]
    hertz = [point[0] for point in curves[band]]
    vtune_lock, kvco = lock_point(volts, hertz)
    print("tuning sweep: %.1f minutes on one thread" % (seconds / 60))
    trials.print_figures({
        "spare_pct": spare_pct(volts, hertz),
        "kvco_mhz_per_v": kvco / 1e6,
        "band_code": band,
        "vtune_lock_v": vtune_lock,
        "vmid_v": vmid,
        "range_pct": range_pct(volts, hertz),
    })
    return 0


if __name__ == "__main__":
    trials.run_bench("vco", main)
