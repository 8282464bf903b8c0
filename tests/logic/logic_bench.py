import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from octant import rules
from octant.plant import Plant, PlantModel, load_parameters, scaled, search_outcomes

PARAMETERS = load_parameters(os.environ["OCTANT_PLANT"])
# the nearer-neighbour cases are scaled from one fixed plant, so each stays on its side of a count
KNOWN = load_parameters(Path(__file__).resolve().parents[1] / "cases" / "plant_known.json")
FIGURES = Path(os.environ["OCTANT_FIGURES"])

# REGISTERS
CONTROL, STATUS, BAND, RCODE, RCODE_REP = 0x0, 0x1, 0x2, 0x3, 0x4
OVERRIDE_ENABLE, OVERRIDE_LEVEL, BAND_VALUE, RCODE_VALUE, RCODE_REP_VALUE = 0x5, 0x6, 0x7, 0x8, 0x9
TARGET_LOW, TARGET_HIGH, STATE, ICP_TRIM, ICP_TRIM_VALUE = 0xA, 0xB, 0xC, 0xD, 0xE
ICP_TRIM_OVERRIDE = 0x40
LOCKED_BIT, LOR_BIT, DONE_BIT, LOST_BIT, FAIL_BIT = 0x01, 0x02, 0x04, 0x08, 0x10

OUTPUTS = ("rdata", "band", "icp_trim", "rcode", "rcode_rep", "inj_en", "cp_en", "vt_force", "pd",
           "div_rstb", "locked", "cal_fail")
LOCK_LIMIT_US = 40
RELOCK_LIMIT_US = 10


# HELPERS

def now_us():
    return get_sim_time(unit="ps") * 1e-6


def level(signal):
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{signal._name} is {value}, not a resolved level")
    return int(value)


def record_figure(name, value):
    figures = json.loads(FIGURES.read_text()) if FIGURES.is_file() else {}
    figures[name] = value
    FIGURES.write_text(json.dumps(figures, indent=1))


async def wait_level(signal, wanted, timeout_us, what=None):
    """Time in us when signal reads `wanted`; AssertionError after timeout_us."""
    deadline = now_us() + timeout_us
    while level(signal) != wanted:
        left = deadline - now_us()
        if left <= 0:
            raise AssertionError(f"{what or signal._name} not {wanted} within {timeout_us} us")
        trigger = await First(signal.value_change, Timer(max(1, round(left * 1e6)), unit="ps"))
        # other signals of the same edge settle before they are read
        await ReadOnly()
        if isinstance(trigger, Timer) and level(signal) != wanted:
            raise AssertionError(f"{what or signal._name} not {wanted} within {timeout_us} us")
    return now_us()


class Recorder:
    """Changes of a few signals with their times, and the code of every search window."""

    def __init__(self, dut, names):
        self.dut = dut
        self.changes = []
        self.band_windows = []
        self.ring_windows = []
        for name in names:
            cocotb.start_soon(self._watch(getattr(dut, name), name))
        cocotb.start_soon(self._windows(dut.band_gate, dut.band, self.band_windows))
        cocotb.start_soon(self._windows(dut.ring_search_gate, dut.rcode, self.ring_windows))

    async def _watch(self, signal, name):
        while True:
            await signal.value_change
            value = signal.value
            self.changes.append((now_us(), name, int(value) if value.is_resolvable else None))

    async def _windows(self, gate, code, windows):
        while True:
            await RisingEdge(gate)
            windows.append((now_us(), level(code)))

    def times(self, name, value, after=0.0):
        return [t for t, n, v in self.changes if n == name and v == value and t >= after]

    def windows_after(self, windows, after):
        return [code for t, code in windows if t >= after]


async def bus_write(dut, address, data):
    await FallingEdge(dut.clk_ref)
    dut.sel.value, dut.we.value, dut.addr.value, dut.wdata.value = 1, 1, address, data
    await FallingEdge(dut.clk_ref)
    dut.sel.value, dut.we.value = 0, 0


