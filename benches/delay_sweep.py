#!/usr/bin/env python3
"""DQS delay sweep, the signoff bench `delay`

    signoff sim signoff/condax.toml delay --corner tt
"""
import ctypes
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import delay as md  # noqa: E402

TPER = 1.25e-9           # 800 MHz strobe
TEDGE = 80e-12           # DRAM strobe edges
TSTART = 20e-12          # first dqs_t rising edge; static preamble before it
TMAX = 10e-12            # largest time step: 20 ps moved a 2.7 ps step by 4 ps at ff
RW = 10.0                # wire resistance to each slicer, as in condax_slice
CODES = 128
RETRIES = 2              # longer reruns of a code whose edge came after its stop
TAIL = 40e-12            # bound each run past its expected edge; 10 ps moved code 4 by 0.11 ps
OPTS_FREE = "klu=1 noopiter"
# A direct solve with every node held takes 6 iterations; gmin stepping took 49.
# No bypass: it saved about a fifth but moved delays by up to 0.41 ps at ss
OPTS_HELD = "klu=1"
SETTLED = 1e-3           # largest error of a code net, V, when the strobe reaches the line (read 0.008 mV)


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run through signoff sim")
    return v


def deser_load(vdd, loads):
    """The deserialiser on the two slicer clocks: the whole block (loads
    "full"), or its clock gates alone as kit devices (loads "gates")."""
    if loads == "full":
        return f"""* Hold the deserialiser's data; release its reset before the first edge
Vqe qe_v 0 {vdd}
Rqe qe_v qe 100
Vqo qo_v 0 0
Rqo qo_v qo 100
Vrst rst_v 0 PWL(0 0 10p 0 40p {vdd})
Rrst rst_v rst_b 100
XDES qe qo dqs_d_e dqs_db_o rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss rx_deser"""
    from line_sweep import _subckts, clock_gates
    text = (ROOT / "blocks" / "rx_deser.sp").read_text()
    ports = _subckts(text)["rx_deser"][0]
    conn = {"dqs_d": "dqs_d_e", "dqs_db": "dqs_db_o", "vdd": "vdd", "vss": "vss"}
    gates = clock_gates(text, "rx_deser", [conn.get(q, f"nc_{q}") for q in ports], ("dqs_d_e", "dqs_db_o"))
    return (f"* Load with the deserialiser's {len(gates)} clock gates (blocks/rx_deser.sp, listed by\n"
            "* benches/line_sweep.py): its latches take no part in the clocks' edges\n" + "\n".join(gates))


def code_levels(code, vdd):
    """The line's code nets and their levels at `code`: ck is high with bit
    k, ckb is its complement."""
    return {f"xdly.c{k}{s}": (((code >> k) & 1) ^ (s == "b")) * vdd for k in range(7) for s in ("", "b")}


def deck(header, netlist, vdd, dram_ohm, loads="gates"):
    lo, hi = vdd / 2, vdd
    pulse = (f"{TSTART:.3e} {TEDGE:.3e} {TEDGE:.3e} {TPER / 2 - TEDGE:.4e} {TPER:.4e}")
    codes = "\n".join(f"Vk{k} k{k} 0 DC 0\nRk{k} k{k} code{k} 1k" for k in range(7))
    return f"""* delay: DQS receiver and delay line over 128 codes
* ---- include
.include {header}
.include {netlist}
* ---- options
* KLU gives the same delays as the default solver here at about half the CPU.
* noopiter: the two free operating points straight by gmin stepping; a direct
* solve failed there at ff after 100 iterations
.options {OPTS_FREE}
* ---- forces
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en_s 0 {vdd}
Ren en_s en 1k
* Drive the DRAM strobe legs, POD levels
Vst st 0 PULSE({lo} {hi} {pulse})
Vsc sc 0 PULSE({hi} {lo} {pulse})
Rst st dqs_t {dram_ohm}
Rsc sc dqs_c {dram_ohm}
* Load each pad with pad_esd's 200 fF
Cpt dqs_t 0 200f
Cpc dqs_c 0 200f
* Set the code bits, static each run
{codes}
* ---- device under test
Xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx
Cw_dqsr dqs vss 10f
Cw_dqsbr dqsb vss 10f
Xdly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss dqs_dly
* ---- loads: wires, both slicers, the deserialiser
Rw_de dqs_d dqs_d_e {RW}
Cw_de dqs_d_e vss 20f
Rw_do dqs_db dqs_db_o {RW}
Cw_do dqs_db_o vss 20f
* Hold the slicer inputs: DQ a one against Vref
Vdql dql 0 {0.78 * vdd}
Rdq dql dq_in 45
Cw_dqin dq_in vss 10f
Vrfl rfl 0 {0.72 * vdd}
Rve rfl vref_e 3k
Cve vref_e vss 1.3p
Rw_ve vref_e vref_e_in 10
Cw_ve vref_e_in vss 20f
Rvo rfl vref_o 3k
Cvo vref_o vss 1.3p
Rw_vo vref_o vref_o_in 10
Cw_vo vref_o_in vss 20f
XSLE dq_in vref_e_in dqs_d_e qe_s qeb_s vdd vss slicer
XSLO dq_in vref_o_in dqs_db_o qo_s qob_s vdd vss slicer
Cw_qe qe_s vss 10f
Cw_qo qo_s vss 10f
{deser_load(vdd, loads)}
.end
"""


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def ngspice(rundir):
    """libngspice with its log open before the library starts printing."""
    from ngshared import Ngspice

    class Ng(Ngspice):
        def __init__(self, workdir):
            self.log = []
            self.logfile = open(pathlib.Path(workdir) / "ngspice.log", "w")
            super().__init__(workdir)

    return Ng(rundir)


