#!/usr/bin/env python3
"""trim: the production trim search, as a signoff command bench.

At a 1 MHz canary it runs the whole generator at the mid code (7), computes the code that the
balance needs from the ratio's slope (R proportional to k^0.9, k = C_UP/C_DN = (10 + code)/6),
clamps it to 0..15, runs it and its neighbour towards 7.5, and keeps the code whose ratio is
nearest 7.5. At tt it then runs a 100 kHz canary with that code (after waking at 1 MHz, the canary
steps to 100 kHz at 40 us; the ratio is the mean of the last 5 canary cycles).
Prints: code, clamped (1 if the computed code lay outside 0..15), ratio, and at tt ratio_100k
and rise_pct = 100 (ratio_100k / ratio - 1). Each run includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR, and any failed simulation or measurement exits non-zero.
"""
import math
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure as m  # noqa: E402

MID = 7
TARGET = 7.5
T_STEP = 40e-6

CALIBRATE = """\
let ir = {ir0}
let k = 0
while k < 3
  alter @iref[pwl] = [ 0 $&ir 1 $&ir ]
  tran 10n {tcal} 0 2n
  let vh = v(vdd)[0]/2
  meas tran cal_t1 when v(xdut.osc)=$&vh rise={r1}
  meas tran cal_t2 when v(xdut.osc)=$&vh rise={r2}
  let fm = {nper}/(cal_t2-cal_t1)
  let ir = ir*{f}/fm
  let k = k + 1
end
let {name} = ir
"""


def k_of(code):
    return (10 + code) / 6


def deck(code, low):
    """The deck text for one run at `code`; `low` adds the step to a 100 kHz canary."""
    hdr = os.environ["SIGNOFF_HEADER"]
    net = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(HERE, "fixture.inc")) as fh:
        fixture = fh.read().replace("$ROOT", ROOT)
    bits = " ".join(f"b{i}={(code >> i) & 1}" for i in range(4))
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           CALIBRATE.format(ir0="150e-9", tcal="9u", f="1e6", name="ir1", r1=3, r2=6, nper=3)]
    if low:
        ctl.append(CALIBRATE.format(ir0="ir1/10", tcal="45u", f="1e5", name="ir2", r1=2, r2=4, nper=2))
        ctl.append("alter @iref[pwl] = [ 0 $&ir1 40u $&ir1 40.001u $&ir2 1 $&ir2 ]")
        ctl.append("tran 10n 240u 0 2n")
    else:
        ctl.append("alter @iref[pwl] = [ 0 $&ir1 1 $&ir1 ]")
        ctl.append("tran 10n 75u 0 2n")
    ctl.append("wrdata trim.dat v(xdut.osc) v(clk)")
    return (f"trim run, code {code}{', 100 kHz' if low else ''}\n"
            f".include {hdr}\n.include {net}\n"
            f".param iref0=150n twake=1u {bits}\n{fixture}\n"
            ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def run(code, low=False):
    """Simulate one code and return its ratio (last 10 cycles at 1 MHz, last 5 at 100 kHz)."""
    wd = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"code{code}{'_100k' if low else ''}")
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, "run.sp"), "w") as fh:
        fh.write(deck(code, low))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=wd, capture_output=True, text=True)
    with open(os.path.join(wd, "run.log"), "w") as fh:
        fh.write(p.stdout + p.stderr)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines()
           if "failed" in ln.lower() or ln.lower().startswith("error")]
    if p.returncode != 0 or bad:
        raise m.MeasureError(f"ngspice failed for code {code}: {bad[:3]} (see {wd}/run.log)")
    d = m.read_wrdata(os.path.join(wd, "trim.dat"), ["v(xdut.osc)", "v(clk)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    oe = m.crossings(d["time"], d["v(xdut.osc)"], vdd / 2, "rise")
    ce = m.crossings(d["time"], d["v(clk)"], vdd / 2, "rise")
    ftarget = 1e5 if low else 1e6
    ncyc = 5 if low else 10
    fosc = m.frequency(oe, ncyc)
    if abs(fosc / ftarget - 1) > 0.01:
        raise m.MeasureError(f"code {code}: canary at {fosc:.4g} Hz, not {ftarget:.4g} within 1%")
    if low and m.mean_ratio(oe, ce, ncyc)[1] < T_STEP:
        raise m.MeasureError("100 kHz window starts before the step")
    return m.mean_ratio(oe, ce, ncyc)[0]


def next_code(code, ratio):
    """The code the balance needs, from one measured point and R ~ k^0.9 (unclamped)."""
    k_need = k_of(code) * (TARGET / ratio) ** (1 / 0.9)
    return round(6 * k_need - 10)


def choose(results):
    """The code whose ratio lies nearest TARGET (by log distance); ties to the lower code."""
    return min(sorted(results), key=lambda c: abs(math.log(results[c] / TARGET)))


def main():
    results = {MID: run(MID)}
    want = next_code(MID, results[MID])
    clamped = int(want < 0 or want > 15)
    code = min(15, max(0, want))
    if code not in results:
        results[code] = run(code)
    nb = code + 1 if results[code] < TARGET else code - 1
    if 0 <= nb <= 15 and nb not in results:
        results[nb] = run(nb)
    best = choose(results)
    for c in sorted(results):
        print(f"ratio_code{c} = {results[c]:.5f}")
    print(f"code = {best}")
    print(f"clamped = {clamped}")
    print(f"ratio = {results[best]:.5f}")
    if os.environ.get("SIGNOFF_CORNER") == "tt":
        r100 = run(best, low=True)
        print(f"ratio_100k = {r100:.5f}")
        print(f"rise_pct = {100 * (r100 / results[best] - 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError) as e:
        print(f"trim: {e}", file=sys.stderr)
        sys.exit(1)
