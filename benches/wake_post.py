"""wake bench figures: settle_us after the wake edge, overshoot_pct after the canary step."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

T_STEP = 61e-6


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat"),
                      ["v(xdut.osc)", "v(clk)", "v(wake)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = d["time"]
    wake = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    if len(wake) != 1:
        raise m.MeasureError(f"{len(wake)} WAKE rising edges, one expected")
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
    per = m.fvco_per_cycle(oe, ce)
    before = [c for c in per if c[1] <= T_STEP]
    settle, f1 = m.settle_time(before, wake[0], 0.10, 5)
    over, fa, fb = m.overshoot_pct(per, T_STEP, 5)
    fosc2 = m.frequency([e for e in oe if e > T_STEP], 10)
    if abs(fosc2 / 0.5e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc2:.4g} Hz after the step, not 500 kHz within 1%")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"fvco_1mhz_mhz = {f1 / 1e6:.4f}")
    print(f"fvco_500khz_mhz = {fb / 1e6:.4f}")
    print(f"overshoot_pct = {over:.3f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"wake_post: {e}", file=sys.stderr)
        sys.exit(1)
