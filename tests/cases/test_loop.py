# ---------------------------------------------------------------------------
# test_loop.py -- known answers of the loop-gain figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf.measure import loop_figures, tian_loop_gain, ugb_ratio
from refbuf.wrdata import MeasureError

FREQUENCY = np.logspace(0, 9, 1801)


def probe_runs(driver_gain, load_admittance, output_resistance):
    """Both Tian injections into a driver -A v_b behind Ro, loaded by Yb."""
    a, y, r = driver_gain, load_admittance, output_resistance
    v1 = 1 / (1 + a + r * y)
    i1 = -y * v1
    v2 = r / (1 + a + r * y)
    i2 = 1 - y * v2
    return v1, i1, v2, i2


def integrator_with_pole(frequency, unity, pole):
    s = 2j * np.pi * frequency
    return 1e6 / (1 + s / (2 * np.pi * unity / 1e6)) / (1 + s / (2 * np.pi * pole))


def test_tian_recovers_the_loaded_loop_gain():
    s = 2j * np.pi * FREQUENCY
    driver = 1000 / (1 + s / (2 * np.pi * 1e4))
    load = 1 / 10e3 + s * 1e-12
    true_gain = driver / (1 + 10e3 * load)
    measured = tian_loop_gain(*probe_runs(driver, load, 10e3))
    assert np.allclose(measured, true_gain, rtol=1e-9)


def test_one_pole_loop():
    s = 2j * np.pi * FREQUENCY
    gain = 1000 / (1 + s / (2 * np.pi * 1e3))
    a0_db, ugb, pm = loop_figures(FREQUENCY, gain)
    assert a0_db == pytest.approx(60.0, abs=1e-3)
    assert ugb == pytest.approx(1e3 * np.sqrt(1000**2 - 1), rel=2e-3)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000**2 - 1))), abs=0.05)


def test_second_pole_at_the_unity_frequency():
    # With the second pole at the integrator's unity frequency the crossing is
    # at 0.786 of it and the margin is 51.83 degrees.
    gain = integrator_with_pole(FREQUENCY, 10e6, 10e6)
    _, ugb, pm = loop_figures(FREQUENCY, gain)
    assert ugb == pytest.approx(10e6 * np.sqrt((np.sqrt(5) - 1) / 2), rel=2e-3)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2))), abs=0.1)


def test_a_lower_pole_gives_less_margin():
    _, _, wide = loop_figures(FREQUENCY, integrator_with_pole(FREQUENCY, 10e6, 30e6))
    _, _, narrow = loop_figures(FREQUENCY, integrator_with_pole(FREQUENCY, 10e6, 5e6))
    assert wide > 70 > 40 > narrow


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY, -integrator_with_pole(FREQUENCY, 10e6, 30e6))


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY, np.full(FREQUENCY.shape, 100 + 0j))


def test_garbled_input_fails():
    gain = integrator_with_pole(FREQUENCY, 10e6, 30e6)
    gain[100] = np.nan
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY, gain)
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY[:-1], gain)
    with pytest.raises(MeasureError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])


def test_ugb_ratio():
    gm1, cc = 130e-6, 1.25e-12
    assert ugb_ratio(gm1 / (2 * np.pi * cc), gm1, cc) == pytest.approx(1.0)
    assert ugb_ratio(8.28e6, gm1, cc) == pytest.approx(0.5, rel=1e-2)
    with pytest.raises(MeasureError):
        ugb_ratio(1e6, 0.0, cc)
