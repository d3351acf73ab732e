"""Common-mode sense node against vref."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, sample_at

# A false operating point (the sense node at hundreds of volts, or an output stuck at a rail)
# puts the node far from vref; a working loop keeps it within tens of mV.
LIMIT_MV = 200.0
LINE = re.compile(r"(?im)^\s*(\S*cm_node_mv)\s*=\s*(\S+)\s*$")


def node_values(text, source="log"):
    """{name: mV} of every line printed as NAME_cm_node_mv = value; none at all fails."""
    values = {}
    for name, field in LINE.findall(text):
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{source}: {name} = {field!r} is not a number") from None
        if name.lower() in values:
            raise MeasureError(f"{source}: {name} is printed twice")
        values[name.lower()] = value
    if not values:
        raise MeasureError(f"{source}: no common-mode node printed")
    return values


def check(values):
    """The value of largest magnitude, as (name, mV); any past the limit fails."""
    if not values:
        raise MeasureError("no common-mode node value")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"{bad[0]} is {values[bad[0]]}")
    name = max(values, key=lambda key: abs(values[key]))
    if abs(values[name]) > LIMIT_MV:
        raise MeasureError(f"{name} = {values[name]:.4g} mV, past {LIMIT_MV:.0f} mV from vref: "
                           "a false operating point")
    return name, values[name]


def sampled_error_mv(time, error, instants):
    """The error of largest magnitude, in mV, sampled at the instants a bench reads (error in V)."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("no instant to read the common-mode node at")
    values = sample_at(time, error, instants)
    if not np.all(np.isfinite(values)):
        raise MeasureError("the common-mode node is not finite")
    return 1000 * float(values[np.argmax(np.abs(values))])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    print(f"guard: reading {log}", file=sys.stderr)
    try:
        if not log.is_file():
            raise MeasureError(f"{log}: log missing")
        name, value = check(node_values(log.read_text(errors="replace"), str(log)))
    except MeasureError as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1
    print(f"guard: largest {name} = {value:.4g} mV", file=sys.stderr)
    print(f"cm_node_worst_mv = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
