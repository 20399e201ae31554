# gt_core layout: the blocks in regions side by side, each with an nfet row, a met2 channel and a
# pfet row of its own height; the C_UP/C_DN unit array over the switches, C_CTRL under the n row.
# The ring's stages are series stacks on one diffusion, n and p lined up on the output and input.
# Devices and nets are read from the schematic; placement and tracks are fixed here.
# Run from the project's root: python3 layout/gt_core.py
import sys
import gdstk
from prims import (LAYER, TEXT, SD, SDI, GAP, PADX, TRK, TW, CU, snap, Layout,  # noqa: F401
                   read_subckts, flatten, mos, stack_plan, stack, width, row_frame, mim_unit, column,
                   offsets)

OUT = "build/gds/gt_core.gds"
FILES = ["cells/gt_core.spice", "cells/gt_boost.spice", "cells/gt_discharge.spice", "cells/gt_vco.spice",
         "cells/gt_start.spice"]
PORTS = "VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN IBP".split()

CU_GAP = 0.84      # capm to capm
M3_SEP = 1.2       # bottom plate to other met3 (capm.2b)
AT = 1.60          # array track pitch on met3 (0.36 wide, 1.24 apart: less coupling)
CP = CU + 1.0 + 2 * M3_SEP + 0.36   # pitch of an array column whose channel has one track (+ AT a track)
SHEET_VSS = -3.49              # the array sheet's VSS drop, from the first active column


# placement: regions left to right, each a list of (prefix, entries) with its own channel. An
# entry is "nfet|pfet" (either may be empty); "~" puts the drain first, "tie:NET" is a column
# from that row's rail, "=" lines both rows up; "A+B" is a series stack, and "@out@in" lines the
# n and p stacks up on their output strip and input gate. Each row keeps its own x cursor, so a lone
# device shares x with the other row; a pair starts both rows at one x.
M = ["XMNR|XMPD0", "XMNM|XMPD1", "XMNE|XMPH", "XMNRS|XMPD2", "|XMPD3", "|XMPD4"]
V0 = ["starver|", "|XMPC1", "|XMPM", "|XMPB", "XMNB3|", "XMNB2|", "XMNB1|", "XMNCG|", "XMNC0|XMPC2",
      "XMNR2|XMPD2", "XMNR1|XMPD1", "XMNR3|XMPD3", "XMNR4|XMPD4"]
V1 = ["XMN2+XMNC2+XMK2|XMP2+XMPS2@s2@s1", "XMN3+XMNC3|XMP3+XMPS3+XMK3@s3@s2",
      "XMN4+XMNC4+XMK4|XMP4+XMPS4@s4@s3", "XMN5+XMNC5|XMP5+XMPS5+XMK5@s5@s4",
      "XMF1N+XMF2N|XMF1P+XMF2P", "XMNE1+XMN1+XMNC1|XMP1+XMPS1+XMPE1@s1@s5",
      "XMT4|XMT1", "XMT5|XMT2", "XMT6|XMT3", "tie:VSS|tie:VDD", "XMB1N|XMB1P"]
V2 = ["XMF3N|XMF3P", "XMW1N|XMW1P", "XMG1N|XMG1P", "XMG2N|XMG4P", "XMG4N|XMG2P",
      "XMG3N|", "=", "|XMG3P",
      "XML2N|XML2P", "XML3N|XML3P", "XMR1N|XMR1P", "XMR2N|XMR2P", "XMR3N|XMR3P", "XMB2N|XMB2P"]
D = ["XMNI|XMPI", "XMA1|XMA3", "XMA2|XMA4", "XMA5|XMA6", "XMA7|XMA8",
     "XMB1|XMB3", "XMB2|XMB4", "XMB5|XMB6", "XMB7|XMB8", "XMN4|", "XMN3|"]
S = ["XMT0i|XMT0j", "XMT1i|XMT1j", "XMT0n|XMT0p", "XMT1n|XMT1p",
     "XMSN|XMSP", "|XMP1", "XMT2n|XMT2p", "XMT3n|XMT3p", "XMT2i|XMT2j", "XMT3i|XMT3j"]
B = ["XMG1|XMG3", "XMG5|XMG6", "XMp1a|XMp1c", "XMp1b|XMp1d", "XMp1e|XMp1f",
     "XMp1g|XMp1h", "XMp2a|XMp2c", "XMp2b|XMp2d", "XMp2e|XMp2f", "XMp2g|XMp2h", "XMX1|XMX2",
     "XMV1|XMV2", "XMRST|", "XMK1|XMK2", "XMK4|XMK6", "XMK3|XMK5", "|XMPK", "|XMPO"]
