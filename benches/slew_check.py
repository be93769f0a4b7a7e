#!/usr/bin/env python3
"""Slew code check of tx_drv

    python3 benches/slew_check.py [--corner tt] [--out build/slew_check]
"""
import argparse
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tx_drv_edge_tb.sp"
CODES = 16
LINE = re.compile(r"^slew_(rise|fall)_vns_s(\d+) = (\S+)$")


def read_slews(text):
    """Each slew code's rise and fall in V/ns from the edge bench's lines."""
    got = {"rise": {}, "fall": {}}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        edge, code = m.group(1), int(m.group(2))
        try:
            v = float(m.group(3))
        except ValueError:
            raise ValueError(f"unreadable slew line '{line.strip()}'")
        if not v > 0:
            raise ValueError(f"slew {edge} at code {code} is {v}")
        got[edge][code] = v
    for edge, d in got.items():
        missing = sorted(set(range(CODES)) - set(d))
        if missing:
            raise ValueError(f"no {edge} slew for codes {missing}")
    return got["rise"], got["fall"]


def not_faster(rise, fall):
    """(code, edge) for every code whose edge is no faster than the code below."""
    out = []
    for code in range(1, CODES):
        for edge, d in (("rise", rise), ("fall", fall)):
            if d[code] <= d[code - 1]:
                out.append((code, edge))
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", default=str(ROOT / "build" / "slew_check"))
    args = ap.parse_args()
    print(f"# slew check: {DECK.name} at {args.corner}, run folder {args.out}", flush=True)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "sim.py"), str(DECK),
                        "--corner", args.corner, "--out", args.out],
                       capture_output=True, text=True)
    if p.returncode != 0:
        print(p.stdout[-2000:] + p.stderr[-2000:])
        print("slew check: the edge bench failed")
        return 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}", flush=True)
    rise, fall = read_slews(p.stdout)
    for code in range(CODES):
        print(f"slew code {code:2d}: rise {rise[code]:.3f} V/ns, fall {fall[code]:.3f} V/ns")
    bad = not_faster(rise, fall)
    for code, edge in bad:
        print(f"slew code {code} is no faster than code {code - 1} ({edge})")
    if bad:
        return 1
    print("slew codes: each faster than the one below")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as exc:
        print(f"slew check: {exc}")
        sys.exit(1)
