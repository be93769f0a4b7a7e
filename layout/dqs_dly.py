#!/usr/bin/env python3
"""DQS delay line layout"""
import os
import sys

import klayout.db as db

SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'blocks', 'dqs_dly.sp')


def read_sizes(path):
    """Read each device's W and L (um) from the schematic, by subcircuit and name."""
    sizes, sub = {}, None
    for line in open(path):
        f = line.split('$')[0].split()
        if not f:
            continue
        if f[0].lower() == '.subckt':
            sub = f[1]
        elif f[0].lower() == '.ends':
            sub = None
        elif f[0][0] in 'Xx' and sub:
            kv = dict(t.split('=', 1) for t in f if '=' in t)
            sizes[(sub, f[0])] = {k: v for k, v in kv.items() if k in ('w', 'l')}
    return sizes


def size(sizes, sub, name, key):
    """One device's W or L; a missing or non-numeric one stops the build."""
    try:
        return float(sizes[(sub, name)][key])
    except (KeyError, ValueError):
        sys.exit('dqs_dly: no numeric %s for %s in %s of blocks/dqs_dly.sp' % (key, name, sub))


# Size every device from blocks/dqs_dly.sp (W, L in um), one line a device
S = read_sizes(SCHEMATIC)
INV = dict(wp=size(S, 'dqs_dly_inv', 'XP', 'w'), wn=size(S, 'dqs_dly_inv', 'XN', 'w'), l=size(S, 'dqs_dly_inv', 'XN', 'l'))
SINV = dict(wp=size(S, 'dqs_dly_sinv', 'XP', 'w'), wn=size(S, 'dqs_dly_sinv', 'XN', 'w'), l=size(S, 'dqs_dly_sinv', 'XN', 'l'))
KINV = dict(wp=size(S, 'dqs_dly_kinv', 'XP', 'w'), wn=size(S, 'dqs_dly_kinv', 'XN', 'w'), l=size(S, 'dqs_dly_kinv', 'XN', 'l'), nf=4)
TG = dict(wp=size(S, 'dqs_dly_tg', 'XP', 'w'), wn=size(S, 'dqs_dly_tg', 'XN', 'w'), l=size(S, 'dqs_dly_tg', 'XN', 'l'))
FU_W = tuple(size(S, 'dqs_dly_path', 'Xu%d' % k, 'w') for k in range(3))
FU_L, FU_LC = size(S, 'dqs_dly_fu', 'XTN', 'l'), size(S, 'dqs_dly_fu', 'XCN', 'l')
DRV = dict(wp=size(S, 'dqs_dly_path', 'XFP', 'w'), wn=size(S, 'dqs_dly_path', 'XFN', 'w'), l=size(S, 'dqs_dly_path', 'XFN', 'l'))
BUF = tuple(dict(wp=size(S, 'dqs_dly_path', 'XB%dP' % i, 'w'), wn=size(S, 'dqs_dly_path', 'XB%dN' % i, 'w'),
                 l=size(S, 'dqs_dly_path', 'XB%dN' % i, 'l'), nf=nf) for i, nf in ((1, 1), (2, 3), (3, 10)))

LAYERS = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20),
              licon=(66, 44), li=(67, 20), mcon=(67, 44), m1=(68, 20),
              via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
              nsdm=(93, 44), psdm=(94, 20), npc=(95, 20))
LABELS = dict(li=(67, 5), m1=(68, 5), m2=(69, 5), m3=(70, 5))


def snap(v):
    return round(v / 0.005) * 0.005


