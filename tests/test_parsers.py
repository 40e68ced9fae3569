"""Readers of the files that ngspice writes for the loop and model benches."""

import pytest

import model
import spice

WRDATA = " time v(ref) v(tap8)\n 0.0 0.0 1.2\n 1e-12 0.6 1.1\n 2e-12 1.2 0.5\n"
LOG = """Circuit: line bench band 0

idd_0               =  -6.054909e-04 from=  5.227400e-09 to=  8.369500e-09
idd_1               =  -8.879000e-04 from=  5.227400e-09 to=  8.369500e-09
"""
ADMITTANCE = "real(y) = 2.428548e-08\nimag(y) = 1.198959e-05\n"
LADDER = "v(vpre) = 6.100731e-01\nv(xrail.vlo) = 5.133273e-01\nv(xrail.vhi) = 7.068178e-01\n"


def written(tmp_path, text, name="file.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ---- wrdata

def test_wrdata_columns(tmp_path):
    wave = spice.read_wrdata(written(tmp_path, WRDATA))
    assert list(wave) == ["time", "v(ref)", "v(tap8)"]
    assert list(wave["time"]) == [0.0, 1e-12, 2e-12]
    assert list(wave["v(tap8)"]) == [1.2, 1.1, 0.5]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no wrdata file"):
        spice.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    WRDATA.replace("0.6", "0.6x"),
    WRDATA + " 3e-12 1.2\n",
    " time v(ref) v(tap8) v(vctrl)\n 0.0 0.0 1.2\n",
    " time v(ref) v(tap8)\n",
    "",
])
def test_wrdata_garbled_file_fails(tmp_path, text):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(written(tmp_path, text))


# ---- log values

def test_log_value_takes_the_named_line():
    assert spice.meas(LOG, "idd_0") == -6.054909e-04
    assert spice.meas(LOG, "idd_1") == -8.879000e-04


@pytest.mark.parametrize("log", ["", LOG.replace("idd_1 ", "idd_9 ")])
def test_log_value_missing_fails(log):
    with pytest.raises(spice.SpiceError, match="no measurement idd_1"):
        spice.meas(log, "idd_1")


@pytest.mark.parametrize("value", ["failed", "-8.87.9e-04", "e"])
def test_log_value_garbled_fails(value):
    with pytest.raises(spice.SpiceError, match="idd_1"):
        spice.meas(LOG.replace("-8.879000e-04", value), "idd_1")


# ---- admittance of the vctrl node

def test_admittance_parts(tmp_path):
    assert model.read_admittance(written(tmp_path, ADMITTANCE)) == (2.428548e-08, 1.198959e-05)


def test_admittance_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelBenchError, match="no admittance file"):
        model.read_admittance(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "real(y) = 2.428548e-08\n",
    ADMITTANCE.replace("1.198959e-05", "1.19.8959e-05"),
    ADMITTANCE.replace("1.198959e-05", "nan"),
    ADMITTANCE.replace("imag(y)", "imag(x)"),
])
def test_admittance_garbled_file_fails(tmp_path, text):
    with pytest.raises(model.ModelBenchError):
        model.read_admittance(written(tmp_path, text))


# ---- ladder

def test_ladder_taps(tmp_path):
    ladder = model.read_ladder(written(tmp_path, LADDER))
    assert ladder == {"preset": 0.6100731, "low": 0.5133273, "high": 0.7068178}


def test_ladder_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelBenchError, match="no ladder file"):
        model.read_ladder(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    LADDER.replace("v(xrail.vhi)", "v(xrail.vh)"),
    LADDER.replace("5.133273e-01", "5.13327e-0l"),
    LADDER.replace("5.133273e-01", "7.5e-01"),
])
def test_ladder_garbled_file_fails(tmp_path, text):
    with pytest.raises(model.ModelBenchError):
        model.read_ladder(written(tmp_path, text))
