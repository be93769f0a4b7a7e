#!/usr/bin/env python3
"""Post-check of benches/reframe_tb.sp: strobe re-framing of rx_deser (review R6).

Reads the waveforms the deck writes (reframe.txt in its run folder: time, the DQS
input difference, supply, en, rst_b, the delay code, dqs_d, dqs_db, qe, qo, rclk,
q0..q7) and prints figures as `name = number`:

  ungated_slips            code steps made with en high whose frame moved against the
                           DRAM's strobe edges (R6 hazard; expected > 0)
  ungated_runts            dqs_d / dqs_db pulses shorter than 300 ps in those bursts
  gated_slips              re-framed bursts (code held while en high) whose first rclk
                           word is not the one that starts at the burst's first strobe
                           edge, or whose strobe edges were lost, doubled or runt; must be 0
  burst_alignment_changes  bursts of the last code whose first data word differs from
                           the first such burst's; must be 0
  reframe_word_errors      q bits at rclk rising against the slicers' own decisions, in
                           the order rx_deser promises (gated bursts); must be 0

How a frame is tied to the strobe: in a gated burst, the k-th dqs_d rising edge is the
k-th DRAM strobe edge, so the first rclk rising edge must follow exactly 2 dqs_d rising
edges (rclk rises at the dqs_db edge after D1) and each later one 4 more; the latency
L(code) from the burst's first DQS rising crossing to its first rclk rising edge is
recorded. In an ungated burst an rclk edge at t belongs to DQS edge
n = round((t - L(code) - t_first) / T); its frame phase is n mod 4, and a step after
which the phase differs is a slip.

    python3 benches/reframe_check.py build/sim/reframe_tb/tt/reframe.txt
    python3 benches/reframe_check.py --selftest
Exit status 1 when the file is missing, garbled, or a needed figure can't be made.
"""
import sys

import numpy as np

T = 1250e-12          # strobe period
RUNT = 300e-12        # a dqs_d/dqs_db pulse shorter than this is a runt (half period 625 ps)
STEP_MERGE = 500e-12  # code-bit changes closer than this are one code step
COLS = ["time", "vin", "vsupply", "v(en)", "v(rst_b)", "ncode", "v(dqs_d)", "v(dqs_db)",
        "v(qe)", "v(qo)", "v(rclk)"] + [f"v(q{i})" for i in range(8)]


def load(path):
    with open(path) as f:
        head = f.readline().split()
    missing = [c for c in COLS if c not in head]
    if missing:
        raise ValueError(f"{path}: columns missing: {missing}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(head):
        raise ValueError(f"{path}: garbled or too short ({data.shape})")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return {c: data[:, head.index(c)] for c in COLS}


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def diff_rising(t, v, hyst=0.3):
    """Rising zero crossings of a differential signal that swings through +-hyst
    (an undriven pair sits at 0 V and must not count)."""
    out, armed = [], False
    for i in range(1, len(v)):
        if v[i] < -hyst:
            armed = True
        elif armed and v[i - 1] < 0 <= v[i]:
            j = i
            while j < len(v) and -hyst < v[j] < hyst:
                j += 1
            if j < len(v) and v[j] >= hyst:
                out.append(t[i - 1] - v[i - 1] * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))
                armed = False
    return np.array(out)


def pulses(t, v, level, t0, t1):
    """Widths of complete high and low pulses of v inside [t0, t1]."""
    r, f = crossings(t, v, level, True), crossings(t, v, level, False)
    ed = sorted([(x, 1) for x in r if t0 <= x <= t1] + [(x, 0) for x in f if t0 <= x <= t1])
    return [ed[i + 1][0] - ed[i][0] for i in range(len(ed) - 1)]


def at(t, v, x):
    return float(np.interp(x, t, v))


