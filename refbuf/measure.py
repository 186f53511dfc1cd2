# ---------------------------------------------------------------------------
# measure.py -- figures of the reference buffer from simulated data
# ---------------------------------------------------------------------------
import numpy as np

from .wrdata import MeasureError

SAMPLE_DELAY = 1e-6       # sample after READY
OFFSET_WINDOW = 100e-9    # offset averaged before the sample
SUPPLY_FLOOR = 1.62       # lowest specified supply


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain from Tian's two injections at one break point.

    Run 1 drives the series voltage source, run 2 the shunt current source;
    v is the node on the load side of the probe and i the current of the
    voltage source as ngspice reports it.
    """
    arrays = [np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2)]
    if len({x.shape for x in arrays}) != 1 or arrays[0].size < 2:
        raise MeasureError("the four probe vectors must have one common length of two or more")
    v1, i1, v2, i2 = arrays
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_figures(frequency, gain):
    """(DC gain in dB, unity-gain frequency in Hz, phase margin in degrees)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasureError("frequency and gain must be vectors of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must rise from above zero")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("the loop gain is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls below one")

    # Log interpolation between the points around the crossing
    k = below[0]
    ratio = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    log_f = np.log(frequency[k - 1]) + ratio * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    phase = np.unwrap(np.angle(gain))
    phase_at = phase[k - 1] + ratio * (phase[k] - phase[k - 1])

    a0_db = 20 * np.log10(magnitude[0])
    pm_deg = 180.0 + np.degrees(phase_at)
    return float(a0_db), float(np.exp(log_f)), float(pm_deg)


def ugb_ratio(ugb_hz, gm1, cc):
    """Measured unity-gain frequency over gm1 / (2 pi Cc)."""
    if gm1 <= 0 or cc <= 0:
        raise MeasureError("gm1 and Cc must be positive")
    return ugb_hz / (gm1 / (2 * np.pi * cc))


# ---------------------------------------------------------------------------
# Trim DAC
# ---------------------------------------------------------------------------
def trim_figures(codes, offsets, middle=32):
    """(range from the middle code on the smaller side, full span over 63,
    worst single-step error), all in the unit of the offsets.

    A higher code must lower the offset; a reversed DAC gives negative
    figures, which fail their rows.
    """
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if codes.shape != offsets.shape or sorted(codes.tolist()) != list(range(64)):
        raise MeasureError("the trim sweep must hold each code 0 to 63 exactly once")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset of the trim sweep is not finite")
    offset = offsets[np.argsort(codes)]

    range_low = offset[0] - offset[middle]
    range_high = offset[middle] - offset[63]
    lsb = (offset[0] - offset[63]) / 63
    steps = offset[:-1] - offset[1:]
    return float(min(range_low, range_high)), float(lsb), float(np.max(np.abs(steps - lsb)))


# ---------------------------------------------------------------------------
# Calibration path
# ---------------------------------------------------------------------------
RAILS = {-1.0: "low", 1.0: "high"}
RAIL_MARGIN = 0.1         # resolved output, fraction of the supply from a rail


