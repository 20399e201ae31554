#!/usr/bin/env python3
"""Device sizing tables for gyrotrack: gm/ID, subthreshold current, starved-stage and FO4 delay.

Usage: sweep_devices.py OUTDIR [--plots DIR]

Writes ngspice decks into OUTDIR, runs them (one thread a run, at most two runs at once),
reads their wrdata output and writes the tables as CSV into OUTDIR and the sizing plots into
doc/plots (or --plots DIR).  Any failed run, or a missing or garbled result file, stops the
sweep with a non-zero exit.

Tables
  gmid_nfet.csv, gmid_pfet.csv  W = 1 um, L = 0.15 .. 4 um, |VDS| = VDD/2, VGS 0..VDD, every
                                corner: ID/W and gm/ID (gm/ID = d ln ID / d VGS).
  subthreshold.csv              L = 2 um, per corner: ID/W at VGS 0.30 .. 0.60 V, the steepest
                                subthreshold slope, Vth by constant current (100 nA * W/L) and
                                its shift from tt.
  starved_delay.csv             one current-starved stage loaded by an identical stage, tt,
                                against the starving current 10 nA .. 10 uA: bias voltages,
                                delay (VDD/2 to VDD/2), energy per transition (half a cycle's,
                                leakage taken out), leakage in each state, the load implied by
                                the delay (I * td / (VDD/2)) and the next stage's input
                                capacitance (its gate charge over a full swing / VDD).
  inverter_fo4.csv              plain inverter 0.42/0.84 um, L = 0.15 um: FO4 delay and
                                effective input capacitance at every corner.
"""
import argparse
import csv
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from header import header  # noqa: E402  (the signoff model header of each corner)
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
LENGTHS = (0.15, 0.5, 1.0, 2.0, 4.0)     # um, the gm/ID chart
W_CHART = 1.0                           # um
L_SUB = 2.0                             # um, the starving devices' length
VGS_STEP = 0.005                        # V
VGS_TABLE = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60)
STARVE_CURRENTS = (10e-9, 20e-9, 50e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6)
DIFF_EXT = 0.29                         # um, drain/source diffusion extension
ID_FLOOR = 1e-14                        # A; below it ngspice's source currents are rounding noise
MAX_JOBS = 2

# Start-up lines for every run, as signoff sets them for SKY130 (nf/W compatibility, one thread).
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Log lines that make a run's results worthless.
LOG_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|[Cc]an't find model|"
    r"[Uu]nknown subckt", re.M)


class SweepError(RuntimeError):
    """A run failed, or its result file is missing or garbled."""


def read_wrdata(path, names):
    """The waveform reader of benches/measure.py, its vectors as numpy arrays (scale first)."""
    try:
        d = measure.read_wrdata(str(path), names[1:], scale=names[0].lower())
    except measure.MeasureError as e:
        raise SweepError(str(e)) from None
    return {n.lower(): np.array(v) for n, v in d.items()}


# waveform measures

def crossing(t, v, level, after, rising):
    """Time of the first crossing of level after time `after`, rising or falling, interpolated."""
    t, v = np.asarray(t), np.asarray(v)
    above = v >= level
    idx = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    times = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    times = times[times > after]
    if times.size == 0:
        edge = "rising" if rising else "falling"
        raise SweepError(f"no {edge} crossing of {level:.3g} after {after:.4g} s")
    return float(times[0])


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1] on the simulator's own time points."""
    t, y = np.asarray(t), np.asarray(y)
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vals = np.interp(grid, t, y)
    return float(np.sum(0.5 * (vals[1:] + vals[:-1]) * np.diff(grid)))


def gm_over_id(vgs, ids):
    """gm/ID in 1/V as d ln(ID) / d VGS; NaN where ID is below ID_FLOOR (not resolved)."""
    ids = np.asarray(ids, dtype=float)
    g = np.gradient(np.log(np.maximum(np.abs(ids), ID_FLOOR)), vgs)
    low = ids < ID_FLOOR
    bad = low.copy()
    bad[1:] |= low[:-1]     # a neighbour below the floor spoils the central difference
    bad[:-1] |= low[1:]
    g[bad] = np.nan
    return g


# deck writing

def mos(name, d, g, s, b, kind, w, l):
    """One MOS instance with its junction areas (diffusion extension 0.29 um)."""
    area, perim = w * DIFF_EXT, 2 * (w + DIFF_EXT)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 W={w:g} L={l:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perim:.4g} ps={perim:.4g}")


