"""Frozen model, one-step prediction, noise source and output common mode."""

import json
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dsm import deck, model, model_bench, modulator_bench, noise_estimate
from dsm.deck import BenchError, edge
from dsm.measure import FULL_SCALE_V, MeasureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
VREF = 0.9
# vref at the macro's pin, below its source, so that reading the source would show
VREF_PIN = VREF - 2e-3
XIN = model_bench.PREDICTION_XIN

# Integrator of the synthetic transients
INTEGRATOR = {"leak": 3e-4, "square": 4e-3, "dac_gain": 0.497, "input_gain": 0.4965,
              "offset": 0.6e-3, "residue": 1e-3}


def next_output(before, bit, input_v, values):
    return ((1 - values["leak"]) * before + values["square"] * before ** 2
            + values["input_gain"] * (input_v + values["offset"])
            - values["dac_gain"] * FULL_SCALE_V * (2 * bit - 1))


# One-step prediction on the SystemVerilog model

def model_values(**changes):
    values, _ = model.design_values(27)
    values.update({"LEAK": INTEGRATOR["leak"], "SQUARE_PER_V": INTEGRATOR["square"],
                   "DAC_GAIN": INTEGRATOR["dac_gain"], "INPUT_GAIN": INTEGRATOR["input_gain"],
                   "OFFSET_V": INTEGRATOR["offset"], "CLIP_HIGH_V": 1.2, "CLIP_LOW_V": -1.2})
    values.update(changes)
    return values


def prediction_sequence(input_gain):
    """Settled outputs of the prediction transient's free cycles on an integrator."""
    transient = model_bench.prediction_transient()
    free = [cycle for cycle in range(transient.cycles) if not transient.reset[cycle]]
    values = dict(INTEGRATOR, input_gain=input_gain)
    outputs = [0.0]
    for cycle in free:
        outputs.append(next_output(outputs[-1], transient.bit[cycle], transient.inputs_v[cycle],
                                   values))
    bits = np.array([transient.bit[cycle] for cycle in free])
    inputs = np.array([transient.inputs_v[cycle] for cycle in free])
    return np.array(outputs[:-1]), bits, inputs, np.array(outputs[1:])


def test_model_update_matches_its_equation(tmp_path):
    print("the SystemVerilog model's update against its equation, both bits, square term on")
    values = model_values()
    before = np.array([0.4, -0.3, 0.0, 0.65, -0.2])
    bits = np.array([1, 0, 0, 1, 1])
    inputs = np.array([0.28, -0.1, 0.6, 0.28, -0.45])
    predicted = model.run_prediction("test", ROOT, tmp_path, values, before, bits, inputs)
    expected = [next_output(*case, INTEGRATOR) for case in zip(before, bits, inputs)]
    assert predicted == pytest.approx(expected, abs=1e-9)


def test_model_update_clips(tmp_path):
    print("a prediction past the swing is clipped")
    values = model_values(CLIP_HIGH_V=0.5, CLIP_LOW_V=-0.4)
    predicted = model.run_prediction("test", ROOT, tmp_path, values, [0.3, -0.3], [0, 1],
                                     [0.2, -0.2])
    assert list(predicted) == [0.5, -0.4]


def test_input_gain_error_reads_in_python():
    print("a 2% input gain error at 0.3137 of full scale reads about 2.8 mV")
    before, bits, inputs, after = prediction_sequence(INTEGRATOR["input_gain"] * 1.02)
    predicted = [next_output(*case, INTEGRATOR) for case in zip(before, bits, inputs)]
    error, _ = model.prediction_error(after, predicted)
    expected = 0.02 * INTEGRATOR["input_gain"] * (XIN * FULL_SCALE_V + INTEGRATOR["offset"])
    assert expected == pytest.approx(2.8e-3, abs=0.05e-3)
    assert error == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_input_gain_error_reads_on_the_model(tmp_path, scale):
    print(f"input gain {scale} of the model's, predicted by the SystemVerilog model")
    before, bits, inputs, after = prediction_sequence(INTEGRATOR["input_gain"] * scale)
    predicted = model.run_prediction("test", ROOT, tmp_path, model_values(), before, bits, inputs)
    error, _ = model.prediction_error(after, predicted)
    assert error == pytest.approx(2.81e-3, abs=0.03e-3)

    # the same model is exact on its own integrator
    before, bits, inputs, after = prediction_sequence(INTEGRATOR["input_gain"])
    predicted = model.run_prediction("test", ROOT, tmp_path, model_values(), before, bits, inputs)
    assert model.prediction_error(after, predicted)[0] < 1e-9


