"""Block decks of the balance model, shared by the mismatch and model benches.

Both decks instantiate the blocks in the generator's order (canary, boost, discharge, VCO,
buffer), so each device takes the draw it takes in a schematic whole-generator run of the same
seed; the canary only sleeps. The vco deck finds f(V_CTRL) near a target frequency with the VCO
loaded by the discharge cell and the buffer; the boost deck measures the charge of one 1 MHz
canary cycle per code at two V, I_UP, and the discharge cell's charge per cycle at 7.5 MHz.

back_annotate() gives the model the drawn core's wires: every capacitor of the extracted gt_core
placed on the schematic blocks' own nets (see there).
"""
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
# the generator's leaf blocks in the order gyrotrack.spice and gt_core.spice instantiate them,
# but gt_start (after the VCO): it rests while the loop runs, and the blocks before it keep their
# draws; only the buffer takes those that gt_start takes in the generator
ORDER = ("gt_canary", "gt_boost", "gt_discharge", "gt_vco", "gt_buffer")
BOOST_CODES = (0, 1, 2, 4, 8, 15)
ALL_CODES = tuple(range(16))
V_START = 0.50          # first VCO run; then the log-f secant towards the target
T_FIRST = 2.5e-6        # its length: five rises at 0.5 V for the slowest samples at ss_cold
# largest steps: the VCO's at 7.5 MHz (scaled with its period), the boost deck's. Halved, each
# moved f by under 0.8% and the charges by under 0.03% (design notes, mismatch bench 9)
T_MAX_VCO = 4e-9
T_MAX_BOOST = 80e-9
V_STEP = 0.012          # VCO points either side of the target's estimate
V_BOOST = 0.004         # boost and discharge points either side of it (see boost_results)
V_MERGE = 0.004         # the first VCO run is dropped when it lies this near a later one
T_PAUSE = 0.6           # the first run pauses at this share of its length (five rises at 0.5 V
                        # by then in most samples); the others where the estimate puts their
                        # 11th rise, and run on to their end only if it has not come
T_OSC = 1e-6
T_DN = 1 / F_DN
T_QUIET = 2e-6          # OSC low at the start: I_UP at the low V
T_CHANGE = 0.1e-6       # V and code change this far into a boost cycle (OSC low)
T_DN0 = 0.2e-6          # first discharge clock edge
N_DN = 12               # discharge cycles at each V
C_METER = 0.1e-12       # charge meters: volts to coulombs
# estimated wire loads of the schematic top level (gt_core, gyrotrack), in F
WIRES = {"vco": 11e-15, "vrun": 6e-15, "osc": 10e-15}
CORE_PORTS = ("VDD", "VSS", "WAKE", "OSC", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "IUPREF",
              "VCTRL", "VCO", "VRUN", "IBP")
# the core's children and the prefix the extraction gives their nets
CHILDREN = {"xboost_": "gt_boost", "xdis_": "gt_discharge", "xvco_": "gt_vco",
            "xstart_": "gt_start"}
# the start preset is in no block deck: once the loop runs it rests (dt at VSS, rm and the
# stacks at VDD), so a capacitor to one of its nets is one to ground for the other side
QUIET = {"gt_start"}
# core ports that the block decks hold from a source, or that rest (IBP, the canary's bias): a
# wire between two of them moves nothing
HELD = {"VDD", "VSS", "VCTRL", "WAKE", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "IUPREF", "IBP"}


class BenchError(Exception):
    pass