def corner_vdd(hdr):
    m = re.search(r"^\.param vdd=(\S+)", hdr, re.M)
    if not m:
        raise SweepError("model header has no .param vdd=")
    return float(m.group(1))


def control(analysis, out, vectors):
    # Gear integration: the trapezoidal rule left the supply and gate currents of a 10 nA stage
    # alternating by nA from step to step after each edge, which spoils the charge integrals.
    return "\n".join([".option method=gear", ".control", "set num_threads=1", "set wr_singlescale",
                      "set wr_vecnames", analysis, f"wrdata {out} {' '.join(vectors)}", ".endc", ".end", ""])


def deck_dc(kind, corner):
    """W = 1 um devices of every chart length, |VDS| = VDD/2, VGS swept 0..VDD; source currents."""
    hdr = header(corner)
    vdd = corner_vdd(hdr)
    out = f"dc_{kind}_{corner}.dat"
    body = [f"* gm/ID sweep: {kind}_01v8 W={W_CHART:g} um, |VDS| = VDD/2, {corner}", hdr.rstrip()]
    if kind == "nfet":
        body += [f"VD d 0 {vdd / 2:g}", "VG g 0 0"]
        for k, l in enumerate(LENGTHS):
            # the current is read at the source: the drain junction's leakage stays out of ID
            body += [f"VS{k} s{k} 0 0", mos(f"M{k}", "d", "g", f"s{k}", "0", kind, W_CHART, l)]
    else:
        body += [f"VDD vdd 0 {vdd:g}", f"VD d 0 {vdd / 2:g}", "VG vdd g 0"]
        for k, l in enumerate(LENGTHS):
            body += [f"VS{k} vdd s{k} 0", mos(f"M{k}", "d", "g", f"s{k}", "vdd", kind, W_CHART, l)]
    vectors = [f"i(VS{k})" for k in range(len(LENGTHS))]
    body.append(control(f"dc VG 0 {vdd:g} {VGS_STEP:g}", out, vectors))
    return f"dc_{kind}_{corner}", "\n".join(body), out


STARVED_STAGE = """\
* One current-starved inverter stage.  Starvers W=1 L=2: long L against DIBL, so the stage
* current follows the bias and not the output voltage; switches at minimum L for speed, the
* PMOS twice the NMOS width.
.subckt starved in out vbn vbp vdd vss
{mps}
{mpsw}
{mnsw}
{mns}
.ends
""".format(mps=mos("MPS", "np", "vbp", "vdd", "vdd", "pfet", 1, 2),
           mpsw=mos("MPW", "out", "in", "np", "vdd", "pfet", 0.84, 0.15),
           mnsw=mos("MNW", "out", "in", "nn", "vss", "nfet", 0.42, 0.15),
           mns=mos("MNS", "nn", "vbn", "vss", "vss", "nfet", 1, 2))


def starved_period(current):
    """Pulse period that lets every stage settle to its leakage before the next edge:
    20 x (5 fF * 1.8 V / I), and >= 50 ns."""
    return max(20 * 5e-15 * 1.8 / current, 50e-9)


def deck_starved(current, corner="tt"):
    """Pulse -> S1 -> S2 (measured) -> S3 (its load, input current through VM) -> S4."""
    hdr = header(corner)
    vdd = corner_vdd(hdr)
    p = starved_period(current)
    tr = min(p / 100, 1e-9)
    name = f"starved_{current * 1e9:g}n"
    out = f"{name}.dat"
    body = [f"* starved stage delay at {current * 1e9:g} nA, {corner}", hdr.rstrip(), STARVED_STAGE,
            f"VDDB vddb 0 {vdd:g}", f"VDDS vdds 0 {vdd:g}", f"VDDD vddd 0 {vdd:g}", f"VDDL vddl 0 {vdd:g}",
            "* bias: the bench current into an NMOS diode (VBN); a copy of it into a PMOS diode (VBP)",
            f"IREF vddb vbn {current:g}",
            mos("MB1", "vbn", "vbn", "0", "0", "nfet", 1, 2),
            mos("MB2", "vbp", "vbn", "0", "0", "nfet", 1, 2),
            mos("MB3", "vbp", "vbp", "vddb", "vddb", "pfet", 1, 2),
            "* bench decoupling: the table is of a stage under a steady bias, not of the bias's",
            "* recovery from the edges' gate kick (which left nA tails on the supply for 10s of ns)",
            "CBN vbn 0 10p", "CBP vbp vddb 10p",
            f"VIN in 0 PULSE(0 {vdd:g} {p / 4:g} {tr:g} {tr:g} {p / 2 - tr:g} {p:g})",
            "XS1 in n1 vbn vbp vdds 0 starved",
            "XS2 n1 n2 vbn vbp vddd 0 starved",
            "VM n2 n2m 0",
            "XS3 n2m n3 vbn vbp vddl 0 starved",
            "XS4 n3 n4 vbn vbp vddl 0 starved",
            control(f"tran {p / 4000:g} {2.5 * p:g} 0 {p / 4000:g}", out,
                    ["v(n1)", "v(n2)", "i(VDDD)", "i(VM)", "v(vbn)", "v(vbp)"])]
    return name, "\n".join(body), out


