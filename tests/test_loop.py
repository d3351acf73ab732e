"""Loop gain and phase margin."""

import math

import numpy as np
import pytest

from dsm import loop
from dsm.measure import MeasureError


def write_complex(path, frequency, vectors):
    names = " ".join(name for name in vectors for _ in range(2))
    rows = [f"{f:.10e} " + " ".join(f"{v[k].real:.10e} {v[k].imag:.10e}" for v in vectors.values())
            for k, f in enumerate(frequency)]
    path.write_text(f" frequency {names}\n" + "\n".join(rows) + "\n")


def two_pole(frequency, gain, pole1, pole2, sign=1):
    s = 2j * np.pi * frequency
    return sign * gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(gain, pole1, pole2):
    """Crossover and phase margin of a two-pole loop, by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.hypot(1, middle / pole1) / math.hypot(1, middle / pole2) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


FREQUENCY = np.logspace(1, 9, 161)


def test_double_injection_resistive_loop():
    # gain 100 through 1 kOhm into 3 kOhm: T = 100 * 3/4
    print("double injection of a resistive loop")
    assert loop.loop_gain(100 + 1 / 3, 303.0) == pytest.approx(75.0, rel=1e-6)


def test_double_injection_recovers_two_pole_loop():
    print("double injection of a two-pole loop with a loading driver")
    true = two_pole(FREQUENCY, 3000, 100, 20e6)
    # Any Tv and Ti with the same combination give T; take Ti = 4 Tv + 1.
    tv = np.array([np.roots([4, 1 - 5 * t, -(1 + 3 * t)])[0] for t in true])
    ti = 4 * tv + 1
    assert np.allclose(loop.loop_gain(tv, ti), true, rtol=1e-9)


def test_crossing_known_margin():
    print("phase margin of a two-pole loop against its exact value")
    expected_f, expected_pm = exact_margin(3000, 100, 20e6)
    frequency = np.logspace(1, 9, 801)
    found_f, found_pm = loop.crossing(frequency, two_pole(frequency, 3000, 100, 20e6))
    assert found_f == pytest.approx(expected_f, rel=0.02)
    assert found_pm == pytest.approx(expected_pm, abs=0.5)


def test_crossing_catches_sign():
    print("a loop with positive feedback has no margin")
    frequency = np.logspace(1, 9, 801)
    _, good = loop.crossing(frequency, two_pole(frequency, 3000, 100, 20e6))
    _, bad = loop.crossing(frequency, two_pole(frequency, 3000, 100, 20e6, sign=-1))
    assert good > 45 and bad == -180


def test_crossing_needs_a_crossover():
    print("a loop that never reaches 0 dB is an error")
    with pytest.raises(MeasureError):
        loop.crossing(FREQUENCY, np.full(len(FREQUENCY), 10 + 0j))


def test_band_peak_reads_plateau():
    print("low-frequency gain of a two-pole loop")
    gain = two_pole(FREQUENCY, 3000, 1e4, 20e6)
    assert loop.band_peak_db(FREQUENCY, gain, (100, 1e4)) == pytest.approx(20 * math.log10(3000), abs=0.1)
    # a gain of 1500 must not read as 3000
    assert loop.band_peak_db(FREQUENCY, gain / 2, (100, 1e4)) == pytest.approx(20 * math.log10(1500), abs=0.1)


def make_state(folder, state, dm_gain, dm_pole2, cm_pole2):
    true = two_pole(FREQUENCY, dm_gain, 100, dm_pole2)
    huge = np.full(len(FREQUENCY), 1e15 + 0j)
    ones = np.ones(len(FREQUENCY), complex)
    write_complex(folder / f"loop_{state}_dm.txt", FREQUENCY, {"tv": true, "ti": huge, "opamp": 8000 * ones, "beta": 0.35 * ones})
    write_complex(folder / f"loop_{state}_cm.txt", FREQUENCY, {"tv": two_pole(FREQUENCY, 2000, 100, cm_pole2), "ti": huge})


NOMINAL = {"vdd": 1.8, "vref": 0.9, "vb": 1.0, "sum_p": 1.0, "sum_n": 1.0, "out_p": 0.9, "out_n": 0.9,
           "tail": 1.55, "d_p": 0.7, "d_n": 0.7, "vbp": 0.7, "vcms": 0.9}


def make_log(changes=None):
    """A loop log with every analysis at NOMINAL, but for {(state, analysis, node): V} in changes."""
    changes = changes or {}
    lines = []
    for state in loop.STATES:
        for analysis in loop.ANALYSES:
            point = {node: changes.get((state, analysis, node), value) for node, value in NOMINAL.items()}
            lines += [f"{state}_{analysis}_{node} = {value}" for node, value in point.items()]
            lines.append(f"{state}_{analysis}_cm_node_mv = {1000 * (point['vcms'] - point['vref'])}")
    return "\n".join(lines) + "\n"


LOG = make_log()


@pytest.mark.parametrize("worse", ["ph2", "ph1"])
def test_worse_state_is_taken(tmp_path, worse):
    print(f"the rows take the worse state, here {worse}")
    better = "ph1" if worse == "ph2" else "ph2"
    make_state(tmp_path, worse, 2000, 10e6, 5e6)
    make_state(tmp_path, better, 4000, 80e6, 50e6)
    found, _ = loop.figures(tmp_path, LOG)
    assert found["gain_db"] == pytest.approx(found[f"gain_{worse}_db"])
    assert found["phase_margin_deg"] == pytest.approx(found[f"phase_margin_{worse}_deg"])
    assert found["cmfb_phase_margin_deg"] == pytest.approx(found[f"cmfb_phase_margin_{worse}_deg"])
    assert found[f"phase_margin_{worse}_deg"] < found[f"phase_margin_{better}_deg"]
    assert found["saturation_margin_mv"] == pytest.approx(80)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing and garbled loop data fail")
    with pytest.raises(MeasureError):
        loop.state_figures(tmp_path, "ph2")
    make_state(tmp_path, "ph2", 2000, 10e6, 5e6)
    text = (tmp_path / "loop_ph2_dm.txt").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "loop_ph2_dm.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        loop.state_figures(tmp_path, "ph2")


def test_missing_node_fails():
    print("an analysis whose operating point lacks a node fails")
    with pytest.raises(MeasureError):
        loop.operating_points(LOG.replace("ph1_3_tail =", "ph1_3_other ="))
    with pytest.raises(MeasureError):
        loop.operating_points(LOG.replace("ph2_2_d_n = 0.7", "ph2_2_d_n = 0.7x"))


def test_headroom_of_each_analysis_counts():
    print("a device below its floor in one analysis only gives a negative margin, in either state")
    for state in loop.STATES:
        for analysis in (1, 4):
            points = loop.operating_points(make_log({(state, analysis, "d_n"): 1.55 - 0.16 + 0.05}))
            margins = loop.saturation_margins(points)
            assert margins["pair_n_vsd"] == pytest.approx(-0.05)
            assert min(margins, key=margins.get) == "pair_n_vsd"


def test_margins_from_known_point():
    print("each headroom of the nominal point less its floor")
    margins = loop.saturation_margins(loop.operating_points(LOG))
    assert margins["tail_vsd"] == pytest.approx(0.08)
    assert margins["source_p_vsd"] == pytest.approx(0.9 - 0.17)
    assert margins["load_n_vds"] == pytest.approx(0.7 - 0.25)


def test_runaway_sense_node_in_one_analysis_fails(tmp_path):
    print("the sense node at 1.41e15 V in one analysis fails the bench")
    make_state(tmp_path, "ph2", 2000, 10e6, 5e6)
    make_state(tmp_path, "ph1", 2000, 10e6, 5e6)
    found, _ = loop.figures(tmp_path, LOG)
    assert found["cm_node_ph1_mv"] == pytest.approx(0)
    with pytest.raises(MeasureError):
        loop.figures(tmp_path, make_log({("ph1", 3, "vcms"): 1.41e15}))


def test_output_common_mode_is_the_worst_analysis(tmp_path):
    print("the output common mode of each state is its worst analysis, with its sign")
    make_state(tmp_path, "ph2", 2000, 10e6, 5e6)
    make_state(tmp_path, "ph1", 2000, 10e6, 5e6)
    log = make_log({("ph2", 2, "out_p"): 0.86, ("ph2", 2, "out_n"): 0.86, ("ph2", 3, "out_p"): 0.93,
                    ("ph1", 1, "out_n"): 0.95})
    found, _ = loop.figures(tmp_path, log)
    assert found["out_cm_ph2_mv"] == pytest.approx(-40)
    assert found["out_cm_ph1_mv"] == pytest.approx(25)


def test_crossing_phase_that_rises_past_180():
    print("a phase that rises past 180 degrees at crossover leaves a negative margin, both ways round")
    frequency = np.logspace(1, 9, 801)
    magnitude = 1e6 / frequency  # crosses 0 dB at 1 MHz
    for turn, expected in ((200, -20), (-200, -20), (20, 160), (-100, 80)):
        phase = np.radians(turn * np.clip(np.log10(frequency / 1e4) / 2, 0, None))  # 0 to 10 kHz, turn at 1 MHz
        found_f, found_pm = loop.crossing(frequency, magnitude * np.exp(1j * phase))
        assert found_f == pytest.approx(1e6, rel=0.01)
        assert found_pm == pytest.approx(expected, abs=0.5), turn
