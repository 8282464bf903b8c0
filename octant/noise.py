import argparse
import csv
import math
import subprocess
import time

import numpy as np

from octant import measure, model, rules, trials
from octant.spice import ROOT, Corner, SimulationError, run

OSCILLATOR_DECK = ROOT / "benches" / "oscillator.sp"
BLOCK_DECK = ROOT / "benches" / "block_noise.sp"
EDGE_DECK = ROOT / "benches" / "reference_edge.sp"
PUMP_DECK = ROOT / "benches" / "pump_noise.sp"
F_VCO = 1.6e9
F_OUT = 800e6
F_REF = 50e6
ESTIMATE = ("estimate from simulated device noise (ngspice has no periodic noise analysis and its devices "
            "are silent in transient)")

# KICKS
# The amplitude relaxes with about 2 Q / w0 (2 ns at Q 10), so kicks 13 cycles apart leave it settled;
# the extra 1/32 cycle walks the kicks once around the cycle.
KICKS = 32
KICK_CHARGE = 40e-15           # about 1 % of the tank's charge swing
KICK_EDGE = 4e-12
KICK_WIDTH = 6e-12
KICK_START = 40e-9             # oscillator settled within 0.02 %
KICK_CYCLES = 13
BEFORE = (-4.0e-9, -0.2e-9)    # edge fit windows about each kick
AFTER = (3.0e-9, 7.6e-9)
TRAN_STEP = 4e-12

# HELD TANK
BIAS_POINTS = 12
COUPLED = ["xvco.gate_p", "xvco.gate_n", "xvco.var_p", "xvco.var_n", "xdiv.clock_p", "xdiv.clock_n"] + [
    "xvco.bank%d_%s" % (bit, side) for bit in range(4) for side in "pn"]
FLICKER_BAND = (1e4, 1e7)
PUMP_BAND = (1e4, 1e8)
EDGE_BAND = (1e4, 1e11)

RING_STOP = 24e-9
RING_WINDOW = (16e-9, 24e-9)
RING_CELLS = 4                 # cells a half period between injections


# MEASUREMENTS

def phase_shift(edges, t_kick, before=BEFORE, after=AFTER):
    """Delay of the edges after a kick at t_kick (positive: later), from straight-line fits to the edge
    times in a window before and a window after, both taken at t_kick; and the kick's place in the cycle
    (0 to 1 from the last edge before it)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    fits = []
    for start, stop in (before, after):
        inside = edges[(edges >= t_kick + start) & (edges <= t_kick + stop)]
        if inside.size < 3:
            raise ValueError("%d edges in %g .. %g s about the kick at %g s, need 3"
                             % (inside.size, t_kick + start, t_kick + stop, t_kick))
        index = np.arange(inside.size)
        slope, offset = np.polyfit(index, inside, 1)
        fits.append((slope, offset, inside))
    slope, offset, inside = fits[0]
    period = slope
    # edge count from the first edge of the window before, at the kick
    count_at_kick = (t_kick - offset) / slope
    after_slope, after_offset, after_edges = fits[1]
    first_after = int(np.searchsorted(edges, after_edges[0]) - np.searchsorted(edges, inside[0]))
    after_at_kick = after_offset + after_slope * (count_at_kick - first_after)
    before_at_kick = offset + slope * count_at_kick
    last = inside[inside <= t_kick]
    if last.size == 0:
        raise ValueError("no edge before the kick at %g s" % t_kick)
    return after_at_kick - before_at_kick, ((t_kick - last[-1]) / period) % 1.0


def slew_at_crossings(t, v, level, edge="rise"):
    """dv/dt at each crossing of level, from the two samples about it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = measure.crossings(t, v, level, edge)
    if times.size == 0:
        raise ValueError("no %s crossing of %g" % (edge, level))
    index = np.clip(np.searchsorted(t, times), 1, t.size - 1)
    return (v[index] - v[index - 1]) / (t[index] - t[index - 1]), times


