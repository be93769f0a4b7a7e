# CONDAX

CONDAX is one DQ bit of a graphics-style memory controller on SKY130 at 1.8 V:
a 1.6 Gb/s pseudo-open-drain (POD) driver with 40 ohm on-die termination to
VDDQ, a forwarded differential DQS, a 1:8 read path with two StrongARM slicers
on a per-phase Vref, and a 7-bit DQS delay line. What sets it apart is in-situ
calibration of the real output driver, with no replica and no added pin: an ODT
leg is trimmed against the 240 ohm resistor on the ZQ pin by its comparator at
VDDQ/2, its code sets every ODT leg, and then the DQ driver pulls down against
its own ODT while its own DQ slicer compares the pad with VDDQ/2. The
specification is `../shared/specification.md` in the project's workspace; its
locked rows are copied unchanged into `signoff/condax.limits.toml`.

```
 logic (bench today)             transistors, VDD = VDDQ = 1.8 V                          bench
 d[15:0], ck0/90/180/270 --> tx_ser --dq_o--> tx_drv --pd, pu_b2/pu_b4--> 6 odt_leg, pad_esd == DQ ==== short | long (+2 neighbours) ==== DRAM model
             dqs_ph ------>        --dqs_o/dqs_ob--> tx_drv x2 --> 6 odt_leg x2, pad_esd x2 == DQS_t, DQS_c ====================== 40 ohm POD,
                                                                                                                                  Rtt, 200 fF
 q[7:0], rclk <-- rx_deser <-- slicer (e, o) <-- DQ pad       dqs_rx <-- DQS pads
                                   ^ vref_e, vref_o             | en
                                   vref_dac (one ladder,        v
                                   two 64:1 trees, vmid)      dqs_dly (7 bit) --> dqs_d, dqs_db (slicer and deserialiser clocks)
 zq_hi <-- slicer (ZQ comparator on vmid, clocked by wclk) <-- ZQ pad <-- odt_leg (ZQ code); 240 ohm to ground on the board
```

## Results

Every figure below names the run that made it and what it comes from; all are
ngspice simulations of the schematic (transistors with junction areas and
estimated wire loads). Nothing here is from a model or an extracted layout:
the C++ model, the logic and the layout are not built yet (`signoff/pending`).

### The lane (transistors, schematic)

`signoff run signoff/condax.toml`, bench `lane` (`benches/lane.py`), in a fresh
clone with an empty HOME on 2026-12-20; figures from its `command.log` at each
corner. Each PRBS7 run compares at least one whole period (127 bits) after its
start-up; a short run proves no low error rate: these are counts of bits
simulated, not rates. Slew, duty, Vref and DQS codes are the tt block-bench
values at every corner (`benches/lane_codes.toml`, pending `lane-codes`).

| figure (lane) | tt | ss | ff | row |
|---|---|---|---|---|
| calibration: ODT code, ODT from the ZQ trial | 32, 40.00 ohm | 50, 40.37 ohm | 15, 39.87 ohm | odt_ohm (blocks bench: pending) |
| calibration: pull-down code, from its trial's pad level | 31, 41.23 ohm | 44, 41.39 ohm | 12, 48.99 ohm (pd-trim-ff) | pulldown_ohm (blocks bench: pending) |
| PRBS7 write, short: errors / bits compared | 0 / 144 | 0 / 144 | 0 / 144 | lane_errors |
| PRBS7 write, long: errors / bits | 0 / 138 | 0 / 137 | 0 / 138 | long_write_errors |
| PRBS7 read, short: errors / bits | 0 / 138 | 52 / 131 | 28 / 138 | lane_errors |
| PRBS7 read, long: errors / bits | 0 / 134 | no words: dqs_d short of full swing | 29 / 131 | long_read_errors |
| read strobe's sampling phase in the long-channel eye (eye centre) | 0.49 UI (0.51) | 0.16 UI (0.52) | 0.04 UI (0.50) | diagnostic |
| read eye at the slicer input, long: height / width at Vref | 280.5 mV / 0.560 UI | 259.5 mV / 0.495 UI | 309.7 mV / 0.676 UI | read_eye_height, read_eye_width |
| write margin at the DRAM's sampler, long: setup / hold | 132.9 / 198.4 ps | 111.6 / 185.0 ps | 17.8 / 158.9 ps | R2 |
| energy per bit, write and read averaged, termination DC excluded | 4.45 pJ/bit | 4.01 pJ/bit | 4.75 pJ/bit | energy (stretch, 20 pJ/bit) |

