# Calibration and training

What the logic (`rtl/condax_ctrl.sv`) does to calibrate and train one byte,
step by step, and what each step may rely on. The logic runs every step on
the link model (`model/`, the `logic` bench and the `blocks` and `lane`
benches' training); steps 1 and 3 also run on transistors in the `cal`
bench (`benches/cal.py`, the search done by the bench in place of the
logic). Nothing from the model's tables is given to the logic: it learns
through the ports the transistors have (comparator decisions and
deserialised words). `rtl/README.md` says how each step is built and what it
does not yet do.

The technique follows "Dynamic multi-parameter calibration for output signals"
(calibrating the real off-chip driver, no replica and no added pin: the
sections on impedance, then slew rate and duty cycle measured with the
receiver already on the pin) and "A Well-Matched Pair (Comp Impedance
Compensation)" (ZQ calibration against 240 ohm, Comp and ODT as the two sides
of impedance matching, sweep-and-pick training).

1. **ZQ.** The ZQ pin's `odt_leg` pulls up against the board's 240 ohm; the ZQ
   comparator (a `slicer` on vmid = VDDQ/2, clocked by wclk) decides; the logic
   searches the 6-bit trim by successive approximation, MSB first (a trial is
   kept when the pad stays below vmid). The result is within one step below
   the exact code. Open ZQ: the pin sits at VDDQ, every trial reads "too
   strong", the search ends at code 0 with every decision the same, and the
   logic reports a time-out and keeps the ODT's reset code.
2. **ODT code to every leg**: six on DQ, six on each DQS pad.
3. **Pull-down.** DRAM DQ and DQS in high impedance, DQ driving low with its
   own ODT on; the even DQ slicer compares the pad with Vref code 4
   (0.5003 VDDQ); successive approximation over pd_code. The slicers are
   clocked through the DQS loopback (our DQS drivers into our own `dqs_rx`,
   unterminated). The logic waits at least 8 round trips of the open-ended
   channel before each decision; a transistor bench starts each trial code
   from its operating point instead (no DC current flows in the channel) and
   simulates one decision (review R10). In the lane's transistor calibration
   each comparator (the ZQ comparator and the even DQ slicer) gets its one clock
   edge from the bench through 100 ohm instead of from wclk and the DQS loopback:
   the edge's origin does not move a DC decision, and it keeps the calibration
   circuit to the two pins, the DAC and the short channel (about 1,000
   transistors instead of the slice's 3,600), one trial in about 6 CPU-seconds at
   tt. The loopback clock itself is exercised by the write runs. The DQS drivers take the DQ driver's
   pull-down, slew and duty codes: they are copies with equal loads, and the
   loopback cannot observe their levels (second review, case 3).
4. **Delay scale.** Write condition (DRAM ODT on, ours off), pattern 11110000.
   The pad swings from VDDQ down to VDDQ Ron / (Ron + Rtt); at ff with a
   36 ohm DRAM and our 40 ohm pull-down it only reaches 0.526 VDDQ, so a
   slicer at VDDQ/2 would never see a crossing. **The slicer threshold for
   this step is mid-swing: Vref code 39 (0.7475 VDDQ)**; VDDQ/2 (code 4) is
   for step 3 only (second review, case 1). Find a DQ crossing code with DQS
   launched on ck90, then on ck0 or ck180 (dqs_ph): exactly 312.5 ps apart,
   so the logic learns codes per half UI in situ. **The slicer and the dqs_ph
   launch are chosen so that every crossing the step needs lies inside the
   delay range**: one slicer samples once a strobe cycle (1250 ps) while the
   line may span only 650 to 800 ps, so the logic tries the even slicer and
   then the odd one (half a strobe cycle apart) and keeps, for all levels of
   steps 4 and 6, the one whose crossings lie away from both range ends
   (second review, case 4). Where a third crossing lies one UI from one of
   the two, the logic measures it too and takes SCALE as half that span, to
   half a code: the read step maps codes across one UI with it. Nothing from
   the model's tables is given to the logic.
5. **Levels.** VOH is VDDQ by construction (no DC current flows when high).
   VOL is read with two of our ODT legs also on (120 ohm, known after step
   2): `tx_drv` has an `odt2_en` input and splits its pull-up gate net into
   `pu_b2` (two legs) and `pu_b4` (four legs), so that two legs, and not six,
   can be on (second review, case 5; the two-leg pad level is measured on
   transistors by `benches/tx_drv_tb.sp`). The logic back-computes VOL/VDDQ
   and the 20%, 50% and 80% codes as ratios of VDDQ.
6. **Duty, then slew, then duty again** (review R3), pattern 11110000 with the
   DRAM terminated, on the slicer and launch chosen in step 4. The logic
   first finds, for each bit, the word positions whose samples cross the
   rising and the falling edge, at delay codes a quarter UI either side of
   the step-4 crossing X. The 8-UI pattern makes a slipped strobe divider
   show as a rotated word, never as an edge.
   - **Duty** is timed with the delay line too, at the 50% level. Each bit's
     slicer is set to its own 50% code from step 5, and the delay code is
     bisected for the byte's rising crossing, then its falling one, as for
     the slew below. Both samples are taken by the same strobe edge, two
     strobe cycles apart, so the strobe's own crossing drops out: the fall's
     crossing less the rise's is the high time less 4 UI. At slew 8 the byte
     reads that difference from the two bisections. At the trained slew each
     bit reads its own: the delay code is swept over 12 codes about the
     byte's crossing, one capture a code, and each bit's crossing is the
     sweep's first code plus the count of its samples still before the edge,
     over the 4 samples a code (a bit whose edge lies outside the sweep
     ends the step in a time-out). Duty codes 4 and 12 give a straight line
     whose zero is the code: the code where the 4-UI runs' high time is 4 UI.
     A level read at one delay code would not do on the long channel, where
     each edge pauses for about 40 ps near mid-swing: the level there stops
     following the high time.
   - **Slew** is timed with the delay line, as the specification names it.
     Each bit's slicer is set to its own 20% code from step 5, and the delay
     code is bisected over a window of 3 S / 4 codes (about 234 ps) either
     side of X for the rising edge's crossing, then for the falling edge's;
     then the same at the 80% code. A point moves the search up when half
     the byte's samples read past the edge, and the crossing is placed
     between the last two codes where half of them would, to a sixteenth of
     a code. The 20 to 80% times are the differences of those crossings
     (codes per half UI from step 4). A crossing
     at an end of its window leaves that edge out and the other counts twice;
     with neither edge the step ends in a time-out. The code is fitted where
     the sum of the two edges' times equals twice that of 4.39 V/ns over the
     swing from VOL to 1.8 V (the middle of 3.5 to 5.5 V/ns on a log scale:
     the pair is centred on it within 1% where the edges differ by 30%):
     first a line through slew codes 4 and 12, then a line through that fit
     and the trial code on the aim's side (the edge time is not straight in
     the code). The byte takes one slew code, fitted on the sum of its bits.
   The DQS drivers are not measured through the loopback (it sees only where
   DQS_t equals DQS_c: neither slew nor a common duty error is observable
   there); they take the DQ driver's codes (step 3). The logic trains on each
   channel on its own: the model's pad edges are the pad's own transistor
   waves on the channel being trained.
