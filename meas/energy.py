"""Energy per bit from ngspice supply currents."""
import numpy as np

from .prbs import _is_int
from .wave import _check_tv


def _integral(t, y, t0, t1):
    """Trapezoid integral of y(t) from t0 to t1, y linear between points."""
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    yy = np.interp(tt, t, y)
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def energy_pj_per_bit(t, supplies, bits, window=None):
    """Energy drawn from the supplies over a window, per bit, in pJ.

    supplies: [(v, i), ...], v in V (array or scalar) and i = ngspice
    i(vsource) in A, positive INTO the source's + terminal: a supply that
    delivers power reads negative. Power delivered = -sum(v * i).
    Energy = integral of that power over window = (t0, t1) (default all of
    t), divided by bits, a positive int count.
    Raises ValueError on empty supplies, bad arrays, bits < 1, a window
    outside t, a total energy <= 0, or one supply's energy below -1% of the
    sum of their magnitudes (a current with the wrong sign: pass i(vsource)
    as ngspice writes it, not its magnitude; the 1% lets a supply that only
    charges and discharges a capacitor come out slightly negative).
    """
    if not _is_int(bits) or bits < 1:
        raise ValueError(f"bits must be a positive int count, got {bits!r}")
    supplies = list(supplies)
    if not supplies:
        raise ValueError("no supply given")
    t, _ = _check_tv(t, t)
    t0, t1 = (t[0], t[-1]) if window is None else window
    e = []
    for v, i in supplies:
        t, i = _check_tv(t, i)
        v = np.broadcast_to(np.asarray(v, dtype=float), t.shape)
        _check_tv(t, v)
        if not (t[0] <= t0 < t1 <= t[-1]):
            raise ValueError(f"window {t0}..{t1} not inside {t[0]}..{t[-1]}")
        e.append(_integral(t, -v * i, t0, t1))
    if min(e) < -0.01 * sum(abs(x) for x in e) or sum(e) <= 0:
        raise ValueError(f"supply energies {e} J: one is negative, a current "
                         "sign error? (ngspice: a supply delivering power has i < 0)")
    return sum(e) / bits * 1e12


def average_pj_per_bit(runs):
    """Average pJ/bit over runs [(pj_per_bit, bits), ...], weighted by bits.

    = sum(e_k b_k) / sum(b_k). Raises ValueError on no run, bits < 1, or a
    non-finite or negative energy.
    """
    runs = list(runs)
    if not runs:
        raise ValueError("no run given")
    total = count = 0
    for e, b in runs:
        if not _is_int(b) or b < 1:
            raise ValueError(f"bits must be a positive int, got {b!r}")
        if not (np.isfinite(e) and e >= 0):
            raise ValueError(f"bad energy per bit {e!r}")
        total += e * b
        count += b
    return total / count
