# ---------------------------------------------------------------------------
# test_waveforms.py -- known answers of the wake and start-up figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf.measure import kept_code, rising_edges, startup_figures, wake_figures, window_mean
from refbuf.wrdata import MeasureError

SUPPLY = 1.8
TIME = np.linspace(0, 7e-6, 70001)


def step(time, at, rise=1e-9):
    return SUPPLY * np.clip((time - at) / rise + 0.5, 0, 1)


def wake_waves(enable=1e-6, ready=4.5e-6, offset=0.8e-3, tau=100e-9):
    vin = np.full(TIME.shape, 0.3)
    settle = np.where(TIME > 4e-6, np.exp(-(TIME - 4e-6) / tau), 1.0)
    vout = np.where(TIME > enable, vin + offset + 30e-3 * settle, 0.0)
    idd = np.where(TIME > enable, -200e-6, -1e-6)
    return step(TIME, enable), step(TIME, ready), vout, vin, idd


def test_edges_and_windows():
    assert rising_edges(TIME, step(TIME, 2e-6), SUPPLY / 2) == pytest.approx([2e-6], abs=1e-12)
    ramp = TIME / TIME[-1]
    assert window_mean(TIME, ramp, 1e-6, 3e-6) == pytest.approx(2 / 7)


def test_wake_known_answer():
    t_ready, error, offset, current = wake_figures(TIME, *wake_waves(), SUPPLY)
    assert t_ready == pytest.approx(3.5e-6, abs=1e-10)
    final = 0.3 + 0.8e-3
    assert error == pytest.approx(100 * 30e-3 * np.exp(-5) / final, rel=1e-2)
    assert offset == pytest.approx(0.8e-3, rel=1e-3)
    assert current == pytest.approx(200e-6)


def test_negative_offset_reads_as_magnitude():
    assert wake_figures(TIME, *wake_waves(offset=-1.2e-3), SUPPLY)[2] == pytest.approx(1.2e-3, rel=1e-3)


def test_ready_before_enable_is_not_the_wake():
    en, _, vout, vin, idd = wake_waves()
    ready = np.maximum(step(TIME, 0.5e-6) * (TIME < 0.8e-6), step(TIME, 4.5e-6))
    assert wake_figures(TIME, en, ready, vout, vin, idd, SUPPLY)[0] == pytest.approx(3.5e-6, abs=1e-10)


def test_missing_edges_and_short_runs_fail():
    en, ready, vout, vin, idd = wake_waves()
    with pytest.raises(MeasureError):
        wake_figures(TIME, en, np.zeros(TIME.shape), vout, vin, idd, SUPPLY)
    with pytest.raises(MeasureError):
        wake_figures(TIME, np.zeros(TIME.shape), ready, vout, vin, idd, SUPPLY)
    with pytest.raises(MeasureError):
        wake_figures(TIME, *wake_waves(ready=6.5e-6), SUPPLY)
    with pytest.raises(MeasureError):
        wake_figures(TIME[:-1], en, ready, vout, vin, idd, SUPPLY)



def code_lines(code, settle=4.4e-6):
    """Bit lines that hold the middle code until settle, then code."""
    return [np.where(TIME < settle, SUPPLY * (bit == 5), SUPPLY * ((code >> bit) & 1)) for bit in range(6)]


def test_kept_code_at_ready():
    ready = step(TIME, 4.5e-6)
    assert kept_code(TIME, ready, code_lines(0b101101), SUPPLY) == 0b101101
    assert kept_code(TIME, ready, code_lines(0b000011), SUPPLY) == 3


def test_bit_order_is_least_significant_first():
    ready = step(TIME, 4.5e-6)
    assert kept_code(TIME, ready, code_lines(0b000001), SUPPLY) == 1
    assert kept_code(TIME, ready, code_lines(0b000001)[::-1], SUPPLY) == 32


def test_code_is_read_at_the_first_ready():
    ready = step(TIME, 4.3e-6)
    assert kept_code(TIME, ready, code_lines(0b000111), SUPPLY) == 32


def test_missing_ready_or_a_bit_between_rails_fails():
    with pytest.raises(MeasureError):
        kept_code(TIME, np.zeros(TIME.shape), code_lines(7), SUPPLY)
    lines = code_lines(7)
    lines[2] = np.full(TIME.shape, SUPPLY / 2)
    with pytest.raises(MeasureError):
        kept_code(TIME, step(TIME, 4.5e-6), lines, SUPPLY)
    with pytest.raises(MeasureError):
        kept_code(TIME, step(TIME, 4.5e-6), [], SUPPLY)
    with pytest.raises(MeasureError):
        kept_code(TIME[:-1], step(TIME, 4.5e-6)[:-1], code_lines(7), SUPPLY)

LONG = np.linspace(0, 140e-6, 140001)


def startup_waves(first_ready, offsets, supply=SUPPLY):
    vdda = supply * np.clip(LONG / 100e-6, 0, 1)
    ready = np.zeros(LONG.shape)
    vout = np.full(LONG.shape, 0.3)
    for (start, stop), offset in zip([(first_ready, 110e-6), (120e-6, 140e-6)], offsets):
        ready = np.where((LONG > start) & (LONG < stop), vdda, ready)
        vout = np.where(LONG > start, 0.3 + offset, vout)
    return vdda, ready, vout, np.full(LONG.shape, 0.3)


def test_early_ready_is_counted():
    early, offset = startup_figures(LONG, *startup_waves(85e-6, [0.5e-3, 2e-3]), SUPPLY)
    assert early == 1
    assert offset == pytest.approx(2e-3, rel=1e-3)


def test_worst_offset_in_either_order():
    early, offset = startup_figures(LONG, *startup_waves(95e-6, [2e-3, -0.5e-3]), SUPPLY)
    assert early == 0
    assert offset == pytest.approx(2e-3, rel=1e-3)


def test_low_supply_corner_counts_the_ramp_end():
    # At 1.62 V the range is reached only as the ramp ends.
    early, _ = startup_figures(LONG, *startup_waves(99e-6, [0.1e-3, 0.1e-3], 1.62), 1.62)
    assert early == 1


def test_startup_without_ready_fails():
    vdda, _, vout, vin = startup_waves(95e-6, [0, 0])
    with pytest.raises(MeasureError):
        startup_figures(LONG, vdda, np.zeros(LONG.shape), vout, vin, SUPPLY)


def test_startup_ending_before_the_last_sample_fails():
    vdda, ready, vout, vin = startup_waves(95e-6, [0.5e-3, 0.5e-3])
    short = LONG <= 120.5e-6
    with pytest.raises(MeasureError):
        startup_figures(LONG[short], vdda[short], ready[short], vout[short], vin[short], SUPPLY)


def test_ready_falling_before_its_sample_fails():
    vdda, ready, vout, vin = startup_waves(95e-6, [0.5e-3, 0.5e-3])
    ready = np.where((LONG > 95.5e-6) & (LONG < 110e-6), 0.0, ready)
    with pytest.raises(MeasureError):
        startup_figures(LONG, vdda, ready, vout, vin, SUPPLY)
