# ---------------------------------------------------------------------------
# test_model.py -- known answers of the calibration and settling model
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf import model
from refbuf import model_bench as bench
from refbuf.model_bench import read_die
from refbuf.wrdata import MeasureError

STEP = 0.36e-3
IDEAL = STEP * model.UNITS.astype(float)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def closed_form_step(time, a0, p1, zero, p2, height):
    """Step response of L/(1+L) for L = a0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)),
    by the residues of H(s)/s."""
    w1, wz, w2 = (2 * np.pi * x for x in (p1, zero, p2))
    numerator = np.array([a0 / wz, a0])
    denominator = np.polyadd(np.polymul([1 / w1, 1], [1 / w2, 1]), numerator)
    roots = np.roots(denominator)
    derivative = np.polyder(denominator)
    response = np.full(time.shape, a0 / (1 + a0), dtype=complex)
    for r in roots:
        response += np.polyval(numerator, r) / (r * np.polyval(derivative, r)) * np.exp(r * time)
    return height * response.real


def test_two_poles_and_zero_match_the_closed_form():
    a0, p1, zero, p2 = 100.0, 1e5, 2e7, 3e7
    time = np.arange(0, 400e-9, 0.1e-9)
    source = np.where(time < 10e-9, 0.0, 0.1)
    source[(time >= 10e-9) & (time < 10.1e-9)] = 0.05
    # natural * q is the output pole when the third pole is left out
    response = model.step_response(time, source, (a0, p1, zero, 1e9, p2 / 1e9), 1e12, 1e12, third_pole=False)
    expected = np.where(time >= 10e-9, closed_form_step(time - 10e-9, a0, p1, zero, p2, 0.1), 0.0)
    after = time > 12e-9
    assert np.max(np.abs(response[after] - expected[after])) < 1e-3 * 0.1
    final = 0.1 * a0 / (1 + a0)
    assert model.settling_time(time, response, 10e-9, final, band=1e-2) == pytest.approx(
        model.settling_time(time, expected, 10e-9, final, band=1e-2), rel=0.02)


def test_third_pole_slows_the_step():
    time = np.arange(0, 400e-9, 0.2e-9)
    source = np.where(time < 10e-9, 0.3, 0.75)
    poles = (4000.0, 3500.0, 1e9, 60e6, 0.8)
    times = [model.settling_time(time, model.step_response(time, source, poles, 1e10, 1e12, third), 10e-9,
                                 0.75 * 4000 / 4001) for third in (False, True)]
    assert times[1] > times[0]


def test_slew_limited_ramp():
    time = np.arange(0, 1.5e-6, 0.5e-9)
    source = np.where(time < 10e-9, 0.3, 1.3)
    rate = 5e6
    response = model.step_response(time, source, (4000.0, 2500.0, 1e9, 60e6, 0.7), 1e10, rate)
    assert model.slew_rate(time, response, 10e-9, 1e-6) == pytest.approx(rate, rel=0.05)
    # mid-ramp, the output follows the ramp, not the linear response
    assert np.interp(110e-9, time, response) == pytest.approx(0.3 + rate * 100e-9, abs=0.03)


def test_slew_rate_of_a_known_ramp_either_way():
    time = np.linspace(0, 1e-6, 2001)
    rising = np.clip(0.3 + 10e6 * (time - 0.1e-6), 0.3, 0.75)
    assert model.slew_rate(time, rising, 0, 1e-6) == pytest.approx(10e6, rel=1e-3)
    assert model.slew_rate(time, 1.05 - rising, 0, 1e-6) == pytest.approx(10e6, rel=1e-3)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 100001)
    signal = np.where(time < 0.1e-6, 0.0, 1 - np.exp(-(time - 0.1e-6) / 10e-9))
    assert model.settling_time(time, signal, 0.1e-6, 1.0) == pytest.approx(10e-9 * np.log(1e3), rel=1e-3)
    with pytest.raises(MeasureError):
        model.settling_time(time, signal, 0.1e-6, 2.0)


