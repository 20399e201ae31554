#!/usr/bin/env python3
"""Time of each bench run of a signoff run folder: from the run folder's first file (the netlist
signoff writes) to its last, in minutes; with one thread a run and no more runs than cores it is
about the run's CPU time. The runs of a bench's samples at a corner add up in one cell, with their
count. Usage: cpu_table.py SIGNOFF_OUT_DIR [...]. Prints a markdown table."""
import glob
import os
import re
import sys


def runs(top):
    out = {}
    for d in sorted(glob.glob(os.path.join(top, "spec", "*", "*"))):
        files = [os.path.join(r, f) for r, _, fs in os.walk(d) for f in fs]
        if not files:
            continue
        times = [os.path.getmtime(f) for f in files]
        bench, corner = d.split(os.sep)[-2:]
        sample = re.fullmatch(r"(.+)_sample_\d+", corner)
        key = (bench, sample.group(1) if sample else corner)
        t, n = out.get(key, (0.0, 0))
        out[key] = (t + (max(times) - min(times)) / 60, n + 1)
    return out


def main(tops):
    rows = {}
    for top in tops:
        for k, v in runs(top).items():
            rows[k] = v
    if not rows:
        raise SystemExit("cpu_table: no run folders under " + " ".join(tops))
    order = ["tt", "ss_cold", "ff_hot"]
    corners = sorted({c for _, c in rows}, key=lambda c: (order.index(c) if c in order else len(order), c))
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for b in sorted({b for b, _ in rows}):
        cells = []
        for c in corners:
            t, n = rows.get((b, c), (None, 0))
            cells.append("-" if t is None else f"{t:.1f} min" + (f" ({n} runs)" if n > 1 else ""))
        print(f"| {b} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/signoff/gyrotrack"])
