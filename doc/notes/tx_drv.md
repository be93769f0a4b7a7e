# tx_drv: design notes

The POD output driver of one DQ or DQS pin: a 40 ohm pull-down bank with a
6-bit trim, its pre-driver with a 4-bit slew code and a 4-bit duty code, and
the enables of the pad's two ODT gate groups. It sits in `condax_pad` with two
`odt_gate`, six `odt_leg` and `pad_esd` (`doc/notes/odt_leg.md`). Every
figure below is a schematic simulation (ngspice 45, kit devices with junction
areas, the wire loads of `condax_pad`). The block benches are printed by
`python3 benches/sim.py benches/NAME.sp --corner tt|ss|ff`, the pads at the
trained codes by `signoff sim signoff/condax.toml blocks --corner C`, both in
the commit that brought in the segmented pre-driver (runs `seg/NAME_C`).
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
| segment buffers | two inverters a segment, to the gates `sg1`, `pdg`, `sg3` | 12 |
| code drivers | each pd_code bit drives its branch's gate with the middle segment (a NOR of `m2` and the inverted bit) | 36 |
| pull-down bank | three base segments and six binary branches | 9 |
| pull-up enables | the bank sensed off, the request path sensed empty, an AOI gate for the four-leg group, an inverter and a NOR2 for the two-leg group | 24 |
| total | | 225 |

### Pull-down bank

Each branch runs pad, poly, nfet, vss: the poly at the pad keeps R flat over
the pad voltage, the nfet with its source at vss gets the full gate drive.
The 96 base units are three segments.

| branch | weight | nfets (W 0.49) | poly (w 0.35 a unit) | gate |
|---|---|---|---|---|
| first segment | 22 units | 66 copies | w 4.58, l 1.45 | `sg1`: on first, off last |
| middle segment | 52 units | 156 copies | w 10.83, l 1.45 | `pdg` |
| last segment | 22 units | 66 copies | w 4.58, l 1.45 | `sg3`: on last, off first |
| code bit k | 2^k units | 3 x 2^k copies | 2^k copies of one segment, l 3.31 | `gk`, with `pdg` while the bit is 1 |

G(code) = (96 + code) Gu, and every weight is exact copies of one unit. The
code is on the gate, never in series: a series switch would double the nfet's
share of R and with it the corner spread. The code branches switch with the
middle segment, so the pad's mid-swing crossing falls inside the middle step
on both edges at every corner and code.

The outer segments are 22 units so that the first step alone passes 20% of
the swing at ss and stays below half at ff behind the long channel's package,
where the bond wire at the pad makes the first step larger.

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
edges, so the slew code moves the pad's duty little. Every gate is driven
rail to rail by its own buffer, so each edge starts from the same level
whatever the pattern before it.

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
back at about the middle code: `pb` is low from the rise of `pa` to the fall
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
while the bank's first segment comes on 0.8 to 1.3 ns after dq_i, so break
before make holds by timing: between the legs' base gates and `sg1` there
are at least 165 ps on either edge at every corner (below). The request does not wait on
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
(runs `seg/tx_drv_tb_C`).

| figure | tt | ss | ff |
|---|---|---|---|
| pd_ohm_code0 | 52.52 | 64.35 | 43.34 |
| pd_ohm_mid (code 32) | 39.41 | 48.01 | 32.70 |
| pd_ohm_code63 | 31.76 | 38.55 | 26.45 |
| pd_trim_max_step_pct | 1.354 | 1.695 | 1.094 |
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
200 fF at the far end. Slew is 20 to 80% of the pad's own swing. Duty code 8;
pd_code and odt_code are the codes the blocks bench trains (29 and 32 at tt,
54 and 52 at ss, 8 and 14 at ff). Static codes come through 1 kohm (runs
`seg/edge_C`).

| slew code | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| 0 | 3.72 | 3.19 | 2.50 | 5.02 | 5.09 | 3.91 |
| 1 | 3.97 | 3.37 | 2.67 | 5.03 | 5.38 | 4.14 |
| 2 | 4.11 | 3.48 | 2.76 | 5.03 | 5.59 | 4.28 |
| 3 | 4.39 | 3.70 | 2.97 | 5.03 | 5.95 | 4.55 |
| 4 | 4.54 | 3.83 | 3.08 | 5.09 | 6.20 | 4.71 |
| 5 | 4.90 | 4.10 | 3.32 | 5.14 | 6.69 | 5.05 |
| 6 | 5.10 | 4.27 | 3.46 | 5.18 | 6.90 | 5.26 |
| 7 | 5.51 | 4.62 | 3.76 | 5.33 | 7.43 | 5.72 |
| 8 | 5.71 | 4.88 | 3.90 | 5.46 | 7.72 | 6.00 |
| 9 | 6.20 | 5.42 | 4.26 | 5.72 | 8.40 | 6.58 |
| 10 | 6.49 | 5.82 | 4.46 | 5.85 | 8.89 | 6.98 |
| 11 | 7.06 | 7.07 | 4.87 | 6.21 | 9.75 | 7.95 |
| 12 | 7.36 | 7.86 | 5.09 | 6.45 | 10.18 | 8.67 |
| 13 | 8.04 | 9.44 | 5.57 | 6.98 | 11.07 | 11.04 |
| 14 | 8.38 | 10.04 | 5.78 | 7.19 | 11.70 | 12.47 |
| 15 | 9.12 | 11.77 | 6.28 | 7.90 | 13.01 | 15.27 |

