# DQS receiver and delay line: design notes

Blocks `blocks/dqs_rx.sp` and `blocks/dqs_dly.sp`, benches
`benches/dqs_rx_tb.sp` and `benches/dqs_dly_tb.sp`. All figures here are
from the schematic (kit devices with junction areas, no wire loads yet),
run with `python3 benches/sim.py benches/NAME_tb.sp --corner C`.

## dqs_rx

Ports: `dqs_t dqs_c en dqs dqsb vdd vss`.

- nfet pair (6 um, L 0.15) on a 200 uA tail (5x mirror of a 40 uA
  res_high_po reference, switched by en), pfet diode loads.
- Two mirror-image converters (pfet mirror of one diode, nfet mirror of the
  other, 1:1) give x (high when dqs_t > dqs_c) and y (high when dqs_c >
  dqs_t) at CMOS levels; equal inverter pairs drive dqs and dqsb. dqs rising
  and dqsb rising come from mirror-image circuits, so the spacing the two
  slicers see follows the input crossings (rx_skew_ps).
- en low: the reference and tail are off (no current), x is held low by an
  nfet, y high by a pfet (each node also carries an always-off dummy of the
  other type, so x and y see equal junctions). An undriven pair (both legs
  at VDDQ) makes no edge: the amplifier has no bias at all.
- Input capacitance: 6.9 fF a leg at 1.35 V, en high (ac at 100 MHz, tt,
  scratch deck), against the pad's 200 fF.
- Load on dqs and dqsb: dqs_dly's input, one chain inverter (0.84/1.68 um,
  3.0 fF by ac at tt) with ~6 fF on its output in the receiver bench; the
  whole line (with 15 fF on each of its outputs) in the delay bench.

### dqs_rx figures (schematic, `benches/dqs_rx_tb.sp`, loaded by dqs_dly's input stage)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| rx_delay_ps (worse edge, full POD swing) | 176.4 | 219.2 | 137.7 | <= 250 |
| rx_dcd_ps (half high-low of dqs, full swing) | 3.44 | -0.82 | 3.00 | <= 5 |
| rx_dcd_150_ps (at 150 mV) | -2.08 | -6.68 | -4.47 | (information) |
| rx_skew_ps (dqs rise to dqsb rise minus T/2) | 0.017 | 0.027 | 0.012 | (what the slicers see) |
| rx_min_diff_mv (smallest clean, tried 200..12 mV) | 18 | 25 | <= 12 | <= 150 |
| rx_pass_150mv at cm 1.1 / 1.35 / 1.6 V | 1/1/1 | 1/1/1 | 1/1/1 | pass |
| rx_current_ua (full swing, 800 MHz) | 558 | 485 | 660 | <= 1000 |
| rx_off_current_ua (en low) | 0.005 | 0.032 | 0.007 | |
| rx_idle_edges (en low, both legs at VDDQ, 10 ns) | 0 | 0 | 0 | 0 |
| rx_idle_dqs_max_mv / rx_idle_dqsb_min_mv | 0.0002 / 1800 | 0.003 / 1710 | 0.00004 / 1890 | no glitch |
| rx_gated_edges (en low, strobe running) | 0 | 0 | 0 | 0 |

"Differential" here is |dqs_t - dqs_c| at the settled levels (each leg
swings half of it around the common mode): 150 mV means +-150 mV
differential. The 18 mV figure at tt is the smallest amplitude with every
edge, a duty of 45-55% and rail-to-rail dqs; it is not a sensitivity
claim (no mismatch sample was run).

Wake-up: with en rising 0.2 ns after a strobe edge, the next strobe edge
(1.1 ns after en) already has the steady delay (within 0.01 ps at tt, 0.07
ps at ss; a scratch deck, not kept). The first rising edge after a long
static preamble is slower than the steady one (rx_delay_loaded_first_ps in
the delay bench), because the off side's diode node has recovered fully.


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
| clock buffer | three inverters: 0.84 / 1.68, 3.5 / 7, 10 / 24 um | drives 200 fF with full swing; f sees one light, fixed gate |

delay(code) = insertion + (code >> 3) C + (code & 7) f, with 7 f < C and
C - 7 f at most 15 ps: every tap boundary steps forward.

Sizing, in the order it was done (delay bench runs on a few codes, tt, ss, ff):

| step | change | result |
|---|---|---|
| 1 | chain cell without the first lane's middle dummy; fine driver as a chain inverter; a two-stage buffer (1 / 2 then 6 / 12 um) | tt: C 60 ps, f 10.8 ps (7 f = 76 > C, backwards at every boundary); the last stage 98 ps slow, edge 69 ps at tt |
| 2 | fine driver 1.5 chain inverters, three-stage buffer (last 8 / 16 um) | tt: f 8.4, C - 7 f 1.1 to 1.7 ps, too thin; rise 69 ps at tt |
| 3 | fine driver 1.7, last buffer stage 10 / 24 um | ss: edges 62.6 / 58.9 ps, C - 7 f 4.2 to 5.3 ps; ff: 3.0 to 6.9 ps (20 ps time step, which reads such a step up to 4 ps high) |
| 4 (kept) | fine driver 1.8 | ff (10 ps time step): C - 7 f 2.3 to 4.0 ps on codes 7/8 and 63/64; the figures below |

Ratio p/n 2.4 in the last stage: with 2:1 the rising edge was the slower one
(69 against 53 ps at tt).

The code must change only while dqs_rx.en is low (R6): with the strobe static
every tap sits at the same level, so a tap change makes no edge. Let the code
inverters settle about 100 ps before en rises.

### dqs_dly figures (schematic, the delay bench, real loads)

DLY_TABLE

### dqs_dly into 200 fF (schematic, `benches/dqs_dly_tb.sp`)

The buffer is sized for 200 fF; the delay bench's real load is printed as
`load_ff`. This bench puts 200 fF on each output and runs codes 0 and 127.

TB_TABLE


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
   drop) would widen the range. Not fixed.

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

Run (schematic, this design session):
- `benches/dqs_rx_tb.sp` at tt, ss and ff (about 15 CPU-s a corner).
- `benches/dqs_dly_tb.sp` (all 128 codes, static code per run, strobe from
  dqs_rx at 800 MHz) at tt, ss and ff.
- Scratch decks (not kept): receiver variants above; en wake-up; time-step
  comparison (2, 5, 10, 20 ps) on codes 0, 1, 7, 8, 9.

Not run: mismatch samples (receiver offset, path mismatch between dqs_d
and dqs_db), supply noise, the real rx_deser and slicer loads (15 fF
capacitors stand for them), estimated wire loads, the R6 bench stepping the
code with the strobe running gated and ungated, layout. The receiver bench
loads dqs_rx with dqs_dly's input inverter only; the delay bench drives the
real line from the real receiver.

Review findings these figures answer: R4 (the ps-per-code table at each
corner for the delay-scale step: cell 67.5 ps tt, 87.2 ps ss), R6 (en low
with both legs at VDDQ and with the strobe running: zero edges, dqs within
0.003 mV of ground; the code path itself is untested while running), R7
(range 1074 ps tt, 861.8 ps ff, over 625 ps; insertion 476 ps tt), R8
(duty: receiver 3.4 ps, line 3.1 ps at tt, rise-to-rise).

