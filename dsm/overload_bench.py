"""Modulator overload and recovery bench."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dsm import deck, modulator_bench
from dsm.deck import BenchError, edge, log, number
from dsm.measure import (FULL_SCALE_V, WINDOW_CYCLES, MeasureError, read_wrdata, rising_edges,
                         sample_at, sample_bits, window_error)

BENCH = "overload"
OVERLOAD_V = 0.9
RETURN_V = 0.6
OVERLOAD_CYCLES = 64
RECOVERY_CYCLES = 64
CLEAR_CYCLES = 2
LEAD_IN = 32
DIRECTION_LEAD_IN = 16
BOUND = 3
SAMPLE_BEFORE_EDGE = 10e-9

# The input moves in the middle of phase 2, while the sampling capacitors are off the input,
# so the next phase 1 samples the new level whole.
INPUT_CHANGE_BEFORE_EDGE = deck.CLOCK_PERIOD / 4

# The 100 Ohm inputs ring by about 1 mV from one 20 ns step to the next under the trapezoidal
# solver, so the check allows 5 mV, which still tells a wrong level or sign.
INPUT_TOLERANCE = 5e-3

DECK_NAME = "overload.sp"
DATA_NAME = "overload.dat"
LOG_NAME = "ngspice.log"
OUTPUTS = ["v(xmodulator.out_p)", "v(xmodulator.out_n)"]
VECTORS = ["v(clk)", "v(bs)", "v(vin_p)", "v(vin_n)"] + OUTPUTS + ["v(vdd)"]


@dataclass(frozen=True)
class Segment:
    name: str
    role: str
    volts: float
    cycles: int
    reset: bool = False

    @property
    def xin(self):
        return self.volts / FULL_SCALE_V


def direction_segments(sign, lead_in, reset):
    """Lead-in, overload and free recovery, then overload and recovery through a clear."""
    label = "positive" if sign > 0 else "negative"
    return [
        Segment(f"{label} lead-in", "lead-in", sign * RETURN_V, lead_in, reset),
        Segment(f"{label} overload", "overload", sign * OVERLOAD_V, OVERLOAD_CYCLES),
        Segment(f"{label} return", "return", sign * RETURN_V, RECOVERY_CYCLES + WINDOW_CYCLES),
        Segment(f"{label} second overload", "overload", sign * OVERLOAD_V, OVERLOAD_CYCLES),
        Segment(f"{label} clear", "clear", sign * RETURN_V, CLEAR_CYCLES + WINDOW_CYCLES, True),
    ]


SEGMENTS = direction_segments(1, LEAD_IN, True) + direction_segments(-1, DIRECTION_LEAD_IN, False)
CYCLES = sum(segment.cycles for segment in SEGMENTS)


def starts(segments=SEGMENTS):
    """First cycle of each segment."""
    return [int(start) for start in np.cumsum([0] + [segment.cycles for segment in segments[:-1]])]


def owned_decisions(index, segments=SEGMENTS):
    """Indices of the decisions that a segment's input drives.

    The input of cycle k is sampled in its phase 1 and integrated in its phase 2, so the first
    decision that it moves is the one at edge k + 1. A segment's reset cycles are left out.
    """
    start, segment = starts(segments)[index], segments[index]
    first = start + 1 + (CLEAR_CYCLES if segment.reset else 0)
    return np.arange(first, start + segment.cycles + 1)


def reset_levels(segments=SEGMENTS):
    """rst levels: high for the first cycles of each segment that resets, changing after the edge."""
    cycles = sum(segment.cycles for segment in segments)
    high = np.zeros(cycles, dtype=int)
    for start, segment in zip(starts(segments), segments):
        if segment.reset:
            high[start:start + CLEAR_CYCLES] = 1
    levels = [(0, int(high[0]))]
    for cycle in range(1, cycles):
        if high[cycle] != high[cycle - 1]:
            levels.append((edge(cycle) + deck.LOGIC_DELAY, int(high[cycle])))
    return levels


def input_lines(vcm, segments=SEGMENTS):
    """Input sources that step at each segment's first cycle, through the usual 100 Ohm."""
    lines = []
    for sign, net in ((1, "p"), (-1, "n")):
        points = [(0.0, vcm + sign * segments[0].volts / 2)]
        for start, previous, segment in zip(starts(segments)[1:], segments, segments[1:]):
            if segment.volts == previous.volts:
                continue
            instant = edge(start) - INPUT_CHANGE_BEFORE_EDGE
            points.append((instant, vcm + sign * previous.volts / 2))
            points.append((instant + deck.EDGE_TIME, vcm + sign * segment.volts / 2))
        pairs = [f"{number(instant)} {number(volts)}" for instant, volts in points]
        rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
        lines.append(f"Vin{net} vin_{net}_drive 0 PWL(" + "\n+ ".join(rows) + ")")
        lines.append(f"Rin{net} vin_{net}_drive vin_{net} {deck.INPUT_RESISTANCE}")
    return lines


