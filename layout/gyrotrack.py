# gyrotrack: the core, a block row over its left part (canary, mirrored buffer), the test-clock
# gate over its right part; met3 pins at the edges. Run from the project's root.
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import LAYER, snap  # noqa: E402
import gt_core  # noqa: E402
import gt_canary  # noqa: E402
import gt_buffer  # noqa: E402
import gt_oscout  # noqa: E402

OUT = "build/gds/gyrotrack.gds"
PORTS = "VDD VSS WAKE IREF IUPREF TRIM0 TRIM1 TRIM2 TRIM3 CLK TEST OSCT".split()
PIN = (70, 16)                 # met3 pin purpose: Magic makes a port of a label on it (LEF pins)
TXT = (70, 5)                  # met3 label purpose (signoff's LVS reads the labels)

ROW_Y = 13.2                   # block row's bottom (its VSS rail), 1.6 over the core's VDD bus
CANARY_X = 22.0                # the canary's left edge
BUF_GAP = 1.0                  # the mirrored buffer's input side to the core's VCO column
OSCOUT_X = 212.0               # the test-clock gate's left edge, right of the OSC and trim columns
W3 = 0.4                       # met3 signal column width
W4 = 0.4                       # met4 track width
CORR = 1.0                     # met4 corridor pitch
CLK_W = 1.0                    # CLK's met3 column: the switch driver's current
VSS_X = -3.0                   # VSS spine's centre (met3, 2 um)
VDD_X = -6.5                   # VDD spine's centre (met1, 2 um)


