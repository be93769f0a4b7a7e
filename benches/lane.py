#!/usr/bin/env python3
"""CONDAX lane at one corner."""
import argparse
import pathlib
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import compare, dram, energy, eye, prbs, wave  # noqa: E402
from corner import lane as runs  # noqa: E402
from corner.runner import (EDGE, TCK, UI, Bench, Corner, SimError, bit_stream_pwl,  # noqa: E402
                           deck, levels_pwl, mos_count, run_ngspice, run_stats, source)

LaneError = SimError

DRAM_EDGE = 80e-12      # the DRAM model's PWL edges
PERIOD = 127            # PRBS7
RUNS_AT_ONCE = 2        # ngspice runs side by side, one thread each (see the Makefile)
RUN_NAMES = ("write_short", "write_long", "read_short", "read_long")
# Keep the PRBS7 runs' source breakpoints. Without them (behavioural
# sources of the same points) the ff long write took 21% less CPU but its
# setup margin moved from 34.9 to 33.7 ps, and the ff short read saved 1%
# (doc/design-notes.md, the lane, 16).
BREAKPOINTS = True


# ---------------------------------------------------------------- codes
def trained_codes(c, cpu):
    """The logic's codes trained on the model, after characterising the
    corner's blocks into the model's tables (the same stages as the blocks
    bench: benches share no results)."""
    from corner import characterise, train
    tables = c.dir / "tables"
    print(f"# characterise the blocks at {c.name} for the model", flush=True)
    cpu_tab, _ = characterise.characterise(c, tables)
    cpu["characterise"] = sum(cpu_tab.values())
    print(f"# train on the model with the tables in {tables}", flush=True)
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    got = train.trained_codes(c, tables)
    t1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu["train"] = (t1.ru_utime + t1.ru_stime) - (t0.ru_utime + t0.ru_stime)
    missing = {"odt_code", "pd_code", "slew", "duty", "vref_e", "vref_o", "dqs_code",
               "model_eye_ui"} - set(got)
    if missing:
        raise LaneError(f"trained codes lack {sorted(missing)}")
    return got


def find_codes(c, cpu):
    """Every code the runs use, from one place: the codes that the logic
    trained on the model at this corner."""
    got = trained_codes(c, cpu)
    print("# codes trained on the model", flush=True)
    return dict(odt_code=got["odt_code"], pd_code=got["pd_code"], slew=got["slew"],
                duty=got["duty"], vref_e=got["vref_e"], vref_o=got["vref_o"],
                dqs_code=got["dqs_code"], model_eye_ui=got["model_eye_ui"])


# ---------------------------------------------------------------- run sizes
# Size each run by its bit count. A write compares one whole PRBS7 period
# after its first word, which is left out as start-up; its energy window runs
# to the run's end, so a shorter tail would raise the write's energy per bit
# (2 to 5% at ff: the idle tail leaves the window).
WORDS = 9                # 144 bits a write: 128 compared
FIRST = 16               # sent bits left out of a write's compare (start-up)
T_RST = 2.0e-9           # serialiser reset release, in ck0's low phase
SKIP = 20e-9             # start-up before the energy, margin and eye windows
# The write's tail covers the last compared bit at the DRAM (wclk edge 9
# plus 12.2 ns on the long channel at ff) and 2.8 ns more.
WRITE_TAIL = 15.0e-9
READ_T_EN = 2.0e-9       # dqs_rx enabled inside the static preamble
READ_T_RST = 3.5e-9      # deserialiser re-framed inside the preamble
READ_T0 = 5.0e-9         # the DRAM's first strobe edge and first bit
# A read sends 136 bits and compares the 128 from bit 8 (start-up). Its eye
# window then ends with PRBS7 positions 0 to 8 after their periodic
# predecessors: 128 bits from bit 0 left them after the idle ones only, and
# the ff long read's eye height read 348.1 mV against 329.9
# (doc/design-notes.md, the lane, 16).
READ_BITS = 136
READ_FIRST = 8
# The strobe runs on through the tail, so that rclk presents the last frame:
# the word holding the last bit came 6.1 ns after that bit at ff on the short
# channel; the long channel adds 4.7 ns and the frame's slip up to 7 UI.
READ_TAIL = 16.0e-9
READ_POST = 28


