"""Tests of the implant enclosure check (tools/implants.py) on small drawings made here."""
import os
import sys

import gdstk
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import implants  # noqa: E402

TAP, DIFF, NSDM, PSDM, NWELL = (65, 44), (65, 20), (93, 44), (94, 20), (64, 20)


def gds(tmp_path, boxes, name="blk"):
    cell = gdstk.Cell(name)
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    lib = gdstk.Library()
    lib.add(cell)
    path = str(tmp_path / f"{name}.gds")
    lib.write_gds(path)
    return path


def test_a_tap_whose_implant_ends_with_it_misses_psd_5a_at_that_end(tmp_path):
    path = gds(tmp_path, [(TAP, 0.0, 0.0, 2.0, 0.34), (PSDM, 0.0, -0.125, 2.125, 0.465)])
    found = implants.misses(path)
    assert found["nsd.5a"] == []
    assert found["psd.5a"] == [(pytest.approx(-0.0625, abs=1e-3), pytest.approx(0.17))]


def test_a_tap_with_its_implant_all_round_passes(tmp_path):
    path = gds(tmp_path, [(NWELL, -0.5, -0.5, 2.5, 0.84), (TAP, 0.0, 0.0, 2.0, 0.34),
                          (NSDM, -0.125, -0.125, 2.125, 0.465)])
    assert implants.main([path]) == 0


def test_an_implant_short_of_the_rule_by_5_nm_misses(tmp_path):
    path = gds(tmp_path, [(DIFF, 0.0, 0.0, 1.0, 0.42), (NSDM, -0.12, -0.125, 1.125, 0.545)])
    assert len(implants.misses(path)["nsd.5a"]) == 1


def test_a_butting_edge_needs_no_enclosure(tmp_path):
    # n diffusion butting a p tap: each implant ends at the shared edge
    path = gds(tmp_path, [(DIFF, 0.0, 0.0, 1.0, 0.42), (TAP, 1.0, 0.0, 1.5, 0.42),
                          (NSDM, -0.125, -0.125, 1.0, 0.545), (PSDM, 1.0, -0.125, 1.625, 0.545)])
    found = implants.misses(path)
    assert found["nsd.5a"] == [] and found["psd.5a"] == []


def test_a_round_corner_short_of_the_rule_misses(tmp_path):
    # the implant's corner cut away: 0.125 on both sides, under it across the corner
    path = gds(tmp_path, [(DIFF, 0.0, 0.0, 1.0, 0.42), (NSDM, -0.125, -0.125, 1.125, 0.545),
                          (PSDM, 1.0, 0.42, 1.125, 0.545)])
    cell = gdstk.read_gds(path).cells[0]
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == NSDM])
    cell.add(gdstk.Polygon([(-0.125, -0.125), (1.125, -0.125), (1.125, 0.42), (1.0, 0.545), (-0.125, 0.545)],
                           layer=NSDM[0], datatype=NSDM[1]))
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == PSDM])
    lib = gdstk.Library()
    lib.add(cell)
    lib.write_gds(path)
    assert len(implants.misses(path)["nsd.5a"]) == 1


def test_a_miss_fails_the_run_and_is_printed_by_cell_and_rule(tmp_path, capsys):
    path = gds(tmp_path, [(TAP, 0.0, 0.0, 2.0, 0.34), (PSDM, 0.0, -0.125, 2.125, 0.465)], name="gt_x")
    assert implants.main([path]) == 1
    assert "gt_x/psd.5a: 1 edges with under 0.125 um of implant at (-0.063, 0.17)" in capsys.readouterr().out


def test_a_missing_file_is_an_error_not_a_pass(tmp_path):
    assert implants.main([str(tmp_path / "none.gds")]) == 2


def test_no_file_is_an_error_not_a_pass():
    assert implants.main([]) == 2


def test_the_planted_flush_tap_is_caught_on_a_drawn_block(tmp_path):
    """tests/faults/implant_flush_tap.patch on a copy of layout/: gt_buffer's row ends miss."""
    import shutil
    import subprocess
    root = os.path.dirname(HERE)
    for folder in ("layout", "cells"):
        shutil.copytree(os.path.join(root, folder), tmp_path / folder)
    with open(os.path.join(HERE, "faults", "implant_flush_tap.patch")) as fh:
        subprocess.run(["patch", "-p1", "-s"], cwd=tmp_path, stdin=fh, check=True)
    subprocess.run([sys.executable, "layout/gt_buffer.py"], cwd=tmp_path, check=True, capture_output=True)
    found = implants.misses(str(tmp_path / "build" / "gds" / "gt_buffer.gds"))
    assert len(found["psd.5a"]) == 2       # the n row's tap at both ends
    assert len(found["nsd.5a"]) == 0       # gt_buffer.frame runs the p row's nsdm 0.2 past its tap
