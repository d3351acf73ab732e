"""Waveform measurement tests."""

from pathlib import Path

import numpy as np
import pytest

from dsm import measure
from dsm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VECTORS = ["v(clk)", "i(vvdd)"]


# wrdata reading

def test_read_wrdata_pairs():
    data = measure.read_wrdata(CASES / "wrdata_two_vectors.dat", VECTORS)
    time, clk = data["v(clk)"]
    assert list(time) == [0, 1e-9, 2e-9, 3e-9]
    assert list(clk) == [0, 1.8, 1.8, 0]
    assert list(data["i(vvdd)"][1]) == [-1e-4, -2e-4, -3e-4, -4e-4]


def test_read_wrdata_without_header():
    data = measure.read_wrdata(CASES / "wrdata_no_header.dat", VECTORS)
    assert list(data["i(vvdd)"][1]) == [-1e-4, -2e-4]


def test_read_wrdata_header_order():
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(CASES / "wrdata_two_vectors.dat", ["i(vvdd)", "v(clk)"])


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "missing"),
    ("wrdata_empty.dat", "no data rows"),
    ("wrdata_header_only.dat", "no data rows"),
    ("wrdata_garbled.dat", ":3: non-numeric"),
    ("wrdata_short_row.dat", ":3: 3 columns, expected 4"),
    ("wrdata_nan.dat", ":3: non-finite"),
])
def test_read_wrdata_rejects(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, VECTORS)


def test_read_wrdata_vector_count():
    with pytest.raises(MeasureError, match=":1: 4 columns, expected 2"):
        measure.read_wrdata(CASES / "wrdata_no_header.dat", ["v(clk)"])


def test_read_wrdata_time_columns(tmp_path):
    path = tmp_path / "backwards.dat"
    path.write_text("0 0 0 0\n2e-9 1 2e-9 1\n1e-9 1 1e-9 1\n")
    with pytest.raises(MeasureError, match="monotonic"):
        measure.read_wrdata(path, VECTORS)
    path = tmp_path / "two_scales.dat"
    path.write_text("0 0 0 0\n1e-9 1 1.5e-9 1\n2e-9 1 2e-9 1\n")
    with pytest.raises(MeasureError, match="time of i\\(vvdd\\) differs"):
        measure.read_wrdata(path, VECTORS)


# Logic edges and levels

def clock_wave(vdd, count, period=500e-9, delay=250e-9, high=100e-9, edge=1e-9):
    """Trapezoid clock whose rises start at delay + k * period; low longer than high."""
    time, value = [0.0], [0.0]
    for index in range(count):
        start = delay + index * period
        time += [start, start + edge, start + edge + high, start + 2 * edge + high]
        value += [0.0, vdd, vdd, 0.0]
    time.append(delay + count * period)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_rising_edges_times():
    time, value = clock_wave(1.62, 5)
    edges = measure.rising_edges(time, value, 1.62)
    expected = 250e-9 + 0.5e-9 + 500e-9 * np.arange(5)
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_rising_edges_ignore_ringing_and_start_high():
    # starts high, so no edge; neither a glitch up to 1.2 V nor a dip to 0.7 V is an edge
    time = np.arange(12) * 1e-9
    value = np.array([1.8, 1.8, 0.0, 1.2, 0.1, 1.0, 1.2, 1.7, 0.7, 1.7, 0.0, 0.0])
    edges = measure.rising_edges(time, value, 1.8)
    assert np.allclose(edges, [4e-9 + (0.9 - 0.1) / 0.9 * 1e-9], rtol=0, atol=1e-15)


def test_sample_bits_levels():
    time = np.array([0, 10, 11, 20, 21, 30]) * 1e-9
    value = np.array([0.1, 0.1, 1.7, 1.7, 0.2, 0.2])
    bits = measure.sample_bits(time, value, [5e-9, 15e-9, 25e-9], 1.8)
    assert list(bits) == [0, 1, 0]


def test_sample_bits_ambiguous():
    time = np.array([0, 10, 11, 30]) * 1e-9
    value = np.array([0.0, 0.0, 1.8, 1.8])
    with pytest.raises(MeasureError, match="ambiguous"):
        measure.sample_bits(time, value, [5e-9, 10.5e-9], 1.8)


def test_sample_outside_data():
    with pytest.raises(MeasureError, match="outside"):
        measure.sample_at([0, 1e-9], [0, 1], [2e-9])


# Windows

def window(ones):
    return [1] * ones + [0] * (128 - ones)


@pytest.mark.parametrize("first, second", [(60, 70), (70, 60)])
def test_window_counts_and_error(first, second):
    lead_in = [1] * 10
    bits = lead_in + window(first) + window(second) + [1] * 50
    counts = measure.window_counts(bits, 10)
    assert list(counts) == [first, second]
    assert measure.window_error(counts, 0) == 6


@pytest.mark.parametrize("counts", [[68, 59], [59, 68]])
def test_window_error_takes_magnitude(counts):
    assert measure.window_error(counts, 0) == 5