| figure | tt | ss | ff |
|---|---|---|---|
| slew_min_vns | 3.191 | 2.501 | 3.913 |
| slew_max_vns | 11.77 | 7.904 | 15.27 |
| slew_max_step_pct | 21.39 | 9.894 | 27.32 |
| slew_monotonic | 1 | 0 | 1 |
| bbm_gate_gap_min_ps | 259.1 | 367.9 | 196.8 |
| latency at slew 8, fall and rise, ps | 1010, 998 | 1308, 1318 | 791, 763 |

Codes with both edges inside 3.5 to 5.5 V/ns on this bench: 3 to 6 at tt, 7
and 8 at ss, 0 and 1 at ff. The largest steps are at the fast end (codes 12
to 15), where little load is left. At ss the fall is flat over codes 0 to 3
(5.02 to 5.03 V/ns, code 2's 0.03% below code 1's, hence slew_monotonic 0):
on this bench at ss pd_code 54 puts 106 of 150 units on `pdg`, and the fall
between 80% and 20% lies inside that one step. `make slew-check` runs this
bench at tt, where every code is faster than the one below on both edges.

### Duty against code (benches/tx_drv_duty_tb.sp)

The same bench at slew code 8, duty codes 0 to 15 (runs `seg/duty_C`). DCD is
half the pad's high time minus its low time at 50%; the bench's dq_i brings
about -10 ps of its own.

| duty code | tt DCD ps | ss DCD ps | ff DCD ps |
|---|---|---|---|
| 0 | -61.7 | -102.2 | -32.7 |
| 1 | -53.5 | -91.4 | -26.2 |
| 2 | -46.6 | -81.8 | -20.7 |
| 3 | -38.3 | -70.5 | -14.4 |
| 4 | -30.3 | -60.2 | -8.4 |
| 5 | -22.2 | -49.2 | -2.3 |
| 6 | -15.3 | -39.5 | 3.1 |
| 7 | -7.3 | -28.5 | 9.6 |
| 8 | 1.5 | -15.9 | 16.2 |
| 9 | 10.3 | -4.6 | 22.7 |
| 10 | 17.7 | 4.9 | 28.1 |
| 11 | 25.7 | 15.9 | 34.4 |
| 12 | 32.8 | 25.9 | 40.0 |
| 13 | 41.0 | 36.8 | 46.6 |
| 14 | 48.2 | 46.5 | 52.1 |
| 15 | 56.4 | 57.8 | 58.2 |

| figure | tt | ss | ff |
|---|---|---|---|
| duty_dcd_at_code8_ps | 1.53 | -15.90 | 16.18 |
| duty_range_lo_ps | -63.2 | -86.3 | -48.9 |
| duty_range_hi_ps | 54.8 | 73.7 | 42.0 |
| duty_max_step_ps | 8.80 | 12.64 | 6.61 |
| duty_monotonic | 1 | 1 | 1 |
| bbm_gate_gap_min_ps | 216.9 | 311.2 | 164.6 |

At slew code 8 the zero lies between codes 7 and 8 at tt, 9 and 10 at ss, and
5 and 6 at ff.

### The clock pattern (benches/tx_drv_clock_tb.sp)

The same bench with 0000 1111 and then 1010 for 12 UI, at slew codes 0, 4, 8,
12, 15 and duty codes 0, 8, 15 (runs `seg/clock_C`). Distortion on the 4-UI
runs and on four clock periods, both at the mid level of the 4-UI runs'
settled levels; each segment gate's shortfall is the closest it came to the
rail it is due to leave over the UI before each of its clock transitions
(negative: it passed the rail).

| corner | clock minus 4-UI, ps, over the 15 code pairs | the same at slew 4 to 15 | worst gate shortfall, mV |
|---|---|---|---|
| tt | -12.6 to +6.1 (slew 0, duty 0 and 15) | -4.6 to +4.2 | -35 (every gate completes) |
| ss | -17.1 to +31.1 (slew 0, duty 0 and 15) | -7.6 to +16.5 | 1700: `sg1` at slew 0, duty 0 |
| ff | -9.3 to -1.6 | -9.3 to -1.6 | -27 (every gate completes) |

