"""Tests of the canary and buffer benches' measurements (benches/canary_post.py,
benches/buffer_post.py) on made-up waveforms with known answers: no simulation."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import buffer_post as bp  # noqa: E402
import canary_post as cp  # noqa: E402
import measure as m  # noqa: E402

VDD = 1.8


def clock(t, t_on, period, high, edge=2e-9, t_off=None, delay=0.0):
    """A trapezoid clock: first rise (its 50% point) at t_on + delay, high for `high` (50% to
    50%), `edge` 0-100%, stopping low after t_off (the pulse that has begun ends at its own
    fall)."""
    out = []
    for tk in t:
        v = 0.0
        x = tk - t_on - delay
        if x >= -edge / 2:
            n = int((x + edge / 2) // period)
            start = t_on + delay + n * period
            if t_off is None or start <= t_off:
                ph = tk - start
                if ph < edge / 2:
                    v = VDD * (0.5 + ph / edge)
                elif ph < high - edge / 2:
                    v = VDD
                elif ph < high + edge / 2:
                    v = VDD * (0.5 - (ph - high) / edge)
        out.append(max(0.0, min(VDD, v)))
    return out


def grid(t_end, dt):
    return [k * dt for k in range(int(round(t_end / dt)) + 1)]


def test_steady_known_frequency_duty_and_current():
    t = grid(14e-6, 2e-9)
    osc = clock(t, 1e-6, 1e-6, 0.3e-6)
    idd = [-0.5e-6] * len(t)
    f, duty, i, high = cp.steady(t, osc, idd, VDD, 13.5e-6)
    assert f == pytest.approx(1e6, rel=1e-3)
    assert duty == pytest.approx(0.3, abs=0.003)
    assert i == pytest.approx(0.5e-6, rel=1e-6)
    assert high == pytest.approx(0.3e-6, rel=0.01)
    # the complementary duty: a swapped edge shows
    osc = clock(t, 1e-6, 1e-6, 0.7e-6)
    assert cp.steady(t, osc, idd, VDD, 13.5e-6)[1] == pytest.approx(0.7, abs=0.003)


def test_steady_too_few_periods_fails():
    t = grid(6e-6, 2e-9)
    osc = clock(t, 1e-6, 1e-6, 0.5e-6)
    with pytest.raises(m.MeasureError):
        cp.steady(t, osc, [0.0] * len(t), VDD, 6e-6)


def test_frequency_check_is_one_percent():
    cp.check_freq(1.009e6, 1e6)
    cp.check_freq(0.991e6, 1e6)
    with pytest.raises(m.MeasureError):
        cp.check_freq(1.02e6, 1e6)
    with pytest.raises(m.MeasureError):
        cp.check_freq(0.5e6, 1e6)


def test_wake_start_known_delay_and_first_pulse():
    t = grid(6e-6, 1e-9)
    osc = clock(t, 1e-6, 1e-6, 0.5e-6, delay=0.8e-6)
    start, period, high = cp.wake_start(t, osc, VDD, 1e-6, 6e-6)
    assert start == pytest.approx(0.8e-6, abs=2e-9)
    assert period == pytest.approx(1e-6, abs=2e-9)
    assert high == pytest.approx(0.5e-6, abs=2e-9)


def test_wake_start_with_no_edge_fails():
    t = grid(6e-6, 1e-9)
    with pytest.raises(m.MeasureError):
        cp.wake_start(t, [0.0] * len(t), VDD, 1e-6, 6e-6)


def test_rest_time_high_and_low_phase():
    t = grid(4e-6, 1e-9)
    # OSC high from 0.5 us to 1.0 us, WAKE falls at 0.6 us: rests from about 1.0 us
    osc = clock(t, 0.5e-6, 10e-6, 0.5e-6, edge=2e-9)
    assert cp.rest_time(t, osc, 0.6e-6, 4e-6, 0.09) == pytest.approx(0.4e-6, abs=3e-9)
    # a fall while OSC is low and stays low: 0
    assert cp.rest_time(t, osc, 1.2e-6, 4e-6, 0.09) == pytest.approx(0.0, abs=1e-12)


def test_rest_time_pulse_after_the_fall_counts():
    t = grid(4e-6, 1e-9)
    osc = clock(t, 2.0e-6, 10e-6, 0.2e-6)
    assert cp.rest_time(t, osc, 1.0e-6, 4e-6, 0.09) == pytest.approx(1.2e-6, abs=3e-9)


def test_rest_time_never_rests_or_short_waveform_fails():
    t = grid(4e-6, 1e-9)
    with pytest.raises(m.MeasureError):
        cp.rest_time(t, [VDD] * len(t), 1e-6, 4e-6, 0.09)
    with pytest.raises(m.MeasureError):
        cp.rest_time(t, [0.0] * len(t), 1e-6, 6e-6, 0.09)


def test_figures_1m_on_a_made_up_run():
    """Wake at 1 us; WAKE falls at 14.2 us (OSC high); wakes at 19 us; falls at 27.7 us (low)."""
    t = grid(34e-6, 2e-9)
    osc1 = clock(t, 1e-6, 1e-6, 0.52e-6, delay=0.95e-6, t_off=14.2e-6)
    osc2 = clock(t, 19e-6, 1e-6, 0.52e-6, delay=0.95e-6, t_off=27.7e-6)
    osc = [a if tk < 18e-6 else b for tk, a, b in zip(t, osc1, osc2)]
    wake = [VDD if (1e-6 <= tk < 14.2e-6 or 19e-6 <= tk < 27.7e-6) else 0.0 for tk in t]
    idd = [-0.4e-6 if w > 0 else -0.2e-9 for w in wake]
    d = {"time": t, "v(wake)": wake, "v(osc)": osc, "i(vdd)": idd}
    out = cp.figures_1m(d, VDD)
    assert out["f_1m_hz"] == pytest.approx(1e6, rel=1e-3)
    assert out["duty_1m_pct"] == pytest.approx(52, abs=0.3)
    assert out["start_ns"] == pytest.approx(950, abs=3)
    assert out["first_period_pct"] == pytest.approx(100, abs=0.5)
    # the fall at 14.2 us comes in the pulse that began at 13.95 us and ends at 14.47 us
    assert out["stop_osc_high_ns"] == pytest.approx(270, abs=4)
    assert out["stop_osc_low_ns"] == pytest.approx(0, abs=1e-6)
    assert out["stop_ns"] == pytest.approx(270, abs=4)
    assert out["last_high_pct"] == pytest.approx(100, abs=0.5)
    assert out["idd_sleep_na"] == pytest.approx(0.2, rel=1e-6)
    assert out["idd_1m_ua"] == pytest.approx(0.4, rel=1e-6)


def test_figures_1m_needs_a_fall_in_each_phase():
    t = grid(34e-6, 2e-9)
    # both falls while OSC is low (at 14.6 us and 27.7 us)
    osc1 = clock(t, 1e-6, 1e-6, 0.52e-6, delay=0.95e-6, t_off=14.6e-6)
    osc2 = clock(t, 19e-6, 1e-6, 0.52e-6, delay=0.95e-6, t_off=27.7e-6)
    osc = [a if tk < 18e-6 else b for tk, a, b in zip(t, osc1, osc2)]
    wake = [VDD if (1e-6 <= tk < 14.6e-6 or 19e-6 <= tk < 27.7e-6) else 0.0 for tk in t]
    d = {"time": t, "v(wake)": wake, "v(osc)": osc, "i(vdd)": [0.0] * len(t)}
    with pytest.raises(m.MeasureError):
        cp.figures_1m(d, VDD)


def test_buffer_delay_known_and_missing_output_fails():
    t = grid(3e-6, 0.1e-9)
    vin = clock(t, 0.2e-6, 133.3e-9, 66.7e-9, edge=0.5e-9)
    vout = clock(t, 0.2e-6, 133.3e-9, 66.7e-9, edge=0.1e-9, delay=0.3e-9)
    assert bp.delay(t, vin, vout, VDD / 2, 1e-6, 2e-6) == pytest.approx(0.3e-9, abs=0.02e-9)
    with pytest.raises(m.MeasureError):
        bp.delay(t, vin, [0.0] * len(t), VDD / 2, 1e-6, 2e-6)


def test_buffer_figures_known_answer():
    t = grid(4.7e-6, 0.02e-9)
    vin = clock(t, 2e-6, 133.3e-9, 0.45 * 133.3e-9, edge=0.5e-9)
    # output: 45% duty as the input, 0.2 ns edges (0-100%, so 0.16 ns 10-90%), 0.25 ns late
    vout = clock(t, 2e-6, 133.3e-9, 0.45 * 133.3e-9, edge=0.2e-9, delay=0.25e-9)
    idd = [-3e-6 if tk > 2e-6 else -4e-9 for tk in t]
    out = bp.figures({"time": t, "v(vco)": vin, "v(out)": vout, "i(vdd)": idd}, VDD)
    assert out["duty_pct"] == pytest.approx(45, abs=0.1)
    assert out["duty_in_pct"] == pytest.approx(45, abs=0.1)
    assert out["delay_ns"] == pytest.approx(0.25, abs=0.01)
    assert out["rise_ns"] == pytest.approx(0.16, abs=0.005)
    assert out["fall_ns"] == pytest.approx(0.16, abs=0.005)
    assert out["idd_ua"] == pytest.approx(3, rel=1e-6)
    assert out["idd_sleep_na"] == pytest.approx(4, rel=1e-6)


@pytest.mark.parametrize("script", ["canary_post.py", "buffer_post.py"])
def test_post_without_waveform_fails(tmp_path, script):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", script)],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "=" not in r.stdout


def test_buffer_post_garbled_waveform_fails(tmp_path):
    (tmp_path / "buffer.dat").write_text("time v(vco) v(out) i(vdd)\n0 0 0 0\n1e-9 0 zero 0\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "buffer_post.py")],
                       env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout == ""