def test_window_error_full_scale():
    assert measure.ideal_count(0.5) == 96
    assert measure.ideal_count(-0.5) == 32
    assert measure.window_error([99, 94], 0.5) == 3
    assert measure.window_error([32, 30], -0.5) == 2


def test_window_needs_full_window():
    with pytest.raises(MeasureError, match="no full"):
        measure.window_counts([0] * 160, 33)
    with pytest.raises(MeasureError, match="no windows"):
        measure.window_error([], 0)


# Power

def test_power_constant_supply():
    time = np.linspace(0, 1e-6, 11)
    power = measure.average_power_mw(time, np.full(11, 1.8), np.full(11, -100e-6),
                                     0, 1e-6)
    assert power == pytest.approx(0.18, rel=1e-12)


def test_power_sign_of_absorbed_current():
    time = np.linspace(0, 1e-6, 11)
    power = measure.average_power_mw(time, np.full(11, 0.9), np.full(11, 20e-6), 0, 1e-6)
    assert power == pytest.approx(-0.018, rel=1e-12)


def test_power_interval_and_trapezoid():
    # ramp from 0 to -200 uA, then a step to -1 mA outside the interval
    time = np.array([0, 1e-6, 1.0001e-6, 2e-6])
    current = np.array([0, -200e-6, -1e-3, -1e-3])
    voltage = np.full(4, 1.8)
    assert measure.average_power_mw(time, voltage, current, 0, 1e-6) == pytest.approx(0.18)
    # an interval from 0.5 to 1 us averages 150 uA
    assert measure.average_power_mw(time, voltage, current, 0.5e-6, 1e-6) == \
        pytest.approx(0.27, rel=1e-9)


def test_power_rejects_bad_interval():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="empty"):
        measure.average_power_mw(time, np.ones(11), np.ones(11), 1e-6, 1e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.average_power_mw(time, np.ones(11), np.ones(11), 0, 2e-6)


# Drift offset

def integrator_samples(offset, gain=0.5, cycles=8, first_bit=0, start=0.02, bits=None):
    """Settled output before the first cycle and after each; bit 0 adds full scale."""
    if bits is None:
        bits = [(first_bit + cycle) % 2 for cycle in range(cycles)]
    output, samples = start, [start]
    for bit in bits:
        output += gain * (offset - measure.FULL_SCALE_V * (2 * bit - 1))
        samples.append(output)
    return np.array(samples), np.array(bits)


@pytest.mark.parametrize("offset_mv", [7.0, -3.3, 0.888])
def test_drift_fit(offset_mv):
    print(f"a known offset of {offset_mv} mV is read back")
    samples, bits = integrator_samples(offset_mv / 1e3)
    offset, gain = measure.drift_fit(samples, bits)
    assert offset == pytest.approx(offset_mv, abs=1e-9)
    assert gain == pytest.approx(0.5, abs=1e-12)


def test_drift_fit_parity_and_gain():
    print("a quarter gain and an odd first bit are both read, not assumed")
    samples, bits = integrator_samples(0.005, gain=0.25, first_bit=1)
    offset, gain = measure.drift_fit(samples, bits)
    assert offset == pytest.approx(5.0, abs=1e-9)
    assert gain == pytest.approx(0.25, abs=1e-12)


def test_drift_fit_swapped_bits_fail():
    print("bits that do not belong to the samples fail")
    samples, bits = integrator_samples(0.005, cycles=4)
    with pytest.raises(MeasureError, match="not positive"):
        measure.drift_fit(samples, 1 - bits)


def test_drift_fit_any_bit_pattern():
    print("an irregular bit pattern still separates gain and offset")
    samples, bits = integrator_samples(-0.012, gain=0.45, bits=[0, 0, 1, 0, 1, 1, 1, 0])
    offset, gain = measure.drift_fit(samples, bits)
    assert offset == pytest.approx(-12.0, abs=1e-9)
    assert gain == pytest.approx(0.45, abs=1e-12)


def test_drift_fit_two_cycles():
    print("two cycles of opposite bits give offset and gain exactly")
    samples, bits = integrator_samples(0.0021, gain=0.497, cycles=2)
    offset, gain = measure.drift_fit(samples, bits)
    assert offset == pytest.approx(2.1, abs=1e-9)
    assert gain == pytest.approx(0.497, abs=1e-12)


def test_drift_fit_rejects():
    print("short, non-finite, mismatched and constant inputs fail")
    with pytest.raises(MeasureError, match="3 samples"):
        measure.drift_fit([0.1, 0.2], [0])
    with pytest.raises(MeasureError, match="non-finite"):
        measure.drift_fit([0.1, np.nan, 0.3, 0.4], [0, 1, 0])
    with pytest.raises(MeasureError, match="DAC bits for"):
        measure.drift_fit([0.1, 0.2, 0.3, 0.4], [0, 1, 0, 1])
    with pytest.raises(MeasureError, match="0 or 1"):
        measure.drift_fit([0.1, 0.2, 0.3, 0.4], [0, 2, 0])
    with pytest.raises(MeasureError, match="separate"):
        measure.drift_fit([0.1, 0.2, 0.3, 0.4], [0, 0, 0])
