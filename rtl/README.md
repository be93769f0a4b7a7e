# The logic

`condax_ctrl` is the slice's controller for one byte: eight DQ bits and one
DQS pair, on the 100 MHz clock that `tx_ser` makes (wclk), with a 16-bit word
for each bit each cycle. It calibrates and trains the slice through the ports
that the transistors have, and nothing else: the ZQ comparator's decision and
the deserialised words. The transistor slice holds one DQ (bit 0); the model
holds all eight.

## How it trains

You start training with a write of 1 to CTRL. The sequencer runs the steps of
`doc/training.md` in order, each bounded by its own budget of clk cycles. A
step that runs out, or whose decisions cannot be trusted (every decision the
same, no crossing in the delay range, no passing read region), sets its
time-out bit in STATUS, puts its codes back to their reset values and hands
over to the next step. All eight bits train in parallel wherever a step moves
per-bit codes (pull-down, Vref, duty, slew). The DQS delay code is shared.

Every decision comes from `zq_hi` or from the deserialised words. A
measurement point (`condax_meas.sv`) is the unit the steps use: when the
delay code changes it stops the strobe (`dqs_ph` 11, or `dram_cmd` back to 1),
shuts `dqs_en`, loads the code, opens `dqs_en` and releases `rd_rst_b` inside
the static preamble, and only then starts our strobe (or lets the DRAM's
burst start). It then waits, drops the words still in flight (one word after a
re-frame, which empties the FIFO, three after a Vref or driver code change) and counts ones
at each position mod 8 (or PRBS7 errors on each phase) over a few words.

A point also waits for the Vref DACs. The logic compares its 16 Vref codes
with those of the cycle before; a change of J codes holds every point (before
the strobe starts, or before the words are trusted) until J e^(-t/tau) is
below 0.25 LSB, with tau = 2.1 cycles from the DAC's budget of 100 ns to
0.5 LSB for a full-scale step: 3 cycles for one code, 12 for a full-scale
step.

A read point either locks on each bit's first word (the coarse grid, the
first centre) or, after a re-frame, checks against the eye's own lock: the
burst restarts from 0x7F at each point, so the first word a bit receives
tells which bit of the burst its slicers sample, that is which eye the code
lies in. A code one UI away samples one bit later, and its lock is the eye's
moved by one PRBS7 step.

