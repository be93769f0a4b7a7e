# DQS receiver and delay line: design notes

Blocks `blocks/dqs_rx.sp` and `blocks/dqs_dly.sp`, benches
`benches/dqs_rx_tb.sp` and `benches/dqs_dly_tb.sp`. All figures here are
from the schematic (kit devices with junction areas, no wire loads yet),
run with `python3 benches/sim.py benches/NAME_tb.sp --corner C`.

## dqs_rx

Ports: `dqs_t dqs_c en dqs dqsb vdd vss` (unchanged). 35 MOS and three
res_high_po. The receiver is drawn (`layout/dqs_rx.tcl`) and signed off alone
in `signoff/dqs_rx.toml`. Figures named "schematic" come from
`python3 benches/sim.py benches/NAME_tb.sp --corner C`; figures named
"extracted" come from `signoff run signoff/dqs_rx.toml` (Magic's extraction of
the drawn block, capacitance only).

You get four stages:

| stage | devices | what it does |
|---|---|---|
| input pair | XM1, XM2 (12 um, L 0.15) on a 260 uA tail XMt; loads XR1, XR2 (res_high_po, ~2.7 kohm) | gain ~3; the loads drop 0.35 V, a ratio to the reference resistor XRb, so the pair keeps Vds > Vdsat from 1.1 to 1.6 V common mode |
| folding pair | XM3, XM4 (3 um) on a 160 uA tail XMt2, pfet diode loads XP1, XP2 (4 um), keep-alives XMk1, XMk2 (0.42 / 1.5 um on the bias, about 2 uA) | the first stage's output sits at vdd - 0.35 V at every input common mode, so the diodes' drop no longer starves the input pair; the keep-alives hold the off diode on through a static preamble (below) |
| converters | XP3/XN3 and XP5/XN5: a pfet mirror of one diode and an nfet mirror (XP4/XN4, XP6/XN6) of the other | x high when dqs_t > dqs_c, y its mirror image, rail to rail |
| drivers | XPx1/XNx1 (5.1 / 1 um), XPx2/XNx2 (4 / 2 um) and the same on y | dqs from x, dqsb from y |

en low switches off the reference (XMbsw), pulls the mirror gate to vss
(XMnbo) so that no tail conducts, holds x low (XNg) and y high (XPg); x and y
each carry an always-off dummy of the other type. The resistors draw no
current once the tails are off.

