"""Model fit and model output tests."""

import json

import numpy as np
import pytest

from dsm import model, model_bench
from dsm.measure import FULL_SCALE_V, MeasureError


def integrate(bits, charges, leak, gain, start=0.0, clip=(-10.0, 10.0), square=0.0):
    """Settled outputs of an integrator driven by bits, the ideal of fit_update."""
    outputs = [start]
    for bit, charge in zip(bits, charges):
        value = ((1 - leak) * outputs[-1] + square * outputs[-1] ** 2 + charge
                 - gain * FULL_SCALE_V * (2 * bit - 1))
        outputs.append(min(max(value, clip[0]), clip[1]))
    return np.array(outputs)


# Update fit

@pytest.mark.parametrize("square", [0.02, -0.02, 0.0])
def test_fit_update_known_answer(square):
    print(f"leak, square term {square}/V, DAC gain and two charges from an ideal integrator")
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0])
    charges = [0.15] * 6 + [-0.12] * 6
    labels = ["up"] * 6 + ["down"] * 6
    outputs = integrate(bits, charges, leak=2e-3, gain=0.49, square=square)
    fit = model.fit_update(outputs[:-1], outputs[1:], bits, labels)
    assert fit.leak == pytest.approx(2e-3, abs=1e-9)
    assert fit.square_per_v == pytest.approx(square, abs=1e-9)
    assert fit.dac_gain == pytest.approx(0.49, rel=1e-9)
    assert fit.charges == pytest.approx({"up": 0.15, "down": -0.12}, abs=1e-9)
    assert fit.error_v < 1e-9


def test_fit_update_square_term_is_not_leak():
    print("a square term fitted without its column would show as a fit error")
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0])
    charges = [0.15] * 6 + [-0.12] * 6
    outputs = integrate(bits, charges, leak=0.0, gain=0.5, square=0.05)
    fit = model.fit_update(outputs[:-1], outputs[1:], bits, ["up"] * 6 + ["down"] * 6)
    assert fit.leak == pytest.approx(0.0, abs=1e-9)
    assert fit.square_per_v == pytest.approx(0.05, rel=1e-6)


def test_fit_update_bit_sign():
    # a swapped DAC sign gives a negative step, which must fail
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    outputs = integrate(1 - bits, [0.1] * 8, leak=0.0, gain=0.5)
    with pytest.raises(MeasureError, match="not positive"):
        model.fit_update(outputs[:-1], outputs[1:], bits, ["x"] * 8)


def test_fit_update_too_few_cycles():
    print("four unknowns of one input level need six cycles or more")
    bits = np.array([1, 0, 1, 1, 0, 0])
    outputs = integrate(bits, [0.1] * 6, leak=1e-3, gain=0.5, square=0.01)
    fit = model.fit_update(outputs[:-1], outputs[1:], bits, ["x"] * 6)
    assert fit.square_per_v == pytest.approx(0.01, rel=1e-6)
    with pytest.raises(MeasureError, match="separate"):
        model.fit_update(outputs[:-2], outputs[1:-1], bits[:-1], ["x"] * 5)


@pytest.mark.parametrize("before, after, bits, labels, message", [
    ([0.1, 0.2], [0.2, 0.3], [0, 1, 0], ["x", "x"], "equal"),
    ([0.1] * 6, [0.2] * 6, [0] * 6, ["x"] * 6, "separate"),
    ([0.1, np.nan, 0, 0, 0, 0], [0.2] * 6, [0, 1, 0, 1, 0, 1], ["x"] * 6, "non-finite"),
    ([0.1] * 6, [0.2] * 6, [0, 2, 0, 1, 0, 1], ["x"] * 6, "0 or 1"),
])
def test_fit_update_bad_input(before, after, bits, labels, message):
    with pytest.raises(MeasureError, match=message):
        model.fit_update(np.array(before), np.array(after), np.array(bits), labels)