# ---------------------------------------------------------------- idle paths
def wclk_edges(c, n):
    """wclk rising edges of the serialiser after reset (the logic launches
    its words on them), and its idle supply current (words of ones, static
    preamble: as during a read). A short run of tx_ser alone."""
    b = Bench(c)
    b.clocks()
    b.bus("d", 0xFFFF, 16)
    b.static("dqs_ph0", 1)
    b.static("dqs_ph1", 1)
    b.src("wr_rst_b", levels_pwl([(T_RST, 1)], 0, c.vdd, EDGE), 1000)
    ports = [f"d{k}" for k in range(16)] + ["ck0", "ck90", "ck180", "ck270", "dqs_ph0",
                                             "dqs_ph1", "wr_rst_b", "wclk", "dq_o", "dqs_o",
                                             "dqs_ob", "vdd", "0"]
    body = "\n".join([b.text(), "XT " + " ".join(ports) + " tx_ser",
                      "Cl1 dq_o 0 20f", "Cl2 dqs_o 0 20f", "Cl3 dqs_ob 0 20f", "Cl4 wclk 0 20f"])
    # Stop 5 TCK after the third edge, which came 18.7 TCK after reset at tt.
    tstop = T_RST + 24 * TCK
    text = "\n".join([f"* wclk timing at {c.name}", f".include {c.header}",
                      f".include {c.netlist}", "Vvdd vdd 0 {vdd}", body, ".control",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      f"tran 20p {tstop:.6e}", "wrdata w.txt v(wclk) i(vvdd)", ".endc", ".end", ""])
    rundir = c.dir / "wclk"
    cpu = run_ngspice(rundir, text)
    w = wave.read_wrdata(rundir / "w.txt")
    e = wave.crossings(w["time"], w["v(wclk)"], c.vdd / 2, "rise")
    if len(e) < 3:
        raise LaneError("the serialiser makes no wclk")
    p = np.diff(e[:3])
    if np.any(np.abs(p - 8 * TCK) > 20e-12):
        raise LaneError(f"wclk is not ck0/8: periods {p}")
    # Take the idle power over two whole wclk cycles.
    p_idle = energy.energy_pj_per_bit(w["time"], [(c.vdd, w["i(vvdd)"])], bits=1,
                                      window=(e[0], e[2])) * 1e-12 / (e[2] - e[0])
    return e[0] + 8 * TCK * np.arange(n), p_idle, cpu


def dac_idle(c, code):
    """The DAC ladder's idle supply power at the read code: an operating
    point of vref_dac alone, loaded by the slicers' wires."""
    b = Bench(c)
    b.bus("ve", code, 6)
    b.bus("vo", code, 6)
    body = "\n".join([b.text(),
                      "XDAC " + " ".join(f"ve{k}" for k in range(6)) + " "
                      + " ".join(f"vo{k}" for k in range(6)) + " vref_e vref_o vmid vddq 0 vref_dac",
                      "Cw_ve vref_e 0 20f", "Cw_vo vref_o 0 20f"])
    text = "\n".join([f"* DAC ladder at {c.name}", f".include {c.header}",
                      f".include {c.netlist}", "Vvddq vddq 0 {vdd}", body, ".control",
                      "set num_threads=1", "op", "print -i(vvddq)", ".endc", ".end", ""])
    rundir = c.dir / "dac_idle"
    cpu = run_ngspice(rundir, text)
    for ln in (rundir / "run.log").read_text().splitlines():
        if ln.strip().startswith("-i(vvddq)"):
            i = float(ln.split("=")[1])
            if not 1e-6 < i < 1e-2:
                raise LaneError(f"DAC ladder current {i} A is not plausible")
            return c.vdd * i, cpu
    raise LaneError("no DAC ladder current in its log")


