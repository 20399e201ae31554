#!/usr/bin/env python3
"""The datasheet's pin table from the macro's LEF: python3 tools/lef_pins.py [LEF]"""
import re
import sys

# what each port is, in the datasheet's words
ROLE = {"VDD": "supply", "VSS": "ground", "WAKE": "input, run while high", "IREF": "reference current in",
        "IUPREF": "reference current in (I_UP)", "TRIM0": "input, trim bit 0", "TRIM1": "input, trim bit 1",
        "TRIM2": "input, trim bit 2", "TRIM3": "input, trim bit 3", "CLK": "output, converter clock",
        "TEST": "input, test mode", "OSCT": "output, canary while TEST is high"}


def parse(text):
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    if not size or not origin:
        raise ValueError("no SIZE or ORIGIN in the LEF")
    ox, oy = map(float, origin.groups())
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        layer, rects = None, []
        for line in body.splitlines():
            m = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if m:
                layer = m.group(1)
            m = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", line)
            if m:
                x0, y0, x1, y1 = map(float, m.groups())
                rects.append((layer, x0 + ox, y0 + oy, x1 + ox, y1 + oy))
        if not rects:
            raise ValueError(f"pin {name} has no RECT")
        pins[name] = rects
    return tuple(map(float, size.groups())), pins


def table(size, pins):
    w, h = size
    out = [f"Macro {w:.3f} x {h:.3f} um ({w * h:.0f} um2), origin at its lower left.", "",
           "| pin | what | layer | x0 .. x1 (um) | y0 .. y1 (um) |", "|---|---|---|---|---|"]
    for name in ROLE:
        if name not in pins:
            raise ValueError(f"the LEF has no pin {name}")
        for layer, x0, y0, x1, y1 in pins[name]:
            out.append(f"| {name} | {ROLE[name]} | {layer} | {x0:.3f} .. {x1:.3f} | {y0:.3f} .. {y1:.3f} |")
    extra = sorted(set(pins) - set(ROLE))
    if extra:
        raise ValueError(f"pins the datasheet does not know: {' '.join(extra)}")
    return "\n".join(out)


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/lef/gyrotrack.lef"
    try:
        with open(path) as fh:
            print(table(*parse(fh.read())))
    except (OSError, ValueError) as e:
        print(f"lef_pins: {e}", file=sys.stderr)
        sys.exit(1)
