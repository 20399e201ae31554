"""gyrotrack model: the charge balance of the boost loop, with block results as its parameters.

Per canary cycle the boost cell delivers Q_up(V_CTRL, code) = C_UP (VDD - V_CTRL); per VCO cycle
the discharge cell takes Q_dn(V_CTRL) = C_DN V_CTRL; the pull-up adds I_UP. The loop settles where

    fOSC C_UP (VDD - V_CTRL) + I_UP = f_VCO(V_CTRL) C_DN V_CTRL

so that fVCO/fOSC = (C_UP/C_DN)(VDD - V_CTRL)/V_CTRL + I_UP/(fOSC C_DN V_CTRL). C_UP and C_DN
here are effective values, the charge each block moved in its block run over the voltage it moved
it through, so switch charge injection and the parasitics of X and Y are in them.

One Blocks holds the results of one corner (or one mismatch sample): the VCO's frequency at a few
V_CTRL points, the boost charge of every code or of codes 0, 1, 2, 4 and 8 at a few points (then
any code is code 0 plus the charge that each set bit adds), the discharge charge and I_UP at a
few points. Between
points the charges and I_UP are interpolated linearly and the VCO in log f; beyond them, the end
segments are extended.

Period jitter is an estimate from .noise (ngspice has no periodic noise analysis): a ring stage
frozen at the crossing of each of its edges gives the noise current on its output node and the
current that slews it; the charge that noise gathers over one stage delay, over that current, is
the edge's time error, and a period's ten edges add in power (period_jitter).
"""
import json
import math
from dataclasses import dataclass

TARGET = 7.5
CODES = range(16)
BITS = (1, 2, 4, 8)


class ModelError(Exception):
    """Block results missing or garbled, or a balance that cannot be solved."""


@dataclass(frozen=True)
class Blocks:
    """Block results of one corner or sample: each table a tuple of (V_CTRL, value), V rising."""
    vdd: float
    vco: tuple          # (V, f_VCO in Hz)
    q_up: dict          # code -> ((V, charge per canary cycle in C), ...); codes 0, 1, 2, 4, 8
    q_dn: tuple         # (V, charge per VCO cycle in C)
    i_up: tuple         # (V, current into V_CTRL in A)
    name: str = ""


def _table(rows, what, positive=False):
    try:
        pts = tuple((float(v), float(y)) for v, y in rows)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not a list of (V, value) pairs") from None
    if len(pts) < 2:
        raise ModelError(f"{what}: {len(pts)} points, at least 2 needed")
    pts = tuple(sorted(pts))
    for v, y in pts:
        if not (math.isfinite(v) and math.isfinite(y)):
            raise ModelError(f"{what}: a value is not finite")
        if positive and y <= 0:
            raise ModelError(f"{what}: {y} at {v} V is not positive")
    for (a, _), (b, _) in zip(pts, pts[1:]):
        if not b > a:
            raise ModelError(f"{what}: two points at {a} V")
    return pts


def blocks_from_dict(d, name=""):
    """Blocks from the dict a bench writes (see blocks_to_dict); ModelError if anything is off."""
    try:
        vdd = float(d["vdd"])
        q_up = {int(c): _table(rows, f"q_up code {c}", positive=True)
                for c, rows in d["q_up"].items()}
        b = Blocks(vdd=vdd, vco=_table(d["vco"], "vco", positive=True), q_up=q_up,
                   q_dn=_table(d["q_dn"], "q_dn", positive=True),
                   i_up=_table(d["i_up"], "i_up"), name=name or str(d.get("name", "")))
    except KeyError as e:
        raise ModelError(f"block result {e} missing") from None
    except (TypeError, ValueError, AttributeError):
        raise ModelError("block results garbled") from None
    if not (0 < b.vdd < 5):
        raise ModelError(f"vdd {b.vdd} V")
    missing = [c for c in (0,) + BITS if c not in b.q_up]
    if missing:
        raise ModelError(f"boost charge of code(s) {missing} missing")
    for (va, fa), (vb, fb) in zip(b.vco, b.vco[1:]):
        if not fb > fa:
            raise ModelError(f"VCO frequency does not rise from {va} to {vb} V")
    return b