def decision_figures(residuals, start_rails, cmp_volts, latch_a, latch_b, supply):
    """(decision threshold, trip point from the low rail, trip point from the
    high rail), in the unit of the residuals.

    latch_a and latch_b are the StrongARM outputs (oa, ob) when CMP is read.
    The SR latch holds the previous decision until one of them rises, so CMP
    alone cannot show that a trial has resolved. Each trial must have one
    output within the margin of either rail and CMP at the rail set by ob.

    Taken by rail, the decisions must turn from low to high once as the
    residual rises. A trip point is the middle of that gap, and the threshold
    is the largest magnitude at the ends of the two gaps.
    """
    residuals = np.asarray(residuals, dtype=float)
    start_rails = np.asarray(start_rails, dtype=float)
    cmp_volts = np.asarray(cmp_volts, dtype=float)
    latch_a = np.asarray(latch_a, dtype=float)
    latch_b = np.asarray(latch_b, dtype=float)
    supply = np.broadcast_to(np.asarray(supply, dtype=float), residuals.shape)
    arrays = (residuals, start_rails, cmp_volts, latch_a, latch_b)
    if len({array.shape for array in arrays}) != 1 or residuals.size == 0:
        raise MeasureError("residuals, start rails, CMP and latch levels must have one length")
    if not set(np.unique(start_rails)) <= set(RAILS):
        raise MeasureError("a start rail must be +1 or -1")
    if not (all(np.all(np.isfinite(array)) for array in arrays) and np.all(supply > 0)):
        raise MeasureError("a calibration trial holds a value that is not finite")

    # Resolved trials only
    low_level, high_level = RAIL_MARGIN * supply, (1 - RAIL_MARGIN) * supply
    high = cmp_volts >= high_level
    set_b = (latch_b >= high_level) & (latch_a <= low_level)
    set_a = (latch_a >= high_level) & (latch_b <= low_level)
    resolved = (high | (cmp_volts <= low_level)) & (set_a | set_b) & (high == set_b)
    if not np.all(resolved):
        residual = residuals[np.argmin(resolved)]
        raise MeasureError(f"the trial at {1e3 * residual:.4g} mV had not resolved when CMP was read")

    trips, ends = [], []
    for rail, name in RAILS.items():
        mine = start_rails == rail
        below = residuals[mine & ~high]
        above = residuals[mine & high]
        if below.size == 0 or above.size == 0:
            raise MeasureError(f"the trials from the {name} rail were never decided both ways")
        if below.max() >= above.min():
            raise MeasureError(f"from the {name} rail, {1e3 * below.max():.4g} mV was decided low "
                               f"and {1e3 * above.min():.4g} mV high")
        trips.append((below.max() + above.min()) / 2)
        ends += [abs(below.max()), abs(above.min())]
    return float(max(ends)), float(trips[0]), float(trips[1])


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------
def _check_waveform(time, *signals):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.size < 2 or any(array.shape != time.shape for array in arrays):
        raise MeasureError("the waveform vectors must have one length of two or more")
    if not all(np.all(np.isfinite(array)) for array in (time, *arrays)):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time vector runs backwards")
    return time, arrays