# ---------------------------------------------------------------- PRBS7 runs
def slice_line(direction):
    ports = ["0" if p == "vss" else p for p in runs.run_ports(direction)]
    return "XS " + " ".join(ports) + f" condax_{direction}"


def holds(b):
    """The rails of the kit devices that hold left-out blocks' nets."""
    return "\n".join([b.text(), "Vvhold vdd_hold 0 {vdd}", "Vvqhold vddq_hold 0 {vdd}"])


def channel_lines(kind, near, far, nb_drive, seeds, t0, c, n_bits):
    """The DQ channel with, on the long channel, two neighbours driven by bench
    POD sources with their own PRBS7 seeds in the victim's direction, and
    terminated at the other end. nb_drive: 'near' (write) or 'far' (read)."""
    if kind == "short":
        return [f"XCH {near} {far} 0 ch_short"]
    lines = [f"XCH {near} {far} n1a n1b n2a n2b 0 ch_long"]
    for i, seed in zip((1, 2), seeds):
        drv, term = (f"n{i}a", f"n{i}b") if nb_drive == "near" else (f"n{i}b", f"n{i}a")
        bits = prbs.prbs7(n_bits, seed=seed)
        lines += [source(f"agg{i}", f"agg{i}", "0",
                         bit_stream_pwl(bits, t0, UI, c.vdd, 0.0, DRAM_EDGE, 1), BREAKPOINTS),
                  f"XAD{i} {drv} agg{i} vddq_dram 0 vddq_dram 0 dram_dq ohm={{dram_ohm}}",
                  f"XAT{i} {term} 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}"]
    return lines


def write_deck(c, kind, codes, wclk, solver):
    """Write: PRBS7 words into the serialiser, DQ and DQS to the DRAM model
    (Rtt on), the DRAM samples DQ at 0.75 VDDQ on the DQS crossings."""
    tstop = wclk[WORDS] + WRITE_TAIL
    b = Bench(c, BREAKPOINTS, tstop)
    b.clocks()
    bits = prbs.prbs7(WORDS * 16)
    words = prbs.words(bits, 16)
    # Launch word w 1 ns after wclk edge w; idle ones before and after.
    for k in range(16):
        edges = [(wclk[w] + 1e-9, (words[w] >> k) & 1) for w in range(WORDS)]
        edges.append((wclk[WORDS] + 1e-9, 1))
        b.src(f"d{k}", levels_pwl(edges, 1, c.vdd, EDGE), 100)
    t_dqs = wclk[0]
    b.src("dqs_ph0", levels_pwl([(t_dqs, 0)], 1, c.vdd, EDGE), 1000)
    b.src("dqs_ph1", levels_pwl([(t_dqs, 0)], 1, c.vdd, EDGE), 1000)
    b.src("wr_rst_b", levels_pwl([(T_RST, 1)], 0, c.vdd, EDGE), 1000)
    for name, v in (("oe", 1), ("odt_en", 0), ("odt2_en", 0), ("dqs_oe", 1), ("dqs_odt_en", 0),
                    ("dqs_en", 0)):
        b.static(name, v)
    b.bus("pd_code", codes["pd_code"], 6)
    b.bus("odt_code", codes["odt_code"], 6)
    b.bus("slew", codes["slew"], 4)
    b.bus("duty", codes["duty"], 4)
    dqs_ch = "ch_short" if kind == "short" else "ch_long_single"
    lines = [holds(b), slice_line("write")]
    lines += channel_lines(kind, "dq", "dq_far", "near", (0x15, 0x4A), wclk[0], c,
                           WORDS * 16 + 40)
    lines += ["XDQ dq_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}",
              f"XCHT dqs_t t_far 0 {dqs_ch}", f"XCHC dqs_c c_far 0 {dqs_ch}",
              "XDT t_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}",
              "XDC c_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={dram_ohm}"]
    saves = ["v(dq_far)", "v(t_far)", "v(c_far)", "i(vvdd)", "i(vvddq)", "i(vvodt)"]
    return deck(c, f"PRBS7 write, {kind} channel", "\n".join(lines), tstop, 20e-12, saves,
                "w.txt", includes=[c.dir / "condax_write.sp"], solver=solver), bits, tstop


