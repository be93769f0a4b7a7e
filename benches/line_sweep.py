#!/usr/bin/env python3
"""DQS delay line alone, the signoff bench `line`

    signoff sim signoff/dqs_dly.toml line --corner tt [--schematic]

While sizing, `--codes 0,7,8,127` runs only those codes (no figure is judged
then: a sweep figure needs every code).
"""
import argparse
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import delay as md  # noqa: E402

TPER = 1.25e-9           # 800 MHz strobe
TEDGE = 100e-12          # edges of the receiver's x and y nodes into its output stage
TSTART = 20e-12          # first rising edge on dqs; dqs low, dqsb high before it
TMAX = 10e-12            # largest time step, as in the delay bench
RW = 10.0                # 100 um of wire to each slicer, as in condax_slice
CW = "20f"
CODES = 128
NOOPITER = True          # straight to gmin stepping for each run's operating point
RETRIES = 2              # longer reruns of an end code whose edge came after its stop
SETTLE = 2               # strobe cycles at the first code before its measured edge (3 read the same)
AFTER = 200e-12          # a code is set this long after the last code's expected edge
CODE_EDGE = 20e-12       # code bits' ramps
COARSE_CYCLES = 2        # strobe cycles a code holds when a tap-select bit changes
COARSE_BIT = 3           # the lowest code bit whose change makes a code hold COARSE_CYCLES
SWEEP_OPTIONS = "bypass=1"  # the sweep's deck only (doc/design-notes.md, "Putting the slice together")


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run through signoff sim")
    return v


def _subckts(text):
    """Subcircuits of a hand-written block file: {name: (ports, params, lines)}."""
    out, stack = {}, []
    for raw in text.splitlines():
        ln = raw.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        low = ln.lower()
        if low.startswith(".subckt"):
            f = ln.split()
            ports = [p for p in f[2:] if "=" not in p]
            params = dict(p.split("=", 1) for p in f[2:] if "=" in p)
            stack.append((f[1], ports, params, []))
        elif low.startswith(".ends"):
            name, ports, params, lines = stack.pop()
            out[name] = (ports, params, lines)
        elif stack:
            stack[-1][3].append(ln)
    if stack:
        raise BenchError(f"unclosed .subckt {stack[-1][0]}")
    return out


def _value(expr, params):
    expr = expr.strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    if not re.fullmatch(r"[A-Za-z0-9_.+\-*/() ]+", expr):
        raise BenchError(f"cannot evaluate {expr!r}")
    try:
        return float(eval(expr, {"__builtins__": {}}, params))  # noqa: S307 (checked above)
    except (NameError, SyntaxError, ZeroDivisionError) as exc:
        raise BenchError(f"cannot evaluate {expr!r}: {exc}") from None


def clock_gates(text, top, conn, clocks, prefix="xg"):
    """The MOS of subcircuit `top` (instanced with ports `conn`) whose gate is
    on one of `clocks`, as kit devices: gate and body kept, drain and source
    tied to the body's rail. Only the clock's load is kept, not the logic."""
    subs = _subckts(text)
    found = []

    def walk(name, nets, params, path):
        if name not in subs:
            raise BenchError(f"no subcircuit {name}")
        ports, defaults, lines = subs[name]
        p = {k: _value(v, {}) for k, v in defaults.items()}
        p.update(params)
        m = dict(zip(ports, nets))

        def net(n):
            return m.get(n, f"{path}.{n}")

        for ln in lines:
            f = ln.split()
            kv = dict(x.split("=", 1) for x in f if "=" in x)
            pos = [x for x in f if "=" not in x]
            if pos[0][0].lower() != "x":
                raise BenchError(f"{name}: only subcircuits and MOS expected, got {ln!r}")
            model = pos[-1]
            if model.startswith("sky130_fd_pr__"):
                d, g, s, b = (net(x) for x in pos[1:5])
                if d in clocks or s in clocks:
                    raise BenchError(f"{path}.{pos[0]}: a clock on a drain or source")
                if g in clocks:
                    vals = {k: _value(v, p) for k, v in kv.items()}
                    rail = "vss" if "nfet" in model else "vdd"
                    found.append(f"{prefix}{len(found)} {rail} {g} {rail} {b} {model} "
                                 + " ".join(f"{k}={vals[k]:.4g}" for k in ("w", "l", "ad", "as", "pd", "ps")))
            else:
                sub = {k: _value(v, p) for k, v in kv.items()}
                walk(model, [net(x) for x in pos[1:-1]], sub, f"{path}.{pos[0]}")

    walk(top, conn, {}, "x")
    return found


