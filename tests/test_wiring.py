"""Wiring capacitance of chosen nets from an extracted netlist."""

from pathlib import Path

import pytest

from dsm.measure import MeasureError
from dsm.wiring import net_capacitance

CASES = Path(__file__).parent / "cases"


def test_sums_every_capacitor_on_a_net():
    print("a: 2 fF to vss, 0.5 fF to b, 0.25 fF to c; b: 1.5 fF to vss and 0.5 fF to a")
    found = net_capacitance((CASES / "extracted_caps.spice").read_text(), ["a", "b"])
    assert found["a"][0] == pytest.approx(2.75)
    assert found["a"][1] == pytest.approx({"vss": 2.0, "b": 0.5, "c": 0.25})
    assert found["b"][0] == pytest.approx(2.0)


def test_net_without_capacitor_fails():
    print("a net with no capacitor is not read as 0 fF")
    with pytest.raises(MeasureError):
        net_capacitance((CASES / "extracted_caps.spice").read_text(), ["a", "nowhere"])


def test_garbled_value_fails():
    print("a capacitor value that is not a number fails")
    with pytest.raises(MeasureError):
        net_capacitance("C0 a vss 2e-1x5\n", ["a"])
    with pytest.raises(MeasureError):
        net_capacitance("C0 a vss\n", ["a"])
