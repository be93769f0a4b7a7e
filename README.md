# CONDAX

CONDAX is a DQ slice of a graphics-style memory controller on SKY130 at
1.8 V: a 1.6 Gb/s pseudo-open-drain (POD) driver with 40 ohm on-die
termination to VDDQ, a forwarded differential DQS, a 1:8 read path with two
StrongARM slicers on a per-phase Vref, a 7-bit DQS delay line, and
SystemVerilog logic that calibrates and trains it. What sets it apart is
in-situ calibration of the real output driver, with no replica and no added
pin: an ODT leg is trimmed against the 240 ohm resistor on the ZQ pin by its
comparator at VDDQ/2, its code sets every ODT leg, and then the DQ driver
pulls down against its own ODT while its own DQ slicer compares the pad with
VDDQ/2. The same slicer, swept in time by the DQS delay line, times the
driver's edges to set its slew and duty codes.

The transistors hold one DQ with the DQS pair and ZQ; the logic and the C++
link model around it hold all eight DQ bits.

```
 logic, 100 MHz (rtl/)           transistors, VDD = VDDQ = 1.8 V (blocks/)                          bench (channel/)
 condax_ctrl --d[15:0]--> tx_ser --dq_o--> condax_pad: tx_drv, 2 odt_gate, 6 odt_leg, pad_esd == DQ ==== short | long (+2 neighbours) ==== DRAM model
   sequencer   dqs_ph ->         --dqs_o/dqs_ob--> condax_pad x2 ======================== DQS_t, DQS_c ========================  40 ohm POD,
   PRBS7 gen/chk                                                                                                                 Rtt, 200 fF
   registers   <-- q[7:0], rclk -- rx_deser <-- slicer (e, o) <-- DQ pad      dqs_rx <-- DQS pads
   cal loops                                      ^ vref_e, vref_o              | en
   read FIFO                                      vref_dac (one ladder,         v
               <-- zq_hi --------- condax_zq      two trees, vmid)            dqs_dly (7 bit) --> dqs_d, dqs_db
                                   (odt_leg, slicer on vmid; 240 ohm on the board)

 model/: the Verilated condax_ctrl in a bit-by-bit link fed by each corner's tables (benches/corner/characterise.py)
```

## Signals

| signal | direction | domain | what |
|---|---|---|---|
| `DQ` | inout | VDDQ | the data pin: POD driver, six ODT legs, both slicers' inputs |
| `DQS_t`, `DQS_c` | inout | VDDQ | the strobe pair: two driver copies for writes, the receiver for reads |
| `ZQ` | analog | VDDQ | one ODT leg and the ZQ comparator; 240 ohm to ground on the board |
| `ck0`, `ck90`, `ck180`, `ck270` | in | VDD | 800 MHz clock phases |
| `wclk` | out | VDD | 100 MHz, the logic's clock, made by `tx_ser` |
| `reg_we`, `reg_addr`, `reg_wdata`, `reg_rdata` | in, out | VDD | the logic's registers (`rtl/README.md`) |
| `VDD`, `VDDQ`, `VSS` | supply | | 1.8 V core and I/O, ground; the ODT legs draw from `VDDQ` on a pin of their own in the benches |

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supplies | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 25 | 105 | C |
| data rate | | 1.6 | | Gb/s |
| pull-down and ODT after calibration (three corners) | 39.5 | 40.3 | 41.0 | ohm |
| pin capacitance, legs and driver off (three corners) | 0.72 | 0.81 | 0.93 | pF |
| timing window, long channel, model, the receiver extracted (three corners) | 0.372 | 0.418 | 0.444 | UI |
| training of 8 bits, model (three corners) | 68.0 | 68.4 | 68.5 | us |
| DQS receiver duty at 150 mV, extracted (three corners) | 1.72 | 2.79 | 4.08 | ps |
| energy, termination DC excluded, tt, the receiver extracted | | 4.73 | | pJ/bit |

## Views

