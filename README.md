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
| pull-down and ODT after calibration (CI, three corners) | 39.5 | 40.6 | 41.2 | ohm |
| pin capacitance, legs and driver off (CI, three corners) | 0.72 | 0.81 | 0.93 | pF |
| timing window, long channel, model (CI, three corners) | 0.414 | 0.418 | 0.445 | UI |
| training of 8 bits, model (CI) | | 69.3 | 69.3 | us |
| energy, termination DC excluded, tt (CI) | | 3.28 | | pJ/bit |

## Views

| view | state |
|---|---|
| schematic | every block as hand-written SPICE on the kit's devices (`blocks/`), with junction areas and estimated wire loads |
| schematic simulation | the `lane`, `blocks`, `cal` and `delay` benches at tt, ss and ff in CI; each block's own bench (`benches/NAME_tb.sp`) at tt, ss, ff and four crossed corners (`doc/crossed-corners.md`) |
| logic | `rtl/`, synthesisable SystemVerilog; Verilator lint clean; the Icarus reset test; the `logic` bench around the model |
| model | `model/`, C++17 around the Verilated logic; unit tests; trains on each corner's characterised tables in the `blocks` and `lane` benches |
| layout, extraction, extracted simulation, DRC, LVS | not drawn yet (`signoff/pending`: layout) |
| logic flow | not built yet (`signoff/pending`: flow) |

## Results

Every figure below comes from CI's own run: `.ci/run` in a fresh clone with
an empty HOME on this 8-core, 24 GB machine, 2026-12-20, at commit 9cc0344
(the later runs at fa0b43c, 112dc5f and f869f96 gave the same figures), `signoff run
signoff/condax.toml`, read from each bench's `command.log` and signoff's
`spec/table.md`. "Schematic" means ngspice 45 on the kit's devices with
junction areas and estimated wire loads; nothing here is from an extracted
layout. "Model" means the C++ link model around the Verilated logic, fed by
tables that the same bench characterised on the schematic at that corner. A
PRBS7 run proves no low error rate: each is a count of the bits simulated
(128 compared a run, four runs a corner).

The trained codes, found by the logic on the model at each corner and used by
the transistor benches (`blocks` bench):

| code | tt | ss | ff |
|---|---|---|---|
| ODT (ZQ), pull-down | 32, 28 | 52, 53 | 14, 7 |
| slew, duty | 4, 6 | 13, 10 | 0, 10 |
| Vref even, odd | 40, 40 | 42, 41 | 38, 38 |
| DQS delay | 23 | 54 | 60 |

