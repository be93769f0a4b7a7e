# tx_ser: design notes

Block `blocks/tx_ser.sp`, bench `benches/tx_ser_tb.sp`
(`python3 benches/sim.py benches/tx_ser_tb.sp --corner tt`). Schematic
figures (transistors, estimated wire loads), not an extracted layout.

## Structure

- /8 divider: four-stage Johnson counter on ck0 (states 0000 1000 1100 1110
  1111 0111 0011 0001), wclk = first stage, buffered. rst_b low clears it at
  once (wclk low); rst_b rising passes two synchroniser flops on ck0, so wclk
  first rises on the third ck0 edge after the release edge.
- Registers: two 8-stage shift registers (even d0 d2 .. d14, odd d1 .. d15),
  stage 0 at the output end, each stage a transmission-gate load/shift mux and
  a static master-slave flop on ck0 (buffered). Load in counter state 1110:
  d is captured at ck0 edge E3, where E0 is the ck0 edge that raises wclk
  (3.75 ns after E0, about 3.35 ns after wclk crosses vdd/2). While the counter
  is cleared the registers load d on every ck0 edge.
- The odd register's output is retimed by a flop on ck180, so it is steady
  while ck0 is high; the even output changes after ck0 rises and is steady
  while ck180 is high.
- Output mux (three identical copies): each input drives a static inverter;
  two transmission gates switched by the line clocks put one of them on node
  x; an output inverter drives the pin. dq_o: odd input selected while line a
  (ck0) is high, even input while line b (ck180) is high. So **even bits
  change on ck180 rising + mux delay, odd bits on ck0 rising + mux delay**.
- Clock select: four identical lines (DQ a, DQ b, DQS a, DQS b). Each line is
  three legs (inverter from the phase pin, then a transmission gate with a
  static select) onto one node, and one inverter to the mux clock gates. DQ
  lines have ck0 / ck180 tied on. DQS line a: ck90 (00, 11), ck0 (01), ck180
  (10); line b: ck270, ck180, ck0. Every pin carries five equal inverter
  inputs (one register clock buffer or its dummy, four legs or dummies).
- DQS muxes: dqs_o has 0 on line a, 1 on line b; dqs_ob the swap. In 11 the
  line-b input of dqs_o is forced to 0 and the line-a input of dqs_ob to 1,
  through the same input inverters, so the paths stay equal.

Conventions:

- dqs_ph 00: dqs_o rises at the middle of the even bits (d0, d2, ..), falls
  at the middle of the odd bits. 01: dqs_o rises where the even bits start.
  10: dqs_o rises where the odd bits start (inverted against 01). 11: dqs_o
  low, dqs_ob high.
- Latency: d is captured at E3; d0 starts on dq_o at the ck180 edge after E3
  (E0 + 4375 ps) plus the mux delay. The bench prints tx_ser_latency_ps from
  wclk's first rise (at vdd/2) to d0's first crossing on dq_o. It is fixed by
  construction after every reset (the counter always restarts from 0000 and
  the capture edge is decoded from the counter state).

## Failures met on the way (what, cause, fix)

1. First run: flops dead, 9 CPU-minutes. The local clock inverter of both
   flop cells had its ports swapped (it drove the clock net backwards).
   Fixed the instance.
2. The bench's bit check passed while dq_o was stuck: `!=` is not an
   operator in ngspice's control language (it parsed `!` as a vector and
   warned only). Now `ne`; the bench also prints the number of dq_o crossings
   it timed, and a missing crossing makes a `meas` fail (sim.py exits 1).
3. NAND2 legs into a NAND3 for the clock select: the ck0 and ck180 legs sat at
   different depths of the NAND3's n stack, so mode 10 was 25 ps (0.04 UI)
   late against 01. Replaced by identical transmission-gate legs.
4. Legs driven straight from the pins: in 01 and 10 the ck0 and ck180 pins
   each drove two selected lines (DQ and DQS), their edges slowed and dq_o
   moved 18 ps between modes. Each leg now has its own inverter from the pin.
