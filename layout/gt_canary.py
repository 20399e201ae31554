# gt_canary layout: the ring folded over two regions, each an nfet row, a met2 channel and a pfet
# row as in gt_core.py. The lower region runs the ring's first half (stages 5 down to 0) right to
# left after the IREF switch and the RUN inverter; the upper one runs the second half (6 to 10)
# left to right after the reference diodes, then holds the Schmitt restore, the output buffer and
# the sleep gate nor(WAKE, OSC). Each stage is an n series stack (starver, switch, and the odd
# stages' parking nfet on the output strip) and a p series stack (starver, switch, and the even
# stages' parking pfet), lined up on their output strip and input gate, so a ring node is two
# straight met1 bars across the channel and one met2 link of about one stage to the next stage.
#
# Why folded: in one row the wrap N10 ran the ring's length (55 um of met2: 9..12 fF against about
# 2.3 fF on each other node, and it crossed every other node's two bars). Folded, the turn N5 and
# the wrap N10 each climb one region's height in met1 at the row ends (3.1 and 4.6 fF), and the
# channel holds only the two alternating link tracks and one free track. Extracted at tt with 147
# nA of IREF the one-row cut ran at 0.66 of the schematic's rate, this one at 0.73; every fF on
# every node costs about 13% (the nodes carry about 7 fF of devices).
#
# Matching: every 0.42/2 nmos unit (the starvers XMNkS, the Schmitt's XMSNS1/2 and XMSFN1, the
# reference diode XMNREF and its copy XMNPM) has its gate across its row and its source on the
# left, and every 1/1 pmos unit (XMPkS, XMSPS1/2, XMSFP1 and the diode XMPD) likewise; both rows
# of units are the same drawing. The diodes sit in the ring's middle, where its halves meet: at the
# upper region's left end, beside stage 6, over the IREF switch and stage 5's starver.
# A diode at the block's centroid instead would put its 5.7 um on one ring link (about 0.6 fF);
# the 16 um from the centroid matter far less than a unit's own random mismatch.
#
# Nodes: the input bar of a stage is its gates' poly run across the channel (no met1 beside the
# output bar), met2 runs are at min. width, and the lanes keep 0.6 um from the channel's tracks.
# Bias and sleep lines run as met2 lanes over the rows (WAKE, IRD and SLP over the n rows, PB and
# RUN over the p rows), each reached from its gates through their own pads, IRD and PB beside
# quiet nets only; they and the supplies pass between the regions in met1 in one column at the
# left end, through gaps in the two inner rails (the rails' tap li joins the pieces).
# Devices and nets are read from the schematic; placement and levels are fixed here.
# Run from the project's root: python3 layout/gt_canary.py
import math
import os
import sys
import gdstk
from prims import TRK, snap, Layout, read_subckts, flatten, offsets, row_base, stack_strips, tap_contacts

OUT = "build/gds/gt_canary.gds"
FILES = ["cells/gt_canary.spice"]
PORTS = "VDD VSS WAKE IREF OSC PB".split()
LEFT_PINS, RIGHT_PINS = ("WAKE", "IREF"), ("OSC", "PB")

K = 3                  # channel tracks: the ring's links on 0 and 2, 1 for the rest
DGAP = 0.27            # diffusion to diffusion between stacks
WMAX = {1: 0.84, -1: 1.0}   # wider devices are drawn as fingers of at most this width
X0 = 0.6               # first diffusion from the cell's left edge
XEND = 0.6             # last diffusion to the right edge
RGAP = 0.3             # the lower region's VDD rail to the upper one's VSS rail
XP = 0.4               # pitch of the met1 verticals in a crossing
LP = 0.4               # lane pitch over a row
MW = 0.14              # met2 runs at min. width, 0.32 apart: less coupling than gt_core's 0.26 tracks


def stage(k):
    n = f"XMN{k}S+XMN{k}" + (f"+XMK{k}" if k % 2 else "")
    p = f"XMP{k}S+XMP{k}" + ("" if k % 2 else f"+XMK{k}")
    if k == 0:
        n, p = "XMN0S+XMN0B+XMN0A", "XMP0S+XMP0A+XMP0B"
    return f"{n}|{p}@N{k}@N{(k - 1) % 11}"


