"""Tests of the sleep bench's stop-time measurement (benches/sleep_post.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import sleep_post as sp  # noqa: E402


def waves(clk_low_at, vctrl_low_at, t_end=3e-6, dt=1e-9):
    """Nodes that each fall to 0 at a given time after a WAKE fall at t = 0."""
    t = [k * dt for k in range(int(t_end / dt) + 1)]
    d = {"v(clk)": [1.8 if tk < clk_low_at else 0.0 for tk in t],
         "v(xdut.vco)": [1.8 if tk < clk_low_at else 0.0 for tk in t],
         "v(xdut.osc)": [0.0 for tk in t],
         "v(xdut.vctrl)": [0.45 if tk < vctrl_low_at else 0.001 for tk in t]}
    return t, d


def test_stop_time_is_the_last_node_to_rest():
    t, d = waves(clk_low_at=300e-9, vctrl_low_at=500e-9)
    assert sp.time_to_rest(t, d, 0.0, 3e-6, 0.09) == pytest.approx(500e-9, abs=2e-9)
    # the same with the two nodes in the other order
    t, d = waves(clk_low_at=500e-9, vctrl_low_at=300e-9)
    assert sp.time_to_rest(t, d, 0.0, 3e-6, 0.09) == pytest.approx(500e-9, abs=2e-9)


def test_node_that_never_rests_fails():
    t, d = waves(clk_low_at=10e-6, vctrl_low_at=300e-9)
    with pytest.raises(m.MeasureError):
        sp.time_to_rest(t, d, 0.0, 3e-6, 0.09)


def test_window_beyond_the_waveform_fails():
    t, d = waves(clk_low_at=300e-9, vctrl_low_at=300e-9)
    with pytest.raises(m.MeasureError):
        sp.time_to_rest(t, d, 0.0, 5e-6, 0.09)