def test_loop_fit_recovers_its_parameters():
    frequency = np.logspace(2, 9, 281)
    truth = (3000.0, 4000.0, 30e6, 90e6, 0.8)
    fitted = model.fit_loop_gain(frequency, model.loop_gain(frequency, *truth))
    assert fitted == pytest.approx(truth, rel=1e-3)
    with pytest.raises(MeasureError):
        model.fit_loop_gain(frequency, np.full(frequency.shape, 10.0 + 0j))


def test_loop_fit_with_a_held_zero():
    frequency = np.logspace(2, 9, 281)
    truth = (3000.0, 4000.0, 30e6, 90e6, 0.8)
    fitted = model.fit_loop_gain(frequency, model.loop_gain(frequency, *truth), zero=30e6)
    assert fitted == pytest.approx(truth, rel=1e-3)
    # a zero held 20% off is kept, and the rest absorbs the difference
    shifted = model.fit_loop_gain(frequency, model.loop_gain(frequency, *truth), zero=36e6)
    assert shifted[2] == 36e6
    assert shifted[0] == pytest.approx(3000.0, rel=0.01)
    with pytest.raises(MeasureError):
        model.fit_loop_gain(frequency, model.loop_gain(frequency, *truth), zero=-1.0)


def test_compensation_zero():
    # 1.27 pF and 5.58 kOhm with gm5 of 2.61 mS: 1 / (2 pi Cc (Rc - 1/gm5))
    assert model.compensation_zero(2.61e-3, 5.58e3, 1.27e-12) == pytest.approx(24.2e6, rel=0.01)
    with pytest.raises(MeasureError):
        model.compensation_zero(2.61e-3, 300.0, 1.27e-12)


def test_input_pole():
    frequency = np.logspace(2, 9, 281)
    assert model.fit_input_pole(frequency, 1 / (1 + 1j * frequency / 57e6)) == pytest.approx(57e6, rel=1e-3)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_white_noise_of_one_trial():
    # white density d integrated over sinc^2(f T) gives d^2 / (2 T)
    frequency = np.logspace(0, 11, 20001)
    density = np.full(frequency.shape, 25e-9)
    assert model.trial_noise(frequency, density, 100e-9) == pytest.approx(25e-9 / np.sqrt(200e-9), rel=0.01)
    with pytest.raises(MeasureError):
        model.trial_noise(frequency, -density, 100e-9)
    with pytest.raises(MeasureError):
        model.trial_noise(frequency[::-1], density, 100e-9)


# ---------------------------------------------------------------------------
# DAC and search
# ---------------------------------------------------------------------------
def bowed_dac(offset_mid=1e-3, bow=2e-4, lower_gain=1.01):
    """Offsets at every code of a DAC whose lower half has a larger step and
    a pairwise term, written out code by code."""
    offsets = {}
    lower = lower_gain * IDEAL[:5]
    curvature = bow / STEP
    for code in range(64):
        bits = [(code >> k) & 1 for k in range(6)]
        if bits[5]:
            offsets[code] = offset_mid - sum(b * w for b, w in zip(bits, IDEAL[:5]))
        else:
            d = [-b * w for b, w in zip(bits, lower)]
            pairs = sum(d[i] * d[j] for i in range(5) for j in range(i + 1, 5))
            offsets[code] = offset_mid + IDEAL[5] + sum(d) + 2 * curvature * pairs
    return offsets


def test_superposition_round_trip():
    offsets = model.offset_at(np.arange(64), model.linear_dac(1e-3, IDEAL))
    assert offsets == pytest.approx(1e-3 + (32 - np.arange(64)) * STEP)
    dac = model.dac_from_offsets(offsets[list(model.DAC_CODES)])
    assert dac.upper == pytest.approx(IDEAL[:5])
    assert dac.lower == pytest.approx(IDEAL[:5])
    assert dac.msb == pytest.approx(IDEAL[5])
    assert dac.curvature == pytest.approx(0, abs=1e-9)


