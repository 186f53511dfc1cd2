# ---------------------------------------------------------------------------
# plots.py -- datasheet figures from a sign-off run
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .wrdata import MeasureError, read_columns, read_wrdata

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = ROOT / "signoff" / "refbuf.toml"
LAYOUTS     = ["layout_refbuf_ota.png", "layout_refbuf_bias.png"]
LARGEST_PNG = 100_000
AGREEMENT   = 1e-3

TIAN_NAMES     = ["ac1.v(fb)", "ac1.i(vtian)", "ac2.v(fb)", "ac2.i(vtian)"]
WAKE_NAMES     = ["v(en)", "v(ready)", "v(vout)", "v(vin)", "i(vdda)"] + [f"v(trim{bit})" for bit in range(6)]
DIES_HEADER    = ["vin_v", "offset_mv", "code"]
DIES_INPUTS    = (0.3, 0.75)
DIES_PER_INPUT = 1000


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------
@dataclass
class Config:
    rows: dict
    corners: dict


def read_config(path=CONFIG):
    """Rows and corners of a sign-off configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    config = Config(rows={row["name"]: row for row in data.get("spec", [])},
                    corners={corner["name"]: corner for corner in data.get("corner", [])})
    if "include" in data:
        inner = read_config(ROOT / data["include"])
        config.rows.update(inner.rows)
        config.corners.update(inner.corners)
    return config


def row_bound(config, name):
    """('min' or 'max', limit) of a row; the worst figure is the one nearest its bound."""
    if name not in config.rows:
        raise MeasureError(f"the configuration has no row {name}")
    row = config.rows[name]
    if ("min" in row) == ("max" in row):
        raise MeasureError(f"row {name} must have exactly one of min and max")
    side = "min" if "min" in row else "max"
    return side, float(row[side])


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
@dataclass
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Every figure of a run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise MeasureError(f"{path} does not begin with the header row,where,value,unit,netlist")
    figures = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 5:
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, not 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: the value is not finite")
        figures.append(Figure(fields[0], fields[1], value, fields[3], fields[4]))
    if not figures:
        raise MeasureError(f"{path} holds no figure")
    return figures


def worst_figure(figures, row, side):
    """The figure of a row nearest its bound: the lowest for 'min', the highest for 'max'."""
    mine = [figure for figure in figures if figure.row == row]
    if not mine:
        raise MeasureError(f"the run holds no figure of row {row}")
    pick = min if side == "min" else max
    return pick(mine, key=lambda figure: figure.value)


def folder_name(where):
    """Folder of one run, from its place in values.csv ('ff_hot cload=6e-12 vin=0.3')."""
    words = where.split()
    if not words or "," in where or any(word.count("=") > 1 for word in words):
        raise MeasureError(f"{where!r} does not name a single run")
    return "_".join(word.replace("=", "_") for word in words)


def describe(where):
    """A run's place in words ('ff_hot cload=6e-12 vin=0.3' is 'ff_hot, 6 pF, VIN 0.3 V')."""
    words = []
    for word in where.split():
        name, _, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            words.append(word.replace("=", " "))
            continue
        if name == "cload":
            words.append(f"{1e12 * number:g} pF")
        elif name == "vin":
            words.append(f"VIN {number:g} V")
        elif name == "track":
            words.append("sampling switch " + ("closed" if number else "open"))
        elif name == "tramp":
            words.append(f"{1e6 * number:g} us ramp")
        else:
            words.append(f"{name} {number:g}")
    return ", ".join(words)


def run_folder(run, bench, where):
    folder = Path(run) / "spec" / bench / folder_name(where)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    return folder


