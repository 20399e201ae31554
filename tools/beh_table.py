#!/usr/bin/env python3
"""Write rtl/gyrotrack_beh_table.svh, the figures of the behavioural view (rtl/gyrotrack_beh.sv).

The behavioural view solves the model's balance (model/gyrotrack_model.py) per C_DN:

    fOSC k_UP(code) (VDD - V) + a_UP = f_VCO(V) V,   f_VCO(V) = f_ref exp((V - v_ref) / v_slope)

with k_UP = C_UP/C_DN of each code and a_UP = I_UP/C_DN. This script fits those figures, at each
corner, to the model bench's results that doc/datasheet.md gives (the run its Results section names):
  - "Model and jitter": the corner's code, its ratio and V_CTRL at 1 MHz and at 100 kHz. Two
    points give the VCO's subthreshold line (f_ref at v_ref, v_slope); the balance at the same two
    points gives k_UP of that code and a_UP;
  - "Trim": every code's ratio at 1 MHz. The VCO line gives each code's V_CTRL there, and the
    balance its k_UP (a_UP is the same for every code: I_UP and C_DN do not depend on it);
  - "Results": clock_duty (CLK's duty) and wake_fast / wake_slow (the settle time after a cold
    wake at 1 MHz in us, at 100 kHz in canary cycles);
and VDD from the corners of signoff/gyrotrack.limits.toml.
It then builds a gyrotrack_model.Blocks from the fit and checks that the project's model, solved
by its own bisection, gives back every ratio of the trim table and the 100 kHz ratio (FIT_TOL).

    python3 tools/beh_table.py            write rtl/gyrotrack_beh_table.svh
    python3 tools/beh_table.py --stdout   print it instead (tests/test_beh.py compares the two)
"""
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import gyrotrack_model as gm  # noqa: E402

DATASHEET = os.path.join(ROOT, "doc", "datasheet.md")
LIMITS = os.path.join(ROOT, "signoff", "gyrotrack.limits.toml")
OUT = os.path.join(ROOT, "rtl", "gyrotrack_beh_table.svh")
CORNERS = ("tt", "ss_cold", "ff_hot")
F_FAST, F_SLOW = 1e6, 1e5
FIT_TOL = 1e-4          # the model's ratio from the fit against the datasheet's, relative
C_DN = 1e-13            # any positive value: only C_UP/C_DN and I_UP/C_DN enter the ratio


class TableError(Exception):
    """A figure missing or garbled in the datasheet, or a fit that does not give it back."""


