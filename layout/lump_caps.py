"""Coupling capacitors under a threshold, re-referenced to vss: each one between two signal nets becomes
the same capacitance from each of its nets to vss, and every net's capacitors to vss are summed into one.
Each net keeps its whole capacitance; only the Miller share of the small couplings goes (each is under
LUMP_FF). Couplings at or over the threshold, and capacitors to vdd, stay as Magic wrote them.

It halves the ring deck's run time: a ring_alone run at tt took 26 s against 48 s with the couplings of
under 0.2 fF simply left out (3,028 of 4,676 capacitors, 116.5 fF of 13,108.5), whose frequency moved
0.8 %; re-referenced, each net keeps its capacitance (doc/layout.md gives the figures of both netlists).

Usage: python3 layout/lump_caps.py IN.spice OUT.spice
"""
import re
import sys

LUMP_FF = 0.5
RAILS = ("vdd", "vss")
UNIT = {"f": 1.0, "p": 1e3, "a": 1e-3}


def femtofarads(text):
    """A SPICE capacitance in fF: '0.19715p' -> 197.15, '12.3f' -> 12.3, '1e-15' -> 1.0."""
    text = text.lower()
    if text and text[-1] in UNIT:
        return float(text[:-1]) * UNIT[text[-1]]
    value = float(text) * 1e15
    if not 0 <= value < 1e9:
        raise ValueError("not a capacitance: %r" % text)
    return value


def lump(lines, threshold=LUMP_FF):
    """The netlist's lines with small couplings moved to vss and caps to vss summed a net.
    Returns (lines, kept couplings, lumped couplings, total fF before, total fF after)."""
    out, to_vss, order = [], {}, []
    kept = lumped = 0
    before = 0.0
    ends = None
    for line in lines:
        if re.match(r"^C\S*\s", line):
            fields = line.split()
            if len(fields) < 4:
                raise ValueError("capacitor line without a value: %r" % line)
            a, b, value = fields[1], fields[2], femtofarads(fields[3])
            before += value
            if a == b:
                continue
            if "vss" in (a, b):
                net = b if a == "vss" else a
                if net not in to_vss:
                    order.append(net)
                to_vss[net] = to_vss.get(net, 0.0) + value
                continue
            if a in RAILS or b in RAILS or value >= threshold:
                out.append(line if line.endswith("\n") else line + "\n")
                kept += 1
                continue
            lumped += 1
            for net in (a, b):
                if net not in to_vss:
                    order.append(net)
                to_vss[net] = to_vss.get(net, 0.0) + value
            continue
        if line.startswith(".ends"):
            ends = line
            continue
        out.append(line)
    if ends is None:
        raise ValueError("no .ends line")
    for index, net in enumerate(order):
        out.append("Clump%d %s vss %.6gf\n" % (index, net, to_vss[net]))
    out.append(ends)
    after = sum(to_vss.values()) + sum(femtofarads(line.split()[3]) for line in out
                                       if re.match(r"^C\S*\s", line) and not line.startswith("Clump"))
    return out, kept, lumped, before, after


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    out, kept, lumped, before, after = lump(lines)
    # a coupling lumped counts once in `before` and twice in `after` (once a net)
    with open(target, "w") as handle:
        handle.writelines(out)
    print("lump_caps: %d couplings under %g fF to vss, %d kept; %.1f fF of capacitors in, %.1f fF to "
          "nets out (a lumped coupling counts on both its nets)" % (lumped, LUMP_FF, kept, before, after))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
