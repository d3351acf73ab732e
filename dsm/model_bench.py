"""Model fit and incremental linearity bench."""

import os
import sys
from pathlib import Path

import numpy as np

from dsm import deck, model
from dsm.calibration_bench import cycle_levels
from dsm.deck import BenchError, edge, log
from dsm.measure import (FULL_SCALE_V, MeasureError, read_wrdata, rising_edges, sample_at,
                         sample_bits)

BENCH = "model"

# Fit transient: two input levels, each driving the output past 0.75 V differential, up with
# the first level and down with the second, with a one-cycle reset between them.
LEAD_IN = 8
INPUT_LEVELS_V = (0.3, -0.3)
SEGMENT_BITS = (
    (1, 0, 1, 1, 0, 1, 0, 0, 0, 0),
    (0, 1, 0, 0, 1, 1, 1, 1, 0, 0),
)
SEGMENT_RESET = 1
LINEAR_LIMIT_V = 0.7
STROBE_BEFORE_EDGE = 5e-9
SETTLED_AFTER_EDGE = 200e-9
TRIM_CODE = 32

SOLVER_OPTIONS = ("reltol=3e-4", "klu")
MAX_STEP = "20n"
COMPARATOR_LOAD_SIDE_UM = 2
CIRCUITS = ["spice/integrator.spice"]
DECK_NAME = "fit.sp"
DATA_NAME = "fit.dat"
LOG_NAME = "ngspice.log"
VECTORS = ["v(clk)", "v(bit)", "v(out_p)", "v(out_n)", "v(vdd)"]

# Incremental conversions: each level is converted at evenly spread offsets across one LSB and
# the codes averaged, so the quantisation of a single conversion drops out of the INL.
CONVERSION_CYCLES = 1024
CONVERSION_RESET = 2
LEVELS = 41
LEVEL_SPAN_V = 0.6
OFFSETS_PER_LSB = 16
LSB_V = 2 * FULL_SCALE_V / CONVERSION_CYCLES


def read_settings(environ):
    return deck.read_settings(environ)


def schedule():
    """Per-cycle rst, DAC bit and input level index, each applied after the cycle's edge."""
    reset, bit, level = [1] * LEAD_IN, [0] * LEAD_IN, [0] * LEAD_IN
    for index, bits in enumerate(SEGMENT_BITS):
        if index:
            reset += [1] * SEGMENT_RESET
            bit += [0] * SEGMENT_RESET
            level += [index] * SEGMENT_RESET
        reset += [0] * len(bits)
        bit += list(bits)
        level += [index] * len(bits)
    return reset, bit, level


