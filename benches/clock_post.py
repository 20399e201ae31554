"""clock bench figures: ratio, duty_pct, idd_ua, edge_ns over the last 10 canary cycles."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NCYC = 10


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clock.dat"),
                      ["v(xdut.osc)", "v(clk)", "i(vdd)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, osc, clk = d["time"], d["v(xdut.osc)"], d["v(clk)"]
    oe = m.crossings(t, osc, vdd / 2, "rise")
    ce = m.crossings(t, clk, vdd / 2, "rise")
    fosc = m.frequency(oe, NCYC)
    if abs(fosc / 1e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc:.4g} Hz, not 1 MHz within 1%")
    ratio, t0, t1 = m.mean_ratio(oe, ce, NCYC)
    # duty over the CLK periods inside the measured canary cycles
    sel = [(tk, vk) for tk, vk in zip(t, clk) if t0 <= tk <= t1]
    duty = m.duty([p[0] for p in sel], [p[1] for p in sel], vdd / 2, 20)
    idd = -m.mean_over(t, d["i(vdd)"], t0, t1)
    edge = m.edge_time(t, clk, 0.1 * vdd, 0.9 * vdd, NCYC, "rise")
    print(f"fosc_mhz = {fosc / 1e6:.5f}")
    print(f"ratio = {ratio:.5f}")
    print(f"duty_pct = {duty * 100:.3f}")
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"edge_ns = {edge * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"clock_post: {e}", file=sys.stderr)
        sys.exit(1)