def deck(header, netlist, vdd, drive, options=()):
    """The line, its driver and its loads; `drive` holds the sources of x, y
    and the code bits code0 to code6; `options` go on its .options line."""
    des = (ROOT / "blocks" / "rx_deser.sp").read_text()
    ports = _subckts(des)["rx_deser"][0]
    conn = {"dqs_d": "dqs_d_e", "dqs_db": "dqs_db_o", "vdd": "vdd", "vss": "vss"}
    gates = clock_gates(des, "rx_deser", [conn.get(p, f"nc_{p}") for p in ports],
                        ("dqs_d_e", "dqs_db_o"))
    if len(gates) < 20:
        raise BenchError(f"rx_deser: only {len(gates)} clock gates found")
    gate_lines = "\n".join(gates)
    return f"""* line: the DQS delay line alone over 128 codes
* ---- include
.include {header}
.include {netlist}
.include {ROOT / "blocks" / "slicer.sp"}
* ---- options
* KLU as in the delay bench. noopiter: the direct Newton solve of the operating
* point failed after its 100 iterations before gmin stepping (70) found it
.options klu=1 {"noopiter" if NOOPITER else ""} {" ".join(options)}
* ---- forces
Vvdd vdd 0 {vdd}
Vvss vss 0 0
{drive}
* ---- device under test
* Drive dqs and dqsb with the receiver's output stage (blocks/dqs_rx.sp, XPx1 to XNy2)
XPx1 xi x vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XNx1 xi x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPx2 dqs xi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNx2 dqs xi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPy1 yi y vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78
XNy1 yi y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPy2 dqsb yi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNy2 dqsb yi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Add the slice's wire from receiver to line
Cw_dqs dqs vss 10f
Cw_dqsb dqsb vss 10f
Xdly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss dqs_dly
* ---- loads: 100 um of wire, both slicers, the deserialiser's clock gates
Rw_de dqs_d dqs_d_e {RW}
Cw_de dqs_d_e vss {CW}
Rw_do dqs_db dqs_db_o {RW}
Cw_do dqs_db_o vss {CW}
* Hold the slicer inputs: DQ a one against Vref
Vdq dq_in 0 {0.78 * vdd}
Vrf vref_in 0 {0.72 * vdd}
XSLE dq_in vref_in dqs_d_e qe_s qeb_s vdd vss slicer
XSLO dq_in vref_in dqs_db_o qo_s qob_s vdd vss slicer
Cw_qe qe_s vss 10f
Cw_qo qo_s vss 10f
* Load with rx_deser's {len(gates)} clock gates (blocks/rx_deser.sp, listed by this bench)
{gate_lines}
.end
"""


def strobe(vdd, code):
    """The 800 MHz strobe into x and y, one static code."""
    pulse = f"{TSTART:.3e} {TEDGE:.3e} {TEDGE:.3e} {TPER / 2 - TEDGE:.4e} {TPER:.4e}"
    lines = ["* Drive x and y as the receiver's mirrors do, 800 MHz",
             f"Vx x 0 PULSE(0 {vdd} {pulse})",
             f"Vy y 0 PULSE({vdd} 0 {pulse})",
             "* Set the code bits, static"]
    lines += [f"Vk{k} code{k} 0 DC {((code >> k) & 1) * vdd:.4f}" for k in range(7)]
    return "\n".join(lines)


