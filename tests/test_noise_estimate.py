"""Noise estimate from .noise spectra."""

import math
from pathlib import Path

import numpy as np
import pytest

from dsm import noise_estimate
from dsm.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 10, 181)


def single_pole(white, corner):
    return white / (1 + (FREQUENCY / corner) ** 2)


def write_state(folder, state, density, total=None, resistor=1e-14):
    rows = [f" {f:.8e}  {s:.8e} " for f, s in zip(FREQUENCY, density)]
    (folder / f"noise_{state}.txt").write_text(" frequency       onoise_spectrum\n"
                                               + "\n".join(rows) + "\n")
    if total is None:
        total = noise_estimate.integrate(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1])
    (folder / f"noise_{state}_sources.txt").write_text(
        f"inoise_total = 1.0e-03\n"
        f"onoise_total = {total:.8e}\n"
        f"onoise_total.m.xcore.x1.msky130_fd_pr__nfet_01v8 = {total * 0.6:.8e}\n"
        f"onoise_total.m.xcore.x1.msky130_fd_pr__nfet_01v8.id = {total * 0.5:.8e}\n"
        f"onoise_total_r.xcore.x2.x0.rbody = {resistor:.8e}\n"
        f"onoise_total_r.xcore.x2.x0.rbody_thermal = {resistor:.8e}\n")


RESISTORS = ["xcore.x2"]
LOG = "ph1_cm_node_mv = 1.5\nph2_cm_node_mv = -2.5\n"


def test_white_and_flicker_integrals():
    print("white and 1/f densities against their closed forms")
    white = np.full(FREQUENCY.size, 2e-16)
    assert noise_estimate.integrate(FREQUENCY, white, 1e3, 1e9) == pytest.approx(
        2e-16 * (1e9 - 1e3), rel=1e-9)
    flicker = 1e-12 * 1e3 / FREQUENCY
    assert noise_estimate.integrate(FREQUENCY, flicker, 1e3, 1e6) == pytest.approx(
        1e-12 * 1e3 * math.log(1e3), rel=1e-6)


def test_single_pole_gives_quarter_of_its_bandwidth():
    print("kT/C of a single pole: white density times pi/2 times the corner")
    density = single_pole(1e-16, 10e6)
    found = noise_estimate.integrate(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1])
    assert found == pytest.approx(1e-16 * math.pi / 2 * 10e6, rel=0.01)


def test_band_outside_sweep_fails():
    print("a band beyond the sweep fails")
    with pytest.raises(MeasureError):
        noise_estimate.integrate(FREQUENCY, single_pole(1e-16, 1e6), 1.0, 1e6)
    with pytest.raises(MeasureError):
        noise_estimate.integrate(FREQUENCY, single_pole(1e-16, 1e6), 1e3, 1e11)


def test_known_state_figures_are_referred_through_the_gain(tmp_path):
    print("known variances on Cint, referred to the input through Cs/Cint")
    phase1 = single_pole(1e-16, 20e6)
    phase2 = single_pole(4e-16, 10e6)
    write_state(tmp_path, "ph1", phase1)
    write_state(tmp_path, "ph2", phase2)
    found, _ = noise_estimate.figures(tmp_path, 27, RESISTORS, LOG)
    band = [noise_estimate.integrate(FREQUENCY, density, *noise_estimate.BAND_HZ)
            for density in (phase1, phase2)]
    assert found["noise_ph1_uv"] == pytest.approx(1e6 * math.sqrt(band[0]) / 0.5, rel=1e-6)
    assert found["noise_ph2_uv"] == pytest.approx(1e6 * math.sqrt(band[1]) / 0.5, rel=1e-6)
    assert found["noise_uv"] == pytest.approx(1e6 * math.sqrt(sum(band)) / 0.5, rel=1e-6)

    # about 177 uV and 250 uV on Cint for these poles, so twice that at the input
    assert found["noise_ph1_uv"] == pytest.approx(2 * math.sqrt(1e-16 * math.pi / 2 * 20e6) * 1e6,
                                                  rel=0.01)


@pytest.mark.parametrize("larger", ["ph1", "ph2"])
def test_states_keep_their_own_figures(tmp_path, larger):
    print(f"the larger state is {larger}, and each state keeps its figure")
    smaller = "ph2" if larger == "ph1" else "ph1"
    write_state(tmp_path, larger, single_pole(9e-16, 10e6))
    write_state(tmp_path, smaller, single_pole(1e-16, 10e6))
    found, _ = noise_estimate.figures(tmp_path, 27, RESISTORS, LOG)
    assert found[f"noise_{larger}_uv"] == pytest.approx(3 * found[f"noise_{smaller}_uv"], rel=1e-6)
    assert found["noise_uv"] == pytest.approx(math.sqrt(10) * found[f"noise_{smaller}_uv"],
                                              rel=1e-6)


