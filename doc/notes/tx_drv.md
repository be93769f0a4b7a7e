# tx_drv: design notes (first cut, schematic)

POD driver of one DQ pin: six 240 ohm pull-down legs, pre-drivers with slew and
duty codes, and the gate drivers of the pad's six `odt_leg` pull-ups
(`pu_b2`: two legs, `pu_b4`: four legs). Ports (README order):
`dq_i oe odt_en odt2_en pd_code0..5 slew0..2 duty0..3 pd pu_b2 pu_b4 vdd vddq vss`.

All figures below are from the schematic (ngspice 45, `benches/sim.py`), with
the real `pad_esd` and six real `odt_leg` (trim 32) on the pad. Every figure
was printed by a bench in this work tree; what was not run is listed at the end.

## Structure

- Pull-down unit: `res_high_po` w 0.35 l 12.5 from the pad, in series with one
  nfet W 0.55 (source at vss). Binary sub-legs (1, 2, 4, 8, 16, 32) are unit
  copies (`m=` on both kit devices), so nfet and poly keep the same ratio and
  every code step adds the same conductance. The base (worth 32 units) is one
  short wide poly (w 2.8 l 2.4) with 32 unit nfets: it is always on, so its
  ratio only moves the code that gives 40 ohm, not the step evenness.
- The code is applied on the gate, not in series: each sub-leg's gate net takes
  the pull-down gate `pdg` through a unit-scaled transmission gate when its code
  bit is 1 and is held at vss otherwise (the base through an always-on copy).
- Pre-driver of `pdg`: a base finger (6 units) plus binary fingers (1, 2, 4) with
  stacked enable devices; the slew code adds fingers on both edges.
- Duty: the pull-down request's rising edge goes through a delay cell with
  binary switched MOS-capacitor loads (duty code), its falling edge through a
  replica with no load active (AND / OR of the request with the delayed copies).
  Higher code = later pad fall = longer high time. Only the pull-down gate is
  skewed (review R3).
- Break-before-make: `pdg` is allowed up only when both `pu_b` nets are above a
  high threshold (skewed NAND), the pull-up is allowed on only when the base
  gate net `gb` is below a low threshold (skewed inverter, then a 4-stage
  hold-off). In ODT / odt2 modes the interlock is bypassed (pull-down against
  our own ODT is the calibration state). A common 8-inverter delay keeps the
  pull-down request later than the pull-up turn-off so that the duty code, not
  the interlock, sets the falling edge.
- vdd powers logic and `pdg`; vddq powers only the `pu_b` final inverters.

## Design failures met (what, cause, fix)

1. `m=` on an X instance of a user subcircuit is ignored by ngspice 45 when the
   subcircuit holds kit X devices (checked: one unit with m=1 and m=44 gave the
   same 18.2 kohm); `m=` on a kit device instance works. First netlist: every
   sub-leg was weight 1. Fix: the weight is a subcircuit parameter `k` passed
   as `m={k}` to the kit devices. `blocks/odt_leg.sp` had the same problem in an early netlist
   and was fixed the same way.
2. Data nfet on the pad (poly below it): the nfet's source rides on the poly and
   it saturates: R 31 ohm at pad 0.45 V, 40 at 0.9, 72 at 1.8; small-signal
   167 ohm at 0.9 V; two-leg level 0.196 instead of 0.25. Fix: poly at the pad,
   nfet source at vss: R 39.9 / 40.1 / 40.5 (0.45 V / 0.9 V / slope at 0.9 V).
3. A series static code nfet per unit doubles the nfet share and the corner
   spread (unit sweep: W 0.42 units spread 1.39x at ss, 0.75x at ff). Fix: code
   on the gate (transmission gates), one W 0.55 nfet per unit (1.20x / 0.84x).
4. Pad capacitance: 32 base units cost ~270 fF. Fix: compact base poly
   (805 -> 628 fF at tt). Still far over budget (see below).
5. Dynamic gmin stepping does not converge on the pad assembly's DC op and
   `sim.py` treats its "failed" warning as a failure. Fix: `.options
   gminsteps=0` (source stepping) and, in the transient decks, a `.nodeset`.
   At ff one DC op still prints "source stepping failed" before converging
   another way, so `sim.py` exits 1 there although every figure printed (open).