| row (limit) | tt | ss | ff | source | state |
|---|---|---|---|---|---|
| PRBS7 errors, four runs (0) | 0 | 0 | 0 | schematic, lane | met |
| PRBS7 errors, long write (0) | 0 | 0 | 0 | schematic, lane | met |
| PRBS7 errors, long read (0) | 0 | 0 | 0 | schematic, lane | met |
| bits compared, shortest run (127) | 128 | 128 | 128 | schematic, lane | met |
| read eye height, long channel (150 mV) | 298.1 | 275.2 | 329.0 | schematic, lane | met |
| read eye width, long channel (0.45 UI) | 0.642 | 0.655 | 0.621 | schematic, lane | met |
| model's eye width against the transistors' (20 %) | 9.40 | 9.73 | 11.53 | model and schematic, lane | met |
| pull-down after calibration, three pins (36 to 44 ohm) | 40.58 | 41.16 | 40.32 | schematic, blocks | met |
| ODT after calibration, three pins (36 to 44 ohm) | 40.13 | 40.76 | 39.49 | schematic, blocks | met |
| pull-down, mean and 3 sigma of 30 mismatch samples (34 to 46 ohm) | 40.19 +- 1.74 | 40.48 +- 1.78 | 39.87 +- 1.71 | schematic, cal | met |
| ODT, mean and 3 sigma of 30 samples (34 to 46 ohm) | 39.88 +- 1.15 | 40.32 +- 1.22 | 39.31 +- 1.08 | schematic, cal | met |
| pad slew 20 to 80 %, lowest and highest (3.5 to 5.5 V/ns) | 4.16, 4.54 | 3.84, 4.10 | 3.82, 4.91 | schematic, blocks | met |
| duty distortion at the pad (25 ps) | 7.7 | 16.0 | 1.9 | schematic, blocks | met |
| DQS delay range (650 ps, binding at ff) | 949.7 | 1227 | 762.6 | schematic, delay | met |
| DQS delay step (15 ps, binding at ss) | 8.87 | 11.38 | 7.48 | schematic, delay | met |
| DQS delay, non-monotonic steps (0) | 0 | 0 | 0 | schematic, delay | met |
| timing window, long channel, 1e-12 (0.30 UI) | 0.418 | 0.414 | 0.445 | model, blocks | met (stretch 0.35 met too) |
| training of 8 bits (100 us) | 69.34 | 68.79 | 67.36 | model, blocks | met |
| logic bench, failed cases (0) | 0 of 21 | | | model, logic | met |
| logic outputs unknown after reset (0) | 0 | | | Icarus, logic | met |
| open ZQ ends in a reported time-out (1) | 3 | | | model, logic | met |
| flow setup and hold slack, route violations | not built | | | | pending |
| energy, termination DC excluded (stretch, 20 pJ/bit) | 3.28 | 3.16 | 3.37 | schematic, lane | met |
| pin capacitance, every leg and the driver off (own row, 1.0 pF) | 0.814 | 0.930 | 0.723 | schematic, blocks | met |
| pin capacitance, read state (printed) | 0.627 | 0.677 | 0.576 | schematic, blocks | |
| two-leg level (own row, 0.21 to 0.29 VDDQ) | 0.245 | 0.243 | 0.248 | schematic, blocks | met |
| write margin at the DRAM's sampler, setup and hold, worst channel (the long one) | 112.0, 207.0 ps | 124.1, 84.3 ps | 33.3, 105.9 ps | schematic, lane | (review R2; no limit) |
| MOS in a write run, a read run (900, 1,400) | 1,100, 1,683 | | | schematic, lane | over (`budget-lane-mos`) |

The energy adds each direction's idle path: the serialiser's clocking (0.31
pJ/bit at tt) to the reads and the DAC ladder (0.18 pJ/bit) to the writes,
from short idle runs in the lane. The window's terms are printed by the blocks
bench (`window_*`) against the budget in `doc/budgets.md`.

