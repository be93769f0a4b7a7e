#!/usr/bin/env python3
"""Run one plain ngspice deck at one corner of the locked limits, outside signoff.

Used for design tables and block benches while sizing. The deck includes
`header.spice` (the corner's models, temperature and .params, written the way
the signoff header is) and `cells.spice` (every block in blocks/), both written
into the run folder. Prints the deck's `name = number` lines; exits non-zero
when ngspice reports an error or a deck's measurement fails.

    python3 benches/sim.py benches/gmid.sp --corner tt [--seed N] [--out build/sim]
"""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"


def corners():
    """The locked corners, and the crossed corners run outside CI."""
    out = {}
    for path in (ROOT / "signoff" / "condax.limits.toml", ROOT / "benches" / "crossed_corners.toml"):
        with open(path, "rb") as f:
            for c in tomllib.load(f)["corner"]:
                if c["name"] in out:
                    raise SystemExit(f"corner {c['name']} is named twice ({path.name})")
                out[c["name"]] = c
    return out


def header(c, seed=None):
    """The corner's model includes, temperature and parameters.

    seed: None for no mismatch; an integer turns on the kit's mismatch
    (MC_MM_SWITCH=1) with that fixed seed, one sample a run.
    """
    rc = {"high": "high", "low": "low"}.get(c.get("res", "typ"), "typ")
    nom = {"typ": "nom"}.get(rc, rc)
    rc_name = {"typ": "typical"}.get(rc, rc)
    lines = [f"* {c['name']}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {COMBINED}/continuous/parameters_fet_{c['process']}.spice",
             f".include {COMBINED}/continuous/parameters_res_{nom}.spice",
             f".include {COMBINED}/continuous/parameters_cap_{nom}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{m}.spice")
    lines += [f".include {COMBINED}/corners/{c['process']}.spice",
              f".include {COMBINED}/corners/{c['process']}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{rc_name}__cap_{rc_name}.spice",
              f".include {COMBINED}/rescap/res_{rc_name}__cap_{rc_name}__lin.spice",
              f".option seed={1 if seed is None else seed}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    for k, v in c.get("params", {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


def cells():
    return "".join(p.read_text() + "\n" for p in sorted((ROOT / "blocks").glob("*.sp")))


FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


BAD_LINE = re.compile(r"\berror\b|failed|no such vector|timestep too small|simulation\(s\) aborted", re.I)


def log_failures(log):
    """The lines of an ngspice log that fail a run: an error, a failed step or
    measure, a missing vector, or a transient stopped short (a figure's own
    name with "errors = " is not one)."""
    return [l for l in log.splitlines() if BAD_LINE.search(l) and "errors = " not in l]


def run(deck, corner, out, seed=None, add_includes=False):
    known = corners()
    if corner not in known:
        raise SystemExit(f"no corner {corner}: {', '.join(known)}")
    c = known[corner]
    deck = pathlib.Path(deck).resolve()
    rundir = pathlib.Path(out).resolve() / deck.stem / (corner if seed is None else f"{corner}_s{seed}")
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "header.spice").write_text(header(c, seed))
    (rundir / "cells.spice").write_text(cells())
    text = deck.read_text()
    if add_includes:
        # a signoff deck bench includes neither models nor cells: add them
        # after its title line
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include header.spice\n.include cells.spice\n{rest}"
    (rundir / "deck.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=rundir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (rundir / "run.log").write_text(log)
    bad = log_failures(log)
    if p.returncode != 0 or bad:
        sys.stderr.write(f"{deck.name} at {corner}: ngspice failed (see {rundir/'run.log'})\n")
        sys.stderr.write("\n".join(bad[:10]) + "\n")
        return 1, log
    return 0, log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=str(ROOT / "build" / "sim"))
    ap.add_argument("--seed", type=int, default=None, help="mismatch sample with this fixed seed")
    ap.add_argument("--add-includes", action="store_true",
                    help="the deck is a signoff deck bench: include the header and cells")
    a = ap.parse_args()
    rc, log = run(a.deck, a.corner, a.out, a.seed, a.add_includes)
    for l in log.splitlines():
        if FIG.match(l):
            print(l.strip())
    # Print ngspice's CPU seconds
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    sys.exit(rc)


if __name__ == "__main__":
    main()