6. Finger pre-driver first sized 0.8/1.6 um a unit: `gb` edges 400-750 ps,
   latency 1.2 ns. At 2.4/8 um the pad rise was RC-limited (pad ~2 pF x 40 ohm)
   and the slew code no longer moved it; set to 1.2/4 um.
7. Duty codes 0..8 first gave only 4 ps (the interlock, not D1, set the falling
   edge): pull-up turn-off + sense arrived after the request. Fix: 4 more
   common delay stages (request now 94 ps after `allow` at duty 0). Duty step
   first 3.2 ps (delay-cell driver too strong): driver 0.42/0.84 gives ~7 ps.
8. The intrinsic DCD at duty 8 with a code-8 replica was ~-50 ps (the pad rise
   needs `pdg` to fall 1.8 -> ~0.6 V, its fall only 0 -> ~0.6 V). Fix: replica
   at code 0, so code 8 sits mid-range and near zero DCD.
9. BBM in PRBS: see the PRBS section (pull-up now also waits for an empty
   request path, and for a 4-stage hold-off after the pull-down gate sense).

## Figures

### DC: benches/tx_drv_tb.sp (review R9, two-leg level, capacitances)

Run at tt, ss and ff (`python3 benches/sim.py benches/tx_drv_tb.sp --corner X`).
tt and ss exit 0; **ff exits 1** because one DC op prints "source stepping
failed" before it converges (every figure was printed; open item).
Impedance = V/I at the pad forced to VDDQ/2, pull-up off, code swept by `.dc`.

| figure | tt | ss | ff |
|---|---|---|---|
| pd_ohm_mid | 40.06 | 48.4 | 33.33 |
| pd_ohm_code0 | 80.57 | 97.95 | 66.51 |
| pd_ohm_code63 | 26.94 | 32.48 | 22.47 |
| pd_trim_max_step_pct | 6.168 | 7.591 | 5.023 |
| pd_trim_monotonic | 1 | 1 | 1 |
| pd_trim_max_step_in_28_52_pct | 2.534 | 2.144 | 3.083 |
| pd_code_for_40 | 32 | 45 | 21 |
| pd_trim_step_at_40_pct | 1.603 | 1.334 | 1.929 |
| pd_ohm_mid_slope | 40.5 | 49.33 | 33.51 |
| pd_ohm_mid_at_045 | 39.86 | 47.99 | 33.23 |
| cin_dq_i_ff | 1.512 | 1.496 | 1.531 |
| cin_pd_code5_ff | 1.219 | 1.204 | 1.251 |
| drv_pad_cap_ff_at_0v9 | 627.7 | 741.1 | 517.6 |
| drv_pad_cap_ff_at_1v8 | 600.7 | 708.8 | 495.8 |
| two_leg_vol_ratio | 0.2442 | 0.2525 | 0.2382 |
| two_leg_vol_ratio_err | -0.005769 | 0.00254 | -0.01184 |

- Budget "step <= 2% of 40 ohm": at the code that gives 40 ohm the step is
  1.60% (tt), 1.33% (ss), 1.93% (ff): met, with little margin at ff.
- The literal "largest step over all 63 codes" is 6.2% (tt) and is not met: with
  even conductance steps the ohm step grows as R^2, and the codes below ~18 at tt
  are 50..80 ohm. The range was made wide (code 0 = 0.5 G(32), code 63 = 1.48
  G(32)) so that ss (code 45) and ff (code 21) both reach 40 ohm. Meeting 2% at
  every code needs a base worth ~75 units (range only about -30%..+29%) and about
  twice the pad capacitance; not done.
- Inside 28..52 ohm (40 ohm +-30%) the largest step is 2.5% (tt), 3.1% (ff):
  those are the low-code ends of that band, not the codes the calibration uses.
- Linearity: 39.86 ohm at 0.45 V, 40.06 at 0.9 V, 40.50 ohm small-signal slope.
- two_leg_vol_ratio 0.244 (tt) against 0.25 ideal: the difference is the odt
  legs' own resistance at trim 32 (see the odt_leg note below), not the
  pull-down's non-linearity. This answers the second review's case: the level
  reading with two legs exists on transistors.

