"""Wiring capacitance on nets of an extracted netlist: the sum of the capacitors with an end on each net
(to ground and to other nets alike), in fF, as Magic writes them (`Cname a b value`, value in F or with a
SPICE suffix).

Usage: python3 -m octant.node_caps NETLIST NET...   (prints one line a net: total, then the largest parts)
"""
import re
import sys

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def farads(text):
    """A SPICE capacitance value (1.2e-15, 12.4f) in F; ValueError on anything else."""
    match = VALUE.match(text.strip().lower())
    if not match:
        raise ValueError("not a capacitance value: %r" % text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def node_capacitance(lines, nets):
    """{net: {other end: fF}} for each net named, from the netlist's capacitor lines."""
    parts = {net: {} for net in nets}
    for line in lines:
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError("capacitor line without two ends and a value: %r" % line.strip())
        a, b, value = fields[1], fields[2], farads(fields[3]) * 1e15
        for net, other in ((a, b), (b, a)):
            if net in parts:
                parts[net][other] = parts[net].get(other, 0.0) + value
    return parts


def main(path, nets):
    with open(path) as handle:
        parts = node_capacitance(handle, nets)
    for net in nets:
        ends = sorted(parts[net].items(), key=lambda item: -item[1])
        print("%s %.1f fF (%s)" % (net, sum(parts[net].values()),
                                   ", ".join("%s %.1f" % end for end in ends[:5])))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