def test_lower_half_with_curvature():
    # 13 codes recover a DAC with a bowed lower half at all 64 codes
    truth = bowed_dac()
    dac = model.dac_from_offsets([truth[c] for c in model.DAC_CODES])
    assert dac.curvature == pytest.approx(2e-4 / STEP)
    assert dac.lower == pytest.approx(1.01 * IDEAL[:5])
    assert model.offset_at(np.arange(64), dac) == pytest.approx([truth[c] for c in range(64)], abs=1e-12)
    # one step near code 0 is longer than one near code 31
    offsets = model.offset_at(np.arange(33), dac)
    assert offsets[0] - offsets[1] > offsets[30] - offsets[31] > 0


def test_dac_needs_every_code():
    with pytest.raises(MeasureError):
        model.dac_from_offsets(np.zeros(len(model.DAC_CODES) - 1))


@pytest.mark.parametrize("offset, code", [(0.0, 32), (1e-3, 35), (-1e-3, 29), (20e-3, 63), (-20e-3, 0)])
def test_search_with_ideal_weights(offset, code):
    kept = model.sar_search(model.linear_dac([offset], IDEAL[None, :]), STEP / 2, 0.0, 0.0)
    assert kept.tolist() == [code]


def test_search_rounds_to_the_nearest_step():
    offsets = np.linspace(-10e-3, 10e-3, 2001)
    dac = model.linear_dac(offsets, np.tile(IDEAL, (offsets.size, 1)))
    kept = model.sar_search(dac, STEP / 2, 0.0, 0.0)
    assert np.max(np.abs(model.offset_at(kept, dac))) <= STEP / 2 + 1e-12


def test_search_follows_the_lower_half():
    # At -9.2 steps the linear DAC reaches zero at code 22.8, and one whose
    # lower half takes 10% longer steps at 22.8 / 1.1 = 20.7.
    linear = model.linear_dac([-9.2 * STEP], IDEAL[None, :])
    longer = model.Dac(linear.mid, linear.upper, linear.msb, 1.1 * linear.lower, np.zeros(1))
    assert model.sar_search(linear, STEP / 2, 0.0, 0.0).tolist() == [23]
    assert model.sar_search(longer, STEP / 2, 0.0, 0.0).tolist() == [21]


def test_trip_point_moves_the_code():
    # a trip point of 0.8 steps lies above the 0.28 mV that code 32 leaves
    # with HALF, so 0.1 mV of offset keeps code 31, which leaves 0.46 mV
    dac = model.linear_dac([0.1e-3], IDEAL[None, :])
    assert model.sar_search(dac, STEP / 2, 0.0, 0.0).tolist() == [32]
    assert model.sar_search(dac, STEP / 2, 0.8 * STEP, 0.8 * STEP).tolist() == [31]


def test_trip_from_the_rail_of_the_previous_trial():
    # The MSB trial uses the mean of the two trip points, and each later
    # trial the one of the rail that the previous decision left VO at. The
    # codes follow by hand from the residuals of an ideal DAC.
    dac = model.linear_dac([0.0], IDEAL[None, :])
    assert model.sar_search(dac, STEP / 2, 0.0, -6e-3).tolist() == [48]
    assert model.sar_search(dac, STEP / 2, -6e-3, 0.0).tolist() == [42]


# ---------------------------------------------------------------------------
# Decision error
# ---------------------------------------------------------------------------
def test_trip_points_from_the_trials():
    gain, error = 150.0, 0.05e-3
    residuals = np.array([1e-4, -1e-4, 1e-4])
    swings = gain * (residuals - error) + np.array([0, 0, 0.3e-3])
    low, high, found = model.trip_points(residuals, swings, [False, False, True], 0.0)
    assert found == pytest.approx(gain)
    assert low == pytest.approx(error)
    assert high == pytest.approx(error - 0.3e-3 / gain)
    low, _, _ = model.trip_points(residuals[[1, 0, 2]], swings[[1, 0, 2]], [False, False, True], 3e-3)
    assert low == pytest.approx(error + 3e-3 / gain)


