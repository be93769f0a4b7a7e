"""The pads at the trained codes."""
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402

from meas import edge, wave  # noqa: E402
from corner import characterise as ch  # noqa: E402
from corner import train  # noqa: E402
from corner.runner import EDGE, UI, Bench, Corner, SimError, levels_pwl  # noqa: E402

PINS = ("dq", "dqs_t", "dqs_c")


def pad_states(b, pfx, oe, odt_en, odt2_en, dq_i):
    for name, v in (("oe", oe), ("odten", odt_en), ("odt2", odt2_en), ("dqi", dq_i)):
        b.static(f"{pfx}{name}", v)


def pin(pfx, name, pad, odt_supply="vddq_odt"):
    return ch.pad_line(name, f"{pfx}dqi", f"{pfx}oe", f"{pfx}odten", f"{pfx}odt2", pad, pfx,
                       odt_supply)


def pin_loads(p, pad):
    """What the slice hangs on each pin besides its pad assembly: on DQ the
    wire to both slicers' inputs, on DQS each leg's dqs_rx input (the other
    input on a static level, the receiver gated)."""
    if p == "dq":
        return [f"Rw_{pad} {pad} {pad}_in 5", f"Cw_{pad} {pad}_in 0 10f",
                f"XSLE_{pad} {pad}_in l_vref l_clk {pad}_qe {pad}_qeb vdd 0 slicer",
                f"XSLO_{pad} {pad}_in l_vref l_clk {pad}_qo {pad}_qob vdd 0 slicer"]
    other = "l_vref"
    ins = f"{pad} {other}" if p == "dqs_t" else f"{other} {pad}"
    return [f"XRX_{pad} {ins} l_en {pad}_r {pad}_rb vdd 0 dqs_rx",
            f"Cw_{pad}_r {pad}_r 0 10f", f"Cw_{pad}_rb {pad}_rb 0 10f"]


def load_sources(b):
    b.static("l_clk", 0)
    b.static("l_en", 0)
    b.static("l_vref", 0.75)


# ---------------------------------------------------------------- DC figures
def dc_deck(c, codes, k):
    """Pin k twice: driver low with the legs off (pull-down alone) and legs
    on with the driver off (ODT), the pad forced at VDDQ/2 and the ODT on its
    own supply; on DQ also two legs on with the driver low, unloaded (the
    levels step's two-leg level). One pin a deck: an operating point of the
    three pins at once took 150 CPU-s of gmin stepping."""
    b = Bench(c)
    load_sources(b)
    p = PINS[k]
    pd, od = f"pd{k}_", f"od{k}_"
    pad_states(b, pd, 1, 0, 0, 0)
    pad_states(b, od, 0, 1, 0, 1)
    ch.pad_codes(b, pd, codes)
    ch.pad_codes(b, od, codes)
    lines = [pin(pd, f"PD{k}", f"pdpad{k}"), f"Vfpd{k} pdpad{k} 0 {{vdd/2}}",
             f"Vvod{k} vddq_od{k} 0 {{vdd}}",
             pin(od, f"OD{k}", f"odpad{k}", f"vddq_od{k}"), f"Vfod{k} odpad{k} 0 {{vdd/2}}"]
    lines += pin_loads(p, f"pdpad{k}") + pin_loads(p, f"odpad{k}")
    ctl = ["op", f"let r = {c.vdd / 2:.5f}/(-i(vfpd{k}))", f"echo \"pd_pin{k} = $&r\"",
           f"let r = {c.vdd / 2:.5f}/(-i(vvod{k}))", f"echo \"odt_pin{k} = $&r\""]
    if p == "dq":
        pad_states(b, "tl_", 1, 0, 1, 0)
        ch.pad_codes(b, "tl_", codes)
        lines += [pin("tl_", "TL", "tlpad")] + pin_loads("dq", "tlpad")
        ctl += [f"let r = v(tlpad)/{c.vdd:.5f}", "echo \"two_leg = $&r\""]
    return ch.control_deck(c, f"pull-down and ODT of {p} at the trained codes",
                           "\n".join([b.text()] + lines), ctl)


