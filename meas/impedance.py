"""Driver and leg resistance, divider levels and the SAR code search."""
from typing import NamedTuple

import numpy as np

from .prbs import _is_int


def _finite(*xs):
    if not all(np.isfinite(x) for x in xs):
        raise ValueError(f"non-finite input in {xs}")


def pullup_ohm(v_supply, v_pad, i):
    """Pull-up resistance (V_supply - V_pad) / I, ohm.

    i: current through the leg from the supply into the pad, A, > 0 (from
    an ngspice supply source that feeds only this leg, pass -i(vsource)).
    Raises ValueError when i <= 0 or V_pad >= V_supply.
    """
    _finite(v_supply, v_pad, i)
    if i <= 0 or v_pad >= v_supply:
        raise ValueError(f"pull-up needs i > 0 and v_pad < v_supply: {v_supply}, {v_pad}, {i}")
    return (v_supply - v_pad) / i


def pulldown_ohm(v_pad, i):
    """Pull-down resistance V_pad / I, ohm; i from the pad to ground, A, > 0.

    Raises ValueError when i <= 0 or v_pad <= 0.
    """
    _finite(v_pad, i)
    if i <= 0 or v_pad <= 0:
        raise ValueError(f"pull-down needs i > 0 and v_pad > 0: {v_pad}, {i}")
    return v_pad / i


def parallel(*r):
    """Resistors in parallel, ohm: 1 / sum(1 / r). Six 240 ohm legs = 40 ohm.

    Raises ValueError on no resistor or one <= 0.
    """
    if not r:
        raise ValueError("no resistor")
    _finite(*r)
    if min(r) <= 0:
        raise ValueError(f"resistances must be > 0: {r}")
    return 1 / sum(1 / x for x in r)


def divider_level(r_pd, r_pu, vddq):
    """Pad level, V, of a pull-down r_pd to ground against a pull-up r_pu to
    vddq: vddq r_pd / (r_pd + r_pu). Raises ValueError on r <= 0 or vddq <= 0.
    """
    _finite(r_pd, r_pu, vddq)
    if r_pd <= 0 or r_pu <= 0 or vddq <= 0:
        raise ValueError(f"need r_pd, r_pu, vddq > 0: {r_pd}, {r_pu}, {vddq}")
    return vddq * r_pd / (r_pd + r_pu)


def pulldown_from_level(v_pad, r_pu, vddq):
    """Inverse of divider_level: r_pd = r_pu v_pad / (vddq - v_pad), ohm.

    Raises ValueError unless 0 < v_pad < vddq and r_pu > 0.
    """
    _finite(v_pad, r_pu, vddq)
    if not (0 < v_pad < vddq) or r_pu <= 0:
        raise ValueError(f"need 0 < v_pad < vddq and r_pu > 0: {v_pad}, {r_pu}, {vddq}")
    return r_pu * v_pad / (vddq - v_pad)


class Sar(NamedTuple):
    code: int           # the highest code decided not too high
    decisions: list     # [(trial code, decision), ...] in the order asked
    saturated: bool     # every decision alike: the code sits at a rail and no
                        # crossing was seen (open ZQ, or a threshold at 0 or full scale)


def sar_search(decide, bits=6):
    """Successive approximation over a `bits`-bit code, MSB first.

    decide(code) -> bool, True = code too high (too strong: e.g. the ZQ leg
    pulls the pad above vmid). For each bit from the MSB: trial = code with
    that bit set; keep the bit if decide(trial) is False. With a monotonic
    decide(c) = (c > x), the result is floor(x) clipped to 0 .. 2**bits - 1:
    an error of at most one step, always on the low side.
    Returns Sar(code, decisions, saturated). An exception from decide
    propagates; a non-bool answer raises TypeError; bits outside 1..16
    raise ValueError.
    """
    if not _is_int(bits) or not 1 <= bits <= 16:
        raise ValueError(f"bits must be 1..16, got {bits!r}")
    code, decisions = 0, []
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        d = decide(trial)
        if not isinstance(d, (bool, np.bool_)):
            raise TypeError(f"decide({trial}) returned {d!r}, not a bool")
        decisions.append((trial, bool(d)))
        if not d:
            code = trial
    return Sar(code, decisions, len({d for _, d in decisions}) == 1)