def cell_sources(path):
    """Each cell of a run's cells.spice, mapped to 'extracted' or 'schematic'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not cells:
        raise MeasureError(f"{path} holds no subcircuit")
    extracted = set(re.findall(r"(?im)^\*\s*(\S+),\s*extracted\b", text))
    return {cell: "extracted" if cell in extracted else "schematic" for cell in cells}


def source_label(sources):
    """Words for a figure's source, from cell_sources."""
    extracted = sorted(cell for cell, kind in sources.items() if kind == "extracted")
    if not extracted:
        return "schematic"
    if len(extracted) == len(sources):
        return "extracted layout"
    return f"extracted layout of {' and '.join(extracted)}, other cells schematic"


def check_agreement(name, computed, recorded):
    """A figure taken again from the run's own files must equal the one in values.csv."""
    if not math.isclose(computed, recorded, rel_tol=AGREEMENT, abs_tol=1e-9):
        raise MeasureError(f"{name} from the run's files is {computed:.6g}, values.csv holds {recorded:.6g}")


# ---------------------------------------------------------------------------
# Bench files
# ---------------------------------------------------------------------------
def read_loop(folder):
    """(frequency in Hz, complex loop gain) from a loop run's tian.txt."""
    vectors = read_wrdata(Path(folder) / "tian.txt")
    if list(vectors)[1:] != TIAN_NAMES:
        raise MeasureError(f"tian.txt must hold {', '.join(TIAN_NAMES)} in this order")
    gain = measure.tian_loop_gain(*(vectors[name] for name in TIAN_NAMES))
    return vectors["scale"].real, gain


def bode(gain):
    """(magnitude in dB, phase in degrees unwrapped from the lowest frequency)."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size < 2 or not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain must be finite and nonzero at two or more points")
    return 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def read_wake(folder):
    vectors = read_wrdata(Path(folder) / "wake.txt")
    if list(vectors)[1:] != WAKE_NAMES:
        raise MeasureError(f"wake.txt must hold {', '.join(WAKE_NAMES)} in this order")
    return vectors


def read_trim(folder):
    """(codes, offsets in V) of a trim run, in code order."""
    table = read_columns(Path(folder) / "trim.txt", 2, rows=64)
    order = np.argsort(table[:, 0])
    return table[order, 0], table[order, 1]


def read_dies(path):
    """Offsets in mV and kept codes of the model's dies, by input voltage."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the model bench writes it")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != DIES_HEADER:
        raise MeasureError(f"{path} does not begin with the header {','.join(DIES_HEADER)}")
    dies = {vin: ([], []) for vin in DIES_INPUTS}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            vin, offset, code = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: three numbers are needed") from None
        matches = [known for known in DIES_INPUTS if math.isclose(vin, known, abs_tol=1e-9)]
        if not matches:
            raise MeasureError(f"{path}, line {number}: VIN {vin} is neither 0.3 nor 0.75 V")
        if not math.isfinite(offset):
            raise MeasureError(f"{path}, line {number}: the offset is not finite")
        if code != int(code) or not 0 <= code <= 63:
            raise MeasureError(f"{path}, line {number}: {code} is not a 6-bit code")
        dies[matches[0]][0].append(offset)
        dies[matches[0]][1].append(int(code))
    for vin, (offsets, _) in dies.items():
        if len(offsets) != DIES_PER_INPUT:
            raise MeasureError(f"{path} holds {len(offsets)} dies at VIN {vin} V, not {DIES_PER_INPUT}")
    return {vin: (np.array(offsets), np.array(codes)) for vin, (offsets, codes) in dies.items()}


def covering_bound(offsets, share=0.997):
    """Smallest magnitude that at least the given share of the offsets stays within."""
    magnitude = np.sort(np.abs(np.asarray(offsets, dtype=float)))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise MeasureError("the offsets must be finite and at least one")
    return float(magnitude[math.ceil(share * magnitude.size - 1e-9) - 1])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                            "figure.dpi": 100, "savefig.dpi": 100})
    return pyplot


def _save(figure, path):
    figure.savefig(path, metadata={"Software": None}, pil_kwargs={"optimize": True})
    _pyplot().close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_PNG:
        raise MeasureError(f"{path} is {size} bytes, over {LARGEST_PNG}")
    return path


