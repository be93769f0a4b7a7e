# The blocks bench and the model's tables

The `blocks` bench measures the slice's three pads on transistors at the codes
that the logic trained on the model, and makes the model's tables on the way.
You run it at one corner with

    signoff sim signoff/condax.toml blocks --corner tt

and it works in three stages, each a module of `benches/corner/`.

| stage | module | what it runs |
|---|---|---|
| characterise | `characterise.py` | every table of `model/README.md`, from short runs on the smallest circuit that holds each block and its real loads |
| train | `train.py` | `make model` if needed, then `build/model/condax_model --tables DIR --channel long`, and again with `short`; reads each channel's trained codes and `train_us`, and the long channel's `window_ui`, window terms and `model_eye_ui` |
| measure | `blocks.py` | the three pads at the trained codes: pull-down, ODT, two-leg level and pin capacitance at the long channel's, slew and duty distortion on each channel at its own |

Every deck includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs in its own
folder under `$SIGNOFF_DIR`, and the tables land in `$SIGNOFF_DIR/tables`.
At most two ngspice runs go at once. Each figure's comment line says whether
it comes from the schematic or the model.

## The characterisation runs

| table | circuit | stimulus and measure | codes |
|---|---|---|---|
| `odt_leg.txt` | the ZQ pad (`condax_zq`), its leg on its own supply | pad forced at VDDQ/2; R = (VDDQ - VDDQ/2) / I | all 64, one DC sweep |
| `pulldown.txt` | the DQ pad (`condax_pad`) in the calibration state, ODT on | pad forced at VDDQ/2; the driver's current is the force's plus the legs' | all 64, the same sweep |
| `dac.txt` | `vref_dac` with its wires | Vref_e / VDDQ | all 64, the same sweep |
| `edges_short.txt`, `edges_long.txt` | the DQ pad writing into the short channel, or into the long one with both neighbours quiet and terminated at both ends, and the DRAM's Rtt, at the DC tables' impedance codes, driven from a copy of the serialiser's output mux | 0000 1111 0 after idle 1s; 20 to 80% of the settled swing, and data to pad at 50% | on each channel every slew code at duty 8, and duty 0 and 15 at slew 8 |
| `pad_wave_short.txt`, `pad_wave_long.txt` | the same pad on each channel | the same runs; the rise and the fall from each data edge over 2.2 ns, every 5 ps, as fractions of the swing between the levels settled before and after the edge | every slew code at duty 8 |
| `delay.txt` | both DQS pads (read state), the DRAM's strobe at the pads, `dqs_rx`, `dqs_dly`, the wires, both slicers' clocks and `rx_deser` | first rising pad crossing after the preamble to the first rising even-slicer clock; codes 0 and 127 first, then each other code stops 0.35 ns after its expected edge | 0, 32, 64, 66, 68, 70, 96, 127 |
| `slicer.txt` | one slicer, clock through 50 ohm, q into the deserialiser's input | clock-to-q at 10 mV; threshold at VDDQ/2 against the DAC's 3 kohm and 1.3 pF (`offset_mv`); aperture by the flip times of a 40 mV step, inn offset by 16 mV either way | |
| `pulse_read_*.txt` | DRAM, channel, our DQ pad (ODT on), the wire and both slicers' inputs | on the long channel one isolated 1 on each neighbour first (one window each), then one on the victim (two windows); v0 from the starting operating point, v1 from an operating point with the DRAM driving 1 | |
| `pulse_write_*.txt` | our DQ pad (write state), channel, DRAM with Rtt | one isolated 1 at our data input; codes from the DC and edge tables | |
| `strobe.txt` | the DRAM's strobe on one channel into both DQS pads and `dqs_rx`, one run a channel | mean of the pad crossings 3 to 8 less their launches | |

The delay, strobe and read-pulse runs hold each pad whose driver stays off as
`condax_pad_idle`: every device on the pad, and of the driver only the stages
that hold its output gates and drive the ODT groups, their inputs held by kit
inverters (`benches/corner/lane.py`, `idle_pad`; `doc/notes/lane.md`). At ff,
run one deck at a time beside the same characterisation without it, the
characterisation took 408 CPU-s against 452 (delay 187 against 221, strobe
28 against 44, read pulses 24 against 33; the reduced side on signoff's
start-up file, 418 CPU-s on the run folders' own, run later). On the same
start-up file as before the tables gave the same trained codes, model eye
(0.6928 UI), window (0.444815 against 0.444814 UI) and training time
(`doc/design-notes.md`, the lane, 16). The budget is 150 CPU-s a
corner: still missed, the delay table alone taking 187.

Two scalars of `slicer.txt` are not simulated here: `sigma_mv` (8) and
`noise_mv` (1) are the slicer's budget from `doc/budgets.md`. The offset sigma
needs mismatch samples (`benches/slicer_offset.py`, 25 to 50 seeds) and the
noise a transient noise run; neither fits the bench's CPU budget.

The DC sweep runs first, and the edge, read and strobe runs take the
impedance codes that the calibration would reach on its tables: an edge
table made at the mid codes gave 14 ps of duty distortion at ff where the pad
at the calibrated codes showed 41 ps.

The write pulses need the trained codes before the model has run. The bench
takes the codes that the calibration's successive approximation would reach
on this run's DC tables (ZQ leg against rzq, then the pull-down against the
six legs) and the slew code whose two edges' mean 20 to 80% time comes
nearest that of 4.39 V/ns on the short channel, with the duty code nearest
zero duty distortion there; the table says which codes it used.

