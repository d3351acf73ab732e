"""Command bench tests, without a circuit."""

import json
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dsm import calibration_bench, deck, modulator_bench
from dsm.deck import BenchError, edge
from dsm.measure import FULL_SCALE_V, MeasureError, drift_fit, read_wrdata, sample_at

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
VDD = 1.8


# Project and environment

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "spice").mkdir(parents=True)
    for name in ("integrator", "modulator"):
        (root / "spice" / f"{name}.spice").write_text(f"* {name} stand-in\n")
    for name in ("model", "rtl"):
        shutil.copytree(ROOT / name, root / name)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist = tmp_path / "leaves.spice"
    netlist.write_text("* leaves\n")
    environ = {
        "SIGNOFF_DIR": str(run_dir), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8",
        "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_VCM": "0.9", "SIGNOFF_XIN": "0.5",
    }
    return root, environ


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in on PATH that copies FAKE_NGSPICE_DATA to the deck's wrdata file."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import os, shutil, sys
deck = sys.argv[-1]
if sys.argv[1:] != ["-b", deck]:
    sys.exit(2)
lines = open(deck).read().splitlines()
print("Circuit: " + lines[0])
print(os.environ.get("FAKE_NGSPICE_LOG", ""))
source = os.environ.get("FAKE_NGSPICE_DATA")
if source:
    names = [line.split()[1] for line in lines if line.startswith("wrdata ")]
    shutil.copy(source, names[0])
    node = source[:-len(".dat")] + "_cm_node.dat"
    for name in names[1:]:
        if name.endswith("_cm_node.dat") and os.path.isfile(node):
            shutil.copy(node, name)
