"""Calibration logic bench in Icarus Verilog."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from dsm.deck import BenchError, figure_line, log
from dsm.measure import MeasureError

BENCH = "logic"
TOP = "dsm_top_tb"
MODEL = "model/dsm_model.sv"
IMAGE_NAME = "logic.vvp"
COMPILE_LOG_NAME = "iverilog.log"
LOG_NAME = "vvp.log"
REPORT_EVERY = 10

CASES_LINE = re.compile(r"cases (\d+)")
CASE_LINE = re.compile(r"case (\S+) (pass|fail)((?: [a-z_]+=-?\d+(?:\.\d+)?)+)")
FAILURES_LINE = re.compile(r"failures (\d+)")
CHECK_LINE = re.compile(r"check \S+: .+")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
KEYWORDS = ("cases", "case", "failures", "check")


def sources(root):
    """RTL, model and testbench files, in a fixed order."""
    root = Path(root)
    rtl = sorted((root / "rtl").glob("*.sv"))
    testbench = sorted((root / "tb").glob("*.sv"))
    model = root / MODEL
    if not rtl:
        raise BenchError(f"no RTL in {root / 'rtl'}")
    if not testbench:
        raise BenchError(f"no testbench in {root / 'tb'}")
    if not model.is_file():
        raise BenchError(f"missing model {model}")
    return rtl + [model] + testbench


def run_folder(environ, argv):
    """$SIGNOFF_DIR, or else the folder given on the command line."""
    text = environ.get("SIGNOFF_DIR", "").strip()
    if not text and len(argv) > 1:
        text = argv[1]
    if not text:
        raise BenchError("SIGNOFF_DIR is not set and no run folder was given")
    folder = Path(text).resolve()
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} is not a folder")
    return folder


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_bench(files, folder):
    image = folder / IMAGE_NAME
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + [str(path) for path in files]
    log(BENCH, f"compiling {len(files)} files with iverilog -g2012")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"iverilog did not start: {error}")
    (folder / COMPILE_LOG_NAME).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        first = (result.stderr or result.stdout).strip().splitlines()[:1]
        raise BenchError(f"iverilog exited with {result.returncode}: {' '.join(first)}")
    if not image.is_file():
        raise BenchError(f"iverilog wrote no {image}")
    return image


def simulate(image, folder):
    """Run vvp and return its standard output; the testbench bounds the run by clock edges."""
    log_path = folder / LOG_NAME
    started = time.monotonic()
    before = child_cpu()
    log(BENCH, f"vvp -n {image.name} in {folder}")
    with open(log_path, "w") as output:
        try:
            process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=output,
                                       stderr=subprocess.PIPE, text=True)
        except OSError as error:
            raise BenchError(f"vvp did not start: {error}")
        while True:
            try:
                _, errors = process.communicate(timeout=REPORT_EVERY)
                break
            except subprocess.TimeoutExpired:
                log(BENCH, f"vvp running, {time.monotonic() - started:.0f} s")
    log(BENCH, f"vvp done in {time.monotonic() - started:.1f} s, {child_cpu() - before:.1f} s CPU")
    for line in errors.splitlines():
        log(BENCH, f"vvp: {line}")
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode} ({log_path})")
    return log_path.read_text(errors="replace")


def parse_log(text):
    """Cases and failed checks from the testbench's log; anything incomplete or garbled raises."""
    planned = None
    cases = {}
    failures = None
    checks = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if FINISH_LINE.fullmatch(line):
            continue
        if failures is not None:
            raise MeasureError(f"line {number} follows the failures line: {line!r}")
        if line.split()[0] not in KEYWORDS:
            raise MeasureError(f"unexpected line {number}: {line!r}")

        if CHECK_LINE.fullmatch(line):
            checks.append(line)
        elif match := CASES_LINE.fullmatch(line):
            if planned is not None or cases:
                raise MeasureError(f"line {number} repeats or misplaces the case count")
            planned = int(match.group(1))
        elif match := CASE_LINE.fullmatch(line):
            if planned is None:
                raise MeasureError(f"case on line {number} before the case count")
            name, status, pairs = match.group(1), match.group(2), match.group(3).split()
            figures = dict(pair.split("=") for pair in pairs)
            if name in cases:
                raise MeasureError(f"case {name} reported twice")
            if len(figures) != len(pairs) or "failures" not in figures:
                raise MeasureError(f"case {name} has no failure count or repeats a figure")
            count = int(figures["failures"])
            if (status == "pass") != (count == 0):
                raise MeasureError(f"case {name} is marked {status} with {count} failures")
            cases[name] = {"status": status, "failures": count, "figures": figures}
        elif match := FAILURES_LINE.fullmatch(line):
            failures = int(match.group(1))
        else:
            raise MeasureError(f"garbled line {number}: {line!r}")

    if planned is None:
        raise MeasureError("no case count in the log")
    if len(cases) != planned:
        raise MeasureError(f"{len(cases)} of {planned} cases ended")
    if failures is None:
        raise MeasureError("no failures line in the log")
    counted = sum(case["failures"] for case in cases.values())
    if failures != counted:
        raise MeasureError(f"failures {failures} differs from the cases' sum {counted}")
    return {"failures": failures, "cases": cases, "checks": checks}


def main(environ=None, argv=None, root=None):
    environ = os.environ if environ is None else environ
    argv = sys.argv if argv is None else argv
    root = Path.cwd() if root is None else Path(root)
    try:
        folder = run_folder(environ, argv)
        image = compile_bench(sources(root), folder)
        result = parse_log(simulate(image, folder))
        line = figure_line("failures", result["failures"])
    except (BenchError, MeasureError) as error:
        log(BENCH, f"failed: {error}")
        return 1

    for name, case in result["cases"].items():
        log(BENCH, f"{name} {case['status']}")
    for check in result["checks"]:
        log(BENCH, check)
    print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