def deck_text(settings, circuits):
    stop = edge(CYCLES + 1) + 2 * deck.LOGIC_DELAY

    lines = [f"* Modulator overload to +-{OVERLOAD_V:g} V and return to +-{RETURN_V:g} V, transistor level"]
    lines += deck.include_lines([settings.header, settings.netlist, *circuits])

    lines += ["", "* Supplies, reference and bias"] + deck.supply_lines()
    lines += ["", "* Input"] + input_lines(settings.vcm)
    lines += ["", "* Clock"] + deck.clock_lines()

    lines += ["", "* Controls"]
    lines += deck.logic_lines("rst", reset_levels())
    lines += deck.logic_lines("short", [(0, 0)])
    for bit, level in zip(range(5, -1, -1), deck.trim_bits(modulator_bench.TRIM_CODE)):
        lines += deck.logic_lines(f"trim{bit}", [(0, level)])

    lines += modulator_bench.macro_lines(DATA_NAME, VECTORS, stop)
    return "\n".join(lines) + "\n"


def write_deck(settings, circuits):
    path = settings.run_dir / DECK_NAME
    path.write_text(deck_text(settings, circuits))
    return path


# Measurements

def saturation_error(bits, xin):
    """Distance of the ones in an overload from its ideal count, which is all of them at +FS."""
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0:
        raise MeasureError("no decisions in the overload")
    return float(abs(bits.sum() - bits.size * (1 + xin) / 2))


def sliding_errors(bits, xin, window=WINDOW_CYCLES):
    """|ones - ideal| of every window of the given length, one a starting cycle."""
    bits = np.asarray(bits, dtype=int)
    if bits.size < window:
        raise MeasureError(f"{bits.size} decisions hold no {window}-cycle window")
    sums = np.concatenate(([0], np.cumsum(bits)))
    counts = sums[window:] - sums[:-window]
    return np.abs(counts - window * (1 + xin) / 2)


def recovery_cycle(bits, xin, bound=BOUND, window=WINDOW_CYCLES):
    """Cycles after the return from which every window is within bound; None if the last is not."""
    errors = sliding_errors(bits, xin, window)
    outside = np.nonzero(errors > bound)[0]
    if not outside.size:
        return 0
    if outside[-1] == errors.size - 1:
        return None
    return int(outside[-1]) + 1


def check_input(vectors, edges, segments=SEGMENTS):
    """The differential input sampled in each segment's cycles must be its planned level."""
    for start, segment in zip(starts(segments), segments):
        instants = edges[start:start + segment.cycles] + deck.CLOCK_PERIOD / 4
        differential = (sample_at(*vectors["v(vin_p)"], instants)
                        - sample_at(*vectors["v(vin_n)"], instants))
        worst = np.max(np.abs(differential - segment.volts))
        if worst > INPUT_TOLERANCE:
            raise MeasureError(f"the input of the {segment.name} is {worst * 1e3:.1f} mV off "
                               f"its {segment.volts:+g} V")


