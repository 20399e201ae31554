"""Tests of the sleep bench's figures (benches/sleep_post.py): no simulation."""
import math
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
TOTAL = 6.5 + 0.002 + 0.003 - 0.001 - 0.004 + 0.005 - 0.006 + 0.007 - 0.008
SLEEP_COLS = ["time", "v(wake)", "v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"] + \
             [f"v(trim{i})" for i in range(4)] + list(ASLEEP)
UP_COLS = ["time", "v(vdd)", "v(wake)", "v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"] + \
          [f"v(trim{i})" for i in range(4)]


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


def sleep_run(t_end=98e-6, dt=5e-9, falls=(50.02e-6, 70.07e-6), wake2=53e-6, wake3=81e-6,
              early=1e-6, runs_on=(300e-9, 800e-9), early_pulse=(84.6e-6, 84.7e-6),
              early_rest=84.75e-6, vctrl_wake3=0.0, code_late=None, fosc=1e6, drop=None):
    """The sleep bench's first runs: wake at 1 us, code 5 until 28 us, 8 until 45 us, 2 after;
    CLK at 10 MHz while running (high in the first 50 ns of each 100 ns); WAKE falls at falls[0]
    and falls[1] with a wake between, the clock going on runs_on after each fall and VCTRL resting
    50 ns after the clock; a third wake from the sleep and WAKE falling `early` later, with one
    CLK pulse (early_pulse) and VCTRL at 0.3 V from 0.2 us after the wake until early_rest; VCTRL at
    vctrl_wake3 asleep before that wake. code_late: a code put on the pins from 60 us on."""
    fall3 = wake3 + early
    runs = [(1e-6, falls[0] + runs_on[0]), (wake2, falls[1] + runs_on[1])]
    cols = [c for c in SLEEP_COLS if c != drop]
    rows = []
    for k in range(int(t_end / dt) + 1):
        t = k * dt
        wake = (1e-6 <= t < falls[0]) or (wake2 <= t < falls[1]) or (wake3 <= t < fall3)
        run = any(a <= t < b for a, b in runs)
        vctrl = 0.45 if any(a <= t < b + 50e-9 for a, b in runs) else 0.0
        clk = VDD if run and (t % 100e-9) < 50e-9 else 0.0
        if t >= wake3:
            clk = VDD if early_pulse[0] <= t < early_pulse[1] else 0.0
            vctrl = 0.3 if wake3 + 0.2e-6 <= t < early_rest else 0.0
        elif falls[1] + 5e-6 < t < wake3:
            vctrl = vctrl_wake3
        code = 5 if t < 28e-6 else (8 if t < 45e-6 else 2)
        if code_late is not None and t >= 60e-6:
            code = code_late
        osc_on = any(a <= t < b for a, b in [(1e-6, falls[0]), (wake2, falls[1])])
        cur = AWAKE if (wake or run) else ASLEEP
        row = {"time": t, "v(wake)": VDD if wake else 0.0, "v(clk)": clk, "v(xdut.vco)": clk,
               "v(xdut.osc)": VDD if osc_on and ((t - 1e-6) * fosc) % 1 < 0.5 else 0.0,
               "v(xdut.vctrl)": vctrl}
        row.update({f"v(trim{i})": VDD * ((code >> i) & 1) for i in range(4)})
        row.update({p: cur.get(p, 0.0) for p in ASLEEP})
        rows.append(" ".join(f"{row[c]:.9e}" for c in cols))
    return " ".join(cols) + "\n" + "\n".join(rows) + "\n"


def fvco_at(t, profile):
    """fVCO at t from a list of (t_from, f), the last entry holding to the end."""
    f = 0.0
    for t0, fk in profile:
        if t >= t0:
            f = fk
    return f


# the canary's rising edges come at 0.3 us past each whole microsecond; changes of fVCO on them
PROFILE = [(10e-6, 3e6), (14.3e-6, 6.5e6), (17.3e-6, 7.0e6), (20.3e-6, 7.5e6)]


