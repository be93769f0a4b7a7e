# The delay line and its benches

Two benches sweep the DQS delay line (`blocks/dqs_dly.sp`) over all 128
codes:

| bench | configuration | what it holds | rows |
|---|---|---|---|
| `delay` (`benches/delay_sweep.py`) | `signoff/condax.toml` | the read clock path: DRAM strobe, pads, `dqs_rx`, the line, both slicers and the deserialiser | `dqs_delay_range`, `dqs_delay_step`, `dqs_delay_monotonic` |
| `line` (`benches/line_sweep.py`) | `signoff/dqs_dly.toml` | the line alone, extracted once drawn, driven by the receiver's output stage and loaded by its real loads | `line_monotonic` |

Run them with

    signoff sim signoff/condax.toml delay --corner tt
    signoff sim signoff/dqs_dly.toml line --corner tt --schematic

(without `--schematic` the `line` bench simulates the extracted layout).
Their measurements are in `meas/delay.py`, with tests in
`tests/test_meas_delay.py` and `tests/test_line_bench.py`.

## The line

| part | devices | sets |
|---|---|---|
| chain | 16 cells of two inverters (1.68 / 0.84 um), a dummy inverter after the last | coarse cell C |
| tap buffers | one minimum inverter a cell | keeps the tree off the chain |
| tap tree | transmission gates: code3 (16), code4 (8), four inverters, code5 (4), code6 (2) | the tap |
| fine stage | two chain inverters, then the driver 1.49 / 0.85 um into node f, seven equal switched MOS units (one on code0, two on code1, four on code2) | fine unit f |
| clock buffer | 1.68 / 0.84, 9 / 4.5, 30 / 10 um | 200 fF with full swing |
| code drivers | two 6.72 / 3.36 um inverters a code bit, making both phases inside the line | holds the switch gates still |

Two paths, one for dqs and one for dqsb, share the code drivers. A code
k = 8 tap + fine delays the strobe by about tap C + fine f; the step from
code 8 tap + 7 to the next tap's first code is C - 7 f, the tap boundary.

## The repair: tap boundaries (C - 7 f)

The tap boundaries are the line's smallest steps. Before the repair the
delay bench gave 2.3 ps at ff at the 63-to-64 boundary, 3 ps of spread over
the 16 taps and a 1.6 ratio from ff to ss: extraction could reverse that
step. Three causes turned up, each with its fix.

### The 10 ps time step misread the boundaries

The delay bench's largest time step of 10 ps reads a boundary step up to
1 ps off, mostly high, and absolute delays several ps high. Against a 2 ps step (the
reference: reltol 1e-4 changed it by under 0.01 ps) on the line bench of the
old line at ff:

| boundary (codes) | 7 to 8 | 31 to 32 | 55 to 56 | 63 to 64 | 71 to 72 | 95 to 96 |
|---|---|---|---|---|---|---|
| 10 ps step, ps | 4.45 | 5.45 | 4.11 | 3.01 | 4.74 | 3.62 |
| 2 ps step, ps | 3.93 | 4.47 | 4.03 | 2.31 | 3.82 | 3.77 |

At tt on the kept line, boundary 63 to 64 reads 6.60 ps at 2 ps, 6.93 at
10 ps, 8.70 at 20 ps and 9.99 at 50 ps, for 33.8, 11.2, 7.6 and 7.1 CPU-s
(four codes). The benches keep 10 ps: monotonicity is judged against steps
of 5 ps and more, and 2 ps costs three times as much. Their C - 7 f figures
therefore read a few tenths of a ps high.

### The code nets bounced, most on code6

Cause: every transmission gate whose channel carries an edge couples charge
into its gate, that is into a code net. The code pins were driven through
1 kohm (by the bench, as by any driver outside the line) and each
complement by a minimum inverter; code6 carries 4 switch gates against 32 on
code3, so it moved the most, and the boundary that flips code6 (63 to 64)
was the smallest at every corner. Fix: each code bit's two phases are made
inside the line by two 6.72 / 3.36 um inverters, whatever drives the pin.
The charge an edge couples into a gate leaves through that driver, so the
bump's area is about the charge times the driver's resistance: a capacitor
on the net lowers the bump but makes it longer, and did not help.

Variants on the line bench at ss, 2 ps step, codes 7/8, 31/32, 63/64 and
95/96 (old fine driver 3.02 / 1.51 um), boundary in ps:

| code nets | 7 to 8 | 31 to 32 | 63 to 64 | 95 to 96 | spread |
|---|---|---|---|---|---|
| pins through 1 kohm, complement by a minimum inverter (old) | 6.31 | 6.42 | 2.73 | 7.00 | 4.27 |
| both phases from minimum inverters, 34 fF MOS capacitor on each net | 5.46 | 5.60 | 4.31 | 5.59 | 1.29 |
| both phases from minimum inverters, 136 fF MOS capacitor | 5.57 | 5.48 | 5.06 | 5.48 | 0.51 |
| both phases from minimum inverters, an ideal 1 pF (a test only) | 5.65 | 5.48 | 5.42 | 5.47 | 0.23 |
| both phases from 3.36 / 1.68 um inverters, 34 fF MOS capacitor | 5.67 | 5.62 | 5.09 | 5.63 | 0.58 |
| both phases from 3.36 / 1.68 um inverters | 5.86 | 5.82 | 5.50 | 5.90 | 0.40 |
| both phases from 6.72 / 3.36 um inverters (kept) | 5.76 | 5.65 | 5.55 | 5.69 | 0.21 |

At ff the 3.36 / 1.68 um drivers gave 3.61, 3.53, 3.56 and 3.43 ps: the
63-to-64 outlier was gone there too.

### The fine unit was a little too large, and unequal between edges

With the code nets held, every boundary sat near 3.5 ps at ff and 5.7 ps at
ss, and the falling output's boundaries (node f rising, through the driver's
pfet) near 13 ps at ss. Fix: the fine driver's nfet from 1.51 to 1.63 um
(the rising output's unit about 4% smaller: boundaries up by about 2 ps at
ff) and its pfet from 3.02 to 2.85 um (the falling output's unit larger:
its boundaries at ss from about 13 to 10.4 ps, 2 ps step).

## The line bench