The slower slew code that keeps the faster pad edge inside 5.5 V/ns at ff
(code 0, where CI's run at 38784ca had code 1 and 5.94 V/ns) costs the long
write at ff: its setup margin at the DRAM's sampler fell from 70.9 to 33.3
ps, with no bit in error (`doc/design-notes.md`, the logic, 12). No row of
the specification bounds the write margin.

Two faults are planted so far, and CI's run caught both:
`tests/faults/zq_open_check.patch` (the ZQ search's open-pin check with `||`
for `&&`), caught by the logic bench's open-ZQ cases (no time-out reported),
and `tests/faults/slew_finger_polarity.patch` (the weight-8 slew finger of
`tx_drv` with its two enables swapped), caught by the slew check of `tx_drv`
(`make slew-check`: slew code 8 no faster than code 7). On a patched tree,
run by hand with the logic as it stood before its slew step fitted the
faster edge, the logic trained slew code 8 at tt instead of 5, and the pads
then showed 2.39 to 2.92 V/ns (`doc/design-notes.md`, putting the slice
together, 7); that run was not repeated with the present logic.

## Blocks on their own benches

Each block's bench prints the figures its budget names (`doc/budgets.md`).
You run one with `python3 benches/sim.py benches/NAME_tb.sp --corner tt`
(`make blocks` runs all at tt). Figures from the schematic, from the runs
named in each block's notes file in `doc/notes/`, made on 2026-12-20.

| block | figure (bench) | tt | ss | ff | budget |
|---|---|---|---|---|---|
| tx_ser | MOS | 299 | | | write run 900 in all |
| tx_ser | dq_o jitter, peak (tx_ser_tb) | 3.12 ps | 6.09 ps | 2.42 ps | 10 ps |
| tx_ser | DQS at dq_o mid-bit, error (tx_ser_tb) | 0.20 ps | 0.19 ps | 0.18 ps | 15 ps |
| tx_ser | dqs_o and dqs_ob crossing skew (tx_ser_tb) | 1.71 ps | 0.67 ps | 1.02 ps | 5 ps |
| tx_ser | power (tx_ser_tb) | 0.76 mW | 0.71 mW | 0.81 mW | 4 mW |
| tx_drv | MOS | 129 | | | |
| tx_drv | pull-down, 40 ohm code, largest step over 64 codes, calibration state (tx_drv_tb) | 30, 1.35 % | 57, 1.69 % | 8, 1.09 % | 2 % |
| tx_drv | slew codes with both edges in 3.5 to 5.5 V/ns, largest step (tx_drv_edge_tb) | 3 to 7, 19.1 % | 13 to 15, 16.9 % | 0, 21.5 % | a code in band, steps 10 % (missed) |
| tx_drv | duty largest step, range about code 8 (tx_drv_duty_tb) | 7.9 ps, -58 to +45 ps | 11.6 ps, -80 to +62 ps | 6.1 ps, -44 to +34 ps | 10 ps, plus or minus 40 ps (missed at ss and ff) |
| odt_leg | 240 ohm code, largest step, linearity (odt_leg_tb) | 32, 1.45 %, 3.9 % | 55, 1.72 %, 4.3 % | 13, 1.22 %, 3.4 % | 2 %, 5 % |
| pad_esd | capacitance (pad_esd_tb) | 201 fF | 229 to 231 fF | 174 fF | 200 fF within 10 % (missed at ss and ff) |
| the pin | every leg and the driver off, read state (pin_cap_tb) | 0.776, 0.579 pF | 0.882, 0.676 pF | 0.681, 0.491 pF | 1.0 pF off (aim 0.6) |
| slicer | clk-to-q, aperture (slicer_tb, clock from a buffer with 76 ps edges into 200 fF at ss) | 178, 34.5 ps | 231, 39.7 ps | 135, 30.1 ps | 250 ps, 20 ps at ss (aperture missed) |
| slicer | clock load, offset at the calibration level (slicer_tb, slicer_cal_tb) | 100 fF, +0.8 mV | 104 fF, +0.2 mV | 97 fF, +2.0 mV | about 160 fF |
| slicer | offset sigma, 25 seeds (slicer_offset.py) | 6.07 mV | 6.43 mV | not run | 8 mV |
| vref_dac | MOS, worst DNL, settling 0 to 63 (vref_dac_tb) | 296, 0.0009 LSB, 34 ns | 0.0002 LSB, 43 ns | 0.00001 LSB, 26 ns | 0.5 LSB, 100 ns |
| dqs_dly | MOS, edge into 200 fF (dqs_dly_tb) | 386 | 70.8 to 75.9 ps | | 80 ps at ss |
| rx_deser | MOS, setup and hold margin (rx_deser_tb) | 208, 242 and 667 ps | 201 and 673 ps | 247 and 659 ps | 100 ps at ss |

## CI time and CPU

CPU seconds from each bench's own `cpu_s` in CI's run at commit f869f96
(`.ci/run` in a fresh clone, this 8-core machine, shared with other work).
CI gives `signoff run` two cores (`make test`, `SIGNOFF_CORES`) and the lane
two ngspice runs at once. That run took 71 minutes of wall time and 11,797
CPU-s by `.ci/run`'s own count, inside the 12,000 that keep a 2-core machine
inside CI's 120 minutes (about 98 minutes there). The wall time here misses
CI's aim of 30 minutes.

The margin is thin, and the count moves from run to run on this machine.
Four whole runs of the same benches gave: 11,052 (9cc0344) and 11,161
(fa0b43c) on four cores, 12,092 (112dc5f, four cores, over the 12,000) and
11,797 (f869f96, two cores). Two cores did not read fewer CPU-s than four
(`doc/design-notes.md`, the lane, 15). The run at 38784ca, on eight cores
with three lane runs at once, took 14,090.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| `lane` (characterise, train, four PRBS7 runs) | 2,265 | 2,087 | 3,021 | 2,000 a corner (missed, `signoff/pending`) |
| of which the PRBS7 runs | 1,913 | 1,802 | 2,573 | |
| `blocks` (characterise, train, the pads) | 340 | 352 | 535 | 400 a corner (missed at ff) |
| `cal`, 30 samples a corner | 412 | 447 | 598 | 12 a sample (360; missed) |
| `delay`, 128 codes | 400 | 470 | 436 | 150 a corner (missed) |
| `logic` (no corner) | 40 | | | 300 |
| faults `zq_open_check`, `slew_finger_polarity` | 189 s of wall time for both | | | 1,800 with the others |
| unit tests | 55 s of wall time | | | |

## Commands

On a fresh machine:

| command | what it does |
|---|---|
| `make test` | what CI runs: the unit tests, then `signoff run` on each configuration in `signoff/`, then the list of what is not met yet (`signoff/pending`) |
| `make lane` | the `lane` bench at tt: characterise, train on the model, four PRBS7 runs |
| `make blocks` | each block's own bench at tt |
| `make delay` | the `delay` bench at tt, ss and ff |
| `make crossed` | each block's shortest bench at the four crossed corners (outside CI) |
| `make model`, `make model-test` | the link model, and its unit tests |
| `make logic-bench` | the logic's self-checking bench around the model |
| `make rtl-lint`, `make rtl-reset`, `make rtl-check` | the logic through Verilator lint and Icarus, its reset test, its own cases |
| `make model-tables` | the model's committed tables at tt, ss and ff, from the `blocks` bench |
| `make slew-check` | `tx_drv`'s edge bench at tt, each slew code faster than the one below (the fault `slew_finger_polarity`'s test) |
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
  g++ with C++17, and make. `.ci/run` installs what is missing.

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
| `benches/` | block benches (`NAME_tb.sp`), the corner script (`benches/corner/`: runner, characterise, train, blocks, lane, cal), `lane.py`, `blocks.py`, `cal.py`, `delay_sweep.py`, `logic_bench.py`, `sim.py` (a deck at a corner outside signoff) |
| `rtl/` | the logic (`rtl/README.md`: ports, registers, steps) and its tests |
| `model/` | the link model (`model/README.md`) and its committed tables (`model/tables/`, generated) |
| `channel/` | `rlgc.py` writes the board channels (`channels.sp`, generated); `dram.sp`, the DRAM model |
| `meas/` | the benches' measurements: PRBS7, alignment, the DRAM's write sampler, eye, energy, impedance, edges, delay, tables |
| `tests/` | unit tests (`tests/cases/`: inputs this project wrote; `tests/faults/`: planted bugs) |
| `signoff/` | `condax.toml`, the locked limits files, `pending` |
| `doc/` | `budgets.md`, `training.md` (calibration and training), `design_review.rst` (review table), `design-notes.md` (failures, causes, fixes), `crossed-corners.md`, `notes/` (each block's figures), `sizing-tables.md` (generated) |

## References

- "Dynamic multi-parameter calibration for output signals", a prior-art
  disclosure (2005): calibrating the real off-chip driver with no replica and
  no added pin, for impedance, slew rate and duty cycle.
- "A Well-Matched Pair (Comp Impedance Compensation)", a DRAM case-file article
  (2026): ZQ calibration against 240 ohm, Comp and ODT as the two sides of
  impedance matching, sweep-and-pick training.
