import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
SETTLE_BAND = 0.10
PUMP_NAMES = ("icp_a", "r_ohm", "c1_f", "c2_f", "c_vtune_f", "reset_delay_s", "offset_s")
POINTS = ("reference", "pump", "resistor", "oscillator", "output")


class ModelError(ValueError):
    pass


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError("%s is not a number: %r" % (name, value)) from None
    if not math.isfinite(value):
        raise ModelError("%s is not finite: %r" % (name, value))
    return value


@dataclass(frozen=True)
class ChargeCurve:
    """The pump's net charge into the filter over one reference cycle, Q(e), against the edge error e
    (reference minus feedback), measured with the PFD driving the pump: linear between the points and
    along the end segments beyond them. It falls through zero at zero_s, where the pump is balanced."""
    errors_s: tuple
    charges_c: tuple

    def __post_init__(self):
        try:
            errors = np.asarray(self.errors_s, dtype=float)
            charges = np.asarray(self.charges_c, dtype=float)
        except (TypeError, ValueError):
            raise ModelError("charge curve is not numbers") from None
        if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
            raise ModelError("charge curve needs 3 or more points, errors and charges of one shape")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise ModelError("non-finite point in the charge curve")
        if np.any(np.diff(errors) <= 0):
            raise ModelError("charge curve errors are not increasing")
        if np.any(np.diff(charges) >= 0):
            raise ModelError("charge curve does not fall as the edge error grows")
        if not charges[0] > 0 > charges[-1]:
            raise ModelError("charge curve does not cross zero")
        object.__setattr__(self, "errors_s", tuple(float(value) for value in errors))
        object.__setattr__(self, "charges_c", tuple(float(value) for value in charges))

    @property
    def zero_s(self):
        return float(np.interp(0.0, self.charges_c[::-1], self.errors_s[::-1]))

    def spans(self, error):
        return self.errors_s[0] <= error <= self.errors_s[-1]

    def charge(self, error):
        errors, charges = self.errors_s, self.charges_c
        if error < errors[0]:
            return charges[0] + (error - errors[0]) * (charges[1] - charges[0]) / (errors[1] - errors[0])
        if error > errors[-1]:
            return charges[-1] + (error - errors[-1]) * (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
        return float(np.interp(error, errors, charges))

    def scaled(self, gain):
        return ChargeCurve(self.errors_s, tuple(gain * value for value in self.charges_c))


@dataclass(frozen=True)
class LoopParameters:
    icp_a: float
    kvco_hz_per_v: float
    r_ohm: float
    c1_f: float
    c2_f: float                # ripple capacitor plus the varactors' capacitance on vtune
    n: int = 32
    f_ref: float = 50e6
    reset_delay_s: float = 0.0
    offset_s: float = 0.0      # edge error the loop settles to, reference minus feedback
    charge: ChargeCurve = None  # the pump's measured charge a cycle; None: Icp times the pulse width

    def __post_init__(self):
        for field in fields(self):
            if field.name == "charge":
                if self.charge is not None and not isinstance(self.charge, ChargeCurve):
                    raise ModelError("charge must be a ChargeCurve or None, not %r" % (self.charge,))
                continue
            value = _finite(field.name, getattr(self, field.name))
            object.__setattr__(self, field.name, value)
        for name in ("icp_a", "kvco_hz_per_v", "r_ohm", "c1_f", "n", "f_ref"):
            if getattr(self, name) <= 0:
                raise ModelError("%s must be positive, not %g" % (name, getattr(self, name)))
        for name in ("c2_f", "reset_delay_s"):
            if getattr(self, name) < 0:
                raise ModelError("%s must not be negative, not %g" % (name, getattr(self, name)))

    @classmethod
    def from_pump(cls, pump, kvco_hz_per_v, n=32, f_ref=50e6, charge=None):
        """From the pump bench's figures; C2 is the ripple capacitor plus the capacitance on vtune."""
        missing = [name for name in PUMP_NAMES if name not in pump]
        if missing:
            raise ModelError("pump figures lack %s" % ", ".join(missing))
        values = {name: _finite(name, pump[name]) for name in PUMP_NAMES}
        return cls(icp_a=values["icp_a"], kvco_hz_per_v=kvco_hz_per_v, r_ohm=values["r_ohm"],
                   c1_f=values["c1_f"], c2_f=values["c2_f"] + values["c_vtune_f"], n=n, f_ref=f_ref,
                   reset_delay_s=values["reset_delay_s"], offset_s=values["offset_s"], charge=charge)

    @property
    def f_vco(self):
        return self.n * self.f_ref

    def scaled(self, gain):
        """The same loop with Icp Kvco multiplied by gain (the scale is put on Icp and the pump's charge)."""
        charge = None if self.charge is None else self.charge.scaled(gain)
        return replace(self, icp_a=self.icp_a * gain, charge=charge)


def _s(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be finite and positive")
    return 2j * np.pi * f


# S-DOMAIN BLOCKS

def pump_gain(p):
    """PFD and pump, A/rad of reference phase."""
    return p.icp_a / (2 * np.pi)


def filter_impedance(p, s):
    """C2 in parallel with R in series with C1."""
    return 1 / (s * p.c2_f + 1 / (p.r_ohm + 1 / (s * p.c1_f)))


def oscillator_gain(p, s):
    """rad/s/V integrated: oscillator phase per volt on vtune."""
    return 2 * np.pi * p.kvco_hz_per_v / s


def divider_gain(p):
    return 1 / p.n


def open_loop(p, f):
    s = _s(f)
    return pump_gain(p) * filter_impedance(p, s) * oscillator_gain(p, s) * divider_gain(p)


def closed_loop(p, f):
    """Reference phase to oscillator phase: N L / (1 + L). Divided by N it also takes a reference
    edge's displacement in seconds to the displacement of every output edge."""
    loop = open_loop(p, f)
    return p.n * loop / (1 + loop)


def error_transfer(p, f):
    """1 / (1 + L): what the loop leaves of the oscillator's own phase."""
    return 1 / (1 + open_loop(p, f))


def _grid(p):
    return np.logspace(math.log10(p.f_ref) - 6, math.log10(p.f_ref) + 1, 1401)


def bandwidth_hz(p):
    """Closed-loop -3 dB frequency: first fall of |N L / (1 + L)| to DC gain over root two."""
    grid = _grid(p)
    excess = np.abs(closed_loop(p, grid)) / p.n - 1 / math.sqrt(2)
    below = np.flatnonzero(excess < 0)
    if below.size == 0 or below[0] == 0:
        raise ModelError("no -3 dB point between %g and %g Hz" % (grid[0], grid[-1]))
    index = below[0]

    def level(log_f):
        return abs(closed_loop(p, 10 ** log_f)[()]) / p.n - 1 / math.sqrt(2)

    return 10 ** brentq(level, math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-9)


def peaking_db(p):
    grid = _grid(p)
    return float(20 * np.log10(np.max(np.abs(closed_loop(p, grid)) / p.n)))


def crossover_hz(p):
    grid = _grid(p)
    magnitude = np.log(np.abs(open_loop(p, grid)))
    below = np.flatnonzero(magnitude < 0)
    if below.size == 0 or below[0] == 0:
        raise ModelError("the open loop does not cross unity between %g and %g Hz" % (grid[0], grid[-1]))
    index = below[0]
    return 10 ** brentq(lambda log_f: math.log(abs(open_loop(p, 10 ** log_f)[()])),
                        math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-9)


def phase_margin_deg(p):
    """180 degrees plus the open loop's phase at unity gain: -180 from the two integrators, plus the
    zero R C1, less the pole R C1 C2 / (C1 + C2)."""
    omega = 2 * math.pi * crossover_hz(p)
    tau_zero = p.r_ohm * p.c1_f
    tau_pole = p.r_ohm * p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    return math.degrees(math.atan(omega * tau_zero) - math.atan(omega * tau_pole))


def natural_frequency(p):
    """wn and zeta of the loop without C2: wn^2 = Icp Kvco / (N C1), zeta = R C1 wn / 2."""
    omega = math.sqrt(p.icp_a * p.kvco_hz_per_v / (p.n * p.c1_f))
    return omega, p.r_ohm * p.c1_f * omega / 2


# Z-DOMAIN MODEL

def _state_space(p):
    """States: C1 voltage, vtune, feedback edge advance (s), start frequency error (fraction).
    The advance grows at Kvco vtune / (N f_ref) plus the frequency error."""
    if p.c2_f <= 0:
        raise ModelError("the sampled model needs C2 above zero")
    rc1 = p.r_ohm * p.c1_f
    rc2 = p.r_ohm * p.c2_f
    a = np.array([
        [-1 / rc1, 1 / rc1, 0, 0],
        [1 / rc2, -1 / rc2, 0, 0],
        [0, p.kvco_hz_per_v / (p.n * p.f_ref), 0, 1],
        [0, 0, 0, 0],
    ])
    b = np.array([0, 1 / p.c2_f, 0, 0])
    return a, b


def _propagate(a, b, current, width):
    """Transition and input vector over width seconds of constant current."""
    size = a.shape[0]
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * width
    augmented[:size, size] = b * width
    exponential = expm(augmented)
    return exponential[:size, :size], exponential[:size, size] * current


def pump_current(p, error, width):
    """Mean current into the filter of the cycle's pulse, width |error - offset| from the edge:
    -Icp sign(error - offset), or with a measured charge curve Q(e) moved so that its zero falls at the
    offset, Q(error - offset + zero) / width."""
    if p.charge is None:
        return -p.icp_a * np.sign(error - p.offset_s)
    if width == 0:
        return 0.0
    return p.charge.charge(error - p.offset_s + p.charge.zero_s) / width


def _start_state(start):
    try:
        start_c1, start_tune = (_finite("start", value) for value in start)
    except (TypeError, ValueError):
        raise ModelError("start must be two voltages, C1's and vtune's, not %r" % (start,)) from None
    return start_c1, start_tune


def step_errors(p, step_s, cycles, frequency_error=0.0, start=(0.0, 0.0)):
    """Edge error (reference minus feedback) of each reference cycle after a reference phase step,
    the first equal to step_s. Each cycle the pump delivers its charge, Icp (offset - error) or the
    measured curve's, as a pulse of width |error - offset| from the edge; the filter and oscillator are
    integrated exactly between edges. frequency_error is the oscillator's fractional frequency error at
    the start; start is C1's voltage and vtune at the step's edge, each less its value in lock."""
    step_s = _finite("step_s", step_s)
    frequency_error = _finite("frequency_error", frequency_error)
    start_c1, start_tune = _start_state(start)
    if int(cycles) != cycles or cycles < 1:
        raise ModelError("cycles must be a positive whole number, not %r" % (cycles,))
    if abs(step_s) >= 1 / p.f_ref / 2:
        raise ModelError("a step of %g s is beyond half the reference period" % step_s)
    if p.charge is not None and not p.charge.spans(step_s - p.offset_s + p.charge.zero_s):
        raise ModelError("the charge curve's %g .. %g s does not span the step of %g s from the offset"
                         % (p.charge.errors_s[0], p.charge.errors_s[-1], step_s))
    a, b = _state_space(p)
    period = 1 / p.f_ref
    state = np.array([start_c1, start_tune, 0.0, frequency_error])
    errors = np.empty(int(cycles))
    for cycle in range(int(cycles)):
        error = step_s + state[2]
        errors[cycle] = error
        width = min(abs(error - p.offset_s), period)
        current = pump_current(p, error, width)
        transition, forced = _propagate(a, b, current, width)
        state = transition @ state + forced
        transition, forced = _propagate(a, b, 0.0, period - width)
        state = transition @ state
    return errors


def _errors_array(errors, minimum=3):
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("edge errors are not numbers") from None
    if errors.ndim != 1 or errors.size < minimum:
        raise ModelError("need a sequence of at least %d edge errors" % minimum)
    if not np.all(np.isfinite(errors)):
        raise ModelError("non-finite edge error")
    return errors


def settling_time(errors, step_s, period, final_s=0.0):
    """Last exit from final_s +/- 10 % of the step, in seconds after the first cycle, interpolated
    linearly between cycles; raises if the last cycle is still outside."""
    errors = _errors_array(errors)
    step_s = _finite("step_s", step_s)
    period = _finite("period", period)
    if step_s == 0 or period <= 0:
        raise ModelError("step and period must be non-zero and positive")
    band = SETTLE_BAND * abs(step_s)
    excess = np.abs(errors - final_s) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == errors.size - 1:
        raise ModelError("still outside +/-10 %% of the step at the last of %d cycles" % errors.size)
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return (last + fraction) * period


def fit_loop_gain(p, errors, step_s, free_offset=True, free_frequency=True, start=(0.0, 0.0)):
    """Scale of Icp Kvco whose step response fits the measured edge errors best (least squares over
    the cycles). The static offset and the start frequency error are fitted beside it unless held;
    start is the filter's measured state at the step (step_errors). Returns scale, offset_s,
    frequency_error and the rms residual."""
    errors = _errors_array(errors, minimum=8)
    step_s = _finite("step_s", step_s)
    start = _start_state(start)
    if abs(errors[0] - step_s) > 0.25 * abs(step_s):
        raise ModelError("first error %g s is not the step %g s: wrong sign or wrong cycle"
                         % (errors[0], step_s))
    cycles = errors.size
    scale_unit = abs(step_s)

    def unpack(values):
        gain = math.exp(values[0])
        offset = values[1] * scale_unit if free_offset else p.offset_s
        drift = values[2] * 1e-4 if free_frequency else 0.0
        return gain, offset, drift

    def residual(values):
        gain, offset, drift = unpack(values)
        model = step_errors(replace(p.scaled(gain), offset_s=offset), step_s, cycles, drift, start)
        return (model - errors) / scale_unit

    first = np.array([0.0, p.offset_s / scale_unit if free_offset else 0.0, 0.0])
    result = least_squares(residual, first, bounds=([math.log(0.05), -0.5, -50], [math.log(20), 0.5, 50]),
                           x_scale=[0.3, 0.05, 1], xtol=1e-10, ftol=1e-12)
    if not result.success:
        raise ModelError("loop gain fit failed: %s" % result.message)
    gain, offset, drift = unpack(result.x)
    rms = float(np.sqrt(np.mean(result.fun ** 2))) * scale_unit
    return {"scale": gain, "offset_s": offset, "frequency_error": drift, "rms_residual_s": rms}


def compare(p, errors, step_s, start=None):
    """Model against a measured phase-step response: bandwidth of the model against bandwidth of the
    fitted loop, settling of the model's sequence against the measured one's (both about zero error:
    the fitted offset is a nuisance of the gain fit, too loosely held to centre the band on). With
    start, the filter's measured state at the step (C1's voltage and vtune less their values in lock),
    the model's response starts from it, and the fit holds the start frequency error at zero, since
    the start state carries it."""
    errors = _errors_array(errors, minimum=8)
    period = 1 / p.f_ref
    if start is None:
        fit = fit_loop_gain(p, errors, step_s)
        start = (0.0, 0.0)
    else:
        fit = fit_loop_gain(p, errors, step_s, free_frequency=False, start=start)
    fitted = replace(p.scaled(fit["scale"]), offset_s=fit["offset_s"])
    bw_model = bandwidth_hz(p)
    bw_transistors = bandwidth_hz(fitted)
    model_errors = step_errors(p, step_s, errors.size, start=start)
    settle_model = settling_time(model_errors, step_s, period)
    settle_transistors = settling_time(errors, step_s, period)
    return {
        "bw_model_hz": bw_model,
        "bw_transistor_hz": bw_transistors,
        "bw_err_pct": 100 * abs(bw_model / bw_transistors - 1),
        "settle_model_s": settle_model,
        "settle_transistor_s": settle_transistors,
        "settle_err_pct": 100 * abs(settle_model / settle_transistors - 1),
        **{"fit_" + name: value for name, value in fit.items()},
    }


# PHASE NOISE

@dataclass(frozen=True)
class NoiseSource:
    """One noise source at its point in the loop, as a power law h0 + h1/f + h2/f^2 + h3/f^3 plus a
    table interpolated in log-log (held at its end values), in its point's unit: reference and oscillator
    and output in s^2/Hz of edge time, pump in A^2/Hz into the filter, resistor in V^2/Hz in series
    with R."""
    name: str
    point: str
    h0: float = 0.0
    h1: float = 0.0
    h2: float = 0.0
    h3: float = 0.0
    table_hz: tuple = ()
    table_psd: tuple = ()

    def __post_init__(self):
        if self.point not in POINTS:
            raise ModelError("unknown noise point %r for %s" % (self.point, self.name))
        for name in ("h0", "h1", "h2", "h3"):
            value = _finite(name, getattr(self, name))
            if value < 0:
                raise ModelError("%s of %s is negative" % (name, self.name))
            object.__setattr__(self, name, value)
        table_f = np.asarray(self.table_hz, dtype=float)
        table_psd = np.asarray(self.table_psd, dtype=float)
        if table_f.shape != table_psd.shape or table_f.ndim != 1 or table_f.size == 1:
            raise ModelError("table of %s must be two equal lists of 2 or more" % self.name)
        if table_f.size and (not np.all(np.isfinite(table_f)) or np.any(np.diff(table_f) <= 0)
                             or table_f[0] <= 0 or not np.all(np.isfinite(table_psd))
                             or np.any(table_psd <= 0)):
            raise ModelError("table of %s must have increasing positive frequencies and positive values"
                             % self.name)

    def psd(self, f):
        f = np.asarray(f, dtype=float)
        value = self.h0 + self.h1 / f + self.h2 / f ** 2 + self.h3 / f ** 3
        if len(self.table_hz):
            value = value + 10 ** np.interp(np.log10(f), np.log10(self.table_hz), np.log10(self.table_psd))
        return value


def edge_time_transfer(p, point, f):
    """From a source at its point to the displacement of the output edges in seconds."""
    s = _s(f)
    if point == "reference":
        return closed_loop(p, f) / p.n
    if point == "oscillator":
        return error_transfer(p, f)
    if point == "output":
        return np.ones_like(s)
    volts_to_seconds = p.kvco_hz_per_v / (p.f_vco * s)
    if point == "pump":
        return filter_impedance(p, s) * volts_to_seconds * error_transfer(p, f)
    if point == "resistor":
        divider = (1 / (s * p.c2_f)) / (p.r_ohm + 1 / (s * p.c1_f) + 1 / (s * p.c2_f))
        return divider * volts_to_seconds * error_transfer(p, f)
    raise ModelError("unknown noise point %r" % point)


def ssb_from_time_psd(time_psd, f_carrier):
    """Single-sideband phase noise of an edge-time PSD (one-sided, s^2/Hz): S_phi / 2."""
    return 10 * np.log10((2 * np.pi * f_carrier) ** 2 * np.asarray(time_psd) / 2)


def phase_noise_by_source(p, sources, f, f_carrier=800e6):
    """SSB phase noise at the output carrier (dBc/Hz) of each source after its transfer, and total."""
    if not sources:
        raise ModelError("no noise sources")
    names = [source.name for source in sources]
    if len(set(names)) != len(names) or "total" in names:
        raise ModelError("noise source names must be unique and not 'total'")
    f = np.asarray(f, dtype=float)
    total = np.zeros(f.shape)
    result = {}
    for source in sources:
        time_psd = source.psd(f) * np.abs(edge_time_transfer(p, source.point, f)) ** 2
        total = total + time_psd
        result[source.name] = ssb_from_time_psd(np.maximum(time_psd, 1e-80), f_carrier)
    result["total"] = ssb_from_time_psd(total, f_carrier)
    return result


def integrated_jitter_s(f, ssb_dbc_hz, f_low=1e4, f_high=1e8, f_carrier=800e6):
    """rms jitter: sqrt(2 integral of 10^(L/10) from f_low to f_high) / (2 pi f_carrier), with L
    interpolated linearly in dB against log f."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(ssb_dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise ModelError("frequency and phase noise must be equal 1-D arrays of 2 or more")
    if not (np.all(np.isfinite(f)) and np.all(f > 0) and np.all(np.diff(f) > 0)):
        raise ModelError("frequencies must be positive and increasing")
    if np.any(np.isnan(level)) or np.any(level == np.inf):
        raise ModelError("phase noise has NaN or +inf")
    if not 0 < f_low < f_high or f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9):
        raise ModelError("integration range %g .. %g Hz outside the data %g .. %g Hz"
                         % (f_low, f_high, f[0], f[-1]))
    grid = np.logspace(math.log10(f_low), math.log10(f_high), 4001)
    level_grid = np.interp(np.log10(grid), np.log10(f), level)
    power = np.trapezoid(10 ** (level_grid / 10), grid)
    return math.sqrt(2 * power) / (2 * math.pi * f_carrier)


def jitter_breakdown(p, sources, f_low=1e4, f_high=1e8, f_carrier=800e6, points=801):
    """Integrated jitter of each source alone and of the total, seconds rms."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    levels = phase_noise_by_source(p, sources, f, f_carrier)
    return {name: integrated_jitter_s(f, values, f_low, f_high, f_carrier) for name, values in levels.items()}
