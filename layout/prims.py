# Drawing primitives shared by the layout scripts (gt_core, the other blocks and the top):
# layers, the rule-driven pitches, a cell with boxes and labels, the schematic reader, one
# transistor of one or more fingers, a series stack on one diffusion, a row's tap and rail, a
# MIM unit, and a met1 column with its via onto a met2 track. All sizes in um.
import sys
import gdstk

LAYER = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
             li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44),
             m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44),
             psdm=(94, 20), npc=(95, 20))
TEXT = dict(m1=(68, 5), m2=(69, 5), m3=(70, 5), m4=(71, 5))

# rule-driven pitches (um)
SD = 0.29          # end source/drain strip (ad = W * 0.29, as the schematic's)
SDI = 0.58         # inner strip shared by two fingers (0.29 to each)
GAP = 0.12         # a device's last column to the next one's gate column: 0.45
PADX = -0.315      # gate contact column, left of the diffusion
TRK = 0.46         # met2 track pitch
TW = 0.26          # met2 track width (0.20 apart), as the via1 pads across
CU = 2.0           # MIM unit
TAP_IN = 0.125     # a row's tap strip inside its implant's ends (nsd.5a, psd.5a)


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
    B("m1", xg - 0.13, -0.645, xg + 0.13, -0.355)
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


def stack_plan(chain, Ls, Ws, contacted, towards):
    """Widths of a series stack's strips: chain = strip nets (one more than gates). A strip that
    leaves toward the channel keeps 0.4 between its column and a gate's; an uncontacted strip keeps
    the gate pads (0.33 poly, or the gate itself if longer) 0.21 apart."""
    pw = [max(0.33, L) for L in Ls]
    ws = []
    for i, net in enumerate(chain):
        nb = [j for j in (i - 1, i) if 0 <= j < len(Ls)]
        if not contacted[i]:
            w = max(0.27, 0.21 + (pw[i - 1] + pw[i]) / 2 - (Ls[i - 1] + Ls[i]) / 2)
            if Ws[i - 1] != Ws[i]:
                w = max(w, 0.36)       # the diffusion steps 0.11 from the narrower gate
        elif towards[i]:
            w = max(0.29, max(0.8 - Ls[j] for j in nb))
        else:
            w = 0.29 if len(nb) == 1 else 0.58
        ws.append(w)
    return ws


def stack_strips(lay, x, yc, d, Ls, Ws, ws):
    """A series stack's strip diffusion, left edge at x: each strip as wide as its narrower gate,
    the wider part 0.11 from the narrower gate. Returns the strips (x0, x1, narrow, wide, gates
    beside it), the gates' left edges and the stack's right end."""
    Y = lambda u: yc - d * u
    B = lambda layer, x0, u0, x1, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    xx, xs, gx = x, [], []
    for i, w in enumerate(ws):
        xs.append((xx, xx + w))
        xx += w
        if i < len(Ls):
            gx.append(xx)
            xx += Ls[i]
    strips = []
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
        strips.append((a, b, lo, hi, len(nb)))
    return strips, gx, xx


def stack(lay, x, yc, d, chain, gates, Ls, Ws, ws, rail):
    """Series devices on one diffusion, diffusion left edge at x: strips of widths ws between gates
    of lengths Ls and widths Ws; each gate has its pad above itself on the channel side, the
    uncontacted strips (inner nodes) none. Returns the columns (x, y, net)."""
    Y = lambda u: yc - d * u
    B = lambda layer, x0, u0, x1, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    strips, gx, _ = stack_strips(lay, x, yc, d, Ls, Ws, ws)
    cols = []
    for i, (a, b, lo, hi, _) in enumerate(strips):
        if chain[i] is None:
            continue
        xc = (a + b) / 2
        W = hi
        n = max(1, int((W - 0.29) / 0.36 + 1e-9) + 1)
        us = [W / 2 + (k - (n - 1) / 2) * 0.36 for k in range(n)]
        for u in us:
            lay.sq("licon", xc, Y(u), 0.17)
            lay.sq("mcon", xc, Y(u), 0.17)
        B("li", xc - 0.085, us[0] - 0.18, xc + 0.085, us[-1] + 0.18)
        B("m1", xc - 0.13, us[0] - 0.145, xc + 0.13, us[-1] + 0.145)
        if chain[i] == rail:
            B("m1", xc - 0.13, us[-1], xc + 0.13, lay.wmax[d] + 0.5)
        else:
            cols.append((xc, Y(us[0] - 0.145), chain[i]))
    for g, L, W, net in zip(gx, Ls, Ws, gates):
        xg = g + L / 2
        pw = max(0.33, L)
        B("diff", g, 0, g + L, W)
        B("poly", g, -0.33, g + L, W + 0.13)
        B("poly", xg - pw / 2, -0.67, xg + pw / 2, -0.33)
        lay.sq("licon", xg, Y(-0.5), 0.17)
        B("li", xg - 0.085, -0.68, xg + 0.085, -0.32)
        lay.sq("mcon", xg, Y(-0.5), 0.17)
        B("m1", xg - 0.13, -0.645, xg + 0.13, -0.355)
        cols.append((xg, Y(-0.355), net))
    g0, g1 = gx[0] + Ls[0] / 2, gx[-1] + Ls[-1] / 2
    B("npc", g0 - max(0.33, Ls[0]) / 2 - 0.02, -0.69, g1 + max(0.33, Ls[-1]) / 2 + 0.02, -0.31)
    return cols


