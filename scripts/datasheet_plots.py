"""Datasheet curves.

Writes the datasheet's PNG curves from the folders that `signoff sim ... --out FOLDER` leaves
after a run, so run the benches first (make datasheet). Each curve names its source (model,
schematic or extracted core) and the run folder that made it.
"""

import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from dsm import loop  # noqa: E402
from dsm.measure import FULL_SCALE_V, WINDOW_CYCLES, MeasureError  # noqa: E402
from dsm.modulator_bench import WINDOWS  # noqa: E402

FIGURE_INCHES = (6.4, 4.2)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CONVERSION_CYCLES = 1024
BITS = 6
INL_LIMIT_LSB = 2
INL_STRETCH_LSB = 1
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def log(message):
    print(f"datasheet_plots: {message}", file=sys.stderr, flush=True)


# Run folders

def bench_folders(run, bench):
    """The per-corner folders of one bench in a signoff sim out folder."""
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise MeasureError(f"{run}: no {bench} run under spec/{bench}")
    return folders


def one_folder(run, bench):
    folders = bench_folders(run, bench)
    if len(folders) != 1:
        raise MeasureError(f"{run}: {len(folders)} {bench} runs, expected one")
    return folders[0]


def netlist_kind(folder):
    """'extracted core' or 'schematic', from the cells that the run simulated."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} missing")
    return "extracted core" if "core, extracted by" in cells.read_text() else "schematic"


def corner_of(folder, corners=CORNER_COLOURS):
    """The corner that a per-corner folder name starts with."""
    name = Path(folder).name
    found = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if len(found) != 1:
        raise MeasureError(f"{folder}: no corner of {', '.join(corners)} in its name")
    return found[0]


def printed_figures(path):
    """{name: value} of the 'name = value' lines that a bench printed."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    return found


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} printed")
    return [figures[name] for name in names]


def read_fit(path):
    """{NAME: value} of a fit.json, whose entries are numbers or {"value": number, ...}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    values = {}
    for name, entry in record.items():
        value = entry.get("value") if isinstance(entry, dict) else entry
        if not isinstance(value, (int, float)):
            raise MeasureError(f"{path}: {name} has no number")
        values[name] = float(value)
    return values


def read_inl(path):
    """Columns of inl.csv as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    header = ["level_v", "mean_code", "fit_code", "inl_lsb"]
    if not rows or rows[0] != header:
        raise MeasureError(f"{path}: header is not {','.join(header)}")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:] if row], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: non-numeric entry") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than three complete rows")
    return dict(zip(header, data.T))