You get the line alone, as `signoff/dqs_dly.toml` names it (the extracted
layout, or the schematic with `--schematic`):

| part | in the bench |
|---|---|
| driver | the receiver's output stage as it stands in `blocks/dqs_rx.sp` (XPx1 to XNy2: 3.2 / 1 um, then 3 / 1.5 um, on each leg), its input x and y driven in opposite phase with 100 ps edges at 800 MHz |
| receiver to line | 10 fF of wire on dqs and dqsb |
| code | each code pin a DC source for codes 0 and 127 alone, then a PWL source that steps through the codes on the running strobe |
| line to its loads | 10 ohm and 20 fF (100 um) on each output |
| slicers | both `slicer` instances, DQ a one against Vref |
| deserialiser | its clock gates: every MOS of `rx_deser` whose gate is on dqs_d or dqs_db, listed by the bench from `blocks/rx_deser.sp`, drain and source tied to its rail |

The driver copies the receiver's last two stages because the receiver is
being redesigned apart; when its output stage changes, copy it again.

Codes 0 and 127 first run alone from their own operating points, two
strobe cycles each (run on by 1 ns if their second edge is not in): they
give the duty, the edges and the swing, and the two delays that place the
sweep. The sweep then runs every code in one transient on a running 800 MHz
strobe: two cycles at code 0, then a cycle a code, two where a tap-select
bit (code3 to code6) changes, each code set 200 ps after the last code's
expected output edge and timed on its last cycle (`sweep_plan`,
`schedule_deck`; `sweep_spans` and `windowed_delays` in `meas/delay.py`
find the one rising output edge in each code's span and fail on none or
two). The sweep's deck alone adds `bypass=1` to the solver options
(`SWEEP_OPTIONS`); the runs alone, which give the duty, keep the options
without it (see Cost). After each transient the bench writes ngspice's
`rusage all` into `ngspice.log` in its run folder: time points, rejected
points, iterations, and the load, factor and solve times. The steady strobe's edges are the ones that sample a read burst's
bits; the first edge after a static preamble runs through other node
levels (below).

| figure | meaning |
|---|---|
| `nonmonotonic_steps` | adjacent codes whose delay (dqs rising to dqs_d rising) does not increase: the row `line_monotonic` |
| `range_ps`, `step_ps`, `step_min_ps` | delay(127) - delay(0), the largest and the smallest step, with their codes |
| `cell_ps`, `unit_ps` | C (mean tap step) and f (mean fine span of a tap / 7) |
| `cell_minus_7unit_ps`, `_max_ps`, `_b1_ps` .. `_b15_ps` | every tap boundary, from tap 0 to 1 (codes 7 to 8) to tap 14 to 15 (codes 119 to 120) |
| `duty_ps` | (dqsb to dqs_db) - (dqs to dqs_d), rising, second edges, the larger of codes 0 and 127 (their runs alone) |
| `range_first_edges_ps` | delay(127) - delay(0) of the first edges after the preamble, from the two runs alone |
| `edge_ps`, `swing_frac` | the slowest 20 to 80% edge of the even slicer's clock, its swing over vdd |
| `cpu_s` | the bench's CPU seconds |

16 taps have 15 boundaries.

## Figures of the line bench

From `signoff sim signoff/dqs_dly.toml line --corner C --schematic` on the
kept line (code drivers, fine driver 2.85 / 1.63 um), and from
`signoff run signoff/dqs_dly.toml -j 2` on the extracted layout
(layout/dqs_dly.py at ed1e9bc, its GDS built at 00:44; DRC, LVS and
extraction passed, SIGNOFF PASS, area 3,273 um2, 838 fF of wiring):

| figure | tt | ss | ff | tt, extracted | ss, extracted | ff, extracted | row |
|---|---|---|---|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 | 0 | 0 (`line_monotonic`) |
| range_ps | 946.2 | 1,223 | 758.7 | 1,134 | 1,477 | 910.7 | |
| step_ps (code) | 8.51 (89) | 10.80 (2) | 7.22 (17) | 20.31 (16) | 41.78 (96) | 14.40 (96) | |
| step_min_ps (code) | 6.57 (103) | 8.39 (95) | 5.10 (15) | 5.73 (28) | 7.21 (6) | 4.40 (4) | |
| cell_ps C / unit_ps f | 59.59 / 7.48 | 77.05 / 9.63 | 47.77 / 5.98 | 71.83 / 7.89 | 93.62 / 9.82 | 57.56 / 6.64 | |
| C - 7 f, smallest / largest | 6.92 / 7.58 | 9.49 / 10.08 | 5.11 / 6.57 | 13.61 / 20.31 | 16.06 / 41.78 | 8.56 / 14.40 | |
| insertion_ps (code 0) | 583.9 | 797.3 | 431.1 | 725.7 | 977.6 | 549.4 | |
| duty_ps | 0.30 | 0.40 | 0.24 | 0.32 | 0.37 | 0.27 | |
| edge_ps (slowest 20 to 80%) | 40.4 | 51.6 | 32.2 | 45.3 | 61.7 | 36.3 | |
| swing_frac | 1.047 | 1.047 | 1.042 | 1.052 | 1.052 | 1.044 | |
| cpu_s | 351 | 469 | 310 | 618 | 739 | 636 | |

The extracted ff run of `signoff sim` before the whole run gave the same
figures (601 CPU-s).

Every tap boundary, ps (b1 is codes 7 to 8, b15 codes 119 to 120):

| boundary | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.12 | 7.17 | 7.34 | 7.22 | 7.38 | 7.22 | 7.37 | 6.92 | 7.14 | 6.93 | 7.10 | 7.24 | 7.27 | 7.35 | 7.58 |
| ss | 9.69 | 9.64 | 9.62 | 9.53 | 9.71 | 9.49 | 9.84 | 9.50 | 9.67 | 9.65 | 9.70 | 9.55 | 9.69 | 9.67 | 10.08 |
| ff | 6.18 | 5.44 | 6.01 | 6.19 | 6.28 | 5.56 | 5.57 | 6.25 | 6.38 | 5.11 | 6.34 | 5.40 | 5.73 | 5.67 | 6.57 |
| ff, extracted | 12.40 | 13.82 | 13.62 | 9.13 | 10.54 | 11.91 | 11.25 | 11.03 | 10.04 | 11.03 | 10.51 | 14.40 | 8.56 | 8.68 | 9.61 |
| tt, extracted | 18.81 | 20.31 | 19.97 | 13.83 | 14.65 | 16.33 | 15.22 | 19.82 | 16.54 | 17.50 | 16.89 | 18.32 | 13.61 | 13.73 | 15.24 |
| ss, extracted | 27.34 | 29.85 | 29.14 | 25.80 | 21.27 | 22.64 | 22.21 | 16.06 | 24.08 | 24.08 | 26.19 | 41.78 | 21.19 | 21.99 | 23.14 |

