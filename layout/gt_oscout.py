# gt_oscout layout: the nand of OSC and TEST, then the inverter to OSCT, on gt_buffer's rows
# (the same rails, taps, implants and nwell, so the two cells sit side by side on one pair of rails).
# The nand's series nfets are one stack (VSS, TEST, inner node, OSC, nb) and its parallel pfets one
# diffusion sharing nb (VDD, TEST, nb, OSC, VDD), shifted so that both nb strips are one column.
# The devices are small, so the n devices hang 1 um below the rows' shared line and the channel has
# three met2 lines: nb and OSCT (one line, apart in x), OSC, TEST. Their heights keep each port stub
# clear of gt_buffer's when the cells abut either way round: OSC and TEST above OUT's 0.8 um strap,
# OSCT below IN.
# Devices and nets are read from the schematic; placement is fixed here.
# Run from the project's root: python3 layout/gt_oscout.py
from prims import GAP, PADX, TRK, TW, Layout, read_subckts, flatten, mos, stack_plan, stack, width, column
from gt_buffer import YN, YP, WN, WP, PORT_W, frame, supplies, fingers, write

NAME = "gt_oscout"
FILES = ["cells/gt_oscout.spice"]
PORTS = "VDD VSS TEST OSC OSCT".split()

DROP = 1.0                 # the n devices' edge below YN
Y_LOW = YN                 # nb and OSCT: OSCT's stub 0.95 um below gt_buffer's IN
Y_OSC = YN + 1.65          # OSC's stub 0.14 um above gt_buffer's OUT strap
Y_TEST = Y_OSC + TRK       # TEST over OSC: the nand's OSC nfet pad lies under its TEST pfet pad
EDGE = 0.6                 # left edge to the nand's diffusions
TRACK = {"nb": Y_LOW, "OSCT": Y_LOW, "OSC": Y_OSC, "TEST": Y_TEST}


def offsets(ws, Ls):
    """centres of a stack's strips and gates from its diffusion's left edge, and its width"""
    xs, gs, xx = [], [], 0.0
    for i, w in enumerate(ws):
        xs.append(xx + w / 2)
        xx += w
        if i < len(Ls):
            gs.append(xx + Ls[i] / 2)
            xx += Ls[i]
    return xs, gs, xx