# slots left to right in each region: "nstack|pstack@strip@gate"; a stack is "A+B+..." (series,
# on one diffusion, in the order written); "@strip" lines the two stacks up on that net's strip
# (its gate if it has no strip there), "@gate" then on that gate, widening an inner strip where
# needed; "&NET" joins the gates of NET in each stack with poly (one contact column serves them);
# "xing:NAME" is a crossing between the regions at the same x in both.
SLOTS = {
    "L": ["xing:left", "XMNIS+XMNIRS|XMPBS@RUN", "XMRN|XMRP@RUN@SLP", stage(5), "xing:turn",
          stage(4), stage(3), stage(2), stage(1), stage(0), "xing:wrap"],
    "U": ["xing:left", "XMNREF|", "XMNPM|XMPD@PB", stage(6), "xing:turn",
          stage(7), stage(8), stage(9), stage(10), "xing:wrap",
          "XMSN1+XMSN2+XMKS+XMSNS2|XMSP1+XMSP2@S&N10", "XMSNS1|XMSPS1", "|XMSPS2",
          "XMSFN1|XMSPF@SFN", "XMSNF|XMSFP1@SFP",
          "XMB1N+XMB2N|XMB1P+XMB2P@B1@B1",
          "XMGN2+XMGN1|XMGP1+XMGP2@SLP@OSC"]}
# crossings: met1 verticals XP apart, left to right, each joining its net's levels in the two
# regions (VDD and VSS: the inner rails to the outer ones); rows: those the verticals pass
XINGS = {"left": dict(nets=["VDD", "RUN", "PB", "WAKE", "SLP", "IRD", "VSS"],
                      rows=[("L", 1), ("L", -1), ("U", 1), ("U", -1)]),
         "turn": dict(nets=["N5"], rows=[("L", -1), ("U", 1)]),
         "wrap": dict(nets=["N10"], rows=[("L", -1), ("U", 1)])}

# levels: the channel's tracks 0..K-1 at y = 0.5 + 0.46 i over a region's n diffusion edge, lanes
# -1..-3 over the n row and K..K+2 over the p row, 0.4 apart from 0.1 um inside the diffusion.
# A lane's via lands on a strip, or on a gate through its pad and a column over the gate.
RINGNETS = [f"N{k}" for k in range(11)]
LEVEL = {"IREF": 0, "WAKE": -1, "IRD": -2, "SLP": -3, "PB": K + 1, "RUN": K + 2}
LEVEL.update({f"N{k}": 2 if k % 2 == 0 else 0 for k in range(11)})
LEVEL["N10"] = {"L": 0, "U": 2}           # N0 holds track 2 over stage 0, where N10 comes in
# WAKE runs over the n rows and comes up to track 1 at stage 0 and at the sleep gate, for the
# pfet gates there
GROUP_LEVEL = {("WAKE", "XMN0B"): (1, -1), ("WAKE", "XMP0B"): (1,),
               ("WAKE", "XMGN1"): (1, -1), ("WAKE", "XMGP1"): (1,)}
PIN_LEVEL = {"WAKE": ("L", -1), "IREF": ("L", 0), "PB": ("U", K + 1)}
SPLIT = 5.0
QUIET = ("IRD", "PB")                      # bias lines: switching nets kept off their neighbours
PREFER = [1, 0, 2, -1, -2, -3, K, K + 1, K + 2]   # levels tried for the other nets, in this order

YP = 0.5 + (K - 1) * TRK + 0.5             # p diffusion's channel edge over the n one


def units_of(mos, name, d):
    """A device as drawn: itself, or fingers of at most WMAX wide (LVS merges them)."""
    t = mos[name]
    nf = max(1, math.ceil(t["W"] / WMAX[d] - 1e-9))
    return [dict(t, W=t["W"] / nf, name=name, finger=f) for f in range(nf)]


def chain_of(us, rail):
    """Strip nets of a series stack: each device turned so that it shares a strip with the one
    before; of the ways that work, the one with the rail at most ends, source first on ties."""
    sols = []

    def dfs(i, chain):
        if i == len(us):
            sols.append(chain)
            return
        d, s = us[i]["pins"][0], us[i]["pins"][2]
        for a, b in ((s, d), (d, s)):
            if i == 0:
                dfs(1, [a, b])
            elif chain[-1] == a:
                dfs(i + 1, chain + [b])
    dfs(0, [])
    assert sols, ("not a series stack", [u["name"] for u in us])
    return max(sols, key=lambda c: (c[0] == rail) + (c[-1] == rail))