def _corner(figure):
    return figure.where.split()[0]


def _supply(config, figure):
    corner = _corner(figure)
    if corner not in config.corners:
        raise MeasureError(f"the configuration has no corner {corner}")
    return float(config.corners[corner]["vdd"])


def plot_loop(run, out, config, row="pm", name="loop_gain.png"):
    side, limit = row_bound(config, row)
    worst = worst_figure(read_values(Path(run) / "spec" / "values.csv"), row, side)
    folder = run_folder(run, "loop", worst.where)
    frequency, gain = read_loop(folder)
    a0_db, ugb_hz, pm_deg = measure.loop_figures(frequency, gain)
    check_agreement("pm_deg", pm_deg, worst.value)
    magnitude_db, phase_deg = bode(gain)
    source = source_label(cell_sources(folder / "cells.spice"))

    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.4))
    upper.semilogx(frequency, magnitude_db, color="tab:blue")
    upper.axhline(0, color="black", linewidth=0.6)
    upper.axvline(ugb_hz, color="tab:red", linewidth=0.6, linestyle="--")
    upper.set_ylabel("Loop gain (dB)")
    upper.annotate(f"DC {a0_db:.1f} dB, unity gain at {ugb_hz / 1e6:.2f} MHz",
                   xy=(0.02, 0.08), xycoords="axes fraction")
    lower.semilogx(frequency, phase_deg, color="tab:blue")
    lower.axhline(-180 + limit, color="tab:gray", linewidth=0.6, linestyle=":")
    lower.axvline(ugb_hz, color="tab:red", linewidth=0.6, linestyle="--")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    lower.annotate(f"phase margin {pm_deg:.1f} deg (limit {limit:g}, dotted)",
                   xy=(0.02, 0.08), xycoords="axes fraction")
    upper.set_title(f"Loop gain in unity gain, {describe(worst.where)} (worst phase margin)\n{source}")
    figure.tight_layout()
    return _save(figure, Path(out) / name)


def plot_loop_range1(run, out, config):
    return plot_loop(run, out, config, "pm_range1", "loop_gain_range1.png")


def plot_wake(run, out, config):
    side, limit = row_bound(config, "wake_time")
    worst = worst_figure(read_values(Path(run) / "spec" / "values.csv"), "wake_time", side)
    supply = _supply(config, worst)
    folder = run_folder(run, "wake", worst.where)
    vectors = read_wake(folder)
    time = vectors["scale"]
    t_ready, _, offset, _ = measure.wake_figures(
        time, *(vectors[name] for name in WAKE_NAMES[:5]), supply)
    check_agreement("t_ready_us", 1e6 * t_ready, worst.value)
    code = measure.kept_code(time, vectors["v(ready)"], [vectors[f"v(trim{bit})"] for bit in range(6)], supply)
    t_enable = measure.rising_edges(time, vectors["v(en)"], supply / 2)[0]
    source = source_label(cell_sources(folder / "cells.spice"))
    error_mv = 1e3 * (vectors["v(vout)"] - vectors["v(vin)"])

    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.8))
    micro = 1e6 * time
    t_ready_us = 1e6 * (t_enable + t_ready)
    upper.plot(micro, vectors["v(en)"], color="tab:gray", label="EN")
    upper.plot(micro, vectors["v(ready)"], color="tab:green", label="READY")
    upper.plot(micro, vectors["v(vout)"], color="tab:blue", label="VOUT")
    upper.plot(micro, vectors["v(vin)"], color="tab:orange", linestyle="--", label="VIN")
    upper.set_ylabel("Voltage (V)")
    upper.set_xlabel("Time (us)")
    upper.legend(loc="center right", ncols=2)

    # The recovery after calibration, against the offset limit
    _, offset_limit = row_bound(config, "offset_wake")
    shown = micro >= t_ready_us - 1.0
    lower.plot(micro[shown], error_mv[shown], color="tab:blue")
    lower.axvline(t_ready_us, color="tab:green", linewidth=0.6, linestyle="--")
    for sign in (-1, 1):
        lower.axhline(sign * offset_limit, color="tab:red", linewidth=0.6, linestyle="--")
    lower.set_ylim(-1.5 * offset_limit, 1.5 * offset_limit)
    lower.set_ylabel("VOUT - VIN (mV)")
    lower.set_xlabel("Time (us), from 1 us before READY")
    lower.annotate(f"READY {1e6 * t_ready:.2f} us after EN (limit {limit:g}), "
                   f"code {code}, offset {1e3 * offset:.3f} mV (limit {offset_limit:g}, dashed)",
                   xy=(0.02, 0.06), xycoords="axes fraction")
    upper.set_title(f"Wake from sleep, whole circuit, {describe(worst.where)}, no mismatch\n{source}")
    figure.tight_layout()
    return _save(figure, Path(out) / "wake.png")


