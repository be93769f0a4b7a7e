# Slicer and Vref DAC: design notes

Blocks `blocks/slicer.sp` and `blocks/vref_dac.sp`; benches
`benches/slicer_tb.sp`, `benches/slicer_offset.py`, `benches/vref_dac_tb.sp`.
All figures below are from schematic simulations (ngspice, SKY130 kit devices,
junction areas, no extraction) run with `benches/sim.py` on this tree. What was
not run is said at the end.

## slicer (ports: inp inn clk q qb vdd vss)

StrongARM latch, nfet input pair (XM1 on inp, XM2 on inn, 16/0.15 um), nfet
tail switch (12/0.15), cross-coupled nfet/pfet latch (3 um each), four reset
pfets (on/op 2 um, x1/x2 3 um), two kick-cancel nfets (XMKP on inp, XMKN on
inn: copies of the input devices with source and drain on clk), a
two-inverter buffer on each StrongARM output and a NAND SR latch (set = sb
low, reset = rb low; both high during the reset phase: hold). q = 1 when
inp > inn at clk rising; q and qb hold until the next rising edge.

### Figures (slicer_tb.sp; XA: both inputs from 40 ohm and 200 fF; XB: inn
from 3 kohm and the DAC's 1.3 pF mim cap; q loaded by an inverter n 1 / p 2 um
and 10 fF of route, qb by 3 fF)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| slicer_clk_q_ps (10 mV, cm 1.35 V, worst edge) | 236.3 | **307.7** | 178.9 | <= 250 at ss: **missed** |
| slicer_clk_q_rise_ps / _fall_ps | 199.1 / 236.3 | 253.5 / 307.7 | 153.1 / 178.9 | |
| slicer_clk_q_1mv_ps | 277.2 | 360.1 | 207.6 | reported |
| slicer_resolve_pass (cm 0.9, 1.35, 1.6 V; +-5 mV) | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| slicer_kick_mv (inn, 3 kohm + 1.3 pF) | 7.52 | 7.32 | 7.52 | reported |
| slicer_kick_settle_ps (back within 1 mV) | 36.7 | 48.8 | 24.5 | < 312 (0.5 UI): met |
| slicer_power_uw (800 MHz, toggling data) | 357 | 345 | 371 | reported (2 mW for slicers, DAC, deserialiser) |
| slicer_aperture_ps (10-90%, 40 ps edge removed) | 31.7 | **35.6** | 28.0 | <= 20 at ss: **missed** |
| slicer_aperture_raw_ps | 43.4 | 46.3 | 40.7 | |
| slicer_sample_point_ps (10% point from clk 50%) | -12.5 | -9.4 | -16.5 | |

Clock-to-q at 5 mV (cm 0.9 / 1.35 / 1.6 V) is in the run log of each corner.
In the lane's configuration (inp from 40 ohm and 200 fF, inn from 3 kohm and
1.3 pF, clocked at 800 MHz) the threshold is +9.45 mV at tt (12 um pair; a
threshold search at tt, no mismatch, run once outside the benches): the pad's
kick arrives during the decision while inn is held by its cap. This is
systematic: each phase's Vref training absorbs it, but the pull-down
calibration at code 4 and the ZQ comparator see it (9 mV ~ 0.8 ohm of 40 ohm,
~5 ohm of 240 ohm on ZQ).

Offset (slicer_offset.py, mismatch on, one sample a seed, threshold found by a
9-step binary search of inp - inn over +-40 mV, after a 1 and after a 0,
common mode 1.35 V, both inputs from 40 ohm and 200 fF):

| run | seeds | sigma mV | mean mV | largest mV | hysteresis max mV |
|---|---|---|---|---|---|
| 16/0.15 pair, tt | 1 to 50 | 7.15 | 0.75 | 14.61 | 0.00 |
| 16/0.15 pair, ss | 1 to 25 | 7.13 | 1.18 | 15.55 | 0.16 |
| 12/0.15 pair, tt | 1 to 50 | 7.90 | 0.87 | 16.0 | 0.00 |
| 12/0.15 pair, ss | 1 to 25 | 8.12 | 1.43 | 17.66 | 0.16 |
| 8/0.15 pair, tt (other sizes as first cut) | 1 to 25 | 8.32 | 1.86 | 17.50 | 0.16 |

