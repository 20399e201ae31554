# gt_canary layout: one region, an nfet row, a met2 channel and a pfet row, in the style of gt_core.py.
# Left to right: the IREF switch, the sleep gate nor(WAKE, OSC) and its inverter, then the 11 ring
# stages in ring order, each an n series stack (starver, switch, and the odd stages' parking nfet on
# the output strip) and a p series stack (starver, switch, and the even stages' parking pfet) lined
# up on their output strip and their input gate, so each ring node is two straight met1 bars across
# the channel and one met2 link to the next stage; then the Schmitt restore and the output buffer.
#
# Matching: every 0.42/2 nmos unit (the ring's starvers XMNkS, the Schmitt's XMSNS1/2 and XMSFN1,
# the reference diode XMNREF and its copy XMNPM) sits in the n row with its gate across the row and
# its source on the left, the 1/1 pmos units (XMPkS, XMSPS1/2, XMSFP1 and the diode XMPD) likewise
# in the p row. XMNREF, XMNPM and XMPD sit between stages 5 and 6, the middle of the ring, so the
# diodes see the same gradient as the mean of the units they set (a diode at one end is off the
# ring's mean by half the row's gradient); the Schmitt's units are the same unit a few um further.
#
# Ring nodes: each output bar and the next stage's input bar are about one stage pitch apart (4 um)
# on one of two alternating channel tracks; the channel holds only those two tracks and N10's wrap,
# so the bars are short. The bias and sleep lines run as met2 lanes over the rows (IRD and SLP over
# the n row, PB and RUN over the p row), reached from each gate through its own pad, not through
# the channel; OSC's return to the sleep gate runs over the n row too. IRD and PB run beside quiet
# nets only. The wrap N10 runs the ring's length once (a folded ring would shorten it but split
# the starvers and the diode over two rows; the wrap is one link of eleven).
# Devices and nets are read from the schematic; placement and levels are fixed here.
# Run from the project's root: python3 layout/gt_canary.py
import math
import os
import sys
import gdstk
from prims import TRK, TW, snap, Layout, read_subckts, flatten, row_frame

OUT = "build/gds/gt_canary.gds"
FILES = ["cells/gt_canary.spice"]
PORTS = "VDD VSS WAKE IREF OSC PB".split()
LEFT_PINS, RIGHT_PINS = ("WAKE", "IREF"), ("OSC", "PB")

K = 5                  # channel tracks: the ring's links on 0 and 4, N10 on 2, 1 and 3 empty beside it
DGAP = 0.27            # diffusion to diffusion between stacks
WMAX = {1: 0.84, -1: 1.0}   # wider devices are drawn as fingers of at most this width
X0 = 0.6               # first diffusion from the cell's left edge
XEND = 0.6             # last diffusion to the right edge

# slots left to right: "nstack|pstack@strip@gate"; a stack is "A+B+..." (series, on one
# diffusion, in the order written); "@strip" lines the two stacks up on that net's strip (its gate
# if it has no strip there), "@gate" then on that gate, widening an inner strip where needed;
# "&NET" joins the gates of NET in each stack with poly (one contact column serves them);
# "riser:NET:a:b" leaves a clear column joining NET's levels a and b.
LEFT = ["XMNIS+XMNIRS|XMPBS@RUN",
        "XMRN|XMRP@RUN@SLP"]
RING = ["XMN0S+XMN0B+XMN0A|XMP0S+XMP0A+XMP0B@N0@N10",
        "XMN1S+XMN1+XMK1|XMP1S+XMP1@N1@N0",
        "XMN2S+XMN2|XMP2S+XMP2+XMK2@N2@N1",
        "XMN3S+XMN3+XMK3|XMP3S+XMP3@N3@N2",
        "XMN4S+XMN4|XMP4S+XMP4+XMK4@N4@N3",
        "XMN5S+XMN5+XMK5|XMP5S+XMP5@N5@N4",
        "XMNREF|", "XMNPM|XMPD@PB",
        "XMN6S+XMN6|XMP6S+XMP6+XMK6@N6@N5",
        "XMN7S+XMN7+XMK7|XMP7S+XMP7@N7@N6",
        "XMN8S+XMN8|XMP8S+XMP8+XMK8@N8@N7",
        "XMN9S+XMN9+XMK9|XMP9S+XMP9@N9@N8",
        "XMN10S+XMN10|XMP10S+XMP10+XMK10@N10@N9"]
RIGHT = ["XMSN1+XMSN2+XMKS+XMSNS2|XMSP1+XMSP2@S&N10",
         "XMSNS1|XMSPS1", "|XMSPS2",
         "XMSFN1|XMSPF@SFN", "XMSNF|XMSFP1@SFP",
         "XMB1N+XMB2N|XMB1P+XMB2P@B1@B1",
         "XMGN2+XMGN1|XMGP1+XMGP2@SLP@OSC"]
