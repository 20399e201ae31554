#!/usr/bin/env python3
"""mismatch: block runs of one mismatch sample, the balance model, and the sample's own trim.

Both decks instantiate the blocks in the generator's order (canary, boost, discharge, VCO,
buffer), so each device takes the draw it takes in a schematic whole-generator run of the same
seed; the canary only sleeps. The vco deck finds f(V_CTRL) near 7.5 MHz with the VCO loaded by
the discharge cell and the buffer; the boost deck measures the charge of one 1 MHz canary cycle
per code and V, I_UP, and the discharge cell's charge per cycle at 7.5 MHz. The model solves the
balance for every code. The same decks with mismatch off give the nominal code, at which the
untrimmed ratio of every sample is taken.
"""
import bisect
import json
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure as m  # noqa: E402
import gyrotrack_model as gm  # noqa: E402

F_OSC = 1e6
F_DN = 7.5e6
LOW, HIGH = 6.75, 8.25
# the generator's leaf blocks in the order gyrotrack.spice and gt_core.spice instantiate them
ORDER = ("gt_canary", "gt_boost", "gt_discharge", "gt_vco", "gt_buffer")
BOOST_CODES = (0, 1, 2, 4, 8, 15)
V_START = 0.50          # first VCO run; then the log-f secant towards 7.5 MHz
V_STEP = 0.012          # VCO points either side of the 7.5 MHz estimate
V_BOOST = 0.004         # boost and discharge points either side of it (see boost_results)
V_MERGE = 0.004         # the first VCO run is dropped when it lies this near a later one
SUPERPOS_MAX_PCT = 1.0  # code 15 against code 0 plus its bits: beyond this the bench fails
SPAN_MARGIN = 0.015     # how far beyond the measured points a chosen code's V_CTRL may lie
T_OSC = 1e-6
T_DN = 1 / F_DN
T_QUIET = 2e-6          # OSC low at the start: I_UP at the low V
T_CHANGE = 0.1e-6       # V and code change this far into a boost cycle (OSC low)
T_DN0 = 0.2e-6          # first discharge clock edge
N_DN = 12               # discharge cycles at each V
C_METER = 0.1e-12       # charge meters: volts to coulombs


class BenchError(Exception):
    pass