def read_complex_point(path):
    """The one complex value of an ac run at one frequency, as wrdata writes it: f, real, imaginary."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise SimulationError("cannot read %s: %s" % (path, error)) from None
    if len(lines) != 1 or len(lines[0]) != 3:
        raise SimulationError("%s: expected one line of frequency, real, imaginary" % path)
    try:
        _, real, imaginary = (float(token) for token in lines[0])
    except ValueError:
        raise SimulationError("%s: non-numeric value" % path) from None
    if not (math.isfinite(real) and math.isfinite(imaginary)):
        raise SimulationError("%s: non-finite value" % path)
    return complex(real, imaginary)


def fit_white_flicker(f, psd):
    """h0 and h1 of h0 + h1 / f, least squares on the relative error."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2 or np.any(psd <= 0) or not np.all(np.isfinite(psd)):
        raise ValueError("noise spectrum must be positive and finite, two points or more")
    basis = np.column_stack((1 / psd, 1 / (f * psd)))
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(f.size), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# PUMP IN THE RESET OVERLAP
# The pump drives the filter only while both sources are on, a window of d T each cycle (d = reset overlap x
# f_ref, T = 1 / f_ref); the rest of the cycle they dump into the replica node. Its noise charge in cycle k is
# q_k = integral over the window of i_n dt, seen by the loop as a current q_k / T.
#  - White noise, one-sided density S_w, correlated over far less than d T: var q = (S_w / 2) d T, and
#    charges independent from cycle to cycle make a current of one-sided density 2 f_ref var q = d S_w.
#  - Slow noise, bandwidth well under 1 / (d T): what the sources' gates carry (the amplifier's loop through
#    the UP gate, the bias line through the DN gate, a few MHz to tens of MHz wide) and flicker. The window
#    samples it, q_k = d T i_n(k T), so q_k / T = d i_n and its density is d^2 S(f).
# The parts are separated by device, in two .noise runs of the pump in the overlap at the idle state's
# bias: with its gates copying the idle instance's, noise included (total), and with them quiet (the
# sources' own noise). Total less own is what the gates carry. The sources' own noise is split over
# frequency: its floor over the band (at its top, far above the flicker corner) is the white part, and
# what lies above that floor is their flicker; so white is taken as large as the spectrum allows.

def pump_parts(f, window_a2_hz, own_a2_hz):
    """White density (A^2/Hz) and the slow part's density at f (A^2/Hz) of the pump's output current in
    the overlap, from the total (gates noisy) and the sources' own (gates quiet): white is the floor of
    their own; slow is their own above that floor plus the total less their own."""
    f = np.asarray(f, dtype=float)
    window = np.asarray(window_a2_hz, dtype=float)
    own = np.asarray(own_a2_hz, dtype=float)
    if f.ndim != 1 or f.size < 2 or window.shape != f.shape or own.shape != f.shape:
        raise ValueError("pump spectra must be 1-D and on the same frequencies")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise ValueError("frequencies must be positive, finite and increasing")
    if not (np.all(np.isfinite(window)) and np.all(np.isfinite(own))) or np.any(own <= 0):
        raise ValueError("pump noise must be finite and positive")
    gates = window - own
    if np.any(gates < -1e-3 * window):
        raise ValueError("the sources' own noise exceeds the total")
    white = float(np.min(own))
    return white, own - white + np.maximum(gates, 0.0)


def pump_source(f, white_a2_hz, slow_a2_hz, share):
    """The pump's noise source into the filter: d S_w white, d^2 S_slow(f) as a table (see above)."""
    f = np.asarray(f, dtype=float)
    slow = np.asarray(slow_a2_hz, dtype=float)
    if not (isinstance(share, (int, float)) and 0 < share <= 1):
        raise ValueError("the overlap share d must be in 0 < d <= 1, got %r" % (share,))
    if not (math.isfinite(white_a2_hz) and white_a2_hz >= 0):
        raise ValueError("white density must be finite and not negative")
    if f.ndim != 1 or f.size < 2 or slow.shape != f.shape:
        raise ValueError("slow density must be 1-D on the same frequencies, two or more")
    if not np.all(np.isfinite(slow)) or np.any(slow < 0):
        raise ValueError("slow density must be finite and not negative")
    # the table is read in log-log, so a zero stands as 1e-60 A^2/Hz
    return model.NoiseSource("pump", "pump", h0=share * white_a2_hz, table_hz=tuple(f),
                             table_psd=tuple(np.maximum(share ** 2 * slow, 1e-60)))


