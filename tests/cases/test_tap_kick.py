# ---------------------------------------------------------------------------
# test_tap_kick.py -- known answers of the tap disturbance
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf.measure import sleep_kick, tap_kick
from refbuf.wrdata import MeasureError

SUPPLY = 1.8
TAP = 0.3
OHMS = 10e3
STEP = 0.1e-9
TIME = np.linspace(0, 7e-6, 70001)
INDEX = np.arange(TIME.size)


def step(at, rise=1e-9):
    return SUPPLY * np.clip((TIME - at) / rise + 0.5, 0, 1)


def sample(at):
    return int(round(at / STEP))


def spike(at, height, tau=50e-9):
    """Exponential decay from a step of the given height on the sample at."""
    start = sample(at)
    return np.where(INDEX >= start, height * np.exp(-np.clip(TIME - TIME[start], 0, None) / tau), 0.0)


def flat(start, stop, height):
    return np.where((INDEX >= sample(start)) & (INDEX < sample(stop)), height, 0.0)


def lobe_fc(height, tau, end=0.02):
    """Charge in fC of an exponential lobe that ends at the given fraction of its height."""
    return 1e15 * height * tau * (1 - end) / OHMS


def one_wake(*events, enable=1e-6, ready=4.5e-6):
    return step(enable), step(ready), TAP + sum(events)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("height", [20e-3, -20e-3])
def test_exponential_spike_known_answer(height):
    # The lobe of h exp(-t / tau) ends at 2% of h, so it holds h tau (1 - 0.02) / R.
    kick, charge, t_kick = tap_kick(TIME, *one_wake(spike(2e-6, height)), SUPPLY)
    assert kick == pytest.approx(20e-3, abs=1e-9)
    assert 1e15 * charge == pytest.approx(lobe_fc(height, 50e-9), rel=3e-3)
    assert t_kick == pytest.approx(1e-6, abs=1e-12)


def test_charge_scales_with_the_source_resistance():
    waves = one_wake(spike(2e-6, 20e-3))
    charge = tap_kick(TIME, *waves, SUPPLY)[1]
    assert tap_kick(TIME, *waves, SUPPLY, source_ohms=20e3)[1] == pytest.approx(charge / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(1.5e-6, 3e-6), (3e-6, 1.5e-6)])
def test_larger_spike_wins_with_its_own_charge(first, second):
    small, large = spike(first, 10e-3, tau=80e-9), spike(second, -30e-3, tau=20e-9)
    kick, charge, t_kick = tap_kick(TIME, *one_wake(small, large), SUPPLY)
    assert kick == pytest.approx(30e-3, abs=1e-9)
    assert 1e15 * charge == pytest.approx(lobe_fc(-30e-3, 20e-9), rel=3e-3)
    assert t_kick == pytest.approx(second - 1e-6, abs=1e-12)


def test_spikes_before_enable_and_after_ready_do_not_count():
    events = [spike(0.5e-6, -80e-3), spike(2e-6, 5e-3), spike(4.6e-6, 80e-3, tau=20e-9), spike(6e-6, -80e-3)]
    kick, charge, t_kick = tap_kick(TIME, *one_wake(*events), SUPPLY)
    assert kick == pytest.approx(5e-3, abs=1e-9)
    assert 1e15 * charge == pytest.approx(lobe_fc(5e-3, 50e-9), rel=3e-3)
    assert t_kick == pytest.approx(1e-6, abs=1e-12)


def test_deviation_is_taken_from_the_settled_tap():
    # The tap stays 2 mV low once the buffer wakes, so its level in sleep is
    # not the settled tap.
    kick, charge, _ = tap_kick(TIME, *one_wake(flat(1e-6, 8e-6, -2e-3), spike(2e-6, -10e-3)), SUPPLY)
    assert kick == pytest.approx(10e-3, abs=1e-9)
    assert 1e15 * charge == pytest.approx(lobe_fc(-10e-3, 50e-9), rel=3e-3)