| step | what you see on the ports | what decides | budget, cycles |
|---|---|---|---|
| 1 ZQ | `zq_on_b` 0, `odt_code` trials, `odt_en` and `dqs_odt_en` 1 (the idle pads held at VDDQ) | SAR over 6 bits, MSB first, 8 cycles to settle, 8 `zq_hi` votes. A trial is kept when the pad stays below vmid. All six decisions alike (open ZQ) is a time-out | 500 |
| 2 ODT | `odt_code` to every leg | nothing to decide: the port carries the code | 0 |
| 3 pull-down | `dram_cmd` 0, `oe` 1, `tx_d` 0, `odt_en` 1, our DQS on `dqs_ph` 01 into our receiver, `vref_e` 4 | SAR over each bit's 6-bit `pd_code`, 24 cycles to settle (16 round trips of the long channel), majority of the even bits of 4 words | 500 |
| 4 delay scale | `dram_cmd` 1, `odt_en` 0, `tx_d` 11110000, both slicers at code 39 | bit 0's pattern: the first falling-edge crossing on `dqs_ph` 00 (binary search over the code), then the same crossing on 01 above it or on 10 below it. SCALE is the difference. When a third crossing one UI from one of them lies in range (on 00 one UI above the first, or on 10 one UI below the second), SCALE is half that span, to half a code. The slicer and launch whose crossing lies nearest mid-range are kept for steps 5 and 6 | 800 |
| 5 levels | as step 4, `tx_d` 0, `odt2_en` 1, the kept slicer and launch | SAR over each bit's Vref: the highest code still below the pad (VOL2). With g = Rpd / Rtt and the two legs at three times the calibrated pull-down, VOL2 / (1 - VOL2) = g + 1/3 and VOL = g / (g + 1). `condax_levels.svh` gives the 20% code, the 50% code at half-code resolution and the 80% code | 500 |
| 6 duty, slew, duty | as step 4 with the kept slicer and launch | each bit's rising and falling sample are found about the crossing X. Duty from the edges' 50% crossings, timed with the delay code as the slew's below with each bit's slicer at its own 50% code: the fall's crossing less the rise's (both taken by the same strobe edge) is the high time less 4 UI. At slew 8 the byte's two bisected crossings give it; at the trained slew each bit's own, from a sweep of 12 codes about the byte's crossing (the sweep's first code plus the bit's samples still before the edge, 4 a code). Measured at duty codes 4 and 12 and fitted by a straight line. Slew from the edges' 20 and 80% crossings, timed by bisecting the delay code over 3 S / 4 codes either side of X with each bit's slicer at its own 20% code, then its 80% code (half the byte's samples past the edge deciding each point), each crossing placed between the last two codes by those samples, to a sixteenth of a code. The sum of the rise's and the fall's 20 to 80% times is set against twice that of 4.39 V/ns over the bit's swing (`t2080_of` in `condax_levels.svh`), at slew codes 4 and 12, then once more with every bit at bit 0's fitted code (moved to 2 or 6, or 10 or 14, when within a code of a trial code), refitted through that point and the trial code on its aim's side (kept only when both edges of that point were timed inside their windows). Duty again at codes 4 and 12 at the trained slew, each bit on its own, fitted by its own line | 4,000 |
| 7 read | `dram_cmd` 2 bursts, `oe` 0, `odt_en` 1, `dqs_odt_en` 1 | PRBS7 errors on each phase: a coarse grid of 17 codes at Vref 39, 8 words a point, with bit 0's lock at each. The longest passing run, cut where two passing neighbours locked on different words (a crossing narrower than the grid). The runs at both ends are one eye, joined to its copy one UI (2 SCALE) away, when the upper run's lock is the lower run's one bit later. Each phase's Vref edges by binary search at the run's centre (upper edges, then lower, 8 words, each point re-framed). Wide fine edges of the run on 32 words a point, each searched from 16 codes outside the coarse edge to 8 inside it. Vref again at their centre, then narrow fine edges at that Vref on 120 words a point, 4 codes either side of the wide ones; the code is their centre. The bit slip from the burst's first three words | 3,500 |

After training, CTRL bits 3:2 choose the traffic: 1 sends PRBS7 from the
state 0x7F on every bit with the write strobe (`dqs_ph` 00), 2 re-frames a
read burst at the trained code and counts bit errors of the aligned words in
ERRORS and the words checked in CHECKED.

## State of the steps

| step | state |
|---|---|
| sequencer, time-outs, STATUS, CYCLES | complete |
| PRBS7 generator and checker | complete. The checker locks on the word it receives first, so it counts bit errors but does not prove the alignment (the bit slip does) |
| registers | complete |
| 1 ZQ, 2 ODT | complete |
| 3 pull-down | complete |
| 4 delay scale | complete. SCALE has half-code resolution when three crossings lie in range (always at 42 codes a half UI or fewer; at ff, 51 codes, only when the first crossing lies below code 26), else whole-code |
| 5 levels | complete |
| 6 duty, slew, duty | complete with limits: X is bit 0's crossing, shared by all bits. The slew's crossings and the first duty's are timed at the byte's majority, so a bit whose edges lie far from the others' is not timed on its own there; the second duty times each bit within 5 codes below and 6 above the byte's crossing, to a quarter of a code a sample, and a bit outside them ends the step in a time-out. The DQS drivers take bit 0's slew and duty codes, so the strobe moves with them. Each crossing is placed to a sixteenth of a delay code where the samples' own jitter and noise spread the edge over the last two codes, and to a whole code (5.5 to 9.8 ps at ff and ss) where they do not. The slew aim assumes VDDQ = 1.8 V (the DAC is a ratio of VDDQ), so a 5% low VDDQ aims 5% slow. An aim that no code reaches ends at code 0 or 15 without a time-out |
| 7 read | complete. The final edges are judged on PRBS7 errors over 120 words a point (an error rate near 1e-5), at the trained Vref. The centre is the middle of that passing region, which on an asymmetric channel sits up to about a code from the 1e-12 eye's centre. The coarse grid cuts its runs on bit 0's lock alone; later points check each bit against its own lock from the first centre |
| strobe enable and re-framing | complete in `condax_meas.sv` |
| read FIFO | complete: gray-coded pointers, 4 entries, the rclk side reset while `rd_rst_b` is low |