async def bus_read(dut, address):
    await FallingEdge(dut.clk_ref)
    dut.sel.value, dut.we.value, dut.addr.value = 1, 0, address
    await FallingEdge(dut.clk_ref)
    dut.sel.value = 0
    return level(dut.rdata)


async def power_up(dut, parameters=PARAMETERS, temperature=None, names=()):
    """Plant running, reset held 200 ns and released; returns the plant, recorder and release time."""
    plant = Plant(dut, parameters, temperature)
    dut.rst_n.value = 0
    dut.sel.value, dut.we.value, dut.addr.value, dut.wdata.value = 0, 0, 0, 0
    cocotb.start_soon(plant.run())
    await Timer(200, unit="ns")
    recorder = Recorder(dut, ("locked", "cp_en", "inj_en", "div_rstb", "pll_lock", "ring_lock",
                              "ref_lost", "cal_fail") + tuple(names))
    dut.rst_n.value = 1
    return plant, recorder, now_us()


def ring_trial(model, temperature):
    return lambda code: model.ring_frequency(code, temperature)


def check_searches(dut, model, recorder, temperature, after=0.0):
    """Codes and windows of the last band and ring searches against the rules' outcomes."""
    band_outcomes = search_outcomes(model.band_frequency, "band")
    ring_outcomes = search_outcomes(ring_trial(model, temperature), "ring")
    band_windows = tuple(recorder.windows_after(recorder.band_windows, after))
    ring_windows = tuple(recorder.windows_after(recorder.ring_windows, after))
    band_found = (level(dut.band), band_windows)
    ring_found = (level(dut.rcode), ring_windows)
    assert band_found in band_outcomes, f"band search {band_found} is none of the rules' {band_outcomes}"
    assert ring_found in ring_outcomes, f"ring search {ring_found} is none of the rules' {ring_outcomes}"
    return band_outcomes, ring_outcomes


async def trace_lock(dut, plant, path, step_ns=100):
    """Oscillator, ring and codes every step_ns until the test ends, as CSV."""
    with path.open("w") as trace:
        trace.write("time_us,oscillator_ghz,ring_mhz,band,rcode,rcode_rep,vt_force,cp_en,inj_en,locked\n")
        while True:
            await Timer(step_ns, unit="ns")
            now = now_us()
            trace.write("%.3f,%.6f,%.3f,%d,%d,%d,%d,%d,%d,%d\n" % (
                now, plant.oscillator_frequency(now * 1e6) / 1e9, plant.ring_frequency(now * 1e6) / 1e6,
                plant.band, plant.rcode, plant.rcode_rep, plant.vt_force, plant.cp_en, plant.inj_en,
                level(dut.locked)))
            trace.flush()


async def lock(dut, parameters=PARAMETERS, temperature=None):
    plant, recorder, start = await power_up(dut, parameters, temperature)
    locked = await wait_level(dut.locked, 1, 60, "locked after power-up")
    return plant, recorder, start, locked


# RESET

@cocotb.test(timeout_time=20, timeout_unit="us")
async def test_reset_leaves_no_unknown_output(dut):
    """Every output is 0 or 1 in reset and on every reference edge after it."""
    plant, recorder, start = await power_up(dut)
    dut.rst_n.value = 0
    await Timer(100, unit="ns")
    for name in OUTPUTS:
        level(getattr(dut, name))
    dut.rst_n.value = 1
    for _ in range(300):
        await FallingEdge(dut.clk_ref)
        for name in OUTPUTS:
            level(getattr(dut, name))
    assert level(dut.vt_force) == 1 and level(dut.cp_en) == 0 and level(dut.inj_en) == 0


# LOCK FROM POWER-UP

