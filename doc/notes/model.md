# The link model and the logic bench

The model (`model/`, described in `model/README.md`) runs the Verilated logic
in a bit-by-bit link fed by one corner's tables; the `logic` bench
(`benches/logic_bench.py`, `make logic-bench`, signoff bench `logic`) closes
the logic's loops around it. Every figure below comes from the model, on the
hand-written test tables in `tests/cases/model_tables/` (shapes sized to the
first lane's notes, not a characterisation), with the logic of branch
`wt-logic` checked out into `rtl/` (commit 9f4abc5 unless said), seed 1. No transistor
simulation is involved.

## How you run it

| command | what |
|---|---|
| `make model-test` | the model's unit tests (34, no logic needed) |
| `make model` | builds `build/model/condax_model` around `rtl/` |
| `make logic-bench` | builds the model and runs every case below, then the logic's Icarus reset test (`make rtl-reset`) |
| `signoff sim signoff/condax.toml logic` | the same through signoff |
| `CONDAX_TRACE=FILE build/model/condax_model --tables DIR` | one line a cycle: step, enables, strobe phase, codes, bit 0's words, and where the model made a runt or a noise edge |

## Results of the last run

`python3 benches/logic_bench.py` on the logic at 9f4abc5, with the reset test
run by its Icarus commands directly (`RESET_TEST`, since `make rtl-reset`
lives on the logic's branch), the model already built: failures = 4,
unknown_outputs = 0, open_zq_timeouts = 3, cpu_s = 34.0. A run that builds
the model adds about 70 CPU-s of Verilator build (a run with the build on the
same logic gave cpu_s = 101.3).

| figure | tt | ss | ff |
|---|---|---|---|
| `train_us` | 35.83 | 35.83 | 36.50 |
| `odt_code`, ODT ohm | 31, 40.19 | 52, 40.16 | 15, 40.34 |
| pull-down ohm, lowest to highest bit | 40.19 to 41.38 | 39.84 to 41.14 | 40.34 to 41.27 |
| slew codes, slew V/ns | 10 to 11, 4.10 to 4.77 | 15, 3.94 to 4.40 | 8 and 9 (reset), 4.41 to 5.07 |
| duty codes, `dcd_ps` | 7 and 8, 12 | 6, 6 | 8 (reset), 8 |
| `scale` (codes per half UI) | 37 | 28 | 46 |
| `dqs_code` | 72 | 48 | 105 |
| read errors, words checked | 0, 1980 | 0, 1980 | 0, 1980 |
| write errors at the DRAM, bits (all 8 DQ) | 0, 255176 | 0, 255176 | 0, 255176 |
| `window_isi_width_ps` | 305.3 | 317.8 | 326.9 |
| `window_xtalk_ps` | 34.9 | 36.3 | 33.0 |
| `window_rj_ps` | 28.1 | 28.1 | 28.1 |
| `window_aperture_ps` (table) | 31.7 | 35.6 | 28.0 |
| `window_noise_dac_ps` | 28.3 | 29.2 | 25.2 |
| `window_dqs_duty_ps` (table) | 6 | 8 | 5 |
| `window_half_step_ps` | 5.7 | 7.3 | 4.3 |
| `window_centring_ps` | 37.7 | 5.7 | 25.6 |
| `window_ui` | 0.213 | 0.268 | 0.284 |
| `window_centring_max_ps` | 39.2 | 6.8 | 26.2 |
| `model_eye_ui`, `model_eye_mv` (PRBS7, no noise) | 0.712, 240 | 0.674, 218 | 0.698, 265 |

| case | result |
|---|---|
| typical tt | missed: the strobe lands 19 ps from the 1e-12 eye's centre (39.2 ps of centring against 21.3) |
| typical ss | met |
| typical ff | missed: step 6 reports its time-out (STATUS 0x0042, slew and duty left at reset), and 26.2 ps of centring against 18.5 |
| typical tt, short channel (`--channel short`, no neighbours) | met: 35.82 us, `dqs_code` 56, window 0.748 UI, `model_eye_ui` 0.933 |
| open ZQ tt, ss, ff | met: a ZQ time-out with the ODT at its reset code |
| ZQ stuck high, stuck low, bit 0's even slicer stuck | met: training ends with a time-out |
| insertion 1, 2, 3, 5, 6, 7 | met |
| insertion 0 | missed: centring, as typical tt |
| insertion 4 (625 ps added) | missed: step 6's time-out and the centring |
| strobe phase | met: 8 bursts error-free, SLIP and DQS_CODE held |
| slip | met: the slipped burst shows errors (10,064 on the first logic), the next none, SLIP held |
| registers | met |

The logic at 0c977fd (the first commit) gave failures = 13 on the same
model: step 6 ran into its budget of 2,500 cycles at every corner.

## Findings on the logic, from the model

- Step 6 (duty, slew, duty): at 0c977fd it ran 2,510 cycles and stopped at
  its own budget of 2,500 at every corner (a measurement point costs about 23
  cycles; the bit-by-bit Vref searches needed about 190 points). At 9f4abc5 it
  takes about 1,540 cycles and ends at tt and ss; at ff, and at tt with 625 ps
  added to the strobe insertion, it flags every lane (time-out bit 6) and
  leaves slew and duty at reset. `CONDAX_TRACE` shows the step's measurement
  points.
- The read centring finds the middle of the PRBS7 pass region. On these
  tables that region is about 440 ps wide while the 1e-12 eye with crosstalk
  is 315 ps, and their centres differ by about 11 ps at tt (an eye with a
  long tail is not symmetric). At ff the region at Vref code 39 is cut by
  code 127 (codes 76 to 127, and its copy from code 0 to 46); joined, it
  centres near code 104, about 19 ps before the 1e-12 eye's centre, and the
  logic chose 103 (105 at 9f4abc5). The centring term is then 38 ps at tt
  and 56 ps at ff (26 ps at 9f4abc5)
  against the budget's 10: centring on the pass region of a short PRBS7 run
  cannot find the centre of the 1e-12 eye on an asymmetric channel. (The ff
  region comes from a one-off sweep of the link alone, without the logic: the
  unit tests' read run over all 128 codes, 80 cycles a code, not a committed
  bench; the unit test "bit-by-bit pass region centres near the statistical
  eye" does the same at tt.)
- At the end of a step the logic drops `dqs_en` in the cycle in which it sets
  `dqs_ph` to 11, while the strobe launched in the cycle before is still
  arriving, or after the DQS drivers are off; the model makes a runt edge
  there (3 at ff). The next measurement re-frames, so no word is lost, but it
  breaks the rule of `rtl/README.md` (11 for 2 cycles before `dqs_en` falls).
- A Vref change is taken as seen within 4 cycles; the DAC's budget gives
  100 ns to 0.5 LSB for a full-scale step, so a jump of more than about 3
  codes is not settled after 40 ns in the model.
