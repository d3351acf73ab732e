"""Model fit and incremental linearity bench."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dsm import deck, model, noise_estimate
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

# One-step prediction transient: the same integrator at 0.3137 of full scale, whose bits follow
# no short cycle, driven by the bits of an ideal first-order loop so that the output stays
# inside the linear swing.
PREDICTION_XIN = 0.3137
PREDICTION_CYCLES = 32
IDEAL_GAIN = 0.5

SOLVER_OPTIONS = ("reltol=3e-4", "klu")
MAX_STEP = "20n"
COMPARATOR_LOAD_SIDE_UM = 2
CIRCUITS = ["spice/integrator.spice"]
VECTORS = ["v(clk)", "v(bit)", "v(out_p)", "v(out_n)", "v(vdd)"]


# Incremental conversions: each level is converted at evenly spread offsets across one LSB and
# the codes averaged, so the quantisation of a single conversion drops out of the INL.
CONVERSION_CYCLES = 1024
CONVERSION_RESET = 2
LEVELS = 41
LEVEL_SPAN_V = 0.6
OFFSETS_PER_LSB = 16
LSB_V = 2 * FULL_SCALE_V / CONVERSION_CYCLES


@dataclass(frozen=True)
class Transient:
    name: str
    title: str
    reset: list
    bit: list
    inputs_v: list

    @property
    def cycles(self):
        return len(self.reset)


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


def ideal_loop_bits(input_v, cycles):
    """Bits of an ideal first-order loop from a cleared integrator, bit 1 where the output is
    above zero."""
    output, bits = 0.0, []
    for _ in range(cycles):
        bits.append(int(output > 0))
        output += IDEAL_GAIN * (input_v - FULL_SCALE_V * (2 * bits[-1] - 1))
    return bits


def fit_transient():
    reset, bit, level = schedule()
    return Transient("fit", "Integrator driven past its swing both ways, transistor level",
                     reset, bit, [INPUT_LEVELS_V[index] for index in level])


def prediction_transient():
    input_v = PREDICTION_XIN * FULL_SCALE_V
    return Transient("prediction", f"Integrator at xin {PREDICTION_XIN:g} driven by an ideal "
                     "loop's bits, transistor level",
                     [1] * LEAD_IN + [0] * PREDICTION_CYCLES,
                     [0] * LEAD_IN + ideal_loop_bits(input_v, PREDICTION_CYCLES),
                     [input_v] * (LEAD_IN + PREDICTION_CYCLES))


def input_lines(vcm, inputs_v):
    """Differential input a cycle, stepped after the edge, through the source resistance."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points = [(0.0, vcm + sign * inputs_v[0] / 2)]
        for cycle in range(1, len(inputs_v)):
            if inputs_v[cycle] != inputs_v[cycle - 1]:
                start = edge(cycle) + deck.LOGIC_DELAY
                points.append((start, points[-1][1]))
                points.append((start + deck.EDGE_TIME, vcm + sign * inputs_v[cycle] / 2))
        pairs = " ".join(f"{deck.number(time)} {deck.number(value)}" for time, value in points)
        wave = f"PWL({pairs})" if len(points) > 1 else deck.number(points[0][1])
        lines.append(f"Vin{side} vin_{side}_drive 0 {wave}")
        lines.append(f"Rin{side} vin_{side}_drive vin_{side} {deck.INPUT_RESISTANCE}")
    return lines