def plan(us, d, terms):
    """A stack's strips: nets, widths, and which are contacted (the ends, and inner nodes that go
    elsewhere); a contacted strip keeps its contact column 0.4 from each gate's centre."""
    rail = "VSS" if d == 1 else "VDD"
    chain = chain_of(us, rail)
    Ls, Ws = [u["L"] for u in us], [u["W"] for u in us]
    ws, cont = [], []
    for i, net in enumerate(chain):
        nb = [j for j in (i - 1, i) if 0 <= j < len(Ls)]
        c = len(nb) == 1 or terms[net] > 2
        if not c:                           # an inner node: the gate pads 0.21 apart
            pw = [max(0.33, Ls[j]) for j in nb]
            w = max(0.27, 0.21 + sum(pw) / 2 - sum(Ls[j] for j in nb) / 2)
            if Ws[nb[0]] != Ws[nb[1]]:
                w = max(w, 0.36)
        else:                               # a contact column 0.4 from each gate's centre
            w = max(0.29 if len(nb) == 1 else (0.58 if net == rail else 0.29), 0.8 - min(Ls[j] for j in nb))
            if len(nb) == 2 and Ws[nb[0]] != Ws[nb[1]]:
                w = max(w, 0.36)            # 0.25 of the wider diffusion past its gate (poly.7)
        ws.append(w)
        cont.append(c)
    return dict(chain=chain, gates=[u["pins"][1] for u in us], Ls=Ls, Ws=Ws, ws=ws, cont=cont,
                units=us, d=d, rail=rail, bridge=None)


def where(st, net, strip=True):
    xs, gs, _ = offsets(st)
    if strip and net in st["chain"]:
        i = st["chain"].index(net)
        if st["cont"][i]:
            return xs[i], ("s", i)
    if net in st["gates"]:
        i = st["gates"].index(net)
        return gs[i], ("g", i)
    return None, None


def contacts(W):
    n = max(1, int((W - 0.29) / 0.36 + 1e-9) + 1)
    return [W / 2 + (k - (n - 1) / 2) * 0.36 for k in range(n)]


def draw_stack(lay, x, yc, st, m1, terms_out, region):
    """A series stack as prims.stack draws it (each gate's pad above itself on the channel side),
    with the contacts of a strip between two gates of unequal width kept within the narrower, so
    that a strip of 0.3 needs no step of its own. Appends the met1 shapes (net, box) to m1 and the
    terminals (net, x, d, kind, box, name, region) to terms_out."""
    d, rail = st["d"], st["rail"]
    Y = lambda u: yc - d * u
    box = lambda x0, u0, x1, u1: (min(x0, x1), min(Y(u0), Y(u1)), max(x0, x1), max(Y(u0), Y(u1)))
    B = lambda layer, x0, u0, x1, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    Ls, Ws, ws, chain = st["Ls"], st["Ws"], st["ws"], st["chain"]
    strips, gx, xx = stack_strips(lay, x, yc, d, Ls, Ws, ws)
    for i, (a, b, lo, hi, nb) in enumerate(strips):
        if not st["cont"][i]:
            continue
        xc = (a + b) / 2
        us = contacts(lo if nb == 2 else hi)
        for u in us:
            lay.sq("licon", xc, Y(u), 0.17)
            lay.sq("mcon", xc, Y(u), 0.17)
        B("li", xc - 0.085, us[0] - 0.18, xc + 0.085, us[-1] + 0.18)
        B("m1", xc - 0.13, us[0] - 0.145, xc + 0.13, us[-1] + 0.145)
        if chain[i] == rail:
            B("m1", xc - 0.13, us[-1], xc + 0.13, lay.wmax[d] + 0.5)
            m1.append((rail, box(xc - 0.13, us[0] - 0.145, xc + 0.13, lay.wmax[d] + 0.5)))
        else:
            bx = box(xc - 0.13, us[0] - 0.145, xc + 0.13, us[-1] + 0.145)
            m1.append((chain[i], bx))
            terms_out.append((chain[i], xc, d, "s", bx, st["units"][min(i, len(Ls) - 1)]["name"], region))
    br = st["bridge"]
    first = {}
    for k, (g, L, W, net) in enumerate(zip(gx, Ls, Ws, st["gates"])):
        xg = g + L / 2
        pw = 0.33                          # the pad no wider than its contact needs
        B("diff", g, 0, g + L, W)
        B("poly", g, -0.33, g + L, W + 0.13)
        B("poly", xg - pw / 2, -0.67, xg + pw / 2, -0.33)
        lay.sq("licon", xg, Y(-0.5), 0.17)
        B("li", xg - 0.085, -0.68, xg + 0.085, -0.32)
        lay.sq("mcon", xg, Y(-0.5), 0.17)
        if net == br and net in first:     # served by the first gate's column through the poly
            x1 = first[net]
            B("poly", x1, -0.67, xg, -0.33)
            B("m1", xg - 0.13, -0.66, xg + 0.13, -0.34)                # min. area
            m1.append((net, box(xg - 0.13, -0.66, xg + 0.13, -0.34)))
            continue
        first.setdefault(net, xg)
        B("m1", xg - 0.13, -0.645, xg + 0.13, -0.355)
        bx = box(xg - 0.13, -0.645, xg + 0.13, -0.355)
        m1.append((net, bx))
        terms_out.append((net, xg, d, "g", bx, st["units"][k]["name"], region))
    g0, g1 = gx[0] + Ls[0] / 2, gx[-1] + Ls[-1] / 2
    B("npc", g0 - 0.185, -0.69, g1 + 0.185, -0.31)
    return xx


