"""canary bench figures: frequency, duty and current at 1 MHz and 100 kHz, start, stop, sleep."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NPER = 10


def window(t, ys, t0, t1):
    """The samples of t and of each series in ys with t0 <= t <= t1."""
    idx = [k for k, tk in enumerate(t) if t0 <= tk <= t1]
    return [t[k] for k in idx], [[y[k] for k in idx] for y in ys]


def steady(t, osc, idd, vdd, t_to, nper=NPER):
    """Frequency, duty and mean supply current over the last nper whole OSC periods before t_to.

    Returns (f, duty, idd, high) with high the mean high time."""
    rises = m.crossings(t, osc, vdd / 2, "rise", t_to=t_to)
    if len(rises) < nper + 1:
        raise m.MeasureError(f"only {len(rises)} OSC rises before {t_to:.4g} s, {nper + 1} needed")
    t0, t1 = rises[-1 - nper], rises[-1]
    f = nper / (t1 - t0)
    # a margin of 0.4 period holds the edges at t0 and t1 and no other rise
    tw, (ow,) = window(t, [osc], t0 - 0.4 / f, t1 + 0.4 / f)
    d = m.duty(tw, ow, vdd / 2, nper)
    i = -m.mean_over(t, idd, t0, t1)
    return f, d, i, d / f


def check_freq(f, target):
    if abs(f / target - 1) > 0.01:
        raise m.MeasureError(f"canary at {f:.5g} Hz, not {target:.4g} Hz within 1%")


def wake_start(t, osc, vdd, t_wake, t_to):
    """After a WAKE rise at t_wake: (delay to the first OSC rise, first period, first high time).

    The first two OSC rises and the fall between them must come before t_to."""
    rises = m.crossings(t, osc, vdd / 2, "rise", t_from=t_wake, t_to=t_to)
    falls = m.crossings(t, osc, vdd / 2, "fall", t_from=t_wake, t_to=t_to)
    if len(rises) < 2:
        raise m.MeasureError(f"only {len(rises)} OSC rises after the wake at {t_wake:.4g} s")
    f1 = next((x for x in falls if x > rises[0]), None)
    if f1 is None or f1 > rises[1]:
        raise m.MeasureError("the first OSC pulse after a wake has no fall before the next rise")
    return rises[0] - t_wake, rises[1] - rises[0], f1 - rises[0]


def rest_time(t, v, t_fall, t_end, band):
    """Time after t_fall from which v stays at or below band until t_end."""
    idx = [k for k, tk in enumerate(t) if t_fall <= tk <= t_end]
    if not idx or t[idx[-1]] < t_end - 100e-9:
        raise m.MeasureError("the waveform does not cover the sleep window")
    last = t_fall
    for k in idx:
        if v[k] > band:
            last = max(last, t[k + 1] if k + 1 < len(t) else t[k])
    if last >= t[idx[-1]]:
        raise m.MeasureError("OSC is still away from ground at the end of the sleep window")
    return last - t_fall


def figures_1m(d, vdd):
    t, wake, osc, idd = d["time"], d["v(wake)"], d["v(osc)"], d["i(vdd)"]
    wr = m.crossings(t, wake, vdd / 2, "rise")
    wf = m.crossings(t, wake, vdd / 2, "fall")
    if len(wr) != 2 or len(wf) != 2 or not wr[0] < wf[0] < wr[1] < wf[1]:
        raise m.MeasureError(f"{len(wr)} WAKE rises and {len(wf)} falls, 2 and 2 alternating expected")
    f, duty, i, high = steady(t, osc, idd, vdd, wf[0])
    check_freq(f, 1e6)
    starts = [wake_start(t, osc, vdd, wr[0], wf[0]), wake_start(t, osc, vdd, wr[1], wf[1])]
    phases, stops = [], []
    for k, tf in enumerate(wf):
        phases.append("high" if m.value_at(t, osc, tf) > vdd / 2 else "low")
        t_end = wr[1] if k == 0 else t[-1]
        stops.append(rest_time(t, osc, tf, t_end, 0.05 * vdd))
    if sorted(phases) != ["high", "low"]:
        raise m.MeasureError(f"WAKE fell with OSC {phases}, one in each phase expected")
    kh = phases.index("high")
    r0 = m.crossings(t, osc, vdd / 2, "rise", t_to=wf[kh])[-1]
    fl = m.crossings(t, osc, vdd / 2, "fall", t_from=wf[kh])
    if not fl:
        raise m.MeasureError("the high pulse that WAKE fell in never ends")
    out = {
        "f_1m_hz": f,
        "duty_1m_pct": 100 * duty,
        "idd_1m_ua": 1e6 * i,
        "start_ns": 1e9 * max(s[0] for s in starts),
        "first_period_pct": 100 * f * min(s[1] for s in starts),
        "first_high_pct": 100 * min(s[2] for s in starts) / high,
        "stop_osc_high_ns": 1e9 * stops[kh],
        "stop_osc_low_ns": 1e9 * stops[1 - kh],
        "stop_ns": 1e9 * max(stops),
        "last_high_pct": 100 * (fl[0] - r0) / high,
        "idd_sleep_na": -1e9 * m.mean_over(t, idd, wf[1] + 2e-6, t[-1]),
    }
    return out


def figures_100k(d, vdd):
    t, osc, idd = d["time"], d["v(osc)"], d["i(vdd)"]
    f, duty, i, _ = steady(t, osc, idd, vdd, t[-1])
    check_freq(f, 1e5)
    return {"f_100k_hz": f, "duty_100k_pct": 100 * duty, "idd_100k_ua": 1e6 * i}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["v(wake)", "v(osc)", "i(vdd)"]
    out = figures_1m(m.read_wrdata(os.path.join(run, "canary_1m.dat"), names), vdd)
    out.update(figures_100k(m.read_wrdata(os.path.join(run, "canary_100k.dat"), names), vdd))
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, ValueError) as e:
        print(f"canary_post: {e}", file=sys.stderr)
        sys.exit(1)