sys.exit(int(os.environ.get("FAKE_NGSPICE_EXIT", "0")))
""")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name in ("FAKE_NGSPICE_DATA", "FAKE_NGSPICE_LOG", "FAKE_NGSPICE_EXIT"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# Deck reading

def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def element(text, name):
    found = [line for line in statements(text) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


def source_wave(text, name):
    """(time, volts) breakpoints of a DC or PWL voltage source."""
    line = element(text, name).replace("{vdd}", str(VDD))
    match = re.search(r"PWL\(([^)]*)\)", line)
    if not match:
        return np.array([0.0]), np.array([float(line.split()[3])])
    values = [float(token) for token in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def level_at(text, name, instant):
    time, volts = source_wave(text, name)
    return float(np.interp(instant, time, volts))


def instance_ports(text, name, cell):
    tokens = element(text, name).split()
    assert tokens[-1] == cell
    return tokens[1:-1]


def middle(cycle):
    return edge(cycle) + deck.CLOCK_PERIOD / 2


def common_deck_checks(text, root, environ, circuits, options=()):
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert lines[-1] == ".end"
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    assert includes == [environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]] + [
        str(root / "spice" / name) for name in circuits]
    assert all(Path(path).is_absolute() for path in includes)
    assert [line for line in lines if line.lower().startswith(".option")] == [
        ".options noopiter"] + [f".options {option}" for option in options]

    # sources
    assert element(text, "Vvdd") == "Vvdd vdd 0 {vdd}"
    assert element(text, "Vvref") == "Vvref vref_drive 0 0.9"
    assert element(text, "Rvref") == "Rvref vref_drive vref 10"
    assert element(text, "Ibias") == "Ibias bias_supply ibias 10u"
    assert element(text, "Rbias") == "Rbias bias_supply ibias 5meg"
    assert element(text, "Cbias") == "Cbias ibias 0 0.2p"
    assert element(text, "Vclk") == \
        "Vclk clk_drive 0 PULSE(0 {vdd} 2.5e-07 1e-09 1e-09 2.49e-07 5e-07)"
    for net in ["clk", "rst", "short"] + [f"trim{bit}" for bit in range(6)]:
        assert element(text, f"R{net}") == f"R{net} {net}_drive {net} 1k"
    for net in ("vin_p", "vin_n"):
        assert element(text, f"Rin{net[-1]}") == f"Rin{net[-1]} {net}_drive {net} 100"


def tran_stop(text, cap_ns=5):
    tokens = element(text, ".tran").split()
    assert float(tokens[4].rstrip("n")) <= cap_ns
    return float(tokens[2])


# Modulator deck

def modulator_deck(root, environ):
    settings = modulator_bench.read_settings(environ)
    circuits = deck.project_files(root, modulator_bench.CIRCUITS)
    return modulator_bench.write_deck(settings, circuits).read_text()


def test_modulator_deck(project):
    root, environ = project
    text = modulator_deck(root, environ)
    common_deck_checks(text, root, environ, ["integrator.spice", "modulator.spice"], ["klu"])

    ports = instance_ports(text, "xmodulator", "modulator")
    assert ports == ["vdd", "0", "vin_p", "vin_n", "vref", "ibias", "clk", "trim5", "trim4",
                     "trim3", "trim2", "trim1", "trim0", "short", "rst", "bs"]
    assert element(text, "XCbs").split()[1:3] == ["bs", "0"]

    # input at +0.5 of full scale about 0.9 V
    assert level_at(text, "Vinp", 0) == pytest.approx(0.9 + 0.25 * FULL_SCALE_V)
    assert level_at(text, "Vinn", 0) == pytest.approx(0.9 - 0.25 * FULL_SCALE_V)

    # code 32, short low, reset for two cycles
    levels = [level_at(text, f"Vtrim{bit}", middle(5)) for bit in range(5, -1, -1)]
    assert levels == [VDD, 0, 0, 0, 0, 0]
    assert level_at(text, "Vshort", middle(5)) == 0
    assert [level_at(text, "Vrst", middle(cycle)) for cycle in range(4)] == [VDD, VDD, 0, 0]
    assert level_at(text, "Vrst", 1.0) == 0

    assert tran_stop(text, cap_ns=20) >= edge(416) + 10e-9
    vectors = " ".join(modulator_bench.VECTORS)
    node = "v(xmodulator.xintegrator.xcore.xopamp_vcms)"
    assert element(text, "save") == f"save {vectors} {node}"
    assert [line for line in statements(text) if line.startswith("wrdata ")] == [
        "wrdata modulator.dat " + vectors, "wrdata modulator_cm_node.dat cm_node"]
    assert element(text, "let") == f"let cm_node = {node} - v(vref)"
    assert element(text, "bhold_cm") == \
        "bhold_cm hold_cm 0 v = 0.5*(v(xmodulator.out_p) + v(xmodulator.out_n))"
    assert element(text, "bhold_sum") == "bhold_sum hold_sum 0 v = v(xmodulator.xintegrator.vb)"
    assert element(text, "shold_cm").split()[1:3] == ["hold_cm", "xmodulator.xintegrator.xcore.xopamp_vcms"]
    assert element(text, "shold_n").split()[1:3] == ["hold_sum", "xmodulator.xintegrator.sum_n"]

    # the hold opens before the first clock edge
    assert element(text, "vrelease") == "vrelease release 0 pwl(0 1 1e-07 1 1.01e-07 0)"
    assert deck.HOLD_RELEASE + deck.EDGE_TIME < deck.CLOCK_DELAY


def test_modulator_deck_negative_input(project):
    root, environ = project
    environ["SIGNOFF_XIN"] = "-0.5"
    environ["SIGNOFF_VCM"] = "1.2"
    text = modulator_deck(root, environ)
    assert level_at(text, "Vinp", 0) == pytest.approx(1.2 - 0.225)
    assert level_at(text, "Vinn", 0) == pytest.approx(1.2 + 0.225)


# Calibration deck

def calibration_deck(root, environ):
    settings = calibration_bench.read_settings(environ)
    circuits = deck.project_files(root, calibration_bench.CIRCUITS)
    return calibration_bench.write_deck(settings, circuits).read_text()


CODES = [32, 32, 31, 0, 63, 1, 2, 4, 8, 16]
SHORTS = [0, 1, 1, 1, 1, 1, 1, 1, 1, 1]
CYCLES = 32
HELD_READ = 90e-9
RESET_START = 110e-9
RESET_STOP = 160e-9
START_READ = 230e-9


def segment_of(cycle):
    """Segment and position of a cycle after the lead-in, 2 cycles a segment."""
    return divmod(cycle - 12, 2)


def expected_plan():
    """12 lead-in cycles in reset, then the segments, each cleared in its first phase 1."""
    plan = {"rst": [], "cleared": [], "measured": []}
    for cycle in range(CYCLES):
        plan["rst"].append(int(cycle < 12))
        plan["cleared"].append(int(cycle <= 12 or segment_of(cycle)[1] == 0))
        if cycle >= 12:
            segment, position = segment_of(cycle)
            plan["measured"].append((cycle, segment, CODES[segment], SHORTS[segment], position))
    return plan


def test_calibration_deck(project):
    root, environ = project
    text = calibration_deck(root, environ)
    common_deck_checks(text, root, environ, ["integrator.spice"],
                       ["reltol=3e-4", "trtol=14", "klu"])

    clock_ports = instance_ports(text, "xclockgen", "clockgen")
    integrator_ports = instance_ports(text, "xintegrator", "integrator")
    dac_ports = instance_ports(text, "xdac", "dac")
    assert len(clock_ports) == 15 and len(integrator_ports) == 27 and len(dac_ports) == 10
    assert integrator_ports[:10] == ["vdd", "0", "ibias", "vref", "vin_p", "vin_n", "out_p",
                                     "out_n", "cd_bot_p", "cd_bot_n"]
    assert dac_ports[3:6] == ["bit", "cd_bot_p", "cd_bot_n"]
    assert not [line for line in statements(text) if line.split()[-1:] == ["comparator"]]
    assert level_at(text, "Vinp", 0) == level_at(text, "Vinn", 0) == pytest.approx(0.9)

    # reset for whole cycles in the lead-in, then within the phase 1 that starts each segment
    plan = expected_plan()
    rst = [round(level_at(text, "Vrst", middle(cycle)) / VDD) for cycle in range(CYCLES)]
    assert rst == plan["rst"]
    cleared = [round(level_at(text, "Vrst", edge(cycle) + 135e-9) / VDD) for cycle in range(CYCLES)]
    assert cleared == plan["cleared"]
    for cycle in range(14, CYCLES, 2):
        for instant in (HELD_READ, START_READ):
            assert level_at(text, "Vrst", edge(cycle) + instant) == 0

    # mode, code and bit per cycle
    assert len(plan["measured"]) == 20
    for cycle, segment, code, short, bit in plan["measured"]:
        bits = [round(level_at(text, f"Vtrim{index}", middle(cycle)) / VDD)
                for index in range(5, -1, -1)]
        assert int("".join(map(str, bits)), 2) == code, f"cycle {cycle}"
        assert round(level_at(text, "Vshort", middle(cycle)) / VDD) == short
        assert round(level_at(text, "Vbit", middle(cycle)) / VDD) == bit
    # 50 ns moved no figure of an extracted slow_cold sample by more than 0.004 mV against 20 ns
    assert tran_stop(text, cap_ns=50) >= edge(CYCLES) + HELD_READ + 10e-9


def test_calibration_changes_only_in_reset(project):
    root, environ = project
    text = calibration_deck(root, environ)
    changes = set()
    for name in ["Vshort"] + [f"Vtrim{bit}" for bit in range(6)]:
        changes.update(source_wave(text, name)[0][1:])

    # one change of mode and eight of code, each an edge of two breakpoints
    assert len(changes) == 2 * 9
    for instant in changes:
        for later in (deck.EDGE_TIME, 10e-9, 40e-9):
            assert level_at(text, "Vrst", instant + later) == pytest.approx(VDD)

    # the bit rests through the lead-in, then moves 20 ns after each rising edge
    bit_times = source_wave(text, "Vbit")[0][1::2]
    assert len(bit_times) == CYCLES - 12
    assert np.allclose((bit_times - deck.CLOCK_DELAY) % deck.CLOCK_PERIOD, 20e-9)


# Environment

COMMON_VARIABLES = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                    "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VCM"]


@pytest.mark.parametrize("bench, name", [
    *[(modulator_bench, name) for name in COMMON_VARIABLES + ["SIGNOFF_XIN"]],
    *[(calibration_bench, name) for name in COMMON_VARIABLES],
])
def test_missing_variable(project, capsys, bench, name):
    root, environ = project
    del environ[name]
    assert bench.main(environ, root) == 1
    assert f"{name} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_XIN", "half", "not a number"),
    ("SIGNOFF_XIN", "nan", "not finite"),
    ("SIGNOFF_XIN", "1.5", "outside"),
    ("SIGNOFF_VDD", "1,8", "not a number"),
    ("SIGNOFF_VCM", "-0.1", "outside"),
    ("SIGNOFF_HEADER", "/nonexistent/header.spice", "not a file"),
    ("SIGNOFF_DIR", "/nonexistent/run", "not a folder"),
])
def test_garbled_variable(project, name, value, message):
    root, environ = project
    environ[name] = value
    with pytest.raises(BenchError, match=message):
        modulator_bench.read_settings(environ)


@pytest.mark.parametrize("bench", [modulator_bench, calibration_bench])
def test_missing_circuit(project, capsys, bench):
    root, environ = project
    (root / "spice" / "integrator.spice").unlink()
    assert bench.main(environ, root) == 1
    assert "missing circuit file" in capsys.readouterr().err


@pytest.mark.parametrize("module", ["dsm.modulator_bench", "dsm.calibration_bench"])
def test_module_without_environment(module):
    environ = {key: value for key, value in os.environ.items()
               if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environ,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_" in result.stderr
    assert " = " not in result.stdout


# Synthetic waveforms

def clock_points(cycles):
    time, volts = [0.0], [0.0]
    for cycle in range(cycles + 1):
        start = edge(cycle)
        high = start + deck.CLOCK_PERIOD / 2
        time += [start, start + deck.EDGE_TIME, high, high + deck.EDGE_TIME]
        volts += [0.0, VDD, VDD, 0.0]
    return time, volts


def cycle_points(values, delay, transition=1e-9):
    """Breakpoints of a signal that moves to values[k] at edge(k) + delay."""
    time, volts = [0.0], [values[0]]
    for cycle in range(1, len(values)):
        start = edge(cycle) + delay
        time += [start, start + transition]
        volts += [values[cycle - 1], values[cycle]]
    return time, volts


def step_points(levels):
    """Breakpoints of [(time, value), ...] with 1 ps steps."""
    time, volts = [0.0], [levels[0][1]]
    for (_, before), (instant, after) in zip(levels, levels[1:]):
        time += [instant, instant + 1e-12]
        volts += [before, after]
    return time, volts


def write_wrdata(path, signals, stop):
    """Write signals {name: (time, volts)} as ngspice wrdata pairs on one time grid."""
    grid = sorted({0.0, stop, *[t for time, _ in signals.values() for t in time if t <= stop]})
    grid = np.array(grid)
    columns = []
    for time, volts in signals.values():
        columns += [grid, np.interp(grid, np.append(time, stop + 1), np.append(volts, volts[-1]))]
    header = "".join(f" {name:<15} " for pair in signals for name in ("time", pair))
    rows = np.column_stack(columns)
    with open(path, "w") as output:
        output.write(header + "\n")
        np.savetxt(output, rows, fmt="% .8e")
    write_node(path, stop)
    return path


def write_node(path, stop, level=4e-3):
    """The common-mode sense node file beside a data file, level volts from vref throughout."""
    node = Path(path).with_name(Path(path).stem + "_cm_node.dat")
    rows = "".join(f" {instant:.6e} {level}\n" for instant in np.linspace(0, stop, 1001))
    node.write_text(" time cm_node\n" + rows)


def window_bits(ones):
    """128 bits with the given number of ones, spread out.

    For 84 to 120 ones the first bit is 0 and the last is 1, so a window read one cycle
    early or late counts differently.
    """
    return [int((position * 37 + 120) % 128 < ones) for position in range(128)]


# A leaky, low-gain integrator keeps the synthetic output inside the swing whatever the bits
OUTPUT_GAIN = 0.05
OUTPUT_LEAK = 0.2
OUTPUT_OFFSET_V = 2e-3


def integrator_outputs(bits, differential):
    """Settled output at each edge, driven by the bit decided at the edge before."""
    outputs = [0.0]
    for bit in bits:
        outputs.append((1 - OUTPUT_LEAK) * outputs[-1]
                       + OUTPUT_GAIN * (differential + OUTPUT_OFFSET_V - FULL_SCALE_V * (2 * bit - 1)))
    return outputs


def modulator_data(path, counts, vdd=VDD, break_cycle=None, xin=0.5):
    cycles = modulator_bench.CYCLES
    stop = edge(cycles) + 2 * deck.LOGIC_DELAY
    bits = [0] * modulator_bench.LEAD_IN
    for count in counts:
        bits += window_bits(count)
    bs = [bit * vdd for bit in bits]
    if break_cycle is not None:
        bs[break_cycle] = vdd / 2

    # each output settles late in the phase 2 before its edge
    outputs = integrator_outputs(bits, xin * FULL_SCALE_V)[1:]
    signals = {
        "v(clk)": clock_points(cycles),
        "v(bs)": cycle_points(bs, 5e-9),
        "v(xmodulator.out_p)": cycle_points([0.9 + value / 2 for value in outputs], 400e-9),
        "v(xmodulator.out_n)": cycle_points([0.9 - value / 2 for value in outputs], 400e-9),
        "v(vref)": step_points([(0, 0.9)]),
        "v(vdd)": step_points([(0, vdd)]),
        "i(vvdd)": step_points([(0, -1e-3), (edge(31) + 100e-9, -100e-6),
                                (edge(cycles) + 10e-9, -5e-3)]),
        "v(vref_drive)": step_points([(0, 0.9)]),
        "i(vvref)": step_points([(0, -12e-6)]),
        "v(bias_supply)": step_points([(0, vdd)]),
        "i(vbias)": step_points([(0, -10e-6)]),
    }
    assert list(signals) == modulator_bench.VECTORS
    return write_wrdata(path, signals, stop)


# Offsets at each segment's code from unequal bit weights, so that a weight taken from the
# wrong segment or with the wrong sign shows
WEIGHTS_MV = [0.9, 1.8, 3.5, 7.1, 14.6, 28.3]
OFFSET_SHORT_MV = 4.1
CODE_ZERO_MV = OFFSET_SHORT_MV - WEIGHTS_MV[5]


def code_offset(code):
    return CODE_ZERO_MV + sum(weight for bit, weight in enumerate(WEIGHTS_MV) if code >> bit & 1)


SEGMENT_OFFSETS_MV = [5.3] + [code_offset(code) for code in CODES[1:]]


# Levels of the synthetic integrator: a stray output while reset, a residue left by it, the
# op-amp's own input offset, the extra input difference while the output common mode recovers
# from a reset, and the bit's feedthrough and settling tail that only the strobe sees
STRAY_V = 0.3
RESIDUE_V = 4e-3
PAIR_OFFSET_V = 1.5e-3
RECOVERY_V = 0.8e-3
BIT_SIGN_V = 2e-3


def held_points(events, transition=1e-9):
    """Breakpoints of a level that moves to each event's value over one transition."""
    time, volts = [0.0], [events[0][1]]
    for instant, value in events[1:]:
        time += [instant, instant + transition]
        volts += [volts[-1], value]
    return time, volts


