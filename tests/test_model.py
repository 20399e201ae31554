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


def hand_v(f_osc, code):
    """The hand case's balance solved from its own equations: VCO 7.5 MHz at 0.5 V and 35 mV per
    e-fold, C_UP = 148 + 15 code fF, C_DN = 60 fF, I_UP = 2 nA, VDD = 1.5 V."""
    def net(v):
        return (f_osc * (148 + 15 * code) * 1e-15 * (1.5 - v) + 2e-9
                - 7.5e6 * math.exp((v - 0.5) / 0.035) * 60e-15 * v)
    lo, hi = 0.05, 1.45
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if net(mid) > 0 else (lo, mid)
    return 0.5 * (lo + hi)


def test_100khz_prediction_by_hand(hand):
    v = hand_v(1e5, 5)
    want = 7.5 * math.exp((v - 0.5) / 0.035) * 1e6 / 1e5
    assert gm.V_CTRL(hand, 5, 1e5) == pytest.approx(v, abs=1e-6)
    assert gm.ratio(hand, 5, 1e5) == pytest.approx(want, rel=1e-4)
    # the same code at 1 MHz gives exactly 7.5, so the rise is the 100 kHz ratio over 7.5
    assert gm.rise_pct(hand, 5) == pytest.approx(100 * (want / 7.5 - 1), rel=1e-4)
    # a slower canary raises the ratio: a swapped sign would give a negative rise
    assert gm.rise_pct(hand, 5) > 10


def test_balance_terms_are_the_specification_terms(hand):
    v = 0.5
    assert gm.boost(hand, v, 5, 1e6) == pytest.approx(1e6 * 223e-15 * 1.0, rel=1e-9)
    assert gm.discharge(hand, v) == pytest.approx(7.5e6 * 60e-15 * 0.5, rel=1e-9)
    assert gm.balance(hand, v, 5, 1e6) == pytest.approx(0.0, abs=1e-15)
    assert gm.ratio_at(hand, v, 5, 1e6) == pytest.approx(7.5, rel=1e-9)


def every_code(hand, code15):
    """The hand case with every code's charge measured, code 15 replaced by code15(v)."""
    q = {c: tuple((v, gm.Q_up(hand, v, c)) for v in (0.45, 0.55)) for c in gm.CODES}
    q[15] = tuple((v, code15(v)) for v in (0.45, 0.55))
    return gm.Blocks(vdd=hand.vdd, vco=hand.vco, q_up=q, q_dn=hand.q_dn, i_up=hand.i_up)


def test_every_code_measured_is_taken_as_it_is(hand):
    # code 15 short of code 0 plus its bits by 10 fC (the drawn core's coupled plates)
    b = every_code(hand, lambda v: gm.Q_up(hand, v, 15) - 10e-15)
    assert gm.Q_up(b, 0.5, 15) == pytest.approx(gm.Q_up(hand, 0.5, 15) - 10e-15, rel=1e-9)
    assert gm.Q_up(b, 0.5, 7) == pytest.approx(gm.Q_up(hand, 0.5, 7), rel=1e-9)
    # with only codes 0, 1, 2, 4, 8 and 15, code 15 is code 0 plus its bits (mismatch bench)
    part = gm.Blocks(vdd=hand.vdd, vco=hand.vco, q_dn=hand.q_dn, i_up=hand.i_up,
                     q_up={c: b.q_up[c] for c in (0, 1, 2, 4, 8, 15)})
    assert gm.Q_up(part, 0.5, 15) == pytest.approx(gm.Q_up(hand, 0.5, 15), rel=1e-9)