def read_deck(c, kind, codes, solver):
    """Read: the DRAM drives PRBS7 with an edge-aligned DQS after a static
    preamble; our ODT terminates; the slicers and deserialiser take the bits."""
    tstop = READ_T0 + READ_BITS * UI + READ_TAIL
    b = Bench(c, BREAKPOINTS, tstop)
    for name, v in (("oe", 0), ("odt_en", 1), ("odt2_en", 0), ("dqs_oe", 0),
                    ("dqs_odt_en", 1)):
        b.static(name, v)
    b.src("dqs_en", levels_pwl([(READ_T_EN, 1)], 0, c.vdd, EDGE), 1000)
    b.src("rd_rst_b", levels_pwl([(READ_T_RST, 1)], 0, c.vdd, EDGE), 1000)
    b.bus("pd_code", codes["pd_code"], 6)
    b.bus("odt_code", codes["odt_code"], 6)
    b.bus("slew", codes["slew"], 4)
    b.bus("duty", codes["duty"], 4)
    b.bus("vref_e", codes["vref_e"], 6)
    b.bus("vref_o", codes["vref_o"], 6)
    b.bus("dqs_code", codes["dqs_code"], 7)
    bits = prbs.prbs7(READ_BITS)
    n_strobe = READ_BITS + READ_POST
    strobe = [1 - (k % 2) for k in range(n_strobe)]
    dqs_ch = "ch_short" if kind == "short" else "ch_long_single"
    lines = [holds(b), slice_line("read")]
    lines += channel_lines(kind, "dq", "dq_far", "far", (0x15, 0x4A), READ_T0, c, n_strobe + 40)
    lines += [source("dd_dram", "ddata", "0",
                     bit_stream_pwl(bits, READ_T0, UI, c.vdd, 0.0, DRAM_EDGE, 1), BREAKPOINTS),
              source("dt_dram", "tdata", "0",
                     bit_stream_pwl(strobe, READ_T0, UI, c.vdd, 0.0, DRAM_EDGE, 0), BREAKPOINTS),
              source("dc_dram", "cdata", "0",
                     bit_stream_pwl([1 - s for s in strobe], READ_T0, UI, c.vdd, 0.0, DRAM_EDGE, 1),
                     BREAKPOINTS),
              "XDQ dq_far ddata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
              f"XCHT dqs_t t_far 0 {dqs_ch}", f"XCHC dqs_c c_far 0 {dqs_ch}",
              "XDT t_far tdata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}",
              "XDC c_far cdata vddq_dram 0 vddq_dram 0 dram_dq ohm={dram_ohm}"]
    saves = (["v(xs.dq_in)", "v(xs.vref_e)", "v(xs.dqs_d_e)", "v(rclk)"]
             + [f"v(q{k})" for k in range(8)]
             + ["i(vvdd)", "i(vvddq)", "i(vvodt)"])
    return deck(c, f"PRBS7 read, {kind} channel", "\n".join(lines), tstop, 20e-12, saves,
                "w.txt", includes=[c.dir / "condax_read.sp"], solver=solver), bits, tstop


# ---------------------------------------------------------------- judges
def judge_write(c, rundir, bits, wclk, tstop, p_dac):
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
    # energy on an overshoot, so they are not judged as a supply of their own).
    # The write run leaves the DAC out: its idle ladder power is added.
    n_bits = int(round((ewin[1] - ewin[0]) / UI))
    e_run = energy.energy_pj_per_bit(
        t, [(c.vdd, w["i(vvdd)"]), (c.vdd, w["i(vvddq)"] + w["i(vvodt)"])],
        bits=n_bits, window=ewin)
    out = dict(energy=e_run + p_dac * UI * 1e12, energy_run=e_run, energy_bits=n_bits)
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