@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_lock_from_power_up(dut):
    """Searches as the rules decide, loop closed, injection, ring lock; lock time measured."""
    plant, recorder, start = await power_up(dut)
    cocotb.start_soon(trace_lock(dut, plant, FIGURES.parent / "lock_trace.csv"))
    locked = await wait_level(dut.locked, 1, 60, "locked after power-up")
    lock_us = locked - start
    dut._log.info("lock from power-up: %.2f us", lock_us)
    record_figure("lock_us", lock_us)
    check_searches(dut, plant.model, recorder, PARAMETERS["temperature_c"])

    # injection after PLL lock, ring lock after injection
    pll = recorder.times("pll_lock", 1)[0]
    injection = recorder.times("inj_en", 1)[0]
    ring = recorder.times("ring_lock", 1)[0]
    assert pll < injection < ring < locked
    assert recorder.times("cp_en", 1)[0] < pll
    status = await bus_read(dut, STATUS)
    assert status & (LOCKED_BIT | DONE_BIT) == LOCKED_BIT | DONE_BIT and not status & FAIL_BIT
    assert lock_us <= LOCK_LIMIT_US, f"lock took {lock_us:.2f} us"
    await Timer(2, unit="us")
    assert level(dut.locked) == 1 and not recorder.times("locked", 0)


# CALIBRATION FAILURE

@cocotb.test(timeout_time=120, timeout_unit="us")
async def test_calibration_that_cannot_succeed(dut):
    """Every band 15 % slow: the loop rails, the band search runs twice, then cal_fail."""
    parameters = scaled(PARAMETERS, band=0.85)
    plant, recorder, start = await power_up(dut, parameters)
    await wait_level(dut.cal_fail, 1, 100, "cal_fail")
    _, record = rules.band_search(plant.model.band_frequency)
    windows = [code for _, code in recorder.band_windows]
    assert windows == 2 * record.tried, f"band windows {windows}, rules {record.tried}"
    assert not recorder.times("locked", 1)
    assert level(dut.inj_en) == 0 and level(dut.vt_force) == 1
    status = await bus_read(dut, STATUS)
    assert status & FAIL_BIT and not status & LOCKED_BIT


# LOSS OF REFERENCE DURING THE SEARCHES

@cocotb.test(timeout_time=120, timeout_unit="us")
async def test_loss_during_band_search(dut):
    """An outage in the band search aborts both searches; they start again from the top."""
    plant, recorder, start = await power_up(dut)
    while len(recorder.band_windows) < 3:
        await RisingEdge(dut.band_gate)
    await Timer(1, unit="us")
    plant.stop_reference()
    await Timer(1, unit="us")
    plant.start_reference()
    back = now_us()
    await wait_level(dut.locked, 1, 60, "locked after the outage")
    band_outcomes, ring_outcomes = check_searches(dut, plant.model, recorder,
                                                  PARAMETERS["temperature_c"], after=back)
    assert len(recorder.windows_after(recorder.band_windows, 0)) > len(next(iter(band_outcomes))[1])


@cocotb.test(timeout_time=120, timeout_unit="us")
async def test_loss_during_ring_search(dut):
    """An outage after the loop has closed restarts the ring search and realigns the divider."""
    plant, recorder, start = await power_up(dut)
    await wait_level(dut.vt_force, 0, 40, "loop closed")
    assert level(dut.ring_done) == 0, "ring search already over when the loop closed"
    plant.stop_reference()
    await Timer(1, unit="us")
    plant.start_reference()
    back = now_us()
    await wait_level(dut.locked, 1, 60, "locked after the outage")
    ring_outcomes = search_outcomes(ring_trial(plant.model, PARAMETERS["temperature_c"]), "ring")
    ring_found = (level(dut.rcode), tuple(recorder.windows_after(recorder.ring_windows, back)))
    assert ring_found in ring_outcomes, f"ring search {ring_found} is none of the rules' {ring_outcomes}"
    assert recorder.windows_after(recorder.band_windows, back) == []
    assert recorder.times("div_rstb", 0, back), "divider not realigned"


# LOSS AND RETURN

