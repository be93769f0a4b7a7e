# The delay bench

The signoff bench `delay` sweeps the DQS receiver and delay line over all 128
codes at one corner, with their real loads, and prints the rows
`dqs_delay_range`, `dqs_delay_step` and `dqs_delay_monotonic`. Run it with

    signoff sim signoff/condax.toml delay --corner tt

It is `benches/delay_sweep.py`; its measurements are in `meas/delay.py`, with
tests in `tests/test_meas_delay.py`.

## What it simulates

You get the read clock path as the slice wires it (`blocks/condax_slice.sp`):

| part | in the bench |
|---|---|
| DRAM strobe legs | POD pulses (VDDQ high, VDDQ/2 low, 80 ps edges, 800 MHz) through `dram_ohm` (40, 44, 36 ohm at tt, ss, ff) |
| pads | 200 fF on each leg, pad_esd's capacitance (pad_esd's diode stops the transient at t = 0, see rx_deser's notes) |
| receiver | `dqs_rx`, en high through 1 kohm |
| receiver to line | 10 fF of wire on dqs and dqsb |
| delay line | `dqs_dly`, each code bit a DC source through 1 kohm |
| line to its loads | 10 ohm and 20 fF of wire on each output (100 um) |
| loads | both `slicer` instances (DQ a one against Vref, held), one `rx_deser` (qe, qo held, reset released at 40 ps) |

The circuit is read once through libngspice (`benches/ngshared.py`). Before
the sweep the bench solves the operating point at codes 0 and 127 and reads
the deck again with every node that no code bit moves held by `.ic` (without
`uic`); the slicers' and the deserialiser's latches are held in their code-0
state. Each code is then set by `alter` on the seven code sources and runs as
one transient from its own operating point, stopped just after the even
slicer's clock rises: at the previous code's edge plus two mean steps plus
80 ps. A code whose edge comes later is run again 300 ps longer (twice at
most). Codes 0 and 127 run two strobe cycles and give the edge, load, swing
and duty figures.

## What it prints

| figure | meaning |
|---|---|
| `range_ps` | delay(127) - delay(0) |
| `step_ps` | the largest delay(k+1) - delay(k), at code `step_code` |
| `nonmonotonic_steps` | adjacent codes whose delay does not increase |
| `step_min_ps` | the smallest step, at code `step_min_code` |
| `cell_ps`, `unit_ps` | coarse cell C (mean tap step) and fine unit f (mean fine span of a tap / 7) |
| `cell_minus_7unit_ps`, `_max_ps` | smallest and largest step across a tap boundary (C - 7 f, 0 to 15 ps) |
| `insertion_ps`, `line_insertion_ps` | code 0: pad to slicer clock, and dqs to dqs_d (the line alone) |
| `line_range_ps`, `line_step_ps`, `line_nonmonotonic_steps` | the same sweep taken on the line alone |
| `edge_ps` | the slowest 20 to 80% edge of the slicers' clocks at codes 0 and 127 (rising and falling on dqs_d_e, rising on dqs_db_o) |
| `load_ff` | the load behind the output's wire resistor: the charge through it over a rising edge, over the swing |
| `swing_frac` | the slicer clock's swing over vdd, the smaller of codes 0 and 127 |
| `dcd_ps` | the duty the receiver and line add to the spacing of the two slicers' clocks (second edges) |
| `line_dcd_ps` | the same for the line alone, dqs to dqs_d against dqsb to dqs_db |
| `cpu_s` | the bench's own CPU seconds, parsing and every run included |

delay(k) is the time from the pad crossing (dqs_t = dqs_c, first rising) to
the even slicer's clock (dqs_d_e) at half vdd, first rising.

## Figures

From the schematic, `signoff sim signoff/condax.toml delay --corner C`. The
kept line (last buffer stage 10 / 30 um) ran at ss; tt and ff ran with the
buffer before it (last stage 10 / 24 um, middle 3.5 / 7 um), and the ss column
of that build is given beside for comparison. The buffer change moved the
smallest tap boundary at ss from 4.64 to 3.72 ps (the first stage now drives a
larger gate, which node f sees through its Miller capacitance); tt and ff were
not rerun on the kept line. A scratch run of the same bench code on the kept
line at a few codes (not the signoff bench) gave these tap boundaries:

| boundary, ps | 7 to 8 | 55 to 56 | 63 to 64 | 71 to 72 |
|---|---|---|---|---|
| tt, kept line | 4.87 | 5.08 | 3.32 | |
| tt, 24 um buffer (the sweep) | 5.22 | 5.33 | 3.51 | |
| ff, kept line | 3.98 | | 2.26 | 4.22 |
| ff, 24 um buffer (the sweep) | 4.01 | | 2.29 | 4.24 |