def rising_edges(time, signal, level):
    """Times at which the signal crosses the level going up."""
    time, (signal,) = _check_waveform(time, signal)
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop]."""
    time, (signal,) = _check_waveform(time, signal)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def _wake_edges(time, en, ready, supply, enable=0):
    """Times of an EN rising edge, picked by its index, and of the first
    READY after it."""
    enables = rising_edges(time, en, supply / 2)
    if enables.size == 0:
        raise MeasureError("EN never rises")
    if not -enables.size <= enable < enables.size:
        raise MeasureError(f"there is no EN rising edge of index {enable} among {enables.size}")
    readies = rising_edges(time, ready, supply / 2)
    readies = readies[readies > enables[enable]]
    if readies.size == 0:
        raise MeasureError("READY never rises after EN")
    return enables[enable], readies[0]


def wake_figures(time, en, ready, vout, vin, idd, supply, enable=0):
    """Figures of one wake: enable to ready (s), output error at ready (%),
    offset (V) and active supply current (A, positive).

    The wake starts at the EN rising edge of the given index (the first by
    default, -1 for the last) and ends with the first READY after it.
    """
    time, (en, ready, vout, vin, idd) = _check_waveform(time, en, ready, vout, vin, idd)
    t_enable, t_ready = _wake_edges(time, en, ready, supply, enable)
    t_sample = t_ready + SAMPLE_DELAY

    final = window_mean(time, vout, t_sample - OFFSET_WINDOW, t_sample)
    if abs(final) <= 0:
        raise MeasureError("the output is zero at the sample")
    error = abs(np.interp(t_ready, time, vout) - final) / abs(final)
    offset = abs(window_mean(time, vout - vin, t_sample - OFFSET_WINDOW, t_sample))
    current = -window_mean(time, idd, t_ready, t_sample)
    return t_ready - t_enable, 100 * error, offset, current


LOBE_FLOOR = 0.02         # lobe edge, fraction of the peak


def _wake_windows(time, en, ready, supply):
    """(start, stop) of every wake, from EN rising to EN falling or READY
    rising, whichever comes first, or to the end of the run."""
    ends = np.concatenate((rising_edges(time, -en, -supply / 2), rising_edges(time, ready, supply / 2)))
    windows = []
    for start in rising_edges(time, en, supply / 2):
        later = ends[ends > start]
        windows.append((start, later.min() if later.size else time[-1]))
    return windows


def settled_tap(time, en, ready, vin, supply):
    """Level the VIN tap settles to: its mean over the offset window, which
    ends SAMPLE_DELAY after the first READY rising edge that follows the
    first EN rising edge."""
    time, (en, ready, vin) = _check_waveform(time, en, ready, vin)
    _, t_ready = _wake_edges(time, en, ready, supply)
    t_sample = t_ready + SAMPLE_DELAY
    return window_mean(time, vin, t_sample - OFFSET_WINDOW, t_sample)


def _crossing(time, values, before, after):
    """Time between two samples at which the values pass through zero."""
    fraction = values[before] / (values[before] - values[after])
    return time[before] + fraction * (time[after] - time[before])


def tap_kick(time, en, ready, vin, supply, source_ohms=10e3):
    """Largest disturbance of the VIN tap during calibration: peak (V, a
    magnitude), charge of its event (C) and time of the peak after the first
    EN rising edge (s).

    The settled tap is taken by settled_tap. A wake runs from each EN
    rising edge to the next EN falling edge or READY rising edge, whichever
    is earlier, and every wake of the run counts. The peak is the largest
    |VIN - settled tap| inside a wake.

    The charge is the integral of (VIN - settled tap) / source_ohms, the
    current the event drives through the tap's source resistance, over the
    lobe that holds the peak. The lobe stays inside its wake and ends on each
    side where the deviation, taken with the sign of the peak, falls below
    LOBE_FLOOR of the peak magnitude, so a change of sign also ends it. The
    charge carries the sign of the peak, and a positive charge was put onto
    the pin.
    """
    time, (en, ready, vin) = _check_waveform(time, en, ready, vin)
    if not (np.isfinite(source_ohms) and source_ohms > 0):
        raise MeasureError("the source resistance must be positive")
    t_enable, _ = _wake_edges(time, en, ready, supply)
    deviation = vin - settled_tap(time, en, ready, vin, supply)

    # Peak over the samples inside any wake
    windows = _wake_windows(time, en, ready, supply)
    inside = np.zeros(time.shape, dtype=bool)
    for start, stop in windows:
        inside |= (time > start) & (time < stop)
    if not np.any(inside):
        raise MeasureError("no sample lies inside a wake")
    peak = int(np.argmax(np.where(inside, np.abs(deviation), -1.0)))
    start, stop = next((start, stop) for start, stop in windows if start < time[peak] < stop)

    # Lobe around the peak, edges interpolated to the floor
    excess = np.sign(deviation[peak]) * deviation - LOBE_FLOOR * abs(deviation[peak])
    outside = np.nonzero((excess < 0) | (time <= start) | (time >= stop))[0]
    before, after = outside[outside < peak].max(), outside[outside > peak].min()
    t_first = max(start, _crossing(time, excess, before, before + 1)) if excess[before] < 0 else start
    t_last = min(stop, _crossing(time, excess, after - 1, after)) if excess[after] < 0 else stop
    grid = np.concatenate(([t_first], time[before + 1:after], [t_last]))
    charge = np.trapezoid(np.interp(grid, time, deviation), grid) / source_ohms
    return float(abs(deviation[peak])), float(charge), float(time[peak] - t_enable)


def sleep_kick(time, en, ready, vin, supply, window=1e-6):
    """Largest disturbance of the VIN tap on entering sleep: peak (V, a
    magnitude) and time of the peak after its EN falling edge (s).

    An EN falling edge enters sleep when READY rose since the EN rising edge
    before it. The peak is the largest |VIN - settled tap| over the samples
    within the window after any such edge, with the settled tap taken as
    tap_kick takes it.
    """
    time, (en, ready, vin) = _check_waveform(time, en, ready, vin)
    if not (np.isfinite(window) and window > 0):
        raise MeasureError("the sleep window must be positive")
    _, t_ready = _wake_edges(time, en, ready, supply)
    t_sample = t_ready + SAMPLE_DELAY
    deviation = vin - settled_tap(time, en, ready, vin, supply)

    # Sleep entries
    enables = rising_edges(time, en, supply / 2)
    readies = rising_edges(time, ready, supply / 2)
    entries = []
    for fall in rising_edges(time, -en, -supply / 2):
        woken = enables[enables < fall]
        if woken.size and np.any((readies > woken[-1]) & (readies < fall)):
            entries.append(fall)
    if not entries:
        raise MeasureError("EN never falls after READY")

    peak, t_peak = -1.0, 0.0
    for fall in entries:
        if fall < t_sample:
            raise MeasureError(f"EN falls at {1e6 * fall:.4g} us, before the settled tap is taken")
        if fall + window > time[-1]:
            raise MeasureError(f"the run ends {1e6 * (fall + window - time[-1]):.4g} us "
                               f"before the sleep window of EN falling at {1e6 * fall:.4g} us closes")
        inside = np.nonzero((time > fall) & (time <= fall + window))[0]
        if inside.size == 0:
            raise MeasureError(f"no sample lies in the sleep window of EN falling at {1e6 * fall:.4g} us")
        largest = inside[np.argmax(np.abs(deviation[inside]))]
        if abs(deviation[largest]) > peak:
            peak, t_peak = abs(deviation[largest]), time[largest] - fall
    return float(peak), float(t_peak)


def kept_code(time, ready, bits, supply):
    """Trim code on the bit lines (least significant first) when READY first
    rises. Each bit must be within a tenth of the supply of a rail."""
    time, (ready, *bits) = _check_waveform(time, ready, *bits)
    if not bits:
        raise MeasureError("no trim bit was given")
    readies = rising_edges(time, ready, supply / 2)
    if readies.size == 0:
        raise MeasureError("READY never rises")
    levels = np.array([np.interp(readies[0], time, bit) for bit in bits]) / supply
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise MeasureError("a trim bit is between the rails when READY rises")
    return int(np.sum((levels > 0.5) * 2 ** np.arange(len(bits))))


def startup_figures(time, vdda, ready, vout, vin, supply):
    """(count of READY rising before VDDA is in range, worst offset in V
    1 us after each READY)."""
    time, (vdda, ready, vout, vin) = _check_waveform(time, vdda, ready, vout, vin)
    target = min(SUPPLY_FLOOR, supply) - 0.5e-3
    reached = np.nonzero(vdda >= target)[0]
    if reached.size == 0:
        raise MeasureError("VDDA never reaches its range")
    t_reached = time[reached[0]]

    # READY counts as high above half of the supply it is made from
    level = np.where(vdda > 0.6, ready - vdda / 2, -1.0)
    readies = rising_edges(time, level, 0.0)
    if readies.size == 0:
        raise MeasureError("READY never rises")
    early = int(np.sum(readies < t_reached))

    # READY must still be high where its offset is sampled, or the sample
    # would read the buffer in sleep
    for t_ready in readies:
        start, stop = t_ready + SAMPLE_DELAY - OFFSET_WINDOW, t_ready + SAMPLE_DELAY
        inside = (time >= start) & (time <= stop)
        if np.any(level[inside] <= 0) or np.interp(stop, time, level) <= 0:
            raise MeasureError(f"READY of {1e6 * t_ready:.3f} us fell before its offset sample")
    offsets = [abs(window_mean(time, vout - vin, t + SAMPLE_DELAY - OFFSET_WINDOW, t + SAMPLE_DELAY))
               for t in readies]
    return early, max(offsets)