# the start preset: reference and bleed stacks over the replica, then the mirrors
ST = ["XIN|XIP", "XCL|", "|XSA1+XSA2+XSA3+XSA4", "XDET1|", "XDET2|", "|XSB1+XSB2+XSB3+XSB4", "XDET3|", "XDET4|",
      "XDD|XRP",
      "XDM1|XRO1", "XDM2|XRO2", "XDM3|XRO3", "|XRO4", "|XRO5", "|XRO6"]
REGIONS = [[("xboost/", M), ("xvco/", V0)], [("xvco/", V1)], [("xvco/", V2)], [("xdis/", D), ("xboost/", S)],
           [("xboost/", B)], [("xstart/", ST)]]
ARRAY_OVER = 3                             # the unit array sits over this region's switches
QUIET = ["xboost/X", "xdis/Y"]             # top tracks of that region, an empty one below each
STARVER = ("xvco/XMNS", "xvco/XMNM")
# the ring's region: bias and enable lines on the tracks next to the pads that use them (their
# columns end at once), vg on a lane under the n row
PIN = {1: dict(bottom=["xvco/vb", "xvco/enb"], top=["xvco/vbp"], lane=["xvco/vg"])}
LANE = -2.4


def core():
    subs = read_subckts(FILES)
    devs = flatten(subs, "gt_core", PORTS)
    caps = [t for t in devs if t["model"].startswith("cap_mim")]
    mos_ = {t["name"]: t for t in devs if not t["model"].startswith("cap_mim")}
    for t in mos_.values():
        assert t["pins"][3] == ("VSS" if t["model"] == "nfet_01v8" else "VDD"), t["name"]

    # XMNS (W=48) and its mirror XMNM (W=12): 20 fingers of 3 um, L=1, in one diffusion; pairs of
    # fingers share a drain, XMNM's two pairs at places 3 and 8 of 10 (common centroid)
    pairs = ["vg", "vg", "vbm", "vg", "vg", "vg", "vg", "vbm", "vg", "vg"]
    matched = [mos_[n][k] for n in STARVER for k in ("W", "L")] == [48, 1, 12, 1]
    if not matched:                        # resized: plain devices in the block's place, unmatched
        print("starver and mirror resized: drawn as plain devices, not interdigitated")
    assert mos_["xvco/XMNS"]["pins"][:3] == ["xvco/vg", "VCTRL", "VSS"]
    assert mos_["xvco/XMNM"]["pins"][:3] == ["xvco/vbm", "VCTRL", "VSS"]
    starver = [s for p in pairs for s in ("VSS", "xvco/" + p)] + ["VSS"]

    regions = [[(p, s) for p, slots in r for s in slots] for r in REGIONS]
    if not matched:
        regions = [[q for p, s in r for q in ([(p, "XMNS|"), (p, "XMNM|")] if s == "starver|" else [(p, s)])]
                   for r in regions]
    special = STARVER if matched else ()
    full = lambda p, s: s.rstrip("~") if "/" in s else p + s.rstrip("~")
    sides = lambda slot: slot.split("@")[0].split("|")
    listed = {full(p, e) for r in regions for p, slot in r for s in sides(slot) if s and s != "="
              for e in s.split("+")}
    rest = [n for n in mos_ if n not in listed and n not in special]
    if rest:                               # a device the lists do not name yet: a slot of its own
        print("not placed by hand:", " ".join(rest))
        regions[-1] += [("", n + "|" if mos_[n]["model"] == "nfet_01v8" else "|" + n) for n in rest]
    home = {}                              # the regions each net has pins in
    for ri, r in enumerate(regions):
        for p, slot in r:
            for s in sides(slot):
                if s.startswith("tie:"):
                    home.setdefault(s[4:] + f"@{ri}", set()).add(ri)
                elif s == "starver":
                    for n in set(starver) | {"VCTRL"}:
                        home.setdefault(n, set()).add(ri)
                elif s and s != "=":
                    for n in (n for e in s.split("+") for n in mos_[full(p, e)]["pins"][:3]):
                        home.setdefault(n, set()).add(ri)
    for n in ("xboost/X", "xdis/Y") + tuple(f"xboost/B{k}" for k in range(4)):
        home[n].add(ARRAY_OVER)
    home["VCTRL"] |= {ARRAY_OVER}          # C_CTRL's drop
    for k in range(4):                     # the trim inputs run on beyond the array, where the
        home[f"TRIM{k}"].add(ARRAY_OVER + 1)   # top level lands on them from met3
    cross = lambda b: sorted(n for n, h in home.items()
                             if n not in ("VDD", "VSS") and min(h) <= b < max(h))

    terms = {}                             # source/drain/gate pins of each net
    for t in mos_.values():
        for n in t["pins"][:3]:
            terms[n] = terms.get(n, 0) + 1
    for n in set(starver) | {"VCTRL"}:
        terms[n] = terms.get(n, 0) + 2

    def chain_of(p, s, d):
        """a series stack: strip nets, gate nets, lengths, widths, strip widths"""
        ts = [mos_[full(p, e)] for e in s.split("+")]
        rail = "VSS" if d == 1 else "VDD"
        shared = []
        for a, b in zip(ts, ts[1:]):
            both = sorted({a["pins"][0], a["pins"][2]} & {b["pins"][0], b["pins"][2]}, key=lambda n: n == rail)
            assert both, (s, "not in series")
            shared.append(both[0])
        ends = [({ts[0]["pins"][0], ts[0]["pins"][2]} - {shared[0]}).pop()]
        chain = ends + shared + [({ts[-1]["pins"][0], ts[-1]["pins"][2]} - {shared[-1]}).pop()]
        contacted = [i in (0, len(chain) - 1) or terms[n] > 2 for i, n in enumerate(chain)]
        towards = [c and n != rail for c, n in zip(contacted, chain)]
        Ls, Ws = [t["L"] for t in ts], [t["W"] for t in ts]
        ws = stack_plan(chain, Ls, Ws, contacted, towards)
        chain = [n if c else None for n, c in zip(chain, contacted)]
        return dict(chain=chain, gates=[t["pins"][1] for t in ts], Ls=Ls, Ws=Ws, ws=ws, names=ts)

    arr = array_plan(caps)
    placed, stacks, ties, used, bounds, gaps = [], [], [], [], [], []
    x = 1.0
    for ri, r in enumerate(regions):
        if ri:                             # the gap: two jog columns for each net crossing it
            nets = cross(ri - 1)
            gaps.append((x + 0.7, nets))
            x += max(2.0, 1.4 + (2 * len(nets) + 1) * TRK)
        bounds.append([x, None])
        cur = {1: x, -1: x}
        for p, slot in r:
            if slot == "=":
                cur = {1: max(cur.values()), -1: max(cur.values())}
                continue
            devs_ = [(d, s) for d, s in zip((1, -1), sides(slot)) if s]
            x = max(cur[d] for d, _ in devs_)
            if "+" in slot:                # a stage: n and p stacks, output strips and input gates lined up
                sts = {d: chain_of(p, s, d) for d, s in devs_}
                out, inp = [p + n for n in slot.split("@")[1:]] or [None, None]
                rel = {}
                for d, st in sts.items():
                    xs, gs, _ = offsets(st)
                    o = xs[st["chain"].index(out)] if out in st["chain"] else None
                    g = gs[st["gates"].index(inp)] if inp in st["gates"] else None
                    rel[d] = (o, g)
                if len(sts) == 2 and None not in rel[1] + rel[-1]:
                    dn, dp = rel[1][0] - rel[1][1], rel[-1][0] - rel[-1][1]
                    short = 1 if dn < dp else -1
                    st = sts[short]
                    k = st["gates"].index(inp) + 1            # the inner strip after the input gate
                    assert st["chain"][k] is None, (slot, "no inner strip to widen")
                    st["ws"][k] += abs(dp - dn)
                    rel[short] = (rel[short][0] + abs(dp - dn), rel[short][1])
                    base = max(cur[d] + 0.5 + rel[d][0] for d in sts)
                    x0s = {d: base - rel[d][0] for d in sts}
                else:
                    x0s = {d: x + 0.5 for d in sts}
                for d, st in sts.items():
                    stacks.append((x0s[d], d, st, ri))
                    used.extend(t["name"] for t in st["names"])
                    cur[d] = x0s[d] + offsets(st)[2] + GAP + 0.1
                continue
            for d, s in devs_:
                if s.startswith("tie:"):
                    ties.append((x + (0.3 if d == 1 else 0.75), s[4:], d, ri))
                    cur[d] = x + 1.15
                    continue
                x0 = x - PADX + 0.185
                if s == "starver":
                    placed.append((x0, 1, 3.0, 1.0, starver, "VCTRL", ri))
                else:
                    t = mos_[full(p, s)]
                    assert t["model"] == ("nfet_01v8" if d == 1 else "pfet_01v8"), s
                    sd = [t["pins"][0], t["pins"][2]] if s.endswith("~") else [t["pins"][2], t["pins"][0]]
                    placed.append((x0, d, t["W"], t["L"], sd, t["pins"][1], ri))
                    used.append(full(p, s))
                cur[d] = x0 + width(placed[-1][3], len(placed[-1][4]) - 1) + GAP
        x = max(cur.values()) + 0.3
        if ri == ARRAY_OVER:               # the array centred on the switches, its drops in here
            sw = [p[0] for p in placed if p[6] == ri and any(n in QUIET for n in p[4])]
            ax = snap(max((min(sw) + max(sw)) / 2 - (arr["colx"][5] + CU) / 2, bounds[-1][0] - 3.3))
            x = max(x, ax + arr["colx"][4] + CU + 0.5 + M3_SEP + (len(arr["channels"][4]) - 1) * AT + 1.0)
        bounds[-1][1] = x
    assert sorted(used) == sorted(n for n in mos_ if n not in special)
    xend = x

    lay = Layout("gt_core")
    lay.wmax = {d: max([p[2] for p in placed if p[1] == d] + [max(s[2]["Ws"]) for s in stacks if s[1] == d])
                for d in (1, -1)}
    scratch = Layout("scratch")
    scratch.wmax = lay.wmax
    key = lambda net, ri: f"{net}@{ri}" if net in ("VDD", "VSS") else net
    cols = []                              # (x, net key, row, region)
    for (x0, d, W, L, strips, gate, ri) in placed:
        for (cx, cy, net) in mos(scratch, x0, 0, d, W, L, strips, gate, "VSS" if d == 1 else "VDD"):
            cols.append((cx, key(net, ri), d, ri))
    for (x0, d, st, ri) in stacks:
        for (cx, cy, net) in stack(scratch, x0, 0, d, st["chain"], st["gates"], st["Ls"], st["Ws"], st["ws"],
                                   "VSS" if d == 1 else "VDD"):
            cols.append((cx, key(net, ri), d, ri))
    cols += [(tx, key(net, ri), d, ri) for (tx, net, d, ri) in ties]

    # the unit array over the switches, C_CTRL below the rows
    b0, b1 = bounds[ARRAY_OVER]
    drops = []                             # (net, x, layer): from the array down to a track
    for c, nets in enumerate(arr["channels"]):
        for k, net in enumerate(nets):
            drops.append((net, ax + arr["colx"][c] + CU + 0.5 + M3_SEP + 0.18 + k * AT, "m3"))
    assert all(b0 + 0.3 < x < b1 - 0.3 for (_, x, _) in drops), "array drops beyond the switch region"
    cc = dict(n=sum(1 for t in caps if t["pins"][0] == "VCTRL"), x=2.0)
    assert all(t["W"] == 31 and t["L"] == 31 for t in caps if t["pins"][0] == "VCTRL")
    cc["cols"] = (cc["n"] + 1) // 2 if xend < cc["n"] * 31.84 else cc["n"]
    cc["x"] = snap(max(2.0, (xend - cc["cols"] * 31.84) / 2))
    xv = ax + 1.0                          # VCTRL's drop: onto a plate, under the array, and
    clear = lambda x: all(abs(x - d[1]) > 0.9 for d in drops)   # it and its VSS drop clear of the array's
    while not (any(cc["x"] + k * 31.84 + 3.0 < xv < cc["x"] + k * 31.84 + 30.0 for k in range(cc["cols"]))
               and clear(xv) and clear(xv - 2.0)):
        xv += 1.0
        assert xv < ax + 30, "no C_CTRL plate under the switch region"
    assert b0 + 0.3 < xv < b1 - 0.3, "C_CTRL's drop beyond the switch region"
    rail_drops = [(ax + SHEET_VSS, 1), (xv - 2.0, -1)]   # VSS from the array's and C_CTRL's sheets

    # tracks, region by region: each net one met2 segment; where an nfet and a pfet column meet
    # in x, the nfet's net takes a lower track (a pitch of 0.46 keeps the column ends 0.14 apart)
    pins = {}                              # (region, net) -> x
    for (cx, net, d, ri) in cols:
        pins.setdefault((ri, net), []).append(cx)
    for b, (gx, nets) in enumerate(gaps):  # jogs: at the gap's middle until placed below
        for n in nets:
            pins.setdefault((b, n), []).append(gx + len(nets) * TRK)
            pins.setdefault((b + 1, n), []).append(gx + len(nets) * TRK)
    for (net, dx, layer) in drops + [("VCTRL", xv, "m4")]:
        pins.setdefault((ARRAY_OVER, net), []).append(dx)
    for d in (1, -1):
        xs = sorted(c[0] for c in cols if c[2] == d)
        assert all(b - a > 0.399 for a, b in zip(xs, xs[1:])), "met1 columns closer than 0.4"
    dx = sorted([(x, l) for (_, x, l) in drops] + [(xv, "m4")] + [(x, "m4") for x, _ in rail_drops])
    assert all(b[0] - a[0] > (0.659 if a[1] == b[1] == "m3" else 0.9) for a, b in zip(dx, dx[1:])), dx
    span = {k: (min(v) - 0.25, max(v) + 0.25) for k, v in pins.items()}
    own = {(ri, n) for (_, n, _, ri) in cols}
    own |= {(ARRAY_OVER, n) for (n, _, _) in drops + [("VCTRL", 0, 0)]}
    track, yp = {}, []
    for ri in range(len(regions)):
        below = {(a, b) for (xn, a, dn, rn) in cols for (xq, b, dq, rq) in cols
                 if rn == rq == ri and dn == 1 and dq == -1 and abs(xn - xq) < 0.4 and a != b}
        assert not any(a in QUIET or b in QUIET for a, b in below), below
        left, t = {n for (r, n) in span if r == ri and n not in QUIET}, 0
        through = sorted(n for n in left if (ri, n) not in own)   # nets that only pass:
        through = through[:int((lay.wmax[1] - 0.4) / TRK)]        # lanes over the n row
        if PIN.get(ri, {}).get("lane"):                            # and above a pinned lane
            through = through[:int((-0.6 - LANE - TRK + 0.01) / TRK) + 1]
        for k, n in enumerate(through):
            track[(ri, n)] = (-0.6 - k * TRK - 0.5) / TRK
        left -= set(through)
        assert not through or not PIN.get(ri, {}).get("lane") or -0.6 - (len(through) - 1) * TRK > LANE + TRK - 0.01, \
            (ri, through)
        pin = PIN.get(ri, {})
        for n in pin.get("lane", []):
            track[(ri, n)] = (LANE - 0.5) / TRK
        for n in pin.get("bottom", []):
            track[(ri, n)], t = t, t + 1
        fixed = set(pin.get("lane", []) + pin.get("bottom", []) + pin.get("top", []))
        left -= fixed
        while left:
            ready = sorted((n for n in left if all(track.get((ri, a), t) < t
                                                   for (a, b) in below if b == n)),
                           key=lambda n: (span[(ri, n)][0], n))
            if not ready and (any(b in left for (a, b) in below if a in left) or t > 200):
                sys.exit(f"region {ri}: track order has a cycle among " + " ".join(sorted(left)))
            end = -1e9
            for n in ready:
                if span[(ri, n)][0] > end + 0.3:
                    track[(ri, n)], end = t, span[(ri, n)][1]
            left -= {n for (r, n) in track if r == ri}
            t += 1
        for i, n in enumerate(q for q in QUIET if (ri, q) in span):
            t += 1
            track[(ri, n)] = t
            t += 1
        for n in pin.get("top", []):
            track[(ri, n)], t = t, t + 1
        assert all(track[(ri, a)] < track[(ri, b)] for a, b in below), f"region {ri}: pinned tracks cross"
        yp.append(snap(max(1.9, 0.5 + (t - 1) * TRK + 0.5)))   # p-row diffusion edge
    ytrk = lambda ri, net: 0.5 + track[(ri, net)] * TRK
    rail = lambda ri: yp[ri] + lay.wmax[-1] + 0.7           # p rail's centre

    # a gap: each crossing net leaves its left segment at a jog of the first group, runs at a
    # height that no crossing net's segment has on either side, and enters its right segment at a
    # jog of the second group
    jogs = []
    for b, (gx, nets) in enumerate(gaps):
        taken = {ytrk(r, n) for n in nets for r in (b, b + 1)}
        top = max(rail(r) for r in range(len(yp))) + 0.4           # under the VDD bus
        free = [y for y in (0.5 + k * TRK for k in range(60))
                if y < top and all(abs(y - u) > 0.01 for u in taken)]
        assert len(free) >= len(nets), f"gap {b}: no room for its jogs"
        for k, n in enumerate(nets):
            xl, xr = gx + k * TRK, gx + (len(nets) + 1 + k) * TRK
            jogs.append((xl, xr, n, b, free[k]))
            for r, xj in ((b, xl), (b + 1, xr)):
                pins[(r, n)] = [v for v in pins[(r, n)] if abs(v - gx - len(nets) * TRK) > 1e-6] + [xj]
                span[(r, n)] = (min(pins[(r, n)]) - 0.25, max(pins[(r, n)]) + 0.25)

    for k in range(4):                     # the trim inputs' stubs beyond the array, staggered so
        a, b = span[(ARRAY_OVER + 1, f"TRIM{k}")]   # that the top level's met3 columns on them
        span[(ARRAY_OVER + 1, f"TRIM{k}")] = (a, b + 0.2 + k * 1.0)   # keep their spacing

    # rows: one n row, a p row for each region at its own height, the p rails joined over the top
    row_frame(lay, 1, 0.0, 0.5, xend, "n")
    vbus = max(rail(r) for r in range(len(yp))) + 1.0
    lay.box("m1", bounds[0][0] - 0.3, vbus - 0.3, bounds[-1][1], vbus + 0.3)
    for ri, (b0, b1) in enumerate(bounds):
        row_frame(lay, -1, yp[ri], b0 - 0.3, b1, "p")
        lay.box("m1", b0, rail(ri), b0 + 0.6, vbus)
    vias = {}                              # (region, net) -> via x already drawn
    for (x0, d, W, L, strips, gate, ri) in placed:
        yc = 0.0 if d == 1 else yp[ri]
        for (cx, cy, net) in mos(lay, x0, yc, d, W, L, strips, gate, "VSS" if d == 1 else "VDD"):
            k = key(net, ri)
            column(lay, cx, cy, ytrk(ri, k), vias.setdefault((ri, k), []))
    for (x0, d, st, ri) in stacks:
        yc = 0.0 if d == 1 else yp[ri]
        for (cx, cy, net) in stack(lay, x0, yc, d, st["chain"], st["gates"], st["Ls"], st["Ws"], st["ws"],
                                   "VSS" if d == 1 else "VDD"):
            k = key(net, ri)
            column(lay, cx, cy, ytrk(ri, k), vias.setdefault((ri, k), []))
    for (tx, net, d, ri) in ties:
        yc = 0.0 if d == 1 else yp[ri]
        k = key(net, ri)
        column(lay, tx, yc - d * (lay.wmax[d] + 0.5), ytrk(ri, k), vias.setdefault((ri, k), []))
    for (xl, xr, net, b, ym) in jogs:
        lay.box("m2", xl - 0.25, ym - TW / 2, xr + 0.25, ym + TW / 2)
        for xj, yt in ((xl, ytrk(b, net)), (xr, ytrk(b + 1, net))):
            lay.box("m1", xj - 0.07, min(yt, ym), xj + 0.07, max(yt, ym))
            for yv in (yt, ym):
                lay.box("m1", xj - 0.13, yv - 0.16, xj + 0.13, yv + 0.16)
                lay.sq("via1", xj, yv, 0.15)
                lay.box("m2", xj - 0.16, yv - 0.13, xj + 0.16, yv + 0.13)
    for (ri, net) in track:
        lay.box("m2", span[(ri, net)][0], ytrk(ri, net) - TW / 2, span[(ri, net)][1], ytrk(ri, net) + TW / 2)

    # the unit array over the switches, C_CTRL under the n row
    ay = snap(vbus + 0.3 + 0.5 + 3.34)       # sheets 0.5 over the VDD bus: short drops
    nrail = -(lay.wmax[1] + 0.7)
    cy0 = snap(nrail - 0.3 - 1.0 - 32.5)
    draw_array(lay, arr, ax, ay)
    draw_cctrl(lay, cc, cy0)
    for (net, x0, layer) in drops:
        drop(lay, x0, ay - 3.34, ytrk(ARRAY_OVER, net), "m3", 1)
    drop(lay, xv, cy0 + 30.0, ytrk(ARRAY_OVER, "VCTRL"), "m4", -1)
    for (x0, d) in rail_drops:             # m4 onto the n rail: via3, via2 and via1 stacked
        y0 = ay - 3.0 if d == 1 else cy0 + 31.6
        if d == -1:
            lay.box("via3", x0 - 0.1, cy0 + 31.8, x0 + 0.1, cy0 + 32.0)
        drop(lay, x0, y0, nrail, "m4", d)
        lay.sq("m2", x0, nrail, 0.5)
        lay.sq("via1", x0, nrail, 0.15)

    # ports, on a met2 track (supplies on the n rail and the first p rail)
    for net in PORTS:
        if net == "VDD":
            lay.label("m1", net, bounds[0][0], rail(0))
        elif net == "VSS":
            lay.label("m1", net, 0.8, nrail)
        else:
            ri, n = min(k for k in track if k[1] == net)
            lay.label("m2", net, span[(ri, n)][0] + 0.1, ytrk(ri, n))
    # every met2 track, (region, net) -> (x0, x1, y), and the array's reach: the top level lands
    # on a port's track from met3 only where no met3 of the core lies above it
    lay.tracks = {k: (span[k][0], span[k][1], ytrk(*k)) for k in track}
    lay.array_x = (ax - 3.84, ax + arr["colx"][-1] + 2.5)
    lay.rows_top = vbus + 0.3
    return lay


