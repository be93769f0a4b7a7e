# delay bench: DQS receiver and delay line over 128 codes, real loads

Bench `benches/delay.sp` (signoff bench `delay`, rows dqs_delay_range,
dqs_delay_step, dqs_delay_monotonic). One ngspice deck, the 128-code loop in
`.control`, one transient per code (the code static, its own operating point).
No model or cell includes: signoff supplies them.

## What the deck simulates

- DRAM strobe legs: POD pulses (high VDDQ, low VDDQ/2, 80 ps edges, 800 MHz)
  through `dram_ohm` (40 / 44 / 36 ohm at tt / ss / ff) into 200 fF on each leg.
- dqs_rx (en high) -> 10 fF wire -> dqs_dly -> each output through 10 ohm + 20 fF
  (as in blocks/condax_slice.sp) into one slicer's clk (inputs static: DQ 0.78 VDDQ
  through 45 ohm, Vref 0.72 VDDQ behind 3 kohm / 1.3 pF and the 10 ohm / 20 fF wire)
  and rx_deser's dqs_d / dqs_db (qe high, qo low; rst_b low for the operating point,
  high from 60 ps, before the first strobe edge).
- delay(k) = pad crossing (dqs_t = dqs_c, first rise) -> even slicer clock
  (dqs_d_e) 50%, first rising edge after the static preamble. Range, step and
  non-monotonic count come from these. line_* figures: dqs -> dqs_d (the line
  alone, as benches/dqs_dly_tb.sp measured it).
- Codes 0 and 127 run long (4.5 / 6.5 ns) and also give the steady (2nd edge)
  delay and the duty added to the two slicer clocks' spacing. Every other code
  stops at the previous code's crossing + 2 mean steps + 80 ps.
- 20 ps maximum time step, trapezoidal, default tolerances, sparse solver.

Why a 200 fF capacitor and not pad_esd: with pad_esd on the leg that sits at
VDDQ (dqs_c in the preamble) the p+ diode is at zero bias and every transient
stopped at t < 0.1 ns ("timestep too small"), also with the pad alone in a
scratch deck. Trapezoid damping (xmu 0.4) ran it, at about three times the
Newton iterations; code 64 moved by 1.2 ps against the capacitor. KLU also failed
with pad_esd. Gear integration moved the delay by +32 ps: not used.

## Figures (signoff sim signoff/condax.toml delay --corner C)

tt (complete; command `signoff sim signoff/condax.toml delay --corner tt`):

| figure | tt | limit |
|---|---|---|
| range_ps | 1075.8 | >= 650: met |
| step_ps | 9.60 (code 2) | <= 15: met |
| nonmonotonic_steps | 0 | 0: met |
| step_min_ps | 0.99 (code 8; 32: 1.21, 96: 1.41) | |
| insertion_ps (pad -> slicer clk, code 0) | 1027.9 | |
| rx_first_ps / rx_steady_ps | 211.4 / 195.1 | |
| line_insertion_ps (dqs -> dqs_d, code 0) | 815.4 | |
| line_range_ps / line_step_ps / line_step_min_ps | 1075.8 / 9.60 / 0.98 | |
| steady_insertion_ps / steady_range_ps (2nd edges) | 989.3 / 1064.5 | |
| first_extra_code0_ps / code127 (first edge later than steady) | 38.7 / 50.0 | |
| dcd_code0_ps / dcd_code127_ps (steady, slicer clocks) | -8.7 / -15.6 | |
| dcd_first_code0_ps / dcd_first_code127_ps | -72.2 / -109.5 | |
| CPU time (user, signoff sim) | 21.7 min | aim 8: missed |

ss (complete; `signoff sim signoff/condax.toml delay --corner ss --out build/signoff/condax.sim.delay.ss`,
run in parallel with tt and ff): range_ps 1397.9 (met), **step_ps 15.77 (missed,
<= 15)**, **nonmonotonic_steps 15 (missed, 0)**: every coarse boundary (codes 8, 16,
.., 120) steps backwards by 5.6 to 7.5 ps (step_min_ps -7.51), and the last fine
step before a boundary is the largest (15.77 at code 15). insertion 1319.1,
rx_first 261.1 / rx_steady 242.4, line_insertion 1056.7, line_range 1398.0,
line_step 15.69, line_step_min -7.37, line_nonmonotonic 15, steady_insertion
1234.9, steady_range 1386.2, first_extra 84.2 / 95.9 (code 0 / 127), dcd steady
-53.7 / -98.0, dcd first -222.3 / -300.6. CPU time 21.5 min (user).

ff: started in parallel (`--out build/signoff/condax.sim.delay.ff`); still running
when this note was written (66 of 128 codes after 22 min). Partial, from its run.log:
- ff: code 0 826.1 ps, code 127 1685.7 ps (range 859.6 ps, met); steps in the first ~70 codes
  3.38 (code 32) to 11.15 ps (code 48), none backwards. Final figures: build/signoff/condax.sim.delay.ff/spec/delay/ff/run.log.
- The ff run is 2-3 times slower per code than tt although its edges are faster
  (each run starts with dynamic gmin stepping; not investigated further).

## How the table moved against benches/dqs_dly_tb.sp (15 fF loads)

The real next stage (slicer clk 64-121 fF + rx_deser + 20 fF wire, behind
10 ohm) replaces 15 fF on each output of dqs_dly's 1/2 um output inverter:

| tt | old (15 fF) | real loads |
|---|---|---|
| line delay, code 0 (dqs -> dqs_d) | 476.3 | 815.4 (+339) |
| line range | 1074.2 | 1075.8 |
| largest step | 9.35 | 9.60 |
| smallest step (coarse boundary) | 4.37 | 0.98 |

The fine unit now gives a larger step (it slows node f, and the heavily
loaded output inverter turns a slower input into more delay), while the coarse
cell does not change: eight fine units now nearly equal one cell at tt and exceed
it at ss. The coarse boundaries are where it shows. No block was changed.

## Cost

21.7 CPU-minutes at tt (the machine shared with other runs at load 5-7; a
single code run measured alone earlier cost ~6 s per 2.9 ns of transient). The
8-minute aim is missed by ~2.7x. Where it goes: rx_deser doubles the device
count (and the netlist expansion time), and the transient is limited by the
20 ps step cap, so cost is about proportional to the simulated time per code
(~0.1 ns + the delay). Tried and not kept: bypass=1 (-25% time, but moved one
delay by 16 ps with KLU), KLU (no faster; fails with pad_esd), gear (+32 ps).
Ways left: fewer devices in the loads, if a reduced rx_deser load is judged
to stand for the real one; or running the sweep split over several processes (same CPU time).

The bench is kept out of signoff/condax.toml for now (CI time); `make delay`
runs it with benches/sim.py. When it was a [[bench]], its block set `minutes = 60`: the default 30-minute limit would stop
the ff run (about 40 minutes on the shared machine).
