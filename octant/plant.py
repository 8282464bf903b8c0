import copy
import json
import math
from numbers import Real
from pathlib import Path

BAND_CODES = 16
RING_CODES = 64
PICO = 1e12
RAILS = ("low", "high")

REQUIRED = {
    "run": str,
    "reference_hz": Real,
    "band_at_vmid_hz": dict,
    "kvco_hz_per_v": Real,
    "vmid_v": Real,
    "vtune_min_v": Real,
    "vtune_max_v": Real,
    "loop_natural_rad_s": Real,
    "loop_damping": Real,
    "ring_hz": dict,
    "replica_hz": dict,
    "ring_measured_at_c": Real,
    "ring_slope_per_c": Real,
    "injection_range": Real,
    "temperature_c": Real,
    "div_realign_s": Real,
}


# PARAMETERS

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _table(table, name, codes):
    if len(table) < 2:
        raise ValueError(f"{name} needs at least two codes, has {len(table)}")
    points = {}
    for key, value in table.items():
        try:
            code = int(key)
        except (TypeError, ValueError):
            raise ValueError(f"{name}: code {key!r} is not a whole number") from None
        if str(code) != str(key).strip() or not 0 <= code < codes:
            raise ValueError(f"{name}: code {key!r} outside 0 .. {codes - 1}")
        frequency = _number(value, f"{name}[{key}]")
        if frequency <= 0:
            raise ValueError(f"{name}[{key}] must be positive, not {value!r}")
        points[code] = frequency
    return dict(sorted(points.items()))


def check_parameters(parameters):
    """The parameter dict with every field checked; ValueError names the first bad one."""
    if not isinstance(parameters, dict):
        raise ValueError(f"plant parameters must be a dict, not {type(parameters).__name__}")
    for key, kind in REQUIRED.items():
        if key not in parameters:
            raise ValueError(f"plant parameters lack {key!r}")
        if not isinstance(parameters[key], kind) or isinstance(parameters[key], bool):
            raise ValueError(f"plant parameter {key!r} has the wrong type: {parameters[key]!r}")
    checked = copy.deepcopy(parameters)
    for key, kind in REQUIRED.items():
        if kind is Real:
            checked[key] = _number(parameters[key], key)
    for key in ("reference_hz", "kvco_hz_per_v", "loop_natural_rad_s", "loop_damping",
                "injection_range"):
        if checked[key] <= 0:
            raise ValueError(f"plant parameter {key!r} must be positive, not {checked[key]!r}")
    if not 0 <= checked["div_realign_s"] < 1 / checked["reference_hz"]:
        raise ValueError(f"plant parameter 'div_realign_s' must lie within a reference period, "
                         f"not {checked['div_realign_s']!r}")
    if not checked["vtune_min_v"] < checked["vmid_v"] < checked["vtune_max_v"]:
        raise ValueError("vmid_v must lie between vtune_min_v and vtune_max_v")
    checked["band_at_vmid_hz"] = _table(parameters["band_at_vmid_hz"], "band_at_vmid_hz", BAND_CODES)
    checked["ring_hz"] = _table(parameters["ring_hz"], "ring_hz", RING_CODES)
    checked["replica_hz"] = _table(parameters["replica_hz"], "replica_hz", RING_CODES)
    return checked


