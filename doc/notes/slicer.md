# Slicer and Vref DAC

This page describes the two blocks that decide the DQ bits, `blocks/slicer.sp`
and `blocks/vref_dac.sp`, and gives every figure with the run that made it.
Their benches are `benches/slicer_tb.sp`, `benches/slicer_cal_tb.sp`,
`benches/slicer_offset.py` and `benches/vref_dac_tb.sp`; run any of them with
`python3 benches/sim.py benches/NAME.sp --corner tt`. Every figure here comes
from the schematic (ngspice, SKY130 kit devices with junction areas, no
extraction). What was not run is listed at the end.

## The slicer

The slicer is a StrongARM latch. When clk rises it decides whether inp is
above inn; q goes high for inp > inn, and q and qb hold until the next rising
edge. It has 35 MOS.

| part | devices | what it does |
|---|---|---|
| tail and input pair | XMT 12/0.15, XM1 and XM2 20/0.15 | integrate the input difference onto x1 and x2 |
| latch | XM3 to XM6, 3 um | regenerate on and op |
| reset | XMR1 and XMR2 (on, op) 2 um, XMR3 and XMR4 (x1, x2) 3 um | return every node to vdd in the low phase, so that no decision remembers the last |
| kick cancel | XMKP1 and XMKN1 9 um on clk, XMKP2 and XMKN2 11 um on a delayed clock | a copy of each input device whose channel vanishes as the pair's forms |
| clock delay | XDP1/XDN1, XDP2/XDN2 | two inverters that make the delayed clock for the late cancel halves |
| buffers | one slicer_buf a side | a skewed inverter (m) and a second inverter (y) after on and after op |
| output drivers | XQN and XQBN 2 um, XQP and XQBP 4 um | q falls one gate after mr rises; q rises when sb falls |
| keeper | four 0.42/0.3 um devices | holds q and qb through the reset phase |

You get q falling one gate after the reset side's m node rises, and q rising
two gates after the set side's m node rises. The first cut used a NAND SR
latch, where q fell only after both NANDs had switched; that cost 313 ps at
ss. The skewed first inverter of each buffer keeps the state of the output
stage off on and op (with on and op driving the latch directly the threshold
had 7.5 mV of hysteresis).

### Kick cancel and the calibration offset

When clk rises, the input pair's channels form and pull charge from both
inputs. At the pad (20 ohm in calibration) that kick is gone in about 20 ps;
at the DAC's output (1.3 pF behind several kohm) it stays for the whole
decision. Any kick left during the decision therefore reads as an offset
when the two sources differ. The cancel copies push the opposite charge. On
clk alone they push it before the pair pulls, and the pad read 7.2 mV high
against Vref code 4 at tt. On a delayed clock alone they push it after, and
the pad read 6.8 mV low (both with a 16 um pair and a 12 um tail). The block
splits each copy, 0.45 of it on clk and the rest on the delayed clock
(9 and 11 um for the 20 um pair), so that the two errors cancel.

### Figures