def read_echoes(rundir, names):
    log = (rundir / "run.log").read_text(errors="replace")
    got = {}
    for ln in log.splitlines():
        k, sep, v = ln.partition("=")
        if sep and k.strip() in names:
            got[k.strip()] = float(v)
    missing = [n for n in names if n not in got]
    if missing:
        raise SimError(f"{rundir.name}: no {missing} in the log")
    return got


# ---------------------------------------------------------------- pin capacitance
CAP_V = [0.9 + 0.1 * k for k in range(10)]     # 0.9 .. 1.8 V
CAP_T0, CAP_RAMP, CAP_HOLD = 0.5e-9, 100e-12, 0.5e-9


def cap_deck(c, codes, k):
    """Pin k in two states, every leg and the driver off, and the read state
    (legs on, driver off), both on one staircase from 0.9 to 1.8 V in 0.1 V
    steps, each through its own ammeter. One pin a deck: the operating point
    of six pads at once took minutes of gmin stepping."""
    b = Bench(c)
    load_sources(b)
    pts = [(0.0, CAP_V[0])]
    t = CAP_T0
    for v0, v1 in zip(CAP_V[:-1], CAP_V[1:]):
        pts += [(t, v0), (t + CAP_RAMP, v1)]
        t += CAP_RAMP + CAP_HOLD
    tstop = t
    lines = ["Vst st 0 PWL(" + " ".join(f"{a:.4e} {v:.4f}" for a, v in pts) + ")"]
    names = []
    p = PINS[k]
    for state, (oe, odt) in (("off", (0, 0)), ("read", (0, 1))):
        pfx = f"{state}{k}_"
        pad_states(b, pfx, oe, odt, 0, 1)
        ch.pad_codes(b, pfx, codes)
        pad = f"{state}pad{k}"
        lines += [f"Vam_{pad} st {pad} 0", pin(pfx, f"{state.upper()}{k}", pad)]
        lines += pin_loads(p, pad)
        names.append(pad)
    ams = " ".join(f"i(vam_{n})" for n in names)
    ctl = [f"tran 20p {tstop:.4e}", f"wrdata cap_tran.txt v(st) {ams}", "destroy all"]
    steps = []
    t = CAP_T0
    for _ in CAP_V[:-1]:
        steps.append((t - 0.05e-9, t + CAP_RAMP + CAP_HOLD - 0.05e-9))
        t += CAP_RAMP + CAP_HOLD
    return ch.control_deck(c, f"capacitance of {p} from charge", "\n".join([b.text()] + lines),
                           ctl), names, steps


def pin_caps(rundir, names, steps):
    """{pad: [(v, C)]}: the resistive current taken off as the straight line
    between each step's settled ends."""
    tw = wave.read_wrdata(rundir / "cap_tran.txt", ["v(st)"] + [f"i(vam_{n})" for n in names])
    return {n: edge.cap_from_charge(tw["time"], tw["v(st)"], tw[f"i(vam_{n})"], steps)
            for n in names}