def test_lobe_ends_at_ready():
    # READY rises one time constant after the step.
    kick, charge, _ = tap_kick(TIME, *one_wake(spike(4.45e-6, 20e-3)), SUPPLY)
    assert kick == pytest.approx(20e-3, abs=1e-9)
    assert 1e15 * charge == pytest.approx(lobe_fc(20e-3, 50e-9, end=np.exp(-1)), rel=3e-3)


def test_change_of_sign_ends_the_lobe():
    event = flat(2e-6, 2.1e-6, 20e-3) + flat(2.1e-6, 2.2e-6, -10e-3)
    kick, charge, _ = tap_kick(TIME, *one_wake(event), SUPPLY)
    assert kick == pytest.approx(20e-3, abs=1e-9)
    assert 1e15 * charge == pytest.approx(200, rel=3e-3)


# ---------------------------------------------------------------------------
# A wake cut short by EN, then a full wake
# ---------------------------------------------------------------------------
def two_wakes(*events):
    en = step(1e-6) - step(2e-6) + step(3e-6)
    return en, step(5e-6), TAP + sum(events)


@pytest.mark.parametrize("heights, expected, at", [
    ((30e-3, 60e-3, -20e-3), 30e-3, 1.5e-6),
    ((20e-3, -60e-3, -30e-3), -30e-3, 4e-6),
])
def test_every_wake_counts_and_the_gap_does_not(heights, expected, at):
    cut_short, gap, second = heights
    waves = two_wakes(spike(1.5e-6, cut_short), spike(2.5e-6, gap), spike(4e-6, second))
    kick, charge, t_kick = tap_kick(TIME, *waves, SUPPLY)
    assert kick == pytest.approx(abs(expected), abs=1e-9)
    assert 1e15 * charge == pytest.approx(lobe_fc(expected, 50e-9), rel=3e-3)
    assert t_kick == pytest.approx(at - 1e-6, abs=1e-12)


# ---------------------------------------------------------------------------
# Inputs that give no figure
# ---------------------------------------------------------------------------
def test_missing_edges_fail():
    en, ready, vin = one_wake(spike(2e-6, 20e-3))
    with pytest.raises(MeasureError, match="EN never rises"):
        tap_kick(TIME, np.zeros(TIME.shape), ready, vin, SUPPLY)
    with pytest.raises(MeasureError, match="READY never rises"):
        tap_kick(TIME, en, np.zeros(TIME.shape), vin, SUPPLY)
    with pytest.raises(MeasureError, match="READY never rises"):
        tap_kick(TIME, en, step(0.5e-6) - step(0.8e-6), vin, SUPPLY)


def test_run_ending_before_the_level_window_fails():
    short = TIME < 5.45e-6
    en, ready, vin = one_wake(spike(2e-6, 20e-3))
    with pytest.raises(MeasureError, match="outside the run"):
        tap_kick(TIME[short], en[short], ready[short], vin[short], SUPPLY)


def test_garbled_vectors_fail():
    en, ready, vin = one_wake(spike(2e-6, 20e-3))
    with pytest.raises(MeasureError, match="one length"):
        tap_kick(TIME[:-1], en, ready, vin, SUPPLY)
    with pytest.raises(MeasureError, match="one length"):
        tap_kick(TIME, en, ready, vin[:-1], SUPPLY)
    with pytest.raises(MeasureError, match="not finite"):
        tap_kick(TIME, en, ready, np.where(INDEX == 30000, np.nan, vin), SUPPLY)
    backwards = TIME.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    with pytest.raises(MeasureError, match="backwards"):
        tap_kick(backwards, en, ready, vin, SUPPLY)


@pytest.mark.parametrize("ohms", [0.0, -10e3, np.nan])
def test_source_resistance_must_be_positive(ohms):
    with pytest.raises(MeasureError, match="resistance"):
        tap_kick(TIME, *one_wake(spike(2e-6, 20e-3)), SUPPLY, source_ohms=ohms)


