"""Start-up cycle count."""

import re
from pathlib import Path

import numpy as np
import pytest

from dsm import startup
from dsm.measure import MeasureError


def staircase(cycles):
    """A waveform that steps to k at the k-th clock edge."""
    time = np.arange(0, startup.FIRST_EDGE + cycles * startup.PERIOD, 1e-9)
    value = np.floor((time - startup.FIRST_EDGE) / startup.PERIOD) + 1
    return time, np.maximum(value, 0)


def test_samples_fall_before_each_edge():
    print("each sample is taken just before its clock edge, the first after the release")
    time, value = staircase(20)
    samples = startup.cycle_samples(time, {"x": value})["x"]
    # The release is at 1 us, so the first edge after it is edge 2, where the staircase still reads 2.
    assert samples[0] == pytest.approx(2)
    assert samples[1] == pytest.approx(3)


def test_short_run_fails():
    print("a run with too few cycles fails")
    time, value = staircase(5)
    with pytest.raises(MeasureError):
        startup.cycle_samples(time, {"x": value})


def decay(cycles, entry, level):
    """Samples that fall exponentially and reach 'level' at cycle 'entry'."""
    k = np.arange(cycles)
    return level * np.exp(-(k - entry) / 3.0)


def test_settled_cycle_uses_the_tight_band():
    print("the summing nodes enter their 5 mV band at cycle 12")
    sum_cm = decay(60, 12, 4.9e-3)
    # The same waveform is inside 10 mV from cycle 10 on, so a doubled tolerance reads 10.
    assert startup.settled_cycle(sum_cm, np.zeros(60), np.zeros(60)) == 12


def test_output_band_counts_too():
    print("the outputs enter their 10 mV band at cycle 20")
    out_cm = decay(60, 20, 9.9e-3)
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 20


def test_late_excursion_counts():
    print("an excursion after settling moves the count past it")
    sum_cm = np.zeros(60)
    sum_cm[30] = 20e-3
    assert startup.settled_cycle(sum_cm, np.zeros(60), np.zeros(60)) == 31


def test_unbounded_swing_is_not_settled():
    print("a railed differential output is not an operating point")
    out_dm = np.full(60, 1.2)
    assert startup.settled_cycle(np.zeros(60), np.zeros(60), out_dm) is None


def test_steady_ripple_is_the_operating_point():
    print("a common mode that alternates with the integrator state is settled once inside its band")
    out_cm = np.where(np.arange(60) % 2, 15e-3, -15e-3)
    out_cm[:9] += 45e-3
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 9
    # 9 mV past the band's edge is inside the 10 mV tolerance, 12 mV is not
    out_cm[20] = 24e-3
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 9
    out_cm[20] = 27e-3
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 21


def test_final_state_away_from_bias_fails():
    print("a run that ends far from vb fails")
    with pytest.raises(MeasureError):
        startup.settled_cycle(np.full(60, 0.3), np.zeros(60), np.zeros(60))
    with pytest.raises(MeasureError):
        startup.settled_cycle(np.zeros(60), np.full(60, -0.3), np.zeros(60))


# Release from the named rail

VDD = 1.8


def supply_ramp(time):
    return VDD * np.clip(time / startup.RELEASE, 0, 1)


@pytest.mark.parametrize("start, level, error", [
    (1, VDD - 0.02, 0.02), (1, VDD + 0.01, 0.01), (0, 0.02, 0.02), (0, -0.04, 0.04), (1, 0.0, VDD)])
def test_release_level(start, level, error):
    print(f"a common mode of {level} V at the release lies {error} V from rail {start}")
    time = np.linspace(0, 3e-6, 3001)
    sum_level = np.where(time < startup.RELEASE + 2e-9, start * supply_ramp(time) + (level - start * VDD), 0.9)
    read_level, read_error = startup.release_level(time, sum_level, supply_ramp(time), start)
    assert read_level == pytest.approx(level, abs=1e-9)
    assert read_error == pytest.approx(error, abs=1e-9)


def test_release_level_is_read_at_the_release():
    print("the nodes' level before the ramp ends or after the release does not count")
    time = np.linspace(0, 3e-6, 3001)
    # 0.5 V below the ramping supply at half the ramp, on the rail at the release, 0.9 V soon after
    sum_level = supply_ramp(time) - 0.5 * np.clip(1 - time / startup.RELEASE, 0, 1)
    sum_level[time > startup.RELEASE + 2e-9] = 0.9
    assert startup.release_level(time, sum_level, supply_ramp(time), 1)[1] == pytest.approx(0, abs=1e-9)
    assert startup.release_level(time, sum_level, supply_ramp(time), 0)[1] == pytest.approx(VDD, abs=1e-9)


@pytest.mark.parametrize("start", [0, 1])
def test_release_bound(start):
    print(f"49 mV from rail {start} at the release passes, 51 mV fails")
    startup.check_release(start * VDD - 0.049, 0.049, start)
    with pytest.raises(MeasureError, match="51.0 mV"):
        startup.check_release(start * VDD + 0.051, 0.051, start)


def test_deck_releases_at_the_end_of_the_ramp():
    print("the deck's supply ramp and release end where the script reads them")
    text = (Path(__file__).resolve().parents[1] / "benches" / "startup.sp").read_text()
    ramp = re.search(r"(?m)^vsup vdd 0 pwl\(0 0 (\S+) \{vdd\}\)", text)
    release = re.search(r"(?m)^vrelease release 0 pwl\(0 1 (\S+) 1 (\S+) 0\)", text)
    assert ramp and release
    seconds = [float(value.replace("u", "e-6")) for value in (ramp.group(1), *release.groups())]
    assert seconds[0] == pytest.approx(startup.RELEASE)
    assert seconds[1] == pytest.approx(startup.RELEASE)
    assert startup.RELEASE < seconds[2] < startup.RELEASE + startup.SAMPLE_BEFORE_EDGE
    assert ".ic" not in text


