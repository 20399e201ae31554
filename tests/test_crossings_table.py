"""Tests of the crossings table (tools/crossings_table.py) on made-up runs in tests/cases/crossings."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import crossings_table as ct  # noqa: E402

CASE = os.path.join(HERE, "cases", "crossings")
CONFIG = os.path.join(CASE, "crossings.toml")


def run_table(tmp_path, corners, build="runs"):
    out = tmp_path / "table.md"
    rc = ct.main(["--config", CONFIG, "--out", str(out), "--build", os.path.join(CASE, build),
                  "--corners", *corners, "--benches", "vco"])
    return rc, (out.read_text() if out.exists() else "")


def line(text, row):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {row} |"))


def test_values_land_under_their_corner_in_either_order(tmp_path):
    rc, text = run_table(tmp_path, ["slow", "fast"])
    assert line(text, "vco_code").split("|")[4:6] == [" **14.1** (missed on the schematic) ", " 3.25 "]
    assert line(text, "vco_vctrl").split("|")[4:6] == [" 0.51 ", " 0.38 "]
    rc2, text2 = run_table(tmp_path, ["fast", "slow"])
    assert line(text2, "vco_code").split("|")[4:6] == [" 3.25 ", " **14.1** (missed on the schematic) "]
    # the missed row at slow makes both fail
    assert rc == 1 and rc2 == 1


def test_all_met_passes(tmp_path):
    rc, text = run_table(tmp_path, ["fast"])
    assert rc == 0
    assert ">= 2 and <= 13" in line(text, "vco_code")
    assert "2026-12-20 23:31 UTC signoff sim" in text


def test_failed_and_missing_runs_fail(tmp_path):
    rc, text = run_table(tmp_path, ["fast", "broken"])
    assert rc == 1
    assert line(text, "vco_code").split("|")[5] == " failed "
    assert "FAILED" in text and "found no edge" in text
    rc, text = run_table(tmp_path, ["fast", "nowhere"])
    assert rc == 1
    assert line(text, "vco_code").split("|")[5] == " not run "


def test_garbled_values_cannot_be_read(tmp_path):
    rc, _ = run_table(tmp_path, ["slow"], build="garbled")
    assert rc == 2


def test_missing_config_cannot_be_read(tmp_path):
    rc = ct.main(["--config", os.path.join(CASE, "none.toml"), "--out", str(tmp_path / "t.md"),
                  "--corners", "fast", "--benches", "vco"])
    assert rc == 2


def test_row_with_no_figure_fails(tmp_path):
    rc, text = run_table(tmp_path, ["partial", "fast"])
    assert rc == 1
    assert line(text, "vco_code").split("|")[4].startswith(" no figure (not measured")
    assert line(text, "vco_vctrl").split("|")[4:6] == [" 0.44 ", " 0.38 "]
