import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import clock_post as cp  # noqa: E402
import measure as m  # noqa: E402

VDD = 1.8


def square(f, duty, tr, t_end, t0=0.5e-6):
    """corner points of a square wave: rises at t0 + k/f, each edge tr long (0 to VDD)"""
    pts, k = [(0.0, 0.0)], 0
    while True:
        a = t0 + k / f
        b = a + duty / f
        if b + tr > t_end:
            break
        pts += [(a, 0.0), (a + tr, VDD), (b, VDD), (b + tr, 0.0)]
        k += 1
    return pts


def wave(code_change=30e-6, codes=(5, 6), r=(7.4, 7.5), duty=0.48, tr=0.1e-9, t_end=73.5e-6):
    """osc at 1 MHz, clk at r[0] x 1 MHz until code_change and r[1] after, TRIM pins codes[0]
    then codes[1], VDD current 9 uA; the time points are every corner of every wave"""
    osc = square(1e6, 0.5, 2e-9, t_end)
    c1 = [p for p in square(r[0] * 1e6, duty, tr, code_change) if p[0] < code_change]
    c2 = [(a + code_change, v) for a, v in square(r[1] * 1e6, duty, tr, t_end - code_change, t0=0.05e-6)]
    clk = c1 + [(code_change, 0.0)] + c2
    t = np.unique(np.array([p[0] for p in osc + clk] + [code_change - 1e-9, code_change, t_end]))
    d = {"time": list(t)}
    d["v(xdut.osc)"] = list(np.interp(t, *zip(*osc)))
    d["v(clk)"] = list(np.interp(t, *zip(*sorted(clk))))
    d["i(vdd)"] = [-9e-6] * len(t)
    for i in range(4):
        d[f"v(trim{i})"] = [VDD * ((codes[0] if tk < code_change else codes[1]) >> i & 1) for tk in t]
    return d


def test_known_answer():
    f = cp.figures(wave(), VDD)
    assert f["ratio"] == pytest.approx(7.4, rel=2e-3)
    assert f["code"] == 6
    assert f["ratio_trim"] == pytest.approx(7.5, rel=2e-3)
    assert f["duty_pct"] == pytest.approx(48.0, abs=0.2)
    assert f["idd_ua"] == pytest.approx(9.0, rel=1e-6)
    assert f["edge_ns"] == pytest.approx(0.08, rel=1e-3)
    assert f["edge_fall_ns"] == pytest.approx(0.08, rel=1e-3)
    assert f["fine_cycles"] >= 2


def test_unchanged_code_reads_the_default_before_the_trim_step():
    # the code stays 5: ratio still comes from the cycles before 30 us, not from the end
    f = cp.figures(wave(code_change=45e-6, codes=(5, 5), r=(7.3, 7.6)), VDD)
    assert f["ratio"] == pytest.approx(7.3, rel=2e-3)
    assert f["ratio_trim"] == pytest.approx(7.6, rel=2e-3)
    assert f["code"] == 5


def test_wrong_start_code_fails():
    with pytest.raises(m.MeasureError):
        cp.figures(wave(codes=(6, 5)), VDD)


def test_late_code_change_fails():
    # the last code set 10 us before the fine window has not settled
    with pytest.raises(m.MeasureError):
        cp.figures(wave(code_change=60e-6), VDD)


def test_no_fine_window_fails():
    with pytest.raises(m.MeasureError):
        cp.figures(wave(t_end=69e-6), VDD)
