#!/usr/bin/env python3
"""model: the balance model at the corner against the transistors, and a period jitter estimate.

The model: the block decks of benches/blocks.py with mismatch off, once near 7.5 MHz and once near
the VCO's frequency at a 100 kHz canary, give its tables; it picks the code at 1 MHz (clamped to
0..15) and predicts the ratio there and at 100 kHz with that code. With the extracted core the
block decks take its wires: every capacitor of the extraction on the schematic blocks' own nets
(blocks.back_annotate), as the blocks are drawn, so that the model and the transistors describe
the same core.

The transistors: gt_core from the netlist signoff hands over, alone with OSC from a 1 MHz source
through 1 kOhm, loaded by gt_buffer into 150 fF, at the model's code (the core bench's own deck,
benches/core.sp). The core alone stands in for the whole generator; how far apart the two are,
with the runs that measured it, is in the datasheet.

Jitter: ngspice has no periodic noise analysis, so it is an estimate from .noise, at the model's
V_CTRL and f_VCO. VCO stage 3 is frozen at the crossing of each of its edges: its input and stage
4's cut from the ring and held at the rail the ring gives them before that edge, its output held
at its switching point through an inductor, open at ac, which carries the edge's current. .noise
gives the noise current on that node; the charge it gathers over one stage delay, over the edge's
current, is the edge's time error, and the ten edges of a period add in power
(gyrotrack_model.period_jitter). The buffer passes the VCO's period to CLK. Held so, the stage
draws more current than in the running ring, and with noise that grows with the current that
puts the estimate low; stage 3 stands for the larger stages 1 and 5, which puts it high.
"""
import json
import math
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blocks as bl  # noqa: E402
import measure as m  # noqa: E402
from blocks import gm  # noqa: E402

F_OSC = bl.F_OSC
Q_E = 1.602176634e-19
F_SLOW = 1e5
SPAN_MARGIN = 0.015     # how far a solved V_CTRL may lie from the nearest boost point
NCYC = 10
SETTLED_PCT = 0.5       # last NCYC canary cycles against the NCYC before them
# stage 3 of gt_vco and the gates of stage 4, which it drives: each device and its gate net in
# the ring
HELD = {"XMP3": "s2", "XMN3": "s2", "XMP4": "s3", "XMN4": "s3"}
HELD_OUT, HELD_LOW = "s3", "vg"
STAGES = 5
# every code: on the drawn core the bits do not add up (an off bit's floating plate couples to
# the bits that are on), so no code is taken as code 0 plus its bits
CODES = tuple(range(16))
# the core bench's configuration, whose corners give the canary's 1 MHz IREF
CORE_CONFIG = os.path.join(os.path.dirname(HERE), "signoff", "gt_core.toml")


def merged(vdd, regions, name):
    """One Blocks from the raw tables of several regions."""
    d = {"vdd": vdd, "vco": [], "q_up": {}, "q_dn": [], "i_up": []}
    for r in regions:
        d["vco"] += r["vco"]
        d["q_dn"] += r["q_dn"]
        d["i_up"] += r["i_up"]
        for c, pts in r["q_up"].items():
            d["q_up"].setdefault(c, []).extend(pts)
    return gm.blocks_from_dict(d, name=name), d


def gap(b, v):
    """Distance from v to the nearest V at which the boost and discharge were measured."""
    return min(abs(v - p) for p, _ in b.q_dn)


def core_iref(env, path=CORE_CONFIG):
    """The canary's 1 MHz IREF at this corner, the core bench's own parameter: the corner of the
    same name in gt_core.toml, which must have this corner's process, supply and temperature."""
    name = env.get("SIGNOFF_CORNER")
    try:
        with open(path, "rb") as fh:
            corners = tomllib.load(fh).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise bl.BenchError(f"{path}: {e}") from None
    found = [c for c in corners if c.get("name") == name]
    if len(found) != 1:
        raise bl.BenchError(f"{path}: {len(found)} corners named {name!r}, not one")
    c = found[0]
    same = (c.get("process") == env.get("SIGNOFF_PROCESS")
            and math.isclose(float(c.get("vdd", "nan")), float(env.get("SIGNOFF_VDD", "nan")))
            and math.isclose(float(c.get("temp", "nan")), float(env.get("SIGNOFF_TEMP", "nan")),
                             abs_tol=1e-9))
    if not same:
        raise bl.BenchError(f"{path}: corner {name} is not this run's process, supply and "
                            "temperature")
    iref = c.get("params", {}).get("iref")
    if not isinstance(iref, (int, float)) or not 1e-9 < iref < 1e-5:
        raise bl.BenchError(f"{path}: corner {name} has no iref in A ({iref!r})")
    return float(iref)


