# gt_core layout: nfets and pfets in two rows about one met2 channel, the C_UP/C_DN unit array
# above the switches, C_CTRL below. Devices and nets are read from the schematic; placement and
# tracks are fixed here. Run from the project's root: python3 layout/gt_core.py
import sys
import gdstk

OUT = "build/gds/gt_core.gds"
FILES = ["cells/gt_core.spice", "cells/gt_boost.spice", "cells/gt_discharge.spice", "cells/gt_vco.spice"]
PORTS = "VDD VSS WAKE OSC TRIM0 TRIM1 TRIM2 TRIM3 IUPREF VCTRL VCO VRUN".split()

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
             li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
             m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44),
             psdm=(94, 20), npc=(95, 20))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))

# rule-driven pitches (um)
SD = 0.29          # end source/drain strip (ad = W * 0.29, as the schematic's)
SDI = 0.58         # inner strip shared by two fingers (0.29 to each)
GAP = 0.70         # diffusion to diffusion between devices: columns stay 0.53 apart
PADX = -0.315      # gate contact column, left of the diffusion
TRK = 0.44         # met2 track pitch (0.30 wide, 0.14 apart)
CU = 2.0           # MIM unit
CU_GAP = 0.84      # capm to capm
M3_SEP = 1.2       # bottom plate to other met3 (capm.2b)
AT = 1.60          # array track pitch on met3 (0.36 wide, 1.24 apart: less coupling)
CH = 2 * M3_SEP + AT + 0.36   # array channel, sheet edge to sheet edge
CP = CU + 1.0 + CH             # pitch of an array column that has a channel
SHEET_VSS = -3.49              # the array sheet's VSS drop, from the first active column


def snap(v):
    return round(v / 0.005) * 0.005


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        l, d = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=l, datatype=d))

    def sq(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def label(self, layer, text, x, y):
        l, d = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=l, texttype=d))


# ---- schematic: flatten gt_core into devices with global net names ----

