# Block budgets

You size each block of the slice against the budget below. The
specification's rows are in `signoff/condax.limits.toml` (locked); these
budgets split them between the blocks, and a block's bench prints the figure
that each budget names. Typical corner unless said; every supply 1.8 V
plus or minus 5%, -40 to 105 C.

| block | budget |
|---|---|
| `tx_ser` | dq_o jitter (duty and ISI) at most 10 ps peak; DQS edges at dq_o mid-bit within 15 ps; dqs_o and dqs_ob crossing skew at most 5 ps; at most 4 mW |
| `tx_drv` | pull-down trim step at most 2% of 40 ohm at every code and corner, monotonic over 64 codes in the calibration state; a slew code inside 3.5 to 5.5 V/ns at every corner, steps at most 10%; duty range at least plus or minus 40 ps in steps of at most 10 ps; at most 3 mW dynamic a driver |
| `odt_leg` | trim range covers the leg's spread at every corner (about plus or minus 30%); step at most 2%; R over 0.9 to 1.8 V within 5% of R at VDDQ/2 |
| `pad_esd` | 200 fF plus or minus 10% over 0.9 to 1.8 V |
| the pin (DQ, DQS_t, DQS_c) | at most 1.0 pF with every leg and the driver off, at every corner over 0.9 to 1.8 V, pad_esd included (aim 0.6 pF); the read state (ODT on) is printed beside it |
| `slicer` | offset sigma at most 8 mV; clk-to-q at most 250 ps at ss; aperture at most 20 ps at ss; noise at most 1 mV rms; kickback at inn settles within 0.5 UI; systematic offset at the calibration's input levels printed |
| `vref_dac` | DNL below 0.5 LSB; settles to 0.5 LSB within 100 ns of a code step; ladder at most 0.2 mA |
| `dqs_rx` | delay at most 250 ps; duty distortion at most 5 ps from a 150 mV differential strobe at 1.1, 1.35 and 1.6 V common mode, loaded by the line's input and the slice's 10 fF wire; resolves 150 mV at every crossed corner; input pair saturated over that common-mode range; at most 1 mA |
| `dqs_dly` | range at least 650 ps at ff (about 700 to 800 ps); step at most 15 ps at ss; monotonic over 128 codes at every corner; coarse cell C and fine unit f with 7 f < C and C - 7 f at most 15 ps at every corner, the smallest tap boundary at ff near 5.5 ps and the largest at ss at most 12 ps; each output full swing into 200 fF with 20 to 80% edges of at most 80 ps at ss; DQS duty through it at most 5 ps |
| `rx_deser` | setup and hold at least 100 ps at ss |

## Simulation cost

CI must end within 120 minutes. The analog benches stay within 12,000
CPU-s, so that a 2-core machine still ends them in time, with 13,000 as the
ceiling; the logic's flow adds 4,000 once it is built (16,000 in all,
ceiling 17,000). Each bench prints its CPU seconds, and each budget is the
bench's measured cost less a named lever.

| bench | budget, CPU-s |
|---|---|
| `lane` | 1,900 a corner; a write run holds at most 900 MOS, a read run at most 1,400 |
| `blocks` | 400 a corner, characterisation (at most 150) included |
| `cal` | 350 a corner (30 samples) |
| `delay` | 320 a corner, the drawn line extracted |
| `logic` | 100 |
| `flow` | 4,000 |
| `signoff/dqs_rx.toml`: DRC, extraction, LVS, `rx` at three corners | 250 |
| `signoff/dqs_dly.toml`: DRC, extraction, LVS, `line` at three corners | 650 |
| faults, four | 1,400 |
| unit tests and builds | 250 |

## Timing window (long channel, read, at 1e-12)

| term | ps |
|---|---|
| ISI width at the threshold (channel benches) | about 312 |
| crosstalk from two neighbours | 40 |
| random jitter, 2 ps rms x 2 x 7.03 | 28 |
| slicer aperture | 20 |
| slicer noise and DAC half step | 9 |
| DQS duty (receiver 5, delay line 5) | 10 |
| half a delay step | 7.5 |
| centring error after training | 10 |
| window | about 188 ps, 0.30 UI |

## Energy (typical, termination DC excluded)

Serialiser and clock phases 4 mW, three drivers' pre-drivers 6 mW, pad and
channel CV^2 1 mW, DQS receiver and delay line 4 mW, slicers, DAC and
deserialiser 2 mW: about 17 mW at 1.6 Gb/s, about 11 pJ/bit.