## The pad figures

| figure | circuit | measure |
|---|---|---|
| `pd_ohm` | each pin's pad, driver low, legs off, pad forced at VDDQ/2 | V / I; the lowest and the highest of the three pins, both under the name |
| `odt_ohm` | each pin's pad, legs on, driver off, each on its own supply, pad at VDDQ/2 | (VDDQ - V) / I; lowest and highest |
| `two_leg_vol_ratio` | the DQ pad, driver low, two legs on, unloaded | V / VDDQ (ideal 40 / (40 + 120) = 0.25) |
| `slew_vns` | the three pads at the short channel's trained codes, each driven from its own copy of the serialiser's output mux, writing into the short channel and Rtt: idle 1s, 0000 1111 0000, then 1010 for 24 UI (DQS_c the complement, from the same idle 1) | 20 to 80% of the settled swing (the two 4-UI runs before the clock), rising and falling; lowest and highest (row `pad_slew`) |
| `slew_long_vns` | the same three pads on the long channel at its own trained codes (DQ with its two neighbours quiet and terminated, each DQS pad on its own line) | as `slew_vns` (row `pad_slew_long`) |
| `dcd_clock_ps` | both channels' runs, each at its own codes | half the difference of the mean high and low times over the clock pattern's last 12 UI, at mid-swing of the settled levels; worst pin on either channel (row `pad_dcd_clock`) |
| `dcd_ps` | both channels' runs | the worst of `dcd_clock_ps` and the same on the two 4-UI runs (row `pad_dcd`) |
| `pin_cap_off_pf` | each pin with every leg and the driver off, with its slicer or receiver inputs, one pin a deck | charge over a 0.1 V step, 0.9 to 1.8 V, less the resistive current (the straight line between the step's settled ends); the largest step of the three pins |
| `pin_cap_read_pf` | the same in the read state (legs on) | as above |
| `window_ui`, `train_us` | the model | the long channel's window; the longer of the two channels' training times |

## Results

Each figure below is from the schematic (ngspice 45, the kit's devices with
junction areas, estimated wire loads, the drawn receiver's extraction), made
by CI dbc960c's blocks bench (`signoff sim signoff/condax.toml blocks
--corner C` inside `signoff run`), with the pull-down bank of 30, 44 and 22
units, and the duty step timed at 50%. The codes are those the logic trained on the model from the same
run's tables, on each channel.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| codes, long channel (odt, pd, slew, duty) | 32, 29, 4, 8 | 52, 54, 6, 10 | 14, 8, 2, 15 | |
| codes, short channel (slew, duty) | 6, 8 | 8, 10 | 4, 8 | |
| `pd_ohm`, ohm, lowest and highest pin | 40.35 | 40.96 | 40.04 | 36 to 44 |
| `odt_ohm`, ohm | 40.13 | 40.76 | 39.49 | 36 to 44 |
| `two_leg_vol_ratio` | 0.2442 | 0.2425 | 0.2470 | 0.21 to 0.29 |
| `slew_vns`, short channel, lowest and highest | 4.28, 4.34 | 3.57, 4.30 | 4.78, 4.95 | 3.5 to 5.5 |
| `slew_long_vns`, long channel, lowest and highest | 4.21, 4.55 | 3.76, 3.90 | 4.78, 5.20 | 3.5 to 5.5 |
| `dcd_clock_ps`, worst pin and channel, clock pattern (1010) | 17.49 | 14.67 | 4.84 | at most 25 |
| `dcd_ps`, worst pin, channel and pattern (1010 and 0000 1111) | 17.49 | 14.67 | 12.15 | at most 25 |
| `pin_cap_off_pf` | 0.8137 | 0.9299 | 0.7234 | at most 1.0 |
| `pin_cap_read_pf` | 0.6272 | 0.6766 | 0.5757 | printed |
| `window_ui` (model, long channel) | 0.4090 | 0.3771 | 0.4313 | at least 0.3 |
| `train_us` (model), long and short channel | 71.37, 71.94 | 72.47, 73.27 | 72.94, 71.63 | at most 100 (the longer) |
| `cpu_s_characterise` | 392.5 | 368.1 | 696.9 | 150 |
| `cpu_s`, the whole bench | 637.2 | 608.0 | 1,147.1 | 400 |

CI runs four benches at once, so the CPU figures read above what a run
alone costs, and in CI dbc960c the benches whose code did not change read
2.5 to 3 times their CI 1e15fe1 figures. CI 1e15fe1, on the same code but for the bench runner, read
151, 164 and 282 CPU-s for the characterisation and 326, 289 and 477 for the
whole bench: CPU seconds on this shared machine differ by a third or more
from run to run.
