"""Integrator offset and trim bench."""

import os
import sys
from pathlib import Path

import numpy as np

from dsm import deck, model, noise_estimate
from dsm.deck import BenchError, edge, log
from dsm.measure import (MeasureError, drift_fit, read_wrdata, rising_edges, sample_at,
                         sample_bits)

BENCH = "calibration"

# Reset is held this many cycles before the first segment, because the summing nodes' common
# mode starts from ngspice's operating point (0.2 V against 1.45 V at fast_hot) and the DAC and
# trim capacitors take it about a third of the way back a cycle. After 12 cycles it is within
# 10 mV, and the offsets read within 0.03 mV of those of segments six cycles long that start later.
LEAD_IN = 12
DRIFT_CYCLES = 2
BITS = 6
MID_CODE = 32

# Short and trim code of each segment: the open input, the row codes, and one segment a bit
# from code 0, so that each bit's weight is measured on its own.
SEGMENTS = ([(0, MID_CODE), (1, MID_CODE), (1, MID_CODE - 1), (1, 0), (1, 63)]
            + [(1, 1 << bit) for bit in range(BITS - 1)])
CYCLES = LEAD_IN + len(SEGMENTS) * DRIFT_CYCLES

# The integrator is read settled in phase 1, where the bit's feedthrough and the settling tail
# that the strobe still sees are gone. A segment's last value is read early in the phase 1 that
# follows it, the integrator is cleared within the same phase 1, and the next segment's first
# value is read late in it, so no cycle is spent on the reset. What is read is the voltage
# across Cint (out - sum on each side), because after the reset the output common mode is still
# recovering and the pair's mismatch carries that into the output difference, while Cint's
# charge holds.
HELD_READ = 90e-9
RESET_START = 110e-9
RESET_STOP = 160e-9
START_READ = 230e-9
BIT_BEFORE_EDGE = 5e-9

# Solve to reltol 3e-4, because at the default 1e-3 the Newton tolerance on nodes near 1 V leaves
# charge errors of 0.05 mV to 0.1 mV input-referred in a segment, a tenth of a trim step. The
# truncation error is allowed twice its default (trtol 14): the reads come from settled phases,
# and against trtol 7 it moved no figure of an extracted sample at slow_cold or fast_hot by more
# than 0.005 mV while taking 29% fewer time points. The 50 ns step cap only spans the settled ends
# of the phases.
SOLVER_OPTIONS = ("reltol=3e-4", "trtol=14", "klu")
MAX_STEP = "50n"
COMPARATOR_LOAD_SIDE_UM = 2
CIRCUITS = ["spice/integrator.spice"]
DECK_NAME = "calibration.sp"
DATA_NAME = "calibration.dat"
LOG_NAME = "ngspice.log"
VECTORS = ["v(clk)", "v(bit)", "v(out_p)", "v(out_n)", "v(xintegrator.sum_p)",
           "v(xintegrator.sum_n)", "v(vdd)"]
OFFSET_FIGURES = (["offset_mv", "offset_short_mv", "trim_low_mv", "trim_high_mv", "mid_step_mv",
                   "carry_step_max_mv"] + [f"weight{bit}_mv" for bit in range(BITS)])


def read_settings(environ):
    return deck.read_settings(environ)


def first_cycle(segment):
    return LEAD_IN + segment * DRIFT_CYCLES


def segment_cycles(segment):
    start = first_cycle(segment)
    return list(range(start, start + DRIFT_CYCLES))


def bit_plan():
    """DAC bit of each cycle, applied after its edge; bit 0 first in every segment.

    The bit rests through the lead-in, since every change costs the solver time steps.
    """
    return [1 if cycle < LEAD_IN else (cycle - LEAD_IN) % 2 for cycle in range(CYCLES)]


def reset_levels():
    """rst high through the lead-in, then a pulse in the phase 1 that starts each segment."""
    levels = [(0, 1), (edge(LEAD_IN) + RESET_STOP, 0)]
    for segment in range(1, len(SEGMENTS)):
        start = edge(first_cycle(segment))
        levels += [(start + RESET_START, 1), (start + RESET_STOP, 0)]
    return levels


