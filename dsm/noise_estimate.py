"""Input-referred noise estimate from the noise deck's spectra, and that deck run inside a command bench."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import deck, guard
from .deck import BenchError
from .measure import MeasureError, read_frequency_table

STATES = ("ph1", "ph2")
BOLTZMANN = 1.380649e-23

# Output step on Cint per volt of differential input charge (Cs/Cint)
INTEGRATOR_GAIN = 0.5

# Band of the per-sample figure, in Hz. Noise below about 1 kHz moves a whole 1024-cycle
# conversion alike and is reported apart, like an offset.
BAND_HZ = (1e3, 10e9)
SWEEP_HZ = (10.0, 10e9)

# Design capacitances a side, for the kT/C budget
SAMPLING_CAPACITANCE = 0.55e-12
DAC_CAPACITANCE = 0.55e-12
TRIM_CAPACITANCE = 0.58e-12


# Noise deck that the command benches run on their run's header and netlist in place of its own models and cells
DECK = "benches/noise.sp"
DECK_NAME = "noise.sp"
DATA_NAME = "noise_ph2.txt"
LOG_NAME = "noise.log"
DROPPED = (".lib", ".include", ".param")

# Agreement asked of this integration with ngspice's own total over the sweep
TOTAL_TOLERANCE = 0.01
RESISTOR_MODEL = "sky130_fd_pr__res_"
TOTAL_LINE = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)\s*$")


def read_spectrum(path):
    """Frequency and output noise in V^2/Hz from wrdata of onoise_spectrum with sqrnoise."""
    data = read_frequency_table(path, ["frequency", "onoise_spectrum"], "noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise from above 0 Hz")

    # a negative density comes from a device model, never from the circuit
    if np.any(density < 0):
        first = frequency[np.argmax(density < 0)]
        raise MeasureError(f"{path}: negative noise density at {first:.4g} Hz")
    return frequency, density


def integrate(frequency, density, low, high):
    """Integral of the density from low to high, each interval taken as a power law.

    The power law is exact for white, 1/f and single-pole roll-off segments, where the
    trapezoid on a log grid is not.
    """
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or not high > low:
        raise MeasureError(f"band {low:g} to {high:g} Hz is outside the sweep "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.unique(np.concatenate([[low, high],
                                     frequency[(frequency > low) & (frequency < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency),
                              np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 1e-299 or s2 <= 1e-299:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def read_sources(path):
    """{name: V^2} of ngspice's noise totals (print all of the noise summary plot)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: noise totals missing")
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip().lower().startswith("onoise_total"):
            continue
        match = TOTAL_LINE.match(line.strip().lower())
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        totals[match.group(1)] = value
    if "onoise_total" not in totals:
        raise MeasureError(f"{path}: no onoise_total")
    return totals


def statements(text):
    """The lines of a netlist in lower case, continuations joined and comments dropped."""
    joined = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def instance(line):
    """(name, nodes, model) of an X line; the model is the last token before any parameter."""
    tokens = line.split()
    head = []
    for token in tokens[1:]:
        if "=" in token:
            break
        head.append(token)
    if len(head) < 2:
        raise MeasureError(f"unreadable instance {line!r}")
    return tokens[0], head[:-1], head[-1]