On the schematic the boundaries meet what was set: the smallest at ff near
5.5 ps (5.11), the largest at ss at most 12 ps (10.08); tt sits at 6.92 to
7.58, a little under the 7.5 to 10 ps first aimed at, because the ratio from
ff to ss came out 1.6 and from ff to tt only 1.2. The spread over the 15
boundaries is 0.66 ps at tt, 0.59 at ss and 1.46 at ff (the 10 ps step reads
each within about 0.5 ps, see above).

### The extracted line

The drawn line is monotonic at tt, ss and ff (the row `line_monotonic`
is met), but its steps are those of another line:

- C grows 20 to 22% (at tt 59.59 to 71.83 ps) and f only 2 to 11% (at tt
  7.48 to 7.89): each chain node o carries about 1.3 fF of wiring and each
  m 0.9 fF, against a fine unit's 0.7 to 1.0 fF. The boundaries move up by
  5 ps at ff, 9 at tt and 14 at ss on average.
- The boundaries spread by 5.8 ps at ff, 6.7 at tt and 25.7 at ss (8.56 to
  14.40, 13.61 to 20.31, 16.06 to 41.78), against 1.46, 0.66 and 0.59 on the
  schematic, and the largest is at codes 95 to 96 at ff and ss. The tree's
  nodes carry unequal wiring (summed from the extracted netlist: a1 nodes
  of odd index 1.42 to 1.49 fF against 1.05 to 1.11 for even; b2_0 to b2_3
  1.95, 2.51, 2.22, 2.28 fF; a3 3.85 and a4 4.34 fF), but 0.4 to 0.6 fF does
  not explain 25 ps at ss. The coupling between signal nets does: with
  every coupling capacitor of the extracted netlist moved to ground (each
  end keeping its value), the ss boundaries sampled fall to 6.0 to 12.8 ps
  (table below). Across the tree's switches it speeds some taps' paths and
  not others: b2_1 to a3_0 carries 0.98 fF against 0.34 fF from b2_0 to
  a3_0, a3_1 to b2_2 0.80 fF against 0.34 fF to b2_3, and each odd a1 node
  0.36 fF to its a2 node. Across the fine switches it keeps an off load on
  f: f to u0, u1, u2 0.22, 0.36 and 0.48 fF.
- The fine loads' inner nodes u carry 0.69, 0.87 and 1.03 fF, so the three
  loads weigh 1 : 1.73 : 3.16 instead of 1 : 2 : 4; the fine steps run from
  4.40 ps (codes 3 to 4, where the largest load comes on and the two others
  go off) to 8.70 ps.

Line bench at ss on copies of the extracted netlist (`--codes`, five
boundaries, 10 ps step), boundary in ps; each row moves one class of
coupling capacitors to ground:

| coupling moved to ground | b1 | b4 | b8 | b12 | b13 |
|---|---|---|---|---|---|
| none (the signoff run) | 27.34 | 25.80 | 16.06 | 41.78 | 21.19 |
| every net to every net (1,309 capacitors) | 12.77 | 10.86 | 6.04 | 6.46 | 12.44 |
| code nets to taps, tree and chain (632) | 27.33 | 25.78 | 15.89 | 41.89 | 21.15 |
| code nets to code nets (107; c3 to c3b alone 35 fF) | 27.35 | 25.82 | 16.09 | 41.78 | 21.21 |
| tree to tree, taps to tree, taps to taps, chain to taps (408) | 21.88 | 20.06 | 15.44 | 15.62 | 21.73 |
| chain to chain, and the fine node, buffer and outputs (130) | 18.77 | 16.94 | 7.11 | 32.19 | 11.71 |

After those findings the drawing changed (layout/dqs_dly.py at 84d08c5:
tree nodes centred between their inputs, the coupling across the tree's
switches evened, the fine loads drawn as 1, 2 and 4 copies of the smallest).
`signoff sim signoff/dqs_dly.toml line --corner ss` on that layout (not a
whole signoff run; tt and ff not run on it): monotonic, range 1,471 ps,
largest step 16.39 ps (codes 119 to 120), boundaries 6.26 to 16.39 ps
(b1 to b15: 12.03, 10.39, 14.10, 14.12, 11.06, 6.26, 14.20, 15.95, 12.26,
8.03, 16.12, 11.56, 14.04, 12.49, 16.39), fine steps of tap 0 from 10.65 to
12.49 ps (the binary weights restored), C 92.53 and f 11.44 ps, duty
-0.24 ps, edges 61.7 ps, 897 CPU-s. The boundaries still spread by 10 ps
and the largest step is past 15 ps.

At ed1e9bc the largest step at ss, 41.78 ps, was far past the 15 ps of the slice's
`dqs_delay_step`, which the delay bench will judge once it takes the
extracted line. What it needs, in the drawing: the coupling across each tree switch
equal for both of its inputs (or kept small by spacing the input and output
wires), the fine node f apart from the u nodes, and the chain's o and m
nodes apart; the fine loads as seven equal units (code0 one, code1 two,
code2 four), each drawn alike, so that the wiring on u keeps the binary
weights; then f set again on the extracted line. By
estimate (not simulated), unit copies each drawn like today's unit 0 add
about 15% to the extracted f and move the extracted boundaries down by
about 7 ps at ff. The next section does it and measures each step.

### The extracted line repaired

Not kept: this line's extraction read 17.61 ps steps at tt in the slice's
delay bench and its schematic reversed at ss (doc/design-notes.md, the line
drawn, 15). The line in the tree is the drawing of 84d08c5 described
above; what follows records the attempt.

