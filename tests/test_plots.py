"""Tests of the plot script's measurements (tools/plots.py) on made-up edges and files with known
answers: no simulation."""
import math
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure as m  # noqa: E402
import plots  # noqa: E402

CASE = os.path.join(HERE, "cases", "plots_mm", "spec")


def edges(ratios, fosc=1e6):
    """OSC rising edges at 1/fosc and VCO rising edges with ratios[k] VCO periods, evenly spaced,
    in canary cycle k."""
    osc = [k / fosc for k in range(len(ratios) + 1)]
    vco, phase = [], 0.0
    for k, r in enumerate(ratios):
        t0 = osc[k]
        n = math.floor(phase + r) - math.ceil(phase) + 1
        for j in range(n):
            x = math.ceil(phase) + j
            if phase <= x < phase + r:
                vco.append(t0 + (x - phase) / r / fosc)
        phase += r
    vco.append(osc[-1] + (math.ceil(phase) - phase) / ratios[-1] / fosc)
    return osc, vco


def test_settled_ratio_known_answer():
    osc, vco = edges([7.5] * 14)
    r, drift, ok = plots.settled_ratio(osc, vco, 6, 0.005)
    assert r == pytest.approx(7.5, rel=1e-6)
    assert drift == pytest.approx(0, abs=1e-9)
    assert ok


def test_settled_ratio_averages_a_dither():
    osc, vco = edges([7.44, 7.56] * 7)
    r, drift, ok = plots.settled_ratio(osc, vco, 6, 0.005)
    assert r == pytest.approx(7.5, rel=1e-6)
    assert ok


def test_settled_ratio_drift_sign_both_orders():
    rising = [7.0 + 0.02 * k for k in range(14)]
    osc, vco = edges(rising)
    r, drift, ok = plots.settled_ratio(osc, vco, 6, 0.005)
    assert r == pytest.approx(sum(rising[-6:]) / 6, rel=1e-4)
    assert drift == pytest.approx(0.12 / r, rel=1e-2)
    assert not ok
    falling = rising[::-1]
    osc, vco = edges(falling)
    r, drift, ok = plots.settled_ratio(osc, vco, 6, 0.005)
    assert r == pytest.approx(sum(falling[-6:]) / 6, rel=1e-4)
    assert drift == pytest.approx(-0.12 / r, rel=1e-2)
    assert not ok


def test_settled_ratio_too_few_cycles_fails():
    osc, vco = edges([7.5] * 11)
    with pytest.raises(m.MeasureError):
        plots.settled_ratio(osc, vco, 6, 0.005)
    with pytest.raises(m.MeasureError):
        plots.settled_ratio(osc, [], 6, 0.005)


def test_predict_vic():
    assert plots.predict_vic([], 1e6, 0.479) == 0.479
    # one point: 30 mV per e-fold, lower at a lower frequency
    assert plots.predict_vic([(1e6, 0.48)], 1e5, 0.0, slope=0.03) == pytest.approx(
        0.48 - 0.03 * math.log(10))
    # two points: the line through the last two, in ln f
    h = [(1e6, 0.48), (1e5, 0.40), (1e4, 0.30)]
    assert plots.predict_vic(h, 1e3, 0.0) == pytest.approx(0.20)
    assert plots.predict_vic(h[:2], 1e4, 0.0) == pytest.approx(0.32)
    with pytest.raises(m.MeasureError):
        plots.predict_vic([(1e5, 0.4), (1e5, 0.41)], 1e4, 0.0)


def square(f, t_end, dt, vdd=1.8):
    t = [k * dt for k in range(int(t_end / dt) + 1)]
    return t, [vdd if (x * f) % 1 < 0.5 else 0.0 for x in t]


def test_vco_frequency_known_answer():
    t, v = square(5e6, 4e-6, 1e-9)
    vc = [0.4 + 0.1 * (x > 2e-6) for x in t]
    f, vpin = plots.vco_frequency(t, v, vc, 0.9, 2, 8)
    assert f == pytest.approx(5e6, rel=1e-3)
    assert 0.4 < vpin < 0.5
    t, v = square(2e6, 4e-6, 1e-9)
    assert plots.vco_frequency(t, v, vc, 0.9, 2, 4)[0] == pytest.approx(2e6, rel=1e-3)


def test_vco_frequency_too_few_edges_fails():
    t, v = square(1e6, 4e-6, 1e-9)
    with pytest.raises(m.MeasureError):
        plots.vco_frequency(t, v, [0.4] * len(t), 0.9, 2, 8)
    with pytest.raises(m.MeasureError):
        plots.vco_frequency(t, [0.0] * len(t), [0.4] * len(t), 0.9, 0, 1)


def test_read_mismatch_known_answer():
    s = plots.read_mismatch(os.path.join(CASE, "values.csv"))
    assert [x["ratio_trimmed"] for x in s] == [7.39587, 7.61012, 7.455]
    assert [x["ratio_untrimmed"] for x in s] == [7.39587, 7.33021, 7.455]
    assert [x["code"] for x in s] == [11, 12, 11]


def copy_case(tmp_path):
    dst = tmp_path / "spec"
    shutil.copytree(CASE, dst)
    return dst


def test_read_mismatch_missing_sample_fails(tmp_path):
    dst = copy_case(tmp_path)
    shutil.rmtree(dst / "mismatch" / "ss_cold_sample_2")
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(dst / "values.csv"))


def test_read_mismatch_missing_or_garbled_figure_fails(tmp_path):
    dst = copy_case(tmp_path)
    log = dst / "mismatch" / "ss_cold_sample_3" / "command.log"
    log.write_text(log.read_text().replace("ratio_trimmed = 7.45500", "ratio_trimmed = 7.4x"))
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(dst / "values.csv"))
    log.write_text(log.read_text().replace("ratio_trimmed = 7.4x\n", ""))
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(dst / "values.csv"))


def test_read_mismatch_twice_printed_fails(tmp_path):
    dst = copy_case(tmp_path)
    log = dst / "mismatch" / "ss_cold_sample_1" / "command.log"
    log.write_text(log.read_text() + "code = 12\n")
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(dst / "values.csv"))


def test_read_mismatch_wrong_corner_or_count_fails(tmp_path):
    dst = copy_case(tmp_path)
    vals = dst / "values.csv"
    text = vals.read_text()
    vals.write_text(text.replace('"ss_cold, mean of 3', '"tt, mean of 3'))
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(vals))
    vals.write_text(text.replace("mean of 3", "mean of 4"))
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(vals))
    vals.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(vals))
    with pytest.raises(m.MeasureError):
        plots.read_mismatch(str(tmp_path / "none.csv"))