class Sweep:
    def __init__(self, rundir, text, vdd):
        self.vdd = vdd
        (rundir / "deck.sp").write_text(text)
        self.ng = ngspice(rundir)
        self.ng.cmd("set ngbehavior=hs")
        self.ng.cmd("set num_threads=1")
        self.ng.cmd("source deck.sp")
        self.rundir, self.text = rundir, text
        self.runs = 0

    def op_nodes(self, code):
        """Node voltages at the operating point of one code."""
        self.set_code(code)
        self.ng.cmd("destroy all", check=False)
        self.ng.cmd("op")
        lib = self.ng.lib
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        names = lib.ngSpice_AllVecs(lib.ngSpice_CurPlot())
        out, i = {}, 0
        while names[i]:
            n = names[i].decode()
            i += 1
            if "#" not in n and not n.startswith("@") and n != "v-sweep":
                out[n] = float(self.ng.vec(n)[0])
        if len(out) < 100:
            raise BenchError(f"operating point has {len(out)} nodes")
        return out

    def hold_op(self):
        """Read the circuit again with every node held at code 0's operating
        point (.ic without uic): each code's operating point is then a direct
        solve of the devices' inner nodes. The nodes a code moves (its code
        nets, their drivers' outputs, the fine loads) start at code 0's levels
        and settle when the transient releases them, long before the strobe
        reaches the line; run() checks that they did."""
        lo, hi = self.op_nodes(0), self.op_nodes(CODES - 1)
        line = ("k", "code", "xdly.")
        moved = sorted(n for n, v in lo.items()
                       if n.startswith(line) and (n not in hi or abs(hi[n] - v) >= 1e-3))
        self.code_nets = sorted(code_levels(0, self.vdd))
        missing = sorted(set(self.code_nets) - set(moved))
        if missing:
            raise BenchError(f"code nets {missing} not moved from code 0 to {CODES - 1}")
        ic = "\n".join(f".ic v({n})={v:.9g}" for n, v in sorted(lo.items()))
        text = self.text.replace(f".options {OPTS_FREE}\n", f".options {OPTS_HELD}\n")
        if text == self.text:
            raise BenchError("deck has no options line to replace")
        text = text.replace("\n.end\n", f"\n* Hold every node at code 0's operating point\n{ic}\n.end\n")
        (self.rundir / "deck_ic.sp").write_text(text)
        self.ng.cmd("remcirc")
        self.ng.cmd("source deck_ic.sp")
        self.ng.cmd("save dqs_t dqs_c dqs dqsb dqs_d dqs_db dqs_d_e dqs_db_o " + " ".join(self.code_nets))
        return len(lo), len(moved)

    def set_code(self, code):
        for k in range(7):
            self.ng.cmd(f"alter vk{k} dc = {((code >> k) & 1) * self.vdd:.4f}")

    def run(self, code, tstop, stop=False):
        """One transient to tstop; with stop, halted at the first time point
        past the even slicer clock's rising mid-level (its steps up to there
        are those of the whole run)."""
        self.set_code(code)
        self.ng.cmd("destroy all", check=False)
        if stop:
            self.ng.cmd(f"stop when v(dqs_d_e) > {self.vdd / 2:.4f}")
        self.ng.cmd(f"tran 1p {tstop:.4e} 0 {TMAX:.1e}")
        if stop:
            self.ng.cmd("delete all")
        self.runs += 1
        w = {n: self.ng.vec(n) for n in
             ("time", "dqs_t", "dqs_c", "dqs", "dqsb", "dqs_d", "dqs_db", "dqs_d_e", "dqs_db_o")}
        w["vdf"] = w["dqs_t"] - w["dqs_c"]
        self.check_codes(code, w["time"], w["dqs"])
        return w

    def check_codes(self, code, t, dqs):
        """Fail unless each code net sits at this code's level when the
        strobe's first rising edge reaches the line."""
        t_in = md.nth_edge(t, dqs, self.vdd / 2, "rise")
        want = code_levels(code, self.vdd)
        err = md.settled(t, {n: self.ng.vec(n) for n in want}, want, t_in)
        if err > SETTLED:
            raise BenchError(f"code {code}: a code net {err * 1e3:.1f} mV off its level at {t_in * 1e12:.0f} ps")
        self.worst_settle = max(getattr(self, "worst_settle", 0.0), err)

    def first_delays(self, w):
        """Pad to slicer clock, and the line alone (dqs to dqs_d)."""
        h = self.vdd / 2
        t = w["time"]
        tpad = md.nth_edge(t, w["vdf"], 0.0, "rise")
        tck = md.nth_edge(t, w["dqs_d_e"], h, "rise", after=tpad)
        t_in = md.nth_edge(t, w["dqs"], h, "rise")
        t_out = md.nth_edge(t, w["dqs_d"], h, "rise", after=t_in)
        return tck - tpad, t_out - t_in, tck


