import sys

import numpy as np

from octant import measure, rules
from octant.spice import ROOT, Session, SessionRun, SimulationError

RING_DECK = ROOT / "benches" / "ring.sp"
REPLICA_DECK = ROOT / "benches" / "replica.sp"
BAND_DECK = ROOT / "benches" / "band.sp"
RING_BITS = 6
BAND_BITS = 4
F_RING = 800e6
F_VCO = 1.6e9
MAX_STEP = 12e-12              # 52 steps a 1.6 GHz cycle
FREE_STOP = 10e-9
FREE_START = 4e-9
# A decision trial: the free run from 2.5 to 6 ns, which reads 0.0 to +0.32 % above the full trial's
# 4 to 10 ns (both rings, 8 codes, -40 and 125 C, tt, ss and ff, two mismatch samples each; scratch
# runs, doc/failures.md), and codes a step apart read within 0.03 % of each other's offset. The
# benches use it only where a common offset of SHORT_ERROR either way, with SHORT_SPREAD either way
# on each reading, can't change a decision of the logic's rules, and take every figure from full trials.
SHORT_STOP = 6e-9
SHORT_START = 2.5e-9
SHORT_ERROR = 0.005
SHORT_SPREAD = 0.001
EDGE = 100e-12
KICK_AT = 0.1e-9
PHASES = ["ph%d" % n for n in range(8)]


def code_bits(code, width, vdd):
    if not 0 <= code < 1 << width:
        raise ValueError("code %d outside 0 .. %d" % (code, (1 << width) - 1))
    return [vdd if code >> bit & 1 else 0.0 for bit in range(width)]


def ring_setup(corner, code=0, replica=None, enable=False, f_drive=2 * F_RING, kick_at=KICK_AT,
               step=None, release=None, behavioural=()):
    """The setup file of benches/ring.sp: models, cells, codes, enable timing and drive, and the
    replica ring at its own code unless replica is None. step = (code_b, t_step) steps the main code;
    release = (t_release, t_return) releases injection and returns it."""
    code_b, t_step = step if step else (code, 1.0)
    t_release, t_return = release if release else (1.0, 2.0)
    vdd = corner.vdd
    en_start = vdd if enable or release else 0.0
    en_mid = 0.0 if release else en_start
    values = {"vdd_run": vdd, "t_step": t_step, "t_release": t_release, "t_return": t_return,
              "en_start": en_start, "en_mid": en_mid, "en_end": en_start, "f_drive": f_drive,
              "kick_at": kick_at}
    for bit, (level_a, level_b) in enumerate(zip(code_bits(code, RING_BITS, vdd),
                                                 code_bits(code_b, RING_BITS, vdd))):
        values["bit%d_a" % bit] = level_a
        values["bit%d_b" % bit] = level_b
    # Every operating point of these decks failed Newton's first 100 iterations and then dynamic gmin
    # stepping's last step to no shunt, and ended in true gmin stepping (731 iterations at tt, code 32).
    # noopiter goes to gmin stepping at once, and a 1 Tohm shunt on every node, the size of the gmin
    # that ngspice already puts across each junction, lets that stepping end: 404 iterations, the same
    # operating point to six digits. Against the CI check before it, which ran another build of the
    # drawn ring, the ring and carry figures read within 0.0013 deg and 0.06 ps, and at ff without
    # mismatch 0.028 deg (spacing_sys) and 0.21 ps apart; builds alone differ by up to 0.035 deg there,
    # so the change's own share is not known (doc/benches.md, bench time).
    text = corner.includes(behavioural) + ".options klu noopiter gshunt=1e-12\n"
    if replica is None:
        text += "* no replica: its bias lines end near a diode's voltage\n"
        text += "".join("rspare_%s %s 0 30k\n" % (line, line) for line in ("ib_rep", "ib_repload", "ib_repdiv"))
    else:
        for bit, level in enumerate(code_bits(replica, RING_BITS, vdd)):
            values["rep%d" % bit] = level
        text += ".include %s\n" % REPLICA_DECK
    text += "".join(".param %s=%.12g\n" % item for item in values.items())
    return text