Per-seed thresholds are printed by the script (one line a seed). Seeds are
sim.py's `--seed N` (ngspice `.option seed=N`, MC_MM_SWITCH=1).

Input capacitance (small signal, .ac at 100 MHz, inputs at 1.35 V, tt):
inp 35.4 fF and inn 35.4 fF with clk low, 35.9 fF each with clk high (input
device plus its kick-cancel copy); clk 121 fF with clk low (the two cancel
devices are inverted) and 64 fF with clk high. Two DQ slicers put ~72 fF on the
pad; the clock pin is a real load for the delay line's output (and for the
ZQ comparator's wclk route).

Noise: not simulated (ngspice's transient noise cannot be seeded and .noise
does not apply to a clocked latch). Estimate: the input pair integrates its
current noise onto x1/x2 (~25 fF each) for ~30 ps before the latch takes
over; sqrt(kT/C) on 25 fF is 0.41 mV, and the pair's gain to that node in the
integration phase is ~1 to 2, so the input-referred noise is ~0.3 to 0.5 mV
rms, inside 1 mV. This is an estimate, not a simulation.

### Budgets: met and missed

- offset sigma <= 8 mV: met: 7.15 mV at tt (50 seeds), 7.13 mV at ss (25 seeds); a 25-seed sigma is
  known to about +-14%, so the margin is thin.
- clk-to-q <= 250 ps at ss: **missed**, 307.7 ps (q falling; q rising 253.5).
- aperture <= 20 ps at ss: **missed**, 35.6 ps (31.7 at tt).
- noise <= 1 mV rms: estimate only, ~0.3 to 0.5 mV.
- kickback at inn settles in < 0.5 UI: met, 48.8 ps at ss (to 1 mV).
- resolution at cm 0.9, 1.35, 1.6 V with +-5 mV: 6 of 6 at every corner;
  the threshold after a 1 and after a 0 agrees within 0.16 mV (the search
  step) at 1.35 V, and within 1.6 mV at 0.9 to 1.7 V at ss (12 um pair).

### Design failures met (what failed, cause, fix)

