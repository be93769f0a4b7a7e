"""Channel bench helpers: ngspice runs, .ac and transient readers, the pulse
response from S21 by FFT and its comparison with a transient, PRBS7 and the
worst-case eye width at a threshold.

Used by tests/test_channel.py and channel/bench.py. Every reader and the
comparison raise ValueError on a missing, empty, garbled or inconsistent input.
"""
import pathlib
import re
import subprocess

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
CHANNELS = HERE / "channels.sp"
DRAM = HERE / "dram.sp"

UI = 625e-12
TR = 80e-12
RS = 40.0


# ---------------------------------------------------------------- ngspice
def run_deck(text, rundir, name="deck"):
    """Write text to rundir/name.sp and run ngspice -b there; raise on an error.
    Returns (log, CPU seconds of the ngspice child process, user + system)."""
    import resource
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / f"{name}.sp").write_text(text)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=rundir, capture_output=True, text=True)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"\berror\b|failed|no such vector|singular", l, re.I)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {rundir}: " + "; ".join(bad[:5]))
    return log, cpu


def read_columns(path, ncol, min_rows=4):
    """A wrdata file as an (n, ncol) array; ValueError if missing, empty, garbled or non-finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    rows = []
    for i, line in enumerate(path.read_text().splitlines()):
        s = line.split()
        if not s:
            continue
        if len(s) != ncol:
            raise ValueError(f"{path}:{i+1}: expected {ncol} columns, got {len(s)}")
        try:
            rows.append([float(x) for x in s])
        except ValueError:
            raise ValueError(f"{path}:{i+1}: not a number: {line!r}") from None
    a = np.array(rows, dtype=float).reshape(-1, ncol)
    if a.shape[0] < min_rows:
        raise ValueError(f"{path}: too few rows ({a.shape[0]})")
    if not np.isfinite(a).all():
        raise ValueError(f"{path}: non-finite values")
    return a


def read_ac(path):
    """wrdata of (re, im) of one node: columns f re f im. Returns f, H (complex)."""
    a = read_columns(path, 4)
    f = a[:, 0]
    if not np.array_equal(f, a[:, 2]) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError(f"{path}: frequency column not increasing and positive")
    return f, a[:, 1] + 1j * a[:, 3]


def read_tran(path, nsig=1):
    """wrdata of nsig transient vectors: columns t v [t v ...]. Returns t, v (n,) or (n, nsig)."""
    a = read_columns(path, 2 * nsig)
    t = a[:, 0]
    for k in range(1, nsig):
        if not np.array_equal(t, a[:, 2 * k]):
            raise ValueError(f"{path}: time columns differ")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time decreasing")
    keep = np.append(np.diff(t) > 0, True)     # ngspice repeats a time point at breakpoints
    t, a = t[keep], a[keep]
    v = a[:, 1::2]
    return t, (v[:, 0] if nsig == 1 else v)


# ---------------------------------------------------------------- pulse response by FFT
def pulse_spectrum(f, t1, ui=UI, tr=TR):
    """Fourier transform of a unit trapezoid: linear rise from t1 over tr, fall starting
    at t1 + ui over tr (50% width ui)."""
    f = np.asarray(f, dtype=float)
    return ui * np.sinc(f * ui) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * (t1 + tr / 2 + ui / 2))


def pulse_from_s21(f, h, h0, t1, nfft=1 << 15, ui=UI, tr=TR):
    """Time response to the unit trapezoid of a transfer function sampled on a uniform
    grid f = df, 2 df, .. (h) with its DC value h0. Returns t, v (period 1/df)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size < 16 or h.shape != f.shape or not np.isfinite(h).all() or not np.isfinite(h0):
        raise ValueError("S21: bad or missing samples")
    df = f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6, atol=0) or not np.isclose(f[0], df, rtol=1e-6):
        raise ValueError("S21: frequency grid must be df, 2 df, 3 df, ...")
    nf = nfft // 2 + 1
    if f.size + 1 > nf:
        raise ValueError("nfft too small for the grid")
    spec = np.zeros(nf, dtype=complex)
    spec[0] = h0 * ui
    spec[1:f.size + 1] = h * pulse_spectrum(f, t1, ui, tr)
    v = np.fft.irfft(spec, nfft) * nfft * df
    t = np.arange(nfft) / (nfft * df)
    return t, v


