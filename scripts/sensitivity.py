"""Model sensitivity to its fitted parameters.

Reads the model bench's fit.json of each corner from a run, takes the tt fit as the base, and
moves each parameter to the lowest and highest value that the corners fitted. For each case it
runs the INL conversions of the model bench and the calibration controller on the model at
offsets across the trim range, and prints a table of the worst INL and residual. Usage:
python3 scripts/sensitivity.py FOLDER_TT FOLDER_SLOW_COLD FOLDER_FAST_HOT [OUTPUT]
where each folder holds a model bench's fit.json.
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dsm import model, model_bench  # noqa: E402

BENCH = "sensitivity"
MOVED = ["DAC_GAIN", "INPUT_GAIN", "LEAK", "SQUARE_PER_V", "SETTLING_ERROR", "CLIP_HIGH_V",
         "CLIP_LOW_V", "RESET_RESIDUE", "OFFSET_V", "NOISE_RMS_V"]
# not fitted: moved over the worst of the comparator bench's 30 samples at tt (-18.2 mV)
COMPARATOR_OFFSETS_V = (-20e-3, 20e-3)
CALIBRATION_OFFSETS_V = np.linspace(-20e-3, 20e-3, 9)


def progress(message):
    print(f"{BENCH}: {message}", file=sys.stderr, flush=True)


def inl(values, run_dir):
    levels, conversions = model_bench.conversion_plan()
    ones, _ = model.run_conversions(BENCH, ROOT, run_dir, values, conversions)
    codes = np.array(ones, dtype=float).reshape(model_bench.LEVELS, -1).mean(axis=1)
    errors, _ = model_bench.endpoint_inl(levels, codes)
    return float(np.max(np.abs(errors)))


def residual(values, run_dir):
    """Worst residual in mV over input offsets across the trim range, offset open = shorted."""
    worst = 0.0
    for offset in CALIBRATION_OFFSETS_V:
        case = dict(values, OFFSET_V=offset, OFFSET_SHORT_V=offset)
        code, _ = model.run_calibration(BENCH, ROOT, run_dir, case)
        worst = max(worst, abs(offset + model.trim_v(case, code)) * 1e3)
    return worst


def cases(fits):
    base = fits[0]
    yield "fitted at tt", base
    for name in MOVED:
        for label, value in (("lowest", min(fit[name] for fit in fits)),
                             ("highest", max(fit[name] for fit in fits))):
            yield f"{name} at its {label} corner value {value:.6g}", dict(base, **{name: value})
    for value in COMPARATOR_OFFSETS_V:
        yield f"COMPARATOR_OFFSET_V at {value:.6g}", dict(base, COMPARATOR_OFFSET_V=value)


def main(arguments):
    if len(arguments) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    fits = [model.read_fit(Path(folder) / "fit.json") for folder in arguments[:3]]
    rows = ["| Case | INL (LSB) | Worst residual (mV) |", "|---|---|---|"]
    with tempfile.TemporaryDirectory() as folder:
        for label, values in cases(fits):
            progress(label)
            rows.append(f"| {label} | {inl(values, folder):.3f} | {residual(values, folder):.3f} |")
    text = "\n".join(rows) + "\n"
    print(text, end="")
    if len(arguments) == 4:
        Path(arguments[3]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
