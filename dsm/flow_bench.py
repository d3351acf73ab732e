"""Stock OpenROAD flow bench."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from dsm.deck import BenchError, figure_line, log
from dsm.measure import MeasureError

BENCH = "flow"
DESIGN = "dsm_cal"
PLATFORM = "sky130hd"
THREADS = 2
DEFAULT_WORK_DIR = "build/flow"
CONFIG = "flow/config.mk"
CONSTRAINTS = "flow/constraint.sdc"
STA_SCRIPT = "flow/sta.tcl"
RTL = "rtl/dsm_cal.sv"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_DIR = "sky130A/libs.tech/openlane"

# Each corner is timed with its own Liberty and the matching extremes of the wiring RC
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
STAGE = re.compile(r"^Running (\S+), stage (\S+)")
STA_DONE = "sta finished"


@dataclass
class CornerTiming:
    corner: str
    liberty: str
    setup_ns: float
    hold_ns: float


# Report parsing

def route_violations(text):
    """Violation count of the detailed router's last iteration."""
    matches = list(VIOLATIONS.finditer(text))
    if not matches:
        raise MeasureError("no violation count in the routing log")
    last = matches[-1]
    if ROUTE_DONE not in text[last.end():]:
        raise MeasureError("the routing log ends before detailed routing completes")
    try:
        count = int(last.group(1))
    except ValueError:
        raise MeasureError(f"violation count {last.group(1)!r} is not a number")
    if count < 0:
        raise MeasureError(f"violation count {count} is negative")
    return count


def single_line(text, pattern, what):
    matches = re.findall(pattern, text, re.M)
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} lines of {what} in the timing report, not 1")
    return matches[0]


def slack(text, kind):
    value = single_line(text, rf"^worst slack {kind} (\S+)\s*$", f"worst {kind} slack")
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"worst {kind} slack {value!r} is not a number")
    if not math.isfinite(number):
        raise MeasureError(f"worst {kind} slack is {value}, so no path was timed")
    return number


def read_timing(text):
    """Corner, Liberty and worst setup and hold slack of one timing report."""
    if not re.search(rf"^{STA_DONE}\s*$", text, re.M):
        raise MeasureError("the timing report stops before its end")
    unit = single_line(text, r"^\s*time (\S+)\s*$", "time unit")
    if unit != "1ns":
        raise MeasureError(f"the time unit is {unit}, not 1ns")
    return CornerTiming(corner=single_line(text, r"^corner (\S+)\s*$", "corner"),
                        liberty=single_line(text, r"^liberty (\S+)\s*$", "liberty"),
                        setup_ns=slack(text, "max"),
                        hold_ns=slack(text, "min"))


def corner_figures(timings):
    """Figure lines of every corner timed once with its own Liberty, and what kept any out."""
    by_corner = {}
    for timing in timings:
        by_corner.setdefault(timing.corner, []).append(timing)

    lines, errors = [], []
    for corner in by_corner:
        if corner not in CORNERS:
            errors.append(f"unknown corner {corner}")
    for corner, (liberty, _) in CORNERS.items():
        found = by_corner.get(corner, [])
        if not found:
            errors.append(f"no timing of the {corner} corner")
        elif len(found) > 1:
            errors.append(f"the {corner} corner is timed {len(found)} times")
        elif found[0].liberty != liberty:
            errors.append(f"the {corner} corner is timed with {found[0].liberty}, not {liberty}")
        else:
            lines.append(figure_line(f"setup_slack_{corner}_ns", found[0].setup_ns))
            lines.append(figure_line(f"hold_slack_{corner}_ns", found[0].hold_ns))
    return lines, errors


def design_size(text):
    """Standard-cell count and area from the flow's final metrics."""
    try:
        metrics = json.loads(text)
        count = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
    except (ValueError, TypeError, KeyError) as error:
        raise MeasureError(f"no cell count or area in the final metrics: {error}")
    if type(count) is not int or type(area) not in (int, float):
        raise MeasureError(f"cell count {count!r} or area {area!r} is not a number")
    return count, float(area)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    return path.read_text(errors="replace")


# Runs

def work_dir(environ, root):
    if environ.get("SIGNOFF_DIR", "").strip():
        path = Path(environ["SIGNOFF_DIR"].strip())
    else:
        path = root / DEFAULT_WORK_DIR
    path.mkdir(parents=True, exist_ok=True)
    return path.resolve()