SLOTS = LEFT + RING + RIGHT

# levels: y = 0.5 + 0.46 i; 0..K-1 the channel, -1..-3 lanes over the n row, K..K+2 over the p row.
# A lane's via lands on a strip, or on a gate through its pad and over the gate.
RINGNETS = [f"N{k}" for k in range(11)]
LEVEL = {"IREF": 0, "N10": 2, "SLP": -1, "IRD": -2, "WAKE": -3, "PB": K + 1, "RUN": K + 2}
LEVEL.update({f"N{k}": K - 1 if k % 2 == 0 else 0 for k in range(10)})
# WAKE runs over the n row and comes up to track 1 at each end for its pfet gates
GROUP_LEVEL = {("WAKE", "XMN0B"): (1, -3), ("WAKE", "XMP0B"): (1,),
               ("WAKE", "XMGN1"): (1, -3), ("WAKE", "XMGP1"): (1,)}
PIN_LEVEL = {"WAKE": 1, "IREF": 0, "PB": K + 1}
SPLIT = 5.0
QUIET = ("IRD", "PB")                      # bias lines: switching nets kept off their neighbours
PREFER = [0, 1, 2, -1, -2, -3, K, K + 1, K + 2]   # levels tried for the other nets, in this order

ylev = lambda i: 0.5 + i * TRK
YP = 0.5 + (K - 1) * TRK + 0.5             # p diffusion's channel edge
YMID = (YP) / 2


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


def offsets(st):
    xs, gs, xx = [], [], 0.0
    for i, w in enumerate(st["ws"]):
        xs.append(xx + w / 2)
        xx += w
        if i < len(st["Ls"]):
            gs.append(xx + st["Ls"][i] / 2)
            xx += st["Ls"][i]
    return xs, gs, xx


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


def draw_stack(lay, x, yc, st, m1, terms_out):
    """A series stack as prims.stack draws it (each gate's pad above itself on the channel side),
    with the contacts of a strip between two gates of unequal width kept within the narrower, so
    that a strip of 0.3 needs no step of its own. Appends the met1 shapes (net, box) to m1 and the
    terminals (net, x, d, kind, box, name) to terms_out."""
    d, rail = st["d"], st["rail"]
    Y = lambda u: yc - d * u
    box = lambda x0, u0, x1, u1: (min(x0, x1), min(Y(u0), Y(u1)), max(x0, x1), max(Y(u0), Y(u1)))
    B = lambda layer, x0, u0, x1, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    Ls, Ws, ws, chain = st["Ls"], st["Ws"], st["ws"], st["chain"]
    xx, xs, gx = x, [], []
    for i, w in enumerate(ws):
        xs.append((xx, xx + w))
        xx += w
        if i < len(Ls):
            gx.append(xx)
            xx += Ls[i]
    for i, (a, b) in enumerate(xs):
        nb = [Ws[j] for j in (i - 1, i) if 0 <= j < len(Ls)]
        lo, hi = min(nb), max(nb)
        B("diff", a, 0, b, lo)
        if hi > lo:
            nar = i - 1 if Ws[i - 1] == lo else i
            if len(nb) == 1:
                B("diff", a, 0, b, hi)
            elif nar == i - 1:
                B("diff", a + 0.11, 0, b, hi)
            else:
                B("diff", a, 0, b - 0.11, hi)
        if not st["cont"][i]:
            continue
        xc = (a + b) / 2
        us = contacts(lo if len(nb) == 2 else hi)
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
            terms_out.append((chain[i], xc, d, "s", bx, st["units"][min(i, len(Ls) - 1)]["name"]))
    br = st["bridge"]
    first = {}
    for k, (g, L, W, net) in enumerate(zip(gx, Ls, Ws, st["gates"])):
        xg = g + L / 2
        pw = max(0.33, L)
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
        terms_out.append((net, xg, d, "g", bx, st["units"][k]["name"]))
    g0, g1 = gx[0] + Ls[0] / 2, gx[-1] + Ls[-1] / 2
    B("npc", g0 - max(0.33, Ls[0]) / 2 - 0.02, -0.69, g1 + max(0.33, Ls[-1]) / 2 + 0.02, -0.31)
    return xx


def gap(a, b):
    """Edge to edge distance of two boxes (0 when they touch or overlap), per axis."""
    return (max(0.0, max(a[0], b[0]) - min(a[2], b[2])), max(0.0, max(a[1], b[1]) - min(a[3], b[3])))