def long_figures(w, vdd):
    """Edges, load, swing and duty from a two-cycle run."""
    h = vdd / 2
    t = w["time"]
    f = {}
    pr = [md.nth_edge(t, w["vdf"], 0.0, "rise", n) for n in (1, 2)]
    pf = [md.nth_edge(t, w["vdf"], 0.0, "fall", n) for n in (1, 2)]
    er = [md.nth_edge(t, w["dqs_d_e"], h, "rise", n, after=pr[0]) for n in (1, 2)]
    ob = [md.nth_edge(t, w["dqs_db_o"], h, "rise", n, after=pf[0]) for n in (1, 2)]
    # Take the added duty as the change in the two slicers' spacing
    f["dcd_ps"] = ((ob[1] - pf[1]) - (er[1] - pr[1])) * 1e12
    f["dcd_first_ps"] = ((ob[0] - pf[0]) - (er[0] - pr[0])) * 1e12
    # Pair the n-th edges: the line may hold more than one strobe cycle
    ir = [md.nth_edge(t, w["dqs"], h, "rise", 2), md.nth_edge(t, w["dqsb"], h, "rise", 2)]
    orr = [md.nth_edge(t, w["dqs_d"], h, "rise", 2), md.nth_edge(t, w["dqs_db"], h, "rise", 2)]
    f["line_dcd_ps"] = ((orr[1] - ir[1]) - (orr[0] - ir[0])) * 1e12
    # Read the levels over the second cycle, after the start-up
    m = (t >= er[0]) & (t <= t[-1])
    lo, hi = float(w["dqs_d_e"][m].min()), float(w["dqs_d_e"][m].max())
    f["swing_v"] = hi - lo
    f["swing_frac"] = (hi - lo) / vdd
    f["edge_rise_ps"] = md.edge_20_80(t, w["dqs_d_e"], lo, hi, "rise", after=er[0] + 1e-10) * 1e12
    f["edge_fall_ps"] = md.edge_20_80(t, w["dqs_d_e"], lo, hi, "fall", after=er[0]) * 1e12
    f["edge_db_rise_ps"] = md.edge_20_80(t, w["dqs_db_o"], lo, hi, "rise", after=ob[0] + 1e-10) * 1e12
    # Charge the wire and its loads from the second rising edge to the next fall
    t0 = er[1] - 200e-12
    t1 = min(md.nth_edge(t, w["dqs_d_e"], h, "fall", 1, after=er[1]) - 50e-12, t[-1])
    f["load_ff"] = md.charge_load(t, w["dqs_d"], w["dqs_d_e"], RW, t0, t1,
                                  float(np.interp(t1, t, w["dqs_d_e"]) - np.interp(t0, t, w["dqs_d_e"]))) * 1e15
    return f


