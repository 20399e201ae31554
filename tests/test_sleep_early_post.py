"""Tests of the sleep_early bench's figures (benches/sleep_early_post.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import sleep_early_post as sep  # noqa: E402

VDD = 1.8
ASLEEP = {"i(vdd)": -6.5e-9, "i(vpiref)": 2e-12, "i(vpiup)": 3e-12, "i(vwk)": 1e-12,
          "i(vtst)": 4e-12, "i(vt0)": -5e-12, "i(vt1)": 6e-12, "i(vt2)": -7e-12, "i(vt3)": 8e-12}
COLS = ["time", "v(wake)", "v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"] + \
       [f"v(trim{i})" for i in range(4)] + list(ASLEEP)
T_FALL1, T_WAKE2, T_FALL2, T_END = 120e-6, 135e-6, 140e-6, 170e-6


def write(tmp_path, clk_pulse, vctrl_rest, first_rest=121e-6, code_late=None, dt=10e-9):
    """Code 5 until 70 us, then 3; clock running until the first fall, at rest from first_rest;
    after the wake at 135 us one CLK pulse (start, end) and VCTRL at rest from vctrl_rest; WAKE
    falls again at 140 us. code_late: a code put on the pins from 150 us on."""
    rows = []
    for k in range(int(T_END / dt) + 1):
        t = k * dt
        wake = (1e-6 <= t < T_FALL1) or (T_WAKE2 <= t < T_FALL2)
        if t < first_rest:
            clk = VDD if 1e-6 <= t and (t % 100e-9) < 50e-9 else 0.0
            vctrl = 0.45 if t >= 1e-6 else 0.0
        else:
            clk = VDD if clk_pulse[0] <= t < clk_pulse[1] else 0.0
            vctrl = 0.3 if T_WAKE2 <= t < vctrl_rest else 0.0
        code = 5 if t < 25e-6 else 3
        if code_late is not None and t >= 150e-6:
            code = code_late
        row = {"time": t, "v(wake)": VDD if wake else 0.0, "v(clk)": clk, "v(xdut.vco)": clk,
               "v(xdut.osc)": 0.0, "v(xdut.vctrl)": vctrl}
        row.update({f"v(trim{i})": VDD * ((code >> i) & 1) for i in range(4)})
        row.update({p: (ASLEEP[p] if t > T_FALL2 + 10e-6 else (-5e-6 if p == "i(vdd)" else 0.0))
                    for p in ASLEEP})
        rows.append(" ".join(f"{row[c]:.9e}" for c in COLS))
    (tmp_path / "sleep_early.dat").write_text(" ".join(COLS) + "\n" + "\n".join(rows) + "\n")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    sep.main()
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in capsys.readouterr().out.split("\n") if ln}


def test_known_stop_time(tmp_path, monkeypatch, capsys):
    # last pulse ends at 142.7 us, VCTRL rests at 142.75 us: 2.75 us after the fall at 140 us
    write(tmp_path, (142.6e-6, 142.7e-6), 142.75e-6)
    out = run(tmp_path, monkeypatch, capsys)
    assert out["code"] == 3
    assert out["stop_us"] == pytest.approx(2.75, abs=0.02)
    assert out["clk_pulses"] == 1
    assert out["idd_na"] == pytest.approx(6.5, rel=1e-3)
    assert out["iupref_na"] == pytest.approx(0.003, rel=1e-3)
    assert out["total_na"] == pytest.approx(6.5 + 0.002 + 0.003 - 0.001 - 0.004 + 0.005 - 0.006 + 0.007 - 0.008,
                                            rel=1e-4)


def test_vctrl_last_in_the_other_order(tmp_path, monkeypatch, capsys):
    write(tmp_path, (142.6e-6, 143.5e-6), 142.75e-6)
    assert run(tmp_path, monkeypatch, capsys)["stop_us"] == pytest.approx(3.5, abs=0.02)


def test_clock_edge_before_the_fall_is_not_the_case(tmp_path, monkeypatch, capsys):
    write(tmp_path, (137e-6, 137.1e-6), 142.75e-6)
    with pytest.raises(m.MeasureError, match="before WAKE fell"):
        run(tmp_path, monkeypatch, capsys)


def test_sleep_not_fresh_fails(tmp_path, monkeypatch, capsys):
    # the clock of the first run still going when the second wake comes
    write(tmp_path, (142.6e-6, 142.7e-6), 142.75e-6, first_rest=136e-6)
    with pytest.raises(m.MeasureError):
        run(tmp_path, monkeypatch, capsys)


def test_code_that_moves_after_the_trim_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, (142.6e-6, 142.7e-6), 142.75e-6, code_late=4)
    with pytest.raises(m.MeasureError, match="code changes"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(m.MeasureError):
        run(tmp_path, monkeypatch, capsys)