def test_fit_settling():
    before = np.array([0.0, 0.3, -0.2, 0.4, 0.1])
    after = np.array([0.3, -0.2, 0.4, 0.1, 0.5])
    bits = np.array([0, 1, 0, 1, 1])
    strobe = after - 0.01 * (after - before) - 2e-3 * (2 * bits - 1)
    assert model.fit_settling(before, after, strobe, bits) == pytest.approx((0.01, 2e-3))
    strobe = after + 0.01 * (after - before)
    assert model.fit_settling(before, after, strobe, bits) == pytest.approx((-0.01, 0), abs=1e-12)
    with pytest.raises(MeasureError):
        model.fit_settling(before, before, before, bits)

    # steps that follow the bit cannot separate the two terms
    outputs = np.array([0.0, -0.45, 0.01, -0.44, 0.02, -0.45])
    alternate = np.array([1, 0, 1, 0, 1])
    with pytest.raises(MeasureError, match="follow the DAC bit"):
        model.fit_settling(outputs[:-1], outputs[1:], outputs[1:], alternate)


# Trim and noise

def test_trim_against_mid_scale():
    values, _ = model.design_values(27)
    assert model.trim_v(values, 32) == 0
    assert model.trim_v(values, 33) == pytest.approx(0.915e-3)
    assert model.trim_v(values, 31) == pytest.approx(-0.915e-3)
    assert model.trim_v(values, 0) == pytest.approx(-32 * 0.915e-3)
    with pytest.raises(MeasureError):
        model.trim_v(values, 64)


def test_sampled_noise():
    assert model.sampled_noise_v(27) == pytest.approx(303e-6, rel=0.01)
    assert model.sampled_noise_v(125) == pytest.approx(349e-6, rel=0.01)


def test_seed_number():
    assert model.seed_number("") == 1
    assert model.seed_number("17") == 17
    with pytest.raises(MeasureError):
        model.seed_number("seventeen")


def test_fit_file_round_trip(tmp_path):
    values, sources = model.design_values(27)
    values["LEAK"] = 3e-4
    model.write_fit(tmp_path / "fit.json", values, sources)
    assert model.read_fit(tmp_path / "fit.json")["LEAK"] == 3e-4
    assert json.loads((tmp_path / "fit.json").read_text())["LEAK"]["unit"] == "1/cycle"
    del values["LEAK"]
    with pytest.raises(MeasureError, match="LEAK"):
        model.write_fit(tmp_path / "other.json", values, sources)


def test_defparam_text():
    values, _ = model.design_values(27)
    text = model.defparam_text("bench.model", values, seed=5)
    assert "defparam bench.model.SEED = 5;" in text
    assert "defparam bench.model.DAC_GAIN = 0.5;" in text
    values["LEAK"] = float("nan")
    with pytest.raises(MeasureError):
        model.defparam_text("bench.model", values)


# Model output

def test_read_conversions():
    text = ("bits 0 0110\nconversion 0 ones 2 of 4\nconversion 1 ones 700 of 1024\ndone 2\n"
            "model/dsm_model_tb.sv:60: $finish called at 5 (1s)\n")
    ones, bits = model.read_conversions(text, 2)
    assert ones == [2, 700]
    assert list(bits[0]) == [0, 1, 1, 0]


@pytest.mark.parametrize("text, message", [
    ("", "did not finish"),
    ("conversion 0 ones 2 of 4\n", "did not finish"),
    ("conversion 0 ones 2 of 4\ndone 2\n", "1 conversions of 2"),
    ("conversion 0 ones two of 4\ndone 1\n", "unreadable"),
    ("conversion 1 ones 2 of 4\ndone 1\n", "out of order"),
])
def test_read_conversions_bad(text, message):
    with pytest.raises(MeasureError, match=message):
        model.read_conversions(text, 2 if "2\n" in text and "done 2" in text else 1)


def test_read_calibration():
    assert model.read_calibration("calibrated code 37 after 33040 cycles\n") == (37, 33040)
    for text in ("", "calibrated code 64 after 10 cycles\n", "code 37\n",
                 "calibrated code 3 after 1 cycles\ncalibrated code 4 after 2 cycles\n"):
        with pytest.raises(MeasureError):
            model.read_calibration(text)


# INL

