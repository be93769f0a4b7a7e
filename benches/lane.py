#!/usr/bin/env python3
"""The CONDAX lane at one corner: the signoff command bench `lane`.

Runs from the project's root with signoff's environment (SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_RZQ,
SIGNOFF_DRAM_OHM); every deck it writes includes the header and the netlist.
`make lane` runs it through `signoff sim signoff/condax.toml lane --corner tt`.

1. In-situ calibration on transistors (the technique):
   ZQ: the ZQ pin's odt_leg pulls up against the board's rzq; the ZQ
   comparator (a slicer on vmid, clocked by wclk from the serialiser)
   decides; successive approximation over the 6-bit trim.
   Pull-down: the ZQ code goes to every ODT leg; the DRAM is in high
   impedance; the DQ driver pulls low against its own ODT; the even DQ
   slicer compares the pad with Vref code 4 (VDDQ/2), clocked through the DQS
   loopback (our DQS drivers into our own dqs_rx and delay line); successive
   approximation over pd_code. Each trial code starts from its operating point
   (no DC current flows in the open channel) and simulates one decision.
2. PRBS7 write and read on the short and the long channel: four ngspice
   runs side by side, one thread each. Writes are sampled by the DRAM model at
   0.75 VDDQ on the DQS crossings; reads are taken from the deserialiser's
   words at rclk. Each run compares at least one whole PRBS7 period after its
   preamble.
3. The read eye at the slicer input on the long channel, and the energy per
   bit (termination DC excluded), averaged over the write and the read runs.

Prints `name = number` figures; exits non-zero when a simulation fails.
"""
import pathlib
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import compare, dram, energy, eye, impedance, prbs, wave  # noqa: E402
from corner.runner import (EDGE, TCK, UI, Bench, Corner, SimError, bit_stream_pwl,  # noqa: E402
                           bits_of, deck, levels_pwl, run_ngspice)

LaneError = SimError

DRAM_EDGE = 80e-12      # the DRAM model's PWL edges
PERIOD = 127            # PRBS7


def codes_at_tt():
    """Slew, duty, Vref and DQS codes set from the block benches at tt."""
    with open(ROOT / "benches" / "lane_codes.toml", "rb") as f:
        return tomllib.load(f)


SLICE_PORTS = (
    [f"d{k}" for k in range(16)]
    + ["ck0", "ck90", "ck180", "ck270", "dqs_ph0", "dqs_ph1", "wr_rst_b", "wclk",
       "oe", "odt_en", "odt2_en"] + [f"pd_code{k}" for k in range(6)]
    + [f"slew{k}" for k in range(4)] + [f"duty{k}" for k in range(4)]
    + ["dqs_oe", "dqs_odt_en"] + [f"odt_code{k}" for k in range(6)] + ["zq_on_b", "zq_hi"]
    + [f"vref_e{k}" for k in range(6)] + [f"vref_o{k}" for k in range(6)]
    + ["dqs_en"] + [f"dqs_code{k}" for k in range(7)]
    + ["rd_rst_b"] + [f"q{k}" for k in range(8)] + ["rclk"]
    + ["dq", "dqs_t", "dqs_c", "zq", "vdd", "vddq", "vddq_odt", "0"])


def slice_line():
    return "XS " + " ".join(SLICE_PORTS) + " condax_slice"


# ---------------------------------------------------------------- calibration
CAL_MODES = {
    # ZQ trial: the ZQ leg on against rzq; the DQ driver off, our ODT on.
    "zq": dict(oe=0, odt_en=1, zq_on_b=0),
    # Pull-down trial: the DQ driver low against its own ODT, the DRAM in
    # high impedance on the short channel (no DC current flows in it).
    "pd": dict(oe=1, odt_en=1, zq_on_b=1),
}
T_DECIDE = 1.5e-9        # the comparators' one clock edge
CAL_STOP = 2.6e-9        # the decision is read 1 ns after the edge


def cal_bench(c, codes):
    """The calibration circuit: the ZQ pin (odt_leg, pad_esd, the ZQ
    comparator on vmid) and the DQ pin (tx_drv, its six odt_legs, pad_esd, both
    DQ slicers on their Vref), the Vref DAC, the short channel with the DRAM in
    high impedance, and the board's rzq; nets and wire loads as in
    blocks/condax_slice.sp. Mode and code pins are DC sources that each trial
    changes with `alter`. Each comparator gets one clock edge at 1.5 ns from the
    bench (for the ZQ comparator wclk, for the DQ slicers the loopback strobe:
    neither moves a DC decision, and a bench edge keeps a trial short)."""
    b = Bench(c)
    for name, v in CAL_MODES["zq"].items():
        b.static(name, v)
    b.static("dq_o", 0)
    b.static("odt2_en", 0)
    b.bus("pd_code", 32, 6)
    b.bus("slew", codes["slew"], 4)
    b.bus("duty", codes["duty"], 4)
    b.bus("odt_code", 32, 6)
    b.bus("vref_e", codes["vref_cal"], 6)
    b.bus("vref_o", codes["vref_cal"], 6)
    for clk in ("wclk", "dqs_d", "dqs_db"):
        b.src(clk, levels_pwl([(T_DECIDE, 1)], 0, c.vdd, EDGE), 100)
    oc = " ".join(f"odt_code{k}" for k in range(6))
    lines = [b.text(),
             "* the ZQ pin",
             f"XOZQ zq zq_on_b {oc} vddq 0 odt_leg",
             "XPZQ zq vddq 0 pad_esd",
             f"Rzq zq 0 {c.rzq}  $ the board's ZQ resistor",
             "Rw_zq zq zq_in 2", "Cw_zq zq_in 0 20f",
             "Rw_vm vmid vmid_in 10", "Cw_vm vmid_in 0 20f",
             "Rw_wz wclk wclk_z 10", "Cw_wz wclk_z 0 20f",
             "XSLZ zq_in vmid_in wclk_z zq_hi zq_hib vdd 0 slicer",
             "* the DQ pin",
             "XDRV_DQ dq_o oe odt_en odt2_en " + " ".join(f"pd_code{k}" for k in range(6))
             + " slew0 slew1 slew2 duty0 duty1 duty2 duty3 dq_drv pu2_dq pu4_dq vdd vddq 0 tx_drv",
             "Cw_pu2dq pu2_dq 0 10f", "Cw_pu4dq pu4_dq 0 20f", "Rw_dq dq_drv dq 0.5"]
    for k in range(6):
        lines.append(f"XODQ{k} dq {'pu2_dq' if k < 2 else 'pu4_dq'} {oc} vddq_odt 0 odt_leg")
    lines += ["XPDQ dq vddq 0 pad_esd",
              "XDAC " + " ".join(f"vref_e{k}" for k in range(6)) + " "
              + " ".join(f"vref_o{k}" for k in range(6)) + " vref_e vref_o vmid vddq 0 vref_dac",
              "Rw_ve vref_e vref_e_in 10", "Cw_ve vref_e_in 0 20f",
              "Rw_vo vref_o vref_o_in 10", "Cw_vo vref_o_in 0 20f",
              "Rw_dqin dq dq_in 5", "Cw_dqin dq_in 0 10f",
              "Rw_de dqs_d dqs_d_e 10", "Cw_de dqs_d_e 0 20f",
              "Rw_do dqs_db dqs_db_o 10", "Cw_do dqs_db_o 0 20f",
              "XSLE dq_in vref_e_in dqs_d_e qe qeb vdd 0 slicer",
              "XSLO dq_in vref_o_in dqs_db_o qo qob vdd 0 slicer",
              "* the short channel, the DRAM in high impedance",
              "XCH dq dq_far 0 ch_short",
              "XDQ dq_far 0 0 0 vddq_dram 0 dram_dq ohm={dram_ohm}"]
    return "\n".join(lines)


class Calibration:
    """The in-situ calibration on transistors: one circuit read once, one
    comparator decision a trial code, each from its own operating point."""

    def __init__(self, c, codes):
        from ngshared import Ngspice
        self.c, self.codes, self.log = c, codes, []
        rundir = c.dir / "cal"
        rundir.mkdir(parents=True, exist_ok=True)
        text = deck(c, "in-situ calibration", cal_bench(c, codes), None, None, None, None)
        (rundir / "deck.sp").write_text(text)
        self.ng = Ngspice(rundir)
        self.ng.cmd("set ngbehavior=hs")
        self.ng.cmd("set num_threads=1")
        self.ng.cmd("source deck.sp")
        self.ng.cmd("save zq_hi zq dq qe")
        self.trace = open(rundir / "decisions.txt", "w")

    def set_bus(self, name, value, n):
        for k, bit in enumerate(bits_of(value, n)):
            self.ng.cmd(f"alter v{name}{k}_s dc = {bit * self.c.vdd:.4f}")

    def set_mode(self, mode):
        for name, v in CAL_MODES[mode].items():
            self.ng.cmd(f"alter v{name}_s dc = {v * self.c.vdd:.4f}")

    def decision(self, out, probe):
        """Run one trial from its operating point; the comparator's output 1 ns
        after its clock edge, and the probed pad at the edge."""
        self.ng.cmd("destroy all", check=False)
        self.ng.cmd(f"tran 20p {CAL_STOP:.4e}")
        t = self.ng.vec("time")
        q = float(wave.sample(t, self.ng.vec(out), [T_DECIDE + 1e-9])[0]) > self.c.vdd / 2
        v = float(wave.sample(t, self.ng.vec(probe), [T_DECIDE])[0])
        return q, v

    def zq_decision(self, code):
        """True when the ZQ leg at this trim is stronger than rzq (the ZQ pad
        above vmid)."""
        self.set_bus("odt_code", code, 6)
        q, v = self.decision("zq_hi", "zq")
        self.log.append(("zq", code, v, q))
        self.trace.write(f"zq {code} {v:.5f} {int(q)}\n")
        self.trace.flush()
        return q

    def pd_decision(self, code):
        """True when the DQ pull-down at this code is stronger than the ODT
        (the pad below Vref code 4)."""
        self.set_bus("pd_code", code, 6)
        q, v = self.decision("qe", "dq")
        self.log.append(("pd", code, v, not q))
        self.trace.write(f"pd {code} {v:.5f} {int(not q)}\n")
        self.trace.flush()
        return not q

    def calibrate(self):
        self.set_mode("zq")
        zq = impedance.sar_search(self.zq_decision, bits=6)
        if zq.saturated:
            raise LaneError(f"ZQ search saturated at code {zq.code}: open or shorted ZQ")
        self.set_bus("odt_code", zq.code, 6)
        self.set_mode("pd")
        pd = impedance.sar_search(self.pd_decision, bits=6)
        if pd.saturated:
            raise LaneError(f"pull-down search saturated at code {pd.code}")
        return zq.code, pd.code


def _calibrate_child(c, codes, queue):
    try:
        cal = Calibration(c, codes)
        odt_code, pd_code = cal.calibrate()
        r = resource.getrusage(resource.RUSAGE_SELF)
        queue.put(("ok", odt_code, pd_code, cal.log, r.ru_utime + r.ru_stime))
    except Exception as exc:  # reported to the parent, which fails the bench
        queue.put(("error", repr(exc)))


def calibrate(c, codes):
    """The calibration in a child process: libngspice's memory (about 1 GB)
    goes with it before the PRBS runs start."""
    import multiprocessing as mp
    ctx = mp.get_context("fork")
    q = ctx.Queue()
    p = ctx.Process(target=_calibrate_child, args=(c, codes, q))
    p.start()
    try:
        r = q.get(timeout=3600)
    finally:
        p.join(timeout=60)
    if r[0] != "ok":
        raise LaneError(f"calibration failed: {r[1]}")
    _, odt_code, pd_code, log, cpu = r
    return odt_code, pd_code, log, cpu


# ---------------------------------------------------------------- PRBS7 runs
WORDS = 10               # 160 bits a run: one PRBS7 period and the start-up
T_RST = 2.0e-9           # serialiser reset release, in ck0's low phase
SKIP = 20e-9             # start-up before the compared window


