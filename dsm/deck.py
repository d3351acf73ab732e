"""Deck writing and ngspice runs for the command benches."""

import math
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dsm import guard
from dsm.measure import MeasureError, read_wrdata

CLOCK_PERIOD = 500e-9
CLOCK_DELAY = 250e-9
EDGE_TIME = 1e-9
LOGIC_DELAY = 20e-9
LOGIC_RESISTANCE = "1k"
INPUT_RESISTANCE = "100"
VREF = 0.9
VREF_RESISTANCE = "10"
VREF_DECOUPLING = "10p"
BIAS_CURRENT = "10u"
# output resistance and capacitance of a current mirror in the chip's bias block
BIAS_RESISTANCE = "5meg"
BIAS_CAPACITANCE = "0.2p"
EDGE_TOLERANCE = 10e-9
# the op-amp's common-mode sense node, by its extracted core's flat name
SENSE_NODE = "xopamp_vcms"
# the bench's hold of the summing nodes and vcms opens here, before the first clock edge
HOLD_RELEASE = 100e-9


class BenchError(RuntimeError):
    pass


def log(bench, message):
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


# Environment

def env_text(environ, name):
    value = environ.get(name)
    if value is None or not value.strip():
        raise BenchError(f"{name} is not set")
    return value.strip()


def env_float(environ, name, low=None, high=None):
    text = env_text(environ, name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name}={text!r} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{name}={text!r} is not finite")
    if (low is not None and value < low) or (high is not None and value > high):
        raise BenchError(f"{name}={value} is outside {low} to {high}")
    return value


def env_file(environ, name):
    path = Path(env_text(environ, name)).resolve()
    if not path.is_file():
        raise BenchError(f"{name}={path} is not a file")
    return path


def env_dir(environ, name):
    path = Path(env_text(environ, name)).resolve()
    if not path.is_dir():
        raise BenchError(f"{name}={path} is not a folder")
    return path


@dataclass
class Settings:
    run_dir: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: str
    vcm: float
    xin: float = 0.0


def read_settings(environ, with_xin=False):
    """The run's settings from the sign-off tool's environment; a missing or garbled one raises."""
    vdd = env_float(environ, "SIGNOFF_VDD", 1.0, 2.5)
    return Settings(
        run_dir=env_dir(environ, "SIGNOFF_DIR"),
        header=env_file(environ, "SIGNOFF_HEADER"),
        netlist=env_file(environ, "SIGNOFF_NETLIST"),
        corner=env_text(environ, "SIGNOFF_CORNER"),
        vdd=vdd,
        temp=env_float(environ, "SIGNOFF_TEMP", -60, 200),
        seed=environ.get("SIGNOFF_SEED", "").strip(),
        vcm=env_float(environ, "SIGNOFF_VCM", 0, vdd),
        xin=env_float(environ, "SIGNOFF_XIN", -1, 1) if with_xin else 0.0,
    )


def project_files(root, names):
    paths = [Path(root).resolve() / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"missing circuit file {', '.join(missing)}")
    return paths


# Deck pieces

def edge(index):
    """Time of the clock's rising edge that starts cycle index (from 0)."""
    return CLOCK_DELAY + index * CLOCK_PERIOD


def number(value):
    return f"{value:.10g}"


def clock_lines():
    high = CLOCK_PERIOD / 2 - EDGE_TIME
    return [
        f"Vclk clk_drive 0 PULSE(0 {{vdd}} {number(CLOCK_DELAY)} {number(EDGE_TIME)} "
        f"{number(EDGE_TIME)} {number(high)} {number(CLOCK_PERIOD)})",
        f"Rclk clk_drive clk {LOGIC_RESISTANCE}",
    ]


def supply_lines():
    return [
        "Vvdd vdd 0 {vdd}",
        f"Vvref vref_drive 0 {number(VREF)}",
        f"Rvref vref_drive vref {VREF_RESISTANCE}",
        f"Cvref vref 0 {VREF_DECOUPLING}",
        # feed the bias current from a vdd-level supply, so that its power counts at vdd
        "Vbias bias_supply 0 {vdd}",
        f"Ibias bias_supply ibias {BIAS_CURRENT}",
        f"Rbias bias_supply ibias {BIAS_RESISTANCE}",
        f"Cbias ibias 0 {BIAS_CAPACITANCE}",
    ]


