"""Transistor-level modulator bench."""

import os
import sys
from pathlib import Path

import numpy as np

from dsm import deck, model, model_bench
from dsm.deck import BenchError, edge, log
from dsm.measure import (FULL_SCALE_V, WINDOW_CYCLES, MeasureError, average_power_mw,
                         read_wrdata, rising_edges, sample_at, sample_bits, window_counts,
                         window_error)

BENCH = "modulator"
LEAD_IN = 32
WINDOWS = 3
CYCLES = LEAD_IN + WINDOWS * WINDOW_CYCLES
RESET_CYCLES = 2
TRIM_CODE = 32
SAMPLE_BEFORE_EDGE = 10e-9

# the outputs' common mode is read at the end of phase 2
PHASE2_END_BEFORE_EDGE = 5e-9

# KLU and a 20 ns step cap: the windows' counts equal those of the 5 ns run at 35% less CPU
SOLVER_OPTIONS = ("klu",)
MAX_STEP = "20n"
BS_LOAD_SIDE_UM = 3
CIRCUITS = ["spice/integrator.spice", "spice/modulator.spice"]
DECK_NAME = "modulator.sp"
DATA_NAME = "modulator.dat"
LOG_NAME = "ngspice.log"
SUPPLIES = [("v(vdd)", "i(vvdd)"), ("v(vref_drive)", "i(vvref)"),
            ("v(bias_supply)", "i(vbias)")]
OUTPUTS = ["v(xmodulator.out_p)", "v(xmodulator.out_n)"]
REFERENCE = "v(vref)"
VECTORS = (["v(clk)", "v(bs)"] + OUTPUTS + [REFERENCE]
           + [name for pair in SUPPLIES for name in pair])


def read_settings(environ):
    return deck.read_settings(environ, with_xin=True)


def deck_text(settings, circuits):
    differential = settings.xin * FULL_SCALE_V
    vin_p = settings.vcm + differential / 2
    vin_n = settings.vcm - differential / 2
    stop = edge(CYCLES) + 2 * deck.LOGIC_DELAY

    lines = [f"* Modulator at xin {settings.xin:g}, transistor level"]
    lines += deck.include_lines([settings.header, settings.netlist, *circuits])

    lines += ["", "* Supplies, reference and bias"] + deck.supply_lines()
    lines += ["", "* Input"] + deck.input_lines(vin_p, vin_n)
    lines += ["", "* Clock"] + deck.clock_lines()

    # hold reset for the first cycles, then run
    lines += ["", "* Controls"]
    lines += deck.logic_lines("rst", [(0, 1), (edge(RESET_CYCLES) + deck.LOGIC_DELAY, 0)])
    lines += deck.logic_lines("short", [(0, 0)])
    for bit, level in zip(range(5, -1, -1), deck.trim_bits(TRIM_CODE)):
        lines += deck.logic_lines(f"trim{bit}", [(0, level)])

    lines += macro_lines(DATA_NAME, VECTORS, stop)
    return "\n".join(lines) + "\n"


def macro_lines(data_name, vectors, stop):
    """The macro with its bs load, and the transient that records the vectors."""
    lines = ["", "* Macro"]
    lines.append("xmodulator vdd 0 vin_p vin_n vref ibias clk trim5 trim4 trim3 trim2 trim1 "
                 "trim0 short rst bs modulator")
    lines.append(deck.load_line("Cbs", "bs", BS_LOAD_SIDE_UM))
    return lines + [""] + deck.control_lines(data_name, vectors, stop, MAX_STEP, SOLVER_OPTIONS,
                                             core="xmodulator.xintegrator.xcore",
                                             outputs=("xmodulator.out_p", "xmodulator.out_n"))


def write_deck(settings, circuits):
    path = settings.run_dir / DECK_NAME
    path.write_text(deck_text(settings, circuits))
    return path


def analyse(data_path, vdd, xin):
    vectors = read_wrdata(data_path, VECTORS)
    deck.check_supply(vectors["v(vdd)"][1], vdd)

    # read bs before the edge that ends each windowed cycle
    edges = rising_edges(*vectors["v(clk)"], vdd)
    deck.check_clock(edges, CYCLES + 1)
    instants = edges[LEAD_IN + 1:CYCLES + 1] - SAMPLE_BEFORE_EDGE
    bits = sample_bits(*vectors["v(bs)"], instants, vdd)

    counts = window_counts(bits, 0)
    ones = int(counts.sum())
    decisions = sample_bits(*vectors["v(bs)"], edges[1:CYCLES + 1] - SAMPLE_BEFORE_EDGE, vdd)

    # average the supplies over the windows
    start, stop = edge(LEAD_IN), edge(CYCLES)
    power = 0.0
    for voltage, current in SUPPLIES:
        time, volts = vectors[voltage]
        power += average_power_mw(time, volts, vectors[current][1], start, stop)

    # compare the outputs' common mode with vref at the macro's pin over the windows
    ends = edges[LEAD_IN + 1:CYCLES + 1] - PHASE2_END_BEFORE_EDGE
    common_mode = common_mode_error(sample_at(*vectors[OUTPUTS[0]], ends),
                                    sample_at(*vectors[OUTPUTS[1]], ends),
                                    sample_at(*vectors[REFERENCE], ends))

    return {
        "window_error": window_error(counts, xin),
        "ones": ones,
        "density": ones / bits.size,
        "power_mw": power,
        "counts": [int(count) for count in counts],
        "decisions": decisions,
        "out_cm_error_v": common_mode,
        "cm_node_mv": deck.cm_node_mv(Path(data_path).parent, Path(data_path).name, ends),
    }