def test_flicker_below_band_is_apart(tmp_path):
    print("1/f below 1 kHz is reported apart from the band")
    flicker = 1e-12 * 10 / FREQUENCY
    write_state(tmp_path, "ph1", single_pole(1e-16, 10e6) + flicker)
    write_state(tmp_path, "ph2", single_pole(1e-16, 10e6))
    found, _ = noise_estimate.figures(tmp_path, 27, RESISTORS, LOG)
    below = 1e-12 * 10 * math.log(1e3 / 10)
    assert found["below_band_uv"] == pytest.approx(1e6 * math.sqrt(below) / 0.5, rel=0.02)


def test_ktc_budget():
    print("kT/C budget of Cs, Cdac and Ctrim at 27 C and 125 C")
    assert noise_estimate.ktc_budget_v(27) * 1e6 == pytest.approx(303, abs=1.5)
    assert noise_estimate.ktc_budget_v(125) * 1e6 == pytest.approx(349, abs=1.5)


def test_missing_files_fail(tmp_path):
    print("a missing spectrum or source list fails")
    with pytest.raises(MeasureError):
        noise_estimate.figures(tmp_path, 27, RESISTORS, LOG)
    write_state(tmp_path, "ph1", single_pole(1e-16, 10e6))
    write_state(tmp_path, "ph2", single_pole(1e-16, 10e6))
    (tmp_path / "noise_ph2_sources.txt").unlink()
    with pytest.raises(MeasureError):
        noise_estimate.figures(tmp_path, 27, RESISTORS, LOG)


def test_garbled_spectrum_fails():
    print("a garbled spectrum fails")
    with pytest.raises(MeasureError):
        noise_estimate.read_spectrum(CASES / "noise_spectrum_garbled.txt")


def test_negative_density_fails(tmp_path):
    print("a negative density fails")
    density = single_pole(1e-16, 10e6)
    density[40] = -1e-18
    write_state(tmp_path, "ph1", density, total=1e-9)
    with pytest.raises(MeasureError):
        noise_estimate.read_spectrum(tmp_path / "noise_ph1.txt")


def test_negative_contribution_fails():
    print("a negative device contribution fails")
    totals = noise_estimate.read_sources(CASES / "noise_sources_negative.txt")
    with pytest.raises(MeasureError):
        noise_estimate.check_sources(totals, "negative", ["xcore.x672"])


def test_poly_resistors_must_make_noise(tmp_path):
    print("no poly resistor, or a silent one, fails")
    totals = noise_estimate.read_sources(CASES / "noise_sources_no_resistor.txt")
    with pytest.raises(MeasureError):
        noise_estimate.check_sources(totals, "no resistor", RESISTORS)
    write_state(tmp_path, "ph1", single_pole(1e-16, 10e6), resistor=0.0)
    with pytest.raises(MeasureError):
        noise_estimate.state_figures(tmp_path, "ph1", RESISTORS)


def test_total_that_disagrees_with_ngspice_fails(tmp_path):
    print("an integral off ngspice's own total by a factor of 2 fails")
    density = single_pole(1e-16, 10e6)
    total = noise_estimate.integrate(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1])
    write_state(tmp_path, "ph1", density, total=2 * total)
    with pytest.raises(MeasureError):
        noise_estimate.state_figures(tmp_path, "ph1", RESISTORS)


DECK = """* noise deck
.include cells.spice
xcore vdd 0 ibias vref core
xother a b other
.end
"""

# A schematic hierarchy: the op-amp's three resistors, a divider of three units with a shorted
# dummy, and a kit resistor at the core's own level
SCHEMATIC = """.subckt opamp vdd vss vref
XRHD replica vdd vss sky130_fd_pr__res_high_po_0p69 L=52 mult=1 m=1
XRZP zero_p out_p vss sky130_fd_pr__res_high_po_1p41 L=14 mult=1 m=1
XRZN zero_n
+ out_n vss sky130_fd_pr__res_high_po_1p41 L=14 mult=1 m=1
XM1 d sum tail tail sky130_fd_pr__pfet_01v8_lvt L=1.25 W=96 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
.subckt trim vref vss
XR[1] vref div32 vss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
XR[2] div32 vt vss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
XR[3] vt vss vss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
XDUMMY vss vss vss sky130_fd_pr__res_high_po_1p41 L=11 mult=1 m=1
.ends
.subckt core vdd vss ibias vref
xopamp vdd vss vref opamp
xtrim vref vss trim
x9 vref vref_f vss sky130_fd_pr__res_high_po_1p41 l=11
.ends
"""