def read_subckts(files):
    subs, cur = {}, None
    for f in files:
        for line in open(f):
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].startswith("+"):
                sys.exit(f"{f}: continuation lines are not read: {line.strip()}")
            if t[0].lower() == ".subckt":
                cur = subs[t[1]] = (t[2:], [])
            elif t[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur[1].append(t)
    return subs


def flatten(subs, name, nets, prefix=""):
    ports, lines = subs[name]
    net = dict(zip(ports, nets))
    out = []
    for t in lines:
        model = [i for i, w in enumerate(t) if w.startswith("sky130_fd_pr__")]
        if model:
            i = model[0]
            p = dict(w.split("=") for w in t[i + 1:] if "=" in w)
            out.append(dict(name=prefix + t[0], model=t[i][14:], pins=[net.get(n, prefix + n) for n in t[1:i]],
                            W=float(p["W"]), L=float(p["L"])))
        elif t[-1] in subs:
            out += flatten(subs, t[-1], [net.get(n, prefix + n) for n in t[1:-1]], prefix + t[0] + "/")
        else:
            sys.exit(f"{name}: line not read: {' '.join(t)}")
    return out


# ---- devices ----

def mos(lay, x, yc, d, W, L, strips, gate, rail):
    """One diffusion of len(strips)-1 fingers, W each, L long, diffusion left edge at x.
    yc: the diffusion's edge on the channel side; d = +1 when the channel is above.
    Strips on the rail net run away from the channel to the rail; every other strip and the
    gate contact leave a column toward the channel. Returns the columns (x, y, net)."""
    Y = lambda u: yc - d * u               # u: depth into the row, away from the channel
    B = lambda layer, x0, u0, x1, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    nf = len(strips) - 1
    xs, gx, xx = [], [], x                 # strip centres, gate left edges
    for i in range(nf + 1):
        w = SD if i in (0, nf) else SDI
        xs.append(xx + w / 2)
        xx += w
        if i < nf:
            gx.append(xx)
            xx += L
    B("diff", x, 0, xx, W)
    for g in gx:
        B("poly", g, -0.67, g + L, W + 0.13)
    xg = x + PADX
    B("poly", xg - 0.165, -0.67, gx[-1] + L, -0.33)            # gate bar with its pad
    B("npc", xg - 0.185, -0.69, xg + 0.185, -0.31)
    lay.sq("licon", xg, Y(-0.5), 0.17)
    B("li", xg - 0.085, -0.68, xg + 0.085, -0.32)
    lay.sq("mcon", xg, Y(-0.5), 0.17)
    cols = [(xg, Y(-0.355), gate)]
    n = max(1, int((W - 0.29) / 0.36 + 1e-9) + 1)
    us = [W / 2 + (k - (n - 1) / 2) * 0.36 for k in range(n)]
    for xc, net in zip(xs, strips):
        for u in us:
            lay.sq("licon", xc, Y(u), 0.17)
            lay.sq("mcon", xc, Y(u), 0.17)
        B("li", xc - 0.085, us[0] - 0.18, xc + 0.085, us[-1] + 0.18)
        B("m1", xc - 0.13, us[0] - 0.145, xc + 0.13, us[-1] + 0.145)
        if net == rail:
            B("m1", xc - 0.13, us[-1], xc + 0.13, lay.wmax[d] + 0.5)
        else:
            cols.append((xc, Y(us[0] - 0.145), net))
    return cols


def width(L, nf):
    return 2 * SD + nf * L + (nf - 1) * SDI


def row_frame(lay, d, yc, x0, x1, kind):
    """Tap strip, rail, implants (and nwell for pfets) of one row from x0 to x1."""
    Y = lambda u: yc - d * u
    B = lambda layer, u0, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    w = lay.wmax[d]
    dev_imp, tap_imp = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    B("tap", w + 0.46, w + 0.80)
    B(tap_imp, w + 0.335, w + 0.925)
    B(dev_imp, -0.125, w + 0.335)
    if kind == "p":
        lay.box("nwell", x0 - 0.2, Y(-1.0), x1 + 0.2, Y(w + 0.98))
    B("li", w + 0.545, w + 0.715)
    B("m1", w + 0.40, w + 1.0)
    k = int((x1 - x0 - 0.4) / 0.36)
    for i in range(k + 1):
        xc = x0 + 0.2 + 0.085 + i * 0.36
        if xc + 0.085 > x1 - 0.12:
            break
        lay.sq("licon", xc, Y(w + 0.63), 0.17)
        lay.sq("mcon", xc, Y(w + 0.63), 0.17)


def mim_unit(lay, x, y, w=CU, pitch=None):
    """capm w x w at (x, y), met4 top plate 0.2 inside, via3 0.4 in from the capm's edges."""
    lay.box("capm", x, y, x + w, y + w)
    lay.box("m4", x + 0.2, y + 0.2, x + w - 0.2, y + w - 0.2)
    p = pitch or (w - 1.0)
    k = int((w - 1.0) / p + 1e-9)
    for i in range(k + 1):
        for j in range(k + 1):
            lay.box("via3", x + 0.4 + i * p, y + 0.4 + j * p, x + 0.6 + i * p, y + 0.6 + j * p)


# ---- the core ----

def core():
    subs = read_subckts(FILES)
    devs = flatten(subs, "gt_core", PORTS)
    caps = [t for t in devs if t["model"].startswith("cap_mim")]
    mos_ = {t["name"]: t for t in devs if not t["model"].startswith("cap_mim")}
    for t in mos_.values():
        assert t["pins"][3] == ("VSS" if t["model"] == "nfet_01v8" else "VDD"), t["name"]

    # order along x: VCO (starver block first), discharge, the switches, the rest of the boost
    V, D, Bo = "xvco/", "xdis/", "xboost/"
    switches = [D + "XMN3", D + "XMN4", Bo + "XMSN", Bo + "XMSP", Bo + "XMP1"] + \
        [Bo + f"XMT{k}{s}" for k in range(4) for s in "np"]
    merged = (V + "XMNS", V + "XMNM")     # drawn as one block, "starver"
    vco = [n for n in mos_ if n.startswith(V) and n not in merged and not n.startswith(V + "XMNR")]
    for k in range(4):                     # each replica limiter beside the stage limiter it copies
        vco.insert(vco.index(V + f"XMNC{k + 2}") + 1, V + f"XMNR{k + 1}")
    groups = [["starver"] + vco + [n for n in mos_ if n.startswith(D) and n not in switches],
              switches, [n for n in mos_ if n.startswith(Bo) and n not in switches]]
    assert sorted(sum(groups, [])) == sorted(["starver"] + [n for n in mos_ if n not in merged])

    # XMNS (W=48) and its mirror XMNM (W=12): 20 fingers of 3 um, L=1, in one diffusion; pairs of
    # fingers share a drain, XMNM's two pairs at places 3 and 8 of 10 (common centroid)
    pairs = ["vg", "vg", "vbm", "vg", "vg", "vg", "vg", "vbm", "vg", "vg"]
    assert [mos_[V + n][k] for n in ("XMNS", "XMNM") for k in ("W", "L")] == [48, 1, 12, 1]
    assert mos_[V + "XMNS"]["pins"][:3] == [V + "vg", "VCTRL", "VSS"]
    assert mos_[V + "XMNM"]["pins"][:3] == [V + "vbm", "VCTRL", "VSS"]
    starver = [s for p in pairs for s in ("VSS", V + p)] + ["VSS"]

    placed, x, span = [], 2.2, []          # ties to the rails take x < 2.2
    for g in groups:
        span.append(x)
        for name in g:
            x += -PADX + 0.185
            if name == "starver":
                placed.append((x, 1, 3.0, 1.0, starver, "VCTRL"))
            else:
                t = mos_[name]
                placed.append((x, 1 if t["model"] == "nfet_01v8" else -1, t["W"], t["L"],
                               [t["pins"][2], t["pins"][0]], t["pins"][1]))
            x += width(placed[-1][3], len(placed[-1][4]) - 1) + GAP - (-PADX + 0.185)
    xend = x + 0.5
    sw0, sw1 = span[1], span[2]

    lay = Layout("gt_core")
    lay.wmax = {d: max(p[2] for p in placed if p[1] == d) for d in (1, -1)}
    scratch = Layout("scratch")
    scratch.wmax = lay.wmax
    cols = []                              # (x, y from the row's edge, net, row)
    for (x0, d, W, L, strips, gate) in placed:
        for (cx, cy, net) in mos(scratch, x0, 0, d, W, L, strips, gate, "VSS" if d == 1 else "VDD"):
            cols.append((cx, cy, net, d))
    ties = [(1.0, "VSS", 1), (1.6, "VDD", -1)]

    # the unit array over the switches, C_CTRL below the rows
    arr = array_plan(caps)
    ax = snap((sw0 + sw1) / 2 - (5 * CP + CU) / 2)
    drops = []                             # (net, x, 1 from above / -1 from below, layer)
    for c, nets in enumerate(arr["channels"]):
        for k, net in enumerate(nets):
            drops.append((net, ax + c * CP + CU + 0.5 + M3_SEP + 0.18 + k * AT, 1, "m3"))
    drops.append(("VSS", ax + SHEET_VSS, 1, "m4"))
    cc = dict(n=sum(1 for t in caps if t["pins"][0] == "VCTRL"), x=2.0)
    assert all(t["W"] == 31 and t["L"] == 31 for t in caps if t["pins"][0] == "VCTRL")
    cc["cols"] = (cc["n"] + 1) // 2 if xend < cc["n"] * 31.84 else cc["n"]
    xv = ax - 6.0
    pitch = 31.84
    while not any(cc["x"] + k * pitch + 1.0 < xv < cc["x"] + k * pitch + 30.0 for k in range(cc["cols"])):
        xv -= 1.0
    drops += [("VCTRL", xv, -1, "m4"), ("VSS", xv - 2.0, -1, "m4")]

    # tracks: each net's pins on one met2 segment, segments packed left to right
    pins = {}
    for (cx, cy, net, d) in cols:
        pins.setdefault(net, []).append(cx)
    for (tx, net, d) in ties:
        pins.setdefault(net, []).append(tx)
    for (net, dx, d, layer) in drops:
        pins.setdefault(net, []).append(dx)
    xs = sorted([c[0] for c in cols] + [t[0] for t in ties])
    assert all(b - a > 0.399 for a, b in zip(xs, xs[1:])), "met1 columns closer than 0.4"
    dx = sorted((x, layer) for (_, x, _, layer) in drops)
    assert all(b[0] - a[0] > (0.659 if a[1] == b[1] == "m3" else 0.9) for a, b in zip(dx, dx[1:])), dx
    track, ends = {}, []
    quiet = ["xboost/X", "xdis/Y"]         # own tracks, empty ones beside, nearest the array
    for net in sorted((n for n in pins if n not in quiet), key=lambda n: min(pins[n])):
        lo, hi = min(pins[net]) - 0.25, max(pins[net]) + 0.25
        for k, e in enumerate(ends):
            if e + 0.3 < lo:
                break
        else:
            k = len(ends)
            ends.append(None)
        ends[k] = hi
        track[net] = (k, lo, hi)
    for i, net in enumerate(quiet):
        track[net] = (len(ends) + 1 + 2 * i, min(pins[net]) - 0.25, max(pins[net]) + 0.25)
    ntrk = len(ends) + 2 * len(quiet)
    ytrk = lambda net: 1.0 + track[net][0] * TRK
    yp = snap(1.0 + (ntrk - 1) * TRK + 0.15 + 0.9)       # p-row diffusion edge

    # rows
    for d, yc, kind in ((1, 0.0, "n"), (-1, yp, "p")):
        row_frame(lay, d, yc, 0.5, xend, kind)
    for (x0, d, W, L, strips, gate) in placed:
        yc = 0.0 if d == 1 else yp
        for (cx, cy, net) in mos(lay, x0, yc, d, W, L, strips, gate, "VSS" if d == 1 else "VDD"):
            column(lay, cx, cy, ytrk(net), net)
    for (tx, net, d) in ties:
        yc = 0.0 if d == 1 else yp
        column(lay, tx, yc - d * (lay.wmax[d] + 0.5), ytrk(net), net)
    for net, (k, lo, hi) in track.items():
        lay.box("m2", lo, ytrk(net) - 0.15, hi, ytrk(net) + 0.15)

    # the unit array
    prail = yp + lay.wmax[-1] + 1.0
    ay = snap(prail + 2.0 + 3.34)
    nrail = -(lay.wmax[1] + 1.0)
    cy0 = snap(nrail - 1.0 - 32.5)
    draw_array(lay, arr, ax, ay)
    draw_cctrl(lay, cc, cy0)
    for (net, x0, d, layer) in drops:
        y0 = ay - 3.0 if d == 1 and layer == "m4" else ay - 3.34 if d == 1 else cy0 + (30.0 if net == "VCTRL" else 31.6)
        if d == -1 and net == "VSS":       # onto the sheet's top margin
            lay.box("via3", x0 - 0.1, cy0 + 31.8, x0 + 0.1, cy0 + 32.0)
        drop(lay, x0, y0, ytrk(net), layer, net, d)

    # ports, on the met2 tracks (supplies on their rails)
    for net in PORTS:
        if net == "VDD":
            lay.label("m1", net, 0.8, prail - 0.3)
        elif net == "VSS":
            lay.label("m1", net, 0.8, nrail + 0.3)
        else:
            lay.label("m2", net, track[net][1] + 0.1, ytrk(net))
    return lay


def column(lay, x, y0, yt, net):
    """met1 from a device (y0) to its track (yt), and the via1 there."""
    e = 0.16 if yt > y0 else -0.16
    lay.box("m1", x - 0.13, y0, x + 0.13, yt + e)
    lay.sq("via1", x, yt, 0.15)


def drop(lay, x, y0, yt, layer, net, d):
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


def draw_array(lay, arr, ax, ay):
    """Active units (r, c) at (c*CP, r*2.84) from (ax, ay); ring of dummies around; one met3
    bottom plate on VSS: a comb of column sheets joined by the top row's sheet."""
    grid = arr["grid"]
    top = 7 * 2.84 + 0.2
    colx = [-2.84] + [c * CP for c in range(5)] + [5 * CP]
    B = lambda layer, x0, y0, x1, y1: lay.box(layer, ax + x0, ay + y0, ax + x1, ay + y1)
    # sheets
    B("m3", -3.84, -3.34, CU + 0.5, top + 2.5)
    for c in range(1, 6):
        B("m3", colx[c + 1] - 0.5, -3.34, colx[c + 1] + 2.5, top + 2.5)
    B("m3", -3.84, top - 0.5, colx[-1] + 2.5, top + 2.5)
    for j in range(int((top + 1.5) / 1.0)):
        B("via3", SHEET_VSS - 0.1, -3.2 + j, SHEET_VSS + 0.1, -3.0 + j)
    B("m4", SHEET_VSS - 0.2, -3.34, SHEET_VSS + 0.2, -3.2 + j + 0.3)
    trx = lambda c, net: c * CP + CU + 0.5 + M3_SEP + 0.18 + arr["channels"][c].index(net) * AT
    reach = {}                             # top end of each channel track
    for r in range(-1, 8):
        for c, ux in zip(range(-1, 6), colx):
            uy = r * 2.84 if r < 7 else top
            net = grid[r][c] if 0 <= r < 7 and 0 <= c < 5 else None
            mim_unit(lay, ax + ux, ay + uy)
            if net is None:                # dummy: top plate to the sheet
                B("m4", ux + 1.8, uy + 0.8, ux + 2.47, uy + 1.2)
                B("via3", ux + 2.2, uy + 0.9, ux + 2.4, uy + 1.1)
            else:                          # active: stub across the whole channel, via3 on its track
                B("m4", ux + 1.8, uy + 0.8, ux + CU + 0.5 + M3_SEP + 0.18 + AT + 0.2, uy + 1.2)
                B("via3", trx(c, net) - 0.1, uy + 0.9, trx(c, net) + 0.1, uy + 1.1)
                reach[(c, net)] = max(reach.get((c, net), 0), uy + 1.0 + 0.19)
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


def array_plan(caps):
    """7 x 5 units about the centre B0, ring of dummies around. Each active column has a channel
    on its right with one met3 track per net of that column."""
    rows = ["D  B2 Y  B2 D",
            "B3 X  Y  X  B3",
            "B3 X  Y  X  B3",
            "B1 X  B0 X  B1",
            "B3 X  Y  X  B3",
            "B3 X  Y  X  B3",
            "D  B2 Y  B2 D"]              # top row first
    grid = [r.split() for r in reversed(rows)]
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
    for r in range(7):                     # every group symmetric about the centre
        for c in range(5):
            assert grid[r][c] == grid[6 - r][4 - c]
    channels = []                          # the column's larger group on the nearer track
    for c in range(5):
        col = [grid[r][c] for r in range(7) if grid[r][c]]
        channels.append(sorted(set(col), key=lambda n: -col.count(n)))
    return dict(grid=grid, channels=channels)


if __name__ == "__main__":
    import os
    lay = core()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(lay.cell)
    lib.write_gds(OUT)
    print(f"wrote {OUT}")