def defined(text):
    return {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def includes(netlist, more=()):
    """The deck's .include lines: the netlist and `more`, then each block they do not define,
    from cells/."""
    have = set()
    out = []
    for path in (netlist,) + tuple(more):
        with open(path) as fh:
            have |= defined(fh.read())
        out.append(f".include {path}")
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


def farads(c):
    return f"{c * 1e15:.6g}f"


def instances(boost, dis, vco, wires=None):
    """The five blocks in the generator's order; each argument is that block's port list."""
    w = WIRES if wires is None else wires
    label = ("estimated wire loads of the VCO and VRUN nets (gt_core, gyrotrack)" if wires is None
             else "the extracted core's wires on the VCO and VRUN nets")
    return "\n".join([
        "* canary asleep: here only so that the blocks after it take the generator's draws",
        "xcan vdd 0 0 ican osc_c pb_c gt_canary",
        "ican 0 ican dc 0",
        f"xboost vdd 0 {boost} gt_boost",
        f"xdis vdd 0 {dis} gt_discharge",
        f"xvco vdd 0 {vco} gt_vco",
        "xbuf vdd 0 vco out gt_buffer",
        "cout out 0 150f",
        f"* {label}",
        f"cwvco vco 0 {farads(w['vco'])}",
        f"cwrun vrun 0 {farads(w['vrun'])}"])


def vco_deck(header, inc, f_target=F_DN, v_start=V_START, t_first=T_FIRST, wires=None,
             prefix="vcorun", tmax=T_MAX_VCO):
    """VCO runs from sleep: one at v_start (t_first long), one at the V that 35 mV per e-fold
    gives for f_target, then V* -+ V_STEP, V* from the log-f secant of the first two; tmax is
    the simulator's largest step."""
    body = instances("wkb vrb oscb 0 0 0 0 iupb vcb", "vco vvd", "wake vv vco vrun", wires)
    ft = re.sub(r"e\+0*(\d)", r"e\1", f"{f_target:.6g}")
    tm = f"{tmax * 1e9:.6g}n"

    def run(t_pause, t_stop, need):
        """A run to t_stop that pauses at t_pause and goes on only if the VCO has not yet risen
        `need` times. The steps up to the pause are the whole run's; after a resume they differ a
        little (the ratios within 0.03%, design notes, mismatch bench 9)."""
        return f"""stop when time > {t_pause}
tran 1n {t_stop} 0 {tm}
delete all
let hi = v(vco) gt vh
let nn = length(hi)
let nrise = mean((hi[1,nn-1] - hi[0,nn-2]) gt 0.5)*(nn-1)
if nrise < {need - 0.5}
  resume
end"""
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
vv vv 0 {v_start:.6g}
vvd vvd 0 {v_start:.6g}
vwk wks 0 pwl(0 0 100n 0 101n {{vdd}})
rwk wks wake 1k
{body}
* bench charge meter: v(qd) is the charge drawn from vvd over 0.1 pF
fqd qd 0 vvd 1
cqd qd 0 0.1p
rqd qd 0 1e15
* KLU: the same figures as Sparse to the last digit, in about 15% less time
.options klu
.ic v(xvco.en)=0 v(qd)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vh = @vdd[dc]/2
save v(vco) v(qd)
set vs = {v_start:.6g}
alter vv dc = $vs
alter vvd dc = $vs
{run(f"{T_PAUSE * t_first * 1e6:.6g}u", f"{t_first * 1e6:.6g}u", 5)}
echo "vco_run 0 = $vs"
wrdata {prefix}0 v(vco) v(qd)
meas tran ta when v(vco)=vh rise=2
meas tran tb when v(vco)=vh rise=5
let fa = 3/(tb - ta)
set v0 = $vs
set f0 = "$&fa"
let vn = $vs + 0.035*ln({ft}/fa)
* keep the secant's two points apart
if abs(vn - $v0) < 0.006
  let vn = $v0 - 0.01
end
let tn = 0.25e-6 + 11.5/(0.8*fa*exp((vn - $v0)/0.035))
let tp = 0.25e-6 + 11.5/(fa*exp((vn - $v0)/0.035))
set vs = "$&vn"
set tst = "$&tn"
set tps = "$&tp"
alter vv dc = $vs
alter vvd dc = $vs
{run("$tps", "$tst", 11)}
echo "vco_run 1 = $vs"
wrdata {prefix}1 v(vco) v(qd)
meas tran ta when v(vco)=vh rise=3
meas tran tb when v(vco)=vh rise=11
let fb = 8/(tb - ta)
let sl = ($vs - $v0)/ln(fb/$f0)
let vc = $vs + sl*ln({ft}/fb)
let vn = vc - {V_STEP}
let tn = 0.25e-6 + 11.5/(0.8*{ft}*exp(-{V_STEP}/sl))
let vn3 = vc + {V_STEP}
let tn3 = 0.25e-6 + 11.5/(0.8*{ft}*exp({V_STEP}/sl))
let tp = 0.25e-6 + 11.5/({ft}*exp(-{V_STEP}/sl))
let tp3 = 0.25e-6 + 11.5/({ft}*exp({V_STEP}/sl))
set vs = "$&vn"
set tst = "$&tn"
set tps = "$&tp"
set vs3 = "$&vn3"
set tst3 = "$&tn3"
set tps3 = "$&tp3"
alter vv dc = $vs
alter vvd dc = $vs
{run("$tps", "$tst", 11)}
echo "vco_run 2 = $vs"
wrdata {prefix}2 v(vco) v(qd)
alter vv dc = $vs3
alter vvd dc = $vs3
{run("$tps3", "$tst3", 11)}
echo "vco_run 3 = $vs3"
wrdata {prefix}3 v(vco) v(qd)
.endc
.end
"""


def vco_results(wd, log, vdd, prefix="vcorun"):
    """[(V, f)] of the four runs and [(V, Q_dn)] of the VCO-clocked discharge (runs 1..3)."""
    vs = {int(k): float(v) for k, v in re.findall(r"^vco_run (\d) = (\S+)\s*$", log, re.M)}
    if sorted(vs) != [0, 1, 2, 3]:
        raise BenchError(f"vco runs reported: {sorted(vs)}")
    vco, dn = [], []
    for k in range(4):
        d = m.read_wrdata(os.path.join(wd, f"{prefix}{k}"), ["v(vco)", "v(qd)"])
        t = d["time"]
        e = m.crossings(t, d["v(vco)"], vdd / 2, "rise")
        first, last = (1, 4) if k == 0 else (2, 10)       # rises 2..5, or 3..11
        if len(e) <= last:
            raise BenchError(f"vco run {k} at {vs[k]} V: {len(e)} rising edges, {last + 1} needed")
        # runs 2 and 3 bracket the target; an earlier run that lies near a later one is dropped
        gap = {0: V_MERGE, 1: 0.001}.get(k, 0.0)
        if all(abs(vs[k] - vs[j]) > gap for j in range(k + 1, 4)):
            vco.append((vs[k], (last - first) / (e[last] - e[first])))
        if k:
            q = (m.value_at(t, d["v(qd)"], e[last]) - m.value_at(t, d["v(qd)"], e[first])) * C_METER
            dn.append((vs[k], q / (last - first)))
    return vco, dn


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def step_wave(t0, values, period, t_change, edge):
    """Piecewise-constant levels: values[k] from t0 + k*period + t_change, edges of `edge`."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = t0 + k * period + t_change
        pts += [(t, values[k - 1]), (t + edge, values[k])]
    return pts


def boost_schedule(v_lo, v_hi, codes=BOOST_CODES):
    """(V, code) of each boost cycle: the codes at v_lo, then back at v_hi."""
    return [(v_lo, c) for c in codes] + [(v_hi, c) for c in reversed(codes)]


def boost_deck(header, inc, vdd, v_lo, v_hi, duty=0.5, wires=None, codes=BOOST_CODES):
    """Boost cycles of boost_schedule at 1 MHz (OSC high for `duty` of each cycle, at its end),
    an OSC-low stretch before them at v_lo and one after at v_hi; the discharge clocked at
    7.5 MHz for 12 cycles at v_lo, then 12 at v_hi."""
    sched = boost_schedule(v_lo, v_hi, codes)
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
    body = instances("wkb vrb oscb t0 t1 t2 t3 iupb vcb", "clkd vcd", "0 vv vco vrun", wires)
    tb = "\n".join(f"vt{i} t{i}s 0 {pwl(bits[i])}\nrt{i} t{i}s t{i} 1k" for i in range(4))
    osc_wire = ("* OSC wire (gyrotrack)" if wires is None else "* the extracted core's OSC wire")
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
{osc_wire}
cwosc oscb 0 {farads((WIRES if wires is None else wires)['osc'])}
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
.options klu
.ic v(xvco.en)=0 v(qb)=0 v(qd)=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(qb) v(qd)
tran 2n {t_stop:.6g} 0 {T_MAX_BOOST * 1e9:.6g}n
wrdata boost.dat v(qb) v(qd)
.endc
.end
"""


def boost_results(d, v_lo, v_hi, codes=BOOST_CODES):
    """From the boost deck's charge meters: {code: [(V, Q_up)]}, [(V, I_UP)], [(V, Q_dn)].

    I_UP is the mean current over the OSC-low stretches (before the first cycle, at v_lo; after
    the last, at v_hi). A cycle's window runs from 50 ns after its change to 50 ns before the
    next, and so holds the whole high phase and both its edges; Q_up is the window's charge less
    I_UP over the window."""
    t = d["time"]

    def q(name, a, b):
        return (m.value_at(t, d[name], b) - m.value_at(t, d[name], a)) * C_METER

    sched = boost_schedule(v_lo, v_hi, codes)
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


def measure_region(header, inc, vdd, wd, tag, f_target=F_DN, v_start=V_START,
                   t_first=T_FIRST, wires=None, codes=BOOST_CODES):
    """The vco runs towards f_target, then the boost deck V_BOOST either side of the V found:
    the raw tables {vco, dn_vco, q_up, i_up, q_dn}. The VCO's largest step scales with its
    period from T_MAX_VCO at 7.5 MHz."""
    prefix = "vcorun" if tag in ("sample", "nominal") else f"vcorun_{tag}_"
    tmax = T_MAX_VCO * max(1.0, F_DN / f_target)
    log = m.run_ngspice(wd, f"vco_{tag}", vco_deck(header, inc, f_target, v_start, t_first,
                                                   wires, prefix, tmax))
    vco, dn_vco = vco_results(wd, log, vdd, prefix)
    v_star = v_at(vco, f_target)
    v_lo, v_hi = round(v_star - V_BOOST, 5), round(v_star + V_BOOST, 5)
    m.run_ngspice(wd, f"boost_{tag}", boost_deck(header, inc, vdd, v_lo, v_hi, wires=wires,
                                                 codes=codes))
    d = m.read_wrdata(os.path.join(wd, "boost.dat"), ["v(qb)", "v(qd)"])
    os.replace(os.path.join(wd, "boost.dat"), os.path.join(wd, f"boost_{tag}.dat"))
    q_up, i_up, q_dn = boost_results(d, v_lo, v_hi, codes)
    return {"vco": vco, "dn_vco": dn_vco, "q_up": q_up, "i_up": i_up, "q_dn": q_dn}


def measure_blocks(header, inc, vdd, wd, tag, wires=None, codes=ALL_CODES):
    """Block runs near 7.5 MHz with one header: the model's Blocks and the raw tables."""
    r = measure_region(header, inc, vdd, wd, tag, wires=wires, codes=codes)
    b = gm.blocks_from_dict({"vdd": vdd, "vco": r["vco"], "q_up": r["q_up"], "q_dn": r["q_dn"],
                             "i_up": r["i_up"]}, name=tag)
    with open(os.path.join(wd, f"blocks_{tag}.json"), "w") as fh:
        json.dump(dict(gm.blocks_to_dict(b), dn_vco=r["dn_vco"]), fh, indent=1)
    return b, r


def bit_sum_pct(q_up):
    """Code 15's charge against code 0 plus what each bit adds, in %, at the boost point where
    they differ most (signed: above the bit sum is positive)."""
    need = (0,) + gm.BITS + (15,)
    missing = [c for c in need if c not in q_up]
    if missing:
        raise BenchError(f"boost charge of code(s) {missing} missing")
    tables = {c: tuple(sorted(q_up[c])) for c in need}
    if min(len(t) for t in tables.values()) < 2:
        raise BenchError("a boost code measured at fewer than two points")
    worst = None
    for v, q15 in tables[15]:
        q0 = gm.interp(tables[0], v)
        s = q0 + sum(gm.interp(tables[bit], v) - q0 for bit in gm.BITS)
        if not s > 0:
            raise BenchError(f"bit sum {s} C at {v} V")
        d = (q15 / s - 1) * 100
        if worst is None or abs(d) > abs(worst):
            worst = d
    return worst


def dn_check_pct(b, dn_vco):
    """Worst distance of the VCO-clocked discharge charge from the boost deck's, in %."""
    if not dn_vco:
        raise BenchError("no VCO-clocked discharge points")
    return max(abs(q / gm.Q_dn(b, v) - 1) for v, q in dn_vco) * 100


def outside(b, v):
    lo, hi = gm.span(b)
    return max(0.0, lo - v, v - hi)


def spice_number(s):
    """A SPICE value with an optional scale suffix; BenchError if it is none."""
    mt = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                      s.strip(), re.I)
    if not mt:
        raise BenchError(f"not a SPICE value: {s!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}
    return float(mt.group(1)) * scale.get((mt.group(2) or "").lower(), 1.0)


def subckt_text(text, name):
    """The lines of .subckt name ... .ends, joined; BenchError if absent."""
    mt = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}\s.*?^[ \t]*\.ends\b[^\n]*",
                   text, re.M | re.I | re.S)
    if not mt:
        raise BenchError(f"no subcircuit {name}")
    return mt.group(0)


