# tx_drv: design notes

The POD output driver of one DQ or DQS pin: a 40 ohm pull-down bank with a
6-bit trim, its pre-driver with a 4-bit slew code and a 4-bit duty code, and
the enables of the pad's two ODT gate groups. It sits in `condax_pad` with two
`odt_gate`, six `odt_leg` and `pad_esd` (`doc/notes/odt_leg.md`). Every
figure below is a schematic simulation (ngspice 45, kit devices with junction
areas, the wire loads of `condax_pad`). The driver's own benches are printed
by `python3 benches/sim.py benches/NAME.sp --corner tt|ss|ff --out DIR`; the
figures under each of them come from the runs of 2026-12-22 in the folders
it names (`build/seg30/NAME/C`, and for the clock bench `build/seg30b` at tt
and `build/seg30c` at ss and ff), with the bank of 30, 44 and 22 units
described below. The pads at the trained codes are printed by `signoff sim
signoff/condax.toml blocks --corner C`, and their section names its own run.
No mismatch run was made.

## The design

| part | what it does | MOS |
|---|---|---|
| input and request | two inverters, then a NAND gate: the request `r` is low for a driven 0 (not dq_i and oe) | 8 |
| duty cell | two weak inverters, `dn` and `rd`, with the duty code's four binary MOS loads split half on each | 20 |
| fixed copy and join | the same two inverters without loads (`rc`), and a NOR that rises with `rd` and falls with `rc` (`pa`) | 8 |
| stretch | two inverters of L 0.25 and a NOR: `pb` is low from the rise of `pa` to the fall of its delayed copy | 8 |
| slew code | true and inverted lines of the four slew bits | 16 |
| taper | three inverters from `pb` to the timers' common input `q2` | 6 |
| segment timers | three timers, each an inverter that charges the slew load through poly, then a restorer and two taper stages | 78 |
| segment buffers | two inverters a segment, to the gates `sg1`, `pdg`, `sg3`, each gate driver scaled with its segment's nfets (the bank table) | 12 |
| code drivers | each pd_code bit drives its branch's gate with the middle segment (a NOR of `m2` and the inverted bit) | 36 |
| pull-down bank | three base segments and six binary branches | 9 |
| pull-up enables | the bank sensed off, the request path sensed empty, an AOI gate for the four-leg group, an inverter and a NOR2 for the two-leg group | 24 |
| total | | 225 |

### Pull-down bank

Each branch runs pad, poly, nfet, vss: the poly at the pad keeps R flat over
the pad voltage, the nfet with its source at vss gets the full gate drive.
The 96 base units are three segments.

| branch | weight | nfets (W 0.49) | poly (um) | gate |
|---|---|---|---|---|
| first segment | 30 units | 90 copies | w 6.245, l 1.45 | `sg1`: on first, off last |
| middle segment | 44 units | 132 copies | w 9.164, l 1.45 | `pdg` |
| last segment | 22 units | 66 copies | w 4.58, l 1.45 | `sg3`: on last, off first |
| code bit k | 2^k units | 3 x 2^k copies | 2^k copies of w 0.35, l 3.31 | `gk`, with `pdg` while the bit is 1 |

G(code) = (96 + code) Gu, and every weight is exact copies of one unit. The
code is on the gate, never in series: a series switch would double the nfet's
share of R and with it the corner spread. The code branches switch with the
middle segment, so the middle step holds the pad's mid-swing crossing.

