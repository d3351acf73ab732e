"""Transistor-level modulator bench."""

import os
import sys
from pathlib import Path

import numpy as np

from dsm import deck, model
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

# The model is fitted on the settled output late in phase 1 and on the output at the strobe,
# from the cycles after the summing nodes' common mode has settled.
STROBE_BEFORE_EDGE = 5e-9
SETTLED_AFTER_EDGE = 200e-9
FIT_START = 8
MODEL_SEED = 1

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
VECTORS = ["v(clk)", "v(bs)"] + OUTPUTS + [name for pair in SUPPLIES for name in pair]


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

    lines += ["", "* Macro"]
    lines.append("xmodulator vdd 0 vin_p vin_n vref ibias clk trim5 trim4 trim3 trim2 trim1 "
                 "trim0 short rst bs modulator")
    lines.append(deck.load_line("Cbs", "bs", BS_LOAD_SIDE_UM))

    lines += [""] + deck.control_lines(DATA_NAME, VECTORS, stop, MAX_STEP, SOLVER_OPTIONS)
    return "\n".join(lines) + "\n"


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

    return {
        "window_error": window_error(counts, xin),
        "ones": ones,
        "density": ones / bits.size,
        "power_mw": power,
        "counts": [int(count) for count in counts],
        "decisions": decisions,
        "outputs": differential_outputs(vectors, edges),
    }


def differential_outputs(vectors, edges):
    """Differential output at each edge's strobe and settled late in the phase 1 that follows."""
    def differential(instants):
        return (sample_at(*vectors[OUTPUTS[0]], instants)
                - sample_at(*vectors[OUTPUTS[1]], instants))
    strobe = differential(edges[:CYCLES] - STROBE_BEFORE_EDGE)
    settled = differential(edges[:CYCLES] + SETTLED_AFTER_EDGE)
    return strobe, settled


def fit_model(settings, figures):
    """The model's parameters from this run: leak, gain, offset and settling from its cycles."""
    values, sources = model.design_values(settings.temp)
    strobe, settled = figures["outputs"]
    decisions = figures["decisions"]
    cycles = np.arange(FIT_START, CYCLES - 1)
    leak, gain, charges, error = model.fit_update(
        settled[cycles], settled[cycles + 1], decisions[cycles], ["input"] * cycles.size)
    differential = settings.xin * FULL_SCALE_V
    source = f"fitted on cycles {FIT_START} to {CYCLES - 1} of this run"
    values.update({
        "LEAK": leak,
        "DAC_GAIN": gain,
        "INPUT_GAIN": gain,
        "OFFSET_V": charges["input"] / gain - differential,
    })
    for name in ("LEAK", "DAC_GAIN", "OFFSET_V"):
        sources[name] = source

    # at small inputs every step follows the bit, and the settling error keeps its design value
    try:
        values["SETTLING_ERROR"] = model.fit_settling(settled[cycles], settled[cycles + 1],
                                                      strobe[cycles + 1], decisions[cycles])[0]
        sources["SETTLING_ERROR"] = source
    except MeasureError as reason:
        sources["SETTLING_ERROR"] = f"design value, not fitted: {reason}"
    sources["INPUT_GAIN"] = "DAC_GAIN, since Cs and Cdac are equal by design"

    # the clip is fitted by the model bench; here the supply bounds the differential output
    swing = f"the output spans {settled.min():.3f} V to {settled.max():.3f} V in this run"
    values["CLIP_HIGH_V"], values["CLIP_LOW_V"] = settings.vdd, -settings.vdd
    sources["CLIP_HIGH_V"] = sources["CLIP_LOW_V"] = f"the supply, not reached ({swing})"
    return values, sources, error


def model_counts(settings, root, values):
    """Ones in the bench's windows, from the model at the same input and reset."""
    run = CYCLES - RESET_CYCLES
    _, bits = model.run_conversions(BENCH, root, settings.run_dir, values,
                                    [(settings.xin * FULL_SCALE_V, RESET_CYCLES, run, True)])

    # the model records from the first edge after the reset
    return window_counts(bits[0], LEAD_IN - RESET_CYCLES)


def main(environ=None, root=None):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    try:
        settings = read_settings(environ)
        log(BENCH, f"corner {settings.corner}, vdd {settings.vdd} V, {settings.temp} C, "
                   f"vcm {settings.vcm} V, xin {settings.xin}, seed {settings.seed or 'none'}")
        circuits = deck.project_files(root, CIRCUITS)
        path = write_deck(settings, circuits)
        log(BENCH, f"deck written to {path}")
        deck.run_ngspice(BENCH, settings.run_dir, DECK_NAME, DATA_NAME, LOG_NAME)
        log(BENCH, f"reading {DATA_NAME}")
        figures = analyse(settings.run_dir / DATA_NAME, settings.vdd, settings.xin)

        # fit the model on this run and run it over the same windows
        values, sources, fit_error = fit_model(settings, figures)
        model.write_fit(settings.run_dir / "fit.json", values, sources)
        log(BENCH, f"model fitted: leak {values['LEAK']:.3g}, gain {values['DAC_GAIN']:.5f}, "
                   f"offset {values['OFFSET_V'] * 1e3:.3f} mV, settling error "
                   f"{values['SETTLING_ERROR']:.3g}, worst fit error {fit_error * 1e3:.3f} mV")
        counts = model_counts(settings, root, values)
        difference = np.max(np.abs(counts - np.array(figures["counts"])))
        lines = [
            deck.figure_line("window_error", figures["window_error"], 2),
            deck.figure_line("ones", figures["ones"]),
            deck.figure_line("density", figures["density"], 5),
            deck.figure_line("power_mw", figures["power_mw"], 4),
            deck.figure_line("model_difference", int(difference)),
            deck.figure_line("model_ones", int(counts.sum())),
        ]
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    log(BENCH, f"ones per window {figures['counts']}, model {[int(c) for c in counts]}")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