def draw():
    devs = flatten(read_subckts(FILES), NAME, PORTS)
    nfet = lambda t: t["model"] == "nfet_01v8"
    gated = lambda g: [t for t in devs if t["pins"][1] == g]
    # the inverter: the pair that drives OSCT; its gate is the nand's output
    inv = [t for t in devs if t["pins"][0] == "OSCT" or t["pins"][2] == "OSCT"]
    assert len(inv) == 2 and {nfet(t) for t in inv} == {True, False}
    nb = inv[0]["pins"][1]
    assert all(t["pins"][1] == nb for t in inv)
    nand = [t for t in devs if t not in inv]
    assert all(t["pins"][1] in ("OSC", "TEST") for t in nand) and len(gated("OSC") + gated("TEST")) == 4
    # nfets in series: VSS, the one at VSS, the inner node, the other, nb
    nn = sorted((t for t in nand if nfet(t)), key=lambda t: "VSS" not in (t["pins"][0], t["pins"][2]))
    inner = ({nn[0]["pins"][0], nn[0]["pins"][2]} & {nn[1]["pins"][0], nn[1]["pins"][2]}).pop()
    assert {nn[0]["pins"][0], nn[0]["pins"][2]} == {"VSS", inner}
    assert {nn[1]["pins"][0], nn[1]["pins"][2]} == {inner, nb}
    gates = [t["pins"][1] for t in nn]
    # pfets in parallel, in the nfets' gate order
    pp = sorted((t for t in nand if not nfet(t)), key=lambda t: gates.index(t["pins"][1]))
    assert all({t["pins"][0], t["pins"][2]} == {"VDD", nb} for t in pp)

    lay = Layout(NAME)
    wp = max(t["W"] for t in devs if not nfet(t))
    wn = max(t["W"] for t in devs if nfet(t))
    assert wp <= WP and wn <= WN - DROP
    lay.wmax = {1: WN - DROP, -1: wp}
    yc = {1: YN - DROP, -1: YP + WP - wp}   # rail strips end in the shared rails

    def plan(chain, ts, d):
        Ls, Ws = [t["L"] for t in ts], [t["W"] for t in ts]
        rail = "VSS" if d == 1 else "VDD"
        contacted = [True, chain[1] != inner, True]
        towards = [c and n != rail for c, n in zip(contacted, chain)]
        ws = stack_plan(chain, Ls, Ws, contacted, towards)
        return dict(chain=[n if c else None for n, c in zip(chain, contacted)], gates=[t["pins"][1] for t in ts],
                    Ls=Ls, Ws=Ws, ws=ws)

    sn = plan(["VSS", inner, nb], nn, 1)
    sp = plan(["VDD", nb, "VDD"], pp, -1)
    xn = offsets(sn["ws"], sn["Ls"])
    xp = offsets(sp["ws"], sp["Ls"])
    x0n = EDGE
    x0p = x0n + xn[0][2] - xp[0][1]        # the two nb strips on one x
    assert x0p >= EDGE - 1e-9
    xi = max(x0n + xn[2], x0p + xp[2]) + GAP - PADX + 0.185
    ti = {nfet(t): t for t in inv}
    x1 = xi + max(width(t["L"], 1) for t in inv) + 0.5

    frame(lay, x1)
    cols = []                              # (x, y0, net, d)
    for x0, d, st in ((x0n, 1, sn), (x0p, -1, sp)):
        for (cx, cy, net) in stack(lay, x0, yc[d], d, st["chain"], st["gates"], st["Ls"], st["Ws"], st["ws"],
                                   "VSS" if d == 1 else "VDD"):
            cols.append((cx, cy, net, d))
    placed = [t["name"] for t in nn + pp]
    for d, t in ((1, ti[True]), (-1, ti[False])):
        nf, w = fingers(t["W"], lay.wmax[d])
        assert nf == 1, t["name"]
        rail = "VSS" if d == 1 else "VDD"
        src = t["pins"][2] if t["pins"][2] == rail else t["pins"][0]
        drn = t["pins"][0] if src == t["pins"][2] else t["pins"][2]
        for (cx, cy, net) in mos(lay, xi, yc[d], d, w, t["L"], [src, drn], t["pins"][1], rail):
            cols.append((cx, cy, net, d))
        placed.append(t["name"])
    assert sorted(placed) == sorted(t["name"] for t in devs), "a device not placed"

    # where an n column and a p column of two nets meet in x, the n net's line is the lower
    for (xa, _, a, da) in cols:
        for (xb, _, b, db) in cols:
            if da == 1 and db == -1 and a != b and abs(xa - xb) < 0.4:
                assert TRACK[a] < TRACK[b], (a, b)
    vias, span = {}, {}
    for (cx, cy, net, d) in sorted(cols, key=lambda c: -c[3]):
        column(lay, cx, cy, TRACK[net], vias.setdefault(net, []))
        span.setdefault(net, []).append(cx)
    pins = {}
    for net, xs in span.items():
        lo, hi, w = min(xs) - 0.25, max(xs) + 0.25, TW
        if net in ("OSC", "TEST"):
            lo, w = 0.0, PORT_W
            pins[net] = (0.0, TRACK[net], "m2")
            lay.label("m2", net, 0.15, TRACK[net])
        elif net == "OSCT":
            hi, w = x1, PORT_W
            pins[net] = (x1, TRACK[net], "m2")
            lay.label("m2", net, x1 - 0.15, TRACK[net])
        lay.box("m2", lo, TRACK[net] - w / 2, hi, TRACK[net] + w / 2)
    assert min(span["OSCT"]) - max(span["nb"]) > 0.64     # one line, 0.14 apart at least
    # TEST's via pads 0.14 from the pfets' gate pads (a narrower notch fails met1.2)
    assert yc[-1] - 0.645 - (Y_TEST + 0.16) > 0.14 - 1e-9
    assert Y_TEST - Y_OSC > PORT_W + 0.14 - 1e-9 and Y_OSC - Y_LOW > PORT_W + 0.14 - 1e-9
    supplies(lay, x1, pins)
    return lay.cell, pins


if __name__ == "__main__":
    write(*draw(), NAME)
