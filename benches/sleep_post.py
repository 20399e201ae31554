"""sleep bench figures.

From sleep.dat (the trimmed part): code, the code in force after the tester's last step;
stop_clk_high_ns, stop_clk_low_ns and stop_ns (the longer), from each WAKE fall from the running
clock until CLK, the VCO output, OSC and VCTRL rest at ground; the current of every pin asleep
(idd_na, iref_na, iupref_na, wake_na, test_na, trim0_na..trim3_na, total_na), drawn by the IP
positive, over 5..10 us after the second fall; early_stop_us, the same stop after WAKE falls 1 us
after a wake from that fresh sleep, before the VCO's first edge.
From powerup.dat (VDD from 0 with WAKE high, same code): powerup_settle_us, from VDD reaching 90%
until fVCO of each canary cycle stays within 10% of its final value (the mean of the last 5
cycles); powerup_runt_pct, the narrowest CLK pulse from the first CLK edge after that point, as a
share of the settled period.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
from wake_post import pulses  # noqa: E402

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
T_EARLY = 1e-6          # the early fall, after the third wake
COLD_MV = 5.0           # VCTRL at a wake above this: not a cold start
NFINAL = 5
SETTLED = 0.01          # the 5 cycles before the final 5 within this of the final value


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


def canary_1mhz(edges, where):
    """The canary over its last 10 periods in `edges`; MeasureError unless 1 MHz within 1%."""
    f = m.frequency(edges, 10)
    if abs(f / 1e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {f:.4g} Hz {where}, not 1 MHz within 1%")
    return f


def sleep_figures(d, vdd):
    """Figures of the wake, the two falls from the running clock, the sleep and the early fall."""
    t = d["time"]
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    if len(rises) != 3 or len(falls) != 3 or \
            not rises[0] < falls[0] < rises[1] < falls[1] < rises[2] < falls[2]:
        raise m.MeasureError(f"WAKE rises at {rises} and falls at {falls}: three wakes, each "
                             "followed by a fall, expected")
    if falls[0] < T_TRIM:
        raise m.MeasureError(f"WAKE fell at {falls[0]:.3g} s, before the tester's last step")
    if abs(falls[2] - rises[2] - T_EARLY) > 0.05e-6:
        raise m.MeasureError(f"the early fall came {falls[2] - rises[2]:.3g} s after its wake, "
                             f"not {T_EARLY:.3g} s")
    out = {"code": trimmed_code(t, d, vdd, T_TRIM)}
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise")
    canary_1mhz([e for e in oe if e <= falls[0]], "before the first fall")
    # the two falls from the running clock, one in each CLK phase
    phases = []
    for tf in falls[:2]:
        k = max(i for i, tk in enumerate(t) if tk <= tf)
        phases.append("high" if d["v(clk)"][k] > vdd / 2 else "low")
        if len(m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=tf - 1e-6, t_to=tf)) < 2:
            raise m.MeasureError(f"CLK not running in the microsecond before the fall at {tf:.4g} s")
    if sorted(phases) != ["high", "low"]:
        raise m.MeasureError(f"WAKE fell with CLK {phases}, one in each phase expected")
    stops = [time_to_rest(t, d, falls[i], rises[i + 1], 0.05 * vdd) for i in range(2)]
    for ph, stop in zip(phases, stops):
        out[f"stop_clk_{ph}_ns"] = 1e9 * stop
    out["stop_ns"] = 1e9 * max(stops)
    t0, t1 = falls[1] + T_ASLEEP[0], falls[1] + T_ASLEEP[1]
    if t1 > rises[2]:
        raise m.MeasureError("the third wake comes before the sleep current's window ends")
    if falls[1] + stops[1] > t0:
        raise m.MeasureError("a node still moves in the sleep current's window")
    out.update(pin_currents(t, d, t0, t1))
    # the early fall: a cold wake from the fresh sleep, no CLK edge before WAKE falls again
    vctrl_mv = 1e3 * m.value_at(t, d["v(xdut.vctrl)"], rises[2])
    if vctrl_mv > COLD_MV:
        raise m.MeasureError(f"VCTRL at {vctrl_mv:.1f} mV at the third wake: not a cold start")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=rises[2])
    ve = m.crossings(t, d["v(xdut.vco)"], vdd / 2, "rise", t_from=rises[2])
    if any(e < falls[2] for e in ce + ve):
        raise m.MeasureError("the VCO had an edge before the early fall: not the early case")
    out["early_stop_us"] = 1e6 * time_to_rest(t, d, falls[2], t[-1], 0.05 * vdd)
    out["early_clk_pulses"] = len(ce)
    return out


def powerup_figures(d, vdd, code):
    """Figures of the power-up run at `code`."""
    t, v = d["time"], d["v(vdd)"]
    if v[0] > 0.01 * vdd or any(d[n][0] > 0.01 * vdd for n in NODES + ["v(wake)"] + TRIMS):
        raise m.MeasureError("the power-up does not start with VDD and every node at 0 V")
    if abs(v[-1] / vdd - 1) > 0.01:
        raise m.MeasureError(f"VDD ends at {v[-1]:.4g} V, not {vdd:.4g} V")
    t90 = m.crossings(t, v, 0.9 * vdd, "rise")
    if len(t90) != 1 or m.crossings(t, v, 0.9 * vdd, "fall"):
        raise m.MeasureError("VDD does not cross 90% once, rising")
    t90 = t90[0]
    if any(w < 0.9 * vk - 0.01 for w, vk in zip(d["v(wake)"], v)):
        raise m.MeasureError("WAKE does not follow VDD")
    got = trimmed_code(t, d, vdd, t90)
    if got != code:
        raise m.MeasureError(f"code {got} on the TRIM pins after the power-up, {code} trimmed")
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
    canary_1mhz(oe, "at the end of the power-up")
    # fVCO over each canary cycle that ends after the 90% point; a cycle the VCO's edges do not
    # span (no clock yet) counts as out of band
    spanned = {(a, b): f for a, b, f in m.fvco_per_cycle(oe, ce)}
    cycles = [(a, b, spanned.get((a, b))) for a, b in zip(oe, oe[1:]) if b > t90]
    if len(cycles) < 2 * NFINAL + 1 or any(f is None for _, _, f in cycles[-2 * NFINAL:]):
        raise m.MeasureError(f"{len(cycles)} canary cycles after VDD's 90% point, the last "
                             f"{2 * NFINAL} with VCO edges needed")
    final = sum(f for _, _, f in cycles[-NFINAL:]) / NFINAL
    before = sum(f for _, _, f in cycles[-2 * NFINAL:-NFINAL]) / NFINAL
    if abs(before / final - 1) > SETTLED:
        raise m.MeasureError(f"fVCO moves {100 * (before / final - 1):+.2f}% over the last "
                             f"{2 * NFINAL} cycles: the run ends before the loop has settled")
    out_of_band = [b for a, b, f in cycles if f is None or abs(f / final - 1) > 0.10]
    if cycles[0][0] > t90:
        out_of_band.append(cycles[0][0])    # no canary at the 90% point: nothing settled before
    settle = max(out_of_band) - t90 if out_of_band else 0.0
    if settle >= cycles[-NFINAL][0] - t90:
        raise m.MeasureError("fVCO is out of band within the final cycles")
    narrow = min(pulses(t, d["v(clk)"], vdd / 2, t90))
    return {"powerup_settle_us": 1e6 * settle, "powerup_runt_pct": 100 * narrow[0] * final,
            "powerup_runt_ns": 1e9 * narrow[0], "powerup_runt_at_us": 1e6 * narrow[1],
            "powerup_fvco_mhz": final / 1e6}


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(wd, "sleep.dat"),
                      ["v(wake)"] + NODES + TRIMS + [vec for _, vec, _ in PINS])
    out = sleep_figures(d, vdd)
    p = m.read_wrdata(os.path.join(wd, "powerup.dat"), ["v(vdd)", "v(wake)"] + NODES + TRIMS)
    out.update(powerup_figures(p, vdd, out["code"]))
    for name, value in out.items():
        if name in ("code", "early_clk_pulses"):
            print(f"{name} = {value}")
        elif name.endswith("_na"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"sleep_post: {e}", file=sys.stderr)
        sys.exit(1)