def judge_read(c, rundir, bits, tstop, p_ser):
    """The deserialiser's words against the DRAM's bits, compared from sent
    bit READ_FIRST, and the eye at the slicer input."""
    w = wave.read_wrdata(rundir / "w.txt")
    t = w["time"]
    vh = c.vdd / 2
    sent = bits[READ_FIRST:]
    window = (READ_T0 + SKIP, READ_T0 + READ_BITS * UI)
    # Termination DC excluded: the ODT legs' own supply (vddq_odt) is left
    # out. The read run leaves the serialiser out: its idle clocking power is
    # added.
    n_bits = int(round((window[1] - window[0]) / UI))
    e_run = energy.energy_pj_per_bit(t, [(c.vdd, w["i(vvdd)"]), (c.vdd, w["i(vvddq)"])],
                                     bits=n_bits, window=window)
    out = dict(energy=e_run + p_ser * UI * 1e12, energy_run=e_run, energy_bits=n_bits)
    try:
        words, _ = read_words(t, w, vh)
        lat, slip, errors, n = compare.align_words(sent, words,
                                                   max_shift=8 * len(words) - PERIOD,
                                                   min_compared=PERIOD)
        out.update(errors=errors, bits=n, shift=8 * lat + slip, slip=slip)
    except (ValueError, LaneError) as exc:
        out.update(unaligned=str(exc))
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
    # Report where the even slicer samples, in UI from the bit start.
    strobe = wave.crossings(t, w["v(xs.dqs_d_e)"], vh, "rise")
    strobe = strobe[(strobe > window[0]) & (strobe < window[1])]
    ph = ((strobe - origin) / UI) % 1.0
    return dict(eye_mv=ey.height * 1e3, eye_ui=ey.width, vref=vref,
                eye_centre_ui=ey.width_centre, sample_phase_ui=float(np.median(ph)))