def defined(text):
    return {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def includes(netlist):
    """The deck's .include lines: the netlist, then each block it does not define, from cells/."""
    with open(netlist) as fh:
        have = defined(fh.read())
    out = [f".include {netlist}"]
    for c in ORDER:
        if c not in have:
            path = os.path.join(ROOT, "cells", f"{c}.spice")
            if not os.path.isfile(path):
                raise BenchError(f"no netlist of {c}")
            out.append(f".include {path}")
    return "\n".join(out)


def nominal_header(text):
    """The header with mismatch switched off; None if it already is."""
    pat = re.compile(r"^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)(\S+)\s*$", re.M | re.I)
    found = pat.findall(text)
    if len(found) != 1:
        raise BenchError(f"the header sets MC_MM_SWITCH {len(found)} times, not once")
    if float(found[0][1]) == 0:
        return None
    return pat.sub(r"\g<1>0", text)


def instances(boost, dis, vco):
    """The five blocks in the generator's order; each argument is that block's port list."""
    return "\n".join([
        "* canary asleep: here only so that the blocks after it take the generator's draws",
        "xcan vdd 0 0 ican osc_c gt_canary",
        "ican 0 ican dc 0",
        f"xboost vdd 0 {boost} gt_boost",
        f"xdis vdd 0 {dis} gt_discharge",
        f"xvco vdd 0 {vco} gt_vco",
        "xbuf vdd 0 vco out gt_buffer",
        "cout out 0 150f",
        "* estimated wire loads of the VCO and VRUN nets (gt_core, gyrotrack)",
        "cwvco vco 0 11f",
        "cwrun vrun 0 6f"])


def vco_deck(header, inc):
    """VCO runs from sleep: one at V_START, one at the V that 35 mV per e-fold gives for 7.5 MHz,
    then V* -+ V_STEP, V* from the log-f secant of the first two."""
    body = instances("wkb vrb oscb 0 0 0 0 iupb vcb", "vco vvd", "wake vv vco vrun")
    return f"""mismatch: vco runs
.include {header}
{inc}
vdd vdd 0 {{vdd}}
* boost idle: asleep, OSC low
vwkb wkb 0 0
vrb vrb 0 0
voscb oscb 0 0
iupb 0 iupb dc 0
vcb vcb 0 0
vv vv 0 {V_START}
vvd vvd 0 {V_START}
vwk wks 0 pwl(0 0 100n 0 101n {{vdd}})
rwk wks wake 1k
{body}
* bench charge meter: v(qd) is the charge drawn from vvd over 0.1 pF
fqd qd 0 vvd 1
cqd qd 0 0.1p
rqd qd 0 1e15
.ic v(xvco.en)=0 v(qd)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]/2
save v(vco) v(qd)
set vs = {V_START}
alter vv dc = $vs
alter vvd dc = $vs
tran 1n 1.5u 0 2n
echo "vco_run 0 = $vs"
wrdata vcorun0 v(vco) v(qd)
meas tran ta when v(vco)=vh rise=2
meas tran tb when v(vco)=vh rise=5
let fa = 3/(tb - ta)
set v0 = $vs
set f0 = "$&fa"
let vn = $vs + 0.035*ln(7.5e6/fa)
* keep the secant's two points apart
if abs(vn - $v0) < 0.006
  let vn = $v0 - 0.01
end
let tn = 0.25e-6 + 11.5/(0.8*fa*exp((vn - $v0)/0.035))
set vs = "$&vn"
set tst = "$&tn"
alter vv dc = $vs
alter vvd dc = $vs
tran 1n $tst 0 2n
echo "vco_run 1 = $vs"
wrdata vcorun1 v(vco) v(qd)
meas tran ta when v(vco)=vh rise=3
meas tran tb when v(vco)=vh rise=11
let fb = 8/(tb - ta)
let sl = ($vs - $v0)/ln(fb/$f0)
let vc = $vs + sl*ln(7.5e6/fb)
let vn = vc - {V_STEP}
let tn = 0.25e-6 + 11.5/(0.8*7.5e6*exp(-{V_STEP}/sl))
let vn3 = vc + {V_STEP}
let tn3 = 0.25e-6 + 11.5/(0.8*7.5e6*exp({V_STEP}/sl))
set vs = "$&vn"
set tst = "$&tn"
set vs3 = "$&vn3"
set tst3 = "$&tn3"
alter vv dc = $vs
alter vvd dc = $vs
tran 1n $tst 0 2n
echo "vco_run 2 = $vs"
wrdata vcorun2 v(vco) v(qd)
alter vv dc = $vs3
alter vvd dc = $vs3
tran 1n $tst3 0 2n
echo "vco_run 3 = $vs3"
wrdata vcorun3 v(vco) v(qd)
.endc
.end
"""


def vco_results(wd, log, vdd):
    """[(V, f)] of the four runs and [(V, Q_dn)] of the VCO-clocked discharge (runs 1..3)."""
    vs = {int(k): float(v) for k, v in re.findall(r"^vco_run (\d) = (\S+)\s*$", log, re.M)}
    if sorted(vs) != [0, 1, 2, 3]:
        raise BenchError(f"vco runs reported: {sorted(vs)}")
    vco, dn = [], []
    for k in range(4):
        d = m.read_wrdata(os.path.join(wd, f"vcorun{k}"), ["v(vco)", "v(qd)"])
        t = d["time"]
        e = m.crossings(t, d["v(vco)"], vdd / 2, "rise")
        first, last = (1, 4) if k == 0 else (2, 10)       # rises 2..5, or 3..11
        if len(e) <= last:
            raise BenchError(f"vco run {k} at {vs[k]} V: {len(e)} rising edges, {last + 1} needed")
        # runs 2 and 3 bracket 7.5 MHz; an earlier run that lies near a later one is dropped
        gap = {0: V_MERGE, 1: 0.001}.get(k, 0.0)
        if all(abs(vs[k] - vs[j]) > gap for j in range(k + 1, 4)):
            vco.append((vs[k], (last - first) / (e[last] - e[first])))
        if k:
            q = (interp_at(t, d["v(qd)"], e[last]) - interp_at(t, d["v(qd)"], e[first])) * C_METER
            dn.append((vs[k], q / (last - first)))
    return vco, dn


def interp_at(t, y, tq):
    if not t[0] <= tq <= t[-1]:
        raise m.MeasureError(f"{tq} s outside the waveform")
    hi = min(max(bisect.bisect_right(t, tq), 1), len(t) - 1)
    lo = hi - 1
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (tq - t[lo]) * (y[hi] - y[lo]) / (t[hi] - t[lo])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_wave(t0, values, period, t_change, edge):
    """Piecewise-constant levels: values[k] from t0 + k*period + t_change, edges of `edge`."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = t0 + k * period + t_change
        pts += [(t, values[k - 1]), (t + edge, values[k])]
    return pts


def boost_schedule(v_lo, v_hi):
    """(V, code) of each boost cycle: the codes at v_lo, then back at v_hi."""
    return [(v_lo, c) for c in BOOST_CODES] + [(v_hi, c) for c in reversed(BOOST_CODES)]


def boost_deck(header, inc, vdd, v_lo, v_hi, duty=0.5):
    """Boost cycles of boost_schedule at 1 MHz (OSC high for `duty` of each cycle, at its end),
    an OSC-low stretch before them at v_lo and one after at v_hi; the discharge clocked at
    7.5 MHz for 12 cycles at v_lo, then 12 at v_hi."""
    sched = boost_schedule(v_lo, v_hi)
    n = len(sched)
    t0 = T_QUIET
    t_end = t0 + n * T_OSC
    osc = [(0.0, 0.0)]
    for k in range(n):
        a = t0 + (k + 1 - duty) * T_OSC
        b = t0 + (k + 1) * T_OSC
        osc += [(a, 0.0), (a + 3e-9, vdd), (b, vdd), (b + 3e-9, 0.0)]
    # V and code change T_CHANGE into each cycle (OSC low); then V goes to v_hi for the last
    # OSC-low stretch
    vcb = step_wave(t0, [s[0] for s in sched] + [v_hi], T_OSC, T_CHANGE, 2e-9)
    codes = [s[1] for s in sched] + [0]
    bits = [step_wave(t0, [vdd * ((c >> i) & 1) for c in codes], T_OSC, T_CHANGE, 1e-9)
            for i in range(4)]
    clk = [(0.0, 0.0)]
    for k in range(2 * N_DN):
        a = T_DN0 + k * T_DN
        clk += [(a, 0.0), (a + 1e-9, vdd), (a + 0.5 * T_DN, vdd), (a + 0.5 * T_DN + 1e-9, 0.0)]
    # the discharge's V steps a quarter period before its cycle N_DN, in phase B (clock high)
    t_dn_step = T_DN0 + (N_DN - 0.25) * T_DN
    vcd = [(0.0, v_lo), (t_dn_step, v_lo), (t_dn_step + 2e-9, v_hi)]
    t_stop = t_end + 1.6e-6
    body = instances("wkb vrb oscb t0 t1 t2 t3 iupb vcb", "clkd vcd", "0 vv vco vrun")
    tb = "\n".join(f"vt{i} t{i}s 0 {pwl(bits[i])}\nrt{i} t{i}s t{i} 1k" for i in range(4))
    return f"""mismatch: boost and discharge runs
.include {header}
{inc}
vdd vdd 0 {{vdd}}
vwkb wkbs 0 {{vdd}}
rwkb wkbs wkb 1k
vrb vrbs 0 {{vdd}}
rrb vrbs vrb 1k
vosc oscs 0 {pwl(osc)}
rosc oscs oscb 1k
* OSC wire (gyrotrack)
cwosc oscb 0 10f
{tb}
iupb 0 iupb dc 10n
vcb vcb 0 {pwl(vcb)}
vclk clks 0 {pwl(clk)}
rclk clks clkd 1k
vcd vcd 0 {pwl(vcd)}
* VCO asleep
vv vv 0 0
{body}
* bench charge meters: v(qb), v(qd) are the charges into vcb and drawn from vcd over 0.1 pF
fqb 0 qb vcb 1
cqb qb 0 0.1p
rqb qb 0 1e15
fqd qd 0 vcd 1
cqd qd 0 0.1p
rqd qd 0 1e15
.ic v(xvco.en)=0 v(qb)=0 v(qd)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(qb) v(qd)
tran 2n {t_stop:.6g} 0 20n
wrdata boost.dat v(qb) v(qd)
.endc
.end
"""


def boost_results(d, v_lo, v_hi):
    """From the boost deck's charge meters: {code: [(V, Q_up)]}, [(V, I_UP)], [(V, Q_dn)].

    I_UP is the mean current over the OSC-low stretches (before the first cycle, at v_lo; after
    the last, at v_hi). A cycle's window runs from 50 ns after its change to 50 ns before the
    next, and so holds the whole high phase and both its edges; Q_up is the window's charge less
    I_UP over the window."""
    t = d["time"]

    def q(name, a, b):
        return (interp_at(t, d[name], b) - interp_at(t, d[name], a)) * C_METER

    sched = boost_schedule(v_lo, v_hi)
    t_end = T_QUIET + len(sched) * T_OSC
    a, b = 0.5e-6, T_QUIET
    i_lo = q("v(qb)", a, b) / (b - a)
    a, b = t_end + T_CHANGE + 0.3e-6, t_end + 1.5e-6
    i_hi = q("v(qb)", a, b) / (b - a)
    i_up = {v_lo: i_lo, v_hi: i_hi}
    q_up = {}
    for k, (v, code) in enumerate(sched):
        a = T_QUIET + k * T_OSC + T_CHANGE + 50e-9
        b = a + T_OSC - 100e-9
        q_up.setdefault(code, []).append((v, q("v(qb)", a, b) - i_up[v] * (b - a)))
    q_dn = []
    for v, first in ((v_lo, 3), (v_hi, N_DN + 3)):
        # mid phase B to mid phase B, over the last N_DN - 4 cycles of each level
        a = T_DN0 + (first + 0.25) * T_DN
        b = a + (N_DN - 4) * T_DN
        q_dn.append((v, q("v(qd)", a, b) / (N_DN - 4)))
    return q_up, [(v_lo, i_lo), (v_hi, i_hi)], q_dn


def v_at(vco, f):
    """V where the VCO table reaches f (log-f interpolation, inverted)."""
    return gm.interp(tuple(sorted((math.log(fk), v) for v, fk in vco)), math.log(f))


def measure_blocks(header, inc, vdd, wd, tag):
    """Block runs with one header: the model's Blocks, and the discharge check points."""
    log = m.run_ngspice(wd, f"vco_{tag}", vco_deck(header, inc))
    vco, dn_vco = vco_results(wd, log, vdd)
    v_star = v_at(vco, F_DN)
    v_lo, v_hi = round(v_star - V_BOOST, 5), round(v_star + V_BOOST, 5)
    m.run_ngspice(wd, f"boost_{tag}", boost_deck(header, inc, vdd, v_lo, v_hi))
    d = m.read_wrdata(os.path.join(wd, "boost.dat"), ["v(qb)", "v(qd)"])
    os.replace(os.path.join(wd, "boost.dat"), os.path.join(wd, f"boost_{tag}.dat"))
    q_up, i_up, q_dn = boost_results(d, v_lo, v_hi)
    b = gm.blocks_from_dict({"vdd": vdd, "vco": vco, "q_up": q_up, "q_dn": q_dn,
                             "i_up": i_up}, name=tag)
    with open(os.path.join(wd, f"blocks_{tag}.json"), "w") as fh:
        json.dump(dict(gm.blocks_to_dict(b), code15=q_up[15], dn_vco=dn_vco), fh, indent=1)
    sup = checks(b, q_up, dn_vco)[0]
    if sup > SUPERPOS_MAX_PCT:
        raise BenchError(f"{tag}: code 15 lies {sup:.2f}% from code 0 plus its bits: the boost "
                         "charge is not the sum of its bits here")
    return b, q_up, dn_vco


def checks(b, q_up, dn_vco):
    """Worst superposition error of code 15 and worst VCO-clocked discharge difference, in %."""
    sup = max(abs(gm.Q_up(b, v, 15) / q - 1) for v, q in q_up[15]) * 100
    dn = max(abs(q / gm.Q_dn(b, v) - 1) for v, q in dn_vco) * 100
    return sup, dn


def outside(b, v):
    lo, hi = gm.span(b)
    return max(0.0, lo - v, v - hi)


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    inc = includes(os.environ["SIGNOFF_NETLIST"])
    with open(header) as fh:
        nominal = nominal_header(fh.read())
    b, q_up, dn_vco = measure_blocks(header, inc, vdd, wd, "sample")
    if nominal is None:
        bn = b
    else:
        hn = os.path.join(wd, "header_nominal.spice")
        with open(hn, "w") as fh:
            fh.write(nominal)
        bn = measure_blocks(hn, inc, vdd, wd, "nominal")[0]
    ratios, code, clamped = gm.trim(b, F_OSC)
    code_nom = gm.trim(bn, F_OSC)[1]
    v = gm.V_CTRL(b, code, F_OSC)
    v_un = gm.V_CTRL(b, code_nom, F_OSC)
    far = max(outside(b, v), outside(b, v_un))
    if far > SPAN_MARGIN:
        raise BenchError(f"V_CTRL {v:.4f} / {v_un:.4f} V lies {far * 1e3:.1f} mV outside the "
                         f"measured points {gm.span(b)}")
    sup, dn = checks(b, q_up, dn_vco)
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
    except (BenchError, m.MeasureError, gm.ModelError, KeyError, OSError) as e:
        print(f"mismatch: {e}", file=sys.stderr)
        sys.exit(1)