def calibration_data(path, offsets_mv=SEGMENT_OFFSETS_MV, invert_bit=False, gain=0.5,
                     bit_sign=BIT_SIGN_V):
    """Integrator with a known drift a segment, read across Cint and at its output."""
    cycles = calibration_bench.CYCLES
    stop = edge(cycles) + HELD_READ + 2 * deck.LOGIC_DELAY
    bits = [1 if cycle < 12 else segment_of(cycle)[1] for cycle in range(cycles)]

    # Cint's voltage and the summing-node difference, event by event
    charge, across, summing = RESIDUE_V, [(0.0, STRAY_V)], [(0.0, 0.0)]

    def clear(start):
        across.append((start + RESET_START + 2e-9, STRAY_V - PAIR_OFFSET_V))
        summing.append((start + RESET_START + 2e-9, 0.0))
        across.append((start + RESET_STOP + 2e-9, RESIDUE_V))
        summing.append((start + RESET_STOP + 2e-9, PAIR_OFFSET_V + RECOVERY_V))

    clear(edge(12))
    for cycle in range(12, cycles):
        segment = segment_of(cycle)[0]
        sign = 2 * bits[cycle] - 1
        charge += gain * (offsets_mv[segment] / 1e3 - FULL_SCALE_V * sign)
        across.append((edge(cycle) + 300e-9, charge + bit_sign * sign))
        summing.append((edge(cycle) + 300e-9, PAIR_OFFSET_V))
        across.append((edge(cycle + 1) + 40e-9, charge))
        if cycle + 1 < cycles and segment_of(cycle + 1)[1] == 0:
            clear(edge(cycle + 1))
            charge = RESIDUE_V

    sum_time, sum_volts = held_points(summing)
    out_time, out_volts = held_points(across)
    out_volts = np.array(out_volts) + np.interp(out_time, sum_time, sum_volts)
    if invert_bit:
        bits = [1 - bit for bit in bits]
    signals = {
        "v(clk)": clock_points(cycles),
        "v(bit)": cycle_points([bit * VDD for bit in bits], 20e-9),
        "v(out_p)": (out_time, 0.9 + out_volts / 2),
        "v(out_n)": (out_time, 0.9 - out_volts / 2),
        "v(xintegrator.sum_p)": (sum_time, 0.6 + np.array(sum_volts) / 2),
        "v(xintegrator.sum_n)": (sum_time, 0.6 - np.array(sum_volts) / 2),
        "v(vdd)": step_points([(0, VDD)]),
    }
    assert list(signals) == calibration_bench.VECTORS
    return write_wrdata(path, signals, stop)