def edge_time_psd(sigma_s, edge_rate):
    """One-sided PSD of white jitter of sigma at edge_rate edges a second: 2 sigma^2 / rate."""
    if not (sigma_s >= 0 and edge_rate > 0):
        raise ValueError("jitter and edge rate must be positive")
    return 2 * sigma_s ** 2 / edge_rate


def oscillator_phase_noise(isf_phase, isf_rad_per_c, point_phase, white_a2_hz, baseband_a2_hz, flicker_a2,
                           baseband_sign):
    """Free-running phase noise of the tank, S_phi(f) = h2_phi / f^2 + h3_phi / f^3 (rad^2/Hz, one-sided).
    White noise at the carrier and its harmonics: the mean over the cycle of h(x)^2 S_w(x) / (2 pi)^2.
    Noise at low frequency, white and flicker, is one source (the tail's) whose share into the tank changes
    sign over the cycle: the mean of h(x) sign(x) sqrt(S(x)), squared, over (2 pi)^2."""
    isf_phase = np.asarray(isf_phase, dtype=float)
    order = np.argsort(isf_phase)
    phase = isf_phase[order]
    sensitivity = np.asarray(isf_rad_per_c, dtype=float)[order]
    if phase.size < 8 or np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 1:
        raise ValueError("need 8 or more distinct kick phases in 0 .. 1")
    if not np.all(np.isfinite(sensitivity)):
        raise ValueError("non-finite impulse sensitivity")
    point_phase = np.asarray(point_phase, dtype=float)
    spectra = [np.asarray(values, dtype=float) for values in (white_a2_hz, baseband_a2_hz, flicker_a2)]
    if point_phase.size < 4 or any(values.shape != point_phase.shape for values in spectra):
        raise ValueError("bias points and their noise must match")
    if any(np.any(values < 0) or not np.all(np.isfinite(values)) for values in spectra):
        raise ValueError("noise must be finite and not negative")
    white, baseband, flicker = spectra
    sign = np.sign(np.asarray(baseband_sign, dtype=float))
    if sign.shape != point_phase.shape or np.any(sign == 0):
        raise ValueError("every bias point needs the sign of its low-frequency share")
    h = np.interp(point_phase, phase, sensitivity, period=1.0)
    scale = (2 * math.pi) ** 2
    h2_phi = (float(np.mean(h ** 2 * white)) + float(np.mean(h * sign * np.sqrt(baseband))) ** 2) / scale
    h3_phi = float(np.mean(h * sign * np.sqrt(flicker))) ** 2 / scale
    return h2_phi, h3_phi


# OSCILLATOR RUNS

def _oscillator_setup(corner, band, vtune, coil, hold=None, control="", probe=False):
    kick_period = (KICK_CYCLES + 1 / KICKS) / F_VCO
    setup = corner.includes() + (".options klu\n" if hold is None else "")
    setup += ".param vdd_run=%g band_code=%d vtune_lock=%g supply_ac=%d\n" % (corner.vdd, band, vtune,
                                                                              0 if probe else 1)
    setup += ".param kick_current=%g kick_start=%g kick_edge=%g kick_width=%g kick_period=%g\n" % (
        KICK_CHARGE / (KICK_WIDTH + KICK_EDGE) if hold is None else 0.0, KICK_START, KICK_EDGE, KICK_WIDTH,
        kick_period)
    if coil:
        setup += "xcoil tp tn vss octant_coil\n"
    hold_text = ""
    if hold is not None:
        # ideal sources hold the tank and read the noise current into it (1 V/A, differential half)
        hold_text += "vhold_tp hold_tp 0 dc %g\nvsense_tp hold_tp tp 0\n" % hold["tp"]
        hold_text += "vhold_tn hold_tn 0 dc %g\nvsense_tn hold_tn tn 0\n" % hold["tn"]
        hold_text += "hsense_tp sense_mid 0 vsense_tp 0.5\nhsense_tn noise_out sense_mid vsense_tn -0.5\n"
        for number, node in enumerate(COUPLED):
            # 1 GH holds the bias point; it is open at every analysed frequency and resonates below 1 Hz
            hold_text += "vcoupled%d coupled%d 0 dc %g\nlcoupled%d coupled%d %s 1e9\n" % (
                number, number, hold[node], number, number, node)
        if probe:
            # a change of tail current: the low-frequency noise is almost all the tail's and its mirror's
            hold_text += "itail_probe 0 xvco.tail dc 0 ac 1\n"
    return setup + control, hold_text, kick_period