def input_lines(vin_p, vin_n):
    return [
        f"Vinp vin_p_drive 0 {number(vin_p)}",
        f"Rinp vin_p_drive vin_p {INPUT_RESISTANCE}",
        f"Vinn vin_n_drive 0 {number(vin_n)}",
        f"Rinn vin_n_drive vin_n {INPUT_RESISTANCE}",
    ]


def logic_lines(net, levels):
    """A logic source through 1 kOhm; levels is [(time, 0 or 1), ...] from time 0.

    Each change starts at its time and takes one edge time.
    """
    if not levels or levels[0][0] != 0:
        raise BenchError(f"logic levels of {net} must start at time 0")
    value = {0: "0", 1: "{vdd}"}
    points = [(0.0, value[levels[0][1]])]
    for (previous_instant, previous), (instant, level) in zip(levels, levels[1:]):
        if instant <= previous_instant + EDGE_TIME:
            raise BenchError(f"logic changes of {net} are too close at {instant:.4g} s")
        if level != previous:
            points.append((instant, value[previous]))
            points.append((instant + EDGE_TIME, value[level]))
    if len(points) == 1:
        source = f"V{net} {net}_drive 0 {value[levels[0][1]]}"
    else:
        pairs = [f"{number(instant)} {level}" for instant, level in points]
        rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
        source = f"V{net} {net}_drive 0 PWL(" + "\n+ ".join(rows) + ")"
    return [source, f"R{net} {net}_drive {net} {LOGIC_RESISTANCE}"]


def load_line(name, net, side_um):
    """A kit MIM capacitor from net to ground as a load estimate."""
    return f"X{name} {net} 0 sky130_fd_pr__cap_mim_m3_1 W={side_um} L={side_um} MF=1"


