# ---------------------------------------------------------------------------
# test_trim.py -- known answers of the trim and calibration figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf import post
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
STEP_V = 0.8e-3 / 256
RESOLUTION = STEP_V


def search(trip, rail, start):
    """Trials from one rail against a latch that trips at trip, as the bench
    searches its grid: a bisection from an assumed bracket (grid indices),
    trying an end when the trip point lands next to it."""
    low, high = start
    low_known, high_known = low == 0, high == 256
    rows = []
    while high - low > 1 or not (low_known and high_known):
        index = (low + high) // 2
        if high - low == 1:
            index = high if low_known else low
        residual = -0.4e-3 + index * STEP_V
        decided_high = residual > trip
        rows.append((residual, rail, SUPPLY if decided_high else 0.0))
        if decided_high:
            if index == low:
                low, low_known = 0, True
            high, high_known = index, True
        else:
            if index == high:
                high, high_known = 256, True
            low, low_known = index, True
    return rows, low


def bench(trip_low, trip_high, wrong=None):
    """Large trials from the opposite rail and both searches, as calpath.txt,
    with the CMP level and both latch outputs of each trial."""
    rows = [(5.76e-3, -1.0, SUPPLY), (1.44e-3, -1.0, SUPPLY), (-1.44e-3, 1.0, 0.0), (-5.76e-3, 1.0, 0.0)]
    if wrong is not None:
        residual, rail, volts = rows[wrong]
        rows[wrong] = (residual, rail, SUPPLY - volts)
    first, last = search(trip_low, -1.0, (64, 192))
    second, _ = search(trip_high, 1.0, (max(last - 16, 0), min(last + 16, 256)))
    table = np.array(rows + first + second)
    residuals, rails, volts = table.T
    latch_b = np.where(volts > SUPPLY / 2, SUPPLY, 0.0)
    return residuals, rails, volts, SUPPLY - latch_b, latch_b, np.full(residuals.size, SUPPLY)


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


def test_trips_past_the_start_brackets_are_still_found():
    # 0.301 mV lies past the low-rail start bracket and 0.11 mV is more than 16
    # steps from the low-rail trip point, on either side.
    for trip_low, trip_high in [(0.301e-3, 0.201e-3), (-0.301e-3, -0.251e-3), (0.021e-3, 0.131e-3), (0.021e-3, -0.091e-3)]:
        decide, found_low, found_high = decision_figures(*bench(trip_low, trip_high))
        assert found_low == pytest.approx(trip_low, abs=RESOLUTION / 2)
        assert found_high == pytest.approx(trip_high, abs=RESOLUTION / 2)
        assert decide == pytest.approx(max(abs(trip_low), abs(trip_high)), abs=RESOLUTION)


def test_order_of_trials_does_not_matter():
    columns = bench(0.07e-3, -0.03e-3)
    order = np.random.default_rng(5).permutation(columns[0].size)
    shuffled = decision_figures(*(column[order] for column in columns))
    assert shuffled == pytest.approx(decision_figures(*columns))


def test_rails_are_not_swapped():
    residuals, rails, *rest = bench(0.1e-3, -0.01e-3)
    _, trip_low, trip_high = decision_figures(residuals, -rails, *rest)
    assert trip_low == pytest.approx(-0.01e-3, abs=RESOLUTION)
    assert trip_high == pytest.approx(0.1e-3, abs=RESOLUTION)


def test_a_wrong_large_decision_fails():
    for index in range(4):
        with pytest.raises(MeasureError):
            decision_figures(*bench(0.02e-3, -0.02e-3, wrong=index))


def test_swapped_comparator_sign_fails():
    residuals, rails, volts, latch_a, latch_b, supply = bench(0.02e-3, -0.02e-3)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, SUPPLY - volts, latch_b, latch_a, supply)


def test_trip_outside_the_grid_from_one_side_fails():
    with pytest.raises(MeasureError):
        decision_figures(*bench(-0.5e-3, -0.02e-3))


def test_trip_beyond_the_grid_falls_back_to_the_large_trials():
    assert decision_figures(*bench(0.5e-3, -0.02e-3))[0] == pytest.approx(1.44e-3)


