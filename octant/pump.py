import math

import numpy as np
from scipy.optimize import least_squares

from octant import measure, rules
from octant.spice import ROOT, Session, SimulationError, run

F_REF = 50e6
T_REF = 1 / F_REF
HEADROOM = 0.3
SWEEP_POINTS = 13
PULSE_ON = 1e-9
PULSE_WIDTHS = (0.3e-9, 0.6e-9)
PULSE_EDGE = 50e-12
PULSE_SETTLE = 0.4e-9
PULSE_STEP = 2e-12
IDLE_WINDOW = (0.3e-9, 0.9e-9)
IDLE_GUARD = 0.05e-9
EDGE_AT = 15e-9
PFD_STOP = EDGE_AT + T_REF + 3e-9
PFD_STEP = 2e-12
LOCK_PERIODS = 6
LOCK_LAST = 2
LOCK_STEP = 5e-12
OFFSET_TRIALS = 6              # the charge scatter at ff (0.02 fC) can take a fifth step
OFFSET_TOLERANCE = 0.1e-12      # 0.025 fC at 250 uA: about the charge ripple of one trial at ff
FILTER_BAND = (1e3, 3e9)
VARACTOR_CURRENT = 5e-6
VARACTOR_SETTLE = 40e-9
VARACTOR_SPAN = 15e-9
VARACTOR_STEP = 12e-12
# The charge curve: edge errors the 200 ps step response goes through, both signs, denser near zero.
CHARGE_ERRORS = tuple(sign * width * 1e-12 for width in (250, 170, 120, 80, 55, 35, 20, 10, 5)
                      for sign in (-1, 1)) + (0.0,)
# The linear model needs only the curve's slope about its zero (SLOPE_SPAN): the gain bench runs the 11 of
# the 19 above that lie within 55 ps. charge_figures takes the zero between the two points that straddle
# it and the slope over the points within SLOPE_SPAN of it, and returns only when the 11 cross zero, so
# the zero lies inside +/-55 ps; the points left out, 80 ps out or more, then lie over 25 ps from it, and
# the zero and the slope are those the 19 give. A zero beyond that stops the bench (no crossing).
SLOPE_ERRORS = tuple(error for error in CHARGE_ERRORS if abs(error) <= 55e-12)
CHARGE_PRIME = 2e-9            # the pair at the static offset
# From it to the pair under test a reference period, as in lock: at ff a gap of 5 ns added 2.6 fC to every
# pulse (0.03 fC at tt). A step of 5 ps read within 0.02 fC of 2.5 ps, 10 ps up to 0.13 fC off (scratch
# runs at tt and ff, commits 465b942 and c022455).
CHARGE_GAP = T_REF
CHARGE_WINDOW = (2e-9, 8e-9)   # the charge read from before to after the edge under test
CHARGE_IDLE = 1e-9             # the idle current from the first part of the window
CHARGE_STEP = 5e-12
CHARGE_PLACE = 1e-9            # the placing run past the first pair: both edges come within 0.2 ns
CHARGE_EDGE = 100e-12
CLOCK_EDGE = 60e-12
SLOPE_SPAN = 25e-12            # the small-signal slope from the points this near the curve's zero
DECKS = {name: ROOT / "benches" / ("%s.sp" % name)
         for name in ("pump", "pfd", "offset", "filter", "varactor", "charge")}


