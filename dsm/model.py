"""Real-number model parameters, fits and Icarus runs."""

import json
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dsm.deck import BenchError, log
from dsm.measure import FULL_SCALE_V, MeasureError

MODEL_SOURCE = "model/dsm_model.sv"
CONVERSION_BENCH = "model/dsm_model_tb.sv"
CALIBRATION_BENCH = "model/dsm_calibrate_tb.sv"
PREDICTION_BENCH = "model/dsm_predict_tb.sv"
CONTROLLER_SOURCES = ["rtl/dsm_cal.sv", "rtl/dsm_top.sv"]
BOLTZMANN = 1.380649e-23

# design capacitances a side, reset every cycle onto the summing node
SAMPLING_CAPACITANCE = 0.55e-12
DAC_CAPACITANCE = 0.55e-12
TRIM_CAPACITANCE = 0.58e-12
TRIM_STEP_V = 0.915e-3
BITS = 6
MID_CODE = 32

# A first-order loop's own steps follow the bit to 1 - 1e-7, while the model bench's two input
# levels hold the correlation at 0.95 or less, so 0.99 tells them apart.
SETTLING_CORRELATION = 0.99


@dataclass(frozen=True)
class Parameter:
    name: str
    unit: str
    design: float
    about: str


PARAMETERS = [
    Parameter("FULL_SCALE_V", "V", FULL_SCALE_V, "vref Cdac/Cs"),
    Parameter("DAC_GAIN", "V/V", 0.5, "output step a cycle per volt of DAC charge"),
    Parameter("INPUT_GAIN", "V/V", 0.5, "output step a cycle per volt of input"),
    Parameter("LEAK", "1/cycle", 0.0, "share of the output lost a cycle"),
    Parameter("SQUARE_PER_V", "1/V", 0.0, "output gained a cycle per V^2 of output"),
    Parameter("SETTLING_ERROR", "1", 0.0, "share of a step still to come at the strobe"),
    Parameter("CLIP_HIGH_V", "V", 0.8, "highest differential output"),
    Parameter("CLIP_LOW_V", "V", -0.8, "lowest differential output"),
    Parameter("RESET_RESIDUE", "1", 0.0, "share of the output left after a reset cycle"),
    Parameter("OFFSET_V", "V", 0.0, "input-referred offset, input open, code 32"),
    Parameter("OFFSET_SHORT_V", "V", 0.0, "input-referred offset, input shorted, code 32"),
] + [
    Parameter(f"WEIGHT{bit}_V", "V", TRIM_STEP_V * (1 << bit), f"weight of trim bit {bit}")
    for bit in range(BITS)
] + [
    Parameter("COMPARATOR_OFFSET_V", "V", 0.0, "comparator offset at the integrator output"),
    Parameter("NOISE_RMS_V", "V", 0.0, "input-referred noise a sample"),
]
NAMES = [parameter.name for parameter in PARAMETERS]


def sampled_noise_v(temp_c):
    """kT/C noise a sample at the input: 4kT (Cs + Cdac + Ctrim) / Cs^2, both sides."""
    kelvin = temp_c + 273.15
    total = SAMPLING_CAPACITANCE + DAC_CAPACITANCE + TRIM_CAPACITANCE
    return math.sqrt(4 * BOLTZMANN * kelvin * total / SAMPLING_CAPACITANCE ** 2)


def seed_number(text):
    """The model's noise seed from the sample's seed, 1 without one."""
    text = (text or "").strip()
    if not text:
        return 1
    try:
        return int(text) % 2147483647 or 1
    except ValueError:
        raise MeasureError(f"seed {text!r} is not an integer")


def design_values(temp_c):
    """Every parameter at its design value, with the sampled noise at the run's temperature."""
    values = {parameter.name: parameter.design for parameter in PARAMETERS}
    values["NOISE_RMS_V"] = sampled_noise_v(temp_c)
    sources = {name: "design value" for name in NAMES}
    sources["NOISE_RMS_V"] = (f"estimate, kT/C of Cs, Cdac and Ctrim at {temp_c:g} C "
                              "(the op-amp's own noise is left out)")
    return values, sources


def trim_v(values, code):
    """Input-referred trim offset of a code against code 32."""
    if not 0 <= code < 1 << BITS:
        raise MeasureError(f"trim code {code} is outside 0 to 63")
    total = sum(values[f"WEIGHT{bit}_V"] * ((code >> bit) & 1) for bit in range(BITS))
    return total - values[f"WEIGHT{BITS - 1}_V"]


# Fits

@dataclass(frozen=True)
class UpdateFit:
    leak: float
    square_per_v: float
    dac_gain: float
    charges: dict
    error_v: float