def analyse(w):
    t, vh = w["time"], 0.5 * w["vsupply"][0]
    code = np.round(w["ncode"]).astype(int)
    en_r, en_f = crossings(t, w["v(en)"], vh, True), crossings(t, w["v(en)"], vh, False)
    if len(en_r) == 0:
        raise ValueError("no burst (en never rises)")
    din = diff_rising(t, w["vin"])
    d_r, db_r = crossings(t, w["v(dqs_d)"], vh), crossings(t, w["v(dqs_db)"], vh)
    rk = crossings(t, w["v(rclk)"], vh)
    steps = np.nonzero(np.diff(code) != 0)[0]
    fig = {"ungated_slips": 0, "ungated_runts": 0, "gated_slips": 0, "gated_runts": 0,
           "burst_alignment_changes": 0, "reframe_word_errors": 0,
           "reframe_bursts_gated": 0, "reframe_steps_ungated": 0}
    lat, ungated, first_words = {}, [], []
    for i, tr in enumerate(en_r):
        tf = en_f[en_f > tr][0] if np.any(en_f > tr) else t[-1]
        win_end = tf + 2.0e-9
        ins = din[(din > tr) & (din < tf)]
        if len(ins) < 4:
            continue
        t_in0 = ins[0]
        dd = d_r[(d_r > tr) & (d_r < win_end)]
        dbb = db_r[(db_r > tr) & (db_r < win_end)]
        rr = rk[(rk > tr) & (rk < win_end)]
        stp = []
        for s in steps:          # the bits of one code step arrive within a few tens of ps
            if tr < t[s + 1] < tf and not (stp and t[s + 1] - stp[-1] < STEP_MERGE):
                stp.append(t[s + 1])
        runts = sum(1 for x in pulses(t, w["v(dqs_d)"], vh, tr, win_end) +
                    pulses(t, w["v(dqs_db)"], vh, tr, win_end) if x < RUNT)
        c0 = int(code[np.searchsorted(t, tr)])
        if stp:
            ungated.append((tr, tf, t_in0, rr, stp, runts))
            continue
        fig["reframe_bursts_gated"] += 1
        fig["gated_runts"] += runts
        bad = runts > 0 or len(dd) != len(ins) or len(rr) == 0
        for n, x in enumerate(rr):
            if np.sum(dd < x) != 2 + 4 * n:
                bad = True
        if len(rr):
            lat.setdefault(c0, []).append(rr[0] - t_in0)
        # words: rclk edge n presents frame n-1 (edge 0: the reset word 00000000)
        words = []
        for n, x in enumerate(rr):
            got = [int(at(t, w[f"v(q{b})"], x - 200e-12) > vh) for b in range(8)]
            if n == 0:
                exp = [0] * 8
            else:
                f = n - 1
                exp = []
                for k in range(4):
                    ke, ko = 4 * f + k, 4 * f + k + 1
                    if ke >= len(dbb) or ko >= len(dd):
                        exp = None
                        break
                    exp += [int(at(t, w["v(qe)"], dbb[ke]) > vh), int(at(t, w["v(qo)"], dd[ko]) > vh)]
            if exp is not None:
                fig["reframe_word_errors"] += sum(g != e for g, e in zip(got, exp))
            words.append(got)
        if bad:
            fig["gated_slips"] += 1
        if len(words) > 1:
            first_words.append((c0, words[1]))
        print(f"# burst at {tr*1e9:.2f} ns: code {c0} gated, dqs edges in {len(ins)} out {len(dd)}, "
              f"rclk {len(rr)}, runts {runts}, first frame word {words[1] if len(words) > 1 else '-'}"
              f"{' SLIP' if bad else ''}")
    for c, L in lat.items():
        fig[f"reframe_latency_code{c}_ps"] = float(np.mean(L)) * 1e12
    if first_words:
        last = first_words[-1][0]
        same = [wd for c, wd in first_words if c == last]
        fig["burst_alignment_changes"] = sum(1 for wd in same[1:] if wd != same[0])
        fig["reframe_bursts_same_code"] = len(same)
    for tr, tf, t_in0, rr, stp, runts in ungated:
        fig["ungated_runts"] += runts
        fig["reframe_steps_ungated"] += len(stp)
        phases = []
        for x in rr:
            if any(s <= x < s + 2.0e-9 for s in stp):
                continue
            c = int(code[np.searchsorted(t, x - 1.0e-9)])
            if c not in lat:
                raise ValueError(f"no gated burst gives the latency of code {c}")
            n = (x - np.mean(lat[c]) - t_in0) / T
            phases.append((x, int(round(n)) % 4, abs(n - round(n))))
        for s in stp:
            before = [p for x, p, _ in phases if x < s]
            after = [p for x, p, _ in phases if x >= s + 2.0e-9]
            if not before or not after:
                raise ValueError(f"step at {s*1e9:.2f} ns has no rclk edge before or after it")
            if after[0] != before[-1]:
                fig["ungated_slips"] += 1
        print(f"# burst at {tr*1e9:.2f} ns: ungated, steps at "
              f"{', '.join(f'{s*1e9:.2f}' for s in stp)} ns, rclk frame phases "
              f"{[(round(float(x)*1e9, 2), p, round(float(e), 2)) for x, p, e in phases]}, runts {runts}")
    return fig


