# gt_buffer layout: the four inverters from the VCO to CLK, left to right in signal order, each
# stage's nfet and pfet on one x (n row, met2 channel, p row). A device wider than its row's
# finger limit is drawn as fingers in one diffusion, sources and drains alternating, drains shared;
# LVS merges the fingers into the schematic's one device. Every net of the chain is local to two
# neighbouring stages, so all of them share one met2 line in the channel, each segment from a
# stage's drains to the next stage's gates. OUT carries the switch drivers' charge: the last stage's
# strips have 0.40 um met1, its drains end on a met1 plate over a 0.8 um met2 strap that runs on to
# the right edge as OUT's stub, and its sources run to the rails each on its own 0.40 um column.
# The multi-finger gates have an li strap over their poly bar, a licon on each gate but the last.
# The rows (rails, taps, implants, nwell) are fixed here so that gt_oscout shares them (frame()).
# Devices and nets are read from the schematic; placement is fixed here.
# Run from the project's root: python3 layout/gt_buffer.py
import os
import gdstk
from prims import SD, SDI, GAP, PADX, TW, Layout, read_subckts, flatten, mos, width, row_frame, column

NAME = "gt_buffer"
FILES = ["cells/gt_buffer.spice"]
PORTS = "VDD VSS IN OUT".split()

# the rows, shared with gt_oscout: VSS rail's bottom at y = 0, n diffusions hang from YN, p
# diffusions stand on YP, VDD rail's top at HEIGHT
WN, WP = 2.5, 3.6          # finger limit = row depth (n: the last stage's 15 um as 6 x 2.5; p: 36 as 10 x 3.6)
CH = 1.9                   # the channel, n diffusion edge to p diffusion edge (poly bars 0.56 apart)
YN = WN + 1.0
YP = YN + CH
HEIGHT = YP + WP + 1.0
YT = YN + CH / 2           # the channel's met2 line
PORT_W = 0.32              # a port's met2 stub (at least 0.3)
OUT_W = 0.8                # OUT's met1 plate and met2 strap: two via1 rows
EDGE = 0.8                 # left edge to the first diffusion (its gate pad's npc 0.3 in)


def frame(lay, x1):
    """Both rows' taps, rails, implants and nwell from x = 0 to x1, at the shared heights, with
    lay.wmax restored after. The implants and nwell reach both side edges, so cells abut on them."""
    keep = dict(lay.wmax)
    lay.wmax = {1: WN, -1: WP}
    row_frame(lay, 1, YN, 0.0, x1, "n")
    row_frame(lay, -1, YP, 0.2, x1 - 0.2, "p")             # its nwell 0.2 beyond: 0 .. x1
    lay.box("m1", 0.0, YP + WP + 0.4, x1, YP + WP + 1.0)    # the VDD rail to both edges
    lay.box("psdm", 0.0, YP - 0.125, x1, YP + WP + 0.335)
    lay.box("nsdm", 0.0, YP + WP + 0.335, x1, YP + WP + 0.925)
    lay.wmax = keep


def supplies(lay, x1, pins):
    lay.label("m1", "VSS", 0.4, 0.3)
    lay.label("m1", "VDD", 0.4, HEIGHT - 0.3)
    pins["VSS"] = (0.0, 0.3, "m1")
    pins["VDD"] = (0.0, HEIGHT - 0.3, "m1")


def fingers(W, wmax):
    """The fewest fingers of at most wmax, each on the 5 nm grid."""
    for nf in range(1, 200):
        w = W / nf
        if w <= wmax + 1e-9 and abs(w / 0.005 - round(w / 0.005)) < 1e-6:
            return nf, round(w, 4)
    raise ValueError(W)


def strip_x(x0, L, nf):
    """centres of the nf + 1 strips of mos() from the diffusion's left edge x0"""
    xs, xx = [], x0
    for i in range(nf + 1):
        w = SD if i in (0, nf) else SDI
        xs.append(xx + w / 2)
        xx += w + L
    return xs


def contacts(W):
    """the depths of a strip's contacts, as mos() puts them"""
    n = max(1, int((W - 0.29) / 0.36 + 1e-9) + 1)
    return [W / 2 + (k - (n - 1) / 2) * 0.36 for k in range(n)]


def gate_strap(lay, x0, yc, d, L, nf):
    """li over the gate bar of mos(), a licon on each gate but the last (whose bar ends flush)"""
    if nf < 2:
        return
    Y = lambda u: yc - d * u
    xg = x0 + PADX
    gs = [x0 + SD + L / 2 + i * (L + SDI) for i in range(nf - 1)]
    for g in gs:
        lay.sq("licon", g, Y(-0.5), 0.17)
    lay.box("li", xg - 0.085, Y(-0.68), gs[-1] + 0.085, Y(-0.32))
    lay.box("npc", xg - 0.185, Y(-0.69), gs[-1] + 0.185, Y(-0.31))


