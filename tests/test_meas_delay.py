import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import delay as md
ROOT = pathlib.Path(__file__).resolve().parent.parent


def ramp_pulse(t0, tr, width, vdd=1.8, dt=1e-12, tstop=3e-9):
    """A trapezoid: rises at t0 over tr, high for width, falls over tr."""
    t = np.arange(0, tstop, dt)
    v = np.interp(t, [0, t0, t0 + tr, t0 + tr + width, t0 + 2 * tr + width, tstop],
                  [0, 0, vdd, vdd, 0, 0])
    return t, v


def test_known_delay_between_two_edges():
    t, a = ramp_pulse(100e-12, 50e-12, 500e-12)
    _, b = ramp_pulse(430e-12, 50e-12, 500e-12)
    d = md.nth_edge(t, b, 0.9, "rise") - md.nth_edge(t, a, 0.9, "rise")
    assert d == pytest.approx(330e-12, abs=0.1e-12)
    # the falling edge is not taken for the rising one
    assert md.nth_edge(t, b, 0.9, "fall") == pytest.approx(430e-12 + 50e-12 + 500e-12 + 25e-12,
                                                          abs=0.1e-12)


def test_nth_edge_counts_and_after():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t / 1e-9)
    assert md.nth_edge(t, v, 0.9, "rise", 2) == pytest.approx(1e-9, abs=2e-12)
    assert md.nth_edge(t, v, 0.9, "rise", 1, after=1.5e-9) == pytest.approx(2e-9, abs=2e-12)
    with pytest.raises(ValueError):
        md.nth_edge(t, v, 0.9, "rise", 9)
    with pytest.raises(ValueError):
        md.nth_edge(t, v, 0.9, "rise", 0)


def test_edge_20_80_of_a_ramp():
    t, v = ramp_pulse(100e-12, 100e-12, 500e-12)
    assert md.edge_20_80(t, v, 0.0, 1.8, "rise") == pytest.approx(60e-12, abs=0.1e-12)
    t, v = ramp_pulse(100e-12, 100e-12, 500e-12)
    v = np.interp(t, [0, 100e-12, 130e-12, 730e-12, 930e-12, 3e-9], [0, 0, 1.8, 1.8, 0, 0])
    # a fast rise and a slow fall are told apart
    assert md.edge_20_80(t, v, 0.0, 1.8, "rise") == pytest.approx(18e-12, abs=0.1e-12)
    assert md.edge_20_80(t, v, 0.0, 1.8, "fall") == pytest.approx(120e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        md.edge_20_80(t, v, 1.8, 0.0, "rise")


def test_charge_load_of_an_rc():
    # 10 ohm into 150 fF, driven by a 50 ps ramp: the whole charge over the swing
    dt = 0.05e-12
    t = np.arange(0, 400e-12, dt)
    vd = np.clip((t - 20e-12) / 50e-12, 0, 1) * 1.8
    vl = np.zeros_like(t)
    for k in range(1, t.size):
        vl[k] = vl[k - 1] + dt * (vd[k - 1] - vl[k - 1]) / (10 * 150e-15)
    c = md.charge_load(t, vd, vl, 10.0, 0.0, 399e-12, vl[t <= 399e-12][-1] - vl[0])
    assert c == pytest.approx(150e-15, rel=0.01)
    with pytest.raises(ValueError):
        md.charge_load(t, vd, vl, 10.0, 0.0, 1e-9, 1.8)


def sweep_delays(cell, unit, ins=500e-12):
    k = np.arange(128)
    return ins + (k >> 3) * cell + (k & 7) * unit


def test_sweep_of_an_ideal_line():
    f = md.sweep(sweep_delays(60e-12, 7e-12))
    assert f["range"] == pytest.approx(15 * 60e-12 + 7 * 7e-12)
    assert f["step"] == pytest.approx(11e-12)          # the tap boundary: 60 - 49
    assert f["step_min"] == pytest.approx(7e-12)
    assert f["nonmonotonic"] == 0
    assert f["cell"] == pytest.approx(60e-12)
    assert f["unit"] == pytest.approx(7e-12)
    assert f["boundary_min"] == pytest.approx(11e-12)


def test_sweep_backward_boundaries_count():
    # 8 units exceed a cell: every boundary steps back
    f = md.sweep(sweep_delays(50e-12, 8e-12))
    assert f["nonmonotonic"] == 15
    assert f["boundary_min"] == pytest.approx(-6e-12)
    assert f["step_min"] == pytest.approx(-6e-12)
    assert f["step"] == pytest.approx(8e-12)


@pytest.mark.parametrize("at", [5, 100])
def test_sweep_finds_one_large_step_in_both_orders(at):
    d = sweep_delays(60e-12, 7e-12)
    d[at:] += 9e-12                                   # one step of 16 ps
    d2 = d.copy()
    d2[at - 1] -= 3e-12                               # the step before 4 ps, this one 19
    f = md.sweep(d)
    assert f["step"] == pytest.approx(16e-12) and f["step_code"] == at
    f2 = md.sweep(d2)
    assert f2["step"] == pytest.approx(19e-12) and f2["step_code"] == at
    # unequal steps in the other order: the larger first
    d3 = sweep_delays(60e-12, 7e-12)
    d3[at:] += 9e-12
    d3[at + 2:] += 4e-12
    assert md.sweep(d3)["step"] == pytest.approx(16e-12)
    d4 = sweep_delays(60e-12, 7e-12)
    d4[at:] += 4e-12
    d4[at + 2:] += 9e-12
    assert md.sweep(d4)["step"] == pytest.approx(16e-12)
    assert md.sweep(d4)["step_code"] == at + 2


@pytest.mark.parametrize("lo, hi", [(3, 12), (12, 3)])
def test_sweep_lists_each_boundary_in_order(lo, hi):
    # taps 3 and 12 shifted: the boundaries into them and out of them move
    d = sweep_delays(60e-12, 7e-12)
    d[8 * lo:] += 2e-12                                # boundary lo: 13 ps, not 11
    d[8 * hi:] -= 5e-12                                # boundary hi: 6 ps
    f = md.sweep(d)
    assert len(f["boundaries"]) == 15
    want = [11e-12] * 15
    want[lo - 1], want[hi - 1] = 13e-12, 6e-12
    assert f["boundaries"] == pytest.approx(want)
    assert f["boundary_min"] == pytest.approx(6e-12)
    assert f["boundary_max"] == pytest.approx(13e-12)


def test_sweep_refuses_missing_codes():
    d = sweep_delays(60e-12, 7e-12)
    with pytest.raises(ValueError):
        md.sweep(d[:127])
    d[40] = np.nan
    with pytest.raises(ValueError):
        md.sweep(d)
    with pytest.raises(ValueError):
        md.sweep([])


def test_garbled_waveforms_fail():
    t, v = ramp_pulse(100e-12, 50e-12, 500e-12)
    bad = v.copy()
    bad[200] = np.nan
    with pytest.raises(ValueError):
        md.nth_edge(t, bad, 0.9, "rise")
    with pytest.raises(ValueError):
        md.nth_edge(t[::-1], v, 0.9, "rise")           # time running backwards
    with pytest.raises(ValueError):
        md.nth_edge(t[:-1], v, 0.9, "rise")            # unequal lengths
    with pytest.raises(ValueError):
        md.edge_20_80(t, np.zeros_like(v), 0.0, 1.8, "rise")   # no edge at all


@pytest.mark.parametrize("bench", ["delay_sweep.py", "line_sweep.py"])
def test_bench_fails_without_its_environment(bench):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "benches" / bench)], env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "SIGNOFF_" in r.stderr