def test_planted_input_gain_fault(tmp_path):
    print("the planted model fault, applied to a copy, reads about 2.8 mV")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    patch = ROOT / "tests" / "faults" / "model_input_gain_high.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    before, bits, inputs, after = prediction_sequence(INTEGRATOR["input_gain"])
    predicted = model.run_prediction("test", copy, tmp_path, model_values(), before, bits, inputs)
    assert model.prediction_error(after, predicted)[0] == pytest.approx(2.81e-3, abs=0.03e-3)


@pytest.mark.parametrize("errors, worst", [
    ([0.1e-3, -0.4e-3, 0.3e-3, 0.0], 1),
    ([0.0, 0.3e-3, -0.4e-3, 0.1e-3], 2),
    ([0.1e-3, 0.4e-3, -0.3e-3, 0.0], 1),
])
def test_prediction_error_takes_the_largest_magnitude(errors, worst):
    print(f"largest of {errors}")
    after = np.array([0.2, -0.1, 0.3, 0.05])
    assert model.prediction_error(after, after + errors) == (pytest.approx(0.4e-3), worst)


@pytest.mark.parametrize("after, predicted", [
    ([0.1, 0.2], [0.1]),
    ([], []),
    ([0.1, np.nan], [0.1, 0.2]),
    ([0.1, 0.2], [0.1, np.inf]),
])
def test_prediction_error_bad_input(after, predicted):
    with pytest.raises(MeasureError):
        model.prediction_error(after, predicted)


def test_read_predictions():
    text = ("predicted 0 1.5e-01\npredicted 1 -2.250000000e-01\ndone 2\n"
            "model/dsm_predict_tb.sv:40: $finish called at 0 (1s)\n")
    assert list(model.read_predictions(text, 2)) == [0.15, -0.225]


@pytest.mark.parametrize("text, message", [
    ("", "did not finish"),
    ("predicted 0 0.1\npredicted 1 0.2\n", "did not finish"),
    ("predicted 0 0.1\ndone 1\n", "1 predictions of 2"),
    ("predicted 0 0.1\npredicted 1 0.2\npredicted 2 0.3\ndone 3\n", "3 predictions of 2"),
    ("predicted 0 0.1\npredicted 2 0.2\ndone 2\n", "out of order"),
    ("predicted 0 0.1\npredicted 1 zero\ndone 2\n", "reads"),
    ("predicted 0 0.1\npredicted 1 nan\ndone 2\n", "is nan"),
    ("predicted 0 0.1\nerror cycles line 2 unreadable\ndone 1\n", "unreadable"),
])
def test_read_predictions_bad(text, message):
    with pytest.raises(MeasureError, match=message):
        model.read_predictions(text, 2)


def test_run_prediction_bad_input(tmp_path):
    values = model_values()
    with pytest.raises(MeasureError, match="equal"):
        model.run_prediction("test", ROOT, tmp_path, values, [0.1, 0.2], [0], [0.1, 0.1])
    with pytest.raises(MeasureError, match="0 or 1"):
        model.run_prediction("test", ROOT, tmp_path, values, [0.1], [2], [0.1])
    with pytest.raises(MeasureError, match="non-finite"):
        model.run_prediction("test", ROOT, tmp_path, values, [np.nan], [0], [0.1])
    with pytest.raises(BenchError, match="missing model file"):
        model.run_prediction("test", tmp_path, tmp_path, values, [0.1], [0], [0.1])


# Prediction transient

def test_ideal_loop_bits():
    print("an ideal loop at 0.3137 of full scale: its first bits, density and swing")
    input_v = XIN * FULL_SCALE_V
    assert model_bench.ideal_loop_bits(input_v, 6) == [0, 1, 1, 0, 1, 1]
    assert model_bench.ideal_loop_bits(-input_v, 6) == [0, 1, 0, 1, 0, 0]
    bits = model_bench.ideal_loop_bits(input_v, 4096)
    assert np.mean(bits) == pytest.approx((1 + XIN) / 2, abs=1e-3)
    output, low, high = 0.0, 0.0, 0.0
    for bit in bits:
        output += 0.5 * (input_v - FULL_SCALE_V * (2 * bit - 1))
        low, high = min(low, output), max(high, output)
    assert -0.32 < low and high < 0.6


