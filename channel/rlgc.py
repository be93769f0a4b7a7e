#!/usr/bin/env python3
"""Generator of the CONDAX board channels (bench side): writes channel/channels.sp.

    python3 channel/rlgc.py            # writes channel/channels.sp
    python3 channel/rlgc.py --check    # exit 1 if channel/channels.sp differs from a fresh generation
    python3 channel/rlgc.py --print    # print the design figures (lengths, delays, designed loss)

The stated board: a 40 ohm stripline in an FR-4-class laminate (er 4.0 at
800 MHz, tan d 0.02, rough copper). At 800 MHz 60% of the trace's loss (in dB)
is skin (conductor, roughness folded into the coefficient) and 40% dielectric.
The dielectric figure follows from er and tan d alone, so it fixes the loss
per metre and hence the lengths:
    alpha_d(800 MHz) = pi f sqrt(er) tan d / c = 0.335 Np/m = 2.91 dB/m
    alpha_c(800 MHz) = 1.5 alpha_d = 4.37 dB/m; with Rdc, about 7.3 dB/m.

Per-metre model of a line of impedance z0:
    series  Rdc + Zskin(f) + j w L,  Zskin = Ks sqrt(f/800 MHz) (1 + j) fitted by
            R-L branches (R || L, in series) on POLES
    shunt   j w C + j w Cu sum_k a_k / (1 + j f/f_k): Debye R-C branches on the
            same POLES fitted to a constant er'' = tan d * er = 0.08 (constant
            tan d; er' rises slowly at low frequency, as causality requires)
To first order the line is exp(-(j w tpd + u(f)) l) with
    u(f) = Zskin / (2 z0) + z0 Ydebye / 2     (Np/m, minimum phase),
i.e. a lossless line carrying the bulk delay and a loss with the delay taken
out. The netlist is exactly that: one lossless T line (ngspice TRA, rel=10)
per segment for the delay, and the loss in constant-resistance bridged-T
cells (R0 = z0), which have no delay and are matched at every frequency:
    R0 from in to mid, R0 from mid to out, Z1 from in to out, Z2 = R0^2/Z1 from mid
    to vss; transfer 1 / (1 + Z1/R0).
Z1 = z0 u l / K is exactly a chain of R || L on POLES (the skin branches plus
the duals of the Debye branches), so K cells give (1 + u l/K)^-K, close to
exp(-u l); the cells' loss is scaled (loss_scale, ~0.87) so that the netlist
meets 3 dB and 9 dB at 800 MHz, and the result stays within 0.35 dB of the
continuous line up to 3 GHz (figures(), checked by the tests). Z2 is then the
dual, a set of series R-C branches with no DC path (no DC current while the
line sits at VDDQ). Rdc is a plain series resistor in front of each cell.
The cells sit at the segment boundaries (both ends and between T lines), so
the loss is spread along the line. (Fitting Z1 to exp(u l/K) - 1 instead was
tried and fails: that target is not a positive-real R || L chain.)

The long channel has the package at the controller end (port a) only: a
1.0 nH bond wire, then a 12 mm, 50 ohm substrate trace (80 ps; twice the
board's skin loss per metre), then the board trace. ch_long carries two
neighbour DQs coupled to the victim by short coupled L-C pieces (mutual C and
K) at every cell boundary and in the package; see KC, KL, T_CPL.

The 200 fF pad capacitance at each end is not in the channels.
"""
import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
OUT = HERE / "channels.sp"

C0 = 299792458.0
F0 = 800e6                  # loss is specified at 800 MHz
Z0 = 40.0                   # board trace impedance, and the ports' reference
ER = 4.0                    # er' at 800 MHz
TAND = 0.02
SKIN_FRACTION = 0.60        # share of the trace's dielectric + skin dB loss that is skin, at 800 MHz
RDC = 5.0                   # ohm/m: ~0.2 mm x 17 um copper trace
LOSS_SHORT_DB = 3.0
LOSS_LONG_DB = 9.0          # package included