def _setup(corner, name, folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    text = corner.includes() + ".options klu\n" + body
    (folder / ("%s_setup.spice" % name)).write_text(text)


def _control(analysis, vectors, output, prelude=""):
    names = " ".join(vectors)
    return (".control\nset num_threads=1\nset wr_singlescale\n%ssave %s\n%s\nwrdata %s %s\n.endc\n"
            % (prelude, names, analysis, output, names))


# MEASUREMENTS ON WAVEFORMS

def match_pct(up, down):
    """Worst |UP/DN - 1| over a curve, in percent; both currents as positive magnitudes."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.ndim != 1 or up.shape != down.shape or up.size == 0:
        raise ValueError("UP and DN curves differ in shape or are empty: %s %s" % (up.shape, down.shape))
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("non-finite current in the pump curve")
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("a pump current is not positive: a source is off or reversed")
    return float(np.max(np.abs(up / down - 1.0))) * 100.0


def value_at(x, y, point):
    """y at point by linear interpolation inside a rising x; outside it raises."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.any(np.diff(x) <= 0):
        raise ValueError("curve needs at least 2 points on a rising axis")
    if not x[0] <= point <= x[-1]:
        raise ValueError("%g outside the curve's %g .. %g" % (point, x[0], x[-1]))
    return float(np.interp(point, x, y))


def pulse_width(t, v, level, t_start, t_stop):
    """Mean width of the high pulses that rise inside the window, each to its next fall."""
    t, v = measure._check_trace(t, v)
    measure._check_window(t, t_start, t_stop)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if rises.size == 0:
        raise ValueError("no rising edge in %g .. %g" % (t_start, t_stop))
    index = np.searchsorted(falls, rises, side="right")
    if np.any(index >= falls.size):
        raise ValueError("a pulse rising at %g s does not fall in the trace" % rises[-1])
    return float(np.mean(falls[index] - rises))


def whole_periods(t, start, period, count):
    """Window of count whole periods ending at the last period boundary inside the trace."""
    t = np.asarray(t, dtype=float)
    if not (period > 0 and count >= 1 and count == int(count)):
        raise ValueError("period must be positive and count a whole number of periods")
    available = math.floor((t[-1] - start) / period + 1e-9)
    if available < count:
        raise ValueError("only %d whole periods after %g s, need %d" % (available, start, count))
    stop = start + available * period
    return stop - count * period, stop


def fourier_amplitude(t, v, frequency, t_start, t_stop, points_per_period=4096):
    """Amplitude of the component at frequency over a window of whole periods; the trace is put on a
    uniform grid first, so the uneven time steps of a transient do not weight it."""
    t, v = measure._check_trace(t, v)
    measure._check_window(t, t_start, t_stop)
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    periods = (t_stop - t_start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError("window holds %.6f periods, not a whole number" % periods)
    samples = int(round(periods)) * points_per_period
    grid = t_start + np.arange(samples) * (t_stop - t_start) / samples
    values = np.interp(grid, t, v)
    phasor = 2.0 * np.mean(values * np.exp(-2j * np.pi * frequency * (grid - t_start)))
    return float(abs(phasor))


def spur_dbc(kvco, amplitude, f_ref=F_REF):
    """Reference sideband at 800 MHz: narrowband FM of the 1.6 GHz oscillator by a vtune component of
    amplitude volts at f_ref gives beta = Kvco A / f_ref and sidebands of beta / 2; the divide by 2
    halves beta, so spur = 20 log10(Kvco A / (4 f_ref))."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("f_ref", f_ref)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError("%s must be finite and positive, not %r" % (name, value))
    return 20.0 * math.log10(kvco * amplitude / (4.0 * f_ref))


def net_charge(t, i, t_start, t_stop):
    """Charge of a current over a window, trapezoidal on the trace's own steps."""
    t, i = measure._check_trace(t, i)
    measure._check_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, i)], i[inside], [np.interp(t_stop, t, i)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def slope(t, v, t_start, t_stop):
    """Least-squares slope of v over a window, on a uniform grid."""
    t, v = measure._check_trace(t, v)
    measure._check_window(t, t_start, t_stop)
    grid = np.linspace(t_start, t_stop, 2001)
    return float(np.polyfit(grid - t_start, np.interp(grid, t, v), 1)[0])


def rc_admittance(frequency, r_ohm, c1_f, c2_f, g_s=0.0):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return g_s + s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(frequency, impedance):
    """R, C1 and C2 of a series R-C1 beside C2 from its impedance; a small shunt conductance is
    fitted too and dropped."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 10:
        raise ValueError("impedance curve needs at least 10 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise ValueError("non-finite or zero impedance")
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency
    c_total = admittance[0].imag / omega[0]
    c_high = admittance[-1].imag / omega[-1]
    if not (c_total > c_high > 0):
        raise ValueError("impedance is not that of an RC filter: %g F low, %g F high" % (c_total, c_high))
    c1_guess = c_total - c_high
    peak = np.argmax(admittance.real)
    r_guess = 1 / (omega[peak] * c1_guess) if admittance.real[peak] > 0 else 1e4

    def residual(log_values):
        model = rc_admittance(frequency, *np.exp(log_values[:3]), g_s=log_values[3] * 1e-9)
        error = (model - admittance) / abs(admittance)
        return np.concatenate((error.real, error.imag))

    start = np.array([math.log(r_guess), math.log(c1_guess), math.log(c_high), 0.0])
    result = least_squares(residual, start, x_scale=[1, 1, 1, 1], xtol=1e-12, ftol=1e-12)
    r_ohm, c1_f, c2_f = (float(value) for value in np.exp(result.x[:3]))
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.02:
        raise ValueError("RC fit misses the impedance by %.2f %% somewhere" % (100 * worst))
    return {"r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f, "fit_err_pct": 100 * worst}


# PUMP

def pulse_current(t, i, t_on, width, settle=PULSE_SETTLE):
    """Charge of one pulse above the idle current, over a window that ends settle after it."""
    t, i = measure._check_trace(t, i)
    idle = net_charge(t, i, IDLE_WINDOW[0], IDLE_WINDOW[1]) / (IDLE_WINDOW[1] - IDLE_WINDOW[0])
    start, stop = t_on - IDLE_GUARD, t_on + width + settle
    return net_charge(t, i, start, stop) - idle * (stop - start)


def trim_param(band):
    """The setup line that steps the pump's current for a band (octant_bias's icp_trim pins)."""
    return ".param icp_trim=%d\n" % rules.icp_trim(band)


def pump_currents(corner, band):
    """UP alone, then DN alone, switched on from the idle state, the output held across the compliance
    range, the pump current stepped for the band: each source's current as the charge of a long pulse
    less a short one over their difference in width, Icp at vmid (mean of UP and DN) and the worst
    UP/DN match."""
    folder = corner.folder / "pump"
    vdd = corner.vdd
    vout = np.linspace(HEADROOM, vdd - HEADROOM, SWEEP_POINTS)
    stop = PULSE_ON + PULSE_WIDTHS[1] + PULSE_SETTLE + 0.1e-9
    lines = [".control", "set num_threads=1", "set wr_singlescale", "save i(vout) v(vmid)"]
    runs = []
    for source, true_gate, complement in (("up", "vup", "vupb"), ("dn", "vdn", "vdnb")):
        for width in PULSE_WIDTHS:
            on, off = PULSE_ON, PULSE_ON + width
            lines.append("alter @%s[pwl] = [ 0 0 %g 0 %g %g %g %g %g 0 ]"
                         % (true_gate, on, on + PULSE_EDGE, vdd, off, vdd, off + PULSE_EDGE))
            lines.append("alter @%s[pwl] = [ 0 %g %g %g %g 0 %g 0 %g %g ]"
                         % (complement, vdd, on, vdd, on + PULSE_EDGE, off, off + PULSE_EDGE, vdd))
            for index, level in enumerate(vout):
                name = "%s_%03d_%02d.txt" % (source, round(width * 1e12), index)
                lines += ["alter vout dc=%.6g" % level, "tran 1p %g 0 %g" % (stop, PULSE_STEP),
                          "wrdata %s i(vout) v(vmid)" % name, "destroy all"]
                runs.append((source, width, index, name))
        # this source back to idle before the other one's runs
        lines.append("alter @%s[pwl] = [ 0 0 1 0 ]" % true_gate)
        lines.append("alter @%s[pwl] = [ 0 %g 1 %g ]" % (complement, vdd, vdd))
    lines.append(".endc")
    _setup(corner, "pump", folder, ".param vdd_run=%g\n" % vdd + trim_param(band) + "\n".join(lines) + "\n")
    run(DECKS["pump"].read_text(), folder, "pump")

    charges = {}
    vmid = []
    for source, width, index, name in runs:
        data = measure.read_wrdata(folder / name, ["iout", "vmid"])
        charges[source, width, index] = pulse_current(data["time"], data["iout"], PULSE_ON, width)
        vmid.append(float(np.mean(data["vmid"])))
    span = PULSE_WIDTHS[1] - PULSE_WIDTHS[0]
    # i(vout) is positive into the held node's source: UP pushes into it, DN pulls out
    up_a = np.array([charges["up", PULSE_WIDTHS[1], n] - charges["up", PULSE_WIDTHS[0], n]
                     for n in range(SWEEP_POINTS)]) / span
    down_a = -np.array([charges["dn", PULSE_WIDTHS[1], n] - charges["dn", PULSE_WIDTHS[0], n]
                        for n in range(SWEEP_POINTS)]) / span
    vmid_v = float(np.mean(vmid))
    icp = 0.5 * (value_at(vout, up_a, vmid_v) + value_at(vout, down_a, vmid_v))
    return {"vout_v": vout, "up_a": up_a, "dn_a": down_a, "vmid_v": vmid_v, "icp_a": icp,
            "match_pct": match_pct(up_a, down_a)}


def pfd_reset_delay(corner, band, vtune=None):
    """Reference and feedback rising together through 200 ohm with 100 ps edges: the widths of the UP
    and DN pulses, the PFD loaded by the pump (stepped for the band) and filter."""
    folder = corner.folder / "pfd"
    vtune = corner.vdd / 2 if vtune is None else vtune
    vectors = ["v(up)", "v(dn)"]
    body = ".param vdd_run=%g t_edge=%g vtune0=%g\n" % (corner.vdd, EDGE_AT, vtune) + trim_param(band)
    body += _control("tran 1p %g 0 %g" % (PFD_STOP, PFD_STEP), vectors, "pfd.txt")
    _setup(corner, "pfd", folder, body)
    run(DECKS["pfd"].read_text(), folder, "pfd")
    data = measure.read_wrdata(folder / "pfd.txt", ["up", "dn"])
    level = corner.vdd / 2
    window = (EDGE_AT + T_REF - T_REF / 4, PFD_STOP - 1e-9)
    up_s = pulse_width(data["time"], data["up"], level, *window)
    down_s = pulse_width(data["time"], data["dn"], level, *window)
    return {"up_width_s": up_s, "dn_width_s": down_s, "reset_delay_s": 0.5 * (up_s + down_s)}


# LOCK

def lock_trial(corner, band, fb_delay, vtune, name, c_vtune_f):
    """PFD, pump (stepped for the band) and filter, with the oscillator's load c_vtune_f on vtune, the
    feedback clock moved by fb_delay: the edge offset, the net charge a period and vtune over the last
    whole reference periods."""
    folder = corner.folder / "offset"
    vectors = ["v(ref)", "v(fb)", "i(vsense)", "v(vtune)"]
    stop = EDGE_AT + LOCK_PERIODS * T_REF - T_REF / 2 + 0.1e-9
    body = (".param vdd_run=%g t_edge=%g fb_delay=%.6g vtune0=%g c_vtune=%.6g\n"
            % (corner.vdd, EDGE_AT, fb_delay, vtune, c_vtune_f))
    body += trim_param(band)
    body += _control("tran 1p %g 0 %g" % (stop, LOCK_STEP), vectors, "%s.txt" % name)
    _setup(corner, "offset", folder, body)
    run(DECKS["offset"].read_text(), folder, name)
    data = measure.read_wrdata(folder / ("%s.txt" % name), ["ref", "fb", "i", "vtune"])
    time_axis = data["time"]
    level = corner.vdd / 2
    # whole periods that start half a period before a reference edge, away from the pulses
    start, stop = whole_periods(time_axis, EDGE_AT - T_REF / 2, T_REF, LOCK_LAST)
    ref = measure.crossings(time_axis, data["ref"], level, "rise")
    fb = measure.crossings(time_axis, data["fb"], level, "rise")
    ref = ref[(ref > start) & (ref < stop)]
    if ref.size != LOCK_LAST or fb.size == 0:
        raise SimulationError("%s: %d reference and %d feedback edges in the last periods"
                              % (name, ref.size, fb.size))
    _, errors = measure.edge_errors(ref, fb)
    inside = (time_axis > start) & (time_axis < stop)
    window_time = np.concatenate(([start], time_axis[inside], [stop]))
    return {"offset_s": float(np.mean(errors)),
            "charge_c": net_charge(time_axis, data["i"], start, stop) / LOCK_LAST,
            "window": (start, stop),
            "time": window_time, "vtune": np.interp(window_time, time_axis, data["vtune"])}


def static_offset(corner, band, c_vtune_f, vtune=None, trials=OFFSET_TRIALS):
    """The feedback delay at which the pump's net charge a reference period is zero, by a secant
    search of at most trials runs: the edge offset there (reference minus feedback, positive when
    the reference is late) and vtune over the last whole periods. c_vtune_f is the oscillator's load
    on vtune (vtune_capacitance): with an explicit C2 of 0.1 pF it is most of the node's capacitance,
    and the pump's pulses move the node several times as far without it."""
    c_vtune_f = float(c_vtune_f)
    if not 0 < c_vtune_f < 1e-10:
        raise ValueError("the oscillator's load on vtune must be a capacitance above zero, not %r" % c_vtune_f)
    vtune = corner.vdd / 2 if vtune is None else vtune
    delay = 0.0
    first = lock_trial(corner, band, delay, vtune, "lock01", c_vtune_f)
    if abs(first["offset_s"]) > T_REF / 4:
        raise SimulationError("the feedback stage rose %.3f ns off the reference edge: wrong clock edge"
                              % (-first["offset_s"] * 1e9))
    # second trial with the edges aligned at mid-supply, then secant steps on the net charge
    points = [(delay, first)]
    next_delay = delay + first["offset_s"]
    for count in range(2, trials + 1):
        trial = lock_trial(corner, band, next_delay, vtune, "lock%02d" % count, c_vtune_f)
        points.append((next_delay, trial))
        print("lock trial %d: feedback clock %+.3f ps, offset %+.3f ps, net charge %+.4f fC a period"
              % (count, next_delay * 1e12, trial["offset_s"] * 1e12, trial["charge_c"] * 1e15))
        # the step takes the charge's slope against the delay fitted over every trial so far: between
        # two trials 0.1 ps apart the charge's own ripple (0.02 fC at ff) can turn a two-point secant
        delays = np.array([point[0] for point in points])
        charges = np.array([point[1]["charge_c"] for point in points])
        if np.ptp(charges) == 0:
            raise SimulationError("net charge does not move with the feedback delay")
        slope = float(np.polyfit(delays, charges, 1)[0])
        if slope == 0 or not np.isfinite(slope):
            raise SimulationError("net charge does not move with the feedback delay")
        d1, p1 = points[-1]
        step = -p1["charge_c"] / slope
        if abs(step) < OFFSET_TOLERANCE:
            break
        next_delay = d1 + step
    else:
        raise SimulationError("no zero of the net charge within %d trials (last step %.3f ps)"
                              % (trials, step * 1e12))
    best = points[-1][1]
    slope_c_per_s = _charge_slope(points)
    return {"offset_s": best["offset_s"], "charge_c": best["charge_c"],
            "residual_s": best["charge_c"] / slope_c_per_s, "trials": len(points),
            "window": best["window"], "time": best["time"], "vtune": best["vtune"]}