def flat_core(text):
    """The capacitors [(a, b, C)] of a flat extracted gt_core."""
    body = subckt_text(text, "gt_core")
    lines = body.splitlines()
    ports = lines[0].split()[2:]
    if [p.upper() for p in ports] != list(CORE_PORTS):
        raise BenchError(f"gt_core ports {ports}, not {list(CORE_PORTS)}")
    caps = []
    for ln in lines[1:-1]:
        p = ln.split()
        if not p or p[0][0] in "*.+":
            continue
        kind = p[0][0].lower()
        if kind == "c":
            if len(p) < 4:
                raise BenchError(f"capacitor line unread: {ln!r}")
            caps.append((p[1], p[2], spice_number(p[3])))
        elif kind != "x":
            raise BenchError(f"extracted line unread: {ln!r}")
    return caps


def place(net):
    """(child, local net) of an extracted net; (None, PORT) for a core port; (None, None) for
    an unnamed net (a node inside a series stack, which the extraction leaves unnamed)."""
    if net.upper() in CORE_PORTS:
        return None, net.upper()
    for pre, child in CHILDREN.items():
        if net.lower().startswith(pre):
            return child, net[len(pre):].lower()
    return None, None


def nets_of(sub):
    """Port and device nets of a subcircuit's text, lower case."""
    lines = sub.splitlines()
    nets = {p.lower() for p in lines[0].split()[2:]}
    for ln in lines[1:-1]:
        p = ln.split()
        if p and p[0][0].lower() in "xmc":
            toks = [t for t in p[1:] if "=" not in t]
            nets.update(t.lower() for t in (toks[:-1] if p[0][0].lower() == "x" else toks[:2]))
    return nets