def deck_text(settings, circuits, transient=None):
    transient = fit_transient() if transient is None else transient
    stop = edge(transient.cycles) + SETTLED_AFTER_EDGE + 2 * deck.LOGIC_DELAY

    lines = [f"* {transient.title}"]
    lines += deck.include_lines([settings.header, settings.netlist, *circuits])

    lines += ["", "* Supplies, reference and bias"] + deck.supply_lines()
    lines += ["", "* Input"] + input_lines(settings.vcm, transient.inputs_v)
    lines += ["", "* Clock"] + deck.clock_lines()

    lines += ["", "* Reset, mode, trim code and DAC bit"]
    lines += deck.logic_lines("rst", cycle_levels(transient.reset))
    lines += deck.logic_lines("short", [(0, 0)])
    for bit_number, value in zip(range(5, -1, -1), deck.trim_bits(TRIM_CODE)):
        lines += deck.logic_lines(f"trim{bit_number}", [(0, value)])
    lines += deck.logic_lines("bit", cycle_levels(transient.bit))

    lines += deck.driven_integrator_lines(COMPARATOR_LOAD_SIDE_UM)

    lines += [""] + deck.control_lines(f"{transient.name}.dat", VECTORS, stop, MAX_STEP,
                                       SOLVER_OPTIONS)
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
    update = model.fit_update(before, after, bits[linear], [level[cycle] for cycle in linear])
    leak, square, gain, charges = (update.leak, update.square_per_v, update.dac_gain,
                                   update.charges)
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
    predicted = ((1 - leak) * settled[clipped] + square * settled[clipped] ** 2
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
        "SQUARE_PER_V": square,
        "OFFSET_V": charges[0] / input_gain - INPUT_LEVELS_V[0],
        "SETTLING_ERROR": settling,
        "CLIP_HIGH_V": clip_high,
        "CLIP_LOW_V": clip_low,
        "RESET_RESIDUE": residue,
    })
    fitted = f"fitted on {len(linear)} cycles inside +-{LINEAR_LIMIT_V} V of this run's transient"
    for name in ("DAC_GAIN", "INPUT_GAIN", "LEAK", "SQUARE_PER_V", "OFFSET_V", "SETTLING_ERROR"):
        sources[name] = fitted
    sources["CLIP_HIGH_V"] = "highest settled output of this run's transient, driven upward"
    sources["CLIP_LOW_V"] = "lowest settled output of this run's transient, driven downward"
    sources["RESET_RESIDUE"] = "output after this run's one-cycle reset over the output before it"
    sources["COMPARATOR_OFFSET_V"] = ("design value, not fitted: the comparator's own offset "
                                      "(comparator bench) moves only the level about which the "
                                      "integrator swings")
    return values, sources, {"fit_error_mv": update.error_v * 1e3,
                             "clip_error_mv": outside_error * 1e3,
                             "strobe_feedthrough_mv": feedthrough * 1e3}


def read_outputs(data_path, vdd, transient):
    """Differential output at each edge's strobe and settled late in the phase 1 after it."""
    vectors = read_wrdata(data_path, VECTORS)
    deck.check_supply(vectors["v(vdd)"][1], vdd)
    edges = rising_edges(*vectors["v(clk)"], vdd)
    deck.check_clock(edges, transient.cycles + 1)
    edges = edges[:transient.cycles + 1]

    # check the DAC bit against its plan
    bits = sample_bits(*vectors["v(bit)"], edges[1:] - STROBE_BEFORE_EDGE, vdd)
    if list(bits) != list(transient.bit):
        raise MeasureError(f"the DAC bit of the {transient.name} transient is off its plan")

    # check the common-mode sense node where the outputs are read
    node = deck.cm_node_mv(Path(data_path).parent, Path(data_path).name, edges + SETTLED_AFTER_EDGE)
    log(BENCH, f"{transient.name}: common-mode sense node within {abs(node):.1f} mV of vref")

    def differential(instants):
        return sample_at(*vectors["v(out_p)"], instants) - sample_at(*vectors["v(out_n)"], instants)
    return differential(edges - STROBE_BEFORE_EDGE), differential(edges + SETTLED_AFTER_EDGE)


def analyse(data_path, vdd, temp):
    strobe, settled = read_outputs(data_path, vdd, fit_transient())
    return fit_parameters(strobe, settled, temp)


def run_transient(bench, settings, root, transient):
    """Write and run one driven-integrator transient in the run folder; returns its data file."""
    circuits = deck.project_files(root, CIRCUITS)
    deck_name = f"{transient.name}.sp"
    (settings.run_dir / deck_name).write_text(deck_text(settings, circuits, transient))
    deck.run_ngspice(bench, settings.run_dir, deck_name, f"{transient.name}.dat",
                     f"{transient.name}.log")
    return settings.run_dir / f"{transient.name}.dat"