1. **Hysteresis from the NAND latch loading the StrongARM directly.** First
   cut: on/op straight into the NAND latch's upper inputs. At +-10 mV the
   slicer always answered 0 (tt): the NAND input's gate charge depends on the
   latch's state (the upper nfet's channel is formed only when the NAND's
   output is low), an imbalance of ~2 fF on a ~12 fF node. Moving on/op to the
   lower (vss-side) inputs left 7.5 mV of hysteresis at tt (threshold -3.7 mV
   after a 1, +3.8 mV after a 0: the NAND's pfet is in saturation on one
   side and in triode on the other). Fix: two inverters between each
   StrongARM output and the NAND latch (the first one is reset to the same
   state on both sides every cycle). Hysteresis now <= 0.16 mV at tt (the
   search's step) over 50 seeds. Cost: ~60 ps of clk-to-q.
2. **Tail too strong for the latch (slow decision).** With a 6 um tail and a
   4/0.3 um pair, x1/x2 collapsed to 0 in ~40 ps, before on/op moved; the pair
   left saturation and the integration gain was ~0.3, so 10 mV reached the
   latch as ~1 mV and clk-to-q was 289 ps at tt. Fix: pair 12/0.15 um (more gm
   than 4/0.3; now 16/0.15 for offset), latch nfets 3 um, and the buffer's first inverter skewed
   (p 2.5 / n 0.42 um) so that it fires early in on/op's fall.
3. **Offset over budget with an 8/0.15 um pair**: 8.32 mV sigma over seeds 1
   to 25. 12/0.15 um gave 7.90 mV over seeds 1 to 50 at tt but 8.12 mV over
   seeds 1 to 25 at ss. Fix: 16/0.15 um (7.15 mV tt, 7.13 mV ss).
4. **Kick-cancel on inn only made a systematic offset.** With XMKN alone, the
   threshold moved by +8.4 mV between equal 40 ohm sources and by +17.7 mV in
   the lane's configuration (inp 40 ohm + 200 fF, inn 3 kohm + 1.3 pF), against
   0 and +8.5 mV with no cancel device: the cancel charge arrives on the clock
   edge, before the pair's own kick. Fix: a cancel device on each input
   (threshold 0 between equal sources; lane configuration see the figures).
   Without any cancel device the kick at inn through 3 kohm and 1.3 pF was
   9.2 mV (ss) and recovered with a 3.9 ns time constant (no settling within
   0.5 UI; a burst's first decisions would see a different threshold).
5. **Memory at ss from slow x-node reset.** With 1 um x-node reset pfets the
   threshold after a 1 and after a 0 differed by 2.5 mV at ss, 1.35 V and by
   9.8 mV at 1.7 V (and 1 mV toggling failed). Fix: 3 um (XMR3/XMR4) and 2 um
   on on/op (XMR1/XMR2): thresholds after a 1 and after a 0 then within 0.94, 0.63, 1.25, 1.56 mV at 0.9, 1.35, 1.6, 1.7 V (ss; 12 um pair, before XMR1/XMR2 went to 2 um).
6. **clk-to-q at ss (not fixed, budget missed).** See below.

### clk-to-q and aperture at ss: budgets missed

clk-to-q is set by the path clk -> on/op (~80 ps at ss) -> two buffer
inverters (~75 ps) -> NAND -> NAND (q falling needs both NANDs: the set
NAND's output qb must rise first). Sizing runs at ss (tail 4 to 16 um, pair
4 to 16 um, latch 1 to 4 um, NAND 1.5 to 4 um, buffer skew) gave a floor of
about 250 ps for q rising and 300 ps for q falling. The NAND latch costs two
gate delays on one edge and the buffers (needed against hysteresis, failure 1)
two more. Options (not done here: the architecture names a NAND
SR latch): (a) a NOR SR latch fed by one inverter per side (one inverter less,
~40 ps); (b) the "modified SR latch" with a direct pull-down of q from the
reset side (both edges one gate after the inverter, ~60 to 90 ps); (c) taking
the budget at q rising only. The aperture (10-90% width of the sampling
function) is 30 ps at tt and 34 ps at ss against 20 ps: it is the
integration time of the input pair before the latch takes over, with a 50 ps
clock edge; a stronger tail shortened it by 3 ps and a larger one no more. A
sharper clock at the slicer (a local inverter pair, ~25 ps edges) would help
and costs ~50 ps of clk-to-q.

### Aperture method

One step of -20 -> +20 mV on inp (40 ps edge) near the third clock edge, inn
offset by +16 and -16 mV (0.8 of the step): the step time at which the decision
flips is where 10% (90%) of the sampling function lies before it; binary search
(10 steps, 0.3 ps). The measured width includes the 40 ps edge; it is removed
as a variance ((40 ps)^2/12) assuming a Gaussian sampling function
(10-90% = 2.563 sigma). slicer_aperture_raw_ps is the width before that.

### Kickback method

XB's inn (3 kohm to the reference, 1.3 pF cap_mim_m3_1, the DAC's output cap)
at the third clock edge: slicer_kick_mv is the largest excursion from the value
10 ps before the edge, within 600 ps; slicer_kick_settle_ps is the last time,
from the clock's 50% crossing, that inn is more than 1 mV away from that value.

## vref_dac (ports: code_e0 .. code_e5 code_o0 .. code_o5 vref_e vref_o vmid vddq vss)

One ladder of 142 equal units (each two res_high_po 5.73 x 2 um in parallel,
~92 ohm at tt, 13.1 kohm in all) between vss and vddq: 67 units below tap 0,
63 between tap 0 and tap 63, 12 above. Tap k = (67 + k)/142 VDDQ =
(0.47183 + 0.0070423 k) VDDQ: code 0 = 0.4718, code 4 = 0.5000 (exactly
VDDQ/2), code 39 = 0.7465, code 63 = 0.9155 VDDQ; 0.849 to 1.648 V at 1.8 V,
12.68 mV a step. (The target 0.472 + 0.007063 k needs 141.6 units with 66.8
below tap 0; 142 and 67 are the nearest whole numbers: code 39 sits 0.001
VDDQ = 1.8 mV, 0.14 LSB, under the 0.7475 target, code 4 0.0003 under 0.5003.)
Two binary 64:1 transmission-gate trees on taps r67 .. r130 (nested 2:1, 4:1,
16:1 helpers; LSB at the leaves), one for vref_e and one for vref_o; nfet
8 um and pfet 16 um a gate; each code bit buffered to true and complement by
two inverters (n 4 / p 8 um) from vddq; 1.3 pF cap_mim_m3_1 (25 x 25 um) on
each output. vmid: two equal res_high_po (1 x 120 um, ~39 kohm each) and a
1.8 pF cap.

### Figures (vref_dac_tb.sp; outputs through 10 ohm of route into a slicer's
inn each, vmid into the ZQ slicer; code bits from ~500 ohm with 30 fF; the
even slicer clocked at 800 MHz in the step)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| dac_dnl_lsb (worst of 63 steps) | 0.0044 | 0.0032 | 0.0000 | < 0.5: met |
| dac_inl_lsb (end-point line) | 0.0044 | 0.0031 | 0.0000 | reported |
| dac_lsb_mv | 12.68 | 12.04 | 13.31 | 12.7 mV at 1.8 V |
| dac_code0_ratio / dac_code63_ratio | 0.47183 / 0.91549 | 0.47184 / 0.91549 | 0.47183 / 0.91549 | 0.472 / 0.917 |
| dac_code4_ratio | 0.50000 | 0.50000 | 0.50000 | 0.5003 target |
| dac_code39_ratio | 0.74648 | 0.74648 | 0.74648 | 0.7475 target (-0.14 LSB) |
| dac_eo_mismatch_lsb (vref_o - vref_e, same code) | 1.4e-10 | 1.5e-10 | 7.9e-11 | reported |
| dac_ladder_ua (all vddq current: ladder, vmid divider, code inverters) | 159.3 | 129.3 | 198.1 | <= 200: met (ladder alone ~170 at ff; the block total has 2 uA to spare at ff) |
| vmid_ratio | 0.50000 | 0.50000 | 0.50000 | 0.5 |
| dac_rout_kohm (largest of codes 0, 4, 39, 63) | 8.55 | 10.95 | 5.20 | reported |
| dac_settle_ns (0 -> 63, to 0.5 LSB, clocked slicer on vref_e) | 34.2 | 44.2 | 26.7 | <= 100: met |
| dac_vref_o_settle_ns (other output at code 39, back within 0.5 LSB) | 55.5 | 70.5 | 41.7 | reported |
| dac_vref_o_pp_mv (other output, peak to peak, during the step) | 39.0 | 37.2 | 41.0 | reported |
| dac_code63_ratio_at_108ns (sampled, with the slicer's kick) | 0.91512 | 0.91484 | 0.91527 | reported |

Output resistance over all 64 codes (separate .dc runs with 1 uA into
vref_e, tt and ss, not in the bench): worst 11.4 kohm at tt and 12.1 kohm at
ss, near code 16 (1.05 V); 2.4 to 2.8 kohm at code 63. With 1.3 pF that is a
time constant of at most ~16 ns. The DAC runs used the slicer with its 12 um
pair as the load (the pair went to 16 um while they ran); the kick is
cancelled in both, so the DAC figures are not expected to move.

DC table at tt (vref_e / VDDQ; vref_o identical to < 1e-9):

| code | vref/VDDQ | V at 1.8 V | INL (LSB) | DNL of step k -> k+1 (LSB) |
|---|---|---|---|---|
| 0 | 0.471831 | 0.8493 | +0.0000 | +0.0000 |
| 1 | 0.478873 | 0.8620 | +0.0000 | -0.0000 |
| 2 | 0.485915 | 0.8746 | -0.0000 | +0.0004 |
| 3 | 0.492960 | 0.8873 | +0.0004 | -0.0004 |
| 4 | 0.500000 | 0.9000 | -0.0000 | -0.0001 |
| 5 | 0.507042 | 0.9127 | -0.0001 | -0.0043 |
| 6 | 0.514053 | 0.9253 | -0.0044 | +0.0044 |
| 7 | 0.521127 | 0.9380 | +0.0000 | -0.0000 |
| 8 | 0.528169 | 0.9507 | -0.0000 | +0.0000 |
| 9 | 0.535211 | 0.9634 | +0.0000 | -0.0000 |
| 10 | 0.542253 | 0.9761 | -0.0000 | -0.0002 |
| 11 | 0.549294 | 0.9887 | -0.0002 | +0.0002 |
| 12 | 0.556338 | 1.0014 | -0.0000 | +0.0000 |
| 13 | 0.563380 | 1.0141 | -0.0000 | -0.0000 |
| 14 | 0.570422 | 1.0268 | -0.0000 | -0.0000 |
| 15 | 0.577464 | 1.0394 | -0.0000 | +0.0000 |
| 16 | 0.584507 | 1.0521 | -0.0000 | +0.0000 |
| 17 | 0.591549 | 1.0648 | -0.0000 | -0.0000 |
| 18 | 0.598591 | 1.0775 | -0.0000 | +0.0000 |
| 19 | 0.605634 | 1.0901 | -0.0000 | -0.0000 |
| 20 | 0.612676 | 1.1028 | -0.0000 | +0.0002 |
| 21 | 0.619719 | 1.1155 | +0.0002 | -0.0002 |
| 22 | 0.626760 | 1.1282 | -0.0000 | +0.0000 |
| 23 | 0.633803 | 1.1408 | -0.0000 | +0.0041 |
| 24 | 0.640874 | 1.1536 | +0.0041 | -0.0041 |
| 25 | 0.647887 | 1.1662 | -0.0000 | -0.0000 |
| 26 | 0.654929 | 1.1789 | -0.0000 | +0.0000 |
| 27 | 0.661972 | 1.1915 | -0.0000 | -0.0000 |
| 28 | 0.669014 | 1.2042 | -0.0000 | +0.0000 |
| 29 | 0.676056 | 1.2169 | -0.0000 | -0.0000 |
| 30 | 0.683098 | 1.2296 | -0.0000 | +0.0009 |
| 31 | 0.690147 | 1.2423 | +0.0009 | -0.0009 |
| 32 | 0.697183 | 1.2549 | -0.0000 | +0.0000 |
| 33 | 0.704225 | 1.2676 | -0.0000 | -0.0000 |
| 34 | 0.711267 | 1.2803 | -0.0000 | +0.0000 |
| 35 | 0.718310 | 1.2930 | -0.0000 | -0.0000 |
| 36 | 0.725352 | 1.3056 | -0.0000 | +0.0000 |
| 37 | 0.732394 | 1.3183 | -0.0000 | +0.0000 |
| 38 | 0.739436 | 1.3310 | -0.0000 | -0.0000 |
| 39 | 0.746479 | 1.3437 | -0.0000 | +0.0000 |
| 40 | 0.753521 | 1.3563 | -0.0000 | -0.0000 |
| 41 | 0.760563 | 1.3690 | -0.0000 | +0.0000 |
| 42 | 0.767605 | 1.3817 | -0.0000 | -0.0000 |
| 43 | 0.774648 | 1.3944 | -0.0000 | +0.0000 |
| 44 | 0.781690 | 1.4070 | -0.0000 | -0.0000 |
| 45 | 0.788732 | 1.4197 | -0.0000 | +0.0000 |
| 46 | 0.795774 | 1.4324 | -0.0000 | +0.0000 |
| 47 | 0.802817 | 1.4451 | -0.0000 | -0.0000 |
| 48 | 0.809859 | 1.4577 | -0.0000 | +0.0000 |
| 49 | 0.816901 | 1.4704 | -0.0000 | -0.0000 |
| 50 | 0.823943 | 1.4831 | -0.0000 | +0.0000 |
| 51 | 0.830986 | 1.4958 | -0.0000 | +0.0000 |
| 52 | 0.838028 | 1.5085 | -0.0000 | -0.0000 |
| 53 | 0.845070 | 1.5211 | -0.0000 | +0.0000 |
| 54 | 0.852112 | 1.5338 | -0.0000 | -0.0000 |
| 55 | 0.859155 | 1.5465 | -0.0000 | +0.0000 |
| 56 | 0.866197 | 1.5592 | -0.0000 | +0.0000 |
| 57 | 0.873239 | 1.5718 | -0.0000 | -0.0000 |
| 58 | 0.880281 | 1.5845 | -0.0000 | +0.0000 |
| 59 | 0.887324 | 1.5972 | -0.0000 | +0.0000 |
| 60 | 0.894366 | 1.6099 | -0.0000 | -0.0000 |
| 61 | 0.901408 | 1.6225 | -0.0000 | +0.0000 |
| 62 | 0.908451 | 1.6352 | -0.0000 | +0.0000 |
| 63 | 0.915493 | 1.6479 | +0.0000 | - |


### Design failures met (DAC)

1. **Tree resistance near 0.9 V.** First cut with 1/2 um gates: 77 kohm at
   code 4 (both halves of each gate weak there: the body effect lifts the
   nfet's threshold at a 0.9 V source, and the pfet's overdrive is only 0.9 V
   minus its raised threshold); tau with 1.3 pF ~100 ns. Fix: 8/16 um gates,
   codes buffered by larger inverters: worst over all codes 11.4 kohm at tt,
   12.1 kohm at ss (code ~16, 1.05 V; 3.3 kohm of it is the ladder).
2. **Settling read against the run's own end value was optimistic.** The
   first settling figure (28 ns) took the final value from the last samples of
   a 65 ns run while the ladder itself was still recovering; the bench now
   takes the DC value at code 63 as the reference and runs to 110 ns (34 ns at
   tt). The last part of the approach is slow (1.6453 V at 60 ns, 1.6472 V at
   108 ns against 1.6479 V DC): the ladder and the trees' inner nodes
   recovering.
3. **One tree's step disturbs the other output.** Charging 1.3 pF by 0.8 V
   through the ladder sags every tap (tap 63 by 110 mV, tap 39 by 50 mV at the
   step); vref_o at code 39 moves by ~39 mV peak to peak and is back within
   0.5 LSB after 55 ns at tt and 70 ns at ss. The logic must wait >= 100 ns after a code
   change on either phase before it trusts either slicer.
4. **Settling measure vs kick.** The slicer's kick makes 8 mV spikes of ~50 ps
   at each clock edge on vref_e; a plain "last time outside 0.5 LSB" never
   settles. The bench reads vref_e as the slicer does: 15 ps before each
   rising clock edge starts.

## What was run and what was not

Run (schematic, this tree, `python3 benches/sim.py ... --corner C`):
- `benches/slicer_tb.sp` at tt, ss and ff with the final sizes (figures above);
  ~35 CPU-s at tt.
- `benches/slicer_offset.py --seeds 1-50` at tt and `--seeds 1-25 --corner ss`
  with the final sizes; earlier sizes as in the offset table. One mismatch
  sample a seed (`--seed N`).
- `benches/vref_dac_tb.sp` at tt, ss and ff; ~2 CPU-min at tt
  (64-code .dc, 8 operating points, 110 ns transient with a clocked slicer):
  over the ~1 CPU-minute aim.
- Outside the benches, once each (decks not kept): sizing sweeps of the slicer
  at ss (clk-to-q, 1 mV decisions, power; ~60 size sets), threshold searches
  for hysteresis and the lane-configuration offset, .ac input capacitance at
  tt, the DAC's output resistance over all codes at tt and ss.

Not run: noise (estimate only); DNL/INL with resistor mismatch (the ladder
units are equal, so nominal DNL is ~0; with mismatch on, res_high_po's body
mismatch on 5.73 x 2 um units is the figure to check); the slicer in the
lane deck; the ZQ comparator at 100 MHz on vmid in the bench (vmid's load in
vref_dac_tb is a slicer held unclocked); the DAC settle for 63 -> 0 (the
0 -> 63 step ends at a low-resistance code; code 0's 6.8 kohm at tt gives
a ~9 ns time constant with 1.3 pF, against ~3 ns at code 63, so a 63 -> 0
step should take roughly twice as long, still inside 100 ns by the
estimate; not simulated); hysteresis search over
common mode with the final sizes.

Review finding answered: R8 (each phase slicer has its own Vref tree so
training absorbs its own offset): `dac_eo_mismatch_lsb` ~0 shows the two
trees give the same tap at the same code, and the slicers' offsets are
independent (sigma 7.15 mV each, mismatch bench), so the per-phase codes can
differ by ~0.8 LSB (1 sigma of the difference: 7.15 x 1.41 / 12.7 mV); the
aperture (R8's 20 ps at ss) is not met (35.6 ps).
