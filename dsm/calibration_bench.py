"""Integrator offset and trim bench."""

import os
import sys
from pathlib import Path

import numpy as np

from dsm import deck, model
from dsm.deck import BenchError, edge, log
from dsm.measure import (MeasureError, drift_fit, read_wrdata, rising_edges, sample_at,
                         sample_bits)

BENCH = "calibration"

# Reset is held this many cycles before the first segment, because the summing nodes' common
# mode takes several cycles to settle from the operating point at slow_cold.
LEAD_IN = 8
RESET_CYCLES = 1
SETTLE_CYCLES = 0
DRIFT_CYCLES = 4
SEGMENT_CYCLES = RESET_CYCLES + SETTLE_CYCLES + DRIFT_CYCLES
BITS = 6
MID_CODE = 32

# Short and trim code of each segment: the open input, the row codes, and one segment a bit
# from code 0, so that each bit's weight is measured on its own.
SEGMENTS = ([(0, MID_CODE), (1, MID_CODE), (1, MID_CODE - 1), (1, 0), (1, 63)]
            + [(1, 1 << bit) for bit in range(BITS - 1)])
CYCLES = LEAD_IN + len(SEGMENTS) * SEGMENT_CYCLES
SAMPLE_BEFORE_EDGE = 5e-9

# Solve to reltol 3e-4, because at the default 1e-3 the Newton tolerance on nodes near 1 V leaves
# charge errors of 0.05 mV to 0.1 mV input-referred in a segment, a tenth of a trim step. The
# 50 ns step cap only spans the settled ends of the phases: against 20 ns it moved no figure of
# an extracted slow_cold sample by more than 0.004 mV and took 102 s of CPU against 123 s.
SOLVER_OPTIONS = ("reltol=3e-4", "klu")
MAX_STEP = "50n"
COMPARATOR_LOAD_SIDE_UM = 2
CIRCUITS = ["spice/integrator.spice"]
DECK_NAME = "calibration.sp"
DATA_NAME = "calibration.dat"
LOG_NAME = "ngspice.log"
VECTORS = ["v(clk)", "v(bit)", "v(out_p)", "v(out_n)", "v(vdd)"]
OFFSET_FIGURES = (["offset_mv", "offset_short_mv", "trim_low_mv", "trim_high_mv", "mid_step_mv",
                   "carry_step_max_mv"] + [f"weight{bit}_mv" for bit in range(BITS)])


def read_settings(environ):
    return deck.read_settings(environ)


def first_free_cycle(segment):
    """First cycle after the reset of a segment."""
    return LEAD_IN + segment * SEGMENT_CYCLES + RESET_CYCLES


def measured_cycles(segment):
    start = first_free_cycle(segment) + SETTLE_CYCLES
    return list(range(start, start + DRIFT_CYCLES))


def schedule():
    """Per-cycle levels of rst, short, trim code and DAC bit, each applied after the edge."""
    reset, short, code, bit = [], [], [], []
    for cycle in range(CYCLES):
        segment = max(0, (cycle - LEAD_IN) // SEGMENT_CYCLES)
        offset = cycle - LEAD_IN - segment * SEGMENT_CYCLES
        reset.append(int(offset < RESET_CYCLES))

        # change mode and code in the last reset cycle, so a full cycle of reset follows
        active = segment if offset >= RESET_CYCLES - 1 or segment == 0 else segment - 1
        short.append(SEGMENTS[active][0])
        code.append(SEGMENTS[active][1])

        # bit 0 first after every reset, which drives out_p - out_n up
        bit.append((cycle - first_free_cycle(segment)) % 2)
    return reset, short, code, bit


def cycle_levels(values):
    levels = [(0, values[0])]
    for cycle in range(1, len(values)):
        if values[cycle] != values[cycle - 1]:
            levels.append((edge(cycle) + deck.LOGIC_DELAY, values[cycle]))
    return levels


def deck_text(settings, circuits):
    reset, short, code, bit = schedule()
    stop = edge(CYCLES) + 2 * deck.LOGIC_DELAY

    lines = ["* Integrator offset and trim, transistor level"]
    lines += deck.include_lines([settings.header, settings.netlist, *circuits])

    lines += ["", "* Supplies, reference and bias"] + deck.supply_lines()
    lines += ["", "* Input at the common mode"] + deck.input_lines(settings.vcm, settings.vcm)
    lines += ["", "* Clock"] + deck.clock_lines()

    lines += ["", "* Reset, mode, trim code and DAC bit"]
    lines += deck.logic_lines("rst", cycle_levels(reset))
    lines += deck.logic_lines("short", cycle_levels(short))
    for index, bit_number in enumerate(range(5, -1, -1)):
        levels = [deck.trim_bits(value)[index] for value in code]
        lines += deck.logic_lines(f"trim{bit_number}", cycle_levels(levels))
    lines += deck.logic_lines("bit", cycle_levels(bit))

    lines += deck.driven_integrator_lines(COMPARATOR_LOAD_SIDE_UM)

    lines += [""] + deck.control_lines(DATA_NAME, VECTORS, stop, MAX_STEP, SOLVER_OPTIONS)
    return "\n".join(lines) + "\n"


def write_deck(settings, circuits):
    path = settings.run_dir / DECK_NAME
    path.write_text(deck_text(settings, circuits))
    return path


def analyse(data_path, vdd):
    vectors = read_wrdata(data_path, VECTORS)
    deck.check_supply(vectors["v(vdd)"][1], vdd)
    edges = rising_edges(*vectors["v(clk)"], vdd)
    deck.check_clock(edges, CYCLES + 1)

    # fit each segment at the end of its phases 2
    _, _, _, planned = schedule()
    offsets, gains = [], []
    for segment in range(len(SEGMENTS)):
        cycles = measured_cycles(segment)
        instants = edges[np.array(cycles) + 1] - SAMPLE_BEFORE_EDGE
        bits = sample_bits(*vectors["v(bit)"], instants, vdd)
        if list(bits) != [planned[cycle] for cycle in cycles]:
            raise MeasureError(f"DAC bit {list(bits)} of segment {segment + 1} is off its plan")
        out_p = sample_at(*vectors["v(out_p)"], instants)
        out_n = sample_at(*vectors["v(out_n)"], instants)
        offset, gain = drift_fit(out_p - out_n, bits)
        offsets.append(offset)
        gains.append(gain)

    figures = {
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