class RingRun(SessionRun):
    """One ngspice session on benches/ring.sp: a whole mismatch sample, or a nominal run, in one draw."""

    def __init__(self, corner, folder, name="ring", **setup):
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = folder
        self.name = name
        self.replica = setup.get("replica") is not None
        self.session = Session(folder, name, RING_DECK, ("ring_setup.spice", ring_setup(corner, **setup)))
        self.temperature = corner.temp
        self.runs = 0

    # SETTINGS

    def set_codes(self, main, replica=None):
        """Both codes; the replica follows the main code unless given."""
        lines = ["alter @vrcode%d[pwl] = [ 0 %g 1 %g ]" % (bit, level, level)
                 for bit, level in enumerate(code_bits(main, RING_BITS, self.vdd))]
        if self.replica:
            replica = main if replica is None else replica
            lines += ["alter @vrep%d[pwl] = [ 0 %g 1 %g ]" % (bit, level, level)
                      for bit, level in enumerate(code_bits(replica, RING_BITS, self.vdd))]
        self.session.command(*lines)

    def set_enable(self, on):
        level = self.vdd if on else 0.0
        self.session.command("alter @vinjen[pwl] = [ 0 %g 1 %g ]" % (level, level))

    def set_enable_edges(self, start_on, edges):
        """The enable starts on or off and toggles at each time in edges, with 100 ps edges."""
        level = self.vdd if start_on else 0.0
        points = [0.0, level]
        for edge in edges:
            points += [edge, level]
            level = self.vdd - level
            points += [edge + EDGE, level]
        self.session.command("alter @vinjen[pwl] = [ %s ]" % " ".join("%g" % value for value in points))

    def set_code_step(self, code_a, code_b, t_step):
        """The main code steps from code_a to code_b at t_step with 100 ps edges."""
        lines = []
        for bit, (level_a, level_b) in enumerate(zip(code_bits(code_a, RING_BITS, self.vdd),
                                                     code_bits(code_b, RING_BITS, self.vdd))):
            lines.append("alter @vrcode%d[pwl] = [ 0 %g %g %g %g %g ]"
                         % (bit, level_a, t_step, level_a, t_step + EDGE, level_b))
        self.session.command(*lines)

    def set_drive(self, frequency):
        half = self.vdd / 2
        self.session.command("alter @vtankp[sin] = [ %g 0.5 %g 0 0 0 ]" % (half, frequency),
                             "alter @vtankn[sin] = [ %g 0.5 %g 0 0 180 ]" % (half, frequency))

    def set_kick(self, at):
        """The start kick of the main ring, which sets its phase against the drive."""
        self.session.command("alter @ikick[pulse] = [ 0 100u %g 20p 20p 100p 1 ]" % at)

    def set_temperature(self, temp):
        self.session.command("option temp=%g" % temp)
        self.temperature = temp

    # ANALYSES

    def transient(self, tstop, vectors, max_step=MAX_STEP):
        self.runs += 1
        output = "%s_%03d.txt" % (self.name, self.runs)
        # only the vectors read are saved; "delete all" clears the save list for the next analysis
        self.session.command("save %s" % " ".join(vectors), "tran 1p %g 0 %g" % (tstop, max_step),
                             "set wr_singlescale", "wrdata %s %s" % (output, " ".join(vectors)),
                             "destroy all", "delete all")
        return measure.read_wrdata(self.folder / output, vectors)

    def free_run(self, main, replica=None, short=False):
        """Free-run frequencies of the main ring and of the replica (None without one), injection off.
        A short trial (a decision trial, SHORT_STOP) returns None where a ring has fewer than two
        rising edges in its window."""
        self.set_codes(main, replica)
        self.set_enable(False)
        vectors = ["v(o1p)", "v(o1n)"] + (["v(xtracker.r1p)", "v(xtracker.r1n)"] if self.replica else [])
        start, stop = (SHORT_START, SHORT_STOP) if short else (FREE_START, FREE_STOP)
        data = self.transient(stop, vectors)
        time_axis = data["time"]
        rings = [("v(o1p)", "v(o1n)")] + ([("v(xtracker.r1p)", "v(xtracker.r1n)")] if self.replica else [])
        frequencies = []
        for plus, minus in rings:
            difference = data[plus] - data[minus]
            if not short:
                frequencies.append(measure.frequency(time_axis, difference, 0.0, start, stop))
                continue
            try:
                # as many whole periods as the window holds, one at the least
                frequencies.append(measure.frequency(time_axis, difference, 0.0, start, stop, min_edges=2))
            except measure.TooFewEdges:
                return None
        return frequencies[0], (frequencies[1] if self.replica else None)

    def replica_power(self, code):
        """Supply power of the replica ring, its loads and divider, free at the code, from FREE_START on."""
        if not self.replica:
            raise SimulationError("this run has no replica")
        self.set_codes(code)
        self.set_enable(False)
        data = self.transient(FREE_STOP, ["i(vsup_rep)"])
        return measure.average_power(data["time"], -data["i(vsup_rep)"], self.vdd, FREE_START, FREE_STOP)

    def injected(self, code, f_ring, tstop, vectors=None):
        """The main ring injected at f_ring from the CML divider; buffered phases and ring nodes."""
        vectors = vectors or ["v(%s)" % name for name in PHASES]
        self.set_codes(code)
        self.set_drive(2 * f_ring)
        self.set_enable(True)
        return self.transient(tstop, vectors)


def ring_frequency(data, start, stop, level):
    """Mean frequency of the eight buffered phases over a window."""
    values = [measure.frequency(data["time"], data["v(%s)" % name], level, start, stop) for name in PHASES]
    return float(np.mean(values))


def phase_edges(data, start, stop, level):
    edges = []
    for name in PHASES:
        rises = measure.crossings(data["time"], data["v(%s)" % name], level, "rise")
        edges.append(rises[(rises >= start) & (rises <= stop)])
    if min(edge.size for edge in edges) < 2:
        raise SimulationError("a buffered phase has fewer than 2 edges in %g .. %g s" % (start, stop))
    return edges


def print_figures(figures):
    """Figures as the sign-off reads them: name = number."""
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value))


def run_bench(name, main):
    """Run a bench's main; a failed simulation or measurement exits 1 with its reason."""
    try:
        sys.exit(main())
    except (SimulationError, measure.WaveformError, ValueError, rules.TrackingLimit) as problem:
        print("%s bench failed: %s" % (name, problem), file=sys.stderr)
        sys.exit(1)