def _charge_slope(points):
    offsets = np.array([point[1]["offset_s"] for point in points])
    charges = np.array([point[1]["charge_c"] for point in points])
    if np.ptp(offsets) <= 0:
        raise SimulationError("the feedback delay did not move the edge offset")
    return float(np.polyfit(offsets, charges, 1)[0])


# CHARGE A CYCLE

def charge_figures(errors, charges, icp_a, span=SLOPE_SPAN):
    """Figures of a charge curve (net charge a cycle against the edge error, reference minus feedback):
    its zero, the small-signal slope as a current (-dQ/de by least squares over the points within span
    of the zero) against Icp, and the mean current of the widest pulse each way beyond the zero."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 5:
        raise ValueError("charge curve needs 5 or more points, errors and charges of one shape")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("non-finite point in the charge curve")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("charge curve errors are not increasing")
    if np.any(np.diff(charges) >= 0):
        raise ValueError("charge curve does not fall as the edge error grows: UP and DN reversed or a "
                         "pulse missed")
    if not charges[0] > 0 > charges[-1]:
        raise ValueError("charge curve does not cross zero")
    if not icp_a > 0:
        raise ValueError("Icp must be positive, not %r" % icp_a)
    zero = float(np.interp(0.0, charges[::-1], errors[::-1]))
    near = np.abs(errors - zero) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError("fewer than 3 points within %g s of the curve's zero" % span)
    slope_a = -float(np.polyfit(errors[near] - zero, charges[near], 1)[0])
    return {"zero_s": zero, "slope_a": slope_a, "slope_ratio": slope_a / icp_a,
            "up_wide_a": float(charges[0] / (zero - errors[0])),
            "dn_wide_a": float(-charges[-1] / (errors[-1] - zero))}


def _charge_edges(vdd, ref_edges, clock_edges):
    """PWL vectors of the reference (rising edges, each high a quarter of the gap) and of the feedback
    stage's clock (rising edges, each high an eighth of the gap)."""
    def pulses(edges, rise, high):
        points = [0.0, 0.0]
        for edge in edges:
            points += [edge, 0.0, edge + rise, vdd, edge + high, vdd, edge + high + rise, 0.0]
        return "[ %s ]" % " ".join("%.6g" % value for value in points)

    return ("alter @vrefsrc[pwl] = %s" % pulses(ref_edges, CHARGE_EDGE, CHARGE_GAP / 4),
            "alter @vclksrc[pwl] = %s" % pulses(clock_edges, CLOCK_EDGE, CHARGE_GAP / 8))


