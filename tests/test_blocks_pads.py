"""The blocks bench's pad figures on the 4-UI runs and the clock pattern."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from corner import blocks  # noqa: E402
from corner import characterise as ch  # noqa: E402
from corner.runner import UI  # noqa: E402

VOL, VOH = 0.9, 1.8


# the bit that makes the clock pattern's first measured edge
CLOCK_BIT = [k for k in range(1, len(blocks.E_BITS))
             if blocks.E_BITS[k] != blocks.E_BITS[k - 1]][blocks.E_CLOCK[0]]


def pad_wave(bits, t_rise, t_fall, late_fall=0.0, late_fall_clock=0.0, lat=1.0e-9,
             first_low=VOL, idle=1):
    """A pad that follows bits from idle with linear edges of 0-100% times
    t_rise and t_fall, 1 ns late; each fall later by late_fall, and on the
    clock pattern's measured part by late_fall_clock more. The first 4-UI low
    run sits at first_low."""
    t = np.arange(0.0, blocks.E_T0 + len(bits) * blocks.UI + 3e-9, 1e-12)
    v = np.full(t.size, VOH if idle else VOL)
    for k in range(len(bits)):
        if bits[k] == (bits[k - 1] if k else idle):
            continue
        t0 = blocks.E_T0 + k * UI + lat
        if bits[k] == 0:
            t0 += late_fall + (late_fall_clock if k >= CLOCK_BIT else 0.0)
            ramp = np.clip((t - t0) / t_fall, 0, 1)
            v = np.where(t >= t0, VOH - (VOH - VOL) * ramp, v)
        else:
            ramp = np.clip((t - t0) / t_rise, 0, 1)
            v = np.where(t >= t0, VOL + (VOH - VOL) * ramp, v)
    # lift the first low run
    run = (t > blocks.E_T0 + 2 * UI + lat + t_fall) & (t < blocks.E_T0 + 6 * UI + lat)
    return t, np.where(run, v - VOL + first_low, v)


def test_slew_of_linear_edges():
    # 0-100% in 200 ps: 20 to 80% of 0.9 V in 120 ps is 4.5 V/ns
    t, v = pad_wave(blocks.E_BITS, 200e-12, 100e-12)
    rise, fall, d4, dk = blocks.pad_figures(t, v)
    assert rise == pytest.approx(4.5, rel=0.01)
    assert fall == pytest.approx(9.0, rel=0.01)


def test_late_falls_lengthen_the_high_time():
    # falls 20 ps late: highs 20 ps longer, lows 20 ps shorter, +20 ps
    t, v = pad_wave(blocks.E_BITS, 100e-12, 100e-12, late_fall=20e-12)
    _, _, d4, dk = blocks.pad_figures(t, v)
    assert d4 == pytest.approx(20e-12, abs=1e-12)
    assert dk == pytest.approx(20e-12, abs=1e-12)


def test_clock_pattern_apart_from_the_runs():
    t, v = pad_wave(blocks.E_BITS, 100e-12, 100e-12, late_fall_clock=-15e-12)
    _, _, d4, dk = blocks.pad_figures(t, v)
    assert d4 == pytest.approx(0.0, abs=1e-12)
    assert dk == pytest.approx(-15e-12, abs=1e-12)


def test_unsettled_first_run_moves_nothing():
    # the first low run 45 mV high, as the lossy channel leaves it after start-up
    t, v = pad_wave(blocks.E_BITS, 100e-12, 100e-12, late_fall=10e-12, first_low=VOL + 0.045)
    rise, fall, d4, dk = blocks.pad_figures(t, v)
    assert rise == pytest.approx(9.0, rel=0.01)
    assert d4 == pytest.approx(10e-12, abs=1e-12)
    assert dk == pytest.approx(10e-12, abs=1e-12)


def test_complement_pad_keeps_the_sign():
    # DQS_c: falls 10 ps late lengthen the high time, and the slower rise
    # reaches mid-swing 25 ps after the fall does: -15 ps
    bits = [1 - x for x in blocks.E_BITS]
    t, v = pad_wave(bits, 150e-12, 100e-12, late_fall=10e-12)
    with pytest.raises(ValueError, match="edges"):
        blocks.pad_figures(t, v)
    rise, fall, d4, dk = blocks.pad_figures(t, v, from_idle=1)
    assert rise == pytest.approx(6.0, rel=0.01)
    assert fall == pytest.approx(9.0, rel=0.01)
    assert d4 == pytest.approx(-15e-12, abs=1e-12)
    assert dk == pytest.approx(-15e-12, abs=1e-12)


def test_swallowed_bit_fails():
    bits = list(blocks.E_BITS)
    bits[17] = bits[16]   # one clock bit not driven
    t, v = pad_wave(bits, 100e-12, 100e-12)
    with pytest.raises(ValueError, match="edges"):
        blocks.pad_figures(t, v)


def test_ringing_at_mid_swing_counts_once():
    # the long channel's package rings on some edges about the middle
    t, v = pad_wave(blocks.E_BITS, 100e-12, 100e-12)
    mid = 0.5 * (VOL + VOH)
    t_edge = blocks.E_T0 + (CLOCK_BIT + 2) * UI + 1.0e-9 + 50e-12
    ring = (t > t_edge - 15e-12) & (t < t_edge + 15e-12)
    v = np.where(ring, mid + 0.05 * np.sin((t - t_edge) / 3e-12), v)
    rise, fall, d4, dk = blocks.pad_figures(t, v)
    assert abs(dk) < 3e-12


def test_flat_pad_fails():
    t = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        blocks.pad_figures(t, np.full(t.size, 1.8))


def test_mux_copy_has_its_own_names():
    text = ch.mux_cells()
    assert ".subckt pad_drive_mux2 " in text and ".subckt pad_drive_inv " in text
    assert "tx_ser_inv" not in text and "tx_ser_mux2" not in text
    # its output stage as in the serialiser
    assert "XOP y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.8" in text


def edges_run(lat_r, lat_f, t_r, t_f):
    """The characterisation's edges deck: data 0000 1111 0 from E_T0, a pad
    that follows it lat_r / lat_f late with linear edges of t_r / t_f."""
    t = np.arange(0.0, 9e-9, 1e-12)
    t0 = ch.E_T0
    vi = np.where((t >= t0) & (t < t0 + ch.E_HALF), 0.0, 1.8)
    vi = np.where(t >= t0 + 2 * ch.E_HALF, 0.0, vi)
    v = np.full(t.size, VOH)
    for ts, up in ((t0, False), (t0 + ch.E_HALF, True), (t0 + 2 * ch.E_HALF, False)):
        start = ts + (lat_r if up else lat_f) - 0.5 * (t_r if up else t_f)
        ramp = np.clip((t - start) / (t_r if up else t_f), 0, 1)
        v = np.where(t >= start, VOL + (VOH - VOL) * (ramp if up else 1 - ramp), v)
    return t, v, vi


@pytest.mark.parametrize("lat", [0.8e-9, 1.9e-9])
def test_edge_figures_follow_the_pads_latency(lat):
    # 0-100% of 200 ps up and 100 ps down: 120 ps and 60 ps at 20-80%
    t, v, vi = edges_run(lat, lat + 30e-12, 200e-12, 100e-12)
    rise, fall, tpr, tpf = ch.edge_figures(t, v, vi, 1.8)
    assert rise == pytest.approx(120, abs=1)
    assert fall == pytest.approx(60, abs=1)
    assert tpr == pytest.approx(lat * 1e12, abs=2)
    assert tpf == pytest.approx(lat * 1e12 + 30, abs=2)


def test_edge_figures_fail_without_the_pattern():
    t = np.arange(0.0, 9e-9, 1e-12)
    with pytest.raises(ValueError):
        ch.edge_figures(t, np.where(t > 3e-9, VOL, VOH), np.zeros(t.size), 1.8)
