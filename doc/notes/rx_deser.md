# rx_deser: the read deserialiser

`blocks/rx_deser.sp` takes the two slicers' held bits, qe (sliced on dqs_d
rising) and qo (sliced on dqs_db rising), and hands the logic an 8-bit word
each rclk cycle (rclk = dqs_d/4). Its bench is
`python3 benches/sim.py benches/rx_deser_tb.sp --corner tt`; the re-frame
bench is `benches/reframe_tb.sp` with `benches/reframe_check.py`. Every
figure here comes from schematic simulations made in this tree (kit devices
with junction areas, no extraction), none from the model.

## The design

Dk is the k-th dqs_d rising edge after rst_b rises (D0 the first), Bk the
dqs_db rising edge half a strobe cycle later.

| part | what it is | MOS |
|---|---|---|
| shift registers | four C2MOS flops on dqs_db for the even bits (e3 <= qe .. e0 <= e1), four on dqs_d for the odd ones; the first of each has a wider master (it sets the setup time) | 64 |
| divider | a, b: two C2MOS flops on dqs_d, Johnson count 00 10 11 01, slave cleared; `bb` inverter | 22 |
| rclk | r: C2MOS flop on dqs_db, d = b (high B1 to B3), master and slave cleared, master kept by a clocked feedback while dqs_db is high; `rrb` and the rclk driver | 22 |
| load enables | ee on dqs_db (d = r and not b: high B3 to B4), e34 on dqs_d (d = not a and b: high D3 to D4), their NOR gates | 30 |
| load pulses | `go` = dqs_d and ee (D4 to B4), `ge` = dqs_db and e34 (B3 to D4), each with its complement | 12 |
| output latches | eight transmission-gate latches, cleared by rst_b, each with an inverter and an output driver | 56 |
| reset | `clr` = not rst_b (the masters' clears take rst_b itself) | 2 |
| **total** | ngspice MOS instances (the first lane: 510) | **208** |

Both strobes clock every flop, as clock and complement: a flop on dqs_d
rising has its master open while dqs_d is low and dqs_db high. Each strobe
therefore sees the same gates (13 flops' clock devices and one pulse gate,
about 14 um of gate each, roughly 20 fF against the first lane's 15 fF).

The output latches are open in the middle of their half word's steady window
and shut half a strobe cycle before it changes: the even half (e0..e3 steady
from B3 to B4) is open from B3 and shuts at D4, the odd half (o0..o3 steady
from D4 to D5) is open from D4 and shuts at B4. A latch shuts with a full
half cycle before its inputs move, so no hold race is left at the word
register. Each pulse's enable is launched on the other strobe, so it is
steady around every edge of the strobe it gates.

| event | when |
|---|---|
| frame 0 starts | D0, the first dqs_d rising edge after rst_b rises |
| q0 q2 q4 q6 (bits sliced at D0 .. D3) | follow e0..e3 from B3, held from D4 |
| q1 q3 q5 q7 (bits sliced at B0 .. B3) | follow o0..o3 from D4, held from B4 |
| rclk rising | B1 (the cleared word 00000000), B5 (frame 0), B9 (frame 1), .. |
| q changes again | B7 (even half) and D8 (odd half): 2 and 2.5 strobe cycles after rclk, 1.5 cycles before the next |

No path launched at D0 ends at B0 (r and ee only see b, which first changes at
D1; e34 is on dqs_d), so a narrow first strobe pulse still counts. rst_b low
clears the divider, the enables, rclk and the output latches at once.

## Re-frame rule (what the logic must do)

1. en low while the DRAM still drives DQS (inside the postamble: DQS_t low, DQS_c high),
   never after the pair has gone undriven; rst_b low (any time, asynchronous).
2. Change the delay code only after the delay line has drained: at least its insertion
   delay at the old code after en fell (2.03 ns at code 127, tt; one 100 MHz logic cycle
   covers it at every corner).
3. en high only during the DRAM's driven static preamble (DQS_t low, DQS_c high), at least
   ~300 ps after the preamble starts (the benches used 300 to 1200 ps); never while the
   pair is undriven (0 V differential).
4. rst_b high while the strobe is static at rx_deser (en still low, or en high inside the
   preamble) and at least ~330 ps before the first dqs_d rising edge at the block (tested:
   `deser_recovery_tested_ps`, at tt and ss). dqs_d lags DQS_t at the pad by the receiver
   and the line (0.97 ns at code 0, tt), so rst_b may rise as late as the DRAM's first
   DQS_t rising edge (the bench's burst C2 releases it 300 ps before that edge at the pad).
5. The first dqs_d rising edge then starts frame 0: the first rclk rising edge (at B1)
   carries 00000000, the second (B5) the burst's bits 0..7, and so on, one frame an rclk.
   The FIFO must drop the first word after each re-frame.

Latency: dqs_d rising D0 (the slicer clock of bit 0) to the rclk rising edge presenting
its frame: 5.5 strobe cycles + the rclk flop and buffer = 7147 ps at tt (7257 ss, 7076 ff).
The frame's last bit (sliced at B3) reaches that rclk edge 2 cycles + 275 ps (tt) later.
From the DRAM's first DQS_t rising edge at the pad to the FIRST rclk rising edge (the reset
word) at tt: 3227 ps at code 0, 3394 at code 24, 4235 at code 127
(`reframe_latency_codeN_ps`); add 4 strobe cycles (5000 ps) for the edge presenting frame 0.

## The re-frame bench: benches/reframe_tb.sp + benches/reframe_check.py (review R6, second-review re-frame case)

DQS pair at POD levels (VDDQ / VDDQ/2, 80 ps edges through 40 ohm into 200 fF) ->
dqs_rx (en) -> dqs_dly (code) -> rx_deser, with both slicers on a DQ burst of
1111000011110000 (edge-aligned with DQS, the same every burst) against a 0.75 VDDQ
res_high_po divider. One transient: burst A (code 127, 16 cycles, ungated steps 127 -> 0
and 0 -> 24 with en high and the strobe running), then five re-framed bursts B1 (127),
B2 (24), C1, C2, C3 (0), each with en low, code change, driven preamble, en high, rst_b
high, and the logic's en / rst_b at different places against the strobe (en 300 to
1200 ps into the preamble, rst_b 300 to 1600 ps before the first DQS edge).

Figures (`python3 benches/reframe_check.py build/sim/reframe_tb/CORNER/reframe.txt`):

| figure | tt | ss | meaning |
|---|---|---|---|
| ungated_slips (of 2 ungated steps) | 1 | 2 | (a) R6 hazard shown: the 127 -> 0 wrap slipped the frame (tt: by 2 strobe cycles) |
| ungated_runts | 0 | 1 | (a) dqs_d/dqs_db pulses < 300 ps around the steps |
| gated_slips (of 5 re-framed bursts) | 0 | 5 | (b) must be 0: met at tt, MISSED at ss (cause below) |
| gated_runts | 0 | 6 | |
| burst_alignment_changes (C1..C3) | 0 | - | (c) must be 0: met at tt; at ss no frame-0 word came out |
| reframe_word_errors | 0 | 0 | q at rclk against the slicers' decisions |
| reframe_latency_code0/24/127_ps | 3227 / 3394 / 4235 | 6053 / 5063 / 6164 | pad DQS edge 0 to first rclk (ss values are of slipped bursts) |

At tt the three C bursts (en 300, 500 and 1200 ps into the preamble; rst_b 300, 600 and
1000 ps before the first DQS edge) all give the frame-0 word 11100001 (the pattern
1111000011110000 seen one UI late: the line's 0.97 ns insertion at code 0), and B1
(127), B2 (24) are framed on their first edge. In burst A the wrap step moved the frame
phase from 0 to 2; the coarse step 0 -> 24 did not slip at the phase it was made.
An earlier schedule (wrap step 600 ps earlier against the strobe) gave a 1-cycle slip and
one runt: the outcome depends on the phase, as R6 says.

ss failure, not in rx_deser: with dqs_rx.sp (22:11) and dqs_dly.sp (22:44) as they stood,
dqs_d at ss comes out of the line with high pulses of 200 to 450 ps that peak at only
1.2 to 1.29 V (VDD 1.71 V), while dqs_db's pulses are ~600 ps and full swing; the first
pulse after the preamble is the narrowest (205 ps at code 0, and at code 127 it does not
cross VDD/2 at all). The divider misses those pulses (first rclk after 4 dqs_d edges
instead of 2), so every gated burst slips. With the previous dqs_dly (22:35 run) the
pulses were full swing, the first one 180 to 300 ps, and only the bursts at code 127
slipped. rx_deser_tb at ss, with clean strobes, passes. The dqs_rx / dqs_dly owners
should look at the dqs (true) path's duty at ss in a POD-driven bench (dqs_dly budget:
duty through it <= 5 ps).

## Design failures met (what, cause, fix)

- First reframe run stopped at t = 0 with "timestep too small" (trouble reported on the
  code sources' branches). Cause, found by removing parts one at a time: the three
  `pad_esd` instances (diode models print "IKR too small"); without them the deck runs.
  Fix in the bench: a 200 fF capacitor per pad, as `dqs_dly_tb` does. Noted for the lane
  that `pad_esd` in a transient deck of this kind failed here (not investigated further).
- The code read back from the code nets (sum of v(code_i)/VDD) wobbled by +-1 code while
  the line switched (the code nets couple to the tap gates); the checker took that as code
  steps. Fix: the deck writes the code from thresholded bits.
- One code step arrives as several bit changes tens of ps apart: the checker merges
  changes closer than 500 ps into one step.
- The first schedule put the first ungated step before the first rclk edge (the line's
  insertion at code 127 is 2.03 ns at tt), so the frame phase before the step could not be
  read; the steps now follow an rclk edge.
- Divider race on a narrow first strobe pulse (ss, first version): rclk was a flop on
  dqs_db with d = not a, and ee had d = nor(a, b): both captured at B0 what a changed at
  D0, half a strobe cycle (or one narrow first pulse) earlier; with a's 280 ps clk-to-q
  at ss and a 180 to 240 ps first pulse (a short /tmp deck at ss failed at every width
  from 120 to 240 ps), rclk rose at B0 and the frame slipped. Fix: r takes d = b (b first
  changes at D1) and ee = r and not b, so no path from D0 ends at B0; rclk now rises at
  B1, B5 .. (frame 0 at B5, 1 cycle after the odd half loads).
- Runtime: the first rx_deser_tb (14 frames, 56-point sweep, 4 ps steps) took 11 CPU-min;
  cut to 4 frames, a 14-point sweep and 10 ps steps (2.3 CPU-min). reframe_tb is about
  5 CPU-min at tt with 20 ps steps: over the ~2 min aim (see below).

## What was run and what was not

Run (schematic, this block's final version): rx_deser_tb at tt, ss and ff (all budgets
met); reframe_tb at tt (all checks met) and ss (gated_slips 5: fails, upstream pulse
distortion above); reframe_check.py --selftest (passes: a clean synthetic burst pair,
a planted extra strobe pulse found as one slip, a garbled file refused).
Not run: reframe_tb at ff; any mismatch sample; the block inside condax_slice or the
lane; a sweep of rst_b release time beyond the one late-release check (329 ps);
the slicers' own behaviour on the narrow first pulse (their first bit after a preamble
at ss may be wrong even when the frame is right).
CPU: rx_deser_tb about 2.1 to 2.4 CPU-min a corner; reframe_tb about 4.5 CPU-min a
corner (over the ~2 min aim; 90 ns of a 1200-device lane with 20 ps maximum step;
cutting it means fewer bursts).
