"""Tests of the board channels (channel/rlgc.py, channel/channels.sp), the DRAM model
(channel/dram.sp) and the channel bench helpers (channel/chsim.py).

Runs ngspice (about 10 s in all). Run from the project root:
    python3 -m pytest -q tests/test_channel.py
"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import bench  # noqa: E402
import chsim  # noqa: E402
import rlgc  # noqa: E402

CASES = ROOT / "tests" / "cases"
SUBS = ("ch_short", "ch_long_single", "ch_long")
TARGET = {"ch_short": 3.0, "ch_long_single": 9.0, "ch_long": 9.0}


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


# ---------------------------------------------------------------- generator
def test_generated_file_equals_fresh_generation():
    text = (ROOT / "channel" / "channels.sp").read_text()
    assert text == rlgc.netlist(), "channel/channels.sp is stale: run python3 channel/rlgc.py"
    assert text.startswith("* GENERATED FILE - DO NOT EDIT. Written by channel/rlgc.py")
    for sub, ports in (("ch_short", "a b vss"), ("ch_long_single", "a b vss"),
                       ("ch_long", "a b n1a n1b n2a n2b vss")):
        assert f".subckt {sub} {ports}\n" in text


def test_fits():
    f = np.logspace(np.log10(20e6), np.log10(10e9), 50)
    skin = rlgc.skin_unit(f) / np.sqrt(f / rlgc.F0)
    assert np.allclose(skin.real, 1, atol=0.03) and np.allclose(skin.imag, 1, atol=0.03)
    assert np.allclose(-rlgc.diel_unit(f).imag, rlgc.TAND * rlgc.ER, rtol=0.02)
    # 60 / 40 split of skin and dielectric dB loss at 800 MHz
    u = rlgc.BOARD.u(np.array([rlgc.F0]))[0].real
    sk = rlgc.BOARD.ks * rlgc.skin_unit(np.array([rlgc.F0]))[0].real / (2 * rlgc.Z0)
    assert abs(sk / u - 0.60) < 0.01


def test_netlist_model_close_to_continuous_line():
    fig = rlgc.figures()
    assert fig["short_dev_from_continuous_db"] < 0.5
    assert fig["long_dev_from_continuous_db"] < 0.5


# ---------------------------------------------------------------- loss by .ac
@pytest.mark.parametrize("sub", SUBS)
def test_loss_800mhz(sub, out):
    loss = bench.loss_800(sub, out)
    assert abs(loss - TARGET[sub]) < 0.3, f"{sub}: {loss:.3f} dB at 800 MHz"


# ---------------------------------------------------------------- pulse vs FFT of S21
@pytest.fixture(scope="module")
def pulses(out):
    return {sub: bench.pulse_check(sub, out) for sub in SUBS}


PASS = {"err": 0.03, "ratio": 0.03, "shift": 10e-12}


def passes(c):
    return c["err"] < PASS["err"] and abs(c["peak_ratio"] - 1) < PASS["ratio"] and abs(c["peak_shift"]) < PASS["shift"]


@pytest.mark.parametrize("sub", SUBS)
def test_pulse_matches_fft_of_s21(sub, pulses):
    c, tran, fft, _ = pulses[sub]
    assert passes(c), c
    # the delay is there: the peak is late by the channel's delay
    lo, hi = (2.0e-9, 3.5e-9) if sub == "ch_short" else (6.5e-9, 8.5e-9)
    assert lo < c["delay"] < hi, c["delay"]


@pytest.mark.parametrize("sub", SUBS)
def test_comparison_catches_factor_two_and_missing_delay(sub, pulses):
    c, (tt, vt), (tf, vf), _ = pulses[sub]
    assert not passes(chsim.compare(tt, 2 * vt, tf, vf, bench.TSTOP))
    assert not passes(chsim.compare(tt, 0.5 * vt, tf, vf, bench.TSTOP))
    # a transient with its delay missing (shifted to the pulse start)
    d = c["delay"]
    keep = tt + d <= tt[-1]
    t_fast = np.concatenate([[0.0], tt[keep][1:]])
    v_fast = np.interp(t_fast + d, tt, vt)
    t_fast = np.append(t_fast, tt[-1])
    v_fast = np.append(v_fast, 0.0)
    assert not passes(chsim.compare(t_fast, v_fast, tf, vf, bench.TSTOP))
    # swapped order still fails
    assert not passes(chsim.compare(tf, 2 * vf, tt, vt, bench.TSTOP))


# ---------------------------------------------------------------- readers and math
@pytest.mark.parametrize("name,reader", [
    ("channel_garbled_ac.txt", chsim.read_ac),
    ("channel_truncated_tran.txt", chsim.read_tran),
    ("channel_nan_tran.txt", chsim.read_tran),
    ("channel_backwards_tran.txt", chsim.read_tran),
    ("channel_empty_tran.txt", chsim.read_tran),
    ("channel_does_not_exist.txt", chsim.read_tran),
])
def test_bad_inputs_fail(name, reader):
    with pytest.raises(ValueError):
        reader(CASES / name)


def test_compare_rejects_bad_input():
    t = np.linspace(0, 30e-9, 1000)
    v = np.sin(t * 1e9)
    with pytest.raises(ValueError):
        chsim.compare(t, v, t[:10], v[:10], 30e-9)           # too short
    with pytest.raises(ValueError):
        chsim.compare(t, v[:-1], t, v, 30e-9)                # mismatched
    vn = v.copy()
    vn[5] = np.nan
    with pytest.raises(ValueError):
        chsim.compare(t, vn, t, v, 30e-9)                    # garbled
    with pytest.raises(ValueError):
        chsim.compare(t, v, t, v, 40e-9)                     # does not cover the window
    with pytest.raises(ValueError):
        chsim.compare(t, v, t, 0 * v, 30e-9)                 # zero reference


def test_pulse_from_s21_known_answers():
    df = 20e6
    f = np.arange(1, 1001) * df
    t, v = chsim.pulse_from_s21(f, np.ones(f.size, complex), 1.0, 1e-9)
    tc = 1e-9 + (chsim.UI + chsim.TR) / 2
    assert abs(np.interp(tc, t, v) - 1) < 0.02
    assert abs(np.interp(1e-9 + chsim.TR / 2, t, v) - 0.5) < 0.02       # 50% at mid-edge
    t, v = chsim.pulse_from_s21(f, 0.5 * np.exp(-2j * np.pi * f * 3e-9), 0.5, 1e-9)
    assert abs(np.interp(tc + 3e-9, t, v) - 0.5) < 0.01
    assert abs(np.interp(tc, t, v)) < 0.01
    with pytest.raises(ValueError):
        chsim.pulse_from_s21(f[::-1], np.ones(f.size, complex), 1.0, 1e-9)
    with pytest.raises(ValueError):
        chsim.pulse_from_s21(f, np.full(f.size, np.nan, complex), 1.0, 1e-9)


def trapezoid(t, t1, amp=1.0, ui=chsim.UI, tr=chsim.TR):
    return amp * np.clip(np.minimum((t - t1) / tr, (t1 + ui + tr - t) / tr), 0, 1)


def test_pd_eye_width_known_answers():
    t = np.arange(0, 20e-9, 1e-12)
    p = trapezoid(t, 2e-9)
    w, th = chsim.pd_eye_width(t, p)
    assert abs(th - 0.5) < 1e-3 and abs(w - chsim.UI) <= 3e-12
    # an aggressor pulse of 0.1: opens at 60% of each 80 ps edge, 2 x 8 ps lost
    w2, _ = chsim.pd_eye_width(t, p, (trapezoid(t, 2e-9, 0.1),))
    assert abs((w - w2) - 16e-12) <= 3e-12
    # a postcursor of 0.2 (second trapezoid one UI later): the eye shrinks
    # (threshold 0.6: opens at 60% of the rising edge, closes mid-fall: 8 ps lost)
    w3, _ = chsim.pd_eye_width(t, p + trapezoid(t, 2e-9 + chsim.UI, 0.2))
    assert abs((w - w3) - 8e-12) <= 3e-12
    with pytest.raises(ValueError):
        chsim.pd_eye_width(t, p[:-1])


def test_eye_width_known_answers():
    bits = [1] * 8 + chsim.prbs7(127)
    t = np.arange(0, (len(bits) + 30) * chsim.UI, 1e-12)
    d = 3e-9

    v = np.zeros_like(t)
    for n, b in enumerate(bits):
        if b:
            v += trapezoid(t, d + n * chsim.UI)
    v = np.clip(v, 0, 1)
    w, centre = chsim.eye_width(t, v, bits, 0.5, skip=8)
    assert abs(w - chsim.UI) <= 3e-12
    assert abs(centre - (d + (chsim.TR + chsim.UI) / 2)) <= 3e-12
    # the same stream shifted by 50 ps for the falling edges only (a high bit lasts 50 ps longer)
    v2 = np.zeros_like(t)
    for n, b in enumerate(bits):
        if b:
            v2 += np.clip(np.minimum((t - d - n * chsim.UI) / chsim.TR,
                                     (d + n * chsim.UI + chsim.UI + 50e-12 + chsim.TR - t) / chsim.TR), 0, 1)
    v2 = np.clip(v2, 0, 1)
    w2, _ = chsim.eye_width(t, v2, bits, 0.5, skip=8)
    assert abs((w - w2) - 50e-12) <= 4e-12
    with pytest.raises(ValueError):
        chsim.eye_width(t[:5], v[:5], bits, 0.5)


def test_prbs7():
    b = chsim.prbs7(254)
    assert b[:127] == b[127:] and sum(b[:127]) == 64
    assert chsim.prbs7(127, 0x35) != b[:127]
    with pytest.raises(ValueError):
        chsim.prbs7(10, 0)


# ---------------------------------------------------------------- DRAM model
DRAM_DECK = """dram model check
.include {dram}
.param dram_ohm=40
Vq vq 0 1.8
Vhi hi 0 1.8
Vlo lo 0 0
* 1: driving high into 40 ohm to ground
X1 p1 hi hi lo vq 0 dram_dq ohm={{dram_ohm}}
R1 p1 0 40
* 2: driving low against 40 ohm to VDDQ, 44 ohm
X2 p2 lo hi lo vq 0 dram_dq ohm=44
R2 p2 vq 40
* 3: Rtt only, 40 ohm to ground
X3 p3 hi lo hi vq 0 dram_dq ohm={{dram_ohm}}
R3 p3 0 40
* 4: high impedance, 1 kohm to ground from 0.9 V
X4 p4 hi lo lo vq 0 dram_dq ohm={{dram_ohm}}
Vm m 0 0.9
R4 m p4 1k
* 5: an 80 ps edge into a 40 ohm line terminated to VDDQ (driver low = 0.9 V at the pad)
Vd d 0 PWL(0 1.8 1n 1.8 1.08n 0 3n 0)
X5 p5 d hi lo vq 0 dram_dq ohm={{dram_ohm}}
T5 p5 0 e5 0 z0=40 td=1n
R5 e5 vq 40
.control
set num_threads=1
op
print v(p1) v(p2) v(p3) v(p4)
tran 1p 5n
meas tran t20 when v(p5)=1.62 fall=1
meas tran t80 when v(p5)=1.08 fall=1
meas tran vend find v(p5) at=4.5n
.endc
.end
"""


@pytest.fixture(scope="module")
def dram(out):
    log, _ = chsim.run_deck(DRAM_DECK.format(dram=chsim.DRAM), out / "dram")
    vals = {}
    for line in log.splitlines():
        s = line.replace("=", " ").split()
        if len(s) >= 2 and s[0] in ("v(p1)", "v(p2)", "v(p3)", "v(p4)", "t20", "t80", "vend"):
            vals[s[0]] = float(s[1])
    missing = {"v(p1)", "v(p2)", "v(p3)", "v(p4)", "t20", "t80", "vend"} - set(vals)
    assert not missing, f"DRAM check: {missing} not in the log"
    return vals


def test_dram_levels(dram):
    assert abs(dram["v(p1)"] - 0.9) < 0.005          # 40 ohm pull-up into 40 ohm
    assert abs(dram["v(p2)"] - 1.8 * 44 / 84) < 0.005  # 44 ohm pull-down against 40 ohm
    assert abs(dram["v(p3)"] - 0.9) < 0.005          # Rtt 40 ohm
    assert abs(dram["v(p4)"] - 0.9) < 0.001          # high impedance: no current


def test_dram_edge(dram):
    tf = dram["t80"] - dram["t20"]          # 20-80% of the 1.8 -> 0.9 V step at the pad
    assert 40e-12 < tf < 70e-12, tf
    assert abs(dram["vend"] - 0.9) < 0.01