"Complete" means built and run on the behavioural stand-in below, not on the
link model or on transistors.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `clk` | in | 1 | wclk, 100 MHz |
| `rst_n` | in | 1 | reset, low active, asynchronous assert |
| `reg_we` | in | 1 | register write strobe |
| `reg_addr` | in | 8 | register address |
| `reg_wdata` | in | 16 | register write data |
| `reg_rdata` | out | 16 | register read data at `reg_addr` (combinational) |
| `tx_d` | out | 8 x 16 | write word of bit i at `[16 i + 15 : 16 i]`; bit 0 of a word leaves first |
| `oe` | out | 1 | DQ drivers enabled (write, and the pull-down calibration) |
| `odt_en` | out | 1 | DQ ODT on (all six legs) |
| `odt2_en` | out | 1 | two DQ ODT legs on (levels step) |
| `pd_code` | out | 8 x 6 | pull-down code of bit i at `[6 i + 5 : 6 i]` |
| `slew` | out | 8 x 4 | slew code of bit i |
| `duty` | out | 8 x 4 | duty code of bit i (8 is neutral) |
| `odt_code` | out | 6 | the ZQ code, to every ODT leg and the ZQ leg |
| `zq_on_b` | out | 1 | ZQ leg on, low active |
| `zq_hi` | in | 1 | ZQ comparator decision (pad above vmid), taken at clk |
| `dqs_ph` | out | 2 | DQS launch: 00 write strobe, 01 ck0/ck180, 10 ck180/ck0, 11 static preamble |
| `dqs_oe` | out | 1 | DQS drivers enabled |
| `dqs_odt_en` | out | 1 | DQS ODT on |
| `vref_e` | out | 8 x 6 | even slicer's Vref code of bit i |
| `vref_o` | out | 8 x 6 | odd slicer's Vref code of bit i |
| `dqs_en` | out | 1 | `dqs_rx.en`: strobe gate |
| `dqs_code` | out | 7 | DQS delay code, changed only while `dqs_en` is low |
| `rd_rst_b` | out | 1 | `rx_deser` re-frame, low active; released after `dqs_en` rises, inside the static preamble |
| `rclk` | in | 1 | 200 MHz read clock from the deserialisers (one for the byte) |
| `rq` | in | 8 x 8 | deserialised bits of bit i at `[8 i + 7 : 8 i]`, valid at `rclk` rising: q0 oldest even bit, q1 oldest odd bit, .. q7 newest odd bit |
| `dram_cmd` | out | 2 | what the DRAM does: 0 high impedance (no drive, no Rtt), 1 terminated (Rtt on, receiving), 2 read burst (drives PRBS7 on each DQ with an edge-aligned DQS after a static preamble) |

The DQS drivers take bit 0's pull-down, slew and duty codes.

## Registers

Every code is readable and overridable. A write of a value outside a
register's range, or a write while the sequencer is busy, is refused and sets
the sticky `reg_err` bit of STATUS. So is a write to a read-only or unused
address, and a write of DQS_CODE while traffic runs (set CTRL traffic to 0
first, so that the code never changes under a running strobe). A CTRL write
that starts training sets busy at once. Reset values are the codes a step
keeps when it times out.

