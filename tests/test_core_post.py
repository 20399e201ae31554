"""Tests of the core bench's post script (benches/core_post.py)."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import core_post as cp  # noqa: E402
import measure as m  # noqa: E402

VDD = 1.8


def waves(f_vco, t_end=50e-6, f_osc=1e6, drift=0.0, dt=3e-9):
    """OSC from 2 us and VCO square waves; the VCO's frequency grows by `drift` (a fraction) a
    us; VCTRL 0.48 V, 9 uA from VDD."""
    d = {"time": [], "v(osc)": [], "v(vco)": [], "v(vctrl)": [], "i(vdd)": []}
    for k in range(int(t_end / dt) + 1):
        x = k * dt
        ph = f_vco * (x + 0.5 * drift * 1e6 * x * x)
        d["time"].append(x)
        d["v(osc)"].append(VDD if x >= 2e-6 and ((x - 2e-6) * f_osc) % 1.0 < 0.5 else 0.0)
        d["v(vco)"].append(VDD if ph % 1.0 < 0.5 else 0.0)
        d["v(vctrl)"].append(0.48)
        d["i(vdd)"].append(-9e-6)
    return d


def test_known_answer():
    f = dict(cp.figures(waves(7.5e6), VDD))
    assert float(f["ratio"]) == pytest.approx(7.5, rel=2e-3)
    assert float(f["drift_pct"]) < 0.1
    assert float(f["vctrl_v"]) == pytest.approx(0.48)
    assert float(f["idd_ua"]) == pytest.approx(9.0)


def test_a_core_that_still_moves_prints_its_drift():
    # 0.1% a us: the last ten cycles lie 1% above the ten before, past core_settled's bound
    f = dict(cp.figures(waves(7.5e6, drift=1e-3), VDD))
    assert float(f["drift_pct"]) == pytest.approx(1.0, abs=0.1)
    assert float(f["drift_pct"]) > cp.SETTLED_PCT


def test_a_wrong_canary_or_a_short_run_or_no_vco_fails():
    with pytest.raises(m.MeasureError):
        cp.figures(waves(7.5e6, f_osc=0.9e6), VDD)
    # fewer than twenty whole canary cycles: no settled check, no figure
    with pytest.raises(m.MeasureError):
        cp.figures(waves(7.5e6, t_end=20e-6), VDD)
    d = waves(7.5e6)
    d["v(vco)"] = [0.0] * len(d["time"])
    with pytest.raises(m.MeasureError):
        cp.figures(d, VDD)


def write(path, d):
    names = ["time"] + cp.VECTORS
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for k in range(len(d["time"])):
            fh.write(" ".join(f"{d[n][k]:.9g}" for n in names) + "\n")


def run(wd):
    env = dict(os.environ, SIGNOFF_DIR=str(wd), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "core_post.py")],
                          env=env, capture_output=True, text=True)


def test_the_script_prints_the_figures(tmp_path):
    write(tmp_path / "core.dat", waves(7.5e6, dt=10e-9))
    p = run(tmp_path)
    assert p.returncode == 0, p.stderr
    got = dict(ln.split(" = ") for ln in p.stdout.splitlines())
    assert list(got) == ["ratio", "drift_pct", "vctrl_v", "idd_ua"]
    assert float(got["ratio"]) == pytest.approx(7.5, rel=5e-3)


def test_the_script_fails_on_a_missing_or_garbled_waveform(tmp_path):
    p = run(tmp_path)
    assert p.returncode != 0 and p.stdout == ""
    write(tmp_path / "core.dat", waves(7.5e6, dt=10e-9))
    with open(tmp_path / "core.dat") as fh:
        lines = fh.read().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[2], "nan")
    (tmp_path / "core.dat").write_text("\n".join(lines) + "\n")
    p = run(tmp_path)
    assert p.returncode != 0 and p.stdout == ""
