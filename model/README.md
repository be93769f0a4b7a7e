# The link model

A bit-by-bit link simulator clocked at 100 MHz around the Verilated logic
(`rtl/`, top `condax_ctrl`), fed by one corner's tables. It answers the
logic only through the ports that the transistors have (`rtl/README.md`):
the ZQ comparator's decision `zq_hi`, the read clock `rclk` and the
deserialised bits `rq`. Its tables never reach the logic. After training it
reads the trained codes from the logic's registers, judges them on the
tables, runs read and write PRBS7 traffic, and computes the statistical eye of the
read (on the long channel unless told otherwise).

| file | what |
|---|---|
| `tables.cpp` | reads and checks one corner's tables |
| `link.cpp` | the slice, the channel and the DRAM as the logic sees them |
| `eye.cpp` | the statistical eye and the window's terms |
| `main.cpp` | the Verilated logic in its link, and the cases |

The last run's figures, and what they showed of the logic, are in
`doc/notes/model.md`.

## Build and run

You build the model with `make model` (Verilator `--cc -O2`, two jobs, never
`-march=native`) and its unit tests with `make model-test`, which need no
logic. `MODEL_RTL=...` names other SystemVerilog sources; while `rtl/` holds no
logic, `make model MODEL_RTL=tests/cases/ctrl_standin.sv` builds the harness around
a stand-in that only searches ZQ (a test input, not the logic).

    build/model/condax_model --tables DIR [--case NAME] [--seed N] [--channel long|short] [--traffic CYCLES]

Every bit reads on the long channel (with both neighbours) unless you give
`--channel short` (`pulse_read_short.txt`, `read_short_ps`, no neighbours):
the window row is the long channel's, and the short channel's run gives its
own trained codes.

It prints `name = number` lines, and one `# case: ok|FAIL check (detail)`
line for each check as it is judged. It exits non-zero when a table cannot be
read or the case cannot run; a failed check is a figure (`case_failures`),
not an exit code.

| case | what it does | checks |
|---|---|---|
| `typical` (default) | trains, judges the codes, runs read PRBS7, then write PRBS7, for 2,000 cycles each | ends without a time-out within 100 us; ODT and pull-down 36 to 44 ohm; slew 3.5 to 5.5 V/ns; duty distortion at most 25 ps; strobe centred on every slicer within 10 ps plus one delay step (`window_centring_max_ps`); read error-free; write error-free at the DRAM's sampler |
| `open_zq` | no resistor on the ZQ pin | a ZQ time-out, the ODT at its reset code |
| `zq_stuck_high`, `zq_stuck_low` | the ZQ comparator's decision fixed | training ends with a time-out |
| `slicer_stuck` | bit 0's even slicer fixed low | training ends with a time-out |
| `insertion_0` .. `insertion_7` | j/8 of a strobe cycle (156.25 ps a step) added to every delay code | as `typical`, 500 cycles of traffic |
| `strobe_phase` | after training, 8 read bursts with the DRAM's launch moved by 1,370 ps each (a whole clk cycle in all) | each burst error-free, words checked, SLIP and DQS_CODE unchanged |
| `slip` | after training, one runt dqs_d edge forced in the middle of a read burst (review R6), then a clean burst | the slipped burst shows errors; the next burst is error-free with SLIP unchanged |
| `regs` | out-of-range writes to every kind of code register, a write while busy | refused, value kept, `reg_err` set; W1C clears it; an in-range write is taken |

The `logic` bench (`benches/logic_bench.py`, `make logic-bench`) builds the
model, runs `typical` and `open_zq` on each table set (`model/tables/CORNER`
when committed, else the hand-written test set), the other cases on tt, and
the logic's Icarus reset test (`make rtl-reset`, or the command in
`RESET_TEST`). It names each case as it runs and prints `failures` (missed
cases and cases that could not run), `unknown_outputs`, `open_zq_timeouts`
(open-ZQ cases ending in a ZQ time-out with the ODT at its reset code),
`cpu_s`, and each typical figure prefixed by its corner (`tt_window_ui`). It
exits non-zero when anything could not run.

The figures of `typical`:

| figure | meaning |
|---|---|
| `train_us`, `train_cycles` | clk cycles from the start write to STATUS done, at 10 ns (a training that has not ended after 500 us prints 500); `train_cycles_reg` is the logic's own CYCLES count |
| `odt_code`, `dqs_code`, `scale` | the shared codes; `scale` in codes per half UI |
| `pd_code_i`, `slew_i`, `duty_i`, `vref_e_i`, `vref_o_i`, `slip_i` | the codes of bit i |
| `pd_code`, `slew`, `duty`, `vref_e`, `vref_o`, `slip` | bit 0's codes again: the transistor slice holds bit 0 |
| `model_eye_ui`, `model_eye_mv` | the read eye at the slicer input on the channel as the transistor lane measures it: PRBS7 with the neighbours, no noise or jitter, width at bit 0's trained even Vref and height at the best phase |
| `odt_ohm`, `pd_ohm_min`, `pd_ohm_max`, `slew_vns_min`, `slew_vns_max`, `dcd_ps` | the trained codes judged on the tables |
| `read_errors`, `read_words_checked` | the logic's PRBS7 checker after the traffic (checked: fewest of the 8 bits) |
| `write_errors`, `write_bits` | the DRAM's write sampler: bits taken on all 8 DQ and those that break the PRBS7 recurrence |
| `window_ui`, `window_ps` and its terms | below; `window_bit` and `window_odd` name the worst slicer |
| `window_centring_max_ps` | the largest centring term over the 16 slicers |
| `runt_edges`, `noise_edges` | strobe edges the model made at a gate or code change, and on an undriven pair |

## The link, step by step

Each clk cycle the logic's outputs hold from the rising edge. The model
answers as follows.

| what | the model |
|---|---|
| ZQ | pad = VDDQ rzq / (rzq + R_leg(odt_code)) with the leg on (`zq_on_b` low), VDDQ with an open ZQ; `zq_hi` = pad > VDDQ/2 + offset + noise. The comparator decides on each clk rising edge on the pad of the cycle before it, and the logic reads that decision at the next edge: two edges from a code to its decision |
| our pad, DC | while driving low: VDDQ Rpd / (Rpd + Rpu), Rpu the legs on (six with `odt_en`, else two with `odt2_en`) in parallel with the DRAM's Rtt (`dram_cmd` 1) |
| our pad, high impedance | with the DRAM in high impedance (`dram_cmd` 0), a new low level rings in: its error falls by rho = (Rs - 40) / (Rs + 40) each round trip of the channel (twice its strobe flight, `read_long_ps` or `read_short_ps`), Rs our end's resistance; a decision before about 8 round trips may read the old level |
| our pad, edges | bits leave one cycle after the word (`tx_d`, bit 0 first, UI 625 ps). Each data edge adds the pad's wave on the channel trained (`pad_wave_long.txt` or `pad_wave_short.txt`) at the bit's slew code, scaled to the swing from the low level to VDDQ and moved in time by the bit's duty code (that edge's delay in the channel's `edges_long.txt` or `edges_short.txt` less its delay at duty code 8). An edge counts as settled once its wave's last row has passed. The 20 to 80% times and the data-to-pad delays that the model judges are the waves' own first crossings |
| Vref | DAC ratio times VDDQ; a code change settles as an exponential to 0.5 LSB in 100 ns (the DAC's budget) |
| slicers | decide v + noise > Vref + offset at the slicer's clock edge, moved by 2 ps rms random jitter; each slicer (ZQ, 8 even, 8 odd) draws its offset once from offset_mv and sigma_mv with the seed |
| our strobe | `dqs_oe` with `dqs_ph` 00 rises at even bits' mid-bit, 01 at even bits' starts, 10 at odd bits' starts, 11 static low (the preamble). The pads cross where DQS_t's wave meets DQS_c's: at table load the model toggles DQS_t every UI, with DQS_c its complement, both built from the trained channel's pad waves by the same superposition as our pad and moved by the duty shifts, and finds at every slew and duty code the time after DQS_t's rising data edge at which it rises through DQS_c, and after its falling data edge at which it falls through it. Our strobe takes bit 0's slew and duty codes. The DQS pads are copies of the DQ driver, so the DQ pad's waves on that channel stand in for theirs |
| the DRAM's read | when `dram_cmd` becomes 2 the DRAM drives DQS static (DQS_t low, DQS_c high) at once, seen at our pads one strobe flight later; 5 cycles after the command it sends PRBS7 on every DQ from the state 0x7F (b_k = b_k-7 xor b_k-6, first bits 0 0 0 0 0 0 1), with DQS rising at even bits' starts; when `dram_cmd` leaves 2 it stops at once and holds DQS static for 4 cycles (the postamble), then leaves the pair undriven. The case `strobe_phase` moves all of it by `dram_phase_ps` |
| the DRAM's write sampler | while the words go out with `oe`, `dqs_oe`, `dqs_ph` 00 and `dram_cmd` 1, the DRAM pad is the write pulse response's superposition over our bits; the DRAM samples it at 0.75 VDDQ at our strobe's crossing there (our pads' rising or falling crossing, as in the row above, plus the strobe flight of the channel), each bit on its own edge, and checks the PRBS7 recurrence |
| read signal | v0 + the sum over launched ones of the read pulse response, plus the crosstalk pulses of the two neighbours, which carry the same PRBS7 40 and 80 bits ahead (independent of the victim over a burst) |
| delay line | slicer clock = pad crossing + delay(`dqs_code`); the odd slicer's clock on the falling crossing is also late by `duty_ps` |
| strobe gate | `dqs_en` gates crossings; raising it while DQS_t is above DQS_c makes a dqs_d edge, lowering it then makes a dqs_db edge; a `dqs_code` change while `dqs_en` is high makes a runt dqs_d edge (review R6); an undriven or doubly driven pair with the gate open toggles at random, 0 to 2 times a cycle |
| deserialiser | as `blocks/README.md` and the rx_deser notes: `rd_rst_b` low clears it; the first dqs_d edge after release is D0; even bits shift on dqs_db, odd on dqs_d; q0 q2 q4 q6 load at D4, q1 q3 q5 q7 at B4; `rclk` rises at B1 (the reset word), B5 (frame 0), and every 4 strobe cycles on |

