#!/usr/bin/env python3
"""The datasheet's plots, each from simulations this script runs (make plots).

    plots.py [--out doc/plots] [--work build/plots_work] [--jobs 2]
             [--values build/signoff/gyrotrack/spec/values.csv]
             [--only ratio,vco,wake,mismatch,layout]

ratio: fVCO/fOSC of the extracted core (build/extracted/gt_core.spice, copied once into the work
folder) with its buffer into 150 fF, OSC from a source, against the canary frequency at each
corner's trim code (benches/plots/ratio.sp). vco: fVCO against VCTRL of gt_vco's schematic loaded
as in the vco bench (benches/plots/vco_curve.sp). wake: the clock bench at tt through signoff sim.
mismatch: ratio_trimmed and ratio_untrimmed of each sample of a signoff run's mismatch bench.
layout: build/gds/gt_core.gds through tools/plot_layout.py. Captions go to OUT/README.md.
"""
import argparse
import concurrent.futures as cf
import csv
import datetime
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import measure as m  # noqa: E402
from header import CORNERS, header  # noqa: E402

CODES = {"tt": 5, "ss_cold": 13, "ff_hot": 2}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TARGET, BAND = 7.5, 0.10

# five canary frequencies, a quarter decade apart, high to low: each point starts from the
# VCTRL that the points above it predict
FREQS = [10 ** (6 - k / 4) for k in range(5)]
# VCTRL at 1 MHz, the core bench's mean over its last 10 cycles (signoff run signoff/gt_core.toml,
# extracted core, 00:59 UTC): only a start, the loop settles from it
VIC_1MHZ = {"tt": 0.479, "ss_cold": 0.517, "ff_hot": 0.430}
# VCTRL per e-fold of the canary frequency for the second point (make plots: 68 mV a decade at tt)
SLOPE_V = 0.030
WINDOW = 12          # canary cycles a mean is taken over: the per-cycle ratio alternates by up to
                     # 1.7% from cycle to cycle (tt, 1 MHz), and over 6 cycles still wandered by
                     # 1% at ff_hot, 316 kHz, code 2
SETTLE = 4           # cycles before the two windows in the first run of a point
DRIFT_MAX = 0.005    # the last window's mean within 0.5% of the one before it
ATTEMPTS = 3

VCO_POINTS = [1.98, 1.8, 1.5, 1.2, 1.0, 0.8, 0.7, 0.6, 0.55, 0.5, 0.45, 0.4, 0.35, 0.3, 0.25, 0.2]
VCO_F_MIN = 50e3     # the curve stops where the next point would lie below this
VCO_SKIP, VCO_PERIODS = 2, 8

MM_CORNER = "ss_cold"
MM_NAMES = ("ratio_trimmed", "ratio_untrimmed", "code", "code_untrimmed")


class PlotError(Exception):
    """A run or an input behind a plot failed."""


def window_means(per, window):
    """Means of the last two windows of per-cycle values [(t0, t1, r), ...]: (previous, last)."""
    if window < 1 or len(per) < 2 * window:
        raise m.MeasureError(f"{len(per)} whole canary cycles, {2 * window} needed")
    a = [r for _, _, r in per[-2 * window:-window]]
    b = [r for _, _, r in per[-window:]]
    return sum(a) / window, sum(b) / window


def settled_ratio(osc_edges, clk_edges, window, drift_max):
    """(ratio, drift, settled): fVCO/fOSC over the last `window` whole canary cycles, its relative
    change from the window before, and whether that change is within drift_max."""
    per = m.ratio_per_cycle(osc_edges, clk_edges)
    a, b = window_means(per, window)
    if not b > 0:
        raise m.MeasureError(f"ratio {b} is not positive")
    drift = (b - a) / b
    return b, drift, abs(drift) <= drift_max


def predict_vic(history, f, first, slope=SLOPE_V):
    """VCTRL to start a point at canary frequency f: `first` with no history, from one settled point
    (f0, v0) v0 + slope ln(f/f0), from two or more a straight line in ln f through the last two."""
    if not history:
        return first
    if len(history) == 1:
        f0, v0 = history[0]
        return v0 + slope * math.log(f / f0)
    (f1, v1), (f2, v2) = history[-2], history[-1]
    if f1 == f2:
        raise m.MeasureError("two points at one frequency")
    return v2 + (v2 - v1) * math.log(f / f2) / math.log(f2 / f1)