The line now has seven equal fine units (`dqs_dly_fu`, code0 one, code1
two, code2 four), drawn as one cell stepped seven times, each with its own
u; the mux tree balanced (each node centred between its two inputs); two
chain inverters (`Xs1`, `Xs2`) between the tree's output a4 and the fine
driver; and the fine driver at 1.49 / 0.85 um.

Each step was measured on the extracted layout by the line bench with
`--codes` (codes 0 to 8, 127 and both codes of every boundary, 38 runs; a
bench config under build/ that differs from `signoff/dqs_dly.toml` only in
that option and in the GDS it reads). A dash means the run was stopped
before those codes.

| step | layout | fine steps, codes 0 to 7, ps | boundaries, ps | range, ps | kept |
|---|---|---|---|---|---|
| before (ss) | 26e9ced | 7.20 to 11.28 at ss | b1 to b4: 25.80 to 29.85 at ss | 1,477 at ss | |
| seven unit cells, driver 2.85 / 1.63 um | 4b5c5ee | 6.00 to 8.04 at ff | 4.58 to 10.80 at ff (all 15) | 914.7 at ff | yes |
| dummy stubs so that t, a1, a2, b2, a3 carry equal wiring (within 14 aF), driver 2.68 / 1.53 um | 6256498 | 6.20 to 8.25 at ff | -0.43 to 12.73 at ff: b14 reversed | 911.6 at ff | no |
| stubs set against the measured boundaries of the seven-unit line instead | (before 6789aba) | 6.03 to 8.18 at ff, 9.64 to 11.36 at ss | b1 to b6 5.42 to 8.23 at ff; b1 to b5 14.85 to 20.57 at ss | 915.1 at ff, 1,483 at ss | no (superseded by the balanced tree) |
| two chain inverters before the fine driver, driver 2.68 / 1.53 um | 6789aba | 3.09 to 3.70 at ff, 6.16 to 6.57 at ss | b1 to b5 30.63 to 34.15 at ff, 43.52 to 48.60 at ss | 883.9 at ff | the inverters |
| driver 1.37 / 0.78 um | (scratch) | 6.48 to 7.60 at ff, 13.14 to 13.70 at ss | b1, b8, b15: 5.40, 8.80, 7.14 at ff; b1, b8: -5.89, -2.53 at ss | 909.6 at ff | no: reversed at ss |
| the two inverters minimum size | (scratch) | 6.67 to 7.65 at ff, 13.32 to 13.79 at ss | | 910.3 at ff | no: the same ratio |
| balanced tree (merged), driver 1.59 / 0.91 um | 9f7b3b3 | 5.33 to 6.56 at ff, 10.98 to 11.56 at ss | b1 to b5 15.07 to 17.34 at ff; b1 to b6 8.85 to 16.18 at ss | 899.2 at ff, 1,457 at ss | no: b3 16.18 at ss |
| driver 1.49 / 0.85 um | d0dee43 | see the figures below | | | yes |
| merged with the shield between a3 and a4 and the evened switch coupling (ss) | 40fe594 | 11.83 to 12.46 at ss | 1.68 to 13.13 at ss (all 15, none reversed) | 1,471.7 at ss | yes (not yet run over all 128 codes) |

What the steps showed:

- The seven units keep the binary weights: u carries 684.9 to 691.6 aF on
  every unit (unit 0 the most, beside the driver), so code1's units weigh
  1.98 and code2's 3.96 of unit 0. The boundaries moved down by about 3.5
  ps at ff and kept their pattern.
- Equal wiring per tree net is not equal delay per tap. With every t, a1,
  a2, b2 and a3 within 14 aF the boundaries spread more, and b14 reversed:
  each stub loads its net whichever tap is selected, but a wire beside a
  node that the selected switch joins to it costs nothing, and a wire beside
  a node that moves the other way costs twice. The extracted netlist shows
  it: a3_0 faced b2_1 with 979 aF along two parallel met2 tracks, which load
  a3_0 only while group 0 is selected. The balanced tree (each node centred
  between its inputs, a3 and a4 in met3) removes most of this by symmetry.
- The fine unit scales less than the cell from ff to ss when the fine
  driver's input is slow. a4 carries 4.3 to 5.2 fF of wiring behind two
  switches; with it, the extracted f grew 1.40 times from ff to ss against
  1.60 for C, so a line set for 5.5 ps at ff stood at 26 to 30 ps at ss.
  Two chain inverters sharpen the driver's input: f then grows 1.84 to 1.89
  times, the fine steps rise with the code instead of falling (6.48 to 7.60
  ps at ff), and f more than halved at the same driver.
- No driver meets both aims. With C growing 1.60 times and f 1.88 times
  from ff to ss, the boundary at ss is 1.60 C - 1.88 (7 f): a line with 5.5
  ps at ff reverses at ss (driver 0.78 um: -5.89 ps). The driver is set for
  the ss rows instead: boundaries at ss near 9 ps and the unit at ss near
  12 ps, which leaves the boundaries at ff near 13 ps.

#### Figures of the repaired line

The layout of that attempt (d0dee43: DRC clean in both decks, LVS 440 devices and 13
ports, 897.9 fF of wiring) extracted with capacitance only. The line bench
by `signoff sim signoff/dqs_dly.toml line --corner C`; the delay bench by
`signoff sim signoff/condax.toml delay --corner C`, which now takes the
drawn line through its `[[cell]]` layout key (dqs_rx, the slicers and the
deserialiser stay schematics). n/f: the delay bench at ff was started but
had not finished when these notes were written:

| figure | line, ss | line, ff | delay, ss | delay, ff | row |
|---|---|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 | n/f | 0 (`line_monotonic`, `dqs_delay_monotonic`) |
| range_ps | 1,463 | 902.7 | 1,464 | n/f | at least 650 at ff (`dqs_delay_range`) |
| step_ps (code) | 12.47 (21) | 14.04 (24) | 12.54 (109) | n/f | at most 15 at ss (`dqs_delay_step`) |
| step_min_ps (code) | 1.25 (80) | 5.65 (9) | 1.12 (80) | n/f | |
| cell_ps C / unit_ps f | 91.90 / 12.14 | 57.16 / 6.45 | 91.93 / 12.13 | n/f | |
| C - 7 f, smallest / largest | 1.25 / 11.95 | 10.11 / 14.04 | 1.12 / 12.05 | n/f | |
| insertion_ps (line alone) | 1,067 | 593.9 | 1,328 (1,066) | n/f | |
| duty_ps, or dcd_ps / line_dcd_ps | 0.37 | 0.33 | 0.47 / 0.43 | n/f | |
| edge_ps (slowest 20 to 80%) | 61.9 | 36.2 | 60.0 | n/f | |
| load_ff | | | 100.5 | n/f | |
| swing_frac | 1.050 | 1.045 | 1.050 | n/f | |
| cpu_s | 945 | 755 | 1,368 | n/f | |

Every tap boundary, ps:

| boundary | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| line, ss | 7.93 | 6.75 | 9.81 | 7.25 | 6.94 | 2.46 | 8.63 | 6.88 | 6.00 | 1.25 | 8.33 | 3.58 | 8.88 | 7.48 | 11.95 |
| delay, ss | 8.04 | 6.47 | 9.82 | 7.57 | 6.90 | 2.42 | 8.76 | 6.61 | 5.90 | 1.12 | 8.54 | 4.04 | 8.94 | 7.60 | 12.05 |
| line, ff | 12.92 | 11.85 | 14.04 | 12.58 | 11.66 | 10.87 | 12.99 | 11.43 | 11.53 | 10.11 | 12.81 | 11.45 | 12.66 | 11.31 | 11.75 |

The rows hold on the extracted line: monotonic, the largest step at ss
12.54 ps against 15, the range at ff 902.7 ps against 650 (line bench; the delay bench at ff had not finished). The aims do
not all hold:

| aim | extracted | |
|---|---|---|
| largest step at ss at most 12 ps | 12.54 ps (delay), 12.47 (line): the fine unit at ss | about 0.5 ps over |
| smallest boundary at ff near 5.5 ps | 10.11 ps (line) | set by the ss rows (item 13 of the design notes) |
| boundaries spread no more than on the schematic | 10.9 ps at ss (1.12 to 12.05), 3.9 ps (10.11 to 14.04, line) at ff | the c4 and c5 boundaries inside groups 1 and 2 (b6, b10, b12) stand 4 to 6 ps under the rest |

On the merged layout (40fe594, the shield and stubs of the design notes'
item 10 added) the line bench with `--codes` at ss gave the boundaries
8.00, 7.01, 9.56, 7.80, 6.69, 1.94, 9.07, 13.13, 5.97, 1.68, 8.95, 3.44,
8.94, 8.04 and 12.30 ps, fine steps 11.83 to 12.46 ps and a range of
1,471.7 ps (305 CPU-s): b8 rose from 6.88 to 13.13 ps, the rest moved by
under 1 ps. The whole sweeps above are on d0dee43; neither bench has run
over all 128 codes on the merged layout.

The low boundaries b6, b10 and b12 are where code4 or code5 flips inside
the balanced tree's middle groups; the layout's symmetry does not reach
them. The next step is the coupling of each tree node to its neighbours,
weighed by which switches join them to the path (the stubs showed that the
total wiring of a net is the wrong measure).

## The delay bench

### What it simulates

You get the read clock path as the slice wires it (`blocks/condax_slice.sp`):

| part | in the bench |
|---|---|
| DRAM strobe legs | POD pulses (VDDQ high, VDDQ/2 low, 80 ps edges, 800 MHz) through `dram_ohm` (40, 44, 36 ohm at tt, ss, ff) |
| pads | 200 fF on each leg, pad_esd's capacitance (pad_esd's diode stops the transient at t = 0, see rx_deser's notes) |
| receiver | `dqs_rx`, en high through 1 kohm |
| receiver to line | 10 fF of wire on dqs and dqsb |
| delay line | `dqs_dly`, each code bit a DC source through 1 kohm |
| line to its loads | 10 ohm and 20 fF of wire on each output (100 um) |
| loads | both `slicer` instances (DQ a one against Vref, held), and the deserialiser's clock gates (every MOS of `rx_deser` whose gate is on a slicer clock, drain and source tied to its rail, as in the line bench); `--loads full` puts the whole `rx_deser` there instead (qe, qo held, reset released at 40 ps), for comparison |

The circuit is read once through libngspice (`benches/ngshared.py`). Before
the sweep the bench solves the operating point at codes 0 and 127 (gmin
stepping, `noopiter`) and reads the deck again with every node held by `.ic`
(without `uic`) at code 0's operating point; the slicers' and the
deserialiser's latches are held in their code-0 state. Each code is then set
by `alter` on the seven code sources and runs as one transient. Its
operating point is a direct Newton solve of six iterations,
in which only the devices' inner body nodes move. The 34 nodes that a code
moves (the code pins and nets, the code drivers' outputs, the fine loads'
inner nodes) start at code 0's levels and settle once the transient releases
them: the bench fails a code whose code nets (c0 to c6b) sit more than 1 mV
off their levels when the strobe reaches the line (they read 0.0083 mV at
most at tt, ss and ff, printed as `code_net_error_mv`). Each run stops at the first time point
past the even slicer clock's rising mid-level (ngspice's `stop when`), and
its stop time is only the bound: the previous code's edge plus one mean step
plus 40 ps. A code whose edge comes later is run again 300 ps longer (twice
at most). Codes 0 and 127 run two strobe cycles and give the edge, load,
swing and duty figures.

### What it prints

