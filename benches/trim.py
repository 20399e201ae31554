#!/usr/bin/env python3
"""trim search at 1 MHz in one run (mid code, computed code, its neighbour), then at tt a cold wake
at 100 kHz at the code picked.

The run pauses after each code's segment to set the next code; the figures come from the
waveform: each code's ratio over the last 10 canary cycles it was in force, read from the TRIM pins.
The 100 kHz run starts asleep from its operating point; its ratio is the mean of its last 5 cycles,
which must lie within SETTLED_PCT of the 5 before them.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure as m  # noqa: E402

MID = 7
TARGET = 7.5
T1, T2, T3 = 35e-6, 57e-6, 79e-6      # ends of the three 1 MHz segments
T_LOW = 250e-6                        # the 100 kHz run at tt: 25 canary cycles; the ratio was
# still 1.5% under its final one 12 cycles after the wake (170 us: rise 26.8% against 31.9%)
SETTLED_PCT = 1.0                     # the last 5 cycles against the 5 before them
# its largest step: fVCO near 1 MHz; 8 ns against 4 ns moved fVCO by 0.01% (design notes, set-up 7)
TMAX_LOW = 8e-9

# IREF calibration on the canary alone (the frequency is close to proportional to IREF); the
# whole generator would cost a 2 ns step over every calibration run
CANARY = """\
canary calibration
.include {hdr}
.include {net}
vdd vdd 0 {{vdd}}
iref 0 iref pwl(0 200n 1 200n)
* the source ends at its compliance: a diode to the bench's reference rail vrs (VDD - 0.5 V)
* takes its current while the IP holds the pin open, before the wake (review R14)
vrs rs 0 {{vdd-0.5}}
drs iref rs dclamp
.model dclamp d(is=1e-15)
vwk wks 0 pwl(0 0 1u 0 1.001u {{vdd}})
rwk wks wake 1k
xcan vdd 0 wake iref osc pb gt_canary
* osc's loads in the generator: two minimum nand inputs (boost, test output) and 10 fF of wire
vtst tst 0 0
xl1 vdd 0 tst osc l1 gt_oscout
xl2 vdd 0 tst osc l2 gt_oscout
cw osc 0 10f
.control
set num_threads=1
let vh = @vdd[dc]/2
let ir = 200e-9
let ir1 = 0
let ir2 = 0
{cal1}
{cal2}
echo "cal_ir1 = $&ir1"
echo "cal_ir2 = $&ir2"
.endc
.end
"""

CALIBRATE = """\
let k = 0
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 10n {tcal} 0 2n
  meas tran cal_t1 when v(osc)=$&vh rise={r1}
  meas tran cal_t2 when v(osc)=$&vh rise={r2}
  let fm = {nper}/(cal_t2-cal_t1)
  let ir = ir*{f}/fm
  let k = k + 1
