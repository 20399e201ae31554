#!/usr/bin/env python3
"""Time of each bench run of a signoff run folder: from the run folder's first file (the netlist
signoff writes) to its last, in minutes; with one thread a run and no more runs than cores it is
about the run's CPU time. Usage: cpu_table.py SIGNOFF_OUT_DIR [...]. Prints a markdown table."""
import glob
import os
import sys


def runs(top):
    out = {}
    for d in sorted(glob.glob(os.path.join(top, "spec", "*", "*"))):
        files = [os.path.join(r, f) for r, _, fs in os.walk(d) for f in fs]
        if not files:
            continue
        times = [os.path.getmtime(f) for f in files]
        bench, corner = d.split(os.sep)[-2:]
        out[(bench, corner)] = (max(times) - min(times)) / 60
    return out


def main(tops):
    rows = {}
    for top in tops:
        for k, v in runs(top).items():
            rows[k] = v
    if not rows:
        raise SystemExit("cpu_table: no run folders under " + " ".join(tops))
    corners = sorted({c for _, c in rows}, key=lambda c: (c != "tt", c))
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for b in sorted({b for b, _ in rows}):
        print(f"| {b} | " + " | ".join(f"{rows[(b, c)]:.1f} min" if (b, c) in rows else "-" for c in corners) + " |")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/signoff/gyrotrack"])
