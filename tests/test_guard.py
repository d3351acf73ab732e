"""Common-mode sense node guard."""

import numpy as np
import pytest

from dsm import guard
from dsm.measure import MeasureError


def test_runaway_node_fails():
    print("a log with the sense node at 1.41e15 V fails")
    text = "ph2_1_cm_node_mv = 0.41\nph1_3_cm_node_mv = 1.41e+18\n"
    with pytest.raises(MeasureError, match="false operating point"):
        guard.check(guard.node_values(text))


def test_negative_excursion_fails():
    print("a node 250 mV below vref fails as one 250 mV above")
    with pytest.raises(MeasureError):
        guard.check({"ph2_cm_node_mv": -250.0})
    with pytest.raises(MeasureError):
        guard.check({"ph2_cm_node_mv": 250.0})


def test_worst_in_either_order():
    print("the largest magnitude is found in either order, with its sign")
    assert guard.check({"a_cm_node_mv": 3.0, "b_cm_node_mv": -150.0}) == ("b_cm_node_mv", -150.0)
    assert guard.check({"b_cm_node_mv": -150.0, "a_cm_node_mv": 3.0}) == ("b_cm_node_mv", -150.0)


def test_values_read_from_meas_and_echo_lines():
    print("meas and echo lines are both read")
    text = "cm_node_mv          =  -4.5e+00\nph2_cmi_cm_node_mv = 12.5\nother = 3\n"
    assert guard.node_values(text) == {"cm_node_mv": -4.5, "ph2_cmi_cm_node_mv": 12.5}


def test_missing_or_garbled_values_fail():
    print("a log without the node, or with an unreadable value, fails")
    with pytest.raises(MeasureError):
        guard.node_values("error_pct = 0.01\n")
    with pytest.raises(MeasureError):
        guard.node_values("cm_node_mv = nan(ind)\n")
    with pytest.raises(MeasureError):
        guard.check(guard.node_values("cm_node_mv = nan\n"))


def test_sampled_error():
    print("the sampled error picks the largest magnitude at the instants read only")
    time = np.linspace(0, 10e-6, 1001)
    error = np.where(time < 1e-6, 0.5, 0.0)
    error[600] = -0.03
    error[700] = 0.02
    instants = time[[300, 600, 700, 900]]
    assert guard.sampled_error_mv(time, error, instants) == pytest.approx(-30.0)
    assert guard.sampled_error_mv(time, -error, instants) == pytest.approx(30.0)
    assert guard.sampled_error_mv(time, error, instants[[0, 2]]) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        guard.sampled_error_mv(time, error, [20e-6])
    with pytest.raises(MeasureError):
        guard.sampled_error_mv(time, error, [])