def wclk_edges(c, n):
    """n wclk rising edges of the serialiser after reset (the logic launches
    its words on them): the first three from a short run of tx_ser alone,
    the rest on the same grid, since wclk is ck0/8."""
    b = Bench(c)
    b.clocks()
    b.bus("d", 0, 16)
    b.static("dqs_ph0", 1)
    b.static("dqs_ph1", 1)
    b.src("wr_rst_b", levels_pwl([(T_RST, 1)], 0, c.vdd, EDGE), 1000)
    ports = [f"d{k}" for k in range(16)] + ["ck0", "ck90", "ck180", "ck270", "dqs_ph0",
                                             "dqs_ph1", "wr_rst_b", "wclk", "dq_o", "dqs_o",
                                             "dqs_ob", "vdd", "0"]
    body = "\n".join([b.text(), "XT " + " ".join(ports) + " tx_ser",
                      "Cl1 dq_o 0 20f", "Cl2 dqs_o 0 20f", "Cl3 dqs_ob 0 20f", "Cl4 wclk 0 20f"])
    tstop = T_RST + 4 * 8 * TCK
    text = "\n".join([f"* wclk timing at {c.name}", f".include {c.header}",
                      f".include {c.netlist}", "Vvdd vdd 0 {vdd}", body, ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran 20p {tstop:.6e}", "wrdata w.txt v(wclk)", ".endc", ".end", ""])
    rundir = c.dir / "wclk"
    cpu = run_ngspice(rundir, text)
    w = wave.read_wrdata(rundir / "w.txt")
    e = wave.crossings(w["time"], w["v(wclk)"], c.vdd / 2, "rise")
    if len(e) < 3:
        raise LaneError("the serialiser makes no wclk")
    p = np.diff(e[:3])
    if np.any(np.abs(p - 8 * TCK) > 20e-12):
        raise LaneError(f"wclk is not ck0/8: periods {p}")
    return e[0] + 8 * TCK * np.arange(n), cpu


def channel_lines(kind, near, far, nb_drive, seeds, t0, c):
    """The DQ channel with, on the long channel, two neighbours driven by bench
    POD sources with their own PRBS7 seeds in the victim's direction, and
    terminated at the other end. nb_drive: 'near' (write) or 'far' (read)."""
    if kind == "short":
        return [f"XCH {near} {far} 0 ch_short"]
    lines = [f"XCH {near} {far} n1a n1b n2a n2b 0 ch_long"]
    n = int((WORDS * 16 + 40))
    for i, seed in zip((1, 2), seeds):
        drv, term = (f"n{i}a", f"n{i}b") if nb_drive == "near" else (f"n{i}b", f"n{i}a")
        bits = prbs.prbs7(n, seed=seed)
        lines += [f"Vagg{i} agg{i} 0 " + bit_stream_pwl(bits, t0, UI, c.vdd, 0.0, DRAM_EDGE, 1),
                  f"XAD{i} {drv} agg{i} vddq_dram 0 vddq_dram 0 dram_dq ohm={{dram_ohm}}",
                  f"XAT{i} {term} 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}"]
    return lines


def write_deck(c, kind, codes, cal, wclk):
    """Write: PRBS7 words into the serialiser, DQ and DQS to the DRAM model
    (Rtt on), the DRAM samples DQ at 0.75 VDDQ on the DQS crossings."""
    b = Bench(c)
    b.clocks()
    bits = prbs.prbs7(WORDS * 16)
    words = prbs.words(bits, 16)
    # The logic launches word w 1 ns after wclk edge w; idle ones before.
    for k in range(16):
        edges = [(wclk[w] + 1e-9, (words[w] >> k) & 1) for w in range(WORDS)]
        edges.append((wclk[WORDS] + 1e-9, 1))
        b.src(f"d{k}", levels_pwl(edges, 1, c.vdd, EDGE), 100)
    t_dqs = wclk[0]
    b.src("dqs_ph0", levels_pwl([(t_dqs, 0)], 1, c.vdd, EDGE), 1000)
    b.src("dqs_ph1", levels_pwl([(t_dqs, 0)], 1, c.vdd, EDGE), 1000)
    b.src("wr_rst_b", levels_pwl([(T_RST, 1)], 0, c.vdd, EDGE), 1000)
    for name, v in (("oe", 1), ("odt_en", 0), ("odt2_en", 0), ("dqs_oe", 1), ("dqs_odt_en", 0),
                    ("zq_on_b", 1), ("dqs_en", 0), ("rd_rst_b", 0)):
        b.static(name, v)
    b.bus("pd_code", cal["pd_code"], 6)
    b.bus("odt_code", cal["odt_code"], 6)
    b.bus("slew", codes["slew"], 4)
    b.bus("duty", codes["duty"], 4)
    b.bus("vref_e", codes["vref_read"], 6)
    b.bus("vref_o", codes["vref_read"], 6)
    b.bus("dqs_code", codes["dqs_read"], 7)
    dqs_ch = "ch_short" if kind == "short" else "ch_long_single"
    lines = [b.text(), slice_line(), "Rzq zq 0 {rzq}"]
    lines += channel_lines(kind, "dq", "dq_far", "near", (0x15, 0x4A), wclk[0], c)
    lines += ["XDQ dq_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}",
              f"XCHT dqs_t t_far 0 {dqs_ch}", f"XCHC dqs_c c_far 0 {dqs_ch}",
              "XDT t_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}",
              "XDC c_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}"]
    tstop = wclk[WORDS] + 10e-9
    saves = ["v(dq_far)", "v(t_far)", "v(c_far)", "i(vvdd)", "i(vvddq)", "i(vvodt)"]
    return deck(c, f"PRBS7 write, {kind} channel", "\n".join(lines), tstop, 20e-12, saves,
                "w.txt"), bits, tstop


READ_T_EN = 2.0e-9       # dqs_rx enabled inside the static preamble
READ_T_RST = 3.5e-9      # deserialiser re-framed inside the preamble
READ_T0 = 5.0e-9         # the DRAM's first strobe edge and first bit
READ_BITS = WORDS * 16


def read_deck(c, kind, codes, cal):
    """Read: the DRAM drives PRBS7 with an edge-aligned DQS after a static
    preamble; our ODT terminates; the slicers and deserialiser take the bits."""
    b = Bench(c)
    b.clocks()
    b.bus("d", 0xFFFF, 16)
    for name, v in (("dqs_ph0", 1), ("dqs_ph1", 1), ("oe", 0), ("odt_en", 1), ("odt2_en", 0),
                    ("dqs_oe", 0), ("dqs_odt_en", 1), ("zq_on_b", 1)):
        b.static(name, v)
    b.src("wr_rst_b", levels_pwl([(T_RST, 1)], 0, c.vdd, EDGE), 1000)
    b.src("dqs_en", levels_pwl([(READ_T_EN, 1)], 0, c.vdd, EDGE), 1000)
    b.src("rd_rst_b", levels_pwl([(READ_T_RST, 1)], 0, c.vdd, EDGE), 1000)
    b.bus("pd_code", cal["pd_code"], 6)
    b.bus("odt_code", cal["odt_code"], 6)
    b.bus("slew", codes["slew"], 4)
    b.bus("duty", codes["duty"], 4)
    b.bus("vref_e", codes["vref_read"], 6)
    b.bus("vref_o", codes["vref_read"], 6)
    b.bus("dqs_code", codes["dqs_read"], 7)
    bits = prbs.prbs7(READ_BITS)
    strobe = [1 - (k % 2) for k in range(READ_BITS)]
    dqs_ch = "ch_short" if kind == "short" else "ch_long_single"
    lines = [b.text(), slice_line(), "Rzq zq 0 {rzq}"]
    lines += channel_lines(kind, "dq", "dq_far", "far", (0x15, 0x4A), READ_T0, c)
    lines += ["Vdd_dram ddata 0 " + bit_stream_pwl(bits, READ_T0, UI, c.vdd, 0.0, DRAM_EDGE, 1),
              "Vdt_dram tdata 0 " + bit_stream_pwl(strobe, READ_T0, UI, c.vdd, 0.0, DRAM_EDGE, 0),
              "Vdc_dram cdata 0 " + bit_stream_pwl([1 - s for s in strobe], READ_T0, UI, c.vdd,
                                                    0.0, DRAM_EDGE, 1),
              "XDQ dq_far ddata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
              f"XCHT dqs_t t_far 0 {dqs_ch}", f"XCHC dqs_c c_far 0 {dqs_ch}",
              "XDT t_far tdata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
              "XDC c_far cdata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}"]
    tstop = READ_T0 + READ_BITS * UI + 6e-9
    saves = (["v(xs.dq_in)", "v(xs.vref_e)", "v(xs.dqs_d_e)", "v(rclk)"]
             + [f"v(q{k})" for k in range(8)]
             + ["i(vvdd)", "i(vvddq)", "i(vvodt)"])
    return deck(c, f"PRBS7 read, {kind} channel", "\n".join(lines), tstop, 20e-12, saves,
                "w.txt"), bits, tstop


FIRST = 16              # sent bits left out of the compare (start-up)


def judge_write(c, rundir, bits, wclk, tstop):
    """The DRAM model's sampler on the write: DQ at 0.75 VDDQ on every DQS
    crossing from the first strobe edge on; compared from sent bit FIRST."""
    w = wave.read_wrdata(rundir / "w.txt")
    t = w["time"]
    window = (wclk[0], tstop - 1e-9)
    got, _ = dram.write_sample(t, w["v(dq_far)"], w["v(t_far)"], w["v(c_far)"], c.vdd,
                               window=window)
    sent = bits[FIRST:]
    ewin = (wclk[0] + SKIP, tstop - 1e-9)
    # On a write the ODT legs are the driver's pull-up: vddq and vddq_odt are
    # one VDDQ rail here (the legs may take back a little of the line's
    # energy on an overshoot, so they are not judged as a supply of their own)
    out = dict(energy=energy.energy_pj_per_bit(
        t, [(c.vdd, w["i(vvdd)"]), (c.vdd, w["i(vvddq)"] + w["i(vvodt)"])],
        bits=int(round((ewin[1] - ewin[0]) / UI)), window=ewin))
    try:
        shift, errors, n = compare.align_and_count(sent, got, max_shift=len(got) - PERIOD,
                                                   min_compared=PERIOD)
        out.update(errors=errors, bits=n, shift=shift)
    except ValueError as exc:
        out.update(unaligned=str(exc))
    try:
        margin = dram.write_margin(t, w["v(dq_far)"], w["v(t_far)"], w["v(c_far)"], c.vdd,
                                   window=ewin)
        out.update(setup_ps=margin.setup * 1e12, hold_ps=margin.hold * 1e12)
    except ValueError as exc:
        out.update(no_margin=str(exc))
    return out


def read_words(t, w, vh):
    """8-bit words from the deserialiser, taken at rclk rising."""
    edges = wave.crossings(t, w["v(rclk)"], vh, "rise")
    if len(edges) < 4:
        raise LaneError("the deserialiser makes no rclk")
    cols = [wave.sample(t, w[f"v(q{k})"], edges) > vh for k in range(8)]
    return [sum(int(cols[k][j]) << k for k in range(8)) for j in range(len(edges))], edges


def judge_read(c, rundir, bits, tstop, want_eye):
    """The deserialiser's words against the DRAM's bits, compared from sent
    bit FIRST; on the long channel also the eye at the slicer input."""
    w = wave.read_wrdata(rundir / "w.txt")
    t = w["time"]
    vh = c.vdd / 2
    sent = bits[FIRST:]
    window = (READ_T0 + SKIP, tstop - 1e-9)
    # termination DC excluded: the ODT legs' own supply (vddq_odt) is left out
    out = dict(energy=energy.energy_pj_per_bit(
        t, [(c.vdd, w["i(vvdd)"]), (c.vdd, w["i(vvddq)"])],
        bits=int(round((window[1] - window[0]) / UI)), window=window))
    try:
        words, _ = read_words(t, w, vh)
        lat, slip, errors, n = compare.align_words(sent, words,
                                                   max_shift=8 * len(words) - PERIOD,
                                                   min_compared=PERIOD)
        out.update(errors=errors, bits=n, shift=8 * lat + slip, slip=slip)
    except (ValueError, LaneError) as exc:
        out.update(unaligned=str(exc))
    if want_eye:
        try:
            out.update(read_eye(c, t, w, bits, window, vh))
        except ValueError as exc:
            out.update(no_eye=str(exc))
    return out


def read_eye(c, t, w, bits, window, vh):
    """The read eye at the slicer input: height at the best instant, width at
    the even slicer's Vref (the DAC's output as simulated)."""
    vref = float(np.mean(wave.sample(t, w["v(xs.vref_e)"], [window[0], window[1]])))
    origin = eye.find_origin(t, w["v(xs.dq_in)"], UI, bits, vref, READ_T0, 12e-9)
    k0 = int(np.ceil((window[0] - origin) / UI))
    k1 = min(len(bits), int((t[-1] - origin) / UI) - 2)
    ey = eye.read_eye(t, w["v(xs.dq_in)"], UI, bits[k0:k1], vref,
                      origin=origin + k0 * UI)
    # where the even slicer samples, in UI from the bit start (diagnostic)
    strobe = wave.crossings(t, w["v(xs.dqs_d_e)"], vh, "rise")
    strobe = strobe[strobe > window[0]]
    ph = ((strobe - origin) / UI) % 1.0
    return dict(eye_mv=ey.height * 1e3, eye_ui=ey.width, vref=vref,
                eye_centre_ui=ey.width_centre, sample_phase_ui=float(np.median(ph)))


def main():
    c = Corner()
    codes = codes_at_tt()
    t_start = time.time()
    cpu = {}
    # 1. in-situ calibration on transistors
    odt_code, pd_code, log, cpu["cal"] = calibrate(c, codes)
    for kind, code, v, strong in log:
        print(f"# cal {kind} trial code {code:2d}: pad {v:.4f} V, "
              f"{'too strong' if strong else 'too weak'}")
    print(f"odt_code = {odt_code}")
    print(f"pd_code = {pd_code}")
    # the impedances at the found codes, from the pad levels of their trials:
    # ZQ leg against rzq, then the pull-down against the six legs (ODT)
    v_zq = [v for kind, code, v, _ in log if kind == "zq" and code == odt_code]
    v_pd = [v for kind, code, v, _ in log if kind == "pd" and code == pd_code]
    if v_zq and v_pd:
        r_leg = impedance.pulldown_from_level(c.vdd - v_zq[-1], c.rzq, c.vdd)
        r_odt = r_leg / 6
        print(f"cal_odt_ohm = {r_odt:.2f}")
        print(f"cal_pd_ohm = {impedance.pulldown_from_level(v_pd[-1], r_odt, c.vdd):.2f}")
    cal = dict(odt_code=odt_code, pd_code=pd_code)
    for k in ("slew", "duty", "vref_read", "dqs_read"):
        print(f"{k}_code = {codes[k]}")
    # 2. PRBS7: the logic's word timing, then four runs side by side
    wclk, cpu["wclk"] = wclk_edges(c, WORDS + 3)
    jobs = {}
    for kind in ("short", "long"):
        text, bits, tstop = write_deck(c, kind, codes, cal, wclk)
        jobs[f"write_{kind}"] = (text, bits, tstop)
        text, bits, tstop = read_deck(c, kind, codes, cal)
        jobs[f"read_{kind}"] = (text, bits, tstop)
    with ThreadPoolExecutor(max_workers=4) as ex:
        futs = {name: ex.submit(run_ngspice, c.dir / name, job[0]) for name, job in jobs.items()}
        for name, f in futs.items():
            cpu[name] = f.result()
    res = {}
    for name, (_, bits, tstop) in jobs.items():
        rundir = c.dir / name
        if name.startswith("write"):
            res[name] = judge_write(c, rundir, bits, wclk, tstop)
        else:
            res[name] = judge_read(c, rundir, bits, tstop, name == "read_long")
    for name, r in res.items():
        print(f"# {name}: " + ", ".join(f"{k} {v}" for k, v in r.items()))
    # A run whose bits could not be aligned (a closed eye) prints no error
    # count: its rows then fail as unmeasured rather than on an invented figure.
    counted = {n: r for n, r in res.items() if "errors" in r}
    if len(counted) == len(res):
        print(f"errors = {sum(r['errors'] for r in res.values())}")
        print(f"bits = {min(r['bits'] for r in res.values())}")
    for name in ("write_long", "read_long", "write_short", "read_short"):
        if name in counted:
            kind, ch = name.split("_")
            print(f"errors_{ch}_{kind} = {counted[name]['errors']}")
    if "eye_mv" in res["read_long"]:
        print(f"eye_mv = {res['read_long']['eye_mv']:.1f}")
        print(f"eye_ui = {res['read_long']['eye_ui']:.4f}")
    margins = [r for n, r in res.items() if "setup_ps" in r]
    if margins:
        print(f"write_setup_ps = {min(r['setup_ps'] for r in margins):.1f}")
        print(f"write_hold_ps = {min(r['hold_ps'] for r in margins):.1f}")
    e = energy.average_pj_per_bit([(r["energy"], 1) for r in res.values()])
    print(f"energy_pj_bit = {e:.3f}")
    for k, v in cpu.items():
        print(f"cpu_s_{k} = {v:.1f}")
    print(f"wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ValueError, OSError) as exc:
        sys.stderr.write(f"lane: {exc}\n")
        sys.exit(1)