def resistor_instances(*texts):
    """Paths of every kit poly resistor that the deck instantiates with its ends on two nets.

    A resistor whose ends are one net (a shorted dummy) passes no noise current and is left out.
    Give the texts in the order that ngspice reads them: as in ngspice, the first definition of a
    subcircuit holds and a later one is ignored.
    """
    subcircuits, top, current = {}, [], None
    for text in texts:
        for line in statements(text):
            if line.startswith(".subckt"):
                name = line.split()[1]
                current = [] if name in subcircuits else subcircuits.setdefault(name, [])
            elif line.startswith(".ends"):
                current = None
            elif line.startswith("x"):
                (top if current is None else current).append(instance(line))

    def expand(body, prefix, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest too deep")
        found = []
        for name, nodes, model in body:
            path = f"{prefix}{name}"
            if model.startswith(RESISTOR_MODEL):
                if len(nodes) < 2:
                    raise MeasureError(f"resistor {path} has {len(nodes)} nodes")
                if nodes[0] != nodes[1]:
                    found.append(path)
            elif model in subcircuits:
                found += expand(subcircuits[model], path + ".", depth + 1)
        return found

    return sorted(expand(top, "", 0))


def resistor_noise(totals, path):
    """Body noise of one resistor instance, from ngspice's totals."""
    pattern = re.compile(rf"^onoise_total_r\.{re.escape(path)}\.(\S+\.)?rbody$")
    return sum(value for name, value in totals.items() if pattern.match(name))


def check_sources(totals, path, resistors):
    """Fail on a negative or non-finite contribution, or on any named resistor without noise.

    Each resistor instance must make noise of its own: a body that the kit models as a
    behavioural element makes none, and a sum over all bodies would hide it behind the others.
    """
    bad = sorted(name for name, value in totals.items() if not math.isfinite(value) or value < 0)
    if bad:
        raise MeasureError(f"{path}: {len(bad)} negative or non-finite contributions, "
                           f"first {bad[0]} = {totals[bad[0]]:g}")
    if not resistors:
        raise MeasureError(f"{path}: the netlist names no poly resistor")
    noise = {resistor: resistor_noise(totals, resistor) for resistor in resistors}
    silent = [resistor for resistor, value in noise.items() if not value > 0]
    if silent:
        raise MeasureError(f"{path}: {len(silent)} of {len(noise)} poly resistors make no noise, "
                           f"first {silent[0]}")
    return noise


def largest_devices(totals, count=5):
    """The largest whole-device contributions, as (name, V^2)."""
    devices = {name: value for name, value in totals.items()
               if name != "onoise_total"
               and not re.search(r"(\.(1overf|id|ig[bds]|rb\w+|r[dgs])|_(thermal|1overf))$", name)}
    return sorted(devices.items(), key=lambda item: -item[1])[:count]


def state_figures(folder, state, resistors):
    """Sampled variances of one switch state on Cint, in V^2, and ngspice's check."""
    spectrum = Path(folder) / f"noise_{state}.txt"
    sources = Path(folder) / f"noise_{state}_sources.txt"
    frequency, density = read_spectrum(spectrum)
    totals = read_sources(sources)
    resistors = check_sources(totals, sources, resistors)
    sweep = integrate(frequency, density, frequency[0], frequency[-1])
    reference = totals["onoise_total"]
    if not reference > 0 or abs(sweep - reference) > TOTAL_TOLERANCE * reference:
        raise MeasureError(f"{spectrum}: integral {sweep:.4g} V^2 differs from ngspice's "
                           f"total {reference:.4g} V^2")
    return {
        "band": integrate(frequency, density, *BAND_HZ),
        "below": integrate(frequency, density, frequency[0], BAND_HZ[0]),
        "resistors": resistors,
        "largest": largest_devices(totals),
    }


def ktc_budget_v(temp_c):
    """4kT (Cs + Cdac + Ctrim)/Cs^2 at the input, in V rms."""
    kelvin = temp_c + 273.15
    total = SAMPLING_CAPACITANCE + DAC_CAPACITANCE + TRIM_CAPACITANCE
    return math.sqrt(4 * BOLTZMANN * kelvin * total / SAMPLING_CAPACITANCE ** 2)


def figures(folder, temp_c, resistors, log_text):
    """Input-referred figures in uV rms; the states add in power.

    The log must show the common-mode sense node near vref at each analysis's operating point.
    """
    _, node = guard.check(guard.node_values(log_text, "noise log"))
    states = {state: state_figures(folder, state, resistors) for state in STATES}
    found = {"cm_node_mv": node}
    for state, values in states.items():
        found[f"noise_{state}_uv"] = 1e6 * math.sqrt(values["band"]) / INTEGRATOR_GAIN
    total = sum(values["band"] for values in states.values())
    below = sum(values["below"] for values in states.values())
    found["noise_uv"] = 1e6 * math.sqrt(total) / INTEGRATOR_GAIN
    found["below_band_uv"] = 1e6 * math.sqrt(below) / INTEGRATOR_GAIN
    found["ktc_budget_uv"] = 1e6 * ktc_budget_v(temp_c)
    return found, states


def read_temperature(environ):
    text = environ.get("SIGNOFF_TEMP", "").strip()
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP={text!r} is not a number") from None
    if not -60 <= value <= 200:
        raise MeasureError(f"SIGNOFF_TEMP={value} is outside -60 to 200 C")
    return value


# Noise deck of a command bench

def deck_text(settings, root):
    """The noise deck with this run's header and netlist in place of its models, cells and
    parameters."""
    path = Path(root).resolve() / DECK
    if not path.is_file():
        raise BenchError(f"missing noise deck {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*") or lines[-1].strip().lower() != ".end":
        raise BenchError(f"{path} is not a deck with a title line and .end")
    kept = [line for line in lines[1:]
            if not line.split()[:1] or line.split()[0].lower() not in DROPPED]
    return "\n".join([lines[0], *deck.include_lines([settings.header, settings.netlist]),
                      *kept]) + "\n"


def run(bench, settings, root):
    """Input-referred noise a sample in V rms from the noise deck, and where it came from."""
    text = deck_text(settings, root)
    (settings.run_dir / DECK_NAME).write_text(text)
    deck.run_ngspice(bench, settings.run_dir, DECK_NAME, DATA_NAME, LOG_NAME)
    resistors = resistor_instances(Path(settings.netlist).read_text(), text)
    log_text = (settings.run_dir / LOG_NAME).read_text(errors="replace")
    found, _ = figures(settings.run_dir, settings.temp, resistors, log_text)
    low, high = BAND_HZ
    source = (f"estimate from .noise of this run's integrator in both switch states, "
              f"{low:g} Hz to {high:g} Hz ({DECK}; kT/C alone is "
              f"{found['ktc_budget_uv']:.1f} uV)")
    return found["noise_uv"] * 1e-6, source


def main(environ=None):
    environ = os.environ if environ is None else environ
    folder = Path(environ.get("SIGNOFF_DIR", "."))
    print(f"noise: reading {folder}", file=sys.stderr)
    try:
        temp = read_temperature(environ)
        texts = []
        for name in ("cells.spice", "run.sp", "run.log"):
            if not (folder / name).is_file():
                raise MeasureError(f"{folder / name}: missing")
            texts.append((folder / name).read_text(errors="replace"))
        resistors = resistor_instances(*texts[:2])
        print(f"noise: {len(resistors)} poly resistors must each make noise", file=sys.stderr)
        found, states = figures(folder, temp, resistors, texts[2])
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for state, values in states.items():
        largest = ", ".join(f"{name.removeprefix('onoise_total')[1:]} {value:.3g}"
                            for name, value in values["largest"])
        print(f"noise: {state} largest sources on Cint in V^2: {largest}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
