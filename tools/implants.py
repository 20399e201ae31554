#!/usr/bin/env python3
"""nsd.5a and psd.5a, which the sign-off's KLayout deck lacks: nsdm (psdm) 0.125 um around n-type
(p-type) diffusion and tap, but across a butting edge. python3 tools/implants.py GDS..."""
import sys

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENC = 0.125                     # um, nsd.5a and psd.5a


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def misses(path):
    """{"cell": the top cell's name, rule: [(x, y), ...]}: the centre of each piece of missing
    implant beside an edge, in um."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    active = (region(layout, top, DIFF) | region(layout, top, TAP)).merged()
    nsdm, psdm = region(layout, top, NSDM), region(layout, top, PSDM)
    d = round(ENC / layout.dbu)
    out = {"cell": top.name}
    for rule, imp, opp in (("nsd.5a", nsdm, psdm), ("psd.5a", psdm, nsdm)):
        mine, other = (active & imp).merged(), (active & opp).merged()
        edges = mine.edges() - other.edges()          # butting edges are exempt
        bare = (edges.extended_out(d) - imp).merged()
        corner = ((mine.sized(d) - imp) - other.sized(d)).merged()   # the corners too
        pieces = list(bare.each()) + [p for p in corner.each() if not bare.interacting(db.Region(p)).count()]
        out[rule] = sorted((round(p.bbox().center().x * layout.dbu, 3), round(p.bbox().center().y * layout.dbu, 3))
                           for p in pieces)
    return out


def main(paths):
    if not paths:
        print(__doc__.strip())
        return 2
    bad = 0
    for path in paths:
        try:
            found = misses(path)
        except (OSError, RuntimeError, ValueError) as err:
            print(f"implants: {err}")
            return 2
        for rule in ("nsd.5a", "psd.5a"):
            pts = found[rule]
            bad += len(pts)
            where = " at " + ", ".join(f"({x:g}, {y:g})" for x, y in pts[:3]) if pts else ""
            more = f" and {len(pts) - 3} more" if len(pts) > 3 else ""
            print(f"{found['cell']}/{rule}: {len(pts)} edges with under {ENC} um of implant{where}{more}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
