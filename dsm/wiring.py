"""Wiring capacitance of chosen nets in an extracted netlist.

Reads the capacitors that Magic's extraction writes (C lines of two nodes and a value in
farads) and sums, for each net asked for, every capacitor with one end on it: to ground,
to the wells and to other nets alike. Devices are not counted.

    python3 -m dsm.wiring build/extracted/core.spice sum_p sum_n vb xtrim_vt
"""

import sys
from pathlib import Path

from dsm.measure import MeasureError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value_farads(text):
    """A SPICE capacitance: plain (2.1e-14) or with a scale suffix (21f)."""
    text = text.lower()
    scale = 1.0
    if text[-1] in SUFFIX:
        text, scale = text[:-1], SUFFIX[text[-1]]
    try:
        return float(text) * scale
    except ValueError:
        raise MeasureError(f"capacitance {text!r} is not a number") from None


def net_capacitance(text, nets):
    """{net: (total fF, {other net: fF})} of the C lines of one netlist text."""
    found = {net: [0.0, {}] for net in nets}
    seen = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasureError(f"line {number}: capacitor {line!r} is not name, two nodes and a value")
        a, b, farads = fields[1], fields[2], value_farads(fields[3])
        seen.update((a, b))
        for here, there in ((a, b), (b, a)):
            if here in found:
                found[here][0] += farads * 1e15
                found[here][1][there] = found[here][1].get(there, 0.0) + farads * 1e15
    missing = [net for net in nets if net not in seen]
    if missing:
        raise MeasureError(f"no capacitor on {', '.join(missing)}")
    return {net: (total, others) for net, (total, others) in found.items()}


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m dsm.wiring NETLIST NET [NET ...]")
    path = Path(argv[0])
    if not path.is_file():
        raise SystemExit(f"{path}: no such netlist")
    for net, (total, others) in net_capacitance(path.read_text(), argv[1:]).items():
        largest = sorted(others.items(), key=lambda item: -item[1])[:3]
        print(f"{net}: {total:.1f} fF; largest to " + ", ".join(f"{other} {ff:.1f} fF" for other, ff in largest))


if __name__ == "__main__":
    main(sys.argv[1:])
