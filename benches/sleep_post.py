"""sleep bench figures: stop_ns (the longer of the two stops) and idd_na asleep."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NODES = ["v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"]


def time_to_rest(t, d, t_fall, t_end, band):
    """Time after t_fall from which every node stays below `band` until t_end."""
    last = t_fall
    idx = [k for k, tk in enumerate(t) if t_fall <= tk <= t_end]
    if not idx or t[idx[-1]] < t_end - 100e-9:
        raise m.MeasureError("the waveform does not cover the sleep window")
    for n in NODES:
        for k in idx:
            if d[n][k] > band:
                last = max(last, t[k + 1] if k + 1 < len(t) else t[k])
    if last >= t[idx[-1]]:
        raise m.MeasureError("a node is still away from its rail at the end of the window")
    return last - t_fall


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sleep.dat"),
                      ["v(wake)", "i(vdd)"] + NODES)
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = d["time"]
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    if len(falls) != 2 or len(rises) != 2:
        raise m.MeasureError(f"{len(rises)} WAKE rises and {len(falls)} falls, 2 and 2 expected")
    # which CLK phase each fall came in
    phases = []
    for tf in falls:
        k = max(i for i, tk in enumerate(t) if tk <= tf)
        phases.append("high" if d["v(clk)"][k] > vdd / 2 else "low")
    if sorted(phases) != ["high", "low"]:
        raise m.MeasureError(f"WAKE fell with CLK {phases}, one in each phase expected")
    stops = []
    for i, tf in enumerate(falls):
        t_end = rises[1] if i == 0 else t[-1]
        stops.append(time_to_rest(t, d, tf, t_end, 0.05 * vdd))
    idd = -m.mean_over(t, d["i(vdd)"], falls[1] + 5e-6, falls[1] + 10e-6)
    for ph, s in zip(phases, stops):
        print(f"stop_clk_{ph}_ns = {s * 1e9:.2f}")
    print(f"stop_ns = {max(stops) * 1e9:.2f}")
    print(f"idd_na = {idd * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"sleep_post: {e}", file=sys.stderr)
        sys.exit(1)