def blocks_to_dict(b):
    return {"name": b.name, "vdd": b.vdd, "vco": [list(p) for p in b.vco],
            "q_up": {str(c): [list(p) for p in rows] for c, rows in sorted(b.q_up.items())},
            "q_dn": [list(p) for p in b.q_dn], "i_up": [list(p) for p in b.i_up]}


def load(path, name=""):
    try:
        with open(path) as fh:
            d = json.load(fh)
    except OSError as e:
        raise ModelError(f"no block results: {e}") from None
    except ValueError as e:
        raise ModelError(f"{path}: not JSON: {e}") from None
    if not isinstance(d, dict):
        raise ModelError(f"{path}: not a table of block results")
    return blocks_from_dict(d, name)


def interp(pts, v):
    """Piecewise linear through pts, the end segments extended."""
    k = 1
    while k < len(pts) - 1 and v > pts[k][0]:
        k += 1
    (va, ya), (vb, yb) = pts[k - 1], pts[k]
    return ya + (yb - ya) * (v - va) / (vb - va)


def span(b):
    """The V_CTRL range that every block's table covers."""
    tables = [b.vco, b.q_dn, b.i_up] + [b.q_up[c] for c in (0,) + BITS]
    return max(t[0][0] for t in tables), min(t[-1][0] for t in tables)


def f_VCO(b, v):
    return math.exp(interp(tuple((p, math.log(f)) for p, f in b.vco), v))


def Q_up(b, v, code):
    """Boost charge per canary cycle: each code's own where every code was measured, else code 0
    plus what each set bit adds."""
    if code not in CODES:
        raise ModelError(f"code {code} outside 0..15")
    if all(c in b.q_up for c in CODES):
        return interp(b.q_up[code], v)
    q0 = interp(b.q_up[0], v)
    return q0 + sum(interp(b.q_up[bit], v) - q0 for bit in BITS if code & bit)


def C_UP(b, v, code):
    return Q_up(b, v, code) / (b.vdd - v)


def Q_dn(b, v):
    return interp(b.q_dn, v)


def C_DN(b, v):
    return Q_dn(b, v) / v


def I_UP(b, v):
    return interp(b.i_up, v)


def boost(b, v, code, f_osc):
    """Charge rate of the boost cell into C_CTRL: fOSC C_UP (VDD - V_CTRL)."""
    return f_osc * C_UP(b, v, code) * (b.vdd - v)


def discharge(b, v):
    """Charge rate the discharge cell takes from C_CTRL: f_VCO C_DN V_CTRL."""
    return f_VCO(b, v) * C_DN(b, v) * v


def balance(b, v, code, f_osc):
    """Net charge rate into C_CTRL at V_CTRL = v: boost and pull-up in, discharge out."""
    return boost(b, v, code, f_osc) + I_UP(b, v) - discharge(b, v)


def V_CTRL(b, code, f_osc, tol=1e-7):
    """The V_CTRL where the balance holds, by bisection between 10 mV and VDD - 10 mV."""
    lo, hi = 0.01, b.vdd - 0.01
    if not (balance(b, lo, code, f_osc) > 0 > balance(b, hi, code, f_osc)):
        raise ModelError(f"code {code}: the balance does not change sign in {lo}..{hi} V")
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if balance(b, mid, code, f_osc) > 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def ratio(b, code, f_osc):
    return f_VCO(b, V_CTRL(b, code, f_osc)) / f_osc


def ratio_at(b, v, code, f_osc):
    """The specification's form at a given V_CTRL: equal to ratio() where the balance holds."""
    return (C_UP(b, v, code) / C_DN(b, v) * (b.vdd - v) / v
            + I_UP(b, v) / (f_osc * C_DN(b, v) * v))