def load_parameters(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    return check_parameters(parameters)


def scaled(parameters, band=1.0, ring=1.0):
    """A copy with every band frequency times `band` and both rings times `ring`."""
    result = copy.deepcopy(parameters)
    result["band_at_vmid_hz"] = {k: v * band for k, v in parameters["band_at_vmid_hz"].items()}
    result["ring_hz"] = {k: v * ring for k, v in parameters["ring_hz"].items()}
    result["replica_hz"] = {k: v * ring for k, v in parameters["replica_hz"].items()}
    return result


# MODEL

def _piecewise(points, code):
    """Linear through the measured codes, the end segments extended."""
    codes = list(points)
    if code <= codes[0]:
        low, high = codes[0], codes[1]
    elif code >= codes[-1]:
        low, high = codes[-2], codes[-1]
    else:
        high = next(c for c in codes if c >= code)
        low = codes[codes.index(high) - 1] if high != code else high
        if low == high:
            return points[code]
    return points[low] + (points[high] - points[low]) * (code - low) / (high - low)


def loop_error(parameters, elapsed):
    """Share of a frequency step left after `elapsed` seconds in the second-order loop."""
    if elapsed <= 0:
        return 1.0
    wn = parameters["loop_natural_rad_s"]
    zeta = parameters["loop_damping"]
    x = wn * elapsed
    if x > 700:
        return 0.0
    if abs(zeta - 1) < 1e-6:
        return (1 + x) * math.exp(-x)
    if zeta < 1:
        wd = math.sqrt(1 - zeta ** 2)
        return math.exp(-zeta * x) * (math.cos(wd * x) + zeta / wd * math.sin(wd * x))
    root = math.sqrt(zeta ** 2 - 1)
    fast, slow = -zeta - root, -zeta + root
    return (fast * math.exp(slow * x) - slow * math.exp(fast * x)) / (fast - slow)


class PlantModel:
    """The analog side as the logic sees it: frequencies from codes, enables and temperature."""

    def __init__(self, parameters):
        self.parameters = check_parameters(parameters)
        self.reference_hz = self.parameters["reference_hz"]
        self.target_hz = 32 * self.reference_hz

    def band_frequency(self, code):
        """Oscillator at vtune = vmid; 1/f^2 is linear in code between measured codes."""
        points = {c: f ** -2 for c, f in self.parameters["band_at_vmid_hz"].items()}
        return _piecewise(points, int(code)) ** -0.5

    def tuning_range(self, code):
        p = self.parameters
        centre = self.band_frequency(code)
        return (centre + p["kvco_hz_per_v"] * (p["vtune_min_v"] - p["vmid_v"]),
                centre + p["kvco_hz_per_v"] * (p["vtune_max_v"] - p["vmid_v"]))

    def ring_frequency(self, code, temperature, replica=False):
        p = self.parameters
        table = p["replica_hz"] if replica else p["ring_hz"]
        drift = 1 + p["ring_slope_per_c"] * (temperature - p["ring_measured_at_c"])
        return _piecewise(table, int(code)) * drift

    def closed_target(self, code, reference_running, rail=None):
        """Where the closed loop settles: 32 x reference, or a rail it can't leave or is driven to."""
        if rail is not None and rail not in RAILS:
            raise ValueError(f"rail must be one of {RAILS} or None, not {rail!r}")
        low, high = self.tuning_range(code)
        if rail == "high":
            return high
        if rail == "low" or not reference_running:
            return low
        return min(max(self.target_hz, low), high)


class ClockTrack:
    """Edges of one clock from its frequency, integrated half a period at a time (times in ps)."""

    def __init__(self, start_ps, level=0):
        self.level = level
        self.next_ps = float(start_ps)
        self.last_rise_ps = None

    def toggle(self, frequency):
        if not (frequency > 0 and math.isfinite(frequency)):
            raise ValueError(f"clock frequency must be positive, not {frequency!r}")
        self.level ^= 1
        if self.level:
            self.last_rise_ps = self.next_ps
        self.next_ps += PICO / (2 * frequency)
        return self.level


def rising_edges(frequency, window_ps, start_ps=0.0):
    """Rising edges of a steady clock, its first at start_ps, inside the window (0, window_ps]."""
    track = ClockTrack(start_ps)
    rises = 0
    while track.next_ps <= window_ps:
        if track.toggle(frequency) and track.last_rise_ps > 0:
            rises += 1
    return rises


# COCOTB DRIVER

def _read(signal, default=0):
    value = signal.value
    return int(value) if value.is_resolvable else default


class Plant:
    """Drives clk_ref, fb100, fb50, clk_ring and rep_ring of octant_logic from the model."""

    def __init__(self, dut, parameters, temperature=None):
        self.dut = dut
        self.model = PlantModel(parameters)
        self.temperature = self.model.parameters["temperature_c"] if temperature is None else temperature
        self.reference_period = PICO / self.model.reference_hz
        # fb50's first edge after div_rstb rises, from the divider bench; at least 1 ps, so that the
        # probe after a reference edge reads div_rstb as the logic left it at that edge
        self.realign_ps = max(self.model.parameters["div_realign_s"] * PICO, 1.0)
        self.reference_duty = 0.5
        self.reference_drops = 0
        self.reference_running = True
        self.reference_returned_ps = None
        self.mode = "forced"
        self.rail = None
        self.anchor_ps = 0.0
        self.anchor_hz = self.model.band_frequency(0)
        self.band = 0
        self.rcode = 0
        self.rcode_rep = 0
        self.vt_force = 1
        self.cp_en = 0
        self.inj_en = 0
        self.div_rstb = 1
        self.injected = False
        self.reference = ClockTrack(1000.0)
        self.feedback = ClockTrack(1300.0)
        self.ring = ClockTrack(1700.0)
        self.replica = ClockTrack(2100.0)
        self.fb50 = 0
        self.now_ps = 0.0
        self.pending_fall_ps = None

    # CONTROLS

    def temperature_at(self, time_ps):
        return self.temperature(time_ps * 1e-6) if callable(self.temperature) else self.temperature

    def stop_reference(self):
        self.reference_running = False
        self._reanchor()

    def start_reference(self, delay_ps=0.0):
        from cocotb.utils import get_sim_time
        now = float(get_sim_time(unit="ps"))
        self.reference_running = True
        # at least 10 ns ahead, beyond every clock edge already scheduled
        self.reference.next_ps = max(now + max(delay_ps, 10000.0), self.pending_fall_ps or now)
        self.reference.level = 0
        self.reference_returned_ps = self.reference.next_ps
        self._reanchor()

    def shift_reference(self, delta_ps):
        if delta_ps < 0:
            raise ValueError("the reference can only be delayed")
        self.reference.next_ps += delta_ps

    def drop_reference_edges(self, count):
        self.reference_drops += int(count)

    def rail_vtune(self, side="low"):
        """From now the closed loop drives vtune to the rail on `side`, the reference running (a stuck
        pump source, a charge kick): the PLL unlocks. Held and forced vtune are not affected."""
        if side not in RAILS:
            raise ValueError(f"rail must be one of {RAILS}, not {side!r}")
        self._reanchor()
        self.rail = side

    def release_vtune(self):
        """The loop acquires again from where the rail left the oscillator."""
        self._reanchor()
        self.rail = None

    # OSCILLATOR

    def oscillator_frequency(self, time_ps):
        if self.mode == "forced":
            return self.model.band_frequency(self.band)
        if self.mode == "held":
            return self.anchor_hz
        target = self.model.closed_target(self.band, self.reference_running, self.rail)
        left = loop_error(self.model.parameters, (time_ps - self.anchor_ps) / PICO)
        return target + (self.anchor_hz - target) * left

    def _reanchor(self):
        self.anchor_hz = self.oscillator_frequency(self.now_ps)
        self.anchor_ps = self.now_ps

    def _sample(self):
        dut = self.dut
        band = _read(dut.band)
        vt_force = _read(dut.vt_force, 1)
        cp_en = _read(dut.cp_en)
        mode = "forced" if vt_force else ("closed" if cp_en else "held")
        if mode != self.mode or (mode == "forced" and band != self.band):
            self._reanchor()
            self.mode = mode
        self.band, self.vt_force, self.cp_en = band, vt_force, cp_en
        self.rcode = _read(dut.rcode)
        self.rcode_rep = _read(dut.rcode_rep)
        self.inj_en = _read(dut.inj_en)
        div_rstb = _read(dut.div_rstb, 1)
        if not div_rstb:
            self.feedback.level = 0
            self.fb50 = 0
            dut.fb100.value = 0
            dut.fb50.value = 0
            self.feedback.next_ps = math.inf
        elif not self.div_rstb:
            # released at a clk_ref edge: fb50 restarts the realignment delay after it, or a whole
            # number of reference periods later where this sample comes after that
            release = self.reference.last_rise_ps if self.reference.last_rise_ps is not None else self.now_ps
            first = release + self.realign_ps
            if first < self.now_ps:
                first += self.reference_period * math.ceil((self.now_ps - first) / self.reference_period)
            self.feedback.next_ps = first
        self.div_rstb = div_rstb

    # RINGS

    def ring_free_run(self, time_ps=None, replica=False):
        time_ps = self.now_ps if time_ps is None else time_ps
        code = self.rcode_rep if replica else self.rcode
        return self.model.ring_frequency(code, self.temperature_at(time_ps), replica)

    def ring_frequency(self, time_ps):
        free = self.ring_free_run(time_ps)
        injection = self.oscillator_frequency(time_ps) / 2
        self.injected = bool(self.inj_en) and abs(free / injection - 1) < self.model.parameters["injection_range"]
        return injection if self.injected else free

    # EVENTS

    async def run(self):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time
        dut = self.dut
        for signal in (dut.clk_ref, dut.fb100, dut.fb50, dut.clk_ring, dut.rep_ring):
            signal.value = 0
        tracks = (self.reference, self.feedback, self.ring, self.replica)
        while True:
            track = min(tracks, key=lambda t: t.next_ps)
            when = track.next_ps
            if not math.isfinite(when):
                raise RuntimeError("plant: no clock left running")
            wait = round(when) - get_sim_time(unit="ps")
            if wait > 0:
                await Timer(wait, unit="ps")
            self.now_ps = when
            if track is self.reference:
                self._reference_edge(when)
            elif track is self.feedback:
                if not self.div_rstb:
                    # the probe a realignment delay after a reference edge: still held, or released
                    # at that edge, which puts the first edge now
                    self._sample()
                    if not self.div_rstb:
                        continue
                frequency = self.oscillator_frequency(when) / 16
                if track.toggle(frequency):
                    self.fb50 ^= 1
                    dut.fb50.value = self.fb50
                dut.fb100.value = track.level
            elif track is self.ring:
                self._sample()
                dut.clk_ring.value = track.toggle(self.ring_frequency(when) / 8)
            else:
                dut.rep_ring.value = track.toggle(self.ring_free_run(when, replica=True) / 8)

    def _reference_edge(self, when):
        track = self.reference
        if track.level:
            track.level = 0
            self.pending_fall_ps = None
            self.dut.clk_ref.value = 0
            track.next_ps = track.last_rise_ps + self.reference_period
            if not self.reference_running:
                track.next_ps = math.inf
            return
        if not self.reference_running:
            track.next_ps = math.inf
            return
        if self.reference_drops:
            self.reference_drops -= 1
            track.next_ps = when + self.reference_period
            return
        track.level = 1
        track.last_rise_ps = when
        self.dut.clk_ref.value = 1
        self._sample()
        if not self.div_rstb:
            self.feedback.next_ps = when + self.realign_ps
        track.next_ps = when + self.reference_duty * self.reference_period
        self.pending_fall_ps = track.next_ps


# SEARCH OUTCOMES

def search_outcomes(trial, kind):
    """Every (code, codes tried) that the rules' search can give when each window's count may
    read one high, as a counter whose window starts at any phase does."""
    from octant import rules
    search = {"band": rules.band_search, "ring": rules.ring_search}.get(kind)
    if search is None:
        raise ValueError(f"search kind must be 'band' or 'ring', not {kind!r}")
    exact = rules.count
    outcomes = set()
    pending = [()]
    while pending:
        bits = pending.pop()
        used = []

        def count(frequency, cycles, edges_per_cycle, phase=0.0):
            reading = exact(frequency, cycles, edges_per_cycle)
            if exact(frequency, cycles, edges_per_cycle, 0.999999) == reading:
                return reading
            index = len(used)
            used.append(bits[index] if index < len(bits) else 0)
            return reading + used[-1]

        rules.count = count
        try:
            code, record = search(trial)
        finally:
            rules.count = exact
        outcomes.add((code, tuple(record.tried)))
        if len(used) > len(bits):
            # every later window could also have read one high
            for extra in range(len(bits), len(used)):
                pending.append(tuple(used[:extra]) + (1,))
    return outcomes
