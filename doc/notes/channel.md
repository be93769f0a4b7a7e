# Channel and DRAM model notes (bench side)

What is here: `channel/rlgc.py` (generator), `channel/channels.sp` (generated:
`ch_short`, `ch_long_single`, `ch_long`), `channel/dram.sp` (hand-written
`dram_dq`), `channel/chsim.py` (ngspice runs, readers, pulse response from S21,
comparison, PRBS7, eye widths), `channel/bench.py` (the channel benches and
`doc/channel_loss.png`), `tests/test_channel.py`, `tests/cases/channel_*`.
All figures below were printed by `python3 channel/bench.py` (ngspice 45,
one thread) and `python3 channel/rlgc.py --print` in this run, unless said.
No corner applies to the channels (no kit device); the DRAM model was checked
with ohm = 40 and 44 only.

## Model

- Board: 40 ohm stripline, er' 4.0 at 800 MHz, tan d 0.02 (constant, 8 Debye
  R-C poles, 3 MHz to 60 GHz, fitted to er'' = 0.08 within 1% from 10 MHz to
  20 GHz), skin Ks sqrt(f) (1+j) (8 R-L poles on the same frequencies, within
  3%), Rdc 5 ohm/m. At 800 MHz: skin 4.36 dB/m, dielectric 2.92 dB/m (60/40),
  Rdc 0.54 dB/m (Rdc in series with the skin term overstates the loss a little
  below ~50 MHz; stated, not corrected).
- Netlist form: lossless T lines (TRA, rel=10) carry the bulk delay; the loss
  sits in constant-resistance bridged-T cells (R0 = z0; Z1 a chain of R||L, Z2
  its dual, series R-C branches: no DC path, so no DC current flows while the
  line sits at VDDQ) with Rdc as a plain series resistor. Cells have no delay,
  so nothing needs to be short against the 80 ps edge except the 25 ps coupled
  L-C pieces of `ch_long`. Cells carry first-order loss 1/(1+u l/K); a loss
  scale (0.88 short, 0.86 long) meets 3 and 9 dB; the netlist stays within
  0.26 dB (short) and 0.33 dB (long) of the continuous line model up to 3 GHz.
- Short: 383.5 mm of board, 2 cells, 1 T line. Long: package at the
  controller end only (port a): 1.0 nH bond wire, 12 mm 50 ohm 80 ps substrate
  trace (2x skin loss per metre, 0.25 dB with the wire at 800 MHz), then
  1118.9 mm of board, 4 cells, 3 T lines. `ch_long_single` is the same victim
  line with its coupled pieces as plain L-C (same delay).
- Coupling (`ch_long`): at the package and each of the 4 cell boundaries, a
  25 ps coupled L-C piece per line; each neighbour to the victim Cm/C = 0.10,
  K = 0.033 (inhomogeneous, so far-end crosstalk is not zero); n1-n2 coupling
  left out (not adjacent). Ground capacitance of each piece is reduced by its
  mutual capacitances (Maxwell form), so the victim's loss barely moves
  (9.009 dB with neighbours terminated against 9.000 dB single).

## Figures (ngspice, this run)

| figure | ch_short | ch_long_single | ch_long (victim, neighbours 40 ohm) |
|---|---|---|---|
| loss at 800 MHz, .ac, 40 ohm ports | 3.000 dB | 9.000 dB | 9.009 dB |
| loss at 3 GHz | 7.90 dB | 22.81 dB | 22.91 dB |
| bulk delay (T lines + pieces) | 2.430 ns | 7.166 ns | 7.166 ns |
| pulse-response peak delay (625 ps pulse, from pulse centre) | 2.700 ns | 7.505 ns | 7.505 ns |
| pulse peak at b (1 V EMF, 40 ohm both ends) | 0.431 V | 0.292 V | 0.292 V |
| transient vs FFT of S21: max error / peak | 0.12% | 0.08% | 0.08% |
| peak ratio, peak shift | 0.9997, 4 ps | 0.9993, 0 ps | 0.9993, 0 ps |

(Physical phase delay of the board at 800 MHz is 6.67 ps/mm: 2.56 ns short,
7.46 ns for the long board plus 0.08 ns package.)

