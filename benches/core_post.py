"""core bench figures: ratio fVCO/fOSC over the last 10 OSC cycles, VCTRL, and the VDD current of the core with its buffer into 150 fF."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

NCYC = 10


def main():
    d = m.read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "core.dat"),
                      ["v(osc)", "v(vco)", "v(vctrl)", "i(vdd)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = d["time"]
    oe = m.crossings(t, d["v(osc)"], vdd / 2, "rise")
    ve = m.crossings(t, d["v(vco)"], vdd / 2, "rise")
    fosc = m.frequency(oe, NCYC)
    if abs(fosc / 1e6 - 1) > 0.001:
        raise m.MeasureError(f"OSC at {fosc:.6g} Hz, not 1 MHz")
    ratio, t0, t1 = m.mean_ratio(oe, ve, NCYC)
    print(f"ratio = {ratio:.5f}")
    print(f"vctrl_v = {m.mean_over(t, d['v(vctrl)'], t0, t1):.5f}")
    print(f"idd_ua = {-m.mean_over(t, d['i(vdd)'], t0, t1) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        print(f"core_post: {e}", file=sys.stderr)
        sys.exit(1)