def powerup_run(t_end=35e-6, dt=1e-9, profile=PROFILE, narrow=(), code=2, fosc=1e6,
                vdd0=0.0, vdd_end=VDD, drop=None, wake_lag=0.0):
    """The power-up run: VDD from vdd0 to vdd_end in 10 us, WAKE and the TRIM pins at `code`
    with it; the canary from 5 us (rising edges 0.3 us past whole microseconds); CLK from the phase of
    fVCO's profile, high over the first half of each cycle, or over `duty` of the cycles that
    start within a (t0, t1, duty) entry of `narrow`."""
    cols = [c for c in UP_COLS if c != drop]
    rows = []
    phase = 0.0
    duty = 0.5
    for k in range(int(t_end / dt) + 1):
        t = k * dt
        v = vdd0 + (vdd_end - vdd0) * min(t / 10e-6, 1.0)
        f = fvco_at(t, profile)
        before = phase
        phase += f * dt
        if math.floor(phase) != math.floor(before):
            duty = next((dk for t0, t1, dk in narrow if t0 <= t < t1), 0.5)
        clk = v if f > 0 and phase % 1 < duty else 0.0
        row = {"time": t, "v(vdd)": v, "v(wake)": max(0.0, v - wake_lag), "v(clk)": clk,
               "v(xdut.vco)": clk,
               "v(xdut.osc)": v if t >= 5e-6 and ((t - 0.3e-6) * fosc) % 1 < 0.5 else 0.0,
               "v(xdut.vctrl)": 0.45 * min(t / 10e-6, 1.0)}
        row.update({f"v(trim{i})": v * ((code >> i) & 1) for i in range(4)})
        rows.append(" ".join(f"{row[c]:.9e}" for c in cols))
    return " ".join(cols) + "\n" + "\n".join(rows) + "\n"


@pytest.fixture(scope="module")
def good_sleep():
    return sleep_run()


@pytest.fixture(scope="module")
def good_powerup():
    return powerup_run()


def run(tmp_path, monkeypatch, capsys, sleep_text, powerup_text):
    if sleep_text is not None:
        (tmp_path / "sleep.dat").write_text(sleep_text)
    if powerup_text is not None:
        (tmp_path / "powerup.dat").write_text(powerup_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    sp.main()
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in capsys.readouterr().out.split("\n") if ln}


def test_known_run(tmp_path, monkeypatch, capsys, good_sleep, good_powerup):
    out = run(tmp_path, monkeypatch, capsys, good_sleep, good_powerup)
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
    assert out["total_na"] == pytest.approx(TOTAL, rel=1e-4)
    # the early fall at 82 us: the pulse ends at 84.7 us, VCTRL rests at 84.75 us
    assert out["early_stop_us"] == pytest.approx(2.75, abs=0.02)
    assert out["early_clk_pulses"] == 1
    # the last out-of-band cycle (6.5 MHz, 16.3..17.3 us) ends 8.3 us after VDD's 90% point, 9 us
    assert out["powerup_settle_us"] == pytest.approx(8.3, abs=0.01)
    assert out["powerup_fvco_mhz"] == pytest.approx(7.5, rel=2e-3)
    # no pulse is narrower than half a period but those of the slower stretches: 50%
    assert out["powerup_runt_pct"] == pytest.approx(50.0, abs=1.0)


def test_falls_in_the_other_phase_order(tmp_path, monkeypatch, capsys, good_powerup):
    # first fall with CLK low (70 ns into a period), second with CLK high
    text = sleep_run(falls=(50.07e-6, 70.02e-6))
    out = run(tmp_path, monkeypatch, capsys, text, good_powerup)
    assert out["stop_clk_low_ns"] == pytest.approx(350, abs=10)
    assert out["stop_clk_high_ns"] == pytest.approx(850, abs=10)
    assert out["stop_ns"] == pytest.approx(850, abs=10)