def width(L, nf):
    return 2 * SD + nf * L + (nf - 1) * SDI


def row_base(lay, d, yc, x0, x1, kind):
    """Tap strip with its li, implants (and nwell for pfets) of one row from x0 to x1."""
    Y = lambda u: yc - d * u
    B = lambda layer, u0, u1: lay.box(layer, x0, Y(u0), x1, Y(u1))
    w = lay.wmax[d]
    dev_imp, tap_imp = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    # the tap TAP_IN inside its implant at the ends too (nsd.5a, psd.5a), so that the implant
    # need not pass the row's ends, which lie on the block's edges for the n rows of gt_canary,
    # gt_buffer and gt_oscout
    lay.box("tap", x0 + TAP_IN, Y(w + 0.46), x1 - TAP_IN, Y(w + 0.80))
    B(tap_imp, w + 0.335, w + 0.925)
    B(dev_imp, -0.125, w + 0.335)
    if kind == "p":
        lay.box("nwell", x0 - 0.2, Y(-1.0), x1 + 0.2, Y(w + 0.98))
    B("li", w + 0.545, w + 0.715)


def tap_contacts(x0, x1):
    """Centres of a row's tap licons, 0.36 apart: each 0.12 inside the tap's ends (licon.7)."""
    xs, xc = [], x0 + TAP_IN + 0.12 + 0.085
    while xc + 0.085 <= x1 - TAP_IN - 0.12 + 1e-9:
        xs.append(snap(xc))
        xc += 0.36
    return xs


def row_frame(lay, d, yc, x0, x1, kind):
    """Tap strip, rail, implants (and nwell for pfets) of one row from x0 to x1."""
    Y = lambda u: yc - d * u
    w = lay.wmax[d]
    row_base(lay, d, yc, x0, x1, kind)
    lay.box("m1", x0, Y(w + 0.40), x1, Y(w + 1.0))
    for xc in tap_contacts(x0, x1):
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


def column(lay, x, y0, yt, vias):
    """met1 from a device (y0) to its track (yt), and the via1 there unless one of the same net
    sits within 0.4 (an nfet's and a pfet's column half over each other: they meet in met1)."""
    e = 0.16 if yt > y0 else -0.16
    y0 = yt + e - 0.4 * (e / 0.16) if abs(yt + e - y0) < 0.4 else y0     # min. area
    lay.box("m1", x - 0.07, y0, x + 0.07, yt + e)
    lay.box("m1", x - 0.13, yt - 0.16, x + 0.13, yt + 0.16)
    near = [v for v in vias if abs(v - x) < 0.4]
    if near:
        lay.box("m1", min(x, near[0]) - 0.13, yt - 0.16, max(x, near[0]) + 0.13, yt + 0.16)
        return
    vias.append(x)
    lay.sq("via1", x, yt, 0.15)
    lay.box("m2", x - 0.16, yt - 0.13, x + 0.16, yt + 0.13)


def offsets(st):
    """A series stack's strip and gate centres from its diffusion's left edge, and its length:
    st holds the strip widths ws and the gate lengths Ls."""
    xs, gs, xx = [], [], 0.0
    for i, w in enumerate(st["ws"]):
        xs.append(xx + w / 2)
        xx += w
        if i < len(st["Ls"]):
            gs.append(xx + st["Ls"][i] / 2)
            xx += st["Ls"][i]
    return xs, gs, xx