def test_endpoint_inl_known_bow():
    levels = np.linspace(-0.6, 0.6, 5)
    codes = 512 + levels / model_bench.LSB_V + np.array([0, 1.5, 2.0, -0.5, 0])
    inl, _ = model_bench.endpoint_inl(levels, codes)
    assert list(np.round(inl, 6)) == [0, 1.5, 2.0, -0.5, 0]
    assert model_bench.worst(inl) == pytest.approx(2.0)
    assert model_bench.worst(inl[::-1]) == pytest.approx(2.0)
    assert model_bench.worst(-inl) == pytest.approx(-2.0)
    assert model_bench.worst([0.5, -2.5, 2.0]) == -2.5


def test_endpoint_inl_bad():
    with pytest.raises(MeasureError):
        model_bench.endpoint_inl([0, 1], [0, 1])
    with pytest.raises(MeasureError, match="rise"):
        model_bench.endpoint_inl([0, 2, 1], [0, 1, 2])
    with pytest.raises(MeasureError, match="fall"):
        model_bench.endpoint_inl([0, 1, 2], [2, 1, 0])


def test_conversion_plan_spreads_one_lsb():
    levels, conversions = model_bench.conversion_plan()
    assert levels[0] == -0.6 and levels[-1] == 0.6
    first = [level for level, *_ in conversions[:model_bench.OFFSETS_PER_LSB]]
    assert np.mean(first) == pytest.approx(-0.6)
    assert max(first) - min(first) == pytest.approx(
        model_bench.LSB_V * (model_bench.OFFSETS_PER_LSB - 1) / model_bench.OFFSETS_PER_LSB)


# Fit transient

def ideal_fit_transient(square=0.0):
    """Strobe and settled outputs of the fit transient on an ideal integrator."""
    reset, bits, levels = model_bench.schedule()
    outputs = [0.0]
    for cycle, (cleared, bit, level) in enumerate(zip(reset, bits, levels)):
        if cleared:
            outputs.append(0.001 * outputs[-1])
            continue
        charge = IDEAL["input_gain"] * (model_bench.INPUT_LEVELS_V[level] + IDEAL["offset"])
        value = ((1 - IDEAL["leak"]) * outputs[-1] + square * outputs[-1] ** 2 + charge
                 - IDEAL["gain"] * FULL_SCALE_V * (2 * bit - 1))
        outputs.append(min(max(value, IDEAL["clip"][0]), IDEAL["clip"][1]))
    settled = np.array(outputs)
    strobe = settled.copy()
    strobe[1:] -= 2e-4 * np.diff(settled)
    # a reset shorts the output before its cycle's settled sample
    for cycle, cleared in enumerate(reset):
        if cleared:
            settled[cycle] = 0.001 * strobe[cycle]
    return strobe, settled


IDEAL = {"gain": 0.502, "input_gain": 0.497, "leak": 5e-4, "offset": 3e-3, "clip": (-0.78, 0.81)}


@pytest.mark.parametrize("square", [0.0, 0.01])
def test_fit_parameters_from_an_ideal_transient(square):
    print(f"every fitted parameter of an ideal fit transient, square term {square}/V")
    strobe, settled = ideal_fit_transient(square)
    values, _, errors = model_bench.fit_parameters(strobe, settled, 27)
    assert values["DAC_GAIN"] == pytest.approx(IDEAL["gain"], rel=1e-6)
    assert values["INPUT_GAIN"] == pytest.approx(IDEAL["input_gain"], rel=1e-6)
    assert values["LEAK"] == pytest.approx(IDEAL["leak"], abs=1e-7)
    assert values["SQUARE_PER_V"] == pytest.approx(square, abs=1e-6)
    assert values["OFFSET_V"] == pytest.approx(IDEAL["offset"], abs=1e-7)
    assert values["CLIP_HIGH_V"] == pytest.approx(IDEAL["clip"][1])
    assert values["CLIP_LOW_V"] == pytest.approx(IDEAL["clip"][0])
    assert values["SETTLING_ERROR"] == pytest.approx(2e-4, rel=1e-3)
    assert values["RESET_RESIDUE"] == pytest.approx(0.001)
    assert errors["clip_error_mv"] < 1e-6


def test_fit_parameters_without_clipping_fails():
    reset, bits, levels = model_bench.schedule()
    settled = np.zeros(len(reset) + 1)
    settled[1::2] = 0.2
    with pytest.raises(MeasureError):
        model_bench.fit_parameters(settled, settled, 27)