def core_deck(header, inc, code, iref, flat):
    """benches/core.sp (the core bench of gt_core.toml) at the model's code and the corner's IREF:
    the core alone with OSC from a 1 MHz source and the buffer into 150 fF; the buffer comes with
    the netlist here."""
    with open(os.path.join(HERE, "core.sp")) as fh:
        body = fh.read().split("\n", 1)[1]
    own = ".include $ROOT/cells/gt_buffer.spice\n"
    if own not in body or ".ic v(xdut.xvco_en)=0" not in body:
        raise bl.BenchError("benches/core.sp: no buffer include or latch .ic to adapt")
    body = body.replace(own, "")
    if not flat:
        body = body.replace("v(xdut.xvco_en)", "v(xdut.xvco.en)")
    return (f"model: gt_core alone at code {code}, OSC from a 1 MHz source through 1 kOhm\n"
            f".include {header}\n{inc}\n.param code={code} iref={iref:.6g}\n{body}")


def core_results(d, vdd):
    """(ratio, mean VCTRL) over the last NCYC canary cycles; MeasureError if OSC is not at 1 MHz
    or the ratio still moves."""
    t = d["time"]
    oe = m.crossings(t, d["v(osc)"], vdd / 2, "rise")
    ve = m.crossings(t, d["v(vco)"], vdd / 2, "rise")
    fosc = m.frequency(oe, NCYC)
    if abs(fosc / F_OSC - 1) > 0.001:
        raise m.MeasureError(f"OSC at {fosc:.6g} Hz, not 1 MHz")
    ratio, t0, t1 = m.mean_ratio(oe, ve, NCYC)
    before = m.mean_ratio([e for e in oe if e <= t0], ve, NCYC)[0]
    if abs(ratio / before - 1) * 100 > SETTLED_PCT:
        raise m.MeasureError(f"not settled: ratio {before:.4f} then {ratio:.4f}")
    return ratio, m.mean_over(t, d["v(vctrl)"], t0, t1)


def held_vco(sub):
    """gt_vco's text with the inputs of stages 3 and 4 cut from the ring and joined: gt_vco_held,
    whose three extra ports are that input (SIN), stage 3's output and the virtual ground (the
    ring's low level)."""
    lines = sub.splitlines()
    head = lines[0].split()
    if len(head) < 3 or head[1].lower() != "gt_vco":
        raise bl.BenchError("not the gt_vco subcircuit")
    lines[0] = " ".join([head[0], "gt_vco_held"] + head[2:] + ["SIN", HELD_OUT, HELD_LOW])
    found = 0
    for k, ln in enumerate(lines[1:-1], start=1):
        p = ln.split()
        if p and p[0].upper() in HELD:
            if p[2].lower() != HELD[p[0].upper()]:
                raise bl.BenchError(f"{p[0]}'s gate is {p[2]}, not {HELD[p[0].upper()]}")
            p[2] = "SIN"
            lines[k] = " ".join(p)
            found += 1
    if found != len(HELD):
        raise bl.BenchError(f"stage devices {sorted(HELD)}: {found} found")
    return "\n".join(lines) + "\n"


JITTER_HEAD = """.include {header}
.include {held}
* .noise needs the Sparse solver: KLU breaks it
.options sparse
vdd vdd 0 {vdd:.6g}
vwk wake 0 {vdd:.6g}
vv vctrl 0 {v:.6g}
xvco vdd 0 wake vctrl vco vrun sin {out} low gt_vco_held
.nodeset v(xvco.en)={vdd:.6g} v(xvco.enb)=0
"""

VM_DECK = """model: VCO stage 3's switching point, its input tied to its output at dc only
{head}lfb {out} sin 1e6
cfb sin 0 1
.control
set num_threads=1
op
let vm = v({out})
echo "stage_vm = $&vm"
.endc
.end
"""

EDGE_DECK = """model: noise of VCO stage 3 frozen at the crossing of its {edge} edge
{head}* input at the level the ring gives it before this edge
vin sin {vin}
* output held at the switching point through an inductor, open at ac: it carries the current
* that slews the node
lhold {out} hold 1e6
vhold hold 0 {vm:.6g}
iin 0 {out} dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ie = abs(i(vhold))
echo "edge_i = $&ie"
noise v({out}) iin dec 20 {f1:.6g} {f2:.6g}
setplot noise1
wrdata noise_{edge}.dat inoise_spectrum
.endc
.end
"""