# Modulator analysis

def test_modulator_analysis_reads_the_sense_node(tmp_path):
    print("the modulator bench reads the sense node over its windows and fails at 1.41e15 V")
    path = modulator_data(tmp_path / "modulator.dat", [96, 96, 96])
    assert modulator_bench.analyse(path, VDD, 0.5)["cm_node_mv"] == pytest.approx(4.0)
    write_node(path, edge(modulator_bench.CYCLES) + 1e-6, level=1.41e15)
    with pytest.raises(MeasureError, match="false operating point"):
        modulator_bench.analyse(path, VDD, 0.5)
    (tmp_path / "modulator_cm_node.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        modulator_bench.analyse(path, VDD, 0.5)


@pytest.mark.parametrize("counts", [[99, 92, 97], [92, 97, 99]])
def test_modulator_analysis(tmp_path, counts):
    path = modulator_data(tmp_path / "modulator.dat", counts)
    figures = modulator_bench.analyse(path, VDD, 0.5)
    assert figures["counts"] == counts
    assert figures["window_error"] == 4
    assert figures["ones"] == 288
    assert figures["density"] == pytest.approx(288 / 384)
    assert figures["power_mw"] == pytest.approx(1.8 * 0.1 + 0.9 * 0.012 + 1.8 * 0.01, rel=1e-6)
    assert list(figures["decisions"][modulator_bench.LEAD_IN:][:128]) == window_bits(counts[0])
    assert figures["out_cm_error_v"] == pytest.approx(0.0, abs=1e-6)


def test_modulator_analysis_rejects(tmp_path):
    path = modulator_data(tmp_path / "modulator.dat", [96, 96, 96], break_cycle=100)
    with pytest.raises(MeasureError, match="ambiguous"):
        modulator_bench.analyse(path, VDD, 0)
    path = modulator_data(tmp_path / "low.dat", [96, 96, 96])
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        modulator_bench.analyse(path, 1.62, 0)


@pytest.mark.parametrize("setting, value, message", [
    ("FAKE_NGSPICE_LOG", "Error: unknown subckt: xmodulator", "unknown subckt"),
    ("FAKE_NGSPICE_LOG", "tran simulation(s) aborted", "aborted"),
    ("FAKE_NGSPICE_EXIT", "1", "exited with 1"),
    (None, None, "no data"),
])
def test_modulator_run_fails(project, fake_ngspice, capsys, setting, value, message):
    root, environ = project
    data = modulator_data(Path(environ["SIGNOFF_DIR"]).parent / "source.dat", [96, 96, 96])
    if setting:
        fake_ngspice.setenv("FAKE_NGSPICE_DATA", str(data))
        fake_ngspice.setenv(setting, value)
    assert modulator_bench.main(environ, root) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert output.out == ""


# Calibration analysis

def test_calibration_analysis(tmp_path):
    figures = calibration_bench.analyse(calibration_data(tmp_path / "calibration.dat"), VDD)
    assert figures["segments"] == pytest.approx(SEGMENT_OFFSETS_MV, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(5.3, abs=1e-6)
    assert figures["offset_short_mv"] == pytest.approx(4.1, abs=1e-6)
    assert figures["trim_low_mv"] == pytest.approx(-28.3, abs=1e-6)
    assert figures["trim_high_mv"] == pytest.approx(sum(WEIGHTS_MV) - 28.3, abs=1e-6)
    assert figures["mid_step_mv"] == pytest.approx(28.3 - sum(WEIGHTS_MV[:5]), abs=1e-6)
    for bit, weight in enumerate(WEIGHTS_MV):
        assert figures[f"weight{bit}_mv"] == pytest.approx(weight, abs=1e-6)
    assert figures["carry_step_max_mv"] == pytest.approx(14.6 - 13.3, abs=1e-6)
    assert figures["integrator_gain"] == pytest.approx(0.5, abs=1e-9)


def test_calibration_gain_is_measured(tmp_path):
    print("a smaller integrator gain reads as such and leaves the input-referred figures")
    figures = calibration_bench.analyse(
        calibration_data(tmp_path / "calibration.dat", gain=0.25), VDD)
    assert figures["integrator_gain"] == pytest.approx(0.25, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(5.3, abs=1e-6)
    assert figures["mid_step_mv"] == pytest.approx(28.3 - sum(WEIGHTS_MV[:5]), abs=1e-6)


@pytest.mark.parametrize("bit_sign", [2e-3, -2e-3])
def test_calibration_gain_free_of_bit_sign_term(tmp_path, bit_sign):
    print(f"a {bit_sign * 1e3:+.0f} mV term in step with the bit at the strobe leaves the gain")
    path = calibration_data(tmp_path / "calibration.dat", bit_sign=bit_sign)
    figures = calibration_bench.analyse(path, VDD)
    assert figures["integrator_gain"] == pytest.approx(0.5, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(5.3, abs=1e-6)
    assert figures["trim_high_mv"] == pytest.approx(sum(WEIGHTS_MV) - 28.3, abs=1e-6)

    # the same drift fit on the strobe reads takes the term into the DAC step
    vectors = read_wrdata(path, calibration_bench.VECTORS)
    cycles = np.array(calibration_bench.segment_cycles(0))
    instants = np.concatenate(([edge(12) + START_READ], edge(cycles + 1) - 5e-9))
    strobe = (sample_at(*vectors["v(out_p)"], instants) - sample_at(*vectors["v(out_n)"], instants)
              - (sample_at(*vectors["v(xintegrator.sum_p)"], instants)
                 - sample_at(*vectors["v(xintegrator.sum_n)"], instants)))
    _, gain = drift_fit(strobe, [0, 1])
    assert abs(gain / 0.5 - 1) > 0.005


@pytest.mark.parametrize("weights, worst", [
    ([0.9, 1.8, 3.5, 7.1, 14.6, 28.3], 1.3),
    ([0.9, 1.0, 1.1, 3.4, 6.8, 13.5], -0.8),
    ([0.9, 2.8, 3.5, 7.1, 14.2, 28.3], 1.9),
])
def test_largest_carry_step(weights, worst):
    print(f"the carry step furthest from zero is taken, here {worst} mV")
    offsets = [0.0] * len(calibration_bench.SEGMENTS)
    zero = calibration_bench.SEGMENTS.index((1, 0))
    for bit, weight in enumerate(weights):
        offsets[calibration_bench.SEGMENTS.index((1, 1 << bit))] = weight
    figures = calibration_bench.bit_weights(offsets)
    assert offsets[zero] == 0
    assert figures["carry_step_max_mv"] == pytest.approx(worst, abs=1e-9)


def test_calibration_analysis_rejects_bit(tmp_path):
    path = calibration_data(tmp_path / "calibration.dat", invert_bit=True)
    with pytest.raises(MeasureError, match="off its plan"):
        calibration_bench.analyse(path, VDD)


def test_calibration_run(project, fake_ngspice, capsys):
    root, environ = project
    data = calibration_data(Path(environ["SIGNOFF_DIR"]).parent / "source.dat")
    fake_ngspice.setenv("FAKE_NGSPICE_DATA", str(data))

    # The noise deck's own reading is tested with the model bench; here its figure only passes on
    noise_calls = []

    def noise_run(bench, settings, root):
        noise_calls.append(bench)
        return 412e-6, "estimate from .noise (stand-in)"

    fake_ngspice.setattr("dsm.noise_estimate.run", noise_run)
    assert calibration_bench.main(environ, root) == 0
    assert noise_calls == ["calibration"]
    fit = json.loads((Path(environ["SIGNOFF_DIR"]) / "fit.json").read_text())
    print(f"model noise {fit['NOISE_RMS_V']}")
    assert fit["NOISE_RMS_V"]["value"] == pytest.approx(412e-6)
    lines = capsys.readouterr().out.splitlines()
    assert lines[:6] == [
        "offset_mv = 5.3000", "offset_short_mv = 4.1000", "trim_low_mv = -28.3000",
        "trim_high_mv = 27.9000", "mid_step_mv = 0.4000", "carry_step_max_mv = 1.3000"]
    assert lines[6:12] == [f"weight{bit}_mv = {weight:.4f}" for bit, weight in enumerate(WEIGHTS_MV)]
    assert lines[12:15] == ["integrator_gain = 0.50000", "gain_spread = 0.00000", "drift_cycles = 2"]
    assert lines[15] == "cm_node_mv = 4.00"

    # code 27 leaves 0.2 mV shorted, and its neighbours 0.7 mV and 1.0 mV
    assert lines[16:19] == ["residual_mv = 1.4000", "residual_short_mv = 0.2000", "final_code = 27"]
    assert re.fullmatch(r"calibration_cycles = \d+", lines[19])


# Shared pieces

@pytest.mark.parametrize("name, errors", [
    ("ngspice_failed.log", 2), ("ngspice_missing_cell.log", 1), ("ngspice_clean.log", 0)])
def test_simulation_errors(name, errors):
    assert len(deck.simulation_errors((CASES / name).read_text())) == errors


def test_misnamed_nodeset_is_an_error():
    text = ("Warning : Nodeset on non-existent node - xcore.nokit_vcms, ignored\n"
            "   Please check line .nodeset v(xcore.nokit_vcms)=0.9\n")
    print("a nodeset that names no node of the netlist fails the run")
    assert len(deck.simulation_errors(text)) == 1
    assert not deck.simulation_errors("Note: Starting dynamic gmin stepping\n")


def test_trim_bits():
    assert deck.trim_bits(32) == [1, 0, 0, 0, 0, 0]
    assert deck.trim_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(BenchError):
        deck.trim_bits(64)


def test_figure_lines():
    assert deck.figure_line("ones", np.int64(290)) == "ones = 290"
    assert deck.figure_line("density", 0.75, 5) == "density = 0.75000"
    assert deck.figure_line("offset_mv", -28.4) == "offset_mv = -28.4000"
    with pytest.raises(MeasureError):
        deck.figure_line("power_mw", float("nan"))


def test_logic_lines():
    source, resistor = deck.logic_lines("rst", [(0, 1), (1e-6, 0)])
    assert source == "Vrst rst_drive 0 PWL(0 {vdd} 1e-06 {vdd} 1.001e-06 0)"
    assert resistor == "Rrst rst_drive rst 1k"
    with pytest.raises(BenchError, match="time 0"):
        deck.logic_lines("rst", [(1e-9, 1)])