5. Clocked-inverter mux: its stack nodes float while the input changes, so
   an edge's time depended on older bits: 28 ps of ISI spread and 28 ps
   rise/fall difference (dq_jitter_pk_ps = 57). Replaced by the
   transmission-gate mux with driven inputs: spread within each edge type
   now below 0.5 ps.
6. Rise against fall of the output: p 2.6 / n 1.8 gave dq_o rising 18 ps
   late, p 3.2 / n 1.4 falling 16 ps late (both into the stand-in load);
   p 2.9 / n 1.6 gave 3.1 ps skew into the stand-in but 6.3 ps into the real
   tx_drv (its dq_i is one n 0.42 / p 0.84 inverter, lighter than the stand-in
   n 2 / p 4); now p 2.8 / n 1.7.
7. The DQS crossings sat 6 to 8 ps late against dq_o mid-bit (all modes):
   each DQS clock line drives two muxes (dqs_o, dqs_ob), each DQ line one. A
   dummy mux on the DQ lines fixed it (0.2 ps at tt).
8. sim.py treated ngspice's "Dynamic gmin stepping failed" note as a failure
   once the three tx_drv loads were in (the operating point then converged by
   true gmin stepping). The bench now sets `.options gminsteps=0 itl1=300`.
9. Bench CPU: about 3 CPU-minutes at tt with the stand-in loads (about 700
   transistors in the block, 66 ns, ~8000 time points at ~20 ms each), and
   more with three tx_drv copies as loads (13 minutes wall on a machine with
   load average ~25, so the CPU share is not known exactly): over the 90 s
   aim. Shortened from 91 ns by loading the registers during reset (no flush).

## Bench

Clocks: 800 MHz pulse sources with 50 ps edges, each through a kit inverter
(n 2 / p 4). rst_b, dqs_ph and d[15:0] through 1 kohm; d as the logic
launches it, PRBS7 (x^7 + x^6 + 1, seed all ones), bit 16k+i on d_i of word
k, changing ~1 ns after wclk rises (printed: d_launch_after_wclk_ps). Bits
0..63 with dqs_ph = 00, 64..71 with 01, 72..79 with 10, 80..87 with 11.
Loads: one blocks/tx_drv.sp on each output (oe 1, ODT off, pd_code 32, slew
4, duty 8; pad 40 ohm to vddq and 200 fF; pu_b nets 250 and 500 fF) plus the
20 fF wire estimate of condax_slice.sp. The bench checks 89 bits (the bit
before d0 must be 0, then 88 PRBS7 bits) and times every dq_o crossing.

dq_jitter_pk_ps is the peak-to-peak spread of all dq_o vdd/2 crossings about
a 625 ps grid (rise and fall, even and odd bits, all four modes). The
mid-bit error uses the differential crossing dqs_o = dqs_ob against the grid
fitted to dq_o (mean of its crossings) plus 0.5 UI. The crossing skew is the
worst |t(dqs_o at vdd/2) - t(dqs_ob at vdd/2)| over 64 edges.

## Review findings answered

- R1 (DQS_c has its own driver of opposite polarity): dqs_o and dqs_ob come
  from two equal muxes with swapped tied inputs, each into its own tx_drv;
  dqs_cross_skew_ps (budget 5).
- R2 (write strobe at DQ mid-bit): dqs_mid_bit_err_ps with dqs_ph = 00
  (budget 15), and dqs_ph00_rise_phase_ui = 0.5.
- R4 (in-situ delay scale): dqs_ph 01 and 10 put the DQS crossings on the
  dq_o transitions (dqs_ph01_offset_ps, dqs_ph10_offset_ps) and the rise
  phases read 0.5 (00), 0 (01) and 1 (10) UI: the launches differ by exactly
  half a UI, to well under a picosecond, at every corner run.

## Runs (schematic, `python3 benches/sim.py benches/tx_ser_tb.sp --corner C`)