def swept_input(run):
    """xin of a modulator run, from the 'where' of its values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} missing")
    found = set(re.findall(r"\bxin=(-?[0-9.]+)", path.read_text()))
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} xin values, expected one")
    return float(found.pop())


def save(figure, path):
    figure.savefig(path, dpi=DPI,
                   metadata={"Description": "written by scripts/datasheet_plots.py from a run"})
    plt.close(figure)
    size = Path(path).stat().st_size
    log(f"wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise MeasureError(f"{path} is {size // 1024} kB, over 100 kB")


# Curves

def plot_loop(runs, path):
    """Loop gain and phase of the integrator loop in both switch states, one run a corner."""
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    kinds = set()
    for run in runs:
        folder = one_folder(run, "loop")
        corner = corner_of(folder)
        kinds.add(netlist_kind(folder))
        for state, style in (("ph2", "-"), ("ph1", "--")):
            frequency, dm = loop.read_complex(folder / f"loop_{state}_dm.txt",
                                              ["tv", "ti", "opamp", "beta"])
            gain = loop.loop_gain(dm["tv"], dm["ti"])
            crossover, margin = loop.crossing(frequency, gain)

            # drop the servo's band and refer the phase to the loop's own band, as the rows do
            shown = frequency >= loop.GAIN_BAND_HZ[0]
            frequency, gain = frequency[shown], gain[shown]
            phase = np.degrees(np.unwrap(np.angle(gain)))
            phase -= 360 * np.round(phase[0] / 360)
            label = f"{corner} {state}, PM {margin:.0f} deg ({run})"
            colour = CORNER_COLOURS[corner]
            magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour,
                                    label=label, linewidth=1)
            phase_axis.semilogx(frequency, phase, style, color=colour, linewidth=1)
            phase_axis.plot([crossover], [np.interp(np.log(crossover), np.log(frequency), phase)],
                            "o", color=colour, markersize=3)
            log(f"loop {corner} {state}: crossover {crossover / 1e6:.2f} MHz, margin "
                f"{margin:.1f} deg")
    magnitude_axis.axhline(0, color="grey", linewidth=0.5)
    magnitude_axis.set_ylabel("|T| (dB)")
    phase_axis.legend(*magnitude_axis.get_legend_handles_labels(), fontsize=5, loc="lower left")
    magnitude_axis.set_title(f"Integrator loop gain, transistors ({' and '.join(sorted(kinds))})",
                             fontsize=9)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    save(figure, path)


def trim_points(figures, path):
    """{code: offset mV} of the codes that the calibration bench measures."""
    short, low, high, mid = need(figures, ["offset_short_mv", "trim_low_mv", "trim_high_mv",
                                           "mid_step_mv"], path)
    weights = need(figures, [f"weight{bit}_mv" for bit in range(BITS)], path)
    zero = short + low
    points = {32: short, 0: zero, 63: short + high, 31: short - mid}
    points.update({1 << bit: zero + weights[bit] for bit in range(BITS - 1)})
    return points, weights


def weight_line(zero, weights):
    """Offset of every code from code 0 and the six weights, in mV."""
    codes = np.arange(1 << BITS)
    return codes, np.array([zero + sum(weights[bit] for bit in range(BITS) if code >> bit & 1)
                            for code in codes])


def plot_trim(run, path):
    """Offset against trim code, measured codes and the line from the measured weights."""
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    samples = bench_folders(run, "calibration")
    kinds = set()
    for index, folder in enumerate(samples):
        kinds.add(netlist_kind(folder))
        figures = printed_figures(folder / "command.log")
        points, weights = trim_points(figures, folder / "command.log")
        codes, line = weight_line(points[0], weights)
        colour = f"C{index}"
        axis.plot(codes, line, "-", color=colour, linewidth=0.8,
                  label=f"{folder.name}: line from the six measured weights")
        measured = sorted(points)
        axis.plot(measured, [points[code] for code in measured], "o", color=colour, markersize=4,
                  label=f"{folder.name}: transistor segments")
        log(f"trim {folder.name}: code 0 {points[0]:.3f} mV, 32 {points[32]:.3f} mV, "
            f"63 {points[63]:.3f} mV")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input-referred offset, input shorted (mV)")
    axis.set_xticks([0, 8, 16, 24, 31, 40, 48, 56, 63])
    axis.set_title(f"Trim transfer, transistors ({' and '.join(sorted(kinds))}), run {run}",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6)
    figure.tight_layout()
    save(figure, path)


def plot_density(modulator_runs, model_run, path):
    """Ones density against input: the model's conversions, and transistor runs with the
    model at the same inputs."""
    folder = one_folder(model_run, "model")
    inl = read_inl(folder / "inl.csv")
    fit = read_fit(folder / "fit.json")
    figure, (density_axis, error_axis) = plt.subplots(
        2, 1, sharex=True, figsize=FIGURE_INCHES, gridspec_kw={"height_ratios": [2, 1]})
    ideal_levels = np.linspace(-0.6, 0.6, 121)
    density_axis.plot(ideal_levels, (1 + ideal_levels / FULL_SCALE_V) / 2, color="grey",
                      linewidth=0.6, label="ideal (1 + vd/0.9 V)/2")
    model_density = inl["mean_code"] / CONVERSION_CYCLES
    density_axis.plot(inl["level_v"], model_density, "-", color="tab:blue", linewidth=1,
                      label=f"model, 1024-cycle conversions ({model_run})")
    error_axis.plot(inl["level_v"],
                    (model_density - (1 + inl["level_v"] / FULL_SCALE_V) / 2) * WINDOW_CYCLES,
                    "-", color="tab:blue", linewidth=1)
    log(f"model fit of {model_run}: input gain {fit.get('INPUT_GAIN', float('nan')):.5f}, "
        f"offset {fit.get('OFFSET_V', float('nan')) * 1e3:.3f} mV")

    cycles = WINDOWS * WINDOW_CYCLES
    rows = []
    kinds = set()
    for run in modulator_runs:
        run_folder = one_folder(run, "modulator")
        kinds.add(netlist_kind(run_folder))
        figures = printed_figures(run_folder / "command.log")
        density, model_ones = need(figures, ["density", "model_ones"], run_folder / "command.log")
        rows.append((swept_input(run) * FULL_SCALE_V, density, model_ones / cycles))
    rows.sort()
    level = np.array([row[0] for row in rows])
    transistor = np.array([row[1] for row in rows])
    model_same = np.array([row[2] for row in rows])
    ideal = (1 + level / FULL_SCALE_V) / 2
    kind = " and ".join(sorted(kinds))
    density_axis.plot(level, transistor, "o", color="tab:red", markersize=4,
                      label=f"transistors ({kind}), {cycles} cycles")
    density_axis.plot(level, model_same, "x", color="tab:blue", markersize=5,
                      label="model frozen before each transistor run")
    error_axis.plot(level, (transistor - ideal) * WINDOW_CYCLES, "o", color="tab:red",
                    markersize=4)
    error_axis.plot(level, (model_same - ideal) * WINDOW_CYCLES, "x", color="tab:blue",
                    markersize=5)
    for entry in rows:
        log(f"density at {entry[0]:+.3f} V: transistors {entry[1]:.4f}, model {entry[2]:.4f}")
    names = [str(run).rstrip("/") for run in modulator_runs]
    folders = names[0] if len(names) == 1 else os.path.commonprefix(names) + "*"
    density_axis.set_title(f"Ones density at tt, model and transistors\n(model {model_run}, "
                           f"transistors {folders})", fontsize=8)
    density_axis.set_ylabel("ones density")
    density_axis.legend(fontsize=6, loc="upper left")
    error_axis.set_ylabel("error (counts of 128)", fontsize=7)
    error_axis.set_xlabel("differential input (V)")
    for axis in (density_axis, error_axis):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    save(figure, path)


def plot_inl(model_run, path):
    """INL of the 1024-cycle incremental conversion against the endpoint line."""
    folder = one_folder(model_run, "model")
    inl = read_inl(folder / "inl.csv")
    corner = corner_of(folder)
    figure, axis = plt.subplots(figsize=FIGURE_INCHES)
    axis.plot(inl["level_v"], inl["inl_lsb"], "o-", color="tab:blue", markersize=3, linewidth=1,
              label="model, mean of the offsets across one LSB")
    for limit, style, label in ((INL_LIMIT_LSB, "--", "specification, 2 LSB"),
                                (INL_STRETCH_LSB, ":", "stretch, 1 LSB")):
        axis.axhline(limit, color="grey", linestyle=style, linewidth=0.8, label=label)
        axis.axhline(-limit, color="grey", linestyle=style, linewidth=0.8)
    worst = float(np.max(np.abs(inl["inl_lsb"])))
    log(f"INL of {model_run}: {worst:.4f} LSB")
    axis.set_title(f"INL at 10 bits, 1024-cycle incremental conversion, model fitted at "
                   f"{corner}\n(run {model_run}, worst {worst:.3f} LSB)", fontsize=8)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("INL (LSB)")
    axis.set_ylim(-2.5, 2.5)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--loop", nargs="+", metavar="RUN", help="loop runs, one a corner")
    parser.add_argument("--calibration", metavar="RUN", help="calibration run")
    parser.add_argument("--modulator", nargs="+", metavar="RUN", help="modulator runs, one an input")
    parser.add_argument("--model", metavar="RUN", help="model bench run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    jobs = []
    if arguments.loop:
        jobs.append(("loop_gain.png", lambda target: plot_loop(arguments.loop, target)))
    if arguments.calibration:
        jobs.append(("trim_transfer.png", lambda target: plot_trim(arguments.calibration, target)))
    if arguments.modulator and not arguments.model:
        parser.error("--modulator needs --model, since the density curve holds both")
    if arguments.model and arguments.modulator:
        jobs.append(("ones_density.png",
                     lambda target: plot_density(arguments.modulator, arguments.model, target)))
    if arguments.model:
        jobs.append(("inl.png", lambda target: plot_inl(arguments.model, target)))
    if not jobs:
        parser.error("give at least one run folder")

    out.mkdir(parents=True, exist_ok=True)
    try:
        for name, job in jobs:
            log(f"drawing {name}")
            job(out / name)
    except MeasureError as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