| address | name | range | access | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | bits 0, 3:2. Traffic 0 to 2 | RW | bit 0 start training. Bits 3:2 traffic after training: 0 idle, 1 write PRBS7, 2 read PRBS7. Reads back the traffic |
| 0x01 | STATUS | | R, W1C | bit 0 busy, 1 done, 2 ZQ time-out, 3 pull-down time-out, 4 delay-scale time-out, 5 levels time-out, 6 duty and slew time-out, 7 read time-out, 8 reg_err; bits 15:12 the step running |
| 0x02 | ODT_CODE | 0 to 63 | RW | reset 32 |
| 0x03 | DQS_CODE | 0 to 127 | RW | reset 0 |
| 0x04 | SCALE | | R | delay codes per half UI, 8.8 fixed point, to half a code. 0 until the delay-scale step passes |
| 0x05 | CYCLES_LO | | R | clk cycles from start to done, low half |
| 0x06 | CYCLES_HI | | R | high half |
| 0x10 + i | PD_CODE[i] | 0 to 63 | RW | reset 32 |
| 0x18 + i | SLEW[i] | 0 to 15 | RW | reset 8 |
| 0x20 + i | DUTY[i] | 0 to 15 | RW | reset 8 (neutral) |
| 0x28 + i | VREF_E[i] | 0 to 63 | RW | reset 39 |
| 0x30 + i | VREF_O[i] | 0 to 63 | RW | reset 39 |
| 0x38 + i | SLIP[i] | 0 to 15 | RW | bit slip of the read word: the aligned word is bits SLIP to SLIP + 15 of the previous and the current word. Reset 0 |
| 0x40 + i | ERRORS[i] | | R, W clears | PRBS7 bit errors of the aligned read words, saturating. A write clears ERRORS[i] and CHECKED[i] |
| 0x48 + i | CHECKED[i] | | R | PRBS7 words checked, saturating |

## What the logic expects of the slice and the DRAM