def test_prediction_transient():
    transient = model_bench.prediction_transient()
    lead_in = model_bench.LEAD_IN
    assert transient.cycles == lead_in + model_bench.PREDICTION_CYCLES
    assert transient.reset == [1] * lead_in + [0] * model_bench.PREDICTION_CYCLES
    assert transient.bit[lead_in:] == model_bench.ideal_loop_bits(XIN * 0.9,
                                                                  model_bench.PREDICTION_CYCLES)
    assert transient.inputs_v == [pytest.approx(0.28233)] * transient.cycles


def test_prediction_deck_holds_its_input(tmp_path):
    settings = deck.Settings(tmp_path, tmp_path / "header.spice", tmp_path / "leaves.spice",
                             "tt", VDD, 27.0, "", 0.9)
    text = model_bench.deck_text(settings, [tmp_path / "integrator.spice"],
                                 model_bench.prediction_transient())
    lines = text.splitlines()
    assert lines[0].startswith("* Integrator at xin 0.3137")
    assert "Vinp vin_p_drive 0 1.041165" in lines
    assert "Vinn vin_n_drive 0 0.758835" in lines
    assert any(line.startswith("wrdata prediction.dat ") for line in lines)

    # the fit deck keeps its two levels
    fit = model_bench.deck_text(settings, [tmp_path / "integrator.spice"])
    assert "PWL(0 1.05 " in fit and any(line.startswith("wrdata fit.dat ") for line in
                                        fit.splitlines())


def test_prediction_cycles():
    transient = model_bench.prediction_transient()
    settled = np.zeros(transient.cycles + 1)
    free = np.arange(model_bench.LEAD_IN, transient.cycles)
    settled[model_bench.LEAD_IN:] = np.linspace(-0.3, 0.6, free.size + 1)
    before, bits, inputs, after = model_bench.prediction_cycles(settled, transient)
    assert list(before) == list(settled[free]) and list(after) == list(settled[free + 1])
    assert list(bits) == transient.bit[model_bench.LEAD_IN:]
    with pytest.raises(MeasureError, match="outside"):
        model_bench.prediction_cycles(np.where(settled > 0.5, 0.75, settled), transient)
    with pytest.raises(MeasureError, match="expected"):
        model_bench.prediction_cycles(settled[:-1], transient)


# Noise deck

def settings_in(run_dir, header="header.spice", netlist="leaves.spice"):
    return deck.Settings(run_dir, run_dir / header, run_dir / netlist, "tt", VDD, 27.0, "",
                         0.9)


def test_noise_deck_takes_the_run_header(tmp_path):
    print("the noise deck keeps its title and analyses, and takes the run's models and cells")
    text = noise_estimate.deck_text(settings_in(tmp_path), ROOT)
    lines = text.splitlines()
    source = (ROOT / noise_estimate.DECK).read_text().splitlines()
    assert lines[0] == source[0]
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}",
                          f".include {tmp_path / 'leaves.spice'}"]
    assert not [line for line in lines[3:] if line.split()[:1]
                and line.split()[0].lower() in (".lib", ".include", ".param")]
    assert lines[-1] == ".end"
    assert "wrdata noise_ph2.txt onoise_spectrum" in lines