@cocotb.test(timeout_time=120, timeout_unit="us")
async def test_loss_and_return(dut):
    """Pump and injection off within the detection time, codes held; relock measured from the return."""
    plant, recorder, start, locked = await lock(dut)
    record_figure("lock_us", locked - start)
    await Timer(3, unit="us")
    held = (level(dut.band), level(dut.rcode), level(dut.rcode_rep))
    await RisingEdge(dut.clk_ref)
    last_edge = now_us()
    plant.stop_reference()
    await wait_level(dut.cp_en, 0, 0.25, "cp_en low after the loss")
    await wait_level(dut.inj_en, 0, 0.05, "inj_en low after the loss")
    assert now_us() - last_edge <= 0.2, "loss not seen within 4 reference periods and sync"
    await Timer(3, unit="us")
    assert (level(dut.band), level(dut.rcode), level(dut.rcode_rep)) == held
    assert level(dut.cp_en) == 0 and level(dut.inj_en) == 0 and level(dut.locked) == 0

    plant.start_reference()
    back = now_us()
    relocked = await wait_level(dut.locked, 1, 20, "locked after the return")
    relock_us = relocked - back
    dut._log.info("relock after the reference returns: %.2f us", relock_us)
    record_figure("relock_us", relock_us)

    # order of recovery: divider realigned, pump on, PLL lock, injection, ring lock
    dut._log.info("changes after the return: %s", [c for c in recorder.changes if c[0] >= back])
    realign = recorder.times("div_rstb", 1, back)[0]
    pump = recorder.times("cp_en", 1, back)[0]
    pll = recorder.times("pll_lock", 1, back)[0]
    injection = recorder.times("inj_en", 1, back)[0]
    ring = recorder.times("ring_lock", 1, back)[0]
    assert recorder.times("div_rstb", 0, back)[0] < realign <= pump < pll < injection < ring <= relocked
    assert (level(dut.band), level(dut.rcode)) == held[:2]
    assert relock_us <= RELOCK_LIMIT_US, f"relock took {relock_us:.2f} us"


# REFERENCE PHASE-LOCKED TO CLK_RING

@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_phase_locked_reference_no_false_loss(dut):
    """A reference at eight phases of clk_ring and three duty cycles is never taken as lost."""
    plant, recorder, start, locked = await lock(dut)
    await Timer(2, unit="us")
    for duty in (0.45, 0.5, 0.55):
        plant.reference_duty = duty
        for _ in range(8):
            plant.shift_reference(1250.0)
            await Timer(2, unit="us")
    assert not recorder.times("ref_lost", 1), "false loss of reference"
    assert not recorder.times("inj_en", 0, locked) and not recorder.times("locked", 0)
    assert not await bus_read(dut, STATUS) & LOST_BIT


# MISSING REFERENCE EDGES

@cocotb.test(timeout_time=150, timeout_unit="us")
async def test_missing_reference_edges(dut):
    """One or two missing edges are no loss, and the lock window they spoil is no unlock; six are a
    loss, and the loop relocks."""
    plant, recorder, start, locked = await lock(dut)
    for missing in (1, 1, 1, 2, 2):
        await Timer(3, unit="us")
        plant.drop_reference_edges(missing)
    await Timer(3, unit="us")
    assert not recorder.times("ref_lost", 1), "missing edges taken as a loss"
    assert recorder.times("pll_lock", 0, locked), "no lock window spoilt: the case shows no unlock held off"
    assert not recorder.times("locked", 0) and not recorder.times("inj_en", 0, locked)

    plant.drop_reference_edges(6)
    await wait_level(dut.ref_lost, 1, 1, "loss after six missing edges")
    await wait_level(dut.locked, 0, 1)
    await wait_level(dut.locked, 1, 20, "relock after six missing edges")


# PLL UNLOCK WITH THE REFERENCE PRESENT

LOCK_WINDOW_US = 64 / 50     # the detector's window, 64 reference periods
LOCK_TIMEOUT_US = 500 / 50   # the sequencer's time for PLL lock once the loop is closed


