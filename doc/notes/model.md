# The link model and the logic bench

The model (`model/`, described in `model/README.md`) runs the Verilated logic
in a bit-by-bit link fed by one corner's tables; the `logic` bench
(`benches/logic_bench.py`, `make logic-bench`, signoff bench `logic`) closes
the logic's loops around it. Every figure below comes from the model, on the
hand-written test tables in `tests/cases/model_tables/` (shapes sized to the
first lane's notes, not a characterisation), with the logic of branch
`wt-logic` checked out into `rtl/` (commit a4ac18d unless said), seed 1. No transistor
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

`python3 benches/logic_bench.py` on the logic at a4ac18d, with the reset test
run by its Icarus commands directly (`RESET_TEST`, since `make rtl-reset`
lives on the logic's branch), building the model: failures = 4,
unknown_outputs = 0, open_zq_timeouts = 3, cpu_s = 116.3 (about 70 of them
the Verilator build).

| figure | tt | ss | ff |
|---|---|---|---|
| `train_us` | 39.93 | 39.93 | 40.60 |
| `odt_code`, ODT ohm | 31, 40.19 | 52, 40.16 | 15, 40.34 |
| pull-down ohm, lowest to highest bit | 40.19 to 41.38 | 39.84 to 41.14 | 40.34 to 41.27 |
| bit 0's slew and duty codes | 11, 6 | 15, 6 | 8, 7 |
| slew V/ns over the 8 bits | 3.99 to 4.74 | 3.94 to 4.40 | 4.41 to 4.91 |
| `dcd_ps` (worst bit) | 6 | 6 | 8 |
| `scale` (codes per half UI) | 37 | 28 | 46 |
| `dqs_code` | 72 | 48 | 106 |
| read errors, words checked | 0, 1980 | 0, 1980 | 0, 1980 |
| write errors at the DRAM, bits (all 8 DQ) | 0, 255176 | 0, 255176 | 0, 255176 |
| `window_isi_width_ps` | 328.5 | 317.8 | 326.9 |
| `window_xtalk_ps` | 34.6 | 36.3 | 33.0 |
| `window_rj_ps` | 28.1 | 28.1 | 28.1 |
| `window_aperture_ps` (table) | 31.7 | 35.6 | 28.0 |
| `window_noise_dac_ps` | 26.0 | 29.2 | 25.2 |
| `window_dqs_duty_ps` (table) | 6 | 8 | 5 |
| `window_half_step_ps` | 5.7 | 7.3 | 4.3 |
| `window_centring_ps` | 38.2 | 5.7 | 12.6 |
| `window_ui` | 0.253 | 0.268 | 0.305 |
| `window_centring_max_ps` | 39.2 | 6.8 | 13.2 |
| `model_eye_ui`, `model_eye_mv` (PRBS7, no noise) | 0.712, 240 | 0.674, 218 | 0.698, 265 |

| case | result |
|---|---|
| typical tt | missed: the strobe lands 19 ps from the 1e-12 eye's centre (39.2 ps of centring against 21.3) |
| typical ss, ff | met |
| typical tt, short channel (`--channel short`, no neighbours) | missed: `dqs_code` 40 lands 143 ps from the eye's centre (286.2 ps of centring), window 0.207 UI, though the read is error-free (`model_eye_ui` 0.933) |
| open ZQ tt, ss, ff | met: a ZQ time-out with the ODT at its reset code |
| ZQ stuck high, stuck low, bit 0's even slicer stuck | met: training ends with a time-out |
| insertion 1, 2, 3, 5, 6, 7 | met |
| insertion 0, 4 | missed: centring, as typical tt |
| strobe phase | met: 8 bursts error-free, SLIP and DQS_CODE held |
| slip | met: the slipped burst shows errors, the next none, SLIP held |
| registers | met |

Earlier commits of the logic on the same model: 0c977fd gave failures = 13
(step 6 ran into its budget at every corner); 9f4abc5 gave failures = 4 (step
6 flagged every lane at ff and at tt with 625 ps of added insertion, and the
centring missed at tt and ff).

## Findings on the logic, from the model

- Step 6 (duty, slew, duty): at 0c977fd it ran 2,510 cycles and stopped at
  its own budget of 2,500 at every corner (a measurement point costs about 23
  cycles); at 9f4abc5 it flagged every lane at ff; at a4ac18d it ends at
  every corner with slew 3.94 to 4.91 V/ns and at most 8 ps of duty
  distortion on these tables.
- On the short channel at a4ac18d the read centring lands 143 ps from the
  eye's centre (it was 6 ps at 9f4abc5): the pass region there spans most of
  the UI and is cut by the delay range's ends.
- The read centring finds the middle of the PRBS7 pass region. On these
  tables that region is about 440 ps wide while the 1e-12 eye with crosstalk
  is 315 ps, and their centres differ by about 11 ps at tt (an eye with a
  long tail is not symmetric). At ff the region at Vref code 39 is cut by
  code 127 (codes 76 to 127, and its copy from code 0 to 46); joined, it
  centres near code 104, about 19 ps before the 1e-12 eye's centre, and the
  logic chose 103 (106 at a4ac18d). The centring term is then 38 ps at tt
  and 56 ps at ff (13 ps at a4ac18d)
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
- Later, on the characterised tables: the logic now holds each point until
  its Vref change has settled (rtl/README.md), and the findings above on the
  read centring and step 6 led to the changes listed in doc/design-notes.md
  (the logic, items 6 to 11).
