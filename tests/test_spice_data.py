# ==============================================================================
# test_spice_data.py : readers of ngspice output files
# ==============================================================================

import pytest

from measure.spice_data import SpiceDataError, read_values, read_wrdata


def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1.0 2.0\n 1e-9 1.5 -2.5\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["time"]) == [0, 1e-9]
    assert list(data["a"]) == [1.0, 1.5]
    assert list(data["b"]) == [2.0, -2.5]


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(SpiceDataError):
        read_wrdata(tmp_path / "none.txt", ["a"])


@pytest.mark.parametrize("text, names", [
    ("", ["a"]),
    (" time v(a)\n", ["a"]),
    (" time v(a)\n 0 1 2\n", ["a"]),
    (" time v(a)\n 0 abc\n", ["a"]),
    (" time v(a)\n 0 nan\n", ["a"]),
    (" time v(a) v(b)\n 0 1 2\n", ["a"]),
])
def test_wrdata_garbled(tmp_path, text, names):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SpiceDataError):
        read_wrdata(path, names)


def test_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise\nvin_0 = 0.25\nres_0 = -1.5e-3 V\n")
    assert read_values(path, ["vin_0", "res_0"]) == {"vin_0": 0.25, "res_0": -1.5e-3}


@pytest.mark.parametrize("text", ["a = 1\n", "a = 1\nb = x\n", "a = 1\na = 2\nb = 3\n", "a = inf\nb = 1\n"])
def test_values_garbled(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(SpiceDataError):
        read_values(path, ["a", "b"])
