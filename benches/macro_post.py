"""macro bench: the drawn whole IP's ratio at the corner's code, settled and at 1 MHz."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NCYC = 10
VECTORS = ["v(xdut.osc)", "v(clk)"]


def figures(d, vdd):
    t = d["time"]
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
    fosc = m.frequency(oe, NCYC)
    if abs(fosc / 1e6 - 1) > 0.01:
        raise m.MeasureError(f"canary at {fosc:.5g} Hz, not 1 MHz within 1%")
    ratio, drift, _, _ = m.settled_ratio(oe, ce, NCYC)
    return [("ratio", f"{ratio:.5f}"),
            ("drift_pct", f"{drift:.3f}"),
            ("fosc_mhz", f"{fosc / 1e6:.5f}")]


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro.dat"), VECTORS)
    for name, value in figures(d, float(os.environ["SIGNOFF_VDD"])):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, ValueError) as e:
        print(f"macro_post: {e}", file=sys.stderr)
        sys.exit(1)