The segments' sizes are set by the rise on the long channel, where the
package's bond wire sits at the pad and each step of the staircase
overshoots. The first segment is 30 units: alone it holds the rising pad below
80% of its swing behind that package at ss, so the pad passes 80% only on the
last step (the first segment's turn-off) and the slew code times the rise on
both channels. A smaller first segment lets the pad overshoot past 80% on the
middle segment's step, and the rise's 20 to 80% time is then that step's own
fast edge, whatever the code. The last segment is 22 units: it turns off
first, and its step alone keeps the rising pad below 20%. The middle segment
with the code branches holds 20% of the rise and 50% of the fall.

Each segment gate has two inverters. The gate drivers carry 0.0655 um of nfet
and twice that of pfet for each of their segment's nfets, so that every
segment's nfets see the same drive; the middle segment's first inverter also
drives the six code drivers.

| segment | first inverter, wn and wp (um) | gate driver, wn and wp (um) | load |
|---|---|---|---|
| first (`sg1`) | 1.83, 3.67 | 5.89, 11.78 | 90 nfets |
| middle (`pdg`) | 10.3, 20.5 | 8.64, 17.28 | 132 nfets and the code drivers' inputs |
| last (`sg3`) | 1.83, 3.67 | 4.32, 8.64 | 66 nfets |

### Slew: three timed segments

`q2`, the request after the stretch and the taper, feeds three timers. Each
timer is an inverter (pfet 5 um, nfet 2.5 um) that charges a node `y` through
poly, `y` carries the slew load, and a minimum restorer with two taper stages
(3 a stage) squares the edge before the segment's buffers.

| timer | slow edge | poly | fast edge |
|---|---|---|---|
| first (`sg1`) | its turn-off | 5.7 kohm (l 4.8) | turn-on, at once |
| middle (`pdg` and the code) | both | 3.0 kohm each way (l 2) | |
| last (`sg3`) | its turn-on | 4.9 kohm (l 4) | turn-off, at once |

The slew load is four binary MOS capacitor pairs (an nfet and a pfet of L 0.5,
so that the load holds over the whole swing), each through a transmission
gate that is on while its slew bit is 0: a higher code removes load and is
faster. The weight-8 gate is four times minimum; at three, code 8 was no
faster than code 7. With MOS gate capacitance the timer's RC moves with the
poly alone, about 1.3 times from ff to ss; with the kit's MIM it moved 1.6 to
1.8 times, since the MIM's corner follows the poly's.
The first and last timers' slow nodes have a minimum keeper gated by their
restorer's output, so a node that has crossed is held; both carry a dummy
load on their output equal to the middle buffer, so that the three timers
match.

On the pad's fall the segments come on in the order first, middle, last, and
on its rise they go off in the order last, middle, first. The staircase sets
the edge rate; the middle segment's symmetric timer sets the crossing on both
edges. Over the 16 slew codes the pad's duty moves by 12 ps at tt and 8 ps at
ff, but by 55 ps at ss, where the rise is slower than the fall at every code
(the edge bench below). Every gate is driven rail to rail by its own buffer,
so each edge starts from the same level whatever the pattern before it.

### Duty

The request `r` goes to two cells side by side. The duty cell is two weak
inverters (0.42 and 0.84 um) with the duty code's loads (binary nfet
capacitors of 0.42 to 3.36 um by 0.25 um) split half on `dn` and half on `rd`,
so that each node settles within a UI; the two large loads' code inverters
are wider, since every edge draws the loads' channel charge through them.
The fixed copy is the same pair without loads (`rc`). The NOR `pa` rises with
the later of `rd` and `rc` (the duty cell's, on the request's start) and falls
with the earlier (the copy's, on its end), so the code shortens the request by
the code's part of its delay, on the pad's fall only. The stretch gives that
back near the middle code (at slew code 8 the zero lies between codes 7 and
11, the duty bench below): `pb` is low from the rise of `pa` to the fall
of `pa` two L 0.25 inverters later. A higher code lengthens the pad's high
time. Both cells pass whole pulses: a pulse is shortened only by the code's
part of the delay.

### Pull-up enables and break-before-make

`pu_b4` (four legs) is low for a driven 1 with the pull-down path empty, or
for ODT: one AOI31 gate. Empty means `sg1`, the last segment off, below about
0.6 V, nothing stretched (`pb` high) and nothing requested (`r` high): a low
bit of one UI is still inside the request path when dq_i rises again. `pu_b2`
(two legs) follows `pu_b4` and is also low for odt2_en (the 120 ohm level
reading).

The pull-up turns off at dq_i's fall, through three gates and `odt_gate`,
while the bank's first segment comes on 0.6 to 1.2 ns after dq_i (the edge
and duty benches below), so break before make holds by timing: between the
legs' base gates and `sg1` there are at least 171 ps on either edge at every
corner (below). The request does not wait on
`pu_b4`: with that wait, a fall after a long high (pull-up on) came later than
a fall after a lone 1 (pull-up never on), about 7.5 ps of the request's duty
that the clock pattern saw and the 4-UI runs did not. odt_en turns the legs
on for the calibration state, in which the pull-down works against them.

Because the path takes about a nanosecond, the legs' pull-up engages only on
runs of two ones or more; a lone 1's rising edge is made by the far end's
termination.

## Figures

### Pull-down in the calibration state (benches/tx_drv_tb.sp)

