# tx_drv: design notes

The POD output driver of one DQ or DQS pin: a 40 ohm pull-down bank with a
6-bit trim, its pre-driver with a 4-bit slew code and a 4-bit duty code, and
the enables of the pad's two ODT gate groups. It sits in `condax_pad` with two
`odt_gate`, six `odt_leg` and `pad_esd` (`doc/notes/odt_leg.md`). Every
figure below is a schematic simulation (ngspice 45, kit devices with junction
areas, the wire loads of `condax_pad`), printed by
`python3 benches/sim.py benches/NAME.sp --corner tt|ss|ff` in this work tree.
No mismatch run was made.

## The design

| part | what it does | MOS |
|---|---|---|
| input buffers | dq_i to dqb and dqt | 4 |
| request | two inverters of L 0.35 (common delay), then an OAI gate: request = not dq_i and oe and (four-leg group off or odt_en) | 12 |
| duty cell | weak inverter with four binary switched MOS loads (duty code), and a NOR that joins it to the fixed copy | 20 |
| fixed copy | the same cell without loads, side by side with the duty cell, and the inverter that drives the fingers | 6 |
| slew | a base inverter and four binary fingers with stacked enables drive the pull-down gate `pdg` | 26 |
| code gates | for each code bit, a pass gate from `pdg` to the branch gate and a keeper to vss, scaled to the branch | 30 |
| pull-down bank | the six 240 ohm legs as one 40 ohm bank: a base and six binary branches | 7 |
| pull-up enables | `pdg` sensed low, the request path sensed empty, an AOI gate for the four-leg group, an inverter and a NOR2 for the two-leg group | 24 |
| total | | 129 |

### Pull-down bank

Each branch runs pad, poly, nfet, vss: the poly at the pad keeps R flat over
the pad voltage, the nfet with its source at vss gets the full gate drive.

| branch | weight | nfets (W 0.49) | poly (w 0.35) |
|---|---|---|---|
| base | 96 units | 288 copies | w 5, l 1.45, 4 in parallel |
| code bit k | 2^k units | 3 x 2^k copies | 2^k copies of one segment, l 3.31 |

G(code) = (96 + code) Gu, and every weight is exact copies of one unit, at
every corner. The 96 base units keep the step at code 0 below 2% of 40 ohm at
ss; 40 ohm falls at code 30 at tt. The code is on the gate, never in series: a
series switch would double the nfet's share of R and with it the corner spread.

### Slew

The pull-down gate `pdg` is driven by a base inverter and four fingers of 1, 2,
4 and 8 units (each unit a stacked pair: data and enable pfets of 2.07 um,
nfets of 0.84 um). The base's nfet is worth 5 units (2.1 um) and its pfet
5.17 um, the same 2.5 to 1 as a finger's: the rise (the nfet side releasing
the pad) spreads more over the corners and needs the wider span. A higher
code is faster on both edges.

The slew code also moves the pad's duty, since `pdg` must cross the same
middle band on both edges at a speed set by the code. With the base's pfet
worth 8 units against its nfet's 5 (1.68 um finger pfets), the pad's rise came
late at the low codes, where the base alone drives: at ff with duty 8 the
distortion at slew code 0 was 101 ps below that at code 8 (run `txdrv/edge0`),
and ff trains slew code 0. With the base and the fingers at one ratio it is
39 ps at ff (run `txdrv/v3`); at ss the trend turns over, +36 ps at
code 0, -21 at code 8 and -33 at code 15, where ss trains.

### Duty

