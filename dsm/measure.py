"""Waveform measurements."""

import math
from pathlib import Path

import numpy as np

FULL_SCALE_V = 0.9
WINDOW_CYCLES = 128


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file of (time, value) column pairs, one pair a vector.

    The first line may hold the vector names (set wr_vecnames); they must then match
    names. Returns {name: (time, value)} as float arrays.
    """
    path = Path(path)
    names = [name.lower() for name in names]
    if not names:
        raise MeasureError("no vector names given")
    if not path.is_file():
        raise MeasureError(f"{path}: data file missing")
    lines = path.read_text().splitlines()

    # skip the header
    start = 0
    first = [line for line in lines if line.strip()][:1]
    if first and not _is_number(first[0].split()[0]):
        header = first[0].split()
        expected = [token for name in names for token in ("time", name)]
        if [token.lower() for token in header] != expected:
            raise MeasureError(f"{path}: header {header} does not match {expected}")
        start = lines.index(first[0]) + 1

    # parse the rows
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry in {line.strip()!r}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite entry in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.array(rows)

    # check the time columns, which must be one and the same
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    vectors = {}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasureError(f"{path}: time of {name} differs from the first vector's")
        vectors[name] = (time, data[:, 2 * index + 1])
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def sample_at(time, values, instants):
    """Linear interpolation of a waveform at the given instants."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError("waveform needs matching time and value arrays of 2 points or more")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(
            f"instants {instants.min():.4g} to {instants.max():.4g} s fall outside "
            f"the data, {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def rising_edges(time, values, vdd):
    """Times where a logic waveform rises through vdd/2.

    A rise counts only once the signal has gone below 0.2 vdd and then above 0.8 vdd,
    so that ringing near the threshold gives no extra edge.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    middle = vdd / 2

    # classify each point, holding the last valid level through the band
    level = np.full(values.shape, -1)
    level[values < 0.2 * vdd] = 0
    level[values > 0.8 * vdd] = 1
    held = np.where(level >= 0, np.arange(level.size), 0)
    level = level[np.maximum.accumulate(held)]

    # interpolate the middle crossing of each rise
    edges = []
    for stop in np.nonzero((level[1:] == 1) & (level[:-1] == 0))[0] + 1:
        index = stop - 1
        while values[index] >= middle:
            index -= 1
        slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
        edges.append(time[index] + (middle - values[index]) / slope)
    return np.array(edges)


def sample_bits(time, values, instants, vdd):
    """Logic levels at the given instants, threshold vdd/2.

    A level between 0.2 vdd and 0.8 vdd at an instant is ambiguous and raises.
    """
    levels = sample_at(time, values, instants)
    ambiguous = np.nonzero((levels > 0.2 * vdd) & (levels < 0.8 * vdd))[0]
    if ambiguous.size:
        first = ambiguous[0]
        raise MeasureError(
            f"{ambiguous.size} ambiguous logic levels, first {levels[first]:.3f} V "
            f"at {np.atleast_1d(instants)[first]:.4g} s")
    return (levels > vdd / 2).astype(int)


def window_counts(bits, lead_in, window=WINDOW_CYCLES):
    """Ones in each full window after the lead-in; a partial last window is dropped."""
    bits = np.asarray(bits, dtype=int)
    if lead_in < 0:
        raise MeasureError("negative lead-in")
    count = (bits.size - lead_in) // window
    if count < 1:
        raise MeasureError(
            f"{bits.size} bits hold no full {window}-cycle window after a lead-in of {lead_in}")
    return bits[lead_in:lead_in + count * window].reshape(count, window).sum(axis=1)


def ideal_count(xin, window=WINDOW_CYCLES):
    return window * (1 + xin) / 2


def window_error(counts, xin, window=WINDOW_CYCLES):
    """Worst |count - ideal| over the windows."""
    counts = np.asarray(counts, dtype=float)
    if counts.size == 0:
        raise MeasureError("no windows")
    return float(np.max(np.abs(counts - ideal_count(xin, window))))


def average_power_mw(time, voltage, current, start, stop):
    """Average power delivered by a voltage source over [start, stop], in mW.

    ngspice gives a source's current flowing from its + node through the source,
    so a supply that delivers power reports a negative current, and the power
    delivered into the circuit is -v*i.
    """
    if not stop > start:
        raise MeasureError(f"empty interval {start:.4g} to {stop:.4g} s")
    time = np.asarray(time, dtype=float)
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    ends = sample_at(time, power, [start, stop])

    # integrate with the interval ends as extra points
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    energy = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    return float(energy / (stop - start) * 1e3)


def drift_fit(samples, bits, full_scale=FULL_SCALE_V):
    """Input-referred offset in mV and integrator gain from an integrator driven by a known DAC bit.

    samples holds the settled differential output before the first cycle and after each cycle,
    read in phase 1, and bits the DAC bit of each cycle; bit 0 adds full scale, bit 1 subtracts
    it. The output is fitted as c + g vos k - g full_scale sum(2 bit - 1), so the DAC step
    measures the gain g in the same run.
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    if samples.ndim != 1 or samples.size < 3:
        raise MeasureError(f"drift fit needs 3 samples or more, got {samples.size}")
    if bits.ndim != 1 or bits.size != samples.size - 1:
        raise MeasureError(f"{bits.size} DAC bits for {samples.size} samples, expected one fewer")
    if not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("DAC bits must be 0 or 1")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("non-finite integrator sample")
    if not full_scale > 0:
        raise MeasureError(f"full scale {full_scale} is not positive")

    # least squares on cycle, constant and the DAC's running sum
    cycles = np.arange(samples.size, dtype=float)
    dac = np.concatenate(([0.0], -np.cumsum(2 * bits.astype(float) - 1)))
    design = np.column_stack((cycles, np.ones(samples.size), dac))
    if np.linalg.matrix_rank(design) < 3:
        raise MeasureError("the DAC bits do not separate the gain from the drift")
    (slope, _, step), *_ = np.linalg.lstsq(design, samples, rcond=None)
    if not step > 0:
        raise MeasureError(f"the DAC step {step:.4g} V is not positive")
    gain = step / full_scale
    return float(slope / gain * 1e3), float(gain)


def read_frequency_table(path, expected, what):
    """Rows of a wrdata table whose header must read expected; the first column must rise."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: {what} missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if [word.lower() for word in header] != expected:
        raise MeasureError(f"{path}: header {header} is not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric entry") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: non-finite entry")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    return np.array(rows)