Previous sizing (output p 2.9 / n 1.6), tx_drv loads, before the gminsteps
option (figures complete; sim.py exited 1 on the gmin note only):

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| tx_ser_bit_errors (89 bits) | 0 | 0 | 0 | 0 |
| tx_ser_latency_ps | fixed | 4208 | 4164 | 4242 |
| dq_jitter_pk_ps | <= 10 | 6.79 | 8.47 | 4.26 |
| dqs_mid_bit_err_ps | <= 15 | 0.17 | 0.62 | 0.40 |
| dqs_cross_skew_ps | <= 5 | **6.30** | 7.83 | 3.94 |
| dqs_ph01_offset_ps | ~0 | 0.59 | 1.31 | 0.20 |
| dqs_ph10_offset_ps | ~0 | 0.63 | 1.52 | 0.19 |
| rise phase 00 / 01 / 10 (UI) | 0.5 / 0 / 1 | 0.494 / -0.006 / 0.993 | 0.492 / -0.009 / 0.991 | 0.497 / -0.004 / 0.996 |
| dqs_ph11 dqs_o max / dqs_ob min (V) | low / high | 0.002 / 1.799 | 0.001 / 1.709 | 0.002 / 1.889 |
| tx_ser_power_mw | <= 4 | 1.82 | 1.69 | 1.96 |
| cin_ck0..ck270_ff | | 18.8 | 18.7 | 18.8 |
| cin_d0_ff | | 0.57 | 0.62 | 0.51 |
| wclk_period_ps | 10000 | 10000.8 | 10001.5 | 10000.5 |
| d_launch_after_wclk_ps | ~1000 | 1062 | 935 | 1156 |

Final sizing (output p 2.8 / n 1.7), tx_drv loads, `.options gminsteps=0
itl1=300`; sim.py exit 0 at all three corners:

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| tx_ser_bit_errors (89 bits) | 0 | 0 | 0 | 0 |
| tx_ser_latency_ps | fixed | 4211 | 4167 | 4244 |
| dq_jitter_pk_ps | <= 10 | 2.72 | 3.29 | 2.39 |
| dqs_mid_bit_err_ps | <= 15 | 0.39 | 0.92 | 0.17 |
| dqs_cross_skew_ps | <= 5 | 1.53 | 1.54 | 0.14 |
| dqs_ph01_offset_ps | ~0 | 0.93 | 1.61 | 0.61 |
| dqs_ph10_offset_ps | ~0 | 0.96 | 1.82 | 0.61 |
| rise phase 00 / 01 / 10 (UI) | 0.5 / 0 / 1 | 0.498 / -0.003 / 0.997 | 0.497 / -0.004 / 0.996 | 0.500 / -0.001 / 0.999 |
| dqs_ph11 dqs_o max / dqs_ob min (V) | low / high | 0.002 / 1.799 | 0.001 / 1.709 | 0.002 / 1.889 |
| tx_ser_power_mw | <= 4 | 1.82 | 1.69 | 1.96 |
| cin_ck0..ck270_ff (each) | | 18.8 | 18.7 | 18.8 |
| cin_d0_ff | | 0.57 | 0.62 | 0.51 |
| wclk_period_ps | 10000 | 10000.9 | 10001.5 | 10000.5 |
| d_launch_after_wclk_ps | ~1000 | 1062 | 935 | 1156 |

Wall time per corner 9 to 10 minutes on a shared machine (load average
~25; 7887 time points); ngspice's own CPU figure was not recorded in this
configuration (about 3 CPU-minutes at tt with stand-in loads). Not run:
mismatch samples, other temperatures than the corners', a second reset in
one run (the latency is stated from one release), supply noise (ideal
supplies).

Pin capacitance: charge into the pin over one rising edge / vdd. ck pins
~18.8 fF each (equal to 0.01 fF). d pins ~0.6 fF outside the load window;
during the load window (counter state 1110, E2 to E3, when d is steady) a d
pin also sees its flop's master node (a few fF).