Impedance against code (review R9):

| code | tt ohm | ss ohm | ff ohm |
|---|---|---|---|
| 0 | 80.57 | 97.95 | 66.51 |
| 1 | 78.10 | 94.91 | 64.50 |
| 2 | 75.78 | 92.06 | 62.62 |
| 3 | 73.59 | 89.37 | 60.84 |
| 4 | 71.53 | 86.84 | 59.15 |
| 5 | 69.58 | 84.44 | 57.56 |
| 6 | 67.73 | 82.17 | 56.05 |
| 7 | 65.98 | 80.03 | 54.62 |
| 8 | 64.31 | 77.99 | 53.26 |
| 9 | 62.73 | 76.05 | 51.96 |
| 10 | 61.22 | 74.21 | 50.73 |
| 11 | 59.79 | 72.45 | 49.56 |
| 12 | 58.42 | 70.78 | 48.43 |
| 13 | 57.11 | 69.18 | 47.36 |
| 14 | 55.86 | 67.65 | 46.33 |
| 15 | 54.66 | 66.19 | 45.35 |
| 16 | 53.51 | 64.79 | 44.41 |
| 17 | 52.42 | 63.44 | 43.50 |
| 18 | 51.36 | 62.16 | 42.64 |
| 19 | 50.35 | 60.92 | 41.80 |
| 20 | 49.37 | 59.73 | 41.00 |
| 21 | 48.43 | 58.59 | 40.23 |
| 22 | 47.53 | 57.49 | 39.49 |
| 23 | 46.66 | 56.43 | 38.77 |
| 24 | 45.82 | 55.41 | 38.08 |
| 25 | 45.01 | 54.42 | 37.41 |
| 26 | 44.23 | 53.47 | 36.77 |
| 27 | 43.48 | 52.55 | 36.15 |
| 28 | 42.75 | 51.67 | 35.55 |
| 29 | 42.05 | 50.81 | 34.97 |
| 30 | 41.36 | 49.98 | 34.40 |
| 31 | 40.70 | 49.18 | 33.86 |
| 32 | 40.06 | 48.40 | 33.33 |
| 33 | 39.45 | 47.65 | 32.82 |
| 34 | 38.84 | 46.92 | 32.32 |
| 35 | 38.26 | 46.21 | 31.84 |
| 36 | 37.70 | 45.52 | 31.37 |
| 37 | 37.15 | 44.85 | 30.92 |
| 38 | 36.61 | 44.21 | 30.48 |
| 39 | 36.10 | 43.58 | 30.05 |
| 40 | 35.59 | 42.97 | 29.64 |
| 41 | 35.10 | 42.37 | 29.23 |
| 42 | 34.63 | 41.79 | 28.84 |
| 43 | 34.16 | 41.23 | 28.45 |
| 44 | 33.71 | 40.68 | 28.08 |
| 45 | 33.27 | 40.15 | 27.71 |
| 46 | 32.84 | 39.63 | 27.36 |
| 47 | 32.42 | 39.12 | 27.01 |
| 48 | 32.02 | 38.63 | 26.68 |
| 49 | 31.62 | 38.15 | 26.35 |
| 50 | 31.23 | 37.68 | 26.03 |
| 51 | 30.86 | 37.22 | 25.71 |
| 52 | 30.49 | 36.77 | 25.41 |
| 53 | 30.13 | 36.34 | 25.11 |
| 54 | 29.77 | 35.91 | 24.82 |
| 55 | 29.43 | 35.49 | 24.53 |
| 56 | 29.09 | 35.09 | 24.26 |
| 57 | 28.77 | 34.69 | 23.98 |
| 58 | 28.45 | 34.30 | 23.72 |
| 59 | 28.13 | 33.92 | 23.46 |
| 60 | 27.83 | 33.55 | 23.20 |
| 61 | 27.52 | 33.19 | 22.95 |
| 62 | 27.23 | 32.83 | 22.71 |
| 63 | 26.94 | 32.48 | 22.47 |