def back_annotate(text, cells):
    """The drawn core's wire capacitance on the schematic blocks.

    text is the netlist with the flat extracted gt_core; cells maps each child to its schematic
    text. A capacitor between two nets of one child, or between a child's net and one of its
    ports, goes into that child between the same nets; between nets of two children, or to a port
    the child lacks, each child's side goes to its VSS. Between two core ports it lands on the
    VCO, VRUN or OSC side as a wire of the deck (wires); between two held ports (supplies, VCTRL,
    static inputs, IBP) it moves nothing in a block deck and is left out, and so is the side of a
    capacitor on an unnamed stack node (bias stacks) or on a net of a quiet child (the start
    preset, in no block deck, at rest while the loop runs: its other side is placed as if to
    ground). Returns ({child: annotated text} of the children that are not quiet, wires {vco,
    vrun, osc}, tally {placed, top, left_out} in F)."""
    caps = flat_core(text)
    subs = {child: subckt_text(t, child) for child, t in cells.items()}
    if set(subs) != set(CHILDREN.values()):
        raise BenchError(f"children {sorted(subs)}, not {sorted(CHILDREN.values())}")
    ports = {c: {p.upper() for p in s.splitlines()[0].split()[2:]} for c, s in subs.items()}
    known = {c: nets_of(s) for c, s in subs.items()}
    extra = {c: [] for c in subs}
    wires = {"vco": 0.0, "vrun": 0.0, "osc": 0.0}
    tally = {"placed": 0.0, "top": 0.0, "left_out": 0.0}

    def add(child, a, b, c):
        for n in (a, b):
            if n.lower() not in known[child]:
                raise BenchError(f"extracted net {n} has no counterpart in {child}")
        extra[child].append(f"cx{len(extra[child])} {a} {b} {c:.6g}")
        tally["placed"] += c

    def local(child, n):
        """n inside child: its own net, its port, else VSS."""
        return n if n.upper() not in CORE_PORTS or n.upper() in ports[child] else "VSS"

    def grounded(child, n):
        """A quiet child's net, checked and then taken as ground: (None, None)."""
        if child in QUIET:
            if n.lower() not in known[child]:
                raise BenchError(f"extracted net {n} has no counterpart in {child}")
            return None, None
        return child, n

    for a, b, c in caps:
        if not c > 0:
            raise BenchError(f"capacitor {a} {b} of {c} F")
        (ca, na), (cb, nb) = grounded(*place(a)), grounded(*place(b))
        if ca is None and cb is None:
            moving = [n.lower() for n in (na, nb) if n and n not in HELD]
            for n in moving:
                wires[n] += c
                tally["top"] += c
            if not moving:
                tally["left_out"] += c
        elif ca is not None and cb is not None and ca != cb:
            add(ca, na, "VSS", c)
            add(cb, nb, "VSS", c)
        elif ca is not None and cb is None and nb is None:
            add(ca, na, "VSS", c)
        elif cb is not None and ca is None and na is None:
            add(cb, nb, "VSS", c)
        else:
            child = ca or cb
            add(child, local(child, na), local(child, nb), c)
    out = {}
    for child, sub in subs.items():
        if child in QUIET:
            continue
        lines = sub.splitlines()
        note = "* the drawn core's wires, back-annotated from its extraction"
        lines[-1:-1] = [note] + extra[child]
        out[child] = "\n".join(lines)
    return out, wires, tally


# the drawn core's leaf blocks, in the order their back-annotated copies are written
LEAVES = ("gt_boost", "gt_discharge", "gt_vco")


def annotate(netlist, wd):
    """(path of the back-annotated blocks or None, wires or None, tally): None for a netlist
    whose gt_core is the schematic, or that holds the schematic blocks alone (the crossings),
    which the decks then simulate as they are."""
    with open(netlist) as fh:
        text = fh.read()
    have = defined(text)
    if set(LEAVES) <= have:
        return None, None, None
    if "gt_core" not in have:
        raise BenchError(f"{netlist} defines neither gt_core nor its blocks")
    cells = {}
    for c in CHILDREN.values():
        with open(os.path.join(ROOT, "cells", f"{c}.spice")) as fh:
            cells[c] = fh.read()
    out, wires, tally = back_annotate(text, cells)
    path = os.path.join(wd, "blocks_drawn.spice")
    with open(path, "w") as fh:
        fh.write("\n\n".join(out[c] for c in LEAVES) + "\n")
    return path, wires, tally
