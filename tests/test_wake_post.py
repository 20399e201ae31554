"""Tests of the wake bench's figures (benches/wake_post.py): no simulation."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import wake_post as wp  # noqa: E402

VDD = 1.8
COLS = ["time", "v(xdut.osc)", "v(clk)", "v(wake)", "v(xdut.vctrl)",
        "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)"]
F1 = 7.5e6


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


def write(tmp_path, narrow=(), vctrl_at_wake=0.0, second_wake=True, slow_until=57e-6):
    """Wake at 1 us, asleep 47..52 us, awake again; CLK at F1/2 from 53 us to slow_until, then F1;
    the canary steps from 1 MHz to 500 kHz at 82 us, CLK to 4.0 MHz for 4 us, then 4.5 MHz.
    narrow: (t, width, 'high' or 'low') pulses planted at the first such pulse after t."""
    osc = clock_edges([(0, 82e-6, 1e6), (82e-6, 127e-6, 0.5e6)])
    clk = clock_edges([(1e-6, 47e-6, F1), (53e-6, slow_until, F1 / 2), (slow_until, 82e-6, F1),
                       (82e-6, 86e-6, 4.0e6), (86e-6, 127e-6, 4.5e6)])
    # keep an even count before each new stretch so each starts low
    for t, w, lev in narrow:
        k = next(i for i, e in enumerate(clk) if e > t and (i % 2 == 0) == (lev == "high"))
        clk[k + 1] = clk[k] + w
    wake_edges = [1e-6, 47e-6, 52e-6] if second_wake else [1e-6, 47e-6]
    edges = sorted(set(osc + clk + wake_edges + [25e-6, 48e-6, 53e-6]))
    grid = sorted(set([k * 1e-6 for k in range(128)] + [e + s for e in edges for s in (-0.1e-9, 0.1e-9)]))
    rows = []
    for t in grid:
        w = level(wake_edges, t)
        vc = 0.45 if t < 48e-6 or t >= 53e-6 else (vctrl_at_wake if t >= 51e-6 else 0.0)
        code = 5 if t < 25e-6 else 13
        bits = [(code >> i) & 1 for i in range(4)]
        rows.append([t, VDD * level(osc, t), VDD * level(clk, t), VDD * w, vc] + [VDD * b for b in bits])
    (tmp_path / "wake.dat").write_text(
        " ".join(COLS) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in r) for r in rows) + "\n")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wp.main()
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in capsys.readouterr().out.split("\n") if ln}


def test_known_settle_pulse_code_and_overshoot(tmp_path, monkeypatch, capsys):
    write(tmp_path, narrow=[(70e-6, 40e-9, "high")])
    out = run(tmp_path, monkeypatch, capsys)
    assert out["code"] == 13
    # canary rises at k + 0.5 us: the last cycle with half-speed CLK in it ends at 57.5 us, 5.5 us
    # after the second wake
    assert out["settle_us"] == pytest.approx(5.5, abs=0.01)
    assert out["min_pulse_pct"] == pytest.approx(30.0, abs=0.1)
    assert out["min_pulse_at_us"] == pytest.approx(70.0, abs=0.2)
    assert out["fvco_1mhz_mhz"] == pytest.approx(7.5, rel=1e-3)
    # 4.0 MHz against a final 4.5 MHz after a step from 7.5: a sixth of the step
    assert out["overshoot_pct"] == pytest.approx(100 / 6, abs=0.3)
    assert out["vctrl_asleep_mv"] == pytest.approx(0.0, abs=1e-6)


def test_settle_follows_the_slow_stretch(tmp_path, monkeypatch, capsys):
    write(tmp_path, slow_until=62e-6)
    assert run(tmp_path, monkeypatch, capsys)["settle_us"] == pytest.approx(10.5, abs=0.01)


def test_a_low_pulse_counts_as_a_high_one(tmp_path, monkeypatch, capsys):
    write(tmp_path, narrow=[(70e-6, 40e-9, "low")])
    assert run(tmp_path, monkeypatch, capsys)["min_pulse_pct"] == pytest.approx(30.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(30e-9, 45e-9), (45e-9, 30e-9)])
def test_the_narrowest_of_two_in_either_order(tmp_path, monkeypatch, capsys, first, second):
    write(tmp_path, narrow=[(65e-6, first, "high"), (75e-6, second, "low")])
    out = run(tmp_path, monkeypatch, capsys)
    assert out["min_pulse_pct"] == pytest.approx(22.5, abs=0.1)
    assert out["min_pulse_at_us"] == pytest.approx(65.0 if first < second else 75.0, abs=0.2)


def test_no_narrow_pulse_gives_the_half_period(tmp_path, monkeypatch, capsys):
    write(tmp_path)
    # the narrowest is a half period at 4.5 MHz or 7.5 MHz: 50% of the settled period
    assert run(tmp_path, monkeypatch, capsys)["min_pulse_pct"] == pytest.approx(50.0, abs=0.1)


def test_a_warm_sleep_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, vctrl_at_wake=0.3)
    with pytest.raises(m.MeasureError, match="not a cold sleep"):
        run(tmp_path, monkeypatch, capsys)


def test_no_second_wake_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, second_wake=False)
    with pytest.raises(m.MeasureError, match="second wake"):
        run(tmp_path, monkeypatch, capsys)


def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(m.MeasureError, match="no waveform"):
        run(tmp_path, monkeypatch, capsys)


def test_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path)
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
