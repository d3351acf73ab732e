"""Loop gain and phase margin from the loop bench's probe data."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import guard
from .measure import MeasureError, read_frequency_table

STATES = ("ph2", "ph1")
GAIN_BAND_HZ = (100.0, 10e3)
OPAMP_GAIN_HZ = 100.0
FEEDBACK_HZ = 1e6
# The deck's four analyses a switch state: differential and common-mode probes, voltage then current
ANALYSES = (1, 2, 3, 4)
NODES = ("vdd", "vref", "vb", "sum_p", "sum_n", "out_p", "out_n", "tail", "d_p", "d_n", "vbp", "vcms")
# Least voltage across each device of the signal path, in V. An extracted netlist renumbers its
# devices, so the guard reads labelled nets against these floors instead of vds - vdsat. Each
# floor is the device's largest vdsat over the three corners on the schematic (at fast_hot)
# plus 20 mV.
HEADROOM_FLOORS = {
    "tail_vsd": 0.17,
    "pair_p_vsd": 0.16, "pair_n_vsd": 0.16,
    "load_p_vds": 0.25, "load_n_vds": 0.25,
    "sink_p_vds": 0.18, "sink_n_vds": 0.18,
    "source_p_vsd": 0.17, "source_n_vsd": 0.17,
}


def read_complex(path, names):
    """Read wrdata written with wr_singlescale and wr_vecnames: frequency, then re and im of each vector."""
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    data = read_frequency_table(path, expected, "loop data")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequency, {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}


def loop_gain(voltage_ratio, current_ratio):
    """Combine the voltage-injection and current-injection return ratios (Middlebrook's double injection)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossing(frequency, gain, band=GAIN_BAND_HZ):
    """(crossover frequency, phase margin in degrees) where |gain| first falls through 1.

    The phase is referred to its value at the largest gain inside band, taken within
    180 degrees of 0. The margin is the phase left to the -1 point on whichever side the
    phase turned: a phase that has risen by 200 degrees has passed -1 as surely as one that
    fell by 200. A loop whose phase in band lies nearer 180 than 0 is regenerative there and
    has no margin: -180 is returned.
    """
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    inside = np.nonzero((frequency >= band[0]) & (frequency <= band[1]))[0]
    if not len(inside):
        raise MeasureError(f"no frequency between {band[0]:g} and {band[1]:g} Hz")
    reference = inside[np.argmax(magnitude[inside])]
    phase -= 360 * round(phase[reference] / 360)
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if not len(falls):
        raise MeasureError("the loop gain never falls through 0 dB")
    k = falls[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    frequency_c = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    if abs(phase[reference]) > 90:
        return frequency_c, -180.0
    phase_c = phase[k] + share * (phase[k + 1] - phase[k])
    return frequency_c, 180 - abs(phase_c)


def band_peak_db(frequency, gain, band):
    """Largest |gain| in dB between two frequencies."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not inside.any():
        raise MeasureError(f"no frequency between {band[0]:g} and {band[1]:g} Hz")
    return float(20 * np.log10(np.abs(gain[inside]).max()))


def at(frequency, values, wanted):
    return values[np.argmin(np.abs(np.log(frequency / wanted)))]


def state_figures(folder, state):
    """Figures of one switch state from its differential and common-mode files."""
    frequency, dm = read_complex(Path(folder) / f"loop_{state}_dm.txt", ["tv", "ti", "opamp", "beta"])
    gain = loop_gain(dm["tv"], dm["ti"])
    crossover, margin = crossing(frequency, gain)
    figures = {
        f"gain_{state}_db": band_peak_db(frequency, gain, GAIN_BAND_HZ),
        f"crossover_{state}_mhz": crossover / 1e6,
        f"phase_margin_{state}_deg": margin,
        f"opamp_gain_{state}_db": float(20 * np.log10(abs(at(frequency, dm["opamp"], OPAMP_GAIN_HZ)))),
        f"feedback_factor_{state}": float(abs(at(frequency, dm["beta"], FEEDBACK_HZ))),
    }
    frequency, cm = read_complex(Path(folder) / f"loop_{state}_cm.txt", ["tv", "ti"])
    crossover, margin = crossing(frequency, loop_gain(cm["tv"], cm["ti"]))
    figures[f"cmfb_crossover_{state}_mhz"] = crossover / 1e6
    figures[f"cmfb_phase_margin_{state}_deg"] = margin
    return figures


def operating_points(log_text):
    """{(state, analysis): {node: V}} of the operating point that each analysis solved."""
    points = {}
    for state in STATES:
        for analysis in ANALYSES:
            point = {}
            for node in NODES:
                name = f"{state}_{analysis}_{node}"
                found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log_text)
                if len(found) != 1:
                    raise MeasureError(f"the log holds {len(found)} values of {name}, not one")
                try:
                    point[node] = float(found[0])
                except ValueError:
                    raise MeasureError(f"{name} = {found[0]} is not a number") from None
            points[state, analysis] = point
    return points


def headroom(point):
    """Voltage across each device of the signal path at one operating point."""
    return {
        "tail_vsd": point["vdd"] - point["tail"],
        "pair_p_vsd": point["tail"] - point["d_p"],
        "pair_n_vsd": point["tail"] - point["d_n"],
        "load_p_vds": point["d_p"],
        "load_n_vds": point["d_n"],
        "sink_p_vds": point["out_p"],
        "sink_n_vds": point["out_n"],
        "source_p_vsd": point["vdd"] - point["out_p"],
        "source_n_vsd": point["vdd"] - point["out_n"],
    }


def saturation_margins(points):
    """{quantity: V} of each headroom less its floor, the least over every analysis."""
    margins = {}
    for quantity, floor in HEADROOM_FLOORS.items():
        margins[quantity] = min(headroom(point)[quantity] for point in points.values()) - floor
    return margins


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def figures(folder, log_text):
    """Every figure of the bench; the rows take the worse switch state."""
    points = operating_points(log_text)
    name, _ = guard.check(guard.node_values(log_text, "loop log"))
    found = {}
    for state in STATES:
        found |= state_figures(folder, state)
    found["gain_db"] = min(found[f"gain_{state}_db"] for state in STATES)
    found["phase_margin_deg"] = min(found[f"phase_margin_{state}_deg"] for state in STATES)
    found["cmfb_phase_margin_deg"] = min(found[f"cmfb_phase_margin_{state}_deg"] for state in STATES)
    for state in STATES:
        chosen = [point for (where, _), point in points.items() if where == state]
        found[f"cm_node_{state}_mv"] = 1000 * worst([point["vcms"] - point["vref"] for point in chosen])
        found[f"out_cm_{state}_mv"] = 1000 * worst([(point["out_p"] + point["out_n"]) / 2 - point["vref"]
                                                    for point in chosen])
        found[f"sum_offset_{state}_mv"] = 1000 * worst([(point["sum_p"] + point["sum_n"]) / 2 - point["vb"]
                                                        for point in chosen])
    margins = saturation_margins(points)
    found["saturation_margin_mv"] = 1000 * min(margins.values())
    return found, margins


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"loop: reading {folder}", file=sys.stderr)
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise MeasureError(f"{log}: log missing")
        found, margins = figures(folder, log.read_text(errors="replace"))
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    short = [name for name, value in margins.items() if value <= 0]
    if short:
        print(f"loop: out of saturation: {', '.join(short)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
