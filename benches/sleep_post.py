"""sleep bench figures: the code in force, stop_ns (the longer of the two stops) and the current
of every pin asleep (idd_na, iref_na, iupref_na, wake_na, test_na, trim0_na..trim3_na, total_na),
drawn by the IP positive, over 5..10 us after the second fall."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NODES = ["v(clk)", "v(xdut.vco)", "v(xdut.osc)", "v(xdut.vctrl)"]
TRIMS = [f"v(trim{i})" for i in range(4)]
# each pin's current as the bench reads it, and its sign for a current drawn by the IP: the
# supply and the input sources give out what the IP draws (negative), the reference meters sit
# in series with the pin, source to pin (positive)
PINS = [("idd_na", "i(vdd)", -1), ("iref_na", "i(vpiref)", 1), ("iupref_na", "i(vpiup)", 1),
        ("wake_na", "i(vwk)", -1), ("test_na", "i(vtst)", -1)] + \
       [(f"trim{i}_na", f"i(vt{i})", -1) for i in range(4)]
T_ASLEEP = (5e-6, 10e-6)
T_TRIM = 46e-6          # the tester's second step lands just after 45 us; its code holds from here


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


def trimmed_code(t, d, vdd, t_from):
    """The code on the TRIM pins from t_from to the end; MeasureError if it changes there."""
    segs = [s for s in m.code_segments(t, [d[p] for p in TRIMS], vdd) if s[2] >= t_from]
    if len(segs) != 1:
        raise m.MeasureError(f"the code changes {len(segs) - 1} times after {t_from:.3g} s")
    return segs[0][0]


def mean_on_points(t, y, t0, t1):
    """Mean of y from the simulator's first point at or after t0 to its last at or before t1, by
    the trapezoid rule on those points alone: after a stop the trapezoidal solver leaves a source
    current that flips sign at every step (about 0.1 mA at 2 ns), whose steps cancel in pairs
    between its own points but not across a window end taken inside a step (up to 4 nA)."""
    if t[0] > t0 or t[-1] < t1:
        raise m.MeasureError(f"the waveform does not cover {t0:.3g}..{t1:.3g} s")
    ks = [k for k, tk in enumerate(t) if t0 <= tk <= t1]
    if len(ks) < 2 or t[ks[-1]] - t[ks[0]] < 0.5 * (t1 - t0):
        raise m.MeasureError(f"too few points in {t0:.3g}..{t1:.3g} s")
    a, b = ks[0], ks[-1]
    area = sum((t[k + 1] - t[k]) * (y[k] + y[k + 1]) / 2 for k in range(a, b))
    return area / (t[b] - t[a])


def pin_currents(t, d, t0, t1):
    """Mean current of every pin over t0..t1 in nA, drawn by the IP positive, and their total."""
    out = {name: sign * 1e9 * mean_on_points(t, d[vec], t0, t1) for name, vec, sign in PINS}
    out["total_na"] = sum(out[name] for name, _, _ in PINS)
    return out


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sleep.dat"),
                      ["v(wake)"] + NODES + TRIMS + [vec for _, vec, _ in PINS])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = d["time"]
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    if len(falls) != 2 or len(rises) != 2:
        raise m.MeasureError(f"{len(rises)} WAKE rises and {len(falls)} falls, 2 and 2 expected")
    if falls[0] < T_TRIM:
        raise m.MeasureError(f"WAKE fell at {falls[0]:.3g} s, before the tester's last step")
    code = trimmed_code(t, d, vdd, T_TRIM)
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
    pins = pin_currents(t, d, falls[1] + T_ASLEEP[0], falls[1] + T_ASLEEP[1])
    print(f"code = {code}")
    for ph, s in zip(phases, stops):
        print(f"stop_clk_{ph}_ns = {s * 1e9:.2f}")
    print(f"stop_ns = {max(stops) * 1e9:.2f}")
    for name, value in pins.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"sleep_post: {e}", file=sys.stderr)
        sys.exit(1)
