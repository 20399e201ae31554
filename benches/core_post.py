"""core bench figures: ratio fVCO/fOSC over the last 10 OSC cycles, drift_pct, how far it lies from the
10 before (row core_settled holds it within SETTLED_PCT), VCTRL, and the VDD current of the core with
its buffer into 150 fF."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NCYC = 10
SETTLED_PCT = 0.5       # core_settled's bound in signoff/gt_core.toml: last NCYC cycles against the NCYC before
VECTORS = ["v(osc)", "v(vco)", "v(vctrl)", "i(vdd)"]


def figures(d, vdd):
    """[(name, value)] from the core bench's waveform; MeasureError if OSC is not at 1 MHz or there
    are too few cycles. A ratio still moving is printed with its drift, which a row judges, so that
    a slip that leaves the loop far from 7.5 still reads as a ratio."""
    t = d["time"]
    oe = m.crossings(t, d["v(osc)"], vdd / 2, "rise")
    ve = m.crossings(t, d["v(vco)"], vdd / 2, "rise")
    fosc = m.frequency(oe, NCYC)
    if abs(fosc / 1e6 - 1) > 0.001:
        raise m.MeasureError(f"OSC at {fosc:.6g} Hz, not 1 MHz")
    ratio, drift, t0, t1 = m.settled_ratio(oe, ve, NCYC)
    return [("ratio", f"{ratio:.5f}"),
            ("drift_pct", f"{drift:.3f}"),
            ("vctrl_v", f"{m.mean_over(t, d['v(vctrl)'], t0, t1):.5f}"),
            ("idd_ua", f"{-m.mean_over(t, d['i(vdd)'], t0, t1) * 1e6:.4f}")]


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "core.dat"), VECTORS)
    for name, value in figures(d, float(os.environ["SIGNOFF_VDD"])):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, ValueError) as e:
        print(f"core_post: {e}", file=sys.stderr)
        sys.exit(1)