async def unlock_from_lock(dut, side):
    """Locked, then vtune railed on `side` with the reference running; returns the plant, recorder,
    codes held, rail time and the time locked fell."""
    plant, recorder, start, locked = await lock(dut)
    for name in ("rcode", "vt_force", "track_gate"):
        cocotb.start_soon(recorder._watch(getattr(dut, name), name))
    await Timer(3, unit="us")
    held = (level(dut.band), level(dut.rcode), level(dut.rcode_rep))
    plant.rail_vtune(side)
    railed = now_us()
    fell = await wait_level(dut.locked, 0, 3 * LOCK_WINDOW_US + 1, "locked low after the unlock")
    unlock = recorder.times("pll_lock", 0, railed)[0]
    # pll_lock held low one window before the unlock is acted on, the reference present throughout
    assert LOCK_WINDOW_US < fell - unlock <= LOCK_WINDOW_US + 0.2, f"locked fell {fell - unlock:.3f} us after pll_lock"
    assert not recorder.times("ref_lost", 1), "the unlock was taken as a loss of reference"
    await wait_level(dut.inj_en, 0, 0.1, "inj_en low after the unlock")
    assert level(dut.locked) == 0 and level(dut.vt_force) == 0
    return plant, recorder, held, railed, fell


def changes_between(recorder, name, start, end):
    return [(t, v) for t, n, v in recorder.changes if n == name and start <= t < end]


@cocotb.test(timeout_time=120, timeout_unit="us")
async def test_unlock_with_reference_present(dut):
    """vtune railed low with the reference running: one window after pll_lock falls, locked and injection
    drop and tracking stops; the recovery relocks with the codes held and no search."""
    plant, recorder, held, railed, fell = await unlock_from_lock(dut, "low")
    plant.release_vtune()
    released = now_us()
    relocked = await wait_level(dut.locked, 1, 20, "locked after the unlock")
    dut._log.info("relock after the rail is released: %.2f us", relocked - released)
    dut._log.info("changes after the rail: %s", [c for c in recorder.changes if c[0] >= railed])

    # order of recovery: injection and pump off, divider realigned, pump on, PLL lock, injection, ring lock
    inj_off = recorder.times("inj_en", 0, railed)[0]
    cp_off = recorder.times("cp_en", 0, railed)[0]
    realign_low = recorder.times("div_rstb", 0, railed)[0]
    realign = recorder.times("div_rstb", 1, railed)[0]
    pump = recorder.times("cp_en", 1, railed)[0]
    pll = recorder.times("pll_lock", 1, railed)[0]
    injection = recorder.times("inj_en", 1, railed)[0]
    ring = recorder.times("ring_lock", 1, railed)[0]
    assert fell < inj_off < realign_low and fell < cp_off < realign_low
    assert realign_low < realign <= pump < pll < injection < ring <= relocked

    # injection left and came back once, glitch-free; no search; the ring kept its code; no tracking window
    assert [v for _, v in changes_between(recorder, "inj_en", railed, relocked)] == [0, 1]
    assert recorder.windows_after(recorder.band_windows, railed) == []
    assert recorder.windows_after(recorder.ring_windows, railed) == []
    assert changes_between(recorder, "rcode", railed, relocked) == []
    assert not [v for _, v in changes_between(recorder, "track_gate", fell, relocked) if v == 1]
    assert (level(dut.band), level(dut.rcode)) == held[:2]
    assert await bus_read(dut, STATUS) & LOST_BIT, "sticky lost-lock not set by the unlock"
    assert level(dut.cal_fail) == 0


