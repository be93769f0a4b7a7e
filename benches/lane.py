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
import os
import pathlib
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import compare, dram, energy, eye, impedance, prbs, wave  # noqa: E402

UI = 625e-12            # 1.6 Gb/s
TCK = 2 * UI            # 800 MHz bench phases
EDGE = 50e-12           # bench clock and logic edges
DRAM_EDGE = 80e-12      # the DRAM model's PWL edges
PERIOD = 127            # PRBS7


class LaneError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner
def env(name):
    v = os.environ.get(name)
    if not v:
        raise LaneError(f"{name} is not set: run through signoff (make lane)")
    return v


class Corner:
    def __init__(self):
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.rzq = float(env("SIGNOFF_RZQ"))
        self.dram_ohm = float(env("SIGNOFF_DRAM_OHM"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.dir = pathlib.Path(env("SIGNOFF_DIR"))


def codes_at_tt():
    """Slew, duty, Vref and DQS codes set from the block benches at tt."""
    with open(ROOT / "benches" / "lane_codes.toml", "rb") as f:
        return tomllib.load(f)


# ---------------------------------------------------------------- netlist text
def bits_of(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pwl(times_values):
    """PWL text from (time, value) pairs, times strictly increasing."""
    pts = []
    last = -1.0
    for t, v in times_values:
        if t <= last:
            raise LaneError(f"PWL times must increase: {t} after {last}")
        pts.append(f"{t:.6e} {v:.4f}")
        last = t
    return "PWL(" + " ".join(pts) + ")"


def levels_pwl(edges, v0, vdd, tr):
    """A logic waveform starting at level v0 (0/1) that toggles to each
    (time, level) in `edges` with a linear edge of tr."""
    pts = [(0.0, v0 * vdd)]
    cur = v0
    for t, lev in edges:
        if lev == cur:
            continue
        pts.append((t, cur * vdd))
        pts.append((t + tr, lev * vdd))
        cur = lev
    return pwl(pts)


def bit_stream_pwl(bits, t0, ui, vhi, vlo, tr, idle):
    """NRZ bits launched at t0 + k ui (edges start there), idle before."""
    edges = [(t0 + k * ui, b) for k, b in enumerate(bits)]
    pts = [(0.0, vhi if idle else vlo)]
    cur = idle
    for t, b in edges:
        if b == cur:
            continue
        pts.append((t, vhi if cur else vlo))
        pts.append((t + tr, vhi if b else vlo))
        cur = b
    return pwl(pts)


class Bench:
    """Sources on the bench side of the slice, each through a real source
    impedance: clocks and data 100 ohm and 50 ps edges, static controls 1 kohm."""

    def __init__(self, c):
        self.c = c
        self.lines = []

    def src(self, node, spec, r):
        self.lines.append(f"V{node}_s {node}_s 0 {spec}")
        self.lines.append(f"R{node}_s {node}_s {node} {r}")

    def static(self, node, level):
        self.src(node, f"DC {level * self.c.vdd:.4f}", 1000)

    def bus(self, name, value, n):
        for k, b in enumerate(bits_of(value, n)):
            self.static(f"{name}{k}", b)

    def clocks(self, t0=0.0):
        """ck0, ck90, ck180, ck270: 800 MHz, ck90 lagging ck0 by 312.5 ps."""
        vdd = self.c.vdd
        for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
            d = t0 + k * TCK / 4
            self.src(name, f"PULSE(0 {vdd:.4f} {d:.6e} {EDGE:.3e} {EDGE:.3e} "
                           f"{TCK / 2 - EDGE:.6e} {TCK:.6e})", 100)

    def text(self):
        return "\n".join(self.lines)


SLICE_PORTS = (
    [f"d{k}" for k in range(16)]
    + ["ck0", "ck90", "ck180", "ck270", "dqs_ph0", "dqs_ph1", "wr_rst_b", "wclk",
       "oe", "odt_en", "odt2_en"] + [f"pd_code{k}" for k in range(6)]
    + [f"slew{k}" for k in range(3)] + [f"duty{k}" for k in range(4)]
    + ["dqs_oe", "dqs_odt_en"] + [f"odt_code{k}" for k in range(6)] + ["zq_on_b", "zq_hi"]
    + [f"vref_e{k}" for k in range(6)] + [f"vref_o{k}" for k in range(6)]
    + ["dqs_en"] + [f"dqs_code{k}" for k in range(7)]
    + ["rd_rst_b"] + [f"q{k}" for k in range(8)] + ["rclk"]
    + ["dq", "dqs_t", "dqs_c", "zq", "vdd", "vddq", "vddq_odt", "0"])


def slice_line():
    return "XS " + " ".join(SLICE_PORTS) + " condax_slice"


def deck(c, title, body, tstop, tstep, saves, wrfile):
    """A plain ngspice deck: include, options, forces and DUT (body), control."""
    return "\n".join([
        f"* {title}",
        f".include {c.header}",
        f".include {c.netlist}",
        f".include {ROOT}/blocks/condax_slice.sp",
        f".include {ROOT}/channel/channels.sp",
        f".include {ROOT}/channel/dram.sp",
        ".options klu=1 bypass=1",
        "Vvdd vdd 0 {vdd}",
        "Vvddq vddq 0 {vdd}",
        "Vvodt vddq_odt 0 {vdd}",
        "Vvdram vddq_dram 0 {vdd}",
        body] + ([] if tstop is None else [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(saves)}",
            f"tran {tstep:.3e} {tstop:.6e}",
            f"wrdata {wrfile} {' '.join(saves)}",
            ".endc"]) + [".end", ""])


def run_ngspice(rundir, text, timeout=3000):
    """Run one deck in its own folder. Returns the CPU seconds it took."""
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.sp").write_text(text)
    # hs: ngspice keeps only the model bins a device uses (the kit's binned
    # models otherwise cost minutes of expansion on the whole slice)
    (rundir / ".spiceinit").write_text("set ngbehavior=hs\nset num_threads=1\n")
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LaneError(f"{rundir.name}: ngspice timed out after {timeout} s")
    t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = p.stdout + p.stderr
    (rundir / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ("rror" in ln and "errors" not in ln.lower()) or "failed" in ln.lower()
           or "timestep too small" in ln.lower() or "singular" in ln.lower()]
    if p.returncode != 0 or bad:
        raise LaneError(f"{rundir.name}: ngspice failed: {'; '.join(bad[:5]) or p.returncode}")
    return (t1.ru_utime - t0.ru_utime) + (t1.ru_stime - t0.ru_stime)


# ---------------------------------------------------------------- calibration
CAL_MODES = {
    # ZQ trial: the ZQ leg on against rzq; our ODT holds the idle DQ and DQS
    # pads at VDDQ (a pad with nothing on it but ESD diodes has no operating
    # point worth the name); the DQS drivers and receiver off.
    "zq": dict(oe=0, odt_en=1, dqs_oe=0, dqs_odt_en=1, zq_on_b=0, dqs_en=0),
    # Pull-down trial: the DQ driver low against its own ODT, the DRAM in high
    # impedance; our DQS drivers into our own receiver (the loopback), unterminated.
    "pd": dict(oe=1, odt_en=1, dqs_oe=1, dqs_odt_en=0, zq_on_b=1, dqs_en=1),
}


def cal_bench(c, codes):
    """The calibration circuit: the slice, the board's rzq on ZQ, DQ and DQS on
    the short channel with the DRAM in high impedance. Mode and code pins are
    DC sources that each trial changes with `alter`. The strobe starts in its
    static preamble (dqs_ph 11) at the operating point and switches to the
    write strobe (00) at 0.3 ns, so that the first loopback edges clock the DQ
    slicer once; wr_rst_b is released at 0.3 ns, so that wclk's first edge
    clocks the ZQ comparator once."""
    b = Bench(c)
    b.clocks()
    b.bus("d", 0, 16)
    t_go = 0.3e-9
    vdd = c.vdd
    b.src("dqs_ph0", levels_pwl([(t_go, 0)], 1, vdd, EDGE), 1000)
    b.src("dqs_ph1", levels_pwl([(t_go, 0)], 1, vdd, EDGE), 1000)
    b.src("wr_rst_b", levels_pwl([(t_go, 1)], 0, vdd, EDGE), 1000)
    for name, v in CAL_MODES["zq"].items():
        b.static(name, v)
    b.static("odt2_en", 0)
    b.bus("pd_code", 32, 6)
    b.bus("slew", codes["slew"], 3)
    b.bus("duty", codes["duty"], 4)
    b.bus("odt_code", 32, 6)
    b.bus("vref_e", codes["vref_cal"], 6)
    b.bus("vref_o", codes["vref_cal"], 6)
    b.bus("dqs_code", codes["dqs_cal"], 7)
    b.static("rd_rst_b", 0)
    body = [b.text(), slice_line(),
            f"Rzq zq 0 {c.rzq}  $ the board's ZQ resistor",
            "XCH dq dq_far 0 ch_short",
            "XDQ dq_far 0 0 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
            "XCHT dqs_t t_far 0 ch_short",
            "XDT t_far 0 0 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
            "XCHC dqs_c c_far 0 ch_short",
            "XDC c_far 0 0 0 vddq_dram 0 dram_dq ohm={dram_ohm}"]
    return "\n".join(body)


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

    def set_bus(self, name, value, n):
        for k, bit in enumerate(bits_of(value, n)):
            self.ng.cmd(f"alter v{name}{k}_s dc = {bit * self.c.vdd:.4f}")

    def set_mode(self, mode):
        for name, v in CAL_MODES[mode].items():
            self.ng.cmd(f"alter v{name}_s dc = {v * self.c.vdd:.4f}")

    def run(self, tstop, tstep):
        self.ng.cmd("destroy all", check=False)
        self.ng.cmd(f"tran {tstep:.3e} {tstop:.4e}")
        return self.ng.vec("time")

    def zq_decision(self, code):
        """True when the ZQ leg at this trim is stronger than rzq (the ZQ pad
        above vmid at wclk's first edge)."""
        self.set_bus("odt_code", code, 6)
        t = self.run(6.5e-9, 20e-12)
        vh = self.c.vdd / 2
        edges = wave.crossings(t, self.ng.vec("wclk"), vh, "rise")
        if len(edges) < 1:
            raise LaneError("no wclk edge, so no ZQ decision")
        q = float(wave.sample(t, self.ng.vec("zq_hi"), [edges[0] + 1.5e-9])[0]) > vh
        v = float(wave.sample(t, self.ng.vec("zq"), [edges[0]])[0])
        self.log.append(("zq", code, v, q))
        return q

    def pd_decision(self, code):
        """True when the DQ pull-down at this code is stronger than the ODT
        (the pad below Vref code 4 at the first loopback strobe edge)."""
        self.set_bus("pd_code", code, 6)
        t = self.run(self.codes["cal_window_ns"] * 1e-9, 10e-12)
        vh = self.c.vdd / 2
        edges = wave.crossings(t, self.ng.vec("xs.dqs_d"), vh, "rise")
        if len(edges) < 1:
            raise LaneError("no loopback strobe edge, so no pull-down decision")
        q = float(wave.sample(t, self.ng.vec("xs.qe"), [edges[0] + 0.5e-9])[0]) > vh
        v = float(wave.sample(t, self.ng.vec("dq"), [edges[0]])[0])
        self.log.append(("pd", code, v, not q))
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


def calibrate(c, codes):
    r0 = resource.getrusage(resource.RUSAGE_SELF)
    cal = Calibration(c, codes)
    odt_code, pd_code = cal.calibrate()
    r1 = resource.getrusage(resource.RUSAGE_SELF)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    return odt_code, pd_code, cal.log, cpu


# ---------------------------------------------------------------- PRBS7 runs
WORDS = 10               # 160 bits a run: one PRBS7 period and the start-up
T_RST = 2.0e-9           # serialiser reset release, in ck0's low phase
SKIP = 20e-9             # start-up before the compared window


def wclk_edges(c, tstop):
    """wclk rising edges of the serialiser after reset, from a short run of
    tx_ser alone (the logic launches its words on them)."""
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
    text = "\n".join([f"* wclk timing at {c.name}", f".include {c.header}",
                      f".include {c.netlist}", "Vvdd vdd 0 {vdd}", body, ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran 10p {tstop:.6e}", "wrdata w.txt v(wclk)", ".endc", ".end", ""])
    rundir = c.dir / "wclk"
    cpu = run_ngspice(rundir, text)
    w = wave.read_wrdata(rundir / "w.txt")
    e = wave.crossings(w["time"], w["v(wclk)"], c.vdd / 2, "rise")
    if len(e) < 3:
        raise LaneError("the serialiser makes no wclk")
    p = np.diff(e)
    if np.any(np.abs(p - 8 * TCK) > 20e-12):
        raise LaneError(f"wclk is not ck0/8: periods {p}")
    return e, cpu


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
    b.bus("slew", codes["slew"], 3)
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
    b.bus("slew", codes["slew"], 3)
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
    saves = (["v(xs.dq_in)", "v(xs.vref_e)", "v(rclk)"] + [f"v(q{k})" for k in range(8)]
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
    shift, errors, n = compare.align_and_count(sent, got, max_shift=len(got) - PERIOD,
                                               min_compared=PERIOD)
    margin = dram.write_margin(t, w["v(dq_far)"], w["v(t_far)"], w["v(c_far)"], c.vdd,
                               window=(wclk[0] + SKIP, tstop - 1e-9))
    ewin = (wclk[0] + SKIP, tstop - 1e-9)
    e = energy.energy_pj_per_bit(
        t, [(c.vdd, w["i(vvdd)"]), (c.vdd, w["i(vvddq)"]), (c.vdd, w["i(vvodt)"])],
        bits=int(round((ewin[1] - ewin[0]) / UI)), window=ewin)
    return dict(errors=errors, bits=n, shift=shift, energy=e,
                setup_ps=margin.setup * 1e12, hold_ps=margin.hold * 1e12)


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
    words, _ = read_words(t, w, vh)
    sent = bits[FIRST:]
    lat, slip, errors, n = compare.align_words(sent, words, max_shift=8 * len(words) - PERIOD,
                                               min_compared=PERIOD)
    window = (READ_T0 + SKIP, tstop - 1e-9)
    # termination DC excluded: the ODT legs' own supply (vddq_odt) is left out
    e = energy.energy_pj_per_bit(t, [(c.vdd, w["i(vvdd)"]), (c.vdd, w["i(vvddq)"])],
                                 bits=int(round((window[1] - window[0]) / UI)), window=window)
    out = dict(errors=errors, bits=n, shift=8 * lat + slip, slip=slip, energy=e)
    if want_eye:
        vref = float(np.mean(wave.sample(t, w["v(xs.vref_e)"], [window[0], window[1]])))
        origin = eye.find_origin(t, w["v(xs.dq_in)"], UI, bits, vref, READ_T0, 12e-9)
        k0 = int(np.ceil((window[0] - origin) / UI))
        k1 = min(len(bits), int((t[-1] - origin) / UI) - 2)
        ey = eye.read_eye(t, w["v(xs.dq_in)"], UI, bits[k0:k1], vref,
                          origin=origin + k0 * UI)
        out.update(eye_mv=ey.height * 1e3, eye_ui=ey.width, vref=vref)
    return out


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
    cal = dict(odt_code=odt_code, pd_code=pd_code)
    for k in ("slew", "duty", "vref_read", "dqs_read"):
        print(f"{k}_code = {codes[k]}")
    # 2. PRBS7: the logic's word timing, then four runs side by side
    wclk, cpu["wclk"] = wclk_edges(c, 8 * TCK * (WORDS + 3) + T_RST)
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
        print(f"# {name}: {r}")
    print(f"errors = {sum(r['errors'] for r in res.values())}")
    print(f"errors_long_write = {res['write_long']['errors']}")
    print(f"errors_long_read = {res['read_long']['errors']}")
    print(f"errors_short_write = {res['write_short']['errors']}")
    print(f"errors_short_read = {res['read_short']['errors']}")
    print(f"bits = {min(r['bits'] for r in res.values())}")
    print(f"eye_mv = {res['read_long']['eye_mv']:.1f}")
    print(f"eye_ui = {res['read_long']['eye_ui']:.4f}")
    print(f"write_setup_ps = {min(r['setup_ps'] for n, r in res.items() if 'write' in n):.1f}")
    print(f"write_hold_ps = {min(r['hold_ps'] for n, r in res.items() if 'write' in n):.1f}")
    e = energy.average_pj_per_bit([(r["energy"], r["bits"]) for r in res.values()])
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