# ---------------------------------------------------------------- edges
# The bits at all three pads (DQS_c the complement, from the same idle 1 as
# every pad in the slice): idle 1s, 0000 1111 0000
# (the settled levels, the slew and the distortion on 4-UI runs), then 1010
# for 24 UI (the clock pattern, the one each DQS pad carries in a write),
# measured over its last 12 UI.
# The channel's loss keeps a tail of tens of mV for some ns, so the first run's
# level is not settled and the clock's first periods still carry the runs:
# the levels come from the two runs before the clock, and the clock is
# measured from its 13th UI on.
E_BITS = [1] * 2 + [0] * 4 + [1] * 4 + [0] * 4 + [1, 0] * 12 + [1] * 2
E_T0 = 0.4e-9
E_EDGES = sum(a != b for a, b in zip(E_BITS, E_BITS[1:]))
E_RUNS = (1, 3)           # crossings that bound the two runs before the clock
E_CLOCK = (15, E_EDGES - 1)   # the clock pattern's last 12 UI
E_TAIL = 2.4e-9           # the pad follows dq_i 1.0 to 1.5 ns late (doc/notes/tx_drv.md)
def edge_deck(c, codes, kind):
    """The three pads in the write state at the trained codes, each driven
    from its own copy of the serialiser's output mux, into the short or the
    long channel and the DRAM model's Rtt. On the long channel the two
    neighbours are quiet, terminated at both ends."""
    b = Bench(c)
    tstop = E_T0 + len(E_BITS) * UI + E_TAIL
    ch.mux_clocks(b, c, E_T0, tstop)
    ch.mux_sources(b, c, E_BITS, E_T0, "m_t", idle=1)
    ch.mux_sources(b, c, [1 - x for x in E_BITS], E_T0, "m_c", idle=1)
    lines = [ch.mux_cells()]
    for k, p in enumerate(PINS):
        pfx = f"s{k}_"
        for name, v in (("oe", 1), ("odten", 0), ("odt2", 0)):
            b.static(f"{pfx}{name}", v)
        ch.pad_codes(b, pfx, codes)
        src = "m_c" if p == "dqs_c" else "m_t"
        lines += [f"XM{k} {src}_da {src}_db m_ca m_cb {p}_o vdd 0 pad_drive_mux2",
                  f"Cw_{p}_o {p}_o 0 20f",
                  ch.pad_line(f"S{k}", f"{p}_o", f"{pfx}oe", f"{pfx}odten", f"{pfx}odt2", p, pfx)]
        if kind == "short":
            lines.append(f"XCH{k} {p} {p}_far 0 ch_short")
        elif p == "dq":
            lines.append(f"XCH{k} {p} {p}_far n1a n1b n2a n2b 0 ch_long")
            for i in (1, 2):
                lines += [f"XAN{i} n{i}a 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}",
                          f"XAF{i} n{i}b 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}"]
        else:
            lines.append(f"XCH{k} {p} {p}_far 0 ch_long_single")
        lines.append(f"XDR{k} {p}_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}")
    b.static("l_clk", 0)
    b.static("l_en", 0)
    b.static("l_vref", 0.75)
    lines += pin_loads("dq", "dq") + pin_loads("dqs_t", "dqs_t") + pin_loads("dqs_c", "dqs_c")
    ctl = ch.tran_block(c, 10e-12, tstop, f"e_{kind}.txt", ["v(dq)", "v(dqs_t)", "v(dqs_c)"])
    return ch.control_deck(c, f"pad edges at the trained codes, {kind} channel",
                           "\n".join([b.text()] + lines), ctl)


def pad_figures(t, v, n_edges=E_EDGES, runs=E_RUNS, clock=E_CLOCK, from_idle=0):
    """(rise V/ns, fall V/ns, dcd on the 4-UI runs s, dcd on the clock
    pattern s) of one pad that follows E_BITS or its complement. The settled
    levels are the means before the ends of the two 4-UI runs that the edges
    runs bound; slew is 20 to 80% of them on the edges that end those runs;
    an edge's time is its mid-swing crossing (the mean of them where it rings
    about the middle, wave.band_edges between 25% and 75%), and distortion
    half the high-low difference over the edges runs and clock (inclusive).
    The pad must make one edge for every data edge, else ValueError; the
    first from_idle of them (DQS_c's, from its idle 1) are left out."""
    v = np.asarray(v, dtype=float)
    sw = v.max() - v.min()
    e, _ = wave.band_edges(t, v, v.min() + 0.25 * sw, v.min() + 0.75 * sw)
    if e.size != n_edges + from_idle:
        raise ValueError(f"{e.size} edges, expected one a data edge ({n_edges + from_idle})")
    e = e[from_idle:]
    ends = (e[runs[0] + 1], e[runs[1]])
    first = edge.mean_level(t, v, ends[0] - 0.55e-9, ends[0] - 0.2e-9)
    second = edge.mean_level(t, v, ends[1] - 0.55e-9, ends[1] - 0.2e-9)
    vol, voh = min(first, second), max(first, second)
    if not voh - vol > 0.1:
        raise ValueError(f"settled levels {vol:.3f} and {voh:.3f} V: no swing")
    low_first = first < second
    rise = edge.slew_vns(t, v, vol, voh, "rise", (ends[0] if low_first else ends[1]) - 0.4e-9)
    fall = edge.slew_vns(t, v, vol, voh, "fall", (ends[1] if low_first else ends[0]) - 0.4e-9)
    sw = voh - vol
    em, kind = wave.band_edges(t, v, vol + 0.25 * sw, vol + 0.75 * sw)
    if em.size != n_edges + from_idle:
        raise ValueError(f"{em.size} edges about the mid level, expected {n_edges + from_idle}")
    em, kind = em[from_idle:], kind[from_idle:]
    dcd4 = edge.duty_from_edges(em[runs[0]:runs[1] + 1], kind[runs[0]:runs[1] + 1])
    dclk = edge.duty_from_edges(em[clock[0]:clock[1] + 1], kind[clock[0]:clock[1] + 1])
    return rise, fall, dcd4, dclk


