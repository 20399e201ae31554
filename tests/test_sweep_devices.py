"""Tests of the sizing sweep's result parsing (tools/sweep_devices.py); no simulator needed."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sweep_devices as sd  # noqa: E402

# What ngspice 45 writes for `wrdata` with wr_singlescale and wr_vecnames set (a DC sweep).
WRDATA = """\
 v-sweep           i(VS0)            i(VS1)           
 0.0000000000e+00  3.2948891879e-11  2.6888213878e-17 
 5.0000000000e-03  3.6934551771e-11  3.1225022568e-17 
 1.0000000000e-02  4.1400000000e-11  3.6000000000e-17 
"""


def write(tmp_path, text, name="r.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_text_parses_to_known_numbers(tmp_path):
    d = sd.read_wrdata(write(tmp_path, WRDATA), ["v-sweep", "i(vs0)", "I(VS1)"])
    assert list(d) == ["v-sweep", "i(vs0)", "i(vs1)"]
    np.testing.assert_array_equal(d["v-sweep"], [0.0, 0.005, 0.01])
    assert d["i(vs0)"][1] == 3.6934551771e-11
    assert d["i(vs1)"][2] == 3.6e-17


def test_missing_file_raises(tmp_path):
    with pytest.raises(sd.SweepError, match="no waveform file"):
        sd.read_wrdata(tmp_path / "none.dat", ["v-sweep"])


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    (WRDATA.replace("3.6934551771e-11", "3.69345#1771e-11"), "not a number"),
    (WRDATA.rsplit("\n", 2)[0] + "\n 1.0e-02  4.1e-11\n", "fields"),              # a cut row
    (WRDATA.replace("3.6934551771e-11", "nan"), "non-finite"),
    ("\n".join(WRDATA.splitlines()[1:]) + "\n", "header"),                        # no name line
    ("\n".join(WRDATA.splitlines()[:2]) + "\n", "fewer than two rows"),
])
def test_garbled_file_raises(tmp_path, text, why):
    with pytest.raises(sd.SweepError, match=why):
        sd.read_wrdata(write(tmp_path, text), ["v-sweep", "i(vs0)"])


def test_missing_vector_raises(tmp_path):
    with pytest.raises(sd.SweepError, match="no vector"):
        sd.read_wrdata(write(tmp_path, WRDATA), ["v-sweep", "i(vs4)"])


def test_wrong_scale_raises(tmp_path):
    with pytest.raises(sd.SweepError, match="header starting with 'time'"):
        sd.read_wrdata(write(tmp_path, WRDATA), ["time", "i(vs0)"])


def test_crossing_and_integral():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert sd.crossing(t, v, 0.5, 0.0, True) == pytest.approx(0.5)
    assert sd.crossing(t, v, 0.5, 0.6, False) == pytest.approx(2.5)
    with pytest.raises(sd.SweepError):
        sd.crossing(t, v, 0.5, 2.6, False)
    assert sd.integral(t, v, 0.0, 3.0) == pytest.approx(2.0)
    assert sd.integral(t, v, 0.5, 1.5) == pytest.approx(0.875)


def test_gm_over_id_of_an_exponential():
    vgs = np.linspace(0.0, 0.5, 101)
    ids = 1e-15 * np.exp(vgs / 0.04)       # reaches the 1e-14 A floor at 0.092 V
    g = sd.gm_over_id(vgs, ids)
    assert np.all(np.isnan(g[vgs <= 0.095]))  # below the floor, and its neighbour above it
    np.testing.assert_allclose(g[np.isfinite(g)], 25.0, rtol=1e-3)