At tt the lane's own run printed these figures itself (`errors = 0`, `bits = 134`,
`eye_mv = 280.5`, `eye_ui = 0.5596`, `energy_pj_bit = 4.453`) and signoff
met `lane_errors_tt` on them. How the ss and ff columns were made: the lane ran in CI's configuration on this machine
(`signoff run`, three corners at once, six whole-slice ngspice runs at a
time); that run's own measurement stopped at ff (a supply-energy sanity
check tripped on the ODT legs' rail) and at ss (a read with no deserialiser
words was treated as a failed simulation). Both were fixed in
`benches/lane.py` afterwards, and the figures above are the fixed
measurement code applied to that run's own waveforms (`w.txt` of each run);
the simulations were not repeated. At ss and ff the reads fail with the tt
codes, as `signoff/pending` says.


### The blocks (transistors, schematic, each block's own bench)

Benches `benches/NAME_tb.sp` run by `python3 benches/sim.py` (`make blocks`);
each figure is in the block's notes file (`doc/notes/`), which says what was
and was not run. Budgets are the architecture's.

| block | figure (bench) | tt | ss | ff | budget |
|---|---|---|---|---|---|
| tx_ser | DQS at dq_o mid-bit, error (tx_ser_tb) | 0.39 ps | 0.92 ps | 0.17 ps | 15 ps |
| tx_ser | dqs_o/dqs_ob crossing skew (tx_ser_tb) | 1.53 ps | 1.54 ps | 0.14 ps | 5 ps |
| tx_ser | dq_o jitter, peak-to-peak (tx_ser_tb) | 2.72 ps | 3.29 ps | 2.39 ps | 10 ps |
| tx_ser | power, PRBS (tx_ser_tb) | 1.82 mW | 1.69 mW | 1.96 mW | 4 mW |
| tx_drv | pull-down at code 32 (tx_drv_tb) | 40.06 ohm | 48.4 ohm | 33.3 ohm | 40 ohm reachable: codes 32, 45, 21 |
| tx_drv | largest trim step, all codes (tx_drv_tb) | 6.2 % | 7.6 % | 5.0 % | 2 % (missed) |
| tx_drv | pad slew, slew codes 0..7 (tx_drv_edge_tb) | 3.15 to 4.83 V/ns | not run | not run | covers 3.5 to 5.5 (missed above 4.83) |
| tx_drv | duty range about code 8, largest step (tx_drv_duty_tb) | -54 to +53 ps, 8.2 ps | not run | not run | +-40 ps, 10 ps |
| tx_drv | two-leg level, ideal 0.25 VDDQ (tx_drv_tb) | 0.244 | 0.253 | 0.238 | second review S5 |
| odt_leg | leg at code 32; code for 240 ohm (odt_leg_tb) | 240.0 ohm; 32 | 277.4 ohm; 51 | 206.2 ohm; 15 | in range at every corner |
| odt_leg | largest trim step; linearity 0.9 to 1.8 V (odt_leg_tb) | 1.47 %; 3.60 % | 1.68 %; 3.36 % | 1.26 %; 3.85 % | 2 %; 5 % |
| pad_esd | pad capacitance, 0.9 / 1.35 / 1.8 V (pad_esd_tb) | 200.9 / 200.6 / 201.7 fF | not rerun | not rerun | 200 fF +-10 % |
| pad | the whole DQ pad: legs, driver, slicers, pad_esd | about 1.9 pF | | | 400 fF (missed) |
| slicer | clk-to-q at 10 mV (slicer_tb) | 236 ps | 308 ps | 179 ps | 250 ps at ss (missed) |
| slicer | offset sigma, mismatch (slicer_offset.py) | 7.15 mV (50 seeds) | 7.13 mV (25 seeds) | not run | 8 mV |
| vref_dac | worst DNL; code 4 and 39 (vref_dac_tb) | 0.0044 LSB; 0.5000, 0.7465 VDDQ | 0.0032 LSB | ~0 | 0.5 LSB |
| vref_dac | settling 0 to 63 into a slicer (vref_dac_tb) | 34 ns | 44 ns | 27 ns | 100 ns |
| dqs_rx | delay; duty distortion (dqs_rx_tb) | 176 ps; 3.4 ps | 219 ps; -0.8 ps | 138 ps; 3.0 ps | 250 ps; 5 ps |
| dqs_dly | range; largest step; non-monotonic steps (delay.sp, real loads) | 1075.8 ps; 9.60 ps; 0 | 1397.9 ps; 15.77 ps; 15 | about 860 ps (66 codes); 11.15 ps; 0 so far | 650 ps at ff; 15 ps at ss; 0 (ss missed) |
| rx_deser | setup / hold margin (rx_deser_tb) | 354 / 575 ps | 353 / 577 ps | 340 / 597 ps | 100 ps at ss |
| channels | loss at 800 MHz, short / long (tests/test_channel.py) | 3.000 / 9.000 dB | | | 3 / 9 dB +-0.3 |