def drop(lay, x, y0, yt, layer, d):
    """A vertical from the array (d=1) or C_CTRL (d=-1) to a met2 track: met3 with a via2, or met4
    with a via3 onto a met3 pad and a via2."""
    e = -0.185 if d == 1 else 0.185
    if layer == "m3":
        lay.box("m3", x - 0.18, y0, x + 0.18, yt + e)
    else:
        lay.box("m4", x - 0.2, y0, x + 0.2, yt + e)
        lay.sq("m3", x, yt, 0.5)
        lay.sq("via3", x, yt, 0.2)
    lay.sq("via2", x, yt, 0.2)
    lay.box("m2", x - 0.185, yt - 0.14, x + 0.185, yt + 0.14)


def draw_array(lay, arr, ax, ay):
    """Active units (r, c) at (colx[c], r*2.84) from (ax, ay); ring of dummies around; one met3
    bottom plate on VSS: a comb of column sheets joined by the top row's sheet. A column's units
    of one net in a run share their top plates; the run's lowest unit goes to the channel, or
    down the column's left edge to the run below (arr['links']); a bridged unit (arr['bridges'])
    joins its neighbour across the channel between them; a unit of arr['each'] has a stub of
    its own."""
    grid = arr["grid"]
    top = 7 * 2.84 + 0.2
    colx = [-2.84] + arr["colx"]
    B = lambda layer, x0, y0, x1, y1: lay.box(layer, ax + x0, ay + y0, ax + x1, ay + y1)
    # sheets
    B("m3", -3.84, -3.34, CU + 0.5, top + 2.5)
    for c in range(1, 6):
        B("m3", colx[c + 1] - 0.5, -3.34, colx[c + 1] + 2.5, top + 2.5)
    B("m3", -3.84, top - 0.5, colx[-1] + 2.5, top + 2.5)
    for j in range(int((top + 1.5) / 1.0)):
        B("via3", SHEET_VSS - 0.1, -3.2 + j, SHEET_VSS + 0.1, -3.0 + j)
    B("m4", SHEET_VSS - 0.2, -3.34, SHEET_VSS + 0.2, -3.2 + j + 0.3)
    trx = lambda c, net: arr["colx"][c] + CU + 0.5 + M3_SEP + 0.18 + arr["channels"][c].index(net) * AT
    reach = {}                             # top end of each channel track
    runs = {}                              # (column, net) -> the first and last row of each run
    for c in range(5):
        for r in range(7):
            net = grid[r][c]
            if net and (r == 0 or grid[r - 1][c] != net):
                runs.setdefault((c, net), []).append([r, r])
            elif net:
                runs[(c, net)][-1][1] = r
    for r in range(-1, 8):
        for c, ux in zip(range(-1, 6), colx):
            uy = r * 2.84 if r < 7 else top
            net = grid[r][c] if 0 <= r < 7 and 0 <= c < 5 else None
            mim_unit(lay, ax + ux, ay + uy)
            if net is None:                # dummy: top plate to the sheet
                B("m4", ux + 1.8, uy + 0.8, ux + 2.47, uy + 1.2)
                B("via3", ux + 2.2, uy + 0.9, ux + 2.4, uy + 1.1)
            elif (r, c) in arr["bridges"]:  # across the channel onto the same net's unit beside it
                xe = colx[c + 2] + 0.2 if arr["bridges"][(r, c)] == 1 else colx[c] + 1.8
                B("m4", min(ux + 0.2, xe), uy + 0.85, max(ux + 1.8, xe), uy + 1.15)
            elif (c, net) in arr["links"] and r in [a[0] for a in runs[(c, net)][1:]]:
                q = [a for a in runs[(c, net)] if a[1] < r][-1][1]   # down the left edge to the run below
                for y in (q * 2.84, uy):
                    B("m4", ux - 0.55, y + 0.8, ux + 0.5, y + 1.2)
                B("m4", ux - 0.55, q * 2.84 + 0.8, ux - 0.25, uy + 1.2)
            elif r == 0 or grid[r - 1][c] != net or net in arr["each"]:   # stub to its track
                B("m4", ux + 1.8, uy + 0.8, trx(c, net) + 0.2, uy + 1.2)
                B("via3", trx(c, net) - 0.1, uy + 0.9, trx(c, net) + 0.1, uy + 1.1)
                reach[(c, net)] = max(reach.get((c, net), 0), uy + 1.0 + 0.19)
            if net is not None and r + 1 < 7 and grid[r + 1][c] == net and net not in arr["each"]:
                B("m4", ux + 0.7, uy + 1.7, ux + 1.3, uy + 2.84 + 0.3)
    for (c, net), ytop in reach.items():     # channel tracks; they continue down as drops
        B("m3", trx(c, net) - 0.18, -3.34, trx(c, net) + 0.18, ytop)


