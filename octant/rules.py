import math
from dataclasses import dataclass, field
from numbers import Real

F_REF = 50e6
F_OSCILLATOR = 1.6e9
F_RING = 800e6
BAND_BITS = 4
RING_BITS = 6

# WINDOWS

BAND_WINDOW = 128
SAR_WINDOW = 100
FINAL_WINDOW = 250
TRACK_WINDOW = FINAL_WINDOW

# counted edges per cycle of the counted clock
OSCILLATOR_EDGES = 1 / 16      # rising edges of fb100
RING_EDGES = 2 / 8             # both edges of ring /8


# CHECKS

def _whole(value, name, least=0):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value!r}")
    return int(value)


def _frequency(value, name="frequency", positive=False):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ValueError(f"{name} must be a number of Hz, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{name} must be a finite {'positive' if positive else 'non-negative'} "
                         f"frequency, not {value!r}")
    return value


def _width(width):
    return _whole(width, "width", 1)


def _code(code, width):
    code = _whole(code, "code")
    if code >= 1 << width:
        raise ValueError(f"code {code} outside 0 .. {(1 << width) - 1}")
    return code


def _callable(function, name):
    if not callable(function):
        raise ValueError(f"{name} must be callable, not {function!r}")
    return function


# COUNTS

def count(frequency, cycles, edges_per_cycle, phase=0.0):
    """Counter reading over `cycles` reference cycles; `phase` is where the first counted edge
    falls, as a fraction of the spacing between counted edges (0 on the bench)."""
    frequency = _frequency(frequency)
    cycles = _whole(cycles, "cycles", 1)
    if isinstance(edges_per_cycle, bool) or not isinstance(edges_per_cycle, Real):
        raise ValueError(f"edges_per_cycle must be a number, not {edges_per_cycle!r}")
    if not (math.isfinite(edges_per_cycle) and edges_per_cycle > 0):
        raise ValueError(f"edges_per_cycle must be finite and positive, not {edges_per_cycle!r}")
    if isinstance(phase, bool) or not isinstance(phase, Real) or not 0 <= phase < 1:
        raise ValueError(f"phase must lie in [0, 1), not {phase!r}")
    # divided by F_REF last so that whole cases stay exact: 800 MHz over 250 cycles is 1000.0
    return math.floor(frequency * edges_per_cycle * cycles / F_REF + phase)


def ring_target(window):
    return count(F_RING, window, RING_EDGES)


def band_target(window=BAND_WINDOW):
    return count(F_OSCILLATOR, window, OSCILLATOR_EDGES)


# 0.4 % of the 800 MHz count
TRACK_DEADBAND = ring_target(TRACK_WINDOW) * 4 // 1000

# A counter reads up to one count high depending on where its window starts. A neighbour must be
# nearer by two counts, so two readings of the same pair of codes can never make the code step back.
TRACK_MARGIN = 2


# PUMP TRIM

# The pump current steps up on two sets of band codes. One unit (+14 %) on bands 0 to 3, which the slow
# capacitors pick (ss at 125 C picks band 3): with Icp R flat the slow corner's R C1 is 1.34 times tt's,
# and its whole deck answers the 200 ps step at 0.85 of the model's gain (loop bench at ss), which leaves
# the lock row's residual near its limit without the step. Two units (+28 %) on band 11, where ff's search lands low on the
# varactor (70.3 MHz/V at the lock point against tt's 83.6; ff at 125 C and 1.71 V reads 73.7 there): the
# ff search sits on a count boundary between bands 11 and 12 (78.4 MHz/V), and band 11 left the loop slow
# enough to miss ring_lock at ff: 177 ppm without a step, 123 ppm with one (design failures, loop); the
# whole deck there answers at 0.84 of the model's gain. ss at -40 C picks
# band 4 and is left out: its oscillator gain is already the highest of the ranges (tuning survey, block
# notes). ICP_TRIM holds the trim code of each band code; the logic's pump_trim is the same table.
# Trim code 3 is reached by the register override alone.
ICP_TRIM = (1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 2, 0, 0, 0, 0)


def icp_trim(band):
    """The pump trim code for a band code."""
    band = _code(band, BAND_BITS)
    return ICP_TRIM[band]


# SEARCH

@dataclass
class SearchRecord:
    tried: list = field(default_factory=list)
    frequencies: dict = field(default_factory=dict)
    final_counts: dict = field(default_factory=dict)


