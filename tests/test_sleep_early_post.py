"""Tests of the sleep_early bench's figures (benches/sleep_early_post.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import sleep_early_post as sep  # noqa: E402

COLS = ["time", "v(wake)", "i(vdd)", "v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"]


def write(tmp_path, clk_pulse, vctrl_rest, t_fall=6e-6, t_end=30e-6, dt=10e-9):
    """WAKE falls at t_fall; CLK has one pulse (start, end); VCTRL rests from vctrl_rest."""
    rows = []
    for k in range(int(t_end / dt) + 1):
        t = k * dt
        clk = 1.8 if clk_pulse[0] <= t < clk_pulse[1] else 0.0
        rows.append([t, 1.8 if t < t_fall else 0.0, -6.5e-9 if t > 10e-6 else -5e-6,
                     clk, clk, 0.0, 0.3 if t < vctrl_rest else 0.0])
    (tmp_path / "sleep_early.dat").write_text(
        " ".join(COLS) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    sep.main()
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in capsys.readouterr().out.split("\n") if ln}


def test_known_stop_time(tmp_path, monkeypatch, capsys):
    # last pulse ends at 8.7 us, VCTRL rests at 8.75 us: 2.75 us after the fall at 6 us
    write(tmp_path, (8.6e-6, 8.7e-6), 8.75e-6)
    out = run(tmp_path, monkeypatch, capsys)
    assert out["stop_us"] == pytest.approx(2.75, abs=0.02)
    assert out["clk_pulses"] == 1
    assert out["idd_na"] == pytest.approx(6.5, rel=1e-3)


def test_vctrl_last_in_the_other_order(tmp_path, monkeypatch, capsys):
    write(tmp_path, (8.6e-6, 9.5e-6), 8.75e-6)
    assert run(tmp_path, monkeypatch, capsys)["stop_us"] == pytest.approx(3.5, abs=0.02)


def test_clock_edge_before_the_fall_is_not_the_case(tmp_path, monkeypatch, capsys):
    write(tmp_path, (5e-6, 5.1e-6), 8.75e-6)
    with pytest.raises(m.MeasureError, match="before WAKE fell"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(m.MeasureError):
        run(tmp_path, monkeypatch, capsys)
