#!/usr/bin/env python3
"""testmode: the whole generator at its default code with TEST high and the test mode in d_cosim.

The canary is calibrated to 1 MHz alone (trim's canary deck); then one run: wake, the loop
settles, the tester pulses START, waits for the window, and reads the frame as the datasheet asks
of a tester that gates its shift clock: SCK rests low from reset on, then one burst of LOAD over
five SCK rising edges and 13 shift edges, and rests low again. The count it shifts out is held
against the count that the run's own waveform gives: 64 x the ratio averaged over the window's
64 OSCT cycles, timed from the edges.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure as m  # noqa: E402
import trim  # noqa: E402

WINDOW = 64
FRAME = 13                  # VALID, OVERFLOW, COUNT[10:0], MSB first
OPEN_EDGE = 4               # the RTL opens the window on the 4th OSCT rising edge after START
T_RST = 3e-6                # RST_N released
T_START = 25e-6             # START, once the loop has settled (the preset: about 15 us from the
                            # wake at 1 us, within 0.5% by about 25 us)
T_START_HIGH = 2e-6         # two canary periods, as the datasheet asks of a tester
LOAD_EDGES = 5              # SCK rising edges under LOAD (the first two release SCK's reset)
T_WAIT = 75e-6              # START's rise to the burst: DONE comes on the 71st canary edge
T_BURST = T_START + T_WAIT  # the burst's first SCK rising edge; SCK low before and after it
T_SCK = 100e-9              # 10 MHz inside the burst
T_END = T_BURST + 3e-6      # the burst's 18 edges take 1.8 us
NDRIFT = 10                 # the window's first and last cycles, for its drift
VVP = "gt_testmode.vvp"     # the compiled RTL, in the run folder (ngspice's working folder)

DECK = """\
testmode: the whole generator at the default code, TEST high, the test mode in d_cosim
.include {hdr}
.include {net}
.param iref0={ir:.6g} twake=1u b0=1 b1=0 b2=1 b3=0
{fixture}
* tester: reset, START, LOAD and SCK through 1 kOhm with 1 ns edges
vrst rsts 0 pwl(0 0 {t_rst} 0 {t_rst1} {{vdd}})
rrst rsts rst_n 1k
vstart sts 0 pwl(0 0 {t_start} 0 {t_start1} {{vdd}} {t_start2} {{vdd}} {t_start3} 0)
rstart sts start 1k
vload lds 0 pwl(0 0 {t_load} 0 {t_load1} {{vdd}} {t_load2} {{vdd}} {t_load3} 0)
rload lds load 1k
vsck scks 0 pwl({sck_pwl})
rsck scks sck 1k
* the test mode's inputs: about 2 fF each beside the pins' own loads
cin_rst rst_n 0 2f
cin_start start 0 2f
cin_load load 0 2f
cin_sck sck 0 2f
cin_clk clk 0 2f
* the test mode, sky130hd logic on the same supply, as RTL in Icarus
abr [rst_n test clk osct sck start load] [d_rst_n d_test d_clk d_osct d_sck d_start d_load] tm_in
.model tm_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
atm [d_rst_n d_test d_clk d_osct d_sck d_start d_load] [d_sdo] tm_rtl
* the compiled RTL by its name in the run folder: ngspice lowers the case of the deck's strings
.model tm_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1p
* the tester's SDO input
abo [d_sdo] [sdo] tm_out
.model tm_out dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n
csdo sdo 0 2f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osct) v(clk) v(start) v(sck) v(load) v(sdo)
tran 10n {t_end} 0 2n
wrdata testmode.dat v(osct) v(clk) v(start) v(sck) v(load) v(sdo)
.endc
.end
"""


def compile_rtl(wd):
    """The test mode's RTL compiled for Icarus into wd; its path."""
    vvp = os.path.join(wd, VVP)
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "gt_testmode.sv")],
                       capture_output=True, text=True)
    if p.returncode != 0 or not os.path.isfile(vvp):
        raise m.MeasureError(f"iverilog: {(p.stdout + p.stderr).strip()[:300]}")
    return vvp


def sck_burst(t0, n, period):
    """PWL points of a gated SCK: low, then n pulses of 1 ns edges rising from t0 at the period,
    each high for half of it, then low."""
    pts = [(0.0, "0")]
    for k in range(n):
        r = t0 + k * period
        pts += [(r - 0.5e-9, "0"), (r + 0.5e-9, "{vdd}"),
                 (r + period / 2 - 0.5e-9, "{vdd}"), (r + period / 2 + 0.5e-9, "0")]
    return " ".join(f"{x:.10g} {y}" for x, y in pts)


def cosim_loaded(log):
    """MeasureError if ngspice's log shows that d_cosim ran without the test mode: it then warns
    and goes on with SDO held low, and the frame reads all zeros."""
    bad = [ln.strip() for ln in log.splitlines()
           if "unable to open" in ln.lower() or "co-simulator" in ln.lower()]
    if bad:
        raise m.MeasureError(f"d_cosim did not load the test mode: {bad[:2]}")