def nearer_search(trial, width, target_frequency, rising, sar_cycles, final_cycles, edges_per_cycle,
                  final_trial=None):
    """SAR from the top bit on counts over sar_cycles, then the code and its neighbour across the
    crossing counted over final_cycles; the nearer count wins and a tie keeps the SAR's code.
    final_trial, where given, gives the final pair's Hz in place of trial (a bench that measures the
    SAR's trials more coarsely than the final pair's). Record: codes in the order counted, Hz of each
    code as last measured, counts of the final pair."""
    trial = _callable(trial, "trial")
    final_trial = trial if final_trial is None else _callable(final_trial, "final_trial")
    width = _width(width)
    target_frequency = _frequency(target_frequency, "target_frequency", positive=True)
    if not isinstance(rising, bool):
        raise ValueError(f"rising must be True or False, not {rising!r}")
    sar_target = count(target_frequency, sar_cycles, edges_per_cycle)
    final_target = count(target_frequency, final_cycles, edges_per_cycle)
    record = SearchRecord()

    finals = set()

    def measured(code, cycles, final=False):
        if final and final_trial is not trial and code not in finals:
            record.frequencies[code] = _frequency(final_trial(code), f"final_trial({code})")
            finals.add(code)
        elif code not in record.frequencies:
            record.frequencies[code] = _frequency(trial(code), f"trial({code})")
        record.tried.append(code)
        return count(record.frequencies[code], cycles, edges_per_cycle)

    def toward(reading, target):
        # slow for a rising bank, fast for a falling one: the next code moves toward the target
        return (reading <= target) == rising

    # SAR
    code = 0
    for bit in reversed(range(width)):
        candidate = code | 1 << bit
        if toward(measured(candidate, sar_cycles), sar_target):
            code = candidate

    # FINAL PAIR
    chosen = measured(code, final_cycles, final=True)
    record.final_counts[code] = chosen
    neighbour = code + 1 if toward(chosen, final_target) else code - 1
    if 0 <= neighbour < 1 << width:
        other = measured(neighbour, final_cycles, final=True)
        record.final_counts[neighbour] = other
        if abs(other - final_target) < abs(chosen - final_target):
            code = neighbour
    return code, record


def band_search(trial, width=BAND_BITS):
    return nearer_search(trial, width, F_OSCILLATOR, False, BAND_WINDOW, BAND_WINDOW, OSCILLATOR_EDGES)


def ring_search(trial, width=RING_BITS, final_trial=None):
    return nearer_search(trial, width, F_RING, True, SAR_WINDOW, FINAL_WINDOW, RING_EDGES, final_trial)


# TRACKING

class TrackingLimit(Exception):
    def __init__(self, codes):
        super().__init__(f"tracking still stepping after {len(codes) - 1} periods: codes {codes}")
        self.codes = codes


def tracking_target(main_count, replica_count, window=FINAL_WINDOW):
    """Replica count at which the main ring runs at 800 MHz: the counts of both rings at one code
    differ by replica - main, and that difference is kept."""
    main_count = _whole(main_count, "main_count")
    replica_count = _whole(replica_count, "replica_count")
    target = replica_count + ring_target(window) - main_count
    if target < 0:
        raise ValueError(f"negative tracking target {target} from main {main_count}, "
                         f"replica {replica_count}")
    return target


def track_step(code, replica_count_at, target, width=RING_BITS):
    """One tracking period on the ring's rising bank: a code's count at or within TRACK_DEADBAND of
    the target stays; otherwise the neighbour toward the target is counted and taken only when its
    count is nearer by TRACK_MARGIN or more."""
    replica_count_at = _callable(replica_count_at, "replica_count_at")
    width = _width(width)
    code = _code(code, width)
    target = _whole(target, "target")
    here = _whole(replica_count_at(code), f"replica count at code {code}")
    if abs(here - target) <= TRACK_DEADBAND:
        return code
    # replica slow: higher code
    neighbour = code + 1 if here < target else code - 1
    if not 0 <= neighbour < 1 << width:
        return code
    there = _whole(replica_count_at(neighbour), f"replica count at code {neighbour}")
    if abs(there - target) <= abs(here - target) - TRACK_MARGIN:
        return neighbour
    return code


def track(code, replica_count_at, target, width, periods, step_rule=None):
    """Codes visited, the start first, up to the first period without a step; TrackingLimit when
    every one of `periods` periods stepped. step_rule, where given, takes track_step's place with
    its arguments (a bench that checks each period's decision against its measurement's error)."""
    width = _width(width)
    step_rule = track_step if step_rule is None else _callable(step_rule, "step_rule")
    codes = [_code(code, width)]
    for _ in range(_whole(periods, "periods", 1)):
        step = step_rule(codes[-1], replica_count_at, target, width)
        if step == codes[-1]:
            return codes
        codes.append(step)
    raise TrackingLimit(codes)
