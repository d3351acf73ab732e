#!/usr/bin/env python3
# Crossings of the specification's ranges

import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUTPUT = Path("build/crossings")
BLOCK_BENCHES = ["loop", "settling", "switch", "clockgen", "comparator", "startup", "calibration"]
# The switch, clock and comparator decks take no input common mode (the switch bench sweeps its
# own 0.3 V to 1.5 V), so the common-mode cases run the benches that do.
VCM_BENCHES = ["loop", "settling", "startup", "calibration"]
# Figures that a bench prints besides its rows, with the log that holds them and their units.
# values.csv holds only the rows of the nominal run, so these are read from each run's own log,
# the mismatch samples included: the loop's gains, margins, phase-2 crossover and common-mode node
# (both phases) and the comparator's figures from their posts' logs, and the settling and reset
# errors and the outputs' common mode of the settling transient from ngspice's.
PRINTED_FIGURES = {
    "loop": ("post.log", {"gain_db": "dB", "phase_margin_deg": "deg", "cmfb_phase_margin_deg": "deg",
                          "crossover_ph2_mhz": "MHz", "cm_node_ph1_mv": "mV", "cm_node_ph2_mv": "mV"}),
    "comparator": ("post.log", {"offset_mv": "mV", "errors": "decisions", "delay_ns": "ns"}),
    "settling": ("run.log", {"error_pct": "%", "reset_error_pct": "%", "out_cm_mv": "mV"}),
}
# Four cases at a time, two cores each
WORKERS = 4
CORES = 2

# Case name, corner and moved settings
CASES = [
    ("ss_hot_low_supply", "slow_cold", ["temp=125"]),
    ("ff_hot_low_supply", "fast_hot", ["vdd=1.62"]),
    ("ff_cold_high_supply", "fast_hot", ["temp=-40"]),
    ("ss_low_passives", "ss_low_passives", []),
    ("ff_high_passives", "ff_high_passives", []),
    ("slow_cold_vcm_0.6", "slow_cold", ["vcm=0.6"]),
    ("slow_cold_vcm_0.9", "slow_cold", ["vcm=0.9"]),
    ("fast_hot_vcm_0.9", "fast_hot", ["vcm=0.9"]),
    ("fast_hot_vcm_1.2", "fast_hot", ["vcm=1.2"]),
]

# Settling at 125 C on each process, at both supply ends; the slow and fast corners keep their
# passives
HOT_SETTLING_CASES = [
    ("settling_tt_hot_1.62", "tt", ["temp=125", "vdd=1.62"]),
    ("settling_tt_hot_1.98", "tt", ["temp=125", "vdd=1.98"]),
    ("settling_ss_hot_1.62", "slow_cold", ["temp=125"]),
    ("settling_ss_hot_1.98", "slow_cold", ["temp=125", "vdd=1.98"]),
    ("settling_ff_hot_1.62", "fast_hot", ["vdd=1.62"]),
    ("settling_ff_hot_1.98", "fast_hot", []),
]

# Full input range at both common-mode ends
FULL_RANGE = ["xin=0.6667,-0.6667"]
MODULATOR_CASES = [
    ("modulator_slow_cold", "slow_cold", FULL_RANGE),
    ("modulator_fast_hot", "fast_hot", FULL_RANGE),
    ("modulator_slow_cold_vcm_0.6", "slow_cold", FULL_RANGE + ["vcm=0.6"]),
    ("modulator_fast_hot_vcm_1.2", "fast_hot", FULL_RANGE + ["vcm=1.2"]),
]


def run_case(name, corner, settings, benches, samples):
    """Run one case into its folder; False when it wrote no figures."""
    folder = OUTPUT / name
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--out", str(folder),
               "-j", str(CORES), "--samples", str(samples)]
    for setting in settings:
        command += ["--at", setting]
    print(f"crossings: {name}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (OUTPUT / f"{name}.log").write_text(result.stdout + result.stderr)
    if not (folder / "spec" / "values.csv").is_file():
        print(f"crossings: {name}: no values.csv, see {OUTPUT / (name + '.log')}", flush=True)
        return False
    print((folder / "spec" / "table.md").read_text(), flush=True)
    if result.returncode:
        print(f"crossings: {name}: signoff sim exited {result.returncode}: a row missed or a bench failed",
              flush=True)
    return True


def printed_figures(name, rows):
    """Rows of the printed figures of one case's runs, each run under its own folder name, and
    a line for each run whose log is missing or printed none of a figure."""
    figures, missing = [], []
    for bench, (log_name, units) in PRINTED_FIGURES.items():
        netlists = {row["netlist"] for row in rows
                    if row["row"] == bench or row["row"].startswith(f"{bench}_")}
        for run in sorted(path for path in (OUTPUT / name / "spec" / bench).glob("*") if path.is_dir()):
            log = run / log_name
            if not log.is_file():
                missing.append(f"{name}: {bench}/{run.name} has no {log_name}")
                continue
            printed = {}
            for line in log.read_text().splitlines():
                fields = line.split()
                if len(fields) == 3 and fields[0] in units and fields[1] == "=":
                    printed[fields[0]] = fields[2]
            absent = [figure for figure in units if figure not in printed]
            if absent:
                missing.append(f"{name}: {bench}/{run.name} printed no {', '.join(absent)}")
            figures += [{"case": name, "row": f"{bench}.{figure}", "where": run.name, "value": value,
                         "unit": units[figure], "netlist": " ".join(sorted(netlists))}
                        for figure, value in printed.items()]
    return figures, missing


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["case", "row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(rows)


def main(names):
    """Run the named cases (all when none is named) and gather every case's figures.

    --gather runs no case and only gathers the figures that the case folders already hold.
    """
    OUTPUT.mkdir(parents=True, exist_ok=True)
    gather_only = "--gather" in names
    names = [name for name in names if name != "--gather"]
    jobs = [(name, corner, settings,
             VCM_BENCHES if any(setting.startswith("vcm=") for setting in settings) else BLOCK_BENCHES, 2)
            for name, corner, settings in CASES]
    jobs += [(name, corner, settings, ["settling"], 2) for name, corner, settings in HOT_SETTLING_CASES]
    jobs += [(name, corner, settings, ["modulator"], 0) for name, corner, settings in MODULATOR_CASES]
    known = [job[0] for job in jobs]
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"crossings: no case {', '.join(unknown)}; the cases are {', '.join(known)}", flush=True)
        return 1
    if names:
        jobs = [job for job in jobs if job[0] in names]
    if gather_only:
        jobs = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_case(*job), jobs))
    failed = [job[0] for job, completed in zip(jobs, results) if not completed]

    # Gather every case's figures, of this run or an earlier one, in one file. A case that was
    # asked for (every case when none is named) and has no figures, a run's missing log or a
    # figure that a run did not print fails the gather.
    wanted = names or known
    figures, missing = [], []
    for name in known:
        path = OUTPUT / name / "spec" / "values.csv"
        if not path.is_file():
            if name in wanted:
                missing.append(f"{name}: no {path}")
            continue
        with open(path) as handle:
            rows = [dict(row, case=name) for row in csv.DictReader(handle)]
        printed, absent = printed_figures(name, rows)
        figures += rows + printed
        missing += absent
    write_rows(OUTPUT / "figures.csv", figures)
    path = OUTPUT / "figures.csv"
    print(f"crossings: {len(figures)} figures in {path}", flush=True)
    for line in missing:
        print(f"crossings: {line}", flush=True)
    if failed:
        print(f"crossings: signoff sim did not complete for {', '.join(failed)}", flush=True)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
