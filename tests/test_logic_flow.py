"""Tests of the test-mode flow's figures (flow/flow_report.py) on report files in tests/cases/flow."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_report as fr  # noqa: E402

CASES = os.path.join(HERE, "cases", "flow")


def text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_route_drc_counts_report_entries():
    assert fr.route_drc_violations(text("drc4.rpt"), text("route_drc4.log")) == 4
    assert fr.route_drc_violations(text("empty.txt"), text("route_clean.log")) == 0


def test_route_drc_report_and_log_must_agree():
    # four entries against a log whose last count is 0, and none against a log of 4
    with pytest.raises(fr.FlowReportError):
        fr.route_drc_violations(text("drc4.rpt"), text("route_clean.log"))
    with pytest.raises(fr.FlowReportError):
        fr.route_drc_violations(text("empty.txt"), text("route_drc4.log"))


def test_route_drc_without_the_routers_count_fails():
    with pytest.raises(fr.FlowReportError):
        fr.route_drc_violations(text("empty.txt"), text("route_no_summary.log"))


def test_antenna_takes_the_last_check_in_both_orders():
    assert fr.antenna_violations(text("ant2.log"), text("route_ant_late.log")) == 2
    assert fr.antenna_violations(text("empty.txt"), text("route_ant_early.log")) == 0
    assert fr.antenna_violations(text("empty.txt"), text("route_clean.log")) == 0


def test_antenna_count_with_an_empty_report_fails():
    with pytest.raises(fr.FlowReportError):
        fr.antenna_violations(text("empty.txt"), text("route_ant_late.log"))
    with pytest.raises(fr.FlowReportError):
        fr.antenna_violations(text("empty.txt"), text("empty.txt"))


def test_klayout_drc_items():
    assert fr.klayout_drc_violations(text("drc_clean.lyrdb")) == 0
    assert fr.klayout_drc_violations(text("drc2.lyrdb")) == 2
    with pytest.raises(fr.FlowReportError):
        fr.klayout_drc_violations(text("drc_truncated.lyrdb"))
    with pytest.raises(fr.FlowReportError):
        fr.klayout_drc_violations(text("empty.txt"))


def test_sta_figures_known_answer():
    sta = fr.sta_figures(text("sta_slow.txt"))
    assert sta == {"setup_ns": pytest.approx(15.7683), "hold_ns": pytest.approx(1.0585),
                   "derate_pct": pytest.approx(5.0)}


@pytest.mark.parametrize("name", ["sta_nan.txt", "sta_no_hold.txt", "sta_twice.txt", "empty.txt"])
def test_sta_figures_garbled_fail(name):
    with pytest.raises(fr.FlowReportError):
        fr.sta_figures(text(name))


def test_worst_slack_either_order_and_sign():
    assert fr.worst_slack({"setup_ns": 1.5, "hold_ns": 0.2}) == 0.2
    assert fr.worst_slack({"setup_ns": 0.2, "hold_ns": 1.5}) == 0.2
    assert fr.worst_slack({"setup_ns": -0.3, "hold_ns": 0.1}) == -0.3
    assert fr.worst_slack({"setup_ns": 0.1, "hold_ns": -0.3}) == -0.3


def test_die_area_from_def():
    area, w, h = fr.die_area_um2(text("final_head.def"))
    assert area == pytest.approx(54.76 * 54.76)
    assert (w, h) == (pytest.approx(54.76), pytest.approx(54.76))
    # 2000 units a micron, 10 x 37.5 um
    area, w, h = fr.die_area_um2(text("final_rect.def"))
    assert (area, w, h) == (pytest.approx(375.0), pytest.approx(10.0), pytest.approx(37.5))
    with pytest.raises(fr.FlowReportError):
        fr.die_area_um2(text("final_no_diearea.def"))


def test_flow_time():
    wall, cpu = fr.flow_time(text("time.txt"))
    assert wall == pytest.approx(179.94)
    assert cpu == pytest.approx(209.67 + 7.95)
    with pytest.raises(fr.FlowReportError):
        fr.flow_time(text("time_garbled.txt"))


def work_tree(root, **replace):
    """A flow's folder laid out as ORFS and flow/flow.mk write it, from the case files."""
    files = {
        "logs/sky130hd/gt_testmode/base/5_2_route.log": "route_clean.log",
        "reports/sky130hd/gt_testmode/base/5_route_drc.rpt": "empty.txt",
        "reports/sky130hd/gt_testmode/base/drt_antennas.log": "empty.txt",
        "reports/sky130hd/gt_testmode/base/6_drc.lyrdb": "drc_clean.lyrdb",
        "results/sky130hd/gt_testmode/base/6_final.def": "final_head.def",
        "sta_slow.txt": "sta_slow.txt",
        "sta_fast.txt": "sta_fast.txt",
        "time.txt": "time.txt",
    }
    files.update(replace)
    for dest, src in files.items():
        if src is None:
            continue
        path = root / dest
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, src), path)
    return root


def test_figures_of_a_clean_run(tmp_path):
    out = fr.figures(work_tree(tmp_path))
    assert out["violations"] == 0
    assert out["slack_slow_ns"] == pytest.approx(1.0585)
    assert out["slack_fast_ns"] == pytest.approx(0.2103)
    assert out["setup_fast_ns"] == pytest.approx(23.3314)
    assert out["derate_pct"] == 5.0
    assert out["die_area_um2"] == pytest.approx(2998.6576)


def test_violations_add_up(tmp_path):
    tree = work_tree(tmp_path, **{
        "logs/sky130hd/gt_testmode/base/5_2_route.log": "route_drc4.log",
        "reports/sky130hd/gt_testmode/base/5_route_drc.rpt": "drc4.rpt",
        "reports/sky130hd/gt_testmode/base/6_drc.lyrdb": "drc2.lyrdb"})
    out = fr.figures(tree)
    assert (out["route_drc_violations"], out["klayout_drc_violations"], out["violations"]) == (4, 2, 6)


def test_corners_with_different_derates_fail(tmp_path):
    with pytest.raises(fr.FlowReportError):
        fr.figures(work_tree(tmp_path, **{"sta_fast.txt": "sta_derate10.txt"}))


@pytest.mark.parametrize("missing", [
    "reports/sky130hd/gt_testmode/base/5_route_drc.rpt",
    "reports/sky130hd/gt_testmode/base/drt_antennas.log",
    "reports/sky130hd/gt_testmode/base/6_drc.lyrdb",
    "sta_fast.txt",
    "time.txt",
])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(fr.FlowReportError):
        fr.figures(work_tree(tmp_path, **{missing: None}))


def test_main_exits_non_zero_on_a_missing_tree(tmp_path, capsys):
    assert fr.main(["flow_report.py", str(tmp_path / "nothing")]) == 1
    assert "=" not in capsys.readouterr().out
