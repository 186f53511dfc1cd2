# ---------------------------------------------------------------------------
# test_plots.py -- run-folder readers and datasheet figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf import plots
from refbuf.wrdata import MeasureError

VALUES_HEADER = "row,where,value,unit,netlist\n"

CELLS = """* The cells of bench loop
* refbuf_bias, extracted by Magic
.subckt refbuf_bias VDDA VSSA ON ON_B PB OK
.ends
* refbuf_ota, extracted by Magic
.subckt refbuf_ota VDDA VSSA INP INN VO VOUT PB CAL CAL_B RST RST_B ON ON_B TRIMA TRIMB
.ends
* refbuf_cal
.subckt refbuf_cal VDDA VSSA VIN VOUT INN CAL CAL_B
.ends
"""


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(VALUES_HEADER + "".join(line + "\n" for line in lines))
    return path


def write_dies(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("vin_v,offset_mv,code\n" + "".join(f"{v},{o},{c}\n" for v, o, c in rows))
    return path


def synthetic_dies(seed=7):
    generator = np.random.default_rng(seed)
    rows = []
    for vin, sigma in ((0.3, 0.2), (0.75, 0.3)):
        for offset in generator.normal(0, sigma, 1000):
            rows.append((vin, f"{offset:.5f}", int(generator.integers(20, 44))))
    return rows


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------
def test_values_are_read(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "pm,ff_hot cload=6e-12 vin=0.3,71.6196,deg,schematic",
        'offset_pretrim,"tt, sigma of 30 samples",2.5331,mV,schematic',
    ])
    figures = plots.read_values(path)
    assert [figure.row for figure in figures] == ["pm", "offset_pretrim"]
    assert figures[0].value == pytest.approx(71.6196)
    assert figures[1].where == "tt, sigma of 30 samples"


