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