## CI time and CPU

The whole CI (`.ci/run` in a fresh clone, empty HOME, 8 cores, 24 GB) took
about 60 minutes, almost all of it the `lane` bench: signoff runs the three
corners at once, and each whole-slice ngspice run holds about 3 GB, so the lane
runs at most six at a time (`benches/lane.py`, run slots). CPU seconds at tt,
from the lane's own `cpu_s_*` figures in that run:

| step of the lane | CPU s at tt |
|---|---|
| calibration (12 trial decisions, one circuit read once) | 54 |
| wclk timing (tx_ser alone) | 73 |
| PRBS7 write, short / long | 1242 / 1854 |
| PRBS7 read, short / long | 1273 / 1614 |
| wall, the corner's lane | 3531 |

The unit tests take about 8 s. The architecture planned about a CPU second a
bit; a whole-slice run costs about 8 to 13 CPU seconds a bit, because the slice
has 3,583 transistors (doc/design-notes.md). On a machine with 2 cores the
lane would not fit CI's time; leaner flops in `tx_ser` and `rx_deser` are the
planned fix. The 128-code delay sweep (`make delay`, 20 to 50 CPU-minutes a
corner) is kept out of CI for now.

## Two commands

On a fresh machine:

    make lane     # the whole transistor lane at tt: calibration, then PRBS7 write and read
                  # on the short and the long channel; prints its figures
    make test     # what CI runs: the unit tests, then `signoff run` on each configuration
                  # in signoff/, then the list of what is not met yet (signoff/pending)

`make blocks` runs each block's own bench at tt; `make tables` remakes the
gm/ID and delay tables (`doc/sizing-tables.md`); `make channel` regenerates the
channel ladders; `make plots` redraws `doc/channel_loss.png`.

## What the project needs

- `signoff`, the project's sign-off command (installed on these machines, `signoff help`).
  It runs the benches of `signoff/condax.toml` at the corners of the locked limits and
  holds each figure to the specification. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list, `signoff/pending`, which CI prints; it is not a sign-off.
- ngspice 45 with its shared library (libngspice), the SKY130 kit under `$PDK_ROOT`,
  Python 3.11 with numpy and pytest (`.ci/run` installs what is missing), make.

## Layout of the project

| path | what |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block (`blocks/README.md`: ports), and the slice's top `condax_slice.sp` |
| `benches/` | block benches (`NAME_tb.sp`), the gm/ID bench, `lane.py` (the corner script), `sim.py` (runs a deck at a corner outside signoff) |
| `channel/` | `rlgc.py` writes the board channels (`channels.sp`, generated); `dram.sp`, the DRAM model |
| `meas/` | the lane's measurements: PRBS7, alignment and compare, the DRAM's write sampler, eye, energy, impedance and the successive approximation |
| `tests/` | unit tests of `meas/` and of the channels (`tests/cases/`: inputs this project wrote) |
| `signoff/` | `condax.toml` (cells and benches), the locked `condax.limits.toml`, `pending` |
| `doc/` | `training.md` (calibration and training steps), `review.md` (review table), `design-notes.md` (failures, causes, fixes), `notes/` (each block's figures), `sizing-tables.md` (generated) |

## References

- "Dynamic multi-parameter calibration for output signals", a prior-art
  disclosure (2005): calibrating the real off-chip driver with no replica and
  no added pin, for impedance, slew rate and duty cycle.
- "A Well-Matched Pair (Comp Impedance Compensation)", a DRAM case-file article
  (2026): ZQ calibration against 240 ohm, Comp and ODT as the two sides of
  impedance matching, sweep-and-pick training.
