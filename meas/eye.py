"""Read eye at the slicer input: height at the best instant, width at Vref."""
from typing import NamedTuple

import numpy as np

from .prbs import _check_bits
from .wave import _check_tv, crossings


class Eye(NamedTuple):
    height: float         # V, max over phase of (min of ones - max of zeros); < 0 = closed
    height_phase: float   # UI from the bit start, in [-0.5, 1.5), where the height is taken
    width: float          # UI, widest opening at vref; 0 = closed
    width_centre: float   # UI from the bit start, centre of that opening (nan when closed)


def bit_starts(n_bits, ui, origin=None, centres=None):
    """Start time (s) of each bit: origin + k ui, or centres[k] - ui / 2.

    Give exactly one of origin (start of bit 0) or centres (one per bit).
    Raises ValueError otherwise, or on ui <= 0, a wrong count of centres,
    or centres not increasing.
    """
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be > 0, got {ui!r}")
    if (origin is None) == (centres is None):
        raise ValueError("give exactly one of origin or centres")
    if origin is not None:
        if not np.isfinite(origin):
            raise ValueError(f"origin {origin!r} is not finite")
        return origin + ui * np.arange(n_bits)
    c = np.asarray(centres, dtype=float)
    if c.shape != (n_bits,) or not np.all(np.isfinite(c)) or np.any(np.diff(c) <= 0):
        raise ValueError(f"centres must be {n_bits} increasing finite times")
    return c - ui / 2


def read_eye(t, v, ui, bits, vref, origin=None, centres=None, n_phase=128):
    """Eye of the waveform v(t) carrying `bits`, folded into one UI.

    Bit k starts at s_k (bit_starts()); a phase p, in UI, samples bit k at
    s_k + p ui. Phases run over [-0.5, 1.5) so that an origin off by up to
    half a UI still finds the eye: sampling bit k in its neighbour's slot
    gives wrong decisions, never a false eye. Samples outside the bits' span
    [s_0, s_last + ui] are left out; the span must lie inside t.
    Height, V: over phases p = -0.5 + j / n_phase, max of (min over ones -
    max over zeros) of the samples.
    Width at vref, UI: the crossings of vref (both edges) inside the span
    are folded to phases mod 1; the circular gaps between them are the
    candidate openings. No bit crosses vref inside a gap, so each bit's
    decision is constant across it; a gap is open when at its middle, in
    one of the frames p, p - 1, p + 1 that lies in
    [-0.5, 1.5), every bit decides right (v > vref for
    a one). A runt that never crosses vref is caught here. Width = the
    widest open gap, 0 when none.
    Returns Eye(height, height_phase, width, width_centre).
    Raises ValueError on bad arrays, bits that are empty, not 0/1 or all one
    value, bits beyond the waveform, or a non-finite vref.
    """
    t, v = _check_tv(t, v)
    bits = np.array(_check_bits(bits), dtype=bool)
    if bits.all() or not bits.any():
        raise ValueError("bits must hold both ones and zeros")
    if not np.isfinite(vref):
        raise ValueError(f"vref {vref!r} is not finite")
    if int(n_phase) < 2:
        raise ValueError("n_phase must be >= 2")
    s = bit_starts(bits.size, ui, origin, centres)
    lo, hi = s[0], s[-1] + ui
    if lo < t[0] or hi > t[-1]:
        raise ValueError(f"bits span {lo}..{hi} s, outside the waveform {t[0]}..{t[-1]} s")

    def at(p):                  # (samples, bits) at phase p, inside the span
        ts = s + p * ui
        keep = (ts >= lo) & (ts <= hi)
        return np.interp(ts[keep], t, v), bits[keep]     # inside t: checked above

    def opening(p):             # min of ones - max of zeros at phase p
        y, b = at(p)
        return y[b].min() - y[~b].max()

    phases = -0.5 + np.arange(2 * int(n_phase)) / int(n_phase)
    h = [opening(p) for p in phases]
    j = int(np.argmax(h))

    x = crossings(t, v, vref, "both")
    x = x[(x >= lo) & (x <= hi)]
    k = np.clip(np.searchsorted(s, x, side="right") - 1, 0, s.size - 1)
    p = np.unique(((x - s[k]) / ui) % 1.0)
    gaps = [(0.0, 1.0)] if p.size == 0 else zip(p, np.append(p[1:], p[0] + 1.0))
    width, centre = 0.0, float("nan")
    for a, b in gaps:
        mid = (a + b) / 2
        for m in (mid, mid - 1.0, mid + 1.0):
            if not -0.5 <= m < 1.5 or b - a <= width:
                continue
            y, bb = at(m)
            if np.array_equal(y > vref, bb):
                width, centre = float(b - a), float(m)
    return Eye(float(h[j]), float(phases[j]), width, centre)


def find_origin(t, v, ui, bits, vref, t_launch, max_delay, min_agree=0.9):
    """Start of bit 0 at the receiver: t_launch plus the channel's delay.

    The bits were launched at t_launch + k ui. The phase of the received
    transitions is the circular mean of the vref crossings mod ui, counted
    from t_launch; the whole number of UI is the one, up to max_delay, at
    which sampling the middle of each bit gives the most right decisions
    (v > vref for a one). Returns the origin in s.
    Raises ValueError when v never crosses vref after t_launch, or when no
    whole-UI delay gives at least min_agree of the decisions right (an
    inverted or unrelated waveform).
    """
    t, v = _check_tv(t, v)
    bits = _check_bits(bits, "bits")
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(vref) and max_delay > 0):
        raise ValueError(f"bad ui {ui!r}, vref {vref!r} or max_delay {max_delay!r}")
    tc = crossings(t, v, vref, "both")
    tc = tc[tc > t_launch]
    if len(tc) == 0:
        raise ValueError("the waveform never crosses vref after the launch")
    ang = 2 * np.pi * ((tc - t_launch) % ui) / ui
    phase = (np.angle(np.mean(np.exp(1j * ang))) % (2 * np.pi)) * ui / (2 * np.pi)
    best = None
    for m in range(int(max_delay / ui) + 1):
        origin = t_launch + phase + m * ui
        mid = origin + (np.arange(len(bits)) + 0.5) * ui
        ok = mid <= t[-1]
        if ok.sum() < 16:
            break
        agree = np.mean((np.interp(mid[ok], t, v) > vref) == (np.asarray(bits)[ok] == 1))
        if best is None or agree > best[0]:
            best = (agree, origin)
    if best is None or best[0] < min_agree:
        raise ValueError(f"no delay up to {max_delay} s gives {min_agree:.0%} right decisions"
                         f" (best {0 if best is None else best[0]:.0%})")
    return best[1]


def width_error_pct(model_ui, transistor_ui):
    """The model's eye width against the transistors', in % of the
    transistors': |model - transistors| / transistors x 100.

    Raises ValueError unless both are finite and the transistors' width is
    positive (a closed transistor eye has no figure to compare with).
    """
    try:
        m, t = float(model_ui), float(transistor_ui)
    except (TypeError, ValueError):
        raise ValueError(f"eye widths {model_ui!r}, {transistor_ui!r} are not numbers")
    if not (np.isfinite(m) and np.isfinite(t)) or t <= 0 or m < 0:
        raise ValueError(f"eye widths {model_ui!r}, {transistor_ui!r}: need a finite model "
                         "width >= 0 and a positive transistor width")
    return abs(m - t) / t * 100