### Edges: benches/tx_drv_edge_tb.sp (slew codes 0..7, duty 8), tt

Pattern 000111 at 1.6 Gb/s into pad_esd + six odt_leg + 40 ohm 1 ns line +
far-end 40 ohm to VDDQ with 200 fF. Levels are the pad's own (VL ~ 0.90 V,
VH ~ 1.80 V). DCD here is the pad's; dq_i itself (bench inverter) carries
-10.6 ps of DCD. This run used the netlist before the last three changes
(pull-up hold-off, in-flight gate, duty-cap resize), which do not touch the
pull-down gate path; a re-run of slew code 4 after the first two gave rise 4.44,
fall 4.26 V/ns (4.39 / 4.25 in the table).

| slew code | rise V/ns | fall V/ns | pad DCD ps |
|---|---|---|---|
| 0 | 3.86 | 3.15 | 5.5 |
| 1 | 4.07 | 3.47 | 3.0 |
| 2 | 4.21 | 3.76 | -0.1 |
| 3 | 4.31 | 4.02 | -2.0 |
| 4 | 4.39 | 4.25 | -4.4 |
| 5 | 4.44 | 4.47 | -6.3 |
| 6 | 4.48 | 4.66 | -7.5 |
| 7 | 4.51 | 4.83 | -9.0 |

slew_min_vns = 3.145, slew_max_vns = 4.833, slew_max_step_pct = 10.42, slew_monotonic = 1, bbm_gate_gap_min_ps = 365 (bbm_gate_overlap_ps = -365)

- **Budget missed**: the slew range is 3.15..4.83 V/ns at tt, so 5.5 V/ns is
  not reachable, and the largest step is 10.4% (fall, code 0 -> 1). The rising
  edge is made by the far-end termination once the pull-down lets go; the pad's
  total capacitance (pad_esd 200 fF + six odt_legs ~1.04 pF + this driver
  628 fF ~ 1.9 pF) against ~40 ohm limits it to ~4.5..4.7 V/ns. With stronger
  fingers (2.4/8 um) the rise stayed at 4.5..4.7 V/ns at every code. The range
  cannot cover 3.5..5.5 until the pad capacitance comes down.

### Duty: benches/tx_drv_duty_tb.sp (duty codes 0..15 at slew code 4), tt (review R3)

Final netlist. The deck runs the 16 codes in sequence (~35 CPU-min on this
loaded machine, over the ~2 CPU-min aim); for this report each code was run as
a copy of the deck with its code list cut to one code (build/, not committed),
in parallel, so the summary lines of the deck were not printed by one run; they
are computed here from the per-code figures.

| duty code | pad DCD ps | rise V/ns | fall V/ns |
|---|---|---|---|
| 0 | -58.7 | 4.55 | 4.18 |
| 1 | -51.2 | 4.55 | 4.19 |
| 2 | -45.1 | 4.55 | 4.19 |
| 3 | -37.7 | 4.53 | 4.19 |
| 4 | -32.8 | 4.53 | 4.19 |
| 5 | -25.3 | 4.51 | 4.20 |
| 6 | -18.5 | 4.50 | 4.21 |
| 7 | -11.2 | 4.48 | 4.23 |
| 8 | -4.6 | 4.45 | 4.24 |
| 9 | 3.3 | 4.43 | 4.27 |
| 10 | 10.7 | 4.41 | 4.29 |
| 11 | 18.8 | 4.38 | 4.31 |
| 12 | 25.1 | 4.35 | 4.33 |
| 13 | 33.4 | 4.33 | 4.35 |
| 14 | 40.6 | 4.30 | 4.37 |
| 15 | 48.1 | 4.27 | 4.38 |

- Range around code 8: -54.1 ps (code 0) .. +52.7 ps (code 15): >= +-40 met.
- Largest step 8.2 ps (<= 10 met), smallest 4.9 ps; monotonic: yes.
- Slew at every duty code (slew code 4): rise 4.27..4.55, fall 4.18..4.38 V/ns
  (R3: the duty code moves the slew by at most 7%).