def vco_frequency(t, vco, vctrl, level, skip, periods):
    """(f, mean VCTRL at the pin) over `periods` whole VCO periods after the first `skip` rises."""
    rises = m.crossings(t, vco, level, "rise")
    if len(rises) < skip + periods + 1:
        raise m.MeasureError(f"{len(rises)} VCO rising edges, {skip + periods + 1} needed")
    e = rises[skip:]
    n = len(e) - 1
    f = n / (e[-1] - e[0])
    return f, m.mean_over(t, vctrl, e[0], e[-1])


def read_figures(path):
    """`name = number` lines of a bench's output: {name: [values]}; MeasureError if unreadable."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"no output {path}")
    out = {}
    with open(path, errors="replace") as fh:
        for ln in fh:
            mt = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", ln)
            if mt:
                try:
                    v = float(mt.group(2))
                except ValueError:
                    raise m.MeasureError(f"{path}: {mt.group(1)} = {mt.group(2)!r}") from None
                if not math.isfinite(v):
                    raise m.MeasureError(f"{path}: {mt.group(1)} is not finite")
                out.setdefault(mt.group(1), []).append(v)
    return out


def read_mismatch(values_csv, corner=MM_CORNER):
    """Each sample's figures of the mismatch bench in a signoff run: [{name: value}, ...].

    values.csv holds only the row's statistic ('CORNER, mean of N samples'); each sample's figures
    are in spec/mismatch/CORNER_sample_K/command.log beside it. All N must be there, each naming
    every one of MM_NAMES once, and no more sample folders than N."""
    if not os.path.isfile(values_csv):
        raise m.MeasureError(f"no {values_csv}")
    with open(values_csv, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or "row" not in rows[0] or "where" not in rows[0]:
        raise m.MeasureError(f"{values_csv}: no row/where columns")
    wheres = [r["where"] for r in rows if r["row"] == "mismatch_yield"]
    if len(wheres) != 1:
        raise m.MeasureError(f"{values_csv}: {len(wheres)} mismatch_yield rows, one expected")
    mt = re.match(r"^(\w+), mean of (\d+) samples$", wheres[0] or "")
    if not mt:
        raise m.MeasureError(f"{values_csv}: mismatch_yield at {wheres[0]!r}")
    if mt.group(1) != corner:
        raise m.MeasureError(f"{values_csv}: mismatch at {mt.group(1)}, not {corner}")
    n = int(mt.group(2))
    base = os.path.join(os.path.dirname(values_csv), "mismatch")
    found = [d for d in (os.listdir(base) if os.path.isdir(base) else [])
             if d.startswith(f"{corner}_sample_")]
    if len(found) != n:
        raise m.MeasureError(f"{base}: {len(found)} sample folders, values.csv says {n}")
    samples = []
    for k in range(1, n + 1):
        log = os.path.join(base, f"{corner}_sample_{k}", "command.log")
        figs = read_figures(log)
        s = {}
        for name in MM_NAMES:
            if len(figs.get(name, [])) != 1:
                raise m.MeasureError(f"{log}: {name} printed {len(figs.get(name, []))} times")
            s[name] = figs[name][0]
        samples.append(s)
    return samples


def deck_text(deck, corner, params, includes):
    """The deck's title line, the corner's model header, `params` and `includes`, then the rest."""
    with open(deck) as fh:
        lines = fh.read().splitlines()
    par = " ".join(f"{k}={v:.9g}" if isinstance(v, float) else f"{k}={v}"
                   for k, v in params.items())
    return "\n".join([lines[0], header(corner).rstrip("\n"), f".param {par}"]
                     + [f".include {p}" for p in includes] + lines[1:]) + "\n"


def ngspice(wd, name, text):
    os.makedirs(wd, exist_ok=True)
    return m.run_ngspice(wd, name, text)


def ratio_point(work, corner, net, f, vic, log):
    """Closed-loop runs at one canary frequency until the ratio has settled (at most ATTEMPTS
    runs, each restarting from the VCTRL the last one ended at). Returns a dict of figures."""
    vdd = CORNERS[corner][1]
    ncyc = SETTLE + 2 * WINDOW
    for attempt in range(1, ATTEMPTS + 1):
        wd = os.path.join(work, f"ratio_{corner}", f"f{f / 1e3:.0f}k_{attempt}")
        text = deck_text(os.path.join(ROOT, "benches", "plots", "ratio.sp"), corner,
                         {"code": CODES[corner], "fosc": float(f), "vic": float(vic), "ncyc": ncyc},
                         [net, os.path.join(ROOT, "cells", "gt_buffer.spice")])
        t0 = time.time()
        ngspice(wd, "ratio", text)
        d = m.read_wrdata(os.path.join(wd, "ratio.dat"), ["v(osc)", "v(clk)", "v(vctrl)"])
        t = d["time"]
        oe = m.crossings(t, d["v(osc)"], vdd / 2, "rise")
        fe = m.crossings(t, d["v(osc)"], vdd / 2, "fall")
        ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
        fosc = m.frequency(oe, ncyc)
        if abs(fosc / f - 1) > 0.002:
            raise m.MeasureError(f"{wd}: canary at {fosc:.6g} Hz, not {f:.6g}")
        ratio, drift, ok = settled_ratio(oe, ce, WINDOW, DRIFT_MAX)
        last = oe[-1 - WINDOW]
        falls = [x for x in fe if last < x < oe[-1]]
        if len(falls) != WINDOW:
            raise m.MeasureError(f"{wd}: {len(falls)} OSC falls in the last {WINDOW} cycles")
        vmid = sum(m.value_at(t, d["v(vctrl)"], x) for x in falls) / WINDOW
        vmean = m.mean_over(t, d["v(vctrl)"], last, oe[-1])
        log(f"ratio {corner} {f / 1e3:.1f} kHz run {attempt}: start {vic:.4f} V, "
            f"ratio {ratio:.4f}, "
            f"drift {100 * drift:+.3f}% ({'settled' if ok else 'not settled'}), VCTRL mean "
            f"{vmean:.4f} V, {time.time() - t0:.0f} s")
        if ok:
            return {"corner": corner, "code": CODES[corner], "f": f, "ratio": ratio, "drift": drift,
                    "vctrl": vmean, "vmid": vmid, "runs": attempt}
        vic = vmid
        ncyc = 2 * WINDOW + 2
    raise m.MeasureError(f"ratio at {corner}, {f:.6g} Hz: not settled after {ATTEMPTS} runs "
                         f"(last drift {100 * drift:+.2f}%)")


def ratio_chain(work, corner, net, log):
    history, out = [], []
    for f in FREQS:
        vic = predict_vic(history, f, VIC_1MHZ[corner])
        p = ratio_point(work, corner, net, f, vic, log)
        history.append((f, p["vmid"]))
        out.append(p)
    return out


def vco_curve(work, corner, log):
    """fVCO against the mean VCTRL pin voltage, from VDD down to where the VCO would fall below
    VCO_F_MIN."""
    vdd = CORNERS[corner][1]
    cells = [os.path.join(ROOT, "cells", c + ".spice")
             for c in ("gt_vco", "gt_discharge", "gt_buffer")]
    points = [v for v in VCO_POINTS if v <= vdd + 1e-9]
    if points[0] < vdd - 1e-9:
        points.insert(0, vdd)
    out, t_est = [], 10e-9
    for vc in points:
        if len(out) >= 2:
            # period extrapolated in log f against the source voltage
            (va, fa), (vb, fb) = (out[-2][0], out[-2][2]), (out[-1][0], out[-1][2])
            f_est = fb * math.exp(math.log(fb / fa) * (vc - vb) / (vb - va))
            if f_est < VCO_F_MIN:
                log(f"vco {corner}: stops above {vc} V (next point near {f_est / 1e3:.1f} kHz)")
                break
            t_est = 1 / f_est
        tstop = 100e-9 + (VCO_SKIP + VCO_PERIODS + 3) * t_est
        wd = os.path.join(work, f"vco_{corner}", f"v{vc:.3f}")
        for attempt in range(3):
            text = deck_text(os.path.join(ROOT, "benches", "plots", "vco_curve.sp"), corner,
                             {"vc": float(vc), "tstep": tstop / 4000, "tstop": tstop}, cells)
            ngspice(wd, "vco_curve", text)
            d = m.read_wrdata(os.path.join(wd, "vco_curve.dat"), ["v(vco)", "v(vctrl)"])
            try:
                f, vpin = vco_frequency(d["time"], d["v(vco)"], d["v(vctrl)"], vdd / 2,
                                        VCO_SKIP, VCO_PERIODS)
                break
            except m.MeasureError:
                if attempt == 2:
                    raise
                tstop *= 3
        out.append((vc, vpin, f))
        log(f"vco {corner}: source {vc:.3f} V, pin {vpin:.4f} V, {f / 1e6:.5g} MHz")
    if len(out) < 5:
        raise m.MeasureError(f"vco {corner}: {len(out)} points")
    return out


def signoff_sim(bench, corner, out, cores, log):
    """signoff sim of signoff/gyrotrack.toml's bench at one corner into `out`; its log."""
    cmd = ["signoff", "sim", "signoff/gyrotrack.toml", bench, "--corner", corner, "-j", str(cores),
           "--out", out]
    log(" ".join(cmd))
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    text = p.stdout + p.stderr
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as fh:
        fh.write(" ".join(cmd) + "\n" + text)
    if p.returncode != 0:
        raise PlotError(f"{' '.join(cmd)} exited {p.returncode}: {text.strip().splitlines()[-3:]}")
    return " ".join(cmd), text


