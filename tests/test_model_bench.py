"""Tests of the model bench's own logic (benches/model.py, blocks.back_annotate): no simulation."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blocks as bl  # noqa: E402
import measure as m  # noqa: E402
import model as mo  # noqa: E402

CASES = os.path.join(HERE, "cases")
CHILDREN = ("gt_boost", "gt_discharge", "gt_vco")


def cells():
    out = {}
    for c in CHILDREN + ("gt_start",):
        with open(os.path.join(ROOT, "cells", f"{c}.spice")) as fh:
            out[c] = fh.read()
    return out


def added(text):
    """The capacitors back_annotate added: {(a, b): C}, a and b lower case."""
    out = {}
    for ln in text.splitlines():
        p = ln.split()
        if p and p[0].startswith("cx"):
            key = (p[1].lower(), p[2].lower())
            out[key] = out.get(key, 0.0) + float(p[3])
    return out


def test_back_annotation_places_each_wire():
    with open(os.path.join(CASES, "model_flat_core.spice")) as fh:
        out, wires, tally = bl.back_annotate(fh.read(), cells())
    boost, dis, vco = (added(out[c]) for c in CHILDREN)
    # the start preset is in no block deck: its nets are ground for the other side
    assert set(out) == set(CHILDREN)
    # inside one block, or to one of its ports: between the same nets
    assert boost[("x", "vss")] == pytest.approx(10e-15 + 3e-15 + 0.4e-15)
    assert boost[("x", "vctrl")] == pytest.approx(1e-15)
    assert boost[("b1", "b3")] == pytest.approx(2e-15)
    # between two blocks: each side to its VSS; to a port the block lacks (OSC): to VSS
    assert dis[("y", "vss")] == pytest.approx(3e-15 + 0.5e-15)
    # an unnamed stack node: only the named side, to VSS
    assert vco == {("vg", "vss"): pytest.approx(0.3e-15)}
    # between core ports: on the moving nets as the deck's wires; held pairs are left out
    # (a start net to VCO is VCO's wire; to VCTRL, to IBP or between two start nets, nothing)
    assert wires["vco"] == pytest.approx(3e-15 + 0.6e-15)
    assert wires["vrun"] == pytest.approx(1e-15)
    assert wires["osc"] == 0.0
    assert tally["placed"] == pytest.approx(19.8e-15 + 0.4e-15)
    assert tally["top"] == pytest.approx(4e-15 + 0.6e-15)
    assert tally["left_out"] == pytest.approx(100.2e-15 + 1.5e-15 + 2e-15 + 1e-15)
    # the blocks keep their devices and end as they did
    for c in CHILDREN:
        assert out[c].rstrip().lower().endswith(f".ends {c}")
        assert out[c].count("\nXM") == cells()[c].count("\nXM")


@pytest.mark.parametrize("name", ["model_flat_garbled.spice", "model_flat_stranger.spice",
                                  "model_flat_stranger_start.spice", "model_flat_oldports.spice"])
def test_back_annotation_refuses_what_it_cannot_place(name):
    with open(os.path.join(CASES, name)) as fh:
        text = fh.read()
    with pytest.raises(bl.BenchError):
        bl.back_annotate(text, cells())


def test_back_annotation_needs_a_core_with_its_ports():
    text = ".subckt gt_core VDD VSS OSC\nC0 xboost_x VSS 1f\n.ends gt_core\n"
    with pytest.raises(bl.BenchError):
        bl.back_annotate(text, cells())
    with pytest.raises(bl.BenchError):
        bl.back_annotate("* no core here\n", cells())


@pytest.mark.parametrize("s, want", [("5.76e-18", 5.76e-18), ("2f", 2e-15), ("1.5p", 1.5e-12),
                                     ("3meg", 3e6), ("10fF", 1e-14)])
def test_spice_numbers(s, want):
    assert bl.spice_number(s) == pytest.approx(want)


@pytest.mark.parametrize("s", ["abc", "", "1e-15e3"])
def test_garbled_spice_number_fails(s):
    with pytest.raises(bl.BenchError):
        bl.spice_number(s)


def test_annotate_leaves_a_schematic_core_alone(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("".join(f".subckt {c} A\n.ends {c}\n" for c in ("gt_core",) + CHILDREN))
    assert bl.annotate(str(net), str(tmp_path)) == (None, None, None)
    # the schematic blocks without their parent (the crossings list leaf cells)
    net.write_text("".join(f".subckt {c} A\n.ends {c}\n" for c in CHILDREN))
    assert bl.annotate(str(net), str(tmp_path)) == (None, None, None)
    net.write_text(".subckt gt_buffer A\n.ends\n")
    with pytest.raises(bl.BenchError):
        bl.annotate(str(net), str(tmp_path))


def test_annotate_writes_the_drawn_blocks(tmp_path):
    path, wires, tally = bl.annotate(os.path.join(CASES, "model_flat_core.spice"), str(tmp_path))
    with open(path) as fh:
        text = fh.read()
    assert bl.defined(text) == set(CHILDREN)
    assert wires["vco"] == pytest.approx(3.6e-15)
    # the deck takes the core's netlist, the drawn blocks, then the canary from cells/
    inc = bl.includes(os.path.join(CASES, "model_flat_core.spice"), (path,)).splitlines()
    assert [os.path.basename(x.split()[1]) for x in inc] == [
        "model_flat_core.spice", "blocks_drawn.spice", "gt_canary.spice"]


def test_held_vco_cuts_stages_3_and_4_from_the_ring():
    with open(os.path.join(ROOT, "cells", "gt_vco.spice")) as fh:
        sub = bl.subckt_text(fh.read(), "gt_vco")
    held = mo.held_vco(sub).splitlines()
    assert held[0].split()[1:] == ["gt_vco_held", "VDD", "VSS", "WAKE", "VCTRL", "VCO", "VRUN",
                                   "SIN", "s3", "vg"]
    gates = {p[0]: p[2] for p in (ln.split() for ln in held) if p and p[0].startswith("XM")}
    assert gates["XMP3"] == gates["XMN3"] == gates["XMP4"] == gates["XMN4"] == "SIN"
    # the rest of the ring is as drawn
    assert gates["XMP2"] == gates["XMN2"] == "s1" and gates["XMP5"] == gates["XMN5"] == "s4"
    assert len(held) == len(sub.splitlines())


def test_held_vco_refuses_a_ring_it_does_not_know():
    with open(os.path.join(ROOT, "cells", "gt_vco.spice")) as fh:
        sub = bl.subckt_text(fh.read(), "gt_vco")
    with pytest.raises(bl.BenchError):
        mo.held_vco(sub.replace("XMN3 n3 s2 vg", "XMN3 n3 s1 vg"))
    with pytest.raises(bl.BenchError):
        mo.held_vco("\n".join(ln for ln in sub.splitlines() if not ln.startswith("XMP4")))
    with pytest.raises(bl.BenchError):
        mo.held_vco(sub.replace(".subckt gt_vco", ".subckt gt_other"))


def waves(f_vco, t_end=75e-6, f_osc=1e6, drift=0.0, vdd=1.8, dt=3e-9):
    """OSC and VCO square waves; the VCO's frequency grows by `drift` (a fraction) a us."""
    t, osc, vco, vc = [], [], [], []
    for k in range(int(t_end / dt) + 1):
        x = k * dt
        ph = f_vco * (x + 0.5 * drift * 1e6 * x * x)
        t.append(x)
        osc.append(vdd if (x * f_osc) % 1.0 < 0.5 else 0.0)
        vco.append(vdd if ph % 1.0 < 0.5 else 0.0)
        vc.append(0.48)
    return {"time": t, "v(osc)": osc, "v(vco)": vco, "v(vctrl)": vc}


