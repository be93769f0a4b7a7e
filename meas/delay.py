"""Delay line figures: edge times, edges, load, and the code sweep's steps."""
import math

import numpy as np

from meas.wave import crossings


def nth_edge(t, v, level, edge, n=1, after=None):
    """Time of the n-th crossing of `level` (edge 'rise' or 'fall'), counted
    from 1, after time `after` if given. Raises ValueError when there is none."""
    if n < 1:
        raise ValueError(f"n counts from 1, got {n}")
    x = crossings(t, v, level, edge)
    if after is not None:
        x = x[x > after]
    if x.size < n:
        raise ValueError(f"only {x.size} {edge} crossings of {level:.3f} V, wanted {n}")
    return float(x[n - 1])


def edge_20_80(t, v, vlo, vhi, edge, after=None):
    """20 to 80% time of the first `edge` of v between levels vlo and vhi,
    taken on the same edge (the last 20% crossing before the 80% one)."""
    if not (math.isfinite(vlo) and math.isfinite(vhi)) or vhi <= vlo:
        raise ValueError(f"levels {vlo}, {vhi}: need vlo < vhi")
    a, b = vlo + 0.2 * (vhi - vlo), vlo + 0.8 * (vhi - vlo)
    first, second = (a, b) if edge == "rise" else (b, a)
    t2 = nth_edge(t, v, second, edge, 1, after)
    x1 = crossings(t, v, first, edge)
    x1 = x1[x1 <= t2]
    if after is not None:
        x1 = x1[x1 > after]
    if x1.size == 0:
        raise ValueError(f"no {edge} crossing of {first:.3f} V before {t2}")
    return t2 - float(x1[-1])


def charge_load(t, v_drive, v_load, r, t0, t1, swing):
    """Capacitance behind a wire resistor r: the charge through it from t0 to
    t1, (v_drive - v_load) / r integrated, over the swing in that time."""
    t = np.asarray(t, dtype=float)
    if r <= 0 or swing == 0 or not t1 > t0:
        raise ValueError(f"r {r}, swing {swing}, window {t0}..{t1}: not a load window")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0}..{t1} outside the waveform {t[0]}..{t[-1]}")
    i = (np.asarray(v_drive, dtype=float) - np.asarray(v_load, dtype=float)) / r
    if i.shape != t.shape or not np.all(np.isfinite(i)):
        raise ValueError("currents not finite or not one a time point")
    grid = np.linspace(t0, t1, 2001)
    return float(np.trapezoid(np.interp(grid, t, i), grid)) / swing


def settled(t, waves, levels, at):
    """Largest distance of each wave from its level at time `at`, over the
    names in `levels`; waves maps the same names to voltages on t."""
    t = np.asarray(t, dtype=float)
    if not levels:
        raise ValueError("no levels to check")
    if t.size < 2 or not t[0] <= at <= t[-1]:
        raise ValueError(f"time {at} outside the waveform")
    worst = 0.0
    for name, level in levels.items():
        if name not in waves:
            raise ValueError(f"no wave {name}")
        v = np.asarray(waves[name], dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ValueError(f"wave {name} not finite or not one a time point")
        worst = max(worst, abs(float(np.interp(at, t, v)) - level))
    return worst


def sweep(delays, fine_bits=3):
    """Figures of a code sweep: delays[k] is the delay at code k in seconds,
    every code of the line present. Coarse cell C (mean tap step), fine unit f
    (mean over taps of the fine span / (2**fine_bits - 1)) and the worst
    C - 7 f seen at a tap boundary (the step from the last fine code of a tap
    to the next tap's first) are given beside range and steps; `boundaries`
    lists every tap boundary's step, first tap's to last."""
    d = np.asarray(delays, dtype=float)
    per = 2 ** fine_bits
    if d.ndim != 1 or d.size < 2 * per or d.size % per:
        raise ValueError(f"{d.size} delays: need whole taps of {per} codes, at least two")
    if not np.all(np.isfinite(d)):
        bad = np.flatnonzero(~np.isfinite(d))
        raise ValueError(f"codes without a delay: {bad.tolist()[:8]}")
    steps = np.diff(d)
    taps = d.reshape(-1, per)
    fine = (taps[:, -1] - taps[:, 0]) / (per - 1)
    boundary = taps[1:, 0] - taps[:-1, -1]
    return {
        "range": float(d[-1] - d[0]),
        "step": float(steps.max()),
        "step_code": int(steps.argmax()) + 1,
        "step_min": float(steps.min()),
        "step_min_code": int(steps.argmin()) + 1,
        "nonmonotonic": int(np.count_nonzero(steps <= 0)),
        "cell": float(np.mean(np.diff(taps[:, 0]))),
        "unit": float(np.mean(fine)),
        "boundary_min": float(boundary.min()),
        "boundary_max": float(boundary.max()),
        "boundaries": [float(b) for b in boundary],
    }


def sweep_spans(expect, period, after):
    """Where a running sweep looks for each code's output edge: code c's span
    ends `after` past its expected edge expect[c], and starts where code
    c - 1's ended, or `after` past the edge one strobe period before its
    own, whichever is later (a code held for more than one cycle has an
    earlier edge of its own). Returns the starts and ends."""
    e = np.asarray(expect, dtype=float)
    if e.ndim != 1 or e.size < 1 or not np.all(np.isfinite(e)):
        raise ValueError(f"{e.size} expected edges: need one or more, all finite")
    if not (0 < after < period):
        raise ValueError(f"`after` {after} must lie between 0 and the period {period}")
    if np.any(np.diff(e) < period / 2):
        raise ValueError("expected edges of consecutive codes less than half a period apart")
    hi = e + after
    lo = e - period + after
    lo[1:] = np.maximum(lo[1:], hi[:-1])
    return lo, hi


def windowed_delays(t, v, level, t_in, lo, hi):
    """Delays of a running sweep: for code c, the one rising crossing of v in
    [lo[c], hi[c]) less its input edge t_in[c]. A span with no crossing, or
    with more than one (a glitch as the code changed), or a crossing before
    its input edge, raises ValueError."""
    ti, a, b = (np.asarray(x, dtype=float) for x in (t_in, lo, hi))
    if ti.ndim != 1 or ti.size < 1 or ti.shape != a.shape or a.shape != b.shape:
        raise ValueError(f"{ti.size} input edges, {a.size} starts and {b.size} ends: need one each")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))) or np.any(b <= a):
        raise ValueError("spans must be finite, each ending after it starts")
    x = crossings(t, v, level, "rise")
    out = np.empty(ti.size)
    for c in range(ti.size):
        inside = x[(x >= a[c]) & (x < b[c])]
        if inside.size != 1:
            raise ValueError(f"code span {c}: {inside.size} rising crossings of {level:.3f} V, want one")
        if not inside[0] > ti[c]:
            raise ValueError(f"code span {c}: the crossing comes before its input edge")
        out[c] = inside[0] - ti[c]
    return out
