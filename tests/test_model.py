"""Tests of the balance model (model/gyrotrack_model.py) on block results written by hand."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import gyrotrack_model as gm  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def hand():
    # VCO 7.5 MHz at 0.5 V, 35 mV per e-fold; C_UP = 148 fF + 15 fF per code step; C_DN = 60 fF;
    # I_UP = 2 nA. At code 5 (223 fF) and 1 MHz: 1e6 * 223f * (1.5 - 0.5) + 2n = 225 nA =
    # 7.5e6 * 60f * 0.5, so V_CTRL = 0.5 V and the ratio is 7.5.
    return gm.load(case("model_balance.json"))


def test_balance_solved_by_hand(hand):
    assert gm.V_CTRL(hand, 5, 1e6) == pytest.approx(0.5, abs=1e-6)
    assert gm.ratio(hand, 5, 1e6) == pytest.approx(7.5, rel=1e-5)
    assert gm.C_UP(hand, 0.5, 5) == pytest.approx(223e-15, rel=1e-9)
    assert gm.C_DN(hand, 0.5) == pytest.approx(60e-15, rel=1e-9)
    assert gm.I_UP(hand, 0.5) == pytest.approx(2e-9)


def test_ratio_is_the_specification_formula(hand):
    # fVCO/fOSC = (C_UP/C_DN)(VDD - V)/V + I_UP/(fOSC C_DN V) at the solved V, any code
    for code in (0, 9, 15):
        v = gm.V_CTRL(hand, code, 1e6)
        want = (gm.C_UP(hand, v, code) / gm.C_DN(hand, v) * (hand.vdd - v) / v
                + gm.I_UP(hand, v) / (1e6 * gm.C_DN(hand, v) * v))
        assert gm.ratio(hand, code, 1e6) == pytest.approx(want, rel=1e-5)


def test_bits_add_up(hand):
    # code 11 = 8 + 2 + 1: 148 + 120 + 30 + 15 fF
    assert gm.C_UP(hand, 0.47, 11) == pytest.approx(313e-15, rel=1e-9)
    with pytest.raises(gm.ModelError):
        gm.Q_up(hand, 0.5, 16)


def test_ratio_rises_with_code_and_with_slower_canary(hand):
    r = [gm.ratio(hand, c, 1e6) for c in range(16)]
    assert all(b > a for a, b in zip(r, r[1:]))
    # a slower canary settles V_CTRL lower and the ratio grows (I_UP weighs more)
    assert gm.V_CTRL(hand, 5, 1e5) < gm.V_CTRL(hand, 5, 1e6)
    assert gm.ratio(hand, 5, 1e5) > gm.ratio(hand, 5, 1e6)


def test_trim_picks_the_exact_code(hand):
    ratios, code, clamped = gm.trim(hand, 1e6)
    assert code == 5 and clamped == 0
    assert ratios[4] < 7.5 < ratios[6]


def test_clamped_when_the_range_cannot_reach(hand):
    weak = gm.Blocks(vdd=hand.vdd, vco=hand.vco, q_dn=hand.q_dn, i_up=hand.i_up,
                     q_up={c: tuple((v, q / 3) for v, q in t) for c, t in hand.q_up.items()})
    ratios, code, clamped = gm.trim(weak, 1e6)
    assert code == 15 and clamped == 1 and ratios[15] < 7.5


def test_choose_code_in_both_orders():
    assert gm.choose_code({4: 7.2, 5: 7.9}) == 4
    assert gm.choose_code({5: 7.9, 4: 7.2}) == 4
    assert gm.choose_code({4: 7.0, 5: 7.6}) == 5
    assert gm.choose_code({5: 7.6, 4: 7.0}) == 5


def test_choose_code_by_log_distance_and_ties_to_lower():
    # 8.02 lies further than 7.0 in volts of ratio (0.52 against 0.50) but nearer in log
    # distance (0.0670 against 0.0690)
    assert gm.choose_code({3: 7.0, 4: 8.02}) == 4
    assert gm.choose_code({4: 8.02, 3: 7.0}) == 4
    # 15 and 3.75 lie ln 2 either side of 7.5: a tie goes to the lower code
    assert gm.choose_code({3: 15.0, 4: 3.75}) == 3
    assert gm.choose_code({4: 3.75, 3: 15.0}) == 3


def test_choose_code_refuses_nonsense():
    with pytest.raises(gm.ModelError):
        gm.choose_code({})
    with pytest.raises(gm.ModelError):
        gm.choose_code({3: 7.5, 4: float("nan")})


@pytest.mark.parametrize("name", ["model_missing_bit.json", "model_garbled_value.json",
                                  "model_vco_falling.json", "model_truncated.json",
                                  "no_such_file.json"])
def test_bad_block_results_fail(name):
    with pytest.raises(gm.ModelError):
        gm.load(case(name))


def test_round_trip(hand):
    again = gm.blocks_from_dict(gm.blocks_to_dict(hand))
    assert gm.ratio(again, 7, 1e6) == pytest.approx(gm.ratio(hand, 7, 1e6), rel=1e-12)


def test_no_sign_change_fails(hand):
    # a discharge that takes nothing never balances the boost
    dead = gm.Blocks(vdd=hand.vdd, vco=hand.vco, q_up=hand.q_up, i_up=hand.i_up,
                     q_dn=((0.45, 1e-30), (0.55, 1e-30)))
    with pytest.raises(gm.ModelError):
        gm.V_CTRL(dead, 5, 1e6)
