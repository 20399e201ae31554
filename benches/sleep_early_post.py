"""sleep_early bench figures: stop_us after the early WAKE fall, and idd_na asleep after it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
from sleep_post import NODES, time_to_rest  # noqa: E402


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sleep_early.dat"),
                      ["v(wake)", "i(vdd)"] + NODES)
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = d["time"]
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    if len(falls) != 1:
        raise m.MeasureError(f"{len(falls)} WAKE falls, 1 expected")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
    if any(e < falls[0] for e in ce):
        raise m.MeasureError("CLK had an edge before WAKE fell: not the early case")
    stop = time_to_rest(t, d, falls[0], t[-1], 0.05 * vdd)
    idd = -m.mean_over(t, d["i(vdd)"], t[-1] - 10e-6, t[-1])
    print(f"stop_us = {stop * 1e6:.3f}")
    print(f"clk_pulses = {len(ce)}")
    print(f"idd_na = {idd * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"sleep_early_post: {e}", file=sys.stderr)
        sys.exit(1)