end
let {name} = ir
"""

# Estimate of the ratio over the 10 canary cycles est_a..est_b that end before {t}: the CLK
# periods from the first CLK rise after est_a (est_c) to the first after est_b (est_d), over
# their time, times the canary period. Timed, as the figures are, so that both pick one code; a
# count of CLK edges in the window is good to +-1 edge (1.3%) only. The window starts 11.5 us
# before {t}, so that est_d comes before {t} with a canary 1% slow.
ESTIMATE = """\
let tw = {t} - 11.5e-6
meas tran est_a when v(xdut.osc)=$&vh rise=1 td=$&tw
meas tran est_b when v(xdut.osc)=$&vh rise=11 td=$&tw
meas tran est_c when v(clk)=$&vh rise=1 td=$&est_a
meas tran est_d when v(clk)=$&vh rise=1 td=$&est_b
let hi = v(clk) gt vh
let n = length(hi)
let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let tn = time[1,n-1]
let inwin = (tn gt est_c)*(tn lt est_d)
let rr = mean(up*inwin)*(n-1)/(est_d - est_c)*(est_b - est_a)/10
echo "estimate before {t} s: $&rr"
"""

SETCODE = """\
let b0 = cn - 2*floor(cn/2)
let b1 = floor(cn/2) - 2*floor(cn/4)
let b2 = floor(cn/4) - 2*floor(cn/8)
let b3 = floor(cn/8)
let v0 = vd*b0
let v1 = vd*b1
let v2 = vd*b2
let v3 = vd*b3
alter vt0 dc = $&v0
alter vt1 dc = $&v1
alter vt2 dc = $&v2
alter vt3 dc = $&v3
"""


def k_of(code):
    return (10 + code) / 6


def next_code(code, ratio):
    """The code the balance needs, from one measured point and R ~ k^0.9 (unclamped)."""
    k_need = k_of(code) * (TARGET / ratio) ** (1 / 0.9)
    return round(6 * k_need - 10)


def choose(results):
    """The code whose ratio lies nearest TARGET (by log distance); ties to the lower code."""
    return min(sorted(results), key=lambda c: abs(math.log(results[c] / TARGET)))


def control(low, ir1, ir2):
    c = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         # every vector that outlives a run is made here, in the const plot, before the first
         # run: a vector first made after a run belongs to that run's plot and is gone after
         # the next one
         "let vd = @vdd[dc]", "let vh = vd/2",
         "let rr = 0", "let r7 = 0", "let r2 = 0",
         "let r3 = 0", "let cn = 0", "let c2 = 0", "let c3 = 0", "let best = 0",
         "let b0 = 0", "let b1 = 0", "let b2 = 0", "let b3 = 0",
         "let v0 = 0", "let v1 = 0", "let v2 = 0", "let v3 = 0", "let ts = 0", "let ts2 = 0",
         "let tw = 0",
         f"let ir1 = {ir1:.6g}", f"let ir2 = {ir2:.6g}"]
    t_end = T3 + (1e-6 if low else 0)       # at tt the pause at T3 picks the code for 100 kHz
    c += ["alter @iref[pwl] = [ 0 $&ir1 1 $&ir1 ]",
          f"stop when time > {T1:.4g}",
          f"tran 10n {t_end:.4g} 0 2n",
          "delete all",
          # mid code segment: estimate, compute the code, clamp it, set it
          ESTIMATE.format(t=f"{T1:.4g}"),
          "let r7 = rr",
          f"let cn = floor(6*({k_of(MID)})*({TARGET}/rr)^(1/0.9) - 10 + 0.5)",
          "if cn < 0\n  let cn = 0\nend",
          "if cn > 15\n  let cn = 15\nend",
          "let c2 = cn",
          SETCODE,
          f"stop when time > {T2:.4g}",
          "resume",
          "delete all",
          ESTIMATE.format(t=f"{T2:.4g}"),
          "let r2 = rr",
          # the neighbour towards the target, kept inside 0..15
          "if rr < 7.5\n  let cn = c2 + 1\nelse\n  let cn = c2 - 1\nend",
          "if cn < 0\n  let cn = 0\nend",
          "if cn > 15\n  let cn = 15\nend",
          "let c3 = cn",
          SETCODE]
    if low:
        c += [f"stop when time > {T3:.4g}",
              "resume",
              "delete all",
              ESTIMATE.format(t=f"{T3:.4g}"),
              "let r3 = rr",
              # the code nearest the target by the estimates, then the step to 100 kHz
              "let cn = 7",
              "let best = abs(ln(r7/7.5))",
              "if abs(ln(r2/7.5)) < best\n  let cn = c2\n  let best = abs(ln(r2/7.5))\nend",
              "if abs(ln(r3/7.5)) < best\n  let cn = c3\nend",
              SETCODE]
    c += ["resume",
          "wrdata trim.dat v(xdut.osc) v(clk) v(trim0) v(trim1) v(trim2) v(trim3)"]
    if low:
        c += ["alter @iref[pwl] = [ 0 $&ir2 1 $&ir2 ]",
              f"tran 10n {T_LOW:.4g} 0 {TMAX_LOW * 1e9:.4g}n",
              "wrdata trim_slow.dat v(xdut.osc) v(clk) v(trim0) v(trim1) v(trim2) v(trim3)"]
    return "\n".join(c)


def canary_deck(low):
    cal1 = CALIBRATE.format(tcal="25u", f="1e6", name="ir1", r1=5, r2=15, nper=10)
    # from ir1/10, near proportional to the rate, two runs reach the 1% the figures need
    cal2 = (CALIBRATE.format(tcal="75u", f="1e5", name="ir2", r1=3, r2=6, nper=3)
            .replace("let k = 0", "let ir = ir1/10\nlet k = 0", 1)
            .replace("while k < 3", "while k < 2", 1)) if low else ""
    return CANARY.format(hdr=os.environ["SIGNOFF_HEADER"], net=os.environ["SIGNOFF_NETLIST"],
                         cal1=cal1, cal2=cal2)


def deck(low, ir1, ir2):
    """The deck text; `low` (tt only) adds the 100 kHz segment."""
    hdr = os.environ["SIGNOFF_HEADER"]
    net = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(HERE, "fixture.inc")) as fh:
        fixture = fh.read().replace("$ROOT", ROOT)
    bits = " ".join(f"b{i}={(MID >> i) & 1}" for i in range(4))
    return (f"trim search{', then 100 kHz' if low else ''}\n"
            f".include {hdr}\n.include {net}\n"
            f".param iref0={ir1:.6g} twake=1u {bits}\n{fixture}\n"
            ".control\n" + control(low, ir1, ir2) + "\n.endc\n.end\n")


def calibrated(log, name):
    """The IREF value the canary deck printed as `name = value`; MeasureError if absent or bad."""
    v = m.echoed(log, name)
    if not 1e-9 < v < 1e-5:
        raise m.MeasureError(f"canary calibration: {name} = {v:g} A is not a bias current")
    return v


def analyse(d, vdd, low, d_low=None):
    """Figures from the waveforms: {code: ratio at 1 MHz}, and at tt (code, ratio at 100 kHz) from
    the 100 kHz run's own waveform d_low."""
    t = d["time"]
    oe = m.crossings(t, d["v(xdut.osc)"], vdd / 2, "rise")
    ce = m.crossings(t, d["v(clk)"], vdd / 2, "rise")
    segs = m.code_segments(t, [d[f"v(trim{i})"] for i in range(4)], vdd)
    t_fast_end = T3 if low else t[-1]
    results = {}
    for code, a, b in segs:
        a_eff, b_eff = a, min(b, t_fast_end)
        edges = [e for e in oe if a_eff <= e <= b_eff]
        if b_eff - a_eff < 20e-6:
            continue   # a switching glitch or the 100 kHz segment
        fosc = m.frequency(edges, 10)
        if abs(fosc / 1e6 - 1) > 0.01:
            raise m.MeasureError(f"code {code}: canary at {fosc:.4g} Hz, not 1 MHz within 1%")
        results[code] = m.mean_ratio(edges, ce, 10)[0]
    if len(results) < 2 and not (len(results) == 1 and MID in results):
        raise m.MeasureError(f"codes measured: {sorted(results)}")
    low_result = None
    if low:
        if d_low is None:
            raise m.MeasureError("no 100 kHz waveform")
        tl = d_low["time"]
        edges = m.crossings(tl, d_low["v(xdut.osc)"], vdd / 2, "rise")
        fosc = m.frequency(edges, 5)
        if abs(fosc / 1e5 - 1) > 0.01:
            raise m.MeasureError(f"100 kHz run: canary at {fosc:.4g} Hz, not 100 kHz within 1%")
        segs_low = m.code_segments(tl, [d_low[f"v(trim{i})"] for i in range(4)], vdd)
        if len(segs_low) != 1:
            raise m.MeasureError(f"the code changed during the 100 kHz run: {segs_low}")
        ce_low = m.crossings(tl, d_low["v(clk)"], vdd / 2, "rise")
        r100, t0, _ = m.mean_ratio(edges, ce_low, 5)
        before = m.mean_ratio([e for e in edges if e <= t0], ce_low, 5)[0]
        if abs(r100 / before - 1) * 100 > SETTLED_PCT:
            raise m.MeasureError(f"100 kHz run not settled: ratio {before:.4f} then {r100:.4f}")
        low_result = (segs_low[0][0], r100)
    return results, low_result


