import pathlib

import numpy as np
import pytest

from meas.energy import average_pj_per_bit, energy_pj_per_bit
from meas.wave import read_wrdata

T = np.linspace(0, 10e-9, 101)
LOAD = np.full_like(T, -1e-3)          # ngspice i(vsrc) of a source feeding 1 mA


def test_dc_load_known_answer():
    # 1.8 V x 1 mA x 10 ns / 16 bits = 1.125 pJ/bit
    assert energy_pj_per_bit(T, [(1.8, LOAD)], 16) == pytest.approx(1.125, rel=1e-12)
    assert energy_pj_per_bit(T, [(np.full_like(T, 1.8), LOAD)], 16) == pytest.approx(1.125, rel=1e-12)


def test_supplies_add():
    e = energy_pj_per_bit(T, [(1.8, LOAD), (1.2, 2 * LOAD)], 16)
    assert e == pytest.approx(1.125 * (1 + 2 * 1.2 / 1.8), rel=1e-12)


def test_swapped_current_sign_raises():
    with pytest.raises(ValueError, match="sign"):
        energy_pj_per_bit(T, [(1.8, -LOAD)], 16)
    with pytest.raises(ValueError, match="sign"):       # one of two supplies swapped
        energy_pj_per_bit(T, [(1.8, 2 * LOAD), (1.8, -LOAD)], 16)


def test_window_with_a_current_pulse():
    # -2 mA from 4.1 to 5 ns, 0.1 ns ramps, on 1.8 V: 1.0 ns x 3.6 mW = 3.6 pJ.
    t = np.array([0, 4.0, 4.1, 5.0, 5.1, 10.0]) * 1e-9
    i = np.array([0, 0, -2, -2, 0, 0]) * 1e-3
    assert energy_pj_per_bit(t, [(1.8, i)], 1) == pytest.approx(3.6, rel=1e-12)
    # from 4.5 ns: 0.5 ns flat + half of the falling ramp = 0.55 ns x 3.6 mW, over 2 bits
    assert energy_pj_per_bit(t, [(1.8, i)], 2, window=(4.5e-9, 10e-9)) == pytest.approx(
        0.55 * 3.6 / 2, rel=1e-12)
    # from mid-ramp, 4.05 ns: 0.05 ns at 1.5 mA average + 0.95 ns equivalent at 2 mA
    assert energy_pj_per_bit(t, [(1.8, i)], 1, window=(4.05e-9, 10e-9)) == pytest.approx(
        1.8 * (0.05 * 1.5 + 0.95 * 2), rel=1e-12)


def test_ngspice_source_current():
    w = read_wrdata(pathlib.Path(__file__).parent / "cases" / "meas_wrdata_rc.txt")
    # 1.8 V source with a 1.8 kohm load: 1.8 mW for 2 ns = 3.6 pJ, over 4 bits.
    assert energy_pj_per_bit(w["time"], [(1.8, w["i(vs)"])], 4) == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("args", [
    (T, [], 16),
    (T, [(1.8, LOAD)], 0),
    (T, [(1.8, LOAD)], 16.0),
    (T, [(1.8, LOAD[:-1])], 16),
    (T, [(1.8, np.where(T > 5e-9, np.nan, LOAD))], 16),
    (T, [(np.nan, LOAD)], 16),
    ([], [(1.8, [])], 16),
    (T, [(1.8, np.zeros_like(T))], 16),
])
def test_bad_input_raises(args):
    with pytest.raises(ValueError):
        energy_pj_per_bit(*args)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9), (np.nan, 1e-9)])
def test_window_outside_raises(window):
    with pytest.raises(ValueError):
        energy_pj_per_bit(T, [(1.8, LOAD)], 16, window=window)


def test_average_is_weighted_by_bits():
    assert average_pj_per_bit([(10.0, 100), (20.0, 300)]) == pytest.approx(17.5)
    assert average_pj_per_bit([(20.0, 300), (10.0, 100)]) == pytest.approx(17.5)
    assert average_pj_per_bit([(12.0, 127)]) == 12.0


@pytest.mark.parametrize("runs", [[], [(10.0, 0)], [(np.nan, 10)], [(-1.0, 10)], [(1.0, 2.5)]])
def test_average_bad_input_raises(runs):
    with pytest.raises(ValueError):
        average_pj_per_bit(runs)