def test_longer_stop_first(tmp_path, monkeypatch, capsys, good_powerup):
    text = sleep_run(runs_on=(900e-9, 200e-9))
    out = run(tmp_path, monkeypatch, capsys, text, good_powerup)
    assert out["stop_clk_high_ns"] == pytest.approx(950, abs=10)
    assert out["stop_clk_low_ns"] == pytest.approx(250, abs=10)
    assert out["stop_ns"] == pytest.approx(950, abs=10)


def test_early_stop_with_vctrl_last_in_the_other_order(tmp_path, monkeypatch, capsys, good_powerup):
    text = sleep_run(early_pulse=(84.6e-6, 85.5e-6), early_rest=84.75e-6)
    assert run(tmp_path, monkeypatch, capsys, text, good_powerup)["early_stop_us"] == pytest.approx(3.5, abs=0.02)


def test_falls_in_one_phase_fail(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="one in each phase"):
        run(tmp_path, monkeypatch, capsys, sleep_run(falls=(50.02e-6, 70.02e-6)), good_powerup)


def test_missing_third_wake_fails(tmp_path, monkeypatch, capsys, good_powerup):
    # the third wake after the end of the run: two wakes only
    with pytest.raises(m.MeasureError, match="three wakes"):
        run(tmp_path, monkeypatch, capsys, sleep_run(wake3=99e-6), good_powerup)


def test_early_fall_not_1us_after_its_wake_fails(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="early fall"):
        run(tmp_path, monkeypatch, capsys, sleep_run(early=2e-6), good_powerup)


def test_clock_edge_before_the_early_fall_fails(tmp_path, monkeypatch, capsys, good_powerup):
    text = sleep_run(early_pulse=(81.5e-6, 81.6e-6))
    with pytest.raises(m.MeasureError, match="not the early case"):
        run(tmp_path, monkeypatch, capsys, text, good_powerup)


def test_warm_third_wake_fails(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="not a cold start"):
        run(tmp_path, monkeypatch, capsys, sleep_run(vctrl_wake3=0.02), good_powerup)


def test_sleep_not_fresh_at_the_third_wake_fails(tmp_path, monkeypatch, capsys, good_powerup):
    # the clock of the second run still going in the sleep current's window
    with pytest.raises(m.MeasureError, match="still moves"):
        run(tmp_path, monkeypatch, capsys, sleep_run(runs_on=(300e-9, 12e-6)), good_powerup)


def test_early_stop_beyond_the_run_fails(tmp_path, monkeypatch, capsys, good_powerup):
    text = sleep_run(early_pulse=(84.6e-6, 99e-6))
    with pytest.raises(m.MeasureError, match="still away"):
        run(tmp_path, monkeypatch, capsys, text, good_powerup)


def test_code_that_moves_after_the_trim_fails(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="code changes"):
        run(tmp_path, monkeypatch, capsys, sleep_run(code_late=3), good_powerup)


def test_canary_off_1mhz_fails(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="not 1 MHz"):
        run(tmp_path, monkeypatch, capsys, sleep_run(fosc=1.015e6), good_powerup)


def test_missing_pin_fails(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="i\\(vpiup\\)"):
        run(tmp_path, monkeypatch, capsys, sleep_run(drop="i(vpiup)"), good_powerup)


def test_short_sleep_fails(tmp_path, monkeypatch, capsys, good_powerup):
    # the third wake 8 us after the second fall: no 5..10 us window asleep
    with pytest.raises(m.MeasureError, match="window"):
        run(tmp_path, monkeypatch, capsys, sleep_run(wake3=78e-6), good_powerup)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys, good_sleep, good_powerup):
    lines = good_sleep.split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    with pytest.raises(m.MeasureError):
        run(tmp_path, monkeypatch, capsys, "\n".join(lines), good_powerup)


def test_missing_sleep_waveform_fails(tmp_path, monkeypatch, capsys, good_powerup):
    with pytest.raises(m.MeasureError, match="sleep.dat"):
        run(tmp_path, monkeypatch, capsys, None, good_powerup)


def test_missing_powerup_waveform_fails(tmp_path, monkeypatch, capsys, good_sleep):
    with pytest.raises(m.MeasureError, match="powerup.dat"):
        run(tmp_path, monkeypatch, capsys, good_sleep, None)