def plot_tap(run, out, config):
    side, limit = row_bound(config, "vin_kick")
    _, aim = row_bound(config, "vin_kick_stretch")
    worst = worst_figure(read_values(Path(run) / "spec" / "values.csv"), "vin_kick", side)
    supply = _supply(config, worst)
    folder = run_folder(run, "wake", worst.where)
    vectors = read_wake(folder)
    time, en, ready, vin = (vectors[name] for name in ("scale", "v(en)", "v(ready)", "v(vin)"))
    kick, charge, t_kick = measure.tap_kick(time, en, ready, vin, supply)
    check_agreement("vin_kick_mv", 1e3 * kick, worst.value)
    level = measure.settled_tap(time, en, ready, vin, supply)
    t_enable = measure.rising_edges(time, en, supply / 2)[0]
    readies = measure.rising_edges(time, ready, supply / 2)
    t_ready = readies[readies > t_enable][0]
    source = source_label(cell_sources(folder / "cells.spice"))

    # From 0.2 us before EN to 1 us after READY, in time after EN
    shown = (time >= t_enable - 0.2e-6) & (time <= t_ready + 1e-6)
    micro = 1e6 * (time[shown] - t_enable)
    deviation_mv = 1e3 * (vin[shown] - level)
    peak_mv = 1e3 * (np.interp(t_enable + t_kick, time, vin) - level)

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    axes.plot(micro, deviation_mv, color="tab:orange", linewidth=0.8)
    axes.plot([1e6 * t_kick], [peak_mv], marker="o", markersize=4, color="tab:orange")
    axes.axvline(0, color="tab:gray", linewidth=0.6, linestyle="--", label="EN rising")
    axes.axvline(1e6 * (t_ready - t_enable), color="tab:green", linewidth=0.6, linestyle="--",
                 label="READY rising")
    for sign in (-1, 1):
        axes.axhline(sign * limit, color="tab:red", linewidth=0.6, linestyle="--",
                     label=f"limit {limit:g} mV" if sign > 0 else None)
        axes.axhline(sign * aim, color="tab:purple", linewidth=0.6, linestyle="--",
                     label=f"aim {aim:g} mV" if sign > 0 else None)
    span = 1.4 * max(limit, aim, 1e3 * kick)
    axes.set_ylim(-span, span)
    axes.set_xlabel("Time after EN (us)")
    axes.set_ylabel("VIN - settled tap (mV)")
    axes.legend(loc="lower right", ncols=2)
    axes.annotate(f"peak {1e3 * kick:.2f} mV at {1e6 * t_kick:.3f} us after EN, "
                  f"charge {1e15 * charge:.3g} fC",
                  xy=(0.02, 0.92), xycoords="axes fraction")
    axes.set_title(f"Reference tap during a wake, {describe(worst.where)} (largest disturbance)\n{source}")
    figure.tight_layout()
    return _save(figure, Path(out) / "tap.png")


