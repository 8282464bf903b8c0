"""Writes doc/datasheet.md from the last sign-off runs' tables (`make datasheet`).

Usage: python3 -m octant.datasheet [--chip build/signoff/octant] [--ring build/signoff/ring] [--out doc/datasheet.md]
"""
import argparse
import csv
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
# what each bench simulates, for the source column
SOURCE = {
    "model": "model fitted to block benches (extracted ring)",
    "gain": "model fitted to block benches",
    "loop": "transistors, extracted ring",
    "ring": "transistors, extracted ring",
    "tracked": "transistors, extracted ring",
    "release": "transistors, extracted ring",
    "carry": "transistors, extracted ring",
    "bank": "transistors, extracted ring",
    "ring_alone": "transistors, extracted ring",
    "vco": "transistors, schematic",
    "spur": "transistors, schematic",
    "logic": "RTL (cocotb, Icarus)",
    "flow": "routed layout (OpenROAD)",
}
# ports of octant_top that a user connects
PORTS = [
    ("vdd, vss", "supply", "1.8 V +/- 5 %"),
    ("ref", "in", "50 MHz reference"),
    ("ph0 .. ph7", "out", "the eight phases, 45 degrees apart at 800 MHz, CMOS, 20 fF each"),
    ("clk_ring, rep_ring", "out", "main and replica ring / 8 (100 MHz once trimmed), to the logic"),
    ("fb100", "out", "oscillator / 16, to the logic's band counter"),
    ("band[3:0], icp_trim[1:0]", "in", "oscillator bank and pump current step, from the logic"),
    ("rcode[5:0], rcode_rep[5:0]", "in", "main and replica ring codes, from the logic"),
    ("inj_en, cp_en, vt_force, div_rstb", "in", "injection, pump, vtune hold, feedback divider reset"),
    ("pd", "in", "turns off the bias currents and resets the dividers. The CML-to-CMOS buffers stay self-biased "
     "and keep drawing current, and ph0 to ph7, clk_ring and rep_ring are undefined while pd is high; no "
     "bench has held the whole chip with pd high, so its supply current there is not known"),
    ("vtune", "analog", "control voltage, for test"),
]
# a row whose bench measures less than the row's text in the limits file says what the bench measures
MEASURED = {
    "release_drift": "free-run offset of the held code, from a free-run trial; the released ring's frequency "
                     "swings about it after a release, which this figure does not include",
}


class DatasheetError(Exception):
    pass


def read_table(path):
    """(row, where, value) for each line of a sign-off run's spec/values.csv; a missing file, a table
    without its columns or a line without a number is an error."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError("no sign-off table at %s: run the sign-off first" % path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError("%s: not a sign-off values table" % path)
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError("%s: row %s at %s has no number (%r)"
                                     % (path, line["row"], line["where"], line["value"])) from None
            yield line["row"], line["where"], value


def read_values(path):
    """{(row, corner): [values]} from a sign-off run's spec/values.csv."""
    values = defaultdict(list)
    for row, where, value in read_table(path):
        values[(row, where.split()[0])].append(value)
    if not values:
        raise DatasheetError("%s holds no rows" % path)
    return values


def worst(values, low, high):
    """The sample that sits nearest its limit, or the least and greatest where both bounds stand."""
    if low is not None and high is not None:
        return min(values), max(values)
    if high is not None:
        return (max(values),)
    return (min(values),)


def bench_figures(folder, bench, corner):
    """The figures that a bench printed at a corner, from its command.log."""
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise DatasheetError("no log of the %s bench at %s in %s" % (bench, corner, folder))
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def number(value):
    return "%.4g" % value


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return "%s to %s%s" % (number(low), number(high), unit)
    if high is not None:
        return "<= %s%s" % (number(high), unit)
    return ">= %s%s" % (number(low), unit)