def oscillator_transient(corner, band, vtune):
    """The kicked transient: per kick its phase in the cycle and the phase advance per coulomb, the
    period, and the coupled nodes' voltages at BIAS_POINTS points of one cycle before the kicks."""
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    nodes = ["tp", "tn"] + COUPLED
    vectors = ["v(%s)" % node for node in nodes]
    kick_period = (KICK_CYCLES + 1 / KICKS) / F_VCO
    tstop = KICK_START + KICKS * kick_period + 0.5e-9
    control = (".control\nset num_threads=1\nset wr_singlescale\nsave %s\ntran 1p %g 0 %g\nwrdata %s %s\n"
               ".endc\n" % (" ".join(vectors), tstop, TRAN_STEP, "kicks.txt", " ".join(vectors)))
    setup, hold_text, _ = _oscillator_setup(corner, band, vtune, True, None, control)
    setup += ".ic v(tp)=%g v(tn)=%g\n" % (corner.vdd / 2 + 0.1, corner.vdd / 2 - 0.1)
    (folder / "oscillator_setup.spice").write_text(setup)
    (folder / "tank_hold.spice").write_text("\n")
    seconds = run(OSCILLATOR_DECK.read_text(), folder, "kicks")
    data = measure.read_wrdata(folder / "kicks.txt", vectors)
    time_axis = data["time"]
    difference = data["v(tp)"] - data["v(tn)"]
    edges = measure.crossings(time_axis, difference, 0.0, "rise")

    kick_centres = KICK_START + np.arange(KICKS) * kick_period + KICK_EDGE + KICK_WIDTH / 2
    delays, phases = [], []
    for centre in kick_centres:
        delay, place = phase_shift(edges, centre)
        delays.append(delay)
        phases.append(place)
    before = edges[(edges > KICK_START - 6e-9) & (edges < KICK_START - 1e-9)]
    period = float(np.mean(np.diff(before)))
    advance = -2 * math.pi * np.array(delays) / period / KICK_CHARGE

    # bias points: one cycle just before the first kick
    start = before[-2]
    points = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    bias = []
    for place in points:
        instant = start + place * period
        bias.append({node: float(np.interp(instant, time_axis, data["v(%s)" % node])) for node in nodes})
    swing = float(np.max(np.abs(difference[(time_axis > start) & (time_axis < start + period)])))
    return {"phase": np.array(phases), "advance_rad_per_c": advance, "period_s": period,
            "points": points, "bias": bias, "swing_v": swing, "seconds": seconds}