# ---------------------------------------------------------------------------
# Sleep entry
# ---------------------------------------------------------------------------
def sleep_entry(*events, fall=5.8e-6, ready=4.5e-6):
    return step(1e-6) - step(fall), step(ready) - step(fall + 10e-9), TAP + sum(events)


@pytest.mark.parametrize("height", [15e-3, -15e-3])
def test_sleep_spike_known_answer(height):
    kick, t_kick = sleep_kick(TIME, *sleep_entry(spike(6.1e-6, height)), SUPPLY)
    assert kick == pytest.approx(15e-3, abs=1e-9)
    assert t_kick == pytest.approx(0.3e-6, abs=1e-12)


def test_spikes_outside_the_sleep_window_do_not_count():
    events = [spike(2e-6, 30e-3), spike(5.6e-6, -40e-3, tau=20e-9), spike(6.2e-6, 8e-3), spike(6.9e-6, 50e-3)]
    kick, t_kick = sleep_kick(TIME, *sleep_entry(*events), SUPPLY)
    assert kick == pytest.approx(8e-3, abs=1e-9)
    assert t_kick == pytest.approx(0.4e-6, abs=1e-12)


def test_sleep_deviation_is_taken_from_the_settled_tap():
    # The tap sits 2 mV low while the buffer is awake and returns at sleep.
    kick, t_kick = sleep_kick(TIME, *sleep_entry(flat(1e-6, 5.8e-6, -2e-3), spike(6e-6, 10e-3)), SUPPLY)
    assert kick == pytest.approx(12e-3, abs=1e-9)
    assert t_kick == pytest.approx(0.2e-6, abs=1e-12)


def test_enable_falling_in_a_wake_cut_short_is_not_a_sleep_entry():
    en = step(1e-6) - step(2e-6) + step(3e-6) - step(5.9e-6)
    vin = TAP + spike(2.2e-6, 50e-3) + spike(6.3e-6, -6e-3)
    kick, t_kick = sleep_kick(TIME, en, step(4.8e-6), vin, SUPPLY)
    assert kick == pytest.approx(6e-3, abs=1e-9)
    assert t_kick == pytest.approx(0.4e-6, abs=1e-12)


def test_no_sleep_entry_fails():
    with pytest.raises(MeasureError, match="never falls after READY"):
        sleep_kick(TIME, *one_wake(spike(2e-6, 20e-3)), SUPPLY)
    cut_short = step(1e-6) - step(2e-6) + step(3e-6)
    with pytest.raises(MeasureError, match="never falls after READY"):
        sleep_kick(TIME, cut_short, step(5e-6), TAP + spike(2.2e-6, 20e-3), SUPPLY)


def test_run_ending_inside_the_sleep_window_fails():
    short = TIME < 6.5e-6
    en, ready, vin = sleep_entry(spike(6.1e-6, 15e-3))
    with pytest.raises(MeasureError, match="sleep window"):
        sleep_kick(TIME[short], en[short], ready[short], vin[short], SUPPLY)


def test_sleep_before_the_settled_tap_fails():
    with pytest.raises(MeasureError, match="before the settled tap"):
        sleep_kick(TIME, *sleep_entry(spike(6.1e-6, 15e-3), fall=5.2e-6), SUPPLY)


def test_garbled_sleep_vectors_fail():
    en, ready, vin = sleep_entry(spike(6.1e-6, 15e-3))
    with pytest.raises(MeasureError, match="one length"):
        sleep_kick(TIME, en, ready[:-1], vin, SUPPLY)
    with pytest.raises(MeasureError, match="not finite"):
        sleep_kick(TIME, en, ready, np.where(INDEX == 61000, np.inf, vin), SUPPLY)
    with pytest.raises(MeasureError, match="window"):
        sleep_kick(TIME, en, ready, vin, SUPPLY, window=0.0)
