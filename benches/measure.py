"""Waveform measurements for the gyrotrack benches.

The decks write their waveforms with ngspice's `wrdata` (with `set wr_singlescale` and
`set wr_vecnames`: one header line of vector names, then one row of numbers a time point).
These functions read such a file and measure it: threshold crossings with linear interpolation,
the ratio fVCO/fOSC averaged over whole canary cycles by fractional VCO phase, duty cycle, edge
time, the mean supply current over a window, and the loop's settling and overshoot from the
ratio of each canary cycle.

Every function raises MeasureError when its input is missing, garbled or has too few edges: a
measurement that finds no edge never returns a number.
"""
import bisect
import math
import os
import subprocess


class MeasureError(Exception):
    """A measurement could not be made (missing or garbled data, or too few edges)."""


def read_wrdata(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict name -> list of floats for the scale (first column, `scale`, 'time' or a DC
    sweep's 'v-sweep') and each of `names`, matched case-insensitively against the header. Raises
    MeasureError if the file is missing, has no header, lacks a requested vector, has a row of the
    wrong length, a non-number or a non-finite value, has fewer than two rows, or (time) runs
    backwards.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path, errors="replace") as fh:
        lines = [ln for ln in fh.read().splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    if not header or header[0].lower() != scale:
        raise MeasureError(f"{path}: first line is not a header starting with {scale!r}")
    index = {h.lower(): i for i, h in enumerate(header)}
    want = [scale] + [n for n in names if n.lower() != scale]
    cols = {}
    for n in want:
        if n.lower() not in index:
            raise MeasureError(f"{path}: no vector {n!r} in header {header}")
        cols[n] = index[n.lower()]
    out = {n: [] for n in want}
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(header):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields, header has {len(header)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"{path}:{k}: not a number: {ln!r}") from None
        for n in want:
            v = vals[cols[n]]
            if not math.isfinite(v):
                raise MeasureError(f"{path}:{k}: non-finite value for {n}")
            out[n].append(v)
    if len(out[scale]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if scale == "time":
        t = out["time"]
        for a, b in zip(t, t[1:]):
            if b < a:
                raise MeasureError(f"{path}: time runs backwards")
    return out


def crossings(t, v, level, edge="rise", t_from=None, t_to=None):
    """Times where v crosses `level` going up (edge='rise') or down ('fall'), interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if len(t) != len(v):
        raise MeasureError("time and value differ in length")
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if edge == "rise":
            hit = a < level <= b
        else:
            hit = a > level >= b
        if hit:
            tc = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if (t_from is None or tc >= t_from) and (t_to is None or tc <= t_to):
                out.append(tc)
    return out


def value_at(t, y, tq):
    """y at time tq, interpolated linearly; MeasureError outside the waveform."""
    if not t or not t[0] <= tq <= t[-1]:
        raise MeasureError(f"time {tq:.6g} s outside the waveform")
    hi = min(max(bisect.bisect_right(t, tq), 1), len(t) - 1)
    lo = hi - 1
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (tq - t[lo]) * (y[hi] - y[lo]) / (t[hi] - t[lo])


def phase_at(edges, tq):
    """Fractional cycle count of a clock with rising `edges` at time tq (between two edges)."""
    if len(edges) < 2 or tq < edges[0] or tq > edges[-1]:
        raise MeasureError("time outside the span of the clock's edges")
    lo, hi = 0, len(edges) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if edges[mid] <= tq:
            lo = mid
        else:
            hi = mid
    return lo + (tq - edges[lo]) / (edges[hi] - edges[lo])


def ratio_per_cycle(osc_edges, vco_edges):
    """fVCO/fOSC over each canary cycle [osc_edges[i], osc_edges[i+1]] that the VCO's edges span.

    Returns a list of (t_start, t_end, ratio)."""
    out = []
    for a, b in zip(osc_edges, osc_edges[1:]):
        if len(vco_edges) >= 2 and a >= vco_edges[0] and b <= vco_edges[-1]:
            out.append((a, b, phase_at(vco_edges, b) - phase_at(vco_edges, a)))
    return out


def fvco_per_cycle(osc_edges, vco_edges):
    """fVCO averaged over each canary cycle: VCO cycles in it over its duration.

    Returns a list of (t_start, t_end, frequency in Hz)."""
    return [(a, b, r / (b - a)) for a, b, r in ratio_per_cycle(osc_edges, vco_edges)]


def mean_ratio(osc_edges, vco_edges, ncycles):
    """fVCO/fOSC averaged over the last `ncycles` whole canary cycles that the VCO's edges span."""
    per = ratio_per_cycle(osc_edges, vco_edges)
    if len(per) < ncycles:
        raise MeasureError(f"only {len(per)} whole canary cycles with VCO edges, {ncycles} needed")
    last = per[-ncycles:]
    return sum(r for _, _, r in last) / ncycles, last[0][0], last[-1][1]


def settled_ratio(osc_edges, edges, ncycles):
    """mean_ratio over the last `ncycles` canary cycles, and how far it lies from the `ncycles`
    before them in %: (ratio, drift_pct, t0, t1)."""
    ratio, t0, t1 = mean_ratio(osc_edges, edges, ncycles)
    before = mean_ratio([e for e in osc_edges if e <= t0], edges, ncycles)[0]
    return ratio, abs(ratio / before - 1) * 100, t0, t1


def frequency(edges, nperiods):
    """Mean frequency over the last `nperiods` whole periods between rising edges."""
    if len(edges) < nperiods + 1:
        raise MeasureError(f"only {len(edges)} edges, {nperiods + 1} needed")
    return nperiods / (edges[-1] - edges[-1 - nperiods])


def duty(t, v, level, nperiods):
    """Share of time above `level` over the last `nperiods` whole periods (rise to rise)."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if len(rises) < nperiods + 1:
        raise MeasureError(f"only {len(rises)} rising edges, {nperiods + 1} needed")
    t0, t1 = rises[-1 - nperiods], rises[-1]
    high = 0.0
    for r in rises[-1 - nperiods:-1]:
        f = next((x for x in falls if x > r), None)
        if f is None or f > t1:
            raise MeasureError("a rising edge has no falling edge after it")
        high += f - r
    return high / (t1 - t0)


def edge_time(t, v, lo, hi, nedges, edge="rise"):
    """Mean lo-to-hi transition time (10..90% if lo, hi are those levels) of the last edges."""
    out = []
    if edge == "rise":
        starts, ends = crossings(t, v, lo, "rise"), crossings(t, v, hi, "rise")
    else:
        starts, ends = crossings(t, v, hi, "fall"), crossings(t, v, lo, "fall")
    for s in starts:
        e = next((x for x in ends if x >= s), None)
        if e is not None:
            out.append(e - s)
    if len(out) < nedges:
        raise MeasureError(f"only {len(out)} whole {edge} edges, {nedges} needed")
    return sum(out[-nedges:]) / nedges


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own points."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0}, {t1}] outside the waveform [{t[0]}, {t[-1]}]")

    def at(tq):
        i = max(1, min(len(t) - 1, next(k for k in range(1, len(t)) if t[k] >= tq)))
        a, b = t[i - 1], t[i]
        return y[i - 1] if b == a else y[i - 1] + (tq - a) * (y[i] - y[i - 1]) / (b - a)

    pts = [(t0, at(t0))] + [(t[k], y[k]) for k in range(len(t)) if t0 < t[k] < t1] + [(t1, at(t1))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def settle_time(per_cycle, t_event, band, nfinal):
    """Time from t_event until a per-cycle series (fVCO of each canary cycle) stays within +-band (a fraction) of its final
    value, the final value being the mean of the last `nfinal` cycles. A cycle's value counts at
    the cycle's end."""
    if len(per_cycle) < nfinal + 1:
        raise MeasureError(f"only {len(per_cycle)} cycles to judge settling")
    final = sum(r for _, _, r in per_cycle[-nfinal:]) / nfinal
    last_out = None
    for (a, b, r) in per_cycle:
        if b > t_event and abs(r - final) > band * abs(final):
            last_out = b
    if last_out is None:
        return 0.0, final
    nxt = [b for (a, b, r) in per_cycle if b > last_out]
    if not nxt:
        raise MeasureError("the ratio never settles within the band")
    # settled from the end of the last cycle that was out of band
    return last_out - t_event, final


def overshoot_pct(per_cycle, t_step, nfinal):
    """After a step at t_step, how far a per-cycle series (fVCO of each canary cycle) passes its
    new final value, as a percentage of the step (0 when it never passes). The step is the final
    value (mean of the last `nfinal` cycles) less the mean of up to `nfinal` cycles before it."""
    before = [r for (a, b, r) in per_cycle if b <= t_step]
    after = [r for (a, b, r) in per_cycle if a >= t_step]
    if len(before) < 1 or len(after) < nfinal + 1:
        raise MeasureError("too few cycles around the step")
    initial = sum(before[-nfinal:]) / len(before[-nfinal:])
    final = sum(after[-nfinal:]) / nfinal
    step = final - initial
    if step == 0:
        raise MeasureError("the step moved nothing")
    past = max((r - final) / step for r in after)
    return max(0.0, past) * 100.0, initial, final


def code_segments(t, pins, vdd):
    """(code, t_start, t_end) for each stretch of constant code on the TRIM pins."""
    codes = [sum((1 << i) for i in range(4) if pins[i][k] > vdd / 2) for k in range(len(t))]
    out = []
    start = 0
    for k in range(1, len(t) + 1):
        if k == len(t) or codes[k] != codes[start]:
            out.append((codes[start], t[start], t[k - 1]))
            start = k
    return out


def echoed(log, name):
    """The number a deck echoed once as `name = value`; MeasureError if absent, repeated or not a
    finite number."""
    vals = [ln.split("=", 1)[1].strip() for ln in log.splitlines()
            if ln.strip().startswith(name + " =")]
    if len(vals) != 1:
        raise MeasureError(f"{name} printed {len(vals)} times")
    try:
        v = float(vals[0])
    except ValueError:
        raise MeasureError(f"{name} = {vals[0]!r}") from None
    if not math.isfinite(v):
        raise MeasureError(f"{name} = {v}")
    return v


def run_ngspice(wd, name, text):
    """Write text to wd/name.sp, run ngspice on it there; its log, or MeasureError if it failed."""
    with open(os.path.join(wd, f"{name}.sp"), "w") as fh:
        fh.write(text)
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=wd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(wd, f"{name}.log"), "w") as fh:
        fh.write(log)
    bad = [ln for ln in log.splitlines()
           if "failed" in ln.lower() or ln.strip().lower().startswith("error")]
    if p.returncode != 0 or bad:
        raise MeasureError(f"ngspice {name}: {bad[:3]} (see {wd}/{name}.log)")
    return log
