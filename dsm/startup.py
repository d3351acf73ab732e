"""Cycles from the release of the summing nodes until the integrator is at its operating point."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import guard
from .measure import MeasureError, read_wrdata, sample_at

PERIOD = 500e-9
FIRST_EDGE = 10e-9
# The deck holds the summing nodes at the named rail until the supply ramp ends, and releases them then
RELEASE = 1e-6
SAMPLE_BEFORE_EDGE = 5e-9
FINAL_CYCLES = 16

# Tolerances around the band that the run's last cycles occupy, and the bounds that band must keep.
# A running modulator moves its common mode a little with the integrator state, so the operating
# point is a band, not one level.
SUM_TOLERANCE = 5e-3
OUT_TOLERANCE = 10e-3
SUM_BOUND = 50e-3
OUT_BOUND = 100e-3
SWING_BOUND = 0.8
RELEASE_BOUND = 50e-3
VECTORS = ["sum_cm", "out_cm", "out_dm", "sum_level", "supply", "cm_node"]


def cycle_samples(time, values):
    """One sample a cycle, just before each clock edge after the release; cycle 0 is the first edge after it."""
    first = int(np.ceil((RELEASE - FIRST_EDGE) / PERIOD))
    last = int(np.floor((time[-1] - FIRST_EDGE + SAMPLE_BEFORE_EDGE) / PERIOD))
    if last - first < FINAL_CYCLES + 2:
        raise MeasureError(f"the run holds only {max(0, last - first)} cycles after the release")
    instants = FIRST_EDGE + PERIOD * np.arange(first, last + 1) - SAMPLE_BEFORE_EDGE
    return {name: sample_at(time, value, instants) for name, value in values.items()}


def read_start(environ, deck_text=None):
    """The rail that the summing nodes start from: 0 for vss, 1 for the supply.

    signoff names the rail in SIGNOFF_START for the runs that set it. A mismatch sample runs the
    deck at its own default, which the run's deck then gives as its last start parameter.
    """
    text = environ.get("SIGNOFF_START", "").strip()
    if not text and deck_text is not None:
        found = re.findall(r"(?im)^\.param\b.*?\bstart\s*=\s*(\S+)", deck_text)
        text = found[-1] if found else ""
        source = "the deck's start parameter"
    else:
        source = "SIGNOFF_START"
    try:
        start = float(text)
    except ValueError:
        raise MeasureError(f"{source}={text!r} is not 0 or 1") from None
    if start not in (0, 1):
        raise MeasureError(f"{source}={text!r} is not 0 or 1")
    return int(start)


def release_level(time, sum_level, supply, start):
    """Common mode of the summing nodes at the release, and its distance from the named rail."""
    level, rail = sample_at(time, sum_level, RELEASE)[0], start * sample_at(time, supply, RELEASE)[0]
    return level, abs(level - rail)


def check_release(level, error, start):
    """A run whose summing nodes miss the named rail at the release does not start from it."""
    if error > RELEASE_BOUND:
        rail = "the supply" if start else "vss"
        raise MeasureError(f"the summing nodes are at {level:.4f} V at the release, {1000 * error:.1f} mV "
                           f"from {rail}, past {1000 * RELEASE_BOUND:.0f} mV")


def settled_cycle(sum_cm, out_cm, out_dm):
    """First cycle from which every sample stays in the band of the final cycles; None if it never does."""
    final_sum, final_out = sum_cm[-FINAL_CYCLES:], out_cm[-FINAL_CYCLES:]
    if np.abs(final_sum).max() > SUM_BOUND or np.abs(final_out).max() > OUT_BOUND:
        raise MeasureError(f"the run ends away from the operating point: summing nodes up to {1000 * np.abs(final_sum).max():.1f} mV "
                           f"from vb, outputs up to {1000 * np.abs(final_out).max():.1f} mV from vref")

    def inside(values, final, tolerance):
        return (values >= final.min() - tolerance) & (values <= final.max() + tolerance)

    good = inside(sum_cm, final_sum, SUM_TOLERANCE) & inside(out_cm, final_out, OUT_TOLERANCE) & (np.abs(out_dm) < SWING_BOUND)
    bad = np.nonzero(~good)[0]
    start = 0 if not bad.size else int(bad[-1]) + 1
    return None if start > len(good) - FINAL_CYCLES else start


def final_node_mv(time, cm_node):
    """The common-mode sense node against vref at the samples of the final cycles, from which
    the operating point is read."""
    samples = cycle_samples(time, {"cm_node": cm_node})["cm_node"][-FINAL_CYCLES:]
    value = 1000 * float(samples[np.argmax(np.abs(samples))])
    guard.check({"cm_node_mv": value})
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"startup: reading {folder / 'startup.txt'}", file=sys.stderr)
    try:
        deck = folder / "run.sp"
        start = read_start(os.environ, deck.read_text() if deck.is_file() else None)
        data = read_wrdata(folder / "startup.txt", VECTORS)
        time = data["sum_cm"][0]
        level, error = release_level(time, data["sum_level"][1], data["supply"][1], start)
        check_release(level, error, start)
        samples = cycle_samples(time, {name: value for name, (_, value) in data.items()})
        cycle = settled_cycle(samples["sum_cm"], samples["out_cm"], samples["out_dm"])
        node = final_node_mv(time, data["cm_node"][1])
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if cycle is None:
        # Report the whole run, which fails the row, and say why.
        cycle = len(samples["sum_cm"])
        print("startup: not settled within the run", file=sys.stderr)
    print(f"release_cm_v = {level:.4f}")
    print(f"release_cm_error_mv = {1000 * error:.4g}")
    print(f"cycles = {cycle}")
    print(f"final_sum_offset_mv = {1000 * np.mean(samples['sum_cm'][-FINAL_CYCLES:]):.4g}")
    print(f"final_out_offset_mv = {1000 * np.mean(samples['out_cm'][-FINAL_CYCLES:]):.4g}")
    print(f"cm_node_mv = {node:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