| figure | meaning |
|---|---|
| `range_ps` | delay(127) - delay(0) |
| `step_ps` | the largest delay(k+1) - delay(k), at code `step_code` |
| `nonmonotonic_steps` | adjacent codes whose delay does not increase |
| `step_min_ps` | the smallest step, at code `step_min_code` |
| `cell_ps`, `unit_ps` | coarse cell C (mean tap step) and fine unit f (mean fine span of a tap / 7) |
| `cell_minus_7unit_ps`, `_max_ps`, `_b1_ps` .. `_b15_ps` | smallest and largest step across a tap boundary (C - 7 f, 0 to 15 ps), and every one |
| `insertion_ps`, `line_insertion_ps` | code 0: pad to slicer clock, and dqs to dqs_d (the line alone) |
| `line_range_ps`, `line_step_ps`, `line_nonmonotonic_steps` | the same sweep taken on the line alone |
| `edge_ps` | the slowest 20 to 80% edge of the slicers' clocks at codes 0 and 127 (rising and falling on dqs_d_e, rising on dqs_db_o) |
| `load_ff` | the load behind the output's wire resistor: the charge through it over a rising edge, over the swing |
| `swing_frac` | the slicer clock's swing over vdd, the smaller of codes 0 and 127 |
| `dcd_ps` | the duty the receiver and line add to the spacing of the two slicers' clocks (second edges) |
| `line_dcd_ps` | the same for the line alone, dqs to dqs_d against dqsb to dqs_db |
| `code_net_error_mv` | the code nets' largest distance from their levels when the strobe reaches the line, over every run (the bench fails past 1 mV) |
| `cpu_s` | the bench's own CPU seconds, parsing and every run included |

delay(k) is the time from the pad crossing (dqs_t = dqs_c, first rising) to
the even slicer's clock (dqs_d_e) at half vdd, first rising.

### Figures of the delay bench

From the schematic, on the kept line: ss by
`signoff sim signoff/condax.toml delay --corner ss`, ff by the same with
`--out build/signoff/delay-ff`; tt by the same bench code outside signoff
(its header and cells written as `benches/sim.py` writes them), run before
and after the change of each code's stop, with equal figures.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| range_ps | 945.6 | 1,223 | 759.7 | at least 650 at ff |
| step_ps (code) | 8.45 (89) | 10.83 (34) | 7.19 (105) | at most 15 at ss |
| nonmonotonic_steps | 0 | 0 | 0 | 0 |
| step_min_ps (code) | 6.60 (55) | 8.36 (31) | 5.10 (55) | |
| cell_ps C / unit_ps f | 59.55 / 7.48 | 77.04 / 9.63 | 47.85 / 5.98 | |
| C - 7 f, smallest / largest | 6.82 / 7.60 | 9.43 / 9.96 | 5.42 / 6.80 | |
| insertion_ps / line_insertion_ps | 793.9 / 583.0 | 1,058 / 796.3 | 600.3 / 429.8 | |
| edge_ps (slowest 20 to 80%) | 39.0 | 50.2 | 31.6 | |
| load_ff | 97.1 | 99.7 | 95.0 | |
| swing_frac | 1.048 | 1.048 | 1.040 | full swing |
| dcd_ps / line_dcd_ps | 0.49 / 0.45 | 0.57 / 0.54 | 0.61 / 0.65 | at most 5 |
| cpu_s | 592 | 789 | 1,418 (862 with noopiter, every figure equal) | 320 once the line is extracted |

Every tap boundary, ps:

| boundary | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.26 | 7.03 | 7.09 | 6.90 | 7.00 | 7.05 | 7.27 | 7.15 | 7.39 | 7.14 | 7.35 | 7.05 | 7.28 | 6.82 | 7.60 |
| ss | 9.69 | 9.46 | 9.55 | 9.43 | 9.70 | 9.60 | 9.64 | 9.51 | 9.72 | 9.51 | 9.47 | 9.44 | 9.67 | 9.73 | 9.96 |
| ff | 5.51 | 5.82 | 6.57 | 6.16 | 5.49 | 5.55 | 6.20 | 5.42 | 5.63 | 6.32 | 6.22 | 5.65 | 5.73 | 6.45 | 6.80 |

The clock buffer into 200 fF at ss (`python3 benches/sim.py
benches/dqs_dly_tb.sp --corner ss`, the kept line): edges 70.4 ps rising
and 75.8 ps falling at code 0, 70.7 and 75.9 at code 127 (at most 80),
swing 1.77 V at vdd 1.71 V (full swing, a little overshoot), duty through
the line 0.04 ps.

### Solver settings, and what they cost

| setting | why | measured |
|---|---|---|
| `.options klu=1` | half the factor time, same delays | 6.2 s against 9.5 s for one 1.2 ns run at tt, delays equal to 0.1 ps |
| `.ic` of the code-independent nodes | each operating point otherwise took dynamic gmin stepping (the latches) | at ff 2101 Newton iterations a code without, 539 with; code 9 moved by 0.1 ps |
| `.ic` of every node at code 0's operating point, a direct solve | 6 Newton iterations a code at tt and ff, against 38 to 50 by gmin stepping | see the cost table below |
| 10 ps largest time step | 20 ps moved a 2.7 ps boundary step to 6.9 ps at ff | against 1 ps and reltol 1e-4 on codes 7 and 8 at ff: 20 ps gave 6.92, 10 ps 2.97, reference 2.69 |
| no `bypass` | saved under 15% of the load time here, and moved delays in the first lane; tried again with the held operating points: about a fifth less CPU, but delays up to 0.41 ps later at ss (see the cost table below) | |

### The first lane's deck

`benches/delay.sp`, the first lane's sweep in one ngspice control loop (20 to
50 CPU-minutes a corner, a 20 ps time step), is gone: the signoff bench above
replaces it, and `make delay` runs that bench at tt, ss and ff.

## The line bench on a running strobe

From `signoff sim signoff/dqs_dly.toml line -j 3 --schematic` and
`signoff sim signoff/dqs_dly.toml line -j 3` (the extracted layout of
layout/dqs_dly.py, the kept drawing of 84d08c5), the bench on a running
strobe as described above, all three corners at once beside other runs:

| figure | tt | ss | ff | tt, extracted | ss, extracted | ff, extracted |
|---|---|---|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 | 0 | 0 | 0 |
| range_ps | 945.5 | 1,223 | 758.2 | 1,135 | 1,458 | 915.4 |
| step_ps (code) | 9.16 (57) | 10.91 (34) | 7.84 (89) | 14.60 (64) | 20.05 (120) | 10.04 (106) |
| step_min_ps | 5.91 | 8.18 | 4.01 | 3.82 | 6.63 | 0.18 |
| C - 7 f, smallest | 7.00 | 10.02 | 5.23 | 3.82 | 8.11 | 0.18 |
| C - 7 f, largest | 8.20 | 10.77 | 6.98 | 14.60 | 20.05 | 7.70 |
| insertion_ps (code 0, steady) | 580.1 | 788.2 | 428.5 | 746.7 | 1,005 | 562.2 |
| range_first_edges_ps | 945.8 | 1,223 | 758.9 | 1,138 | 1,472 | 915.3 |
| duty_ps | 0.30 | 0.40 | 1.27 | 0.36 | 0.27 | 0.42 |
| cpu_s | 365.9 | 315.6 | 390.7 | 523.4 | 514.9 | 588.5 |