def figure(w=6.4, h=4.2, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, plt.subplots(rows, 1, figsize=(w, h), dpi=100, sharex=True)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > 80e3:
        raise PlotError(f"{path}: {size / 1e3:.0f} kB, over 80")
    return size


def plot_ratio(results, path):
    plt, (fig, ax) = figure()
    for corner, pts in results.items():
        ax.plot([p["f"] / 1e3 for p in pts], [p["ratio"] for p in pts], "o-",
                color=COLOURS[corner], label=f"{corner}, code {CODES[corner]}")
    lo, hi = TARGET * (1 - BAND), TARGET * (1 + BAND)
    for y in (lo, hi):
        ax.plot([700, 1150], [y, y], "k--", lw=1)
    ax.text(1150, lo - 0.08, f"ratio_1mhz window {lo:g} .. {hi:g} (at 1 MHz)", ha="right",
            va="top", fontsize=8)
    ax.set_xscale("log")
    ax.set_xlim(85, 1200)
    ax.set_ylim(lo - 0.5, None)
    ax.set_xticks([f / 1e3 for f in FREQS], [f"{f / 1e3:.0f}" for f in FREQS])
    ax.minorticks_off()
    ax.set_xlabel("canary frequency fOSC (kHz)")
    ax.set_ylabel("fVCO / fOSC")
    ax.set_title("ratio against canary frequency, extracted core + buffer into 150 fF\n"
                 "(OSC from a source), tt / ss_cold / ff_hot at their trim codes", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return save(plt, fig, path)


def plot_vco(curves, path):
    plt, (fig, ax) = figure()
    for corner, pts in curves.items():
        ax.plot([p[1] for p in pts], [p[2] / 1e6 for p in pts], "o-", ms=3,
                color=COLOURS[corner], label=corner)
    ax.axhline(TARGET, color="k", ls="--", lw=1)
    ax.text(0.98, TARGET * 0.8, "7.5 MHz (7.5 x a 1 MHz canary)", fontsize=8, ha="right",
            va="top", transform=ax.get_yaxis_transform())
    ax.set_yscale("log")
    ax.set_xlabel("VCTRL at the pin (V)")
    ax.set_ylabel("fVCO (MHz)")
    ax.set_title("fVCO against VCTRL: gt_vco schematic with discharge cell and buffer into\n"
                 "150 fF, VCTRL through 10 kOhm; tt / ss_cold / ff_hot", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    return save(plt, fig, path)


def plot_mismatch(samples, path, where):
    plt, (fig, axes) = figure(6.4, 4.6, rows=2)
    lo, hi = TARGET * (1 - BAND), TARGET * (1 + BAND)
    bins = [6.6 + 0.025 * k for k in range(73)]
    for ax, name, colour in ((axes[0], "ratio_untrimmed", "tab:gray"),
                             (axes[1], "ratio_trimmed", "tab:blue")):
        r = [s[name] for s in samples]
        codes = sorted({int(s["code_untrimmed" if name == "ratio_untrimmed" else "code"])
                        for s in samples})
        mean = sum(r) / len(r)
        sd = math.sqrt(sum((x - mean) ** 2 for x in r) / (len(r) - 1))
        counts, _, _ = ax.hist(r, bins=bins, color=colour)
        ax.set_ylim(0, max(counts) * 1.4)
        ax.yaxis.get_major_locator().set_params(integer=True)
        for y in (lo, hi):
            ax.axvline(y, color="k", ls="--", lw=1)
        ax.text(0.02, 0.95, f"{name}: {min(r):.3f} .. {max(r):.3f}, mean {mean:.3f}, "
                f"sigma {sd:.3f}, code {', '.join(map(str, codes))}", transform=ax.transAxes,
                fontsize=8, va="top")
        ax.set_ylabel("samples")
    axes[1].set_xlabel("fVCO / fOSC at 1 MHz (limits 6.75, 8.25)")
    axes[0].set_title(f"mismatch after trim, {MM_CORNER}, {len(samples)} samples: model on "
                      f"the drawn core's block runs\n({where})", fontsize=9)
    return save(plt, fig, path)


def plot_layout(gds, raw, path):
    py = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    p = subprocess.run([py, os.path.join(HERE, "plot_layout.py"), gds, raw, "1600"],
                       capture_output=True, text=True)
    bb = re.search(r"bbox_um = (\S+) (\S+) (\S+) (\S+)", p.stdout)
    if p.returncode != 0 or not bb or not os.path.isfile(raw):
        raise PlotError(f"plot_layout.py failed: {(p.stdout + p.stderr).strip()[-400:]}")
    x0, y0, x1, y1 = (float(v) for v in bb.groups())
    plt, (fig, ax) = figure(7.0, 7.0 * (y1 - y0) / (x1 - x0) + 1.0)
    import matplotlib.image as mpimg
    ax.imshow(mpimg.imread(raw), extent=(x0, x1, y0, y1), interpolation="antialiased")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"gt_core layout, drawn by layout/gt_core.py "
                 f"({x1 - x0 - 2:.0f} x {y1 - y0 - 2:.0f} um)", fontsize=9)
    return save(plt, fig, path), (x1 - x0 - 2, y1 - y0 - 2)


def digest(path):
    with open(path, "rb") as fh:
        return hashlib.sha256(fh.read()).hexdigest()[:12]


def stamp(path):
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="doc/plots")
    ap.add_argument("--work", default="build/plots_work")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--values", default="build/signoff/gyrotrack/spec/values.csv")
    ap.add_argument("--only", default="ratio,vco,wake,mismatch,layout")
    a = ap.parse_args(argv)
    os.chdir(ROOT)
    only = set(a.only.split(","))
    unknown = only - {"ratio", "vco", "wake", "mismatch", "layout"}
    if unknown:
        raise PlotError(f"unknown plots {sorted(unknown)}")
    if not 1 <= a.jobs <= 2:
        raise PlotError("--jobs is 1 or 2")
    os.makedirs(a.out, exist_ok=True)
    os.makedirs(a.work, exist_ok=True)
    work = os.path.abspath(a.work)
    t_start = time.time()

    def log(msg):
        print(f"[{time.time() - t_start:6.0f} s] {msg}", flush=True)

    captions = {}
    net = None
    if "ratio" in only:
        src = "build/extracted/gt_core.spice"
        if not os.path.isfile(src):
            raise PlotError(f"no {src}: make extract")
        net = os.path.join(work, "gt_core.spice")
        shutil.copyfile(src, net)
        net_id = f"{src} of {stamp(src)}, sha256 {digest(net)}"
        log(f"extracted core: {net_id}")

    # longest first: the three ratio chains, then the clock bench, then the VCO curves
    jobs, done = {}, {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        if "ratio" in only:
            for c in CODES:
                jobs[pool.submit(ratio_chain, work, c, net, log)] = ("ratio", c)
        if "wake" in only:
            fut = pool.submit(signoff_sim, "clock", "tt", "build/plots_clock", 1, log)
            jobs[fut] = ("wake", "tt")
        if "vco" in only:
            for c in CODES:
                jobs[pool.submit(vco_curve, work, c, log)] = ("vco", c)
        for fut in cf.as_completed(jobs):
            try:
                done[jobs[fut]] = fut.result()
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise

    if net and digest(net) != digest("build/extracted/gt_core.spice"):
        raise PlotError("build/extracted/gt_core.spice changed during the runs")
    if "ratio" in only:
        res = {c: done[("ratio", c)] for c in CODES}
        size = plot_ratio(res, os.path.join(a.out, "ratio_fosc.png"))
        figs = "; ".join(f"{c} code {CODES[c]}: " + ", ".join(
            f"{p['f'] / 1e3:.0f} kHz {p['ratio']:.3f}" for p in pts)
            + f" (100 kHz over 1 MHz {100 * (pts[-1]['ratio'] / pts[0]['ratio'] - 1):+.1f}%)"
            for c, pts in res.items())
        captions["ratio_fosc.png"] = (
            f"fVCO/fOSC against the canary frequency, extracted core ({net_id}) with gt_buffer "
            f"into 150 fF, OSC from a source through 1 kOhm (benches/plots/ratio.sp), at each "
            f"corner's trim code; each point the mean over the last {WINDOW} canary cycles of a run that "
            f"started near balance and whose mean moved by at most {100 * DRIFT_MAX:g}% from the "
            f"{WINDOW} before: {figs}")
        for c, pts in res.items():
            for p in pts:
                log(f"ratio {c} code {p['code']} {p['f'] / 1e3:.1f} kHz: {p['ratio']:.4f} "
                    f"(drift {100 * p['drift']:+.3f}%, VCTRL {p['vctrl']:.4f} V, {p['runs']} runs)")
        log(f"ratio_fosc.png {size / 1e3:.0f} kB")
    if "vco" in only:
        curves = {c: done[("vco", c)] for c in CODES}
        size = plot_vco(curves, os.path.join(a.out, "vco_vctrl.png"))
        figs = "; ".join(f"{c}: {pts[-1][1]:.3f} V {pts[-1][2] / 1e6:.3g} MHz .. {pts[0][1]:.3f} V "
                         f"{pts[0][2] / 1e6:.4g} MHz" for c, pts in curves.items())
        captions["vco_vctrl.png"] = (
            "fVCO against the VCTRL pin voltage, gt_vco schematic (cells/gt_vco.spice) loaded by "
            "gt_discharge, gt_buffer into 150 fF and the vco bench's wire estimates, VCTRL from a "
            f"source through 10 kOhm (benches/plots/vco_curve.sp), one run a point: {figs}")
        log(f"vco_vctrl.png {size / 1e3:.0f} kB")
    if "wake" in only:
        cmd, text = done[("wake", "tt")]
        dats = [os.path.join(dp, fn) for dp, _, fns in os.walk("build/plots_clock") for fn in fns
                if fn == "clock.dat"]
        if len(dats) != 1:
            raise PlotError(f"build/plots_clock: {len(dats)} clock.dat files, one expected")
        import plot_wake
        png = os.path.join(a.out, "wake_tt.png")
        with open(os.path.join(os.path.dirname(dats[0]), "run.sp")) as fh:
            tw = re.search(r"^\.param .*\btwake=(\d+(?:\.\d+)?)u\b", fh.read(), re.M)
        if not tw:
            raise PlotError("the clock bench's deck sets no twake in us")
        t_wake = float(tw.group(1)) * 1e-6
        plot_wake.main(dats[0], png, "VCTRL and fVCO after WAKE at tt, code 5, 1 MHz canary:\n"
                       "extracted core in the whole generator (clock bench)", t_wake)
        ratio = read_figures(os.path.join(os.path.dirname(dats[0]), "post.log")).get("ratio")
        if not ratio or len(ratio) != 1:
            raise PlotError("the clock bench printed no single ratio")
        captions["wake_tt.png"] = (
            f"VCTRL and fVCO per canary cycle after WAKE (at {t_wake * 1e6:g} us) at tt, code 5, "
            f"1 MHz canary: `{cmd}` "
            f"(the whole generator, gt_core from build/extracted/gt_core.spice, canary, buffer and "
            f"test output schematic); ratio over the last 10 canary cycles {ratio[0]:.4f}")
        log(f"wake_tt.png {os.path.getsize(png) / 1e3:.0f} kB")
    if "mismatch" in only:
        values, where = a.values, None
        if os.path.isfile(values):
            where = f"{values} of {stamp(values)}"
        else:
            log(f"no {values}: running the mismatch bench")
            cmd, _ = signoff_sim("mismatch", MM_CORNER, "build/plots_mm", a.jobs, log)
            values = "build/plots_mm/spec/values.csv"
            where = f"`{cmd}`, {stamp(values)}"
        samples = read_mismatch(values)
        size = plot_mismatch(samples, os.path.join(a.out, "mismatch_ss_cold.png"),
                             f"{os.path.dirname(os.path.dirname(values))}, {stamp(values)}")
        tr = [s["ratio_trimmed"] for s in samples]
        un = [s["ratio_untrimmed"] for s in samples]
        captions["mismatch_ss_cold.png"] = (
            f"ratio_trimmed and ratio_untrimmed of the mismatch bench's {len(samples)} samples at "
            f"{MM_CORNER} (block runs of the boost, discharge and VCO with the drawn core's extracted "
            f"capacitance, fed to the balance model), read from {where} and its spec/mismatch/{MM_CORNER}_sample_*/command.log: "
            f"trimmed {min(tr):.3f} .. {max(tr):.3f}, untrimmed {min(un):.3f} .. {max(un):.3f}")
        log(f"mismatch_ss_cold.png {size / 1e3:.0f} kB")
    if "layout" in only:
        gds = "build/gds/gt_core.gds"
        if not os.path.isfile(gds):
            raise PlotError(f"no {gds}: make layout")
        size, (w, h) = plot_layout(gds, os.path.join(work, "layout_raw.png"),
                                   os.path.join(a.out, "layout_gt_core.png"))
        captions["layout_gt_core.png"] = (
            f"gt_core as drawn, {gds} of {stamp(gds)} (sha256 {digest(gds)}), drawn layers only, "
            f"rendered by KLayout (tools/plot_layout.py): {w:.1f} x {h:.1f} um")
        log(f"layout_gt_core.png {size / 1e3:.0f} kB")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (cpu.ru_utime + cpu.ru_stime) / 60
    write_captions(a.out, captions)
    log(f"done: {cpu_min:.1f} CPU-minutes in child processes, {(time.time() - t_start) / 60:.1f} "
        f"minutes of wall time")


def write_captions(out, captions):
    """doc/plots/README.md: one line a plot; lines of plots not made this time are kept."""
    path = os.path.join(out, "README.md")
    lines = {}
    if os.path.isfile(path):
        with open(path) as fh:
            for ln in fh:
                mt = re.match(r"^- `([^`]+)`: ", ln)
                if mt:
                    lines[mt.group(1)] = ln.rstrip("\n")
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    for name, text in captions.items():
        lines[name] = f"- `{name}`: {text} (make plots, {day})"
    with open(path, "w") as fh:
        fh.write("# Plots\n\nWhat each plot shows and the run it came from; `make plots` rewrites "
                 "the lines of the plots it makes (tools/plots.py).\n\n")
        for name in sorted(lines):
            fh.write(lines[name] + "\n")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, PlotError) as e:
        raise SystemExit(f"plots: {e}")