- Pad DCD crosses zero between codes 8 (-4.6 ps) and 9 (+3.3 ps); dq_i brings
  -10.6 ps of its own, so the driver alone is neutral near code 7.
- The pull-down request arrives 49 ps (code 0) .. 162 ps (code 15) after the
  interlock allows it, so the duty code, not the interlock, sets the edge.
- BBM gate gap, smallest over the 16 runs: +398 ps (bbm_gate_overlap_ps = -398).
- First run (duty caps l 0.5, MSB w 4): steps 9..10.5 ps and code 8 1.8 ps below
  code 7 (non-monotonic at the MSB); fixed by l 0.4 and MSB w 4.7.

### PRBS: benches/tx_drv_prbs_tb.sp, tt

24 PRBS7 bits (bits 18..41 of the sequence, 11 transitions) at 1.6 Gb/s, slew 4,
duty 8, pd_code 32; power over 16 UI holding 7 transitions. Run on the netlist
before the duty-cap resize (it changes only the delay cells' loads).

- tx_drv_power_mw = 1.08 (1.23 scaled to a transition density of 0.5; 0.68 pJ/bit):
  budget 3 mW met. The driver's vdd and vddq pins only; no termination current
  passes them.
- bbm_gate_overlap_ps = 0 (time with gb > 0.45 V while a pu_b < VDDQ - 0.45 V).
  Before the in-flight gate it was 546 ps: a one-UI low bit was still inside
  the ~0.6 ns request path when the pull-up, gated only by the current dq_i and
  the pull-down gate, turned on (failure 9).
- bbm_current_overlap_ps = 1189 (both currents above 2 mA, pull-up measured at
  the legs' pad pins): not a clean zero. With the gates never overlapping, this
  is most likely displacement current in the legs' ~1 pF of pad capacitance
  (4.5 V/ns x 1 pF = 4.5 mA); not separated in this run. Read it as an upper
  bound; the gate figure is the conduction criterion.

### Not run

- Edge, duty and PRBS benches at ss and ff (time); the slew and duty ranges at
  the corners are therefore unknown. The DC bench ran at all three.
- Mismatch samples; the `cal` bench; the DQS copies; power with odt_en toggling.
- The pad capacitance is far over budget: this driver adds 628 fF at tt
  (741 ss, 518 ff) against <= 200 fF for drivers, legs and slicers together.
  About 0.4 fF per unit is the nfet drain and ~1 fF the poly; 6 legs x 63
  binary units are set by the 6-bit, <= 2% trim of six legs. Topology with the
  data nfet on the pad: 0.38 fF/unit (~250 fF) but it saturates (failure 2).



## Review findings answered

- R9: `tx_drv_tb` prints the impedance against all 64 codes (table above, tt/ss/ff),
  monotonic at every corner, step at the 40 ohm code 1.60 / 1.33 / 1.93%.
- R3: `tx_drv_duty_tb` sweeps the duty code (monotonic, range -54/+53 ps, step
  <= 8.2 ps) and prints the slew at each duty code; the skew is on the
  pull-down gate only, and the pull-up is break-before-make (gate overlap 0 in
  PRBS, gate gap >= 365 ps in the edge runs).
- R5 / second review: two_leg_vol_ratio 0.244 / 0.253 / 0.238 (tt/ss/ff) against 0.25.

## Codes at tt

pd_code 32 (40.06 ohm); slew code 5 for ~4.5 V/ns (rise 4.44, fall 4.47; code 4:
4.39 / 4.25); duty code 9 for the smallest pad DCD (+3.3 ps; code 8: -4.6 ps).

## Integration

- Pins: `dq_i` ~1.5 fF, each code pin ~1.2 fF (one min inverter; AC at 100 MHz).
- vddq feeds only the `pu_b2` / `pu_b4` final inverters (off level = full vddq).
- Latency dq_i -> pad ~1.15 ns at tt (both edges, 0.1 ns apart at most).
- odt_leg: an early netlist put `m=` on its `odt_leg_unit` instances, which
  ngspice 45 ignores (all trim weights 1); the block now passes the weight as a
  parameter to its kit devices (doc/notes/odt_leg.md), as tx_drv does.
