import numpy as np
import pytest

from meas.impedance import (divider_level, parallel, pulldown_from_level, pulldown_ohm,
                            pullup_ohm, sar_search)


def test_pullup_and_pulldown():
    assert pullup_ohm(1.8, 0.9, 22.5e-3) == pytest.approx(40.0)
    assert pullup_ohm(1.8, 1.35, 15e-3) == pytest.approx(30.0)       # not v_pad / i
    assert pulldown_ohm(0.45, 15e-3) == pytest.approx(30.0)


@pytest.mark.parametrize("args", [(1.8, 0.9, -22.5e-3), (1.8, 1.9, 1e-3), (1.8, 0.9, 0.0), (1.8, np.nan, 1e-3)])
def test_pullup_bad_raises(args):
    with pytest.raises(ValueError):
        pullup_ohm(*args)


@pytest.mark.parametrize("args", [(0.9, -1e-3), (-0.1, 1e-3), (0.9, np.nan)])
def test_pulldown_bad_raises(args):
    with pytest.raises(ValueError):
        pulldown_ohm(*args)


def test_parallel_legs():
    assert parallel(*[240.0] * 6) == pytest.approx(40.0)
    assert parallel(60.0, 30.0) == pytest.approx(20.0)
    for bad in [(), (240.0, 0.0), (240.0, -1.0)]:
        with pytest.raises(ValueError):
            parallel(*bad)


def test_divider_level_and_inverse():
    assert divider_level(40.0, 40.0, 1.8) == pytest.approx(0.9)
    assert divider_level(20.0, 60.0, 1.8) == pytest.approx(0.45)     # swapped would be 1.35
    assert pulldown_from_level(0.45, 60.0, 1.8) == pytest.approx(20.0)
    assert pulldown_from_level(divider_level(37.0, 120.0, 1.71), 120.0, 1.71) == pytest.approx(37.0)
    for f, args in [(divider_level, (0.0, 40.0, 1.8)), (divider_level, (40.0, 40.0, -1.8)),
                    (pulldown_from_level, (1.8, 40.0, 1.8)), (pulldown_from_level, (0.0, 40.0, 1.8)),
                    (pulldown_from_level, (np.nan, 40.0, 1.8))]:
        with pytest.raises(ValueError):
            f(*args)


def test_sar_every_integer_threshold_exact():
    for x in range(64):
        r = sar_search(lambda c: c > x)
        assert r.code == x and len(r.decisions) == 6


def test_sar_one_sided_error_under_one_step():
    for x in np.linspace(0.0, 63.99, 641):
        code = sar_search(lambda c: c > x).code
        assert 0 <= x - code < 1


def test_sar_trial_order_msb_first():
    r = sar_search(lambda c: c > 37)           # 37 = 0b100101
    assert r.decisions == [(32, False), (48, True), (40, True), (36, False), (38, True), (37, False)]
    assert not r.saturated


def test_sar_saturates_at_both_rails():
    lo = sar_search(lambda c: True)            # every code too strong: open ZQ pin at VDDQ
    hi = sar_search(lambda c: False)
    assert (lo.code, lo.saturated) == (0, True)
    assert (hi.code, hi.saturated) == (63, True)
    assert sar_search(lambda c: c > 1).saturated is False


def test_sar_other_width():
    assert sar_search(lambda c: c > 100, bits=7).code == 100


def test_sar_decide_errors_propagate():
    def broken(c):
        raise RuntimeError("comparator bench failed")
    with pytest.raises(RuntimeError, match="comparator"):
        sar_search(broken)
    with pytest.raises(TypeError):
        sar_search(lambda c: None)
    with pytest.raises(TypeError):
        sar_search(lambda c: 1)
    for bits in (0, 17, 6.0):
        with pytest.raises(ValueError):
            sar_search(lambda c: False, bits=bits)
