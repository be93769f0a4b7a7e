"""Logic bench around the link model.

    python3 benches/logic_bench.py [--corners tt,ss,ff] [--seed N]
"""
import argparse
import os
import pathlib
import re
import resource
import shlex
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "condax_model"
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def say(text):
    print(text, flush=True)


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def parse(text):
    """name = number lines as a dict; a garbled value raises ValueError."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def tables_for(corner):
    """Characterised tables if committed, else the hand-written test set."""
    real = ROOT / "model" / "tables" / corner
    if (real / "corner.txt").is_file():
        return real, "characterised"
    return ROOT / "tests" / "cases" / "model_tables" / corner, "hand-written test input, not a characterisation"


class Bench:
    def __init__(self, seed):
        self.seed = seed
        self.failed = []
        self.broken = []

    def model(self, tables, case, channel="long"):
        """Run one case; return its figures, or None when it could not run."""
        cmd = [str(MODEL), "--tables", str(tables), "--case", case, "--seed", str(self.seed), "--channel", channel]
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
        name = f"{tables.name}/{case}" + ("" if channel == "long" else f"/{channel}")
        if p.returncode != 0:
            say(f"case {name}: could not run (exit {p.returncode}): {p.stderr.strip()[-400:]}")
            self.broken.append(name)
            return None
        figs = parse(p.stdout)
        if "case_failures" not in figs:
            say(f"case {name}: could not run (no case_failures line)")
            self.broken.append(name)
            return None
        for line in p.stdout.splitlines():
            if line.startswith("#") and "FAIL" in line:
                say("  " + line.lstrip("# "))
        n = int(figs["case_failures"])
        say(f"case {name}: {'ok' if n == 0 else f'FAIL ({n} checks)'}")
        if n:
            self.failed.append(name)
        return figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args()
    t0 = time.process_time()
    b = Bench(args.seed)

    # Build the model around the logic
    say("== building the model (make model)")
    p = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if p.returncode != 0 or not MODEL.is_file():
        say("build failed: " + (p.stderr or p.stdout).strip()[-1200:])
        b.broken.append("build")

    open_zq = 0
    if not b.broken:
        # Train the typical table sets
        for corner in args.corners.split(","):
            tables, kind = tables_for(corner)
            say(f"== {corner}: tables {tables.relative_to(ROOT)} ({kind})")
            figs = b.model(tables, "typical")
            if figs:
                for k, v in figs.items():
                    if k != "case_failures":
                        say(f"{corner}_{k} = {v:g}")
            figs = b.model(tables, "open_zq")
            if figs:
                open_zq += int(figs.get("open_zq_timeouts", 0))
            say(f"== {corner} on the short channel")
            figs = b.model(tables, "typical", "short")
            for k in ("train_us", "slew", "duty", "dqs_code", "window_ui", "model_eye_ui"):
                if figs and k in figs:
                    say(f"{corner}_short_{k} = {figs[k]:g}")
        tt, _ = tables_for("tt")
        say("== faults and sweeps at tt")
        for case in ["zq_stuck_high", "zq_stuck_low", "slicer_stuck"]:
            b.model(tt, case)
        for j in range(8):
            b.model(tt, f"insertion_{j}")
        b.model(tt, "strobe_phase")
        b.model(tt, "slip")
        b.model(tt, "regs")

    # Run the logic's Icarus reset test
    say("== Icarus reset test")
    cmd = shlex.split(os.environ.get("RESET_TEST", "make -s rtl-reset"))
    unknown = None
    try:
        p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)
        unknown = parse(p.stdout).get("unknown_outputs")
        if p.returncode != 0 and unknown is None:
            say(f"reset test could not run (exit {p.returncode}): {(p.stderr or p.stdout).strip()[-400:]}")
    except (OSError, subprocess.TimeoutExpired) as e:
        say(f"reset test could not run: {e}")
    if unknown is None:
        b.broken.append("reset test")
    else:
        say(f"unknown_outputs = {unknown:g}")

    say(f"open_zq_timeouts = {open_zq}")
    for name in b.failed:
        say(f"missed: {name}")
    for name in b.broken:
        say(f"could not run: {name}")
    say(f"failures = {len(b.failed) + len(b.broken)}")
    say(f"cpu_s = {time.process_time() - t0 + cpu_children():.1f}")
    return 1 if b.broken else 0


if __name__ == "__main__":
    sys.exit(main())