def segment_levels(index):
    """Mode (index 0) or trim code (index 1) of each segment, changed as its reset starts."""
    levels = [(0, SEGMENTS[0][index])]
    for segment in range(1, len(SEGMENTS)):
        if SEGMENTS[segment][index] != SEGMENTS[segment - 1][index]:
            levels.append((edge(first_cycle(segment)) + RESET_START, SEGMENTS[segment][index]))
    return levels


def read_instants(edges, segment):
    """Instants of a segment's outputs: its start, then after each of its cycles."""
    cycles = segment_cycles(segment)
    return np.concatenate(([edges[cycles[0]] + START_READ],
                           edges[np.array(cycles) + 1] + HELD_READ))


def cycle_levels(values):
    levels = [(0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            levels.append((edge(cycle) + deck.LOGIC_DELAY, values[cycle]))
    return levels


def deck_text(settings, circuits):
    stop = edge(CYCLES) + HELD_READ + 2 * deck.LOGIC_DELAY

    lines = ["* Integrator offset and trim, transistor level"]
    lines += deck.include_lines([settings.header, settings.netlist, *circuits])

    lines += ["", "* Supplies, reference and bias"] + deck.supply_lines()
    lines += ["", "* Input at the common mode"] + deck.input_lines(settings.vcm, settings.vcm)
    lines += ["", "* Clock"] + deck.clock_lines()

    lines += ["", "* Reset, mode, trim code and DAC bit"]
    lines += deck.logic_lines("rst", reset_levels())
    lines += deck.logic_lines("short", segment_levels(0))
    codes = segment_levels(1)
    for index, bit_number in enumerate(range(5, -1, -1)):
        levels = [(instant, deck.trim_bits(code)[index]) for instant, code in codes]
        lines += deck.logic_lines(f"trim{bit_number}", levels)
    lines += deck.logic_lines("bit", cycle_levels(bit_plan()))

    lines += deck.driven_integrator_lines(COMPARATOR_LOAD_SIDE_UM)

    lines += [""] + deck.control_lines(DATA_NAME, VECTORS, stop, MAX_STEP, SOLVER_OPTIONS)
    return "\n".join(lines) + "\n"


def write_deck(settings, circuits):
    path = settings.run_dir / DECK_NAME
    path.write_text(deck_text(settings, circuits))
    return path


def integrator_voltage(vectors, instants):
    """Differential voltage across Cint at the given instants."""
    sides = [sample_at(*vectors[f"v(out_{side})"], instants)
             - sample_at(*vectors[f"v(xintegrator.sum_{side})"], instants) for side in "pn"]
    return sides[0] - sides[1]


def analyse(data_path, vdd):
    vectors = read_wrdata(data_path, VECTORS)
    deck.check_supply(vectors["v(vdd)"][1], vdd)
    edges = rising_edges(*vectors["v(clk)"], vdd)
    deck.check_clock(edges, CYCLES + 1)

    # fit each segment on its settled phase-1 values
    planned = bit_plan()
    offsets, gains = [], []
    for segment in range(len(SEGMENTS)):
        cycles = segment_cycles(segment)
        bits = sample_bits(*vectors["v(bit)"], edges[np.array(cycles) + 1] - BIT_BEFORE_EDGE, vdd)
        if list(bits) != [planned[cycle] for cycle in cycles]:
            raise MeasureError(f"DAC bit {list(bits)} of segment {segment + 1} is off its plan")
        offset, gain = drift_fit(integrator_voltage(vectors, read_instants(edges, segment)), bits)
        offsets.append(offset)
        gains.append(gain)

    instants = np.concatenate([read_instants(edges, segment) for segment in range(len(SEGMENTS))])
    figures = {
        "cm_node_mv": deck.cm_node_mv(Path(data_path).parent, Path(data_path).name, instants),
        "offset_mv": offsets[0],
        "offset_short_mv": offsets[1],
        "trim_low_mv": offsets[3] - offsets[1],
        "trim_high_mv": offsets[4] - offsets[1],
        "mid_step_mv": offsets[1] - offsets[2],
        "integrator_gain": float(np.mean(gains)),
        "gain_spread": float(np.ptp(gains)),
        "drift_cycles": DRIFT_CYCLES,
        "segments": offsets,
    }
    figures.update(bit_weights(offsets))
    return figures


def bit_weights(offsets):
    """Each bit's weight from code 0, and the largest step at a carry, in mV."""
    zero = offsets[SEGMENTS.index((1, 0))]
    weights = [offsets[SEGMENTS.index((1, 1 << bit))] - zero for bit in range(BITS)]
    figures = {f"weight{bit}_mv": weight for bit, weight in enumerate(weights)}

    # the step from code 2^k - 1 to 2^k takes bit k in and every lower bit out
    carries = [weights[bit] - sum(weights[:bit]) for bit in range(1, BITS)]
    figures["carry_step_max_mv"] = max(carries, key=abs)
    return figures


def model_values(settings, figures):
    """The model of this sample: offsets, gain and trim weights from its transient."""
    values, sources = model.design_values(settings.temp)
    measured = {
        "OFFSET_V": figures["offset_mv"] * 1e-3,
        "OFFSET_SHORT_V": figures["offset_short_mv"] * 1e-3,
        "DAC_GAIN": figures["integrator_gain"],
        "INPUT_GAIN": figures["integrator_gain"],
    }
    measured.update({f"WEIGHT{bit}_V": figures[f"weight{bit}_mv"] * 1e-3 for bit in range(BITS)})
    values.update(measured)
    for name in measured:
        sources[name] = "measured in this sample's transient"
    sources["INPUT_GAIN"] = "the measured DAC gain, since Cs and Cdac are equal by design"
    return values, sources


def calibrate(settings, root, figures):
    """Run dsm_top's calibration on this sample's model; the residual offset in mV."""
    values, sources = model_values(settings, figures)
    values["NOISE_RMS_V"], sources["NOISE_RMS_V"] = noise_estimate.run(BENCH, settings, root)
    log(BENCH, f"noise {values['NOISE_RMS_V'] * 1e6:.1f} uV rms, {sources['NOISE_RMS_V']}")
    model.write_fit(settings.run_dir / "fit.json", values, sources)
    seed = model.seed_number(settings.seed)
    code, cycles = model.run_calibration(BENCH, root, settings.run_dir, values, seed)
    residual = values["OFFSET_V"] + model.trim_v(values, code)
    residual_short = values["OFFSET_SHORT_V"] + model.trim_v(values, code)
    log(BENCH, f"model calibrated to code {code} in {cycles} cycles, residual "
               f"{residual * 1e3:.4f} mV open, {residual_short * 1e3:.4f} mV shorted")
    return {"residual_mv": abs(residual) * 1e3, "residual_short_mv": abs(residual_short) * 1e3,
            "final_code": code, "calibration_cycles": cycles}


def main(environ=None, root=None):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    try:
        settings = read_settings(environ)
        log(BENCH, f"corner {settings.corner}, vdd {settings.vdd} V, {settings.temp} C, "
                   f"vcm {settings.vcm} V, seed {settings.seed or 'none'}")
        circuits = deck.project_files(root, CIRCUITS)
        path = write_deck(settings, circuits)
        log(BENCH, f"deck written to {path}")
        deck.run_ngspice(BENCH, settings.run_dir, DECK_NAME, DATA_NAME, LOG_NAME)
        log(BENCH, f"reading {DATA_NAME}")
        figures = analyse(settings.run_dir / DATA_NAME, settings.vdd)
        lines = [deck.figure_line(name, figures[name], 4) for name in OFFSET_FIGURES]
        lines.append(deck.figure_line("integrator_gain", figures["integrator_gain"], 5))
        lines.append(deck.figure_line("gain_spread", figures["gain_spread"], 5))
        lines.append(deck.figure_line("drift_cycles", figures["drift_cycles"]))
        lines.append(deck.figure_line("cm_node_mv", figures["cm_node_mv"], 2))

        # calibrate this sample's model
        calibration = calibrate(settings, root, figures)
        lines.append(deck.figure_line("residual_mv", calibration["residual_mv"], 4))
        lines.append(deck.figure_line("residual_short_mv", calibration["residual_short_mv"], 4))
        lines.append(deck.figure_line("final_code", calibration["final_code"]))
        lines.append(deck.figure_line("calibration_cycles", calibration["calibration_cycles"]))
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    segments = ", ".join(f"{value:.4f}" for value in figures["segments"])
    log(BENCH, f"segment offsets {segments} mV")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