def main():
    import argparse
    ap = argparse.ArgumentParser()
    # The clock gates alone moved the delay rows by 0.12% at most and cost a
    # third less CPU; the edge and load figures read 3 to 4% higher
    ap.add_argument("--loads", choices=("gates", "full"), default="gates",
                    help="the deserialiser as its clock gates (default) or whole, for comparison")
    a = ap.parse_args()
    t_wall = time.time()
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    dram_ohm = float(env("SIGNOFF_DRAM_OHM"))
    rundir = pathlib.Path(env("SIGNOFF_DIR")) / "delay"
    rundir.mkdir(parents=True, exist_ok=True)
    text = deck(env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), vdd, dram_ohm, a.loads)
    print(f"delay: {corner}, vdd {vdd} V, DRAM {dram_ohm} ohm, deserialiser {a.loads}, run folder {rundir}",
          flush=True)
    s = Sweep(rundir, text, vdd)
    held, free = s.hold_op()
    print(f"operating points: {held} nodes held at code 0's, {free} of them moved by the code", flush=True)
    dly = np.full(CODES, np.nan)
    line = np.full(CODES, np.nan)
    longs = {}
    # Run codes 0 and 127 over two cycles
    for code in (0, CODES - 1):
        tstop = 3.6e-9 if code == 0 else 3.6e-9 + 2.0 * (dly[0] if np.isfinite(dly[0]) else 1e-9)
        # Run on by 1 ns while the second cycle's edges come after the stop
        for attempt in range(RETRIES + 1):
            w = s.run(code, tstop)
            try:
                d, ln, _ = s.first_delays(w)
                longs[code] = long_figures(w, vdd)
                break
            except ValueError:
                if attempt == RETRIES:
                    raise BenchError(f"code {code}: the second strobe cycle not through by {tstop * 1e9:.2f} ns")
                tstop += 1e-9
        dly[code], line[code] = d, ln
        print(f"code {code} delay_ps {d * 1e12:.2f} line_ps {ln * 1e12:.2f}", flush=True)
    mean_step = (dly[-1] - dly[0]) / (CODES - 1)
    t_prev = None
    # Run each other code just past its edge
    for code in range(1, CODES - 1):
        base = dly[code - 1] + TSTART + TEDGE / 2
        tstop = base + mean_step + TAIL
        for attempt in range(RETRIES + 1):
            w = s.run(code, tstop, stop=True)
            try:
                d, ln, t_prev = s.first_delays(w)
                break
            except ValueError:
                if attempt == RETRIES:
                    raise BenchError(f"code {code}: no slicer clock edge by {tstop * 1e9:.2f} ns")
                tstop += 300e-12
        dly[code], line[code] = d, ln
        print(f"code {code} delay_ps {d * 1e12:.2f} line_ps {ln * 1e12:.2f}", flush=True)
    fig = md.sweep(dly)
    lfig = md.sweep(line)
    out = {
        "range_ps": fig["range"] * 1e12,
        "step_ps": fig["step"] * 1e12,
        "nonmonotonic_steps": fig["nonmonotonic"],
        "step_code": fig["step_code"],
        "step_min_ps": fig["step_min"] * 1e12,
        "step_min_code": fig["step_min_code"],
        "cell_ps": fig["cell"] * 1e12,
        "unit_ps": fig["unit"] * 1e12,
        "cell_minus_7unit_ps": fig["boundary_min"] * 1e12,
        "cell_minus_7unit_max_ps": fig["boundary_max"] * 1e12,
        **{f"cell_minus_7unit_b{k}_ps": v * 1e12 for k, v in enumerate(fig["boundaries"], start=1)},
        "insertion_ps": dly[0] * 1e12,
        "line_insertion_ps": line[0] * 1e12,
        "line_range_ps": lfig["range"] * 1e12,
        "line_step_ps": lfig["step"] * 1e12,
        "line_nonmonotonic_steps": lfig["nonmonotonic"],
    }
    for code, f in longs.items():
        for k, v in f.items():
            out[f"{k}_code{code}"] = v
    out["edge_ps"] = max(max(f["edge_rise_ps"], f["edge_fall_ps"], f["edge_db_rise_ps"]) for f in longs.values())
    out["load_ff"] = max(f["load_ff"] for f in longs.values())
    out["swing_frac"] = min(f["swing_frac"] for f in longs.values())
    out["dcd_ps"] = max((f["dcd_ps"] for f in longs.values()), key=abs)
    out["line_dcd_ps"] = max((f["line_dcd_ps"] for f in longs.values()), key=abs)
    out["code_net_error_mv"] = s.worst_settle * 1e3
    out["runs"] = s.runs
    out["cpu_s"] = cpu_s()
    out["wall_s"] = time.time() - t_wall
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as exc:  # a failed simulation or measurement fails the bench
        print(f"delay: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