def fit_update(before, after, bits, inputs):
    """Leak, square term, DAC gain and each input level's charge from settled outputs.

    before and after hold the settled differential output at the start and end of each fitted
    cycle, bits the DAC bit of the cycle (bit 1 subtracts full scale) and inputs a label of the
    input level the cycle saw. The update fitted is
    after = (1 - leak) before + square before^2 + charge[input] - dac_gain full_scale (2 bit - 1).
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    bits = np.asarray(bits)
    inputs = list(inputs)
    if not before.shape == after.shape == bits.shape or before.ndim != 1:
        raise MeasureError("fit needs equal one-dimensional arrays of outputs and bits")
    if len(inputs) != before.size:
        raise MeasureError(f"{len(inputs)} input labels for {before.size} cycles")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("DAC bits must be 0 or 1")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise MeasureError("non-finite output sample")

    # least squares on the old output, its square, the DAC sign and one constant an input level
    levels = sorted(set(inputs), key=inputs.index)
    columns = [before, before ** 2, -(2 * bits.astype(float) - 1)]
    columns += [np.array([1.0 if label == level else 0.0 for label in inputs]) for level in levels]
    design = np.column_stack(columns)
    if before.size < design.shape[1] + 2 or np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasureError("the fitted cycles do not separate leak, square term, DAC gain "
                           "and charge")
    solution, *_ = np.linalg.lstsq(design, after, rcond=None)
    carry, square, step = solution[:3]
    if not step > 0:
        raise MeasureError(f"the DAC step {step:.4g} V is not positive")
    error = float(np.max(np.abs(design @ solution - after)))
    charges = {level: float(value) for level, value in zip(levels, solution[3:])}
    return UpdateFit(float(1 - carry), float(square), float(step / FULL_SCALE_V), charges, error)


def fit_settling(before, after, strobe, bits):
    """Share of each step still to come at the strobe, and the DAC bit's feedthrough in V.

    Fits after - strobe = error (after - before) + feedthrough (2 bit - 1), because the output
    at the strobe also carries a few millivolts of the bit's charge that phase 1 takes back.
    """
    before, after, strobe = (np.asarray(values, dtype=float) for values in (before, after, strobe))
    signs = 2 * np.asarray(bits, dtype=float) - 1
    steps = after - before
    if steps.size < 3 or not np.all(np.isfinite(steps)) or np.max(np.abs(steps)) < 1e-3:
        raise MeasureError("no steps to fit the settling error on")
    design = np.column_stack((steps, signs))
    if np.linalg.matrix_rank(design) < 2 or abs(np.corrcoef(steps, signs)[0, 1]) > SETTLING_CORRELATION:
        raise MeasureError("the steps follow the DAC bit, so settling and feedthrough are not told apart")
    (error, feedthrough), *_ = np.linalg.lstsq(design, after - strobe, rcond=None)
    return float(error), float(feedthrough)


# Parameter files

def write_fit(path, values, sources):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    record = {
        name: {"value": float(values[name]), "unit": parameter.unit, "about": parameter.about,
               "source": sources.get(name, "")}
        for name, parameter in zip(NAMES, PARAMETERS)
    }
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_fit(path):
    record = json.loads(Path(path).read_text())
    return {name: float(record[name]["value"]) for name in NAMES}


def defparam_text(instance, values, seed=1):
    """A root module that sets the model's parameters by defparam."""
    lines = ["module fitted_parameters;", f"    defparam {instance}.SEED = {int(seed)};"]
    for name in NAMES:
        value = values[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        lines.append(f"    defparam {instance}.{name} = {value:.12g};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Icarus

def run_icarus(bench, run_dir, sources, instance, values, seed=1, timeout=600):
    """Compile the sources with the fitted parameters and run them in run_dir; returns stdout."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    run_dir = Path(run_dir)
    parameters = run_dir / "fitted_parameters.sv"
    parameters.write_text(defparam_text(instance, values, seed))
    executable = run_dir / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable), *map(str, sources), str(parameters)]
    log(bench, "compiling the model")
    compiled = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:400]}")
    log(bench, "running the model")
    try:
        ran = subprocess.run(["vvp", "-n", str(executable)], cwd=run_dir,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {timeout} s")
    (run_dir / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}")
    errors = [line for line in ran.stdout.splitlines() if line.startswith("error")]
    if errors:
        raise BenchError(f"model bench: {errors[0]}")
    return ran.stdout


CONVERSION = re.compile(r"^conversion (\d+) ones (\d+) of (\d+)$")
BITS_LINE = re.compile(r"^bits (\d+) ([01]+)$")
DONE = re.compile(r"^done (\d+)$")


def read_conversions(text, expected):
    """Ones of each conversion, and the bits of those recorded, from the conversion bench."""
    ones, bits, done = [], {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if match := CONVERSION.match(line):
            if int(match[1]) != len(ones):
                raise MeasureError(f"conversion {match[1]} out of order")
            ones.append(int(match[2]))
        elif match := BITS_LINE.match(line):
            bits[int(match[1])] = np.array([int(bit) for bit in match[2]])
        elif match := DONE.match(line):
            done = int(match[1])
        else:
            raise MeasureError(f"unreadable model output line {line[:60]!r}")
    if done is None:
        raise MeasureError("the model bench did not finish")
    if done != expected or len(ones) != expected:
        raise MeasureError(f"{len(ones)} conversions of {expected}")
    return ones, bits


def run_conversions(bench, root, run_dir, values, conversions, seed=1):
    """Run (input V, reset cycles, run cycles, record) conversions on the model."""
    lines = [f"{level:.9f} {reset} {run} {int(record)}" for level, reset, run, record in conversions]
    Path(run_dir, "stimulus.txt").write_text("\n".join(lines) + "\n")
    root = Path(root).resolve()
    sources = [root / MODEL_SOURCE, root / CONVERSION_BENCH]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing model file {', '.join(missing)}")
    text = run_icarus(bench, run_dir, sources, "dsm_model_tb.model", values, seed)
    return read_conversions(text, len(conversions))


CALIBRATED = re.compile(r"^calibrated code (\d+) after (\d+) cycles$")


def read_calibration(text):
    """Final trim code and cycle count from the calibration bench's output."""
    found = None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish" in line:
            continue
        if match := CALIBRATED.match(line):
            if found is not None:
                raise MeasureError("two calibration results")
            found = (int(match[1]), int(match[2]))
        else:
            raise MeasureError(f"unreadable calibration output line {line[:60]!r}")
    if found is None:
        raise MeasureError("the calibration bench printed no result")
    if not 0 <= found[0] < 1 << BITS:
        raise MeasureError(f"calibrated code {found[0]} is outside 0 to 63")
    return found


def run_calibration(bench, root, run_dir, values, seed=1):
    """Calibrate the model with dsm_top; returns the final code and the cycles it took."""
    sources = [Path(root).resolve() / name for name in
               CONTROLLER_SOURCES + [MODEL_SOURCE, CALIBRATION_BENCH]]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing model file {', '.join(missing)}")
    text = run_icarus(bench, run_dir, sources, "dsm_calibrate_tb.model", values, seed)
    return read_calibration(text)


PREDICTED = re.compile(r"^predicted (\d+) (\S+)$")


def read_predictions(text, expected):
    """Settled outputs in V that the prediction bench printed, one a cycle."""
    values, done = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish" in line:
            continue
        if match := PREDICTED.match(line):
            if int(match[1]) != len(values):
                raise MeasureError(f"prediction {match[1]} out of order")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"prediction {match[1]} reads {match[2]!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"prediction {match[1]} is {value}")
            values.append(value)
        elif match := DONE.match(line):
            done = int(match[1])
        else:
            raise MeasureError(f"unreadable prediction line {line[:60]!r}")
    if done is None:
        raise MeasureError("the prediction bench did not finish")
    if done != expected or len(values) != expected:
        raise MeasureError(f"{len(values)} predictions of {expected}")
    return np.array(values)


def run_prediction(bench, root, run_dir, values, before, bits, inputs):
    """The model's settled output at the end of each cycle, from the settled output at its
    start, its DAC bit and its differential input."""
    before = np.asarray(before, dtype=float)
    bits = np.asarray(bits)
    inputs = np.asarray(inputs, dtype=float)
    if not before.shape == bits.shape == inputs.shape or before.ndim != 1 or before.size == 0:
        raise MeasureError("prediction needs equal one-dimensional arrays of outputs, bits "
                           "and inputs")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("DAC bits must be 0 or 1")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(inputs))):
        raise MeasureError("non-finite output or input")
    lines = [f"{output:.12e} {int(bit)} {level:.12e}"
             for output, bit, level in zip(before, bits, inputs)]
    Path(run_dir, "cycles.txt").write_text("\n".join(lines) + "\n")
    sources = [Path(root).resolve() / name for name in (MODEL_SOURCE, PREDICTION_BENCH)]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing model file {', '.join(missing)}")
    text = run_icarus(bench, run_dir, sources, "dsm_predict_tb.model", values)
    return read_predictions(text, before.size)


def prediction_error(after, predicted):
    """Largest |predicted - after| in V, and the index of the cycle where it falls."""
    after = np.asarray(after, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if after.shape != predicted.shape or after.ndim != 1 or after.size == 0:
        raise MeasureError(f"{predicted.size} predictions for {after.size} settled outputs")
    if not (np.all(np.isfinite(after)) and np.all(np.isfinite(predicted))):
        raise MeasureError("non-finite output or prediction")
    errors = np.abs(predicted - after)
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst
