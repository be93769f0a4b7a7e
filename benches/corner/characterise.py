#!/usr/bin/env python3
"""Model tables at one corner."""
import argparse
import os
import pathlib
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import edge, table, wave  # noqa: E402
from corner.lane import HOLD_CELLS, _subckt, idle_pad  # noqa: E402
from corner.runner import (EDGE, UI, Bench, Corner, SimError, bit_stream_pwl,  # noqa: E402
                           deck, levels_pwl, run_ngspice)

GENERATOR = "benches/corner/characterise.py"
DRAM_EDGE = 80e-12       # the DRAM model's PWL edges
JOBS = int(os.environ.get("CONDAX_JOBS", "2"))   # ngspice runs at once

# Codes a table samples: every fourth coarse delay tap, every other fine step
# of tap 8 and the last code (a delay code costs about 32 CPU-s on the read
# clock path at tt); every slew code, whose waves the model takes as they are,
# and three duty codes (the DC tables take every code).
DELAY_CODES = [0, 32, 64, 66, 68, 70, 96, 127]
SLEW_CODES = list(range(16))
DUTY_CODES = [0, 8, 15]
SLEW_AIM = (3.5 * 5.5) ** 0.5   # V/ns, as the logic's slew step
NOMINAL = dict(pd_code=32, odt_code=32, slew=7, duty=8)


# ---------------------------------------------------------------- decks
def pad_line(name, dq_i, oe, odt_en, odt2_en, pad, pfx, odt_supply="vddq_odt", cell="condax_pad"):
    """One pad assembly (condax_pad, or condax_pad_idle for a pad whose
    driver stays off) with its code nets named pfx + port."""
    pins = ([dq_i, oe, odt_en, odt2_en] + [f"{pfx}pd_code{k}" for k in range(6)]
            + [f"{pfx}slew{k}" for k in range(4)] + [f"{pfx}duty{k}" for k in range(4)]
            + [f"{pfx}odt_code{k}" for k in range(6)] + [pad, "vdd", "vddq", odt_supply, "0"])
    return f"X{name} " + " ".join(pins) + f" {cell}"


def pad_codes(b, pfx, codes):
    b.bus(f"{pfx}pd_code", codes["pd_code"], 6)
    b.bus(f"{pfx}slew", codes["slew"], 4)
    b.bus(f"{pfx}duty", codes["duty"], 4)
    b.bus(f"{pfx}odt_code", codes["odt_code"], 6)


def alter_bus(c, name, value, n):
    return [f"alter v{name}{k}_s dc = {((value >> k) & 1) * c.vdd:.4f}" for k in range(n)]


def control_deck(c, title, body, control):
    """A plain deck (runner.deck's includes, supplies and options) with its
    own control section. Bypass is off: it moves edges by picoseconds."""
    text = deck(c, title, body + "\n.options bypass=0", None, None, None, None)
    head = text[:text.rindex(".end")]
    return head + "\n".join([".control", "set num_threads=1", "set wr_singlescale",
                             "set wr_vecnames"] + control + [".endc", ".end", ""])


def run(c, name, text):
    rundir = c.dir / "characterise" / name
    cpu = run_ngspice(rundir, text, timeout=1800)
    return rundir, cpu


def tran_block(c, tstep, tstop, fname, saves):
    return [f"tran {tstep:.3e} {tstop:.4e}", f"wrdata {fname} {' '.join(saves)}", "destroy all"]


# ---------------------------------------------------------------- pad drive
MUX_CELLS = ("tx_ser_inv", "tx_ser_mux2")


def mux_cells(text=None):
    """The serialiser's output mux and its inverter, copied from
    blocks/tx_ser.sp under names of their own: a pad is driven as in the
    slice, by the mux's output stage into its 20 fF of wire."""
    src = (ROOT / "blocks" / "tx_ser.sp").read_text() if text is None else text
    out = []
    for name in MUX_CELLS:
        body = "\n".join(_subckt(src, name))
        for other in MUX_CELLS:
            body = re.sub(rf"\b{other}\b", other.replace("tx_ser_", "pad_drive_"), body)
        out.append(body)
    return "\n".join(out) + "\n"


def mux_sources(b, c, bits, t0, name, idle=1):
    """The mux's inputs for one bit stream launched at t0, at the idle level
    before: line a carries the even UIs and line b the odd ones, each
    changing in the middle of the other's half, from the bench through 100
    ohm. t0 must leave half a UI for the first change."""
    if t0 < 0.5 * UI + EDGE:
        raise SimError(f"mux bits launched at {t0:.3e} s leave no room for the first change")
    for line, phase in (("a", 0), ("b", 1)):
        ev = [(t0 + (k - 0.5) * UI, bit) for k, bit in enumerate(bits) if k % 2 == phase]
        b.src(f"{name}_d{line}", levels_pwl(ev, idle, c.vdd, EDGE), 100)


def mux_clocks(b, c, t0, tstop):
    """The mux's selects, m_ca high while the UI index is even and m_cb
    while it is odd: 800 MHz, through 100 ohm."""
    n = int((tstop - t0) / UI) + 2
    ca = [(t0 + k * UI - 0.5 * EDGE, 1 - k % 2) for k in range(n)]
    b.src("m_ca", levels_pwl(ca, 0, c.vdd, EDGE), 100)
    b.src("m_cb", levels_pwl([(t, 1 - lev) for t, lev in ca], 1, c.vdd, EDGE), 100)


# ---------------------------------------------------------------- DC tables
def code_sweep(b):
    """The code as a swept level, its six bits as static logic levels."""
    lines = [b.text(), "* the code: a swept level, its six bits as static logic levels",
             "Vcv cv 0 0"]
    for k in range(6):
        lines.append(f"Bcb{k} cb{k} 0 V = {{vdd}}*(floor((v(cv)+0.25)/{2 ** k})"
                     f" - 2*floor((v(cv)+0.25)/{2 ** (k + 1)}))")
    return lines


def dc_deck(c):
    """The ZQ pad (its leg on, the pad forced at VDDQ/2, the leg on its own
    supply) and the DQ pad in the calibration state (driver low, ODT on, pad
    forced at VDDQ/2, the legs on their own supply), vmid from a kit divider
    matched as the DAC's own. One DC sweep of the code (both tables' codes
    move together): each operating point starts from the last one."""
    b = Bench(c)
    b.static("zq_on_b", 0)
    b.static("zwclk", 0)
    for name, v in (("p_dqi", 0), ("p_oe", 1), ("p_odten", 1), ("p_odt2", 0)):
        b.static(name, v)
    b.bus("p_slew", NOMINAL["slew"], 4)
    b.bus("p_duty", NOMINAL["duty"], 4)
    b.bus("p_odt_code", NOMINAL["odt_code"], 6)
    lines = code_sweep(b)
    for k in range(6):
        for net in ("z_odt_code", "p_pd_code"):
            lines.append(f"R{net}{k} cb{k} {net}{k} 1k")
    zc = " ".join(f"z_odt_code{k}" for k in range(6))
    lines += ["Vvzq vddq_zq 0 {vdd}",
              f"XZQ {zc} zq_on_b zwclk vmid zq_hi zq vdd vddq_zq 0 condax_zq",
              "Vfzq zq 0 {vdd/2}",
              "* hold vmid as the DAC's divider does",
              "XRM1 vddq vmid 0 sky130_fd_pr__res_high_po w=1 l=120",
              "XRM2 vmid 0 0 sky130_fd_pr__res_high_po w=1 l=120",
              "Vvpo vddq_po 0 {vdd}",
              pad_line("PD", "p_dqi", "p_oe", "p_odten", "p_odt2", "pdpad", "p_", "vddq_po"),
              "Vfpd pdpad 0 {vdd/2}"]
    ctl = ["dc vcv 0 63 1", "wrdata dc.txt i(vvzq) i(vfpd) i(vvpo)"]
    return control_deck(c, "DC tables: ODT leg, pull-down", "\n".join(lines), ctl)


def dac_deck(c):
    """The Vref DAC with its wires, one DC sweep of both phases' codes. It
    runs apart from the pads: at ff (-40 C) every point of its sweep falls
    into gmin stepping, and in one circuit with the pads that took 140 CPU-s
    against 11 and 38 apart (doc/design-notes.md, the lane, 15)."""
    b = Bench(c)
    lines = code_sweep(b)
    for k in range(6):
        for net in ("vre", "vro"):
            lines.append(f"R{net}{k} cb{k} {net}{k} 1k")
    lines += ["XDAC " + " ".join(f"vre{k}" for k in range(6)) + " "
              + " ".join(f"vro{k}" for k in range(6)) + " vref_e vref_o vmid vddq 0 vref_dac",
              "Rw_ve vref_e vref_e_in 10", "Cw_ve vref_e_in 0 20f",
              "Rw_vo vref_o vref_o_in 10", "Cw_vo vref_o_in 0 20f"]
    ctl = ["dc vcv 0 63 1", "wrdata dac.txt v(vref_e) v(vref_o)"]
    return control_deck(c, "DC table: Vref DAC", "\n".join(lines), ctl)


def swept_codes(w, what):
    code = np.rint(w["v-sweep"]).astype(int)
    if list(code) != list(range(64)):
        raise SimError(f"{what} DC sweep: codes {code[:5]}..., expected 0 to 63")


def dc_tables(c):
    """Returns (odt, pulldown, dac) rows for every code, and the CPU seconds."""
    rundir, cpu = run(c, "dc", dc_deck(c))
    dacdir, cpu_dac = run(c, "dac", dac_deck(c))
    w = wave.read_wrdata(rundir / "dc.txt", ["i(vvzq)", "i(vfpd)", "i(vvpo)"], scale="v-sweep")
    swept_codes(w, "pads")
    wd = wave.read_wrdata(dacdir / "dac.txt", ["v(vref_e)", "v(vref_o)"], scale="v-sweep")
    swept_codes(wd, "DAC")
    half = c.vdd / 2
    i_leg = -w["i(vvzq)"]
    i_pd = -w["i(vfpd)"] - w["i(vvpo)"]
    if np.any(i_leg <= 0) or np.any(i_pd <= 0):
        raise SimError("DC sweep: a leg or pull-down current is not positive")
    odt = [(k, (c.vdd - half) / i_leg[k]) for k in range(64)]
    pd = [(k, half / i_pd[k]) for k in range(64)]
    dac = [(k, wd["v(vref_e)"][k] / c.vdd) for k in range(64)]
    return odt, pd, dac, cpu + cpu_dac


# ---------------------------------------------------------------- edges
E_T0 = 0.4e-9            # first data edge: half a UI after the mux's first change
E_HALF = 4 * UI          # 11110000: four UI high, four low
E_STOP = E_T0 + 2 * E_HALF + 2.4e-9   # the first lane's driver takes 1.1 ns at tt, 1.5 at ss


def channel_lines(kind, pad, far):
    """The short channel, or the long one with both neighbours quiet and
    terminated at both ends by the DRAM model."""
    if kind == "short":
        return [f"XCH_{pad} {pad} {far} 0 ch_short"]
    lines = [f"XCH_{pad} {pad} {far} {pad}_n1a {pad}_n1b {pad}_n2a {pad}_n2b 0 ch_long"]
    for i in (1, 2):
        for end in "ab":
            lines.append(f"XN{i}{end}_{pad} {pad}_n{i}{end} 0 0 vddq_dram vddq_dram 0 dram_dq "
                         "ohm={dram_ohm}")
    return lines


def edges_deck(c, points, codes, kind="short"):
    """The DQ pad writing 0000 1111 0 (after idle 1s), driven by a copy of the
    serialiser's output mux as in the slice, into the short or the long
    channel terminated by the DRAM model's Rtt; one transient a (slew, duty)
    point at the impedance codes given."""
    b = Bench(c)
    for name, v in (("e_oe", 1), ("e_odten", 0), ("e_odt2", 0)):
        b.static(name, v)
    pad_codes(b, "e_", codes)
    bits = [0] * 4 + [1] * 4 + [0] * (int((E_STOP - E_T0) / UI) - 7)
    mux_clocks(b, c, E_T0, E_STOP)
    mux_sources(b, c, bits, E_T0, "e_m")
    body = "\n".join([b.text(), mux_cells(), "XEM e_m_da e_m_db m_ca m_cb edqi vdd 0 pad_drive_mux2",
                      "Cw_edqi edqi 0 20f",
                      pad_line("E", "edqi", "e_oe", "e_odten", "e_odt2", "epad", "e_")]
                     + channel_lines(kind, "epad", "efar")
                     + ["XDR efar 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}"])
    ctl = []
    # Reset between points: at ff on the long channel an operating point
    # started from the last transient's solution went to -1.5 V.
    for s, d in points:
        ctl += alter_bus(c, "e_slew", s, 4) + alter_bus(c, "e_duty", d, 4)
        ctl += tran_block(c, 10e-12, E_STOP, f"e_{s}_{d}.txt", ["v(edqi)", "v(epad)"]) + ["reset"]
    return control_deck(c, f"edges: slew and duty codes at the DQ pad, {kind} channel", body, ctl)


def edge_figures(t, v, vi, vdd):
    """[rise_ps, fall_ps, tpd_rise_ps, tpd_fall_ps] of a pad v that falls,
    rises and falls again (0000 1111 0), its data input vi: 20 to 80% of the
    levels settled before the rise (low) and before the second fall (high);
    each delay from vi's crossing of vdd/2 to the pad's mid-swing crossing.
    The windows follow the pad's own edges (wave.band_edges), so that any
    latency is measured. Raises ValueError when the pad does not fall, rise
    and fall."""
    v = np.asarray(v, dtype=float)
    sw = v.max() - v.min()
    e, rising = wave.band_edges(t, v, v.min() + 0.25 * sw, v.min() + 0.75 * sw)
    if e.size < 3 or list(rising[:3]) != [False, True, False]:
        raise ValueError(f"the pad made edges {list(rising[:4])}, not a fall, a rise and a fall")
    vol = edge.mean_level(t, v, e[1] - 0.55e-9, e[1] - 0.2e-9)
    voh = edge.mean_level(t, v, e[2] - 0.55e-9, e[2] - 0.2e-9)
    r20, r80 = edge.edge_times(t, v, vol, voh, "rise", e[1] - 0.4e-9)
    f20, f80 = edge.edge_times(t, v, vol, voh, "fall", e[2] - 0.4e-9)
    mid, vh = 0.5 * (vol + voh), vdd / 2
    ci = wave.crossings(t, vi, vh, "both")
    cr, cf = ci[ci < r20], ci[ci < f20]
    if cr.size == 0 or cf.size == 0:
        raise ValueError("no data edge before the pad's rise or fall")
    tpr = edge.delay(t, vi, vh, v, mid, "rise", "rise", cr[-1] - 1e-12)
    tpf = edge.delay(t, vi, vh, v, mid, "fall", "fall", cf[-1] - 1e-12)
    return [(r80 - r20) * 1e12, (f80 - f20) * 1e12, tpr * 1e12, tpf * 1e12]


def edge_row(c, path, kind="short"):
    """edge_figures of one (slew, duty) run of the edges deck on a channel."""
    w = wave.read_wrdata(path, ["v(edqi)", "v(epad)"])
    try:
        return edge_figures(w["time"], w["v(epad)"], w["v(edqi)"], c.vdd)
    except ValueError as exc:
        raise SimError(f"{kind} channel, {path.name}: {exc}")


WAVE_SPAN = 2.2e-9       # each wave from its data edge: the run's next edge is 2.5 ns on
WAVE_STEP = 5e-12
LEVEL_WIN = 0.3e-9       # a settled level's window; the pad follows its data 0.7 ns late or more


def pad_waves(t, v, vi, vdd):
    """(t_s, rise, fall) of a pad v that falls, rises and falls again (0000
    1111 0) after its data input vi: each wave from its data edge (vi's
    crossing of vdd/2) over WAVE_SPAN, as a fraction of the swing between
    the levels settled before it and after it. The low before the rise and
    the high before the second fall are read in the LEVEL_WIN after their
    data edges, before the pad moves; the last low in the run's last
    LEVEL_WIN. Raises ValueError when vi does not fall, rise and fall, when
    the pad moves inside a level's window or does not swing."""
    t, v, vi = (np.asarray(x, dtype=float) for x in (t, v, vi))
    ci = wave.crossings(t, vi, vdd / 2, "both")
    if ci.size != 3 or not (vi[0] > vdd / 2 and vi[-1] < vdd / 2):
        raise ValueError(f"the data input made {ci.size} edges, not a fall, a rise and a fall")
    tr, tf = ci[1], ci[2]
    if tf + WAVE_SPAN > t[-1]:
        raise ValueError(f"the run ends {(t[-1] - tf) * 1e12:.0f} ps after the last data edge")

    def level(a):
        m = (t >= a) & (t <= a + LEVEL_WIN)
        if np.ptp(v[m]) > 0.02 * vdd:
            raise ValueError(f"the pad moves {np.ptp(v[m]) * 1e3:.0f} mV in the level window "
                             f"at {a * 1e9:.3f} ns")
        return edge.mean_level(t, v, a, a + LEVEL_WIN)
    lo1, hi, lo2 = level(tr), level(tf), level(t[-1] - LEVEL_WIN)
    if not (hi - lo1 > 0.1 and hi - lo2 > 0.1):
        raise ValueError(f"levels {lo1:.3f}, {hi:.3f}, {lo2:.3f} V: no swing")
    g = np.arange(0.0, WAVE_SPAN + WAVE_STEP / 2, WAVE_STEP)
    rise = (np.interp(tr + g, t, v) - lo1) / (hi - lo1)
    fall = (np.interp(tf + g, t, v) - lo2) / (hi - lo2)
    return g, rise, fall


def wave_rows(c, res_of, kind):
    """Rows slew t_ps rise fall of one channel, every slew code at duty 8."""
    rows = []
    for s in SLEW_CODES:
        path = res_of(kind, s) / f"e_{s}_8.txt"
        w = wave.read_wrdata(path, ["v(edqi)", "v(epad)"])
        try:
            g, r, f = pad_waves(w["time"], w["v(epad)"], w["v(edqi)"], c.vdd)
        except ValueError as exc:
            raise SimError(f"{kind} channel, {path.name}: {exc}")
        rows += [[s, x * 1e12, a, b] for x, a, b in zip(g, r, f)]
    return rows


# ---------------------------------------------------------------- delay
D_T0 = 0.3e-9            # the strobe's first rising launch after the preamble
D_ENDS_STOP = 5.0e-9     # codes 0 and 127: past the odd clock edge of the second cycle at ss, extracted
D_MARGIN = 0.35e-9       # other codes stop this long after their expected edge


def delay_deck(c, codes):
    """The DQS pads in the read state, the DRAM's strobe at the pads, dqs_rx,
    dqs_dly and the line's loads as in the slice (wires, two slicers' clocks,
    the deserialiser); one transient a code, the code static. The other codes'
    stops come from the two ends' delays, measured in the same run (reading
    the circuit costs as much as three codes' transients)."""
    b = Bench(c)
    for name, v in (("d_oe", 0), ("d_odten", 1), ("d_odt2", 0), ("d_en", 1),
                    ("d_qe", 1), ("d_qo", 0), ("d_dqi", 1), ("d_inn", 0)):
        b.static(name, v)
    pad_codes(b, "d_", NOMINAL)
    b.bus("dqs_code", 0, 7)
    b.src("d_rstb", levels_pwl([(30e-12, 1)], 0, c.vdd, EDGE), 1000)
    strobe = [1 - (k % 2) for k in range(8)]
    b.src("d_st", bit_stream_pwl(strobe, D_T0, UI, c.vdd, 0.0, DRAM_EDGE, 0), 100)
    b.src("d_sc", bit_stream_pwl([1 - s for s in strobe], D_T0, UI, c.vdd, 0.0, DRAM_EDGE, 1), 100)
    cc = " ".join(f"dqs_code{k}" for k in range(7))
    # The pads' drivers stay off: each keeps the stages that hold its
    # output gates, and every device on the pad (corner/lane.py).
    lines = [HOLD_CELLS.rstrip(), idle_pad().rstrip(), b.text(),
             pad_line("T", "d_dqi", "d_oe", "d_odten", "d_odt2", "dqs_t", "d_", cell="condax_pad_idle"),
             pad_line("C", "d_dqi", "d_oe", "d_odten", "d_odt2", "dqs_c", "d_", cell="condax_pad_idle"),
             "XDT dqs_t d_st vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
             "XDC dqs_c d_sc vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
             "XDRX dqs_t dqs_c d_en dqs_r dqsb_r vdd 0 dqs_rx",
             "Cw_dqsr dqs_r 0 10f", "Cw_dqsbr dqsb_r 0 10f",
             f"XDLY dqs_r dqsb_r {cc} dqs_d dqs_db vdd 0 dqs_dly",
             "Rw_de dqs_d dqs_d_e 10", "Cw_de dqs_d_e 0 20f",
             "Rw_do dqs_db dqs_db_o 10", "Cw_do dqs_db_o 0 20f",
             "Vdql dql 0 {0.78*vdd}", "Rdq dql dq_in 45", "Cw_dqin dq_in 0 10f",
             "Vrfl rfl 0 {0.72*vdd}", "Rve rfl vref_in 3k", "Cve vref_in 0 1.3p",
             "XSLE dq_in vref_in dqs_d_e qe_s qeb_s vdd 0 slicer",
             "XSLO dq_in vref_in dqs_db_o qo_s qob_s vdd 0 slicer",
             "Cw_qe qe_s 0 10f", "Cw_qo qo_s 0 10f",
             "XDES d_qe d_qo dqs_d_e dqs_db_o d_rstb q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd 0 rx_deser"]
    # Run codes 0 and 127 first, then each other code until shortly after
    # its edge, expected on a line between the two: one circuit read once.
    saves = ["v(dqs_t)", "v(dqs_c)", "v(dqs_d_e)", "v(dqs_db_o)"]
    ctl = []
    for code in (0, 127):
        ctl += alter_bus(c, "dqs_code", code, 7)
        ctl += [f"tran 10p {D_ENDS_STOP:.4e}", f"wrdata d_{code}.txt {' '.join(saves)}",
                f"meas tran tp when v(dqs_t)=v(dqs_c) rise=1",
                f"meas tran tc when v(dqs_d_e)={c.vdd / 2:.4f} rise=1",
                "let dd = tc - tp", f'set d{code} = "$&dd"', "destroy all"]
    for code in codes:
        if code in (0, 127):
            continue
        ctl += alter_bus(c, "dqs_code", code, 7)
        ctl += [f"let st = {D_T0:.4e} + $d0 + ($d127 - $d0) * {code} / 127 + {D_MARGIN:.4e}",
                'set stop = "$&st"', "tran 10p $stop",
                f"wrdata d_{code}.txt {' '.join(saves)}", "destroy all"]
    return control_deck(c, "delay: DQS pad crossing to the even slicer's clock", "\n".join(lines), ctl)


def delay_of(c, path):
    """The first rising pad crossing after the preamble to the first rising
    dqs_d_e edge, s (the delay bench's definition; the steady strobe's later
    edges differ by a few ps, doc/notes/delay.md)."""
    w = wave.read_wrdata(path, ["v(dqs_t)", "v(dqs_c)", "v(dqs_d_e)"])
    t = w["time"]
    pc = wave.crossings(t, w["v(dqs_t)"] - w["v(dqs_c)"], 0.0, "rise")
    ce = wave.crossings(t, w["v(dqs_d_e)"], c.vdd / 2, "rise")
    if pc.size < 1 or ce.size < 1:
        raise SimError(f"{path.name}: {pc.size} pad and {ce.size} clock rising edges")
    return float(ce[0] - pc[0])


def duty_of(c, path):
    """How much later the odd slicer's clock follows a falling pad crossing
    than the even one follows the rising crossing before it, s (the line's
    duty distortion as the odd slicer sees it). Taken on the strobe's second
    cycle: the first rising edge after the static preamble comes later than
    a steady one (11 ps at tt through the extracted receiver, doc/notes/dqs.md).
    Each clock edge is paired with its pad crossing
    by count, since the insertion delay may exceed a strobe period."""
    w = wave.read_wrdata(path, ["v(dqs_t)", "v(dqs_c)", "v(dqs_d_e)", "v(dqs_db_o)"])
    t = w["time"]
    d = w["v(dqs_t)"] - w["v(dqs_c)"]
    pr = wave.crossings(t, d, 0.0, "rise")
    ce = wave.crossings(t, w["v(dqs_d_e)"], c.vdd / 2, "rise")
    if pr.size < 2 or ce.size < 2:
        raise SimError(f"{path.name}: {pr.size} rising pad crossings and {ce.size} even clock edges, need 2")
    # Take the falling crossing after the second rise, and its odd clock edge
    pf = wave.crossings(t, d, 0.0, "fall")
    co = wave.crossings(t, w["v(dqs_db_o)"], c.vdd / 2, "rise")
    later = np.nonzero(pf > pr[1])[0]
    if later.size < 1 or co.size <= later[0]:
        raise SimError(f"{path.name}: {pf.size} falling pad crossings and {co.size} odd clock edges")
    j = int(later[0])
    return float((co[j] - pf[j]) - (ce[1] - pr[1]))


# ---------------------------------------------------------------- slicer
def slicer_deck(c):
    """One slicer: clock from the delay line's buffer (50 ohm, 50 ps edges),
    inp from the pad side (40 ohm and 200 fF), inn from the DAC (3 kohm and
    1.3 pF), q into the deserialiser's input and its wire.
    Clock-to-q at 10 mV and 1.35 V; the threshold at the calibration's levels
    (both inputs at VDDQ/2) by binary search; the aperture by the flip time of
    a 40 mV step with inn offset by 16 mV either way (10% and 90% of the
    sampling function). Edges e0, e1, e2 at 0.525, 1.775 and 3.025 ns."""
    tck = 2 * UI
    half = c.vdd / 2
    lines = [".param vcm=1.35 vref=1.35 va=-10m vb=10m vc=-10m vd=-10m tdin=10n tdr=40p",
             ".param rinn=40 cinn=200f",
             f"Vck ck 0 PULSE(0 {{vdd}} 0.5n 50p 50p {tck / 2 - 50e-12:.4e} {tck:.4e})",
             "Rck ck clk 50",
             "Vdp dp 0 PWL(0 {vcm+va} 1.2n {vcm+va} 1.24n {vcm+vb} 2.4n {vcm+vb} 2.44n {vcm+vc}"
             " {tdin} {vcm+vc} {tdin+tdr} {vcm+vd})",
             "Rdp dp inp 40", "Cdp inp 0 200f",
             "Vrf rf 0 {vref}", "Rrf rf inn {rinn}", "Crf inn 0 {cinn}",
             "XA inp inn clk q qb vdd 0 slicer",
             "XLp y q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
             "XLn y q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "Cwq q 0 10f", "Cwqb qb 0 3f"]
    e1, e2 = 0.525e-9 + tck, 0.525e-9 + 2 * tck
    # clock-to-q: q rises after e1 (+10 mV), falls after e2 (-10 mV)
    ctl = [f"tran 2p {e2 + 0.6e-9:.4e}", "wrdata s_clkq.txt v(clk) v(q)", "destroy all"]
    # threshold at VDDQ/2, inn behind the DAC's 3 kohm and 1.3 pF: a 1 at
    # e1, then inp - inn = x at e2
    ctl += [f"alterparam vcm={half:.5f}", f"alterparam vref={half:.5f}",
            "alterparam rinn=3k", "alterparam cinn=1.3p",
            "alterparam va=-20m", "alterparam vb=20m",
            "set lo = -0.03", "set hi = 0.03",
            "repeat 9",
            "  let mid = 0.5*($lo + $hi)", "  set smid = \"$&mid\"",
            "  alterparam vc=$smid", "  alterparam vd=$smid",
            "  reset", f"  tran 5p {e2 + 0.5e-9:.4e}",
            f"  meas tran qd find v(q) at={e2 + 0.45e-9:.4e}",
            f"  if qd > {half:.4f}", "    set hi = $smid", "  else", "    set lo = $smid", "  end",
            "end",
            "let thr = 500*($lo + $hi)",
            "echo \"slicer_threshold_mv = $&thr\""]
    # aperture: a step -20 -> +20 mV near e2, inn offset by +16 and -16 mV,
    # both inputs from 40 ohm and 200 fF so that the figure is the slicer's own
    ctl += ["alterparam vcm=1.35", "alterparam rinn=40", "alterparam cinn=200f",
            "alterparam va=20m", "alterparam vb=-20m",
            "alterparam vc=-20m", "alterparam vd=20m"]
    for k, vo in enumerate(("1.366", "1.334")):
        ctl += [f"alterparam vref={vo}",
                f"set lo = {e2 - 0.12e-9:.4e}", f"set hi = {e2 + 0.08e-9:.4e}",
                "repeat 8",
                "  let mid = 0.5*($lo + $hi)", "  set smid = \"$&mid\"",
                "  let tdv = mid - 20e-12", "  set stdv = \"$&tdv\"",
                "  alterparam tdin=$stdv", "  reset", f"  tran 5p {e2 + 0.45e-9:.4e}",
                f"  meas tran qd find v(q) at={e2 + 0.42e-9:.4e}",
                f"  if qd > {half:.4f}", "    set lo = $smid", "  else", "    set hi = $smid", "  end",
                "end",
                "let tf = 0.5*($lo + $hi)",
                f"echo \"slicer_flip_{k}_s = $&tf\""]
    return control_deck(c, "slicer: clock-to-q, threshold, aperture", "\n".join(lines), ctl), e1, e2


def slicer_table(c, rundir, e1, e2):
    w = wave.read_wrdata(rundir / "s_clkq.txt", ["v(clk)", "v(q)"])
    t, vh = w["time"], c.vdd / 2
    ck = wave.crossings(t, w["v(clk)"], vh, "rise")
    ck = ck[ck > e1 - 0.1e-9]
    if ck.size < 2:
        raise SimError("slicer: no clock edges")
    qr = wave.crossings(t, w["v(q)"], vh, "rise")
    qf = wave.crossings(t, w["v(q)"], vh, "fall")
    # q rises after edge 1 (inp above inn by 10 mV), falls after edge 2 (below)
    tr = qr[(qr > ck[0]) & (qr < ck[0] + 0.6e-9)]
    tf = qf[(qf > ck[1]) & (qf < ck[1] + 0.6e-9)]
    if tr.size == 0 or tf.size == 0:
        raise SimError("slicer: q did not follow the 10 mV inputs")
    clk_q = max(tr[0] - ck[0], tf[0] - ck[1]) * 1e12
    log = (rundir / "run.log").read_text(errors="replace")
    fig = {}
    for ln in log.splitlines():
        if "=" in ln and ln.split("=")[0].strip() in ("slicer_threshold_mv", "slicer_flip_0_s",
                                                       "slicer_flip_1_s"):
            k, v = ln.split("=", 1)
            fig[k.strip()] = float(v)
    missing = {"slicer_threshold_mv", "slicer_flip_0_s", "slicer_flip_1_s"} - set(fig)
    if missing:
        raise SimError(f"slicer: {sorted(missing)} not printed")
    # 10% to 90% of the sampling function, the 40 ps linear step removed as
    # a variance of (40 ps)^2 / 12 (a Gaussian's 10-90% width is 2.563 sigma)
    raw = abs(fig["slicer_flip_1_s"] - fig["slicer_flip_0_s"]) * 1e12
    s2 = (raw / 2.563) ** 2 - 40.0 ** 2 / 12
    aperture = 2.563 * np.sqrt(max(s2, 0.0))
    return dict(offset_mv=fig["slicer_threshold_mv"], clk_q_ps=clk_q, aperture_ps=aperture,
                aperture_raw_ps=raw)


# ---------------------------------------------------------------- pulses
T0 = 1.0e-9              # the pulses' launch
WIN = dict(short=6.25e-9, long=12.5e-9)   # a pulse response's span: delay and tail
SETTLE = 0.5e-9          # a level is the mean over this span before the launch


def read_deck(c, kind, codes):
    """Read: the DRAM drives one isolated 1 through the channel into our DQ
    pad (ODT on) and the slicers' input, with two windows for its tail. On
    the long channel one isolated 1 on each neighbour comes first (victim at
    0, one window each): a neighbour's window then starts from the operating
    point or from the other's small tail, never from the victim's."""
    win = WIN[kind]
    b = Bench(c)
    for name, v in (("r_oe", 0), ("r_odten", 1), ("r_odt2", 0), ("r_dqi", 1), ("r_clk", 0)):
        b.static(name, v)
    b.static("r_vref", 0.75)
    pad_codes(b, "r_", codes)
    n_ui = int(round(win / UI))
    first = 2 * n_ui if kind == "long" else 0
    bits = [0] * first + [1] + [0] * (2 * n_ui - 1)
    lines = [HOLD_CELLS.rstrip(), idle_pad().rstrip(), b.text(),
             pad_line("R", "r_dqi", "r_oe", "r_odten", "r_odt2", "dq", "r_", cell="condax_pad_idle"),
             "Rw_dqin dq dq_in 5", "Cw_dqin dq_in 0 10f",
             "Rw_vr r_vref r_vref_in 10", "Cw_vr r_vref_in 0 20f",
             "XSLE dq_in r_vref_in r_clk qe qeb vdd 0 slicer",
             "XSLO dq_in r_vref_in r_clk qo qob vdd 0 slicer",
             "Cw_qe qe 0 10f", "Cw_qo qo 0 10f",
             "Vdd_dram ddata 0 DC 0 " + bit_stream_pwl(bits, T0, UI, c.vdd, 0.0, DRAM_EDGE, 0),
             "XDQ dq_far ddata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}"]
    if kind == "short":
        lines.append("XCH dq dq_far 0 ch_short")
    else:
        lines.append("XCH dq dq_far n1a n1b n2a n2b 0 ch_long")
        for i in (1, 2):
            nb = [0] * ((i - 1) * n_ui) + [1] + [0] * (n_ui * (4 - i) - 1)
            lines += [f"Vagg{i} agg{i} 0 " + bit_stream_pwl(nb, T0, UI, c.vdd, 0.0, DRAM_EDGE, 0),
                      f"XAD{i} n{i}b agg{i} vddq_dram 0 vddq_dram 0 dram_dq ohm={{dram_ohm}}",
                      f"XAT{i} n{i}a 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}"]
    tstop = T0 + len(bits) * UI
    # the steady all-1 level first: the DRAM driving 1, no current in the
    # line (an operating point after the transient gave a false level once)
    ctl = [f"alter vdd_dram dc = {c.vdd:.4f}", "op", "let v1 = v(dq_in)",
           "echo \"v1_steady = $&v1\"", "destroy all", "alter vdd_dram dc = 0"]
    ctl += tran_block(c, 20e-12, tstop, "r.txt", ["v(dq_in)"])
    return control_deck(c, f"read pulse, {kind} channel", "\n".join(lines), ctl), win, first * UI


STROBE_UI = 8
STROBE_ARRIVAL = dict(short=3.0e-9, long=8.2e-9)   # more than the channel's delay


def strobe_deck(c, kind, codes):
    """The DRAM's strobe from T0 on one channel (one line each leg, as the
    lane's DQS) into our DQS pads in the read state and dqs_rx."""
    b = Bench(c)
    for name, v in (("s_oe", 0), ("s_odten", 1), ("s_odt2", 0), ("s_dqi", 1), ("s_en", 1)):
        b.static(name, v)
    pad_codes(b, "s_", codes)
    strobe = [1 - (k % 2) for k in range(STROBE_UI)]
    ch = "ch_short" if kind == "short" else "ch_long_single"
    lines = [b.text(),
             "Vdt_dram tdata 0 " + bit_stream_pwl(strobe, T0, UI, c.vdd, 0.0, DRAM_EDGE, 0),
             "Vdc_dram cdata 0 " + bit_stream_pwl([1 - s for s in strobe], T0, UI, c.vdd, 0.0,
                                                  DRAM_EDGE, 1),
             HOLD_CELLS.rstrip(), idle_pad().rstrip(),
             pad_line("T", "s_dqi", "s_oe", "s_odten", "s_odt2", "dqs_t", "s_", cell="condax_pad_idle"),
             pad_line("C", "s_dqi", "s_oe", "s_odten", "s_odt2", "dqs_c", "s_", cell="condax_pad_idle"),
             "XDRX dqs_t dqs_c s_en dqs_r dqsb_r vdd 0 dqs_rx",
             "Cw_dqsr dqs_r 0 10f", "Cw_dqsbr dqsb_r 0 10f",
             f"XCHT dqs_t t_far 0 {ch}", f"XCHC dqs_c c_far 0 {ch}",
             "XDT t_far tdata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
             "XDC c_far cdata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}"]
    tstop = T0 + STROBE_ARRIVAL[kind] + STROBE_UI * UI
    ctl = tran_block(c, 20e-12, tstop, "s.txt", ["v(dqs_t)", "v(dqs_c)"])
    return control_deck(c, f"strobe arrival, {kind} channel", "\n".join(lines), ctl)


def strobe_arrival(c, rundir, kind):
    """Mean of the pads' differential crossings 3 to 8 less their launches, ps."""
    w = wave.read_wrdata(rundir / "s.txt", ["v(dqs_t)", "v(dqs_c)"])
    pc = wave.crossings(w["time"], w["v(dqs_t)"] - w["v(dqs_c)"], 0.0, "both")
    if pc.size != STROBE_UI:
        raise SimError(f"strobe on the {kind} channel: {pc.size} crossings, expected {STROBE_UI}")
    launches = T0 + UI * np.arange(STROBE_UI)
    return float(np.mean(pc[2:] - launches[2:])) * 1e12


def write_deck(c, kind, codes):
    """Write: our driver (write state, codes given) sends one isolated 1 from
    its data input through the channel to the DRAM pad (Rtt on), then all 1s."""
    win = WIN[kind]
    b = Bench(c)
    for name, v in (("w_oe", 1), ("w_odten", 0), ("w_odt2", 0)):
        b.static(name, v)
    pad_codes(b, "w_", codes)
    n_ui = int(round(win / UI))
    bits = [1] + [0] * (2 * n_ui - 1)
    b.src("w_dqi", "DC 0 " + bit_stream_pwl(bits, T0, UI, c.vdd, 0.0, EDGE, 0), 100)
    lines = [b.text(), pad_line("W", "w_dqi", "w_oe", "w_odten", "w_odt2", "dq", "w_"),
             "XDQ dq_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}"]
    if kind == "short":
        lines.append("XCH dq dq_far 0 ch_short")
    else:
        lines.append("XCH dq dq_far n1a n1b n2a n2b 0 ch_long")
        for i in (1, 2):
            lines += [f"XAN{i} n{i}a 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}",
                      f"XAF{i} n{i}b 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}"]
    tstop = T0 + 2 * n_ui * UI
    # the steady all-1 level first (as in the read)
    ctl = [f"alter vw_dqi_s dc = {c.vdd:.4f}", "op", "let v1 = v(dq_far)",
           "echo \"v1_steady = $&v1\"", "destroy all", "alter vw_dqi_s dc = 0"]
    ctl += tran_block(c, 20e-12, tstop, "w.txt", ["v(dq_far)"])
    return control_deck(c, f"write pulse, {kind} channel", "\n".join(lines), ctl), n_ui * UI


def steady_v1(rundir):
    """The all-1 level from the operating point after the transient."""
    for ln in (rundir / "run.log").read_text(errors="replace").splitlines():
        k, sep, v = ln.partition("=")
        if sep and k.strip() == "v1_steady":
            return float(v)
    raise SimError(f"{rundir.name}: no all-1 operating point in the log")


def pulse_tables(c, rundir, kind, win, t_victim):
    """The victim's pulse over two windows from t_victim; on the long channel
    each neighbour's over one window, n1 from T0 and n2 from T0 + win."""
    w = wave.read_wrdata(rundir / "r.txt", ["v(dq_in)"])
    t, v = w["time"], w["v(dq_in)"]
    v0 = edge.mean_level(t, v, T0 - SETTLE, T0 - 0.01e-9)
    v1 = steady_v1(rundir)
    if not v0 < v1 <= c.vdd * 1.01:
        raise SimError(f"read on the {kind} channel: levels v0 {v0:.4f} V, v1 {v1:.4f} V")
    out = {f"pulse_read_{kind}": ({"v0": v0, "v1": v1},
                                  edge.pulse_response(t, v, T0 + t_victim, v0, 2 * win, 5e-12))}
    if kind == "long":
        for i in (1, 2):
            out[f"pulse_read_long_x{i}"] = ({}, edge.pulse_response(t, v, T0 + (i - 1) * win, v0,
                                                                    win, 5e-12))
    return out


def write_tables(c, rundir, kind, win):
    w = wave.read_wrdata(rundir / "w.txt", ["v(dq_far)"])
    t, v = w["time"], w["v(dq_far)"]
    v0 = edge.mean_level(t, v, T0 - SETTLE, T0 - 0.01e-9)
    v1 = steady_v1(rundir)
    if not v0 < v1 <= c.vdd * 1.01:
        raise SimError(f"write on the {kind} channel: levels v0 {v0:.4f} V, v1 {v1:.4f} V")
    return {"v0": v0, "v1": v1}, edge.pulse_response(t, v, T0, v0, 2 * win, 5e-12)


# ---------------------------------------------------------------- codes
def floor_code(rows, target):
    """The highest code (linear between listed codes) whose ohm is still at
    or above target: successive approximation's answer on a monotonic trim."""
    codes = np.arange(int(rows[0][0]), int(rows[-1][0]) + 1)
    ohm = np.interp(codes, [r[0] for r in rows], [r[1] for r in rows])
    ok = codes[ohm >= target]
    return int(ok.max()) if ok.size else int(codes[0])


def impedance_codes(c, odt, pd):
    """The codes that the calibration's search reaches on the DC tables: the
    ZQ leg against rzq, then the pull-down against the six legs."""
    zq = floor_code(odt, c.rzq)
    odt_ohm = float(np.interp(zq, [r[0] for r in odt], [r[1] for r in odt])) / 6
    return dict(odt_code=zq, pd_code=floor_code(pd, odt_ohm))


def codes_from_tables(c, odt, pd, edges):
    """The codes that calibration and training would reach by the DC and edge
    tables: the impedance codes, the slew code whose two edges' mean 20 to
    80% time lies nearest that of 4.39 V/ns at duty 8 (the logic's aim), and
    the duty code nearest zero duty distortion at that slew."""
    imp = impedance_codes(c, odt, pd)
    at8 = [r for r in edges if r[1] == 8]
    aim_ps = 0.6 * c.vdd / 2 / SLEW_AIM * 1e3
    slew = min(at8, key=lambda r: abs(0.5 * (r[2] + r[3]) - aim_ps))[0]

    def dcd(d):
        row = cross_row(edges, slew, d)
        return abs(row[3] - row[2])
    return dict(imp, slew=int(slew), duty=int(min(DUTY_CODES, key=dcd)))


def cross_row(edges, s, d):
    """rise, fall, tpd_rise, tpd_fall at (s, d) from the cross: the slew
    line at duty 8 plus the duty line's change from (8, 8), as the model
    reads it (model/README.md)."""
    row = {(r[0], r[1]): r[2:] for r in edges}
    return [a + b - m for a, b, m in zip(row[(s, 8)], row[(8, d)], row[(8, 8)])]


# ---------------------------------------------------------------- all
def characterise(c, out):
    """Write every table of model/README.md into `out`; returns {table: CPU-s}."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cpu = {}
    gen = f"{GENERATOR} at corner {c.name}"
    # The edges on a cross: every slew code at duty 8, every duty code at
    # slew 8. The duty moves the falling delay alone, by the same amount at
    # every slew code: the full grid differed from the cross by 0.3 ps at
    # tt and ff, and by up to 9 ps at ss only at slew codes 0 to 2, which
    # ss never trains (doc/design-notes.md, the lane, 15). The long
    # channel has a cross of its own: the model moves each channel's waves
    # by that channel's duty shifts.
    pts = [(s, 8) for s in SLEW_CODES] + [(8, d) for d in DUTY_CODES if d != 8]
    half = len(pts) // 2
    others = [(8, d) for d in DUTY_CODES if d != 8]
    lpts_a = [(s, 8) for s in SLEW_CODES[0::2]] + others[0::2]
    lpts_b = [(s, 8) for s in SLEW_CODES[1::2]] + others[1::2]
    lpts = [(s, 8) for s in SLEW_CODES] + others
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        # the DC tables first: every other run takes their impedance codes
        dc = ex.submit(dc_tables, c)
        dly = ex.submit(lambda: run(c, "delay", delay_deck(c, DELAY_CODES)))
        odt, pd, dac, cpu["dc"] = dc.result()
        base = dict(NOMINAL, **impedance_codes(c, odt, pd))
        jobs = {
            "edges_a": lambda: run(c, "edges_a", edges_deck(c, pts[:half], base)),
            "edges_b": lambda: run(c, "edges_b", edges_deck(c, pts[half:], base)),
            "edges_la": lambda: run(c, "edges_la", edges_deck(c, lpts_a, base, "long")),
            "edges_lb": lambda: run(c, "edges_lb", edges_deck(c, lpts_b, base, "long")),
            "slicer": lambda: run(c, "slicer", slicer_deck(c)[0]),
            "read_short": lambda: run(c, "read_short", read_deck(c, "short", base)[0]),
            "read_long": lambda: run(c, "read_long", read_deck(c, "long", base)[0]),
            "strobe_short": lambda: run(c, "strobe_short", strobe_deck(c, "short", base)),
            "strobe_long": lambda: run(c, "strobe_long", strobe_deck(c, "long", base)),
        }
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        res = {}
        for k, f in futs.items():
            res[k], cpu[k] = f.result()

        def res_of(kind, s, d=8):
            if kind == "long":
                return res["edges_la"] if (s, d) in lpts_a else res["edges_lb"]
            return res["edges_a"] if (s, d) in pts[:half] else res["edges_b"]
        # the edges of each channel
        edges = {kind: [[s, d] + edge_row(c, res_of(kind, s, d) / f"e_{s}_{d}.txt", kind)
                        for s, d in points]
                 for kind, points in (("short", pts), ("long", lpts))}
        codes = codes_from_tables(c, odt, pd, edges["short"])
        wj = {f"write_{k}": ex.submit(lambda k=k: run(c, f"write_{k}", write_deck(c, k, codes)[0]))
              for k in ("short", "long")}
        for k, f in wj.items():
            res[k], cpu[k] = f.result()
        res["delay"], cpu["delay"] = dly.result()

    table.write_table(out / "corner.txt", gen, "the corner", scalars=dict(
        name=c.name, vdd=c.vdd, temp=float(os.environ.get("SIGNOFF_TEMP", "nan")), rzq=c.rzq,
        dram_ohm=c.dram_ohm, ui_ps=UI * 1e12))
    table.write_table(out / "odt_leg.txt", gen, "one ODT leg (the ZQ pad's) to VDDQ, pad at VDDQ/2; "
                      "operating points", columns=["code", "ohm"], rows=odt)
    table.write_table(out / "pulldown.txt", gen, "DQ pull-down, six legs, pad at VDDQ/2, ODT on "
                      "(calibration state); operating points", columns=["code", "ohm"], rows=pd)
    table.write_table(out / "dac.txt", gen, "Vref_e / VDDQ; operating points",
                      columns=["code", "ratio"], rows=dac)
    drows = [(k, delay_of(c, res["delay"] / f"d_{k}.txt") * 1e12) for k in DELAY_CODES]
    table.write_table(out / "delay.txt", gen, "DQS pad crossing (first rising after the "
                      "preamble) to the even slicer's clock rising; every fourth coarse tap, "
                      "every other fine step of tap 8, code 127; duty_ps: the odd slicer's "
                      "clock after a falling crossing less the even one's after the rising, "
                      "second strobe cycle at code 0",
                      scalars=dict(duty_ps=duty_of(c, res["delay"] / "d_0.txt") * 1e12),
                      columns=["code", "ps"], rows=drows)
    for kind in ("short", "long"):
        far = ("the DRAM's Rtt" if kind == "short" else
               "the DRAM's Rtt, both neighbours quiet and terminated at both ends")
        table.write_table(out / f"edges_{kind}.txt", gen,
                          f"DQ pad into the {kind} channel and {far}, 20 to 80% of the settled "
                          "swing; a cross, every slew code at duty 8 and duty "
                          + " and ".join(str(d) for _, d in others) + " at slew 8; at the DC "
                          f"tables' impedance codes (odt_code {base['odt_code']}, pd_code "
                          f"{base['pd_code']})",
                          columns=["slew", "duty", "rise_ps", "fall_ps", "tpd_rise_ps",
                                   "tpd_fall_ps"],
                          rows=edges[kind])
        table.write_table(out / f"pad_wave_{kind}.txt", gen,
                          f"DQ pad into the {kind} channel and {far}, duty 8, at the DC "
                          f"tables' impedance codes (odt_code {base['odt_code']}, pd_code "
                          f"{base['pd_code']}); t_ps from the data input's crossing of VDD/2; "
                          "rise and fall as fractions of the swing between the levels "
                          "settled before and after each edge",
                          columns=["slew", "t_ps", "rise", "fall"],
                          rows=wave_rows(c, res_of, kind))
    _, e1, e2 = slicer_deck(c)
    sl = slicer_table(c, res["slicer"], e1, e2)
    table.write_table(out / "slicer.txt", gen,
                      "offset_mv, clk_q_ps, aperture_ps simulated here (offset: threshold at "
                      "VDDQ/2 against the DAC's impedance); sigma_mv and noise_mv are the "
                      "slicer's budget (doc/budgets.md), not simulated here",
                      scalars=dict(offset_mv=sl["offset_mv"], sigma_mv=8.0,
                                   aperture_ps=sl["aperture_ps"], noise_mv=1.0,
                                   clk_q_ps=sl["clk_q_ps"]))
    for kind in ("short", "long"):
        _, win, t_victim = read_deck(c, kind, base)
        tabs = pulse_tables(c, res[f"read_{kind}"], kind, win, t_victim)
        for name, (sc, (tr, vr)) in tabs.items():
            what = (f"crosstalk at the victim's slicer input from one isolated 1 on neighbour "
                    f"{name[-1]} (victim at 0), long channel" if "_x" in name else
                    f"read on the {kind} channel at the slicer input, one isolated 1")
            table.write_table(out / f"{name}.txt", gen,
                              f"{what}; launch at t = 0; span {tr[-1] * 1e12 + 5:.0f} ps",
                              scalars=sc, columns=["t_ps", "v"],
                              rows=list(zip(tr * 1e12, vr)))
        _, win = write_deck(c, kind, codes)
        sc, (tr, vr) = write_tables(c, res[f"write_{kind}"], kind, win)
        table.write_table(out / f"pulse_write_{kind}.txt", gen,
                          f"write on the {kind} channel at the DRAM pad at codes "
                          + ", ".join(f"{k} {v}" for k, v in codes.items())
                          + " (from the DC and edge tables)",
                          scalars=sc, columns=["t_ps", "v"], rows=list(zip(tr * 1e12, vr)))
    table.write_table(out / "strobe.txt", gen, "DRAM strobe launch to the DQS pads' crossing, "
                      "mean of crossings 3 to 8", scalars=dict(
                          read_long_ps=strobe_arrival(c, res["strobe_long"], "long"),
                          read_short_ps=strobe_arrival(c, res["strobe_short"], "short")))
    cpu_tables = {
        "odt_leg_pulldown_dac": cpu["dc"],
        "edges_pad_wave_short": cpu["edges_a"] + cpu["edges_b"],
        "edges_pad_wave_long": cpu["edges_la"] + cpu["edges_lb"],
        "delay": cpu["delay"], "slicer": cpu["slicer"],
        "pulse_read_short": cpu["read_short"], "pulse_read_long_x1_x2": cpu["read_long"],
        "strobe": cpu["strobe_short"] + cpu["strobe_long"],
        "pulse_write_short": cpu["write_short"], "pulse_write_long": cpu["write_long"]}
    return cpu_tables, dict(codes=codes, slicer=sl)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", required=True, help="folder for the tables")
    a = ap.parse_args()
    c = Corner()
    t0 = time.time()
    print(f"# characterise at {c.name}: tables into {a.out}", flush=True)
    cpu, info = characterise(c, a.out)
    for k, v in cpu.items():
        print(f"cpu_s_table_{k} = {v:.1f}")
    print(f"cpu_s_characterise = {sum(cpu.values()):.1f}")
    print(f"# wall {time.time() - t0:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimError, ValueError, OSError) as exc:
        sys.stderr.write(f"characterise: {exc}\n")
        sys.exit(1)