def draw_cctrl(lay, cc, y0):
    """C_CTRL: plates of 31 x 31 um in cc['cols'] columns on one VSS sheet, top plates bridged."""
    n, ncol, x0 = cc["n"], cc["cols"], cc["x"]
    p = 31.0 + CU_GAP
    nrow = (n + ncol - 1) // ncol
    ys = [y0 - r * p for r in range(nrow)]
    lay.box("m3", x0 - 0.5, ys[-1] - 0.5, x0 + ncol * p - CU_GAP + 0.5, y0 + 32.5)
    k = 0
    for r, y in enumerate(ys):
        for c in range(ncol):
            if k == n:
                break
            x = x0 + c * p
            mim_unit(lay, x, y, 31.0, 3.0)
            if c + 1 < ncol and k + 1 < n:
                lay.box("m4", x + 30.8, y + 15.0, x + p + 0.2, y + 16.0)
            if r + 1 < nrow and k + ncol < n:
                lay.box("m4", x + 15.0, y + 0.2, x + 16.0, y - p + 30.8)
            k += 1


def centroids(grid, colx):
    """Each net's unit centroid in um from the centre unit (B0's place), from the unit origins."""
    pos = {}
    for r, row in enumerate(grid):
        for c, n in enumerate(row):
            if n:
                pos.setdefault(n, []).append((colx[c] + CU / 2, r * 2.84 + CU / 2))
    x0, y0 = colx[2] + CU / 2, 3 * 2.84 + CU / 2
    return {n: (sum(x for x, _ in p) / len(p) - x0, sum(y for _, y in p) / len(p) - y0)
            for n, p in pos.items()}