def main():
    low = os.environ.get("SIGNOFF_CORNER") == "tt"
    wd = os.environ.get("SIGNOFF_DIR", ".")
    log = m.run_ngspice(wd, "canary", canary_deck(low))
    ir1 = calibrated(log, "cal_ir1")
    ir2 = calibrated(log, "cal_ir2") if low else ir1 / 10
    m.run_ngspice(wd, "trim", deck(low, ir1, ir2))
    vdd = float(os.environ["SIGNOFF_VDD"])
    d = m.read_wrdata(os.path.join(wd, "trim.dat"),
                      ["v(xdut.osc)", "v(clk)"] + [f"v(trim{i})" for i in range(4)])
    d_low = m.read_wrdata(os.path.join(wd, "trim_slow.dat"),
                          ["v(xdut.osc)", "v(clk)"] + [f"v(trim{i})" for i in range(4)]) if low else None
    results, low_result = analyse(d, vdd, low, d_low)
    for line in report(results, low_result):
        print(line)


def report(results, low_result):
    """The figure lines from the 1 MHz ratios by code and the (code, ratio) of the 100 kHz segment;
    MeasureError when the 100 kHz segment ran at another code than the one picked (review R15)."""
    if MID not in results:
        raise m.MeasureError("no ratio at the mid code")
    want = next_code(MID, results[MID])
    best = choose(results)
    out = [f"ratio_code{c} = {results[c]:.5f}" for c in sorted(results)]
    out += [f"code = {best}", f"clamped = {int(want < 0 or want > 15)}", f"ratio = {results[best]:.5f}"]
    if low_result:
        code_low, r100 = low_result
        if code_low != best:
            raise m.MeasureError(f"the 100 kHz segment ran at code {code_low}, the code picked "
                                 f"from the timed edges is {best}: rise_pct would mix two codes")
        out += [f"code_100k = {code_low}", f"ratio_100k = {r100:.5f}",
                f"rise_pct = {100 * (r100 / results[code_low] - 1):.3f}"]
    return out

if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError) as e:
        print(f"trim: {e}", file=sys.stderr)
        sys.exit(1)