def test_core_ratio_known_answer():
    r, v = mo.core_results(waves(7.5e6), 1.8)
    assert r == pytest.approx(7.5, rel=2e-3)
    assert v == pytest.approx(0.48)
    r, _ = mo.core_results(waves(15e6), 1.8)
    assert r == pytest.approx(15.0, rel=2e-3)


def test_core_that_still_moves_fails():
    # 0.1% a us: the last ten cycles lie 1% above the ten before
    with pytest.raises(m.MeasureError):
        mo.core_results(waves(7.5e6, drift=1e-3), 1.8)


def test_core_with_a_wrong_canary_or_no_vco_fails():
    with pytest.raises(m.MeasureError):
        mo.core_results(waves(7.5e6, f_osc=0.9e6), 1.8)
    d = waves(7.5e6)
    d["v(vco)"] = [0.0] * len(d["time"])
    with pytest.raises(m.MeasureError):
        mo.core_results(d, 1.8)


def test_core_deck_is_the_core_bench_at_the_code():
    deck = mo.core_deck("h.spice", ".include n.spice", 12, 146.6e-9, True)
    with open(os.path.join(ROOT, "benches", "core.sp")) as fh:
        bench = fh.read()
    assert ".param code=12 iref=1.466e-07\n" in deck and ".param code=5" not in deck
    # core.sp's own lines from the trim bits on, without its buffer include
    assert bench.split("\n", 1)[1].replace(".include $ROOT/cells/gt_buffer.spice\n", "") in deck
    assert "$ROOT" not in deck
    assert ".ic v(xdut.xvco_en)=0" in deck
    assert ".ic v(xdut.xvco.en)=0" in mo.core_deck("h", "i", 5, 1e-7, False)
    # the core's last port is the canary's pmos bias, from the bench's own diode at IREF
    assert " vrun ibp gt_core" in deck and "{iref}" in deck