def analyse(data_path, vdd, segments=SEGMENTS):
    """Counts of each overload, recovery and clear, for each direction."""
    vectors = read_wrdata(data_path, VECTORS)
    deck.check_supply(vectors["v(vdd)"][1], vdd)
    cycles = sum(segment.cycles for segment in segments)
    edges = rising_edges(*vectors["v(clk)"], vdd)
    deck.check_clock(edges, cycles + 2)
    check_input(vectors, edges, segments)

    # decision k is the one made at edge k, read before edge k + 1
    decisions = sample_bits(*vectors["v(bs)"], edges[1:cycles + 2] - SAMPLE_BEFORE_EDGE, vdd)
    output = vectors[OUTPUTS[0]][1] - vectors[OUTPUTS[1]][1]
    time = vectors[OUTPUTS[0]][0]

    results = {}
    for index, segment in enumerate(segments):
        direction = "positive" if segment.volts > 0 else "negative"
        result = results.setdefault(direction, {"saturation_errors": [], "overload_ones": [],
                                                "peak_output_v": 0.0})
        bits = decisions[owned_decisions(index, segments)]
        if segment.role == "overload":
            result["saturation_errors"].append(saturation_error(bits, segment.xin))
            result["overload_ones"].append(int(bits.sum()))
        elif segment.role == "return":
            result["recovery_cycle"] = recovery_cycle(bits, segment.xin)
            result["recovered_error"] = float(sliding_errors(bits, segment.xin)[RECOVERY_CYCLES])
            result["recovered_ones"] = int(bits[RECOVERY_CYCLES:].sum())
        elif segment.role == "clear":
            result["clear_error"] = window_error([bits.sum()], segment.xin)
            result["clear_ones"] = int(bits.sum())

        # largest differential output over the segment
        start = starts(segments)[index]
        inside = (time >= edge(start)) & (time <= edge(start + segment.cycles))
        if inside.any():
            result["peak_output_v"] = max(result["peak_output_v"], float(np.max(np.abs(output[inside]))))

    for direction in ("positive", "negative"):
        result = results.get(direction, {})
        missing = [name for name in ("recovery_cycle", "clear_error") if name not in result]
        if len(result.get("overload_ones", [])) != 2:
            missing.append("two overloads")
        if missing:
            raise MeasureError(f"the plan has no {direction} {' or '.join(missing)}")
    return results


def worst_figures(results):
    """The figures of the rows: the worse direction of each."""
    cycles = []
    for result in results.values():
        cycle = result["recovery_cycle"]
        # an unrecovered run reads one past the last window, which fails its row
        cycles.append(RECOVERY_CYCLES + 1 if cycle is None else cycle)
    return {
        "saturation_error": max(max(result["saturation_errors"]) for result in results.values()),
        "recovery_cycles": max(cycles),
        "recovered_error": max(result["recovered_error"] for result in results.values()),
        "clear_error": max(result["clear_error"] for result in results.values()),
    }


def figure_lines(results):
    worst = worst_figures(results)
    lines = [
        deck.figure_line("saturation_error", worst["saturation_error"], 2),
        deck.figure_line("recovery_cycles", int(worst["recovery_cycles"])),
        deck.figure_line("recovered_error", worst["recovered_error"], 2),
        deck.figure_line("clear_error", worst["clear_error"], 2),
    ]
    for direction, result in results.items():
        recovery = result["recovery_cycle"]
        lines += [
            deck.figure_line(f"{direction}_overload_ones_first", result["overload_ones"][0]),
            deck.figure_line(f"{direction}_overload_ones_second", result["overload_ones"][1]),
            deck.figure_line(f"{direction}_recovery_cycles",
                             RECOVERY_CYCLES + 1 if recovery is None else recovery),
            deck.figure_line(f"{direction}_recovered_ones", result["recovered_ones"]),
            deck.figure_line(f"{direction}_clear_ones", result["clear_ones"]),
            deck.figure_line(f"{direction}_peak_output_v", result["peak_output_v"], 3),
        ]
    return lines


def main(environ=None, root=None):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    try:
        settings = deck.read_settings(environ)
        log(BENCH, f"corner {settings.corner}, vdd {settings.vdd} V, {settings.temp} C, "
                   f"vcm {settings.vcm} V, {CYCLES} cycles")
        circuits = deck.project_files(root, modulator_bench.CIRCUITS)
        path = write_deck(settings, circuits)
        log(BENCH, f"deck written to {path}")
        deck.run_ngspice(BENCH, settings.run_dir, DECK_NAME, DATA_NAME, LOG_NAME)
        log(BENCH, f"reading {DATA_NAME}")
        results = analyse(settings.run_dir / DATA_NAME, settings.vdd)
        lines = figure_lines(results)
        node = deck.cm_node_mv(settings.run_dir, DATA_NAME,
                               [edge(cycle) - SAMPLE_BEFORE_EDGE for cycle in range(1, CYCLES + 1)])
        lines.append(deck.figure_line("cm_node_mv", node, 2))
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    for direction, result in results.items():
        if result["recovery_cycle"] is None:
            log(BENCH, f"{direction}: not back within the density bound "
                       f"{RECOVERY_CYCLES} cycles after the return")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