def array_plan(caps):
    """7 x 5 units about the centre B0, ring of dummies around. Each active column has a channel
    on its right with one met3 track per net of that column, as wide as its tracks need.
    A trim bit's plate weighs its units and its wire, and one track with its drop carries about
    5 fF (B0's, extracted), so each bit gets as few as it can, and B3 a stub for every unit:
    B0 and B1 in the middle column (B1 split 30 um apart in the outer columns had weighed 3.4
    units instead of 2), Y's two runs there joined down the column's left edge, the B2 and Y
    units that gave way bridged onto their neighbours; X keeps one run a side."""
    rows = ["D   Y> Y  X  D",
            "B2> B2 Y  X  B3",
            "B3  X  B1 X  B3",
            "B3  X  B0 X  B3",
            "B3  X  B1 X  B3",
            "B3  X  Y  B2 <B2",
            "D   X  Y  <Y D"]              # top row first; > and < bridge a unit to its neighbour
    grid = [r.split() for r in reversed(rows)]
    bridges = {(r, c): 1 if u[-1] == ">" else -1
               for r, row in enumerate(grid) for c, u in enumerate(row) if u[0] == "<" or u[-1] == ">"}
    grid = [[u.strip("<>") for u in row] for row in grid]
    net = {"X": "xboost/X", "Y": "xdis/Y", "D": None}
    net.update({f"B{k}": f"xboost/B{k}" for k in range(4)})
    grid = [[net[u] for u in r] for r in grid]
    want = {}
    for t in caps:
        if t["W"] == 2:
            want[t["pins"][0]] = want.get(t["pins"][0], 0) + 1
    have = {}
    for r in grid:
        for u in r:
            if u:
                have[u] = have.get(u, 0) + 1
    assert want == have, (want, have)
    for r in range(7):                     # every group symmetric about the centre, by index
        for c in range(5):
            assert grid[r][c] == grid[6 - r][4 - c]
    for (r, c), side in bridges.items():
        assert grid[r][c] == grid[r][c + side] and (r, c + side) not in bridges
    links = {(2, net["Y"])}
    each = {net["B3"]}
    channels = []                          # the column's larger group on the nearer track
    for c in range(5):
        col = [grid[r][c] for r in range(7) if grid[r][c] and (r, c) not in bridges]
        channels.append(sorted(set(col), key=lambda n: -col.count(n)))
    colx = [0.0]
    for c in range(5):
        colx.append(colx[-1] + CP + (len(channels[c]) - 1) * AT)
    # in microns the columns are not evenly spaced (each channel as wide as its tracks), so a
    # group's centroid lies off B0's centre in x; printed, and held within 2 um
    off = centroids(grid, colx)
    print("array centroids from B0's centre, x y (um): "
          + "; ".join(f"{n.split('/')[1]} {dx:+.2f} {dy:+.2f}" for n, (dx, dy) in sorted(off.items())))
    assert all(abs(dx) < 2.0 and abs(dy) < 0.01 for dx, dy in off.values()), off
    return dict(grid=grid, channels=channels, links=links, bridges=bridges, colx=colx, each=each)


if __name__ == "__main__":
    import os
    lay = core()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(lay.cell)
    lib.write_gds(OUT)
    print(f"wrote {OUT}")