class Top:
    def __init__(self):
        self.cell = gdstk.Cell("gyrotrack")

    def box(self, layer, x0, y0, x1, y1):
        l, d = LAYER[layer] if isinstance(layer, str) else layer
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))), layer=l, datatype=d))

    def via2(self, x, y):
        """via2 with its met2 (0.085 / 0.04 enclosure) and met3 (0.065) pads."""
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.box("m3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        """via3 with its met3 (0.09 / 0.06) and met4 (0.065) pads."""
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via_array(self, lower, via, upper, size, pitch, x0, y0, x1, y1):
        """vias of one size filling the overlap of two metals, 0.085 in from its edges."""
        self.box(lower, x0, y0, x1, y1)
        self.box(upper, x0, y0, x1, y1)
        nx = int((x1 - x0 - 0.17 - size) / pitch) + 1
        ny = int((y1 - y0 - 0.17 - size) / pitch) + 1
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + 0.085 + i * pitch, y0 + 0.085 + j * pitch
                self.box(via, x, y, x + size, y + size)

    def via12_array(self, x0, y0, x1, y1):
        """via1s in a met1/met2 overlap: 0.15 square, 0.17 apart."""
        self.via_array("m1", "via1", "m2", 0.15, 0.32, x0, y0, x1, y1)

    def via23_array(self, x0, y0, x1, y1):
        """via2s in a met2/met3 overlap: 0.2 square, 0.2 apart."""
        self.via_array("m2", "via2", "m3", 0.2, 0.4, x0, y0, x1, y1)

    def pin(self, name, x0, y0, x1, y1):
        """A port: met3 drawn, the same rectangle on the pin purpose, its label on both."""
        self.box("m3", x0, y0, x1, y1)
        self.box(PIN, x0, y0, x1, y1)
        for l, d in (TXT, PIN):
            self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=l, texttype=d))


def rails(cell):
    """(VSS rail's top, VDD rail's bottom) of a block: the met1 boxes spanning its width at its
    bottom and top edges."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    m1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER["m1"]]
    full = [b for b in m1 if b[0][0] <= x0 + 1e-6 and b[1][0] >= x1 - 1e-6]
    vss = [b for b in full if abs(b[0][1] - y0) < 1e-6]
    vdd = [b for b in full if abs(b[1][1] - y1) < 1e-6]
    assert vss and vdd, f"{cell.name}: no met1 rail across its bottom and top edges"
    return max(b[1][1] for b in vss), min(b[0][1] for b in vdd)


def place(top, cell, pins, x, y, mirror=False):
    """The block with its bounding box's lower left at (x, y), mirrored left to right if asked.
    Returns its box and its pins in the top's coordinates."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    if mirror:
        ref = gdstk.Reference(cell, (x + bx1, y - by0), rotation=math.pi, x_reflection=True)
        tx = lambda px: x + bx1 - px
    else:
        ref = gdstk.Reference(cell, (x - bx0, y - by0))
        tx = lambda px: x + px - bx0
    top.cell.add(ref)
    out = {n: (snap(tx(px)), snap(y + py - by0)) for n, (px, py, _) in pins.items()}
    return (x, y, x + bx1 - bx0, y + by1 - by0), out


def build():
    core = gt_core.core()
    can, can_pins = gt_canary.draw()
    buf, buf_pins = gt_buffer.draw()
    osc, osc_pins = gt_oscout.draw()
    top = Top()
    top.cell.add(gdstk.Reference(core.cell, (0, 0)))
    (cx0, cy0), (cx1, cy1) = core.cell.bounding_box()

    def land(net, lo=None, hi=None):
        """A point on one of the core's met2 tracks of this net with no core met3 above it, x
        between lo and hi if given: a track's right end left of the array, its left end right of it."""
        ax0, ax1 = core.array_x
        for (ri, n), (x0, x1, y) in sorted(core.tracks.items()):
            if n != net:
                continue
            a, b = x0 + 0.25, x1 - 0.25
            if lo is not None:
                a = max(a, lo)
            if hi is not None:
                b = min(b, hi)
            if a > b:
                continue
            if b < ax0 - 1.0:
                return snap(b), y
            if a > ax1 + 1.0:
                return snap(a), y
        sys.exit(f"no place to land on the core's {net} clear of its array")

    # the block row
    bufw = buf.bounding_box()[1][0] - buf.bounding_box()[0][0]
    vco_x, vco_y = land("VCO", hi=core.array_x[0] - 2.0)
    boxes = {}
    boxes["can"], cp = place(top, can, can_pins, CANARY_X, ROW_Y)
    boxes["buf"], bp = place(top, buf, buf_pins, vco_x - BUF_GAP - bufw, ROW_Y, mirror=True)
    boxes["osc"], op = place(top, osc, osc_pins, OSCOUT_X, ROW_Y)
    assert boxes["can"][2] + 4.0 < boxes["buf"][0] - 3.0, "canary and buffer overlap: move one"
    heights = {k: b[3] - b[1] for k, b in boxes.items()}
    row_top = ROW_Y + max(heights.values())

    # power: the block row's rails joined, the VSS and VDD spines, the core tied to them
    vss_top = min(ROW_Y + rails(c)[0] - c.bounding_box()[0][1] for c in (can, buf, osc))
    top.box("m1", VSS_X, ROW_Y, boxes["osc"][2], vss_top)                   # VSS line
    for k, c in (("can", can), ("buf", buf), ("osc", osc)):                 # VDD: each block's
        b = boxes[k]                                                        # rail up to the line
        top.box("m1", b[0], ROW_Y + rails(c)[1] - c.bounding_box()[0][1], b[2], row_top)
    top.box("m1", VDD_X - 1.0, row_top - 0.6, boxes["osc"][2], row_top)      # VDD line
    nrail = -(core.wmax[1] + 0.7)
    top.box("m1", VSS_X - 1.0, nrail - 0.3, cx0 + 0.5, nrail + 0.3)          # the core's n rail
    vbus = core.rows_top - 0.3
    top.box("m1", VDD_X - 1.0, vbus - 0.3, cx0 + 0.8, vbus + 0.3)           # the core's VDD bus
    top.box("m1", VDD_X - 1.0, vbus - 0.3, VDD_X + 1.0, row_top)            # VDD spine
    for y0, y1 in ((nrail - 0.3, nrail + 0.3), (ROW_Y, vss_top)):
        top.via12_array(VSS_X - 1.0, y0, VSS_X + 1.0, y1)
        top.via23_array(VSS_X - 1.0, y0, VSS_X + 1.0, y1)

    # signals: (net, [(x, y) landings on met2 at the bottom of a column]) and tracks
    ytop = max(cy1, row_top) + 1.5                  # the corridor's first track
    # OSC and the canary's pmos bias IBP with a VSS line between: side by side 0.6 um apart they
    # coupled 11.7 fF, and each OSC edge kicked the canary's own bias (design notes, top 2)
    corridor = {"OSC": ytop, "IBP": ytop + 2 * CORR, "WAKE": ytop + 3 * CORR}
    shield = ytop + CORR
    edge = ytop + 4 * CORR + 1.0                     # the macro's top edge: pins end here
    cols = []                                        # (net, x, y0, y1, width)

    def stub(p, dx):
        """met2 from a block's side pin dx outward; returns the column's landing point."""
        x, y = p
        top.box("m2", min(x, x + dx), y - 0.16, max(x, x + dx), y + 0.16)
        return (snap(x + dx), y)

    def column(net, x, y0, y1, w=W3, landed=True):
        top.box("m3", x - w / 2, y0 - (0.165 if landed else 0), x + w / 2, y1)
        if landed:
            top.via2(x, y0)
        cols.append((net, x, y0, y1, w))

    pins = {}
    # IUPREF: straight up from the core
    x, y = land("IUPREF")
    column("IUPREF", x, y, edge)
    pins["IUPREF"] = x
    # trim inputs: their staggered stubs beyond the array
    for k in range(4):
        x, y = max(((x1 - 0.25, y) for (ri, n), (x0, x1, y) in core.tracks.items() if n == f"TRIM{k}"))
        column(f"TRIM{k}", snap(x), y, edge)
        pins[f"TRIM{k}"] = snap(x)
    # WAKE: the canary's pin, up to its edge pin, and over to the core
    x, y = stub(cp["WAKE"], -1.5)
    column("WAKE", x, y, edge)
    pins["WAKE"] = x
    wx, wy = land("WAKE", hi=core.array_x[0] - 8.0)
    column("WAKE", wx, wy, corridor["WAKE"] + 0.2)
    # IREF: the canary's pin to its edge pin
    x, y = stub(cp["IREF"], -2.5)
    column("IREF", x, y, edge)
    pins["IREF"] = x
    # OSC: canary out, over to the core's OSC and the test-clock gate's input; its column 3 um
    # beyond the bias's, whose track lies above OSC's
    x, y = stub(cp["OSC"], 4.5)
    column("OSC", x, y, corridor["OSC"] + 0.2)
    ox, oy = land("OSC")
    column("OSC", ox, oy, corridor["OSC"] + 0.2)
    top.box("m2", ox, op["OSC"][1] - 0.16, op["OSC"][0], op["OSC"][1] + 0.16)
    top.via2(ox, op["OSC"][1])
    # IBP: the canary's pmos bias to the core's start preset
    x, y = stub(cp["PB"], 1.5)
    column("IBP", x, y, corridor["IBP"] + 0.2)
    bx, by = land("IBP")
    column("IBP", bx, by, corridor["IBP"] + 0.2)
    # VCO: the core's track up to the mirrored buffer's input
    top.box("m2", bp["IN"][0], bp["IN"][1] - 0.16, vco_x, bp["IN"][1] + 0.16)
    column("VCO", vco_x, vco_y, bp["IN"][1] + 0.165)
    top.via2(vco_x, bp["IN"][1])
    # CLK: the buffer's output (0.8 um strap), a wide column to its pin
    x, y = bp["OUT"]
    cx = snap(x - 2.0)
    top.box("m2", cx - CLK_W / 2, y - 0.4, x, y + 0.4)
    top.via23_array(cx - CLK_W / 2, y - 0.4, cx + CLK_W / 2, y + 0.4)
    top.box("m3", cx - CLK_W / 2, y - 0.4, cx + CLK_W / 2, edge)
    cols.append(("CLK", cx, y - 0.4, edge, CLK_W))
    pins["CLK"] = cx
    # TEST and OSCT: the test-clock gate's pins to theirs
    x, y = stub(op["TEST"], -1.5)
    column("TEST", x, y, edge)
    pins["TEST"] = x
    x, y = stub(op["OSCT"], 1.5)
    column("OSCT", x, y, edge)
    pins["OSCT"] = x

    # the corridor's met4 tracks, with a via3 onto each column they join
    for net, yc in corridor.items():
        xs = [c[1] for c in cols if c[0] == net]
        top.box("m4", min(xs) - 0.2, yc - W4 / 2, max(xs) + 0.2, yc + W4 / 2)
        for x in xs:
            top.via3(x, yc)
    assert {c[0] for c in cols} >= {"OSC", "IBP", "WAKE", "VCO"}

    # no two met3 columns closer than the rule allows where they run side by side
    for i, a in enumerate(cols):
        for b in cols[i + 1:]:
            if a[0] != b[0] and min(a[3], b[3]) > max(a[2], b[2]) - 0.5:
                gap = abs(a[1] - b[1]) - (a[4] + b[4]) / 2
                assert gap >= 0.5, f"met3 columns {a[0]} and {b[0]} {gap:.2f} um apart"

    # pins: signals at the top edge, VDD at the left, VSS at the bottom
    for net, x in pins.items():
        w = CLK_W if net == "CLK" else 0.6
        top.pin(net, x - w / 2, edge - 1.0, x + w / 2, edge)
    top.box("m2", VDD_X - 1.0, vbus - 0.3, VDD_X + 1.0, vbus + 0.3)          # VDD: m1 spine to
    top.via12_array(VDD_X - 1.0, vbus - 0.3, VDD_X + 1.0, vbus + 0.3)       # met3 at the edge
    top.via23_array(VDD_X - 1.0, vbus - 0.3, VDD_X + 1.0, vbus + 0.3)
    top.via12_array(VDD_X - 1.0, row_top - 0.6, VDD_X + 1.0, row_top)
    top.via23_array(VDD_X - 1.0, row_top - 0.6, VDD_X + 1.0, row_top)
    top.pin("VDD", VDD_X - 1.0, vbus - 0.3, VDD_X + 1.0, row_top)           # along the spine
    top.box("m3", VSS_X - 1.0, cy0, VSS_X + 1.0, shield + 0.5)              # VSS spine, its pin
    top.box("m4", VSS_X - 1.0, shield - 0.2, max(c[1] for c in cols if c[0] == "IBP") + 1.0,
            shield + 0.2)                                                   # the shield, on
    for k in range(4):                                                      # via3s at the spine
        top.box("via3", VSS_X - 0.9 + k * 0.45, shield - 0.1, VSS_X - 0.7 + k * 0.45, shield + 0.1)
    top.box("m4", VSS_X - 1.0, shield - 0.2, VSS_X + 1.0, shield + 0.5)
    top.pin("VSS", VSS_X - 1.0, cy0, VSS_X + 1.0, cy0 + 1.0)                 # at the bottom
    assert set(pins) | {"VDD", "VSS"} == set(PORTS), set(PORTS) ^ set(pins)
    return top, [core.cell, can, buf, osc]


if __name__ == "__main__":
    top, cells = build()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top.cell, *cells)
    lib.write_gds(OUT)
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"wrote {OUT}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