def deck(ir):
    with open(os.path.join(HERE, "fixture.inc")) as fh:
        fixture = fh.read().replace("$ROOT", ROOT)
    # TEST high: the fixture's test source from 0 to VDD
    if "vtst tsts 0 0\n" not in fixture:
        raise m.MeasureError("fixture.inc: no 'vtst tsts 0 0' line to raise TEST")
    fixture = fixture.replace("vtst tsts 0 0\n", "vtst tsts 0 {vdd}\n")
    return DECK.format(hdr=os.environ["SIGNOFF_HEADER"], net=os.environ["SIGNOFF_NETLIST"],
                       ir=ir, fixture=fixture, vvp=VVP,
                       t_rst=T_RST, t_rst1=T_RST + 1e-9,
                       t_start=T_START, t_start1=T_START + 1e-9,
                       t_start2=T_START + T_START_HIGH, t_start3=T_START + T_START_HIGH + 1e-9,
                       # LOAD from half a period before the first edge to the fall after its last
                       t_load=T_BURST - T_SCK / 2, t_load1=T_BURST - T_SCK / 2 + 1e-9,
                       t_load2=T_BURST + (LOAD_EDGES - 0.5) * T_SCK,
                       t_load3=T_BURST + (LOAD_EDGES - 0.5) * T_SCK + 1e-9,
                       sck_pwl=sck_burst(T_BURST, LOAD_EDGES + FRAME, T_SCK),
                       t_end=T_END)


def read_frame(t, sck, load, sdo, vdd, load_edges=LOAD_EDGES):
    """The FRAME bits on SDO: LOAD high over load_edges SCK rising edges, the frame loaded on
    the last of them, each bit read at the SCK falling edge after the rising edge that put it
    out."""
    h = vdd / 2
    rises = m.crossings(t, sck, h, "rise")
    falls = m.crossings(t, sck, h, "fall")
    loaded = [r for r in rises if m.value_at(t, load, r) > h]
    if len(loaded) != load_edges:
        raise m.MeasureError(f"LOAD was high over {len(loaded)} SCK rising edges, not {load_edges}")
    bits = []
    for f in falls:
        if f > loaded[-1] and len(bits) < FRAME:
            bits.append(int(m.value_at(t, sdo, f) > h))
    if len(bits) != FRAME:
        raise m.MeasureError(f"{len(bits)} SCK falling edges after LOAD, not {FRAME}")
    return bits


def decode(bits):
    """(valid, overflow, count) from the frame, MSB first."""
    if len(bits) != FRAME or any(b not in (0, 1) for b in bits):
        raise m.MeasureError(f"frame {bits!r} is not {FRAME} bits")
    count = 0
    for b in bits[2:]:
        count = 2 * count + b
    return bits[0], bits[1], count


def window(t, osct, clk, start, vdd):
    """(64 x the timed-edge ratio, CLK rising edges counted, drift) over the window's OSCT cycles;
    drift is how far (%) the ratio of its last NDRIFT cycles lies from that of its first."""
    h = vdd / 2
    st = m.crossings(t, start, h, "rise")
    if len(st) != 1:
        raise m.MeasureError(f"START rose {len(st)} times, not once")
    oe = [e for e in m.crossings(t, osct, h, "rise") if e > st[0]]
    if len(oe) < OPEN_EDGE + WINDOW:
        raise m.MeasureError(f"{len(oe)} OSCT edges after START, the window needs "
                             f"{OPEN_EDGE + WINDOW}")
    win = oe[OPEN_EDGE - 1:OPEN_EDGE - 1 + WINDOW + 1]
    ce = m.crossings(t, clk, h, "rise")
    ratio = m.mean_ratio(win, ce, WINDOW)[0]
    edges = sum(1 for e in ce if win[0] < e <= win[-1])
    first = m.mean_ratio(win[:NDRIFT + 1], ce, NDRIFT)[0]
    last = m.mean_ratio(win, ce, NDRIFT)[0]
    return WINDOW * ratio, edges, 100 * (last / first - 1)


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = m.run_ngspice(wd, "canary", trim.canary_deck(False))
    ir = trim.calibrated(log, "cal_ir1")
    compile_rtl(wd)
    cosim_loaded(m.run_ngspice(wd, "testmode", deck(ir)))
    d = m.read_wrdata(os.path.join(wd, "testmode.dat"),
                      ["v(osct)", "v(clk)", "v(start)", "v(sck)", "v(load)", "v(sdo)"])
    t = d["time"]
    n_sck = len(m.crossings(t, d["v(sck)"], vdd / 2, "rise"))
    print(f"sck_edges = {n_sck}")
    if n_sck != LOAD_EDGES + FRAME:
        raise m.MeasureError(f"SCK rose {n_sck} times, not the burst's {LOAD_EDGES + FRAME}")
    valid, overflow, count = decode(read_frame(t, d["v(sck)"], d["v(load)"], d["v(sdo)"], vdd))
    expect, edges, drift = window(t, d["v(osct)"], d["v(clk)"], d["v(start)"], vdd)
    print(f"valid = {valid}")
    print(f"overflow = {overflow}")
    print(f"count = {count}")
    print(f"count_edges = {edges}")
    print(f"count_wave = {expect:.3f}")
    print(f"ratio_wave = {expect / WINDOW:.5f}")
    print(f"window_drift_pct = {drift:.3f}")
    if not valid or overflow:
        raise m.MeasureError(f"frame with VALID {valid}, OVERFLOW {overflow}: no count to judge")
    print(f"count_error = {abs(count - expect):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, OSError) as e:
        print(f"testmode: {e}", file=sys.stderr)
        sys.exit(1)