At the middle duty codes, where the calibration lands, the clock and the 4-UI
runs agree within 9 ps at every slew code and corner. A sweep of slew codes
0 to 3 against duty codes 0, 2, 4 and 6 at ss (the same bench with those code
lists, outside the project's files) found where the first segment's gate does
not turn off within a lone 1: slew 0 with duty 0 to 4, slew 1 with duty 0
and 2, slew 2 with duty 0. At those pairs the pad's clock distortion is -87 to
-139 ps: the first segment is on for the middle segment's pulse and both
staircase steps beside it, about 360 ps more at ss slew 0, and the duty code
has already cut the pad's high to under 450 ps. Every other pair completes
(`sg3` at ss slew 0, duty 15 stops 62 mV short of its rail, inside 5%).

### The pads at the trained codes (blocks bench)

The three pads, each driven from its own copy of the serialiser's output mux,
idle 1, then 0000 1111 0000 and 1010 for 24 UI, into the short and the long
channel and the DRAM model's Rtt, at the codes the logic trains on the model
(schematic; CI e41eb5f's blocks bench). The settled levels are the two 4-UI runs
before the clock; the clock is measured over its last 12 UI.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| slew and duty codes trained | 4, 7 | 6, 10 | 1, 3 | |
| clock pattern distortion, worst pin and channel, ps | 3.27 | 5.91 | 9.45 | at most 25 |
| 4-UI and clock distortion, worst, ps | 6.61 | 9.87 | 9.99 | at most 25 |
| pad slew, short channel, V/ns | 3.91 to 4.53 | 3.71 to 4.39 | 4.03 to 5.09 | 3.5 to 5.5 |
| pad slew, long channel, V/ns (printed) | 4.07 to 8.29 | 3.90 to 8.21 | 4.43 to 6.29 | |
| pull-down, ODT, ohm | 40.35, 40.13 | 40.96, 40.76 | 40.04, 39.49 | 36 to 44 |
| two-leg level, VDDQ | 0.2442 | 0.2425 | 0.2470 | 0.21 to 0.29 |
| pin capacitance off, read, pF | 0.814, 0.627 | 0.930, 0.677 | 0.723, 0.576 | at most 1.0 |
| timing window, UI (model) | 0.418 | 0.372 | 0.444 | at least 0.3 |

On the long channel the pads' rise is 7.2 to 8.3 V/ns at tt and ss at these
codes: the package's bond wire at the pad makes the first step fast.

### The lane at ss

`signoff sim signoff/condax.toml lane --corner ss` (run `seg/lane_ss`,
schematic; CI e41eb5f gave the same figures) ran all four PRBS7 runs error-free:

| run | errors | setup, hold at the DRAM's sampler, ps |
|---|---|---|
| short write | 0 / 128 | 254.6, 291.2 |
| long write | 0 / 128 | 182.4, 212.3 |
| short read, long read | 0 / 128 each | |

It trained odt 52, pd 54, slew 6 and duty 10, as the blocks bench did. The
long read's eye is 281 mV by 0.659 UI. In CI e41eb5f the long write's
setup and hold are 168.9 and 232.9 ps at tt and 132.7 and 232.4 ps at ff,
every run error-free.

### Power and break-before-make in PRBS (benches/tx_drv_prbs_tb.sp)

24 PRBS7 bits at 1.6 Gb/s, slew 8, duty 8, pd_code 30; power of the driver's
vdd and vddq pins with the two group gates, termination current excluded
(runs `seg/prbs_C`). The bench runs with ngspice's gear integration: with
the trapezoidal rule it stopped at ff with "timestep too small".

| figure | tt | ss | ff |
|---|---|---|---|
| tx_drv_power_mw | 1.475 | 1.238 | 1.762 |
| tx_drv_power_mw_at_density_0p5 | 1.686 | 1.415 | 2.014 |
| tx_drv_energy_pj_per_bit | 0.922 | 0.774 | 1.101 |
| bbm_gate_overlap_ps | 0 | 0 | 0 |
| bbm_current_overlap_ps | 291.7 | 176.6 | 366.2 |
| pullup_current_peak_ma | 3.42 | 2.55 | 4.37 |

The current figure counts the legs' displacement current on every edge, so it
is an upper bound; the gate figure is the conduction criterion.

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

- Slew steps at most 10%: 21.4% at tt and 27.3% at ff, at the fast end of the
  code, where the switched loads are small against what stays on the timed
  node (9.9% at ss). A code inside 3.5 to 5.5 V/ns on both edges exists at
  every corner.
- Duty step at most 10 ps at ss: 12.6 ps. The step is a gate delay into a MOS
  load, and it spreads about 1.9 to 1 from ff to ss; the range is met at
  every corner (at least 42 ps either side of code 8).
- The first segment's gate at ss does not complete its swing within a lone 1
  at slew codes 0 to 2 with duty codes 0 to 4 (the clock pattern table). The
  calibration at ss trains slew 6 and duty 10.
- The lane's MOS budgets (`signoff/pending`, budget-lane-mos): tx_drv holds 225
  MOS and a pad 323 (two ODT gate groups 56, the six legs 42).

## Integration

- `pu_b2` and `pu_b4` drive the inputs of the two `odt_gate` groups (about 10
  fF each with wire), not the legs' gates.
- The lane's idle copy of the driver (`benches/corner/lane.py`) keeps the
  input buffers, the segment buffers, the code drivers, the bank and the
  pull-up enables, and holds `m1`, `m2`, `m3` and `em` at their idle levels.