def test_trial_without_gain_gives_the_limit():
    low, high, gain = model.trip_points([1e-4, -1e-4, 1e-4], [0.5, 0.5, 0.5], [False, False, True], 0.0)
    assert (low, high) == (model.TRIP_LIMIT, model.TRIP_LIMIT) and gain < model.GAIN_FLOOR


def test_latch_offset_from_a_ramp():
    ramp = np.linspace(-30e-3, 30e-3, 21)
    assert model.latch_offset(ramp, ramp > 4e-3) == pytest.approx(4.5e-3)
    with pytest.raises(MeasureError):
        model.latch_offset(ramp, ramp > 40e-3)
    with pytest.raises(MeasureError):
        model.latch_offset(ramp, (ramp > 0) & (ramp != ramp[15]))


# ---------------------------------------------------------------------------
# Spreads and the 99.7% figure
# ---------------------------------------------------------------------------
def test_p997_of_unit_gaussians():
    values = np.random.default_rng(5).standard_normal(200000)
    assert model.p997(values) == pytest.approx(2.97, abs=0.1)
    assert model.p997(-np.abs(values)) == pytest.approx(model.p997(values))
    with pytest.raises(MeasureError):
        model.p997([])


def test_fit_recovers_the_spreads_it_draws():
    truth = {"offset_mean": 0.2e-3, "offset_sigma": 2.5e-3, "step_mean": STEP, "step_sigma": 0.02,
             "unit_sigma": 0.03, "lower_mean": 1.008, "lower_sigma": 0.001, "bow_mean": 1.5e-4,
             "bow_sigma": 1e-5, "half_mean": 0.5, "half_sigma": 0.02,
             "trip_mean": [0.03e-3, 0.04e-3], "trip_cov": [[4e-9, 3e-9], [3e-9, 4e-9]]}
    dac, half_step, low, high = model.synthesise(truth, 4000, np.random.default_rng(2))
    fit = model.fit_spreads(dac, half_step, np.stack([low, high], axis=1), dac.mid)
    assert fit["offset_sigma"] == pytest.approx(2.5e-3, rel=0.05)
    assert fit["lower_mean"] == pytest.approx(1.008, abs=1e-4)
    assert fit["bow_mean"] == pytest.approx(1.5e-4, rel=0.01)
    assert fit["unit_sigma"] == pytest.approx(0.03, rel=0.05)
    assert fit["step_mean"] == pytest.approx(STEP, rel=0.01)
    assert fit["trip_mean"] == pytest.approx([0.03e-3, 0.04e-3], abs=5e-6)


def test_wider_units_raise_the_figure():
    base = {"offset_mean": 0.0, "offset_sigma": 2.5e-3, "step_mean": STEP, "step_sigma": 0.02,
            "unit_sigma": 0.025, "lower_mean": 1.0, "lower_sigma": 0.0, "bow_mean": 0.0, "bow_sigma": 0.0,
            "half_mean": 0.5, "half_sigma": 0.02, "trip_mean": [0.0, 0.0], "trip_cov": [[1e-10, 0], [0, 1e-10]]}
    narrow = model.p997(model.calibrate(base, 0.0, 1000, np.random.default_rng(1))[1])
    wide = model.p997(model.calibrate({**base, "unit_sigma": 0.25}, 0.0, 1000, np.random.default_rng(1))[1])
    assert narrow < STEP / 2 + 0.1e-3 < wide


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def test_offset_spread_from_more_samples_than_dies():
    truth = {"offset_mean": 0.0, "offset_sigma": 2.5e-3, "step_mean": STEP, "step_sigma": 0.02,
             "unit_sigma": 0.03, "lower_mean": 1.008, "lower_sigma": 0.001, "bow_mean": 1.5e-4,
             "bow_sigma": 1e-5, "half_mean": 0.5, "half_sigma": 0.02,
             "trip_mean": [0.0, 0.0], "trip_cov": [[1e-10, 0], [0, 1e-10]]}
    dac, half_step, low, high = model.synthesise(truth, 8, np.random.default_rng(3))
    offsets = np.concatenate((dac.mid, [-4e-3, 4e-3]))
    fit = model.fit_spreads(dac, half_step, np.stack([low, high], axis=1), offsets)
    assert fit["offset_sigma"] == pytest.approx(np.std(offsets, ddof=1))
    assert fit["offset_samples"] == 10
    with pytest.raises(MeasureError):
        model.fit_spreads(dac, half_step, np.stack([low, high], axis=1), dac.mid[:5])


