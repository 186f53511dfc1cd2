# ---------------------------------------------------------------------------
# test_post.py -- bench figures from written files
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from refbuf import post
from refbuf.wrdata import MeasureError

SUPPLY = 1.8


def write_startup(folder, names, columns):
    header = " time " + " ".join(names)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "startup.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def startup_columns(offsets):
    time = np.linspace(0, 40e-6, 4001)
    vdda = SUPPLY * np.clip(time / 10e-6, 0, 1)
    ready = np.where(((time > 12e-6) & (time < 20e-6)) | (time > 30e-6), vdda, 0.0)
    vout = np.where(time > 30e-6, 0.3 + offsets[1], np.where(time > 12e-6, 0.3 + offsets[0], 0.3))
    return [time, vdda, ready, vout, np.full(time.shape, 0.3)]


NAMES = ["v(vdda)", "v(ready)", "v(vout)", "v(vin)"]


@pytest.mark.parametrize("offsets", [(0.4e-3, -1.2e-3), (-1.2e-3, 0.4e-3)])
def test_startup_figures_from_file(tmp_path, offsets):
    write_startup(tmp_path, NAMES, startup_columns(offsets))
    figures = post.startup(tmp_path, SUPPLY)
    assert figures["ready_early"] == 0
    assert figures["offset_mv"] == pytest.approx(1.2, rel=1e-3)


def test_startup_early_ready_from_file(tmp_path):
    columns = startup_columns((0.1e-3, 0.1e-3))
    time, vdda = columns[0], columns[1]
    columns[2] = np.where((time > 5e-6) & (time < 20e-6), vdda, columns[2])
    write_startup(tmp_path, NAMES, columns)
    assert post.startup(tmp_path, SUPPLY)["ready_early"] == 1


def test_startup_file_with_other_columns_fails(tmp_path):
    columns = startup_columns((0.1e-3, 0.1e-3))
    write_startup(tmp_path, ["v(vdda)", "v(en)", "v(ready)", "v(vout)", "v(vin)"],
                  columns[:2] + [columns[2]] + columns[2:])
    with pytest.raises(MeasureError):
        post.startup(tmp_path, SUPPLY)
    write_startup(tmp_path, ["v(vdda)", "v(vout)", "v(ready)", "v(vin)"],
                  [columns[0], columns[1], columns[3], columns[2], columns[4]])
    with pytest.raises(MeasureError):
        post.startup(tmp_path, SUPPLY)


def test_startup_without_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.startup(tmp_path, SUPPLY)


WAKE_NAMES = ["v(en)", "v(ready)", "v(vout)", "v(vin)", "i(vdda)"] + [f"v(trim{bit})" for bit in range(6)]


def write_wake(folder, names, columns):
    header = " time " + " ".join(names)
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "wake.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def wake_columns():
    time = np.linspace(0, 7e-6, 14001)
    en = SUPPLY * np.clip((time - 1e-6) / 1e-9 + 0.5, 0, 1)
    ready = SUPPLY * np.clip((time - 4.5e-6) / 1e-9 + 0.5, 0, 1)
    vin = 0.3 - np.where(time >= 2e-6, 25e-3 * np.exp(-np.clip(time - 2e-6, 0, None) / 100e-9), 0.0)
    vout = np.where(time > 1e-6, vin + 1e-3, 0.0)
    idd = np.where(time > 1e-6, -200e-6, -1e-6)
    bits = [np.full(time.shape, SUPPLY * (bit == 5)) for bit in range(6)]
    return [time, en, ready, vout, vin, idd] + bits


def test_wake_tap_kick_from_file(tmp_path):
    write_wake(tmp_path, WAKE_NAMES, wake_columns())
    figures = post.wake(tmp_path, SUPPLY)
    assert list(figures) == ["t_ready_us", "err_ready_pct", "offset_mv", "idd_active_ua", "trim_code",
                             "vin_kick_mv", "vin_kick_fc", "vin_kick_us"]
    assert figures["trim_code"] == 32
    assert figures["vin_kick_mv"] == pytest.approx(25, abs=1e-6)
    assert figures["vin_kick_fc"] == pytest.approx(-25e-3 * 100e-9 * 0.98 / 10e3 * 1e15, rel=5e-3)
    assert figures["vin_kick_us"] == pytest.approx(1, abs=1e-6)


def test_wake_file_with_a_missing_or_garbled_column_fails(tmp_path):
    columns = wake_columns()
    write_wake(tmp_path, WAKE_NAMES[:3] + WAKE_NAMES[4:], columns[:4] + columns[5:])
    with pytest.raises(MeasureError):
        post.wake(tmp_path, SUPPLY)

    write_wake(tmp_path, WAKE_NAMES, columns)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    words = lines[3000].split()
    words[4] = "0.3O"
    lines[3000] = " ".join(words)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.wake(tmp_path, SUPPLY)

    columns[4] = np.where(np.arange(columns[0].size) == 3000, np.nan, columns[4])
    write_wake(tmp_path, WAKE_NAMES, columns)
    with pytest.raises(MeasureError):
        post.wake(tmp_path, SUPPLY)


def test_wake_without_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.wake(tmp_path, SUPPLY)


# ---------------------------------------------------------------------------
# Two wakes and a sleep entry
# ---------------------------------------------------------------------------
def edge(time, at):
    return SUPPLY * np.clip((time - at) / 1e-9 + 0.5, 0, 1)