def test_resistor_instances_of_a_hierarchy():
    print("every poly resistor is found by its instance path, shorted dummies left out")
    assert noise_estimate.resistor_instances(SCHEMATIC, DECK) == [
        "xcore.x9", "xcore.xopamp.xrhd", "xcore.xopamp.xrzn", "xcore.xopamp.xrzp",
        "xcore.xtrim.xr[1]", "xcore.xtrim.xr[2]", "xcore.xtrim.xr[3]"]


def test_first_definition_holds():
    print("a subcircuit defined twice is read once, as ngspice reads it")
    again = SCHEMATIC.replace(".subckt opamp", ".subckt spare", 1) + SCHEMATIC
    assert noise_estimate.resistor_instances(SCHEMATIC, DECK + SCHEMATIC) == \
        noise_estimate.resistor_instances(SCHEMATIC, DECK)
    assert len(noise_estimate.resistor_instances(again, DECK)) == 7


def test_resistor_instances_of_a_flat_extraction():
    print("an extracted core's renumbered resistors are found as well")
    flat = (".subckt core vdd vss ibias vref\n"
            "X33 net_177 xtrim_vt vss sky130_fd_pr__res_high_po_1p41 l=11\n"
            "X146 net_120 vref vss sky130_fd_pr__res_high_po_1p41 l=11\n"
            "X150 vref vref vss sky130_fd_pr__res_high_po_1p41 l=11\n.ends\n")
    assert noise_estimate.resistor_instances(flat, DECK) == ["xcore.x146", "xcore.x33"]
    with pytest.raises(MeasureError):
        noise_estimate.resistor_instances(flat.replace("X146 net_120 vref", "X146 "), DECK)


def sources_of(resistors, silent=()):
    totals = {"onoise_total": 1e-9}
    for resistor in resistors:
        value = 0.0 if resistor in silent else 1e-14
        totals[f"onoise_total_r.{resistor}.x0.rbody"] = value
        totals[f"onoise_total_r.{resistor}.x0.rhead"] = 1e-16
    return totals


def test_each_resistor_must_make_noise():
    print("one silent divider or op-amp resistor fails, though the others make noise")
    resistors = noise_estimate.resistor_instances(SCHEMATIC, DECK)
    found = noise_estimate.check_sources(sources_of(resistors), "all", resistors)
    assert found["xcore.xtrim.xr[2]"] == pytest.approx(1e-14)
    for silent in ("xcore.xtrim.xr[2]", "xcore.xopamp.xrzn"):
        with pytest.raises(MeasureError, match="make no noise"):
            noise_estimate.check_sources(sources_of(resistors, [silent]), "silent", resistors)
    missing = sources_of(resistors)
    del missing["onoise_total_r.xcore.xopamp.xrhd.x0.rbody"]
    with pytest.raises(MeasureError, match="xrhd"):
        noise_estimate.check_sources(missing, "missing", resistors)


def test_averaging_resistors_without_noise_fail():
    print("a source list whose averaging resistors give only their contacts' noise fails")
    resistors = ["xcore.xopamp.xrcp", "xcore.xopamp.xrcn", "xcore.xtrim.xr[1]"]
    totals = sources_of(["xcore.xtrim.xr[1]"])
    totals["onoise_total_r.xcore.xopamp.xrcp.x0.rhead"] = 2.1e-15
    totals["onoise_total_r.xcore.xopamp.xrcn.x0.rhead"] = 2.1e-15
    with pytest.raises(MeasureError):
        noise_estimate.check_sources(totals, "averaging", resistors)


def test_runaway_sense_node_fails(tmp_path):
    print("a noise run whose sense node sits at 1.41e15 V fails")
    write_state(tmp_path, "ph1", single_pole(1e-16, 20e6))
    write_state(tmp_path, "ph2", single_pole(4e-16, 10e6))
    with pytest.raises(MeasureError):
        noise_estimate.figures(tmp_path, 27, RESISTORS, "ph1_cm_node_mv = 1.41e+18\nph2_cm_node_mv = 1\n")


def test_main_prints_figures_and_fails_without_temperature(tmp_path, capsys):
    print("main prints the figures, and exits 1 without a temperature")
    write_state(tmp_path, "ph1", single_pole(1e-16, 20e6))
    write_state(tmp_path, "ph2", single_pole(4e-16, 10e6))
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(".subckt core vdd vss ibias vref\n"
                                          "x2 a b vss sky130_fd_pr__res_high_po_1p41 l=11\n.ends\n")
    (tmp_path / "run.log").write_text(LOG)
    assert noise_estimate.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"}) == 0
    printed = capsys.readouterr().out
    assert "noise_uv = " in printed and "ktc_budget_uv = 303" in printed
    assert noise_estimate.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