def test_missing_supply_vector_fails(tmp_path, monkeypatch, capsys, good_sleep):
    with pytest.raises(m.MeasureError, match="v\\(vdd\\)"):
        run(tmp_path, monkeypatch, capsys, good_sleep, powerup_run(drop="v(vdd)"))


def powerup(text, tmp_path, code=2):
    (tmp_path / "powerup.dat").write_text(text)
    d = m.read_wrdata(str(tmp_path / "powerup.dat"), ["v(vdd)", "v(wake)"] + sp.NODES + sp.TRIMS)
    return sp.powerup_figures(d, VDD, code)


def test_powerup_runt_high_and_low_in_both_orders(tmp_path):
    # a 35% high pulse and a 25% low pulse (duty 75%), one order then the other: 25% either way
    a = powerup(powerup_run(narrow=[(22e-6, 22.14e-6, 0.35), (26e-6, 26.14e-6, 0.75)]), tmp_path)
    b = powerup(powerup_run(narrow=[(22e-6, 22.14e-6, 0.75), (26e-6, 26.14e-6, 0.35)]), tmp_path)
    for out in (a, b):
        assert out["powerup_runt_pct"] == pytest.approx(25.0, abs=1.0)
    assert a["powerup_runt_at_us"] == pytest.approx(26.1, abs=0.15)
    assert b["powerup_runt_at_us"] == pytest.approx(22.1, abs=0.15)


def test_powerup_runt_before_the_90pct_point_is_not_counted(tmp_path):
    # a 20% pulse at 8.5 us, during the ramp, and a 40% one after the 90% point
    out = powerup(powerup_run(profile=[(8e-6, 7.5e6)], narrow=[(8.4e-6, 8.6e-6, 0.2), (20e-6, 20.14e-6, 0.4)]),
                  tmp_path)
    assert out["powerup_runt_pct"] == pytest.approx(40.0, abs=1.0)


def test_powerup_settle_after_an_overshoot(tmp_path):
    # in band from 17.3 us, then a cycle 12% fast at 23.3..24.3 us: settled 15.3 us after 9 us
    profile = PROFILE + [(23.3e-6, 8.4e6), (24.3e-6, 7.5e6)]
    assert powerup(powerup_run(profile=profile), tmp_path)["powerup_settle_us"] == pytest.approx(15.3, abs=0.01)


def test_powerup_settle_counts_cycles_without_a_clock(tmp_path):
    # no VCO edge until 17 us, then at once the final rate: the canary cycle 16.3..17.3 us is
    # out of band, 8.3 us after the 90% point
    out = powerup(powerup_run(profile=[(17e-6, 7.5e6)]), tmp_path)
    assert out["powerup_settle_us"] == pytest.approx(8.3, abs=0.01)


def test_powerup_not_settled_at_the_end_fails(tmp_path):
    # fVCO still climbing 3% over the last ten cycles
    profile = [(10e-6, 7.0e6), (25.3e-6, 7.2e6), (30.3e-6, 7.5e6)]
    with pytest.raises(m.MeasureError, match="settled"):
        powerup(powerup_run(profile=profile), tmp_path)


def test_powerup_without_a_clock_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        powerup(powerup_run(profile=[(10e-6, 0.0)]), tmp_path)


def test_powerup_from_a_live_supply_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="0 V"):
        powerup(powerup_run(vdd0=0.5), tmp_path)


def test_powerup_to_the_wrong_supply_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="VDD ends"):
        powerup(powerup_run(vdd_end=1.5), tmp_path)


def test_powerup_with_wake_behind_vdd_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="WAKE"):
        powerup(powerup_run(wake_lag=0.3), tmp_path)


def test_powerup_at_another_code_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="code 2"):
        powerup(powerup_run(code=2), tmp_path, code=3)


def test_powerup_canary_off_1mhz_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="not 1 MHz"):
        powerup(powerup_run(fosc=0.985e6), tmp_path)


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