@pytest.mark.parametrize("text, start", [("0", 0), ("1", 1), ("1.0", 1), (" 0 ", 0)])
def test_read_start(text, start):
    print(f"SIGNOFF_START={text!r} names rail {start}")
    assert startup.read_start({"SIGNOFF_START": text}) == start


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_START": ""}, {"SIGNOFF_START": "0.5"},
                                     {"SIGNOFF_START": "2"}, {"SIGNOFF_START": "vdd"}])
def test_unnamed_rail_fails(environ):
    print(f"{environ} names no rail")
    with pytest.raises(MeasureError):
        startup.read_start(environ)


@pytest.mark.parametrize("deck, start", [(".param vdd=1.8 vcm=0.9 start=0\n", 0),
                                         (".param vdd=1.98\n.param vdd=1.8 vcm=0.9 start=1\n", 1),
                                         (".param start=1\n.param vcm=0.6 start=0\n", 0)])
def test_start_from_deck(deck, start):
    print(f"a mismatch sample's deck names rail {start}")
    assert startup.read_start({}, deck) == start


def test_environment_named_rail_comes_first():
    print("SIGNOFF_START=1 over a deck default of 0")
    assert startup.read_start({"SIGNOFF_START": "1"}, ".param start=0\n") == 1


@pytest.mark.parametrize("deck", ["", ".param vdd=1.8 vcm=0.9\n", ".param start=half\n", ".param start=2\n"])
def test_deck_without_rail_fails(deck):
    print(f"deck {deck!r} names no rail")
    with pytest.raises(MeasureError):
        startup.read_start({}, deck)


# Whole script on a written run

def write_run(path, start, entry, offset=3e-3, node=None):
    """A run that is released offset volts off rail start and whose summing nodes enter their band at cycle entry.

    The common-mode sense node sits 4 mV above vref, or follows node(time) in volts.
    """
    time = np.arange(0, 41e-6, 5e-9)
    cycles = (time - startup.FIRST_EDGE - startup.RELEASE) / startup.PERIOD
    sum_cm = np.where(cycles < entry - 1, 30e-3, 0.0)
    sum_level = np.where(time < startup.RELEASE + 2e-9, start * supply_ramp(time) + offset, 0.5)
    cm_node = np.full_like(time, 4e-3) if node is None else node(time)
    columns = [sum_cm, np.zeros_like(time), np.zeros_like(time), sum_level, supply_ramp(time), cm_node]
    header = " ".join(f"time {name}" for name in startup.VECTORS)
    rows = np.column_stack([column for values in columns for column in (time, values)])
    with open(path, "w") as output:
        output.write(header + "\n")
        np.savetxt(output, rows, fmt="% .9e")


@pytest.mark.parametrize("start", [0, 1])
def test_script_prints_release_and_cycles(tmp_path, monkeypatch, capsys, start):
    print(f"a run from rail {start} reads 3 mV at the release and 12 cycles")
    write_run(tmp_path / "startup.txt", start, 12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_START", str(start))
    assert startup.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines[0] == f"release_cm_v = {start * VDD + 0.003:.4f}"
    assert lines[1] == "release_cm_error_mv = 3"
    assert lines[2] == "cycles = 12"
    assert lines[-1] == "cm_node_mv = 4"


def test_sense_node_read_over_the_final_cycles(tmp_path, monkeypatch, capsys):
    print("the sense node counts over the final cycles only, and fails at 1e15 V there")
    early = lambda time: np.where(time < 10e-6, 0.5, -0.012)
    write_run(tmp_path / "startup.txt", 0, 12, node=early)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_START", "0")
    assert startup.main() == 0
    assert capsys.readouterr().out.splitlines()[-1] == "cm_node_mv = -12"
    write_run(tmp_path / "startup.txt", 0, 12, node=lambda time: np.where(time > 40e-6, 1.41e15, 0.0))
    assert startup.main() == 1
    assert "false operating point" in capsys.readouterr().err


def test_script_fails_off_the_rail(tmp_path, monkeypatch, capsys):
    print("a run that is released 60 mV off its rail fails")
    write_run(tmp_path / "startup.txt", 1, 12, offset=0.06)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_START", "1")
    assert startup.main() == 1
    assert "60.0 mV from the supply" in capsys.readouterr().err


def test_script_needs_the_rail(tmp_path, monkeypatch, capsys):
    print("a run without its rail fails")
    write_run(tmp_path / "startup.txt", 1, 12)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_START", raising=False)
    assert startup.main() == 1
    assert "SIGNOFF_START" in capsys.readouterr().err


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    print("a missing data file makes the script fail")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_START", "0")
    assert startup.main() == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_data_fails(tmp_path, monkeypatch, capsys):
    print("a garbled data file makes the script fail")
    write_run(tmp_path / "startup.txt", 0, 12)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "z", 1)
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_START", "0")
    assert startup.main() == 1
    assert "non-numeric" in capsys.readouterr().err


def test_old_data_fails(tmp_path, monkeypatch, capsys):
    print("a data file without the release vectors makes the script fail")
    (tmp_path / "startup.txt").write_text(" time sum_cm time out_cm time out_dm\n0 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_START", "1")
    assert startup.main() == 1
    assert "header" in capsys.readouterr().err
