import numpy as np
import pytest

from meas.eye import bit_starts, read_eye
from meas.prbs import prbs7

PS = 1e-12
UI, T0, DT = 625 * PS, 1000 * PS, 2.5 * PS
LO, HI = 0.9, 1.8                   # read levels: DRAM pull-down against our ODT
BITS = prbs7(254)
GRID = T0 - 4 * UI + DT * np.arange(int(round((len(BITS) + 8) * UI / DT)))


def nrz(bits, tr=100 * PS, tf=100 * PS, shift=None, level=None):
    """Trapezoid NRZ: edge into bit k starts at T0 + k UI + shift[k]."""
    shift, level = shift or {}, dict(level or {})
    lv = [level.get(k, LO + (HI - LO) * b) for k, b in enumerate(bits)]
    bt, bv = [GRID[0]], [lv[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1] or lv[k] != lv[k - 1]:
            e = T0 + k * UI + shift.get(k, 0.0)
            bt += [e, e + (tr if lv[k] > lv[k - 1] else tf)]
            bv += [lv[k - 1], lv[k]]
    bt.append(GRID[-1])
    bv.append(lv[-1])
    return GRID, np.interp(GRID, bt, bv)


def find(pattern, late):
    s = "".join(map(str, BITS))
    k = s.rfind(pattern) if late else s.find(pattern, 8)
    assert k > 0
    return k + 1                     # the middle bit of a 3-bit pattern


def test_ideal_eye_height_is_swing_width_is_one_ui_at_mid():
    e = read_eye(*nrz(BITS), UI, BITS, vref=1.35, origin=T0)
    assert e.height == pytest.approx(0.9, abs=1e-9)
    assert 100 / 625 <= e.height_phase < 1.0
    assert e.width == pytest.approx(1.0, abs=1e-6)


def test_width_off_centre_vref():
    # Vref at 25% of the swing: rising edges cross at 25 ps, falling at 75 ps.
    e = read_eye(*nrz(BITS), UI, BITS, vref=LO + 0.25 * (HI - LO), origin=T0)
    assert e.width == pytest.approx((625 - 50) / 625, abs=1e-6)
    assert e.height == pytest.approx(0.9, abs=1e-9)


def test_width_unequal_edges():
    # Rise 100 ps, fall 150 ps, Vref mid: crossings at 50 and 75 ps.
    e = read_eye(*nrz(BITS, tf=150 * PS), UI, BITS, vref=1.35, origin=T0)
    assert e.width == pytest.approx((625 - 25) / 625, abs=1e-6)
    assert 0.25 < e.width_centre < 0.75


def test_isi_of_known_amplitude():
    # One post-cursor of c = 0.1 V: +c after a one, -c after a zero. Height
    # loses c on each side; mid crossings spread from 50 to 61.1 ps.
    c = 0.1
    t, v = nrz(BITS)
    v = v + c * (2 * (np.interp(t - UI, t, v) - LO) / (HI - LO) - 1)
    e = read_eye(t, v, UI, BITS, vref=1.35, origin=T0)
    assert e.height == pytest.approx(0.9 - 2 * c, abs=1e-9)
    assert e.width == pytest.approx((625 - 100 * (0.55 / 0.9 - 0.5)) / 625, abs=1e-6)


def test_swapped_polarity_is_closed():
    e = read_eye(*nrz(BITS), UI, [1 - b for b in BITS], vref=1.35, origin=T0)
    assert e.height == pytest.approx(-0.9, abs=1e-9)
    assert e.width == 0.0 and np.isnan(e.width_centre)


@pytest.mark.parametrize("off", [-0.4, 0.4])
def test_origin_off_by_less_than_half_ui(off):
    e = read_eye(*nrz(BITS), UI, BITS, vref=1.125, origin=T0 + off * UI)
    assert e.height == pytest.approx(0.9, abs=1e-9)
    assert e.width == pytest.approx((625 - 50) / 625, abs=1e-6)


def test_bit_centres_same_as_origin():
    c = T0 + (np.arange(len(BITS)) + 0.5) * UI
    a = read_eye(*nrz(BITS), UI, BITS, vref=1.125, centres=c)
    b = read_eye(*nrz(BITS), UI, BITS, vref=1.125, origin=T0)
    assert a.width == pytest.approx((625 - 50) / 625, abs=1e-6)
    assert a == pytest.approx(b, abs=1e-9)


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("pattern, level", [("010", HI - 0.15), ("101", LO + 0.15)])
def test_height_worst_bit_anywhere(late, pattern, level):
    k = find(pattern, late)
    e = read_eye(*nrz(BITS, level={k: level}), UI, BITS, vref=1.35, origin=T0)
    assert e.height == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("late", [False, True])
@pytest.mark.parametrize("pattern", ["01", "10"])
def test_width_worst_edge_anywhere(late, pattern):
    k = find(pattern + pattern[-1], late)    # edge into bit k
    e = read_eye(*nrz(BITS, shift={k: 50 * PS}), UI, BITS, vref=1.35, origin=T0)
    assert e.width == pytest.approx((625 - 50) / 625, abs=1e-6)


def test_runt_that_never_crosses_vref_closes_the_eye():
    k = find("010", late=False)
    e = read_eye(*nrz(BITS, level={k: 1.2}), UI, BITS, vref=1.35, origin=T0)
    assert e.width == 0.0                   # at Vref 1.35 V the runt decides 0
    assert e.height == pytest.approx(1.2 - 0.9, abs=1e-9)   # open below it


@pytest.mark.parametrize("case", ["nan", "short_v", "long_bits", "empty", "ones",
                                  "nonbinary", "both_grids", "no_grid", "centres_len", "ui"])
def test_garbled_input_raises(case):
    t, v = nrz(BITS)
    kw = dict(t=t, v=v, ui=UI, bits=BITS, vref=1.35, origin=T0)
    if case == "nan":
        kw["v"] = v.copy()
        kw["v"][500] = np.nan
    elif case == "short_v":
        kw["v"] = v[:-1]
    elif case == "long_bits":
        kw["bits"] = BITS + BITS[:10]
    elif case == "empty":
        kw["bits"] = []
    elif case == "ones":
        kw["bits"] = [1] * len(BITS)
    elif case == "nonbinary":
        kw["bits"] = BITS[:-1] + [2]
    elif case == "both_grids":
        kw["centres"] = T0 + (np.arange(len(BITS)) + 0.5) * UI
    elif case == "no_grid":
        kw["origin"] = None
    elif case == "centres_len":
        kw["origin"] = None
        kw["centres"] = T0 + (np.arange(len(BITS) - 1) + 0.5) * UI
    else:
        kw["ui"] = -UI
    with pytest.raises(ValueError, match=None if case != "ones" else "both"):
        read_eye(**kw)


def test_bit_starts():
    assert bit_starts(3, 2.0, origin=1.0) == pytest.approx([1.0, 3.0, 5.0])
    assert bit_starts(2, 2.0, centres=[2.0, 4.5]) == pytest.approx([1.0, 3.5])


# ---- find_origin: the receiver's bit grid from the waveform itself
from meas.eye import find_origin  # noqa: E402


def test_find_origin_known_delay():
    # launched at T0 - 3.3 UI, so the grid lies 3.3 UI later, at T0
    o = find_origin(*nrz(BITS), UI, BITS, 1.35, T0 - 3.3 * UI, 8 * UI)
    # rising and falling mid crossings lie 50 ps into the bit: the mean phase
    assert o == pytest.approx(T0 + 50 * PS, abs=5 * PS)


def test_find_origin_whole_ui_not_off_by_one():
    for d in (2.0, 5.0):
        o = find_origin(*nrz(BITS), UI, BITS, 1.35, T0 - d * UI, 8 * UI)
        assert round((o - T0) / UI) == 0


def test_find_origin_inverted_waveform_fails():
    t, v = nrz(BITS)
    with pytest.raises(ValueError, match="right decisions"):
        find_origin(t, LO + HI - v, UI, BITS, 1.35, T0 - 2 * UI, 8 * UI)


def test_find_origin_no_crossing_fails():
    t, _ = nrz(BITS)
    with pytest.raises(ValueError, match="never crosses"):
        find_origin(t, np.full_like(t, 1.8), UI, BITS, 1.35, T0, 8 * UI)


def test_find_origin_garbled_input_fails():
    t, v = nrz(BITS)
    v = v.copy()
    v[10] = np.nan
    with pytest.raises(ValueError):
        find_origin(t, v, UI, BITS, 1.35, T0, 8 * UI)


def test_width_error_known_answer_and_order():
    from meas.eye import width_error_pct
    assert width_error_pct(0.5, 0.4) == pytest.approx(25.0)
    assert width_error_pct(0.4, 0.5) == pytest.approx(20.0)     # of the transistors'
    assert width_error_pct(0.8, 0.4) == pytest.approx(100.0)    # a factor of 2
    assert width_error_pct(0.45, 0.45) == 0


def test_width_error_bad_input_fails():
    from meas.eye import width_error_pct
    for m, t in ((0.5, 0.0), (float("nan"), 0.5), (0.5, None), ("wide", 0.5), (-0.1, 0.5)):
        with pytest.raises(ValueError):
            width_error_pct(m, t)