def running_strobe(delays, cycles, period=1.25e-9, first=3, t0=20e-12, tr=40e-12, dt=1e-12):
    """A running strobe whose output follows each input rise by the delay of
    the code held then: code c for cycles[c] strobe cycles, code 0 also
    for the `first` cycles before. Returns t, input, output and the launch of
    each code's last cycle."""
    per_cycle = [delays[0]] * first
    for d, n in zip(delays, cycles):
        per_cycle += [d] * n
    launches = t0 + period * np.arange(len(per_cycle))
    t = np.arange(0, launches[-1] + max(delays) + period, dt)

    def pulses(starts):
        v = np.zeros_like(t)
        for a in starts:
            v = np.maximum(v, np.interp(t, [a, a + tr, a + period / 2, a + period / 2 + tr], [0, 1.8, 1.8, 0],
                                        left=0, right=0))
        return v

    vin = pulses(launches)
    vout = pulses(launches + np.array(per_cycle))
    last = launches[first - 1 + np.cumsum(cycles)]
    return t, vin, vout, last


@pytest.mark.parametrize("delays", [[900, 911, 905, 960, 1003], [1600, 1608, 1613, 1700, 1650]])
def test_running_sweep_reads_each_code(delays):
    # a step back at code 2 (or 4), delays under and over one strobe period
    want = np.array(delays) * 1e-12
    cycles = [1, 1, 2, 1, 2]
    t, vin, vout, last = running_strobe(want, cycles)
    expect = last + want.mean()
    lo, hi = md.sweep_spans(expect, 1.25e-9, 200e-12)
    t_in = np.array([md.nth_edge(t, vin, 0.9, "rise", 1, after=a - 1e-12) for a in last])
    got = md.windowed_delays(t, vout, 0.9, t_in, lo, hi)
    assert got == pytest.approx(want, abs=0.05e-12)
    # a code held two cycles: its span starts after its first cycle's edge
    assert lo[2] == pytest.approx(expect[2] - 1.25e-9 + 200e-12)
    assert lo[1] == pytest.approx(hi[0])


