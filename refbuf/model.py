# ---------------------------------------------------------------------------
# model.py -- calibration and settling model of the buffer
# ---------------------------------------------------------------------------
from typing import NamedTuple

import numpy as np
from scipy import integrate, optimize

from .wrdata import MeasureError

BITS = 6
LOW_BITS = BITS - 1
MID_CODE = 32
UNITS = 2 ** np.arange(BITS)

# Operating points of the DAC model
UPPER_CODES = MID_CODE + UNITS[:LOW_BITS]
LOWER_CODES = UNITS[:LOW_BITS]
TOP_LOWER   = MID_CODE - 1
DAC_CODES   = (MID_CODE, *UPPER_CODES, 0, *LOWER_CODES, TOP_LOWER)

# A trial whose swing moves by less than the residual itself has no gain to
# invert, and a trip point beyond the whole trim range stands for it.
GAIN_FLOOR = 1.0
TRIP_LIMIT = 50e-3

P997 = 0.997


# ---------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------
def code_bits(codes):
    codes = np.asarray(codes, dtype=int)
    return (codes[..., None] >> np.arange(BITS)) & 1


class Dac(NamedTuple):
    """Trim DAC of one die or of many (leading axis), every weight being the
    drop of the offset when its bit is set."""
    mid:       np.ndarray
    upper:     np.ndarray
    msb:       np.ndarray
    lower:     np.ndarray
    curvature: np.ndarray


