#!/usr/bin/env python3
"""Plot VCTRL and fVCO (each canary cycle, over its final value) after a cold wake at 1 MHz and at
100 kHz, against canary cycles, from the wake bench's folder (wake.dat: the second wake, until the
canary step; wake_slow.dat). Usage: plot_start.py WAKE_DIR OUT_PNG [TITLE]"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as m  # noqa: E402
import wake_post as wp  # noqa: E402


def start(d, vdd, second):
    """(cycles, VCTRL), (cycle ends, fVCO/final) from the wake edge on; `second`: the second wake,
    up to the canary step."""
    t = d["time"]
    rises = m.crossings(t, d["v(wake)"], vdd / 2, "rise")
    t0 = rises[1] if second else rises[0]
    t1 = wp.T_STEP if second else t[-1]
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise", t_from=t0)
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise", t_from=t0)
    fosc = m.frequency([e for e in oe if e <= t1], 5)
    per = [c for c in m.fvco_per_cycle(oe, ce) if c[1] <= t1]
    final = sum(c[2] for c in per[-4:]) / 4
    k = [i for i, x in enumerate(t) if t0 <= x <= t1]
    return (([(t[i] - t0) * fosc for i in k], [d["v(xdut.vctrl)"][i] for i in k]),
            ([(b - t0) * fosc for a, b, f in per], [f / final for a, b, f in per]), final)


def main(wd, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d1 = m.read_wrdata(os.path.join(wd, "wake.dat"), wp.COLS)
    d2 = m.read_wrdata(os.path.join(wd, "wake_slow.dat"), wp.COLS)
    vdd = max(d1["v(xdut.osc)"])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for d, second, label, col in ((d1, True, "1 MHz", "tab:blue"), (d2, False, "100 kHz", "tab:red")):
        (xv, yv), (xf, yf), final = start(d, vdd, second)
        a1.plot(xv, yv, color=col, lw=0.8, label=f"{label} canary")
        a2.step(xf, yf, where="pre", color=col, lw=1, label=f"{label}: final {final / 1e6:.3g} MHz")
    for y, ls in ((0.9, ":"), (1.1, ":"), (1.2, "--")):
        a2.axhline(y, color="k", ls=ls, lw=0.6)
    a1.set_ylabel("VCTRL (V)")
    a2.set_ylabel("fVCO per canary cycle / final")
    a2.set_xlabel("canary cycles from the wake edge")
    a2.set_xlim(0, 22)
    a1.legend(fontsize=8)
    a2.legend(fontsize=8, loc="lower right")
    a1.set_title(title, fontsize=8, wrap=True)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    print(f"plot: {out}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else
             "cold wake at tt, trimmed code: wake bench, extracted core (tools/plot_start.py)")
    except m.MeasureError as e:
        raise SystemExit(f"plot_start: {e}")
