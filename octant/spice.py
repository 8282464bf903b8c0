import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
BEHAVIOURAL = ROOT / "benches" / "behavioural"
LEAF_CELLS = ["octant_bias", "octant_pfd", "octant_cp", "octant_lf", "octant_vco",
              "octant_div2cml", "octant_c2c", "octant_tspc2", "octant_ring"]

FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|singular matrix|no such vector"
                   r"|vector \S+ is not available"
                   r"|could not find|unknown subckt|simulation\(s\) aborted|measurement .* failed",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff gives, read from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: %s unset" % ", ".join(missing))
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError("missing %s" % path)

    def includes(self, behavioural=()):
        """Lines that load the models, the leaf cells and the levels above them."""
        lines = [".include %s" % self.header]
        unknown = sorted(set(behavioural) - set(LEAF_CELLS))
        if unknown:
            raise SimulationError("no behavioural model for %s" % ", ".join(unknown))
        if behavioural:
            # the cells signoff gives, less the swapped ones, then their models
            lines.append(".include %s" % self._without(behavioural))
            lines += [".include %s" % (BEHAVIOURAL / ("%s.spice" % cell)) for cell in behavioural]
        else:
            lines.append(".include %s" % self.netlist)
        lines.append(".include %s" % (BLOCKS / "coil.spice"))
        lines.append(".include %s" % (BLOCKS / "octant_top.spice"))
        return "\n".join(lines) + "\n"

    def _without(self, cells):
        text = self.netlist.read_text()
        kept, skip = [], False
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt" and words[1] in cells:
                skip = True
            if not skip:
                kept.append(line)
            if words and words[0].lower() == ".ends" and skip:
                skip = False
        path = self.folder / "cells_kept.spice"
        path.write_text("\n".join(kept) + "\n")
        return path


def run(deck, folder, name):
    """Run one ngspice deck in batch mode; raise SimulationError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / ("%s.sp" % name)
    log_path = folder / ("%s.log" % name)
    deck_path.write_text(deck)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exited %d, see %s" % (name, result.returncode, log_path))
    for line in result.stdout.splitlines():
        if FATAL.search(line) and not line.lstrip().startswith("*"):
            raise SimulationError("%s: %s (see %s)" % (name, line.strip(), log_path))
    return seconds


class Closing:
    """Closes itself on leaving a with block."""

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


class Session(Closing):
    """One interactive ngspice process, for a run that changes codes or temperature between analyses
    and must keep its mismatch draw."""

    MARK = "octant-session-ready"

    def __init__(self, folder, name, deck, setup):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.log_path = self.folder / ("%s.log" % name)
        self.log = open(self.log_path, "w")
        self.seconds = 0.0
        deck_path = self.folder / Path(deck).name
        deck_path.write_text(Path(deck).read_text())
        (self.folder / Path(setup[0]).name).write_text(setup[1])
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set num_threads=1")
        self.command("source %s" % deck_path.name)

    def command(self, *lines):
        """Send lines, wait until ngspice has done them; raise SimulationError on any failure."""
        if self.process.poll() is not None:
            raise SimulationError("%s: ngspice has exited, see %s" % (self.name, self.log_path))
        start = time.monotonic()
        self.process.stdin.write("\n".join(lines) + "\necho %s\n" % self.MARK)
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            output.append(line)
        else:
            raise SimulationError("%s: ngspice stopped during %r, see %s" % (self.name, lines[0], self.log_path))
        self.log.flush()
        self.seconds += time.monotonic() - start
        for line in output:
            if line.lstrip().startswith("ngspice") and "->" in line:
                continue
            if FATAL.search(line):
                raise SimulationError("%s: %s (see %s)" % (self.name, line.strip(), self.log_path))
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
        self.log.close()


class SessionRun(Closing):
    """A bench's run that holds one Session as self.session and closes it on leaving a with block."""

    session = None

    def close(self):
        if self.session is not None:
            self.session.close()
