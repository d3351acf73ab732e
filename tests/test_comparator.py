"""Comparator offset, decisions and delay."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from dsm import comparator
from dsm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
FIRST_EDGE = 100e-9
HIGH = 250e-9
# Offset of the nominal run in comparator_run.log, between its probes at -19.532 uV and 0
NOMINAL_OFFSET = -9.766e-6


def bisect(offset, probes=12, span=0.04, inverted=False):
    """Probe inputs and decisions of the deck's search on an ideal comparator."""
    low, high = -span, span
    inputs, decisions = [], []
    for _ in range(probes):
        middle = (low + high) / 2
        decision = int(middle > offset) ^ int(inverted)
        inputs.append(middle)
        decisions.append(decision)
        if decision:
            high = middle
        else:
            low = middle
    return np.array(inputs), np.array(decisions)


def check_run(offset, delays=8e-9, true_offset=None, on_falling=False, kicks=None, current=-0.22e-6):
    """Time, clk, bs, vid, kick and supply current of the check on an ideal comparator.

    The comparator decides at each rising clock edge (or each falling one) on the input about
    true_offset, and bs crosses the middle delays[k] after the edge of cycle k. The input steps
    350 ns after each edge.
    """
    true_offset = offset if true_offset is None else true_offset
    steps = np.array(comparator.CHECK_STEPS)
    delays = np.broadcast_to(delays, steps.shape)
    time = np.arange(0, FIRST_EDGE + steps.size * comparator.PERIOD, 0.1e-9)
    edges = FIRST_EDGE + comparator.PERIOD * np.arange(steps.size)

    # clock of 1 ns edges about each middle crossing
    knots, levels = [0.0], [0.0]
    for edge in edges:
        knots += [edge - 0.5e-9, edge + 0.5e-9, edge + HIGH - 0.5e-9, edge + HIGH + 0.5e-9]
        levels += [0.0, SUPPLY, SUPPLY, 0.0]
    clk = np.interp(time, knots, levels)

    # input of each cycle from 150 ns before its edge
    cycle = np.clip(np.floor((time - FIRST_EDGE + 150e-9) / comparator.PERIOD).astype(int), 0, steps.size - 1)
    vid = offset + steps[cycle]

    # bs from its power-up level 1
    knots, levels, level = [0.0], [SUPPLY], SUPPLY
    for index, edge in enumerate(edges):
        decide = edge + (HIGH if on_falling else 0.0)
        new = SUPPLY if offset + steps[index] > true_offset else 0.0
        crossing = decide + delays[index]
        knots += [crossing - 0.5e-9, crossing + 0.5e-9]
        levels += [level, new]
        level = new
    bs = np.interp(time, knots, levels)

    # kickback pulses 20 ns after chosen edges
    kick = np.zeros_like(time)
    for index, size in (kicks or {}).items():
        kick[np.abs(time - edges[index - 1] - 20e-9) < 1e-9] = size
    return time, clk, bs, vid, kick, np.full_like(time, current)