| boundary | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.26 | 7.27 | 7.37 | 7.49 | 7.36 | 7.20 | 8.20 | 7.00 | 7.89 | 8.01 | 7.06 | 7.69 | 7.46 | 7.82 | 7.78 |
| ss | 10.20 | 10.15 | 10.12 | 10.23 | 10.37 | 10.13 | 10.47 | 10.02 | 10.40 | 10.25 | 10.50 | 10.23 | 10.33 | 10.38 | 10.77 |
| ff | 5.84 | 5.67 | 5.49 | 5.44 | 5.91 | 5.23 | 6.98 | 5.72 | 5.48 | 5.40 | 5.70 | 5.66 | 5.79 | 6.28 | 6.36 |
| tt, extracted | 6.70 | 5.81 | 7.75 | 6.77 | 6.04 | 3.82 | 6.64 | 14.60 | 7.52 | 4.95 | 7.90 | 4.78 | 6.94 | 5.29 | 8.48 |
| ss, extracted | 16.08 | 12.36 | 18.13 | 18.41 | 14.85 | 8.11 | 18.32 | 16.02 | 16.08 | 9.63 | 19.94 | 17.57 | 17.57 | 13.87 | 20.05 |
| ff, extracted | 3.67 | 3.09 | 4.33 | 4.36 | 2.93 | 1.64 | 3.88 | 7.70 | 2.10 | 0.18 | 3.40 | 1.62 | 2.18 | 1.17 | 2.63 |

Against the first edge after a static preamble (the same drawing's line
bench before, one run a code: range 1,138, 1,472 and 915.3 ps, largest step
14.82, 15.76 and 9.02 ps extracted), the steady edges of the extracted line
come 1.7 to 4.8 ps earlier at tt, 7.8 to 23.7 ps earlier at ss and 0.1 to
2.2 ps earlier at ff, more with every tap the edge passes, and the
boundaries at ss grow by 2 to 8 ps: at ss the drawn line's largest step on
a running strobe is 20.05 ps. The schematic's steady and first edges give
the same range within 0.7 ps. A strobe that runs is what samples a read
burst's bits, so the steady figures are the ones the slice works with.

Two checks of the sweep itself, at tt on the extracted line: with three
cycles at every tap change instead of two, no code moved by more than
0.17 ps; with one cycle at every code, the codes that change a tap-select
bit read up to 109 ps off (code 64), because the tree's nodes still carried
the last selection's edges when the next edge arrived.

## Cost

CPU seconds here were read on a machine shared with other runs (two of
these benches at once, and other work); compare them side by side only.

| bench | run | CPU-s | budget |
|---|---|---|---|
| `line`, schematic | tt, ss, ff | 351, 469, 310 | 650 for the whole `dqs_dly` configuration (DRC, extraction, LVS and three corners) |
| `line`, extracted (`signoff run`, with DRC 10 s, LVS 3 s, extraction 3 s) | tt, ss, ff | 618, 739, 636: 1,993 with the checks, three times the budget | |
| `delay`, schematic | tt, ss, ff before noopiter; ff with it | 592, 789, 1,418; 862 (every figure equal) | 320 a corner once the line is extracted |
| `line`, extracted, repaired line (d0dee43) | ss | 945 | |
| `line`, extracted, repaired line (d0dee43) | ff | 755 | |
| `delay`, extracted line (d0dee43) | ss | 1,368 | |
| `line`, schematic, running strobe | tt, ss, ff | 366, 316, 391 (three at once) | |
| `line`, extracted, running strobe (84d08c5 drawing) | tt, ss, ff | 523, 515, 589 (three at once, beside three more); 610, 713, 608 one run a code before | |
| `line`, extracted, running strobe, `bypass=1` on the sweep, two settling cycles | tt, ss, ff | 525.5, 454.2, 527.2 against 615.5, 532.2, 619.5 for the bench before, each pair side by side (two runs at once, beside other work) | |
| `delay`, receiver extracted, line schematic, every node held and each run stopped at its edge (819171a) | tt, ss, ff | 491.0, 630.7, 447.1 against 550.1, 691.6, 545.7 for the unchanged bench beside it (doc/design-notes.md, putting the slice together, 21) | 320 a corner |

A code costs its simulated time (the insertion, 0.4 to 1.1 ns, plus its
own delay) at about 2 CPU-s a nanosecond: the 10 ps largest time step sets
about 124 time points a nanosecond, at four Newton iterations each, and the
kit's BSIM4 devices take most of each iteration's load time. Levers tried:

| lever | bench | figures | CPU | kept |
|---|---|---|---|---|
| each code's operating point straight by gmin stepping (`noopiter`) | line | delays equal to 0.01 ps (12 codes at ff) | 70.3 to 54.3 CPU-s on those 12 codes | yes |
| the same | delay | equal at tt over all 128 codes | at ff each code's operating point took 179 iterations and 8.6 to 9.8 CPU-s, against 78 and 2.5 to 2.9 (three codes); at tt 2.6 to 3.1 against 2.2 to 2.7 CPU-s. A first whole-bench comparison at tt (592 against 790 CPU-s) ran beside other loads and misled | yes |
| the odd path held still during the sweep | line | delays 0.3 to 0.5 ps lower, boundaries within 0.05 ps | 70.9 against 70.3 CPU-s: bypass already skips still devices | no |
| eight fine codes a run, one pulse each, the fine bits changed between pulses | line | at 500 ps a pulse the tree's nodes had not settled and the second edge came 40 ps early; at 1.25 ns each run's first edge read 1.4 ps slower than the rest | a 1.25 ns period costs as much as a single edge | no |
| the deserialiser as its clock gates (`--loads gates`) | delay | rows within 0.6%, but the clock edges 1 ps (3%) slower and the load 4% higher | 592 to 493 at tt, with `noopiter` | no at first (the edges moved by more than 1%) |
| the same, judged on the rows alone | delay, receiver extracted, line schematic, tt and ff | range 946.7 and 946.6 ps, 759.8 and 759.8; step 8.576 and 8.586, 7.232 and 7.234 ps (0.12% at most); monotonic both; every delay 0.7 to 1.0 ps later; edge 39.15 and 40.22 ps, load 97.0 and 100.9 fF (information here: the edge budget is judged on `dqs_dly_tb`) | 802 to 549 at tt, 810 to 500 at ff (beside other runs) | yes: the rule is on the rows |
| each code stopped one mean step and 40 ps past its expected edge, not two and 80 ps | delay | equal at tt | about 3 to 4% less simulated time, by arithmetic | yes |
| a 20 ps largest step | line | boundaries 2 ps high at tt | 7.6 against 11.2 CPU-s (four codes) | no |
| trtol 1 or 0.5 and no largest step | line | as 10 ps, or better at 0.5 | 14.3 and 19.0 against 11.2 CPU-s | no |
| `bypass=1` on the sweep's deck alone, the runs alone without it | line, extracted, all 128 codes, tt, ss, ff | range, largest step, monotonic steps and duty within 0.40% (the largest step 20.05 to 19.97 ps at ss; range, step and duty equal at tt and ff); every delay within 0.30 ps (code 80 at tt; 0.20 at ss and ff) | 615.5 to 525.5 at tt, 532.2 to 454.2 at ss, 619.5 to 527.2 at ff: 14.6 to 14.9%, each pair side by side | yes |
| two settling cycles at code 0, not three | line, codes 0 to 15 and 56 to 71, tt | every delay equal to 0.01 ps | a cycle of 146 | yes |
| `bypass=1` in both decks | line, codes 0 to 15 and 56 to 71, tt | delays within 0.10 ps, but code 0's duty 0.3589 to 0.3780 ps (5.3%) | 195.8 to 172.0 CPU-s | no: bypass on the sweep alone |
| gear with bypass, as the lane | line, all codes, tt | range 0.97%, largest step 14.60 to 15.85 ps, duty 7.8%, delays up to 12.4 ps | 613.0 to 557.4 | no |
| a 12.5 ps largest step | line, codes 0 to 15 and 56 to 71, tt | delays up to 2.3 ps, b1 6.70 to 7.11 ps | 18% fewer points | no |
| `abstol=1e-10`, `vntol=1e-5` | the same | delays equal to 0.01 ps | iterations 0.8% and 1.7% fewer, CPU within the machine's noise | no |
| `trtol=10` on the sweep | the same | delays up to 0.48 ps | 1.2% fewer points | no |
| `reltol=2e-3` on the sweep, with bypass | the same, against the kept bench | delays up to 0.52 ps | 1.8% fewer points, 141.9 against 145.6 CPU-s | no |
| one cycle where code3 alone changes | the same | code 8 read 9.47 ps late | 8 cycles of 146 | no |

The line bench's trial flags are `--option` (both decks), `--sweep-options`
(the sweep's deck alone; `''` for none), `--tmax`, `--settle`,
`--coarse-cycles`, `--coarse-bit` and `--codes`. The trials on codes 0 to 15
and 56 to 71 ran the bench directly, with the `SIGNOFF_` variables of a
`signoff sim` run at tt (its header and extracted netlist); each run's
`ngspice.log` holds ngspice's `rusage all` after each transient.
| each code's operating point a direct solve, the code-independent nodes held | delay, codes 0 to 16 and 127 (the screening codes below) | equal at tt | 23 to 25 Newton iterations at tt; at ff it failed after 100 every code, then gmin stepping (149 to 151) | no |
| `.nodeset` of the 34 nodes a code moves, at code 0's levels | delay, screening codes | | 13 to 15 iterations at tt, the same failure at ff; with `noopiter` 51 to 53 | no |
| `uic` from code 0's operating point | delay, tt | the kit's inner body nodes start at 0 V (`.ic` cannot reach them): dqs_d at 0.67 V at t = 0, the first delay read 2.5 ps | | no |
| every node held at code 0's operating point, a direct solve | delay, screening codes at tt, ss, ff | every delay within 0.02 ps; the code nets 0.008 mV off their levels when the strobe reaches the line | 6 iterations a code against 38 to 50; codes 1 to 16 at tt 50.5 against 63.4 s of analysis, each run beside another (the transient 6% longer: the code nets settle in it) | yes |
| 10 ps past the expected edge, not 40 | delay, screening codes at tt | code 4 0.11 ps earlier | 1.8% fewer iterations | no |
| each run stopped at the first time point past the slicer clock's edge (`stop when`) | delay, screening codes at tt | every delay equal as printed | about 40 ps of simulated time a code | yes |
| gear, with or without bypass | delay, screening codes at tt | 2.7 to 16.1 ps later | | no |
| bypass=1 | delay, all 128 codes at tt and ss | 0.03 to 0.14 ps later at tt, 0.16 to 0.41 at ss | 442 against 641 CPU-s at tt, 528 against 681 at ss | no |
| bypass=1 with reltol 1e-4 | delay, screening codes at ss; all 128 codes at tt, ss, ff | -0.06 to +0.14 ps; over 128 codes -0.13 to +0.14 ps at ss, but -0.63 to +1.12 at tt and -6.13 to -1.15 at ff (largest step 8.670 against 8.546 and 7.780 against 7.213 ps) | 83.3 against 89.2 CPU-s, 8% more time points; 492.1 against 539.2 over 128 codes at ss | no |
| the strobe as a behavioural pwl(time) source, no breakpoints | delay, screening codes at tt | 0.29 to 1.39 ps later | 134 to 136 time points a code | no |

Neither bench meets its budget. What is left: fewer simulated nanoseconds a
code, which needs codes that share a run without the settling error found
above (for example a real strobe train with a quiet cycle before each
measured edge), or fewer devices in motion in the delay bench. With its
operating points held, the delay bench spends about three quarters of its
CPU in the codes' transients; bypass moved the delays there, alone or with
a tighter reltol (up to 6 ps at ff).