def trim_bits(code):
    if not 0 <= code <= 63:
        raise BenchError(f"trim code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(5, -1, -1)]


def driven_integrator_lines(load_side_um):
    """Clock generator, integrator and DAC driven by the bench's own bit, with the comparator's load."""
    lines = ["", "* Clock generator, integrator and DAC"]
    lines.append("xclockgen vdd 0 clk rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe "
                 "rst_i rstb clockgen")
    lines.append("xintegrator vdd 0 ibias vref vin_p vin_n out_p out_n cd_bot_p cd_bot_n "
                 "trim5 trim4 trim3 trim2 trim1 trim0 short rst_i rstb "
                 "ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db integrator")
    lines.append("xdac vdd 0 vref bit cd_bot_p cd_bot_n ph1d ph1db ph2d ph2db dac")

    # stand in for the comparator, which is left out
    lines += ["", "* Comparator load estimate"]
    for net in ("strobe", "out_p", "out_n"):
        lines.append(load_line(f"C{net}", net, load_side_um))
    return lines


def include_lines(paths):
    return [f".include {path}" for path in paths]


def node_file(data_name):
    """Data file of the common-mode sense node against vref, beside a transient's data."""
    return f"{Path(data_name).stem}_cm_node.dat"


def control_lines(data_name, vectors, stop, max_step, options=(), core="xintegrator.xcore",
                  outputs=("out_p", "out_n")):
    node = f"{core}.{SENSE_NODE}"
    integrator = core.rsplit(".", 1)[0]
    return ["* Operating point of the summing nodes and the common-mode sense, bench only",
            "* Neither the summing nodes' common mode nor vcms has a DC path that an operating point",
            "* can rely on. Switches hold the summing nodes at vb and vcms at the outputs' average,",
            "* where power-up leaves its capacitors empty, and open before the first clock edge, so",
            "* that nothing of the bench's stays connected in the transient.",
            f"bhold_sum hold_sum 0 v = v({integrator}.vb)",
            f"bhold_cm hold_cm 0 v = 0.5*(v({outputs[0]}) + v({outputs[1]}))",
            f"vrelease release 0 pwl(0 1 {number(HOLD_RELEASE)} 1 {number(HOLD_RELEASE + EDGE_TIME)} 0)",
            f"shold_p hold_sum {integrator}.sum_p release 0 hold_switch",
            f"shold_n hold_sum {integrator}.sum_n release 0 hold_switch",
            f"shold_cm hold_cm {node} release 0 hold_switch",
            ".model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15",
            "",
            "* Operating point by gmin stepping",
            ".options noopiter"] + [
        f".options {option}" for option in options] + [
        f".tran 1n {number(stop)} 0 {max_step}",
        "",
        ".control",
        "save " + " ".join(dict.fromkeys([*vectors, f"v({node})", "v(vref)"])),
        "run",
        "set wr_vecnames",
        f"wrdata {data_name} " + " ".join(vectors),
        f"let cm_node = v({node}) - v(vref)",
        f"wrdata {node_file(data_name)} cm_node",
        "quit",
        ".endc",
        "",
        ".end",
    ]


def cm_node_mv(run_dir, data_name, instants):
    """The common-mode sense node against vref at the instants a bench reads, in mV; past the
    guard fails."""
    time, value = read_wrdata(Path(run_dir) / node_file(data_name), ["cm_node"])["cm_node"]
    found = guard.sampled_error_mv(time, value, instants)
    guard.check({"cm_node_mv": found})
    return found


# ngspice

def simulation_errors(text):
    errors = []
    for line in text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if (lowered.startswith("error") or "timestep too small" in lowered
                or "simulation(s) aborted" in lowered or "on non-existent node" in lowered):
            errors.append(stripped)
    return errors


def run_ngspice(bench, run_dir, deck_name, data_name, log_name, timeout=3600,
                report_every=30):
    """Run ngspice -b on a deck in run_dir; returns the CPU seconds it used."""
    run_dir = Path(run_dir)
    log_path = run_dir / log_name
    data_path = run_dir / data_name
    data_path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    log(bench, f"ngspice -b {deck_name} in {run_dir}")
    with open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=run_dir,
                                       stdout=log_file, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"ngspice did not start: {error}")
        while True:
            try:
                code = process.wait(timeout=report_every)
                break
            except subprocess.TimeoutExpired:
                elapsed = time.monotonic() - started
                if elapsed > timeout:
                    process.kill()
                    process.wait()
                    raise BenchError(f"ngspice ran past {timeout} s")
                log(bench, f"ngspice running, {elapsed:.0f} s")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log(bench, f"ngspice done in {time.monotonic() - started:.1f} s, {cpu:.1f} s CPU")

    # reject any error line, whatever the exit code
    errors = simulation_errors(log_path.read_text(errors="replace"))
    if errors:
        raise BenchError(f"ngspice failed ({log_path}): {errors[0]}")
    if code != 0:
        raise BenchError(f"ngspice exited with {code} ({log_path})")
    if not data_path.is_file() or data_path.stat().st_size == 0:
        raise BenchError(f"ngspice wrote no data to {data_path}")
    return cpu


# Data checks

def check_clock(edges, count):
    """The first count rising edges of clk must sit at their nominal times."""
    if len(edges) < count:
        raise MeasureError(f"{len(edges)} clock edges, expected {count}")
    nominal = np.array([edge(index) for index in range(count)])
    worst = np.max(np.abs(np.asarray(edges[:count]) - nominal))
    if worst > EDGE_TOLERANCE:
        raise MeasureError(f"clock edge {worst * 1e9:.1f} ns away from its nominal time")


def check_supply(values, vdd):
    level = float(np.mean(values))
    if abs(level - vdd) > 0.01 * vdd:
        raise MeasureError(f"simulated vdd {level:.4f} V differs from SIGNOFF_VDD {vdd} V")


# Figures

def figure_line(name, value, decimals=4):
    """A figure line; integers as counts, anything else in fixed point."""
    if isinstance(value, (int, np.integer)):
        text = str(int(value))
    else:
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        text = f"{value:.{decimals}f}"
    return f"{name} = {text}"