@pytest.mark.parametrize("body", [
    "",
    "row,where,value\npm,tt,1\n",
    VALUES_HEADER,
    VALUES_HEADER + "pm,tt,seventy,deg,schematic\n",
    VALUES_HEADER + "pm,tt,nan,deg,schematic\n",
    VALUES_HEADER + "pm,tt,71.6,deg\n",
])
def test_garbled_values_fail(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(body)
    with pytest.raises(MeasureError):
        plots.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_in_both_orders(order):
    figures = [plots.Figure("pm", where, value, "deg", "schematic")
               for where, value in [("tt", 80.2), ("ff_hot", 71.6), ("ss_cold", 86.6)]][::order]
    figures.append(plots.Figure("ugb", "ss_cold", 1.0, "MHz", "schematic"))
    assert plots.worst_figure(figures, "pm", "min").where == "ff_hot"
    assert plots.worst_figure(figures, "pm", "max").where == "ss_cold"
    with pytest.raises(MeasureError):
        plots.worst_figure(figures, "wake_time", "max")


# ---------------------------------------------------------------------------
# Run folders and sources
# ---------------------------------------------------------------------------
def test_folder_names():
    assert plots.folder_name("ff_hot cload=6e-12 vin=0.3") == "ff_hot_cload_6e-12_vin_0.3"
    assert plots.folder_name("tt vin=0.75 sample 4") == "tt_vin_0.75_sample_4"
    assert plots.folder_name("ss_cold iforce=-1.07e-06 vin=0.75") == "ss_cold_iforce_-1.07e-06_vin_0.75"
    assert plots.folder_name("ff_hot") == "ff_hot"
    for where in ["tt, sigma of 30 samples", "", "tt a=b=c"]:
        with pytest.raises(MeasureError):
            plots.folder_name(where)


def test_describe():
    assert plots.describe("ff_hot cload=6e-12 vin=0.3") == "ff_hot, 6 pF, VIN 0.3 V"
    assert plots.describe("tt track=0 vin=0.75") == "tt, sampling switch open, VIN 0.75 V"
    assert plots.describe("ss_cold tramp=0.0001") == "ss_cold, 100 us ramp"


def test_cell_sources(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    sources = plots.cell_sources(path)
    assert sources == {"refbuf_bias": "extracted", "refbuf_ota": "extracted", "refbuf_cal": "schematic"}
    assert plots.source_label(sources) == \
        "extracted layout of refbuf_bias and refbuf_ota, other cells schematic"
    assert plots.source_label({"refbuf_cal": "schematic"}) == "schematic"
    assert plots.source_label({"refbuf_ota": "extracted"}) == "extracted layout"


def test_cell_sources_fail_without_subcircuits(tmp_path):
    path = tmp_path / "cells.spice"
    with pytest.raises(MeasureError):
        plots.cell_sources(path)
    path.write_text("* refbuf_ota, extracted by Magic\n")
    with pytest.raises(MeasureError):
        plots.cell_sources(path)


def test_agreement():
    plots.check_agreement("pm_deg", 71.61962, 71.6196)
    with pytest.raises(MeasureError):
        plots.check_agreement("pm_deg", 71.8, 71.6196)


def test_row_bounds_of_the_configuration():
    config = plots.read_config()
    assert plots.row_bound(config, "pm") == ("min", 55.0)
    assert plots.row_bound(config, "wake_time") == ("max", 5.0)
    assert plots.row_bound(config, "offset_model") == ("max", 1.5)
    assert plots.row_bound(config, "vin_kick") == ("max", 50.0)
    assert plots.row_bound(config, "vin_kick_stretch") == ("max", 20.0)
    assert config.corners["ss_cold"]["vdd"] == pytest.approx(1.62)
    with pytest.raises(MeasureError):
        plots.row_bound(config, "offset_pretrim")


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def test_bode_of_one_pole():
    frequency = np.logspace(0, 8, 801)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    magnitude, phase = plots.bode(gain)
    at_pole = np.argmin(np.abs(frequency - 1e3))
    assert magnitude[0] == pytest.approx(60, abs=1e-5)
    assert magnitude[at_pole] == pytest.approx(60 - 10 * np.log10(2), abs=1e-3)
    assert phase[at_pole] == pytest.approx(-45, abs=1e-6)
    assert phase[-1] == pytest.approx(-90, abs=0.1)


def test_bode_unwraps_past_minus_180():
    frequency = np.logspace(2, 8, 601)
    gain = 1e6 / (1 + 1j * frequency / 1e2) / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e5)
    _, phase = plots.bode(gain)
    assert phase[-1] == pytest.approx(-270, abs=1)
    assert np.all(np.diff(phase) < 1e-9)


def test_bode_fails_on_garbled_gain():
    with pytest.raises(MeasureError):
        plots.bode([1 + 0j, np.nan])
    with pytest.raises(MeasureError):
        plots.bode([1 + 0j])


def test_loop_file_must_hold_the_probe_vectors(tmp_path):
    (tmp_path / "tian.txt").write_text(" frequency v(a)\n 1e2 1\n 1e3 2\n")
    with pytest.raises(MeasureError):
        plots.read_loop(tmp_path)


# ---------------------------------------------------------------------------
# Model dies
# ---------------------------------------------------------------------------
def test_covering_bound():
    offsets = 1e-3 * np.arange(1, 1001)
    assert plots.covering_bound(offsets) == pytest.approx(0.997)
    assert plots.covering_bound(-offsets[::-1]) == pytest.approx(0.997)
    assert plots.covering_bound(np.concatenate([offsets[::2], -offsets[1::2]])) == pytest.approx(0.997)
    assert plots.covering_bound([0.1, -0.4, 0.2, 0.3], share=0.5) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        plots.covering_bound([])


def test_dies_are_read(tmp_path):
    path = write_dies(tmp_path / "dies.csv", synthetic_dies())
    dies = plots.read_dies(path)
    assert set(dies) == {0.3, 0.75}
    assert dies[0.3][0].size == dies[0.75][0].size == 1000
    assert np.std(dies[0.75][0]) > np.std(dies[0.3][0])


@pytest.mark.parametrize("change", ["header", "count", "vin", "code", "number", "nan"])
def test_garbled_dies_fail(tmp_path, change):
    rows = synthetic_dies()
    header = "vin_v,offset_mv,code\n"
    if change == "header":
        header = "vin,offset,code\n"
    elif change == "count":
        rows = rows[:-1]
    elif change == "vin":
        rows[0] = (0.5, "0.1", 32)
    elif change == "code":
        rows[0] = (0.3, "0.1", 64)
    elif change == "number":
        rows[0] = (0.3, "high", 32)
    elif change == "nan":
        rows[0] = (0.3, "nan", 32)
    path = tmp_path / "dies.csv"
    path.write_text(header + "".join(f"{v},{o},{c}\n" for v, o, c in rows))
    with pytest.raises(MeasureError):
        plots.read_dies(path)


def test_offset_plot_from_synthetic_dies(tmp_path):
    run = tmp_path / "run"
    write_values(run / "spec" / "values.csv", [
        "offset_model,tt,0.61,mV,schematic",
        "offset_model,ss_cold,0.93,mV,schematic",
        "offset_model,ff_hot,0.72,mV,schematic",
    ])
    write_dies(run / "spec" / "model" / "ss_cold" / "dies.csv", synthetic_dies())
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["offset", "--run", str(run), "--out", str(out)]) == 0
    picture = out / "offset_model.png"
    assert picture.read_bytes().startswith(b"\x89PNG")
    assert picture.stat().st_size < 100_000


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("plot", ["loop", "wake", "tap", "trim", "offset"])
def test_missing_run_fails(tmp_path, plot):
    assert plots.main([plot, "--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1


def test_offset_without_the_model_fails(tmp_path):
    run = tmp_path / "run"
    write_values(run / "spec" / "values.csv", ["offset_model,tt,0.61,mV,schematic"])
    assert plots.main(["offset", "--run", str(run), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "offset_model.png").exists()


def test_garbled_trim_file_fails(tmp_path):
    run = tmp_path / "run"
    write_values(run / "spec" / "values.csv", ["trim_range,ss_cold vin=0.3,10.45,mV,schematic"])
    folder = run / "spec" / "trim" / "ss_cold_vin_0.3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "trim.txt").write_text("".join(f"{code} {0.01 - code * 3.3e-4}\n" for code in range(63)))
    assert plots.main(["trim", "--run", str(run), "--out", str(tmp_path)]) == 1
    (folder / "trim.txt").write_text("".join(f"{code} {0.01 - code * 3.3e-4}\n" for code in range(64)))
    assert plots.main(["trim", "--run", str(run), "--out", str(tmp_path)]) == 1


def test_trim_plot_from_a_known_sweep(tmp_path):
    run = tmp_path / "run"
    write_values(run / "spec" / "values.csv", ["trim_range,ss_cold vin=0.3,10.23,mV,schematic"])
    folder = run / "spec" / "trim" / "ss_cold_vin_0.3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "trim.txt").write_text("".join(f"{code} {0.01056 - code * 3.3e-4}\n" for code in range(64)))
    assert plots.main(["trim", "--run", str(run), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "trim_transfer.png").stat().st_size < 100_000


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["bode", "--run", str(tmp_path)])


# ---------------------------------------------------------------------------
# Whole plots from synthetic runs
# ---------------------------------------------------------------------------
def write_tian(path, frequency, gain):
    # Tian's two runs into a driver -A v_b with no output resistance
    v1 = 1 / (1 + gain)
    i1 = np.zeros_like(v1)
    v2 = np.zeros_like(v1)
    i2 = np.ones_like(v1)
    names = ["frequency"] + [name for name in plots.TIAN_NAMES for _ in (0, 1)]
    columns = [frequency]
    for vector in (v1, i1, v2, i2):
        vector = np.asarray(vector, dtype=complex)
        columns += [vector.real, vector.imag]
    body = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(names) + "\n" + body + "\n")


def test_loop_plot_from_a_known_loop(tmp_path):
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    gain = 1e6 / (1 + s / (2 * np.pi * 10.0)) / (1 + s / (2 * np.pi * 10e6))
    run = tmp_path / "run"
    folder = run / "spec" / "loop" / "ff_hot_cload_6e-12_vin_0.3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    write_tian(folder / "tian.txt", frequency, gain)
    _, measured = plots.read_loop(folder)
    assert np.allclose(measured, gain, rtol=1e-9)

    pm = 90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2)))
    write_values(run / "spec" / "values.csv", [
        "pm,tt cload=6e-12 vin=0.3,80.0,deg,schematic",
        f"pm,ff_hot cload=6e-12 vin=0.3,{pm:.6g},deg,schematic",
    ])
    assert plots.main(["loop", "--run", str(run), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "loop_gain.png").stat().st_size < 100_000

    # A table that disagrees with the run's own files must fail
    write_values(run / "spec" / "values.csv", ["pm,ff_hot cload=6e-12 vin=0.3,60.0,deg,schematic"])
    assert plots.main(["loop", "--run", str(run), "--out", str(tmp_path)]) == 1


def test_range1_loop_plot_reads_its_own_row(tmp_path):
    frequency = np.logspace(0, 9, 901)
    s = 2j * np.pi * frequency
    gain = 1e6 / (1 + s / (2 * np.pi * 10.0)) / (1 + s / (2 * np.pi * 10e6))
    run = tmp_path / "run"
    folder = run / "spec" / "loop" / "ff_hot_cload_1.2e-11_range_1_vin_0.3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    write_tian(folder / "tian.txt", frequency, gain)
    pm = 90 - np.degrees(np.arctan(np.sqrt((np.sqrt(5) - 1) / 2)))
    write_values(run / "spec" / "values.csv", [
        "pm,ff_hot cload=6e-12 vin=0.3,50.0,deg,schematic",
        f"pm_range1,ff_hot cload=1.2e-11 range=1 vin=0.3,{pm:.6g},deg,schematic",
        "pm_range1,tt cload=1.2e-11 range=1 vin=0.3,80.0,deg,schematic",
    ])
    assert plots.main(["loop_range1", "--run", str(run), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "loop_gain_range1.png").stat().st_size < 100_000
    assert not (tmp_path / "loop_gain.png").exists()


def write_wake(path, ready_at):
    time = np.linspace(0, 7e-6, 7001)
    high = 1.62
    en = np.where(time > 1e-6, high, 0.0)
    ready = np.where(time > ready_at, high, 0.0)
    vin = np.full_like(time, 0.3)
    vout = np.where(time > 1.2e-6, 0.3 + 1e-4, 0.0)
    idd = np.full_like(time, -220e-6)
    bits = [np.where(time > 2e-6, high * ((33 >> bit) & 1), 0.0) for bit in range(6)]
    names = ["time"] + plots.WAKE_NAMES
    body = "\n".join(" ".join(f"{value:.9e}" for value in row)
                     for row in np.column_stack([time, en, ready, vout, vin, idd, *bits]))
    path.write_text(" ".join(names) + "\n" + body + "\n")


def test_wake_plot_from_a_known_wake(tmp_path):
    run = tmp_path / "run"
    folder = run / "spec" / "wake" / "ss_cold_cload_4e-12_vin_0.3"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    write_wake(folder / "wake.txt", 4.6505e-6)
    write_values(run / "spec" / "values.csv", [
        "wake_time,tt cload=4e-12 vin=0.3,3.45,us,schematic",
        "wake_time,ss_cold cload=4e-12 vin=0.3,3.65,us,schematic",
    ])
    assert plots.main(["wake", "--run", str(run), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "wake.png").stat().st_size < 100_000

    write_wake(folder / "wake.txt", 4.3505e-6)
    assert plots.main(["wake", "--run", str(run), "--out", str(tmp_path)]) == 1


def test_wake_file_must_hold_its_vectors(tmp_path):
    (tmp_path / "wake.txt").write_text(" time v(en) v(ready)\n 0 0 0\n 1e-6 1.8 0\n")
    with pytest.raises(MeasureError):
        plots.read_wake(tmp_path)


def write_tap_wake(path, tap, height):
    # One wake with a single exponential spike on the tap 1 us after EN
    time = np.linspace(0, 7e-6, 7001)
    high = 1.62
    en = high * np.clip((time - 1e-6) / 1e-9 + 0.5, 0, 1)
    ready = high * np.clip((time - 4.65e-6) / 1e-9 + 0.5, 0, 1)
    vin = tap + np.where(time >= 2e-6 - 1e-13, height * np.exp(-np.clip(time - 2e-6, 0, None) / 50e-9), 0.0)
    vout = np.where(time > 1.2e-6, vin + 1e-4, 0.0)
    idd = np.full_like(time, -220e-6)
    bits = [np.full_like(time, high * ((33 >> bit) & 1)) for bit in range(6)]
    names = ["time"] + plots.WAKE_NAMES
    body = "\n".join(" ".join(f"{value:.9e}" for value in row)
                     for row in np.column_stack([time, en, ready, vout, vin, idd, *bits]))
    path.write_text(" ".join(names) + "\n" + body + "\n")


def tap_run(tmp_path, worst_mv):
    run = tmp_path / "run"
    folder = run / "spec" / "wake" / "ss_cold_cload_6e-12_vin_0.75"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    write_values(run / "spec" / "values.csv", [
        "vin_kick,tt cload=4e-12 vin=0.3,12.0,mV,schematic",
        f"vin_kick,ss_cold cload=6e-12 vin=0.75,{worst_mv},mV,schematic",
        "vin_kick_stretch,tt cload=4e-12 vin=0.3,40.0,mV,schematic",
    ])
    return run, folder


def test_tap_plot_from_a_known_kick(tmp_path):
    run, folder = tap_run(tmp_path, 20.0)
    write_tap_wake(folder / "wake.txt", 0.75, -20e-3)
    assert plots.main(["tap", "--run", str(run), "--out", str(tmp_path)]) == 0
    picture = tmp_path / "tap.png"
    assert picture.read_bytes().startswith(b"\x89PNG")
    assert picture.stat().st_size < 100_000


def test_tap_plot_fails_when_the_table_disagrees(tmp_path):
    run, folder = tap_run(tmp_path, 21.0)
    write_tap_wake(folder / "wake.txt", 0.75, -20e-3)
    with pytest.raises(MeasureError, match="vin_kick_mv"):
        plots.plot_tap(run, tmp_path, plots.read_config())
    assert not (tmp_path / "tap.png").exists()


def test_tap_plot_without_wake_file_fails(tmp_path):
    run, _ = tap_run(tmp_path, 20.0)
    with pytest.raises(MeasureError, match="wake.txt"):
        plots.plot_tap(run, tmp_path, plots.read_config())
    assert plots.main(["tap", "--run", str(run), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "tap.png").exists()
