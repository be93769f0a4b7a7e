"""The DRAM model's write sampler and the write timing margins at its pad."""
from typing import NamedTuple

import numpy as np

from .wave import _check_tv, crossings, sample


def _strobe_edges(t, dqs_t, dqs_c, window):
    t, dt = _check_tv(t, dqs_t)
    _, dc = _check_tv(t, dqs_c)
    edges = crossings(t, dt - dc, 0.0, "both")
    if window is not None:
        t0, t1 = window
        if not t0 < t1:
            raise ValueError(f"window {window} is empty")
        edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size == 0:
        raise ValueError("no DQS crossing (dqs_t - dqs_c through 0) in the window")
    return edges


def _threshold(vddq, fraction):
    if not (np.isfinite(vddq) and vddq > 0 and 0 < fraction < 1):
        raise ValueError(f"bad vddq {vddq!r} or fraction {fraction!r}")
    return fraction * vddq


def write_sample(t, dq, dqs_t, dqs_c, vddq, fraction=0.75, window=None):
    """Bits the DRAM samples on a write: DQ at every DQS crossing.

    Sampling instants: dqs_t - dqs_c crossing 0, rising and falling, in time
    order, within window = (t0, t1) if given (use it to skip an undriven
    strobe, where dqs_t = dqs_c). Bit = 1 if v(dq) > fraction * vddq (V).
    Returns (bits as a list of 0/1, sampling times in s as an array).
    Raises ValueError on bad arrays, vddq <= 0, or no DQS crossing.
    """
    level = _threshold(vddq, fraction)
    times = _strobe_edges(t, dqs_t, dqs_c, window)
    v = sample(t, dq, times)
    return [int(x > level) for x in v], times


class WriteMargin(NamedTuple):
    setup: float      # s, worst (smallest) DQS crossing minus the DQ crossing before it
    hold: float       # s, worst (smallest) next DQ crossing minus the DQS crossing
    setup_at: float   # s, the DQS crossing where the worst setup is
    hold_at: float    # s, the DQS crossing where the worst hold is


def write_margin(t, dq, dqs_t, dqs_c, vddq, fraction=0.75, window=None):
    """Worst setup and hold at the DRAM pad for a write.

    For each DQS crossing ts (as in write_sample), setup = ts - the last DQ
    crossing of fraction * vddq at or before ts, hold = the next DQ crossing
    after ts - ts (both in s, both edges of DQ). A DQS crossing with no DQ
    crossing on one side adds nothing to that side. The margins are timing
    only: check the bits with write_sample and a compare as well.
    Returns WriteMargin(setup, hold, setup_at, hold_at).
    Raises ValueError on bad arrays, no DQS crossing, or no DQ crossing
    before (or after) any DQS crossing.
    """
    level = _threshold(vddq, fraction)
    times = _strobe_edges(t, dqs_t, dqs_c, window)
    dqx = crossings(t, dq, level, "both")
    if dqx.size == 0:
        raise ValueError("DQ never crosses the sampler threshold")
    i = np.searchsorted(dqx, times, side="right")   # dqx[i-1] <= ts < dqx[i]
    has_prev, has_next = i > 0, i < dqx.size
    if not has_prev.any() or not has_next.any():
        raise ValueError("no DQ crossing before or after the DQS crossings")
    setup = times[has_prev] - dqx[i[has_prev] - 1]
    hold = dqx[i[has_next]] - times[has_next]
    ks, kh = int(np.argmin(setup)), int(np.argmin(hold))
    return WriteMargin(float(setup[ks]), float(hold[kh]),
                       float(times[has_prev][ks]), float(times[has_next][kh]))