# package at the controller end of the long channel
PKG_LBOND = 1.0e-9
PKG_Z0 = 50.0
PKG_TD = 80e-12
PKG_LEN = 12e-3
PKG_SKIN_X = 2.0            # skin loss and Rdc per metre against the board trace (narrower trace)

# coupling of each neighbour to the victim in ch_long: a coupled lumped L-C
# piece of delay T_CPL (taken out of the T lines) at each cell boundary and
# in the package, with Cm = KC C and mutual inductance K = KL. Inhomogeneous
# (KC != KL, as in the package and a broadside/microstrip-like breakout), so
# there is far-end as well as near-end crosstalk. Tuned for about 40 ps of
# eye-width loss from two neighbours (doc/notes/channel.md).
T_CPL = 25e-12
KC = 0.10
KL = 0.033

POLES = np.logspace(np.log10(3e6), np.log10(60e9), 8)
FIT_BAND = (10e6, 20e9)
TRA_REL = 10

# segments of the board trace (T lines); cells = segments + 1, at the boundaries
SEG_SHORT = 1
SEG_LONG = 3


def w(f):
    return 2 * np.pi * np.asarray(f, dtype=float)


def nnls(A, b, iters=500):
    """Small non-negative least squares (Lawson-Hanson active set), numpy only."""
    m, n = A.shape
    x = np.zeros(n)
    P = np.zeros(n, dtype=bool)
    wv = A.T @ (b - A @ x)
    for _ in range(iters):
        if P.all() or wv[~P].max() <= 1e-12 * np.abs(wv).max():
            break
        j = np.argmax(np.where(P, -np.inf, wv))
        P[j] = True
        while True:
            z = np.zeros(n)
            z[P] = np.linalg.lstsq(A[:, P], b, rcond=None)[0]
            if (z[P] > 0).all():
                x = z
                break
            q = P & (z <= 0)
            alpha = np.min(x[q] / (x[q] - z[q]))
            x = x + alpha * (z - x)
            P &= x > 1e-15
            x[~P] = 0
        wv = A.T @ (b - A @ x)
    return x


def band(n=200):
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), n)


def rl_basis(f):
    s = 1j * np.asarray(f, dtype=float)[..., None] / POLES
    return s / (1 + s)                     # R || L, unit R, corner f_k


def fit_rl(target, f):
    """Non-negative R_k of an R || L chain on POLES fitted to a complex impedance (relative error)."""
    B = rl_basis(f)
    wt = 1 / np.abs(target)
    A = np.vstack([(B * wt[:, None]).real, (B * wt[:, None]).imag])
    b = np.concatenate([(target * wt).real, (target * wt).imag])
    return nnls(A, b)


def fit_skin():
    """Unit skin impedance: Zskin(f) = sqrt(f/F0) (1+j) (so Ks is Re Zskin at 800 MHz)."""
    f = band()
    return fit_rl(np.sqrt(f / F0) * (1 + 1j), f)


def fit_diel():
    """Debye weights a_k on POLES: delta er(f) = sum a_k/(1 + j f/f_k), Im = -tan d * er."""
    f = band()
    s = 1j * f[:, None] / POLES
    A = -(1 / (1 + s)).imag
    return nnls(A, np.full(f.size, TAND * ER))


SKIN_R = fit_skin()
DIEL_A = fit_diel()


def skin_unit(f):
    return (SKIN_R * rl_basis(f)).sum(-1)


def diel_unit(f):
    s = 1j * np.asarray(f, dtype=float)[..., None] / POLES
    return (DIEL_A / (1 + s)).sum(-1)