def gap(a, b):
    """Edge to edge distance of two boxes (0 when they touch or overlap), per axis."""
    return (max(0.0, max(a[0], b[0]) - min(a[2], b[2])), max(0.0, max(a[1], b[1]) - min(a[3], b[3])))


def clash(a, b, s=0.14):
    gx, gy = gap(a, b)
    return gx < s - 1e-6 and gy < s - 1e-6


def frame(lay, d, yc, x0, x1, kind, gaps):
    """prims.row_frame's tap strip, rail, implants (and nwell) of one row, the met1 rail and its
    mcons left out over the gaps (x ranges) where a crossing passes; the tap's li joins the pieces."""
    Y = lambda u: yc - d * u
    B = lambda layer, u0, u1, a=x0, b=x1: lay.box(layer, a, Y(u0), b, Y(u1))
    w = lay.wmax[d]
    row_base(lay, d, yc, x0, x1, kind)
    pieces, a = [], x0 - (0.2 if kind == "p" else 0)
    for g0, g1 in sorted(gaps):
        pieces.append((a, g0))
        a = g1
    pieces.append((a, x1 + (0.2 if kind == "p" else 0)))
    for a, b in pieces:
        if b - a > 0.3:
            B("m1", w + 0.40, w + 1.0, a, b)
    for xc in tap_contacts(x0, x1):
        lay.sq("licon", xc, Y(w + 0.63), 0.17)
        if all(xc + 0.085 + 0.03 < g0 or xc - 0.085 - 0.03 > g1 for g0, g1 in gaps) and \
                any(a + 0.115 <= xc <= b - 0.115 for a, b in pieces):
            lay.sq("mcon", xc, Y(w + 0.63), 0.17)
    return [(a, Y(w + 0.40), b, Y(w + 1.0)) for a, b in pieces if b - a > 0.3]


def lev(net, r):
    v = LEVEL[net]
    return v[r] if isinstance(v, dict) else v