def jitter(header, vco_text, vdd, v, f0, wd):
    """Period jitter (s) of the VCO at V_CTRL = v, running at f0; the switching point; and for
    each edge (noise charge variance over one stage delay, edge current)."""
    held = os.path.join(wd, "held_vco.spice")
    with open(held, "w") as fh:
        fh.write(held_vco(vco_text))
    head = JITTER_HEAD.format(header=header, held=held, vdd=vdd, v=v, out=HELD_OUT)
    vm = m.echoed(m.run_ngspice(wd, "jitter_vm", VM_DECK.format(head=head, out=HELD_OUT)),
                 "stage_vm")
    if not 0 < vm < vdd:
        raise m.MeasureError(f"stage switching point {vm} V")
    edges = {}
    for edge, vin in (("fall", f"0 {vdd:.6g}"), ("rise", "low 0")):
        log = m.run_ngspice(wd, f"jitter_{edge}", EDGE_DECK.format(
            head=head, edge=edge, vin=vin, vm=vm, out=HELD_OUT, f1=f0 / 100, f2=f0 * 100))
        d = m.read_wrdata(os.path.join(wd, f"noise_{edge}.dat"), ["inoise_spectrum"],
                          scale="frequency")
        q_var = gm.noise_charge(d["frequency"], d["inoise_spectrum"], gm.t_edge(f0, STAGES))
        edges[edge] = (q_var, m.echoed(log, "edge_i"))
    return gm.period_jitter(edges["fall"], edges["rise"], STAGES), vm, edges


def main():
    wd = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(header) as fh:
        nominal = bl.nominal_header(fh.read())
    if nominal is not None:
        header = os.path.join(wd, "header_nominal.spice")
        with open(header, "w") as fh:
            fh.write(nominal)
    drawn, wires, tally = bl.annotate(netlist, wd)
    inc = bl.includes(netlist, (drawn,) if drawn else ())

    # the model: blocks near 7.5 MHz, a first code, then blocks near the 100 kHz point
    fast = bl.measure_region(header, inc, vdd, wd, "fast", wires=wires, codes=CODES)
    b, _ = merged(vdd, [fast], "fast")
    code = gm.trim(b, F_OSC)[1]
    v_slow = gm.V_CTRL(b, code, F_SLOW)
    f_slow = gm.f_VCO(b, v_slow)
    slow = bl.measure_region(header, inc, vdd, wd, "slow", f_target=f_slow,
                             v_start=v_slow + 0.01, t_first=8 / f_slow, wires=wires,
                             codes=CODES)
    b, _ = merged(vdd, [fast, slow], "model")
    ratios, code, clamped = gm.trim(b, F_OSC)
    v1 = gm.V_CTRL(b, code, F_OSC)
    v100 = gm.V_CTRL(b, code, F_SLOW)
    far = max(gap(b, v1), gap(b, v100))
    if far > SPAN_MARGIN:
        raise bl.BenchError(f"V_CTRL {v1:.4f} / {v100:.4f} V lies {far * 1e3:.1f} mV from the "
                            "nearest boost point")
    r1, r100 = ratios[code], gm.ratio(b, code, F_SLOW)
    with open(os.path.join(wd, "blocks_model.json"), "w") as fh:
        json.dump(dict(gm.blocks_to_dict(b), wires=wires, tally=tally,
                       dn_vco=fast["dn_vco"] + slow["dn_vco"]), fh, indent=1)

    # the transistors at the model's code
    m.run_ngspice(wd, "core", core_deck(header, bl.includes(netlist), code,
                                         core_iref(os.environ), bool(drawn)))
    dc = m.read_wrdata(os.path.join(wd, "core.dat"), ["v(osc)", "v(vco)", "v(vctrl)"])
    r_core, v_core = core_results(dc, vdd)

    # jitter at the balance
    if drawn:
        with open(drawn) as fh:
            vco_text = bl.subckt_text(fh.read(), "gt_vco")
    else:
        with open(netlist) as fh:
            vco_text = bl.subckt_text(fh.read(), "gt_vco")
    f0 = gm.f_VCO(b, v1)
    sigma, vm, edges = jitter(header, vco_text, vdd, v1, f0, wd)

    for c in sorted(ratios):
        print(f"ratio_code{c} = {ratios[c]:.5f}")
    print(f"agree_pct = {gm.agree_pct(r1, r_core):.3f}")
    print(f"ratio_model = {r1:.5f}")
    print(f"ratio_core = {r_core:.5f}")
    print(f"code = {code}")
    print(f"clamped = {clamped}")
    print(f"vctrl_model_v = {v1:.5f}")
    print(f"vctrl_core_v = {v_core:.5f}")
    print(f"ratio_100k_model = {r100:.5f}")
    print(f"rise_pct_model = {100 * (r100 / r1 - 1):.3f}")
    print(f"vctrl_100k_model_v = {v100:.5f}")
    print(f"f_vco_mhz = {f0 / 1e6:.4f}")
    print(f"stage_vm_v = {vm:.4f}")
    for e, (q_var, i_e) in edges.items():
        print(f"i_{e}_na = {i_e * 1e9:.3f}")
        print(f"q_{e}_e = {math.sqrt(q_var) / Q_E:.1f}")
    print(f"jitter_ps = {sigma * 1e12:.2f}")
    if wires:
        print(f"wires_ff = {tally['placed'] * 1e15 + tally['top'] * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, m.MeasureError, gm.ModelError, KeyError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
