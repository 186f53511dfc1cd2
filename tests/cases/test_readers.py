# ---------------------------------------------------------------------------
# test_readers.py -- ngspice output readers
# ---------------------------------------------------------------------------
import pytest

from refbuf.wrdata import MeasureError, printed_value, read_columns, read_wrdata

WRDATA = """ frequency       ac1.v1          ac1.v1          v(b)
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  4.0e-01
 3.16227766e+03  9.99605372e-01 -1.98613356e-02  5.0e-01
"""


def test_complex_and_real_columns(tmp_path):
    path = tmp_path / "a.txt"
    path.write_text(WRDATA)
    vectors = read_wrdata(path)
    assert list(vectors) == ["scale", "ac1.v1", "v(b)"]
    assert vectors["ac1.v1"][1] == pytest.approx(0.999605372 - 0.0198613356j)
    assert vectors["v(b)"][0] == pytest.approx(0.4)


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "a.txt"
    with pytest.raises(MeasureError):
        read_wrdata(path)
    path.write_text(WRDATA.replace("5.0e-01", "five"))
    with pytest.raises(MeasureError):
        read_wrdata(path)
    path.write_text(WRDATA.replace(" 4.0e-01", ""))
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1.5e-3\n1 1.1e-3\n")
    assert read_columns(path, 2, rows=2)[1, 1] == pytest.approx(1.1e-3)
    with pytest.raises(MeasureError):
        read_columns(path, 2, rows=64)
    path.write_text("0 1.5e-3\n1\n")
    with pytest.raises(MeasureError):
        read_columns(path, 2)


def test_printed_value():
    log = "gm1_us = 1.30e+02\nnoise\ngm1_us = 1.31e+02\n"
    assert printed_value(log, "gm1_us") == pytest.approx(131)
    with pytest.raises(MeasureError):
        printed_value(log, "cc_pf")
