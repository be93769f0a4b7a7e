#!/usr/bin/env python3
"""Channel benches in ngspice (bench side): loss at 800 MHz, S21 over a dense grid,
pulse response by transient against the FFT of S21, PRBS7 eye widths with and
without the two neighbours, simulation cost, and doc/channel_loss.png.

    python3 channel/bench.py [--out build/channel] [--no-plot] [--quick]

Prints `name = number` lines. Every figure is simulated in this run.
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import chsim  # noqa: E402

ROOT = chsim.ROOT
VDDQ = 1.8
PORTS = {"ch_short": "a b 0", "ch_long_single": "a b 0", "ch_long": "a b n1a n1b n2a n2b 0"}
NEIGH = "Rn1a n1a 0 40\nRn1b n1b 0 40\nRn2a n2a 0 40\nRn2b n2b 0 40\n"

DF = 20e6          # S21 grid for the FFT: df, 2 df, .. 20 GHz (window 50 ns)
NF = 1000
T1 = 1e-9          # pulse start
TSTOP = 30e-9


def head(title):
    return f"{title}\n.include {chsim.CHANNELS}\n"


def load(sub):
    return NEIGH if sub == "ch_long" else ""


def ac_deck(sub, kind="dense"):
    sweep = f"ac lin {NF} {DF:g} {NF * DF:g}" if kind == "dense" else "ac lin 1 800e6 800e6"
    return (head(f"{sub} S21") + "V1 s 0 dc 1 ac 1\nR1 s a 40\n"
            f"X1 {PORTS[sub]} {sub}\nRb b 0 40\n" + load(sub) +
            ".control\nset num_threads=1\nop\nprint v(b)\n"
            f"{sweep}\nlet hr = real(v(b))\nlet hi = imag(v(b))\nwrdata ac.txt hr hi\n.endc\n.end\n")


def tran_deck(sub):
    pwl = f"0 0 {T1:g} 0 {T1 + chsim.TR:g} 1 {T1 + chsim.UI:g} 1 {T1 + chsim.UI + chsim.TR:g} 0"
    return (head(f"{sub} pulse") + f"V1 s 0 PWL({pwl})\nR1 s a 40\n"
            f"X1 {PORTS[sub]} {sub}\nRb b 0 40\n" + load(sub) +
            f".control\nset num_threads=1\ntran 2p {TSTOP:g}\nwrdata tran.txt v(b)\n.endc\n.end\n")


def s21_dense(sub, out):
    d = pathlib.Path(out) / f"{sub}_ac"
    log, _ = chsim.run_deck(ac_deck(sub), d)
    import re
    m = re.search(r"^v\(b\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        raise ValueError(f"{sub}: no DC value of v(b) in the log")
    f, h = chsim.read_ac(d / "ac.txt")
    return f, h, float(m.group(1))


def loss_800(sub, out):
    d = pathlib.Path(out) / f"{sub}_ac800"
    chsim.run_deck(ac_deck(sub, "800"), d)
    a = chsim.read_columns(d / "ac.txt", 4, min_rows=1)
    if a.shape[0] != 1 or not np.isclose(a[0, 0], 800e6):
        raise ValueError("800 MHz point missing")
    return float(-20 * np.log10(2 * abs(a[0, 1] + 1j * a[0, 3])))


def pulse_tran(sub, out):
    d = pathlib.Path(out) / f"{sub}_tran"
    _, cpu = chsim.run_deck(tran_deck(sub), d)
    t, v = chsim.read_tran(d / "tran.txt")
    return t, v, cpu


def pulse_check(sub, out):
    """Transient pulse response vs FFT of S21; returns figures and both waveforms."""
    f, h, h0 = s21_dense(sub, out)
    tf, vf = chsim.pulse_from_s21(f, h, h0, T1)
    tt, vt, cpu = pulse_tran(sub, out)
    c = chsim.compare(tt, vt, tf, vf, TSTOP)
    c["delay"] = chsim.peak_delay(tf, vf) - (T1 + (chsim.UI + chsim.TR) / 2)
    c["peak"] = float(vf.max())
    c["cpu"] = cpu
    return c, (tt, vt), (tf, vf), (f, h)


# ---------------------------------------------------------------- PRBS eye on the long channel
PRE = [1] * 24 + [0] * 24      # settles both levels: the threshold is their midpoint


def eye_deck(direction, aggressors, nrep=2, seed=1):
    """PRBS7 (nrep periods, after a 24-bit high and a 24-bit low preamble) on ch_long
    with 200 fF at both ends: read = 40 ohm source (0 or VDDQ) at b and 40 ohm to VDDQ
    at a (receiver a); write = the same from a to b. Neighbours driven in the victim's
    direction with independent pseudo-random bits (numpy seed), or held high."""
    src, rx = ("b", "a") if direction == "read" else ("a", "b")
    victim = PRE + chsim.prbs7(127 * nrep)
    rng = np.random.default_rng(seed)
    lines = [head(f"eye {direction}")]
    for k, pfx in enumerate(("", "n1", "n2")):
        s_node, r_node = pfx + src, pfx + rx
        if k == 0:
            bits = victim
        elif aggressors:
            bits = PRE + [int(x) for x in rng.integers(0, 2, len(victim) - len(PRE))]
        else:
            bits = None
        if bits is None:
            lines.append(f"V{k} s{k} 0 {VDDQ}")
        else:
            lines.append(f"V{k} s{k} 0 PWL({chsim.pwl_bits(bits, 0, VDDQ)})")
        lines.append(f"Rs{k} s{k} {s_node} 40\nCs{k} {s_node} 0 200f")
        lines.append(f"Rt{k} {r_node} vq 40\nCt{k} {r_node} 0 200f")
    lines.append(f"Vq vq 0 {VDDQ}")
    lines.append("X1 a b n1a n1b n2a n2b 0 ch_long")
    tstop = len(victim) * chsim.UI + 10e-9
    lines.append(f".control\nset num_threads=1\ntran 5p {tstop:g}\nwrdata eye.txt v({rx})\n.endc\n.end\n")
    return "\n".join(lines), victim


def settled_levels(t, v, delay):
    """High and low at the end of the 24-bit preamble runs (the channel delay added)."""
    ui = chsim.UI
    hi = float(np.interp(delay + 23.5 * ui, t, v))
    lo = float(np.interp(delay + 47.5 * ui, t, v))
    return hi, lo


def eye(direction, aggressors, out, th=None, delay=None, nrep=2):
    """Returns eye width (s) at th (the midpoint of the settled levels when th is None),
    th, CPU seconds, delay of the eye centre, waveform."""
    d = pathlib.Path(out) / f"eye_{direction}_{'agg' if aggressors else 'quiet'}"
    text, bits = eye_deck(direction, aggressors, nrep)
    _, cpu = chsim.run_deck(text, d)
    t, v = chsim.read_tran(d / "eye.txt")
    if th is None:
        hi, lo = settled_levels(t, v, delay)
        th = 0.5 * (hi + lo)
    w, centre = chsim.eye_width(t, v, bits, th, skip=len(PRE) + 8)
    return w, th, cpu, centre, (t, v)


def pulse_read(which, out, tstop=40e-9):
    """Read-direction pulse response at a (200 fF and 40 ohm to VDDQ) of a one-UI pulse
    from a 40 ohm source with 200 fF at b, on the victim (which = 0) or on neighbour 1
    or 2; all other sources held low. Returns t (1 ps grid from the pulse start), response."""
    lines = [head(f"pulse read {which}")]
    pwl = f"0 0 {T1:g} 0 {T1 + chsim.TR:g} {VDDQ} {T1 + chsim.UI:g} {VDDQ} {T1 + chsim.UI + chsim.TR:g} 0"
    for k, pfx in enumerate(("", "n1", "n2")):
        src = f"PWL({pwl})" if k == which else "0"
        lines.append(f"V{k} s{k} 0 {src}")
        lines.append(f"Rs{k} s{k} {pfx}b 40\nCs{k} {pfx}b 0 200f")
        lines.append(f"Rt{k} {pfx}a vq 40\nCt{k} {pfx}a 0 200f")
    lines.append(f"Vq vq 0 {VDDQ}\nX1 a b n1a n1b n2a n2b 0 ch_long")
    lines.append(f".control\nset num_threads=1\ntran 2p {tstop:g}\nwrdata p.txt v(a)\n.endc\n.end\n")
    d = pathlib.Path(out) / f"pulse_read_{which}"
    _, cpu = chsim.run_deck("\n".join(lines), d)
    t, v = chsim.read_tran(d / "p.txt")
    base = float(np.interp(T1 * 0.9, t, v))
    tg = np.arange(T1, tstop, 1e-12)
    return tg - T1, np.interp(tg, t, v) - base


def xtalk_steps(out):
    """Near- and far-end crosstalk of one neighbour, 40 ohm everywhere, no pads: a 0-to-1 V
    EMF step (80 ps) on n1 at a; peak victim voltage at a (near) and b (far) as a
    fraction of the launched step (0.5 V)."""
    lines = [head("xtalk step")]
    lines.append(f"V1 s 0 PWL(0 0 {T1:g} 0 {T1 + chsim.TR:g} 1)\nR1 s n1a 40")
    lines.append("Rva a 0 40\nRvb b 0 40\nRn1b n1b 0 40\nRn2a n2a 0 40\nRn2b n2b 0 40")
    lines.append("X1 a b n1a n1b n2a n2b 0 ch_long")
    lines.append(".control\nset num_threads=1\ntran 2p 25n\nwrdata x.txt v(a) v(b)\n.endc\n.end\n")
    d = pathlib.Path(out) / "xtalk_step"
    chsim.run_deck("\n".join(lines), d)
    t, v = chsim.read_tran(d / "x.txt", 2)
    return float(np.max(np.abs(v[:, 0])) / 0.5), float(np.max(np.abs(v[:, 1])) / 0.5)


def worst_case(out):
    t, p = pulse_read(0, out)
    x1 = pulse_read(1, out)[1]
    x2 = pulse_read(2, out)[1]
    wq, th = chsim.pd_eye_width(t, p)
    wx, _ = chsim.pd_eye_width(t, p, (x1, x2))
    return wq, wx, th, float(np.max(np.abs(x1))), float(np.max(p))


def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for sub, col in (("ch_short", "C0"), ("ch_long", "C3")):
        f, h = res[sub]["s21"]
        il = -20 * np.log10(np.abs(2 * h))
        m = f <= 3e9
        ax[0].plot(f[m] / 1e9, il[m], col, label=sub)
        ax[0].plot([0.8], [res[sub]["loss800"]], "o", color=col)
        ax[0].annotate(f"{res[sub]['loss800']:.2f} dB", (0.8, res[sub]["loss800"]),
                       textcoords="offset points", xytext=(6, -10), fontsize=8)
        tt, vt = res[sub]["tran"]
        tf, vf = res[sub]["fft"]
        ax[1].plot(tt * 1e9, vt, col, lw=1.2, label=f"{sub} tran")
        ax[1].plot(tf * 1e9, vf, "k--", lw=0.7)
    ax[0].set_xlabel("frequency (GHz)")
    ax[0].set_ylabel("insertion loss (dB), 40 ohm ports")
    ax[0].invert_yaxis()
    ax[0].grid(alpha=0.3)
    ax[0].legend(fontsize=8)
    ax[1].set_xlim(0, 12)
    ax[1].set_xlabel("time (ns)")
    ax[1].set_ylabel("pulse response at b (V), 1 V EMF")
    ax[1].set_title("625 ps pulse: transient, -- FFT of S21", fontsize=8)
    ax[1].grid(alpha=0.3)
    ax[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)


def speed(out):
    """150 ns transient of ch_long with three 40 ohm PWL sources and terminations."""
    d = pathlib.Path(out) / "speed"
    lines = [head("speed")]
    for k, p in enumerate(("", "n1", "n2")):
        a = f"{p}a" if p else "a"
        b = f"{p}b" if p else "b"
        lines.append(f"V{k} s{k} 0 PWL({chsim.pwl_bits(chsim.prbs7(240, (0x7F, 0x35, 0x5A)[k]), 0, VDDQ)})")
        lines.append(f"Rs{k} s{k} {a} 40\nRt{k} {b} 0 40")
    lines.append("X1 a b n1a n1b n2a n2b 0 ch_long")
    lines.append(".control\nset num_threads=1\ntran 5p 150n\nwrdata sp.txt v(b)\n.endc\n.end\n")
    _, cpu = chsim.run_deck("\n".join(lines), d)
    return cpu


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=str(ROOT / "build" / "channel"))
    ap.add_argument("--no-plot", action="store_true")
    ap.add_argument("--quick", action="store_true", help="skip the eye and speed runs")
    a = ap.parse_args()
    res = {}
    for sub in ("ch_short", "ch_long_single", "ch_long"):
        r = {"loss800": loss_800(sub, a.out)}
        c, tran, fft, s21 = pulse_check(sub, a.out)
        r.update(c)
        r["tran"], r["fft"], r["s21"] = tran, fft, s21
        f, h = s21
        r["loss3g"] = float(-20 * np.log10(2 * abs(np.interp(3e9, f, h.real) + 1j * np.interp(3e9, f, h.imag))))
        res[sub] = r
        print(f"{sub}_loss_800m_db = {r['loss800']:.4f}")
        print(f"{sub}_loss_3g_db = {r['loss3g']:.3f}")
        print(f"{sub}_pulse_delay_ns = {r['delay']*1e9:.4f}")
        print(f"{sub}_pulse_peak_v = {r['peak']:.4f}")
        print(f"{sub}_pulse_err = {r['err']:.4f}")
        print(f"{sub}_pulse_peak_ratio = {r['peak_ratio']:.4f}")
        print(f"{sub}_pulse_peak_shift_ps = {r['peak_shift']*1e12:.2f}")
    if not a.no_plot:
        plot(res, ROOT / "doc" / "channel_loss.png")
    if not a.quick:
        delay = res["ch_long"]["delay"]
        for direction in ("read", "write"):
            wq, th, cpu_q, _, _ = eye(direction, False, a.out, delay=delay)
            wa, _, cpu_a, _, _ = eye(direction, True, a.out, th=th)
            print(f"long_{direction}_threshold_v = {th:.4f}")
            print(f"long_{direction}_eye_width_quiet_ui = {wq / chsim.UI:.4f}")
            print(f"long_{direction}_eye_width_xtalk_ui = {wa / chsim.UI:.4f}")
            print(f"long_{direction}_xtalk_loss_ps = {(wq - wa)*1e12:.1f}")
        wq, wx, th, xpk, ppk = worst_case(a.out)
        print(f"long_read_pd_eye_width_quiet_ui = {wq / chsim.UI:.4f}")
        print(f"long_read_pd_eye_width_xtalk_ui = {wx / chsim.UI:.4f}")
        print(f"long_read_pd_xtalk_loss_ps = {(wq - wx)*1e12:.1f}")
        print(f"long_read_pulse_peak_v = {ppk:.4f}")
        print(f"long_read_xtalk_pulse_peak_v = {xpk:.4f}")
        nx, fx = xtalk_steps(a.out)
        print(f"long_next_step_frac = {nx:.4f}")
        print(f"long_fext_step_frac = {fx:.4f}")
        print(f"ch_long_150ns_cpu_s = {speed(a.out):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