def input_lines(vcm, levels):
    """Differential input stepped between the fit levels, through the bench's source resistance."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcm + sign * INPUT_LEVELS_V[levels[0]] / 2)]
        for cycle in range(1, len(levels)):
            if levels[cycle] != levels[cycle - 1]:
                start = edge(cycle) + deck.LOGIC_DELAY
                points.append((start, points[-1][1]))
                points.append((start + deck.EDGE_TIME,
                               vcm + sign * INPUT_LEVELS_V[levels[cycle]] / 2))
        pairs = " ".join(f"{deck.number(time)} {deck.number(value)}" for time, value in points)
        lines.append(f"Vin{side} vin_{side}_drive 0 PWL({pairs})")
        lines.append(f"Rin{side} vin_{side}_drive vin_{side} {deck.INPUT_RESISTANCE}")
    return lines


def deck_text(settings, circuits):
    reset, bit, level = schedule()
    cycles = len(reset)
    stop = edge(cycles) + SETTLED_AFTER_EDGE + 2 * deck.LOGIC_DELAY

    lines = ["* Integrator driven past its swing both ways, transistor level"]
    lines += deck.include_lines([settings.header, settings.netlist, *circuits])

    lines += ["", "* Supplies, reference and bias"] + deck.supply_lines()
    lines += ["", "* Input"] + input_lines(settings.vcm, level)
    lines += ["", "* Clock"] + deck.clock_lines()

    lines += ["", "* Reset, mode, trim code and DAC bit"]
    lines += deck.logic_lines("rst", cycle_levels(reset))
    lines += deck.logic_lines("short", [(0, 0)])
    for bit_number, value in zip(range(5, -1, -1), deck.trim_bits(TRIM_CODE)):
        lines += deck.logic_lines(f"trim{bit_number}", [(0, value)])
    lines += deck.logic_lines("bit", cycle_levels(bit))

    lines += deck.driven_integrator_lines(COMPARATOR_LOAD_SIDE_UM)

    lines += [""] + deck.control_lines(DATA_NAME, VECTORS, stop, MAX_STEP, SOLVER_OPTIONS)
    return "\n".join(lines) + "\n"


def fit_parameters(strobe, settled, temp):
    """Model parameters from the outputs at each edge's strobe and settled in its phase 1.

    Index n holds the output that the edge of cycle n strobes and the settled output that cycle
    n starts its phase 2 from; the last entry is the edge after the last cycle.
    """
    reset, bit, level = schedule()
    cycles = len(reset)
    strobe = np.asarray(strobe, dtype=float)
    settled = np.asarray(settled, dtype=float)
    if strobe.size != cycles + 1 or settled.size != cycles + 1:
        raise MeasureError(f"{settled.size} output samples, expected {cycles + 1}")
    values, sources = model.design_values(temp)

    # the output a cycle leaves, read at the strobe where a reset follows at once
    ending = np.array([strobe[cycle + 1] if cycle + 1 < cycles and reset[cycle + 1]
                       else settled[cycle + 1] for cycle in range(cycles)])

    # cycles that stay inside the linear swing
    free = [cycle for cycle in range(cycles) if not reset[cycle]]
    linear = np.array([cycle for cycle in free
                       if max(abs(settled[cycle]), abs(ending[cycle])) < LINEAR_LIMIT_V])
    before, after = settled[linear], ending[linear]
    bits = np.array(bit)
    leak, gain, charges, error = model.fit_update(
        before, after, bits[linear], [level[cycle] for cycle in linear])
    input_gain = (charges[0] - charges[1]) / (INPUT_LEVELS_V[0] - INPUT_LEVELS_V[1])
    if not input_gain > 0:
        raise MeasureError(f"input gain {input_gain:.4g} is not positive")
    settling, feedthrough = model.fit_settling(before, after, strobe[linear + 1], bits[linear])

    # clipping, recovery and reset
    first = np.array([cycle for cycle in free if level[cycle] == 0])
    second = np.array([cycle for cycle in free if level[cycle] == 1])
    clip_high = float(np.max(ending[first]))
    clip_low = float(np.min(ending[second]))
    if not clip_high > LINEAR_LIMIT_V or not clip_low < -LINEAR_LIMIT_V:
        raise MeasureError(f"the output reached {clip_low:.3f} V to {clip_high:.3f} V, "
                           f"inside +-{LINEAR_LIMIT_V} V")
    clipped = np.array([cycle for cycle in free if cycle not in linear])
    predicted = ((1 - leak) * settled[clipped]
                 + np.array([charges[level[cycle]] for cycle in clipped])
                 - gain * FULL_SCALE_V * (2 * bits[clipped] - 1))
    outside_error = float(np.max(np.abs(np.clip(predicted, clip_low, clip_high)
                                        - ending[clipped])))
    cleared = LEAD_IN + len(SEGMENT_BITS[0])
    residue = settled[cleared + SEGMENT_RESET] / strobe[cleared]

    values.update({
        "DAC_GAIN": gain,
        "INPUT_GAIN": input_gain,
        "LEAK": leak,
        "OFFSET_V": charges[0] / input_gain - INPUT_LEVELS_V[0],
        "SETTLING_ERROR": settling,
        "CLIP_HIGH_V": clip_high,
        "CLIP_LOW_V": clip_low,
        "RESET_RESIDUE": residue,
    })
    fitted = f"fitted on {len(linear)} cycles inside +-{LINEAR_LIMIT_V} V of this run's transient"
    for name in ("DAC_GAIN", "INPUT_GAIN", "LEAK", "OFFSET_V", "SETTLING_ERROR"):
        sources[name] = fitted
    sources["CLIP_HIGH_V"] = "highest settled output of this run's transient, driven upward"
    sources["CLIP_LOW_V"] = "lowest settled output of this run's transient, driven downward"
    sources["RESET_RESIDUE"] = "output after this run's one-cycle reset over the output before it"
    sources["COMPARATOR_OFFSET_V"] = ("design value, not fitted: the comparator bench decides "
                                      "right at +-1 mV")
    return values, sources, {"fit_error_mv": error * 1e3, "clip_error_mv": outside_error * 1e3,
                             "strobe_feedthrough_mv": feedthrough * 1e3}


def analyse(data_path, vdd, temp):
    vectors = read_wrdata(data_path, VECTORS)
    deck.check_supply(vectors["v(vdd)"][1], vdd)
    reset, planned, _ = schedule()
    cycles = len(reset)
    edges = rising_edges(*vectors["v(clk)"], vdd)
    deck.check_clock(edges, cycles + 1)
    edges = edges[:cycles + 1]

    # check the DAC bit against its plan
    bits = sample_bits(*vectors["v(bit)"], edges[1:] - STROBE_BEFORE_EDGE, vdd)
    if list(bits) != planned:
        raise MeasureError("the DAC bit is off its plan")

    def differential(instants):
        return sample_at(*vectors["v(out_p)"], instants) - sample_at(*vectors["v(out_n)"], instants)
    return fit_parameters(differential(edges - STROBE_BEFORE_EDGE),
                          differential(edges + SETTLED_AFTER_EDGE), temp)


def conversion_plan():
    """Input levels across +-0.6 V, each at offsets spread over one LSB."""
    levels = np.linspace(-LEVEL_SPAN_V, LEVEL_SPAN_V, LEVELS)
    offsets = (np.arange(OFFSETS_PER_LSB) - (OFFSETS_PER_LSB - 1) / 2) / OFFSETS_PER_LSB * LSB_V
    return levels, [(level + offset, CONVERSION_RESET, CONVERSION_CYCLES, False)
                    for level in levels for offset in offsets]


def endpoint_inl(levels, codes):
    """INL in codes against the line through the first and last level's codes."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.size < 3 or levels.shape != codes.shape:
        raise MeasureError("INL needs three levels or more, each with a code")
    if not np.all(np.diff(levels) > 0):
        raise MeasureError("INL levels must rise")
    if not codes[-1] > codes[0]:
        raise MeasureError(f"codes fall from {codes[0]:.2f} to {codes[-1]:.2f} across the levels")
    line = codes[0] + (codes[-1] - codes[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    return codes - line, line


def worst(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def main(environ=None, root=None):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    try:
        settings = read_settings(environ)
        log(BENCH, f"corner {settings.corner}, vdd {settings.vdd} V, {settings.temp} C, "
                   f"vcm {settings.vcm} V")
        circuits = deck.project_files(root, CIRCUITS)
        (settings.run_dir / DECK_NAME).write_text(deck_text(settings, circuits))
        deck.run_ngspice(BENCH, settings.run_dir, DECK_NAME, DATA_NAME, LOG_NAME)
        values, sources, errors = analyse(settings.run_dir / DATA_NAME, settings.vdd,
                                          settings.temp)
        model.write_fit(settings.run_dir / "fit.json", values, sources)
        log(BENCH, f"fit errors {errors['fit_error_mv']:.3f} mV inside the swing, "
                   f"{errors['clip_error_mv']:.3f} mV at and from the clip")

        # convert each level at its offsets, then average
        levels, conversions = conversion_plan()
        log(BENCH, f"{len(conversions)} conversions of {CONVERSION_CYCLES} cycles")
        ones, _ = model.run_conversions(BENCH, root, settings.run_dir, values, conversions)
        codes = np.array(ones, dtype=float).reshape(LEVELS, OFFSETS_PER_LSB).mean(axis=1)
        inl, line = endpoint_inl(levels, codes)
        rows = ["level_v,mean_code,fit_code,inl_lsb"] + [
            f"{level:.6f},{code:.4f},{fit:.4f},{error:.4f}"
            for level, code, fit, error in zip(levels, codes, line, inl)]
        (settings.run_dir / "inl.csv").write_text("\n".join(rows) + "\n")

        lines = [deck.figure_line("inl_lsb", abs(worst(inl)), 4),
                 deck.figure_line("inl_worst_level_v", float(levels[np.argmax(np.abs(inl))]), 3)]
        for name, decimals in (("DAC_GAIN", 5), ("INPUT_GAIN", 5), ("LEAK", 6),
                               ("SETTLING_ERROR", 6), ("CLIP_HIGH_V", 4), ("CLIP_LOW_V", 4),
                               ("RESET_RESIDUE", 5)):
            lines.append(deck.figure_line(name.lower(), values[name], decimals))
        lines.append(deck.figure_line("offset_mv", values["OFFSET_V"] * 1e3, 4))
        lines.append(deck.figure_line("noise_uv", values["NOISE_RMS_V"] * 1e6, 1))
        lines += [deck.figure_line(name, value, 4) for name, value in errors.items()]
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