def sweep_plan(codes, e0, e127, coarse_cycles=COARSE_CYCLES, settle=SETTLE, coarse_bit=COARSE_BIT):
    """Each code's measured strobe launch, its expected output edge (on a line
    from code 0's e0 to code 127's e127, after the launch) and the time the
    code is set. A code that changes a tap-select bit (code3 to code6) holds
    `coarse_cycles` cycles and is measured on its last: the tap tree keeps
    the edges of its last selection for about a cycle (doc/design-notes.md)."""
    if list(codes) != sorted(set(codes)) or not codes:
        raise BenchError(f"codes must rise and be distinct: {codes[:8]}")
    n = [settle]
    for prev, c in zip(codes, codes[1:]):
        n.append(n[-1] + (coarse_cycles if (prev >> coarse_bit) != (c >> coarse_bit) else 1))
    launch = TSTART + TPER * np.array(n, dtype=float)
    expect = launch + e0 + (e127 - e0) * np.array(codes, dtype=float) / (CODES - 1)
    sets = np.concatenate(([0.0], expect[:-1] + AFTER))
    return launch, expect, sets


def schedule_deck(text, codes, sets, vdd, options=""):
    """The deck with each code bit's source (Vk0 to Vk6) a PWL: codes[i] from
    sets[i] on, CODE_EDGE ramps, and `options` added to its .options line.
    The PWL goes into the deck because an alter of a long vector through
    libngspice kept only its first points."""
    def pwl(k):
        bit = [((c >> k) & 1) * vdd for c in codes]
        pts = [(0.0, bit[0])]
        for i in range(1, len(codes)):
            if bit[i] != bit[i - 1]:
                pts += [(sets[i], bit[i - 1]), (sets[i] + CODE_EDGE, bit[i])]
        if len(pts) == 1:
            return f"DC {bit[0]:.4f}"
        rows = [" ".join(f"{t:.6e} {v:.4f}" for t, v in pts[j:j + 4]) for j in range(0, len(pts), 4)]
        return "PWL(\n+ " + "\n+ ".join(rows) + ")"

    out, n = re.subn(r"^(Vk(\d) \S+ 0) DC .*$", lambda m: f"{m[1]} {pwl(int(m[2]))}", text, flags=re.M)
    if n != 7:
        raise BenchError(f"{n} code sources found in the deck, want 7")
    if options.strip():
        out, n = re.subn(r"^(\.options .*?)\s*$", lambda m: f"{m[1]} {options.strip()}", out, flags=re.M)
        if n != 1:
            raise BenchError(f"{n} .options lines found in the deck, want 1")
    return out


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


class Sweep:
    """One libngspice instance, the deck read once; the code set by alter."""

    def __init__(self, rundir, text, vdd, tmax=TMAX):
        from ngshared import Ngspice

        class Ng(Ngspice):
            def __init__(self, workdir):
                self.log = []
                self.logfile = open(pathlib.Path(workdir) / "ngspice.log", "w")
                super().__init__(workdir)

        self.vdd, self.tmax = vdd, tmax
        self.ng = Ng(rundir)
        self.ng.cmd("set ngbehavior=hs")
        self.ng.cmd("set num_threads=1")
        self.rundir, self.text = rundir, text
        self.load("deck", text)
        self.runs = 0

    def load(self, name, text):
        """Read a deck of the circuit and name the saved nodes."""
        (self.rundir / f"{name}.sp").write_text(text)
        self.ng.cmd("remcirc", check=False)
        self.ng.cmd(f"source {name}.sp")
        self.ng.cmd("save dqs dqsb dqs_d dqs_db dqs_d_e")

    def set_schedule(self, codes, sets, options=""):
        """Read the deck again with the code bits as PWL sources."""
        self.load("deck_sweep", schedule_deck(self.text, codes, sets, self.vdd, options))

    def set_code(self, code):
        for k in range(7):
            self.ng.cmd(f"alter vk{k} dc = {((code >> k) & 1) * self.vdd:.4f}")

    def run(self, code, tstop):
        self.set_code(code)
        return self.tran(tstop)

    def tran(self, tstop):
        self.ng.cmd("destroy all", check=False)
        self.ng.cmd(f"tran 1p {tstop:.4e} 0 {self.tmax:.1e}")
        # Log the run's points, iterations and times
        self.ng.cmd("rusage all", check=False)
        self.runs += 1
        w = {n: self.ng.vec(n) for n in ("time", "dqs", "dqsb", "dqs_d", "dqs_db", "dqs_d_e")}
        self.ng.cmd("destroy all", check=False)
        return w