ENV = {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.5",
       "SIGNOFF_TEMP": "0"}


def test_core_iref_is_the_core_benchs_own_corner_param(tmp_path):
    cfg = tmp_path / "core.toml"
    cfg.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                   'params = {code = 5, iref = 200.8e-9}\n'
                   '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.5\ntemp = 0\n'
                   'params = {code = 13, iref = 168.8e-9}\n')
    assert mo.core_iref(ENV, str(cfg)) == pytest.approx(168.8e-9)
    assert mo.core_iref(dict(ENV, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8",
                             SIGNOFF_TEMP="27"), str(cfg)) == pytest.approx(200.8e-9)


def test_the_project_config_gives_every_locked_corner_an_iref():
    for env in (ENV, dict(ENV, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27"),
                dict(ENV, SIGNOFF_CORNER="ff_hot", SIGNOFF_PROCESS="ff", SIGNOFF_VDD="1.98",
                     SIGNOFF_TEMP="70")):
        assert 50e-9 < mo.core_iref(env) < 500e-9


@pytest.mark.parametrize("change", [{"SIGNOFF_CORNER": "nosuch"}, {"SIGNOFF_VDD": "1.8"},
                                    {"SIGNOFF_PROCESS": "ff"}, {"SIGNOFF_TEMP": "27"}])
def test_core_iref_of_another_corner_fails(change):
    with pytest.raises(bl.BenchError):
        mo.core_iref(dict(ENV, **change))


def test_core_iref_missing_or_garbled_fails(tmp_path):
    cfg = tmp_path / "core.toml"
    cfg.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.5\ntemp = 0\n'
                   'params = {code = 13}\n')
    with pytest.raises(bl.BenchError):
        mo.core_iref(ENV, str(cfg))
    cfg.write_text(cfg.read_text().replace("{code = 13}", '{code = 13, iref = "115n"}'))
    with pytest.raises(bl.BenchError):
        mo.core_iref(ENV, str(cfg))
    cfg.write_text("[[corner]\nname = ")
    with pytest.raises(bl.BenchError):
        mo.core_iref(ENV, str(cfg))
    with pytest.raises(bl.BenchError):
        mo.core_iref(ENV, str(tmp_path / "none.toml"))


def region(v, f, q0, i_up=2e-9):
    return {"vco": [(v - 0.012, f / 1.4), (v + 0.012, f * 1.4)],
            "q_up": {c: [(v - 0.004, q0 + c * 1e-14), (v + 0.004, q0 + c * 1e-14)]
                     for c in range(16)},
            "q_dn": [(v - 0.004, 6e-14 * v), (v + 0.004, 6e-14 * v)],
            "i_up": [(v - 0.004, i_up), (v + 0.004, i_up)], "dn_vco": []}


def test_merged_regions_and_the_gap_to_the_boost_points():
    b, d = mo.merged(1.8, [region(0.47, 7.5e6, 2e-13), region(0.40, 1e6, 2.2e-13)], "t")
    assert [v for v, _ in b.vco] == pytest.approx([0.388, 0.412, 0.458, 0.482])
    assert len(b.q_up[15]) == 4 and len(b.i_up) == 4
    assert mo.gap(b, 0.47) == pytest.approx(0.004)
    assert mo.gap(b, 0.44) == pytest.approx(0.026)
    assert mo.gap(b, 0.30) == pytest.approx(0.096)
