"""Corner runner: sources, decks, run slots, ngspice."""
import os
import pathlib
import re
import subprocess
import time

from .fixed import fix_sizes, logical

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
UI = 625e-12            # 1.6 Gb/s
TCK = 2 * UI            # 800 MHz bench phases
EDGE = 50e-12           # bench clock and logic edges


class SimError(RuntimeError):
    pass


# ---------------------------------------------------------------- corner
def env(name):
    v = os.environ.get(name)
    if not v:
        raise SimError(f"{name} is not set: run through signoff (make lane)")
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


# ---------------------------------------------------------------- netlist text
def bits_of(value, n):
    return [(value >> k) & 1 for k in range(n)]


def pwl(times_values):
    """PWL text from (time, value) pairs, times strictly increasing."""
    pts = []
    last = -1.0
    for t, v in times_values:
        if t <= last:
            raise SimError(f"PWL times must increase: {t} after {last}")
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


def source(name, pos, neg, spec, breakpoints=True):
    """A voltage source. Without breakpoints a PWL waveform becomes a
    behavioural source of the same points: ngspice sets a breakpoint at
    every corner of a PWL or PULSE source, and those corners, not the
    circuit, then set the time step."""
    if breakpoints or not spec.startswith("PWL("):
        return f"V{name} {pos} {neg} {spec}"
    nums = spec[4:-1].split()
    if len(nums) < 2 or len(nums) % 2:
        raise SimError(f"source {name}: unreadable {spec[:60]}")
    # Hold the last level: pwl() extends its last segment's slope.
    nums += ["1", nums[-1]]
    return f"B{name} {pos} {neg} V = pwl(time, {', '.join(nums)})"


class Bench:
    """Sources on the bench side of the slice, each through a real source
    impedance: clocks and data 100 ohm and 50 ps edges, static controls 1 kohm.
    breakpoints=False makes every waveform a behavioural source of the same
    points (no breakpoints); clocks then need the run's end, tstop."""

    def __init__(self, c, breakpoints=True, tstop=None):
        if not breakpoints and tstop is None:
            raise SimError("a bench without breakpoints needs its run's end")
        self.c = c
        self.lines = []
        self.breakpoints = breakpoints
        self.tstop = tstop

    def src(self, node, spec, r):
        self.lines.append(source(f"{node}_s", f"{node}_s", "0", spec, self.breakpoints))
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
            if self.breakpoints:
                self.src(name, f"PULSE(0 {vdd:.4f} {d:.6e} {EDGE:.3e} {EDGE:.3e} "
                               f"{TCK / 2 - EDGE:.6e} {TCK:.6e})", 100)
                continue
            # Write the same edges as points, through the run's end.
            pts, n = [(0.0, 0.0)], 0
            while d + n * TCK < self.tstop + TCK:
                t = d + n * TCK
                pts += [(t, 0.0), (t + EDGE, vdd), (t + TCK / 2, vdd), (t + TCK / 2 + EDGE, 0.0)]
                n += 1
            if pts[1][0] == 0.0:
                pts = pts[1:]
            self.src(name, pwl(pts), 100)

    def text(self):
        return "\n".join(self.lines)


# Solver options: the lane's (gear, bypass) and the reference (trap, no bypass).
SOLVERS = {
    "gear": "klu=1 bypass=1 method=gear",
    "trap": "klu=1 bypass=0 method=trap",
}


def deck(c, title, body, tstop, tstep, saves, wrfile, includes=(), solver="gear",
         fixed=True):
    """A plain ngspice deck: include, options, forces and DUT (body), control.
    Every transient ends with rusage, for where the time went. fixed writes
    the deck's subcircuits in as fixed-size copies (fixed.fix_sizes: the
    same devices, expanded and parsed in a fraction of the time)."""
    text = "\n".join([
        f"* {title}",
        f".include {c.header}",
        f".include {c.netlist}",
        f".include {ROOT}/blocks/condax_pad.sp",
        f".include {ROOT}/blocks/condax_slice.sp",
        f".include {ROOT}/channel/channels.sp",
        f".include {ROOT}/channel/dram.sp"]
        + [f".include {x}" for x in includes] + [
        f".options {SOLVERS[solver]}",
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
            "rusage everything",
            ".endc"]) + [".end", ""])
    return fix_sizes(text, skip=[c.header]) if fixed else text


KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)


def mos_count(deck_text, skip=()):
    """MOS instances of a deck as ngspice expands it: every kit nfet or pfet
    reached through the subcircuit calls from the top level, one an
    instance (ngspice ignores m= on a call of a subcircuit that holds kit
    devices). Follows the deck's .include files except those in skip (the
    kit's models). A call of a subcircuit defined nowhere, other than a kit
    device, raises SimError."""
    skip = {str(x) for x in skip}
    subs, top = {}, []

    def read(text, where):
        stack = []
        for ln in logical(text):
            s = re.split(r"\s\$|;", ln, maxsplit=1)[0].strip()
            if not s or s.startswith("*"):
                continue
            t = s.split()
            key = t[0].lower()
            if key == ".include":
                path = t[1].strip("'\"")
                if path in skip:
                    continue
                try:
                    text2 = pathlib.Path(path).read_text()
                except OSError as exc:
                    raise SimError(f"{where}: cannot read include {path}: {exc}")
                read(text2, path)
            elif key == ".subckt":
                stack.append(t[1].lower())
                subs[stack[-1]] = []
            elif key == ".ends":
                if not stack:
                    raise SimError(f"{where}: .ends without .subckt")
                stack.pop()
            elif key[0] in "xm":
                if key[0] == "m":
                    call = "m"
                else:
                    names = [x for x in t[1:] if "=" not in x]
                    if not names:
                        raise SimError(f"{where}: unreadable call '{s}'")
                    call = names[-1].lower()
                (subs[stack[-1]] if stack else top).append(call)
        if stack:
            raise SimError(f"{where}: .subckt {stack[-1]} has no .ends")

    read(deck_text, "deck")
    memo = {}

    def count(name):
        if name == "m" or KIT_MOS.match(name):
            return 1
        if name.startswith("sky130_fd_pr__"):
            return 0
        if name not in subs:
            raise SimError(f"subcircuit {name} is called but defined nowhere")
        if name not in memo:
            memo[name] = 0
            memo[name] = sum(count(x) for x in subs[name])
        return memo[name]

    n = sum(count(x) for x in top)
    if n == 0:
        raise SimError("the deck holds no MOS")
    return n


RUSAGE = {"points": "Transient timepoints", "rejected": "Rejected timepoints",
          "analysis_s": "Total analysis time (seconds)", "tran_s": "Transient analysis time",
          "load_s": "Netlist loading time", "expand_s": "Subckt and Param expansion time",
          "parse_s": "Netlist parsing time"}


def run_stats(rundir):
    """Where a run's time went, from ngspice's rusage in its log."""
    out = {}
    for ln in (rundir / "run.log").read_text(errors="replace").splitlines():
        if "=" not in ln:
            continue
        key, _, val = ln.partition("=")
        for name, label in RUSAGE.items():
            if key.strip() == label:
                try:
                    out[name] = float(val.split()[0])
                except (ValueError, IndexError):
                    raise SimError(f"{rundir.name}: unreadable rusage line '{ln}'")
    missing = set(RUSAGE) - set(out)
    if missing:
        raise SimError(f"{rundir.name}: no rusage figures {sorted(missing)}")
    out["op_s"] = out["analysis_s"] - out["tran_s"]
    return out


RUN_GB = 3.2             # one ngspice run of the whole slice holds 3.03 GB at tt (measured)
SLOTS = pathlib.Path("/tmp/condax-ngspice-slots")


def mem_total_gb():
    with open("/proc/meminfo") as f:
        for line in f:
            if line.startswith("MemTotal:"):
                return int(line.split()[1]) / 2**20
    raise SimError("no MemTotal in /proc/meminfo")


class Slot:
    """A run slot shared by every lane process on the machine (the corners run
    at once), so that the whole-slice runs held at one time fit in memory:
    as many slots as RUN_GB fits into the memory less 3 GB, at least one."""

    def __enter__(self):
        import fcntl
        n = max(1, int((mem_total_gb() - 3) / RUN_GB))
        SLOTS.mkdir(parents=True, exist_ok=True)
        while True:
            for k in range(n):
                f = open(SLOTS / f"slot{k}", "w")
                try:
                    fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    self.f = f
                    return self
                except OSError:
                    f.close()
            time.sleep(2)

    def __exit__(self, *exc):
        self.f.close()


def run_ngspice(rundir, text, timeout=5400):
    """Run one deck in its own folder, in a run slot. Returns its CPU seconds."""
    with Slot():
        return _run_ngspice(rundir, text, timeout)


def _run_ngspice(rundir, text, timeout):
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "deck.sp").write_text(text)
    # ngspice reads this file in place of signoff's start-up file
    # (SPICE_USERINIT_DIR: one thread, hsa, no model check, 10 digits). It
    # keeps one thread and hs, on which every lane, blocks and cal figure was
    # made: signoff's file cost the same CPU on the ff short read, but hsa
    # moved the ff window by 1.1% and the delays by 0.05%
    # (doc/design-notes.md, the lane, 16).
    (rundir / ".spiceinit").write_text("set ngbehavior=hs\nset num_threads=1\n")
    with open(rundir / "run.log", "w") as logf:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=rundir, stdout=logf,
                             stderr=subprocess.STDOUT)
        t_end = time.time() + timeout
        while True:
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if time.time() > t_end:
                p.kill()
                p.wait()
                raise SimError(f"{rundir.name}: ngspice timed out after {timeout} s")
            time.sleep(0.5)
    rc = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    log = (rundir / "run.log").read_text(errors="replace")
    # gmin and source stepping may fail on the way to an operating point that
    # a later method finds; a failed operating point itself still says so
    steps = ("gmin stepping failed", "source stepping failed", "singular matrix")
    bad = [ln for ln in log.splitlines()
           if (("rror" in ln and "errors" not in ln.lower()) or "failed" in ln.lower()
               or "timestep too small" in ln.lower())
           and not any(x in ln.lower() for x in steps)]
    if rc != 0 or bad:
        raise SimError(f"{rundir.name}: ngspice failed: {'; '.join(bad[:5]) or rc}")
    return cpu
