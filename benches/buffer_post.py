"""buffer bench figures: duty, edges, delay and current at OUT over 10 periods, sleep current."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NPER = 10


def delay(t, vin, vout, level, t0, t1):
    """Mean time from each input crossing of level (either way) in [t0, t1) to the output's next
    crossing the same way (the buffer does not invert)."""
    out = []
    for edge in ("rise", "fall"):
        ins = m.crossings(t, vin, level, edge, t_from=t0, t_to=t1)
        outs = m.crossings(t, vout, level, edge, t_from=t0)
        for a in ins:
            b = next((x for x in outs if x > a), None)
            if b is None:
                raise m.MeasureError(f"an input {edge} at {a:.4g} s has no output {edge} after it")
            out.append(b - a)
    if len(out) < 2:
        raise m.MeasureError("no input edges in the window")
    return sum(out) / len(out)


def figures(d, vdd):
    t, vin, vout, idd = d["time"], d["v(vco)"], d["v(out)"], d["i(vdd)"]
    rises = m.crossings(t, vout, vdd / 2, "rise")
    if len(rises) < NPER + 1:
        raise m.MeasureError(f"only {len(rises)} OUT rises, {NPER + 1} needed")
    t0, t1 = rises[-1 - NPER], rises[-1]
    sel = [k for k, tk in enumerate(t) if tk <= t1 + 1e-12]
    ts = [t[k] for k in sel]
    return {
        "duty_pct": 100 * m.duty(ts, [vout[k] for k in sel], vdd / 2, NPER),
        "duty_in_pct": 100 * m.duty(ts, [vin[k] for k in sel], vdd / 2, NPER),
        "rise_ns": 1e9 * m.edge_time(ts, [vout[k] for k in sel], 0.1 * vdd, 0.9 * vdd, NPER, "rise"),
        "fall_ns": 1e9 * m.edge_time(ts, [vout[k] for k in sel], 0.1 * vdd, 0.9 * vdd, NPER, "fall"),
        "delay_ns": 1e9 * delay(t, vin, vout, vdd / 2, t0 - 5e-9, t1 - 5e-9),
        "idd_ua": -1e6 * m.mean_over(t, idd, t0, t1),
        "idd_sleep_na": -1e9 * m.mean_over(t, idd, 1e-6, 2e-6),
    }


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "buffer.dat"),
                      ["v(vco)", "v(out)", "i(vdd)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for k, v in figures(d, vdd).items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, ValueError) as e:
        print(f"buffer_post: {e}", file=sys.stderr)
        sys.exit(1)