def write_die(folder, dac_lines=None, trial_lines=None):
    if dac_lines is None:
        truth = bowed_dac()
        dac_lines = []
        for level in (0.3, 0.75):
            for code in model.DAC_CODES:
                dac_lines.append(f"{level} {code} 0 {truth[code]:.12g} 2.5e-4")
            dac_lines.append(f"{level} 32 1 {1e-3 + STEP / 2:.12g} 2.5e-4")
    if trial_lines is None:
        trial_lines = [f"{level} {pre} {r} {150 * r:.6g}"
                       for level in (0.3, 0.75) for pre, r in ((63, 1e-4), (63, -1e-4), (0, 1e-4))]
    (folder / "dac.txt").write_text("\n".join(dac_lines) + "\n")
    (folder / "trial.txt").write_text("\n".join(trial_lines) + "\n")
    return folder / "dac.txt", folder / "trial.txt"


def test_die_files_are_read(tmp_path):
    figures = read_die(*write_die(tmp_path))
    assert figures[0.3]["dac"].upper == pytest.approx(IDEAL[:5])
    assert figures[0.3]["dac"].lower == pytest.approx(1.01 * IDEAL[:5])
    assert figures[0.3]["dac"].curvature == pytest.approx(2e-4 / STEP, rel=1e-6)
    assert figures[0.75]["half_step"] == pytest.approx(STEP / 2)
    assert figures[0.3]["start_high"].tolist() == [False, False, True]


def test_missing_or_garbled_die_files_fail(tmp_path):
    dac, trial = write_die(tmp_path)
    lines = dac.read_text().splitlines()
    write_die(tmp_path, dac_lines=lines[:-1])
    with pytest.raises(MeasureError):
        read_die(dac, trial)
    write_die(tmp_path, dac_lines=lines[:3] + ["0.3 33 0 nan-ish 2.5e-4"] + lines[4:])
    with pytest.raises(MeasureError):
        read_die(dac, trial)
    write_die(tmp_path, dac_lines=[line.replace(" 40 ", " 41 ") for line in lines])
    with pytest.raises(MeasureError):
        read_die(dac, trial)
    write_die(tmp_path, dac_lines=[line.replace(" 31 ", " 30 ") for line in lines])
    with pytest.raises(MeasureError):
        read_die(dac, trial)
    write_die(tmp_path)
    trial.unlink()
    with pytest.raises(MeasureError):
        read_die(dac, trial)


# ---------------------------------------------------------------------------
# Pre-trim samples
# ---------------------------------------------------------------------------
class StandIn:
    """Runner that writes a fixed offset for each seed in place of ngspice."""

    def __init__(self, folder, offsets):
        self.folder, self.offsets, self.seeds = folder, offsets, []

    def run(self, deck, name, SEED, CIRCUIT):
        assert deck == "pretrim.sp" and CIRCUIT == "circuit"
        self.seeds.append(SEED)
        if SEED in self.offsets:
            low = self.offsets[SEED]
            (self.folder / "pretrim.txt").write_text(f"0.3 {low:.9g}\n0.75 {2 * low:.9g}\n")


