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
    found, _ = noise_estimate.figures(tmp_path, 27)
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
    found, _ = noise_estimate.figures(tmp_path, 27)
    assert found[f"noise_{larger}_uv"] == pytest.approx(3 * found[f"noise_{smaller}_uv"], rel=1e-6)
    assert found["noise_uv"] == pytest.approx(math.sqrt(10) * found[f"noise_{smaller}_uv"],
                                              rel=1e-6)


def test_flicker_below_band_is_apart(tmp_path):
    print("1/f below 1 kHz is reported apart from the band")
    flicker = 1e-12 * 10 / FREQUENCY
    write_state(tmp_path, "ph1", single_pole(1e-16, 10e6) + flicker)
    write_state(tmp_path, "ph2", single_pole(1e-16, 10e6))
    found, _ = noise_estimate.figures(tmp_path, 27)
    below = 1e-12 * 10 * math.log(1e3 / 10)
    assert found["below_band_uv"] == pytest.approx(1e6 * math.sqrt(below) / 0.5, rel=0.02)


def test_ktc_budget():
    print("kT/C budget of Cs, Cdac and Ctrim at 27 C and 125 C")
    assert noise_estimate.ktc_budget_v(27) * 1e6 == pytest.approx(303, abs=1.5)
    assert noise_estimate.ktc_budget_v(125) * 1e6 == pytest.approx(349, abs=1.5)


def test_missing_files_fail(tmp_path):
    print("a missing spectrum or source list fails")
    with pytest.raises(MeasureError):
        noise_estimate.figures(tmp_path, 27)
    write_state(tmp_path, "ph1", single_pole(1e-16, 10e6))
    write_state(tmp_path, "ph2", single_pole(1e-16, 10e6))
    (tmp_path / "noise_ph2_sources.txt").unlink()
    with pytest.raises(MeasureError):
        noise_estimate.figures(tmp_path, 27)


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
        noise_estimate.check_sources(totals, "negative")


def test_poly_resistors_must_make_noise(tmp_path):
    print("no poly resistor, or a silent one, fails")
    totals = noise_estimate.read_sources(CASES / "noise_sources_no_resistor.txt")
    with pytest.raises(MeasureError):
        noise_estimate.check_sources(totals, "no resistor")
    write_state(tmp_path, "ph1", single_pole(1e-16, 10e6), resistor=0.0)
    with pytest.raises(MeasureError):
        noise_estimate.state_figures(tmp_path, "ph1")


def test_total_that_disagrees_with_ngspice_fails(tmp_path):
    print("an integral off ngspice's own total by a factor of 2 fails")
    density = single_pole(1e-16, 10e6)
    total = noise_estimate.integrate(FREQUENCY, density, FREQUENCY[0], FREQUENCY[-1])
    write_state(tmp_path, "ph1", density, total=2 * total)
    with pytest.raises(MeasureError):
        noise_estimate.state_figures(tmp_path, "ph1")


def test_main_prints_figures_and_fails_without_temperature(tmp_path, capsys):
    print("main prints the figures, and exits 1 without a temperature")
    write_state(tmp_path, "ph1", single_pole(1e-16, 20e6))
    write_state(tmp_path, "ph2", single_pole(4e-16, 10e6))
    assert noise_estimate.main({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"}) == 0
    printed = capsys.readouterr().out
    assert "noise_uv = " in printed and "ktc_budget_uv = 303" in printed
    assert noise_estimate.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
