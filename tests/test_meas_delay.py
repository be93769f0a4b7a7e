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