def pad_edges(c, rundir, kind):
    """{pin: pad_figures} on one channel."""
    w = wave.read_wrdata(rundir / f"e_{kind}.txt", ["v(dq)", "v(dqs_t)", "v(dqs_c)"])
    out = {}
    for p in PINS:
        try:
            out[p] = pad_figures(w["time"], w[f"v({p})"], from_idle=int(p == "dqs_c"))
        except ValueError as exc:
            raise SimError(f"{p} on the {kind} channel: {exc}")
    return out


# ---------------------------------------------------------------- the bench
def main():
    c = Corner()
    t_start = time.time()
    cpu = {}
    print(f"# blocks at {c.name}: characterise, train on the model, the pads at the trained codes",
          flush=True)
    tables = c.dir / "tables"
    cpu_tab, info = ch.characterise(c, tables)
    for k, v in cpu_tab.items():
        print(f"cpu_s_table_{k} = {v:.1f}")
    cpu["characterise"] = sum(cpu_tab.values())
    print(f"cpu_s_characterise = {cpu['characterise']:.1f}", flush=True)

    # Train on each channel: the pads' edges are judged on each at its own codes
    model_ok = False
    figs_of, codes_of = {}, {}
    try:
        for kind in ("long", "short"):
            figs_of[kind], _, cpu[f"train_{kind}"] = train.run_model(tables, c.dir / f"train_{kind}",
                                                                     kind)
            codes_of[kind] = {k: int(figs_of[kind][k]) for k in ("odt_code", "pd_code", "slew", "duty")}
            print(f"# codes: trained by the logic on the model, {kind} channel (" +
                  ", ".join(f"{k} {int(figs_of[kind][k])}" for k in train.CODES) + ")")
        figs = figs_of["long"]
        model_ok = True
    except train.ModelMissing as exc:
        codes_of = {kind: info["codes"] for kind in ("long", "short")}
        print(f"# model: {exc}; no window_ui, train_us (their rows stay unmeasured)")
        print("# codes: from the DC and edge tables of this run, as the calibration's search "
              "would land (" + ", ".join(f"{k} {v}" for k, v in info["codes"].items()) + ")")
    # The DC rows at the long channel's codes; each channel's codes printed
    codes = codes_of["long"]
    for k, v in codes.items():
        print(f"{k} = {v}")
    for k, v in codes_of["short"].items():
        print(f"{k}_short = {v}")

    jobs = {f"dc{k}": dc_deck(c, codes, k) for k in range(3)}
    for kind in ("short", "long"):
        jobs[f"edges_{kind}"] = edge_deck(c, codes_of[kind], kind)
    caps_of = {}
    for k in range(3):
        jobs[f"cap{k}"], names_k, cap_steps = cap_deck(c, codes, k)
        caps_of[f"cap{k}"] = names_k
    with ThreadPoolExecutor(max_workers=ch.JOBS) as ex:
        futs = {k: ex.submit(ch.run, c, f"blocks_{k}", text) for k, text in jobs.items()}
        res = {}
        for k, f in futs.items():
            res[k], cpu[k] = f.result()

    print("# schematic: pull-down and ODT at VDDQ/2 on DQ, DQS_t, DQS_c (lowest, then highest)")
    names = [f"pd_pin{k}" for k in range(3)] + [f"odt_pin{k}" for k in range(3)] + ["two_leg"]
    dc = {}
    for k in range(3):
        dc.update(read_echoes(res[f"dc{k}"], [n for n in names if n.endswith(str(k))
                                              or (k == 0 and n == "two_leg")]))
    for k, p in enumerate(PINS):
        print(f"# {p}: pull-down {dc[f'pd_pin{k}']:.2f} ohm, ODT {dc[f'odt_pin{k}']:.2f} ohm")
    pds = [dc[f"pd_pin{k}"] for k in range(3)]
    odts = [dc[f"odt_pin{k}"] for k in range(3)]
    print(f"pd_ohm = {min(pds):.3f}")
    print(f"pd_ohm = {max(pds):.3f}")
    print(f"odt_ohm = {min(odts):.3f}")
    print(f"odt_ohm = {max(odts):.3f}")
    print("# schematic: DQ two-leg level (driver low, two legs on, unloaded), ideal 0.25")
    print(f"two_leg_vol_ratio = {dc['two_leg']:.4f}")

    print("# schematic: the pads driven by the serialiser's mux copy, into each channel and Rtt, "
          "at the codes trained on that channel")
    ed = {kind: pad_edges(c, res[f"edges_{kind}"], kind) for kind in ("short", "long")}
    for kind, pins in ed.items():
        for p, (r, f, d4, dk) in pins.items():
            print(f"# {kind} {p}: rise {r:.3f} V/ns, fall {f:.3f} V/ns, duty distortion "
                  f"{d4 * 1e12:+.2f} ps on 4-UI runs, {dk * 1e12:+.2f} ps on the clock pattern")
    print("# schematic: pad slew 20 to 80%, short channel (lowest, then highest)")
    sl = [x for r, f, _, _ in ed["short"].values() for x in (r, f)]
    print(f"slew_vns = {min(sl):.3f}")
    print(f"slew_vns = {max(sl):.3f}")
    print("# schematic: pad slew 20 to 80%, long channel (lowest, then highest)")
    sll = [x for r, f, _, _ in ed["long"].values() for x in (r, f)]
    print(f"slew_long_vns = {min(sll):.3f}")
    print(f"slew_long_vns = {max(sll):.3f}")
    print("# schematic: duty distortion, half the high-low difference, worst pin on either "
          "channel, clock pattern")
    dclk = max(abs(dk) for pins in ed.values() for _, _, _, dk in pins.values())
    print(f"dcd_clock_ps = {dclk * 1e12:.2f}")
    print("# schematic: duty distortion, worst of the 4-UI runs and the clock pattern, "
          "either channel, every pin")
    dall = max(max(abs(d4), abs(dk)) for pins in ed.values() for _, _, d4, dk in pins.values())
    print(f"dcd_ps = {dall * 1e12:.2f}")

    print("# schematic: pin capacitance from charge, 0.9 to 1.8 V in 0.1 V steps, largest step")
    caps = {}
    for job, names_k in caps_of.items():
        caps.update(pin_caps(res[job], names_k, cap_steps))
    worst = {}
    for n, cs in caps.items():
        cmax = max(cv for _, cv in cs)
        worst[n] = cmax
        print(f"# {n}: " + " ".join(f"{v:.2f}V:{cv * 1e12:.3f}" for v, cv in cs) + " pF")
    print(f"pin_cap_off_pf = {max(worst[f'offpad{k}'] for k in range(3)) * 1e12:.4f}")
    print(f"pin_cap_read_pf = {max(worst[f'readpad{k}'] for k in range(3)) * 1e12:.4f}")

    if model_ok:
        print("# model: the logic trained on this run's tables (Verilated), statistical eye at 1e-12, "
              "long channel")
        terms = [k for k in figs if k.startswith("window_") and k != "window_ui"]
        for k in terms:
            print(f"{k} = {figs[k]:g}")
        print(f"window_ui = {figs['window_ui']:.4f}")
        print(f"model_eye_ui = {figs['model_eye_ui']:.4f}")
        print("# model: training time on each channel (long, then short), and the longer")
        for kind in ("long", "short"):
            print(f"train_us_{kind} = {figs_of[kind]['train_us']:.3f}")
        print(f"train_us = {max(f['train_us'] for f in figs_of.values()):.3f}")
    for k, v in cpu.items():
        if k != "characterise":
            print(f"cpu_s_{k} = {v:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"# wall {time.time() - t_start:.0f} s")
