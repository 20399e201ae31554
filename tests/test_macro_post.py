"""Tests of the macro bench's post script (benches/macro_post.py)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import macro_post as mp  # noqa: E402
import measure as m  # noqa: E402

VDD = 1.8


def waves(f_clk, f_osc=1e6, t_end=45e-6, dt=4e-9):
    d = {"time": [], "v(xdut.osc)": [], "v(clk)": []}
    for k in range(int(t_end / dt) + 1):
        x = k * dt
        d["time"].append(x)
        d["v(xdut.osc)"].append(VDD if x >= 2e-6 and ((x - 2e-6) * f_osc) % 1.0 < 0.5 else 0.0)
        d["v(clk)"].append(VDD if (x * f_clk) % 1.0 < 0.5 else 0.0)
    return d


def test_known_answer():
    f = dict(mp.figures(waves(7.4e6), VDD))
    assert float(f["ratio"]) == pytest.approx(7.4, rel=2e-3)
    assert float(f["drift_pct"]) < 0.1
    assert float(f["fosc_mhz"]) == pytest.approx(1.0, rel=1e-3)


def test_a_canary_off_1_mhz_is_refused():
    with pytest.raises(m.MeasureError, match="not 1 MHz"):
        mp.figures(waves(7.4e6, f_osc=0.97e6), VDD)