## The window

`eye.cpp` computes, for each of the 16 read slicers at its trained Vref and
offset, the worst-case eye of the channel's read pulse response by peak
distortion (every other cursor, and every cursor of both neighbours, at its
worst sign), then takes off the random and voltage terms as Gaussian tails at
1e-12 (Q = 7.03). The window printed is the worst slicer's, and its terms
read against the budget in `doc/budgets.md`:

| figure | term |
|---|---|
| `window_isi_width_ps` | eye width at the slicer's threshold, ISI only |
| `window_xtalk_ps` | width lost to both neighbours at their worst |
| `window_rj_ps` | 2 Q x 2 ps |
| `window_aperture_ps` | the slicer's aperture, from the table |
| `window_noise_dac_ps` | (Q x noise + half a DAC step) over each edge's slope, both edges |
| `window_dqs_duty_ps` | `duty_ps` of the delay table |
| `window_half_step_ps` | half the largest delay step |
| `window_centring_ps` | twice the distance from the trained sampling instant (strobe arrival plus delay at the trained code, folded into the eye) to the eye's centre |
| `window_ps`, `window_ui` | the ISI width less every other term, never below zero |

At 1e-12 every pattern of the 40 bits around a cursor turns up (2^-40 is
about 1e-12), so the statistical eye's ISI and crosstalk edges are the
peak-distortion edges, and the random terms add to them as a dual-Dirac
budget does: each edge moves by Q sigma.

The centring term holds the trained code's quantisation too, so half a delay
step is counted twice: the window is conservative by up to half a step.

## Tables

One folder a corner (`TABLES/`), one plain text file a table. Lines that
start with `#` are comments; a line `key = value` sets a scalar; every other
line is a row of numbers separated by spaces, in the column order given
below. Codes not listed in a table are interpolated linearly between the
nearest listed codes; a table must list its first and last code. Times in
ps, voltages in V, resistances in ohm. The model refuses a table with a
missing file, scalar, first or last code, an unknown scalar, a wrong column
count, a word that is not a finite number, codes or times out of order, an
edge table that is neither a grid nor a cross or does not list duty code 8,
or a read pulse whose cursors do not add up to v1 - v0 within 5%. It refuses
a pad wave file that misses or repeats a slew code, lists them out of order
or not as integers, has fewer than four rows for a code, whose rise does not
start within 0.05 of 0 and end within 0.05 of 1, whose fall does not start
within 0.05 of 1 and end within 0.05 of 0, or on which our DQS pair, at some
slew and duty code, does not cross within half a UI of the mean of its two
data-to-pad delays.

