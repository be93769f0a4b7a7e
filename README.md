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

RESULTS_TABLE

## Two commands

On a fresh machine:

    make lane     # the whole transistor lane at tt: calibration, then PRBS7 write and read
                  # on the short and the long channel; prints its figures
    make test     # what CI runs: the unit tests, then `signoff run` on each configuration
                  # in signoff/, then the list of what is not met yet (signoff/pending)

`make blocks` runs each block's own bench at tt; `make tables` remakes the
gm/ID and delay tables (`docs/sizing-tables.md`); `make channel` regenerates the
channel ladders; `make plots` redraws `docs/channel_loss.png`.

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
| `docs/` | `training.md` (calibration and training steps), `review.md` (review table), `design-notes.md` (failures, causes, fixes), `notes/` (each block's figures), `sizing-tables.md` (generated) |

## References

- "Dynamic multi-parameter calibration for output signals", a prior-art
  disclosure (2005): calibrating the real off-chip driver with no replica and
  no added pin, for impedance, slew rate and duty cycle.
- "A Well-Matched Pair (Comp Impedance Compensation)", a DRAM case-file article
  (2026): ZQ calibration against 240 ohm, Comp and ODT as the two sides of
  impedance matching, sweep-and-pick training.