class Line:
    """Per-metre model of one line type; z0 and the phase delay tpd are met at 800 MHz."""

    def __init__(self, z0, tpd, skin_x=1.0):
        self.z0, self.tpd = z0, tpd
        er_eff = (tpd * C0) ** 2
        self.cunit = (tpd / z0) / er_eff         # capacitance per metre per unit er
        alpha_d = np.pi * F0 * np.sqrt(ER) * TAND / C0
        self.ks = 2 * z0 * alpha_d * SKIN_FRACTION / (1 - SKIN_FRACTION) * skin_x
        self.rdc = RDC * skin_x
        # bulk (T line) delay: the loss term's own phase at 800 MHz taken out
        self.tpd_bulk = tpd - self.u(F0).imag / w(F0)

    def u(self, f):
        """Loss with the delay taken out, Np/m (complex, minimum phase)."""
        zs = self.ks * skin_unit(f)
        yd = 1j * w(f) * self.cunit * diel_unit(f)
        return zs / (2 * self.z0) + self.z0 * yd / 2

    def continuous_s21(self, f, length):
        """First-order continuous line of this model (reference for the lumping error)."""
        f = np.asarray(f, dtype=float)
        return np.exp(-(1j * w(f) * self.tpd_bulk + self.u(f) + self.rdc / (2 * self.z0)) * length)


BOARD = Line(Z0, np.sqrt(ER) / C0)
PKG = Line(PKG_Z0, PKG_TD / PKG_LEN, PKG_SKIN_X)


# ---------------------------------------------------------------- structures
# A channel is a list of elements:
#   ("tra", z0, td) | ("cell", line, length, z1_R[k]) | ("l", henry) | ("cpl", z0)
def cell(line, length):
    """A bridged-T cell with Z1 = z0 u length (first order: transfer 1/(1 + u length)
    ~ exp(-u length)) and a series Rdc length. Z1 is exactly a chain of R || L on
    POLES: the skin branches (Ks r_k / 2) plus the duals of the Debye branches
    (z0^2 Cu a_k w_k / 2)."""
    r1 = length * (line.ks * SKIN_R / 2 + line.z0 ** 2 * line.cunit * DIEL_A * 2 * np.pi * POLES / 2)
    return ("cell", line, length, r1)


def line_elements(line, length, nseg, coupled, loss_scale=1.0):
    """cell, [cpl], T, cell, [cpl], T, ..., T, cell: nseg T lines, nseg + 1 cells.
    The T lines carry the bulk delay of length; the cells carry the loss of
    length * loss_scale (loss_scale makes up for the first-order cells)."""
    ncell = nseg + 1
    c = cell(line, length * loss_scale / ncell)
    seg = line.tpd_bulk * length / nseg
    els = []
    for k in range(ncell):
        els.append(c)
        if coupled:
            els.append(("cpl", line.z0))
        if k < nseg:
            # the coupled pieces' delay comes out of the T lines
            els.append(("tra", line.z0, seg - (T_CPL * ncell / nseg if coupled else 0)))
    return els


def package(coupled):
    els = [("l", PKG_LBOND), ("tra", PKG.z0, PKG.tpd_bulk * PKG_LEN - (T_CPL if coupled else 0)),
           cell(PKG, PKG_LEN)]
    if coupled:
        els.append(("cpl", PKG.z0))
    return els


def channel(kind, length, coupled=False, loss_scale=1.0):
    nseg = SEG_LONG if kind == "long" else SEG_SHORT
    els = package(coupled) if kind == "long" else []
    return els + line_elements(BOARD, length, nseg, coupled, loss_scale)


def cell_z1(e, f):
    return (e[3] * rl_basis(f)).sum(-1)


def abcd(els, f):
    """ABCD of one line alone (the cpl pieces as plain L-C, neighbours absent)."""
    f = np.asarray(f, dtype=float)
    om = w(f)
    M = np.broadcast_to(np.eye(2, dtype=complex), f.shape + (2, 2)).copy()

    def mat(a, b, c, d):
        E = np.empty(f.shape + (2, 2), dtype=complex)
        E[..., 0, 0], E[..., 0, 1], E[..., 1, 0], E[..., 1, 1] = a, b, c, d
        return E

    one = np.ones(f.shape)
    for e in els:
        if e[0] == "tra":
            th = om * e[2]
            E = mat(np.cos(th), 1j * e[1] * np.sin(th), 1j * np.sin(th) / e[1], np.cos(th))
        elif e[0] == "l":
            E = mat(one, 1j * om * e[1], 0 * one, one)
        elif e[0] == "cell":
            ln, length = e[1], e[2]
            rs = ln.rdc * length
            r0 = ln.z0
            z1 = cell_z1(e, f)
            z2 = r0 ** 2 / z1
            # bridged T: mesh analysis via the two-port Y of the T plus the bridge
            # T (series r0, shunt z2, series r0): ABCD
            T = mat(1 + r0 / z2, 2 * r0 + r0 * r0 / z2, 1 / z2, 1 + r0 / z2)
            Yt = y_from_abcd(T)
            Yb = np.zeros_like(Yt)
            Yb[..., 0, 0] = Yb[..., 1, 1] = 1 / z1
            Yb[..., 0, 1] = Yb[..., 1, 0] = -1 / z1
            Ebt = abcd_from_y(Yt + Yb)
            E = mat(one, rs * one, 0 * one, one) @ Ebt
        elif e[0] == "cpl":
            z, y = 1j * om * e[1] * T_CPL, 1j * om * T_CPL / e[1]
            E = mat(one, 0 * one, y, one) @ mat(one, z, 0 * one, one)
        M = M @ E
    return M


