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
