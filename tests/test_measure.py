"""Tests of the bench measurements on signals with known answers (benches/measure.py)."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402


def square(freq, t_end, duty=0.5, dt=None, vdd=1.8, t0=0.0, edge=1e-10):
    """A trapezoidal square wave sampled densely enough for interpolation."""
    dt = dt or 1 / freq / 200
    t, v = [], []
    n = int(t_end / dt)
    per = 1 / freq
    for k in range(n + 1):
        tk = k * dt
        ph = ((tk - t0) % per) / per if tk >= t0 else 0.99
        v.append(vdd if ph < duty else 0.0)
        t.append(tk)
    return t, v


def write(tmp_path, header, rows, name="w.dat"):
    p = tmp_path / name
    p.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")
    return str(p)


def test_crossings_known_times():
    t = [0, 1, 2, 3, 4]
    v = [0, 2, 0, 2, 0]
    assert m.crossings(t, v, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert m.crossings(t, v, 1.0, "fall") == pytest.approx([1.5, 3.5])


def test_ratio_of_known_frequencies():
    # VCO 7.5x the canary: a factor-of-2 or swapped-clock error would be far outside 1e-3
    t, osc = square(1e6, 20e-6, dt=1e-9)
    _, vco = square(7.5e6, 20e-6, dt=1e-9)
    oe = m.crossings(t, osc, 0.9, "rise")
    ve = m.crossings(t, vco, 0.9, "rise")
    r, t0, t1 = m.mean_ratio(oe, ve, 10)
    assert r == pytest.approx(7.5, rel=1e-3)
    # swapped inputs give the inverse, not the same number
    r2, _, _ = m.mean_ratio(ve, oe, 10) if len(oe) > 2 else (None, 0, 0)
    assert r2 == pytest.approx(1 / 7.5, rel=2e-3)


def test_fvco_per_cycle_is_frequency():
    t, osc = square(1e6, 12e-6, dt=1e-9)
    _, vco = square(6e6, 12e-6, dt=1e-9)
    per = m.fvco_per_cycle(m.crossings(t, osc, 0.9), m.crossings(t, vco, 0.9))
    assert len(per) >= 8
    for a, b, f in per:
        assert f == pytest.approx(6e6, rel=2e-3)


def test_too_few_cycles_fails():
    t, osc = square(1e6, 3e-6, dt=1e-9)
    _, vco = square(7.5e6, 3e-6, dt=1e-9)
    with pytest.raises(m.MeasureError):
        m.mean_ratio(m.crossings(t, osc, 0.9), m.crossings(t, vco, 0.9), 10)


def test_no_edges_fails():
    t = [0, 1e-6, 2e-6]
    v = [0.0, 0.0, 0.0]
    with pytest.raises(m.MeasureError):
        m.frequency(m.crossings(t, v, 0.9), 3)
    with pytest.raises(m.MeasureError):
        m.duty(t, v, 0.9, 3)


def test_duty_known_and_not_inverted():
    t, v = square(1e6, 10e-6, duty=0.3, dt=1e-9)
    assert m.duty(t, v, 0.9, 5) == pytest.approx(0.3, abs=2e-3)
    inv = [1.8 - x for x in v]
    assert m.duty(t, inv, 0.9, 5) == pytest.approx(0.7, abs=2e-3)


def test_edge_time_ramp():
    # rises 0 -> 1.8 V in 10 ns: 10-90% is 8 ns; falls in 4 ns: 3.2 ns
    t = [0, 10e-9, 50e-9, 54e-9, 100e-9, 110e-9, 150e-9, 154e-9, 200e-9]
    v = [0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0]
    assert m.edge_time(t, v, 0.18, 1.62, 2, "rise") == pytest.approx(8e-9, rel=1e-6)
    assert m.edge_time(t, v, 0.18, 1.62, 2, "fall") == pytest.approx(3.2e-9, rel=1e-6)


def test_mean_over():
    t = [0, 1, 2, 3, 4]
    y = [0, 2, 2, 2, 0]
    assert m.mean_over(t, y, 0, 4) == pytest.approx(6 / 4)
    assert m.mean_over(t, y, 1, 3) == pytest.approx(2.0)
    assert m.mean_over(t, y, 0.5, 1) == pytest.approx(1.5)
    with pytest.raises(m.MeasureError):
        m.mean_over(t, y, 3, 5)


def test_settle_time_known():
    # ramp from 0 to 10 over cycles ending at 1..10 us, then flat: last out of 10% band is 8.0 at 8 us
    per = [(k - 1, k, min(k, 10) * 1.0) for k in range(1, 21)]
    ts, final = m.settle_time(per, 0.0, 0.10, 5)
    assert final == pytest.approx(10.0)
    assert ts == pytest.approx(8.0)
    never = [(k - 1, k, (-1) ** k * 5.0 + 10) for k in range(1, 21)]
    with pytest.raises(m.MeasureError):
        m.settle_time(never, 0.0, 0.10, 5)


def test_overshoot_both_directions():
    # down-step from 10 to 5 with one cycle at 4: passes by 1 of a 5 step = 20%
    down = [(k, k + 1, 10.0) for k in range(5)] + [(5, 6, 6.0), (6, 7, 4.0)] + [(k, k + 1, 5.0) for k in range(7, 15)]
    pct, a, b = m.overshoot_pct(down, 5, 5)
    assert (a, b) == (10.0, 5.0) and pct == pytest.approx(20.0)
    # up-step from 5 to 10 with one cycle at 12: 40%
    up = [(k, k + 1, 5.0) for k in range(5)] + [(5, 6, 12.0)] + [(k, k + 1, 10.0) for k in range(6, 15)]
    assert m.overshoot_pct(up, 5, 5)[0] == pytest.approx(40.0)
    # no overshoot: monotonic approach gives 0, not a negative number
    mono = [(k, k + 1, 10.0) for k in range(5)] + [(k, k + 1, 5.0 + 5.0 * 0.5 ** (k - 4)) for k in range(5, 20)]
    assert 0.0 <= m.overshoot_pct(mono, 5, 5)[0] < 0.1


def test_read_wrdata_good(tmp_path):
    p = write(tmp_path, ["time", "v(osc)", "v(clk)"], [[0, 0, 1.8], [1e-9, 0.5, 1.7], [2e-9, 1.8, 0]])
    d = m.read_wrdata(p, ["v(osc)", "V(CLK)"])
    assert d["time"] == [0, 1e-9, 2e-9]
    assert d["V(CLK)"] == [1.8, 1.7, 0]


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(tmp_path / "none.dat"), ["v(osc)"])
    p = write(tmp_path, ["time", "v(osc)"], [[0, 0], [1e-9, 1]])
    with pytest.raises(m.MeasureError):
        m.read_wrdata(p, ["v(clk)"])
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(osc)\n0 0\n1e-9 abc\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(bad), ["v(osc)"])
    short = tmp_path / "short.dat"
    short.write_text("time v(osc)\n0 0\n1e-9\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(short), ["v(osc)"])
    nohdr = tmp_path / "nohdr.dat"
    nohdr.write_text("0 0\n1e-9 1\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(nohdr), ["v(osc)"])
    back = tmp_path / "back.dat"
    back.write_text("time v(osc)\n1e-9 0\n0 1\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(str(back), ["v(osc)"])


def test_run_ngspice_returns_the_log_and_refuses_a_failed_run(tmp_path):
    log = m.run_ngspice(str(tmp_path), "ok", "ok\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert "v(a) = 1" in log and (tmp_path / "ok.log").is_file()
    with pytest.raises(m.MeasureError):
        m.run_ngspice(str(tmp_path), "bad", "bad\nv1 a 0 1\nm1 a a 0 0 nokit_nmos w=1u l=1u\n"
                      ".control\nop\nmeas op x find v(b)\n.endc\n.end\n")


def test_value_at_known_points_both_slopes_and_outside():
    t, y = [0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 40.0]
    for tq, want in [(0.0, 0.0), (0.5, 5.0), (1.0, 10.0), (2.5, 30.0), (3.0, 40.0)]:
        assert m.value_at(t, y, tq) == pytest.approx(want)
    assert m.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 1.0], 1.5) == pytest.approx(1.5)
    for tq in (-0.1, 3.5):
        with pytest.raises(m.MeasureError):
            m.value_at(t, y, tq)
    with pytest.raises(m.MeasureError):
        m.value_at([], [], 0.0)


def test_echoed_takes_one_finite_number():
    assert m.echoed("x\nstage_vm = 1.0327\n", "stage_vm") == pytest.approx(1.0327)
    assert m.echoed("stage_vm_v = 9\nstage_vm = -2e-3\n", "stage_vm") == pytest.approx(-2e-3)
    for log in ("", "stage_vm = 1\nstage_vm = 2\n", "stage_vm = nan\n", "stage_vm = abc\n"):
        with pytest.raises(m.MeasureError):
            m.echoed(log, "stage_vm")


def test_code_segments_decode_codes():
    t = [0, 1, 2, 3, 4, 5]
    hi, lo = 1.8, 0.0
    # code 7 (0111) for t 0..2, then code 10 (1010) for t 3..5
    pins = [[hi, hi, hi, lo, lo, lo], [hi, hi, hi, hi, hi, hi], [hi, hi, hi, lo, lo, lo], [lo, lo, lo, hi, hi, hi]]
    assert m.code_segments(t, pins, 1.8) == [(7, 0, 2), (10, 3, 5)]
