# ---------------------------------------------------------------------------
# records.py -- long duty-cycled wake records from the model
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import numpy as np

from . import model
from .wrdata import MeasureError

DIES = 20
WAKES = 2000
RECORD_SEED = 7


def wakes(fit, noise_sigma, dies, count, rng):
    """(codes, offsets, supply currents) of count wakes of each die. A die
    keeps its mismatch over the record, and every decision of every wake
    draws its own noise."""
    dac, half_step, trip_low, trip_high = model.synthesise(fit, dies, rng)
    supply = fit["supply_mean"] + fit["supply_sigma"] * rng.standard_normal(dies)
    codes = np.empty((dies, count), dtype=int)
    for wake in range(count):
        noise = noise_sigma * rng.standard_normal((dies, model.BITS))
        codes[:, wake] = model.sar_search(dac, half_step, trip_low, trip_high, noise)
    offsets = np.stack([model.offset_at(codes[:, k], dac) for k in range(count)], axis=1)
    return codes, offsets, np.repeat(supply[:, None], count, axis=1)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m refbuf.records MODEL_JSON OUT_DIR", file=sys.stderr)
        return 2
    try:
        parameters = json.loads(Path(argv[0]).read_text())
        fits, noise_sigma = parameters["fits"], float(parameters["noise_sigma"])
    except (OSError, ValueError, KeyError) as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)

    rng = np.random.default_rng(RECORD_SEED)
    lines = ["die,vin_v,wake,code,offset_mv,idd_ua"]
    summary = [f"corner {parameters.get('corner', '?')}, {DIES} model dies, {WAKES} wakes each, "
               f"decision noise {1e6 * noise_sigma:.1f} uV rms (estimate from .noise)"]
    try:
        for level, fit in fits.items():
            codes, offsets, supply = wakes(fit, noise_sigma, DIES, WAKES, rng)
            for die in range(DIES):
                lines += [f"{die},{level},{k},{codes[die, k]},{1e3 * offsets[die, k]:.6f},{1e6 * supply[die, k]:.3f}"
                          for k in range(WAKES)]
            spread = codes.max(axis=1) - codes.min(axis=1)
            changed = np.mean(codes[:, 1:] != codes[:, :-1])
            summary.append(f"VIN {level} V: 99.7% offset over all wakes {1e3 * model.p997(offsets):.4f} mV, "
                           f"worst wake {1e3 * np.max(np.abs(offsets)):.4f} mV, kept code moves by up to "
                           f"{spread.max()} codes within a die, {100 * changed:.1f}% of wakes keep another code "
                           f"than the wake before, supply {1e6 * supply.mean():.1f} uA mean")
    except (KeyError, MeasureError, ValueError) as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    (out / "wakes.csv").write_text("\n".join(lines) + "\n")
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