def test_trim_over_uneven_codes_in_both_orders(hand):
    # a code 8 below code 7 (an uneven MSB): the nearest code still wins, whichever way round
    lower = every_code(hand, lambda v: gm.Q_up(hand, v, 15))
    q = dict(lower.q_up)
    q[7], q[8] = q[8], q[7]
    swapped = gm.Blocks(vdd=hand.vdd, vco=hand.vco, q_up=q, q_dn=hand.q_dn, i_up=hand.i_up)
    r = gm.trim(swapped, 1e6)[0]
    assert r[7] > r[8]
    assert gm.choose_code({7: r[7], 8: r[8]}, target=r[8] * 1.001) == 8
    assert gm.choose_code({8: r[8], 7: r[7]}, target=r[7] * 0.999) == 7


def test_agreement_in_both_directions():
    assert gm.agree_pct(7.875, 7.5) == pytest.approx(5.0)
    assert gm.agree_pct(7.125, 7.5) == pytest.approx(5.0)
    assert gm.agree_pct(7.5, 7.5) == 0.0
    # against the transistors' ratio, not the model's: 7.5 against 7.14286 is 5%, not 4.76%
    assert gm.agree_pct(7.5, 7.5 / 1.05) == pytest.approx(5.0)
    for bad in ((0.0, 7.5), (7.5, -1.0), (float("nan"), 7.5)):
        with pytest.raises(gm.ModelError):
            gm.agree_pct(*bad)


def test_stage_delay():
    # five stages, a fall and a rise each: ten edges a period
    assert gm.t_edge(7.5e6) == pytest.approx(1 / 75e6)
    with pytest.raises(gm.ModelError):
        gm.t_edge(0.0)


def test_white_noise_charge_is_half_density_times_window():
    # a white current noise of 1 pA/sqrt(Hz) over 13.3 ns gathers S t / 2 = 6.65e-33 C^2
    t = 13.3e-9
    got = gm.noise_charge([75e3, 750e6], [1e-12, 1e-12], t)
    assert got == pytest.approx(1e-24 * t / 2, rel=0.01)
    # four times the density squared, four times the variance; twice the window, twice
    assert gm.noise_charge([75e3, 750e6], [2e-12, 2e-12], t) == pytest.approx(4 * got, rel=1e-3)
    assert gm.noise_charge([75e3, 750e6], [1e-12, 1e-12], 2 * t) == pytest.approx(2 * got,
                                                                                  rel=0.01)


def test_noise_below_the_analysis_is_left_out():
    # noise only below 1/(100 t): the window sees it as t^2 S df, all but the analysed part
    t = 1e-8
    low = gm.noise_charge([1e4, 1e5, 1e6], [1e-11, 1e-11, 1e-15], t)
    want = 1e-22 * t ** 2 * (1e5 - 1e4)
    assert want < low < 1.5 * want


def test_period_jitter_by_hand():
    q = 1.602176634e-19
    # falls: 300 electrons rms on 500 nA, 96.13 ps; rises: 400 on 1 uA, 64.09 ps; five of each
    fall, rise = ((300 * q) ** 2, 500e-9), ((400 * q) ** 2, 1e-6)
    want = math.sqrt(5 * ((300 * q / 500e-9) ** 2 + (400 * q / 1e-6) ** 2))
    assert want == pytest.approx(258.3e-12, rel=1e-3)
    assert gm.period_jitter(fall, rise) == pytest.approx(want, rel=1e-9)
    assert gm.period_jitter(rise, fall) == pytest.approx(want, rel=1e-9)


@pytest.mark.parametrize("freq, dens", [([1e6], [1e-12]),
                                        ([1e7, 1e6], [1e-12, 1e-12]),
                                        ([1e6, 1e7], [1e-12, -1e-12]),
                                        ([1e6, 1e7], [1e-12, 0.0]),
                                        ([1e6, 1e7], [1e-12])])
def test_garbled_noise_spectrum_fails(freq, dens):
    with pytest.raises(gm.ModelError):
        gm.noise_charge(freq, dens, 1e-8)


def test_jitter_of_nothing_fails():
    with pytest.raises(gm.ModelError):
        gm.period_jitter((1e-33, 0.0), (1e-33, 1e-6))
    with pytest.raises(gm.ModelError):
        gm.period_jitter((0.0, 1e-6), (1e-33, 1e-6))