def stages(devs):
    """the inverters from IN to OUT: [(nfet, pfet)], by following each stage's output"""
    net, out = "IN", []
    while net != "OUT":
        n = [t for t in devs if t["model"] == "nfet_01v8" and t["pins"][1] == net]
        p = [t for t in devs if t["model"] == "pfet_01v8" and t["pins"][1] == net]
        assert len(n) == len(p) == 1, (net, n, p)
        n, p = n[0], p[0]
        assert n["pins"][0] == p["pins"][0] and n["pins"][2] == "VSS" and p["pins"][2] == "VDD", net
        out.append((n, p))
        net = n["pins"][0]
        assert len(out) < 10, "no path from IN to OUT"
    return out


def draw():
    devs = flatten(read_subckts(FILES), NAME, PORTS)
    chain = stages(devs)
    assert sorted(t["name"] for s in chain for t in s) == sorted(t["name"] for t in devs), "a device not placed"

    lay = Layout(NAME)
    lay.wmax = {1: WN, -1: WP}
    x, plan = EDGE, []
    for k, (tn, tp) in enumerate(chain):
        row = []
        for t, d in ((tn, 1), (tp, -1)):
            nf, w = fingers(t["W"], lay.wmax[d])
            strips = [t["pins"][2] if i % 2 == 0 else t["pins"][0] for i in range(nf + 1)]
            row.append((t, d, nf, w, strips))
        plan.append((x, row))
        x += max(width(t["L"], nf) for (t, d, nf, w, s) in row) + GAP - PADX + 0.185
    x1 = x - GAP + PADX - 0.185 + 0.5
    last = len(plan) - 1

    frame(lay, x1)
    cols, vias, outs = {}, {}, []          # net -> column x; net -> via x; OUT strips (x, y0, d)
    for k, (x0, row) in enumerate(plan):
        for (t, d, nf, w, strips) in row:
            yc = YN if d == 1 else YP
            Y = lambda u: yc - d * u
            rail = "VSS" if d == 1 else "VDD"
            got = mos(lay, x0, yc, d, w, t["L"], strips, t["pins"][1], rail)
            gate_strap(lay, x0, yc, d, t["L"], nf)
            us = contacts(w)
            for (cx, cy, net) in got:
                if net == "OUT":
                    continue
                column(lay, cx, cy, YT, vias.setdefault(net, []))
                cols.setdefault(net, []).append(cx)
            if k == last:                  # 0.40 um met1 on every strip: sources to the rail
                for xc, net in zip(strip_x(x0, t["L"], nf), strips):
                    if net == rail:
                        lay.box("m1", xc - 0.2, Y(us[0] - 0.145), xc + 0.2, Y(lay.wmax[d] + 0.5))
                    else:
                        assert net == "OUT", net
                        lay.box("m1", xc - 0.2, Y(us[-1] + 0.145), xc + 0.2, YT)
                        outs.append(xc)
    assert len(outs) >= 2 and "OUT" not in cols

    # OUT: a met1 plate over a met2 strap joined by a via1 array, the strap on to the right edge
    a, b = min(outs) - 0.2, max(outs) + 0.2
    lay.box("m1", a, YT - OUT_W / 2, b, YT + OUT_W / 2)
    lay.box("m2", a, YT - OUT_W / 2, x1, YT + OUT_W / 2)
    nv = int((b - a - 0.32) / 0.34) + 1
    xv0 = (a + b) / 2 - (nv - 1) * 0.34 / 2
    for i in range(nv):
        for dy in (-0.17, 0.17):
            lay.sq("via1", xv0 + i * 0.34, YT + dy, 0.15)

    # the other nets' segments on the channel's line; IN's from the left edge
    pins = {}
    for net, xs in cols.items():
        lo, hi = min(xs) - 0.25, max(xs) + 0.25
        if net == "IN":
            lay.box("m2", 0.0, YT - PORT_W / 2, hi, YT + PORT_W / 2)
        else:
            lay.box("m2", lo, YT - TW / 2, hi, YT + TW / 2)
    spans = sorted((min(xs) - 0.25, max(xs) + 0.25, n) for n, xs in cols.items())
    spans.append((a, x1, "OUT"))
    assert all(q[0] - p[1] >= 0.14 for p, q in zip(spans, spans[1:])), spans
    lay.label("m2", "IN", 0.15, YT)
    lay.label("m2", "OUT", x1 - 0.15, YT)
    pins["IN"] = (0.0, YT, "m2")
    pins["OUT"] = (x1, YT, "m2")
    supplies(lay, x1, pins)
    nsrc = sum(net in ("VSS", "VDD") for (t, d, nf, w, s) in plan[last][1] for net in s)
    print(f"{NAME}: fingers " + "; ".join(f"{t['name']} {nf} x {w}" for (_, r) in plan for (t, d, nf, w, s) in r)
          + f"; last stage: {len(outs)} drain and {nsrc} source columns of 0.40 um met1, OUT strap {OUT_W} um")
    return lay.cell, pins


def write(cell, pins, name):
    os.makedirs("build/gds", exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    out = f"build/gds/{name}.gds"
    lib.write_gds(out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {out}: bounding box ({x0:.3f}, {y0:.3f}) .. ({x1:.3f}, {y1:.3f}), "
          f"{x1 - x0:.3f} x {y1 - y0:.3f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
    for p, (x, y, layer) in pins.items():
        print(f"  {p}: ({x:.3f}, {y:.3f}, {layer})")


if __name__ == "__main__":
    write(*draw(), NAME)
