"""wake bench figures.

code: the code in force at the second wake (the run's tester picked it before the sleep).
settle_us: from the second WAKE edge, after a cold sleep, until fVCO of each canary cycle stays
within 10% of its final value (the mean of the last 5 cycles before the canary step).
min_pulse_pct: the narrowest CLK pulse, high or low, from the first CLK edge after the second wake
to the end, as a share of the settled CLK period (1 / that final fVCO).
overshoot_pct: after the canary's step from 1 MHz to 500 kHz at 82 us.
vctrl_asleep_mv: VCTRL at the second wake edge (the sleep was cold if it is near 0).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

T_STEP = 82e-6
COLD_MV = 5.0           # VCTRL at the second wake above this: not a cold sleep


def pulses(t, v, level, t_from):
    """Widths of the pulses between successive crossings of `level` (either way) after t_from,
    each with its start time and the level it sat at ('high' or 'low')."""
    edges = sorted([(x, "rise") for x in m.crossings(t, v, level, "rise", t_from=t_from)] +
                   [(x, "fall") for x in m.crossings(t, v, level, "fall", t_from=t_from)])
    if len(edges) < 3:
        raise m.MeasureError(f"{len(edges)} CLK edges after {t_from:.4g} s, 3 needed")
    for a, b in zip(edges, edges[1:]):
        if a[1] == b[1]:
            raise m.MeasureError(f"two {a[1]} edges in a row at {a[0]:.6g} and {b[0]:.6g} s")
    return [(b[0] - a[0], a[0], "high" if a[1] == "rise" else "low") for a, b in zip(edges, edges[1:])]


def figures(d, vdd):
    t = d["time"]
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise m.MeasureError(f"WAKE rises at {rises} and falls at {falls}: one wake, one sleep and a "
                             "second wake expected")
    t_wake = rises[1]
    if not t_wake < T_STEP:
        raise m.MeasureError("the second wake comes after the canary step")
    segs = m.code_segments(t, [d[f"v(trim{i})"] for i in range(4)], vdd)
    last = segs[-1]
    if last[1] > falls[0]:
        raise m.MeasureError(f"the code changed at {last[1]:.4g} s, after WAKE fell")
    out = {"code": last[0]}
    out["vctrl_asleep_mv"] = 1e3 * m.value_at(t, d["v(xdut.vctrl)"], t_wake)
    if out["vctrl_asleep_mv"] > COLD_MV:
        raise m.MeasureError(f"VCTRL at {out['vctrl_asleep_mv']:.1f} mV at the second wake: not a cold sleep")
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise", t_from=t_wake)
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=t_wake)
    per = m.fvco_per_cycle(oe, ce)
    before = [c for c in per if c[1] <= T_STEP]
    settle, f1 = m.settle_time(before, t_wake, 0.10, 5)
    over, fa, fb = m.overshoot_pct(per, T_STEP, 5)
    fosc2 = m.frequency([e for e in oe if e > T_STEP], 10)
    if abs(fosc2 / 0.5e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc2:.4g} Hz after the step, not 500 kHz within 1%")
    fosc1 = m.frequency([e for e in oe if e <= T_STEP], 10)
    if abs(fosc1 / 1e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc1:.4g} Hz before the step, not 1 MHz within 1%")
    narrow = min(pulses(t, d["v(clk)"], vdd / 2, t_wake))
    out["settle_us"] = settle * 1e6
    out["min_pulse_pct"] = 100 * narrow[0] * f1
    out["min_pulse_ns"] = narrow[0] * 1e9
    out["min_pulse_at_us"] = narrow[1] * 1e6
    out["fvco_1mhz_mhz"] = f1 / 1e6
    out["fvco_500khz_mhz"] = fb / 1e6
    out["overshoot_pct"] = over
    return out, narrow[2]


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat"),
                      ["v(xdut.osc)", "v(clk)", "v(wake)", "v(xdut.vctrl)"] +
                      [f"v(trim{i})" for i in range(4)])
    out, _ = figures(d, float(os.environ["SIGNOFF_VDD"]))
    print(f"code = {out['code']}")
    print(f"settle_us = {out['settle_us']:.3f}")
    print(f"min_pulse_pct = {out['min_pulse_pct']:.2f}")
    print(f"min_pulse_ns = {out['min_pulse_ns']:.2f}")
    print(f"min_pulse_at_us = {out['min_pulse_at_us']:.3f}")
    print(f"fvco_1mhz_mhz = {out['fvco_1mhz_mhz']:.4f}")
    print(f"fvco_500khz_mhz = {out['fvco_500khz_mhz']:.4f}")
    print(f"overshoot_pct = {out['overshoot_pct']:.3f}")
    print(f"vctrl_asleep_mv = {out['vctrl_asleep_mv']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"wake_post: {e}", file=sys.stderr)
        sys.exit(1)
