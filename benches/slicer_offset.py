#!/usr/bin/env python3
"""Slicer input offset from the kit's mismatch (blocks/slicer.sp).

For each fixed seed (one mismatch sample a run, MC_MM_SWITCH=1 through
sim.run's seed), the deck below finds the slicer's threshold by binary search
of inp - inn (9 steps over +-40 mV, 0.16 mV resolution) at a common mode of
1.35 V, twice: after a decision of 1 (input +40 mV on the two edges before)
and after a decision of 0. offset = mean of the two thresholds, hysteresis =
their difference. Both inputs come from 40 ohm and 200 fF so that the figure is
the slicer's own; the kick through the Vref DAC is in slicer_tb.sp.

    python3 benches/slicer_offset.py [--corner tt] [--seeds 1-25] [--jobs 8]

Prints slicer_offset_sigma_mv (sample standard deviation over the seeds),
slicer_offset_mean_mv, slicer_offset_max_mv, slicer_hyst_max_mv, and one line a
seed. Budget: offset sigma <= 8 mV.
"""
import argparse
import concurrent.futures as cf
import os
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sim  # noqa: E402

DECK = """* slicer_offset: threshold search on one mismatch sample
.include header.spice
.include cells.spice

* ---- parameters
.param vcm={vcm} vprev=40m vtest=0 tck=1.25n

* ---- forces: clock as in slicer_tb (50 ps edges, 50 ohm); data steps from
* vprev to vtest between the second and third rising edges (40 ps edge)
vsa vdda 0 {{vdd}}
vck ck 0 pulse(0 {{vdd}} 0.5n 50p 50p {{tck/2-50p}} {{tck}})
rcka ck clka 50
vdp dp 0 pwl(0 {{vcm+vprev}} 2.4n {{vcm+vprev}} 2.44n {{vcm+vtest}})
rpa dp inpa 40
cpa inpa 0 200f
vra ra 0 {{vcm}}
rna ra inna 40
cna inna 0 200f

* ---- device under test
XA inpa inna clka qa qba vdda 0 slicer

* ---- loads: next stage (inverter n 1 / p 2 um) and 10 fF of route
XLAp ya qa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLAn ya qa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwa qa 0 10f
cwab qba 0 3f

* ---- measures: threshold after a 1 and after a 0 (offset sigma <= 8 mV)
.control
set num_threads=1
let vh = 0.5*@vsa[dc]
set vhh = "$&vh"
foreach vp 40m -40m
  alterparam vprev=$vp
  set lo = -40e-3
  set hi = 40e-3
  repeat 9
    let mid = 0.5*($lo + $hi)
    set smid = "$&mid"
    alterparam vtest=$smid
    reset
    tran 5p 3.5n
    meas tran qd find v(qa) at=3.45n
    if qd > $vhh
      set hi = $smid
    else
      set lo = $smid
    end
  end
  let th = 500*($lo + $hi)
  echo "threshold_mv = $&th"
end
.endc
.end
"""


def parse_seeds(text):
    out = []
    for part in text.split(","):
        if "-" in part:
            a, b = part.split("-")
            out += list(range(int(a), int(b) + 1))
        else:
            out.append(int(part))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--seeds", default="1-25")
    ap.add_argument("--vcm", type=float, default=1.35)
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--out", default=str(sim.ROOT / "build" / "sim"))
    a = ap.parse_args()
    seeds = parse_seeds(a.seeds)
    if len(seeds) < 2:
        sys.exit("need at least two seeds for a sigma")
    deckdir = pathlib.Path(a.out).resolve() / "slicer_offset_decks"
    deckdir.mkdir(parents=True, exist_ok=True)
    deck = deckdir / "slicer_offset_tb.sp"
    # write then rename: another run of this script may be reading the deck
    tmp = deckdir / f".slicer_offset_tb.{os.getpid()}"
    tmp.write_text(DECK.format(vcm=a.vcm))
    os.replace(tmp, deck)

    def one(seed):
        rc, log = sim.run(deck, a.corner, a.out, seed)
        th = [float(m.group(1)) for m in re.finditer(r"^threshold_mv = ([-+0-9.eE]+)\s*$", log, re.M)]
        return seed, rc, th

    offs, hyst, bad = [], [], []
    with cf.ThreadPoolExecutor(a.jobs) as ex:
        for seed, rc, th in ex.map(one, seeds):
            if rc != 0 or len(th) != 2:
                bad.append(seed)
                print(f"seed {seed}: failed", file=sys.stderr)
                continue
            # a threshold at either end of the search range is not a threshold
            if any(abs(t) > 39.5 for t in th):
                bad.append(seed)
                print(f"seed {seed}: threshold outside +-40 mV ({th})", file=sys.stderr)
                continue
            o = 0.5 * (th[0] + th[1])
            h = th[1] - th[0]
            offs.append(o)
            hyst.append(h)
            print(f"seed {seed}: after 1 {th[0]:+.2f} mV, after 0 {th[1]:+.2f} mV, "
                  f"offset {o:+.2f} mV, hysteresis {h:+.2f} mV")
    if bad:
        print(f"slicer_offset_failed_seeds = {len(bad)}")
        sys.exit(1)
    print(f"slicer_offset_seeds = {len(offs)}")
    print(f"slicer_offset_mean_mv = {statistics.mean(offs):.3f}")
    print(f"slicer_offset_sigma_mv = {statistics.stdev(offs):.3f}")
    print(f"slicer_offset_max_mv = {max(abs(o) for o in offs):.3f}")
    print(f"slicer_hyst_max_mv = {max(abs(h) for h in hyst):.3f}")


if __name__ == "__main__":
    main()
