"""wake bench figures, from the three waveforms benches/wake.py writes.

wake.dat, the 1 MHz run: the tester's trim from code 5, the shortest sleep the datasheet allows
(WAKE low T_SLEEP), a cold wake at the trimmed code, then the canary's step from 1 MHz to 500 kHz.
wake_slow.dat: a cold wake at 100 kHz at the same code. glitch.dat: a cold wake at 1 MHz at the
same code, then WAKE glitches in the settled loop.

code: the code in force at the second wake.
settle_us: from the second WAKE edge until fVCO of each canary cycle stays within 10% of its final
value (the mean of the last 5 cycles before the canary step).
min_pulse_pct: the narrowest CLK pulse, high or low, from the first CLK edge after the second wake
until the canary step, as a share of the settled CLK period (1 / that final fVCO).
peak: the largest fVCO of a canary cycle after a cold wake over its final value, the worse of the
1 MHz and the 100 kHz wake (peak_1mhz, peak_100khz).
runt_pct: the narrowest CLK pulse after a cold wake as a share of the settled period, the worse of
1 MHz (min_pulse_pct) and 100 kHz (runt_100khz_pct, from the first edge to the end).
slow_cycles: the 100 kHz wake's settling (10%, final the mean of its last 4 cycles) in canary
cycles.
glitch_peak, glitch_runt_pct: over the windows from each glitch to GLITCH_WINDOW after it, the
largest fVCO of a canary cycle over the settled value (the mean of the 5 cycles before the first
glitch), and the narrowest CLK pulse as a share of the settled period; each glitch's own figures
too.
overshoot_pct: after the canary's step from 1 MHz to 500 kHz.
vctrl_asleep_mv: VCTRL at the second wake (a cold sleep if it is near 0); CLK must be low from
T_STOP after WAKE fell until then.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

T_SLEEP = 2e-6          # WAKE low for the shortest sleep (datasheet)
GLITCHES = (3e-9, 10e-9, 20e-9)   # WAKE low in the settled loop, in this order
GLITCH_WINDOW = 7e-6    # each glitch's figures over this long after it
T_STEP = 82e-6          # canary 1 MHz -> 500 kHz
COLD_MV = 5.0           # VCTRL at the second wake above this: not a cold sleep
T_STOP = 1e-6           # CLK low from this long after WAKE falls (the sleep_stop row's bound)
WIDTH_TOL = 0.1         # a glitch's width at VDD/2 against its nominal
COLS = ["v(xdut.osc)", "v(clk)", "v(wake)", "v(xdut.vctrl)"]


def pulses(t, v, level, t_from, t_to=None):
    """Widths of the pulses between successive crossings of `level` (either way) after t_from
    (and starting before t_to), each with its start time and the level it sat at."""
    edges = sorted([(x, "rise") for x in m.crossings(t, v, level, "rise", t_from=t_from, t_to=t_to)] +
                   [(x, "fall") for x in m.crossings(t, v, level, "fall", t_from=t_from, t_to=t_to)])
    if len(edges) < 3:
        raise m.MeasureError(f"{len(edges)} CLK edges after {t_from:.4g} s, 3 needed")
    for a, b in zip(edges, edges[1:]):
        if a[1] == b[1]:
            raise m.MeasureError(f"two {a[1]} edges in a row at {a[0]:.6g} and {b[0]:.6g} s")
    return [(b[0] - a[0], a[0], "high" if a[1] == "rise" else "low") for a, b in zip(edges, edges[1:])]


def fast(d, vdd):
    """Figures of the 1 MHz run."""
    t = d["time"]
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1] < T_STEP:
        raise m.MeasureError(f"WAKE rises at {rises} and falls at {falls}: a wake, a sleep and a "
                             "second wake before the canary step expected")
    asleep = rises[1] - falls[0]
    if abs(asleep / T_SLEEP - 1) > WIDTH_TOL:
        raise m.MeasureError(f"asleep {asleep * 1e6:.3f} us, not {T_SLEEP * 1e6:.3f} us")
    t_wake = rises[1]
    late = [e for x in ("rise", "fall") for e in m.crossings(t, d["v(clk)"], vdd / 2, x, t_from=falls[0] + T_STOP)
            if e < t_wake]
    if late or m.value_at(t, d["v(clk)"], t_wake) > vdd / 2:
        raise m.MeasureError(f"CLK not low from {T_STOP * 1e9:.0f} ns after WAKE fell until the second wake")
    segs = m.code_segments(t, [d[f"v(trim{i})"] for i in range(4)], vdd)
    if segs[-1][1] > falls[0]:
        raise m.MeasureError(f"the code changed at {segs[-1][1]:.4g} s, after WAKE fell")
    out = {"code": segs[-1][0]}
    out["vctrl_asleep_mv"] = 1e3 * m.value_at(t, d["v(xdut.vctrl)"], t_wake)
    if out["vctrl_asleep_mv"] > COLD_MV:
        raise m.MeasureError(f"VCTRL at {out['vctrl_asleep_mv']:.1f} mV at the second wake: not a cold sleep")
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise", t_from=t_wake)
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=t_wake)
    per = m.fvco_per_cycle(oe, ce)
    start = [c for c in per if c[1] <= T_STEP]
    settle, f1 = m.settle_time(start, t_wake, 0.10, 5)
    fosc1 = m.frequency([e for e in oe if e <= T_STEP], 10)
    if abs(fosc1 / 1e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc1:.4g} Hz before the step, not 1 MHz within 1%")
    fosc2 = m.frequency([e for e in oe if e > T_STEP], 10)
    if abs(fosc2 / 0.5e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc2:.4g} Hz after the step, not 500 kHz within 1%")
    narrow = min(pulses(t, d["v(clk)"], vdd / 2, t_wake, T_STEP))
    out["settle_us"] = settle * 1e6
    out["peak_1mhz"] = max(c[2] for c in start) / f1
    out["min_pulse_pct"] = 100 * narrow[0] * f1
    out["min_pulse_at_us"] = narrow[1] * 1e6
    out["fvco_1mhz_mhz"] = f1 / 1e6
    over, fa, fb = m.overshoot_pct(per, T_STEP, 5)
    out["fvco_500khz_mhz"] = fb / 1e6
    out["overshoot_pct"] = over
    return out


def glitch(d, vdd):
    """Figures of the glitch run."""
    t = d["time"]
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    falls = m.crossings(t, d["v(wake)"], vdd / 2, "fall")
    if len(rises) != 1 + len(GLITCHES) or len(falls) != len(GLITCHES) or not rises[0] < falls[0]:
        raise m.MeasureError(f"WAKE rises {len(rises)} and falls {len(falls)} times in the glitch run: "
                             f"a wake and {len(GLITCHES)} glitches expected")
    glitches = list(zip(falls, rises[1:]))
    for (a, b), w in zip(glitches, GLITCHES):
        if abs((b - a) / w - 1) > WIDTH_TOL:
            raise m.MeasureError(f"glitch at {a * 1e6:.3f} us: {(b - a) * 1e9:.2f} ns, not {w * 1e9:.0f} ns")
        if m.value_at(t, d["v(clk)"], a) > vdd / 2:
            raise m.MeasureError(f"glitch at {a * 1e6:.3f} us: CLK high, not in its low phase")
    if glitches[-1][1] + GLITCH_WINDOW > t[-1]:
        raise m.MeasureError("the run ends inside the last glitch's window")
    segs = m.code_segments(t, [d[f"v(trim{i})"] for i in range(4)], vdd)
    if len(segs) != 1:
        raise m.MeasureError(f"the code changed in the glitch run: {segs}")
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise", t_from=rises[0])
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=rises[0])
    per = m.fvco_per_cycle(oe, ce)
    before = [c[2] for c in per if c[1] <= glitches[0][0]][-5:]
    if len(before) < 5:
        raise m.MeasureError("under 5 canary cycles before the first glitch")
    f0 = sum(before) / 5
    out = {"glitch_code": segs[0][0], "fvco_glitch_ref_mhz": f0 / 1e6}
    for (a, b), w in zip(glitches, GLITCHES):
        cyc = [c for c in per if c[1] > a and c[0] < a + GLITCH_WINDOW]
        if not cyc:
            raise m.MeasureError(f"no canary cycle after the glitch at {a * 1e6:.3f} us")
        name = f"glitch{w * 1e9:.0f}"
        out[f"{name}_peak"] = max(c[2] for c in cyc) / f0
        out[f"{name}_runt_pct"] = 100 * min(pulses(t, d["v(clk)"], vdd / 2, a - 0.2e-6, a + GLITCH_WINDOW))[0] * f0
    out["glitch_peak"] = max(out[f"glitch{w * 1e9:.0f}_peak"] for w in GLITCHES)
    out["glitch_runt_pct"] = min(out[f"glitch{w * 1e9:.0f}_runt_pct"] for w in GLITCHES)
    return out


def slow(d, vdd):
    """Figures of the 100 kHz cold wake."""
    t = d["time"]
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    if len(rises) != 1 or m.crossings(t, d["v(wake)"], vdd / 2, "fall"):
        raise m.MeasureError("the 100 kHz run: one WAKE rise and no fall expected")
    t_wake = rises[0]
    if 1e3 * m.value_at(t, d["v(xdut.vctrl)"], t_wake) > COLD_MV:
        raise m.MeasureError("the 100 kHz run does not start cold")
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise", t_from=t_wake)
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=t_wake)
    fosc = m.frequency(oe, 10)
    if abs(fosc / 1e5 - 1) > 0.01:
        raise m.MeasureError(f"the 100 kHz run: canary at {fosc:.4g} Hz, not 100 kHz within 1%")
    per = m.fvco_per_cycle(oe, ce)
    settle, f = m.settle_time(per, t_wake, 0.10, 4)
    return {"slow_cycles": settle * fosc, "peak_100khz": max(c[2] for c in per) / f,
            "runt_100khz_pct": 100 * min(pulses(t, d["v(clk)"], vdd / 2, t_wake))[0] * f,
            "fvco_100khz_mhz": f / 1e6}


def figures(d1, d2, d3, vdd):
    out = fast(d1, vdd)
    out.update(slow(d2, vdd))
    out.update(glitch(d3, vdd))
    if out["glitch_code"] != out["code"]:
        raise m.MeasureError(f"the glitch run at code {out['glitch_code']}, the trim picked {out['code']}")
    out["peak"] = max(out["peak_1mhz"], out["peak_100khz"])
    out["runt_pct"] = min(out["min_pulse_pct"], out["runt_100khz_pct"])
    return out


ORDER = ["code", "settle_us", "min_pulse_pct", "min_pulse_at_us", "peak", "peak_1mhz", "peak_100khz",
         "runt_pct", "runt_100khz_pct", "slow_cycles", "glitch_peak", "glitch_runt_pct"] + \
        [f"glitch{w * 1e9:.0f}_{k}" for w in GLITCHES for k in ("peak", "runt_pct")] + \
        ["fvco_1mhz_mhz", "fvco_100khz_mhz", "fvco_500khz_mhz", "fvco_glitch_ref_mhz", "overshoot_pct",
         "vctrl_asleep_mv"]


def report(out):
    return [f"{k} = {out[k]}" if k == "code" else f"{k} = {out[k]:.4f}" for k in ORDER]


def main(wd=None):
    wd = wd or os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    d1 = m.read_wrdata(os.path.join(wd, "wake.dat"), COLS + [f"v(trim{i})" for i in range(4)])
    d2 = m.read_wrdata(os.path.join(wd, "wake_slow.dat"), COLS)
    d3 = m.read_wrdata(os.path.join(wd, "glitch.dat"), COLS + [f"v(trim{i})" for i in range(4)])
    for line in report(figures(d1, d2, d3, vdd)):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"wake_post: {e}", file=sys.stderr)
        sys.exit(1)