def charge_curve(corner, band, vtune, offset_s=0.0, icp_a=None, errors=CHARGE_ERRORS):
    """The pump's net charge into vtune, held at the locked vtune, over one reference cycle against the
    edge error, with the PFD driving the pump (stepped for the band) as in the loop: a pair of edges at the static offset, then
    a reference period on one pair at the error under test, so each pulse starts from the idle state.
    One ngspice session; the first run places the clock so that its pair sits at offset_s.
    Returns the measured errors (rising), the charges a cycle and, with icp_a, charge_figures."""
    folder = corner.folder / "charge"
    vdd = corner.vdd
    level = vdd / 2
    t_test = CHARGE_PRIME + CHARGE_GAP
    stop = t_test + CHARGE_WINDOW[1] + 0.1e-9
    vectors = ["v(ref)", "v(fb)", "i(vsense)"]
    setup = corner.includes() + ".options klu\n.param vdd_run=%g vtune0=%g\n" % (vdd, vtune) + trim_param(band)

    def trial(clock_shift, test_shift, name):
        """The pair at the offset with the clock clock_shift after the reference, the pair under test with
        it test_shift after; the two measured errors and the charge a cycle."""
        ref_edges = (CHARGE_PRIME, t_test)
        clock_edges = (CHARGE_PRIME + clock_shift, CHARGE_PRIME + clock_shift + CHARGE_GAP / 2,
                       t_test + test_shift)
        session.command(*_charge_edges(vdd, ref_edges, clock_edges))
        session.command("tran 1p %g 0 %g" % (stop, CHARGE_STEP), "set wr_singlescale",
                        "wrdata %s %s" % (name, " ".join(vectors)), "destroy all")
        data = measure.read_wrdata(folder / name, vectors)
        time_axis = data["time"]
        ref = measure.crossings(time_axis, data["v(ref)"], level, "rise")
        fb = measure.crossings(time_axis, data["v(fb)"], level, "rise")
        if ref.size != 2 or fb.size != 2:
            raise SimulationError("%s: %d reference and %d feedback edges, not 2 and 2" % (name, ref.size, fb.size))
        start, end = t_test - CHARGE_WINDOW[0], t_test + CHARGE_WINDOW[1]
        idle = net_charge(time_axis, data["i(vsense)"], start, start + CHARGE_IDLE) / CHARGE_IDLE
        charge = net_charge(time_axis, data["i(vsense)"], start, end) + idle * (T_REF - (end - start))
        return ref - fb, charge

    def place(name):
        """The first pair alone, with the clock at the reference's edge: its error, which places the
        clock. The run stops CHARGE_PLACE after the pair, so it is the first part of a whole trial."""
        session.command(*_charge_edges(vdd, (CHARGE_PRIME, t_test), (CHARGE_PRIME, CHARGE_PRIME + CHARGE_GAP / 2,
                                                                      t_test)))
        session.command("tran 1p %g 0 %g" % (CHARGE_PRIME + CHARGE_PLACE, CHARGE_STEP), "set wr_singlescale",
                        "wrdata %s %s" % (name, " ".join(vectors)), "destroy all")
        data = measure.read_wrdata(folder / name, vectors)
        ref = measure.crossings(data["time"], data["v(ref)"], level, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], level, "rise")
        if ref.size != 1 or fb.size != 1:
            raise SimulationError("%s: %d reference and %d feedback edges, not 1 and 1" % (name, ref.size, fb.size))
        return float(ref[0] - fb[0])

    with Session(folder, "charge", DECKS["charge"], ("charge_setup.spice", setup)) as session:
        session.command("save %s" % " ".join(vectors))
        first = place("charge_place.txt")
        placed = first - offset_s
        points = []
        for index, error in enumerate(errors):
            (prime, measured), charge = trial(placed, placed - error, "charge_%02d.txt" % index)
            if abs(prime - offset_s) > 1e-12:
                raise SimulationError("the first pair sits at %.2f ps, not at the offset %.2f ps"
                                      % (prime * 1e12, offset_s * 1e12))
            points.append((measured, charge))
    points.sort()
    result = {"errors_s": np.array([point[0] for point in points]),
              "charges_c": np.array([point[1] for point in points]), "seconds": session.seconds}
    with open(corner.folder / "charge_curve.csv", "w") as handle:
        handle.write("edge_error_s,charge_c\n")
        handle.writelines("%.6e,%.6e\n" % point for point in points)
    if icp_a is not None:
        result.update(charge_figures(result["errors_s"], result["charges_c"], icp_a))
    return result


