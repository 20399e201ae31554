"""Tests of the sleep bench's figures (benches/sleep_post.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import sleep_post as sp  # noqa: E402

VDD = 1.8
# each pin's bench reading asleep (A): unequal, so a swapped pin or sign shows
ASLEEP = {"i(vdd)": -6.5e-9, "i(vpiref)": 2e-12, "i(vpiup)": 3e-12, "i(vwk)": 1e-12,
          "i(vtst)": 4e-12, "i(vt0)": -5e-12, "i(vt1)": 6e-12, "i(vt2)": -7e-12, "i(vt3)": 8e-12}
AWAKE = {"i(vdd)": -9e-6, "i(vpiref)": 150e-9, "i(vpiup)": 10e-9}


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


def bench(t_end=125e-6, dt=5e-9, code_late=None, drop=None):
    """A sleep run: wake at 1 us, code 5 until 70 us, code 2 after; CLK at 10 MHz while awake;
    WAKE falls at 100.02 us (CLK high) and 110.07 us (CLK low) with a wake at 103 us between;
    after each fall the clock keeps going 300 ns (first) and 800 ns (second), VCTRL rests 50 ns
    after the clock. code_late: a code put on the pins from 115 us on."""
    falls, rise2 = (100.02e-6, 110.07e-6), 103e-6
    runs = [(1e-6, falls[0] + 300e-9), (rise2, falls[1] + 800e-9)]
    cols = ["time", "v(wake)", "v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"] + \
           [f"v(trim{i})" for i in range(4)] + list(ASLEEP)
    if drop:
        cols.remove(drop)
    rows = []
    for k in range(int(t_end / dt) + 1):
        t = k * dt
        wake = (1e-6 <= t < falls[0]) or (rise2 <= t < falls[1])
        run = any(a <= t < b for a, b in runs)
        vctrl = any(a <= t < b + 50e-9 for a, b in runs)
        clk = VDD if run and (t % 100e-9) < 50e-9 else 0.0
        code = 5 if t < 25e-6 else 2
        if code_late is not None and t >= 115e-6:
            code = code_late
        cur = AWAKE if (wake or run) else ASLEEP
        row = {"time": t, "v(wake)": VDD if wake else 0.0, "v(clk)": clk, "v(xdut.vco)": clk,
               "v(xdut.osc)": VDD if wake and (t % 1e-6) < 0.5e-6 else 0.0,
               "v(xdut.vctrl)": 0.45 if vctrl else 0.0}
        row.update({f"v(trim{i})": VDD * ((code >> i) & 1) for i in range(4)})
        row.update({p: cur.get(p, 0.0) for p in ASLEEP})
        rows.append(" ".join(f"{row[c]:.9e}" for c in cols))
    return " ".join(cols) + "\n" + "\n".join(rows) + "\n"


def run(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "sleep.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    sp.main()
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in capsys.readouterr().out.split("\n") if ln}


def test_known_run(tmp_path, monkeypatch, capsys):
    out = run(tmp_path, monkeypatch, capsys, bench())
    assert out["code"] == 2
    # the clock stops 300 and 800 ns after the falls, VCTRL 50 ns later
    assert out["stop_clk_high_ns"] == pytest.approx(350, abs=10)
    assert out["stop_clk_low_ns"] == pytest.approx(850, abs=10)
    assert out["stop_ns"] == pytest.approx(850, abs=10)
    assert out["idd_na"] == pytest.approx(6.5, rel=1e-3)
    assert out["iref_na"] == pytest.approx(0.002, rel=1e-3)
    assert out["iupref_na"] == pytest.approx(0.003, rel=1e-3)
    assert out["wake_na"] == pytest.approx(-0.001, rel=1e-3)
    assert out["test_na"] == pytest.approx(-0.004, rel=1e-3)
    assert [out[f"trim{i}_na"] for i in range(4)] == pytest.approx([0.005, -0.006, 0.007, -0.008], rel=1e-3)
    assert out["total_na"] == pytest.approx(6.5 + 0.002 + 0.003 - 0.001 - 0.004 + 0.005 - 0.006 + 0.007 - 0.008,
                                            rel=1e-4)


def test_code_that_moves_after_the_trim_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(m.MeasureError, match="code changes"):
        run(tmp_path, monkeypatch, capsys, bench(code_late=3))


def test_missing_pin_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(m.MeasureError, match="i\\(vpiup\\)"):
        run(tmp_path, monkeypatch, capsys, bench(drop="i(vpiup)"))


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    # the run ends 4 us after the second fall: no 5..10 us window asleep
    with pytest.raises(m.MeasureError):
        run(tmp_path, monkeypatch, capsys, bench(t_end=114e-6))


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    text = bench()
    lines = text.split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    with pytest.raises(m.MeasureError):
        run(tmp_path, monkeypatch, capsys, "\n".join(lines))


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(m.MeasureError):
        sp.main()


def test_mean_on_points_cancels_the_solver_ringing():
    # 2 nA under a +-0.1 mA flip at every 2 ns step; window ends inside steps
    t = [k * 2e-9 for k in range(5001)]
    y = [2e-9 + (1e-4 if k % 2 else -1e-4) for k in range(len(t))]
    assert sp.mean_on_points(t, y, 1.001e-6, 6.0e-6) == pytest.approx(2e-9, rel=1e-3)
    # the mean over the window's own ends would be off by more than a factor of 2
    assert abs(m.mean_over(t, y, 1.001e-6, 6.0e-6) - 2e-9) > 2e-9


def test_mean_on_points_takes_the_window_not_the_whole_run():
    # 1 nA before 5 us, 3 nA after: the window 6..9 us reads 3, the window 1..4 us reads 1
    t = [k * 1e-8 for k in range(1001)]
    y = [1e-9 if tk < 5e-6 else 3e-9 for tk in t]
    assert sp.mean_on_points(t, y, 6e-6, 9e-6) == pytest.approx(3e-9, rel=1e-6)
    assert sp.mean_on_points(t, y, 1e-6, 4e-6) == pytest.approx(1e-9, rel=1e-6)


def test_mean_on_points_with_too_few_points_fails():
    with pytest.raises(m.MeasureError):
        sp.mean_on_points([0.0, 1e-6, 9e-6, 10e-6], [1.0, 1.0, 1.0, 1.0], 2e-6, 8e-6)