INVERTER = """\
* Plain inverter at minimum L, the PMOS twice the NMOS width.
.subckt inv in out vdd vss
{mp}
{mn}
.ends
""".format(mp=mos("MP", "out", "in", "vdd", "vdd", "pfet", 0.84, 0.15),
           mn=mos("MN", "out", "in", "vss", "vss", "nfet", 0.42, 0.15))
FO4_PERIOD = 4e-9


def deck_fo4(corner):
    """Pulse -> X1 -> X2 -> X3 (measured) -> X4 -> X5; every node drives X(k+1) and three dummies.
    One dummy on X3's output takes its input current through VM (effective input capacitance)."""
    hdr = header(corner)
    vdd = corner_vdd(hdr)
    p = FO4_PERIOD
    name = f"fo4_{corner}"
    out = f"{name}.dat"
    body = [f"* inverter FO4 delay and input capacitance, {corner}", hdr.rstrip(), INVERTER,
            f"VDD vdd 0 {vdd:g}",
            f"VIN n0 0 PULSE(0 {vdd:g} {p / 4:g} 20p 20p {p / 2 - 20e-12:g} {p:g})"]
    for k in range(1, 6):
        body.append(f"X{k} n{k - 1} n{k} vdd 0 inv")
        if k >= 2:
            for j in range(3):
                node = f"n{k - 1}"
                if k == 4 and j == 0:
                    body.append("VM n3 n3m 0")
                    node = "n3m"
                body.append(f"XD{k}{j} {node} d{k}{j} vdd 0 inv")
    # X5's output and the dummies' outputs carry no further load
    body.append(control(f"tran 1p {2.5 * p:g} 0 2p", out, ["v(n2)", "v(n3)", "i(VM)"]))
    return name, "\n".join(body), out


# running

def run_decks(outdir, decks):
    """Write and run every deck in outdir (at most MAX_JOBS at once); fail on any error."""
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / ".spiceinit").write_text(SPICEINIT)
    for name, text, out in decks:
        (outdir / f"{name}.sp").write_text(text)
        (outdir / out).unlink(missing_ok=True)   # a stale result never passes for a new one
    env = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}

    def one(deck):
        name, _, out = deck
        try:
            with open(outdir / f"{name}.log", "w") as log:
                rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=outdir, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env).returncode
        except OSError as e:
            return f"{name}: cannot run ngspice ({e})"
        text = (outdir / f"{name}.log").read_text(errors="replace")
        bad = LOG_ERROR.search(text)
        if rc != 0 or bad:
            why = bad.group(0).strip() if bad else f"exit {rc}"
            return f"{name}: ngspice failed ({why}); see {outdir / (name + '.log')}"
        if not (outdir / out).is_file():
            return f"{name}: ngspice wrote no {out}"
        return None

    with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        failures = [f for f in pool.map(one, decks) if f]
    if failures:
        raise SweepError("\n".join(failures))


# tables

