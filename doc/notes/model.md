# The link model and the logic bench

The model (`model/`, described in `model/README.md`) runs the Verilated logic
in a bit-by-bit link fed by one corner's tables; the `logic` bench
(`benches/logic_bench.py`, `make logic-bench`, signoff bench `logic`) closes
the logic's loops around it. Every figure in the first results section comes
from the model on the characterised tables committed in `model/tables/`
(`model/tables/README.md` names their runs), seed 1. No transistor
simulation is involved. The findings after it come from earlier runs on the
hand-written test tables (`tests/cases/model_tables/`), and each names its
commit.

## How you run it

| command | what |
|---|---|
| `make model-test` | the model's unit tests (no logic needed) |
| `make model` | builds `build/model/condax_model` around `rtl/` |
| `make logic-bench` | builds the model and runs every case below, then the logic's Icarus reset test (`make rtl-reset`) |
| `signoff sim signoff/condax.toml logic` | the same through signoff |
| `CONDAX_TRACE=FILE build/model/condax_model --tables DIR` | one line a cycle: step, enables, strobe phase, codes, bit 0's words, and where the model made a runt or a noise edge |

## Results of the last run

`make logic-bench` on the tree that brought the timed duty step (commit
41028c3), with the tables in `model/tables/` (each channel's own edges,
our strobe at the DQS pair's own crossing): failures = 1, unknown_outputs = 0,
open_zq_timeouts = 3, cpu_s = 34.5 (three `blocks` runs beside it). The typical cases train on the long
channel; the short channel's typical cases train on its own waves.

| figure | tt | ss | ff |
|---|---|---|---|
| `train_us`, long and short channel | 71.37, 71.94 | 72.47, 73.27 | 72.94, 71.63 |
| `odt_code`, `pd_code` | 32, 29 | 52, 54 | 14, 8 |
| slew and duty codes, long channel | 4, 8 | 6, 10 | 2, 15 |
| slew and duty codes, short channel | 6, 8 | 8, 10 | 4, 8 |
| slew V/ns over the 8 bits, long channel, on the model's waves | 4.02 to 4.46 | 3.93 to 4.00 | 4.40 to 4.79 |
| `dcd_ps` (worst bit), long channel | 5.0 | 11.2 | 5.5 |
| `scale` (codes per half UI) | 42 | 31.5 | 51 |
| `dqs_code`, long and short channel | 72, 69 | 21, 82 | 29, 127 |
| `window_ui`, long channel | 0.409 | 0.377 | 0.431 |
| `window_centring_max_ps` | 13.1 | 23.2 | 13.4 |
| `model_eye_ui`, `model_eye_mv` (PRBS7, no noise) | 0.702, 297 | 0.718, 269 | 0.725, 328 |
| read errors, write errors at the DRAM | 0, 0 | 0, 0 | 0, 0 |

| case | result |
|---|---|
| typical tt, ff, long and short channel; typical ss, short channel | met |
| typical ss, long channel | missed: the strobe lands 23.2 ps from its worst slicer's centre against 20.6 allowed (`signoff/pending`, `condax:spec:logic_failures`) |
| open ZQ tt, ss, ff | met: a ZQ time-out with the ODT at its reset code |
| ZQ stuck high, stuck low, bit 0's even slicer stuck | met: training ends with a time-out |
| insertion 0 to 7 | met |
| strobe phase | met: 8 bursts error-free, SLIP and DQS_CODE held |
| slip | met: the slipped burst shows errors, the next none, SLIP held |
| registers | met |

The model judges slew on the swing from the DC tables' pull-down and the
DRAM's termination, which leaves out the long channel's own resistance: at ff
it reads the long channel's pads about 7% slower than the `blocks` bench does
on transistors (4.79 against 5.22 V/ns).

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