| item | the logic's assumption |
|---|---|
| `zq_hi` | settles within 8 cycles of an `odt_code` change. 8 decisions are voted |
| pull-down | the pad settles within 24 cycles of a `pd_code` change (16 round trips of the 7.3 ns long channel) |
| Vref | the DAC settles as one exponential, 100 ns to 0.5 LSB for a full-scale step (the DAC's budget) |
| `rq` words | the words sampled before a point's wait ends have left the FIFO 3 words later. The words of the first rclk edges after `rd_rst_b` rises are the first burst bits |
| read burst | after `dram_cmd` becomes 2 the DRAM's static preamble (DQS_t low, DQS_c high) reaches our pads within 2 cycles and holds until at least 4 cycles after it. The DRAM then starts PRBS7 from the state 0x7F on each DQ (first bits 0, 0, 0, 0, 0, 0, 1, as `meas/prbs.py`) with its first strobe edge. The logic raises `dqs_en` 2 cycles and `rd_rst_b` 3 cycles after `dram_cmd` becomes 2 |
| `dram_cmd` 2 to 1 | the DRAM stops its burst. The logic shuts `dqs_en` 2 cycles later |
| our strobe | `dqs_ph` 11 for 2 cycles before `dqs_en` falls, and `dqs_en`, then `rd_rst_b`, rise before `dqs_ph` leaves 11 |

## Files and targets

| file | what |
|---|---|
| `condax_ctrl.sv` | the top: registers, sequencer, the seven steps, traffic |
| `condax_meas.sv` | one measurement point: strobe stop, code change, re-frame, words counted |
| `condax_rfifo.sv` | read FIFO, rclk (two 8-bit words) to one 16-bit word a bit at clk |
| `condax_prbs.svh` | PRBS7 word step and lock |
| `condax_levels.svh` | VOL2 code to the 20, 50 and 80% codes, generated by `gen_levels.py` |
| `gen_levels.py` | writes `condax_levels.svh` from the DAC equation |
| `tests/reset_tb.sv` | the Icarus reset test |
| `tests/check_tb.sv` | the logic's own cases (registers, PRBS7, training, open ZQ, dead receiver, a faster delay line) |
| `tests/phy_stub.sv` | the behavioural slice stand-in those cases run on |

Build with the three `.sv` files and `-Irtl` (for the two includes), top
`condax_ctrl`. Run `make rtl-lint` (Verilator `-Wall`, then an Icarus compile), `make rtl-reset`
(prints `unknown_outputs = N`) and `make rtl-check` (the logic's own cases
around a behavioural stand-in for the slice). Combinational blocks are written
`always @(*)`: Icarus 13 prints a note for each constant select inside
`always_comb`.

## What was run

| run | result |
|---|---|
| `make rtl-lint`: Verilator 5.046 `--lint-only -Wall` | 0 warnings, no waivers |
| `make rtl-lint`: Icarus 13 `-g2012` compile | clean |
| Verilator 5.046 `--cc -Wall --build` (the model's route) | builds, 0 warnings |
| `make rtl-reset`: Icarus reset test, 377 output bits, random inputs and register writes (seed 20261220) through 12 cycles of reset and 4,000 after | `unknown_outputs = 0` |
| `make rtl-check`: six cases around `tests/phy_stub.sv` | see the table below |
| Yosys 0.69 `synth -flatten` (generic cells, a check that it synthesises, not the flow), on commit 2f7538f | 68,015 cells, 5,401 flops, no latch, `check` finds 0 problems. Warnings only for arrays kept as registers (52,818 cells and 4,865 flops on commit f1877cb) |
| Yosys with `abc` on sky130_fd_sc_hd ss_100C_1v60, then OpenSTA at 100 MHz, no buffering and no wires (not the flow), on commit bdd91b2 | 366,380 um2 of cells. Worst setup path 54 ns, five cells of which two drive 142 and 323 loads unbuffered: fanout, which the flow's repair buffers, not logic depth. Slack is the flow's figure and is not claimed here |

`tests/phy_stub.sv` is a behavioural stand-in written for these cases: ideal
linear edges and resistor levels in place of the transistors, a delay line of
a fixed ps a code, 3 ps of sampling jitter on our own strobe and 40 ps on the
DRAM's (in place of the channel's ISI, to give the read eye edges), a lane
skew of up to 20 ps and a duty error of up to 30 ps a bit. Its figures say the
logic closes its loops. They are not the model's or the slice's.

The cases print each step's cycles and each bit's codes as they run. Case 3
and case 6 (`make rtl-check`, Icarus 13, stand-in):

| figure | case 3 (8.47 ps a code, 300 ps insertion) | case 6 (6.8 ps a code, 150 ps insertion) |
|---|---|---|
| cycles: ZQ, pull-down, delay scale, levels | 116, 273, 551, 127 | 116, 272, 404, 127 |
| cycles: duty and slew, read | 3,340, 2,599 | 3,492, 2,705 |
| training, whole | 7,006 cycles (70.1 us) | 7,116 cycles (71.2 us) |
| ODT code (stand-in's 240 ohm code 30) | 30 | 30 |
| pull-down codes against the stand-in's 40 ohm codes | one below on each bit | one below on each bit |
| SCALE, codes a half UI (stand-in's value) | 37 (36.9) | 46 (46.0) |
| DQS code (the stand-in's read eye centre) | 75 (75.3) | 116 (115.8, a region cut by the range end and joined to its copy) |
| duty codes against the stand-in's ideal | within 0.4 code on every bit | |
| slew on the stand-in's scale | 4.25 to 4.75 V/ns (code 7) | |
| bit slip | 15 on every bit (the first strobe edge samples burst bit 1) | |
| read PRBS7 after training, bit 0 | 0 errors in 280 words | 0 errors in 577 words |

| case | what it checks | result |
|---|---|---|
| 1 | writes out of range (PD_CODE 64, SLEW 16, DQS_CODE 128, traffic 3) and to SCALE refused, `reg_err` set and cleared by W1C | passes |
| 2 | the write PRBS7: first word 0x3040 and 384 bits against bit n = bit n-6 xor bit n-7 | passes |
| 3 | training on the stand-in, then read traffic. A register write while busy refused | passes |
| 4 | open ZQ (every decision "above vmid"): ZQ time-out reported, ODT_CODE keeps 32 | passes (`open_zq_timeouts = 1`) |
| 5 | every slicer reads 0: pull-down, delay-scale, levels, duty and slew, read time-outs. PD_CODE keeps 32, SCALE 0 | passes |
| 6 | training on a faster, shorter delay line, then read traffic | passes |

Not run: the logic inside the C++ link model, a divider slip (the stand-in
has ideal gating), a sweep of the DRAM's strobe phase over repeated reads
(second review case 2), and the OpenROAD flow.