| figure | tt (24 um) | ss (kept, 30 um) | ss (24 um) | ff (24 um) | limit |
|---|---|---|---|---|---|
| range_ps | 949.4 | 1227 | 1226 | 762.8 | at least 650 (about 700 to 800 at ff) |
| step_ps (code) | 8.86 (81) | 11.37 (2) | 11.28 (90) | 7.44 (1) | at most 15 |
| nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 |
| step_min_ps (code) | 3.51 (64) | 3.72 (64) | 4.64 (64) | 2.29 (64) | above 0 |
| cell_ps C / unit_ps f | 59.66 / 7.79 | 77.06 / 10.13 | 77.06 / 10.01 | 47.93 / 6.23 | 7 f < C |
| cell_minus_7unit_ps, smallest / largest | 3.51 / 6.08 | 3.72 / 6.99 | 4.64 / 7.75 | 2.29 / 5.45 | 0 to 15 |
| fine steps, smallest / largest | 6.80 / 8.87 | 8.81 / 11.37 | 8.64 / 11.28 | 5.31 / 7.44 | |
| insertion_ps / line_insertion_ps | 795.9 / 584.8 | 1070 / 808.4 | 1063 / 801.8 | 606.4 / 435.7 | |
| edge_ps (slowest 20 to 80%) | 50.0 | 57.2 | 61.1 | 41.1 | at most 80 at ss |
| edge rise / fall on dqs_d_e, code 0 | 50.0 / 44.2 | 51.7 / 56.7 | 60.7 / 57.3 | 40.9 / 32.4 | |
| load_ff | 119.6 | 125.4 | 125.3 | 115.0 | sized for 200 |
| swing_frac | 1.044 | 1.046 | 1.043 | 1.039 | full swing |
| dcd_ps (second edges) | -0.29 | -0.36 | -0.43 | -0.62 | at most 5 |
| dcd_first_ps, code 0 (first edge after the preamble) | -17.4 | -29.7 | -29.7 | -15.4 | |
| line_dcd_ps | -0.31 (code 0) | -0.36 | -0.43 | -0.57 | at most 5 |
| cpu_s | 1134 | 1131 | 1239 | 1093 | 150: missed |
| wall_s | 1609 | 1443 | 1785 | 1737 | |

The tt run paired the line's duty at code 127 wrongly (the line then holds more
than one strobe cycle, and it printed the first-edge figure, -17.0 ps); the
bench now pairs the n-th input edge with the n-th output edge, and the ss and ff
runs were made with it. The tt run was not repeated; its other figures do not
depend on that pairing.

swing_frac is above 1 because dqs_d_e overshoots both rails a little behind its
10 ohm wire. The load behind the wire is 115 to 125 fF measured by charge over a
whole edge; the 121 fF of slicer clock in the budget is the small-signal figure
with clk low, so the large-signal load is smaller than the 156 fF budgeted.
dcd_first is the first rising edge after the static preamble: the receiver's
off side has recovered fully and that edge comes late (the first lane saw
-72 ps at tt); the deserialiser's framing allows for it.

Fine steps fall from the first unit of a tap to the seventh (at tt 8.8 to
6.8 ps): each added load slows node f a little less. The smallest tap boundary
is at code 64 (the code6 half of the tree) at every corner.

Delay at each tap's first code and at code 127 (pad crossing to the even
slicer's clock; the runs with the 24 um buffer at all three corners):

| code | tt delay ps | ss delay ps | ff delay ps |
|---|---|---|---|
| 0 | 795.9 | 1063.3 | 606.4 |
| 8 | 855.7 | 1140.7 | 654.2 |
| 16 | 915.3 | 1217.6 | 702.0 |
| 24 | 974.9 | 1294.8 | 750.6 |
| 32 | 1035.5 | 1372.6 | 799.9 |
| 40 | 1095.0 | 1449.8 | 847.6 |
| 48 | 1154.7 | 1526.7 | 895.4 |
| 56 | 1214.3 | 1603.8 | 943.4 |
| 64 | 1272.4 | 1678.5 | 989.1 |
| 72 | 1332.2 | 1755.9 | 1037.0 |
| 80 | 1391.6 | 1832.8 | 1085.5 |
| 88 | 1451.4 | 1910.0 | 1133.5 |
| 96 | 1511.9 | 1987.6 | 1180.9 |
| 104 | 1571.7 | 2064.8 | 1228.4 |
| 112 | 1630.7 | 2141.8 | 1276.9 |
| 120 | 1690.8 | 2219.2 | 1325.4 |
| 127 | 1745.3 | 2289.2 | 1369.2 |

Fine steps at tt fall from 8.8 ps (the first unit of a tap) to 6.8 ps (the
seventh): each added load slows node f a little less. Tap boundaries at tt
are 3.5 to 6.1 ps.

## Solver settings, and what they cost

| setting | why | measured |
|---|---|---|
| `.options klu=1` | half the factor time, same delays | 6.2 s against 9.5 s for one 1.2 ns run at tt, delays equal to 0.1 ps |
| `.ic` of the code-independent nodes | each operating point otherwise took dynamic gmin stepping (the latches) | at ff 2101 Newton iterations a code without, 539 with; code 9 moved by 0.1 ps |
| 10 ps largest time step | 20 ps moved a 2.7 ps boundary step to 6.9 ps at ff | against 1 ps and reltol 1e-4 on codes 7 and 8 at ff: 20 ps gave 6.92, 10 ps 2.97, reference 2.69 |
| no `bypass` | saved under 15% of the load time here, and moved delays in the first lane | |

## Cost

The budget is 150 CPU-s a corner, and the bench misses it: 1134 (tt), 1131 and 1239 (ss) and 1093 (ff) CPU-s (a machine shared with other runs, load 9 to 14 on 8 cores).

Where it goes: the circuit holds about 1,000 MOS (rx_deser 510, the line 386,
the slicers 58, the receiver 30), about 5,400 equations with the kit's body
nodes. A Newton iteration costs about 8 ms, most of it evaluating the
models, and a time point takes four or five iterations while the edge runs
through the chain, so a code costs its simulated time (the insertion, about
0.6 to 1.1 ns, plus its own delay) at roughly 4 CPU-s a nanosecond. The levers
left are fewer devices in the loads (the leaner rx_deser), a shorter insertion
delay, and running the codes in parallel processes (the same CPU, less wall
time).

## The first lane's deck

`benches/delay.sp`, the first lane's sweep in one ngspice control loop (20 to
50 CPU-minutes a corner, a 20 ps time step), is gone: the signoff bench above
replaces it, and `make delay` runs that bench at tt, ss and ff.
