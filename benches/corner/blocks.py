"""The pads at the trained codes."""
import pathlib
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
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
S_T0, S_HALF = 0.3e-9, 4 * UI


def slew_deck(c, codes):
    """The three pads in the write state at the trained codes, each into the
    short channel (a matched 40 ohm line) and the DRAM model's Rtt, data
    0000 1111 0 after idle 1s (DQS_c the complement)."""
    b = Bench(c)
    ev = [(S_T0 + k * S_HALF, k % 2) for k in range(3)]
    b.src("s_data", levels_pwl(ev, 1, c.vdd, EDGE), 100)
    b.src("s_datab", levels_pwl([(t, 1 - lev) for t, lev in ev], 0, c.vdd, EDGE), 100)
    lines = []
    for k, p in enumerate(PINS):
        pfx = f"s{k}_"
        for name, v in (("oe", 1), ("odten", 0), ("odt2", 0)):
            b.static(f"{pfx}{name}", v)
        ch.pad_codes(b, pfx, codes)
        src = "s_datab" if p == "dqs_c" else "s_data"
        lines += [ch.pad_line(f"S{k}", src, f"{pfx}oe", f"{pfx}odten", f"{pfx}odt2", p, pfx),
                  f"XCH{k} {p} {p}_far 0 ch_short",
                  f"XDR{k} {p}_far 0 0 vddq_dram vddq_dram 0 dram_dq ohm={{dram_ohm}}"]
    b.static("l_clk", 0)
    b.static("l_en", 0)
    b.static("l_vref", 0.75)
    lines += pin_loads("dq", "dq") + pin_loads("dqs_t", "dqs_t") + pin_loads("dqs_c", "dqs_c")
    tstop = S_T0 + 2 * S_HALF + 2.4e-9   # the first lane's driver takes 1.1 ns at tt, 1.5 at ss
    ctl = ch.tran_block(c, 10e-12, tstop, "s.txt", ["v(dq)", "v(dqs_t)", "v(dqs_c)"])
    return ch.control_deck(c, "pad slew and duty at the trained codes",
                           "\n".join([b.text()] + lines), ctl)


def pad_edges(c, rundir):
    """{pin: (rise V/ns, fall V/ns, dcd s)} between the settled levels."""
    w = wave.read_wrdata(rundir / "s.txt", ["v(dq)", "v(dqs_t)", "v(dqs_c)"])
    t = w["time"]
    out = {}
    for p in PINS:
        v = w[f"v({p})"]
        # DQ and DQS_t go low at S_T0; DQS_c goes high there
        first_low = p != "dqs_c"
        tl = S_T0 + (1 if first_low else 2) * S_HALF
        th = S_T0 + (2 if first_low else 1) * S_HALF
        vol = edge.mean_level(t, v, tl - 0.6e-9, tl - 0.1e-9)
        voh = edge.mean_level(t, v, th - 0.6e-9, th - 0.1e-9)
        rise = edge.slew_vns(t, v, vol, voh, "rise", tl - 0.05e-9)
        fall = edge.slew_vns(t, v, vol, voh, "fall", th - 0.05e-9)
        dcd = edge.duty_distortion(t, v, 0.5 * (vol + voh), (S_T0, t[-1]))
        out[p] = (rise, fall, dcd)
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

    model_ok = False
    try:
        figs, _, cpu["train"] = train.run_model(tables, c.dir / "train")
        codes = {k: int(figs[k]) for k in ("odt_code", "pd_code", "slew", "duty")}
        model_ok = True
        print("# codes: trained by the logic on the model (" +
              ", ".join(f"{k} {int(figs[k])}" for k in train.CODES) + ")")
    except train.ModelMissing as exc:
        codes = info["codes"]
        print(f"# model: {exc}; no window_ui, train_us (their rows stay unmeasured)")
        print("# codes: from the DC and edge tables of this run, as the calibration's search "
              "would land (" + ", ".join(f"{k} {v}" for k, v in codes.items()) + ")")
    for k, v in codes.items():
        print(f"{k} = {v}")

    jobs = {f"dc{k}": dc_deck(c, codes, k) for k in range(3)}
    jobs["slew"] = slew_deck(c, codes)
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

    print("# schematic: pad slew 20 to 80% into the short channel and Rtt (lowest, then highest)")
    ed = pad_edges(c, res["slew"])
    for p, (r, f, d) in ed.items():
        print(f"# {p}: rise {r:.3f} V/ns, fall {f:.3f} V/ns, duty distortion {d * 1e12:+.2f} ps")
    sl = [x for r, f, _ in ed.values() for x in (r, f)]
    print(f"slew_vns = {min(sl):.3f}")
    print(f"slew_vns = {max(sl):.3f}")
    print("# schematic: duty distortion, half the high-low difference, worst of the three pins")
    print(f"dcd_ps = {max(abs(d) for _, _, d in ed.values()) * 1e12:.2f}")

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
        print("# model: the logic trained on this run's tables (Verilated), statistical eye at 1e-12")
        terms = [k for k in figs if k.startswith("window_") and k != "window_ui"]
        for k in terms:
            print(f"{k} = {figs[k]:g}")
        print(f"window_ui = {figs['window_ui']:.4f}")
        print(f"train_us = {figs['train_us']:.3f}")
        print(f"model_eye_ui = {figs['model_eye_ui']:.4f}")
    for k, v in cpu.items():
        if k != "characterise":
            print(f"cpu_s_{k} = {v:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"# wall {time.time() - t_start:.0f} s")
