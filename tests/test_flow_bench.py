"""Flow bench report tests."""

import re
import sys
from pathlib import Path

import pytest

from dsm import flow_bench
from dsm.flow_bench import CornerTiming
from dsm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def case(name):
    return flow_bench.read_report(CASES / name)


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Routing log

def test_route_violations_last_iteration():
    assert flow_bench.route_violations(case("flow_route_violations.log")) == 7
    assert flow_bench.route_violations(case("flow_route_clean.log")) == 0
    progress("the last iteration's count is read, not the first, the largest or a progress line")


@pytest.mark.parametrize("name, message", [
    ("flow_route_unfinished.log", "before detailed routing completes"),
    ("flow_route_garbled.log", "not a number"),
    ("flow_sta_slow.log", "no violation count"),
])
def test_route_violations_rejects(name, message):
    with pytest.raises(MeasureError, match=message):
        flow_bench.route_violations(case(name))


# Timing reports

def test_read_timing_known_answer():
    timing = flow_bench.read_timing(case("flow_sta_slow.log"))
    assert timing == CornerTiming("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib", 289.2536, 0.2291)


def test_read_timing_negative_slack():
    timing = flow_bench.read_timing(case("flow_sta_fast_negative.log"))
    assert timing.corner == "fast"
    assert timing.hold_ns == -0.0421
    assert timing.setup_ns == 296.7399
    progress("a negative hold slack keeps its sign, with min reported before max")


@pytest.mark.parametrize("name, message", [
    ("flow_sta_unconstrained.log", "no path was timed"),
    ("flow_sta_truncated.log", "stops before its end"),
    ("flow_route_clean.log", "stops before its end"),
])
def test_read_timing_rejects(name, message):
    with pytest.raises(MeasureError, match=message):
        flow_bench.read_timing(case(name))


def test_read_timing_rejects_edits():
    text = case("flow_sta_slow.log")
    edits = [
        (" time 1ns", " time 1ps", "time unit is 1ps"),
        ("worst slack min 0.2291", "worst slack min 0.2291.5", "not a number"),
        ("worst slack min 0.2291\n", "", "0 lines of worst min slack"),
        ("worst slack max 289.2536\n", "worst slack max 289.2536\nworst slack max 1.0\n",
         "2 lines of worst max slack"),
        ("corner slow\n", "", "0 lines of corner"),
    ]
    for old, new, message in edits:
        assert old in text
        with pytest.raises(MeasureError, match=re.escape(message)):
            flow_bench.read_timing(text.replace(old, new))


def test_missing_report(tmp_path):
    with pytest.raises(MeasureError, match="missing report"):
        flow_bench.read_report(tmp_path / "sta_slow.log")


# Corners

def timings():
    return [flow_bench.read_timing(case("flow_sta_slow.log")),
            flow_bench.read_timing(case("flow_sta_fast_negative.log"))]


def test_corner_figures_either_order():
    expected = ["setup_slack_slow_ns = 289.2536", "hold_slack_slow_ns = 0.2291",
                "setup_slack_fast_ns = 296.7399", "hold_slack_fast_ns = -0.0421"]
    slow, fast = timings()
    assert flow_bench.corner_figures([slow, fast]) == (expected, [])
    assert flow_bench.corner_figures([fast, slow]) == (expected, [])
    progress("each corner's figures follow its own report, in either order")


def test_corner_figures_missing_corner():
    slow, fast = timings()
    lines, errors = flow_bench.corner_figures([fast])
    assert lines == ["setup_slack_fast_ns = 296.7399", "hold_slack_fast_ns = -0.0421"]
    assert errors == ["no timing of the slow corner"]
    lines, errors = flow_bench.corner_figures([])
    assert lines == []
    assert len(errors) == 2


def test_corner_figures_wrong_or_twice():
    slow, fast = timings()
    swapped = CornerTiming("fast", slow.liberty, slow.setup_ns, slow.hold_ns)
    lines, errors = flow_bench.corner_figures([slow, swapped])
    assert lines == ["setup_slack_slow_ns = 289.2536", "hold_slack_slow_ns = 0.2291"]
    assert errors == ["the fast corner is timed with sky130_fd_sc_hd__ss_100C_1v60.lib, "
                      "not sky130_fd_sc_hd__ff_n40C_1v95.lib"]
    lines, errors = flow_bench.corner_figures([slow, fast, slow])
    assert lines == ["setup_slack_fast_ns = 296.7399", "hold_slack_fast_ns = -0.0421"]
    assert errors == ["the slow corner is timed 2 times"]
    unknown = CornerTiming("nokit", fast.liberty, 1.0, 1.0)
    assert "unknown corner nokit" in flow_bench.corner_figures([slow, fast, unknown])[1]


def test_flow_corners_match_bench():
    config = (ROOT / flow_bench.CONFIG).read_text()
    for corner, (liberty, _) in flow_bench.CORNERS.items():
        assert re.search(rf"^export {corner.upper()}_LIB_FILES = \S*/{re.escape(liberty)}$",
                         config, re.M), corner


# Design size

def test_design_size():
    assert flow_bench.design_size(case("flow_metrics.json")) == (510, 3899.99)


def test_design_size_rejects():
    for text in ["", "{", '{"finish__design__instance__count__stdcell": 510}',
                 '{"finish__design__instance__count__stdcell": "510", '
                 '"finish__design__instance__area__stdcell": 3899.99}']:
        with pytest.raises(MeasureError):
            flow_bench.design_size(text)


# Whole bench

@pytest.mark.parametrize("flow_home", ["", "/nonexistent/flow"])
def test_main_without_flow(tmp_path, capsys, flow_home):
    environ = {"FLOW_HOME": flow_home, "PDK_ROOT": str(tmp_path / "pdk"), "SIGNOFF_DIR": str(tmp_path)}
    assert flow_bench.main(environ, ROOT) == 1
    assert capsys.readouterr().out == ""
