"""Overload bench tests, without a circuit."""

import re
from pathlib import Path

import numpy as np
import pytest

from dsm import deck, overload_bench
from dsm.deck import edge
from dsm.measure import MeasureError
from dsm.overload_bench import Segment

VDD = 1.8
VCM = 0.9
SEGMENTS = overload_bench.SEGMENTS


def pattern(ones, period, length):
    """length bits repeating a period with its first 'ones' bits set."""
    return [int(position % period < ones) for position in range(length)]


def brute_recovery(bits, xin, bound=3, window=128, last=64):
    """Cycles after the return from which every window up to the last is within bound."""
    ideal = window * (1 + xin) / 2
    outside = [start for start in range(last + 1) if abs(sum(bits[start:start + window]) - ideal) > bound]
    if not outside:
        return 0
    return None if outside[-1] == last else outside[-1] + 1


# Measurements

@pytest.mark.parametrize("ones, xin, error", [
    (61, 1, 3), (64, 1, 0), (3, -1, 3), (0, -1, 0), (62, -1, 62), (2, 1, 62)])
def test_saturation_error(ones, xin, error):
    print(f"{ones} ones of 64 at xin {xin} lie {error} from saturation")
    bits = [1] * ones + [0] * (64 - ones)
    assert overload_bench.saturation_error(bits, xin) == error


def test_saturation_error_needs_bits():
    print("an overload without decisions fails")
    with pytest.raises(MeasureError):
        overload_bench.saturation_error([], 1)


def test_sliding_errors():
    print("every window of a 3/4 pattern holds exactly 96 ones")
    bits = pattern(3, 4, 200)
    errors = overload_bench.sliding_errors(bits, 0.5)
    assert errors.size == 73
    assert np.all(errors == 0)
    # the same bits read as the opposite input lie 64 counts off
    assert np.all(overload_bench.sliding_errors(bits, -0.5) == 64)
    with pytest.raises(MeasureError):
        overload_bench.sliding_errors(bits[:127], 0.5)


def test_recovery_after_saturated_prefix():
    print("48 ones ahead of a 3/4 pattern recover 36 cycles after the return")
    bits = [1] * 48 + pattern(3, 4, 192)[48:]
    # the windows from 0 to 35 hold 4 or more of the 12 lost zeros at cycles 3, 7, ..., 47
    assert overload_bench.recovery_cycle(bits, 0.5) == 36
    # a bound of 6 needs 7 lost zeros, which the windows hold up to cycle 23
    assert overload_bench.recovery_cycle(bits, 0.5, bound=6) == 24


def test_recovery_negative_direction():
    print("the mirrored run recovers in the same 36 cycles, and the wrong sign never does")
    bits = [1 - bit for bit in [1] * 48 + pattern(3, 4, 192)[48:]]
    assert overload_bench.recovery_cycle(bits, -0.5) == 36
    assert overload_bench.recovery_cycle(bits, 0.5) is None


def test_recovery_reads_the_last_excursion():
    print("a burst after a good first window leaves the run unrecovered")
    bits = pattern(3, 4, 192)
    for position in range(130, 148):
        bits[position] = 1
    assert overload_bench.sliding_errors(bits, 0.5)[0] == 0
    assert overload_bench.recovery_cycle(bits, 0.5) is None


def test_recovery_at_once():
    print("a run that never leaves the bound recovers at cycle 0")
    assert overload_bench.recovery_cycle(pattern(3, 4, 192), 0.5) == 0


# Plan and deck

def test_plan():
    print("both directions overload for 64 cycles and return to 0.6 V")
    assert [segment.volts for segment in SEGMENTS] == [0.6, 0.9, 0.6, 0.9, 0.6, -0.6, -0.9, -0.6, -0.9, -0.6]
    assert [segment.role for segment in SEGMENTS].count("overload") == 4
    assert all(segment.cycles == 64 for segment in SEGMENTS if segment.role == "overload")
    assert all(segment.cycles == 192 for segment in SEGMENTS if segment.role == "return")
    assert all(segment.cycles == 130 for segment in SEGMENTS if segment.role == "clear")
    assert overload_bench.CYCLES == sum(segment.cycles for segment in SEGMENTS)


def test_owned_decisions():
    print("a segment owns the decisions from the edge after its first cycle")
    segments = [Segment("a", "lead-in", 0.6, 4, True), Segment("b", "overload", 0.9, 3),
                Segment("c", "clear", 0.6, 5, True)]
    assert list(overload_bench.owned_decisions(0, segments)) == [3, 4]
    assert list(overload_bench.owned_decisions(1, segments)) == [5, 6, 7]
    assert list(overload_bench.owned_decisions(2, segments)) == [10, 11, 12]


def test_reset_levels():
    print("rst is high for the first 2 cycles and for 2 cycles at each clear")
    levels = overload_bench.reset_levels()
    starts = [start for start, segment in zip(overload_bench.starts(), SEGMENTS) if segment.reset]
    expected = [(0, 1), (edge(2) + deck.LOGIC_DELAY, 0)]
    for start in starts[1:]:
        expected += [(edge(start) + deck.LOGIC_DELAY, 1), (edge(start + 2) + deck.LOGIC_DELAY, 0)]
    assert [level for _, level in levels] == [level for _, level in expected]
    assert [instant for instant, _ in levels] == pytest.approx([instant for instant, _ in expected])
    assert len(starts) == 3