# ---------------------------------------------------------------- main
def run_one(c, name, text):
    cpu = run_ngspice(c.dir / name, text)
    print(f"# {name} done: {cpu:.0f} CPU-s", flush=True)
    return cpu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", default=",".join(RUN_NAMES),
                    help="PRBS7 runs to make (default: all four)")
    # Run PRBS7 on trap without bypass: gear with bypass moved the short
    # write's setup margin by 2.4% (doc/design-notes.md, the lane, 13).
    ap.add_argument("--solver", default="trap", choices=("gear", "trap"),
                    help="trap without bypass (the lane's) or gear with bypass")
    args = ap.parse_args(argv)
    names = args.runs.split(",")
    if not names or any(n not in RUN_NAMES for n in names):
        raise LaneError(f"--runs takes names from {RUN_NAMES}, got {args.runs!r}")
    c = Corner()
    t_start = time.time()
    cpu = {}
    print(f"# lane at {c.name}, solver {args.solver}, runs {', '.join(names)}", flush=True)
    # Find the codes (one call site).
    codes = find_codes(c, cpu)
    for k in ("odt_code", "pd_code", "slew", "duty", "vref_e", "vref_o", "dqs_code"):
        print(f"{k} = {codes[k]}" if k.endswith("code") else f"{k}_code = {codes[k]}")
    # Run the idle paths: the serialiser's clocking (added to reads), the
    # DAC ladder (added to writes).
    wclk, p_ser, cpu["wclk"] = wclk_edges(c, WORDS + 3)
    p_dac, cpu["dac_idle"] = dac_idle(c, codes["vref_e"])
    print(f"# idle power added to the energy: serialiser clocking {p_ser * 1e3:.3f} mW "
          f"(read runs), DAC ladder {p_dac * 1e3:.3f} mW (write runs)")
    print(f"energy_idle_ser_pj_bit = {p_ser * UI * 1e12:.4f}")
    print(f"energy_idle_dac_pj_bit = {p_dac * UI * 1e12:.4f}")
    # Write the run circuits and decks.
    for d in ("write", "read"):
        (c.dir / f"condax_{d}.sp").write_text(runs.run_circuit(d, codes["vref_e"]))
    jobs = {}
    for name in names:
        d, kind = name.split("_")
        if d == "write":
            jobs[name] = write_deck(c, kind, codes, wclk, args.solver)
        else:
            jobs[name] = read_deck(c, kind, codes, args.solver)
    # Count each run's MOS as ngspice expands it.
    for name, job in jobs.items():
        print(f"mos_{name} = {mos_count(job[0], skip=[c.header])}", flush=True)
    print(f"# {len(jobs)} PRBS7 runs, {RUNS_AT_ONCE} at once", flush=True)
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as ex:
        futs = {name: ex.submit(run_one, c, name, job[0]) for name, job in jobs.items()}
        for name, f in futs.items():
            cpu[name] = f.result()
    res = {}
    for name, (_, bits, tstop) in jobs.items():
        rundir = c.dir / name
        if name.startswith("write"):
            res[name] = judge_write(c, rundir, bits, wclk, tstop, p_dac)
        else:
            res[name] = judge_read(c, rundir, bits, tstop, p_ser)
        st = run_stats(rundir)
        print(f"# {name}: {tstop * 1e9:.1f} ns, {st['points']:.0f} points "
              f"({st['rejected']:.0f} rejected), {cpu[name] / st['points'] * 1e3:.1f} CPU-ms a "
              f"point, operating point {st['op_s']:.1f} s, transient {st['tran_s']:.1f} s, "
              f"netlist load {st['load_s']:.1f} s, expansion {st['expand_s']:.1f} s, "
              f"parse {st['parse_s']:.1f} s")
    for name, r in res.items():
        print(f"# {name}: " + ", ".join(f"{k} {v}" for k, v in r.items()))
    # A run whose bits could not be aligned (a closed eye) prints no error
    # count: its rows then fail as unmeasured rather than on an invented figure.
    counted = {n: r for n, r in res.items() if "errors" in r}
    if len(names) == len(RUN_NAMES) and len(counted) == len(res):
        print(f"errors = {sum(r['errors'] for r in res.values())}")
        print(f"bits = {min(r['bits'] for r in res.values())}")
    for name in ("write_long", "read_long", "write_short", "read_short"):
        if name in counted:
            kind, ch = name.split("_")
            print(f"errors_{ch}_{kind} = {counted[name]['errors']}")
    if "read_long" in res and "eye_mv" in res["read_long"]:
        print(f"eye_mv = {res['read_long']['eye_mv']:.1f}")
        print(f"eye_ui = {res['read_long']['eye_ui']:.4f}")
        if codes.get("model_eye_ui") is not None:
            err = eye.width_error_pct(codes["model_eye_ui"], res["read_long"]["eye_ui"])
            print(f"eye_width_err_pct = {err:.2f}")
    margins = [r for n, r in res.items() if "setup_ps" in r]
    if margins:
        print(f"write_setup_ps = {min(r['setup_ps'] for r in margins):.1f}")
        print(f"write_hold_ps = {min(r['hold_ps'] for r in margins):.1f}")
    if len(names) == len(RUN_NAMES):
        # Each run's energy holds the idle power of the path it leaves out.
        print("# energy: runs' supply energy in their window, plus the serialiser's idle "
              "clocking on reads and the DAC ladder on writes, termination DC excluded")
        e = energy.average_pj_per_bit([(r["energy"], 1) for r in res.values()])
        print(f"energy_pj_bit = {e:.3f}")
    for k, v in cpu.items():
        print(f"cpu_s_{k} = {v:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, ValueError, OSError) as exc:
        sys.stderr.write(f"lane: {exc}\n")
        sys.exit(1)
