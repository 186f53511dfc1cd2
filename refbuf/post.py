# ---------------------------------------------------------------------------
# post.py -- bench figures from the files a deck wrote
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .wrdata import MeasureError, printed_value, read_columns, read_wrdata


def _tian(folder):
    vectors = read_wrdata(folder / "tian.txt")
    names = ["ac1.v(fb)", "ac1.i(vtian)", "ac2.v(fb)", "ac2.i(vtian)"]
    if list(vectors)[1:] != names:
        raise MeasureError(f"tian.txt must hold {', '.join(names)} in this order")
    gain = measure.tian_loop_gain(*(vectors[name] for name in names))
    return measure.loop_figures(vectors["scale"].real, gain)


def loop(folder, supply):
    a0_db, ugb_hz, pm_deg = _tian(folder)
    return {"pm_deg": pm_deg, "ugb_mhz": ugb_hz / 1e6, "a0_db": a0_db}


def operating(folder, supply):
    a0_db, ugb_hz, pm_deg = _tian(folder)
    log = (folder / "run.log").read_text(errors="replace")
    gm1 = printed_value(log, "gm1_us") * 1e-6
    cc = printed_value(log, "cc_pf") * 1e-12
    return {"ugb_ratio": measure.ugb_ratio(ugb_hz, gm1, cc)}


def trim(folder, supply):
    table = read_columns(folder / "trim.txt", 2, rows=64)
    range_v, lsb_v, step_error_v = measure.trim_figures(table[:, 0], table[:, 1])
    return {"range_mv": 1e3 * range_v, "lsb_mv": 1e3 * lsb_v, "step_err_mv": 1e3 * step_error_v}


def calpath(folder, supply):
    table = read_columns(folder / "calpath.txt", 6)
    residuals, rails, cmp_volts, vdda, latch_a, latch_b = table.T
    decide, trip_low, trip_high = measure.decision_figures(residuals, rails, cmp_volts, latch_a, latch_b, vdda)
    return {"decide_mv": 1e3 * decide, "trip_low_mv": 1e3 * trip_low, "trip_high_mv": 1e3 * trip_high}


WAKE_NAMES = ["v(en)", "v(ready)", "v(vout)", "v(vin)", "i(vdda)"]
TRIM_BITS  = [f"v(trim{bit})" for bit in range(6)]


def _read_wake(folder):
    vectors = read_wrdata(folder / "wake.txt")
    if list(vectors)[1:] != WAKE_NAMES + TRIM_BITS:
        raise MeasureError(f"wake.txt must hold {', '.join(WAKE_NAMES + TRIM_BITS)} in this order")
    return vectors


def _tap_figures(vectors, supply):
    kick, charge, t_kick = measure.tap_kick(
        vectors["scale"], vectors["v(en)"], vectors["v(ready)"], vectors["v(vin)"], supply)
    return {"vin_kick_mv": 1e3 * kick, "vin_kick_fc": 1e15 * charge, "vin_kick_us": 1e6 * t_kick}


def wake(folder, supply):
    vectors = _read_wake(folder)
    t_ready, error, offset, current = measure.wake_figures(
        vectors["scale"], *(vectors[name] for name in WAKE_NAMES), supply)
    code = measure.kept_code(vectors["scale"], vectors["v(ready)"], [vectors[name] for name in TRIM_BITS], supply)
    return {"t_ready_us": 1e6 * t_ready, "err_ready_pct": error,
            "offset_mv": 1e3 * offset, "idd_active_ua": 1e6 * current, "trim_code": code,
            **_tap_figures(vectors, supply)}


def wake_cut(folder, supply):
    vectors = _read_wake(folder)
    time, en, ready, vin = (vectors[name] for name in ("scale", "v(en)", "v(ready)", "v(vin)"))

    # The run must hold a wake cut short before READY, then a whole one,
    # or the figures below would describe another sequence.
    enables = measure.rising_edges(time, en, supply / 2)
    if enables.size != 2:
        raise MeasureError(f"the run must hold two EN rising edges, it holds {enables.size}")
    readies = measure.rising_edges(time, ready, supply / 2)
    if np.any((readies > enables[0]) & (readies < enables[1])):
        raise MeasureError("READY rises in the first wake, so EN did not cut it short")

    t_ready, _, offset, _ = measure.wake_figures(
        time, *(vectors[name] for name in WAKE_NAMES), supply, enable=-1)
    kick, t_kick = measure.sleep_kick(time, en, ready, vin, supply)
    return {"t_ready_us": 1e6 * t_ready, "offset_mv": 1e3 * offset, **_tap_figures(vectors, supply),
            "sleep_kick_mv": 1e3 * kick, "sleep_kick_us": 1e6 * t_kick}


def wake_range(folder, supply):
    vectors = _read_wake(folder)
    time = vectors["scale"]
    enables = measure.rising_edges(time, vectors["v(en)"], supply / 2)
    if enables.size != 2:
        raise MeasureError(f"the run must hold two EN rising edges, it holds {enables.size}")
    readies = measure.rising_edges(time, vectors["v(ready)"], supply / 2)
    if not np.any((readies > enables[0]) & (readies < enables[1])):
        raise MeasureError("READY never rises in the first wake")

    figures = {}
    for prefix, enable in (("first_", 0), ("", -1)):
        t_ready, error, offset, _ = measure.wake_figures(
            time, *(vectors[name] for name in WAKE_NAMES), supply, enable=enable)
        figures.update({f"{prefix}t_ready_us": 1e6 * t_ready, f"{prefix}err_ready_pct": error,
                        f"{prefix}offset_mv": 1e3 * offset})
    return {**figures, **_tap_figures(vectors, supply)}


def startup(folder, supply):
    vectors = read_wrdata(folder / "startup.txt")
    names = ["v(vdda)", "v(ready)", "v(vout)", "v(vin)"]
    if list(vectors)[1:] != names:
        raise MeasureError(f"startup.txt must hold {', '.join(names)} in this order")
    early, offset = measure.startup_figures(
        vectors["scale"], vectors["v(vdda)"], vectors["v(ready)"], vectors["v(vout)"], vectors["v(vin)"], supply)
    return {"ready_early": early, "offset_mv": 1e3 * offset}


BENCHES = {"loop": loop, "operating": operating, "trim": trim, "calpath": calpath, "wake": wake,
           "wake_cut": wake_cut, "wake_range": wake_range, "startup": startup}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m refbuf.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
        figures = BENCHES[argv[0]](folder, supply)
    except KeyError as error:
        print(f"error: {error} is not set", file=sys.stderr)
        return 1
    except (MeasureError, OSError, ValueError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {argv[0]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