def tank_noise(corner, band, vtune, bias):
    """Differential noise current into the held tank at each bias point: white at 1.6 GHz (A^2/Hz, coil
    included), and at low frequency (devices only, FLICKER_BAND) its white part (A^2/Hz) and flicker
    coefficient (A^2)."""
    folder = corner.folder / "noise"
    white, baseband, flicker, seconds = [], [], [], 0.0
    for coil, name in ((True, "tank_white"), (False, "tank_flicker")):
        lines = [".control", "set num_threads=1", "set wr_singlescale"]
        for number, point in enumerate(bias):
            lines += ["alter vhold_tp dc = %.6g" % point["tp"], "alter vhold_tn dc = %.6g" % point["tn"]]
            lines += ["alter vcoupled%d dc = %.6g" % (index, point[node]) for index, node in enumerate(COUPLED)]
            if coil:
                lines.append("noise v(noise_out) vsup lin 2 %g %g" % (F_VCO * 0.99, F_VCO))
            else:
                lines.append("noise v(noise_out) vsup dec 4 %g %g" % FLICKER_BAND)
            lines += ["setplot noise%d" % (2 * number + 1),
                      "wrdata %s_%02d.txt onoise_spectrum" % (name, number)]
        lines.append(".endc")
        setup, hold_text, _ = _oscillator_setup(corner, band, vtune, coil, bias[0], "\n".join(lines) + "\n")
        (folder / "oscillator_setup.spice").write_text(setup)
        (folder / "tank_hold.spice").write_text(hold_text)
        seconds += run(OSCILLATOR_DECK.read_text(), folder, name)
        for number in range(len(bias)):
            data = measure.read_wrdata(folder / ("%s_%02d.txt" % (name, number)), ["onoise_spectrum"])
            psd = data["onoise_spectrum"] ** 2
            if coil:
                white.append(float(np.mean(psd)))
            else:
                floor, coefficient = fit_white_flicker(data["time"], psd)
                baseband.append(floor)
                flicker.append(coefficient)

    lines = [".control", "set num_threads=1"]
    for number, point in enumerate(bias):
        lines += ["alter vhold_tp dc = %.6g" % point["tp"], "alter vhold_tn dc = %.6g" % point["tn"]]
        lines += ["alter vcoupled%d dc = %.6g" % (index, point[node]) for index, node in enumerate(COUPLED)]
        lines += ["ac lin 1 %g %g" % (FLICKER_BAND[0] * 10, FLICKER_BAND[0] * 10),
                  "wrdata tank_sign_%02d.txt v(noise_out)" % number]
    lines.append(".endc")
    setup, hold_text, _ = _oscillator_setup(corner, band, vtune, False, bias[0], "\n".join(lines) + "\n", True)
    (folder / "oscillator_setup.spice").write_text(setup)
    (folder / "tank_hold.spice").write_text(hold_text)
    seconds += run(OSCILLATOR_DECK.read_text(), folder, "tank_sign")
    transfer = np.array([read_complex_point(folder / ("tank_sign_%02d.txt" % number))
                         for number in range(len(bias))])
    return np.array(white), np.array(baseband), np.array(flicker), transfer.real, seconds


# BLOCK RUNS

def ring_crossings(corner, ring_code):
    """The injected ring with its buffers and the CML divider, driven as in the ring bench: slews at the
    crossings and the voltages the block noise run holds."""
    folder = corner.folder / "noise"
    vectors = ["v(o2p)", "v(o2n)", "v(o3p)", "v(o3n)", "v(ph2)", "v(injp)", "v(injn)",
               "v(xdiv.clock_p)", "v(xdiv.clock_n)", "v(xdiv.master_p)", "v(xdiv.master_n)"]
    with trials.RingRun(corner, folder / "ring", name="ring") as rings:
        data = rings.injected(ring_code, F_OUT, RING_STOP, vectors)
        seconds = rings.session.seconds
    time_axis = data["time"]
    inside = (time_axis >= RING_WINDOW[0]) & (time_axis <= RING_WINDOW[1])

    def window(slews, times):
        keep = (times >= RING_WINDOW[0]) & (times <= RING_WINDOW[1])
        if not np.any(keep):
            raise SimulationError("no crossing inside the ring run's window")
        return slews[keep], times[keep]

    ring_slew, _ = window(*slew_at_crossings(time_axis, data["v(o3p)"] - data["v(o3n)"], 0.0))
    buffer_slew, _ = window(*slew_at_crossings(time_axis, data["v(ph2)"], corner.vdd / 2))
    divider_slew, divider_times = window(*slew_at_crossings(time_axis, data["v(injp)"] - data["v(injn)"], 0.0))
    instant = divider_times[-1]
    at = {name: float(np.interp(instant, time_axis, data["v(%s)" % name]))
          for name in ("xdiv.clock_p", "xdiv.clock_n", "xdiv.master_p", "xdiv.master_n")}
    return {
        "ring_slew": float(np.mean(ring_slew)),
        "buffer_slew": float(np.mean(buffer_slew)),
        "divider_slew": float(np.mean(divider_slew)),
        "ring_common": float(np.mean((data["v(o2p)"] + data["v(o2n)"])[inside]) / 2),
        "injection_common": float(np.mean((data["v(injp)"] + data["v(injn)"])[inside]) / 2),
        "clock_p": at["xdiv.clock_p"], "clock_n": at["xdiv.clock_n"],
        "master_common": (at["xdiv.master_p"] + at["xdiv.master_n"]) / 2,
        "seconds": seconds,
    }