The converters' two edges are not the same kind of transition: x rises
through one mirror and falls through two. The first inverter's width (5.1
um) and the nfet mirror XN3/XN5 (1.8 um against XN4's 2 um) balance them, and
that balance was set on the extracted block (below). It is a trim: 0.1 um
on XN3 moves the duty by about 15 ps, and the schematic alone, without the
drawn wiring, reads 2 to 5 ps lower in the same bench.

### dqs_rx figures (schematic, `benches/dqs_rx_tb.sp`)

The bench loads dqs and dqsb each with the slice's 10 fF wire and one
inverter of the delay line's input (0.84 / 1.68 um with 6 fF behind it).
Duty is half the high-low difference of dqs, ps.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| rx_delay_ps (worse edge, full POD swing) | 248.0 | 310.9 | 195.0 | <= 250 |
| rx_dcd_ps (full swing) | -3.09 | -7.57 | -5.30 | <= 5 |
| duty at 150 mV, 1.1 / 1.35 / 1.6 V common mode | -3.80 / -3.63 / -3.56 | -8.71 / -8.53 / -8.48 | -5.69 / -5.52 / -5.50 | <= 5 |
| rx_first_edge_ps (first rising edge after the preamble less a steady one, full swing) | 1.9 | 4.5 | 0.6 | (information) |
| rx_skew_ps (dqs rise to dqsb rise minus T/2) | 0.017 | 0.031 | 0.008 | (what the slicers see) |
| rx_min_diff_mv (smallest clean, tried 200 to 12 mV) | 18 | 25 | 12 | <= 150 |
| rx_pass_150mv at 1.1 / 1.35 / 1.6 V | 1/1/1 | 1/1/1 | 1/1/1 | pass |
| rx_current_ua (full swing, 800 MHz) | 823 | 706 | 978 | <= 1000 |
| rx_off_current_ua (en low) | 0.005 | 0.029 | 0.008 | |
| rx_idle_edges / rx_gated_edges | 0 / 0 | 0 / 0 | 0 / 0 | 0 |

At the crossed corners (`--corner ss_cold` etc., the same bench):

| figure | ss_cold | ff_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|
| 150 mV resolved at 1.1 / 1.35 / 1.6 V | 1/1/1 | 1/1/1 | 1/1/1 | 1/1/1 |
| duty at 150 mV, 1.35 V (information) | 25.1 | -16.4 | -8.4 | -6.8 |
| rx_delay_ps | 324.3 | 234.4 | 280.2 | 219.6 |
| rx_current_ua | 658 | 871 | 843 | 807 |
| rx_min_diff_mv | 35 | 12 | 25 | 12 |
| rx_first_edge_ps (information) | 2.3 | 2.2 | 3.3 | 0.9 |

The duty moves 41 ps between ss_cold and ff_hot: the trim above drifts with
temperature, as the first cut's did (21.2 ps at ss_cold).

### The input pair in saturation (schematic, `benches/dqs_rx_sat_tb.sp`)

Vds - Vdsat at the operating point, both legs at the common mode, mV:

| corner | XM1 at 1.1 / 1.35 / 1.6 V | tail XMt at 1.1 / 1.35 / 1.6 V |
|---|---|---|
| tt | 958 / 716 / 479 | 183 / 389 / 598 |
| ss | 850 / 610 / 375 | 159 / 364 / 573 |
| ff | 1068 / 817 / 574 | 212 / 428 / 642 |
| ss_cold | 998 / 756 / 520 | 159 / 364 / 574 |
| ff_hot | 808 / 569 / 336 | 213 / 419 / 623 |
| ss_rclow | 884 / 644 / 410 | 131 / 335 / 543 |
| ff_rchigh | 1044 / 792 / 547 | 233 / 449 / 662 |

### The drawn receiver

`layout/dqs_rx.tcl` (Magic, `make build/layout/dqs_rx.gds`) draws one
transistor finger, steps it, and mirrors the x half about x = 0 to make the y
half: every device of one half has its twin at the mirrored place, with the
same neighbours, straps and routes. The nfet row holds, from the axis
outwards, the input pair (XM1 left, XM2 right, four 3 um fingers each) with a
tied-off dummy finger beyond it, the load resistor, XM4 and XM3 with a dummy,
the keep-alive (XMk2 on the x half's diode node o2b, XMk1 its mirror image),
the converter nfets, the tails and the reference. The pfets sit in one row
above, each over the nfet it joins. Every net has one metal3 track, in a band
between the rows or, for nets with nfets only, under the nfet row; the two
halves' nets (o1 and o1b, x and y, xi and yi, n4 and n6, dqs and dqsb) share
one track, each on its own side, and the switching tracks have quiet tracks
(en, en_b, rb, two vdd shields) beside them. The resistors are the kit's
generator cells, 0.36 um wide: Magic names a 0.35 um body res_high_po_0p35,
which the models do not hold. Picture: `doc/dqs_rx_layout.png`
(`make layout-png`).

The input pair is mirrored, not interdigitated: with the pair ABBA across the
axis, o1 and o1b needed two tracks at different heights, and the extracted
wiring differed by 2.7 fF (17.9 against 20.6 fF), which moved the duty by
about 15 ps at every corner (extracted: -16.5, -31.7, -13.9 ps at tt, ss, ff).

### dqs_rx figures (extracted, `signoff run signoff/dqs_rx.toml`, bench rx)

The bench `benches/dqs_rx_chan.sp` feeds the receiver with the DRAM's
Thevenin source (40 ohm at tt, the corner's dram_ohm) through
`ch_long_single` on each leg into 200 fF pads and 40 ohm terminations to the
common mode, scaled so that the pin differential swings +-150 mV (one
calibration run), and loads dqs and dqsb as the block bench does.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| rx.duty_ps (worst of the three) | 2.79 | 1.72 | 4.08 | <= 5 (rx_duty) |
| duty at 1.1 / 1.35 / 1.6 V | 2.63 / 2.77 / 2.79 | -1.72 / -1.70 / -1.33 | -3.91 / -3.86 / -4.08 | |
| the same, schematic (`--schematic`) | -3.05 / -3.01 / -3.01 | -8.29 / -8.27 / -8.28 | -5.91 / -5.97 / -6.17 | |
| rx.delay_ps, pin crossing to dqs, extracted | 497.1 | 616.3 | 392.1 | (information) |
| the same, schematic | 276.1 | 347.8 | 212.3 | |
| rx.cpu_s | 18.1 | 17.4 | 18.6 | |
| before the keep-alive: rx.duty_ps | 2.25 | 3.38 | 3.94 | |
| before the keep-alive: duty at 1.1 / 1.35 / 1.6 V | 2.07 / 2.23 / 2.25 | -3.38 / -3.30 / -2.98 | -3.74 / -3.71 / -3.94 | |
| before the keep-alive: the same, schematic (`--schematic`) | -3.10 / -3.07 / -3.07 | -8.40 / -8.35 / -8.37 | -5.53 / -5.69 / -5.98 | |
| before the keep-alive: rx.delay_ps, extracted | 494.6 | 613.2 | 390.6 | |
| before the keep-alive: the same, schematic | 277.1 | 348.5 | 213.6 | |

Extracted wiring on the signal nets: o1 and o1b 17.2 fF each, o2 18.1 and
o2b 17.8 fF (16.0 and 15.5 before the keep-alive), x 9.8 and y 9.4 fF, xi
and yi 7.5 and 7.4 fF, n4 and n6 4.8 fF, dqs and dqsb 4.0 fF; the block is
2,783.5 um2 (2,593.8 before). The delay nearly doubles with it: the converters are current
starved (80 to 160 uA into about 25 fF at x). The whole configuration (DRC
in KLayout and Magic, extraction, LVS, rx at three corners and the layout
fault) took 52 and 70 CPU-s in two runs (33 and 45 s wall, two runs at once,
beside other workers' simulations), and 58 CPU-s with the keep-alive (36 s
wall, `-j 2`, beside the delay bench and other workers' simulations): the
budget is 250.

### The first edge after a static preamble

Before a read burst the strobe is static (dqs_t low), and then one folding
transistor (XM3 or XM4) carries no current. Without help its pfet diode (XP1
or XP2) floats to 0.11 V under vdd (1.69 V at tt on the schematic), and the
first rising edge must pull it down from there, while in steady toggling it
recovers only to about 1.14 V: the first edge came 31.8 ps behind a steady one at tt on the schematic,
85 ps on the extracted block. The delay table that the model reads times
that first edge, so the lane samples the steady bits early of the eye's
centre.

The keep-alives XMk1 and XMk2 (0.42 / 1.5 um, gates on the bias nb) each draw
about 2 uA from a diode node to vss, so the off diode stays on and sits near
its toggling level. Two benches print the figure, the first rising edge's
delay (input crossing to dqs at VDD/2) less the third one's, full POD swing
with 40 ohm into 200 fF on each leg:

- `benches/dqs_rx_tb.sp` (`rx_first_edge_ps`), the schematic, run with
  `python3 benches/sim.py benches/dqs_rx_tb.sp --corner C`;
- `benches/dqs_rx_first.sp` (`first_edge_ps`), bench `first` of
  `signoff/dqs_rx.toml`, run with `signoff sim signoff/dqs_rx.toml first
  --corner C` on the extracted block (`--schematic` for the schematic). It
  has no limit, and `signoff run` leaves it out (no row uses it).

The third edge is a steady one: the fifth read within 0.1 ps of it on the
extracted block at tt and ss (a scratch copy of the bench).

| first edge less a steady edge, ps | tt | ss | ff |
|---|---|---|---|
| schematic, before (dqs_rx_tb) | 31.8 | 35.6 | 27.0 |
| schematic, with the keep-alive (dqs_rx_tb) | 1.9 | 4.5 | 0.6 |
| extracted, before (first, the previous drawing built in a scratch copy) | 85.0 | 100.4 | 66.7 |
| extracted, with the keep-alive (first) | 11.0 | 23.7 | 5.0 |
| extracted steady delay, before / with (first, `steady_delay_ps`) | 452.6 / 455.4 | 562.7 / 566.6 | 359.0 / 360.6 |

In the slice, `signoff sim signoff/condax.toml delay --corner tt` (the
receiver extracted, the line's schematic; the before run on the previous
drawing in a scratch copy, both beside other workers' simulations):

| figure, delay bench at tt | before | with the keep-alive |
|---|---|---|
| insertion_ps (code 0, pad to slicer clock, the first edge) | 1,121 | 1,051 |
| dcd_first_ps_code0 (first odd clock's delay less the first even one's) | -94.12 | -17.65 |
| dcd_ps_code0 (steady) | -5.82 | -5.11 |
| range_ps / step_ps | 946.7 / 8.58 | 945.1 / 8.53 |
| cpu_s | 865 | 924 |

The model's tables (`make model-tables`) were made with the late first edge
and were not regenerated here.

The schematic with the keep-alive reads 2.3, 2.2, 3.3 and 0.9 ps at ss_cold,
ff_hot, ss_rclow and ff_rchigh. The extracted rest has two causes, read from
the extracted block's waveforms at tt: the off diode node recovers slowly into
its 18 fF of wiring (1.12 V after the preamble against 1.04 V at a steady
edge), and the nfet mirror's diode on the same side (n4 or n6), fed by the
off diode's copy, sits 63 mV lower after the preamble (0.68 against 0.74 V).
More keep-alive current buys little and costs the mirrors' copies of it:

| keep-alive | extracted first edge, tt / ss | rx_current_ua at ff (schematic) |
|---|---|---|
| none | 85.0 / 100.4 ps | 958 |
| 0.42 / 1.5 um, about 2 uA (kept) | 11.0 / 23.7 ps | 978 |
| 0.42 / 1.0 um | 8.9 / 19.7 ps | 984 |
| 0.42 / 0.75 um | 7.8 / 18.4 ps | 989 |

A trial on a scratch copy at about 10 uA drew 1,028 uA at ff: the L 0.15
mirrors XP3 to XP6 copy the keep-alive about five times over at their large
Vds. The L 1.0 and 0.75 um rows were drawn and extracted in scratch copies of
the project; the rx duty row was not run on them.

### Failures met in the repair

Schematic unless named extracted.

1. The input pair starved at a high common mode (C2). The first cut's pfet
   diode loads dropped about 1.2 V at ss_cold, so 150 mV at 1.6 V never
   toggled. Fix: res_high_po loads (0.35 V drop, a ratio to the reference
   resistor XRb) and a second, folding pair behind them; the pair keeps at
   least 336 mV of Vds over Vdsat and the tail 131 mV, 1.1 to 1.6 V, at the
   seven corners (`benches/dqs_rx_sat_tb.sp`).
2. A resistor-loaded limiter with cross-coupled pfets, then a NAND and an
   inverter a side: duty +60 ps at tt (150 mV). Cause: an nfet pair fed from
   a 1.36 V common mode cannot pull x below about 0.6 V, so x's fall reaches
   the gate's trip point late. Not kept.
3. A latch of cross-coupled pfets pulled down by x and y (both edges by the
   same kind of transition), with cross-coupled output inverters on dqs and
   dqsb: duty -8.9, -0.1 and -12.9 ps at tt, ss, ff (full swing), -23 ps at
   ss_cold, 277 ps at ss. With en low it drew 230 to 380 uA: the latch's two
   sides met through one shared en switch (one switch a side cured it). The
   latch's late edge waits for x's slow fall: it did not remove the cause of
   item 2. Not kept.
4. Cross-coupled inverters on dqs and dqsb behind the kept converter: with a
   2:1 first inverter the duty went from +26 to +9 ps at ss and -0.6 ps at
   ss_cold, but the delay rose to 311 ps at ss. Not kept.
5. Delay and current of the kept stages (schematic, full swing, ss / ff):
   first pair 300 uA and folding pair 200 uA gave 265 ps and 1,078 uA; 260
   and 200 uA with larger output inverters 268 ps and 1,037 uA; 260 and 160
   uA (kept) 291 ps and 951 uA. The converters' four mirror branches cost
   twice the folding tail. Delay missed (312 ps at ss with the final trim).
6. The first drawing ran every net's track across the block: o1 30 fF and x
   17.5 fF of wiring, 622 ps of extracted delay at tt. Fix: nets with nfets
   only under the nfet row, diffusions aligned at the track band, the two
   halves' nets sharing one track: o1 17.2 fF, x 9.8 fF, 495 ps at tt.
7. The input pair ABBA across the axis put o1 and o1b on two tracks: 2.7 fF
   apart in extraction, duty -16.5, -31.7, -13.9 ps extracted at tt, ss, ff.
   Fix: the pair mirrored (XM1 left, XM2 right), o1 and o1b on one track:
   both 17.2 fF.
8. LVS: a 0.35 um high-po body extracts as res_high_po_0p35, which the
   models lack. Fix: 0.36 um wide, l scaled to keep the resistance.
9. DRC: Magic's via1, via2 and via3 are drawn with their enclosure (0.26,
   0.28, 0.32 um), not as bare cuts; the kit's resistor cell is placed by its
   corner, and its rpm layer needs 0.4 um to other poly. Fixes in the script.
10. The extracted duty with the schematic's trim (first inverter 3.2 um,
    nfet mirror 2 um): 2.28, -9.04 and 1.05 ps at tt, ss, ff. Fix, a trim
    found on the extracted netlist in the channel bench: nfet mirror 1.8 um,
    first inverter 5.1 um; extracted 2.25, 3.38, 3.94 ps. The schematic then
    reads -3.1, -8.4, -6.0 ps in the same bench. 0.1 um on the mirror moves
    the duty by about 15 ps.
11. Wider converter mirrors (XP3 8 um, XN3 3.5 um) were 60 ps faster at ss
    but drew 1,057 uA at ff. Not kept.
12. Tool: ngspice 45 stopped with a segmentation fault on three trial
    netlists (the extracted receiver with edited widths and junction areas)
    at tt; the signoff runs of the drawn sizes did not.
13. A cross-coupled output latch (3.5 / 1.2 um) with a plain 2:1 first
    inverter and 1:1 mirrors, that is both output edges made by one flip
    (C1's fix), and the first tail at 220 uA to stay under 1 mA: schematic
    duty -1.1, 4.3 and -3.5 ps at tt, ss, ff (150 mV), -8.7 ps at ss_cold
    (25.2 without the latch), 969 uA at ff, 256 and 319 ps of delay at tt and
    ss. Drawn (dqs and dqsb then need a track each, 23 fF of wiring), the
    extracted duty was 4.7, 12.4 and -1.0 ps at tt, ss, ff. Not kept: the
    latch narrows the temperature drift but not the spread between tt, ss and
    ff once the wiring is on.
14. The first rising edge after a static preamble came 31.8, 35.6 and 27.0
    ps behind a steady one on the schematic at tt, ss, ff, and 85.0, 100.4
    and 66.7 ps extracted. Cause: the off folding diode floats to 0.1 V under
    vdd. Fix: a 2 uA keep-alive on each diode node (XMk1, XMk2); 1.9, 4.5 and
    0.6 ps on the schematic, 11.0, 23.7 and 5.0 ps extracted, 20 uA more at
    ff (978 uA). Above.


## dqs_dly

Ports: `dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss`
(unchanged). 386 MOS: two paths of 186 and seven code inverters (the first
lane's line had 514).

You get two matched paths of one design (dqs to dqs_d, dqsb to dqs_db) sharing
the code, so the even slicer (dqs_d rising) and the odd one (dqs_db rising)
keep the input's half-cycle spacing. Each path, from input to output:

| stage | devices | what it does |
|---|---|---|
| chain | 16 cells of two inverters (0.84 / 1.68 um), a dummy inverter after the last | coarse cell C; each cell output drives the next cell and its tap buffer |
| tap buffers | 16 minimum inverters | keep the tree's load off the chain, the same for every code |
| tap tree | 30 transmission gates (0.84 / 0.84 um): code3, code4, then an inverter on each of the four nodes, code5, code6 | every code passes the same stages |
| fine driver | one inverter (1.51 / 3.02 um) onto node f | its strength against the loads sets the unit |
| fine loads | code0, code1, code2 switch 1, 2 and 4 units: a transmission gate onto an nfet and a pfet gate (0.42, 0.84, 1.68 um wide, L 0.18) | fine unit f, complementary so both edges see the same load |
| clock buffer | three inverters: 0.84 / 1.68, 4.5 / 9, 10 / 30 um | drives 200 fF with full swing; f sees one light, fixed gate |

delay(code) = insertion + (code >> 3) C + (code & 7) f, with 7 f < C and
C - 7 f at most 15 ps: every tap boundary steps forward.

Sizing, in the order it was done (delay bench runs on a few codes, tt, ss, ff):

| step | change | result |
|---|---|---|
| 1 | chain cell without the first lane's middle dummy; fine driver as a chain inverter; a two-stage buffer (1 / 2 then 6 / 12 um) | tt: C 60 ps, f 10.8 ps (7 f = 76 > C, backwards at every boundary); the last stage 98 ps slow, edge 69 ps at tt |
| 2 | fine driver 1.5 chain inverters, three-stage buffer (last 8 / 16 um) | tt: f 8.4, C - 7 f 1.1 to 1.7 ps, too thin; rise 69 ps at tt |
| 3 | fine driver 1.7, last buffer stage 10 / 24 um | ss: edges 62.6 / 58.9 ps, C - 7 f 4.2 to 5.3 ps; ff: 3.0 to 6.9 ps (20 ps time step, which reads such a step up to 4 ps high) |
| 4 | fine driver 1.8 | ff (10 ps time step): C - 7 f 2.3 to 4.0 ps on codes 7/8 and 63/64; the whole sweeps at tt and ff below |
| 5 (kept) | last buffer stage 10 / 30 um, middle 4.5 / 9 um | into 200 fF at ss the 24 um stage rose in 85.3 ps (dqs_dly_tb); now 70.8 ps rise, 75.9 ps fall |

Ratio p/n 3 in the last stage: with 2:1 the rising edge was the slower one
(69 against 53 ps at tt), and with 2.4 it still was into 200 fF at ss.

The code must change only while dqs_rx.en is low (R6): with the strobe static
every tap sits at the same level, so a tap change makes no edge. Let the code
inverters settle about 100 ps before en rises.

### dqs_dly figures (schematic, the delay bench, real loads)

From `signoff sim signoff/condax.toml delay --corner C` (doc/notes/delay.md has
every figure and the delay at each tap). The tt and ff sweeps ran with the
buffer of step 4 (last stage 10 / 24 um); the ss sweep with the kept buffer
(step 5). The buffer sits after node f but its first stage now drives a
larger gate: at ss the change moved the smallest tap boundary from 4.64 to
3.72 ps. tt and ff were not rerun on the kept line (doc/notes/delay.md).

| figure | tt (24 um) | ss (kept) | ff (24 um) | budget |
|---|---|---|---|---|
| range, pad to slicer clock, ps | 949.4 | 1227 | 762.8 | at least 650 at ff, about 700 to 800 |
| largest step, ps | 8.86 | 11.37 | 7.44 | at most 15 at ss |
| backward steps | 0 | 0 | 0 | 0 at every corner |
| coarse cell C / fine unit f, ps | 59.66 / 7.79 | 77.06 / 10.13 | 47.93 / 6.23 | 7 f < C |
| C - 7 f at the tap boundaries, ps | 3.51 to 6.08 | 3.72 to 6.99 | 2.29 to 5.45 | 0 to 15 |
| slicer clock 20 to 80% edge, slowest, ps | 50.0 | 57.2 | 41.1 | at most 80 at ss |
| load behind the wire, fF | 119.6 | 125.4 | 115.0 | buffer sized for 200 |
| swing over vdd | 1.044 | 1.046 | 1.039 | full swing |
| duty added by the line (dqs_d against dqs_db rising), ps | -0.31 | -0.36 | -0.57 | at most 5 |
| duty added by receiver and line, ps | -0.29 | -0.36 | -0.62 | |
| line insertion (dqs to dqs_d, code 0), ps | 584.8 | 808.4 | 435.7 | |

### dqs_dly into 200 fF (schematic, `benches/dqs_dly_tb.sp`)

The buffer is sized for 200 fF; the delay bench's real load is printed as
`load_ff`. This bench puts 200 fF on each output and runs codes 0 and 127.

| figure | ss, code 0 | ss, code 127 | budget |
|---|---|---|---|
| 20 to 80% rise, ps | 70.8 | 70.7 | at most 80 |
| 20 to 80% fall, ps | 75.9 | 76.0 | at most 80 |
| swing, V (vdd 1.71) | 1.773 | 1.774 | full swing |
| duty added by the line (dqs_d against dqs_db rising), ps | -0.05 | -0.04 | at most 5 |

With the previous last stage (10 / 24 um, middle 3.5 / 7) the same bench gave
85.3 ps rise and 76.1 ps fall at ss: the 80 ps budget was missed on the rise.


### Re-framing with the repaired line (`benches/reframe_tb.sp`)

Run with `python3 benches/sim.py benches/reframe_tb.sp --corner C`, then
`python3 benches/reframe_check.py build/sim/reframe_tb/C/reframe.txt`, on the
kept line (step 5). The first lane's line slipped every gated burst at ss
(5 of 5), because dqs_d was narrow and short of full swing.

| figure | ss | tt | must be |
|---|---|---|---|
| gated_slips (of 5 re-framed bursts) | 0 | 0 | 0 |
| gated_runts | 0 | 0 | 0 |
| burst_alignment_changes (C1 to C3) | 0 | 0 | 0 |
| reframe_word_errors | 0 | 0 | 0 |
| ungated_slips (of 2 steps with the strobe running) | 1 | 0 | above 0: the R6 hazard shown |
| ungated_runts | 1 | 0R | |
| reframe_latency_code0 / 24 / 127, ps | 3276 / 3511 / 4514 | 2916 / 3097 / 3872 | |

At both corners the three C bursts give the frame-0 word 11100001, as at tt in
the first lane. At tt the two ungated steps made four runts and no slip: whether
a step slips depends on its phase against the strobe (R6), so the bench shows
the hazard here by its runts.

## Failures met, causes and fixes

1. Bench run time. The first sweep deck took 26 s a code (2 ps maximum time
   step, 4 ns a run, ~550 MOS): 128 codes would cost ~55 min. Cause: matrix
   load of every device at every time point. Fix: the time step is capped at
   20 ps (adaptive below), each run stops after dqs_d's first falling edge,
   and the added duty is computed from the first edges alone (tinb - tin,
   tfl - tin). Against 5 ps steps the 20 ps cap moved single code steps by
   less than 0.5 ps at tt (codes 0, 1, 7, 8, 9). Still missed: the full
   sweep cost 7.2 (tt), 8.5 (ss) and 11.9 (ff) CPU-minutes, on a machine
   shared with other runs, against the ~3 CPU-minute target. Ways left: time
   the 96 codes whose fine part is 1..6 on the rising edge alone (about a
   third shorter), or run four codes side by side in one transient (four
   line instances on one receiver) to share the fixed cost per run.
2. First fine unit too large. With 0.5 x 0.5 um capacitors and a minimum
   inverter driving f, one unit was 39 ps against a 85 ps cell: code 7 to 8
   would step backwards. Fix: the f driver is the chain's inverter, the unit
   0.42 x 0.175 um; then 8.4-9 ps a unit against a 67 ps cell.
3. Receiver duty. With 1:1 mirrors and a 1.2/1 first inverter, dqs was high
   80 ps longer than low (rx_dcd_ps 40): x falls late, because the pfet
   diode node of the side that turns off recovers slowly and its mirror
   (XP3) fights the pull-down. A 1.4:1 nfet mirror cured full swing (0.7 ps)
   but is a static offset: at 150 mV the duty was 47% (-33 ps). Fix: 1:1
   mirrors and the first inverter's trip point raised (pfet 3.2 um), which
   meets the slow edge earlier: within about +-5 ps at 0.07 to 0.9 V input
   at tt, ss and ff (variant bench, see the table below).
4. Common mode 1.6 V at 150 mV fails: the pair's drains sit ~0.8 V (pfet
   diode drop), so at a 1.6 V gate the input nfets leave saturation. POD
   reads centre at ~1.35 V, where it passes; wider load pfets (a smaller
   drop) would widen the range. Not fixed in the first cut; the repair's
   resistor loads fix it (the dqs_rx part above).

Items 5 to 10, the second cut of the line, are in doc/design-notes.md under this
block's heading.

Receiver variants (scratch decks, not kept; 40 ohm / 200 fF legs, 8 fF
load; dcd = half the high-low difference of dqs, ps):

| nfet mirror XN3/XN5 | first inverter pfet | corner | 0.9 V | 150 mV | 70 mV |
|---|---|---|---|---|---|
| 1:1 | 1.2 um | tt | 40.7 | 44.8 | 73.8 |
| 1.4:1 | 1.2 um | tt | 0.5 | -33 (full bench) | |
| 1:1 | 3.0 um | tt / ss / ff | 4.5 / 1.5 / 3.5 | -0.1 / -3.4 / -3.1 | 6.3 / 5.6 / -6.0 |
| 1:1 | 3.6 um | tt / ss / ff | -2.1 / -6.8 / -2.5 | -8.5 / -14.0 / -10.6 | -5.3 / -8.6 / -16.5 |
| 1:1 (kept) | 3.2 um | tt, bench | 3.4 | -2.1 | |

Load pfets 6 or 8 um instead of 4 (a smaller diode drop, for a higher common
mode) made the duty worse at 1.35 V (8.0 and 12.7 ps at 0.9 V) and were
not kept; with 4 um, 150 mV at a 1.6 V common mode passes at every corner.


## What was run and what was not

Run on the second cut of the line (schematic):
- The delay bench, all 128 codes, at tt, ss and ff (doc/notes/delay.md has the
  runs, their figures and their cost).
- `benches/dqs_dly_tb.sp` (200 fF on each output, codes 0 and 127) at ss.
- `benches/reframe_tb.sp` with `benches/reframe_check.py` at ss and tt.
- Scratch runs while sizing (a few codes each, not kept): the steps in the
  sizing table above, the solver settings in doc/notes/delay.md.

The repaired receiver (the dqs_rx part above): `benches/dqs_rx_tb.sp` at
the seven corners, `benches/dqs_rx_sat_tb.sp` at the seven corners, and
`signoff run signoff/dqs_rx.toml` (DRC, extraction, LVS, the channel bench at
tt, ss and ff, the layout fault). The delay bench and the lane were not run
again with it.

Not run: mismatch samples (receiver offset, the two paths' mismatch),
supply noise, the R6 bench stepping the code with the strobe running (the
re-frame bench's burst A does it at two steps), layout.

Review findings these figures answer: L3 (buffer, edges and full swing at
ss; C - 7 f at every corner), L5 and A1 (386 MOS in the line), A2 (the delay
bench by alter, its CPU seconds printed and missed), A6 (the load printed),
R7 (range over 625 ps at every corner).
