import numpy as np
import pytest

from meas.dram import write_margin, write_sample
from meas.prbs import prbs7

PS = 1e-12
UI, T0, DT, VDDQ = 625 * PS, 1000 * PS, 2.5 * PS, 1.8
SENT = prbs7(254)
GRID = T0 - 4 * UI + DT * np.arange(int(round((len(SENT) + 8) * UI / DT)))


def nrz(bits, origin, lo, hi, tr, tf, shift=None):
    """Trapezoid NRZ on a 2.5 ps grid: edge k starts at origin + k UI + shift[k]."""
    shift = shift or {}
    level = [lo + (hi - lo) * b for b in bits]
    bt, bv = [origin - 2 * UI], [level[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            e = origin + k * UI + shift.get(k, 0.0)
            bt += [e, e + (tr if bits[k] else tf)]
            bv += [level[k - 1], level[k]]
    bt.append(origin + (len(bits) + 2) * UI)
    bv.append(level[-1])
    return GRID, np.interp(GRID, bt, bv)


def strobe(n, skew, ts=60 * PS):
    """DQS_t, DQS_c crossing at each bit centre + skew (n crossings)."""
    o = T0 - UI / 2 + skew - ts / 2
    pat = [k % 2 for k in range(n + 1)]
    _, dt_ = nrz(pat, o, 0.9, 1.8, ts, ts)
    t, dc = nrz([1 - b for b in pat], o, 0.9, 1.8, ts, ts)
    return dt_, dc


def test_samples_every_strobe_crossing_both_edges():
    t, dq = nrz(SENT, T0, 0.9, 1.8, 100 * PS, 100 * PS)
    st, sc = strobe(len(SENT), skew=40 * PS)
    bits, times = write_sample(t, dq, st, sc, VDDQ)
    assert bits == SENT
    centres = T0 + (np.arange(len(SENT)) + 0.5) * UI + 40 * PS
    assert times == pytest.approx(centres, abs=1e-15)


@pytest.mark.parametrize("hi, same", [(1.4, True), (1.3, False)])
def test_threshold_is_three_quarters_of_vddq(hi, same):
    t, dq = nrz(SENT, T0, 0.9, hi, 100 * PS, 100 * PS)   # 1.35 V decides
    st, sc = strobe(len(SENT), 0.0)
    bits, _ = write_sample(t, dq, st, sc, VDDQ)
    assert (bits == SENT) is same
    if not same:
        assert sum(bits) == 0


def test_swapped_strobe_legs_still_sample_both_edges():
    t, dq = nrz(SENT, T0, 0.9, 1.8, 100 * PS, 100 * PS)
    st, sc = strobe(len(SENT), 0.0)
    assert write_sample(t, dq, sc, st, VDDQ)[0] == SENT


def test_window_limits_the_strobe():
    t, dq = nrz(SENT, T0, 0.9, 1.8, 100 * PS, 100 * PS)
    st, sc = strobe(len(SENT), 0.0)
    bits, times = write_sample(t, dq, st, sc, VDDQ, window=(T0 + 10 * UI, T0 + 20 * UI))
    assert bits == SENT[10:20] and times[0] == pytest.approx(T0 + 10.5 * UI)


# Full swing 0..1.8 V, 100 ps edges: the 1.35 V threshold is crossed 75 ps
# into a rising edge and 25 ps into a falling one. Strobe 40 ps after centre:
# setup = 312.5 + 40 - 75 = 277.5 ps, hold = 312.5 - 40 + 25 = 297.5 ps.
def test_margins_known_answer():
    t, dq = nrz(SENT, T0, 0.0, 1.8, 100 * PS, 100 * PS)
    st, sc = strobe(len(SENT), 40 * PS)
    m = write_margin(t, dq, st, sc, VDDQ)
    assert m.setup == pytest.approx(277.5 * PS, abs=1e-15)
    assert m.hold == pytest.approx(297.5 * PS, abs=1e-15)


def edge_index(rising, late):
    ks = [k for k in range(2, len(SENT)) if SENT[k] != SENT[k - 1] and SENT[k] == rising]
    return ks[-1] if late else ks[0]


@pytest.mark.parametrize("late", [False, True])
def test_worst_setup_from_one_late_edge_anywhere(late):
    k = edge_index(rising=1, late=late)
    t, dq = nrz(SENT, T0, 0.0, 1.8, 100 * PS, 100 * PS, shift={k: 50 * PS})
    st, sc = strobe(len(SENT), 40 * PS)
    m = write_margin(t, dq, st, sc, VDDQ)
    assert m.setup == pytest.approx(227.5 * PS, abs=1e-15)
    assert m.setup_at == pytest.approx(T0 + (k + 0.5) * UI + 40 * PS, abs=1e-15)
    assert m.hold == pytest.approx(297.5 * PS, abs=1e-15)


@pytest.mark.parametrize("late", [False, True])
def test_worst_hold_from_one_early_edge_anywhere(late):
    k = edge_index(rising=0, late=late)
    t, dq = nrz(SENT, T0, 0.0, 1.8, 100 * PS, 100 * PS, shift={k: -50 * PS})
    st, sc = strobe(len(SENT), 40 * PS)
    m = write_margin(t, dq, st, sc, VDDQ)
    assert m.hold == pytest.approx(247.5 * PS, abs=1e-15)
    assert m.hold_at == pytest.approx(T0 + (k - 0.5) * UI + 40 * PS, abs=1e-15)
    assert m.setup == pytest.approx(277.5 * PS, abs=1e-15)


def test_no_strobe_or_no_data_edge_raises():
    t, dq = nrz(SENT, T0, 0.9, 1.8, 100 * PS, 100 * PS)
    st, sc = strobe(len(SENT), 0.0)
    flat = np.full_like(t, 1.8)
    with pytest.raises(ValueError, match="DQS"):
        write_sample(t, dq, flat, flat, VDDQ)          # undriven strobe: both legs at VDDQ
    with pytest.raises(ValueError, match="DQ"):
        write_margin(t, flat, st, sc, VDDQ)
    with pytest.raises(ValueError):
        write_sample(t, dq, st, sc, VDDQ, window=(0.0, T0))


@pytest.mark.parametrize("bad", ["nan", "short", "vddq", "empty"])
def test_garbled_input_raises(bad):
    t, dq = nrz(SENT, T0, 0.9, 1.8, 100 * PS, 100 * PS)
    st, sc = strobe(len(SENT), 0.0)
    vddq = VDDQ
    if bad == "nan":
        dq = dq.copy()
        dq[100] = np.nan
    elif bad == "short":
        sc = sc[:-1]
    elif bad == "vddq":
        vddq = 0.0
    else:
        t, dq, st, sc = [], [], [], []
    for f in (write_sample, write_margin):
        with pytest.raises(ValueError):
            f(t, dq, st, sc, vddq)
