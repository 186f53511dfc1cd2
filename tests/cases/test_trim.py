# ---------------------------------------------------------------------------
# test_trim.py -- known answers of the trim and calibration figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf.measure import decide_threshold, trim_figures
from refbuf.wrdata import MeasureError

CODES = np.arange(64)
STEP = 0.36e-3


def sweep(extra_step_at=None, extra=0.0):
    steps = np.full(63, STEP)
    if extra_step_at is not None:
        steps[extra_step_at] += extra
    return 5e-3 - np.concatenate(([0.0], np.cumsum(steps)))


def test_ideal_sweep():
    range_v, lsb, error = trim_figures(CODES, sweep())
    assert range_v == pytest.approx(31 * STEP)
    assert lsb == pytest.approx(STEP)
    assert error == pytest.approx(0.0, abs=1e-12)


def test_long_msb_step_widens_the_low_side():
    offsets = sweep(31, 0.1e-3)
    range_v, lsb, error = trim_figures(CODES, offsets)
    assert range_v == pytest.approx(31 * STEP)
    assert lsb == pytest.approx(STEP + 0.1e-3 / 63)
    assert error == pytest.approx(0.1e-3 - 0.1e-3 / 63)


def test_smaller_side_is_taken_either_way():
    # A long step below the middle code makes the high side the smaller one,
    # and one above it makes the low side the smaller one.
    low, _, _ = trim_figures(CODES, sweep(10, 2 * STEP))
    high, _, _ = trim_figures(CODES, sweep(50, 2 * STEP))
    assert low == pytest.approx(31 * STEP)
    assert high == pytest.approx(32 * STEP)


def test_order_of_lines_does_not_matter():
    order = np.random.default_rng(3).permutation(64)
    assert trim_figures(CODES[order], sweep(31, 0.1e-3)[order]) == pytest.approx(trim_figures(CODES, sweep(31, 0.1e-3)))


def test_reversed_dac_gives_negative_figures():
    range_v, lsb, _ = trim_figures(CODES, -sweep())
    assert range_v < 0 and lsb < 0


def test_missing_or_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        trim_figures(CODES[:-1], sweep()[:-1])
    with pytest.raises(MeasureError):
        trim_figures(np.where(CODES == 5, 6, CODES), sweep())
    offsets = sweep()
    offsets[7] = np.nan
    with pytest.raises(MeasureError):
        trim_figures(CODES, offsets)


def trials(residuals, wrong=()):
    residuals = np.asarray(residuals)
    high = residuals > 0
    for index in wrong:
        high[index] = not high[index]
    rails = np.where(np.arange(residuals.size) % 2, 1.0, -1.0)
    return residuals, rails, np.where(high, 1.8, 0.0), np.full(residuals.size, 1.8)


def test_all_correct_gives_the_smallest_residual():
    residuals = [5.76e-3, -5.76e-3, 0.36e-3, -0.36e-3, 0.05e-3, -0.02e-3]
    assert decide_threshold(*trials(residuals)) == pytest.approx(0.02e-3)


def test_a_wrong_small_decision_sets_the_threshold():
    residuals = [5.76e-3, -0.36e-3, 0.1e-3, -0.05e-3, 0.02e-3]
    assert decide_threshold(*trials(residuals, wrong=[3])) == pytest.approx(0.1e-3)
    reordered = trials(residuals[::-1], wrong=[1])
    assert decide_threshold(*reordered) == pytest.approx(0.1e-3)


def test_a_wrong_decision_of_either_sign_counts():
    residuals = [5.76e-3, -0.36e-3, 0.36e-3, -0.2e-3, 0.2e-3, 0.02e-3]
    assert decide_threshold(*trials(residuals, wrong=[3])) == pytest.approx(0.36e-3)
    assert decide_threshold(*trials(residuals, wrong=[4])) == pytest.approx(0.36e-3)


def test_swapped_comparator_sign_fails():
    residuals, rails, cmp, supply = trials([5.76e-3, -5.76e-3, 0.36e-3, -0.36e-3])
    with pytest.raises(MeasureError):
        decide_threshold(residuals, rails, 1.8 - cmp, supply)


def test_garbled_trials_fail():
    residuals, rails, cmp, supply = trials([5.76e-3, -5.76e-3])
    with pytest.raises(MeasureError):
        decide_threshold(residuals, rails, cmp[:1], supply)
    with pytest.raises(MeasureError):
        decide_threshold(residuals, np.array([0.0, 1.0]), cmp, supply)
    with pytest.raises(MeasureError):
        decide_threshold(np.array([np.nan, 1e-3]), rails, cmp, supply)