def clash(a, b, s=0.14):
    gx, gy = gap(a, b)
    return gx < s - 1e-6 and gy < s - 1e-6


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

    # placement
    placed, used, risers, bridges = [], [], [], []
    cur = {1: X0, -1: X0}
    for slot in SLOTS:
        if slot.startswith("riser:"):
            _, net, a, b = slot.split(":")
            xr = snap(max(cur.values()) + 0.15)
            risers.append((net, xr, (int(a), int(b))))
            cur = {1: xr + 0.27, -1: xr + 0.27}
            continue
        body, _, br = slot.partition("&")
        parts = body.split("@")
        sides = parts[0].split("|")
        align = parts[1:]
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
            base = max(cur[d] + rel[d] for d in sts)
            x0s = {d: base - rel[d] for d in sts}
        else:
            x0s = {d: max(cur[e] for e in sts) for d in sts}
        for d, st in sts.items():
            placed.append((snap(x0s[d]), st))
            cur[d] = x0s[d] + offsets(st)[2] + DGAP
    assert sorted(used) == sorted(mos), "placed: " + " ".join(sorted(set(mos) ^ set(used)))
    assert len(used) == len(set(used)), "a device placed twice"
    W = snap(max(cur.values()) - DGAP + XEND)

    lay = Layout("gt_canary")
    lay.wmax = {d: max(max(st["Ws"]) for _, st in placed if st["d"] == d) for d in (1, -1)}
    nrail = -(lay.wmax[1] + 0.7)
    prail = YP + lay.wmax[-1] + 0.7
    m1, tms = [], []
    for x0, st in placed:
        draw_stack(lay, x0, 0.0 if st["d"] == 1 else YP, st, m1, tms)
    m1.append(("VSS", (0, nrail - 0.3, W, nrail + 0.3)))
    m1.append(("VDD", (0, prail - 0.3, W, prail + 0.3)))

    # groups: a net's terminals; an nfet's and a pfet's within 0.4 um make one bar across the channel
    groups = []
    for net in sorted({t[0] for t in tms}):
        ts = sorted((t for t in tms if t[0] == net), key=lambda t: t[1])
        used_t = set()
        for i, t in enumerate(ts):
            if i in used_t:
                continue
            g = [t]
            for j in range(i + 1, len(ts)):
                if j not in used_t and ts[j][2] != t[2] and abs(ts[j][1] - t[1]) < 0.4 and len(g) == 1:
                    g.append(ts[j])
                    used_t.add(j)
            groups.append(dict(net=net, ts=g, names={u[5] for u in g}))
    for net, xr, lv in risers:
        groups.append(dict(net=net, ts=[], riser=xr, levels=lv, names=set()))

    def shapes(g, levels):
        """met1 of a group joined to its levels: bar, columns and via pads; and the via x per level."""
        out, vias = [], []
        ts = g["ts"]
        if not ts:                          # a riser: a bare column between its levels
            xr = g["riser"]
            ys = [ylev(i) for i in levels]
            out.append((xr - 0.07, min(ys) - 0.16, xr + 0.07, max(ys) + 0.16))
            for i in levels:
                out.append((xr - 0.13, ylev(i) - 0.16, xr + 0.13, ylev(i) + 0.16))
                vias.append((i, xr))
            return out, vias
        tn = [t for t in ts if t[2] == 1]
        tp = [t for t in ts if t[2] == -1]
        if tn and tp:                        # the bar
            a, b = tn[0][4], tp[0][4]
            xa, xb = min(tn[0][1], tp[0][1]), max(tn[0][1], tp[0][1])
            out.append((xa - 0.07, (a[1] + a[3]) / 2, xb + 0.07, (b[1] + b[3]) / 2))
        for i in levels:
            y = ylev(i)
            t = (tn or tp)[0] if y < YMID else (tp or tn)[0]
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
            vias.append((i, x))
        return out, vias

    committed = list(m1)                     # (net, box)
    segs = {}                                # level -> [(x0, x1, net)]
    chosen = {}

    def segments(net, vias):
        """met2 runs of a net, per level, over its vias there; a run is broken where two vias are more
        than SPLIT apart if the net stays in one piece through its columns that join levels; a
        pin's run stretched to its edge."""
        lvs = sorted({i for i, _ in vias})
        xs = {i: sorted(x for j, x in vias if j == i) for i in lvs}
        joins = [x for x in {x for _, x in vias} if len({i for i, y in vias if abs(y - x) < 1e-6}) > 1]
        cuts = {i: set() for i in lvs}

        def runs_of(cuts):
            out = []
            for i in lvs:
                r = [xs[i][0], xs[i][0]]
                for k, x in enumerate(xs[i][1:], 1):
                    if k in cuts[i]:
                        out.append([i, r[0], r[1]])
                        r = [x, x]
                    else:
                        r[1] = x
                out.append([i, r[0], r[1]])
            return out

        def whole(runs):
            seen, todo = {0}, [0]
            while todo:
                a = runs[todo.pop()]
                for k, b in enumerate(runs):
                    if k not in seen and any(a[1] - 1e-6 <= x <= a[2] + 1e-6 and b[1] - 1e-6 <= x <= b[2] + 1e-6
                                             for x in joins):
                        seen.add(k)
                        todo.append(k)
            return len(seen) == len(runs)

        home = LEVEL.get(net)                # broken first elsewhere: the net keeps its own level whole
        gaps = sorted(((i != home, xs[i][k] - xs[i][k - 1], i, k) for i in lvs for k in range(1, len(xs[i]))),
                      reverse=True)
        for _, g, i, k in gaps:
            if g > SPLIT:
                cuts[i].add(k)
                if not whole(runs_of(cuts)):
                    cuts[i].discard(k)
        out = [[i, a - 0.25, b + 0.25] for i, a, b in runs_of(cuts)]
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
        for i, a, b in runs:
            for (c0, c1, n2) in segs.get(i, []):
                if n2 != net and a < c1 + 0.2 and c0 < b + 0.2:
                    return f"level {i}: {net} {a:.2f}..{b:.2f} meets {n2} {c0:.2f}..{c1:.2f}"
        if commit:
            committed.extend(new)
            for i, a, b in runs:
                segs.setdefault(i, []).append((a, b, net))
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
            lv = level
            for (n, dev), l in GROUP_LEVEL.items():
                if n == net and dev in g["names"]:
                    lv = l
            out[gi] = lv if isinstance(lv, tuple) else (lv,)
        return out

    rails = ("VDD", "VSS")
    nets = sorted({g["net"] for g in groups} - set(rails))
    fixed = [n for n in nets if n in LEVEL]
    for net in sorted(fixed, key=lambda n: (n not in RINGNETS, n)):
        err = try_net(net, assign_for(net, LEVEL[net]), True)
        assert not err, f"{net}: {err}"

    def quiet_cost(net, runs):
        c = 0.0
        for i, a, b in runs:
            for j in (i - 1, i + 1):
                for (c0, c1, n2) in segs.get(j, []):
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
            mark = (len(committed), {i: len(v) for i, v in segs.items()})
            try_net(net, assign_for(net, lv), True)
            LEVEL[net] = lv
            if search([n for n in left if n != net]):
                return True
            del committed[mark[0]:]
            for i in list(segs):
                segs[i] = segs[i][:mark[1].get(i, 0)]
            del chosen[net], LEVEL[net]
        return False

    if not search(rest):
        sys.exit("no levels for " + " ".join(f"{n}: {options(n)}" for n in rest) + "; " +
                 " ".join(f"{n}: " + "; ".join(str(try_net(n, assign_for(n, lv), False)) for lv in PREFER)
                          for n in rest if not options(n)))

    # draw: rows, columns and vias, tracks, pins
    row_frame(lay, 1, 0.0, 0.0, W, "n")
    row_frame(lay, -1, YP, 0.2, W - 0.2, "p")
    lay.box("m1", 0, prail - 0.3, W, prail + 0.3)
    for net, (assign, vias, runs) in sorted(chosen.items()):
        for gi, lv in assign.items():
            for b in shapes(groups[gi], lv)[0]:
                lay.box("m1", *b)
        for i, x in vias:
            lay.sq("via1", x, ylev(i), 0.15)
            lay.box("m2", x - 0.16, ylev(i) - 0.13, x + 0.16, ylev(i) + 0.13)
        for i, a, b in runs:
            lay.box("m2", a, ylev(i) - TW / 2, b, ylev(i) + TW / 2)
    # met1 pads of one net on one level closer than 0.4: joined (no notch)
    for net, (assign, vias, runs) in chosen.items():
        for i in {i for i, _ in vias}:
            xs = sorted(x for j, x in vias if j == i)
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.4 + 0.26:
                    lay.box("m1", a - 0.13, ylev(i) - 0.16, b + 0.13, ylev(i) + 0.16)
    pins = {}
    for net in PORTS:
        if net == "VDD":
            lay.label("m1", net, 0.3, prail)
            pins[net] = (0.0, snap(prail), "met1")
        elif net == "VSS":
            lay.label("m1", net, 0.3, nrail)
            pins[net] = (0.0, snap(nrail), "met1")
        else:
            runs = chosen[net][2]
            i = [r for r in runs if r[1] == 0.0 or r[2] == W][0][0]
            y = ylev(i)
            xe = 0.0 if net in LEFT_PINS else W
            xi = 1.0 if net in LEFT_PINS else W - 1.0
            lay.box("m2", min(xe, xi), y - 0.15, max(xe, xi), y + 0.15)   # the stub, 0.3 wide
            lay.label("m2", net, (xe + xi) / 2, y)
            pins[net] = (xe, snap(y), "met2")
    lay.levels = dict(LEVEL)
    return lay, pins


def draw():
    lay, pins = canary()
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
