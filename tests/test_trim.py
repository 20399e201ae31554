"""Tests of the trim search's decisions (benches/trim.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import trim  # noqa: E402


def test_next_code_exact_point():
    # a ratio already at 7.5 at the mid code asks for the mid code
    assert trim.next_code(7, 7.5) == 7


def test_next_code_direction_and_size():
    # too low a ratio asks for more C_UP (a higher code), too high for less
    assert trim.next_code(7, 6.0) > 7
    assert trim.next_code(7, 9.0) < 7
    # R ~ k^0.9: at code 7 (k = 17/6) a ratio of 7.5/1.2 needs k = 17/6 * 1.2^(1/0.9)
    k = 17 / 6 * 1.2 ** (1 / 0.9)
    assert trim.next_code(7, 7.5 / 1.2) == round(6 * k - 10)
    # a factor of 2 off gives an unclamped code outside 0..15
    assert trim.next_code(7, 15.0) < 0
    assert trim.next_code(7, 3.75) > 15


def test_choose_nearest_in_both_orders():
    assert trim.choose({4: 7.2, 5: 7.9}) == 4
    assert trim.choose({5: 7.9, 4: 7.2}) == 4
    assert trim.choose({4: 7.0, 5: 7.6}) == 5
    assert trim.choose({5: 7.6, 4: 7.0}) == 5


def test_k_of_span():
    assert trim.k_of(0) == pytest.approx(10 / 6)
    assert trim.k_of(15) == pytest.approx(25 / 6)
    assert trim.k_of(15) / trim.k_of(0) == pytest.approx(2.5)


def test_deck_starts_at_mid_code(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    text = trim.deck(False, 1.47e-7, 1.47e-8)
    assert "b0=1 b1=1 b2=1 b3=0" in text      # code 7
    assert "iref0=1.47e-07" in text           # the calibrated current from the start
    assert "$ROOT" not in text and "$&ir2" not in text
    low = trim.deck(True, 1.47e-7, 1.49e-8)
    assert "$&ir2" in low and "let ir2 = 1.49e-08" in low and "100 kHz" in low
    cal = trim.canary_deck(True)
    assert "gt_canary" in cal and "cal_ir2" in cal and "ir1/10" in cal
    assert "ir1/10" not in trim.canary_deck(False)


def test_run_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        trim.deck(False, 1.47e-7, 1.47e-8)
    with pytest.raises(KeyError):
        trim.canary_deck(False)


def test_calibrated_reads_the_printed_current():
    log = "Note: something\ncal_ir1 = 1.472e-07\ncal_ir2 = 1.49e-08\n"
    assert trim.calibrated(log, "cal_ir1") == pytest.approx(1.472e-07)
    assert trim.calibrated(log, "cal_ir2") == pytest.approx(1.49e-08)


@pytest.mark.parametrize("log", [
    "",                                    # nothing printed
    "cal_ir1 = abc\n",                     # garbled
    "cal_ir1 = 1e-7\ncal_ir1 = 2e-7\n",    # printed twice
    "cal_ir1 = 0\n",                       # a calibration that never ran leaves 0
    "cal_ir1 = -1.5e-07\n",                # wrong sign
])
def test_calibrated_refuses_a_missing_or_bad_value(log):
    with pytest.raises(trim.m.MeasureError):
        trim.calibrated(log, "cal_ir1")


def test_report_prints_the_picked_code_and_its_rise():
    lines = trim.report({7: 8.1, 5: 7.42, 4: 7.2}, (5, 9.8))
    assert "code = 5" in lines and "ratio = 7.42000" in lines
    assert "rise_pct = 32.075" in lines


def test_report_fails_when_the_100k_code_is_not_the_picked_one():
    # the deck's estimate picked 4, the timed edges pick 5: rise_pct would mix two codes
    with pytest.raises(trim.m.MeasureError):
        trim.report({7: 8.1, 5: 7.42, 4: 7.2}, (4, 9.5))
    with pytest.raises(trim.m.MeasureError):
        trim.report({7: 8.1, 5: 7.42, 4: 7.2}, (7, 9.5))


def test_report_needs_the_mid_code():
    with pytest.raises(trim.m.MeasureError):
        trim.report({5: 7.42, 4: 7.2}, None)


def _clock(t0, t1, f):
    out, te = [], t0
    while te + 0.5 / f < t1:
        te += 0.5 / f
        out.append(te)
    return out


def _wave(segs, f_osc, t_end, vdd=1.8):
    """A waveform dict: OSC at f_osc, CLK at ratio x f_osc and TRIM at code over each (t0, t1,
    code, ratio) stretch."""
    osc = _clock(0, t_end, f_osc)
    clk = [e for (t0, t1, c, r) in segs for e in _clock(t0, t1, r * f_osc)]
    grid = sorted(set([k * 0.5e-6 for k in range(int(t_end / 0.5e-6) + 1)] +
                      [e + s for e in osc + clk + [s0[0] for s0 in segs] for s in (-0.1e-9, 0.1e-9)]))
    lv = lambda edges, t: sum(1 for e in edges if e <= t) % 2
    code = lambda t: next((c for (t0, t1, c, r) in segs if t0 <= t < t1), segs[-1][2])
    d = {"time": grid, "v(xdut.osc)": [vdd * lv(osc, t) for t in grid], "v(clk)": [vdd * lv(clk, t) for t in grid]}
    for i in range(4):
        d[f"v(trim{i})"] = [vdd * ((code(t) >> i) & 1) for t in grid]
    return d


def test_analyse_reads_each_code_and_the_100khz_run():
    d = _wave([(0, trim.T1, 7, 8.0), (trim.T1, trim.T2, 6, 7.7), (trim.T2, trim.T3, 5, 7.4)], 1e6, trim.T3)
    d_low = _wave([(0, trim.T_LOW, 5, 9.75)], 1e5, trim.T_LOW)
    results, low = trim.analyse(d, 1.8, True, d_low)
    assert results[7] == pytest.approx(8.0, rel=2e-3) and results[5] == pytest.approx(7.4, rel=2e-3)
    assert low[0] == 5 and low[1] == pytest.approx(9.75, rel=2e-3)


def test_analyse_fails_without_or_with_a_moving_100khz_run():
    d = _wave([(0, trim.T1, 7, 8.0), (trim.T1, trim.T2, 6, 7.7), (trim.T2, trim.T3, 5, 7.4)], 1e6, trim.T3)
    with pytest.raises(m.MeasureError, match="no 100 kHz waveform"):
        trim.analyse(d, 1.8, True, None)
    d_low = _wave([(0, 60e-6, 5, 9.75), (60e-6, trim.T_LOW, 6, 9.9)], 1e5, trim.T_LOW)
    with pytest.raises(m.MeasureError, match="code changed"):
        trim.analyse(d, 1.8, True, d_low)
    # still rising by 3% over the last ten cycles
    d_low = _wave([(0, 200e-6, 5, 9.4), (200e-6, trim.T_LOW, 5, 9.7)], 1e5, trim.T_LOW)
    with pytest.raises(m.MeasureError, match="not settled"):
        trim.analyse(d, 1.8, True, d_low)