def canary():
    subs = read_subckts(FILES)
    devs = flatten(subs, "gt_canary", PORTS)
    mos = {}
    for t in devs:
        assert t["model"] in ("nfet_01v8", "pfet_01v8"), t["name"]
        assert t["pins"][3] == ("VSS" if t["model"] == "nfet_01v8" else "VDD"), t["name"]
        mos[t["name"]] = t
    terms = {}
    for t in mos.values():
        for n in t["pins"][:3]:
            terms[n] = terms.get(n, 0) + 1
    for p in PORTS:
        terms[p] = terms.get(p, 0) + 1

    # placement: the regions side by side in x, in step at each crossing
    regions = list(SLOTS)
    order = [[s[5:] for s in SLOTS[r] if s.startswith("xing:")] for r in regions]
    assert all(o == order[0] for o in order), "crossings in another order"
    parts = {r: [[]] for r in regions}
    for r in regions:
        for s in SLOTS[r]:
            if s.startswith("xing:"):
                parts[r].append([])
            else:
                parts[r][-1].append(s)
    placed, used, xpos = [], [], {}
    cur = {(r, d): X0 for r in regions for d in (1, -1)}

    def place(r, slot):
        body, _, br = slot.partition("&")
        pieces = body.split("@")
        sides = pieces[0].split("|")
        align = pieces[1:]
        sts = {}
        for d, s in zip((1, -1), sides):
            if not s:
                continue
            us = [u for e in s.split("+") for u in units_of(mos, e, d)]
            for u in us:
                assert u["model"] == ("nfet_01v8" if d == 1 else "pfet_01v8"), (slot, u["name"])
            sts[d] = plan(us, d, terms)
            sts[d]["bridge"] = br or None
            used.extend(sorted({u["name"] for u in us}))
        if len(sts) == 2 and align:
            rel = {d: where(st, align[0])[0] for d, st in sts.items()}
            assert None not in rel.values(), (slot, "nothing to line up on")
            if len(align) > 1:             # then the gate: widen the strip before it in the nearer stack
                g = {d: where(st, align[1], strip=False) for d, st in sts.items()}
                dn, dp = g[1][0] - rel[1], g[-1][0] - rel[-1]
                if abs(dn - dp) > 1e-6:
                    assert dn * dp > 0, (slot, "gate on opposite sides")
                    short = 1 if abs(dn) < abs(dp) else -1
                    st = sts[short]
                    k = g[short][1][1] + (0 if dn > 0 else 1)   # the strip between that gate and the strip
                    own = where(st, align[0])[1] == ("s", k)   # the strip lined up on: its centre moves by half
                    st["ws"][k] += math.ceil(round(abs(abs(dp) - abs(dn)) * (2 if own else 1) / 0.01, 6)) * 0.01
                    rel[short] = where(st, align[0])[0]
                g = {d: where(st, align[1], strip=False)[0] - rel[d] for d, st in sts.items()}
                assert abs(g[1] - g[-1]) < 0.0051, (slot, g)
            base = max(cur[(r, d)] + rel[d] for d in sts)
            x0s = {d: base - rel[d] for d in sts}
        else:
            x0s = {d: max(cur[(r, e)] for e in sts) for d in sts}
        for d, st in sts.items():
            placed.append((snap(x0s[d]), st, r))
            cur[(r, d)] = x0s[d] + offsets(st)[2] + DGAP

    for k in range(len(order[0]) + 1):
        for r in regions:
            for slot in parts[r][k]:
                place(r, slot)
        if k < len(order[0]):
            X = XINGS[order[0][k]]
            xa = max(cur[rd] for rd in X["rows"]) - DGAP + 0.4
            xs = [xa]                      # a strap 0.9 from its neighbour: the rail's gap stops short of it
            for a, b in zip(X["nets"], X["nets"][1:]):
                xs.append(snap(xs[-1] + (0.9 if {a, b} & {"VDD", "VSS"} else XP)))
            xpos[order[0][k]] = xs
            for rd in X["rows"]:
                cur[rd] = xs[-1] + 0.26
    assert sorted(used) == sorted(mos), "placed: " + " ".join(sorted(set(mos) ^ set(used)))
    assert len(used) == len(set(used)), "a device placed twice"
    W = snap(max(cur.values()) - DGAP + XEND)

    lay = Layout("gt_canary")
    lay.wmax = {d: max(max(st["Ws"]) for _, st, _ in placed if st["d"] == d) for d in (1, -1)}
    wn, wp = lay.wmax[1], lay.wmax[-1]
    Y0 = {"L": 0.0}
    Y0["U"] = snap(YP + wp + 1.0 + RGAP + wn + 1.0)
    def ylev(r, i):                        # lanes 0.4 apart from 0.1 um inside the row: 0.6 from the channel's tracks
        if i < 0:
            return Y0[r] - (0.1 + LP * (-i - 1))
        if i >= K:
            return Y0[r] + YP + 0.1 + LP * (i - K)
        return Y0[r] + 0.5 + i * TRK
    ymid = lambda r: Y0[r] + YP / 2
    rail_y = {("L", 1): -(wn + 0.7), ("L", -1): YP + wp + 0.7,
              ("U", 1): Y0["U"] - (wn + 0.7), ("U", -1): Y0["U"] + YP + wp + 0.7}
    m1, tms = [], []
    for x0, st, r in placed:
        draw_stack(lay, x0, Y0[r] if st["d"] == 1 else Y0[r] + YP, st, m1, tms, r)

    # the crossings: straps between the rails, and for each other net a riser between its levels
    verticals, risers = [], []             # (net, x, y0, y1, half width)
    for name, xs in xpos.items():
        for net, x in zip(XINGS[name]["nets"], xs):
            if net == "VDD":
                verticals.append((net, x, rail_y[("L", -1)], rail_y[("U", -1)], 0.13))
            elif net == "VSS":
                verticals.append((net, x, rail_y[("L", 1)], rail_y[("U", 1)], 0.13))
            else:
                lv = (("L", lev(net, "L")), ("U", lev(net, "U")))
                risers.append((net, x, lv))
                verticals.append((net, x, ylev(*lv[0]), ylev(*lv[1]), 0.07))
    inner = {("L", -1): "VDD", ("U", 1): "VSS"}
    gaps = {k: [] for k in rail_y}
    for net, x, y0, y1, hw in verticals:
        for k, rn in inner.items():
            if net != rn and y0 < rail_y[k] < y1:
                gaps[k].append((x - hw - 0.3, x + hw + 0.3))     # the rail clear of a signal
    for k in gaps:                          # merged
        gs = []
        for a, b in sorted(gaps[k]):
            if gs and a <= gs[-1][1] + 0.3:
                gs[-1] = (gs[-1][0], max(gs[-1][1], b))
            else:
                gs.append((a, b))
        gaps[k] = gs
    rails = {}
    for (r, d), y in rail_y.items():
        yc = Y0[r] if d == 1 else Y0[r] + YP
        rails[(r, d)] = frame(lay, d, yc, 0.0 if d == 1 else 0.2, W if d == 1 else W - 0.2,
                              "n" if d == 1 else "p", gaps[(r, d)])
        for bx in rails[(r, d)]:
            m1.append(("VSS" if d == 1 else "VDD", bx))
    for net, x, y0, y1, hw in verticals:
        if net in ("VDD", "VSS"):
            lay.box("m1", x - hw, y0, x + hw, y1)
            m1.append((net, (x - hw, y0, x + hw, y1)))

    # groups: a net's terminals; an nfet's and a pfet's within 0.4 um make one bar across the channel
    groups = []
    for net in sorted({t[0] for t in tms}):
        ts = sorted((t for t in tms if t[0] == net), key=lambda t: (t[6], t[1]))
        taken = set()
        for i, t in enumerate(ts):
            if i in taken:
                continue
            g = [t]
            for j in range(i + 1, len(ts)):
                if j not in taken and ts[j][6] == t[6] and ts[j][2] != t[2] and abs(ts[j][1] - t[1]) < 0.4 \
                        and len(g) == 1:
                    g.append(ts[j])
                    taken.add(j)
            poly = net in RINGNETS and len(g) == 2 and all(u[3] == "g" for u in g) and abs(g[0][1] - g[1][1]) < 1e-6
            groups.append(dict(net=net, ts=g, names={u[5] for u in g}, region=t[6], poly=poly))
    for net, x, lv in risers:
        groups.append(dict(net=net, ts=[], riser=x, levels=lv, names=set(), region=None))

    def shapes(g, levels):
        """met1 of a group joined to its levels: bar, columns and via pads; and its vias."""
        out, vias = [], []
        ts = g["ts"]
        if not ts:                          # a crossing: a bare column between its levels
            xr = g["riser"]
            ys = [ylev(*k) for k in levels]
            out.append((xr - 0.07, min(ys) - 0.16, xr + 0.07, max(ys) + 0.16))
            for k in levels:
                out.append((xr - 0.13, ylev(*k) - 0.16, xr + 0.13, ylev(*k) + 0.16))
                vias.append((k, xr))
            return out, vias
        tn = [t for t in ts if t[2] == 1]
        tp = [t for t in ts if t[2] == -1]
        if g.get("poly"):                    # a ring node's input: the gates' poly runs across; the pad
            for t in ts:                     # without a via keeps its met1 at min. area
                if not any((ylev(*k) < ymid(k[0])) == (t[2] == 1) for k in levels):
                    b = t[4]
                    out.append((b[0], (b[1] + b[3]) / 2 - 0.16, b[2], (b[1] + b[3]) / 2 + 0.16))
        elif tn and tp:                      # the bar
            a, b = tn[0][4], tp[0][4]
            xa, xb = min(tn[0][1], tp[0][1]), max(tn[0][1], tp[0][1])
            out.append((xa - 0.07, (a[1] + a[3]) / 2, xb + 0.07, (b[1] + b[3]) / 2))
        for k in levels:
            y = ylev(*k)
            t = (tn or tp)[0] if y < ymid(k[0]) else (tp or tn)[0]
            x, bx = t[1], t[4]
            pad = (x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            lo, hi = min(bx[1], pad[1]), max(bx[3], pad[3])
            if hi - lo < 0.4:                # min. area of a thin column
                lo = min(lo, hi - 0.4) if y < bx[1] else lo
                hi = max(hi, lo + 0.4)
            gy = max(pad[1], bx[1]) - min(pad[3], bx[3])       # pad to terminal, if apart
            hw = 0.13 if 0 < gy < 0.14 + 1e-6 else 0.07          # no notch between them
            out.append((x - hw, lo, x + hw, hi))
            out.append(pad)
            vias.append((k, x))
        return out, vias

    committed = list(m1)                     # (net, box)
    segs = {}                                # level -> [(x0, x1, net)]
    chosen = {}

    def segments(net, vias):
        """met2 runs of a net, per level, over its vias there; a run is broken where two vias are more
        than SPLIT apart if the net stays in one piece through its columns that join levels; a
        pin's run stretched to its edge."""
        lvs = sorted({k for k, _ in vias})
        xs = {k: sorted(x for j, x in vias if j == k) for k in lvs}
        joins = [(x, {k for k, y in vias if abs(y - x) < 1e-6}) for x in {x for _, x in vias}]
        joins = [j for j in joins if len(j[1]) > 1]
        cuts = {k: set() for k in lvs}

        def runs_of(cuts):
            out = []
            for k in lvs:
                r = [xs[k][0], xs[k][0]]
                for n, x in enumerate(xs[k][1:], 1):
                    if n in cuts[k]:
                        out.append([k, r[0], r[1]])
                        r = [x, x]
                    else:
                        r[1] = x
                out.append([k, r[0], r[1]])
            return out

        def whole(runs):
            seen, todo = {0}, [0]
            while todo:
                a = runs[todo.pop()]
                for n, b in enumerate(runs):
                    if n not in seen and any(a[0] in ks and b[0] in ks and a[1] - 1e-6 <= x <= a[2] + 1e-6
                                             and b[1] - 1e-6 <= x <= b[2] + 1e-6 for x, ks in joins):
                        seen.add(n)
                        todo.append(n)
            return len(seen) == len(runs)

        home = lambda k: net in LEVEL and k[1] == lev(net, k[0])   # broken first elsewhere
        gaps_ = sorted(((not home(k), xs[k][n] - xs[k][n - 1], k, n) for k in lvs for n in range(1, len(xs[k]))),
                       reverse=True)
        for _, g, k, n in gaps_:
            if g > SPLIT:
                cuts[k].add(n)
                if not whole(runs_of(cuts)):
                    cuts[k].discard(n)
        out = [[k, a - 0.25, b + 0.25] for k, a, b in runs_of(cuts)]
        if net in LEFT_PINS + RIGHT_PINS:
            cand = [r for r in out if PIN_LEVEL.get(net, r[0]) == r[0]]
            if net in LEFT_PINS:
                min(cand, key=lambda r: r[1])[1] = 0.0
            else:
                max(cand, key=lambda r: r[2])[2] = W
        return [tuple(r) for r in out]

    def try_net(net, assign, commit):
        """assign: group index -> levels. Checks met1 against all committed shapes and met2 runs."""
        new, vias = [], []
        for gi, lv in assign.items():
            sh, v = shapes(groups[gi], lv)
            new += [(net, bx) for bx in sh]
            vias += v
        for _, bx in new:
            for n2, b2 in committed:
                if n2 != net and clash(bx, b2):
                    return f"met1 {bx} meets {n2} {b2}"
        runs = segments(net, vias)
        for k, a, b in runs:
            for (c0, c1, n2) in segs.get(k, []):
                if n2 != net and a < c1 + 0.2 and c0 < b + 0.2:
                    return f"level {k}: {net} {a:.2f}..{b:.2f} meets {n2} {c0:.2f}..{c1:.2f}"
        if commit:
            committed.extend(new)
            for k, a, b in runs:
                segs.setdefault(k, []).append((a, b, net))
            chosen[net] = (assign, vias, runs)
        return runs if not commit else None

    def assign_for(net, level):
        out = {}
        for gi, g in enumerate(groups):
            if g["net"] != net:
                continue
            if "riser" in g:
                out[gi] = g["levels"]
                continue
            lv = level[g["region"]] if isinstance(level, dict) else level
            for (n, dev), l in GROUP_LEVEL.items():
                if n == net and dev in g["names"]:
                    lv = l
            out[gi] = tuple((g["region"], i) for i in (lv if isinstance(lv, tuple) else (lv,)))
        return out

    rails_ = ("VDD", "VSS")
    nets = sorted({g["net"] for g in groups} - set(rails_))
    fixed = [n for n in nets if n in LEVEL]
    for net in sorted(fixed, key=lambda n: (n not in RINGNETS, n)):
        err = try_net(net, assign_for(net, LEVEL[net]), True)
        assert not err, f"{net}: {err}"

    def quiet_cost(net, runs):
        c = 0.0
        for (r, i), a, b in runs:
            for j in (i - 1, i + 1):
                for (c0, c1, n2) in segs.get((r, j), []):
                    if n2 in QUIET:
                        c += max(0.0, min(b, c1) - max(a, c0))
        return c

    rest = [n for n in nets if n not in LEVEL]

    def options(net):
        gs = [g for g in groups if g["net"] == net and g["ts"]]
        has_n = all(any(t[2] == 1 for t in g["ts"]) for g in gs)
        has_p = all(any(t[2] == -1 for t in g["ts"]) for g in gs)
        ok = []
        for lv in PREFER:
            if lv < 0 and not has_n or lv >= K and not has_p:
                continue
            runs = try_net(net, assign_for(net, lv), False)
            if isinstance(runs, str):
                continue
            ok.append((quiet_cost(net, runs), PREFER.index(lv), lv))
        return sorted(ok)

    def search(left):
        """The other nets one at a time, the one with the fewest levels left first."""
        if not left:
            return True
        opts = {n: options(n) for n in left}
        net = min(left, key=lambda n: (len(opts[n]), n))
        for _, _, lv in opts[net]:
            mark = (len(committed), {k: len(v) for k, v in segs.items()})
            try_net(net, assign_for(net, lv), True)
            LEVEL[net] = lv
            if search([n for n in left if n != net]):
                return True
            del committed[mark[0]:]
            for k in list(segs):
                segs[k] = segs[k][:mark[1].get(k, 0)]
            del chosen[net], LEVEL[net]
        return False

    if not search(rest):
        sys.exit("no levels for " + " ".join(f"{n}: {options(n)}" for n in rest) + "; " +
                 " ".join(f"{n}: " + "; ".join(str(try_net(n, assign_for(n, lv), False)) for lv in PREFER)
                          for n in rest if not options(n)))

    # draw: columns and vias, tracks, pins
    for net, (assign, vias, runs) in sorted(chosen.items()):
        for gi, lv in assign.items():
            for b in shapes(groups[gi], lv)[0]:
                lay.box("m1", *b)
            g = groups[gi]
            if g.get("poly"):
                bn, bp = [t[4] for t in sorted(g["ts"], key=lambda t: -t[2])]
                x = g["ts"][0][1]
                lay.box("poly", x - 0.165, bn[3] + 0.025, x + 0.165, bp[1] - 0.025)
        for k, x in vias:
            lay.sq("via1", x, ylev(*k), 0.15)
            lay.box("m2", x - 0.16, ylev(*k) - 0.13, x + 0.16, ylev(*k) + 0.13)
        for k, a, b in runs:
            lay.box("m2", a, ylev(*k) - MW / 2, b, ylev(*k) + MW / 2)
    # met1 pads of one net on one level closer than 0.66: joined (no notch)
    for net, (assign, vias, runs) in chosen.items():
        for k in {k for k, _ in vias}:
            xs = sorted(x for j, x in vias if j == k)
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.4 + 0.26:
                    lay.box("m1", a - 0.13, ylev(*k) - 0.16, b + 0.13, ylev(*k) + 0.16)
    pins = {}
    for net in PORTS:
        if net == "VDD":
            y = rail_y[("U", -1)]
            lay.label("m1", net, 0.3, y)
            pins[net] = (0.0, round(snap(y), 3), "met1")
        elif net == "VSS":
            y = rail_y[("L", 1)]
            lay.label("m1", net, 0.3, y)
            pins[net] = (0.0, round(snap(y), 3), "met1")
        else:
            runs = chosen[net][2]
            k = [r for r in runs if r[1] == 0.0 or r[2] == W][0][0]
            y = ylev(*k)
            xe = 0.0 if net in LEFT_PINS else W
            xi = 1.0 if net in LEFT_PINS else W - 1.0
            lay.box("m2", min(xe, xi), y - 0.15, max(xe, xi), y + 0.15)   # the stub, 0.3 wide
            lay.label("m2", net, (xe + xi) / 2, y)
            pins[net] = (xe, round(snap(y), 3), "met2")
    lay.levels = dict(LEVEL)
    return lay, pins


def draw():
    saved = dict(LEVEL)                    # the search adds the other nets' levels: not kept
    try:
        lay, pins = canary()
    finally:
        LEVEL.clear()
        LEVEL.update(saved)
    return lay.cell, pins


if __name__ == "__main__":
    cell, pins = draw()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {OUT}: bounding box {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} "
          f"({x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2)")
    for p, v in pins.items():
        print(f"  {p}: {v}")