def rise_pct(b, code, f_fast=1e6, f_slow=1e5):
    """How far the ratio at the slow canary exceeds the ratio at the fast one, same code, in %."""
    return 100 * (ratio(b, code, f_slow) / ratio(b, code, f_fast) - 1)


def agree_pct(r_model, r_transistors):
    """Distance of the model's ratio from the transistors', in % of the transistors'."""
    if not (r_model > 0 and r_transistors > 0):
        raise ModelError(f"ratios {r_model}, {r_transistors}")
    return 100 * abs(r_model / r_transistors - 1)


def choose_code(ratios, target=TARGET):
    """The code whose ratio lies nearest the target by log distance; ties to the lower code."""
    if not ratios:
        raise ModelError("no ratios to choose from")
    best = None
    for c in sorted(ratios):
        r = ratios[c]
        if not (r > 0 and math.isfinite(r)):
            raise ModelError(f"code {c}: ratio {r}")
        if best is None or abs(math.log(r / target)) < abs(math.log(ratios[best] / target)):
            best = c
    return best


def trim(b, f_osc, target=TARGET):
    """Ratios of every code, the code chosen, and clamped (1 if the target lies outside the
    ratios of codes 0..15, so the code the balance needs is beyond the range)."""
    ratios = {c: ratio(b, c, f_osc) for c in CODES}
    code = choose_code(ratios, target)
    clamped = int(not (ratios[min(CODES)] <= target <= ratios[max(CODES)]))
    return ratios, code, clamped


def t_edge(f_vco, stages=5):
    """One stage delay: each period holds a fall and a rise of every stage."""
    if not f_vco > 0:
        raise ModelError(f"f_VCO {f_vco}")
    return 1 / (2 * stages * f_vco)


def noise_charge(freq, density, t, per_decade=400):
    """Variance (C^2) of the charge that a noise current gathers on a node over a window t:
    the integral of S(f) (sin(pi f t)/(pi f))^2 df, S the one-sided density (density^2, density
    in A/sqrt(Hz) at rising frequencies freq), interpolated log-log between the points. Above the
    last point S is taken as white; below the first, noise is left out (slower noise moves the
    frequency over many periods, not one period)."""
    pts = [(float(f), float(d)) for f, d in zip(freq, density)]
    if len(pts) < 2 or len(pts) != len(freq) or len(pts) != len(density):
        raise ModelError("noise spectrum: fewer than two points, or unequal lengths")
    for (fa, da), (fb, _) in zip(pts, pts[1:]):
        if not (0 < fa < fb and da > 0):
            raise ModelError("noise spectrum: frequencies not rising, or a density not positive")
    if not (pts[-1][1] > 0 and t > 0):
        raise ModelError(f"noise spectrum or window {t} not positive")
    logs = tuple((math.log(f), 2 * math.log(d)) for f, d in pts)
    n = max(2, int(per_decade * math.log10(pts[-1][0] / pts[0][0])) + 1)
    total, prev = 0.0, None
    for k in range(n):
        lf = logs[0][0] + (logs[-1][0] - logs[0][0]) * k / (n - 1)
        f = math.exp(lf)
        y = math.exp(interp(logs, lf)) * (math.sin(math.pi * f * t) / (math.pi * f)) ** 2
        if prev is not None:
            total += 0.5 * (y + prev[1]) * (f - prev[0])
        prev = (f, y)
    return total + pts[-1][1] ** 2 / (2 * math.pi ** 2 * pts[-1][0])


def edge_jitter(q_var, i_edge):
    """rms time error of one edge: the noise charge over the current that slews the node."""
    if not (q_var > 0 and i_edge > 0):
        raise ModelError(f"edge noise charge {q_var} C^2, current {i_edge} A")
    return math.sqrt(q_var) / i_edge


def period_jitter(fall, rise, stages=5):
    """rms period jitter of a ring of `stages` stages, each falling and rising once a period;
    fall and rise are (noise charge variance over one stage delay, edge current) of one stage.
    The edges' errors add in power."""
    return math.sqrt(stages * (edge_jitter(*fall) ** 2 + edge_jitter(*rise) ** 2))
