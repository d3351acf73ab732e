"""Start-up cycle count."""

import numpy as np
import pytest

from dsm import startup
from dsm.measure import MeasureError


def staircase(cycles):
    """A waveform that steps to k at the k-th clock edge."""
    time = np.arange(0, startup.FIRST_EDGE + cycles * startup.PERIOD, 1e-9)
    value = np.floor((time - startup.FIRST_EDGE) / startup.PERIOD) + 1
    return time, np.maximum(value, 0)


def test_samples_fall_before_each_edge():
    print("each sample is taken just before its clock edge, the first after the ramp")
    time, value = staircase(20)
    samples = startup.cycle_samples(time, {"x": value})["x"]
    # The ramp ends at 1 us, so the first edge after it is edge 2, where the staircase still reads 2.
    assert samples[0] == pytest.approx(2)
    assert samples[1] == pytest.approx(3)


def test_short_run_fails():
    print("a run with too few cycles fails")
    time, value = staircase(5)
    with pytest.raises(MeasureError):
        startup.cycle_samples(time, {"x": value})


def decay(cycles, entry, level):
    """Samples that fall exponentially and reach 'level' at cycle 'entry'."""
    k = np.arange(cycles)
    return level * np.exp(-(k - entry) / 3.0)


def test_settled_cycle_uses_the_tight_band():
    print("the summing nodes enter their 5 mV band at cycle 12")
    sum_cm = decay(60, 12, 4.9e-3)
    # The same waveform is inside 10 mV from cycle 10 on, so a doubled tolerance reads 10.
    assert startup.settled_cycle(sum_cm, np.zeros(60), np.zeros(60)) == 12


def test_output_band_counts_too():
    print("the outputs enter their 10 mV band at cycle 20")
    out_cm = decay(60, 20, 9.9e-3)
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 20


def test_late_excursion_counts():
    print("an excursion after settling moves the count past it")
    sum_cm = np.zeros(60)
    sum_cm[30] = 20e-3
    assert startup.settled_cycle(sum_cm, np.zeros(60), np.zeros(60)) == 31


def test_unbounded_swing_is_not_settled():
    print("a railed differential output is not an operating point")
    out_dm = np.full(60, 1.2)
    assert startup.settled_cycle(np.zeros(60), np.zeros(60), out_dm) is None


def test_steady_ripple_is_the_operating_point():
    print("a common mode that alternates with the integrator state is settled once inside its band")
    out_cm = np.where(np.arange(60) % 2, 15e-3, -15e-3)
    out_cm[:9] += 45e-3
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 9
    # 9 mV past the band's edge is inside the 10 mV tolerance, 12 mV is not
    out_cm[20] = 24e-3
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 9
    out_cm[20] = 27e-3
    assert startup.settled_cycle(np.zeros(60), out_cm, np.zeros(60)) == 21


def test_final_state_away_from_bias_fails():
    print("a run that ends far from vb fails")
    with pytest.raises(MeasureError):
        startup.settled_cycle(np.full(60, 0.3), np.zeros(60), np.zeros(60))
    with pytest.raises(MeasureError):
        startup.settled_cycle(np.zeros(60), np.full(60, -0.3), np.zeros(60))


def test_missing_data_fails(tmp_path, monkeypatch, capsys):
    print("a missing data file makes the script fail")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_data_fails(tmp_path, monkeypatch):
    print("a garbled data file makes the script fail")
    (tmp_path / "startup.txt").write_text(" time sum_cm time out_cm time out_dm\n0 0 0 zero 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 1