`benches/slicer_tb.sp`. The clock comes from the delay line's output buffer
as a real inverter pair (output n 11 / p 27 um, sized for 20 to 80% edges of
80 ps at ss into 200 fF; its copy into 200 fF prints `ckbuf_edge_200f_ps`),
loaded by the slicer, the deserialiser's 15 fF and 20 fF of wire. XA sees
both inputs from 40 ohm and 200 fF; XB's inn sits on 3 kohm and the DAC's
1.3 pF. q drives the deserialiser's input and 10 fF of route.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| slicer_clk_q_ps (10 mV, cm 1.35 V, worst edge) | 178.4 | 231.4 | 135.0 | at most 250 at ss: met |
| slicer_clk_q_rise_ps / _fall_ps | 178.4 / 158.8 | 231.4 / 209.0 | 135.0 / 118.9 | |
| slicer_clk_q_1mv_ps | 218.9 | 283.7 | 163.7 | reported |
| slicer_resolve_pass (cm 0.9, 1.35, 1.6 V, 5 mV) | 6 of 6 | 6 of 6 | 6 of 6 | 6 of 6 |
| slicer_aperture_ps (10 to 90%, data edge removed) | 34.5 | **39.7** | 30.1 | at most 20 at ss: **missed** |
| slicer_aperture_raw_ps | 45.5 | 49.6 | 42.2 | |
| slicer_clk_load_ff (charge over swing, rising edge from clk low) | 100.0 | 103.5 | 96.9 | within 160: met |
| slicer_clk_edge_ps (20 to 80% at the slicer's pin) | 36.4 | 44.9 | 29.3 | reported |
| ckbuf_edge_200f_ps (the buffer into 200 fF) | 65.0 | 76.2 | 55.0 | at most 80 at ss |
| slicer_kick_mv (XB's inn) | 8.95 | 7.40 | 11.92 | reported |
| slicer_kick_settle_ps (back within 1 mV) | 168 | 219 | 136 | under 312 (0.5 UI): met |
| slicer_power_uw (800 MHz, toggling data) | 492 | 480 | 506 | reported |

`benches/slicer_cal_tb.sp`. The calibration's input levels: the pad from
20 ohm (pull-down against the ODT) with 1.0 pF of pin, the even slicer on
vref_e of the real DAC through 10 ohm of route, the odd slicer on vref_o and
the opposite clock phase, both clocked through the buffer above. The pad
ramps by 0.4 mV a clock around the DAC's DC output at the code, up and then
down; the threshold is where the even slicer's decisions change, against
that DC output. A positive figure means the pad must sit that far above Vref
to read high.

| figure | tt | ss | ff |
|---|---|---|---|
| cal_offset_mv (code 4, 0.5 VDDQ) | +0.8 | +0.2 | +2.0 |
| cal_offset_code39_mv (code 39, the read's level) | +5.2 | +4.0 | +5.4 |

The same bench with the first cut's cancel (all on clk) read +7.2 mV at code
4 and tt, which matches the lane, where the pad 6 mV above code 4 read low.
The ramp's step is 0.4 mV, so each figure is known to about 0.2 mV. At code
39 the error is larger (4 to 5.4 mV); there the read's Vref training absorbs
it with each slicer's own offset. Moving about 1 um of the copy from clk to
the delayed clock would trade about 0.9 mV at code 4 for the same at code 39
(not run).

`benches/slicer_offset.py`, mismatch on, one sample a seed, threshold by a
9-step search over 40 mV after a 1 and after a 0 at 1.35 V, both inputs from
40 ohm and 200 fF, clock through 50 ohm with 50 ps edges:

| run | seeds | sigma mV | mean mV | largest mV | hysteresis max mV |
|---|---|---|---|---|---|
| tt | 1 to 25 | 6.07 | 0.95 | 13.05 | 0.00 |
| ss | 1 to 25 | 6.43 | 0.97 | 13.83 | 0.16 |
| ss, pair 16 um, tail 12 um | 1 to 25 | 7.17 | 1.11 | 15.39 | 0.16 |
| ss, pair 16 um, tail 24 um | 1 to 25 | 8.52 | 1.04 | 18.36 | 0.31 |
| first cut, tt | 1 to 50 | 7.15 | 0.75 | 14.61 | 0.00 |
| first cut, ss | 1 to 25 | 7.13 | 1.18 | 15.55 | 0.16 |

Noise was not simulated (ngspice's transient noise cannot be seeded and
.noise does not apply to a clocked latch). The estimate stands: the pair
integrates onto x1 and x2 (about 25 fF each) for about 30 ps; sqrt(kT/C) on
25 fF is 0.41 mV and the gain to that node is 1 to 2, so about 0.3 to 0.5 mV
rms at the input, inside the 1 mV budget. It is an estimate.

### Aperture at ss: not met

The aperture is the time over which the pair integrates before the latch
takes over. It starts as the tail turns on during the clock's rise (45 ps at
the pin at ss) and lasts until on and op have fallen by a pfet threshold,
after x1 and x2 (reset to vdd) have fallen by an nfet threshold. The shipped
sizes give 39.7 ps at ss. Three attempts are in `doc/design-notes.md`:

| attempt (slicer_tb, ss) | aperture ps | clk-to-q ps | why not kept |
|---|---|---|---|
| tail 24 um, pair 16 um | 35.2 | 224 | offset sigma 8.52 mV at ss (25 seeds) |
| no x-node reset | 106 | 202 | the threshold remembers the last decision; 5 of 6 resolved |
| tail on its own two-inverter clock (n 1 / p 2, then n 4 / p 8 um) | 12.5 | 339 | clk-to-q: the chain adds 108 ps |

The shipped sizes trade 4.5 ps of aperture for offset: a 20 um pair and a
12 um tail give 6.43 mV of sigma at ss. The third attempt shows where the
aperture goes: with a sharp edge on the tail alone the aperture falls to
12.5 ps at ss. A next cut would give the tail its own clock from a chain
sized for speed (the one tried was small and slow) and win the delay back
in the output stage; that was not done here.

### Methods

Aperture: a step of -20 to +20 mV on inp (40 ps edge) near the third clock
edge, inn offset by +16 and -16 mV; an 11-step search of the step time finds
where 10% and 90% of the sampling function lie. The data edge is removed as
a variance ((40 ps)^2/12) on a Gaussian sampling function (10 to 90% = 2.563
sigma).

Kickback: XB's inn from where the third clock edge starts (20%); the largest
excursion within 600 ps, and the last time it is more than 1 mV away.

Clock load: the charge into XA's clock pin from 150 ps before to 250 ps after
the third edge's 50% point, over the supply. The first cut's 121 fF was a
small-signal figure at clk low; the same charge method gives 128.6 fF for
the first cut at ss.

## The Vref DAC

One res_high_po ladder of 142 equal units (each two 5.73 x 2 um in parallel,
about 92 ohm at tt) between vss and vddq, with tap k at (67 + k)/142 VDDQ:
code 0 at 0.4718, code 4 at 0.5000, code 39 at 0.7465 and code 63 at
0.9155 VDDQ, 12.68 mV a step at 1.8 V. Two 64:1 trees (LSB at the leaves),
one for vref_e and one for vref_o, each with a 1.3 pF cap_mim_m3_1 on its
output; vmid from two equal 1 x 120 um res_high_po with a 1.8 pF cap. The
block has 296 MOS (it had 552).

Each switch in a tree passes a known range of codes, so it uses the device
that passes that range well:

| codes a switch passes | device | on resistance |
|---|---|---|
| 0 to 7 only (up to 0.94 V) | nfet 16 um | 1.4 kohm at 0.89 V, ss |
| 12 to 63 only (from 1.0 V) | pfet 16 um | 2.4 kohm at 1.05 V, ff; 0.3 kohm near 1.5 V |
| any of 8 to 11 | transmission gate, n 8 / p 16 um | at most 1.4 kohm, every corner |

That gives 126 single switches and 10 transmission gates in a tree (136 MOS).
The code bits drive the true gates directly and one inverter a bit makes the
complement (12 MOS a tree), so each code pin carries about 32 gates of the
leaf level.

### Figures

`benches/vref_dac_tb.sp`: outputs through 10 ohm of route into a slicer's inn
each, vmid into the ZQ slicer, code bits from about 500 ohm with 30 fF, the
even slicer clocked at 800 MHz during the step. The tt column ran with the
final slicer; the ss and ff columns ran with the slicer's 16 um pair and
24 um tail as the load (the DAC's DC figures do not depend on it; the
settling figures may move by a few ns).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| dac_dnl_lsb (worst of 63 steps) | 0.0009 | 0.0002 | 0.00001 | under 0.5: met |
| dac_inl_lsb | 0.0009 | 0.0009 | 0.00001 | reported |
| dac_lsb_mv | 12.68 | 12.04 | 13.31 | 12.7 at 1.8 V |
| dac_code4_ratio / dac_code39_ratio | 0.50000 / 0.74648 | 0.50001 / 0.74649 | 0.50000 / 0.74648 | 0.5003 / 0.7475 |
| dac_ladder_ua (all vddq current) | 159.3 | 129.3 | 198.1 | at most 200: met |
| dac_rout_kohm (worst of codes 0, 4, 8, 10, 12, 16, 39, 63) | 12.73 | 12.37 | 12.77 | reported |
| output resistance at code 4 (kohm) | 7.03 | 9.61 | 4.42 | low enough for cal_offset_mv |
| dac_settle_ns (0 to 63, to 0.5 LSB) | 34.2 | 43.0 | 25.5 | at most 100: met |
| dac_vref_o_settle_ns (other output, code 39) | 50.5 | 64.2 | 39.2 | reported |
| dac_vref_o_pp_mv | 57.7 | 53.8 | 62.9 | reported |
| dac_eo_mismatch_lsb | 6e-11 | 1e-10 | 1e-10 | reported |

The worst code is 12, the first on pfets alone (1.05 V at ff). With 1.3 pF
that is a 17 ns time constant, so a step that ends at code 12 needs about
80 ns to come within 0.5 LSB, inside 100 ns; the bench steps 0 to 63 only.

### Counting MOS

The counts are ngspice's own: the block with a slicer beside it, an
operating point, and `show m : vth` listing every MOS instance; 296 have the
DAC's prefix and 35 the slicer's.

## What was run and what was not

Run on this tree with `benches/sim.py`: slicer_tb and slicer_cal_tb at tt,
ss and ff with the final sizes; vref_dac_tb at tt with the final slicer and
at ss and ff with the 16 um pair; slicer_offset.py over seeds 1 to 25 at tt.
The ss offset rows ran slicer_offset.py from a copy of this tree holding the
same netlist (two sweeps side by side); the third aperture attempt ran
slicer_tb's clk-to-q and aperture parts at ss on a copy of the cells. Sizing runs outside the benches (decks not kept): switch on
resistance against voltage at each corner, the clock buffer's edge into
200 fF at ss, the cancel split and the tail width (slicer_cal_tb and
slicer_tb at one corner each, as the design notes say).

Not run: noise (estimate only); DNL with resistor mismatch; a 63 to 0 step
of the DAC; the ZQ comparator at 100 MHz on vmid; the slicer in the lane
deck; slicer_offset.py with the buffered clock.
