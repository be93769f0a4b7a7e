"""Edges, pulses and charge."""
import numpy as np

from .wave import _check_tv, crossings, sample


def edge_times(t, v, vlo, vhi, edge, after):
    """(t20, t80) of the first `edge` ('rise' or 'fall') that starts after
    time `after`, between the levels vlo < vhi: for a rise, t20 is the
    crossing of 20% of the swing and t80 the next crossing of 80%; for a fall,
    t20 is at 80% and t80 at 20% (each pair in the order the edge meets them).
    Raises ValueError on vlo >= vhi, an unknown edge or no such edge.
    """
    t, v = _check_tv(t, v)
    if not vlo < vhi:
        raise ValueError(f"need vlo < vhi, got {vlo}, {vhi}")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    a = vlo + 0.2 * (vhi - vlo)
    b = vlo + 0.8 * (vhi - vlo)
    first, second = (a, b) if edge == "rise" else (b, a)
    c1 = crossings(t, v, first, edge)
    c1 = c1[c1 > after]
    if c1.size == 0:
        raise ValueError(f"no {edge} edge through {first:.4f} V after {after}")
    c2 = crossings(t, v, second, edge)
    c2 = c2[c2 > c1[0]]
    if c2.size == 0:
        raise ValueError(f"the {edge} edge at {c1[0]} never reaches {second:.4f} V")
    return float(c1[0]), float(c2[0])


def slew_vns(t, v, vlo, vhi, edge, after):
    """Slew of one edge, 20 to 80% of vhi - vlo, in V/ns (always > 0)."""
    t20, t80 = edge_times(t, v, vlo, vhi, edge, after)
    return 0.6 * (vhi - vlo) / (t80 - t20) * 1e-9


def delay(t, vin, vin_level, vout, vout_level, edge_in, edge_out, after):
    """From the first `edge_in` crossing of vin after `after` to the next
    `edge_out` crossing of vout, s. Raises ValueError when either is missing."""
    ci = crossings(t, vin, vin_level, edge_in)
    ci = ci[ci > after]
    if ci.size == 0:
        raise ValueError(f"no {edge_in} input crossing after {after}")
    co = crossings(t, vout, vout_level, edge_out)
    co = co[co > ci[0]]
    if co.size == 0:
        raise ValueError(f"no {edge_out} output crossing after {ci[0]}")
    return float(co[0] - ci[0])


def duty_distortion(t, v, level, window):
    """Half the difference of the high and the low time, s, from the
    crossings of `level` inside window = (t0, t1): positive when the high time
    is the longer. Every whole high and low interval inside the window counts,
    averaged; the stimulus must have equal high and low times.
    Raises ValueError when the window holds no whole high or low interval.
    """
    c = crossings(t, v, level, "both")
    c = c[(c >= window[0]) & (c <= window[1])]
    if c.size < 3:
        raise ValueError(f"{c.size} crossings in {window}: need a whole high and a whole low")
    mid = 0.5 * (c[:-1] + c[1:])
    high = sample(t, v, mid) > level
    d = np.diff(c)
    if not high.any() or high.all():
        raise ValueError("no whole high or no whole low interval")
    return float(0.5 * (d[high].mean() - d[~high].mean()))


def duty_from_edges(times, rising):
    """Half the difference of the mean high and the mean low time, s, from
    a run of alternating edges (times ascending, rising the edges' kinds):
    positive when the high time is the longer. Raises ValueError when the
    kinds do not alternate or the run holds no whole high or low interval."""
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    if times.shape != rising.shape or times.size < 3:
        raise ValueError(f"need at least 3 edges with a kind each, got {times.size}")
    if np.any(np.diff(times) <= 0) or np.any(rising[1:] == rising[:-1]):
        raise ValueError("edges must ascend and alternate rise and fall")
    d = np.diff(times)
    high = rising[:-1]
    return float(0.5 * (d[high].mean() - d[~high].mean()))


def pulse_response(t, v, t0, v0, width, dt):
    """(t_rel, v - v0) on a grid of dt from t0 to t0 + width (excluded):
    a pulse response launched at t0 over its settled baseline v0.
    Raises ValueError when the grid leaves the waveform or dt <= 0."""
    if dt <= 0 or width <= 0:
        raise ValueError(f"need dt, width > 0: {dt}, {width}")
    grid = t0 + np.arange(0.0, width - 0.5 * dt, dt)
    return grid - t0, sample(t, v, grid) - v0


def mean_level(t, v, t0, t1):
    """Time average of v over [t0, t1]. Raises ValueError outside the waveform."""
    t, v = _check_tv(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0}..{t1} outside {t[0]}..{t[-1]}")
    g = np.linspace(t0, t1, 201)
    return float(np.mean(np.interp(g, t, v)))


def cap_from_charge(t, v, i, steps, v_dc=None, i_dc=None):
    """Capacitance from charge over a staircase of voltage steps.

    v, i: the forced node's voltage and the current into it, A. steps: a list
    of (ta, tb), each a window that holds one step and its settling, the node
    settled at both ends. The resistive part of the current is taken off
    before integrating, so that only charge counts: from i_dc against v_dc
    (ascending; the node's DC current from operating points) when given,
    else as the straight line in v between the settled currents at ta and
    tb (the run's own DC, free of the tolerance between two analyses).
    Returns a list of (v_mid, C in F), one a step: C = Q / (v(tb) - v(ta)).
    Raises ValueError on a step smaller than 1 mV, bad windows or DC data.
    """
    t, v = _check_tv(t, v)
    _, i = _check_tv(t, i)
    if v_dc is not None:
        v_dc = np.asarray(v_dc, dtype=float)
        i_dc = np.asarray(i_dc, dtype=float)
        if v_dc.size < 2 or v_dc.shape != i_dc.shape or np.any(np.diff(v_dc) <= 0):
            raise ValueError("v_dc must ascend, with one i_dc a point")
    out = []
    for ta, tb in steps:
        if not (t[0] <= ta < tb <= t[-1]):
            raise ValueError(f"step window {ta}..{tb} outside the waveform")
        m = (t > ta) & (t < tb)
        tt = np.concatenate([[ta], t[m], [tb]])
        vv = np.interp(tt, t, v)
        ii = np.interp(tt, t, i)
        dv = vv[-1] - vv[0]
        if abs(dv) < 1e-3:
            raise ValueError(f"step {ta}..{tb} moves only {dv} V")
        if v_dc is not None:
            ii = ii - np.interp(vv, v_dc, i_dc)
        else:
            ii = ii - (ii[0] + (ii[-1] - ii[0]) * (vv - vv[0]) / dv)
        q = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
        out.append((0.5 * (vv[0] + vv[-1]), q / dv))
    return out
