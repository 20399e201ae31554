#!/usr/bin/env python3
"""mismatch: block runs of one mismatch sample, the balance model, and the sample's own trim.

The block decks (benches/blocks.py) take each device's draw in the generator's order; the vco
deck finds f(V_CTRL) near 7.5 MHz, the boost deck the charge of one 1 MHz canary cycle per code
at two V, I_UP, and the discharge cell's charge per cycle. The model solves the balance for
every code. The same decks with mismatch off give the nominal code, at which the
untrimmed ratio of every sample is taken.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocks as bl  # noqa: E402
import measure as m  # noqa: E402
from blocks import gm  # noqa: E402

F_OSC = bl.F_OSC
LOW, HIGH = 6.75, 8.25
SPAN_MARGIN = 0.015     # how far beyond the measured points a chosen code's V_CTRL may lie


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    inc = bl.includes(os.environ["SIGNOFF_NETLIST"])
    with open(header) as fh:
        nominal = bl.nominal_header(fh.read())
    b, q_up, dn_vco = bl.measure_blocks(header, inc, vdd, wd, "sample")
    if nominal is None:
        bn = b
    else:
        hn = os.path.join(wd, "header_nominal.spice")
        with open(hn, "w") as fh:
            fh.write(nominal)
        bn = bl.measure_blocks(hn, inc, vdd, wd, "nominal")[0]
    ratios, code, clamped = gm.trim(b, F_OSC)
    code_nom = gm.trim(bn, F_OSC)[1]
    v = gm.V_CTRL(b, code, F_OSC)
    v_un = gm.V_CTRL(b, code_nom, F_OSC)
    far = max(bl.outside(b, v), bl.outside(b, v_un))
    if far > SPAN_MARGIN:
        raise bl.BenchError(f"V_CTRL {v:.4f} / {v_un:.4f} V lies {far * 1e3:.1f} mV outside "
                            f"the measured points {gm.span(b)}")
    sup, dn = bl.checks(b, q_up, dn_vco)
    r = ratios[code]
    for c in sorted(ratios):
        print(f"ratio_code{c} = {ratios[c]:.5f}")
    print(f"held = {int(LOW <= r <= HIGH)}")
    print(f"ratio_trimmed = {r:.5f}")
    print(f"ratio_untrimmed = {ratios[code_nom]:.5f}")
    print(f"code = {code}")
    print(f"clamped = {clamped}")
    print(f"code_untrimmed = {code_nom}")
    print(f"vctrl_v = {v:.5f}")
    print(f"superpos_pct = {sup:.3f}")
    print(f"dn_check_pct = {dn:.3f}")
    print(f"span_mv = {far * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, m.MeasureError, gm.ModelError, KeyError, OSError) as e:
        print(f"mismatch: {e}", file=sys.stderr)
        sys.exit(1)