def pwl_level(lines, name, instant):
    text = " ".join(lines).replace("\n+", " ")
    match = re.search(rf"{name} \S+ 0 PWL\(([^)]*)\)", text)
    values = [float(token) for token in match.group(1).split()]
    return float(np.interp(instant, values[0::2], values[1::2]))


def test_input_levels():
    print("each segment's phase 1 samples its own differential input at the common mode")
    lines = overload_bench.input_lines(VCM)
    for start, segment in zip(overload_bench.starts(), SEGMENTS):
        for cycle in (start, start + segment.cycles - 1):
            instant = edge(cycle) + deck.CLOCK_PERIOD / 4
            vin_p, vin_n = pwl_level(lines, "Vinp", instant), pwl_level(lines, "Vinn", instant)
            assert vin_p - vin_n == pytest.approx(segment.volts)
            assert (vin_p + vin_n) / 2 == pytest.approx(VCM)
    assert "Rinp vin_p_drive vin_p 100" in lines


def test_deck(tmp_path):
    print("the deck drives the whole macro through its own sources")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    settings = deck.Settings(tmp_path, header, netlist, "tt", VDD, 27.0, "", VCM)
    text = overload_bench.deck_text(settings, [Path("spice/integrator.spice"), Path("spice/modulator.spice")])
    assert text.splitlines()[0].startswith("* ")
    assert f".include {header}" in text and f".include {netlist}" in text
    assert re.search(r"(?m)^xmodulator vdd 0 vin_p vin_n vref ibias clk .* rst bs modulator$", text)
    stop = float(re.search(r"(?m)^\.tran 1n (\S+)", text).group(1))
    assert stop == pytest.approx(edge(overload_bench.CYCLES + 1) + 2 * deck.LOGIC_DELAY)
    assert "wrdata overload.dat " + " ".join(overload_bench.VECTORS) in text


# Analysis of a synthetic run

def clock_points(cycles):
    time, volts = [0.0], [0.0]
    for cycle in range(cycles + 1):
        start = edge(cycle)
        high = start + deck.CLOCK_PERIOD / 2
        time += [start, start + deck.EDGE_TIME, high, high + deck.EDGE_TIME]
        volts += [0.0, VDD, VDD, 0.0]
    return time, volts


def cycle_points(values, delay):
    """Breakpoints of a signal that moves to values[k] at edge(k) + delay."""
    time, volts = [0.0], [values[0]]
    for cycle in range(1, len(values)):
        start = edge(cycle) + delay
        time += [start, start + 1e-9]
        volts += [values[cycle - 1], values[cycle]]
    return time, volts


def write_wrdata(path, signals, stop):
    grid = np.array(sorted({0.0, stop, *[t for time, _ in signals.values() for t in time if t <= stop]}))
    columns = []
    for time, volts in signals.values():
        columns += [grid, np.interp(grid, np.append(time, stop + 1), np.append(volts, volts[-1]))]
    header = "".join(f" {name:<15} " for pair in signals for name in ("time", pair))
    with open(path, "w") as output:
        output.write(header + "\n")
        np.savetxt(output, np.column_stack(columns), fmt="% .8e")
    return path


def segment_bits(segment, case):
    """Decisions owned by a segment: case gives the overload misses, return prefix and clear count."""
    sign = 1 if segment.volts > 0 else -1
    own = segment.cycles - (2 if segment.reset else 0)
    if segment.role == "overload":
        bits = [1] * (own - case["misses"]) + [0] * case["misses"]
    elif segment.role == "return":
        bits = [1] * case["prefix"] + pattern(5, 6, own)[case["prefix"]:]
    elif segment.role == "clear":
        bits = [1] * case["clear_ones"] + [0] * (own - case["clear_ones"])
    else:
        bits = pattern(5, 6, own)
    return bits if sign > 0 else [1 - bit for bit in bits]


def run_data(path, cases, input_sign=1, vdd=VDD, input_error=0.0):
    """A synthetic run whose decisions follow the plan; cases holds one dict a direction."""
    cycles = overload_bench.CYCLES
    decisions = [0] * (cycles + 1)
    outputs = [0.1] * (cycles + 1)
    for index, segment in enumerate(SEGMENTS):
        case = cases["positive" if segment.volts > 0 else "negative"]
        for position, bit in zip(overload_bench.owned_decisions(index), segment_bits(segment, case)):
            decisions[position] = bit
            if segment.role == "overload":
                outputs[position] = case["peak"]
    stop = edge(cycles + 1) + 2 * deck.LOGIC_DELAY
    vin = []
    for start, segment in zip(overload_bench.starts(), SEGMENTS):
        vin += [input_sign * segment.volts + input_error] * segment.cycles
    vin.append(vin[-1])
    signals = {
        "v(clk)": clock_points(cycles + 1),
        "v(bs)": cycle_points([bit * vdd for bit in decisions], 60e-9),
        "v(vin_p)": cycle_points([VCM + value / 2 for value in vin], -deck.CLOCK_PERIOD / 4),
        "v(vin_n)": cycle_points([VCM - value / 2 for value in vin], -deck.CLOCK_PERIOD / 4),
        "v(xmodulator.out_p)": cycle_points([0.9 + value / 2 for value in outputs], 300e-9),
        "v(xmodulator.out_n)": cycle_points([0.9 - value / 2 for value in outputs], 300e-9),
        "v(vdd)": ([0.0], [vdd]),
    }
    assert list(signals) == overload_bench.VECTORS
    return write_wrdata(path, signals, stop)