def test_pretrim_follows_the_seed_list(tmp_path):
    offsets = {seed: 1e-3 * (seed % 7 - 3) for seed in range(1, 41)}
    runner = StandIn(tmp_path, offsets)
    first = bench.pretrim_offsets(runner, range(1, 31), {}, "circuit")
    assert runner.seeds == list(range(1, 31))
    assert first[0.3] == pytest.approx([offsets[s] for s in range(1, 31)])
    assert first[0.75] == pytest.approx([2 * offsets[s] for s in range(1, 31)])
    # four of each value from -3 to 3 mV, then -2 and -1 mV for seeds 29 and
    # 30, or 3 and -3 mV for seeds 34 and 35
    assert np.std(first[0.3], ddof=1) == pytest.approx(np.sqrt((117 - 30 * 0.1 ** 2) / 29) * 1e-3)
    shifted = bench.pretrim_offsets(StandIn(tmp_path, offsets), range(6, 36), {}, "circuit")
    assert np.std(shifted[0.3], ddof=1) == pytest.approx(np.sqrt(130 / 29) * 1e-3)


def test_pretrim_takes_the_dies_it_is_given(tmp_path):
    runner = StandIn(tmp_path, {3: 1e-3, 4: -1e-3})
    dies = {1: {0.3: 5e-3, 0.75: 6e-3}, 2: {0.3: -5e-3, 0.75: -6e-3}}
    offsets = bench.pretrim_offsets(runner, [1, 2, 3, 4], dies, "circuit")
    assert runner.seeds == [3, 4]
    assert offsets[0.3] == pytest.approx([5e-3, -5e-3, 1e-3, -1e-3])
    assert offsets[0.75] == pytest.approx([6e-3, -6e-3, 2e-3, -2e-3])


def test_pretrim_without_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.pretrim_offsets(StandIn(tmp_path, {1: 1e-3}), [1, 2], {}, "circuit")
    (tmp_path / "pretrim.txt").write_text("0.3 1e-3\n0.5 1e-3\n")
    with pytest.raises(MeasureError):
        bench.read_offsets(tmp_path / "pretrim.txt")


def test_same_die_within_its_tolerance():
    die = {0.3: 4.88594e-3, 0.75: 4.93047e-3}
    bench.same_die(1, die, {0.3: 4.88593e-3, 0.75: 4.93049e-3})
    for near, far in ((die[0.3], die[0.3] + 0.2e-3), (die[0.3] + 0.2e-3, die[0.3])):
        with pytest.raises(MeasureError):
            bench.same_die(1, {**die, 0.3: near}, {**die, 0.3: far})
    with pytest.raises(MeasureError):
        bench.same_die(1, die, {0.3: die[0.3], 0.75: float("nan")})


def write_config(folder, samples, included=30):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff/refbuf.toml").write_text(
        'include = "signoff/limits.toml"\n'
        + "".join(f'[[spec]]\nname = "row{k}"\nfigure = "mismatch.vos_mv"\nsamples = {n}\n'
                  for k, n in enumerate(samples))
        + '[[spec]]\nname = "other"\nfigure = "trim.step_err_mv"\nsamples = 12\n')
    (folder / "signoff/limits.toml").write_text(
        f'[[spec]]\nname = "locked"\nfigure = "mismatch.vos_mv"\nsamples = {included}\n')


def test_seeds_follow_the_mismatch_rows(tmp_path):
    write_config(tmp_path, [30, 30])
    assert bench.mismatch_seeds(tmp_path) == list(range(1, 31))
    write_config(tmp_path, [20], included=20)
    assert bench.mismatch_seeds(tmp_path) == list(range(1, 21))
    write_config(tmp_path, [30, 20])
    with pytest.raises(MeasureError):
        bench.mismatch_seeds(tmp_path)
    write_config(tmp_path, [], included=30)
    (tmp_path / "signoff/limits.toml").write_text("")
    with pytest.raises(MeasureError):
        bench.mismatch_seeds(tmp_path)
    (tmp_path / "signoff/refbuf.toml").write_text('include = "signoff/missing.toml"\n')
    with pytest.raises(MeasureError):
        bench.mismatch_seeds(tmp_path)


