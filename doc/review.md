# Review table

The faults found in the plan (R1 to R10, one review round held on the plan
before any circuit existed), and the cases of a second review of the plan
(S1 to S5, found by reading, nothing simulated), each with the test or run in
this project that answers it and its state. Each of the five second-review
cases held for the plan when checked against it here: S1 by the arithmetic of
the ff write levels (40 / (40 + 36) = 0.526 VDDQ, above a VDDQ/2 threshold),
S2 and S4 by the timing of the plan's strobe, S3 because the loopback sees only
the DQS_t = DQS_c crossing, S5 because the plan's `tx_drv` had one pull-up net. "Answered" means the named bench
was run and printed the figure given; figures are schematic (ngspice,
transistors with junction areas and estimated wire loads) unless said.
Benches named `benches/NAME_tb.sp` run with
`python3 benches/sim.py benches/NAME_tb.sp --corner tt` (`make blocks`).

| id | finding | test or run that answers it | state |
|---|---|---|---|
| R1 | DQS_c had no driver of its own polarity | `tx_ser`: dqs_o and dqs_ob from two matched 2:1 muxes with swapped tied inputs; `benches/tx_ser_tb.sp` prints `dqs_cross_skew_ps`; the lane's write runs sample DQ on the DQS_t/DQS_c crossings | answered: skew 1.53 ps tt, 1.54 ss, 0.14 ff (budget 5), `tx_ser_tb` loaded by three `tx_drv`; lane write runs: see README |
| R2 | the write strobe's place was a quarter UI off | `benches/tx_ser_tb.sp` prints `dqs_mid_bit_err_ps`; the lane prints `write_setup_ps` and `write_hold_ps` at the DRAM model | answered at the serialiser: 0.39 ps tt, 0.92 ss, 0.17 ff (budget 15); write margins at the DRAM: README |
| R3 | duty code on pull-up against pull-down timing cannot work in POD | `tx_drv` skews the pull-down gate's rise against its fall; pull-up break-before-make; `benches/tx_drv_duty_tb.sp` sweeps the duty code, `benches/tx_drv_prbs_tb.sp` checks the overlap | answered at tt: duty -54 to +53 ps about code 8, monotonic, largest step 8.2 ps (budget +-40, 10); slew 4.18 to 4.55 V/ns across the duty codes; gate overlap 0 ps. Not run at ss and ff |
| R4 | nothing measured picoseconds per delay code in situ | `tx_ser` has the dqs_ph launches (ck0/ck180, ck180/ck0); the delay-scale step runs in the logic | pending: logic |
| R5 | the level search looked above the DAC | VOL read with two legs on: `tx_drv` has `odt2_en`, `pu_b2`, `pu_b4`; `benches/tx_drv_tb.sp` prints `two_leg_vol_ratio`; the levels step runs in the logic | block part answered, step pending: logic |
| R6 | delay-code changes and an idle strobe made false strobe edges | `dqs_rx.en` gates the strobe, `rx_deser` re-frames on the first edge after rst_b; `benches/reframe_tb.sp` steps the delay code with the strobe running, gated and ungated | tt: ungated 1 slip in 2 steps (the 127 to 0 wrap), gated 0 slips in 5 re-framed bursts; **ss: gated 5 slips** (dqs_d pulses narrow and short of full swing on the true path at ss): open, listed in `signoff/pending` (reframe-ss) |
| R7 | a whole read eye may not fit the delay range at ff | rule in `doc/training.md` step 7; the model case and the window row at ff | pending: model, logic |
| R8 | the timing-window budget did not add up | stack-up stated in `channel/rlgc.py` (FR-4-class stripline, er 4.0, tan d 0.02, 60% skin / 40% dielectric at 800 MHz; `tests/test_channel.py`); one Vref tree for each phase slicer in `vref_dac`; the model's window with each term | block parts answered, window pending: model |
| R9 | impedance trim too coarse at ff, error one-sided | conductance trim by binary sub-legs, 6 bits, in `odt_leg` and `tx_drv`; `benches/odt_leg_tb.sp` and `benches/tx_drv_tb.sp` print impedance against code (monotonic, largest step) | odt_leg: monotonic at tt, ss, ff, largest step 1.47, 1.68, 1.26% of 240 ohm, 240-ohm code 32, 51, 15 (inside the range at each corner). tx_drv: monotonic, 40-ohm code 32, 45, 21, step there 1.60, 1.33, 1.93%, but **largest step over all codes 6.2% at tt** (budget 2%): open, listed (pd-trim-step). The `cal` bench's 3-sigma rows: pending |
| R10 | the calibration bench would not fit CI | the lane's calibration reads its circuit once (libngspice) and runs each trial code from its operating point to one comparator decision (`benches/lane.py`, `Calibration`); CPU seconds per bench in the README | answered: 12 trials in about 80 CPU-s at tt (lane, `cpu_s_cal`) |
| S1 | delay-scale slicer at VDDQ/2 may never see a crossing | rule in `doc/training.md` step 4: Vref code 39 (mid-swing) for the delay scale, code 4 for the pull-down only | not built yet: logic |
| S2 | each read re-frames the strobe divider at an uncontrolled phase | static preamble (`tx_ser` dqs_ph = 11; the DRAM model's strobe in the lane), en and rst_b released inside it (`rx_deser`: the first dqs_d edge after rst_b starts the frame); `benches/reframe_tb.sp` repeats bursts over strobe phases; the logic bench case | transistor part answered at tt: 0 alignment changes over three bursts placed differently against the strobe; the lane's reads follow the order; logic case pending |
| S3 | DQS driver slew and duty not observable through the loopback | the DQS drivers take the DQ driver's pull-down, slew and duty codes (`blocks/condax_slice.sp`); the pad rows still cover the DQS pads | fixed in the slice; rows pending: blocks bench |
| S4 | one slicer every 1250 ps against a 650 to 800 ps delay range | rule in `doc/training.md` step 4: choose the slicer and launch that keep the crossings inside the range | not built yet: logic |
| S5 | level reading needs two ODT legs, the driver switched all six | `tx_drv` ports `odt2_en`, `pu_b2`, `pu_b4`; `benches/tx_drv_tb.sp` prints `two_leg_vol_ratio` on transistors | answered: 0.244 tt, 0.253 ss, 0.238 ff against the ideal 40/(40+120) = 0.25 |
