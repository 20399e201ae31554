#!/usr/bin/env python3
"""Collect the crossing runs of `make crossings` into one markdown table.

For each bench and corner it reads what `signoff sim` left: build/x-CORNER-BENCH.rc (the exit
status: 1 also when a row was missed), build/x-CORNER-BENCH.log (first line: date and command; then signoff's output, whose
'row NAME, STATUS: ...' lines give each row's status) and build/x-CORNER-BENCH/spec/values.csv
(each row's figure). The rows and their limits come from the configuration's [[spec]] entries.
A run that is missing or failed, a row with no figure and a row whose status is neither met nor
measured are printed as such and make the exit status 1; a file that can't be read, 2.
"""
import argparse
import csv
import os
import re
import sys
import tomllib

ROW_LINE = re.compile(r"^row (\S+), ([^:]+):")
OK_STATUS = ("met", "measured")


class TableError(Exception):
    """An input could not be read."""


def read_rows(config):
    """[[spec]] rows of the configuration: list of dicts with name, bench, figure, limit, unit."""
    try:
        with open(config, "rb") as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise TableError(f"{config}: {e}") from None
    rows = []
    for s in data.get("spec", []):
        if "." not in s.get("figure", ""):
            raise TableError(f"{config}: row {s.get('name')!r} has no BENCH.NAME figure")
        lim = []
        if "min" in s:
            lim.append(f">= {s['min']:g}")
        if "max" in s:
            lim.append(f"<= {s['max']:g}")
        rows.append({"name": s["name"], "bench": s["figure"].split(".", 1)[0],
                     "figure": s["figure"], "unit": s.get("unit", ""),
                     "limit": " and ".join(lim) if lim else "reported"})
    if not rows:
        raise TableError(f"{config}: no [[spec]] rows")
    return rows


def read_values(path):
    """row name -> float from a signoff values.csv."""
    out = {}
    try:
        with open(path, newline="") as fh:
            rd = csv.DictReader(fh)
            if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
                raise TableError(f"{path}: not a values.csv (header {rd.fieldnames})")
            for rec in rd:
                try:
                    out[rec["row"]] = float(rec["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: row {rec['row']!r}: not a number {rec['value']!r}") from None
    except OSError as e:
        raise TableError(f"{path}: {e}") from None
    return out


def read_run(build, corner, bench):
    """One run: dict with state ('ok', 'failed', 'not run'), head (first log line), values,
    status (row -> status words), error (the log's last lines when failed)."""
    stem = os.path.join(build, f"x-{corner}-{bench}")
    run = {"state": "not run", "head": "", "values": {}, "status": {}, "error": "", "rc": ""}
    if not os.path.isfile(stem + ".rc"):
        return run
    with open(stem + ".rc") as fh:
        rc = fh.read().strip()
    log = []
    if os.path.isfile(stem + ".log"):
        with open(stem + ".log", errors="replace") as fh:
            log = fh.read().splitlines()
    run["head"] = log[0].lstrip("# ").strip() if log else ""
    for ln in log:
        # one run is one corner
        mt = ROW_LINE.match(ln)
        if mt:
            run["status"][mt.group(1)] = mt.group(2)
    run["rc"] = rc
    vals = os.path.join(stem, "spec", "values.csv")
    if not os.path.isfile(vals) or not run["status"]:
        # no table: the run itself failed (signoff sim also exits 1 on a missed row, with its table)
        run["state"] = "failed"
        tail = [ln for ln in log[1:] if ln.strip()][-3:]
        run["error"] = f"exit {rc or '?'}" + (": " + " / ".join(tail) if tail else "")
        return run
    run["state"] = "ok"
    run["values"] = read_values(vals)
    return run


def fmt(v):
    return f"{v:.4g}"


def table(rows, corners, benches, build):
    """Markdown text and the number of failures (runs failed or missing, rows missed or empty)."""
    runs = {(c, b): read_run(build, c, b) for c in corners for b in benches}
    bad = 0
    out = []
    for b in benches:
        brows = [r for r in rows if r["bench"] == b]
        if not brows:
            raise TableError(f"bench {b!r} has no [[spec]] row")
        out.append(f"### {b}\n")
        out.append("| row | limit | unit | " + " | ".join(corners) + " |")
        out.append("|---|---|---|" + "---|" * len(corners))
        for r in brows:
            cells = []
            for c in corners:
                run = runs[(c, b)]
                if run["state"] != "ok":
                    cells.append(run["state"])
                    continue
                v = run["values"].get(r["name"])
                st = run["status"].get(r["name"], "")
                if v is None:
                    cells.append(f"no figure ({st})" if st else "no figure")
                    bad += 1
                elif not st.startswith(OK_STATUS):
                    cells.append(f"**{fmt(v)}** ({st or 'no status'})")
                    bad += 1
                else:
                    cells.append(fmt(v))
            out.append(f"| {r['name']} | {r['limit']} | {r['unit']} | " + " | ".join(cells) + " |")
        out.append("")
    out.append("### runs\n")
    for (c, b), run in runs.items():
        if run["state"] == "ok":
            out.append(f"- {c} {b} (exit {run['rc']}): {run['head']}")
        else:
            bad += 1
            out.append(f"- {c} {b}: {run['state'].upper()} {run['head']} {run['error']}".rstrip())
    return "\n".join(out) + "\n", bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--build", default="build")
    ap.add_argument("--corners", nargs="+", required=True)
    ap.add_argument("--benches", nargs="+", required=True)
    a = ap.parse_args(argv)
    try:
        text, bad = table(read_rows(a.config), a.corners, a.benches, a.build)
    except TableError as e:
        print(f"crossings_table: {e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write(text)
    sys.stdout.write(text)
    if bad:
        print(f"crossings_table: {bad} failed runs, missed rows or missing figures", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