def test_running_sweep_refuses_a_glitch_or_a_missed_edge():
    want = np.array([900, 910, 920, 930]) * 1e-12
    t, vin, vout, last = running_strobe(want, [1, 1, 1, 1])
    lo, hi = md.sweep_spans(last + 915e-12, 1.25e-9, 200e-12)
    t_in = last + 20e-12
    # a runt pulse while the output is low, inside span 2
    g = vout.copy()
    m = (t > lo[2] + 500e-12) & (t < lo[2] + 530e-12)
    g[m] = 1.8
    with pytest.raises(ValueError, match="span 2"):
        md.windowed_delays(t, g, 0.9, t_in, lo, hi)
    # a delay past its estimate by more than `after`: its span holds no edge
    t2, _, late, _ = running_strobe(np.array([900, 910, 1200, 930]) * 1e-12, [1, 1, 1, 1])
    with pytest.raises(ValueError, match="span 2"):
        md.windowed_delays(t2, late, 0.9, t_in, lo, hi)


def test_sweep_spans_refuse_bad_inputs():
    with pytest.raises(ValueError):
        md.sweep_spans([1e-9, np.nan], 1.25e-9, 200e-12)
    with pytest.raises(ValueError):
        md.sweep_spans([1e-9, 2.25e-9], 1.25e-9, 0.0)
    with pytest.raises(ValueError):
        md.sweep_spans([1e-9, 2.25e-9], 1.25e-9, 1.3e-9)
    with pytest.raises(ValueError):
        md.sweep_spans([1e-9, 1.05e-9], 1.25e-9, 200e-12)      # two codes' edges 50 ps apart
    with pytest.raises(ValueError):
        md.windowed_delays([0, 1], [0, 1], 0.5, [0.1], [0.0, 0.5], [0.5, 1.0])


def test_settled_reads_the_worst_net_in_both_orders():
    t = np.linspace(0, 1e-9, 1001)
    # an RC settling from 0 to 1.8 V with a 100 ps time constant, and a net at 0
    rc = 1.8 * (1 - np.exp(-t / 100e-12))
    flat = np.full_like(t, 0.002)
    at = 300e-12
    want = 1.8 * np.exp(-3)
    # the worst net is found whichever comes first
    for levels in ({"a": 1.8, "b": 0.0}, {"b": 0.0, "a": 1.8}):
        assert md.settled(t, {"a": rc, "b": flat}, levels, at) == pytest.approx(want, rel=1e-3)
    # a later time reads a smaller error (not the first or last point)
    assert md.settled(t, {"a": rc}, {"a": 1.8}, 600e-12) == pytest.approx(1.8 * np.exp(-6), rel=1e-3)
    # the net that reads high is caught whichever level it is checked against
    assert md.settled(t, {"a": flat}, {"a": 0.0}, at) == pytest.approx(0.002, rel=1e-6)
    assert md.settled(t, {"a": rc}, {"a": 0.0}, at) == pytest.approx(1.8 - want, rel=1e-3)


def test_settled_refuses_bad_inputs():
    t = np.linspace(0, 1e-9, 11)
    v = np.zeros_like(t)
    with pytest.raises(ValueError):
        md.settled(t, {"a": v}, {"b": 0.0}, 0.5e-9)
    with pytest.raises(ValueError):
        md.settled(t, {"a": v}, {"a": 0.0}, 2e-9)
    with pytest.raises(ValueError):
        md.settled(t, {"a": v[:5]}, {"a": 0.0}, 0.5e-9)
    with pytest.raises(ValueError):
        md.settled(t, {"a": np.full_like(t, np.nan)}, {"a": 0.0}, 0.5e-9)
    with pytest.raises(ValueError):
        md.settled(t, {"a": v}, {}, 0.5e-9)


def test_code_levels_follow_each_bit():
    sys.path.insert(0, str(ROOT / "benches"))
    from delay_sweep import code_levels
    lv = code_levels(5, 1.8)                      # bits 0 and 2 set
    assert len(lv) == 14
    assert lv["xdly.c0"] == 1.8 and lv["xdly.c0b"] == 0.0
    assert lv["xdly.c1"] == 0.0 and lv["xdly.c1b"] == 1.8
    assert lv["xdly.c2"] == 1.8 and lv["xdly.c2b"] == 0.0
    assert lv["xdly.c6"] == 0.0 and lv["xdly.c6b"] == 1.8
    top = code_levels(127, 1.71)
    assert all(top[f"xdly.c{k}"] == 1.71 and top[f"xdly.c{k}b"] == 0.0 for k in range(7))
    assert code_levels(64, 1.8)["xdly.c6"] == 1.8 and code_levels(63, 1.8)["xdly.c6"] == 0.0