The request `r` goes to two cells side by side. The duty cell is a weak
inverter loaded by four binary MOS capacitors switched by the duty code (0.73,
1.47, 2.9 and 5.72 um by 0.4 um; the two large loads' code inverters are wider,
since every edge draws the loads' channel charge through them) and a restoring
inverter: `rd` is the request delayed on both edges, by more for a higher code.
The fixed copy is the same pair without the loads: `rc`. A NOR of `rd` and `rc`
rises with the later of the two (the duty cell's, on the request's start) and
falls with the earlier (the copy's, on its end), so the duty code moves only
the pad's fall and the copy only the pad's rise, and the two cells track over
the corners. Both cells pass whole pulses: a pulse is shortened only by the
code's part of the delay (failure 20 in `doc/design-notes.md`). Only the
pull-down gate is skewed (review R3). A higher code lengthens the pad's high
time.

The pfets of both restoring inverters are 0.65 um long. The copy's sets the
pad's rise: it puts the zero of the pad's distortion near the middle of the
code at every corner, at the slew codes the corners train and at code 8,
where the logic's duty step takes its first two readings (failure 21). The
duty cell's is as long, so that `rd` always rises after `rc` and the code never
reaches the pad's rise. Only the restoring stage is slow, on the request's
end: the loaded node `dn` stays fast on both edges, so a lone bit gets the
same code as a long run.

### Pull-up enables and break-before-make

`pu_b4` (four legs) is low for a driven 1 with the pull-down path empty, or
for ODT: one AOI31 gate. Empty means `pdg` below about 0.6 V (a skewed
inverter), nothing at the fingers (`pb` high) and nothing requested (`r`
high): a low bit of one UI is still inside the request path when dq_i rises
again, and a pull-up that looked at `pdg` alone turned on 505 ps before that
bit reached the pad (PRBS bench). `pu_b2`
(two legs) follows `pu_b4` and is also low for odt2_en (the 120 ohm level
reading). The request waits on `pu_b4` being high (the OAI gate), and odt_en
bypasses that wait: the calibration state pulls down against the legs. The
two-inverter delay on the request keeps the interlock from setting the pad's
fall. The figure `bbm_gate_gap_min_ps` is the smallest time between `pdg`
crossing 0.45 V and the legs' base gates (`gb2`, `gb4`, inside `odt_gate`)
crossing VDDQ - 0.45 V, over both edges.

## Figures

### Pull-down in the calibration state (benches/tx_drv_tb.sp)

The pad assembly with oe high, dq_i low and odt_en high: the pull-down against
its own six legs (odt_code 32), nothing else on the pad. R = V(pad) over the
legs' current (the `vddq_odt` rail). `pd_code` is swept by `.dc` over 64 codes.

| figure | tt | ss | ff |
|---|---|---|---|
| pd_ohm_mid | 39.32 | 47.9 | 32.63 |
| pd_ohm_code0 | 52.38 | 64.16 | 43.23 |
| pd_ohm_code63 | 31.71 | 38.48 | 26.41 |
| pd_trim_max_step_pct | 1.347 | 1.685 | 1.089 |
| pd_trim_monotonic | 1 | 1 | 1 |
| pd_code_for_40 | 30 | 57 | 8 |
| pd_trim_step_at_40_pct | 0.7947 | 0.6636 | 0.9482 |
| pd_cal_pad_ratio_at_40 | 0.4988 | 0.4566 | 0.5428 |
| two_leg_vol_ratio | 0.2394 | 0.2437 | 0.2379 |

The two-leg level is at pd_code 32 (odt2_en high, odt_en low), against 0.25 VDDQ.

| code | tt ohm | ss ohm | ff ohm |
|---|---|---|---|
| 0 | 52.38 | 64.16 | 43.23 |
| 1 | 51.84 | 63.49 | 42.79 |
| 2 | 51.31 | 62.83 | 42.37 |
| 3 | 50.79 | 62.18 | 41.95 |
| 4 | 50.28 | 61.55 | 41.54 |
| 5 | 49.79 | 60.93 | 41.14 |
| 6 | 49.30 | 60.32 | 40.74 |
| 7 | 48.82 | 59.72 | 40.36 |
| 8 | 48.36 | 59.14 | 39.98 |
| 9 | 47.90 | 58.57 | 39.61 |
| 10 | 47.45 | 58.00 | 39.24 |
| 11 | 47.00 | 57.45 | 38.88 |
| 12 | 46.57 | 56.91 | 38.53 |
| 13 | 46.14 | 56.38 | 38.18 |
| 14 | 45.73 | 55.86 | 37.84 |
| 15 | 45.32 | 55.35 | 37.51 |
| 16 | 44.91 | 54.85 | 37.18 |
| 17 | 44.52 | 54.35 | 36.86 |
| 18 | 44.13 | 53.87 | 36.55 |
| 19 | 43.75 | 53.40 | 36.24 |
| 20 | 43.37 | 52.93 | 35.93 |
| 21 | 43.00 | 52.47 | 35.63 |
| 22 | 42.64 | 52.02 | 35.34 |
| 23 | 42.28 | 51.57 | 35.04 |
| 24 | 41.93 | 51.14 | 34.76 |
| 25 | 41.59 | 50.71 | 34.48 |
| 26 | 41.25 | 50.29 | 34.20 |
| 27 | 40.91 | 49.87 | 33.93 |
| 28 | 40.59 | 49.47 | 33.66 |
| 29 | 40.26 | 49.07 | 33.40 |
| 30 | 39.94 | 48.67 | 33.14 |
| 31 | 39.63 | 48.28 | 32.89 |
| 32 | 39.32 | 47.90 | 32.63 |
| 33 | 39.02 | 47.52 | 32.39 |
| 34 | 38.72 | 47.15 | 32.14 |
| 35 | 38.43 | 46.79 | 31.90 |
| 36 | 38.14 | 46.43 | 31.67 |
| 37 | 37.85 | 46.08 | 31.44 |
| 38 | 37.57 | 45.73 | 31.21 |
| 39 | 37.30 | 45.39 | 30.98 |
| 40 | 37.02 | 45.05 | 30.76 |
| 41 | 36.76 | 44.72 | 30.54 |
| 42 | 36.49 | 44.39 | 30.32 |
| 43 | 36.23 | 44.07 | 30.11 |
| 44 | 35.97 | 43.75 | 29.90 |
| 45 | 35.72 | 43.44 | 29.69 |
| 46 | 35.47 | 43.13 | 29.49 |
| 47 | 35.22 | 42.82 | 29.29 |
| 48 | 34.98 | 42.52 | 29.09 |
| 49 | 34.74 | 42.23 | 28.89 |
| 50 | 34.50 | 41.93 | 28.70 |
| 51 | 34.27 | 41.65 | 28.51 |
| 52 | 34.04 | 41.36 | 28.32 |
| 53 | 33.82 | 41.08 | 28.13 |
| 54 | 33.59 | 40.80 | 27.95 |
| 55 | 33.37 | 40.53 | 27.77 |
| 56 | 33.15 | 40.26 | 27.59 |
| 57 | 32.94 | 40.00 | 27.42 |
| 58 | 32.73 | 39.74 | 27.24 |
| 59 | 32.52 | 39.48 | 27.07 |
| 60 | 32.31 | 39.22 | 26.90 |
| 61 | 32.11 | 38.97 | 26.73 |
| 62 | 31.90 | 38.72 | 26.57 |
| 63 | 31.71 | 38.48 | 26.41 |

### Slew against code (benches/tx_drv_edge_tb.sp)

Pattern 00001111 at 1.6 Gb/s from a bench inverter into the pad assembly, a 1 ns
40 ohm line and the DRAM's Rtt (`dram_ohm`: 40, 44, 36 ohm at tt, ss, ff) with
200 fF at the far end. Slew is 20 to 80% of the pad's own swing. Duty code 8;
pd_code and odt_code are the corner's 40 and 240 ohm codes from `tx_drv_tb`
and `odt_leg_tb` (30 and 32 at tt, 57 and 55 at ss, 8 and 13 at ff), as the
calibration would set them. Static codes come through 1 kohm.

| slew code | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall |
|---|---|---|---|---|---|---|
| 0 | 2.85 | 2.33 | 1.57 | 1.35 | 4.91 | 4 |
| 1 | 3.32 | 2.78 | 1.8 | 1.57 | 5.96 | 4.77 |
| 2 | 3.73 | 3.22 | 2.02 | 1.79 | 6.9 | 5.51 |
| 3 | 4.1 | 3.65 | 2.22 | 1.99 | 7.7 | 6.24 |
| 4 | 4.42 | 4.07 | 2.41 | 2.19 | 8.4 | 6.95 |
| 5 | 4.71 | 4.49 | 2.59 | 2.37 | 8.95 | 7.65 |
| 6 | 4.97 | 4.88 | 2.75 | 2.55 | 9.43 | 8.31 |
| 7 | 5.21 | 5.26 | 2.9 | 2.72 | 9.83 | 8.98 |
| 8 | 5.42 | 5.62 | 3.04 | 2.88 | 10.1 | 9.58 |
| 9 | 5.63 | 5.97 | 3.17 | 3.04 | 10.5 | 10.2 |
| 10 | 5.82 | 6.3 | 3.29 | 3.19 | 10.7 | 10.7 |
| 11 | 5.99 | 6.61 | 3.4 | 3.33 | 10.9 | 11.3 |
| 12 | 6.13 | 6.92 | 3.5 | 3.47 | 11.1 | 11.8 |
| 13 | 6.27 | 7.21 | 3.6 | 3.6 | 11.3 | 12.3 |
| 14 | 6.4 | 7.47 | 3.69 | 3.73 | 11.5 | 12.8 |
| 15 | 6.52 | 7.72 | 3.78 | 3.85 | 11.6 | 13.3 |

| figure | tt | ss | ff |
|---|---|---|---|
| slew_min_vns | 2.331 | 1.345 | 3.999 |
| slew_max_vns | 7.718 | 3.852 | 13.26 |
| slew_max_step_pct | 19.14 | 16.89 | 21.46 |
| slew_monotonic | 1 | 1 | 1 |
| bbm_gate_gap_min_ps | 220.3 | 318.7 | 162 |

Codes with both edges inside 3.5 to 5.5 V/ns: 3 to 7 at tt, 13 to 15 at ss,
0 at ff (run `txdrv/v3`). The largest steps are at codes 0 to 2.

### Duty against code (benches/tx_drv_duty_tb.sp)

The same bench at slew code 8, duty codes 0 to 15 (run `txdrv/v3`). DCD is half
the pad's high time minus its low time at 50%; the bench's dq_i brings about
-10 ps of its own (-7 at ss, -11 at ff).

| duty code | tt DCD ps | ss DCD ps | ff DCD ps |
|---|---|---|---|
| 0 | -63.9 | -102 | -31.4 |
| 1 | -55.9 | -91.1 | -25.2 |
| 2 | -49.5 | -82.3 | -20.3 |
| 3 | -41.9 | -71.7 | -14.5 |
| 4 | -34.9 | -61.7 | -9.31 |
| 5 | -27.5 | -51.5 | -3.6 |
| 6 | -21.2 | -42.9 | 1.18 |
| 7 | -13.9 | -33 | 6.58 |
| 8 | -6.13 | -21.4 | 12.4 |
| 9 | 0.762 | -11.9 | 17.6 |
| 10 | 6.89 | -3.56 | 22.1 |
| 11 | 13.8 | 5.75 | 27 |
| 12 | 20.1 | 14.8 | 31.7 |
| 13 | 26.7 | 23.8 | 36.7 |
| 14 | 32.6 | 31.8 | 41.1 |
| 15 | 39.1 | 40.7 | 46 |

| figure | tt | ss | ff |
|---|---|---|---|
| duty_dcd_at_code8_ps | -6.125 | -21.44 | 12.35 |
| duty_range_lo_ps | -57.75 | -80.29 | -43.7 |
| duty_range_hi_ps | 45.25 | 62.16 | 33.63 |
| duty_max_step_ps | 7.933 | 11.57 | 6.115 |
| duty_monotonic | 1 | 1 | 1 |
| duty_slew_min_vns | 5.423 | 2.871 | 9.563 |
| duty_slew_max_vns | 5.631 | 3.038 | 10.14 |
| bbm_gate_gap_min_ps | 173.5 | 255.4 | 125.9 |

At slew code 8 the code nearest zero is 9 at tt (+0.8 ps), 10 at ss
(-3.6 ps) and 6 at ff (+1.2 ps). Each corner trains its own slew code, and the
slew code still moves the duty a little (see Slew): the codes the logic trains
and the distortion they leave on the pads are in the blocks bench (below).

### The pads at the trained codes (blocks bench) and the lane at ss

`signoff sim signoff/condax.toml blocks --corner C` characterises the blocks,
trains the logic on the model and measures the three pads at the codes it
trained (schematic). Figures on this tx_drv, worst of the three pins:

| figure | tt (run `txdrv/blocks_tt1`) | ss (`txdrv/blocks_ss1`) | ff (`txdrv/blocks_ff2`) |
|---|---|---|---|
| slew and duty codes trained | 5, 7 | 15, 10 | 0, 8 |
| pad duty distortion, ps (limit 25) | 9.34 | 13.75 | 11.48 |
| pad slew, V/ns (3.5 to 5.5) | 4.57 to 4.83 | 4.07 to 4.40 | 3.82 to 4.91 |
| pull-down, ODT, ohm | 40.58, 40.13 | 41.16, 40.76 | 40.32, 39.49 |
| two-leg level, VDDQ | 0.2453 | 0.2434 | 0.2484 |
| pin capacitance off, read, pF | 0.814, 0.627 | 0.930, 0.677 | 0.723, 0.576 |
| timing window, UI (model) | 0.360 | 0.381 | 0.387 |

Before the change, CI's run gave 5.6, 12.3 and 42.1 ps of duty distortion,
with duty code 15 at ff. The timing window is a read figure; at tt it fell
from CI's 0.400 to 0.360 UI, the strobe's centring term from the model's read
training (19.5 ps) being the largest change; it was not traced.

The lane at ss (`signoff sim signoff/condax.toml lane --corner ss`, run
`txdrv/lane_ss2`, schematic) trained slew 15 and duty 10 and ran all four PRBS7
runs error-free: setup and hold at the DRAM 230 and 189 ps on the short
channel, 130 and 91 ps on the long (CI's run: 8 and 12 errors, 59 / 89 and
22 / 20 ps). The whole lane was not rerun at tt or ff. The lane's two write
decks alone, at the codes the blocks bench trained at those corners, were run
from a script outside the project (schematic, the reads not run):

| write run | errors | setup, hold ps | run |
|---|---|---|---|
| tt, short | 0 / 128 | 258, 289 | `txdrv/wtt` |
| tt, long | 0 / 128 | 117, 215 | `txdrv/wtt` |
| ff, short | 0 / 128 | 214, 235 | `txdrv/wff` |
| ff, long | 0 / 128 | 43, 123 | `txdrv/wff` |

CI's run had 113 / 198 ps at tt and 90 / 188 ps at ff (worst channel). At ff
the long write's setup fell to 43 ps: a lone 0 leaves the near-end pad about
100 ps shorter than a longer low, since at slew code 0 the base's pfet, now
5.17 um, does not lift `pdg` to VDD within one UI; its level at the DRAM's
sampler keeps 25 mV.

### Power and break-before-make in PRBS (benches/tx_drv_prbs_tb.sp, tt)

24 PRBS7 bits at 1.6 Gb/s, slew 8, duty 8, pd_code 30; power of the driver's
vdd and vddq pins with the two group gates, termination current excluded (run
`txdrv/v3`; the column before is the tx_drv before failures 20 to 22).

| figure | tt | tt, before |
|---|---|---|
| tx_drv_power_mw | 0.8751 | 0.8597 |
| tx_drv_power_mw_at_density_0p5 | 1.000 | 0.9825 |
| tx_drv_energy_pj_per_bit | 0.5469 | 0.5373 |
| bbm_gate_overlap_ps | 0 | 0 |
| bbm_current_overlap_ps | 249.9 | 185.5 |
| pullup_current_peak_ma | 2.28 | 2.31 |

## Review findings answered

| finding | answered by | state |
|---|---|---|
| L1, A3 (pin capacitance) | `pin_cap_tb`: every leg and the driver off 0.78, 0.88, 0.68 pF (tt, ss, ff); read state 0.58, 0.68, 0.49 pF | met (at most 1.0); aim 0.6 missed at tt and ss |
| L2 (pull-down trim) | `tx_drv_tb`: 64 codes in the calibration state, monotonic, largest step 1.35, 1.69, 1.09% of 40 ohm; 40 ohm at code 30, 57, 8 | met; the first lane's ff jump not reproduced (`doc/design-notes.md`) |
| A4 (leg trim) | `odt_leg_tb`: largest step 1.45, 1.72, 1.22% of 240 ohm; 240 ohm at code 32, 55, 13 | met |
| A5 (slew span) | `tx_drv_edge_tb`: slew against 16 codes at tt, ss and ff | a code in the band at every corner; steps not met |
| R3 (duty) | `tx_drv_duty_tb` at tt, ss and ff; the blocks bench at the trained codes | a zero inside the range at every corner; ss step (11.6 ps) and ff range (+34 ps) not met |
| second review, case 5 | `tx_drv_tb`: two-leg level 0.239, 0.244, 0.238 VDDQ at pd_code 32 | near 0.25 |

## What is not met

- Slew steps at most 10%: the largest step is at the slow end of the code
  (rise, code 0 to 1). A binary finger code adds equal drive, so its ratio
  steps are largest at code 0, while the span must cover about 2.9 to 1 between
  ss and ff. With the base large enough for 10% steps, ff's slowest code stays
  above 5.5 V/ns; with it small enough for the span, the first steps exceed
  10%. The three attempts are in `doc/design-notes.md`. A code inside 3.5 to
  5.5 V/ns on both edges exists at every corner.
- Duty step at most 10 ps at ss and range of plus or minus 40 ps at ff: the
  step is a gate delay into a MOS load and spreads about 2 to 1 from ss to ff,
  so with one set of loads ss's largest step is above 10 ps while ff's range
  above code 8 is under 40 ps (table above: 11.6 ps and +34 ps; three attempts
  in `doc/design-notes.md`).
- Latency: dq_i to the pad's edges takes about 1.0 ns at tt, 1.3 ns at ss and 0.75
  ns at ff (slew 8, duty 8, run `txdrv/v3`),
  so the legs' pull-up (which waits for the request path to be empty)
  engages only on runs of two ones or more; the rising edge is made by the far
  end's termination, and a single one is driven by it alone.
- The aims of 110 MOS for tx_drv and 170 for a pad: 129 and 229. Two ODT gate
  groups cost 56 MOS and the six legs 42.

## Integration

- The ports gained `slew3` (the slew code's top bit). `pu_b2` and `pu_b4` now
  drive the inputs of the two `odt_gate` groups (about 10 fF each with wire),
  not the legs' gates.
- The pad's codes at each corner are in the tables above; the lane's corner
  script (`benches/lane.py`) sets `slew3` and uses these ranges.