def test_cmp_must_be_within_a_tenth_of_a_rail():
    columns = bench(0.02e-3, -0.02e-3)
    residuals, rails, volts, latch_a, latch_b, supply = columns
    high, low = np.argmax(volts > SUPPLY / 2), np.argmax(volts < SUPPLY / 2)
    near = volts.copy()
    near[high], near[low] = 0.91 * SUPPLY, 0.09 * SUPPLY
    assert decision_figures(residuals, rails, near, latch_a, latch_b, supply) == decision_figures(*columns)
    for index, level in [(high, 0.89 * SUPPLY), (low, 0.11 * SUPPLY), (high, SUPPLY / 2)]:
        off = volts.copy()
        off[index] = level
        with pytest.raises(MeasureError):
            decision_figures(residuals, rails, off, latch_a, latch_b, supply)


def test_unresolved_latch_fails():
    # Trials decided both ways, because CMP keeps the first trial's level
    # when the StrongARM has not resolved.
    residuals, rails, volts, latch_a, latch_b, supply = bench(0.02e-3, -0.02e-3)
    for index in (np.argmax(volts > SUPPLY / 2), np.argmax(volts < SUPPLY / 2)):
        for a, b in [(0.9, 0.9), (0.0, 0.0), (SUPPLY, 0.85 * SUPPLY), (0.15 * SUPPLY, SUPPLY),
                     (0.85 * SUPPLY, 0.0), (0.0, 0.85 * SUPPLY)]:
            held_a, held_b = latch_a.copy(), latch_b.copy()
            held_a[index], held_b[index] = a, b
            with pytest.raises(MeasureError, match="not resolved"):
                decision_figures(residuals, rails, volts, held_a, held_b, supply)


def test_cmp_against_the_latch_fails():
    # CMP held at the first trial's rail while the StrongARM decided the
    # other way, for a trial decided high and one decided low.
    residuals, rails, volts, latch_a, latch_b, supply = bench(0.02e-3, -0.02e-3)
    for index in (np.argmax(volts > SUPPLY / 2), np.argmax(volts < SUPPLY / 2)):
        held_a, held_b = latch_a.copy(), latch_b.copy()
        held_a[index], held_b[index] = latch_b[index], latch_a[index]
        with pytest.raises(MeasureError, match="not resolved"):
            decision_figures(residuals, rails, volts, held_a, held_b, supply)


def test_garbled_trials_fail():
    residuals, rails, volts, latch_a, latch_b, supply = bench(0.02e-3, -0.02e-3)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, volts[:-1], latch_a, latch_b, supply)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, volts, latch_a[:-1], latch_b, supply)
    with pytest.raises(MeasureError):
        decision_figures(residuals, np.where(rails > 0, 0.0, rails), volts, latch_a, latch_b, supply)
    with pytest.raises(MeasureError):
        decision_figures(np.where(residuals == residuals[6], np.nan, residuals), rails, volts, latch_a, latch_b, supply)
    with pytest.raises(MeasureError):
        decision_figures(residuals, rails, volts, latch_a, np.where(latch_b > 0, np.inf, 0.0), supply)
    mine = rails < 0
    with pytest.raises(MeasureError):
        decision_figures(residuals[mine], rails[mine], volts[mine], latch_a[mine], latch_b[mine], supply[mine])


def test_calpath_file_and_its_faults(tmp_path):
    columns = bench(0.02e-3, -0.02e-3)
    table = np.column_stack([columns[0], columns[1], columns[2], columns[5], columns[3], columns[4]])
    path = tmp_path / "calpath.txt"
    np.savetxt(path, table)
    figures = post.calpath(tmp_path, SUPPLY)
    assert figures["trip_low_mv"] == pytest.approx(0.02, abs=1e3 * RESOLUTION / 2)
    assert figures["trip_high_mv"] == pytest.approx(-0.02, abs=1e3 * RESOLUTION / 2)
    np.savetxt(path, table[:, :4])
    with pytest.raises(MeasureError):
        post.calpath(tmp_path, SUPPLY)
    path.write_text(path.read_text().replace("e", "x", 1))
    with pytest.raises(MeasureError):
        post.calpath(tmp_path, SUPPLY)
    path.unlink()
    with pytest.raises(MeasureError):
        post.calpath(tmp_path, SUPPLY)
