#!/usr/bin/env python3
"""wake bench: the canary calibrated alone (1 MHz, 500 kHz, 100 kHz), then two decks.

wake.sp, run 1 at 1 MHz: wake from code 5, the tester's two trim steps, the shortest sleep (WAKE
low T_SLEEP), a cold wake at the trimmed code, then the canary's step from 1 MHz to 500 kHz. Run 2,
a fresh start from the operating point asleep: a cold wake at 100 kHz at the same code.
glitch.sp, at the code run 1 picked: a cold wake at 1 MHz, then WAKE low for 3, 10 and 20 ns each
20 ns after a CLK fall (the VCO's enable latch is transparent while CLK is low), from XSPICE
analog one-shots; a deck of its own, since any code model doubles the simulator's time a step.
Figures: benches/wake_post.py.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure as m  # noqa: E402
import trim  # noqa: E402
import wake_post as wp  # noqa: E402

T_TRIM = (26e-6, 44e-6)                 # the tester's steps from code 5
T_FALL = 56e-6                          # the sleep; the second wake T_SLEEP later
T_END = 122e-6
T_ARM = (22e-6, 29e-6, 36e-6)           # glitch.sp: each glitch 20 ns after the first CLK fall past these
T_GLITCH_END = 44e-6
T_SLOW = 230e-6                         # the 100 kHz run: 23 canary cycles
# its largest step: fVCO near 1 MHz; 8 ns against 4 ns moved slow_cycles, peak and runt by
# 0.005, 0.03 and 0.14% at tt (design notes, set-up 7)
TMAX_SLOW = 8e-9

CANARY_ECHO = 'echo "cal_ir3 = $&ir3"\n'


def canary_deck():
    cal1 = trim.CALIBRATE.format(tcal="25u", f="1e6", name="ir1", r1=5, r2=15, nper=10)
    # from a start near proportional to the rate, two runs each reach the 1% the figures need
    cal2 = (trim.CALIBRATE.format(tcal="40u", f="5e5", name="ir2", r1=4, r2=12, nper=8)
            .replace("let k = 0", "let ir = ir1/2\nlet k = 0", 1).replace("while k < 3", "while k < 2", 1))
    cal3 = (trim.CALIBRATE.format(tcal="75u", f="1e5", name="ir3", r1=3, r2=6, nper=3)
            .replace("let k = 0", "let ir = ir1/10\nlet k = 0", 1).replace("while k < 3", "while k < 2", 1))
    text = trim.CANARY.format(hdr=os.environ["SIGNOFF_HEADER"], net=os.environ["SIGNOFF_NETLIST"],
                              cal1=cal1, cal2=cal2 + "\n" + cal3)
    text = text.replace("let ir2 = 0\n", "let ir2 = 0\nlet ir3 = 0\n", 1)
    return text.replace('echo "cal_ir2 = $&ir2"\n', 'echo "cal_ir2 = $&ir2"\n' + CANARY_ECHO)


GLITCH_GEN = """\
* WAKE's glitches, from XSPICE analog one-shots (their edges are the simulator's breakpoints): in a
* window from each arming time, CLK's first rise starts a 300 ns mask, CLK's next fall inside the
* mask starts a second 300 ns mask, and 20 ns after that fall a third gives the pulse that takes
* WAKE low. The pulse at VDD/2 is its pw plus 1 ns, so pw is the width less 1 ns. WAKE reaches the
* pin through the fixture's 1 kOhm with 1 ns edges
{parts}
.model grise oneshot(cntl_array=[-1 1] pw_array=[300n 300n] clk_trig={{0.5*vdd}} pos_edge_trig=true
+ out_low=0 out_high=1 rise_time=1n fall_time=1n rise_delay=1p fall_delay=1p retrig=false)
.model gfall oneshot(cntl_array=[-1 1] pw_array=[300n 300n] clk_trig={{0.5*vdd}} pos_edge_trig=false
+ out_low=0 out_high=1 rise_time=1n fall_time=1n rise_delay=20n fall_delay=1p retrig=false)
bwk wks 0 v=v(wkb)*(1-{pulses})
"""


def glitch_gen():
    parts, pulses = [], []
    for k, (arm, w) in enumerate(zip(T_ARM, wp.GLITCHES)):
        pw = w - 1e-9
        parts += [f"vwin{k} win{k} 0 pwl(0 0 {arm:.6g} 0 {arm + 1e-9:.6g} 1 {arm + 0.3e-6:.6g} 1 "
                  f"{arm + 0.301e-6:.6g} 0)",
                  "* CLK inside the window (a rise there, or the window opening on a high CLK, starts qr);",
                  "* CLK while qr is high, VDD otherwise (only a CLK fall then starts qf)",
                  f"bgr{k} gr{k} 0 v=v(clk)*v(win{k})",
                  f"agr{k} gr{k} NULL NULL qr{k} grise",
                  f"bgf{k} gf{k} 0 v=v(clk)*v(qr{k})+{{vdd}}*(1-v(qr{k}))",
                  f"agf{k} gf{k} NULL NULL qf{k} gfall",
                  f"agp{k} qf{k} NULL NULL p{k} gpulse{k}",
                  f".model gpulse{k} oneshot(cntl_array=[-1 1] pw_array=[{pw:.6g} {pw:.6g}] clk_trig=0.5",
                  "+ pos_edge_trig=true out_low=0 out_high=1 rise_time=1n fall_time=1n rise_delay=1p",
                  "+ fall_delay=1p retrig=false)"]
        pulses.append(f"v(p{k})")
    return GLITCH_GEN.format(parts="\n".join(parts), pulses="-".join(pulses))


def wake_pwl():
    """WAKE's base sequence: the wake, the sleep, the second wake."""
    s = [0, 0, "1u", 0, "1.001u", "$&vd", f"{T_FALL:.6g}", "$&vd", f"{T_FALL + 1e-9:.6g}", 0,
         f"{T_FALL + wp.T_SLEEP:.6g}", 0, f"{T_FALL + wp.T_SLEEP + 1e-9:.6g}", "$&vd"]
    return "alter @vwk[pwl] = [ " + " ".join(str(x) for x in s) + " ]"