def common_mode_error(out_p, out_n, vref):
    """Largest |(out_p + out_n)/2 - vref| over the samples, in V."""
    out_p, out_n, vref = (np.asarray(values, dtype=float) for values in (out_p, out_n, vref))
    if not out_p.shape == out_n.shape == vref.shape or out_p.ndim != 1 or out_p.size == 0:
        raise MeasureError("common mode needs equal one-dimensional arrays of out_p, out_n "
                           "and vref")
    errors = (out_p + out_n) / 2 - vref
    if not np.all(np.isfinite(errors)):
        raise MeasureError("non-finite output or reference sample")
    return float(np.max(np.abs(errors)))


def freeze_model(settings, root):
    """The model fitted on a driven-integrator transient of this run, never on the macro's."""
    values, sources, errors = model_bench.fit_run(BENCH, settings, root)
    note = "frozen before the macro's transient"
    sources = {name: f"{source}, {note}" for name, source in sources.items()}
    model.write_fit(settings.run_dir / "fit.json", values, sources)
    log(BENCH, f"model frozen: leak {values['LEAK']:.3g}, square {values['SQUARE_PER_V']:.3g}/V, "
               f"DAC gain {values['DAC_GAIN']:.5f}, input gain {values['INPUT_GAIN']:.5f}, "
               f"offset {values['OFFSET_V'] * 1e3:.3f} mV, worst fit error "
               f"{errors['fit_error_mv']:.3f} mV")
    return values


def model_bits(settings, root, values):
    """Decisions of the model at the same input and reset, from the first cycle after reset."""
    run = CYCLES - RESET_CYCLES
    _, bits = model.run_conversions(BENCH, root, settings.run_dir, values,
                                    [(settings.xin * FULL_SCALE_V, RESET_CYCLES, run, True)])
    return bits[0]


def first_difference(macro, model_decisions):
    """First cycle where the two bitstreams differ, or None."""
    macro = np.asarray(macro)
    model_decisions = np.asarray(model_decisions)
    if macro.shape != model_decisions.shape:
        raise MeasureError(f"{model_decisions.size} model decisions for {macro.size} cycles")
    differing = np.nonzero(macro != model_decisions)[0]
    return int(differing[0]) if differing.size else None


def main(environ=None, root=None):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    try:
        settings = read_settings(environ)
        log(BENCH, f"corner {settings.corner}, vdd {settings.vdd} V, {settings.temp} C, "
                   f"vcm {settings.vcm} V, xin {settings.xin}, seed {settings.seed or 'none'}")
        circuits = deck.project_files(root, CIRCUITS)
        values = freeze_model(settings, root)

        # run the macro
        path = write_deck(settings, circuits)
        log(BENCH, f"deck written to {path}")
        deck.run_ngspice(BENCH, settings.run_dir, DECK_NAME, DATA_NAME, LOG_NAME)
        log(BENCH, f"reading {DATA_NAME}")
        figures = analyse(settings.run_dir / DATA_NAME, settings.vdd, settings.xin)

        # run the frozen model over the same windows
        decisions = model_bits(settings, root, values)
        counts = window_counts(decisions, LEAD_IN - RESET_CYCLES)
        difference = np.max(np.abs(counts - np.array(figures["counts"])))
        differing = first_difference(figures["decisions"][RESET_CYCLES:], decisions)
        lines = [
            deck.figure_line("window_error", figures["window_error"], 2),
            deck.figure_line("ones", figures["ones"]),
            deck.figure_line("density", figures["density"], 5),
            deck.figure_line("power_mw", figures["power_mw"], 4),
            deck.figure_line("model_difference", int(difference)),
            deck.figure_line("model_ones", int(counts.sum())),
            deck.figure_line("out_cm_error_mv", figures["out_cm_error_v"] * 1e3, 2),
            deck.figure_line("cm_node_mv", figures["cm_node_mv"], 2),
        ]
        lines += model_bench.parameter_lines(values, "model_")
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    log(BENCH, f"ones per window {figures['counts']}, model {[int(c) for c in counts]}")
    log(BENCH, "the model's bitstream equals the macro's" if differing is None else
        f"the model's bitstream first differs from the macro's {differing} cycles after reset")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