def fit_run(bench, settings, root):
    """Model parameters fitted on this run's own fit transient, with the noise from .noise."""
    data = run_transient(bench, settings, root, fit_transient())
    values, sources, errors = analyse(data, settings.vdd, settings.temp)
    values["NOISE_RMS_V"], sources["NOISE_RMS_V"] = noise_estimate.run(bench, settings, root)
    log(bench, f"noise {values['NOISE_RMS_V'] * 1e6:.1f} uV rms, {sources['NOISE_RMS_V']}")
    return values, sources, errors


# One-step prediction

def prediction_cycles(settled, transient):
    """Start, bit, input and end of each free cycle; the output must stay inside the swing."""
    settled = np.asarray(settled, dtype=float)
    if settled.size != transient.cycles + 1:
        raise MeasureError(f"{settled.size} output samples, expected {transient.cycles + 1}")
    cycles = np.array([cycle for cycle in range(transient.cycles) if not transient.reset[cycle]])
    if cycles.size == 0:
        raise MeasureError(f"the {transient.name} transient has no free cycle")
    reached = float(np.max(np.abs(settled[cycles[0]:])))
    if not reached < LINEAR_LIMIT_V:
        raise MeasureError(f"the {transient.name} transient reached {reached:.3f} V, "
                           f"outside +-{LINEAR_LIMIT_V} V")
    bits = np.array(transient.bit)[cycles]
    inputs = np.array(transient.inputs_v)[cycles]
    return settled[cycles], bits, inputs, settled[cycles + 1]


def prediction_run(bench, settings, root, values):
    """Largest error in V of the model's one-step prediction over the prediction transient."""
    transient = prediction_transient()
    data = run_transient(bench, settings, root, transient)
    _, settled = read_outputs(data, settings.vdd, transient)
    before, bits, inputs, after = prediction_cycles(settled, transient)
    predicted = model.run_prediction(bench, root, settings.run_dir, values, before, bits, inputs)
    rows = ["cycle,before_v,bit,input_v,after_v,predicted_v,error_mv"] + [
        f"{cycle},{start:.6f},{bit},{level:.6f},{end:.6f},{guess:.6f},{(guess - end) * 1e3:.4f}"
        for cycle, (start, bit, level, end, guess)
        in enumerate(zip(before, bits, inputs, after, predicted))]
    (settings.run_dir / "prediction.csv").write_text("\n".join(rows) + "\n")
    return model.prediction_error(after, predicted)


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
        values, sources, errors = fit_run(BENCH, settings, root)
        model.write_fit(settings.run_dir / "fit.json", values, sources)
        log(BENCH, f"fit errors {errors['fit_error_mv']:.3f} mV inside the swing, "
                   f"{errors['clip_error_mv']:.3f} mV at and from the clip")

        # predict each cycle of a second transient with the model just fitted
        prediction_v, worst_cycle = prediction_run(BENCH, settings, root, values)
        log(BENCH, f"one-step prediction off by {prediction_v * 1e3:.3f} mV at most, "
                   f"in free cycle {worst_cycle} of {PREDICTION_CYCLES}")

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
                 deck.figure_line("inl_worst_level_v", float(levels[np.argmax(np.abs(inl))]), 3),
                 deck.figure_line("prediction_error_mv", prediction_v * 1e3, 4)]
        lines += parameter_lines(values)
        lines += [deck.figure_line(name, value, 4) for name, value in errors.items()]
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    print("\n".join(lines), flush=True)
    return 0


def parameter_lines(values, prefix=""):
    """Figure lines of the fitted parameters."""
    lines = [deck.figure_line(prefix + name.lower(), values[name], decimals)
             for name, decimals in (("DAC_GAIN", 5), ("INPUT_GAIN", 5), ("LEAK", 6),
                                    ("SQUARE_PER_V", 7), ("SETTLING_ERROR", 6),
                                    ("CLIP_HIGH_V", 4), ("CLIP_LOW_V", 4), ("RESET_RESIDUE", 5))]
    lines.append(deck.figure_line(prefix + "offset_mv", values["OFFSET_V"] * 1e3, 4))
    lines.append(deck.figure_line(prefix + "noise_uv", values["NOISE_RMS_V"] * 1e6, 1))
    return lines


if __name__ == "__main__":
    sys.exit(main())