def even_delay(w, vdd):
    """dqs rising to dqs_d rising, first edges; and the time dqs crossed."""
    h, t = vdd / 2, w["time"]
    a = md.nth_edge(t, w["dqs"], h, "rise")
    return md.nth_edge(t, w["dqs_d"], h, "rise", after=a) - a, a


def long_figures(w, vdd):
    """Duty, edges and swing from a two-cycle run (second edges): the duty is
    dqsb to dqs_db against dqs to dqs_d, rising, n-th edge to n-th edge (the
    line may hold more than one strobe cycle)."""
    h, t = vdd / 2, w["time"]
    f = {}
    ins = [md.nth_edge(t, w["dqs"], h, "rise", 2), md.nth_edge(t, w["dqsb"], h, "rise", 2)]
    outs = [md.nth_edge(t, w["dqs_d"], h, "rise", 2), md.nth_edge(t, w["dqs_db"], h, "rise", 2)]
    f["duty_ps"] = ((outs[1] - ins[1]) - (outs[0] - ins[0])) * 1e12
    e1 = md.nth_edge(t, w["dqs_d_e"], h, "rise", 1)
    m = t >= e1
    lo, hi = float(w["dqs_d_e"][m].min()), float(w["dqs_d_e"][m].max())
    f["swing_frac"] = (hi - lo) / vdd
    f["edge_rise_ps"] = md.edge_20_80(t, w["dqs_d_e"], lo, hi, "rise", after=e1 + 1e-10) * 1e12
    f["edge_fall_ps"] = md.edge_20_80(t, w["dqs_d_e"], lo, hi, "fall", after=e1) * 1e12
    return f


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--codes", help="comma-separated codes, for sizing only (no sweep figure)")
    ap.add_argument("--coarse-cycles", type=int, default=COARSE_CYCLES,
                    help="strobe cycles a code holds when a tap-select bit changes (settling checks)")
    ap.add_argument("--settle", type=int, default=SETTLE, help="strobe cycles at the first code (settling checks)")
    ap.add_argument("--coarse-bit", type=int, default=COARSE_BIT,
                    help="the lowest code bit whose change holds a code --coarse-cycles (settling checks)")
    ap.add_argument("--tmax", type=float, default=TMAX, help="largest time step, s (accuracy checks)")
    ap.add_argument("--option", action="append", default=[],
                    help="an ngspice option such as reltol=1e-4 or method=gear (accuracy checks)")
    ap.add_argument("--sweep-options", default=SWEEP_OPTIONS,
                    help=f"ngspice options of the sweep's deck alone (default {SWEEP_OPTIONS!r}, '' for none)")
    a = ap.parse_args()
    t_wall = time.time()
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    rundir = pathlib.Path(env("SIGNOFF_DIR")) / "line"
    rundir.mkdir(parents=True, exist_ok=True)
    print(f"line: {corner}, vdd {vdd} V, run folder {rundir}", flush=True)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    s = Sweep(rundir, deck(header, netlist, vdd, strobe(vdd, 0), a.option), vdd, a.tmax)
    ends, longs = {}, {}
    # Run codes 0 and 127 alone over two strobe cycles: duty, edges, swing
    for code in (0, CODES - 1):
        tstop = 3.0e-9 if code == 0 else 3.0e-9 + 2.0 * ends[0]
        for attempt in range(RETRIES + 1):
            w = s.run(code, tstop)
            try:
                d, t_in = even_delay(w, vdd)
                longs[code] = long_figures(w, vdd)
                break
            except ValueError:
                # Run on: the extracted line at ss holds more than the 3 ns guessed
                if attempt == RETRIES:
                    raise BenchError(f"code {code}: no second output edge by {tstop * 1e9:.2f} ns")
                tstop += 1e-9
        ends[code] = t_in + d - TSTART
        print(f"code {code} alone: first-edge delay_ps {d * 1e12:.2f}", flush=True)
    codes = list(range(CODES)) if not a.codes else sorted({int(c) for c in a.codes.split(",")})
    # Sweep the codes on a running strobe, a cycle or two a code
    launch, expect, sets = sweep_plan(codes, ends[0], ends[CODES - 1], a.coarse_cycles, a.settle,
                                       a.coarse_bit)
    lo, hi = md.sweep_spans(expect, TPER, AFTER)
    s.set_schedule(codes, sets, a.sweep_options)
    cycles = int(round((launch[-1] - TSTART) / TPER)) + 1
    print(f"sweep: {len(codes)} codes on a running strobe, {cycles} cycles, to {hi[-1] * 1e9:.1f} ns", flush=True)
    w = s.tran(hi[-1])
    h, t = vdd / 2, w["time"]
    l_in = np.array([md.nth_edge(t, w["dqs"], h, "rise", 1, after=x) for x in launch])
    got = md.windowed_delays(t, w["dqs_d"], h, l_in, lo, hi)
    dly = np.full(CODES, np.nan)
    for code, d in zip(codes, got):
        dly[code] = d
        print(f"code {code} delay_ps {d * 1e12:.2f}")
    out = {}
    if a.codes:
        # Print the tap boundaries that the chosen codes cover
        for k in range(1, CODES // 8):
            if np.isfinite(dly[8 * k - 1]) and np.isfinite(dly[8 * k]):
                out[f"boundary_{k}_ps"] = (dly[8 * k] - dly[8 * k - 1]) * 1e12
    else:
        f = md.sweep(dly)
        out["nonmonotonic_steps"] = f["nonmonotonic"]
        out["range_ps"] = f["range"] * 1e12
        out["step_ps"] = f["step"] * 1e12
        out["step_code"] = f["step_code"]
        out["step_min_ps"] = f["step_min"] * 1e12
        out["step_min_code"] = f["step_min_code"]
        out["cell_ps"] = f["cell"] * 1e12
        out["unit_ps"] = f["unit"] * 1e12
        out["cell_minus_7unit_ps"] = f["boundary_min"] * 1e12
        out["cell_minus_7unit_max_ps"] = f["boundary_max"] * 1e12
        for k, v in enumerate(f["boundaries"], start=1):
            out[f"cell_minus_7unit_b{k}_ps"] = v * 1e12
        out["insertion_ps"] = dly[0] * 1e12
        out["range_first_edges_ps"] = (ends[CODES - 1] - ends[0]) * 1e12
    for code, f in longs.items():
        for k, v in f.items():
            out[f"{k}_code{code}"] = v
    out["duty_ps"] = max((f["duty_ps"] for f in longs.values()), key=abs)
    out["edge_ps"] = max(max(f["edge_rise_ps"], f["edge_fall_ps"]) for f in longs.values())
    out["swing_frac"] = min(f["swing_frac"] for f in longs.values())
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
        print(f"line: FAILED: {exc}", file=sys.stderr)
        sys.exit(1)