POSITIVE = {"misses": 2, "prefix": 30, "clear_ones": 108, "peak": 0.75}
NEGATIVE = {"misses": 1, "prefix": 12, "clear_ones": 111, "peak": -0.62}


def expected(case):
    bits = [1] * case["prefix"] + pattern(5, 6, 192)[case["prefix"]:]
    return brute_recovery(bits, 2 / 3)


def test_analysis(tmp_path):
    print("the analysis reads each segment's counts from the edges that it owns")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE})
    results = overload_bench.analyse(path, VDD)
    for direction, case in (("positive", POSITIVE), ("negative", NEGATIVE)):
        result = results[direction]
        ones = 64 - case["misses"] if direction == "positive" else case["misses"]
        assert result["overload_ones"] == [ones, ones]
        assert result["saturation_errors"] == [case["misses"], case["misses"]]
        assert result["recovery_cycle"] == expected(case)
        clear_ones = case["clear_ones"] if direction == "positive" else 128 - case["clear_ones"]
        assert result["clear_ones"] == clear_ones
        assert result["clear_error"] == pytest.approx(abs(case["clear_ones"] - 128 * 5 / 6))
        assert result["peak_output_v"] == pytest.approx(abs(case["peak"]))
    assert expected(POSITIVE) != expected(NEGATIVE)


@pytest.mark.parametrize("first, second", [(POSITIVE, NEGATIVE), (NEGATIVE, POSITIVE)])
def test_worst_of_both_directions(tmp_path, first, second):
    print("each row takes the worse direction, whichever it is")
    path = run_data(tmp_path / "overload.dat", {"positive": first, "negative": second})
    worst = overload_bench.worst_figures(overload_bench.analyse(path, VDD))
    assert worst["saturation_error"] == 2
    assert worst["recovery_cycles"] == max(expected(POSITIVE), expected(NEGATIVE))
    assert worst["clear_error"] == pytest.approx(111 - 128 * 5 / 6)


def test_latched_loop_fails_its_row(tmp_path):
    print("a loop that stays saturated after the return reads past the 64-cycle limit")
    latched = dict(POSITIVE, prefix=192)
    path = run_data(tmp_path / "overload.dat", {"positive": latched, "negative": NEGATIVE})
    results = overload_bench.analyse(path, VDD)
    assert results["positive"]["recovery_cycle"] is None
    lines = overload_bench.figure_lines(results)
    assert "recovery_cycles = 65" in lines
    assert "positive_recovery_cycles = 65" in lines


def test_swapped_input_fails(tmp_path):
    print("an input of the wrong sign is not the planned run")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE}, input_sign=-1)
    with pytest.raises(MeasureError, match="off its"):
        overload_bench.analyse(path, VDD)


@pytest.mark.parametrize("error", [-0.003, 0.003])
def test_small_input_error_passes(tmp_path, error):
    print(f"an input {error * 1e3:+.0f} mV off, within the solver's ringing, is the planned run")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE}, input_error=error)
    assert overload_bench.analyse(path, VDD)["positive"]["overload_ones"] == [62, 62]


@pytest.mark.parametrize("error", [-0.01, 0.01])
def test_input_level_error_fails(tmp_path, error):
    print(f"an input {error * 1e3:+.0f} mV off is not the planned run")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE}, input_error=error)
    with pytest.raises(MeasureError, match="10.0 mV off"):
        overload_bench.analyse(path, VDD)


def test_wrong_supply_fails(tmp_path):
    print("a run at another supply fails")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE})
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        overload_bench.analyse(path, 1.62)


def test_missing_data_fails(tmp_path):
    print("a missing data file fails")
    with pytest.raises(MeasureError, match="missing"):
        overload_bench.analyse(tmp_path / "overload.dat", VDD)


def test_garbled_data_fails(tmp_path):
    print("a garbled data file fails")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE})
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        overload_bench.analyse(path, VDD)


def test_short_run_fails(tmp_path):
    print("a run that ends early fails")
    path = run_data(tmp_path / "overload.dat", {"positive": POSITIVE, "negative": NEGATIVE})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        overload_bench.analyse(path, VDD)


def test_main_without_environment(tmp_path, capsys):
    print("the bench fails without its settings")
    assert overload_bench.main({}, tmp_path) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