def test_noise_deck_missing_or_garbled(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    with pytest.raises(BenchError, match="missing noise deck"):
        noise_estimate.deck_text(settings_in(tmp_path), root)
    (root / "benches" / "noise.sp").write_text("* noise\nvdd vdd 0 1.8\n")
    with pytest.raises(BenchError, match=".end"):
        noise_estimate.deck_text(settings_in(tmp_path), root)


# Output common mode

@pytest.mark.parametrize("shift", [(0.12, -0.16), (-0.16, 0.12)])
def test_common_mode_error(shift):
    print(f"common mode {shift} V from vref in turn: the larger magnitude is taken")
    differential = np.array([0.4, -0.2, 0.1, 0.6])
    common = VREF + np.array([0.0, shift[0], shift[1], 0.01])
    found = modulator_bench.common_mode_error(common + differential / 2,
                                              common - differential / 2, np.full(4, VREF))
    assert found == pytest.approx(0.16)


def test_common_mode_error_bad_input():
    with pytest.raises(MeasureError):
        modulator_bench.common_mode_error([0.9], [0.9, 0.9], [0.9, 0.9])
    with pytest.raises(MeasureError):
        modulator_bench.common_mode_error([], [], [])
    with pytest.raises(MeasureError):
        modulator_bench.common_mode_error([0.9, np.nan], [0.9, 0.9], [0.9, 0.9])


def test_first_difference():
    assert modulator_bench.first_difference([0, 1, 1, 0], [0, 1, 1, 0]) is None
    assert modulator_bench.first_difference([0, 1, 1, 0], [0, 1, 0, 0]) == 2
    with pytest.raises(MeasureError):
        modulator_bench.first_difference([0, 1], [0, 1, 1])


# Command benches on synthetic transients

def steps(levels, stop):
    """Breakpoints of [(time, value), ...] with 1 ps transitions."""
    time, volts = [0.0], [levels[0][1]]
    for (_, before), (instant, after) in zip(levels, levels[1:]):
        time += [instant, instant + 1e-12]
        volts += [before, after]
    return time + [stop], volts + [volts[-1]]


def clock(cycles, stop):
    levels = [(0.0, 0.0)]
    for cycle in range(cycles + 2):
        levels += [(edge(cycle), VDD), (edge(cycle) + deck.CLOCK_PERIOD / 2, 0.0)]
    return steps(levels, stop)


def write_data(path, signals, stop):
    grid = np.array(sorted({t for time, _ in signals.values() for t in time if t <= stop}))
    columns = []
    for time, volts in signals.values():
        columns += [grid, np.interp(grid, time, volts)]
    header = "".join(f" {name:<15} " for pair in signals for name in ("time", pair))
    with open(path, "w") as output:
        output.write(header + "\n")
        np.savetxt(output, np.column_stack(columns), fmt="% .10e")
    node = Path(path).with_name(Path(path).stem + "_cm_node.dat")
    node.write_text(" time cm_node\n" + "".join(f" {instant:.6e} 4e-3\n"
                                                 for instant in np.linspace(0, stop, 1001)))


def integrator_data(path, transient, values=INTEGRATOR):
    """Driven-integrator vectors: each phase 2 ends 100 ns before the edge, and a reset
    shorts the output 50 ns after it."""
    stop = edge(transient.cycles) + 300e-9
    output, levels = 0.0, [(0.0, 0.0)]
    for cycle in range(transient.cycles):
        if transient.reset[cycle]:
            output *= values["residue"]
            levels.append((edge(cycle) + 50e-9, output))
        else:
            output = next_output(output, transient.bit[cycle], transient.inputs_v[cycle], values)
            levels.append((edge(cycle + 1) - 100e-9, output))
    bit = [(0.0, 0)] + [(edge(cycle) + deck.LOGIC_DELAY, VDD * value)
                        for cycle, value in enumerate(transient.bit)]
    out = steps(levels, stop)
    write_data(path, {
        "v(clk)": clock(transient.cycles, stop),
        "v(bit)": steps(bit, stop),
        "v(out_p)": (out[0], [0.9 + value / 2 for value in out[1]]),
        "v(out_n)": (out[0], [0.9 - value / 2 for value in out[1]]),
        "v(vdd)": steps([(0.0, VDD)], stop),
    }, stop)


def modulator_data(path, xin, values=INTEGRATOR, common_mode=()):
    """Macro vectors of a loop with the given integrator; common_mode holds
    (cycle, V from vref) pairs at the end of a cycle's phase 2, -0.1 V elsewhere."""
    cycles = modulator_bench.CYCLES
    stop = edge(cycles) + 2 * deck.LOGIC_DELAY
    shifts = dict(common_mode)
    output, decisions, levels, cm = 0.0, [], [(0.0, 0.0)], [(0.0, VREF_PIN - 0.1)]
    for cycle in range(cycles):
        if cycle >= modulator_bench.RESET_CYCLES:
            output = next_output(output, decisions[-1], xin * FULL_SCALE_V, values)
        levels.append((edge(cycle + 1) - 100e-9, output))
        cm.append((edge(cycle + 1) - 100e-9, VREF_PIN + shifts.get(cycle, -0.1)))
        decisions.append(int(output > 0))
    bs = [(0.0, 0)] + [(edge(cycle + 1) + 5e-9, VDD * bit) for cycle, bit in enumerate(decisions)]
    out = steps(levels, stop)
    common = np.interp(out[0], *steps(cm, stop))
    write_data(path, {
        "v(clk)": clock(cycles, stop),
        "v(bs)": steps(bs, stop),
        "v(xmodulator.out_p)": (out[0], list(common + np.array(out[1]) / 2)),
        "v(xmodulator.out_n)": (out[0], list(common - np.array(out[1]) / 2)),
        "v(vref)": steps([(0.0, VREF_PIN)], stop),
        "v(vdd)": steps([(0.0, VDD)], stop),
        "i(vvdd)": steps([(0.0, -100e-6)], stop),
        "v(vref_drive)": steps([(0.0, VREF)], stop),
        "i(vvref)": steps([(0.0, -12e-6)], stop),
        "v(bias_supply)": steps([(0.0, VDD)], stop),
        "i(vbias)": steps([(0.0, -10e-6)], stop),
    }, stop)
    return decisions


# a white 1e-22 V^2/Hz on Cint in each state: sqrt(2e-12 V^2)/0.5 = 2.83 uV at the input
NOISE_DENSITY = 1e-22
NOISE_UV = 2e6 * np.sqrt(2 * NOISE_DENSITY * (1e10 - 1e3))


def noise_files(folder):
    frequency = np.logspace(1, 10, 181)
    total = NOISE_DENSITY * (frequency[-1] - frequency[0])
    for state in ("ph1", "ph2"):
        rows = [f" {f:.8e}  {NOISE_DENSITY:.8e} " for f in frequency]
        (folder / f"noise_{state}.txt").write_text(" frequency       onoise_spectrum\n"
                                                   + "\n".join(rows) + "\n")
        (folder / f"noise_{state}_sources.txt").write_text(
            f"onoise_total = {total:.8e}\n"
            f"onoise_total_r.xcore.x2.x0.rbody = {total / 10:.8e}\n")
    (folder / "noise.stdout").write_text("ph1_cm_node_mv = 3.5\nph2_cm_node_mv = -1.5\n")


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    for name in ("integrator", "modulator"):
        (root / "spice" / f"{name}.spice").write_text(f"* {name} stand-in\n")
    (root / "benches").mkdir()
    shutil.copy(ROOT / noise_estimate.DECK, root / noise_estimate.DECK)
    shutil.copytree(ROOT / "model", root / "model")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (tmp_path / "header.spice").write_text(".param vdd=1.8 vcm=0.9\n.temp 27\n")
    (tmp_path / "leaves.spice").write_text("* leaves\n.subckt core vdd vss\n"
                                           "x2 a b vss sky130_fd_pr__res_high_po_1p41 l=11\n.ends\n")
    environ = {
        "SIGNOFF_DIR": str(run_dir), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "leaves.spice"), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_VCM": "0.9",
        "SIGNOFF_XIN": "0.5",
    }
    return root, environ


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that copies each file of its folder that the deck names, and
    records the decks it ran."""
    folder = tmp_path / "ngspice"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import os, shutil, sys
deck = sys.argv[-1]
folder = os.path.dirname(os.path.abspath(__file__))
tokens = set(open(deck).read().split())
with open(os.path.join(folder, "decks.txt"), "a") as record:
    record.write(deck + "\\n")
for name in os.listdir(folder):
    if name in tokens:
        shutil.copy(os.path.join(folder, name), name)
stdout = os.path.join(folder, os.path.splitext(os.path.basename(deck))[0] + ".stdout")
if os.path.isfile(stdout):
    print(open(stdout).read())
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def figures_of(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_modulator_freezes_its_model_before_the_macro(project, fake_ngspice, capsys):
    print("the model compared with the macro comes from the fit transient, not the macro run")
    root, environ = project
    integrator_data(fake_ngspice / "fit.dat", model_bench.fit_transient())
    noise_files(fake_ngspice)

    # the macro's integrator has 50 mV more offset, which a fit on its own run would absorb
    macro = dict(INTEGRATOR, offset=INTEGRATOR["offset"] + 0.05)
    inside = modulator_bench.LEAD_IN + 10
    modulator_data(fake_ngspice / "modulator.dat", 0.5, macro,
                   [(inside, -0.165), (modulator_bench.LEAD_IN - 5, 0.3)])
    assert modulator_bench.main(environ, root) == 0
    output = capsys.readouterr()
    figures = figures_of(output.out)

    assert (fake_ngspice / "decks.txt").read_text().split() == ["fit.sp", "noise.sp",
                                                               "modulator.sp"]
    fit = json.loads((Path(environ["SIGNOFF_DIR"]) / "fit.json").read_text())
    assert fit["OFFSET_V"]["value"] == pytest.approx(INTEGRATOR["offset"], abs=1e-6)
    assert fit["SQUARE_PER_V"]["value"] == pytest.approx(INTEGRATOR["square"], abs=1e-5)
    assert "frozen before the macro" in fit["LEAK"]["source"]
    assert fit["NOISE_RMS_V"]["value"] == pytest.approx(NOISE_UV * 1e-6, rel=1e-3)
    assert ".noise" in fit["NOISE_RMS_V"]["source"]

    # 50 mV moves a 128-cycle window by about 3.6 counts
    assert figures["model_difference"] >= 3
    assert figures["out_cm_error_mv"] == pytest.approx(165, abs=0.01)
    assert figures["model_square_per_v"] == pytest.approx(INTEGRATOR["square"], abs=1e-5)
    assert figures["model_noise_uv"] == pytest.approx(NOISE_UV, abs=0.1)
    assert "first differs" in output.err


def test_modulator_agrees_with_a_matching_macro(project, fake_ngspice, capsys):
    print("a macro that is the fitted integrator in a loop gives the model's own bitstream")
    root, environ = project
    integrator_data(fake_ngspice / "fit.dat", model_bench.fit_transient())
    noise_files(fake_ngspice)
    modulator_data(fake_ngspice / "modulator.dat", 0.5)
    assert modulator_bench.main(environ, root) == 0
    output = capsys.readouterr()
    lines = [line for line in output.out.splitlines() if " = " in line]
    assert lines[:4] == ["window_error = 0.00", "ones = 288", "density = 0.75000",
                         "power_mw = 0.2088"]
    figures = figures_of(output.out)
    assert figures["model_difference"] == 0
    assert figures["model_ones"] == 288
    assert figures["out_cm_error_mv"] == pytest.approx(100, abs=0.01)
    assert "bitstream equals the macro's" in output.err


def test_modulator_fails_without_its_fit(project, fake_ngspice, capsys):
    root, environ = project
    noise_files(fake_ngspice)
    modulator_data(fake_ngspice / "modulator.dat", 0.5)
    assert modulator_bench.main(environ, root) == 1
    output = capsys.readouterr()
    assert "no data" in output.err and output.out == ""
    assert (fake_ngspice / "decks.txt").read_text().split() == ["fit.sp"]


def test_modulator_fails_without_noise(project, fake_ngspice, capsys):
    root, environ = project
    integrator_data(fake_ngspice / "fit.dat", model_bench.fit_transient())
    modulator_data(fake_ngspice / "modulator.dat", 0.5)
    assert modulator_bench.main(environ, root) == 1
    assert "no data" in capsys.readouterr().err


@pytest.mark.parametrize("scale, expected_mv", [(1.0, 0.0), (1.02, 2.81)])
def test_model_bench_prediction(project, fake_ngspice, capsys, monkeypatch, scale, expected_mv):
    print(f"the model bench's prediction figure on an integrator with input gain x{scale}")
    root, environ = project
    monkeypatch.setattr(model_bench, "LEVELS", 3)
    monkeypatch.setattr(model_bench, "OFFSETS_PER_LSB", 2)
    integrator_data(fake_ngspice / "fit.dat", model_bench.fit_transient())
    noise_files(fake_ngspice)
    integrator_data(fake_ngspice / "prediction.dat", model_bench.prediction_transient(),
                    dict(INTEGRATOR, input_gain=INTEGRATOR["input_gain"] * scale))
    assert model_bench.main(environ, root) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["prediction_error_mv"] == pytest.approx(expected_mv, abs=0.03)
    assert figures["square_per_v"] == pytest.approx(INTEGRATOR["square"], abs=1e-5)
    assert figures["noise_uv"] == pytest.approx(NOISE_UV, abs=0.1)
    assert (fake_ngspice / "decks.txt").read_text().split() == ["fit.sp", "noise.sp",
                                                               "prediction.sp"]
    rows = (Path(environ["SIGNOFF_DIR"]) / "prediction.csv").read_text().splitlines()
    assert len(rows) == model_bench.PREDICTION_CYCLES + 1


def test_model_bench_fails_when_the_prediction_leaves_the_swing(project, fake_ngspice, capsys):
    root, environ = project
    integrator_data(fake_ngspice / "fit.dat", model_bench.fit_transient())
    noise_files(fake_ngspice)
    integrator_data(fake_ngspice / "prediction.dat", model_bench.prediction_transient(),
                    dict(INTEGRATOR, offset=0.05))
    assert model_bench.main(environ, root) == 1
    assert "outside +-0.7 V" in capsys.readouterr().err
