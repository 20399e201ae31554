#!/usr/bin/env python3
"""Plot VCTRL and fVCO (averaged over each canary cycle) after wake, from the clock bench's
waveform file. Usage: plot_wake.py CLOCK_DAT OUT_PNG [TITLE]"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as m  # noqa: E402


def main(src, out, title, t_wake=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = m.read_wrdata(src, ["v(xdut.osc)", "v(clk)", "v(xdut.vctrl)"])
    t = d["time"]
    vdd = max(d["v(xdut.osc)"])
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
    per = m.fvco_per_cycle(oe, ce)
    fig, ax1 = plt.subplots(figsize=(6, 4), dpi=100)
    ax1.plot([x * 1e6 for x in t], d["v(xdut.vctrl)"], color="tab:blue", lw=0.8)
    ax1.set_xlabel("time (us)")
    ax1.set_ylabel("VCTRL (V)", color="tab:blue")
    ax2 = ax1.twinx()
    ax2.step([b * 1e6 for a, b, f in per], [f / 1e6 for a, b, f in per], where="pre",
             color="tab:red", lw=1)
    ax2.set_ylabel("fVCO per canary cycle (MHz)", color="tab:red")
    if len(per) < 10:
        raise m.MeasureError(f"only {len(per)} canary cycles with CLK edges, 10 needed")
    final = sum(f for _, _, f in per[-10:]) / 10 / 1e6
    for y in (0.9 * final, 1.1 * final):
        ax2.axhline(y, color="tab:red", ls=":", lw=0.8)
    ax2.text(t[-1] * 1e6, 0.9 * final, "final fVCO +-10% ", color="tab:red", fontsize=8,
             ha="right", va="top")
    if t_wake is not None:
        ax1.axvline(t_wake * 1e6, color="k", ls="--", lw=0.8)
        ax1.text(t_wake * 1e6, 0.5 * max(d["v(xdut.vctrl)"]), " WAKE", fontsize=8)
    ax1.set_title(title, fontsize=8, wrap=True)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    fig.savefig(out)
    r, _, _ = m.mean_ratio(oe, ce, 10)
    print(f"fVCO/fOSC over the last 10 canary cycles: {r:.4f}; plot: {out}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1], sys.argv[2],
             sys.argv[3] if len(sys.argv) > 3 else "gyrotrack at tt, code 5, 1 MHz canary: clock bench, extracted core (tools/plot_wake.py)")
    except m.MeasureError as e:
        raise SystemExit(f"plot_wake: {e}")