def row_table(rows, values):
    lines = ["| row | limit | tt | ss | ff | from |", "|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            if not found:
                cells.append("")
                continue
            text = " to ".join(dict.fromkeys(number(v) for v in worst(found, row.get("min"), row.get("max"))))
            if len(found) > 1:
                text += " (%d samples)" % len(found)
            cells.append(text)
        if not any(cells):
            cells[0] = "not run"
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        about = MEASURED.get(row["name"], row.get("about", "")).replace("|", "\\|")
        lines.append("| %s: %s | %s | %s | %s |" % (name, about, limit_text(row), " | ".join(cells),
                                                     SOURCE.get(bench, bench)))
    return "\n".join(lines)


def doc_section(path, heading):
    """A section of a project document, from its heading to the next one of the same level."""
    text = (ROOT / path).read_text()
    match = re.search(r"^## %s\n(.*?)(?=^## |\Z)" % re.escape(heading), text, re.S | re.M)
    if not match:
        raise DatasheetError("%s has no section %r" % (path, heading))
    return match.group(1).strip()


def corner_row(name, figures, key):
    """A table line of one figure at each corner."""
    return "| %s | %s |" % (name, " | ".join(number(figures[c][key]) if key in figures[c] else "" for c in CORNERS))


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def write(chip, ring, out, run=None):
    chip_values = read_values(Path(chip) / "spec" / "values.csv")
    ring_values = read_values(Path(ring) / "spec" / "values.csv")
    chip_rows = rows_of("signoff/octant.toml")
    ring_rows = rows_of("signoff/ring.toml")
    model = {corner: bench_figures(chip, "model", corner) for corner in CORNERS}
    release = {corner: bench_figures(chip, "release", corner) for corner in CORNERS}
    loop = {corner: bench_figures(chip, "loop", corner) for corner in CORNERS}
    plots = sorted(p.name for p in (ROOT / "doc" / "plots").glob("*.png"))

    text = []
    text.append("# pulse-octant datasheet\n")
    run = run or "the last sign-off runs in `%s` and `%s`, at commit %s" % (chip, ring, commit())
    text.append("This file is generated by `octant/datasheet.py` (`make datasheet`) from the tables of %s. "
                "Edit the generator, not this file.\n" % run)
    text.append("pulse-octant is an eight-phase 800 MHz clock for SKY130 1.8 V chips, the receive clock shared by "
                "four quarter-rate 3.2 Gb/s lanes. An integer-N charge-pump PLL puts an LC oscillator at 1.6 GHz "
                "from a 50 MHz reference; its divide-by-2 injection-locks a four-stage CML ring, whose four "
                "differential outputs, buffered to CMOS, are the eight phases. The ring's 6-bit load bank is "
                "trimmed at start-up and tracked on a replica ring while the chip runs.\n")
    text.append("## Operating conditions\n")
    text.append("| corner | process | supply | temperature | resistors and capacitors | coil Q |\n|---|---|---|---|---|---|")
    limits = tomllib.loads((ROOT / "signoff/octant.limits.toml").read_text())
    for corner in limits["corner"]:
        text.append("| %s | %s | %.2f V | %g C | %s | %s |" % (
            corner["name"], corner["process"], corner["vdd"], corner["temp"],
            corner.get("res", "typical"), corner.get("params", {}).get("coil_q", "")))
    text.append("")
    text.append("## Pins\n")
    text.append("| pin | direction | use |\n|---|---|---|")
    text += ["| `%s` | %s | %s |" % port for port in PORTS]
    text.append("")
    text.append("## Specification and results\n")
    text.append("Each figure is the worst of its corner (both extremes for a row with two bounds, the worst sample "
                "where a row has samples). Jitter is an estimate from simulated device noise.\n")
    text.append(row_table(chip_rows, chip_values))
    text.append("")
    text.append(row_table(ring_rows, ring_values))
    text.append("")
    text.append("## Loop\n")
    text.append("| figure | tt | ss | ff |\n|---|---|---|---|")
    for name, key, source in [("bandwidth, model (MHz)", "bw_mhz", model), ("phase margin (deg)", "phase_margin_deg", model),
                              ("peaking (dB)", "peaking_db", model), ("oscillator gain at lock (MHz/V)", "kvco_mhz_per_v", loop),
                              ("band code", "band_code", loop), ("ring code", "ring_code", loop),
                              ("vtune in lock (V)", "vtune_v", loop), ("power (mW)", "power_mw", loop)]:
        text.append(corner_row(name, source, key))
    text.append("")
    text.append("## Calibration and recovery\n")
    text.append("| time | tt | ss | ff |\n|---|---|---|---|")
    text.append(corner_row("lock from power-up, both searches included (us)", model, "lock_us"))
    text.append(corner_row("relock after the reference returns (us)", model, "relock_us"))
    text.append("")
    text.append("The times come from the logic closed around the loop model in cocotb. The sequence:\n")
    text.append(doc_section("doc/logic.md", "Sequence"))
    text.append("")
    text.append("## Reference outage\n")
    text.append("During a loss of reference the ring holds its code and runs free. The held code's offset and its "
                "drift are read in free-run trials at the corner's temperature and 20 C from it (release bench). "
                "After a release the ring's frequency swings about that offset, which these figures do not "
                "include, so the tolerated change counts the held offset alone.\n")
    text.append("| figure | tt | ss | ff |\n|---|---|---|---|")
    text.append(corner_row("held code's free-run offset from 800 MHz (%)", release, "held_offset_pct"))
    text.append(corner_row("held code's free-run drift per degree (%/C)", release, "drift_per_c_pct"))
    text.append(corner_row("temperature change an outage tolerates within 2 %, counting the held offset "
                           "alone (C)", release, "outage_tolerance_c"))
    text.append("")
    text.append("## Registers\n")
    text.append(doc_section("doc/logic.md", "Registers"))
    text.append("")
    text.append("## Plots\n")
    text += ["- `doc/plots/%s`" % name for name in plots]
    text.append("")
    Path(out).write_text("\n".join(text))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="octant.datasheet")
    parser.add_argument("--chip", default="build/signoff/octant")
    parser.add_argument("--ring", default="build/signoff/ring")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--run", help="the run that made the tables, in words, where it is not this checkout's")
    args = parser.parse_args(argv)
    try:
        print("wrote", write(args.chip, args.ring, args.out, args.run))
    except (DatasheetError, KeyError) as error:
        print("datasheet: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
