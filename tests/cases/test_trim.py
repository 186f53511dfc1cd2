# ---------------------------------------------------------------------------
# test_trim.py -- known answers of the trim and calibration figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf.measure import decision_figures, trim_figures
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


SUPPLY = 1.8
RESOLUTION = 0.8e-3 / 2**8


def search(trip, rail, span=0.4e-3, count=8):
    """Bisection trials from one rail against a latch that trips at trip."""
    low, high, rows = -span, span, []
    for _ in range(count):
        middle = (low + high) / 2
        rows.append((middle, rail, SUPPLY if middle > trip else 0.0))
        if middle > trip:
            high = middle
        else:
            low = middle
    return rows


def bench(trip_low, trip_high, wrong=None):
    """Large trials from the opposite rail and both searches, as calpath.txt."""
    rows = [(5.76e-3, -1.0, SUPPLY), (1.44e-3, -1.0, SUPPLY), (-1.44e-3, 1.0, 0.0), (-5.76e-3, 1.0, 0.0)]
    if wrong is not None:
        residual, rail, volts = rows[wrong]
        rows[wrong] = (residual, rail, SUPPLY - volts)
    rows += search(trip_low, -1.0) + search(trip_high, 1.0)
    table = np.array(rows)
    return table[:, 0], table[:, 1], table[:, 2], np.full(len(rows), SUPPLY)


def test_trip_points_and_threshold():
    decide, trip_low, trip_high = decision_figures(*bench(0.05e-3, -0.02e-3))
    assert trip_low == pytest.approx(0.05e-3, abs=RESOLUTION / 2)
    assert trip_high == pytest.approx(-0.02e-3, abs=RESOLUTION / 2)
    assert 0.05e-3 <= decide <= 0.05e-3 + RESOLUTION


def test_threshold_takes_the_worse_rail_either_way():
    assert decision_figures(*bench(0.01e-3, -0.12e-3))[0] == pytest.approx(0.12e-3, abs=RESOLUTION)
    assert decision_figures(*bench(0.12e-3, -0.01e-3))[0] == pytest.approx(0.12e-3, abs=RESOLUTION)
    assert decision_figures(*bench(-0.09e-3, 0.03e-3))[0] == pytest.approx(0.09e-3, abs=RESOLUTION)


def test_trip_at_zero_gives_the_resolution():
    decide, trip_low, trip_high = decision_figures(*bench(1e-9, 1e-9))
    assert decide <= RESOLUTION
    assert trip_low == pytest.approx(0, abs=RESOLUTION)


def test_order_of_lines_does_not_matter():
    residuals, rails, volts, supply = bench(0.07e-3, -0.03e-3)
    order = np.random.default_rng(5).permutation(residuals.size)
    shuffled = decision_figures(residuals[order], rails[order], volts[order], supply[order])
    assert shuffled == pytest.approx(decision_figures(residuals, rails, volts, supply))


def test_rails_are_not_swapped():
    residuals, rails, volts, supply = bench(0.1e-3, -0.01e-3)
    _, trip_low, trip_high = decision_figures(residuals, -rails, volts, supply)
    assert trip_low == pytest.approx(-0.01e-3, abs=RESOLUTION)
    assert trip_high == pytest.approx(0.1e-3, abs=RESOLUTION)


def test_a_wrong_large_decision_fails():
    for index in range(4):
        with pytest.raises(MeasureError):
            decision_figures(*bench(0.02e-3, -0.02e-3, wrong=index))


def test_swapped_comparator_sign_fails():
    residuals, rails, volts, supply = bench(0.02e-3, -0.02e-3)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, SUPPLY - volts, supply)


def test_trip_outside_the_search_from_one_side_fails():
    residuals, rails, volts, supply = bench(-0.5e-3, -0.02e-3)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, volts, supply)


def test_trip_beyond_the_search_falls_back_to_the_large_trials():
    assert decision_figures(*bench(0.5e-3, -0.02e-3))[0] == pytest.approx(1.44e-3)


def test_garbled_trials_fail():
    residuals, rails, volts, supply = bench(0.02e-3, -0.02e-3)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, volts[:-1], supply)
    with pytest.raises(MeasureError):
        decision_figures(residuals, np.where(rails > 0, 0.0, rails), volts, supply)
    with pytest.raises(MeasureError):
        decision_figures(np.where(residuals == residuals[6], np.nan, residuals), rails, volts, supply)
    mine = rails < 0
    with pytest.raises(MeasureError):
        decision_figures(residuals[mine], rails[mine], volts[mine], supply[mine])
