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
VDDQ/2. The same slicer, swept in time by the DQS delay line at 20%, 50% and
80% of the pad swing, times the driver's edges to set its slew and duty
codes.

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
| timing window, long channel, model, the receiver extracted (three corners) | 0.376 | 0.423 | 0.443 | UI |
| training of 8 bits, model, the longer of the two channels (three corners) | 62.6 | 62.8 | 63.5 | us |
| DQS receiver duty at 150 mV, extracted (three corners) | 1.72 | 2.79 | 4.08 | ps |
| energy, termination DC excluded, tt, the receiver extracted | | 4.75 | | pJ/bit |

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
| CI dbc960c | `.ci/run` in a fresh clone with an empty HOME at commit dbc960c, nothing else running, with the duty step timed at 50% and the model's strobe at the DQS pair's own crossing: every configuration whole, the same slice as CI 09f91fc. `signoff/condax.toml` SIGNOFF OPEN (the flow's three rows and `logic_failures` pending), `signoff/dqs_dly.toml` and `signoff/dqs_rx.toml` SIGNOFF PASS |
| CI 09f91fc | `.ci/run` in a fresh clone with an empty HOME at commit 09f91fc, nothing else running: every configuration whole; in the slice the drawn receiver's extraction (with its keep-alive) and the line's schematic (`signoff/pending`: line-in-slice). `signoff/condax.toml` SIGNOFF OPEN (the flow's three rows and `logic_failures` pending), `signoff/dqs_dly.toml` and `signoff/dqs_rx.toml` SIGNOFF PASS |
| CI 1e15fe1 | a `.ci/run` on the same code with a stricter log check in the bench runner `benches/sim.py`: the same verdicts and figures; its CPU and wall time are under "CI time and CPU" |
| CI e41eb5f | the run before, with the pull-down bank of 22, 52 and 22 units and a slew step that read three fixed samples: every configuration whole, the same verdicts |
| CI e224ede | an earlier `.ci/run` with both drawn blocks extracted in the slice (the receiver without its keep-alive, the line a later drawing with seven unit cells, not kept), stopped after `signoff/condax.toml`: its delay bench missed `dqs_delay_step` with that extracted line (17.61 ps at tt, 17.28 at ff) |

The trained codes, found by the logic on the model at each corner on each
channel (blocks bench, CI dbc960c; Vref and DQS from the lane, which runs
both channels at the long channel's codes):

| code | tt | ss | ff |
|---|---|---|---|
| ODT (ZQ), pull-down, both channels | 32, 29 | 52, 54 | 14, 8 |
| slew, duty, long channel | 4, 8 | 6, 10 | 2, 15 |
| slew, duty, short channel | 6, 8 | 8, 10 | 4, 8 |
| Vref even, odd, long channel | 40, 40 | 42, 41 | 39, 38 |
| DQS delay, long channel | 72 | 21 | 29 |

The lane (CI dbc960c: the receiver extracted, the line's schematic; both
channels at the long channel's codes), with both drawn blocks extracted beside
it at tt and ff (CI e224ede, an earlier tx_drv and slew step):

| row (limit) | tt | ss | ff | tt, both extracted | ff, both extracted | state |
|---|---|---|---|---|---|---|
| PRBS7 errors, four runs (0) | 0 | 0 | 0 | 0 | 0 | met |
| bits compared, shortest run (127) | 128 | 128 | 128 | 128 | 128 | met |
| read eye height, long channel (150 mV) | 304.9 | 280.9 | 325.6 | 303.9 | 331.2 | met |
| read eye width, long channel (0.45 UI) | 0.628 | 0.659 | 0.666 | 0.625 | 0.647 | met |
| model's eye width against the transistors' (20 %) | 11.89 | 9.07 | 8.85 | 12.38 | 11.98 | met |
| energy, termination DC excluded (stretch, 20 pJ/bit) | 4.73 | 4.54 | 5.05 | 3.61 | 3.79 | met |
| long read: sampling phase and the eye's centre (no limit) | 0.525, 0.510 UI | 0.505, 0.508 UI | 0.537, 0.508 UI | 0.403, 0.510 UI | | |
| write margin at the DRAM's sampler, setup and hold, long channel (no limit) | 178.4, 219.8 ps | 167.9, 194.0 ps | 101.9, 195.9 ps | 108.1, 198.8 ps | 31.1, 103.0 ps | (review R2) |
| MOS in a write run, a read run (900, 1,400) | 1,416, 1,569 | | | 1,126, 1,767 | | over (`budget-lane-mos`) |

The long read samples within 0.03 UI of its eye's centre at every
corner: before the receiver's keep-alive its first strobe edge after the
preamble came 85 ps late, the model's delay table timed that edge, and the
steady edges sampled 0.107 UI early at tt (CI e224ede).

The other rows (CI dbc960c):

| row (limit) | tt | ss | ff | source | state |
|---|---|---|---|---|---|
| pull-down after calibration, three pins (36 to 44 ohm) | 40.35 | 40.96 | 40.04 | blocks, receiver extracted | met |
| ODT after calibration, three pins (36 to 44 ohm) | 40.13 | 40.76 | 39.49 | blocks | met |
| pull-down, mean +-3 sigma of 30 mismatch samples (34 to 46 ohm) | 38.57 to 42.15 | 38.71 to 42.58 | 38.24 to 41.79 | schematic, cal | met |
| ODT, mean +-3 sigma of 30 mismatch samples (34 to 46 ohm) | 38.73 to 41.02 | 39.10 to 41.54 | 38.23 to 40.38 | schematic, cal | met |
| pad slew 20 to 80 %, lowest and highest, short channel at its trained codes (3.5 to 5.5 V/ns) | 4.28, 4.34 | 3.57, 4.30 | 4.78, 4.95 | blocks | met |
| pad slew 20 to 80 %, lowest and highest, long channel at its trained codes (own row, 3.5 to 5.5 V/ns) | 4.21, 4.55 | 3.76, 3.90 | 4.78, 5.20 | blocks | met |
| duty distortion at the pad, worst of the clock pattern (1010) and the 4-UI runs (0000 1111), both channels each at its codes (25 ps) | 17.49 | 14.67 | 12.15 | blocks | met |
| of which the clock pattern, the pad toggling every UI (own row, 25 ps) | 17.49 | 14.67 | 4.84 | blocks | met |
| timing window, long channel, 1e-12 (0.30 UI) | 0.409 | 0.377 | 0.431 | model, blocks | met (stretch 0.35 met too) |
| training of 8 bits, the longer of the two channels (100 us) | 71.94 | 73.27 | 72.94 | model, blocks | met |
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
strobe sits 19.7 ps (twice its offset) from the worst slicer's centre, the
largest term after the aperture: the logic's read centre is the middle of
the PRBS7 pass region (`signoff/pending`, `condax:spec:logic_failures`).

Each slew row names its channel, at the codes the logic trained on that
channel: the long channel, with the package's bond wire at the pad, trains a
slower code than the short one at every corner (slew 4, 6 and 2 against 6, 8
and 4). The lane runs both channels at the long channel's codes. The duty
distortion rows name the pattern: the clock pattern (1010) is the one each
DQS pad carries in a write, and the 4-UI runs (0000 1111) are the one the
logic's duty step calibrates on: it times the 50% crossings of their rise
and fall, and on the long channel the DQ pad's 4-UI distortion at the
trained code is -1.33, -1.45 and -1.93 ps at tt, ss and ff. At ff the long
channel trains the top duty code, 15. The logic's slew aim assumes VDDQ = 1.8 V,
so the pads land slowest at ss (3.57 V/ns, the short channel's rise) and
fastest at ff (5.20 V/ns, the long channel's rise). No row of the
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
all three caught in CI dbc960c.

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
| tx_drv | slew codes with both edges in 3.5 to 5.5 V/ns, largest step (tx_drv_edge_tb) | 3 to 9, 24.3 % | 9 and 10, 14.7 % | 0 to 4, 24.7 % | a code in band, steps 10 % (steps missed) |
| tx_drv | duty largest step, range about code 8 (tx_drv_duty_tb) | 8.7 ps, -64 to +54 ps | 12.6 ps, -86 to +74 ps | 6.8 ps, -49 to +42 ps | 10 ps, plus or minus 40 ps (step missed at ss) |
| tx_drv | clock pattern against 4-UI runs, slew 0, 4, 8, 12, 15 by duty 0, 8, 15; segment gates within a UI (tx_drv_clock_tb) | -12.6 to +6.2 ps, all | -16.1 to +35.1 ps, all but one | -29.4 to -2.1 ps, all | 20 ps either way, every gate within a UI (missed at ss at slew 0 with duty 0, and the 20 ps at ss and ff) |
| tx_drv | power at 1.6 Gb/s, PRBS7, density 0.5 (tx_drv_prbs_tb) | 1.66 mW | 1.41 mW | 2.01 mW | 3 mW |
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

CI 1e15fe1 (a fresh clone with an empty HOME, signoff on four cores,
nothing else running) passed in 1,502 s of wall time and
6,874 CPU-s (user and system of every child, as `.ci/run` prints them), with
the same verdicts and figures as CI 09f91fc. Four benches ran at once, so
each bench's CPU-s read somewhat above what it costs alone. Its benches' own
`cpu_s`:

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| `lane` (characterise, train, four PRBS7 runs) | 1,119 | 1,049 | 1,719 | 1,900 a corner |
| of which the characterisation | 156 | 156 | 284 | at most 150 (missed) |
| `blocks` (characterise, train on both channels, the pads) | 326 | 289 | 477 | 400 a corner (missed at ff) |
| of which the characterisation | 151 | 164 | 282 | at most 150 (missed) |
| `cal`, 30 samples a corner | 222 | 277 | 310 | 350 a corner |
| `delay`, 128 codes, the receiver extracted and the line's schematic | 128 | 151 | 123 | 320 a corner |
| `logic` (no corner) | 12 | | | 100 |
| faults of `signoff/condax.toml` (the logic's open-ZQ check, the slew load) | 133 s of wall | | | 1,400 for four |
| `signoff/dqs_rx.toml`: DRC, extraction, LVS, `rx` at three corners | 6.0 to 6.2 for `rx`, 7 s of wall | | | 250 |
| `signoff/dqs_dly.toml`: DRC, extraction, LVS, `line` at three corners | 137 | 125 | 142 | 650 in all |

The whole lies under the 12,000 CPU-s budget and inside the 30 minutes CI
aims at. The last `.ci/run`, CI dbc960c (the timed duty step), passed with
the same verdicts in 3,409 s and 15,049 CPU-s, over the 13,000 CPU-s
ceiling (`signoff/pending`, `budget-ci-cpu`). In that run the benches whose
code did not change read 2.5 to 3 times their CI 1e15fe1 figures (`delay`
379, 454 and 362; `cal` 599, 783 and 963), the lane 2,088, 1,913 and 3,528
and the blocks bench 637, 608 and 1,147: the machine ran slower that day,
and the step itself adds two edge transients to each characterisation and
about 9 us of training on the model. CI 724d72e, which adds these figures
to the documents, passed with the same verdicts in 3,461 s and 16,220 CPU-s.
CI 695f652 (one test and a design note added),
passed with the same verdicts in 1,787 s and 8,399 CPU-s. CI 09f91fc, on the same code but for the bench runner, read 39%
more CPU (9,565 CPU-s, 1,996 s; the lane 2,488 CPU-s at ff): CPU seconds on
this shared machine differ by a third or more from run to run. The
characterisation now takes the pad's edge at every slew code on both
channels (34 transients where it took 11), which costs it about 35 CPU-s
more at tt and ss and 65 to 90 at ff against CI e41eb5f, in both the lane
and the blocks bench. Each missed budget stands in `signoff/pending`, with what was
tried.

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