| file | scalars | rows | what |
|---|---|---|---|
| `corner.txt` | `name`, `vdd`, `temp`, `rzq`, `dram_ohm`, `ui_ps` | | the corner |
| `odt_leg.txt` | | code ohm | one ODT leg to VDDQ, pad at VDDQ/2 |
| `pulldown.txt` | | code ohm | the DQ driver's pull-down (six legs), pad at VDDQ/2, calibration state |
| `dac.txt` | | code ratio | Vref / VDDQ |
| `delay.txt` | `duty_ps` | code ps | DQS pad crossing to the even slicer's clock rising, insertion included; `duty_ps` how much later the odd slicer's clock comes than half a strobe cycle after it (receiver and line) |
| `edges_long.txt`, `edges_short.txt` | | slew duty rise_ps fall_ps tpd_rise_ps tpd_fall_ps | our pad's 20 to 80% edges on that channel with the DRAM terminated, and data-to-pad delays at 50%; the rows form either a full grid of the listed slew and duty codes (bilinear), or a cross, one slew code at every listed duty code and one duty code at every listed slew code (each column then the slew line plus the duty line's change from the centre); 0 and 15 of each, and duty code 8, are listed. The model reads the file of the channel it runs on, and takes from it only how the duty code moves each edge: tpd at duty d less tpd at duty 8, rise and fall apart |
| `pad_wave_long.txt`, `pad_wave_short.txt` | | slew t_ps rise fall | our pad's edges on that channel with the DRAM terminated, at duty code 8: one block of rows per slew code, 0 to 15 ascending, each with at least four rows and its times ascending; `t_ps` from the data edge at the driver's input; `rise` the pad after a data rise as a fraction of the settled swing (0 the settled low, 1 the settled high), `fall` after a data fall; ringing outside 0 to 1 is allowed. Before its first row a wave holds its first value, after its last row its last value. The model reads the file of the channel it runs on and resamples each wave at 1 ps or finer |
| `slicer.txt` | `offset_mv`, `sigma_mv`, `aperture_ps`, `noise_mv`, `clk_q_ps` | | the slicer; `offset_mv` is the systematic offset at the calibration's input levels, added to the threshold |
| `pulse_read_long.txt`, `pulse_read_short.txt` | `v0`, `v1` | t_ps v | read, DRAM launch to slicer input: `v0` and `v1` the steady all-0 and all-1 levels, `v` the response to one isolated 1 less `v0`, launch at t = 0 |
| `pulse_read_long_x1.txt`, `pulse_read_long_x2.txt` | | t_ps v | crosstalk at the victim's slicer input from one isolated 1 on neighbour 1 or 2 |
| `pulse_write_long.txt`, `pulse_write_short.txt` | `v0`, `v1` | t_ps v | write, our data input to the DRAM pad at the trained codes |
| `strobe.txt` | `read_long_ps`, `read_short_ps` | | DRAM strobe launch to the DQS pads' differential crossing |

Changes from the first format: `delay.txt` has the scalar `duty_ps`; the
edge table is a full grid or a cross, as above, and there is one for each
channel, `edges_long.txt` and `edges_short.txt`, in place of `edges.txt`.
`pulse_write_long.txt` (or `_short` with `--channel short`) is required: the
DRAM's write sampler uses it.

A hand-written test set stands in `tests/cases/model_tables/` (tt, ss, ff,
from `make_tables.py` there: shapes chosen by hand, not a characterisation).
It carries both edge files with the same figures, `edges_short.txt` as a
full grid and `edges_long.txt` as a cross. Its pad waves are linear ramps
with the channel's edge figures at duty 8; `make_tables.py --waves DIR`
writes such ramps into any folder from its two edge files.
Characterised sets committed as `model/tables/tt/`, `ss/` and `ff/` (with
their generator named in each file's first line) take its place in the
`logic` bench; the bench prints which set it used.

## What the model does not yet model

- Crosstalk on the short channel: there are no neighbour tables for it.
- The write pulse at the trained codes: `pulse_write_*` is taken at the codes
  of its characterisation, whatever the logic trains; and no write eye or
  window is computed, only the DRAM's bit decisions.
- Our pad's edges are the transistor waves on the channel trained, taken
  with the DRAM terminated and at duty code 8. With the DRAM in high
  impedance the model still uses those shapes, and only the DC level rings
  in. Other duty codes move a wave in time without changing its shape, and
  the impedance codes the waves were taken at stand for every pull-down and
  ODT code (only the swing follows the trained codes).
- The DQS pads' own waves: our strobe crosses where two copies of the DQ
  pad's wave on the trained channel cross. On the long channel those waves
  are taken on the DQ line with both neighbours quiet and terminated, while
  the DQS pads run on a single line each; the two pads' levels are taken as
  equal, and the crossings are those of a steady toggling strobe, so the
  first edges after the preamble cross as the steady ones do.
- Slicer clk-to-q, metastability and the deserialiser's setup and hold:
  every decision is made at the clock edge and is ready at once.
- Supply noise, the DAC's differential nonlinearity beyond its table, and
  mismatch in any table other than the slicers' offsets.
- Any interaction between our strobe and the DRAM's when both drive the
  pair: the model treats it as an undriven pair.
- Every DQ of the byte carries the same PRBS7 (from 0x7F, as the logic
  expects); the crosstalk comes from two separate neighbour lines, not from
  the byte's own bits.
- The ODT legs' and pull-down's change of resistance with the pad voltage:
  each is read at VDDQ/2.
- The channel's own DC resistance in our pad's low level: the level, and the
  swing on which the model judges slew, come from the pull-down against the
  DRAM's termination alone, so on the long channel the judged slew reads
  about 7% slower than the pads' at ff (`doc/notes/model.md`).
- The DAC's settling is one exponential for every step size (100 ns to
  0.5 LSB for a full-scale step), not the transistor DAC's.