def compare(t_a, v_a, t_b, v_b, t_stop):
    """Compare two responses (a: transient, b: reference) on [0, t_stop].
    Returns dict: err (max |a - b| / max |b|), peak_ratio, peak_shift (s)."""
    for name, t, v in (("a", t_a, v_a), ("b", t_b, v_b)):
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
        if t.ndim != 1 or t.shape != v.shape or t.size < 16:
            raise ValueError(f"compare: input {name} missing or of mismatched length")
        if not (np.isfinite(t).all() and np.isfinite(v).all()):
            raise ValueError(f"compare: input {name} not finite")
        if np.any(np.diff(t) <= 0):
            raise ValueError(f"compare: input {name} time not increasing")
        if t[0] > 0 or t[-1] < t_stop:
            raise ValueError(f"compare: input {name} does not cover 0 .. {t_stop}")
    tg = np.arange(0, t_stop, 1e-12)
    a = np.interp(tg, t_a, v_a)
    b = np.interp(tg, t_b, v_b)
    pb = np.max(np.abs(b))
    if pb <= 0:
        raise ValueError("compare: reference is zero")
    return {"err": float(np.max(np.abs(a - b)) / pb),
            "peak_ratio": float(a.max() / b.max()),
            "peak_shift": float(tg[np.argmax(a)] - tg[np.argmax(b)])}


def peak_delay(t, v):
    return float(t[np.argmax(v)])


# ---------------------------------------------------------------- PRBS and eye
def prbs7(n, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), n bits, from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1..127")
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def pwl_bits(bits, v0, v1, t0=0.0, ui=UI, tr=TR):
    """PWL points for a bit stream: each transition a linear tr ramp starting at its bit boundary."""
    pts = [(0.0, v1 if bits[0] else v0)]
    prev = bits[0]
    for i, b in enumerate(bits[1:], 1):
        if b != prev:
            t = t0 + i * ui
            pts += [(t, v1 if prev else v0), (t + tr, v1 if b else v0)]
            prev = b
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


def eye_width(t, v, bits, th, t0=0.0, ui=UI, skip=8, max_delay_ui=24, step=1e-12):
    """Worst-case eye width at threshold th over a bit stream: the longest run of
    delays D (on a step grid from 0 to max_delay_ui UI) at which every bit n >= skip,
    sampled at t0 + D + n ui, is on its side of th. Bits whose sample falls past the
    waveform's end are left out (at least 16 must remain). Returns (width s, D at the
    centre of the eye s)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 16 or t.shape != v.shape or not np.isfinite(v).all() or not np.isfinite(t).all():
        raise ValueError("eye: bad waveform")
    bits = np.asarray(bits, dtype=int)
    n = np.arange(skip, bits.size)
    n = n[t0 + max_delay_ui * ui + n * ui <= t[-1]]
    if n.size < 16:
        raise ValueError("eye: waveform too short for the bit stream")
    D = np.arange(0, max_delay_ui * ui, step)
    want = bits[n] == 1
    ok = np.empty(D.size, dtype=bool)
    for i in range(0, D.size, 2000):
        ts = t0 + D[i:i + 2000, None] + n[None, :] * ui
        ok[i:i + 2000] = np.all((np.interp(ts, t, v) > th) == want[None, :], axis=1)
    best, start, cur = 0, 0, 0
    for i, x in enumerate(ok):
        cur = cur + 1 if x else 0
        if cur > best:
            best, start = cur, i - cur + 1
    if best == 0:
        return 0.0, float("nan")
    return best * step, float(D[start] + (best - 1) * step / 2)


def pd_eye_width(t, p, xs=(), ui=UI, step=1e-12, span_ui=40):
    """Worst-case (peak-distortion) eye width at the mid threshold for a linear channel.

    p: response to a single one-UI pulse above the low baseline (victim), on a uniform
    time grid t that covers the whole response; xs: responses at the victim's receiver
    to a one-UI pulse on each aggressor. The threshold is half the settled swing
    (sum of the cursors). Every other victim bit and every aggressor bit takes its
    worst value. Returns (width s, threshold above the low level V)."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    if t.size < 64 or p.shape != t.shape or not np.isfinite(p).all():
        raise ValueError("pd_eye_width: bad pulse response")
    for x in xs:
        if np.shape(x) != t.shape or not np.isfinite(x).all():
            raise ValueError("pd_eye_width: bad crosstalk response")
    tp = t[np.argmax(p)]
    phases = np.arange(tp - ui, tp + ui, step)
    k = np.arange(-span_ui, span_ui + 1)
    ts = phases[:, None] + k[None, :] * ui
    inside = (ts >= t[0]) & (ts <= t[-1])
    c = np.where(inside, np.interp(ts, t, p), 0.0)
    main = c[:, span_ui]
    others = np.delete(c, span_ui, axis=1)
    swing = float(np.median(c.sum(axis=1)))
    th = swing / 2
    xt = np.zeros(phases.size)
    for x in xs:
        xt += np.where(inside, np.abs(np.interp(ts, t, x)), 0.0).sum(axis=1)
    one = main + np.minimum(others, 0).sum(axis=1) - xt
    zero = np.maximum(others, 0).sum(axis=1) + xt
    ok = (one > th) & (zero < th)
    best = cur = 0
    for x in ok:
        cur = cur + 1 if x else 0
        best = max(best, cur)
    return best * step, th
