"""clock bench figures.

ratio: the default code 5 over the 10 canary cycles before the first trim step (clock_tt).
code, ratio_trim: the code the run's tester picked, and its ratio over the 10 cycles before the
fine window. duty_pct, idd_ua, edge_ns, edge_fall_ns: over the whole canary cycles of the fine
window, where a tighter tolerance resolves the CLK edges.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NCYC = 10
T_TRIM = 30e-6          # the first trim step; code 5 until then
T_FINE = 70e-6          # the fine window's start
DEFAULT = 5


def figures(d, vdd):
    t, osc, clk = d["time"], d["v(xdut.osc)"], d["v(clk)"]
    oe = m.crossings(t, osc, vdd / 2, "rise")
    ce = m.crossings(t, clk, vdd / 2, "rise")
    segs = m.code_segments(t, [d[f"v(trim{i})"] for i in range(4)], vdd)
    first, last = segs[0], segs[-1]
    if first[0] != DEFAULT or first[2] < T_TRIM - 1e-6:
        raise m.MeasureError(f"code {first[0]} until {first[2]:.3g} s, not code {DEFAULT} until the trim step")
    if last[1] > T_FINE - 20e-6:
        raise m.MeasureError(f"the last code change at {last[1]:.3g} s leaves under 20 us to settle")
    out = {}
    early = [e for e in oe if e <= min(first[2], T_TRIM)]
    fosc = m.frequency(early, NCYC)
    if abs(fosc / 1e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc:.4g} Hz, not 1 MHz within 1%")
    out["ratio"] = m.mean_ratio(early, ce, NCYC)[0]
    before = [e for e in oe if last[1] <= e <= T_FINE]
    out["code"] = last[0]
    out["ratio_trim"] = m.mean_ratio(before, ce, NCYC)[0]
    fine = [e for e in oe if e >= T_FINE]
    if len(fine) < 3:
        raise m.MeasureError(f"{len(fine)} canary edges in the fine window, 3 needed")
    t0, t1 = fine[0], fine[-1]
    k0 = next(k for k, tk in enumerate(t) if tk >= t0)
    k1 = max(k for k, tk in enumerate(t) if tk <= t1)
    tw, cw = t[k0:k1 + 1], clk[k0:k1 + 1]
    nper = len(m.crossings(tw, cw, vdd / 2, "rise")) - 1
    out["duty_pct"] = 100 * m.duty(tw, cw, vdd / 2, nper)
    out["idd_ua"] = -1e6 * m.mean_over(t, d["i(vdd)"], t0, t1)
    nr = len(m.crossings(tw, cw, 0.9 * vdd, "rise"))
    nf = len(m.crossings(tw, cw, 0.1 * vdd, "fall"))
    out["edge_ns"] = 1e9 * m.edge_time(tw, cw, 0.1 * vdd, 0.9 * vdd, nr, "rise")
    out["edge_fall_ns"] = 1e9 * m.edge_time(tw, cw, 0.1 * vdd, 0.9 * vdd, nf, "fall")
    out["fine_cycles"] = len(fine) - 1
    return out


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clock.dat"),
                      ["v(xdut.osc)", "v(clk)", "i(vdd)"] + [f"v(trim{i})" for i in range(4)])
    out = figures(d, float(os.environ["SIGNOFF_VDD"]))
    for k in ("ratio", "code", "ratio_trim", "duty_pct", "idd_ua", "edge_ns", "edge_fall_ns", "fine_cycles"):
        print(f"{k} = {out[k]:.5g}" if k not in ("code", "fine_cycles") else f"{k} = {out[k]}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"clock_post: {e}", file=sys.stderr)
        sys.exit(1)