def test_circuit_of_a_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n* note\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert bench.mismatch_circuit(deck) == "* note\nr1 a 0 1k"
    deck.write_text("title line\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError):
        bench.mismatch_circuit(deck)
    deck.write_text("title line\n* note\n.control\nop\n.endc\n")
    with pytest.raises(MeasureError):
        bench.mismatch_circuit(deck)


# ---------------------------------------------------------------------------
# Circuit zero and load setting
# ---------------------------------------------------------------------------
SCHEMATIC_OTA = """.subckt refbuf_bias VDDA VSSA ON ON_B PB OK
xrb a b VSSA sky130_fd_pr__res_high_po w=1.41 l=40
.ends
.subckt refbuf_ota VDDA VSSA INP INN VO VOUT PB CAL CAL_B RST RST_B ON ON_B TRIMA TRIMB
+                RNG RNG_B
* Cc
xcc   ncc   TRIMB sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrc   ncc   nrc   VSSA sky130_fd_pr__res_high_po w=1.41 l=23
xcs   VO    v2    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrpb  PB    pbt   VSSA sky130_fd_pr__res_high_po w=0.35 l=100
.ends refbuf_ota
"""

EXTRACTED_OTA = """.subckt refbuf_ota VDDA VSSA INP INN VO VOUT PB CAL CAL_B RST RST_B ON ON_B TRIMA TRIMB RNG RNG_B
X26 n1 n2 VSSA sky130_fd_pr__res_high_po_0p35 l=10
X30 ncc nrc VSSA sky130_fd_pr__res_high_po_1p41 l=23
X63 VO v2 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X130 ncc TRIMB sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C0 ncc VSSA 1.2f
.ends
"""


@pytest.mark.parametrize("text, resistor", [
    (SCHEMATIC_OTA, "xres_high_po_copy rc_end 0 0 sky130_fd_pr__res_high_po w=1.41 l=23"),
    (EXTRACTED_OTA, "xres_high_po_copy rc_end 0 0 sky130_fd_pr__res_high_po_1p41 l=23"),
])
def test_compensation_devices_are_copied(tmp_path, text, resistor):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    rc, cc = bench.compensation_copies(path)
    assert rc == resistor
    assert cc.startswith("xcap_mim_m3_1_copy 0 cc_top sky130_fd_pr__cap_mim_m3_1")
    assert "25" in cc and "14" not in cc


def test_compensation_copies_need_one_rc(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC_OTA.replace("w=1.41 l=23", "w=0.35 l=23"))
    with pytest.raises(MeasureError, match="not the one Rc"):
        bench.compensation_copies(path)
    path.write_text(SCHEMATIC_OTA.replace("refbuf_ota", "other"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        bench.compensation_copies(path)


def test_zero_run_is_read(tmp_path):
    # 10 uA between the two runs over 4 mV of v1 gives 2.5 mS
    path = tmp_path / "zero.txt"
    path.write_text("rc 5.58e3\nv1 5e-6 0.602\nv1 -5e-6 0.598\ncc 1.27e-12\n")
    gm5, rc, cc = bench.read_zero_run(path)
    assert gm5 == pytest.approx(2.5e-3)
    assert (rc, cc) == (5.58e3, 1.27e-12)
    path.write_text("rc 5.58e3\nv1 5e-6 0.602\ncc 1.27e-12\n")
    with pytest.raises(MeasureError):
        bench.read_zero_run(path)
    path.write_text("rc 5.58e3\nv1 5e-6 0.6O2\nv1 -5e-6 0.598\ncc 1.27e-12\n")
    with pytest.raises(MeasureError):
        bench.read_zero_run(path)


def test_load_setting():
    assert bench.load_setting({}) == (0, 6e-12)
    assert bench.load_setting({"SIGNOFF_RANGE": "1"}) == (1, 12e-12)
    assert bench.load_setting({"SIGNOFF_RANGE": "1", "SIGNOFF_CLOAD": "8e-12"}) == (1, 8e-12)
    for bad in ({"SIGNOFF_RANGE": "2"}, {"SIGNOFF_CLOAD": "six"}, {"SIGNOFF_CLOAD": "1"}):
        with pytest.raises(bench.BenchError):
            bench.load_setting(bad)