@cocotb.test(timeout_time=150, timeout_unit="us")
async def test_unlock_second_failure_searches_band(dut):
    """vtune railed high and held through the recovery: no PLL lock within the recovery's 10 us, so
    the band is searched again; released then, the loop locks with the ring's code kept."""
    plant, recorder, held, railed, fell = await unlock_from_lock(dut, "high")
    research = await wait_level(dut.vt_force, 1, LOCK_TIMEOUT_US + 2, "band search after the second failure")
    plant.release_vtune()
    relocked = await wait_level(dut.locked, 1, 40, "locked after the band search")
    dut._log.info("changes after the rail: %s", [c for c in recorder.changes if c[0] >= railed])

    # recovery first: divider realigned, pump on, then no PLL lock for the recovery's time
    realign_low = recorder.times("div_rstb", 0, railed)[0]
    realign = recorder.times("div_rstb", 1, railed)[0]
    pump = recorder.times("cp_en", 1, railed)[0]
    assert fell < realign_low < realign <= pump < research
    assert not recorder.times("pll_lock", 1, railed) or recorder.times("pll_lock", 1, railed)[0] > research
    assert research - pump >= LOCK_TIMEOUT_US - 0.1, f"band searched {research - pump:.2f} us after the pump"

    # the band search once, as the rules decide; the ring search not run again
    band_outcomes = search_outcomes(plant.model.band_frequency, "band")
    band_found = (level(dut.band), tuple(recorder.windows_after(recorder.band_windows, railed)))
    assert band_found in band_outcomes, f"band search {band_found} is none of the rules' {band_outcomes}"
    assert recorder.windows_after(recorder.ring_windows, railed) == []
    assert recorder.windows_after(recorder.band_windows, railed)
    assert min(t for t, _ in recorder.band_windows if t >= railed) > research

    # then loop closed, PLL lock, injection, ring lock, locked
    closed = recorder.times("vt_force", 0, research)[0]
    pll = recorder.times("pll_lock", 1, research)[0]
    injection = recorder.times("inj_en", 1, research)[0]
    ring = recorder.times("ring_lock", 1, research)[0]
    assert research < closed < pll < injection < ring <= relocked
    assert [v for _, v in changes_between(recorder, "inj_en", railed, relocked)] == [0, 1]
    assert changes_between(recorder, "rcode", railed, relocked) == []
    assert (level(dut.band), level(dut.rcode)) == held[:2]
    assert level(dut.cal_fail) == 0


@cocotb.test(timeout_time=200, timeout_unit="us")
async def test_unlock_that_cannot_recover(dut):
    """vtune railed for good: the recovery, the band searched again, repeated once, then cal_fail."""
    plant, recorder, held, railed, fell = await unlock_from_lock(dut, "low")
    failed = await wait_level(dut.cal_fail, 1, 3 * LOCK_TIMEOUT_US + 60, "cal_fail after the unlock")
    # two band searches, each split at its vt_force rise, each as the rules decide; the third rise is FAILED
    searches = recorder.times("vt_force", 1, railed)
    assert len(searches) == 3 and abs(searches[2] - failed) < 0.01, f"vt_force rose at {searches}"
    tried = {record for _, record in search_outcomes(plant.model.band_frequency, "band")}
    first = tuple(recorder.windows_after(recorder.band_windows, searches[0]))
    second = tuple(recorder.windows_after(recorder.band_windows, searches[1]))
    first = first[:len(first) - len(second)]
    assert first in tried and second in tried, f"band windows {first} then {second}, rules {tried}"
    assert recorder.times("div_rstb", 0, railed)[0] < searches[0]
    assert searches[1] - searches[0] >= LOCK_TIMEOUT_US, "band search repeated without the loop's time-out"
    assert not recorder.times("locked", 1, railed)
    assert level(dut.inj_en) == 0 and level(dut.vt_force) == 1
    assert (await bus_read(dut, STATUS)) & (FAIL_BIT | LOST_BIT) == FAIL_BIT | LOST_BIT


# NEARER NEIGHBOUR

async def nearer_neighbour(dut, parameters, kind, expected_code):
    plant, recorder, start, locked = await lock(dut, parameters)
    model = PlantModel(parameters)
    band_outcomes, ring_outcomes = check_searches(dut, model, recorder, parameters["temperature_c"])
    outcomes = band_outcomes if kind == "band" else ring_outcomes
    assert {code for code, _ in outcomes} == {expected_code}, f"plant case not decisive: {outcomes}"
    found = level(dut.band if kind == "band" else dut.rcode)
    assert found == expected_code


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_band_search_takes_nearer_neighbour(dut):
    """Bands 0.92 % fast: the SAR stops on code 7, and code 8 is nearer 1.6 GHz."""
    await nearer_neighbour(dut, scaled(KNOWN, band=1.00916), "band", 8)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_ring_search_takes_neighbour_above(dut):
    """Rings 0.28 % slow: the SAR stops on code 28, and code 29 is nearer 800 MHz."""
    await nearer_neighbour(dut, scaled(KNOWN, ring=0.99721), "ring", 29)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def test_ring_search_keeps_code_over_neighbour_below(dut):
    """Code 29 at 801.4 MHz: its final count may read above target, so code 28 is counted and lost."""
    await nearer_neighbour(dut, scaled(KNOWN, ring=0.9957), "ring", 29)