def write_check(path, run):
    time, *vectors = run
    header = " ".join(f"time {name}" for name in comparator.VECTORS)
    rows = [" ".join(f"{t:.12e} {vector[k]:.12e}" for vector in vectors) for k, t in enumerate(time)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def run_folder(tmp_path, run):
    shutil.copy(CASES / "comparator_run.log", tmp_path / "run.log")
    write_check(tmp_path / "comparator_check.txt", run)
    return tmp_path


# Probe lines

def test_read_probes_from_log():
    print("the probe lines of a real log, in the order run")
    probes = comparator.read_probes((CASES / "comparator_run.log").read_text())
    assert probes.shape == (12, 3)
    assert list(probes[:3, 0]) == [0, -0.02, -0.01]
    assert probes[1, 1] == pytest.approx(4.13775e-07)
    assert np.all(probes[:, 2] == SUPPLY)


@pytest.mark.parametrize("name, message", [
    ("comparator_garbled.log", ":19: non-numeric"),
    ("comparator_short.log", ":22: probe line"),
    ("comparator_nan.log", ":25: non-finite"),
    ("comparator_no_probes.log", "no probe line"),
])
def test_read_probes_rejects(name, message):
    print(f"{name} fails")
    with pytest.raises(MeasureError, match=message):
        comparator.read_probes((CASES / name).read_text())


def test_ambiguous_probe_level_fails():
    print("a probe that ends with bs between the thresholds fails")
    assert list(comparator.probe_decisions([0.0, 1.8, 0.3], SUPPLY)) == [0, 1, 0]
    with pytest.raises(MeasureError, match="probe 2"):
        comparator.probe_decisions([0.0, 0.9, 1.8], SUPPLY)


# Offset search

@pytest.mark.parametrize("offset", [3.7e-3, -12.3e-3])
def test_offset_of_known_comparator(offset):
    print(f"the search finds an offset of {1e3 * offset:+.1f} mV")
    found = comparator.find_offset(*bisect(offset))
    assert found == pytest.approx(offset, abs=10e-6)


def test_offset_of_real_log():
    print("the offset of the nominal run lies between its last two probes")
    probes = comparator.read_probes((CASES / "comparator_run.log").read_text())
    found = comparator.find_offset(probes[:, 0], comparator.probe_decisions(probes[:, 1], SUPPLY))
    assert found == pytest.approx(-0.5 * 19.532e-6)


@pytest.mark.parametrize("offset", [3.7e-3, -3.7e-3])
def test_inverted_decisions_fail(offset):
    print(f"a comparator whose decision falls with the input fails the search, offset {1e3 * offset:+.1f} mV")
    with pytest.raises(MeasureError, match="inverted"):
        comparator.find_offset(*bisect(offset, inverted=True))


def test_falling_decisions_fail():
    print("a 0 above a 1 fails the search")
    inputs = np.array([0.0, 1e-3, 1.01e-3, 1.02e-3])
    with pytest.raises(MeasureError, match="do not rise"):
        comparator.find_offset(inputs, np.array([1, 0, 1, 1]))


@pytest.mark.parametrize("offset, message", [(50e-3, "above the search range"), (-50e-3, "below the search range")])
def test_offset_out_of_range_fails(offset, message):
    print(f"an offset of {1e3 * offset:+.0f} mV lies outside the search")
    with pytest.raises(MeasureError, match=message):
        comparator.find_offset(*bisect(offset))


def test_short_search_fails():
    print("a search that stops on a wide bracket fails")
    with pytest.raises(MeasureError, match="bracket"):
        comparator.find_offset(*bisect(3.7e-3, probes=6))


# Check about the offset

@pytest.mark.parametrize("offset", [3.7e-3, -3.7e-3])
def test_check_known_delay(offset):
    print(f"no errors and 8 ns delays about an offset of {1e3 * offset:+.1f} mV")
    time, clk, bs, vid, *_ = check_run(offset)
    _, errors, delays = comparator.check_cycles(time, clk, bs, vid, offset, SUPPLY)
    assert errors == 0
    assert sorted(delays) == [2, 3, 4, 6, 7, 8]
    assert all(delay == pytest.approx(8e-9, abs=0.05e-9) for delay in delays.values())


def test_check_reads_from_rising_edge():
    print("a comparator that decides on the falling clock edge reads 258 ns, not 8 ns")
    time, clk, bs, vid, *_ = check_run(3.7e-3, on_falling=True)
    _, errors, delays = comparator.check_cycles(time, clk, bs, vid, 3.7e-3, SUPPLY)
    assert errors == 0
    assert all(delay == pytest.approx(258e-9, abs=0.05e-9) for delay in delays.values())


def test_check_catches_input_off_the_offset():
    print("a check run about the offset of the wrong sign fails")
    time, clk, bs, vid, *_ = check_run(3.7e-3)
    with pytest.raises(MeasureError, match="cycle 1: input 8.4000 mV about the offset"):
        comparator.check_cycles(time, clk, bs, vid, -3.7e-3, SUPPLY)


def test_check_counts_wrong_decisions():
    print("a comparator 1.5 mV above the measured offset misses the +1 mV cycles")
    time, clk, bs, vid, *_ = check_run(3.7e-3, true_offset=5.2e-3)
    _, errors, delays = comparator.check_cycles(time, clk, bs, vid, 3.7e-3, SUPPLY)
    assert errors == 3
    assert [cycle for cycle, delay in delays.items() if delay is None] == [2, 6, 7, 8]


def test_check_needs_every_edge():
    print("a run with a missing clock edge fails")
    time, clk, bs, vid, *_ = check_run(3.7e-3)
    keep = time < 3.5e-6
    with pytest.raises(MeasureError, match="7 rising clock edges"):
        comparator.check_cycles(time[keep], clk[keep], bs[keep], vid[keep], 3.7e-3, SUPPLY)


# Figures of a run

@pytest.mark.parametrize("slow", [3, 7])
def test_figures_take_worst_delay(tmp_path, slow):
    print(f"the delay figure is the slowest change, here cycle {slow}")
    delays = np.full(8, 8e-9)
    delays[slow - 1] = 11e-9
    delays[10 - slow - 1] = 6e-9
    found, missing = comparator.figures(run_folder(tmp_path, check_run(NOMINAL_OFFSET, delays=delays)))
    assert missing == []
    assert found["offset_mv"] == pytest.approx(1e3 * NOMINAL_OFFSET, abs=1e-6)
    assert found["errors"] == 0
    assert found["delay_ns"] == pytest.approx(11, abs=0.05)
    assert found["mindelay_ns"] == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("kicks", [{2: 3e-3, 6: -7e-3}, {2: -7e-3, 6: 3e-3}])
def test_figures_take_worst_kick(tmp_path, kicks):
    print(f"the kick figure is the largest pulse of {kicks}")
    found, _ = comparator.figures(run_folder(tmp_path, check_run(NOMINAL_OFFSET, kicks=kicks)))
    assert found["kick_mv"] == pytest.approx(7)
    assert found["supply_ua"] == pytest.approx(0.22)


def test_figures_report_unread_delay(tmp_path):
    print("wrong decisions leave the delay unread")
    found, missing = comparator.figures(run_folder(tmp_path, check_run(NOMINAL_OFFSET, true_offset=1.6e-3)))
    assert found["errors"] == 3
    assert "delay_ns" not in found
    assert missing == [2, 6, 7, 8]


def test_figures_need_both_files(tmp_path):
    print("a run folder without its log or its check data fails")
    with pytest.raises(MeasureError, match="run.log: missing"):
        comparator.figures(tmp_path)
    shutil.copy(CASES / "comparator_run.log", tmp_path / "run.log")
    with pytest.raises(MeasureError, match="data file missing"):
        comparator.figures(tmp_path)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("the post prints every figure, and no delay after wrong decisions")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, check_run(NOMINAL_OFFSET, true_offset=1.6e-3))))
    assert comparator.main() == 0
    printed = capsys.readouterr()
    assert "errors = 3\n" in printed.out and "delay_ns" not in printed.out
    assert "cycle 2, 6, 7, 8" in printed.err
    (tmp_path / "comparator_check.txt").unlink()
    assert comparator.main() == 1
