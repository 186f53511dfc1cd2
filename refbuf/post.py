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


def wake(folder, supply):
    vectors = read_wrdata(folder / "wake.txt")
    names = ["v(en)", "v(ready)", "v(vout)", "v(vin)", "i(vdda)"]
    bits = [f"v(trim{bit})" for bit in range(6)]
    if list(vectors)[1:] != names + bits:
        raise MeasureError(f"wake.txt must hold {', '.join(names + bits)} in this order")
    t_ready, error, offset, current = measure.wake_figures(
        vectors["scale"], *(vectors[name] for name in names), supply)
    code = measure.kept_code(vectors["scale"], vectors["v(ready)"], [vectors[name] for name in bits], supply)
    return {"t_ready_us": 1e6 * t_ready, "err_ready_pct": error,
            "offset_mv": 1e3 * offset, "idd_active_ua": 1e6 * current, "trim_code": code}


def startup(folder, supply):
    vectors = read_wrdata(folder / "startup.txt")
    names = ["v(vdda)", "v(ready)", "v(vout)", "v(vin)"]
    if list(vectors)[1:] != names:
        raise MeasureError(f"startup.txt must hold {', '.join(names)} in this order")
    early, offset = measure.startup_figures(
        vectors["scale"], vectors["v(vdda)"], vectors["v(ready)"], vectors["v(vout)"], vectors["v(vin)"], supply)
    return {"ready_early": early, "offset_mv": 1e3 * offset}


BENCHES = {"loop": loop, "operating": operating, "trim": trim, "calpath": calpath, "wake": wake, "startup": startup}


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