def decay(time, at, height, tau):
    return np.where(time >= at - 1e-13, height * np.exp(-np.clip(time - at, 0, None) / tau), 0.0)


def wake_cut_columns():
    # The first wake is cut at 2 us, the second is ready 2.5 us after its
    # EN and enters sleep at 7 us. The gap, READY and post-window spikes
    # are larger than the ones that must be found.
    time = np.linspace(0, 9e-6, 18001)
    en = edge(time, 1e-6) - edge(time, 2e-6) + edge(time, 3e-6) - edge(time, 7e-6)
    ready = edge(time, 5.5e-6) - edge(time, 7.01e-6)
    vin = (0.3 + decay(time, 1.5e-6, -30e-3, 100e-9) + decay(time, 2.3e-6, 60e-3, 50e-9)
           + decay(time, 4e-6, 15e-3, 100e-9) + decay(time, 6.7e-6, 80e-3, 20e-9)
           + decay(time, 7.2e-6, -12e-3, 50e-9) + decay(time, 8.5e-6, 90e-3, 50e-9))
    vout = np.where(time > 1e-6, vin + 0.5e-3, 0.0)
    idd = np.where(time > 1e-6, -200e-6, -1e-6)
    bits = [np.full(time.shape, SUPPLY * (bit == 5)) for bit in range(6)]
    return [time, en, ready, vout, vin, idd] + bits


def test_wake_cut_figures_from_file(tmp_path):
    write_wake(tmp_path, WAKE_NAMES, wake_cut_columns())
    figures = post.wake_cut(tmp_path, SUPPLY)
    assert list(figures) == ["t_ready_us", "offset_mv", "vin_kick_mv", "vin_kick_fc", "vin_kick_us",
                             "sleep_kick_mv", "sleep_kick_us"]
    assert figures["t_ready_us"] == pytest.approx(2.5, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vin_kick_mv"] == pytest.approx(30, abs=1e-6)
    assert figures["vin_kick_fc"] == pytest.approx(-30e-3 * 100e-9 * 0.98 / 10e3 * 1e15, rel=5e-3)
    assert figures["vin_kick_us"] == pytest.approx(0.5, abs=1e-6)
    assert figures["sleep_kick_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["sleep_kick_us"] == pytest.approx(0.2, abs=1e-6)
    assert post.BENCHES["wake_cut"] is post.wake_cut


def test_wake_cut_file_with_a_missing_column_fails(tmp_path):
    columns = wake_cut_columns()
    write_wake(tmp_path, WAKE_NAMES[:3] + WAKE_NAMES[4:], columns[:4] + columns[5:])
    with pytest.raises(MeasureError):
        post.wake_cut(tmp_path, SUPPLY)


def test_wake_cut_needs_a_wake_cut_short(tmp_path):
    columns = wake_cut_columns()
    time = columns[0]
    columns[2] = columns[2] + edge(time, 1.8e-6) - edge(time, 2.05e-6)
    write_wake(tmp_path, WAKE_NAMES, columns)
    with pytest.raises(MeasureError, match="first wake"):
        post.wake_cut(tmp_path, SUPPLY)

    columns = wake_cut_columns()
    columns[1] = edge(time, 3e-6) - edge(time, 7e-6)
    write_wake(tmp_path, WAKE_NAMES, columns)
    with pytest.raises(MeasureError, match="two EN rising edges"):
        post.wake_cut(tmp_path, SUPPLY)


# ---------------------------------------------------------------------------
# Two wakes with the range changed between them
# ---------------------------------------------------------------------------
def wake_range_columns(first_ready=3.5e-6):
    # Ready 2.5 us after the first EN and 3 us after the second, with offsets
    # of 0.4 and 0.7 mV; the tap dips by 20 and 35 mV.
    time = np.linspace(0, 14e-6, 28001)
    en = edge(time, 1e-6) - edge(time, 7e-6) + edge(time, 8e-6)
    ready = edge(time, first_ready) - edge(time, 7.01e-6) + edge(time, 11e-6)
    vin = 0.3 + decay(time, 1.5e-6, -20e-3, 100e-9) + decay(time, 8.5e-6, -35e-3, 100e-9)
    vout = np.where(time > 7.5e-6, vin + 0.7e-3, np.where(time > 1e-6, vin + 0.4e-3, 0.0))
    idd = np.where(time > 1e-6, -200e-6, -1e-6)
    bits = [np.full(time.shape, SUPPLY * (bit == 5)) for bit in range(6)]
    return [time, en, ready, vout, vin, idd] + bits


def test_wake_range_figures_from_file(tmp_path):
    write_wake(tmp_path, WAKE_NAMES, wake_range_columns())
    figures = post.wake_range(tmp_path, SUPPLY)
    assert figures["first_t_ready_us"] == pytest.approx(2.5, abs=1e-6)
    assert figures["first_offset_mv"] == pytest.approx(0.4, abs=1e-6)
    assert figures["t_ready_us"] == pytest.approx(3.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["vin_kick_mv"] == pytest.approx(35, abs=1e-6)
    assert post.BENCHES["wake_range"] is post.wake_range


def test_wake_range_needs_a_ready_in_each_wake(tmp_path):
    write_wake(tmp_path, WAKE_NAMES, wake_range_columns(first_ready=7.5e-6))
    with pytest.raises(MeasureError, match="first wake"):
        post.wake_range(tmp_path, SUPPLY)
