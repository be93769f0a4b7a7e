"""ngspice waveforms: read `wrdata` files, threshold crossings, sampling."""
import math

import numpy as np


def read_wrdata(path, vectors=(), scale="time"):
    """Read an ngspice `wrdata` file into {name: numpy array}.

    The file must come from `set wr_singlescale` and `set wr_vecnames`: one
    header line of vector names, the scale (`scale`, e.g. "time") first,
    then rows of numbers, one per point. Names are kept as written, in
    lower case (ngspice writes `v(dq)`, `i(vddq)`).
    Raises ValueError when: the file is empty or has no data row; the first
    name isn't `scale`; a name repeats (wr_singlescale missing); a row has
    the wrong number of fields or an unparsable or non-finite number; the
    scale decreases (two runs in one file); a name in `vectors` is missing.
    """
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if scale is not None and names[0] != scale.lower():
        raise ValueError(f"{path}: first column is {names[0]!r}, expected {scale!r}"
                         " (set wr_vecnames?)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names {names} (set wr_singlescale?)")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{k}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise ValueError(f"{path}:{k}: unparsable line {ln!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{k}: non-finite value in {ln!r}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: {names[0]} decreases (more than one run?)")
    out = {n: data[:, j] for j, n in enumerate(names)}
    missing = [v for v in vectors if v.lower() not in out]
    if missing:
        raise ValueError(f"{path}: missing vectors {missing}; has {names}")
    return out


def _check_tv(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"t and v must be 1-D of equal length, got {t.shape}, {v.shape}")
    if t.size < 2:
        raise ValueError("need at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite value in t or v")
    if np.any(np.diff(t) < 0):
        raise ValueError("t decreases")
    return t, v


def crossings(t, v, level, edge="both"):
    """Times where v crosses `level`, by linear interpolation, ascending.

    edge: 'rise' (v goes from <= level to > level), 'fall' (from > level to
    <= level) or 'both'. A point exactly at the level counts as below, so a
    rising edge through it is reported once, at that point.
    Raises ValueError on mismatched/short/non-finite input, a decreasing t
    or an unknown edge. Returns an empty array when there is no crossing.
    """
    t, v = _check_tv(t, v)
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    if not math.isfinite(level):
        raise ValueError(f"level {level!r} is not finite")
    above = v > level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    i = np.flatnonzero({"rise": rise, "fall": fall, "both": rise | fall}[edge])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def band_edges(t, v, lo, hi):
    """(times, rising) of the edges of v between its two bands, v <= lo and
    v > hi, lo < hi: an edge is the passage from one band to the other, and
    its time the mean of the crossings of the middle, (lo + hi) / 2, in that
    passage, so that ringing about the middle counts once. rising is a bool
    array. An excursion that leaves a band and returns to it is no edge.
    Raises ValueError on bad (t, v) or lo >= hi; returns empty arrays when v
    never passes from one band to the other.
    """
    t, v = _check_tv(t, v)
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise ValueError(f"need finite lo < hi, got {lo!r}, {hi!r}")
    mid = 0.5 * (lo + hi)
    cm = crossings(t, v, mid, "both")
    # the band each sample is in: -1 low, +1 high, 0 between
    band = np.where(v <= lo, -1, np.where(v > hi, 1, 0))
    times, rising = [], []
    state, left = 0, None
    for k in np.flatnonzero(band):
        if band[k] == state:
            left = k
            continue
        if state != 0:
            inside = cm[(cm >= t[left]) & (cm <= t[k])]
            if inside.size == 0:
                raise ValueError(f"passage from {t[left]} to {t[k]} has no middle crossing")
            times.append(float(inside.mean()))
            rising.append(bool(band[k] > state))
        state, left = band[k], k
    return np.array(times), np.array(rising, dtype=bool)


def sample(t, v, times):
    """v at `times` by linear interpolation; no extrapolation.

    Raises ValueError on bad (t, v), empty or non-finite `times`, or a time
    outside [t[0], t[-1]].
    """
    t, v = _check_tv(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("times empty or non-finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sample times {times.min()}..{times.max()} outside "
                         f"the waveform {t[0]}..{t[-1]}")
    return np.interp(times, t, v)