def dc_tables(outdir):
    rows, curves = [], {}
    for kind in ("nfet", "pfet"):
        for corner in CORNERS:
            vdd = corner_vdd(header(corner))
            data = read_wrdata(outdir / f"dc_{kind}_{corner}.dat",
                               ["v-sweep"] + [f"i(vs{k})" for k in range(len(LENGTHS))])
            vgs = data["v-sweep"]
            if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-6 or len(vgs) < 100:
                raise SweepError(f"dc_{kind}_{corner}: VGS sweep is {vgs[0]:g}..{vgs[-1]:g} V "
                                 f"in {len(vgs)} points")
            for k, l in enumerate(LENGTHS):
                ids = data[f"i(vs{k})"]
                on = np.nonzero(ids >= ID_FLOOR)[0]
                if on.size < 50 or not np.all(ids[on[0]:] >= ID_FLOOR) or np.any(np.diff(ids[on[0]:]) <= 0) \
                        or ids[-1] < 1e-6:
                    raise SweepError(f"dc_{kind}_{corner} L={l}: drain current not positive and rising")
                gmid = gm_over_id(vgs, ids)
                curves[kind, corner, l] = (vgs, ids / W_CHART, gmid)
                rows += [(kind, corner, l, f"{v:.3f}", f"{vdd / 2:g}", f"{i / W_CHART:.5e}",
                          "" if np.isnan(g) else f"{g:.4f}")
                         for v, i, g in zip(vgs, ids, gmid)]
    for kind in ("nfet", "pfet"):
        write_csv(outdir / f"gmid_{kind}.csv",
                  ["device", "corner", "l_um", "vgs_v", "vds_v", "id_per_w_a_per_um", "gm_over_id_per_v"],
                  [r for r in rows if r[0] == kind])
    sub = []
    for kind in ("nfet", "pfet"):
        vth_tt = None
        for corner in CORNERS:
            vgs, idw, gmid = curves[kind, corner, L_SUB]
            on = idw * W_CHART >= ID_FLOOR      # rising from the first resolved point (checked above)
            # Vth at the constant current 100 nA * W/L
            vth = float(np.interp(np.log(100e-9 / L_SUB), np.log(idw[on]), vgs[on]))
            vth_tt = vth if corner == "tt" else vth_tt
            # steepest slope of the subthreshold region (below Vth)
            slope = 1e3 * np.log(10) / float(np.nanmax(gmid[(vgs > 0.1) & (vgs < vth)]))
            at = [float(np.exp(np.interp(v, vgs[on], np.log(idw[on])))) if v >= vgs[on][0] else None
                  for v in VGS_TABLE]
            sub.append([kind, corner, L_SUB, f"{slope:.1f}", f"{vth:.4f}", f"{1e3 * (vth - vth_tt):+.1f}"]
                       + ["" if a is None else f"{a:.4e}" for a in at])
    write_csv(outdir / "subthreshold.csv",
              ["device", "corner", "l_um", "slope_mv_per_dec", "vth_cc_v", "vth_shift_from_tt_mv"]
              + [f"id_per_w_at_{v:.2f}v_a_per_um" for v in VGS_TABLE], sub)
    return curves, sub


def settled(t, v, t_end, level, high, name):
    """Fail unless v is within 5% of VDD of its rail just before t_end."""
    k = max(int(np.searchsorted(t, t_end)) - 1, 0)
    if (v[k] < level) if high else (v[k] > level):
        raise SweepError(f"{name}: output at {v[k]:.3f} V, not at its rail, before {t_end:.4g} s "
                         "(half a period too short)")


def static_current(t, i, t_end, span):
    """Mean of i over the last `span` seconds before t_end: the settled (leakage) current."""
    m = (t > t_end - span) & (t <= t_end)
    if m.sum() < 2:
        raise SweepError(f"too few points to take the settled current before {t_end:.4g} s")
    return float(np.mean(i[m]))