# TRACKING OVER TEMPERATURE

@cocotb.test(timeout_time=1200, timeout_unit="us")
async def test_tracking_through_temperature_ramp(dut):
    """Searched at -40 C, then 165 C of warming in 800 us: the main ring's free run stays near 800 MHz."""
    ramp = {"start": None}

    def temperature(time_us):
        if ramp["start"] is None:
            return -40.0
        return min(125.0, -40.0 + 165.0 * (time_us - ramp["start"]) / 800.0)

    plant, recorder, start, locked = await lock(dut, PARAMETERS, temperature)
    ramp["start"] = now_us()
    model = plant.model
    codes = [level(dut.rcode)]
    worst = 0.0
    for _ in range(90):
        await Timer(10, unit="us")
        code = level(dut.rcode)
        if code != codes[-1]:
            codes.append(code)
        hot = temperature(now_us())
        free = model.ring_frequency(code, hot)
        step = abs(model.ring_frequency(min(code + 1, 63), hot) / model.ring_frequency(code, hot) - 1)
        # half a step, the count and the step margin, and 15 us of ramp between count and step
        bound = step / 2 + 0.003 + abs(PARAMETERS["ring_slope_per_c"]) * 165.0 / 800.0 * 15.0
        error = abs(free / rules.F_RING - 1)
        worst = max(worst, error - bound)
        assert error <= bound, f"free run {free / 1e6:.2f} MHz at code {code}, {hot:.0f} C: {error:.2%} > {bound:.2%}"
    assert codes == sorted(codes) and len(set(codes)) == len(codes), f"code dithered: {codes}"
    hot_code, _ = rules.ring_search(ring_trial(model, 125.0))
    assert abs(codes[-1] - hot_code) <= 1, f"tracked to {codes[-1]}, a search at 125 C gives {hot_code}"
    assert level(dut.locked) == 1 and not recorder.times("locked", 0)
    dut._log.info("tracked codes %s", codes)


# LOSS IN A TRACKING WINDOW'S LAST CYCLES

@cocotb.test(timeout_time=150, timeout_unit="us")
async def test_loss_in_tracking_window_end(dut):
    """An outage in the last cycles of a tracking window voids it: no step from the swollen count."""
    plant, recorder, start, locked = await lock(dut)
    code = level(dut.rcode)
    cocotb.start_soon(recorder._watch(dut.rcode_rep, "rcode_rep"))
    while not (int(dut.tracking.state.value) == 2 and int(dut.tracking.timer.value) <= 3):
        await FallingEdge(dut.clk_ref)
    plant.stop_reference()
    await Timer(2, unit="us")
    plant.start_reference()
    await wait_level(dut.locked, 1, 20, "relock")
    # two more tracking windows after the relock
    for _ in range(2):
        await RisingEdge(dut.track_gate)
    await FallingEdge(dut.track_gate)
    steps = [t for t, n, v in recorder.changes if n == "rcode_rep" and v != code]
    assert not steps, f"replica stepped to a neighbour after the voided window at {steps}"
    assert level(dut.rcode) == code


# REGISTERS