BLOCK_OUTPUTS = [("reference", "v(ref_in)", EDGE_BAND),
                 ("divider", "v(div_outp,div_outn)", EDGE_BAND), ("ring", "v(o3p,o3n)", EDGE_BAND),
                 ("buffer", "v(ph0)", EDGE_BAND)]


def block_noise(corner, vtune, ring_code, held, tank_common):
    """.noise of each block at its held point (spectra as V^2/Hz) and the reference input's slew from a
    100 ps edge through 200 ohm."""
    folder = corner.folder / "noise"
    setup = corner.includes()
    values = {"vdd_run": corner.vdd, "vtune_lock": vtune, "tank_common": tank_common,
              "clock_p": held["clock_p"], "clock_n": held["clock_n"], "master_common": held["master_common"],
              "ring_common": held["ring_common"], "injection_common": held["injection_common"]}
    for bit, level in enumerate(trials.code_bits(ring_code, trials.RING_BITS, corner.vdd)):
        values["bit%d" % bit] = level
    setup += "".join(".param %s=%.9g\n" % item for item in values.items())
    lines = [".control", "set num_threads=1", "set wr_singlescale"]
    for number, (name, output, band) in enumerate(BLOCK_OUTPUTS):
        lines += ["noise %s vsup dec 10 %g %g" % (output, band[0], band[1]),
                  "setplot noise%d" % (2 * number + 1), "wrdata block_%s.txt onoise_spectrum" % name]
    lines += ["alter @vsup[acmag] = 0", "alter @vbuffer_p[acmag] = 0.5", "alter @vbuffer_n[acmag] = 0.5",
              "alter @vbuffer_n[acphase] = 180", "ac lin 1 %g %g" % (F_OUT, F_OUT),
              "wrdata buffer_gain.txt v(ph0)", ".endc"]
    setup += "\n".join(lines) + "\n"
    (folder / "block_noise_setup.spice").write_text(setup)
    seconds = run(BLOCK_DECK.read_text(), folder, "block_noise")
    spectra = {}
    for name, _, _ in BLOCK_OUTPUTS:
        data = measure.read_wrdata(folder / ("block_%s.txt" % name), ["onoise_spectrum"])
        spectra[name] = (data["time"], data["onoise_spectrum"] ** 2)
    # the reference edge in a deck of its own: in the block deck, with the drawn ring's extraction, its
    # transient stopped at ff on a time step too small (node ib_div, the divider held on its inductors)
    edge_setup = corner.includes() + ".param vdd_run=%.9g\n" % corner.vdd
    edge_setup += "\n".join([".control", "set num_threads=1", "set wr_singlescale", "tran 1p 2.5n 0 4p",
                             "wrdata reference_edge.txt v(ref_in)", ".endc"]) + "\n"
    (folder / "reference_edge_setup.spice").write_text(edge_setup)
    seconds += run(EDGE_DECK.read_text(), folder, "reference_edge")
    edge = measure.read_wrdata(folder / "reference_edge.txt", ["v(ref_in)"])
    slews, _ = slew_at_crossings(edge["time"], edge["v(ref_in)"], corner.vdd / 2)
    buffer_gain = abs(read_complex_point(folder / "buffer_gain.txt"))
    return spectra, float(slews[0]), buffer_gain, seconds


def pump_noise(corner, band, vtune):
    """.noise of the pump in the reset overlap at its idle state's bias, the output held at vtune (A^2/Hz):
    with its gates copying the idle instance's, noise included, and with them quiet."""
    folder = corner.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    setup = corner.includes() + ".param vdd_run=%.9g vtune_lock=%.9g\n" % (corner.vdd, vtune)
    setup += ".param icp_trim=%d\n" % rules.icp_trim(band)
    lines = [".control", "set num_threads=1", "set wr_singlescale"]
    for number, (name, output) in enumerate((("window", "v(window_noise)"), ("own", "v(quiet_noise)"))):
        lines += ["noise %s vsup dec 5 %g %g" % ((output,) + PUMP_BAND), "setplot noise%d" % (2 * number + 1),
                  "wrdata pump_%s.txt onoise_spectrum" % name]
    setup += "\n".join(lines + [".endc"]) + "\n"
    (folder / "pump_noise_setup.spice").write_text(setup)
    seconds = run(PUMP_DECK.read_text(), folder, "pump_noise")
    window, own = (measure.read_wrdata(folder / ("pump_%s.txt" % name), ["onoise_spectrum"])
                   for name in ("window", "own"))
    if not np.array_equal(window["time"], own["time"]):
        raise SimulationError("the pump's two noise runs are not on the same frequencies")
    return window["time"], window["onoise_spectrum"] ** 2, own["onoise_spectrum"] ** 2, seconds