def selftest():
    """Synthetic strobe and an ideal deserialiser: known answers, a planted extra
    edge, and a garbled file."""
    import os
    import tempfile
    dt, vd = 5e-12, 1.8
    t = np.arange(0, 60e-9, dt)

    def square(edges, width):
        v = np.zeros_like(t)
        for e in edges:
            v[(t >= e) & (t < e + width)] = vd
        return v

    def build(extra_edge):
        en = vd * (((t > 1e-9) & (t < 20e-9)) | ((t > 30e-9) & (t < 50e-9)))
        vin = np.where(en > 0, -0.9, 0.0)
        edges = list(np.arange(3e-9, 17e-9, T)) + list(np.arange(33e-9, 47e-9, T))
        for e in edges:
            vin[(t >= e) & (t < e + T / 2)] = 0.9
        dly = 600e-12
        d_edges = [e + dly for e in edges]
        if extra_edge:
            d_edges.append(35e-9 + dly + 1125e-12)   # an extra strobe pulse in burst 2
            d_edges.sort()
        dqs_d = square(d_edges, T / 2 - 100e-12 if extra_edge else T / 2)
        dqs_db = vd - dqs_d
        qe = square([e + 200e-12 for e in d_edges[::2]], T)
        qo = square([e + T / 2 + 200e-12 for e in d_edges[1::3]], T)
        # ideal divider and register: count dqs_d edges from each burst start
        rclk, q = np.zeros_like(t), np.zeros((8, len(t)))
        for b0, b1 in ((1e-9, 22e-9), (30e-9, 52e-9)):
            de = [e for e in d_edges if b0 < e < b1]
            for n in range(0, len(de) - 1, 4):
                r = de[n + 1] + T / 2 + 100e-12
                rclk[(t >= r) & (t < r + 2 * T)] = vd
                if n >= 4:
                    f = n // 4 - 1
                    for k in range(4):
                        q[2 * k][(t >= de[n] + 100e-12)] = vd * (np.interp(de[4 * f + k] + T / 2, t, qe) > 0.9)
                        q[2 * k + 1][(t >= de[n] + 100e-12)] = vd * (np.interp(de[4 * f + k + 1], t, qo) > 0.9)
        cols = [t, vin, np.full_like(t, vd), en, en, np.zeros_like(t), dqs_d, dqs_db, qe, qo, rclk] + list(q)
        return np.array(cols).T

    fails = 0
    with tempfile.TemporaryDirectory() as d:
        for extra, want in ((False, 0), (True, 1)):
            p = os.path.join(d, "w.txt")
            np.savetxt(p, build(extra), header=" ".join(COLS), comments="")
            fig = analyse(load(p))
            ok = fig["gated_slips"] == want and fig["reframe_bursts_gated"] == 2
            print(f"# selftest extra_edge={extra}: gated_slips {fig['gated_slips']} (want {want}) "
                  f"{'ok' if ok else 'FAIL'}")
            fails += not ok
        p = os.path.join(d, "bad.txt")
        with open(p, "w") as f:
            f.write("time vin\n0 0\n")
        try:
            load(p)
            print("# selftest garbled file: accepted FAIL")
            fails += 1
        except ValueError:
            print("# selftest garbled file: refused ok")
    print(f"reframe_check_selftest_failures = {fails}")
    return 1 if fails else 0


def main():
    if len(sys.argv) != 2:
        sys.stderr.write(__doc__)
        return 1
    if sys.argv[1] == "--selftest":
        return selftest()
    try:
        fig = analyse(load(sys.argv[1]))
    except (OSError, ValueError, IndexError) as e:
        sys.stderr.write(f"reframe_check: {e}\n")
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.1f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