The pad assembly with oe high, dq_i low and odt_en high: the pull-down against
its own six legs (odt_code 32), nothing else on the pad. R = V(pad) over the
legs' current (the `vddq_odt` rail). `pd_code` is swept by `.dc` over 64 codes
(runs `build/seg30/tx_drv_tb/C`, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| pd_ohm_code0 | 52.52 | 64.36 | 43.34 |
| pd_ohm_mid (code 32) | 39.41 | 48.01 | 32.70 |
| pd_ohm_code63 | 31.76 | 38.55 | 26.45 |
| pd_trim_max_step_pct | 1.355 | 1.695 | 1.094 |
| pd_trim_monotonic | 1 | 1 | 1 |
| pd_code_for_40 | 30 | 57 | 8 |
| pd_trim_step_at_40_pct | 0.798 | 0.666 | 0.953 |
| pd_cal_pad_ratio_at_40 | 0.4994 | 0.4571 | 0.5434 |
| two_leg_vol_ratio | 0.2398 | 0.2442 | 0.2383 |

The two-leg level is at pd_code 32 (odt2_en high, odt_en low), against 0.25
VDDQ.

### Slew against code (benches/tx_drv_edge_tb.sp)

Pattern 00001111 at 1.6 Gb/s from a bench inverter into the pad assembly, a 1 ns
40 ohm line and the DRAM's Rtt (`dram_ohm`: 40, 44, 36 ohm at tt, ss, ff) with
200 fF at the far end. Slew is 20 to 80% of the pad's own swing, in V/ns. Duty
code 8; pd_code and odt_code are the codes the blocks bench trains (29 and 32
at tt, 54 and 52 at ss, 8 and 14 at ff). Static codes come through 1 kohm
(runs `build/seg30/tx_drv_edge_tb/C`, schematic). The run at ff printed every
figure, but `benches/sim.py` marks it failed: ngspice's log holds "Warning:
Dynamic gmin stepping failed" eight times, each followed by "True gmin
stepping completed".

| slew code | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| 0 | 3.25 | 3.15 | 2.22 | 2.70 | 4.40 | 4.06 |
| 1 | 3.45 | 3.33 | 2.36 | 2.85 | 4.62 | 4.28 |
| 2 | 3.56 | 3.42 | 2.43 | 2.92 | 4.77 | 4.43 |
| 3 | 3.77 | 3.65 | 2.59 | 3.09 | 5.04 | 4.73 |
| 4 | 3.89 | 3.77 | 2.68 | 3.20 | 5.27 | 4.89 |
| 5 | 4.16 | 4.04 | 2.88 | 3.43 | 5.59 | 5.27 |
| 6 | 4.33 | 4.21 | 2.99 | 3.56 | 5.77 | 5.53 |
| 7 | 4.65 | 4.54 | 3.23 | 3.93 | 6.20 | 5.98 |
| 8 | 4.81 | 4.78 | 3.34 | 4.30 | 6.41 | 6.31 |
| 9 | 5.22 | 5.27 | 3.64 | 4.93 | 6.94 | 6.94 |
| 10 | 5.44 | 5.60 | 3.80 | 5.16 | 7.31 | 7.38 |
| 11 | 5.94 | 6.53 | 4.17 | 5.74 | 7.98 | 8.32 |
| 12 | 6.19 | 7.21 | 4.38 | 6.07 | 8.38 | 9.06 |
| 13 | 6.86 | 8.97 | 4.84 | 6.75 | 9.22 | 11.30 |
| 14 | 7.19 | 9.75 | 5.08 | 7.03 | 9.77 | 12.72 |
| 15 | 8.04 | 11.83 | 5.66 | 7.93 | 11.06 | 15.53 |

| figure | tt | ss | ff |
|---|---|---|---|
| slew_min_vns | 3.154 | 2.222 | 4.056 |
| slew_max_vns | 11.83 | 7.932 | 15.53 |
| slew_max_step_pct | 24.32 | 14.74 | 24.72 |
| slew_monotonic | 1 | 1 | 1 |
| bbm_gate_gap_min_ps | 267.4 | 378.7 | 203.9 |
| latency at slew 8, fall and rise, ps | 1004, 1007 | 1302, 1327 | 783, 771 |
| pad DCD over the 16 codes (dcd_ps_sN), ps | -13.2 to -1.7 | -51.3 to +4.0 | -0.1 to +7.8 |

Codes with both edges inside 3.5 to 5.5 V/ns on this bench: 3 to 9 at tt, 9
and 10 at ss, 0 to 4 at ff. At ss the rise is the slower edge at every code
(2.22 against 2.70 V/ns at code 0, 5.66 against 7.93 at code 15): it reaches
3.5 V/ns only at code 9, and the fall passes 5.5 V/ns at code 11. At tt and ff
the fall is the slower edge up to code 8 at tt and code 9 at ff, and the faster
one above. Every code is faster than the one below on both edges at every
corner (slew_monotonic 1). The steps above
10% are on the fall at codes 9, 11, 12, 13 and 15 at tt, 7, 9, 11, 13 and 15
at ss, 11, 13, 14 and 15 at ff, and on the rise at codes 13 and 15 at every
corner. The largest are at the fast end at tt and ff (the fall's steps to
codes 13 and 15, 24.3 and 21.3% at tt, 24.7 and 22.1% at ff), where little
load is left; at ss it is the fall's step from code 8 to code 9 (14.7%).
`make slew-check` runs this bench at tt.

### Duty against code (benches/tx_drv_duty_tb.sp)

The same bench at slew code 8, duty codes 0 to 15 (runs
`build/seg30/tx_drv_duty_tb/C`, schematic). DCD is half the pad's high time
minus its low time at 50%; the bench's dq_i brings -7 to -12 ps of its own
(`dq_i_dcd_ps`: about -11 ps at tt and ff, -7 ps at ss). The run at ff printed
every figure, but `benches/sim.py` marks it failed: ngspice's log holds
"Warning: Dynamic gmin stepping failed" 16 times, each followed by "True gmin
stepping completed".

| duty code | tt DCD ps | ss DCD ps | ff DCD ps |
|---|---|---|---|
| 0 | -76.8 | -117.1 | -48.4 |
| 1 | -68.6 | -106.2 | -41.7 |
| 2 | -61.5 | -96.5 | -36.5 |
| 3 | -53.3 | -85.1 | -29.7 |
| 4 | -45.6 | -75.1 | -24.2 |
| 5 | -37.1 | -63.9 | -17.7 |
| 6 | -30.2 | -54.3 | -12.3 |
| 7 | -21.9 | -43.2 | -5.9 |
| 8 | -13.2 | -30.6 | 0.6 |
| 9 | -4.7 | -19.4 | 7.2 |
| 10 | 2.5 | -9.8 | 12.5 |
| 11 | 10.7 | 1.1 | 18.9 |
| 12 | 17.8 | 11.0 | 24.5 |
| 13 | 26.1 | 22.2 | 31.1 |
| 14 | 33.3 | 32.0 | 36.5 |
| 15 | 41.3 | 42.9 | 42.7 |

| figure | tt | ss | ff |
|---|---|---|---|
| duty_dcd_at_code8_ps | -13.25 | -30.61 | 0.58 |
| duty_range_lo_ps | -63.6 | -86.5 | -49.0 |
| duty_range_hi_ps | 54.5 | 73.5 | 42.1 |
| duty_max_step_ps | 8.68 | 12.62 | 6.78 |
| duty_monotonic | 1 | 1 | 1 |
| bbm_gate_gap_min_ps | 225.1 | 321.9 | 171.3 |

At slew code 8 the zero lies between codes 9 and 10 at tt, 10 and 11 at ss,
and 7 and 8 at ff. The range figures are taken from code 8.

### The clock pattern (benches/tx_drv_clock_tb.sp)

The same bench with 0000 1111 and then 1010 for 12 UI, at slew codes 0, 4, 8,
12, 15 and duty codes 0, 8, 15 (runs `build/seg30b/tx_drv_clock_tb/tt`,
`build/seg30c/tx_drv_clock_tb/ss` and `build/seg30c/tx_drv_clock_tb/ff`,
schematic). The bench runs with ngspice's gear integration: with the
trapezoidal rule it stopped at tt (slew 12, duty 8) with "Timestep too small"
at 7.17 ns. The run at ff printed every figure, but `benches/sim.py` marks it
failed: ngspice's log holds "Warning: Dynamic gmin stepping failed" nine
times, each followed by "True gmin stepping completed". Distortion on the
4-UI runs and on four clock periods, both at the mid level of the 4-UI runs'
settled levels; each segment gate's shortfall is the closest it came to the
rail it is due to leave over the UI before each of its clock transitions
(negative: it passed the rail). The bench holds the difference to 20 ps
either way and the shortfall to 5% of vdd.

| corner | clock minus 4-UI, ps, over the 15 code pairs | the same at slew 4 to 15 | the same at duty 8 | worst gate shortfall, mV |
|---|---|---|---|---|
| tt | -12.6 to +6.2 (slew 0, duty 0 and 15) | -5.2 to +6.0 | 0.0 to +3.5 | -31 (every gate completes) |
| ss | -16.1 to +35.1 (slew 0, duty 0 and 15) | -6.1 to +19.8 | +6.4 to +10.3 | 1701: `sg1` at slew 0, duty 0 |
| ff | -29.4 to -2.1 (slew 4, duty 15 and 0) | -29.4 to -2.1 | -20.8 to -3.4 | -26 (every gate completes) |

At ff the clock's high is shorter than the 4-UI runs' at every code pair, and
most at duty 8 and 15 with slew 0 to 8: -26.4 ps at slew 0 duty 15, -20.8 and
-29.4 ps at slew 4 duty 8 and 15, -19.8 and -19.6 ps at slew 8 duty 8 and 15.
At slew 12 and 15 it is within 9.5 ps, and at duty 0 within 8.1 ps. At tt the
clock and the 4-UI runs agree within 6.0 ps at slew 4 and above, and at ss
within 10.3 ps at duty 8.

At ss with slew 0 and duty 0 the first segment's gate does not turn off
within a lone 1: the first timer's turn-off is at its slowest, and the duty
code has cut the pad's high time the most (the 4-UI runs' distortion there is
-137.7 ps, the clock's -153.9 ps). The bench samples no pair between slew 0
and slew 4 or between duty 0 and duty 8. Every other sampled pair completes
(`sg3` at ss slew 0, duty 15 stops 55 mV short of its rail, inside 5%).

### The pads at the trained codes (blocks bench)

The three pads, each driven from its own copy of the serialiser's output mux,
idle 1, then 0000 1111 0000 and 1010 for 24 UI, into the short and the long
channel and the DRAM model's Rtt, each channel at the codes the logic trains
on it on the model (schematic; CI dbc960c's blocks bench). The settled
levels are the two 4-UI runs before the clock; the clock is measured over its
last 12 UI.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| slew and duty codes trained, long channel | 4, 8 | 6, 10 | 2, 15 | |
| slew and duty codes trained, short channel | 6, 8 | 8, 10 | 4, 8 | |
| pad slew, short channel, V/ns | 4.28 to 4.34 | 3.57 to 4.30 | 4.78 to 4.95 | 3.5 to 5.5 |
| pad slew, long channel, V/ns | 4.21 to 4.55 | 3.76 to 3.90 | 4.78 to 5.20 | 3.5 to 5.5 |
| clock pattern distortion, worst pin and channel, ps | 17.49 | 14.67 | 4.84 | at most 25 |
| 4-UI and clock distortion, worst, ps | 17.49 | 14.67 | 12.15 | at most 25 |
| pull-down, ODT, ohm (long channel's codes) | 40.35, 40.13 | 40.96, 40.76 | 40.04, 39.49 | 36 to 44 |
| two-leg level, VDDQ | 0.2442 | 0.2425 | 0.2470 | 0.21 to 0.29 |
| pin capacitance off, read, pF | 0.814, 0.627 | 0.930, 0.677 | 0.723, 0.576 | at most 1.0 |
| timing window, UI (model, long channel) | 0.409 | 0.377 | 0.431 | at least 0.3 |

At ss the short channel's rise is the slowest edge (3.57 V/ns at slew 8)
and at ff the long channel's rise the fastest (5.20 V/ns at slew 2): the
logic's slew aim assumes VDDQ = 1.8 V, so it aims 5% slow at ss and 5% fast
at ff.

### The lane

`signoff sim signoff/condax.toml lane --corner C` (CI dbc960c, schematic)
ran all four PRBS7 runs error-free at tt, ss and ff, at the codes trained on
the long channel:

| run | tt setup, hold ps | ss setup, hold ps | ff setup, hold ps |
|---|---|---|---|
| short write, 0 / 128 errors | 269.3, 282.6 | 239.8, 279.4 | 264.6, 284.7 |
| long write, 0 / 128 errors | 178.4, 219.8 | 167.9, 194.0 | 101.9, 195.9 |
| short read, long read | 0 / 128 each | 0 / 128 each | 0 / 128 each |

The setup and hold figures are the margins at the DRAM's sampler. The long
read's eye is 304.9 mV by 0.628 UI at tt, 280.9 mV by 0.659 UI at ss and
325.6 mV by 0.666 UI at ff.

### Power and break-before-make in PRBS (benches/tx_drv_prbs_tb.sp)

24 PRBS7 bits at 1.6 Gb/s, slew 8, duty 8, pd_code 30; power of the driver's
vdd and vddq pins with the two group gates, termination current excluded
(runs `build/seg30/tx_drv_prbs_tb/C`, schematic). The bench runs with
ngspice's gear integration: with the trapezoidal rule it stopped at ff with
"timestep too small".

| figure | tt | ss | ff |
|---|---|---|---|
| tx_drv_power_mw | 1.450 | 1.237 | 1.763 |
| tx_drv_power_mw_at_density_0p5 | 1.657 | 1.414 | 2.015 |
| tx_drv_energy_pj_per_bit | 0.906 | 0.773 | 1.102 |
| bbm_gate_overlap_ps | 0 | 0 | 0 |
| bbm_current_overlap_ps | 235.1 | 67.7 | 416.6 |
| pullup_current_peak_ma | 2.89 | 2.23 | 3.73 |

The current figure counts the legs' displacement current on every edge, so it
is an upper bound; the gate figure is the conduction criterion, and no gate
overlap is seen at any corner.

## Review findings answered

| finding | answered by | state |
|---|---|---|
| L1, A3 (pin capacitance) | the blocks bench: every leg and the driver off 0.814, 0.930, 0.723 pF (tt, ss, ff); read state 0.627, 0.677, 0.576 pF | met (at most 1.0); aim 0.6 missed |
| L2 (pull-down trim) | `tx_drv_tb`: 64 codes in the calibration state, monotonic, largest step 1.35, 1.69, 1.09% of 40 ohm; 40 ohm at code 30, 57, 8 | met |
| A4 (leg trim) | `odt_leg_tb` (`doc/notes/odt_leg.md`) | met |
| A5 (slew span) | `tx_drv_edge_tb`: slew against 16 codes at tt, ss and ff | a code in the band at every corner; steps not met |
| R3 (duty) | `tx_drv_duty_tb` at tt, ss and ff; the blocks bench at the trained codes | a zero inside the range at every corner; ss step (12.6 ps) not met |
| second review, case 5 | `tx_drv_tb`: two-leg level 0.240, 0.244, 0.238 VDDQ at pd_code 32 | near 0.25 |

## What is not met

- Slew steps at most 10%: 24.3% at tt, 14.7% at ss and 24.7% at ff (the edge
  bench). At tt and ff the largest steps are the fall's at the fast end of the
  code, where the switched loads are small against what stays on the timed
  node; at ss it is the fall's step from code 8 to 9. A code inside 3.5 to
  5.5 V/ns on both edges exists at every corner (3 to 9 at tt, 9 and 10 at ss,
  0 to 4 at ff).
- Duty step at most 10 ps at ss: 12.6 ps. The step is a gate delay into a MOS
  load, and it spreads about 1.9 to 1 from ff to ss; the range is met at
  every corner (at least 42 ps either side of code 8).
- The first segment's gate at ss does not complete its swing within a lone 1
  at slew 0 with duty 0 (the clock pattern table); the bench samples no pair
  between slew 0 and 4 or between duty 0 and 8. The codes the calibration
  trains at ss are in the table of the pads at the trained codes.
- Clock pattern against the 4-UI runs at most 20 ps either way (the clock
  bench): +35.1 ps at ss slew 0 duty 15, and at ff -26.4 ps at slew 0 duty
  15, -20.8 and -29.4 ps at slew 4 duty 8 and 15.
- The lane's MOS budgets (`signoff/pending`, budget-lane-mos): tx_drv holds 225
  MOS and a pad 323 (two ODT gate groups 56, the six legs 42).

## Integration

- `pu_b2` and `pu_b4` drive the inputs of the two `odt_gate` groups (about 10
  fF each with wire), not the legs' gates.
- The lane's idle copy of the driver (`benches/corner/lane.py`) keeps the
  input buffers, the segment buffers, the code drivers, the bank and the
  pull-up enables, and holds `m1`, `m2`, `m3` and `em` at their idle levels.