# FILTER

def filter_values(corner):
    """R, C1 and C2 of octant_lf at the corner, fitted to its impedance from an AC run."""
    folder = corner.folder / "filter"
    analysis = "ac dec 20 %g %g\nlet zr = real(v(vtune))\nlet zi = imag(v(vtune))" % FILTER_BAND
    control = (".control\nset num_threads=1\nset wr_singlescale\n%s\nwrdata filter.txt zr zi\n.endc\n"
               % analysis)
    _setup(corner, "filter", folder, ".param vdd_run=%g\n" % corner.vdd + control)
    run(DECKS["filter"].read_text(), folder, "filter")
    data = measure.read_wrdata(folder / "filter.txt", ["zr", "zi"])
    band = data["time"] <= 1e9
    return fit_filter(data["time"][band], data["zr"][band] + 1j * data["zi"][band])


def vtune_capacitance(corner, band, vtune):
    """Capacitance the running oscillator puts on vtune at a band and vtune: a known current in, then
    out, with the filter removed; C = 2 I / (rising slope - falling slope)."""
    folder = corner.folder / "varactor"
    t_up = VARACTOR_SETTLE
    t_down = t_up + VARACTOR_SPAN
    stop = t_down + VARACTOR_SPAN
    body = (".param vdd_run=%g band_code=%d vtune0=%g t_up=%g t_down=%g i_probe=%g\n"
            % (corner.vdd, band, vtune, t_up, t_down, VARACTOR_CURRENT))
    body += _control("tran 1p %g 0 %g" % (stop, VARACTOR_STEP), ["v(vtune)", "v(tp)", "v(tn)"],
                     "varactor.txt")
    _setup(corner, "varactor", folder, body)
    run(DECKS["varactor"].read_text(), folder, "varactor")
    data = measure.read_wrdata(folder / "varactor.txt", ["vtune", "tp", "tn"])
    time_axis = data["time"]
    swing = data["tp"] - data["tn"]
    measure.frequency(time_axis, swing, 0.0, t_up, stop)
    guard = 1e-9
    rising = slope(time_axis, data["vtune"], t_up + guard, t_down)
    falling = slope(time_axis, data["vtune"], t_down + guard, stop)
    if not rising > falling:
        raise SimulationError("vtune did not follow the probe current: slopes %g and %g V/s" % (rising, falling))
    capacitance = 2 * VARACTOR_CURRENT / (rising - falling)
    return {"c_vtune_f": capacitance, "vtune_v": float(np.mean(data["vtune"][time_axis >= t_up]))}