7. **Read.** The DRAM drives PRBS7 with an edge-aligned DQS after a static
   preamble; two-pass search (coarse grid, then fine) of each phase's Vref
   code and the shared DQS delay to the centre of the passing region; a region
   cut by either end of the delay range is joined to its copy one UI away
   (codes per UI from step 4, review R7); word alignment by bit slip. The
   burst restarts from 0x7F at every point, so each bit's first word tells
   which eye a code lies in: a failing region narrower than the coarse grid
   still cuts the passing run, and a point in the next eye fails. The fine
   edges are found twice: on 32 words, then at the trained Vref on 120 words
   a point.

**Vref settling.** Every Vref search waits for the DAC: the logic holds a
measurement point after a change of J codes until J e^(-t/tau) is below
0.25 LSB, tau = 2.1 cycles from the DAC's budget (100 ns to 0.5 LSB for a
full-scale step).

**Strobe enable and re-framing (review R6, second review case 2).** Every
delay-code change happens with `dqs_rx.en` low. The deserialiser's divider is
re-framed by protocol, never at an uncontrolled phase: the DRAM (or our DQS
drivers, for the loopback) holds a static preamble (DQS_t low, DQS_c high, no
edges); inside it the logic raises `en`, then releases `rd_rst_b`; the first
strobe edge after the preamble then starts the frame, so the word alignment
trained once holds from burst to burst. The lane's read runs follow this
order (en at 2 ns, rd_rst_b at 3.5 ns, first strobe edge at 5 ns).