class Pen:
    """Draw boxes in a cell, y flipped about oy when fy is -1."""

    def __init__(self, ly, cell, ox=0.0, oy=0.0, fy=1):
        self.ly, self.cell, self.ox, self.oy, self.fy = ly, cell, ox, oy, fy

    def at(self, ox, oy, fy):
        return Pen(self.ly, self.cell, self.ox + ox, self.oy + self.fy * oy, self.fy * fy)

    def r(self, lay, x0, y0, x1, y1):
        ya, yb = self.oy + self.fy * y0, self.oy + self.fy * y1
        box = db.DBox(snap(self.ox + min(x0, x1)), snap(min(ya, yb)),
                      snap(self.ox + max(x0, x1)), snap(max(ya, yb)))
        self.cell.shapes(self.ly.layer(*LAYERS[lay])).insert(box)

    def label(self, lay, x, y, text):
        t = db.DText(text, db.DTrans(db.DVector(snap(self.ox + x), snap(self.oy + self.fy * y))))
        self.cell.shapes(self.ly.layer(*LABELS[lay])).insert(t)

    # Place one contact or via with its pads
    def mcon(self, x, y, pad=True):
        self.r('mcon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        if pad:
            self.r('m1', x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def via1(self, x, y, pad=True):
        self.r('via', x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        if pad:
            self.r('m1', x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.r('m2', x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def via2(self, x, y):
        self.r('via2', x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.r('m2', x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.r('m3', x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def li(self, x, y0, y1):
        self.r('li', x - 0.085, y0, x + 0.085, y1)

    def hli(self, x0, x1, y):
        self.r('li', x0 - 0.085, y - 0.085, x1 + 0.085, y + 0.085)

    def hm1(self, x0, x1, y, h=0.32):
        self.r('m1', min(x0, x1) - 0.145, y - h / 2, max(x0, x1) + 0.145, y + h / 2)

    def vm2(self, x, y0, y1, w=0.26):
        self.r('m2', x - w / 2, min(y0, y1) - 0.13, x + w / 2, max(y0, y1) + 0.13)

    def hm2(self, x0, x1, y, w=0.26):
        self.r('m2', min(x0, x1) - 0.13, y - w / 2, max(x0, x1) + 0.13, y + w / 2)

    # Contact a poly gate: licon, poly pad, li pad, npc
    def gpad(self, x, y, li_to=None):
        self.r('licon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.r('poly', x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        lo, hi = y - 0.18, y + 0.18
        if li_to is not None:
            lo, hi = min(lo, li_to - 0.085), max(hi, li_to + 0.085)
        self.r('li', x - 0.085, lo, x + 0.085, hi)
        self.r('npc', x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def contacts(p, x, y0, y1):
    """Contact a diffusion column; return the licon centres."""
    n = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    c0 = (y0 + y1) / 2 - (n - 1) * 0.17
    ys = [snap(c0 + i * 0.34) for i in range(n)]
    for y in ys:
        p.r('licon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return ys


def island(p, x0, y0, w, gates):
    """Draw one diffusion island; return column and gate centres, end and contacts."""
    xs, gx = [snap(x0 + 0.145)], []
    for L in gates:
        g = snap(xs[-1] + 0.145 + L / 2)
        gx.append(g)
        xs.append(snap(g + L / 2 + 0.145))
    x1 = xs[-1] + 0.145
    p.r('diff', x0, y0, x1, y0 + w)
    cys = [contacts(p, x, y0, y0 + w) for x in xs]
    return xs, gx, x1, cys


def mcol(p, x, y0, y1):
    """Strap a contacted li column with met1."""
    n = max(1, int((y1 - y0 - 0.17) / 0.38 + 1e-6) + 1)
    c0 = (y0 + y1) / 2 - (n - 1) * 0.19
    for i in range(n):
        y = snap(c0 + i * 0.38)
        p.r('mcon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    p.r('m1', x - 0.145, y0 - 0.06, x + 0.145, y1 + 0.06)


class Row:
    """Vertical plan of one row: vss at 0, vdd at h, n below the gap, p above."""

    def __init__(self, g0, h):
        self.g0, self.g1, self.h = g0, g0 + 1.2, h
        self.ya, self.yp, self.yb = g0 + 0.3, g0 + 0.6, g0 + 0.9


def cmos(p, row, x0, wp, wn, L, roles, pads=True, strap=False):
    """Draw n and p islands sharing columns (S to the rails, D across the gap)."""
    nf = len(roles) - 1
    xs, gx, x1, ncy = island(p, x0, row.g0 - wn, wn, [L] * nf)
    _, _, _, pcy = island(p, x0, row.g1, wp, [L] * nf)
    for x, role, nc, pc in zip(xs, roles, ncy, pcy):
        nlo, nhi = nc[0] - 0.185, nc[-1] + 0.185
        plo, phi = pc[0] - 0.185, pc[-1] + 0.185
        if role == 'S':
            p.li(x, 0, nhi)
            p.li(x, plo, row.h)
            if strap:
                mcol(p, x, nc[0] - 0.085, nc[-1] + 0.085)
                p.r('m1', x - 0.145, 0, x + 0.145, nc[-1] + 0.145)
                mcol(p, x, pc[0] - 0.085, pc[-1] + 0.085)
                p.r('m1', x - 0.145, pc[0] - 0.145, x + 0.145, row.h)
        elif role == 'D':
            p.li(x, nlo, phi)
            if strap:
                mcol(p, x, nc[0] - 0.085, pc[-1] + 0.085)
        else:
            p.li(x, nlo, nhi)
            p.li(x, plo, phi)
    for g in gx:
        p.r('poly', g - L / 2, row.g0 - wn - 0.13, g + L / 2, row.g1 + wp + 0.13)
    padx = [x for x, role in zip(xs, roles) if role == 'S'] if pads else []
    if pads == 'first':
        padx = padx[:1]
    if padx:
        for x in padx:
            p.gpad(x, row.yp)
        p.r('npc', min(padx) - 0.185, row.yp - 0.185, max(padx) + 0.185, row.yp + 0.185)
        p.r('poly', min(padx + gx) - 0.135, row.yp - 0.165, max(padx + gx) + 0.075, row.yp + 0.165)
    return xs, gx, x1, ncy, pcy


def switch(p, row, x0, wn, wp, L, nf, ntrk, ptrk):
    """Draw n and p switches in parallel with gates contacted in the code bands.

    ntrk and ptrk give each gate's band track y; columns cross the gap."""
    xs, gx, x1, ncy = island(p, x0, row.g0 - wn, wn, [L] * nf)
    _, _, _, pcy = island(p, x0, row.g1, wp, [L] * nf)
    for x, nc, pc in zip(xs, ncy, pcy):
        p.li(x, nc[0] - 0.185, pc[-1] + 0.185)
    off = [0.0] if nf == 1 else [-0.06 if i % 2 == 0 else 0.06 for i in range(nf)]
    for g, o, yn, yq in zip(gx, off, ntrk, ptrk):
        p.r('poly', g - L / 2, yn, g + L / 2, row.g0 + 0.13)
        p.r('poly', g - L / 2, row.g1 - 0.13, g + L / 2, yq)
        p.gpad(g + o, yn)
        p.mcon(g + o, yn, pad=False)
        p.gpad(g + o, yq)
        p.mcon(g + o, yq, pad=False)
    return xs, gx, x1, ncy, pcy


def dummy(p, r, x0):
    """Draw an inverter-shaped dummy, its n tied to vss and its p to vdd."""
    L, wn, wp = INV['l'], INV['wn'], INV['wp']
    xs, gx, _, ncy = island(p, x0, r.g0 - wn, wn, [L])
    _, _, _, pcy = island(p, x0, r.g1, wp, [L])
    yn, yq = r.g0 + 0.275, r.g1 - 0.32
    for x, nc, pc in zip(xs, ncy, pcy):
        p.li(x, 0, yn if x == xs[0] else nc[-1] + 0.185)
        p.li(x, yq if x == xs[0] else pc[0] - 0.185, r.h)
    g = gx[0]
    p.r('poly', g - L / 2, r.g0 - wn - 0.13, g + L / 2, yn + 0.165)
    p.r('poly', g - L / 2, yq - 0.165, g + L / 2, r.g1 + wp + 0.13)
    for y in (yn, yq):
        p.gpad(xs[0], y)
        p.r('poly', xs[0] - 0.135, y - 0.165, g + L / 2, y + 0.165)
    p.r('npc', xs[0] - 0.185, yn - 0.185, xs[0] + 0.185, yq + 0.185)


def rails(p, x0, x1, y):
    """Draw one rail: tap strip, li, met1 and contacts."""
    # Keep the tap inside the well's ends
    p.r('tap', x0 + 0.25, y - 0.14, x1 - 0.25, y + 0.14)
    p.r('li', x0, y - 0.17, x1, y + 0.17)
    p.r('m1', x0, y - 0.24, x1, y + 0.24)
    x = x0 + 0.5
    while x + 0.5 < x1:
        p.r('licon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        x += 0.34
    x = x0 + 0.3
    while x + 0.3 < x1:
        p.r('mcon', x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        x += 0.38


# Plan the rows: the chain row (and code rows) and the tree row
_WN_A = max(INV['wn'], SINV['wn'], KINV['wn'] / KINV['nf'])
_WP_A = max(INV['wp'], SINV['wp'], KINV['wp'] / KINV['nf'])
ROW_A = Row(snap(max(1.6, 0.76 + _WN_A)), 0)  # n diff 0.62 um above the tap
ROW_A.h = snap(ROW_A.g1 + _WP_A + 0.47)
TRK = 0.40                                   # band track pitch
NTRK = [0.55 + TRK * i for i in range(8)]    # n band tracks from the vss rail
NB = NTRK[-1] + 0.18 + 0.17 + 0.04           # lowest switch ndiff edge
ROW_B = Row(snap(NB + TG['wn']), 0)
_p_top = ROW_B.g1 + TG['wp'] - 0.06 + 0.1 + 0.17 + 0.18
ROW_B.h = snap(_p_top + TRK * 7 + 0.55)
PTRK = [ROW_B.h - 0.55 - TRK * i for i in range(8)]
T1 = NB - 0.44                                 # met2 track of the a2 nets
Y4 = 1.55                                      # met3 track of a4
YS = T1                                        # met3 shield between a3 and a4
YV = ROW_B.g0 - 0.42                           # via row on the n columns
TREE_CODES = ['c3', 'c3b', 'c4', 'c4b', 'c5', 'c5b', 'c6', 'c6b']
CELL_W = 3.0                                   # chain cell pitch
XL, XR = -7.6, 80.0                            # row ends
A = 4.95                                       # path offset: the code rows' vss rails
H1, H2 = ROW_B.h, ROW_A.h


def band_layers(p, row, x0, x1):
    """Draw one row's implants and its well."""
    p.r('psdm', x0, -0.3, x1, 0.3)
    p.r('nsdm', x0, 0.3, x1, row.yp)
    p.r('psdm', x0, row.yp, x1, row.h - 0.3)
    p.r('nsdm', x0, row.h - 0.3, x1, row.h + 0.3)
    p.r('nwell', x0, row.g0 + 0.7, x1, row.h + 0.35)


def chain_cell(ly):
    """Draw one delay cell: two inverters and the tap buffer."""
    c = ly.create_cell('dqs_dly_cell')
    p = Pen(ly, c)
    r = ROW_A
    x1s, _, _, _, _ = cmos(p, r, 0.135, INV['wp'], INV['wn'], INV['l'], 'SD')
    x2s, _, _, _, _ = cmos(p, r, 1.135, INV['wp'], INV['wn'], INV['l'], 'SD')
    x3s, _, _, nc, pc = cmos(p, r, 2.135, SINV['wp'], SINV['wn'], SINV['l'], 'SN')
    # Join m to the second gate, out to the tap buffer and the next cell
    p.hli(x1s[1], x2s[0], r.yp)
    p.hli(x2s[1], CELL_W + x1s[0], r.yp)
    # Strap the tap over the gap in met1, leave in met2 towards the vdd rail
    xt = x3s[1]
    p.mcon(xt, nc[1][0])
    yt = (pc[1][0] + pc[1][-1]) / 2
    p.mcon(xt, yt)
    p.r('m1', xt - 0.145, nc[1][0] - 0.16, xt + 0.145, yt + 0.16)
    p.via1(xt, yt)
    p.vm2(xt, yt, r.h - 0.13)
    return c, x1s[0], xt


def tgpair(p, row, x0, code):
    """Draw one mux level pair: a (left) passes while the code is low."""
    i, ib = TREE_CODES.index(code), TREE_CODES.index(code + 'b')
    xs, gx, x1, _, _ = switch(p, row, x0, TG['wn'], TG['wp'], TG['l'], 2,
                              [NTRK[ib], NTRK[i]], [PTRK[i], PTRK[ib]])
    p.r('npc', gx[0] - 0.305, min(NTRK[i], NTRK[ib]) - 0.185, gx[1] + 0.305, max(NTRK[i], NTRK[ib]) + 0.185)
    p.r('npc', gx[0] - 0.305, min(PTRK[i], PTRK[ib]) - 0.185, gx[1] + 0.305, max(PTRK[i], PTRK[ib]) + 0.185)
    return xs, gx


def path_cell(ly, cell_chain, xin, xtap):
    """Draw one path: the tree row below, the chain row above (flipped)."""
    c = ly.create_cell('dqs_dly_path')
    p = Pen(ly, c)
    rb, ra = ROW_B, ROW_A
    # Lay the rails, implants and wells of both rows
    rails(p, XL, XR, 0)
    rails(p, XL, XR, H1)
    rails(p, XL, XR, H1 + H2)
    band_layers(p, rb, XL, XR)
    pa = p.at(0, H1 + H2, -1)
    pa.r('psdm', XL, -0.3, XR, 0.3)
    pa.r('nsdm', XL, 0.3, XR, ra.yp)
    pa.r('psdm', XL, ra.yp, XR, ra.h - 0.3)
    pa.r('nwell', XL, ra.g0 + 0.7, XR, ra.h)

    # Step the chain cells and the end dummy
    for k in range(16):
        c.insert(db.DCellInstArray(cell_chain.cell_index(),
                                   db.DTrans(db.DTrans.M0, db.DVector(k * CELL_W, H1 + H2))))
    xe, _, _, _, _ = cmos(pa, ra, 16 * CELL_W + 0.135, INV['wp'], INV['wn'], INV['l'], 'SD')
    # Put equal dummies at both ends of the chain
    dummy(pa, ra, -1.0 + 0.135)
    dummy(pa, ra, 16 * CELL_W + 1.135)
    # Bring the input in on met1 over the dummy
    pa.mcon(xin, ra.yp)
    pa.hm1(-1.6, xin, ra.yp)
    pin_in = (-1.6, H1 + H2 - ra.yp)

    # Place the mux tree under its taps, each node centred between its two
    # inputs so that both routes into a node are mirror images
    mids = [6 * j + 4.24 for j in range(8)]
    l1 = [tgpair(p, rb, m - 0.585, 'c3') for m in mids]
    l2 = [tgpair(p, rb, 12 * k + 7.24 - 0.585, 'c4') for k in range(4)]
    l3, inv = [], []
    for q in range(2):
        c3 = 24 * q + 13.24
        xl, _, _, _, _ = cmos(p, rb, c3 - 1.585, INV['wp'], INV['wn'], INV['l'], 'SD')
        l3.append(tgpair(p, rb, c3 - 0.585, 'c5'))
        xr, _, _, _, _ = cmos(p, rb, c3 + 0.855, INV['wp'], INV['wn'], INV['l'], 'DS')
        inv += [(xl[0], xl[1]), (xr[1], xr[0])]   # (gate pad, output) each
    l4 = tgpair(p, rb, 25.24 - 0.585, 'c6')

    # Route each tap down to its first-level input
    yj = PTRK[1] + 0.2
    for k in range(16):
        xt = k * CELL_W + xtap
        xs = l1[k // 2][0]
        xd = xs[0] if k % 2 == 0 else xs[2]
        p.vm2(xt, H1, yj)
        p.hm2(xt, xd, yj)
        p.vm2(xd, yj, rb.yb)
        p.mcon(xd, rb.yb)
        p.via1(xd, rb.yb)

    def down(x, ytrk, y=YV):
        p.mcon(x, y)
        p.via1(x, y)
        p.vm2(x, y, ytrk)

    # Join the first two levels in the gap, a2 to the inverters in met2
    for k in range(4):
        a, b, l2x = l1[2 * k][0], l1[2 * k + 1][0], l2[k][0]
        # Cross both inputs' columns alike: the route crosses one, a stub
        # the other, so the coupling across the switch is equal
        for src, dst, far in ((a[1], l2x[0], a[0] - 0.3), (b[1], l2x[2], b[2] + 0.3)):
            p.mcon(src, rb.ya)
            p.mcon(dst, rb.ya)
            p.hm1(far, dst, rb.ya)
        xg, xo = inv[k]
        down(l2x[1], T1)
        p.gpad(xg, rb.yp, li_to=rb.ya)
        down(xg, T1, rb.ya)
        p.hm2(l2x[1], xg, T1)
        # Run a2 under the other input's route too, so both see it alike
        p.hm2(l2x[1], l2x[1] - (3.0 if xg > l2x[1] else -3.0), T1)
        # Join each inverter to its third-level input in li
        dst = l3[k // 2][0][0 if k % 2 == 0 else 2]
        p.hli(xo, dst, rb.yp)
    # Carry a3 in met3 over the gap, clear of the a2 tracks
    for k in range(2):
        src, dst = l3[k][0][1], l4[0][0 if k == 0 else 2]
        for xx in (src, dst):
            p.mcon(xx, rb.yb)
            p.via1(xx, rb.yb)
            p.via2(xx, rb.yb)
        p.r('m3', min(src, dst) - 0.2, rb.yb - 0.2, max(src, dst) + 0.2, rb.yb + 0.2)
    # Give the outer taps the same met3 above them, tied to vss
    xm = l4[0][1]
    for x0, x1, xt in ((1.24, 12.44, 1.2), (2 * xm - 12.44, 2 * xm - 1.24, 47.3)):
        p.r('m3', x0 - 0.2, rb.yb - 0.2, x1 + 0.2, rb.yb + 0.2)
        p.via2(xt, rb.yb)
        p.vm2(xt, 0, rb.yb)
        p.via1(xt, 0)

    # Draw the output part: fine codes' taps, driver, fine units, buffers
    xv = [47.8 + 0.8 * i for i in range(6)]   # c0 c0b c1 c1b c2 c2b
    xd, _, _, _, _ = cmos(p, rb, 52.6, DRV['wp'], DRV['wn'], DRV['l'], 'SD')
    # Carry a4 to the driver in met3 over the n band, and mirror it over
    # the tree's left half with a track tied to vss
    x4 = l4[0][1]
    for xx in (x4, xd[0]):
        p.mcon(xx, rb.ya)
        p.via1(xx, rb.ya)
        p.vm2(xx, rb.ya, Y4)
        p.via2(xx, Y4)
    p.r('m3', x4 - 0.2, Y4 - 0.2, xd[0] + 0.2, Y4 + 0.2)
    p.r('m3', 2 * x4 - xd[0] - 0.2, Y4 - 0.2, x4 - 0.6, Y4 + 0.2)
    p.via2(1.2, Y4)
    p.vm2(1.2, 0, Y4)
    p.via1(1.2, 0)
    # Shield the a3 tracks from a4 with a vss track over all the a2 tracks
    p.r('m3', 7.0 - 0.2, YS - 0.2, 2 * x4 - 7.0 + 0.2, YS + 0.2)
    for xt in (x4 - 0.74, x4 + 0.74):
        p.via2(xt, YS)
        p.vm2(xt, 0, YS)
        p.via1(xt, 0)
    p.gpad(xd[0], rb.yp, li_to=rb.ya)
    # Draw every fine load as copies of the smallest unit, each copy a
    # switch, its MOS load beside the u column and the poly bar between, so
    # that u's wiring keeps the binary weights. Copies pair up mirrored
    # about their loads (u joined in li), pairs share one f column (u
    # joined in met1 over it).
    w0 = FU_W[0]
    for k, w in enumerate(FU_W):
        if abs(w - w0 * 2 ** k) > 1e-6:
            sys.exit('dqs_dly: fine unit %d is %g um, not %d times %g' % (k, w, 2 ** k, w0))
    fcols, x = [xd[1]], 53.6

    def load(xs0, xu):
        """Draw one MOS load beside u; return its end."""
        xc, gxc, xe, _, _ = cmos(p, rb, xs0, w0, w0, FU_LC, 'SS', pads=False)
        p.gpad(xu, rb.yp)
        p.r('poly', min(xu, gxc[0]) - 0.135, rb.yp - 0.165, max(xu, gxc[0]) + 0.135, rb.yp + 0.165)
        return xe

    def sw(x0, nf, k):
        """Draw one switch island of nf copies' switches; return its columns."""
        xs, gx, xe, _, _ = switch(p, rb, x0, w0, w0, FU_L, nf, [NTRK[k]] * nf, [PTRK[k]] * nf)
        p.r('npc', gx[0] - 0.305, NTRK[k] - 0.185, gx[-1] + 0.305, NTRK[k] + 0.185)
        p.r('npc', gx[0] - 0.305, PTRK[k] - 0.185, gx[-1] + 0.305, PTRK[k] + 0.185)
        return xs, gx, xe

    for k in range(3):
        gates = []
        if k == 0:
            xs, gx, xe = sw(x, 1, k)
            gates += gx
            fcols.append(xs[0])
            x = load(xe + 0.27, xs[1]) + 0.27
        else:
            # A pair: switch, two loads, switch; pairs share the f column
            xs, gx, xe = sw(x, 1, k)
            gates += gx
            fcols.append(xs[0])
            us = [xs[1]]
            xa = load(xe + 0.27, xs[1])
            xl = xa + 0.27
            for pair in range(2 ** (k - 1)):
                # Second load of the pair, then the next switch island
                xc, gxc, xe2, _, _ = cmos(p, rb, xl, w0, w0, FU_LC, 'SS', pads=False)
                last = pair == 2 ** (k - 1) - 1
                xs2, gx2, xe3 = sw(xe2 + 0.27, 1 if last else 2, k)
                gates += gx2
                p.gpad(xs2[0], rb.yp)
                p.r('poly', gxc[0] - 0.135, rb.yp - 0.165, xs2[0] + 0.135, rb.yp + 0.165)
                p.hli(us[-1], xs2[0], rb.yp)
                fcols.append(xs2[1])
                if last:
                    break
                # Join this pair's u to the next pair's over the shared f
                for xx in (xs2[0], xs2[2]):
                    p.mcon(xx, rb.ya)
                p.hm1(xs2[0], xs2[2], rb.ya)
                us = [xs2[2]]
                xl = load(xe3 + 0.27, xs2[2]) + 0.27
            x = xe3 + 0.27
        # Tie the codes' taps to the band tracks
        p.hm1(xv[2 * k] - 0.05, max(gates) + 0.2, NTRK[k], h=0.26)
        p.hm1(xv[2 * k + 1] - 0.05, max(gates) + 0.2, PTRK[k], h=0.26)
        for xx, yy in ((xv[2 * k], NTRK[k]), (xv[2 * k + 1], PTRK[k])):
            p.via1(xx, yy, pad=False)
    # Buffer the fine node
    xb1, _, x1, _, _ = cmos(p, rb, x, BUF[0]['wp'], BUF[0]['wn'], BUF[0]['l'], 'SD')
    fcols.append(xb1[0])
    p.gpad(xb1[0], rb.yp, li_to=rb.yb)
    for xx in fcols:
        p.mcon(xx, rb.yb)
    p.hm1(fcols[0], fcols[-1], rb.yb)
    prev = xb1[1]
    for b in BUF[1:]:
        nf = b['nf']
        roles = ''.join('S' if i % 2 == 0 else 'D' for i in range(nf + 1))
        xs, _, x1, _, _ = cmos(p, rb, x1 + 0.27, snap(b['wp'] / nf), snap(b['wn'] / nf), b['l'], roles, strap=True)
        p.hli(prev, xs[0], rb.yp)
        dcols = [xx for xx, role in zip(xs, roles) if role == 'D']
        xend = dcols[-1] if roles[-1] == 'D' else x1 + 0.5
        p.r('m1', dcols[0] - 0.145, rb.g0 + 0.3, xend + 0.145, rb.g1 - 0.3)
        prev = dcols[-1]
    pin_out = (x1 + 0.5, rb.yp)

    # Extend the tree codes' band tracks to the left taps
    xcode = [-5.4 + 0.6 * i for i in range(8)]   # c3 c3b c4 c4b .. c6b
    xlast = l1[-1][1][1] + 0.2
    for i in range(8):
        p.hm1(xcode[i] - 0.05, xlast, NTRK[i], h=0.26)
        p.hm1(xcode[i] - 0.05, xlast, PTRK[i], h=0.26)
        p.via1(xcode[i], NTRK[i], pad=False)
        p.via1(xcode[i], PTRK[i], pad=False)
    return c, pin_in, pin_out, xcode, xv


def kpair(p, r, x0):
    """Draw half of one code bit's two drivers (code to cb, cb to c); return the taps."""
    nf = KINV['nf'] // 2
    wp, wn = snap(KINV['wp'] / KINV['nf']), snap(KINV['wn'] / KINV['nf'])
    roles = ''.join('S' if i % 2 == 0 else 'D' for i in range(nf + 1))
    xb, _, x1, _, _ = cmos(p, r, x0, wp, wn, KINV['l'], roles)
    xt, _, x2, _, _ = cmos(p, r, x1 + 0.4, wp, wn, KINV['l'], roles)
    # Take the code in at yb, cb out at ya, c out at yb
    xk = xb[0] - 0.25
    p.gpad(xb[0], r.yp, li_to=r.yb)
    p.mcon(xb[0], r.yb)
    p.hm1(xk, xb[0], r.yb)
    p.via1(xk, r.yb)
    xa, xc = x2 + 0.3, x2 + 0.84
    for x in xb[1::2]:
        p.mcon(x, r.ya)
    for x in xt[0::2]:
        p.gpad(x, r.yp, li_to=r.ya)
        p.mcon(x, r.ya)
    p.hm1(xb[1], xa, r.ya)
    for x in xt[1::2]:
        p.mcon(x, r.yb)
    p.hm1(xt[1], xc, r.yb)
    p.via1(xa, r.ya)
    p.via1(xc, r.yb)
    return (xk, r.yb), (xa, r.ya), (xc, r.yb)


def code_rows(top, xcode, xv):
    """Draw the code drivers as two rows mirrored about the axis, half of
    every driver in each, and route them to the verticals in met3 tracks
    that are mirrored too: the paths see the same shapes either side."""
    r = ROW_A
    up, lo = top.at(0, H2, -1), top.at(0, -H2, 1)
    for pen in (up, lo):
        rails(pen, XL, XR, 0)
        rails(pen, XL, XR, r.h)
        band_layers(pen, r, XL, XR)
    pins = {}
    chan = [0.35 + 0.7 * j for j in range(8)]
    for k in range(7):
        x0 = 0.5 + (k - 3) * 4.2 if k >= 3 else 52.5 + k * 4.2
        for pen in (up, lo):
            (xk, yk), (xa, ya), (xc, yc) = kpair(pen, r, x0)
        pins['code%d' % k] = (xk, H2 - yk)
        top.vm2(xk, -(H2 - yk), H2 - yk)
        if k >= 3:
            i = 2 * (k - 3)
            ends = ((xa, ya, xcode[i + 1], i + 1), (xc, yc, xcode[i], i))
        else:
            ends = ((xa, ya, xv[2 * k + 1], 2 * k + 1), (xc, yc, xv[2 * k], 2 * k))
        for xs, ys, xd, j in ends:
            # Join the halves, run to the vertical on a track each side
            yt, yh = chan[j], H2 - ys
            top.vm2(xs, -max(yt, yh), max(yt, yh), w=0.37)
            for y in (yt, -yt):
                top.via2(xs, y)
                top.via2(xd, y)
                top.r('m3', min(xs, xd) - 0.2, y - 0.2, max(xs, xd) + 0.2, y + 0.2)
    return pins


def build(out):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell('dqs_dly')
    for name, v in (('inv', INV), ('sinv', SINV), ('kinv', KINV), ('tg', TG), ('driver', DRV),
                    ('b1', BUF[0]), ('b2', BUF[1]), ('b3', BUF[2])):
        print('dqs_dly: %-6s' % name, ' '.join('%s=%g' % kv for kv in v.items()))
    print('dqs_dly: fine units w=%s l=%g load l=%g' % (FU_W, FU_L, FU_LC))
    print('dqs_dly: chain cell')
    cchain, xin, xtap = chain_cell(ly)
    print('dqs_dly: path')
    cpath, pin_in, pin_out, xcode, xv = path_cell(ly, cchain, xin, xtap)
    # Mirror the two paths about the axis
    top.insert(db.DCellInstArray(cpath.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, A))))
    top.insert(db.DCellInstArray(cpath.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, -A))))
    p = Pen(ly, top)
    print('dqs_dly: code row, verticals, straps')
    pins = code_rows(p, xcode, xv)
    for name, (x, y) in pins.items():
        p.label('m1', x, y, name)
    # Run the code verticals between the two paths' bands
    for i, x in enumerate(xcode):
        p.vm2(x, -A - PTRK[i], A + PTRK[i])
    for i, x in enumerate(xv):
        k = i // 2
        yt = NTRK[k] if i % 2 == 0 else PTRK[k]
        p.vm2(x, -A - yt, A + yt)
    # Strap the rails at both ends
    yv = [A, A + H1, A + H1 + H2, -A, -A - H1, -A - H1 - H2, 0.0]
    nets = ['vss', 'vdd', 'vss', 'vss', 'vdd', 'vss', 'vdd']
    for xs, net in (((XL + 0.3, XR - 0.9), 'vss'), ((XL + 0.9, XR - 0.3), 'vdd')):
        for x in xs:
            p.r('m2', x - 0.2, min(yv) - 0.3, x + 0.2, max(yv) + 0.3)
            for y, n in zip(yv, nets):
                if n == net:
                    p.via1(x, y)
            p.label('m2', x, A if net == 'vss' else 0.0, net)
    # Label the ports
    p.label('m1', pin_in[0], A + pin_in[1], 'dqs')
    p.label('m1', pin_in[0], -A - pin_in[1], 'dqsb')
    p.label('m1', pin_out[0], A + pin_out[1], 'dqs_d')
    p.label('m1', pin_out[0], -A - pin_out[1], 'dqs_db')
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    ly.write(out)
    print('dqs_dly: wrote', out)


if __name__ == '__main__':
    build(sys.argv[1] if len(sys.argv) > 1 else 'build/layout/dqs_dly.gds')