def y_from_abcd(T):
    A, B, C, D = T[..., 0, 0], T[..., 0, 1], T[..., 1, 0], T[..., 1, 1]
    Y = np.empty_like(T)
    Y[..., 0, 0] = D / B
    Y[..., 0, 1] = -(A * D - B * C) / B
    Y[..., 1, 0] = -1 / B
    Y[..., 1, 1] = A / B
    return Y


def abcd_from_y(Y):
    y11, y12, y21, y22 = Y[..., 0, 0], Y[..., 0, 1], Y[..., 1, 0], Y[..., 1, 1]
    T = np.empty_like(Y)
    det = y11 * y22 - y12 * y21
    T[..., 0, 0] = -y22 / y21
    T[..., 0, 1] = -1 / y21
    T[..., 1, 0] = -det / y21
    T[..., 1, 1] = -y11 / y21
    return T


def s21(els, f, zref=Z0):
    M = abcd(els, f)
    A, B, C, D = M[..., 0, 0], M[..., 0, 1], M[..., 1, 0], M[..., 1, 1]
    return 2 / (A + B / zref + C * zref + D)


def loss_db(els, f=F0):
    return float(-20 * np.log10(abs(s21(els, np.array([f]))[0])))


def bisect(fn, target, lo, hi):
    """x in [lo, hi] with fn(x) = target, fn increasing."""
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        if fn(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def design():
    """Board lengths from the continuous model of the stated board (the physical
    trace: delay), and the cells' loss scale so that the netlist meets the loss
    at 800 MHz exactly. Returns {kind: (length m, loss_scale)}."""
    f0 = np.array([F0])

    def cont_db(l):
        return float(-20 * np.log10(abs(BOARD.continuous_s21(f0, l)[0])))

    out = {}
    pkg_db = loss_db(package(False))
    for kind, target, coupled in (("short", LOSS_SHORT_DB, False), ("long", LOSS_LONG_DB, True)):
        board_db = target - (pkg_db if kind == "long" else 0.0)
        length = round(bisect(cont_db, board_db, 0.01, 5.0), 5)
        scale = round(bisect(lambda s: loss_db(channel(kind, length, coupled, s)), target, 0.2, 3.0), 6)
        out[kind] = (length, scale)
    return out


def bulk_delay(els):
    """T lines plus coupled pieces; the measured delay comes from the pulse response."""
    return sum(e[2] for e in els if e[0] == "tra") + sum(T_CPL for e in els if e[0] == "cpl")


# ---------------------------------------------------------------- netlist
def g(x):
    return f"{x:.6g}"


class Writer:
    def __init__(self):
        self.lines = []
        self.n = 0

    def node(self, tag):
        self.n += 1
        return f"{tag}{self.n}"

    def emit(self, s):
        self.lines.append(s)


def emit_cell(W, tag, a, e, out=None):
    ln, length, r1 = e[1], e[2], e[3]
    r0 = ln.z0
    n_in = W.node(tag + "r")
    W.emit(f"R{n_in} {a} {n_in} {g(ln.rdc * length)}")
    out = out or W.node(tag + "o")
    mid = W.node(tag + "m")
    W.emit(f"R{W.node(tag)} {n_in} {mid} {g(r0)}")
    W.emit(f"R{W.node(tag)} {mid} {out} {g(r0)}")
    ks = [k for k in range(len(POLES)) if r1[k] > 0]
    cur = n_in
    for i, k in enumerate(ks):
        nx = out if i == len(ks) - 1 else W.node(tag + "z")
        R = r1[k]
        L = R / (2 * np.pi * POLES[k])
        W.emit(f"R{W.node(tag)} {cur} {nx} {g(R)}")
        W.emit(f"L{W.node(tag)} {cur} {nx} {g(L)}")
        nb = W.node(tag + "y")
        W.emit(f"R{W.node(tag)} {mid} {nb} {g(r0 * r0 / R)}")
        W.emit(f"C{W.node(tag)} {nb} vss {g(L / r0 ** 2)}")
        cur = nx
    return out


def emit_one(W, tag, cur, e, out):
    if e[0] == "tra":
        out = out or W.node(tag + "t")
        W.emit(f"T{W.node(tag)} {cur} vss {out} vss z0={g(e[1])} td={g(e[2])} rel={TRA_REL}")
        return out
    if e[0] == "l":
        out = out or W.node(tag + "w")
        W.emit(f"L{W.node(tag)} {cur} {out} {g(e[1])}")
        return out
    if e[0] == "cell":
        return emit_cell(W, tag, cur, e, out)
    if e[0] == "cpl":
        out = out or W.node(tag + "c")
        W.emit(f"C{W.node(tag)} {cur} vss {g(T_CPL / e[1])}")
        W.emit(f"L{W.node(tag)} {cur} {out} {g(e[1] * T_CPL)}")
        return out
    raise ValueError(e[0])


def emit_line(W, tag, a, b, els):
    cur = a
    for i, e in enumerate(els):
        cur = emit_one(W, tag, cur, e, b if i == len(els) - 1 else None)
    return cur


def emit_coupled(W, ports, els):
    """Victim and two neighbours on the same element list; at each cpl piece each
    neighbour couples to the victim by Cm = KC C and K = KL (n1-n2 coupling
    neglected: they are not adjacent)."""
    tags = ["v", "p", "q"]
    cur = [p[0] for p in ports]
    last = len(els) - 1
    for i, e in enumerate(els):
        if e[0] != "cpl":
            for j in range(3):
                cur[j] = emit_one(W, tags[j], cur[j], e, ports[j][1] if i == last else None)
            continue
        cc, lc = T_CPL / e[1], e[1] * T_CPL
        cm = KC * cc
        outs, lnames = [], []
        for j in range(3):
            out = ports[j][1] if i == last else W.node(tags[j] + "c")
            cg = cc - (2 if j == 0 else 1) * cm      # Maxwell: C11 = Cg + sum of Cm
            W.emit(f"C{W.node(tags[j])} {cur[j]} vss {g(cg)}")
            name = "L" + W.node(tags[j])
            W.emit(f"{name} {cur[j]} {out} {g(lc)}")
            lnames.append(name)
            outs.append(out)
        W.emit(f"C{W.node('m')} {cur[0]} {cur[1]} {g(cm)}")
        W.emit(f"C{W.node('m')} {cur[0]} {cur[2]} {g(cm)}")
        W.emit(f"K{W.node('m')} {lnames[0]} {lnames[1]} {g(KL)}")
        W.emit(f"K{W.node('m')} {lnames[0]} {lnames[2]} {g(KL)}")
        cur = outs


def netlist():
    d = design()
    (ls, ss), (ll, sl) = d["short"], d["long"]
    short = channel("short", ls, False, ss)
    longc = channel("long", ll, True, sl)
    W = Writer()
    W.emit("* GENERATED FILE - DO NOT EDIT. Written by channel/rlgc.py (python3 channel/rlgc.py);")
    W.emit("* tests/test_channel.py checks that it equals a fresh generation.")
    W.emit("* CONDAX board channels (bench side): 40 ohm FR-4-class stripline, er 4.0, tan d 0.02,")
    W.emit("* 60% skin / 40% dielectric loss at 800 MHz. Lossless T lines (TRA) carry the delay;")
    W.emit("* constant-resistance bridged-T cells carry the loss (R-L skin and R-C Debye fits).")
    W.emit("* Pad capacitance (200 fF) is NOT included: pad_esd and the DRAM model carry it.")
    W.emit(f"* ch_short: board {ls*1e3:.2f} mm, {SEG_SHORT + 1} cells (loss scale {ss:.4f}), designed loss "
           f"{loss_db(short):.3f} dB at 800 MHz, bulk delay {bulk_delay(short)*1e9:.4f} ns")
    W.emit(f"* ch_long, ch_long_single: bond wire {PKG_LBOND*1e9:g} nH + package {PKG_LEN*1e3:g} mm "
           f"{PKG_Z0:g} ohm {PKG_TD*1e12:g} ps at port a (controller end),")
    W.emit(f"*   board {ll*1e3:.2f} mm, {SEG_LONG + 1} cells (loss scale {sl:.4f}), designed loss {loss_db(longc):.3f} dB "
           f"at 800 MHz, bulk delay {bulk_delay(longc)*1e9:.4f} ns")
    W.emit(f"* ch_long coupling at each cell boundary and in the package: {T_CPL*1e12:g} ps coupled "
           f"L-C pieces, Cm/C = {KC:g}, K = {KL:g} for each neighbour")
    W.emit("* ports: a = controller end, b = DRAM end")
    W.emit("")
    W.emit(".subckt ch_short a b vss")
    emit_line(W, "x", "a", "b", short)
    W.emit(".ends ch_short")
    W.emit("")
    W.n = 0
    W.emit(".subckt ch_long_single a b vss")
    emit_line(W, "x", "a", "b", longc)
    W.emit(".ends ch_long_single")
    W.emit("")
    W.n = 0
    W.emit(".subckt ch_long a b n1a n1b n2a n2b vss")
    emit_coupled(W, [("a", "b"), ("n1a", "n1b"), ("n2a", "n2b")], longc)
    W.emit(".ends ch_long")
    return "\n".join(W.lines) + "\n"


def figures():
    d = design()
    (ls, ss), (ll, sl) = d["short"], d["long"]
    short = channel("short", ls, False, ss)
    longc = channel("long", ll, True, sl)
    fig = {"short_len_mm": ls * 1e3, "long_board_len_mm": ll * 1e3,
           "short_loss_scale": ss, "long_loss_scale": sl,
           "short_loss_db": loss_db(short), "long_loss_db": loss_db(longc),
           "package_loss_db": loss_db(package(False)),
           "short_bulk_delay_ns": bulk_delay(short) * 1e9, "long_bulk_delay_ns": bulk_delay(longc) * 1e9}
    f = np.linspace(50e6, 3e9, 60)
    for kind, l, els in (("short", ls, short), ("long", ll, longc)):
        cont = -20 * np.log10(abs(BOARD.continuous_s21(f, l)))
        if kind == "long":
            cont += -20 * np.log10(abs(s21(package(False), f)))
        net = -20 * np.log10(abs(s21(els, f)))
        fig[f"{kind}_loss_3g_db"] = float(net[-1])
        fig[f"{kind}_dev_from_continuous_db"] = float(np.max(abs(net - cont)))
    u = BOARD.u(np.array([F0]))[0]
    fig["board_skin_db_per_m"] = float(8.686 * BOARD.ks * skin_unit(np.array([F0]))[0].real / (2 * Z0))
    fig["board_diel_db_per_m"] = float(8.686 * u.real) - fig["board_skin_db_per_m"]
    fig["board_rdc_db_per_m"] = float(8.686 * RDC / (2 * Z0))
    return fig


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--check", action="store_true")
    ap.add_argument("--print", action="store_true")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args()
    if a.print:
        for k, v in figures().items():
            print(f"{k} = {v:.6g}")
        return 0
    text = netlist()
    if a.check:
        p = pathlib.Path(a.out)
        if not p.exists() or p.read_text() != text:
            print(f"{a.out} differs from a fresh generation", file=sys.stderr)
            return 1
        return 0
    pathlib.Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