def control(ir1, ir2, ir3):
    t_step = wp.T_STEP
    c = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         f".include {ROOT}/benches/ctl/vectors.inc",
         f"let ir1 = {ir1:.6g}", f"let ir2 = {ir2:.6g}", f"let ir3 = {ir3:.6g}",
         f"alter @iref[pwl] = [ 0 $&ir1 {t_step:.6g} $&ir1 {t_step + 1e-9:.6g} $&ir2 1 $&ir2 ]",
         wake_pwl(),
         "let cn = 5",
         f"stop when time > {T_TRIM[0]:.6g}",
         f"tran 10n {T_END:.6g} 0 2n"]
    for k, tt in enumerate(T_TRIM):
        if k:
            c += [f"stop when time > {tt:.6g}", "resume"]
        c += ["delete all", f"let tnow = {tt:.6g}", f".include {ROOT}/benches/ctl/trimcode.inc"]
    c += ['echo "code = $&cn"',
          "resume",
          "wrdata wake.dat v(xdut.osc) v(clk) v(wake) v(xdut.vctrl) v(trim0) v(trim1) v(trim2) v(trim3)",
          "* run 2: asleep from the operating point, a cold wake with the canary at 100 kHz",
          "alter @iref[pwl] = [ 0 $&ir3 1 $&ir3 ]",
          "alter @vwk[pwl] = [ 0 0 1u 0 1.001u $&vd ]"]
    c += [f"tran 10n {T_SLOW:.6g} 0 {TMAX_SLOW * 1e9:.6g}n",
          "wrdata wake_slow.dat v(xdut.osc) v(clk) v(wake) v(xdut.vctrl)"]
    return "\n".join(c)


def fixture():
    with open(os.path.join(HERE, "fixture.inc")) as fh:
        return fh.read().replace("$ROOT", ROOT)


def deck(ir1, ir2, ir3):
    return ("wake: trim, the shortest sleep, a cold wake, a canary step; a cold wake at 100 kHz\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".param iref0={ir1:.6g} twake=1u b0=1 b1=0 b2=1 b3=0\n{fixture()}\n"
            ".control\n" + control(ir1, ir2, ir3) + "\n.endc\n.end\n")


def glitch_deck(ir1, code):
    fx = fixture()
    base = "vwk wks 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})\n"
    if base not in fx:
        raise m.MeasureError("benches/fixture.inc: no WAKE source to drive the glitch generator")
    fx = fx.replace(base, base.replace("vwk wks", "vwk wkb") + glitch_gen())
    bits = " ".join(f"b{i}={(code >> i) & 1}" for i in range(4))
    return ("wake glitches: a cold wake at the trimmed code, then WAKE low for 3, 10 and 20 ns\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".param iref0={ir1:.6g} twake=1u {bits}\n{fx}\n"
            ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 10n {T_GLITCH_END:.6g} 0 2n\n"
            "wrdata glitch.dat v(xdut.osc) v(clk) v(wake) v(xdut.vctrl) v(trim0) v(trim1) v(trim2) v(trim3)\n"
            ".endc\n.end\n")


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    log = m.run_ngspice(wd, "canary", canary_deck())
    irs = [trim.calibrated(log, f"cal_ir{k}") for k in (1, 2, 3)]
    log = m.run_ngspice(wd, "wake", deck(*irs))
    code = m.echoed(log, "code")
    if code != int(code) or not 0 <= code <= 15:
        raise m.MeasureError(f"run 1 echoed code {code}")
    m.run_ngspice(wd, "glitch", glitch_deck(irs[0], int(code)))
    wp.main(wd)


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError) as e:
        print(f"wake: {e}", file=sys.stderr)
        sys.exit(1)