def rows(text, section):
    """The table rows (lists of cells) of one '## ' section of the datasheet."""
    m = re.search(rf"^## {re.escape(section)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m:
        raise TableError(f"datasheet: no section '{section}'")
    return [[c.strip() for c in line.strip().strip("|").split("|")]
            for line in m.group(1).splitlines() if line.startswith("|")]


def row(table, head, section):
    found = [r for r in table if r[0].startswith(head)]
    if len(found) != 1:
        raise TableError(f"datasheet, {section}: {len(found)} rows start with '{head}', not one")
    return found[0]


def number(cell, what, unit=""):
    """A cell's number and unit, or its first number before ' / ' or ' (' ('7.429 / 7.367' ->
    7.429)."""
    m = re.match(rf"\s*([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*{re.escape(unit)}\s*(?:$|/|\()",
                 cell)
    try:
        return float(m.group(1))
    except (AttributeError, ValueError):
        raise TableError(f"datasheet: {what}: '{cell}' is not a number in '{unit or '-'}'") from None


def corner_cells(r, what, first=2):
    """The tt, ss_cold and ff_hot cells of a row (results tables: after the row and its limit)."""
    cells = r[first:first + len(CORNERS)]
    if len(cells) != len(CORNERS):
        raise TableError(f"datasheet: {what}: fewer than {len(CORNERS)} corner cells")
    return dict(zip(CORNERS, cells))


def read_datasheet(text):
    """Per corner: the figures that the fit and the behavioural view take."""
    model = rows(text, "Model and jitter")
    trim = rows(text, "Trim")
    results = rows(text, "Results")
    d = {c: {} for c in CORNERS}
    for c, cell in corner_cells(row(model, "code (model's choice)", "model"), "code", 1).items():
        d[c]["code"] = int(number(cell, "model code"))
    for key, head, unit in (("r_fast", "ratio at 1 MHz: model", ""),
                            ("v_fast", "V_CTRL at 1 MHz: model", ""),
                            ("r_slow", "ratio at 100 kHz, model", ""),
                            ("v_slow", "V_CTRL at 100 kHz, model", "V")):
        for c, cell in corner_cells(row(model, head, "model"), head, 1).items():
            d[c][key] = number(cell, head, unit)
    for c in CORNERS:
        r = [t for t in trim if t[0] == c]
        if len(r) != 1 or len(r[0]) != 1 + len(gm.CODES):
            raise TableError(f"datasheet, trim: no single row of 16 codes for {c}")
        d[c]["r_code"] = [number(cell, f"trim {c}") for cell in r[0][1:]]
    for key, head, unit in (("duty_pct", "clock_duty", "%"), ("settle_fast_us", "wake_fast", "us"),
                            ("settle_slow_cyc", "wake_slow", "")):
        for c, cell in corner_cells(row(results, head, "results"), head).items():
            d[c][key] = number(cell, head, unit)
    for c in CORNERS:
        if abs(d[c]["r_code"][d[c]["code"]] - d[c]["r_fast"]) > 1e-9:
            raise TableError(f"datasheet, {c}: the trim table's ratio at code {d[c]['code']} is "
                             f"not the model table's {d[c]['r_fast']}")
    return d


def read_vdd(path=LIMITS):
    with open(path, "rb") as fh:
        corners = {c["name"]: float(c["vdd"]) for c in tomllib.load(fh)["corner"]}
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise TableError(f"{path}: no corner {missing}")
    return {c: corners[c] for c in CORNERS}


def fit(vdd, f):
    """The behavioural view's figures of one corner, from its datasheet figures f."""
    vf, vs, rf, rs = f["v_fast"], f["v_slow"], f["r_fast"], f["r_slow"]
    f_ref = rf * F_FAST                                   # f_VCO at v_ref = V_CTRL at 1 MHz
    v_slope = (vf - vs) / math.log(f_ref / (rs * F_SLOW))
    # the balance at both points, per C_DN: r = k (VDD - V) / V + a / (fOSC V)
    m = [[(vdd - vf) / vf, 1 / (F_FAST * vf)], [(vdd - vs) / vs, 1 / (F_SLOW * vs)]]
    det = m[0][0] * m[1][1] - m[0][1] * m[1][0]
    a_up = (m[0][0] * rs - m[1][0] * rf) / det
    if not (v_slope > 0 and a_up > 0):
        raise TableError(f"fit: v_slope {v_slope}, a_UP {a_up}: not both positive")
    k_up = []
    for r in f["r_code"]:
        v = vf + v_slope * math.log(r / rf)               # V_CTRL of this code at 1 MHz
        k_up.append((r - a_up / (F_FAST * v)) * v / (vdd - v))
    return {"vdd": vdd, "v_ref": vf, "f_ref": f_ref, "v_slope": v_slope, "a_up": a_up,
            "k_up": k_up, "code": f["code"], "duty": f["duty_pct"] / 100,
            "settle_fast_cyc": f["settle_fast_us"] * 1e-6 * F_FAST,
            "settle_slow_cyc": f["settle_slow_cyc"]}


def blocks(p):
    """The fit as the project model's Blocks: the VCO's line through two points (the model
    interpolates log f linearly and extends the end segments, so it is the same line), charges
    linear in V_CTRL, I_UP constant."""
    vs = (0.05, p["vdd"] - 0.05)
    return gm.blocks_from_dict({
        "vdd": p["vdd"],
        "vco": [[v, p["f_ref"] * math.exp((v - p["v_ref"]) / p["v_slope"])] for v in vs],
        "q_up": {str(c): [[v, k * C_DN * (p["vdd"] - v)] for v in vs]
                 for c, k in enumerate(p["k_up"])},
        "q_dn": [[v, C_DN * v] for v in vs],
        "i_up": [[v, p["a_up"] * C_DN] for v in vs]})


def check(p, f, corner):
    """The project's model on the fit gives back the datasheet's ratios."""
    b = blocks(p)
    want = [(c, F_FAST, r) for c, r in enumerate(f["r_code"])] + [(f["code"], F_SLOW, f["r_slow"])]
    for code, fosc, r in want:
        got = gm.ratio(b, code, fosc)
        if abs(got / r - 1) > FIT_TOL:
            raise TableError(f"fit, {corner}: the model gives {got:.5f} at code {code} and "
                             f"{fosc:g} Hz against the datasheet's {r}")


def run_of(text):
    """The commit of the run whose figures the datasheet's Results section gives."""
    m = re.search(r"^## Results\n+From `bash \.ci/run` on a fresh clone at (\w+)", text, re.M)
    if not m:
        raise TableError("datasheet, Results: no 'From `bash .ci/run` on a fresh clone at COMMIT'")
    return m.group(1)


def svh(params, run):
    out = ["// Generated by tools/beh_table.py from doc/datasheet.md (model bench, trim table, "
           f"clock_duty, wake_fast, wake_slow: run {run})",
           "// and the corners' VDD in signoff/gyrotrack.limits.toml. Do not edit: run "
           "python3 tools/beh_table.py (tests/test_beh.py holds it equal).",
           "// Included inside module gyrotrack (rtl/gyrotrack_beh.sv): sets the figures of one "
           "corner, found = 0 for a corner it does not know.",
           "// k_up: C_UP/C_DN of each code; a_up: I_UP/C_DN in V/s; f_VCO(V) = f_ref exp((V - "
           "v_ref) / v_slope); settle: canary cycles to within 10% of final.",
           "task automatic load_corner(input string corner, output bit found);",
           "  found = 1'b1;"]
    for i, (c, p) in enumerate(params.items()):
        out.append(f"  {'if' if i == 0 else 'else if'} (corner == \"{c}\") begin"
                   f"  // the model's code {p['code']}")
        out.append(f"    vdd = {p['vdd']:.6g}; v_ref = {p['v_ref']:.6g}; f_ref = {p['f_ref']:.6g}; "
                   f"v_slope = {p['v_slope']:.6g}; a_up = {p['a_up']:.6g};")
        for k in range(0, len(p["k_up"]), 4):
            out.append("    " + " ".join(f"k_up[{j}] = {p['k_up'][j]:.6f};"
                                         for j in range(k, k + 4)))
        out.append(f"    duty = {p['duty']:.6g}; settle_fast_cyc = {p['settle_fast_cyc']:.6g}; "
                   f"settle_slow_cyc = {p['settle_slow_cyc']:.6g};")
        out.append("  end")
    out += ["  else found = 1'b0;", "endtask", ""]
    return "\n".join(out)


def generate():
    with open(DATASHEET) as fh:
        text = fh.read()
    figures = read_datasheet(text)
    vdd = read_vdd()
    params = {}
    for c in CORNERS:
        params[c] = fit(vdd[c], figures[c])
        # the include holds six significant figures: check the fit as written
        written = dict(params[c], **{k: float(f"{params[c][k]:.6g}")
                                     for k in ("v_ref", "f_ref", "v_slope", "a_up")},
                       k_up=[float(f"{k:.6f}") for k in params[c]["k_up"]])
        check(written, figures[c], c)
    return svh(params, run_of(text))


def main(argv):
    try:
        text = generate()
    except (TableError, gm.ModelError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"beh_table: {e}", file=sys.stderr)
        return 1
    if argv[1:] == ["--stdout"]:
        sys.stdout.write(text)
    elif argv[1:]:
        print("usage: beh_table.py [--stdout]", file=sys.stderr)
        return 2
    else:
        with open(OUT, "w") as fh:
            fh.write(text)
        print(f"wrote {os.path.relpath(OUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