def plot_trim(run, out, config):
    side, limit = row_bound(config, "trim_range")
    worst = worst_figure(read_values(Path(run) / "spec" / "values.csv"), "trim_range", side)
    folder = run_folder(run, "trim", worst.where)
    codes, offsets = read_trim(folder)
    check_agreement("range_mv", 1e3 * measure.trim_figures(codes, offsets)[0], worst.value)
    source = source_label(cell_sources(folder / "cells.spice"))
    corner = _corner(worst)
    condition = worst.where[len(corner):].strip()

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for name in config.corners:
        where = f"{name} {condition}".strip()
        if name == corner:
            axes.plot(codes, 1e3 * offsets, marker=".", markersize=3, linewidth=1.2, label=f"{name} (smallest range)")
            continue
        other = Path(run) / "spec" / "trim" / folder_name(where)
        if other.is_dir():
            other_codes, other_offsets = read_trim(other)
            axes.plot(other_codes, 1e3 * other_offsets, linewidth=0.8, label=name)
    axes.axvline(32, color="black", linewidth=0.6)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Closed-loop offset, VOUT - VIN (mV)")
    axes.legend()
    axes.annotate(f"smallest range from code 32: {worst.value:.2f} mV (limit {limit:g})",
                  xy=(0.02, 0.06), xycoords="axes fraction")
    axes.set_title(f"Trim transfer in unity gain, {describe(condition)}, no mismatch\n{source}")
    figure.tight_layout()
    return _save(figure, Path(out) / "trim_transfer.png")


def plot_offset(run, out, config):
    side, limit = row_bound(config, "offset_model")
    figures = read_values(Path(run) / "spec" / "values.csv")
    if not any(figure.row == "offset_model" for figure in figures):
        raise MeasureError("the run holds no figure of row offset_model, so the model bench has not run")
    worst = worst_figure(figures, "offset_model", side)
    corner = _corner(worst)
    dies = read_dies(Path(run) / "spec" / "model" / corner / "dies.csv")

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    edges = np.linspace(-limit, limit, 61)
    spread = max(limit, max(np.abs(offsets).max() for offsets, _ in dies.values()))
    if spread > limit:
        edges = np.linspace(-spread, spread, 61)
    for vin, (offsets, _) in dies.items():
        bound = covering_bound(offsets)
        axes.hist(offsets, bins=edges, histtype="step", linewidth=1.2,
                  label=f"VIN {vin:g} V, 99.7% within {bound:.3f} mV")
    for sign in (-1, 1):
        axes.axvline(sign * limit, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Offset after calibration (mV)")
    axes.set_ylabel(f"Dies of {DIES_PER_INPUT}")
    axes.legend(loc="upper left")
    axes.set_title(f"Offset after calibration, model, {corner} "
                   f"(largest 99.7% figure)\nlimit {limit:g} mV dashed, source: model")
    figure.tight_layout()
    return _save(figure, Path(out) / "offset_model.png")


def check_layouts(run, out, config):
    for name in LAYOUTS:
        path = Path(out) / name
        if not path.is_file():
            raise MeasureError(f"{path} is missing; make snapshots draws it")
        if not path.read_bytes().startswith(b"\x89PNG"):
            raise MeasureError(f"{path} is not a PNG")
        if path.stat().st_size > LARGEST_PNG:
            raise MeasureError(f"{path} is over {LARGEST_PNG} bytes")
    return ", ".join(str(Path(out) / name) for name in LAYOUTS)


PLOTS = {"loop": plot_loop, "loop_range1": plot_loop_range1, "wake": plot_wake, "tap": plot_tap, "trim": plot_trim, "offset": plot_offset,
         "layout": check_layouts}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m refbuf.plots")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)}, all when none is given")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "refbuf")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--config", type=Path, default=CONFIG)
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    try:
        config = read_config(arguments.config)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failed = 0
    for name in arguments.plots or PLOTS:
        try:
            path = PLOTS[name](arguments.run, arguments.out, config)
        except (MeasureError, OSError, ValueError, KeyError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
