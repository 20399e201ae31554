#!/usr/bin/env python3
"""mismatch: one mismatch sample of the drawn core, the balance model, and the sample's own trim.

A sample is the drawn core's capacitance on the schematic blocks with their device mismatch:
every capacitor of the extracted gt_core that signoff hands over is placed on the schematic
boost, discharge and VCO (blocks.back_annotate, as in the model bench), whose devices take each
draw in the generator's order (benches/blocks.py). The vco deck finds f(V_CTRL) near 7.5 MHz, the
boost deck the charge of one 1 MHz canary cycle of every code at two V, I_UP, and the discharge
cell's charge per cycle. Every code is measured because the drawn core's bits do not add up (an
off bit's floating plate couples to the bits that are on). The model solves the balance for
every code. The same decks with mismatch off give the nominal code, at which the untrimmed ratio
of every sample is taken.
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


def figures(b, bn, q_up, dn_vco):
    """The sample's printed figures, in order: its blocks b, the nominal blocks bn, and the
    sample's raw boost charges and VCO-clocked discharge points."""
    ratios, code, clamped = gm.trim(b, F_OSC)
    code_nom = gm.trim(bn, F_OSC)[1]
    v = gm.V_CTRL(b, code, F_OSC)
    v_un = gm.V_CTRL(b, code_nom, F_OSC)
    far = max(bl.outside(b, v), bl.outside(b, v_un))
    if far > SPAN_MARGIN:
        raise bl.BenchError(f"V_CTRL {v:.4f} / {v_un:.4f} V lies {far * 1e3:.1f} mV outside "
                            f"the measured points {gm.span(b)}")
    r = ratios[code]
    out = [(f"ratio_code{c}", f"{ratios[c]:.5f}") for c in sorted(ratios)]
    out += [("held", f"{int(LOW <= r <= HIGH)}"),
            ("ratio_trimmed", f"{r:.5f}"),
            ("ratio_untrimmed", f"{ratios[code_nom]:.5f}"),
            ("code", f"{code}"),
            ("clamped", f"{clamped}"),
            ("code_untrimmed", f"{code_nom}"),
            ("vctrl_v", f"{v:.5f}"),
            ("superpos_pct", f"{bl.bit_sum_pct(q_up):.3f}"),
            ("dn_check_pct", f"{bl.dn_check_pct(b, dn_vco):.3f}"),
            ("span_mv", f"{far * 1e3:.2f}")]
    up, down = room_pct(ratios)
    out += [("room_up_pct", f"{up:.3f}"), ("room_down_pct", f"{down:.3f}")]
    return out


def room_pct(ratios):
    """The trim's room: how far (%) every code's ratio may still rise before code 0 lies above
    the window, and fall before code 15 lies below it; negative when an end code is already out."""
    if 0 not in ratios or 15 not in ratios:
        raise bl.BenchError(f"the end codes are not both measured: {sorted(ratios)}")
    return 100 * (HIGH / ratios[0] - 1), 100 * (1 - LOW / ratios[15])


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(header) as fh:
        nominal = bl.nominal_header(fh.read())
    drawn, wires, tally = bl.annotate(netlist, wd)
    inc = bl.includes(netlist, (drawn,) if drawn else ())
    b, r = bl.measure_blocks(header, inc, vdd, wd, "sample", wires)
    if nominal is None:
        bn = b
    else:
        hn = os.path.join(wd, "header_nominal.spice")
        with open(hn, "w") as fh:
            fh.write(nominal)
        bn = bl.measure_blocks(hn, inc, vdd, wd, "nominal", wires)[0]
    for name, value in figures(b, bn, r["q_up"], r["dn_vco"]):
        print(f"{name} = {value}")
    if wires:
        print(f"wires_ff = {(tally['placed'] + tally['top']) * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, m.MeasureError, gm.ModelError, KeyError, OSError) as e:
        print(f"mismatch: {e}", file=sys.stderr)
        sys.exit(1)