def kit_paths(environ):
    """FLOW_HOME's Makefile and PDK_ROOT, both required."""
    flow_home = environ.get("FLOW_HOME", "").strip()
    pdk_root = environ.get("PDK_ROOT", "").strip()
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME={flow_home!r} holds no flow Makefile")
    if not pdk_root or not (Path(pdk_root) / LIBERTY_DIR).is_dir():
        raise BenchError(f"PDK_ROOT={pdk_root!r} holds no {LIBERTY_DIR}")
    return Path(flow_home), Path(pdk_root)


def project_file(root, name):
    path = root / name
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(root, work, flow_home, environ):
    """Run the stock flow from synthesis to the final report in the work folder."""
    config = project_file(root, CONFIG)
    project_file(root, RTL)
    project_file(root, CONSTRAINTS)

    # empty the flow's folders, so a stale result is never read
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    # Yosys's abc can hang under a long TMPDIR, so the flow's temporary files go to /tmp
    env = dict(environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    log_path = work / "flow.log"
    log(BENCH, f"stock flow in {work}, {THREADS} threads, log {log_path.name}")
    started = time.monotonic()
    with open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen(command, cwd=work, env=env, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            raise BenchError(f"make did not start: {error}")
        for line in process.stdout:
            log_file.write(line)
            stage = STAGE.match(line)
            if stage:
                log(BENCH, f"{stage.group(2)} ({time.monotonic() - started:.0f} s)")
        code = process.wait()
    if code != 0:
        raise BenchError(f"the flow exited with {code} ({log_path})")

    results = work / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise BenchError(f"the flow left no {odb}")
    log(BENCH, f"flow done in {time.monotonic() - started:.0f} s")
    return odb


def run_timing(root, work, odb, pdk_root, corner, environ):
    """Time the routed design at one corner; returns the report's text."""
    liberty, rules = CORNERS[corner]
    report = work / f"sta_{corner}.log"
    env = dict(environ,
               STA_CORNER=corner,
               STA_LIBERTY=str(pdk_root / LIBERTY_DIR / liberty),
               STA_RCX_RULES=str(pdk_root / RCX_DIR / rules),
               STA_ODB=str(odb),
               STA_SDC=str(project_file(root, CONSTRAINTS)),
               STA_SPEF=str(work / f"{DESIGN}_{corner}.spef"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(project_file(root, STA_SCRIPT))]
    log(BENCH, f"timing the {corner} corner with {liberty} and {rules}")
    report.unlink(missing_ok=True)
    with open(report, "w") as report_file:
        try:
            code = subprocess.call(command, cwd=work, env=env, stdout=report_file,
                                   stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchError(f"openroad did not start: {error}")
    if code != 0:
        raise BenchError(f"openroad exited with {code} at the {corner} corner ({report})")
    return read_report(report)


def main(environ=None, root=None):
    environ = os.environ if environ is None else environ
    root = Path.cwd() if root is None else Path(root)
    started = time.monotonic()
    cpu_before = children_cpu()

    try:
        flow_home, pdk_root = kit_paths(environ)
        work = work_dir(environ, root)
        odb = run_flow(root, work, flow_home, environ)
    except BenchError as error:
        log(BENCH, f"failed: {error}")
        return 1

    failures = 0
    lines = []
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # read the final route's violation count
    try:
        violations = route_violations(read_report(logs / "5_2_route.log"))
        lines.append(figure_line("route_violations", violations))
    except MeasureError as error:
        log(BENCH, f"failed: {error}")
        failures += 1

    # log the design's size
    try:
        count, area = design_size(read_report(logs / "6_report.json"))
        log(BENCH, f"{count} cells with the taps, {area:.1f} um2")
    except MeasureError as error:
        log(BENCH, f"failed: {error}")
        failures += 1

    # time each corner on its own
    timings = []
    for corner in CORNERS:
        try:
            report = run_timing(root, work, odb, pdk_root, corner, environ)
            timings.append(read_timing(report))
        except (BenchError, MeasureError) as error:
            log(BENCH, f"failed at the {corner} corner: {error}")
            failures += 1
    corner_lines, errors = corner_figures(timings)
    lines += corner_lines
    for error in errors:
        log(BENCH, f"failed: {error}")
    failures += len(errors)

    log(BENCH, f"{time.monotonic() - started:.0f} s, {children_cpu() - cpu_before:.0f} s CPU")
    if lines:
        print("\n".join(lines), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