def starved_table(outdir):
    vdd = corner_vdd(header("tt"))
    half = vdd / 2
    rows = []
    for current in STARVE_CURRENTS:
        name = f"starved_{current * 1e9:g}n"
        d = read_wrdata(outdir / f"{name}.dat",
                        ["time", "v(n1)", "v(n2)", "i(vddd)", "i(vm)", "v(vbn)", "v(vbp)"])
        p = starved_period(current)
        t, n1, n2, isup, ivm = d["time"], d["v(n1)"], d["v(n2)"], -d["i(vddd)"], d["i(vm)"]
        # Second period.  Window A = [1.25 p, 1.75 p): the pulse rises, n1 falls, n2 (the measured
        # stage's output) rises.  Window B = [1.75 p, 2.25 p): n1 rises, n2 falls.
        a0, a1, b1 = 1.25 * p, 1.75 * p, 2.25 * p
        settled(t, n2, a1, 0.95 * vdd, True, name)
        settled(t, n2, b1, 0.05 * vdd, False, name)
        t1a = crossing(t, n1, half, a0, False)
        t2a = crossing(t, n2, half, t1a, True)
        t1b = crossing(t, n1, half, a1, True)
        t2b = crossing(t, n2, half, t1b, False)
        t_lh, t_hl = t2a - t1a, t2b - t1b
        td = 0.5 * (t_hl + t_lh)
        # supply energy of the measured stage, less its settled leakage (which would grow with
        # the period, not with the transitions): the output-low leakage until n2 crosses, then
        # the output-high leakage, and the other way round in window B.
        leak_hi = static_current(t, isup, a1, 0.05 * p)
        leak_lo = static_current(t, isup, b1, 0.05 * p)
        e_rise = vdd * (integral(t, isup, a0, a1) - leak_lo * (t2a - a0) - leak_hi * (a1 - t2a))
        e_fall = vdd * (integral(t, isup, a1, b1) - leak_hi * (t2b - a1) - leak_lo * (b1 - t2b))
        # the next stage's effective input capacitance: charge through VM over a full swing
        c_gate = 0.5 * (abs(integral(t, ivm, a0, a1)) + abs(integral(t, ivm, a1, b1))) / vdd
        c_impl = current * td / half
        vbn = float(np.median(d["v(vbn)"]))
        vbp = float(np.median(d["v(vbp)"]))
        rows.append([f"{current:.3e}", f"{vbn:.4f}", f"{vdd - vbp:.4f}", f"{t_hl:.4e}", f"{t_lh:.4e}",
                     f"{td:.4e}", f"{0.5 * (e_rise + e_fall):.4e}", f"{leak_lo:.3e}", f"{leak_hi:.3e}",
                     f"{c_impl * 1e15:.3f}", f"{c_gate * 1e15:.3f}"])
    write_csv(outdir / "starved_delay.csv",
              ["i_starve_a", "vbn_v", "vsg_bp_v", "tphl_s", "tplh_s", "delay_s", "energy_per_transition_j",
               "leak_out_low_a", "leak_out_high_a", "c_implied_ff", "c_in_next_stage_ff"], rows)
    return rows


def fo4_table(outdir):
    rows = []
    for corner in CORNERS:
        vdd = corner_vdd(header(corner))
        p = FO4_PERIOD
        name = f"fo4_{corner}"
        d = read_wrdata(outdir / f"{name}.dat", ["time", "v(n2)", "v(n3)", "i(vm)"])
        t, n2, n3, ivm = d["time"], d["v(n2)"], d["v(n3)"], d["i(vm)"]
        # Second period.  Window A = [1.25 p, 1.75 p): n0 rises, n2 rises, n3 falls; B: the reverse.
        a0, a1, b1 = 1.25 * p, 1.75 * p, 2.25 * p
        settled(t, n3, a1, 0.05 * vdd, False, name)
        settled(t, n3, b1, 0.95 * vdd, True, name)
        t2a = crossing(t, n2, vdd / 2, a0, True)
        t_hl = crossing(t, n3, vdd / 2, t2a, False) - t2a
        t2b = crossing(t, n2, vdd / 2, a1, False)
        t_lh = crossing(t, n3, vdd / 2, t2b, True) - t2b
        c_fall = abs(integral(t, ivm, a0, a1)) / vdd
        c_rise = abs(integral(t, ivm, a1, b1)) / vdd
        rows.append([corner, f"{vdd:g}", f"{t_hl:.4e}", f"{t_lh:.4e}", f"{0.5 * (t_hl + t_lh):.4e}",
                     f"{c_rise * 1e15:.3f}", f"{c_fall * 1e15:.3f}", f"{0.5 * (c_rise + c_fall) * 1e15:.3f}"])
    write_csv(outdir / "inverter_fo4.csv",
              ["corner", "vdd_v", "tphl_s", "tplh_s", "fo4_delay_s", "c_in_rise_ff", "c_in_fall_ff",
               "c_in_ff"], rows)
    return rows