def dac_from_offsets(offsets):
    """DAC of the offsets at DAC_CODES, the codes on the last axis.

    Each low bit's upper weight is read on code 32 and its lower weight on
    code 0. The curvature is the pairwise term that makes code 31 exact.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape[-1] != len(DAC_CODES):
        raise MeasureError(f"the DAC needs the offsets at the {len(DAC_CODES)} codes {DAC_CODES}")
    at = dict(zip(DAC_CODES, np.moveaxis(offsets, -1, 0)))
    upper = at[MID_CODE][..., None] - np.stack([at[c] for c in UPPER_CODES], axis=-1)
    lower = at[0][..., None] - np.stack([at[c] for c in LOWER_CODES], axis=-1)
    drop = lower.sum(axis=-1)
    pairs = drop ** 2 - (lower ** 2).sum(axis=-1)

    # A first stage driven into its rail leaves some low bits without effect,
    # and a lower half with one moving bit or none has no pair to fit, so it
    # gets no pairwise term.
    bend = at[TOP_LOWER] - at[0] + drop
    curvature = np.divide(bend, pairs, out=np.zeros_like(bend), where=pairs != 0)
    return Dac(at[MID_CODE], upper, at[0] - at[MID_CODE], lower, curvature)


def linear_dac(offset_mid, weights):
    """DAC without curvature whose two halves share the weights of bits 0 to 4."""
    offset_mid = np.asarray(offset_mid, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if weights.shape[-1] != BITS:
        raise MeasureError(f"the DAC needs {BITS} weights")
    low = weights[..., :LOW_BITS]
    return Dac(offset_mid, low, weights[..., LOW_BITS], low, np.zeros(offset_mid.shape))


def offset_at(codes, dac, half=0, half_step=0.0):
    """Closed-loop offset at each code, with the half-step cell steered by half.

    Codes 32 to 63 are code 32 less the upper weights of their set bits. With
    bit 5 clear the low units interact and a unit's step grows by nearly 1%
    from code 31 down to code 0, so the lower half starts from code 0 and
    carries one pairwise term, fitted at code 31:

        offset(c) = offset(0) + sum_k b_k d_k + 2 q sum_{i<j} b_i b_j d_i d_j

    with d_k = -lower_k and q = curvature.
    """
    bits = code_bits(codes)
    low, msb = bits[..., :LOW_BITS], bits[..., LOW_BITS]
    upper = dac.mid - (low * dac.upper).sum(axis=-1)

    # twice the sum over pairs of bits
    steps = low * dac.lower
    drop = steps.sum(axis=-1)
    pairs = drop ** 2 - (steps ** 2).sum(axis=-1)
    lower = dac.mid + dac.msb - drop + dac.curvature * pairs

    return np.where(msb == 1, upper, lower) + half * np.asarray(half_step)


# ---------------------------------------------------------------------------
# Search of refbuf_ctrl
# ---------------------------------------------------------------------------
def sar_search(dac, half_step, trip_low, trip_high, noise=None):
    """Kept code of the search for each die.

    The search starts at code 100000 with HALF set and decides one bit in
    each trial, MSB first. CMP is high when the residual at the trial code,
    plus the decision noise, lies above the die's trip point. The trip point
    depends on the rail where the previous trial left VO: high after CMP was
    high. The first trial starts from the closed loop, between the two.
    """
    dies = np.size(dac.mid)
    if noise is None:
        noise = np.zeros((dies, BITS))
    code = np.full(dies, MID_CODE)
    mask = MID_CODE
    trip = (np.asarray(trip_low) + np.asarray(trip_high)) / 2
    for bit in range(BITS):
        residual = offset_at(code, dac, 1, half_step)
        cmp = residual + noise[:, bit] > trip
        code = np.where(cmp, code | (mask >> 1), (code & ~mask) | (mask >> 1))
        mask >>= 1
        trip = np.where(cmp, trip_high, trip_low)
    return code


# ---------------------------------------------------------------------------
# Decision error
# ---------------------------------------------------------------------------
def trip_points(residuals, swings, start_high, latch_offset):
    """(trip point from the low rail, from the high rail, trial gain) of one
    die at one input level.

    Two trials from the low rail give the gain from the residual to the swing
    of VO at STROBE, and the trial from the high rail is read with that gain.
    The latch flips where the swing equals its own offset.
    """
    residuals = np.asarray(residuals, dtype=float)
    swings = np.asarray(swings, dtype=float)
    start_high = np.asarray(start_high, dtype=bool)
    low, high = np.nonzero(~start_high)[0], np.nonzero(start_high)[0]
    if low.size != 2 or high.size != 1 or not np.all(np.isfinite(swings)):
        raise MeasureError("a die needs two finite trials from the low rail and one from the high rail")
    if residuals[low[0]] == residuals[low[1]]:
        raise MeasureError("the two trials from the low rail share one residual")

    gain = (swings[low[0]] - swings[low[1]]) / (residuals[low[0]] - residuals[low[1]])
    if gain < GAIN_FLOOR:
        return TRIP_LIMIT, TRIP_LIMIT, gain
    trips = [residuals[k] + (latch_offset - swings[k]) / gain for k in (low[0], high[0])]
    return *np.clip(trips, -TRIP_LIMIT, TRIP_LIMIT), gain


def latch_offset(differences, decisions):
    """Input difference at which a latch turns from low to high on a rising ramp,
    midway between its last low and its first high decision."""
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if differences.shape != decisions.shape or differences.size < 2:
        raise MeasureError("the ramp and the decisions must have one length of two or more")
    if np.any(np.diff(differences) <= 0):
        raise MeasureError("the latch ramp must rise")
    if decisions[0] or not decisions[-1]:
        raise MeasureError("the latch ramp does not cross the latch's offset")
    first_high = np.argmax(decisions)
    if not np.all(decisions[first_high:]):
        raise MeasureError("the latch decided low again after its first high decision")
    return float((differences[first_high - 1] + differences[first_high]) / 2)


# ---------------------------------------------------------------------------
# Spreads and synthetic dies
# ---------------------------------------------------------------------------
def fit_spreads(dac, half_step, trips, offsets):
    """Means and spreads of the sampled dies, the pre-trim offset from its own
    samples at code 32, which may outnumber the dies.

    Each bit's weight is read against the die's own mean step, so the unit
    spread follows from the variance of that ratio, sigma^2 (1/n - 1/63) for a
    bit of n units. The lower half is the upper half scaled by one ratio a die,
    and its curvature is kept in units of 1/step.
    """
    half_step = np.asarray(half_step, dtype=float)
    trips = np.asarray(trips, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    mid = np.asarray(dac.mid, dtype=float)
    samples = mid.size
    weights = np.concatenate((np.asarray(dac.upper, dtype=float), np.asarray(dac.msb, dtype=float)[:, None]), axis=1)
    lower = np.asarray(dac.lower, dtype=float)
    curvature = np.asarray(dac.curvature, dtype=float)
    if samples < 3 or mid.shape != (samples,) or weights.shape != (samples, BITS) \
            or lower.shape != (samples, LOW_BITS) or curvature.shape != (samples,) \
            or half_step.shape != (samples,) or trips.shape != (samples, 2):
        raise MeasureError("the fit needs at least three dies with a full set of figures each")
    if offsets.ndim != 1 or offsets.size < samples:
        raise MeasureError("the pre-trim offset needs at least the sampled dies")
    if not all(np.all(np.isfinite(x)) for x in (weights, lower, curvature, half_step, trips, offsets)):
        raise MeasureError("a sampled figure is not finite")

    step = weights.sum(axis=1) / (2 ** BITS - 1)
    if np.any(step <= 0):
        raise MeasureError("a sampled DAC does not lower the offset with the code")
    ratio = weights / (UNITS * step[:, None])
    unit_sigma = np.sqrt(np.mean((ratio - 1) ** 2 / (1 / UNITS - 1 / (2 ** BITS - 1))))
    half_ratio = half_step / step
    lower_ratio = lower.sum(axis=1) / weights[:, :LOW_BITS].sum(axis=1)
    bow = curvature * step
    return {
        "offset_mean": float(offsets.mean()),
        "offset_sigma": float(offsets.std(ddof=1)),
        "offset_samples": int(offsets.size),
        "step_mean": float(step.mean()),
        "step_sigma": float(step.std(ddof=1) / step.mean()),
        "unit_sigma": float(unit_sigma),
        "lower_mean": float(lower_ratio.mean()),
        "lower_sigma": float(lower_ratio.std(ddof=1)),
        "bow_mean": float(bow.mean()),
        "bow_sigma": float(bow.std(ddof=1)),
        "half_mean": float(half_ratio.mean()),
        "half_sigma": float(half_ratio.std(ddof=1)),
        "trip_mean": trips.mean(axis=0).tolist(),
        "trip_cov": np.cov(trips, rowvar=False).tolist(),
    }


def synthesise(fit, dies, rng):
    """Independent dies drawn from the fitted spreads: (DAC, half step, trip
    point from the low rail, from the high rail)."""
    offset_mid = fit["offset_mean"] + fit["offset_sigma"] * rng.standard_normal(dies)
    step = fit["step_mean"] * (1 + fit["step_sigma"] * rng.standard_normal(dies))
    units = step[:, None] * (1 + fit["unit_sigma"] * rng.standard_normal((dies, 2 ** BITS - 1)))
    edges = np.concatenate(([0], np.cumsum(UNITS)))
    weights = np.stack([units[:, edges[k]:edges[k + 1]].sum(axis=1) for k in range(BITS)], axis=1)
    half_step = step * (fit["half_mean"] + fit["half_sigma"] * rng.standard_normal(dies))
    trips = rng.multivariate_normal(fit["trip_mean"], fit["trip_cov"], dies, method="eigh")

    # lower half from the same units
    lower_ratio = fit["lower_mean"] + fit["lower_sigma"] * rng.standard_normal(dies)
    curvature = (fit["bow_mean"] + fit["bow_sigma"] * rng.standard_normal(dies)) / step
    upper = weights[:, :LOW_BITS]
    dac = Dac(offset_mid, upper, weights[:, LOW_BITS], upper * lower_ratio[:, None], curvature)
    return dac, half_step, trips[:, 0], trips[:, 1]


def calibrate(fit, noise_sigma, dies, rng):
    """(kept code, offset after calibration) of synthetic dies."""
    dac, half_step, trip_low, trip_high = synthesise(fit, dies, rng)
    noise = noise_sigma * rng.standard_normal((dies, BITS))
    code = sar_search(dac, half_step, trip_low, trip_high, noise)
    return code, offset_at(code, dac)


def p997(values):
    """Magnitude that 99.7% of the values do not exceed."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the offsets must be finite and not empty")
    return float(np.quantile(np.abs(values), P997))


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def trial_noise(frequency, density, window):
    """Input-referred rms noise of one trial that integrates for window
    seconds, weighted by the integrator's sinc^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum needs rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("the noise spectrum holds a value that is negative or not finite")
    power = density ** 2 * np.sinc(frequency * window) ** 2
    return float(np.sqrt(np.trapezoid(power, frequency)))


# ---------------------------------------------------------------------------
# Loop and settling
# ---------------------------------------------------------------------------
def loop_gain(frequency, a0, p1, zero, natural, q):
    """First-stage pole p1 and the Rc zero, with the output pole and the
    third pole of the Rc-Cc branch as one second-order section (natural
    frequency and Q), every frequency in Hz. Q below 0.5 is a real pair."""
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 * (1 + s / zero) / ((1 + s / p1) * (1 + s / (q * natural) + (s / natural) ** 2))


def fit_loop_gain(frequency, gain, floor=0.2, zero=None):
    """(A0, p1, zero, natural frequency, Q) of loop_gain, fitted to the
    measured loop gain down to a magnitude of floor. Below that the loop no
    longer shapes the step, while the mirror doublet and the sampling switch
    would pull the fit. A zero given in Hz is held and the rest fitted.
    Left free, the zero trades against the pole pair and can land anywhere
    from tens of MHz to far beyond the band."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    used = np.abs(gain) >= floor
    if used.sum() < 10 or np.abs(gain[0]) <= 1:
        raise MeasureError("the loop gain has too few points above its floor")
    if zero is not None and not (np.isfinite(zero) and zero > 0):
        raise MeasureError(f"the held zero must be a positive frequency, not {zero}")
    f, g = frequency[used], gain[used]
    a0 = np.abs(g[0])
    below = np.nonzero(np.abs(g) < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one")
    ugb = f[below[0]]
    start = np.log([a0, ugb / a0, 1.5 * ugb, 3 * ugb, 0.5])

    def expand(x):
        values = np.exp(x)
        return values if zero is None else np.insert(values, 2, zero)

    def residual(x):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            ratio = np.log(loop_gain(f, *expand(x)) / g)
        return np.nan_to_num(np.concatenate((ratio.real, ratio.imag)), nan=1e6, posinf=1e6, neginf=-1e6)

    if zero is not None:
        start = np.delete(start, 2)
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasureError(f"the loop-gain fit failed: {result.message}")
    return tuple(float(v) for v in expand(result.x))


def compensation_zero(gm5, rc, cc):
    """Zero in Hz of the Rc-Cc branch with the second stage's gm5."""
    if not (gm5 > 0 and cc > 0 and rc > 1 / gm5):
        raise MeasureError(f"no zero in the right half-plane for gm5 {gm5} S, Rc {rc} Ohm, Cc {cc} F")
    return 1 / (2 * np.pi * cc * (rc - 1 / gm5))


def fit_input_pole(frequency, transfer, top=200e6):
    """Pole in Hz of the source resistor against the buffer's input, from
    v(vin)/v(vsrc)."""
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    used = frequency <= top
    if used.sum() < 5:
        raise MeasureError("the input transfer has too few points")
    f, h = frequency[used], transfer[used]

    def residual(x):
        error = 1 / (1 + 1j * f / np.exp(x[0])) - h
        return np.concatenate((error.real, error.imag))

    result = optimize.least_squares(residual, [np.log(top)], method="lm")
    return float(np.exp(result.x[0]))


def step_response(time, source, parameters, input_pole, slew_rate, third_pole=True):
    """Output of the buffer in unity gain for a source waveform.

    The source passes the input pole, the first stage drives its pole p1
    through the tail-limited e_sat tanh(e / e_sat), with e_sat = SR / (2 pi
    GBW) as a pair in weak inversion gives, and the Rc zero and the
    second-order section follow. Without the third pole the section keeps
    only its first-order term, the output pole.
    """
    a0, p1, zero, natural, q = parameters
    w1, wz, wn, win = (2 * np.pi * x for x in (p1, zero, natural, input_pole))
    e_sat = slew_rate / (a0 * w1)

    def derivative(t, x):
        vin, x1, vout, rate = x
        dx1 = w1 * (a0 * e_sat * np.tanh((vin - vout) / e_sat) - x1)
        drive = x1 + dx1 / wz
        if third_pole:
            acceleration = wn ** 2 * (drive - vout) - wn / q * rate
        else:
            acceleration = 0.0
            rate = q * wn * (drive - vout)
        return [win * (np.interp(t, time, source) - vin), dx1, rate, acceleration]

    v0 = source[0] * a0 / (1 + a0)
    solution = integrate.solve_ivp(derivative, (time[0], time[-1]), [source[0], v0, v0, 0.0], t_eval=time,
                                   method="LSODA", rtol=1e-9, atol=1e-10, max_step=0.5e-9)
    if not solution.success:
        raise MeasureError(f"the step response failed: {solution.message}")
    return solution.y[2]


def settling_time(time, signal, start, final, stop=np.inf, band=1e-3):
    """Time from start until the signal stays within band times |final| of
    final up to stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasureError("the step waveform must be finite with one time point per value")
    after = (time >= start) & (time <= stop)
    error = np.abs(signal[after] - final) - band * abs(final)
    t = time[after]
    if error.size < 2 or error[-1] > 0:
        raise MeasureError("the step never settles within the band")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    crossing = t[k] + error[k] / (error[k] - error[k + 1]) * (t[k + 1] - t[k])
    return float(crossing - start)


def slew_rate(time, signal, start, stop, window=5e-9):
    """Largest rate of change of the signal over window seconds within
    [start, stop], as a magnitude."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the slew window lies outside the run")
    grid = np.arange(start, stop, window / 5)
    values = np.interp(grid, time, signal)
    return float(np.max(np.abs(values[5:] - values[:-5])) / window)