def integrated_sigma(f, psd):
    """rms of a one-sided PSD over its frequencies."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(psd < 0) \
            or not np.all(np.isfinite(psd)):
        raise ValueError("noise spectrum must be finite, not negative, on increasing frequencies")
    return math.sqrt(float(np.trapezoid(psd, f)))


# SOURCES

def noise_sources(corner, loop, band, vtune, ring_code):
    """Every source of the model at this corner from its runs; returns the sources and a record of the
    figures behind them."""
    started = time.monotonic()
    isf = oscillator_transient(corner, band, vtune)
    white, baseband, flicker, sign, tank_seconds = tank_noise(corner, band, vtune, isf["bias"])
    h2_phi, h3_phi = oscillator_phase_noise(isf["phase"], isf["advance_rad_per_c"], isf["points"], white,
                                            baseband, flicker, sign)
    to_time = 1 / (2 * math.pi * F_VCO) ** 2

    held = ring_crossings(corner, ring_code)
    tank_common = float(np.mean([(point["tp"] + point["tn"]) / 2 for point in isf["bias"]]))
    spectra, reference_slew, buffer_gain, block_seconds = block_noise(corner, vtune, ring_code, held,
                                                                      tank_common)

    share = loop.reset_delay_s * loop.f_ref
    pump_f, window_psd, own_psd, pump_seconds = pump_noise(corner, band, vtune)
    pump_white, pump_slow = pump_parts(pump_f, window_psd, own_psd)
    pump = pump_source(pump_f, pump_white, pump_slow, share)
    sigma = {
        "reference": integrated_sigma(*spectra["reference"]) / reference_slew,
        "divider": integrated_sigma(*spectra["divider"]) / held["divider_slew"],
        "ring": math.sqrt(RING_CELLS) * integrated_sigma(*spectra["ring"]) / held["ring_slew"],
        # The buffer's output noise is referred to its input by its gain at 800 MHz and set against the
        # ring's slew: taken at its output, the gain of the inverters held at their threshold would count
        # their own low-frequency noise many times over.
        "buffer": integrated_sigma(*spectra["buffer"]) / buffer_gain / held["ring_slew"],
    }
    thermal = 4 * model.BOLTZMANN * (corner.temp + 273.15) * loop.r_ohm
    sources = [
        model.NoiseSource("oscillator", "oscillator", h2=h2_phi * to_time, h3=h3_phi * to_time),
        pump,
        model.NoiseSource("loop resistor", "resistor", h0=thermal),
        model.NoiseSource("reference input", "reference", h0=edge_time_psd(sigma["reference"], F_REF)),
        # the feedback divider's c2c is the phase buffer's cell; one edge in 16 makes the feedback edge
        model.NoiseSource("feedback divider", "reference", h0=edge_time_psd(sigma["buffer"], F_REF)),
        model.NoiseSource("CML divider", "oscillator", h0=edge_time_psd(sigma["divider"], F_OUT)),
        model.NoiseSource("ring", "output", h0=edge_time_psd(sigma["ring"], F_OUT)),
        model.NoiseSource("phase buffer", "output", h0=edge_time_psd(sigma["buffer"], F_OUT)),
    ]
    record = {
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(isf["advance_rad_per_c"] ** 2))),
        "isf_mean_rad_per_c": float(np.mean(isf["advance_rad_per_c"])),
        "tank_swing_v": isf["swing_v"],
        "oscillator_period_s": isf["period_s"],
        "tank_white_a2_hz": float(np.mean(white)),
        "tank_baseband_a2_hz": float(np.mean(baseband)),
        "tank_flicker_a2": float(np.mean(flicker)),
        "pump_window_a2_hz_at_1mhz": float(np.interp(1e6, pump_f, window_psd)),
        "pump_own_a2_hz_at_1mhz": float(np.interp(1e6, pump_f, own_psd)),
        "pump_white_a2_hz": pump_white,
        "pump_slow_a2_hz_at_10khz": float(pump_slow[0]),
        "pump_slow_a2_hz_at_1mhz": float(np.interp(1e6, pump_f, pump_slow)),
        "pump_into_filter_a2_hz_at_1mhz": float(pump.psd(1e6)),
        "buffer_gain_800mhz": buffer_gain,
        "pump_share": share,
        "sigma_reference_s": sigma["reference"],
        "sigma_divider_s": sigma["divider"],
        "sigma_ring_s": sigma["ring"],
        "sigma_buffer_s": sigma["buffer"],
        "simulation_s": isf["seconds"] + tank_seconds + held["seconds"] + block_seconds + pump_seconds,
        "wall_s": time.monotonic() - started,
        "isf": isf,
    }
    return sources, record


def write_phase_noise(path, f, levels):
    names = list(levels)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + names)
        for index, frequency in enumerate(f):
            writer.writerow(["%.6e" % frequency] + ["%.3f" % levels[name][index] for name in names])


SOURCES = ("octant", "benches", "blocks", "signoff")   # what a run's figures come from; not its docs


def source_commit():
    """The commit the run's sources come from, marked when they have changes."""
    def git(*args):
        return subprocess.run(["git", "-C", str(ROOT)] + list(args), capture_output=True, text=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip() or "unknown"
    changed = git("status", "--porcelain", "--", *SOURCES).strip()
    return commit + (" with uncommitted changes" if changed else "")


def report(corner, loop, sources, record):
    """Phase noise at 800 MHz by source, written beside the run with the commit it ran on, and the
    integrated jitter."""
    f = np.logspace(3, 9, 601)
    levels = model.phase_noise_by_source(loop, sources, f)
    write_phase_noise(corner.folder / "phase_noise.csv", f, levels)
    (corner.folder / "phase_noise_commit.txt").write_text(source_commit() + "\n")
    jitter = model.jitter_breakdown(loop, sources)
    print("phase noise and jitter below: %s" % ESTIMATE)
    at_1m = int(np.argmin(abs(f - 1e6)))
    for name in levels:
        print("%-18s %7.1f dBc/Hz at 1 MHz, %.3f ps rms 10 kHz to 100 MHz"
              % (name, levels[name][at_1m], jitter[name] * 1e12))
    free = model.ssb_from_time_psd(sources[0].psd(1e6), F_VCO)
    print("oscillator free running: %.1f dBc/Hz at 1 MHz from 1.6 GHz" % free)
    for name, value in record.items():
        if name != "isf":
            print("%s = %.4g" % (name, value))
    return jitter["total"]


def estimate(corner, loop, band, vtune, ring_code):
    """The noise runs at this corner and the model's figures: jitter_ps, bw_mhz and the record behind
    them; writes phase_noise.csv into the corner's run folder."""
    sources, record = noise_sources(corner, loop, band, vtune, ring_code)
    total = report(corner, loop, sources, record)
    return {"jitter_ps": total * 1e12, "bw_mhz": model.bandwidth_hz(loop) / 1e6, "sources": sources,
            **{name: value for name, value in record.items() if name != "isf"}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.noise")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vtune", type=float, required=True)
    parser.add_argument("--ring-code", type=int, required=True)
    parser.add_argument("--icp", type=float, required=True)
    parser.add_argument("--kvco", type=float, required=True)
    parser.add_argument("--r", type=float, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True, help="ripple capacitor plus the vtune capacitance")
    parser.add_argument("--reset-delay", type=float, required=True)
    args = parser.parse_args(argv)
    corner = Corner()
    loop = model.LoopParameters(icp_a=args.icp, kvco_hz_per_v=args.kvco, r_ohm=args.r, c1_f=args.c1,
                                c2_f=args.c2, reset_delay_s=args.reset_delay)
    figures = estimate(corner, loop, args.band, args.vtune, args.ring_code)
    print("bw_mhz = %.4f" % figures["bw_mhz"])
    print("jitter_ps = %.4f" % figures["jitter_ps"])
    return 0


if __name__ == "__main__":
    trials.run_bench("noise", main)