def write_csv(path, head, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(head)
        w.writerows(rows)


# plots

def plots(plotdir, curves, sub, starved, fo4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plotdir.mkdir(parents=True, exist_ok=True)
    src = "sweep_devices.py"
    colors = dict(zip(LENGTHS, ("C0", "C1", "C2", "C3", "C4")))
    style = {"nfet": "-", "pfet": "--"}

    def save(fig, name):
        fig.tight_layout()
        fig.savefig(plotdir / name, dpi=100, metadata={"Software": None})
        plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 4))
    for kind in ("nfet", "pfet"):
        for l in LENGTHS:
            vgs, idw, gmid = curves[kind, "tt", l]
            keep = idw > 1e-12
            ax.semilogx(idw[keep], gmid[keep], style[kind], color=colors[l], lw=1,
                        label=f"L={l:g}" if kind == "nfet" else None)
    ax.set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", ylim=(0, 35),
           title=f"gm/ID vs ID/W, tt, |VDS|=VDD/2; nfet solid, pfet dashed ({src})")
    ax.title.set_fontsize(9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, title="W=1 um", title_fontsize=7)
    save(fig, "sizing_gmid.png")

    fig, ax = plt.subplots(figsize=(6, 4))
    for kind in ("nfet", "pfet"):
        for l in LENGTHS:
            vgs, idw, gmid = curves[kind, "tt", l]
            ax.plot(vgs, gmid, style[kind], color=colors[l], lw=1,
                    label=f"L={l:g}" if kind == "nfet" else None)
    ax.set(xlabel="|VGS| (V)", ylabel="gm/ID (1/V)", ylim=(0, 35),
           title=f"gm/ID vs |VGS|, tt, |VDS|=VDD/2; nfet solid, pfet dashed ({src})")
    ax.title.set_fontsize(9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, title="W=1 um", title_fontsize=7)
    save(fig, "sizing_gmid_vgs.png")

    fig, ax = plt.subplots(figsize=(6, 4))
    ccol = {"tt": "C0", "ss_cold": "C3", "ff_hot": "C2"}
    for kind in ("nfet", "pfet"):
        for corner in CORNERS:
            vgs, idw, _ = curves[kind, corner, L_SUB]
            keep = (vgs <= 1.2) & (idw * W_CHART >= ID_FLOOR)
            ax.semilogy(vgs[keep], idw[keep], style[kind], color=ccol[corner], lw=1,
                        label=corner if kind == "nfet" else None)
    ax.axvspan(0.3, 0.6, color="0.9")
    ax.set(xlabel="|VGS| (V)", ylabel="ID/W (A/um)", ylim=(1e-14, 1e-4), xlim=(0, 1.2),
           title=f"ID/W at W=1 L=2 um, |VDS|=VDD/2; nfet solid, pfet dashed ({src})")
    ax.title.set_fontsize(9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    save(fig, "sizing_subthreshold.png")

    i = np.array([float(r[0]) for r in starved])
    td = np.array([float(r[5]) for r in starved])
    en = np.array([float(r[6]) for r in starved])
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.loglog(i, td * 1e9, "o-", color="C0", ms=3, label="delay per stage (ns)")
    ax.set(xlabel="starving current (A)", ylabel="delay per stage (ns)")
    ax2 = ax.twinx()
    ax2.semilogx(i, en * 1e15, "s--", color="C3", ms=3, label="energy per transition (fJ)")
    ax2.set(ylabel="energy per transition (fJ)", ylim=(0, 1.1 * en.max() * 1e15))
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"Starved stage (starvers W=1 L=2) into an identical stage, tt ({src})", fontsize=9)
    fig.legend(loc="upper right", bbox_to_anchor=(0.85, 0.88), fontsize=7)
    save(fig, "sizing_starved.png")

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(6, 4))
    names = [r[0] for r in fo4]
    a1.bar(names, [float(r[4]) * 1e12 for r in fo4], color="C0")
    a1.set_ylabel("FO4 delay (ps)")
    a2.bar(names, [float(r[7]) for r in fo4], color="C1")
    a2.set_ylabel("effective input capacitance (fF)")
    for a in (a1, a2):
        a.grid(True, axis="y", lw=0.3)
        a.tick_params(labelsize=8)
    fig.suptitle(f"Inverter 0.84/0.42 um, L=0.15 um, FO4 ({src})", fontsize=9)
    save(fig, "sizing_inverter.png")


# main

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir", type=Path)
    ap.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    args = ap.parse_args(argv)
    start = time.monotonic()
    decks = [deck_dc(kind, c) for kind in ("nfet", "pfet") for c in CORNERS]
    decks += [deck_starved(i) for i in STARVE_CURRENTS]
    decks += [deck_fo4(c) for c in CORNERS]
    try:
        run_decks(args.outdir, decks)
        curves, sub = dc_tables(args.outdir)
        starved = starved_table(args.outdir)
        fo4 = fo4_table(args.outdir)
    except SweepError as e:
        sys.exit(f"sweep_devices.py: FAILED\n{e}")
    plots(args.plots, curves, sub, starved, fo4)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep_devices.py: {len(decks)} runs, tables in {args.outdir}, plots in {args.plots}; "
          f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s, wall {time.monotonic() - start:.1f} s")
    for name in ("subthreshold.csv", "starved_delay.csv", "inverter_fo4.csv"):
        print(f"\n{name}")
        print((args.outdir / name).read_text().rstrip())


if __name__ == "__main__":
    main()
