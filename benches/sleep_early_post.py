"""sleep_early bench figures: the code in force, stop_us after the early WAKE fall (5 us after a
wake from a fresh sleep), and the current of every pin asleep over the last 10 us (idd_na ...
total_na, as the sleep bench)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
from sleep_post import NODES, PINS, T_TRIM, TRIMS, pin_currents, time_to_rest, trimmed_code  # noqa: E402


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sleep_early.dat"),
                      ["v(wake)"] + NODES + TRIMS + [vec for _, vec, _ in PINS])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = d["time"]
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    if len(falls) != 2 or len(rises) != 2:
        raise m.MeasureError(f"{len(rises)} WAKE rises and {len(falls)} falls, 2 and 2 expected")
    if falls[0] < T_TRIM:
        raise m.MeasureError(f"WAKE fell at {falls[0]:.3g} s, before the tester's last step")
    if not falls[0] < rises[1] < falls[1]:
        raise m.MeasureError("the second wake does not come between the two falls")
    code = trimmed_code(t, d, vdd, T_TRIM)
    # the fresh sleep: every node at rest before the second wake
    time_to_rest(t, d, falls[0], rises[1], 0.05 * vdd)
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=rises[1])
    if any(e < falls[1] for e in ce):
        raise m.MeasureError("CLK had an edge before WAKE fell: not the early case")
    stop = time_to_rest(t, d, falls[1], t[-1], 0.05 * vdd)
    pins = pin_currents(t, d, t[-1] - 10e-6, t[-1])
    print(f"code = {code}")
    print(f"stop_us = {stop * 1e6:.3f}")
    print(f"clk_pulses = {len(ce)}")
    for name, value in pins.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"sleep_early_post: {e}", file=sys.stderr)
        sys.exit(1)