@cocotb.test(timeout_time=120, timeout_unit="us")
async def test_register_access_and_overrides(dut):
    """Read and write, and every override reaching its output."""
    plant, recorder, start, locked = await lock(dut)
    assert await bus_read(dut, CONTROL) == 0x04
    assert await bus_read(dut, BAND) == level(dut.band)
    assert await bus_read(dut, RCODE) == level(dut.rcode)
    assert await bus_read(dut, RCODE_REP) == level(dut.rcode_rep)
    target = await bus_read(dut, TARGET_LOW) | await bus_read(dut, TARGET_HIGH) << 8
    assert target == int(dut.target.value) and 950 <= target <= 1050
    for address, value in ((BAND_VALUE, 0x0B), (RCODE_VALUE, 0x2A), (RCODE_REP_VALUE, 0x15)):
        await bus_write(dut, address, value)
        assert await bus_read(dut, address) == value

    # codes
    await bus_write(dut, OVERRIDE_ENABLE, 0x07)
    await RisingEdge(dut.clk_ref)
    assert (level(dut.band), level(dut.rcode), level(dut.rcode_rep)) == (0x0B, 0x2A, 0x15)

    # enables: injection and pump forced off, vt_force on
    await bus_write(dut, OVERRIDE_LEVEL, 0x20)
    await bus_write(dut, OVERRIDE_ENABLE, 0x3F)
    await Timer(200, unit="ns")
    assert (level(dut.inj_en), level(dut.cp_en), level(dut.vt_force)) == (0, 0, 1)
    await bus_write(dut, OVERRIDE_LEVEL, 0x18)
    await Timer(200, unit="ns")
    assert (level(dut.inj_en), level(dut.cp_en), level(dut.vt_force)) == (1, 1, 0)
    assert await bus_read(dut, OVERRIDE_ENABLE) == 0x3F and await bus_read(dut, OVERRIDE_LEVEL) == 0x18

    # released
    await bus_write(dut, OVERRIDE_ENABLE, 0x00)
    await Timer(200, unit="ns")
    assert level(dut.inj_en) == 1 and level(dut.cp_en) == 1 and level(dut.vt_force) == 0

    # sticky lost-lock, cleared by writing 1
    plant.stop_reference()
    await Timer(1, unit="us")
    plant.start_reference()
    await wait_level(dut.locked, 1, 20)
    assert await bus_read(dut, STATUS) & LOST_BIT
    await bus_write(dut, STATUS, LOST_BIT)
    assert not await bus_read(dut, STATUS) & LOST_BIT

    # power-down
    await bus_write(dut, CONTROL, 0x05)
    await Timer(100, unit="ns")
    assert level(dut.pd) == 1 and level(dut.locked) == 0 and level(dut.vt_force) == 1
    await bus_write(dut, CONTROL, 0x04)
    await wait_level(dut.locked, 1, 60, "lock after power-down")


# PUMP TRIM

@cocotb.test(timeout_time=60, timeout_unit="us")
async def test_pump_trim_follows_band(dut):
    """icp_trim is the rules' table of the band in use, one reference cycle after it, through the band
    search and for every band code by override; the trim's own override wins over the table."""
    plant, recorder, start = await power_up(dut)
    await FallingEdge(dut.clk_ref)
    before, seen = level(dut.band), set()
    while level(dut.vt_force) == 1 and now_us() - start < 20:
        await FallingEdge(dut.clk_ref)
        assert level(dut.icp_trim) == rules.icp_trim(before), f"band {before}: trim {level(dut.icp_trim)}"
        before = level(dut.band)
        seen.add(before)
    assert len(seen) >= 4, f"the band search tried only bands {sorted(seen)}"

    for code in range(1 << rules.BAND_BITS):
        await bus_write(dut, BAND_VALUE, code)
        await bus_write(dut, OVERRIDE_ENABLE, 0x01)
        await FallingEdge(dut.clk_ref)
        assert level(dut.band) == code and level(dut.icp_trim) == rules.icp_trim(code), f"band {code}"
        assert await bus_read(dut, ICP_TRIM) == rules.icp_trim(code)

    for trim in range(4):
        await bus_write(dut, ICP_TRIM_VALUE, trim)
        await bus_write(dut, OVERRIDE_ENABLE, ICP_TRIM_OVERRIDE | 0x01)
        await FallingEdge(dut.clk_ref)
        assert level(dut.icp_trim) == trim
        assert await bus_read(dut, ICP_TRIM) == trim and await bus_read(dut, ICP_TRIM_VALUE) == trim
    assert await bus_read(dut, OVERRIDE_ENABLE) == ICP_TRIM_OVERRIDE | 0x01
    await bus_write(dut, OVERRIDE_ENABLE, 0x01)
    await FallingEdge(dut.clk_ref)
    assert level(dut.icp_trim) == rules.icp_trim(level(dut.band))
