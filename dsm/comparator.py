"""Comparator offset, decisions and delay."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata, rising_edges, sample_at, sample_bits

PERIOD = 500e-9
# Differential input of each check cycle, about the offset
CHECK_STEPS = (1e-3, -1e-3, 0.4, -1e-3, -0.4, 1e-3, -1e-3, 1e-3)
# The deck bisects 80 mV in 12 probes, to a bracket of 19.5 uV
SEARCH_RESOLUTION = 25e-6
STEP_TOLERANCE = 20e-6
INPUT_BEFORE_EDGE = 5e-9
DECISION_BEFORE_EDGE = 5e-9
# Kickback on inp is read in the first 300 ns of these cycles, away from the input steps
KICK_CYCLES = (2, 4, 6, 8)
KICK_WINDOW = 300e-9
VECTORS = ["v(clk)", "v(bs)", "vid", "kick", "i(vddc)"]


def read_probes(log_text):
    """Rows of (input, bs level, supply) from the deck's 'probe' lines, in the order run."""
    rows = []
    for number, line in enumerate(log_text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "probe":
            continue
        if len(fields) != 4:
            raise MeasureError(f"run.log:{number}: probe line {line.strip()!r} does not hold three numbers")
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"run.log:{number}: non-numeric entry in {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"run.log:{number}: non-finite entry in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError("run.log holds no probe line")
    return np.array(rows)


def probe_decisions(levels, supply):
    """Decision of each probe; a level between 0.2 and 0.8 of the supply is ambiguous and raises."""
    levels = np.asarray(levels, dtype=float)
    ambiguous = np.nonzero((levels > 0.2 * supply) & (levels < 0.8 * supply))[0]
    if ambiguous.size:
        raise MeasureError(f"probe {ambiguous[0] + 1} ends with bs at {levels[ambiguous[0]]:.3f} V, "
                           f"neither 0 nor 1")
    return (levels > supply / 2).astype(int)


def find_offset(inputs, decisions, resolution=SEARCH_RESOLUTION):
    """Differential input at which the decision turns from 0 to 1, in V.

    It is the middle of the bracket between the highest input decided 0 and the lowest decided 1.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.shape != decisions.shape or inputs.size == 0:
        raise MeasureError("the search needs one decision for each probe input")
    zeros, ones = inputs[decisions == 0], inputs[decisions == 1]
    if not ones.size:
        raise MeasureError(f"no probe decided 1, up to {1e3 * inputs.max():.3f} mV: "
                           "the offset lies above the search range, or the decision is inverted")
    if not zeros.size:
        raise MeasureError(f"no probe decided 0, down to {1e3 * inputs.min():.3f} mV: "
                           "the offset lies below the search range, or the decision is inverted")
    low, high = zeros.max(), ones.min()
    if low >= high:
        raise MeasureError(f"a probe at {1e3 * low:.4f} mV decided 0 and one at {1e3 * high:.4f} mV "
                           "decided 1: the decisions do not rise with the input")
    if high - low > resolution:
        raise MeasureError(f"the search ended on a bracket of {1e6 * (high - low):.1f} uV, "
                           f"wider than {1e6 * resolution:.1f} uV")
    return float((low + high) / 2)


def first_crossing(time, values, level, start, stop, rising):
    """Time where a waveform first passes level in the given direction within [start, stop]; None if never."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        return None
    t, v = time[inside], values[inside]
    above = v > level
    passes = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    if not passes.size:
        return None
    k = passes[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def check_cycles(time, clk, bs, vid, offset, supply, steps=CHECK_STEPS):
    """Errors, and the delay of each cycle whose expected decision changes, about the offset.

    Returns (edges, errors, delays) with delays {cycle: seconds or None}, cycles counted from 1.
    A cycle whose input lies off its step about the offset raises, because its decision would
    then not show the comparator at the intended overdrive.
    """
    time = np.asarray(time, dtype=float)
    bs = np.asarray(bs, dtype=float)
    steps = np.asarray(steps, dtype=float)
    edges = rising_edges(time, clk, supply)
    if edges.size != steps.size:
        raise MeasureError(f"{edges.size} rising clock edges, expected {steps.size}")

    # inputs about the offset, settled before each edge
    applied = sample_at(time, vid, edges - INPUT_BEFORE_EDGE) - offset
    for cycle, (value, step) in enumerate(zip(applied, steps), 1):
        if abs(value - step) > STEP_TOLERANCE:
            raise MeasureError(f"cycle {cycle}: input {1e3 * value:.4f} mV about the offset, "
                               f"expected {1e3 * step:.4f} mV")

    # decisions just before the next edge
    reads = np.append(edges[1:], edges[-1] + PERIOD) - DECISION_BEFORE_EDGE
    bits = sample_bits(time, bs, reads, supply)
    expected = (steps > 0).astype(int)
    errors = int(np.sum(bits != expected))

    # delay of each change of the decision
    delays = {}
    for index in range(1, steps.size):
        if expected[index] != expected[index - 1]:
            crossing = first_crossing(time, bs, supply / 2, edges[index], reads[index],
                                      rising=bool(expected[index]))
            delays[index + 1] = None if crossing is None else crossing - edges[index]
    return edges, errors, delays


def kick_and_current(time, kick, current, edges):
    """Largest kickback on inp in the kick windows, in V, and the supply current from the first edge, in A."""
    time = np.asarray(time, dtype=float)
    worst = 0.0
    for cycle in KICK_CYCLES:
        inside = (time >= edges[cycle - 1]) & (time <= edges[cycle - 1] + KICK_WINDOW)
        if not inside.any():
            raise MeasureError(f"no data in the kick window of cycle {cycle}")
        worst = max(worst, float(np.abs(np.asarray(kick)[inside]).max()))
    start, stop = edges[0], time[-1]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((sample_at(time, current, [start]), np.asarray(current)[inside],
                             sample_at(time, current, [stop])))
    charge = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return worst, float(-charge / (stop - start))


def figures(folder):
    """Figures of one run, and the cycles whose delay could not be read."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    probes = read_probes(log.read_text())
    supply = probes[0, 2]
    if not supply > 0 or np.any(np.abs(probes[:, 2] - supply) > 1e-6):
        raise MeasureError(f"the probes report supplies {sorted(set(probes[:, 2]))}, not one positive level")
    offset = find_offset(probes[:, 0], probe_decisions(probes[:, 1], supply))

    data = read_wrdata(folder / "comparator_check.txt", VECTORS)
    time = data["v(clk)"][0]
    edges, errors, delays = check_cycles(time, data["v(clk)"][1], data["v(bs)"][1], data["vid"][1],
                                         offset, supply)
    kick, current = kick_and_current(time, data["kick"][1], data["i(vddc)"][1], edges)

    found = {"offset_mv": 1e3 * offset, "errors": errors}
    missing = [cycle for cycle, delay in delays.items() if delay is None]
    if missing and not errors:
        raise MeasureError(f"bs did not change in cycle {missing[0]}, although every decision is right")
    if not missing:
        found["delay_ns"] = 1e9 * max(delays.values())
        found["mindelay_ns"] = 1e9 * min(delays.values())
    found["kick_mv"] = 1e3 * kick
    found["supply_ua"] = 1e6 * current
    return found, missing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"comparator: reading {folder}", file=sys.stderr)
    try:
        found, missing = figures(folder)
    except MeasureError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # Wrong decisions leave some changes of bs out, and the errors row already fails on them, so
    # the delay row is left unmeasured rather than judged on the changes that did happen.
    if missing:
        cycles = ", ".join(map(str, missing))
        print(f"comparator: bs did not change in cycle {cycles}, so delay_ns is not printed", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