| view | state |
|---|---|
| schematic | every block as hand-written SPICE on the kit's devices (`blocks/`), with junction areas and estimated wire loads on the nets between blocks |
| schematic simulation | the `lane`, `blocks`, `cal` and `delay` benches at tt, ss and ff in CI; each block's own bench (`benches/NAME_tb.sp`) at tt, ss, ff and four crossed corners (`doc/crossed-corners.md`) |
| logic | `rtl/`, synthesisable SystemVerilog; Verilator lint clean; the Icarus reset test; the `logic` bench around the model |
| model | `model/`, C++17 around the Verilated logic; unit tests; trains on each corner's characterised tables in the `blocks` and `lane` benches |
| layout | `dqs_rx` and `dqs_dly` drawn, each by one script of its own (`layout/dqs_rx.tcl` in Magic, `layout/dqs_dly.py` with KLayout's Python module), built into `build/layout/` by `make layout` in CI; no GDS is kept in git; the other blocks are not drawn |
| DRC, LVS, extraction | both drawn blocks in CI: no violation in the kit's KLayout deck and in Magic's full rules, a netgen match, Magic's extraction (capacitance only) (`signoff/dqs_rx.toml`, `signoff/dqs_dly.toml`) |
| extracted simulation | the `rx` bench on the drawn receiver and the `line` bench on the drawn line, each alone, at tt, ss and ff; the `lane`, `blocks` and `delay` benches simulate the receiver's extraction inside the slice and the line's schematic, since the extracted line missed the delay step row there (`signoff/pending`: line-in-slice) |
| logic flow | not built yet (`signoff/pending`: flow) |

## Results

You read here figures from runs made on 2026-12-22 on this 8-core, 24 GB
machine, each named with what it simulated. "Schematic" means ngspice 45 on
the kit's devices with junction areas and estimated wire loads; "extracted"
means the drawn block's layout extracted by Magic (capacitance only) in
place of its schematic, the other blocks staying schematics. "Model" means
the C++ link model around the Verilated logic, fed by tables that the same
bench characterised at that corner. A PRBS7 run proves no low error rate:
each is a count of the bits simulated (128 compared a run, four runs a
corner).

| run | what it simulated |
|---|---|
| CI e41eb5f | `.ci/run` in a fresh clone with an empty HOME at commit e41eb5f, nothing else running: every configuration whole; in the slice the drawn receiver's extraction (with its keep-alive) and the line's schematic (`signoff/pending`: line-in-slice). `signoff/condax.toml` SIGNOFF OPEN (the flow's three rows and `logic_failures` pending), `signoff/dqs_dly.toml` and `signoff/dqs_rx.toml` SIGNOFF PASS |
| CI 1b55f85 | the run before, with the earlier tx_drv (a base and slew fingers on one pull-down gate): every configuration whole; in the slice the drawn receiver's extraction (with its keep-alive) and the line's schematic (`signoff/pending`: line-in-slice). `signoff/condax.toml` SIGNOFF OPEN (the flow's three rows pending), `signoff/dqs_dly.toml` and `signoff/dqs_rx.toml` SIGNOFF PASS |
| CI e224ede | an earlier `.ci/run` with both drawn blocks extracted in the slice (the receiver without its keep-alive, the line a later drawing with seven unit cells, not kept), stopped after `signoff/condax.toml`: its delay bench missed `dqs_delay_step` with that extracted line (17.61 ps at tt, 17.28 at ff) |

The trained codes, found by the logic on the model at each corner (blocks
bench, CI e41eb5f; Vref and DQS from the lane):

| code | tt | ss | ff |
|---|---|---|---|
| ODT (ZQ), pull-down | 32, 29 | 52, 54 | 14, 8 |
| slew, duty | 4, 7 | 6, 10 | 1, 3 |
| Vref even, odd | 40, 40 | 42, 41 | 38, 38 |
| DQS delay | 72 | 21 | 28 |

The lane (CI e41eb5f: the receiver extracted, the line's schematic), with
both drawn blocks extracted beside it at tt and ff (CI e224ede, the earlier
tx_drv):

| row (limit) | tt | ss | ff | tt, both extracted | ff, both extracted | state |
|---|---|---|---|---|---|---|
| PRBS7 errors, four runs (0) | 0 | 0 | 0 | 0 | 0 | met |
| bits compared, shortest run (127) | 128 | 128 | 128 | 128 | 128 | met |
| read eye height, long channel (150 mV) | 304.6 | 281.0 | 327.8 | 303.9 | 331.2 | met |
| read eye width, long channel (0.45 UI) | 0.628 | 0.659 | 0.621 | 0.625 | 0.647 | met |
| model's eye width against the transistors' (20 %) | 11.89 | 9.07 | 11.63 | 12.38 | 11.98 | met |
| energy, termination DC excluded (stretch, 20 pJ/bit) | 4.73 | 4.54 | 5.04 | 3.61 | 3.79 | met |
| long read: sampling phase and the eye's centre (no limit) | 0.526, 0.510 UI | 0.506, 0.508 UI | 0.527, 0.512 UI | 0.403, 0.510 UI | | |
| write margin at the DRAM's sampler, setup and hold, long channel (no limit) | 168.9, 232.9 ps | 182.4, 212.3 ps | 132.7, 232.4 ps | 108.1, 198.8 ps | 31.1, 103.0 ps | (review R2) |
| MOS in a write run, a read run (900, 1,400) | 1,416, 1,569 | | | 1,126, 1,767 | | over (`budget-lane-mos`) |

The long read now samples within 0.02 UI of its eye's centre at every
corner: before the receiver's keep-alive its first strobe edge after the
preamble came 85 ps late, the model's delay table timed that edge, and the
steady edges sampled 0.107 UI early at tt (CI e224ede).

The other rows (CI e41eb5f):

| row (limit) | tt | ss | ff | source | state |
|---|---|---|---|---|---|
| pull-down after calibration, three pins (36 to 44 ohm) | 40.35 | 40.96 | 40.04 | blocks, receiver extracted | met |
| ODT after calibration, three pins (36 to 44 ohm) | 40.13 | 40.76 | 39.49 | blocks | met |
| pull-down, mean +-3 sigma of 30 mismatch samples (34 to 46 ohm) | 38.48 to 42.20 | 38.66 to 42.62 | 38.24 to 41.79 | schematic, cal | met |
| ODT, mean +-3 sigma of 30 mismatch samples (34 to 46 ohm) | 38.73 to 41.02 | 39.10 to 41.54 | 38.23 to 40.38 | schematic, cal | met |
| pad slew 20 to 80 %, lowest and highest, short channel (3.5 to 5.5 V/ns) | 3.91, 4.53 | 3.71, 4.39 | 4.03, 5.09 | blocks | met |
| pad slew on the long channel at the same codes (printed) | 4.07, 8.29 | 3.90, 8.21 | 4.43, 6.29 | blocks | no row |
| duty distortion at the pad, worst of the clock pattern and 4-UI runs, both channels (25 ps) | 6.61 | 9.87 | 9.99 | blocks | met |
| of which the clock pattern, the pad toggling every UI (own row, 25 ps) | 3.27 | 5.91 | 9.45 | blocks | met |
| timing window, long channel, 1e-12 (0.30 UI) | 0.418 | 0.372 | 0.444 | model, blocks | met (stretch 0.35 met too) |
| training of 8 bits (100 us) | 68.39 | 68.52 | 68.00 | model, blocks | met |
| DQS delay range (650 ps, binding at ff) | 945.1 | 1,223 | 758.6 | delay: receiver extracted, line schematic | met |
| DQS delay step (15 ps, binding at ss) | 8.55 | 10.89 | 7.21 | the same | met |
| DQS delay, non-monotonic steps (0) | 0 | 0 | 0 | the same | met |
| logic bench, failed cases (0) | 1 (ss/typical, the strobe's centring) | | | model, logic | open (`condax:spec:logic_failures`) |
| logic outputs unknown after reset (0) | 0 | | | Icarus, logic | met |
| open ZQ ends in a reported time-out (1) | 3 | | | model, logic | met |
| flow setup and hold slack, route violations | not built | | | | pending |
| pin capacitance, every leg and the driver off (own row, 1.0 pF) | 0.814 | 0.930 | 0.723 | blocks | met |
| pin capacitance, read state (printed) | 0.627 | 0.677 | 0.576 | blocks | |
| two-leg level (own row, 0.21 to 0.29 VDDQ) | 0.244 | 0.243 | 0.247 | blocks | met |

The energy adds each direction's idle path: the serialiser's clocking to
the reads and the DAC ladder to the writes, from short idle runs in the
lane. The window's terms are printed by the blocks bench (`window_*`)
against the budget in `doc/budgets.md`; through the drawn receiver the
strobe's duty term is 5.13, 5.36 and 4.58 ps at tt, ss and ff, and the
aperture term (33.3, 37.3, 30.1 ps) passes its 20 ps budget term. At ss the
strobe sits 18.3 ps (twice its offset) from the worst slicer's centre, the
largest term after the aperture: the logic's read centre is the middle of
the PRBS7 pass region (`signoff/pending`, `condax:spec:logic_failures`).

The duty distortion rows name the pattern: the clock pattern is the one each
DQS pad carries in a write, and the 4-UI runs are the one the logic's duty
step calibrates on. At the trained codes the long channel's pads rise at up
to 8.3 V/ns: the package's bond wire at the pad makes the first step of the
edge fast, and no row binds the long channel's slew. No row of the
specification bounds the write margin.

## The drawn receiver and line

You find each drawn block's own configuration in `signoff/`, judged alone
on its extracted layout (tree runs). Pictures: `doc/dqs_rx_layout.png`,
`doc/dqs_dly_layout.png`.

| block | DRC (KLayout deck, Magic's full rules) | LVS (netgen) | area | wiring |
|---|---|---|---|---|
| `dqs_rx` | no violation | match | 2,784 um2 | o2 and o2b 18.1 and 17.8 fF |
| `dqs_dly` | no violation | match, 400 devices and 13 ports | 3,602 um2 | 892 fF; the two paths' nets equal within 0.1 aF |

| figure | tt, extracted | ss, extracted | ff, extracted | tt, schematic | ss, schematic | ff, schematic |
|---|---|---|---|---|---|---|
| receiver duty at 150 mV, worst of 1.1, 1.35, 1.6 V common mode (`rx.duty_ps`, 5 ps) | 2.79 | 1.72 | 4.08 | 3.05 | 8.29 | 6.17 |
| receiver's first edge after a static preamble less a steady edge, ps (`first` bench, information) | 11.0 | 23.7 | 5.0 | 1.9 | 4.5 | 0.6 |
| line, non-monotonic steps (`line.nonmonotonic_steps`, 0) | 0 | 0 | 0 | 0 | 0 | 0 |
| line range, ps | 1,135 | 1,458 | 915.4 | 945.5 | 1,223 | 758.2 |
| line largest step, ps | 14.60 | 19.97 | 10.04 | 9.16 | 10.91 | 7.84 |
| line tap boundaries C - 7f, smallest and largest, ps | 3.85, 14.60 | 8.10, 19.97 | 0.21, 7.70 | 7.00, 8.20 | 10.02, 10.77 | 5.23, 6.98 |
| line duty, ps | 0.36 | 0.27 | 0.42 | 0.30 | 0.40 | 1.27 |

The receiver meets its row on the extracted block by a trim set on the
layout; its schematic misses it at ss and ff, and its two output edges are
not yet made alike (`signoff/pending`: rx-same-edges). Its delay is 310.9 ps
at ss on the schematic against a 250 ps budget (budget-rx-delay). The
line's extracted steps are those of another line: its tap boundaries grow
and spread with the wiring, so the slice keeps the line's schematic
(line-in-slice, dly-boundaries). Schematic figures of the receiver come from
the same `rx` bench with `--schematic`; the line's from its `line` bench on
the schematic of the same sizes (doc/notes/delay.md). The `line` bench times
a running strobe, whose steady edges sample a read burst's bits: on the drawn
line they come up to 4.8 ps (tt), 23.7 ps (ss) and 2.2 ps (ff) earlier than
the first edge after a static preamble, and its largest step at ss is 19.97
ps there against 15.76 on first edges (`signoff sim signoff/dqs_dly.toml line
-j 3`, with and without `--schematic`, beside other runs).

Three faults are planted so far. `tests/faults/zq_open_check.patch` (the ZQ
search's open-pin check with `||` for `&&`) is caught by the logic bench's
open-ZQ cases, `tests/faults/slew_load_polarity.patch` (the middle segment's
timer of `tx_drv` with the two lines of slew bit 3 swapped, so that its
weight-8 load is on at the fast codes) by the slew check of `tx_drv`, and
`tests/faults/dqs_rx_drain_via.patch` (the via under the x-half converter
nfet's drain left out of the drawn receiver) by LVS in `signoff/dqs_rx.toml`:
all three caught in CI e41eb5f.

## Blocks on their own benches

Each block's bench prints the figures its budget names (`doc/budgets.md`).
You run one with `python3 benches/sim.py benches/NAME_tb.sp --corner tt`
(`make blocks` runs all at tt). Figures from the schematic, from the runs
named in each block's notes file in `doc/notes/`, made on 2026-12-20 (dqs_rx and dqs_dly on 2026-12-21, tx_drv on 2026-12-22).

| block | figure (bench) | tt | ss | ff | budget |
|---|---|---|---|---|---|
| tx_ser | MOS | 299 | | | write run 900 in all |
| tx_ser | dq_o jitter, peak (tx_ser_tb) | 3.12 ps | 6.09 ps | 2.42 ps | 10 ps |
| tx_ser | DQS at dq_o mid-bit, error (tx_ser_tb) | 0.20 ps | 0.19 ps | 0.18 ps | 15 ps |
| tx_ser | dqs_o and dqs_ob crossing skew (tx_ser_tb) | 1.71 ps | 0.67 ps | 1.02 ps | 5 ps |
| tx_ser | power (tx_ser_tb) | 0.76 mW | 0.71 mW | 0.81 mW | 4 mW |
| tx_drv | MOS | 225 | | | |
| tx_drv | pull-down, 40 ohm code, largest step over 64 codes, calibration state (tx_drv_tb) | 30, 1.35 % | 57, 1.69 % | 8, 1.09 % | 2 % |
| tx_drv | slew codes with both edges in 3.5 to 5.5 V/ns, largest step (tx_drv_edge_tb) | 3 to 6, 21.4 % | 7 and 8, 9.9 % | 0 and 1, 27.3 % | a code in band, steps 10 % (missed at tt and ff) |
| tx_drv | duty largest step, range about code 8 (tx_drv_duty_tb) | 8.8 ps, -63 to +55 ps | 12.6 ps, -86 to +74 ps | 6.6 ps, -49 to +42 ps | 10 ps, plus or minus 40 ps (step missed at ss) |
| tx_drv | clock pattern against 4-UI runs, slew 4 to 15 by duty 0, 8, 15; segment gates within a UI (tx_drv_clock_tb) | -4.6 to +4.2 ps, all | -7.6 to +16.5 ps, all | -9.3 to -1.6 ps, all | every gate within a UI (missed at ss at slew 0 to 2 with duty 0 to 4) |
| tx_drv | power at 1.6 Gb/s, PRBS7, density 0.5 (tx_drv_prbs_tb) | 1.69 mW | 1.41 mW | 2.01 mW | 3 mW |
| odt_leg | 240 ohm code, largest step, linearity (odt_leg_tb) | 32, 1.45 %, 3.9 % | 55, 1.72 %, 4.3 % | 13, 1.22 %, 3.4 % | 2 %, 5 % |
| pad_esd | capacitance (pad_esd_tb) | 201 fF | 229 to 231 fF | 174 fF | 200 fF within 10 % (missed at ss and ff) |
| the pin | every leg and the driver off, read state (pin_cap_tb) | 0.776, 0.579 pF | 0.882, 0.676 pF | 0.681, 0.491 pF | 1.0 pF off (aim 0.6) |
| slicer | clk-to-q, aperture (slicer_tb, clock from a buffer with 76 ps edges into 200 fF at ss) | 178, 34.5 ps | 231, 39.7 ps | 135, 30.1 ps | 250 ps, 20 ps at ss (aperture missed) |
| slicer | clock load, offset at the calibration level (slicer_tb, slicer_cal_tb) | 100 fF, +0.8 mV | 104 fF, +0.2 mV | 97 fF, +2.0 mV | about 160 fF |
| slicer | offset sigma, 25 seeds (slicer_offset.py) | 6.07 mV | 6.43 mV | not run | 8 mV |
| vref_dac | MOS, worst DNL, settling 0 to 63 (vref_dac_tb) | 296, 0.0009 LSB, 34 ns | 0.0002 LSB, 43 ns | 0.00001 LSB, 26 ns | 0.5 LSB, 100 ns |
| dqs_rx | delay, duty at 150 mV (worst of 1.1, 1.35 and 1.6 V common mode), current (dqs_rx_tb, with the slice's 10 fF wire and the keep-alive) | 248.0 ps, -3.80 ps, 823 uA | 310.9 ps, -8.71 ps, 706 uA | 195.0 ps, -5.69 ps, 978 uA | 250 ps, 5 ps, 1 mA (delay missed at ss; duty missed at ss on the schematic, met on the extracted block) |
| dqs_dly | edge into 200 fF, rising and falling (dqs_dly_tb, repaired line) | | 70.5 to 76.2 ps | | 80 ps at ss |
| rx_deser | MOS, setup and hold margin (rx_deser_tb) | 208, 242 and 667 ps | 201 and 673 ps | 247 and 659 ps | 100 ps at ss |

## CI time and CPU

The last `.ci/run` (CI e41eb5f: a fresh clone with an empty HOME, signoff
on four cores, nothing else running) passed in 1,639 s of wall time and
7,563 CPU-s (user and system of every child, as `.ci/run` prints them).
Four benches ran at once, so each bench's CPU-s read somewhat above what it
costs alone. Its benches' own `cpu_s`:

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| `lane` (characterise, train, four PRBS7 runs) | 1,283 | 1,254 | 1,988 | 1,900 a corner (missed at ff) |
| of which the characterisation | 123 | 118 | 196 | at most 150 (missed at ff) |
| `blocks` (characterise, train, the pads) | 272 | 299 | 421 | 400 a corner (missed at ff) |
| of which the characterisation | 114 | 127 | 216 | at most 150 (missed at ff) |
| `cal`, 30 samples a corner | 255 | 271 | 334 | 350 a corner |
| `delay`, 128 codes, the receiver extracted and the line's schematic | 154 | 183 | 145 | 320 a corner |
| `logic` (no corner) | 13 | | | 100 |
| faults of `signoff/condax.toml` (the logic's open-ZQ check, the slew load) | 140 s of wall | | | 1,400 for four |
| `signoff/dqs_rx.toml`: DRC, extraction, LVS, `rx` at three corners | 6.3, 6.2 and 6.6 for `rx`, 8 s of wall | | | 250 |
| `signoff/dqs_dly.toml`: DRC, extraction, LVS, `line` at three corners | 133 | 142 | 133 | 650 in all |

The whole lies under the 12,000 CPU-s budget. CI 1b55f85, the run before
with the earlier tx_drv, took 12,461 CPU-s and 2,945 s (the lane 2,299,
2,106 and 2,817 CPU-s, the delay bench 374 to 496). Its line bench, which
nothing has changed since, read 343 to 383 CPU-s against 133 to 142 here, so
most of the drop is this machine: CPU seconds differ by a third or more
between the machines CI runs on. Each missed budget stands in
`signoff/pending`, with what was tried.

## Commands

On a fresh machine:

| command | what it does |
|---|---|
| `make test` | what CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, then the list of what is not met yet (`signoff/pending`) |
| `make lane` | the `lane` bench at tt: characterise, train on the model, four PRBS7 runs |
| `make layout` | the drawn receiver and line from their scripts into `build/layout/` |
| `make layout-png` | `doc/dqs_rx_layout.png`; `$PYTHON_EXE layout/dqs_dly_render.py` makes `doc/dqs_dly_layout.png` |
| `make blocks` | each block's own bench at tt |
| `make delay` | the `delay` bench at tt, ss and ff |
| `make crossed` | each block's shortest bench at the four crossed corners (outside CI) |
| `make model`, `make model-test` | the link model, and its unit tests |
| `make logic-bench` | the logic's self-checking bench around the model |
| `make rtl-lint`, `make rtl-reset`, `make rtl-check` | the logic through Verilator lint and Icarus, its reset test, its own cases |
| `make model-tables` | the model's committed tables at tt, ss and ff, from the `blocks` bench |
| `make slew-check` | `tx_drv`'s edge bench at tt, each slew code faster than the one below (the fault `slew_load_polarity`'s test) |
| `make tables` | the gm/ID and delay tables (`doc/sizing-tables.md`) |
| `make channel` | the channel ladders (`channel/channels.sp`, generated) |
| `make plots` | `doc/channel_loss.png`; it needs matplotlib, which `.ci/run` does not install (`pip install matplotlib`) |

## What the project needs

- `signoff`, the project's sign-off command (installed on these machines,
  `signoff help`). It runs the benches of `signoff/condax.toml` at the corners
  of the locked limits and holds each figure to the specification. Its last
  line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that everything that failed is on the pending list, `signoff/pending`,
  which CI prints; it is not a sign-off.
- ngspice 45 with its shared library (libngspice), the SKY130 kit under
  `$PDK_ROOT`, Python 3.11 with numpy and pytest, Verilator 5, Icarus Verilog,
  g++ with C++17, make, and for the drawn blocks Magic, Netgen, KLayout and
  KLayout's Python module (`$PYTHON_EXE`, or `pip install klayout`).
  `.ci/run` installs what is missing.

## The specification's rows and the budgets

The specification's rows, limits and corners are in
`signoff/condax.limits.toml`, a locked copy that the project never edits;
`signoff/condax.toml` includes it and adds the project's own rows (`pin_cap`,
`two_leg_level`). The block budgets, the CPU budgets and the timing window's
terms are in `doc/budgets.md`.

## Layout of the project

| path | what |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block (`blocks/README.md`: ports), the pad assemblies `condax_pad.sp` and the slice's top `condax_slice.sp` |
| `benches/` | block benches (`NAME_tb.sp`), the corner script (`benches/corner/`: runner, characterise, train, blocks, lane, cal), `lane.py`, `blocks.py`, `cal.py`, `delay_sweep.py`, `logic_bench.py`, `sim.py` (a deck at a corner outside signoff); the drawn blocks' benches `dqs_rx_chan.sp` (`rx`) and `line_sweep.py` (`line`) |
| `layout/` | one drawing script a drawn block (`dqs_rx.tcl`, `dqs_dly.py`), their picture makers and the line's path-matching report (`dqs_dly_match.py`) |
| `rtl/` | the logic (`rtl/README.md`: ports, registers, steps) and its tests |
| `model/` | the link model (`model/README.md`) and its committed tables (`model/tables/`, generated) |
| `channel/` | `rlgc.py` writes the board channels (`channels.sp`, generated); `dram.sp`, the DRAM model |
| `meas/` | the benches' measurements: PRBS7, alignment, the DRAM's write sampler, eye, energy, impedance, edges, delay, tables |
| `tests/` | unit tests (`tests/cases/`: inputs this project wrote; `tests/faults/`: planted bugs) |
| `signoff/` | `condax.toml` (the slice), `dqs_rx.toml` and `dqs_dly.toml` (each drawn block alone), the locked limits files, `pending` |
| `doc/` | `budgets.md`, `training.md` (calibration and training), `design_review.rst` (review table), `design-notes.md` (failures, causes, fixes), `crossed-corners.md`, `notes/` (each block's figures), `sizing-tables.md` (generated) |

## References

- "Dynamic multi-parameter calibration for output signals", a prior-art
  disclosure (2005): calibrating the real off-chip driver with no replica and
  no added pin, for impedance, slew rate and duty cycle.
- "A Well-Matched Pair (Comp Impedance Compensation)", a DRAM case-file article
  (2026): ZQ calibration against 240 ohm, Comp and ODT as the two sides of
  impedance matching, sweep-and-pick training.
