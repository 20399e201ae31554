"""Tests of the block decks and their results (benches/blocks.py) and of the mismatch bench's
figures (benches/mismatch.py): no simulation."""
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import blocks as bl  # noqa: E402
import measure as m  # noqa: E402
import mismatch as mm  # noqa: E402

gm = bl.gm

HEADER = """* ss_cold sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.option seed=3
.param vdd=1.5
"""


def test_nominal_header_switches_mismatch_off():
    nom = bl.nominal_header(HEADER)
    assert ".param MC_MM_SWITCH=0" in nom and "MC_MM_SWITCH=1" not in nom
    assert ".param MC_PR_SWITCH=0" in nom and ".option seed=3" in nom
    # already nominal: nothing to run twice
    assert bl.nominal_header(nom) is None


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=1\n", ""),
                                  HEADER + ".param MC_MM_SWITCH=1\n"])
def test_header_without_one_switch_fails(text):
    with pytest.raises(bl.BenchError):
        bl.nominal_header(text)


def test_includes_take_missing_blocks_from_cells(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt gt_boost A B\n.ends gt_boost\n.SUBCKT gt_vco A B\n.ends\n")
    inc = bl.includes(str(net)).splitlines()
    assert inc[0] == f".include {net}"
    names = [os.path.basename(x) for x in inc[1:]]
    assert names == ["gt_canary.spice", "gt_discharge.spice", "gt_buffer.spice"]
    # a core netlist that defines none of them: every child comes from cells/
    net.write_text(".subckt gt_core A B\n.ends\n")
    assert len(bl.includes(str(net)).splitlines()) == 1 + len(bl.ORDER)


def test_schedule_measures_bits_and_the_check_at_both_v():
    s = bl.boost_schedule(0.48, 0.49)
    assert len(s) == 2 * len(bl.BOOST_CODES)
    for v in (0.48, 0.49):
        assert sorted(c for w, c in s if w == v) == [0, 1, 2, 4, 8, 15]


def test_step_wave_levels():
    pts = bl.step_wave(1.0, [0.0, 2.0, 5.0], 1.0, 0.1, 0.01)
    assert pts == [(0.0, 0.0), (2.1, 0.0), (2.11, 2.0), (3.1, 2.0), (3.11, 5.0)]


def synthetic_boost(v_lo, v_hi, q_of, i_up, q_dn_of):
    """Charge-meter waveforms of a boost run: I_UP flows all along, each cycle's share lands at
    its OSC rise, each discharge cycle's packet in its clock-low half."""
    sched = bl.boost_schedule(v_lo, v_hi)
    t_stop = bl.T_QUIET + len(sched) * bl.T_OSC + 1.6e-6
    events = [(bl.T_QUIET + (k + 0.5) * bl.T_OSC, q_of(v, c)) for k, (v, c) in enumerate(sched)]
    dn = [(bl.T_DN0 + (k + 0.75) * bl.T_DN, q_dn_of(v_lo if k < bl.N_DN else v_hi))
          for k in range(2 * bl.N_DN)]
    t = [i * 5e-9 for i in range(int(t_stop / 5e-9) + 1)]
    qb = [(i_up[0] if x < t_stop - 1.6e-6 + bl.T_CHANGE else i_up[1]) * x
          + sum(q for te, q in events if te <= x) for x in t]
    qd = [sum(q for te, q in dn if te <= x) for x in t]
    return {"time": t, "v(qb)": [q / bl.C_METER for q in qb], "v(qd)": [q / bl.C_METER for q in qd]}


def test_boost_results_known_charges():
    v_lo, v_hi = 0.48, 0.50

    def q_of(v, c):
        return (100e-15 + 10e-15 * c) * (1.5 - v)

    d = synthetic_boost(v_lo, v_hi, q_of, (2e-9, 2e-9), lambda v: 60e-15 * v)
    q_up, i_up, q_dn = bl.boost_results(d, v_lo, v_hi)
    for c in bl.BOOST_CODES:
        for v, q in q_up[c]:
            assert q == pytest.approx(q_of(v, c), rel=1e-3)
    assert [v for v, _ in q_up[8]] == [v_lo, v_hi]
    for v, i in i_up:
        assert i == pytest.approx(2e-9, rel=1e-3)
    assert q_dn == [(v_lo, pytest.approx(60e-15 * v_lo, rel=1e-3)),
                    (v_hi, pytest.approx(60e-15 * v_hi, rel=1e-3))]


def test_boost_results_short_waveform_fails():
    d = synthetic_boost(0.48, 0.5, lambda v, c: 1e-13, (2e-9, 2e-9), lambda v: 3e-14)
    n = len(d["time"]) // 2
    with pytest.raises(m.MeasureError):
        bl.boost_results({k: x[:n] for k, x in d.items()}, 0.48, 0.5)


def write_vco_run(path, f, q_cycle, t_stop=2.5e-6, dt=1e-9):
    lines = ["time v(vco) v(qd)"]
    for i in range(int(t_stop / dt) + 1):
        t = i * dt
        ph = (t - 0.2e-6) * f
        vco = 1.5 if ph > 0 and (ph % 1.0) < 0.5 else 0.0
        lines.append(f"{t:.6e} {vco} {q_cycle * max(ph, 0.0) / bl.C_METER:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_vco_results_known_frequencies(tmp_path):
    runs = {0: (0.50, 10e6), 1: (0.49, 7.6e6), 2: (0.478, 5.4e6), 3: (0.502, 10.6e6)}
    for k, (v, f) in runs.items():
        write_vco_run(tmp_path / f"vcorun{k}", f, 33e-15)
    log = "".join(f"vco_run {k} = {v}\n" for k, (v, f) in runs.items())
    vco, dn = bl.vco_results(str(tmp_path), log, 1.5)
    # run 0 lies within 4 mV of run 3 and is dropped
    assert [v for v, _ in vco] == [0.49, 0.478, 0.502]
    for v, f in vco:
        assert f == pytest.approx(dict(runs.values())[v], rel=2e-3)
    for v, q in dn:
        assert q == pytest.approx(33e-15, rel=5e-3)
    assert bl.v_at(vco, 7.5e6) == pytest.approx(0.49 - 0.012 * 0.01316 / 0.3427, abs=2e-4)


def test_vco_results_missing_run_fails(tmp_path):
    write_vco_run(tmp_path / "vcorun0", 10e6, 3e-14)
    with pytest.raises(bl.BenchError):
        bl.vco_results(str(tmp_path), "vco_run 0 = 0.5\n", 1.5)


def test_vco_results_too_few_edges_fail(tmp_path):
    runs = {0: (0.45, 3e6), 1: (0.49, 7.6e6), 2: (0.478, 5.4e6), 3: (0.502, 10.6e6)}
    for k, (v, f) in runs.items():
        write_vco_run(tmp_path / f"vcorun{k}", f if k != 2 else 2e6, 3e-14)
    log = "".join(f"vco_run {k} = {v}\n" for k, (v, f) in runs.items())
    with pytest.raises(bl.BenchError):
        bl.vco_results(str(tmp_path), log, 1.5)


def test_vco_results_drop_a_run_next_to_a_bracketing_one(tmp_path):
    runs = {0: (0.46, 3e6), 1: (0.4785, 5.5e6), 2: (0.478, 5.4e6), 3: (0.502, 10.6e6)}
    for k, (v, f) in runs.items():
        write_vco_run(tmp_path / f"vcorun{k}", f, 33e-15, t_stop=5e-6)
    log = "".join(f"vco_run {k} = {v}\n" for k, (v, f) in runs.items())
    vco, dn = bl.vco_results(str(tmp_path), log, 1.5)
    assert [v for v, _ in vco] == [0.46, 0.478, 0.502]


@pytest.fixture
def hand():
    # VCO 7.5 MHz at 0.5 V, C_UP = 148 fF + 15 fF per code step, C_DN = 60 fF, I_UP = 2 nA:
    # code 5 balances at 0.5 V with a ratio of 7.5 (tests/test_model.py)
    return gm.load(os.path.join(HERE, "cases", "model_balance.json"))


def every_code(hand, scale=1.0, shift=0, vs=(0.45, 0.55)):
    """The hand case with every code measured at vs: code c takes the hand's charge of code
    c - shift (15 fF a step below code 0), times scale."""
    def q(v, c):
        return (gm.Q_up(hand, v, max(c - shift, 0))
                - 15e-15 * max(shift - c, 0) * (hand.vdd - v)) * scale

    def table(f):
        return tuple((v, f(v)) for v in vs)
    return gm.Blocks(vdd=hand.vdd, vco=table(lambda v: gm.f_VCO(hand, v)),
                     q_up={c: table(lambda v, c=c: q(v, c)) for c in gm.CODES},
                     q_dn=table(lambda v: gm.Q_dn(hand, v)), i_up=table(lambda v: gm.I_UP(hand, v)))


def fig(rows):
    return dict(rows)


def test_figures_sample_code_and_nominal_code_in_both_orders(hand):
    a = every_code(hand)
    b = every_code(hand, shift=1)       # one step short: code 6 gives 7.5
    dn = [(0.5, 30e-15)]
    f = fig(mm.figures(a, b, a.q_up, dn))
    assert (f["code"], f["code_untrimmed"], f["clamped"], f["held"]) == ("5", "6", "0", "1")
    assert float(f["ratio_trimmed"]) == pytest.approx(7.5, rel=1e-4)
    assert float(f["ratio_untrimmed"]) == pytest.approx(gm.ratio(a, 6, 1e6), rel=1e-4)
    assert float(f["ratio_untrimmed"]) > 7.5
    assert float(f["vctrl_v"]) == pytest.approx(0.5, abs=1e-5)
    assert float(f["dn_check_pct"]) == pytest.approx(0.0, abs=1e-3)
    # the other way round: the sample is short a step, the nominal core is not
    f = fig(mm.figures(b, a, b.q_up, dn))
    assert (f["code"], f["code_untrimmed"]) == ("6", "5")
    assert float(f["ratio_trimmed"]) == pytest.approx(7.5, rel=1e-4)
    assert float(f["ratio_untrimmed"]) < 7.5
    names = [n for n, _ in mm.figures(a, b, a.q_up, dn)]
    assert names[:16] == [f"ratio_code{c}" for c in range(16)]
    assert names[16:] == ["held", "ratio_trimmed", "ratio_untrimmed", "code", "clamped",
                          "code_untrimmed", "vctrl_v", "superpos_pct", "dn_check_pct", "span_mv",
                          "room_up_pct", "room_down_pct"]


def test_figures_sample_out_of_reach_is_not_held(hand):
    weak = every_code(hand, scale=0.5)
    f = fig(mm.figures(weak, weak, weak.q_up, [(0.5, 30e-15)]))
    assert (f["code"], f["clamped"], f["held"]) == ("15", "1", "0")
    assert float(f["ratio_trimmed"]) < 6.75


def test_figures_fail_beyond_the_measured_points(hand):
    # tables at 0.49 and 0.50 V only: the sample's code 5 lies at 0.5 V, the nominal code 15
    # of a core with half the charge puts the sample's V_CTRL near 0.516 V, 16 mV beyond
    a = every_code(hand, vs=(0.49, 0.50))
    weak = every_code(hand, scale=0.5)
    assert fig(mm.figures(a, a, a.q_up, [(0.5, 30e-15)]))["span_mv"] == "0.00"
    with pytest.raises(bl.BenchError):
        mm.figures(a, weak, a.q_up, [(0.5, 30e-15)])


def test_figures_fail_without_their_inputs(hand):
    a = every_code(hand)
    with pytest.raises(bl.BenchError):
        mm.figures(a, a, a.q_up, [])
    with pytest.raises(bl.BenchError):
        mm.figures(a, a, {c: t for c, t in a.q_up.items() if c != 15}, [(0.5, 30e-15)])


def test_bit_sum_known_answer_both_signs(hand):
    a = every_code(hand)
    assert bl.bit_sum_pct(a.q_up) == pytest.approx(0.0, abs=1e-9)
    for k, want in ((1.03, 3.0), (0.97, -3.0)):
        q = dict(a.q_up)
        q[15] = tuple((v, x * k) for v, x in q[15])
        assert bl.bit_sum_pct(q) == pytest.approx(want, rel=1e-6)


def test_bit_sum_takes_the_worst_point_in_both_orders(hand):
    a = every_code(hand)
    for k_lo, k_hi, want in ((1.01, 0.98, -2.0), (0.98, 1.01, -2.0), (1.02, 0.995, 2.0)):
        q = dict(a.q_up)
        (va, xa), (vb, xb) = q[15]
        q[15] = ((va, xa * k_lo), (vb, xb * k_hi))
        assert bl.bit_sum_pct(q) == pytest.approx(want, rel=1e-6)
        q[15] = tuple(reversed(q[15]))
        assert bl.bit_sum_pct(q) == pytest.approx(want, rel=1e-6)


def test_bit_sum_of_missing_or_single_points_fails(hand):
    a = every_code(hand)
    with pytest.raises(bl.BenchError):
        bl.bit_sum_pct({c: t for c, t in a.q_up.items() if c != 4})
    with pytest.raises(bl.BenchError):
        bl.bit_sum_pct({c: (t[:1] if c == 8 else t) for c, t in a.q_up.items()})


def test_dn_check_known_answer(hand):
    # 60 fF at 0.5 V is 30 fC a cycle: 31.5 fC lies 5% above, 28.5 fC 5% below
    assert bl.dn_check_pct(hand, [(0.5, 31.5e-15)]) == pytest.approx(5.0, rel=1e-6)
    assert bl.dn_check_pct(hand, [(0.5, 28.5e-15), (0.48, 28.8e-15)]) == pytest.approx(5.0,
                                                                                         rel=1e-6)
    assert bl.dn_check_pct(hand, [(0.48, 28.8e-15), (0.5, 33e-15)]) == pytest.approx(10.0,
                                                                                       rel=1e-6)


def test_room_known_ends():
    # code 0 at 6.6: every ratio may rise 25% before it passes 8.25; code 15 at 9.0: fall 25%
    up, down = mm.room_pct({0: 6.6, 7: 7.5, 15: 9.0})
    assert up == pytest.approx(25.0)
    assert down == pytest.approx(25.0)
    # an end code already out of the window gives a negative room
    up, down = mm.room_pct({0: 8.8, 15: 6.5})
    assert up < 0 and down < 0


def test_room_needs_both_end_codes():
    with pytest.raises(bl.BenchError):
        mm.room_pct({0: 6.6, 7: 7.5})


def ports_in_cells():
    out = {}
    for c in bl.ORDER + ("gt_start",):
        with open(os.path.join(bl.ROOT, "cells", f"{c}.spice")) as fh:
            head = bl.subckt_text(fh.read(), c).splitlines()[0].split()
        out[c] = len(head) - 2
    return out


@pytest.mark.parametrize("deck", [
    lambda: bl.vco_deck("h.spice", ""),
    lambda: bl.boost_deck("h.spice", "", 1.5, 0.49, 0.50)])
def test_block_decks_instantiate_each_block_with_its_ports_in_the_generators_order(deck):
    ports = ports_in_cells()
    seen = []
    for ln in deck().splitlines():
        p = ln.split()
        if p and p[0].lower().startswith("x"):
            assert p[-1] in ports, ln
            assert len(p) - 2 == ports[p[-1]], ln
            seen.append(p[-1])
    # the generator's order, so that each device takes its draw (gt_start, which rests while the
    # loop runs, is in no deck)
    assert seen == list(bl.ORDER)
    assert "gt_start" not in seen


def test_vco_deck_pauses_and_goes_on_only_short_of_its_edges():
    deck = bl.vco_deck("h.spice", "")
    control = deck.split(".control", 1)[1]
    # every run pauses before its end and resumes only when its rises fall short
    assert control.count("\ntran ") == 4
    assert control.count("stop when time > ") == 4 == control.count("delete all")
    assert control.count("\nif nrise < 4.5\n  resume\nend") == 1
    assert control.count("\nif nrise < 10.5\n  resume\nend") == 3
    assert "stop when time > 1.5u\ntran 1n 2.5u 0 4n" in control
    # no vector takes the name of an operator of the control language (ne, eq, gt, lt, ...)
    names = re.findall(r"^let (\w+)", control, re.M)
    assert names and not set(names) & {"ne", "eq", "gt", "lt", "ge", "le", "and", "or", "not"}
