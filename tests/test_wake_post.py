"""Tests of the wake bench's figures (benches/wake_post.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import wake_post as wp  # noqa: E402

VDD = 1.8
F1 = 7.5e6
GL = [(22e-6, 3e-9), (29e-6, 10e-9), (36e-6, 20e-9)]


def clock_edges(segments):
    """Toggle times of a clock starting low, from (t0, t1, f) stretches of constant frequency."""
    out = []
    for t0, t1, f in segments:
        te = t0
        while te + 0.5 / f < t1:
            te += 0.5 / f
            out.append(te)
    return out


def level(edges, t):
    """0/1 level at t of a clock that starts low and toggles at `edges`."""
    return sum(1 for e in edges if e <= t) % 2


def plant(clk, narrow):
    """narrow: (t, width, 'high' or 'low') pulses put at the first such pulse after t."""
    for t, w, lev in narrow:
        k = next(i for i, e in enumerate(clk) if e > t and (i % 2 == 0) == (lev == "high"))
        clk[k + 1] = clk[k] + w
    return clk


def table(path, cols, rows):
    path.write_text(" ".join(cols) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in r) for r in rows) + "\n")


def write_fast(tmp_path, narrow=(), vctrl_at_wake=0.0, slow_until=63e-6, fast=None, asleep=2e-6):
    """Wake at 1 us, asleep 56 us for `asleep`, awake again; CLK at F1/2 from the second wake to
    slow_until, then F1; `fast` (t0, t1, f) a stretch of CLK at f; the canary steps from 1 MHz to
    500 kHz at 82 us, CLK to 4.0 MHz for 4 us, then 4.5 MHz."""
    t2 = 56e-6 + asleep
    osc = clock_edges([(0, 82e-6, 1e6), (82e-6, 122e-6, 0.5e6)])
    mid = [(slow_until, 82e-6, F1)]
    if fast:
        mid = [(slow_until, fast[0], F1), fast, (fast[1], 82e-6, F1)]
    awake = clock_edges([(1e-6, 56e-6, F1)])
    awake = awake[:len(awake) // 2 * 2]          # CLK stops low
    clk = plant(awake + clock_edges([(t2, slow_until, F1 / 2)] + mid +
                                    [(82e-6, 86e-6, 4.0e6), (86e-6, 122e-6, 4.5e6)]), narrow)
    wake = [1e-6, 56e-6, t2]
    edges = sorted(set(osc + clk + wake + [25e-6]))
    grid = sorted(set([k * 1e-6 for k in range(123)] + [e + s for e in edges for s in (-0.1e-9, 0.1e-9)]))
    rows = []
    for t in grid:
        vc = 0.45 if t < 57e-6 or t >= t2 + 1e-6 else (vctrl_at_wake if t >= t2 - 0.5e-6 else 0.0)
        code = 5 if t < 25e-6 else 13
        rows.append([t, VDD * level(osc, t), VDD * level(clk, t), VDD * level(wake, t), vc] +
                    [VDD * ((code >> i) & 1) for i in range(4)])
    table(tmp_path / "wake.dat", ["time"] + wp.COLS + [f"v(trim{i})" for i in range(4)], rows)


def write_glitch(tmp_path, glitches=GL, fast=None, narrow=(), code=13, high=False):
    """A wake at 1 us, CLK at F1 with `fast` (t0, t1, f) a stretch at f; each glitch (arm, width)
    20 ns after the first CLK fall past its arming time (after a rise with high=True)."""
    osc = clock_edges([(0, 44e-6, 1e6)])
    seg = [(1e-6, 44e-6, F1)]
    if fast:
        seg = [(1e-6, fast[0], F1), fast, (fast[1], 44e-6, F1)]
    clk = plant(clock_edges(seg), narrow)
    wake = [1e-6]
    for arm, w in glitches:
        k = next(i for i, e in enumerate(clk) if e > arm and (i % 2 == 0) == high)
        wake += [clk[k] + 20e-9, clk[k] + 20e-9 + w]
    edges = sorted(set(osc + clk + wake))
    grid = sorted(set([k * 1e-6 for k in range(45)] + [e + s for e in edges for s in (-0.1e-9, 0.1e-9)]))
    rows = [[t, VDD * level(osc, t), VDD * level(clk, t), VDD * level(wake, t), 0.45] +
            [VDD * ((code >> i) & 1) for i in range(4)] for t in grid]
    table(tmp_path / "glitch.dat", ["time"] + wp.COLS + [f"v(trim{i})" for i in range(4)], rows)


def write_slow(tmp_path, slow_until=60e-6, narrow=(), f_osc=1e5, peak=None):
    """A cold wake at 1 us with the canary at f_osc: CLK at 0.375 MHz until slow_until, then
    0.75 MHz; `peak` (t0, t1, f) a stretch of CLK at f."""
    osc = clock_edges([(0, 230e-6, f_osc)])
    mid = [(slow_until, 230e-6, 0.75e6)]
    if peak:
        mid = [(slow_until, peak[0], 0.75e6), peak, (peak[1], 230e-6, 0.75e6)]
    clk = plant(clock_edges([(1e-6, slow_until, 0.375e6)] + mid), narrow)
    edges = sorted(set(osc + clk + [1e-6]))
    grid = sorted(set([k * 1e-6 for k in range(231)] + [e + s for e in edges for s in (-0.1e-9, 0.1e-9)]))
    rows = [[t, VDD * level(osc, t), VDD * level(clk, t), VDD * level([1e-6], t), 0.0 if t < 2e-6 else 0.35]
            for t in grid]
    table(tmp_path / "wake_slow.dat", ["time"] + wp.COLS, rows)


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wp.main(str(tmp_path))
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in capsys.readouterr().out.split("\n") if ln}


def test_known_figures(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path, narrow=[(76e-6, 40e-9, "high")])
    write_slow(tmp_path)
    write_glitch(tmp_path)
    out = run(tmp_path, monkeypatch, capsys)
    assert out["code"] == 13
    # canary rises at k + 0.5 us: the last cycle with half-speed CLK in it ends at 63.5 us, 5.5 us
    # after the second wake
    assert out["settle_us"] == pytest.approx(5.5, abs=0.01)
    assert out["min_pulse_pct"] == pytest.approx(30.0, abs=0.1)
    assert out["min_pulse_at_us"] == pytest.approx(76.0, abs=0.2)
    assert out["fvco_1mhz_mhz"] == pytest.approx(7.5, rel=1e-3)
    assert out["peak_1mhz"] == pytest.approx(1.0, abs=0.01)
    # 4.0 MHz against a final 4.5 MHz after a step from 7.5: a sixth of the step
    assert out["overshoot_pct"] == pytest.approx(100 / 6, abs=0.3)
    assert out["vctrl_asleep_mv"] == pytest.approx(0.0, abs=1e-6)
    # 100 kHz: rises at 5 + 10k us; the last half-speed cycle ends at 65 us, 6.4 cycles after 1 us
    assert out["slow_cycles"] == pytest.approx(6.4, abs=0.01)
    assert out["fvco_100khz_mhz"] == pytest.approx(0.75, rel=1e-3)
    assert out["runt_100khz_pct"] == pytest.approx(50.0, abs=0.1)
    assert out["runt_pct"] == pytest.approx(30.0, abs=0.1)
    assert out["glitch_peak"] == pytest.approx(1.0, abs=0.01)
    assert out["glitch_runt_pct"] == pytest.approx(50.0, abs=0.1)


def test_a_fast_stretch_after_a_glitch(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path)
    write_glitch(tmp_path, fast=(30.5e-6, 33.5e-6, 1.2 * F1), narrow=[(34e-6, 20e-9, "low")])
    out = run(tmp_path, monkeypatch, capsys)
    # the whole canary cycle 31.5..32.5 us runs at 1.2 x
    assert out["glitch10_peak"] == pytest.approx(1.2, abs=0.01)
    assert out["glitch3_peak"] == pytest.approx(1.0, abs=0.01)
    assert out["glitch_peak"] == pytest.approx(1.2, abs=0.01)
    assert out["glitch10_runt_pct"] == pytest.approx(15.0, abs=0.1)
    assert out["glitch20_runt_pct"] == pytest.approx(50.0, abs=0.1)
    assert out["glitch_runt_pct"] == pytest.approx(15.0, abs=0.1)


@pytest.mark.parametrize("fast_peak, slow_peak", [(1.4, 1.2), (1.2, 1.4)])
def test_the_worse_peak_of_the_two_wakes(tmp_path, monkeypatch, capsys, fast_peak, slow_peak):
    write_fast(tmp_path, fast=(66.5e-6, 68.5e-6, fast_peak * F1))
    write_slow(tmp_path, peak=(105e-6, 125e-6, slow_peak * 0.75e6))
    write_glitch(tmp_path)
    out = run(tmp_path, monkeypatch, capsys)
    # a whole canary cycle inside each stretch; the stretch's ends put the rest within 1%
    assert out["peak_1mhz"] == pytest.approx(fast_peak, abs=0.02)
    assert out["peak_100khz"] == pytest.approx(slow_peak, abs=0.02)
    assert out["peak"] == pytest.approx(1.4, abs=0.02)


@pytest.mark.parametrize("fast_w, slow_w", [(30e-9, 400e-9), (45e-9, 200e-9)])
def test_the_narrower_runt_of_the_two_wakes(tmp_path, monkeypatch, capsys, fast_w, slow_w):
    write_fast(tmp_path, narrow=[(71e-6, fast_w, "high")])
    write_slow(tmp_path, narrow=[(150e-6, slow_w, "low")])
    write_glitch(tmp_path)
    out = run(tmp_path, monkeypatch, capsys)
    assert out["min_pulse_pct"] == pytest.approx(100 * fast_w * F1, abs=0.1)
    assert out["runt_100khz_pct"] == pytest.approx(100 * slow_w * 0.75e6, abs=0.1)
    assert out["runt_pct"] == pytest.approx(min(100 * fast_w * F1, 100 * slow_w * 0.75e6), abs=0.1)


def test_settle_follows_the_slow_stretch(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path, slow_until=68e-6)
    write_slow(tmp_path, slow_until=100e-6)
    write_glitch(tmp_path)
    out = run(tmp_path, monkeypatch, capsys)
    assert out["settle_us"] == pytest.approx(10.5, abs=0.01)
    assert out["slow_cycles"] == pytest.approx(10.4, abs=0.01)


def test_a_warm_sleep_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path, vctrl_at_wake=0.3)
    write_slow(tmp_path)
    write_glitch(tmp_path)
    with pytest.raises(m.MeasureError, match="not a cold sleep"):
        run(tmp_path, monkeypatch, capsys)


def test_a_clock_running_asleep_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path, asleep=2e-6, fast=None)
    write_slow(tmp_path)
    write_glitch(tmp_path)
    p = tmp_path / "wake.dat"
    rows = [ln.split() for ln in p.read_text().splitlines()]
    for r in rows[1:]:
        if 57.4e-6 < float(r[0]) < 57.6e-6:
            r[2] = f"{VDD:.12e}"
    p.write_text("\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(m.MeasureError, match="CLK not low"):
        run(tmp_path, monkeypatch, capsys)


def test_a_longer_sleep_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path, asleep=3e-6)
    write_slow(tmp_path)
    write_glitch(tmp_path)
    with pytest.raises(m.MeasureError, match="asleep"):
        run(tmp_path, monkeypatch, capsys)


def test_a_glitch_of_the_wrong_width_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path)
    write_glitch(tmp_path, glitches=[(22e-6, 3e-9), (29e-6, 12e-9), (36e-6, 20e-9)])
    with pytest.raises(m.MeasureError, match="not 10 ns"):
        run(tmp_path, monkeypatch, capsys)


def test_a_missing_glitch_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path)
    write_glitch(tmp_path, glitches=GL[:2])
    with pytest.raises(m.MeasureError, match="glitches expected"):
        run(tmp_path, monkeypatch, capsys)


def test_a_glitch_in_the_high_phase_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path)
    write_glitch(tmp_path, high=True)
    with pytest.raises(m.MeasureError, match="not in its low phase"):
        run(tmp_path, monkeypatch, capsys)


def test_a_glitch_run_at_another_code_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path)
    write_glitch(tmp_path, code=12)
    with pytest.raises(m.MeasureError, match="the glitch run at code 12"):
        run(tmp_path, monkeypatch, capsys)


def test_a_canary_off_100khz_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path, f_osc=1.03e5)
    write_glitch(tmp_path)
    with pytest.raises(m.MeasureError, match="not 100 kHz"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_slow_waveform_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_glitch(tmp_path)
    with pytest.raises(m.MeasureError, match="no waveform"):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    write_fast(tmp_path)
    write_slow(tmp_path)
    write_glitch(tmp_path)
    p = tmp_path / "wake.dat"
    lines = p.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError, match="not a number"):
        run(tmp_path, monkeypatch, capsys)


def test_too_few_clock_edges_fail():
    t = [0, 1, 2, 3, 4, 5, 6, 7]
    v = [0, 0, 1, 1, 1, 1, 1, 1]
    with pytest.raises(m.MeasureError, match="CLK edges"):
        wp.pulses(t, v, 0.5, 0)