Long channel eye, with 200 fF at both ends, 40 ohm source (0 / 1.8 V, 80 ps
edges) and 40 ohm to VDDQ at the receiver; threshold 1.396 V, the midpoint of
the levels settled after 24-bit runs:
- PRBS7 (2 periods, 254 bits) transient, read: eye width 0.669 UI (418 ps)
  with the neighbours quiet, 0.667 UI with the neighbours carrying independent
  random bits: 1 ps lost in this run. Write (source at a, receiver at b) gives
  the same figures, as reciprocity requires for equal end loads.
- Worst case by peak distortion from simulated pulse responses (read):
  0.635 UI (397 ps) ISI only; 0.573 UI with both neighbours at their worst:
  **39 ps of crosstalk eye-width loss** (the budget's 40 ps). Victim pulse
  peak 0.526 V, far-end crosstalk pulse peak 5.9 mV per neighbour.
- Step crosstalk, one neighbour, 40 ohm everywhere, no pads: near-end 2.0%,
  far-end 0.67% of the launched step.
- The budget assumes ~0.50 UI worst-case ISI width; this model gives 0.635 UI
  (peak distortion). A first-order continuous-line check in Python (the same
  per-metre model, 9 dB all on the board, 200 fF ends) gave 0.618 UI, so the
  netlist is not the cause: the budget's ISI term is about 0.12 UI
  pessimistic against this loss model. Whether to update the budget is open.

Simulation cost: 150 ns transient of `ch_long` with three 40 ohm PWL sources
(240 random bits each) and 40 ohm terminations, `tran 5p 150n` (about 31 000
time points): 8.7 CPU-s (target 15). The long eye runs (`tran 5p`, ~200 ns)
take about 10 CPU-s each. `ch_long` has 12 T lines and about 300 nodes
outside the T lines.

Integration check: a deck through `benches/sim.py --corner tt` with the header,
all blocks, `channels.sp` and `dram.sp` (DRAM driving low into `ch_long`, 40 ohm
+ 200 fF to VDDQ at a) ran clean; v(a) = 1.004 V at 19 ns. The DC low is
0.965 V (Rdc 5.7 ohm); the last 40 mV creep in over tens of ns (skin tail).

## What was not run

- No short-channel eye; no eye at other seeds or longer runs; no statistical
  (1e-12) eye: the model computes that.
- The DRAM model was checked at DC levels (ohm 40 and 44), high impedance and
  one falling edge into a matched line (pytest); it has not been run inside
  the lane. The write sampler is in meas/dram.py.
- The eye figures are bench output, not pytest assertions (the tests check
  loss, pulse vs S21, the generator, the readers and the eye math).

## Design failures met (what, cause, fix)

1. First cut: 17 loss cells per line, each between T-line segments, coupled
   L-C at every cell. The 150 ns `ch_long` transient took 35 CPU-s and 476 MB.
   Cause: 57 TRA lines and about 1000 nodes. Fix: matched (constant-resistance
   bridged-T) loss cells, which can be cascaded without T lines between them:
   4 cells and 3 T lines per line, 8.7 CPU-s.
2. Fitting each cell's Z1 to exp(u l/K) - 1 (exact loss per cell) failed:
   NNLS error above 100% (the target is not a positive-real R||L chain). Fix:
   first-order Z1 = z0 u l/K, exact as R||L, with a loss scale to meet the
   800 MHz figure; shape within 0.35 dB of the continuous line to 3 GHz.
3. The first eye-width search scanned each integer-UI delay with a circular
   phase and split an eye that straddled two delays (540 ps instead of 625 ps
   on a clean synthetic stream). Caught by the known-answer test. Fix: scan
   one continuous delay range.
4. ngspice's wrdata repeats a time point at breakpoints; the reader rejected
   the file as non-increasing. Fix: drop repeated points, still reject
   decreasing time.
5. First crosstalk setting (Cm/C 0.30, K 0.10) gave 110 ps worst-case loss;
   0.13/0.043 gave 49 ps; 0.10/0.033 gives 39 ps (kept).
