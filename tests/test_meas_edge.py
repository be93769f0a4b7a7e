import numpy as np
import pytest

from meas.edge import (cap_from_charge, delay, duty_distortion, duty_from_edges, edge_times,
                       mean_level,
                       pulse_response, slew_vns)


def ramp_wave(t_edges, levels, tr, t_end, dt=1e-12):
    """A piecewise-linear wave: at each time in t_edges a linear edge of tr to
    the next level."""
    t = np.arange(0.0, t_end, dt)
    v = np.full_like(t, levels[0])
    for te, lo, hi in zip(t_edges, levels[:-1], levels[1:]):
        m = t >= te
        v[m] = np.clip(lo + (hi - lo) * (t[m] - te) / tr, min(lo, hi), max(lo, hi))
    return t, v


def test_slew_known_answer_rise_and_fall():
    # 0.9 V swing: rise in 150 ps, fall in 100 ps (0 to 100%)
    t, v = ramp_wave([1e-9], [0.9, 1.8], 150e-12, 5e-9)
    t2, v2 = ramp_wave([1e-9], [1.8, 0.9], 100e-12, 5e-9)
    assert slew_vns(t, v, 0.9, 1.8, "rise", 0.5e-9) == pytest.approx(6.0, rel=1e-3)
    assert slew_vns(t2, v2, 0.9, 1.8, "fall", 0.5e-9) == pytest.approx(9.0, rel=1e-3)


def test_edge_times_order_and_missing():
    t, v = ramp_wave([1e-9], [1.8, 0.9], 100e-12, 3e-9)
    t20, t80 = edge_times(t, v, 0.9, 1.8, "fall", 0.0)
    assert t20 == pytest.approx(1e-9 + 20e-12, abs=1e-13)     # 80% of the swing first
    assert t80 == pytest.approx(1e-9 + 80e-12, abs=1e-13)
    with pytest.raises(ValueError):
        edge_times(t, v, 0.9, 1.8, "rise", 0.0)               # no rising edge
    with pytest.raises(ValueError):
        edge_times(t, v, 1.8, 0.9, "fall", 0.0)               # levels swapped
    with pytest.raises(ValueError):
        edge_times(t, v, 0.9, 1.8, "up", 0.0)


def test_delay_sign_and_edge():
    t, vin = ramp_wave([1e-9], [0.0, 1.8], 50e-12, 3e-9)
    _, vout = ramp_wave([1.2e-9], [1.8, 0.9], 50e-12, 3e-9)
    assert delay(t, vin, 0.9, vout, 1.35, "rise", "fall", 0.0) == pytest.approx(200e-12, abs=1e-12)
    with pytest.raises(ValueError):
        delay(t, vin, 0.9, vout, 1.35, "rise", "rise", 0.0)


def test_duty_distortion_known_and_sign():
    # high 1300 ps, low 1200 ps: +50 ps; swapped: -50 ps
    period_edges = [0.5e-9, 1.8e-9, 3.0e-9, 4.3e-9, 5.5e-9]
    t, v = ramp_wave(period_edges, [0, 1, 0, 1, 0, 1], 10e-12, 7e-9)
    assert duty_distortion(t, v, 0.5, (0.0, 7e-9)) == pytest.approx(50e-12, abs=1e-12)
    assert duty_distortion(t, 1 - v, 0.5, (0.0, 7e-9)) == pytest.approx(-50e-12, abs=1e-12)
    with pytest.raises(ValueError):
        duty_distortion(t, v, 0.5, (0.0, 1.0e-9))            # one crossing only


def test_pulse_response_and_mean_level():
    t, v = ramp_wave([1e-9, 1.625e-9], [0.9, 1.5, 0.9], 10e-12, 4e-9)
    tr, vr = pulse_response(t, v, 1e-9, 0.9, 1e-9, 5e-12)
    assert tr[0] == 0 and len(tr) == 200
    assert vr.max() == pytest.approx(0.6, abs=1e-6)
    assert mean_level(t, v, 0.1e-9, 0.9e-9) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        pulse_response(t, v, 3.5e-9, 0.9, 1e-9, 5e-12)       # runs past the wave
    with pytest.raises(ValueError):
        mean_level(t, v, 3e-9, 5e-9)


def test_cap_from_charge_known_answer_with_resistor():
    # 1 pF in parallel with 40 ohm to 1.8 V, staircase 0.9 -> 1.0 -> 1.1 V
    dt = 0.1e-12
    t = np.arange(0.0, 3e-9, dt)
    v = np.interp(t, [0, 0.5e-9, 0.6e-9, 1.5e-9, 1.6e-9], [0.9, 0.9, 1.0, 1.0, 1.1])
    c_of_v = 1e-12 * (1 + 0.5 * (v > 1.0))                   # 1 pF then 1.5 pF
    i = c_of_v * np.gradient(v, t) - (1.8 - v) / 40.0
    v_dc = np.linspace(0.8, 1.2, 41)
    i_dc = -(1.8 - v_dc) / 40.0
    cs = cap_from_charge(t, v, i, [(0.45e-9, 1.4e-9), (1.45e-9, 2.5e-9)], v_dc, i_dc)
    assert cs[0][1] == pytest.approx(1e-12, rel=0.02)
    assert cs[1][1] == pytest.approx(1.5e-12, rel=0.02)
    # the run's own settled currents as the resistive reference
    own = cap_from_charge(t, v, i, [(0.45e-9, 1.4e-9), (1.45e-9, 2.5e-9)])
    assert own[0][1] == pytest.approx(1e-12, rel=0.02)
    assert own[1][1] == pytest.approx(1.5e-12, rel=0.02)
    # without taking off the resistive current the answer is far off
    bad = cap_from_charge(t, v, i, [(0.45e-9, 1.4e-9)], v_dc, np.zeros_like(v_dc))
    assert abs(bad[0][1] - 1e-12) > 0.5e-12


def test_cap_from_charge_bad_input():
    t = np.linspace(0, 1e-9, 101)
    v = np.full_like(t, 0.9)
    with pytest.raises(ValueError):
        cap_from_charge(t, v, v, [(0.1e-9, 0.9e-9)], [0.8, 1.0], [0, 0])     # no step
    with pytest.raises(ValueError):
        cap_from_charge(t, v, v, [(0.1e-9, 2e-9)], [0.8, 1.0], [0, 0])       # outside
    with pytest.raises(ValueError):
        cap_from_charge(t, v, v, [(0.1e-9, 0.9e-9)], [1.0, 0.8], [0, 0])     # not ascending


def test_duty_from_edges_known_and_sign():
    # highs of 700 ps and lows of 550 ps: +75 ps; swapped: -75 ps
    t = np.cumsum([0.0, 700e-12, 550e-12, 700e-12, 550e-12])
    assert duty_from_edges(t, [True, False, True, False, True]) == pytest.approx(75e-12)
    assert duty_from_edges(t, [False, True, False, True, False]) == pytest.approx(-75e-12)


@pytest.mark.parametrize("times, rising", [
    ([0.0, 1.0], [True, False]),                  # no whole high and low
    ([0.0, 1.0, 2.0], [True, True, False]),       # kinds do not alternate
    ([0.0, 2.0, 1.0], [True, False, True]),       # times do not ascend
    ([0.0, 1.0, 2.0], [True, False]),             # a kind missing
])
def test_duty_from_edges_bad_input(times, rising):
    with pytest.raises(ValueError):
        duty_from_edges(times, rising)
