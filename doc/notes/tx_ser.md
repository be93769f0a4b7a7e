# tx_ser: the write serialiser

`blocks/tx_ser.sp` turns the logic's 16-bit word into 1.6 Gb/s on `dq_o` and
makes the write strobe `dqs_o` / `dqs_ob`. Run its bench with
`python3 benches/sim.py benches/tx_ser_tb.sp --corner tt`. Every figure here
comes from that bench on the schematic (kit devices with junction areas,
estimated wire loads, no extraction). Ports are in `blocks/README.md`.

## The design

You load a word into sixteen latches once per wclk cycle and read it out
through two 8:1 selects, one for the even bits and one for the odd bits, each
stepped by a Johnson counter on ck0. A flop on ck0 retimes each select's
output, and the half-rate mux of the first lane (kept as it was) puts the two
on `dq_o`. The DQS muxes are the same cell, clocked from the same kind of
clock lines, so `dq_o`, `dqs_o` and `dqs_ob` see one clock-to-output delay.

| part | what it is | MOS |
|---|---|---|
| register clock | ck0 into n 1 / p 2, then n 2 / p 4 for `ckl` and again for `ckl_b` | 6 |
| reset synchroniser | two C2MOS flops on ck0; the first takes 1, the second's slave clears at once | 17 + 2 (clear inverter) + 2 (`cclr`) |
| divider | four C2MOS flops as a Johnson counter (0000 1000 1100 1110 1111 0111 0011 0001); only the first is cleared, with master and slave | 44 |
| wclk driver | n 2 / p 4 from the first flop's qb | 2 |
| latch control | `ld` = state 1110 or clear (OAI21), `ldb` | 8 |
| word latches | sixteen transmission-gate latches, each with an inverter | 64 |
| 8:1 selects | two trees of seven 2:1 transmission-gate selects on the counter's outputs | 56 |
| retiming | even: C2MOS flop on ck0 and an inverter; odd: C2MOS flop on ck0 and a lockup latch open while ck0 is low | 22 |
| DQS mode decode | static: `sel90` = NOR(ph0, ph1), `sa` = mode 10, inverters | 12 |
| clock lines | four lines (DQ a, DQ b, DQS a, DQS b), each leg an inverter from the pin and a transmission gate, one inverter a line | 32 |
| output muxes | three copies of the half-rate mux (`dq_o`, `dqs_o`, `dqs_ob`) and an inverter for `dqs_ob`'s data | 32 |
| **total** | ngspice MOS instances (the first lane: 680) | **299** |

Kit MIM capacitors (no MOS) do two jobs: they bring the ck90, ck180 and ck270
pins to ck0's load (ck0 carries the register clock's first inverter and two
legs, ck180 two legs, ck90 and ck270 one), and they load each DQ clock line
with one more mux's clock gates, since each DQS line drives two muxes.

### Timing

E0 is the ck0 rising edge that raises wclk; En is n ck0 cycles later. The
counter state between En-1 and En is state n (mod 8): state 3 (1110) lies
between E2 and E3.

| event | when |
|---|---|
| word latches open (`ld` high) | state 3, E2 to E3; also all through the clear |
| d captured | E3 (the latches shut just after it); d must be steady from before E2 to after E3 |
| even select reads d0, d2, .. d14 | states 3, 4, .. 2 (next word), taken by the even flop at E3, E4, .. E10 |
| odd select reads d1, d3, .. d15 | states 3, 4, .. 2, taken by the odd flop at E3 .. E10 and held by the lockup latch through ck0 high |
| d0 on `dq_o` | ck180 line rising after E3 (E0 + 4375 ps) plus the mux delay |
| d1 .. d15 | every half cycle after d0; d15 ends where the next word's d0 starts |

The bits read in states 0, 1 and 2 belong to the word latched at the last E3,
and are taken at E8, E9 and E10, before the latches open again after E10.
This is why the selects are retimed on ck0 at the state's end: a latch can
neither be read nor written while it is open for the next word.

The latency from wclk rising to d0 is the same after every reset (the capture
is decoded from the counter state), and the bench prints it
(`tx_ser_latency_ps`).

### Reset

rst_b low clears the second synchroniser flop at once, which clears the first
counter flop at once, so wclk goes low at once. The other three counter flops
are cleared by the zeros that the first one shifts into them on the ck0 edges
of the reset and of the synchroniser (at least three). While the counter is
cleared the word latches stay open, so the bits before the first word are the
logic's reset-time d. wclk first rises on the third ck0 edge after the release.
Hold rst_b low over at least one ck0 rising edge; after a shorter pulse the
counter may restart from state 7 (0001) and wclk rise one ck0 cycle later,
with the words still framed on wclk.

### DQS modes

| dqs_ph (ph1 ph0) | clock lines | dqs_o |
|---|---|---|
| 00 | a = ck90, b = ck270 | rises at dq_o mid-bit of the even bits, falls at mid-bit of the odd bits |
| 01 | a = ck0, b = ck180 | rises where the even bits start |
| 10 | a = ck0, b = ck180, data swapped | rises where the odd bits start |
| 11 | a = ck0, b = ck180, both data 0 | low (`dqs_ob` high) |

### Why C2MOS and latches

The first lane's static master-slave flops with transmission gates and a local
clock inverter cost 18 MOS each (22 with a clear) and a 22-MOS stage for every
bit of two 8-bit shift registers. A C2MOS flop is two clocked inverters (8 MOS)
on shared clocks; clock overlap of one inverter delay does not make it race,
since in either overlap only one of its two series devices conducts. Its
output floats for half a cycle, so each one drives gates only. The word latch
is 4 MOS; its stored node holds a bit for at most 9 ns (the leakage moves it
about 10 mV a ns at ss, 105 C). The clocks run whenever the serialiser is in
use, so no dynamic node is asked to hold longer.

## The bench

`benches/tx_ser_tb.sp` drives the clocks from 800 MHz pulse sources with 50 ps
edges, each through a kit inverter (n 2 / p 4). rst_b, dqs_ph and d[15:0]
come through 1 kohm; d as the logic launches it, PRBS7 (x^7 + x^6 + 1, seed
all ones), bit 16k+i on d_i of word k, changing ~1 ns after wclk rises. Bits
0..63 run with dqs_ph = 00, 64..71 with 01, 72..79 with 10, 80..87 with 11.
Each output drives one `blocks/tx_drv.sp` (oe 1, ODT off, pd_code 32, slew 4,
duty 8; pad 40 ohm to vddq and 200 fF) plus 20 fF of wire. The bench checks
89 bits (the bit before d0 must be 0, then 88 PRBS7 bits) and times every
dq_o crossing.

| figure | what it is |
|---|---|
| dq_jitter_pk_ps | peak-to-peak spread of all dq_o crossings about the 625 ps grid (rise and fall, even and odd, all four modes) |
| dqs_mid_bit_err_ps | the DQS differential crossing against the dq_o grid plus 0.5 UI, dqs_ph 00 |
| dqs_cross_skew_ps | worst difference of the dqs_o and dqs_ob crossings at vdd/2 over 64 edges |
| tx_ser_flop_hold_ps, _setup_ps | every crossing of a clocked C2MOS input (the two selects into their retiming flops, the counter chain) after the master shuts (ckl_b falling) and before the next ckl rising edge |
| tx_ser_lockup_hold_ps, _setup_ps | the same for the odd lockup latch, against ckl_b falling |
| tx_ser_mux_hold_ps, _setup_ps | each mux input's crossings after its select line falls (even: the ck180 line, odd: the ck0 line) and before it rises again |
| cin_ck*_ff | charge into each clock pin over one rising edge, over vdd |

The hold figures are read at ff (-40 C) and the setup figures at ss (105 C)
against the real edges of the bench's phases through the block's own clock
buffers; they are margins over zero, the crossing at vdd/2.

## Review findings answered

- R1 (DQS_c has its own driver of opposite polarity): dqs_o and dqs_ob come
  from two equal muxes, each into its own tx_drv; dqs_cross_skew_ps (budget 5).
- R2 (write strobe at DQ mid-bit): dqs_mid_bit_err_ps with dqs_ph = 00
  (budget 15), and dqs_ph00_rise_phase_ui = 0.5.
- R4 (in-situ delay scale): dqs_ph 01 and 10 put the DQS crossings on the
  dq_o transitions (dqs_ph01_offset_ps, dqs_ph10_offset_ps); the rise phases
  read 0.5 (00), 0 (01) and 1 (10) UI.
- L5 and A1 (device count): 299 MOS, from 680.

## Results

Schematic, this block as committed,
`python3 benches/sim.py benches/tx_ser_tb.sp --corner C`, tx_drv loads:

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| tx_ser_bit_errors (89 bits) | 0 | 0 | 0 | 0 |
| dq_jitter_pk_ps | 3.12 | **6.09** | 2.42 | <= 10: met |
| dqs_mid_bit_err_ps | 0.20 | 0.19 | 0.18 | <= 15: met |
| dqs_cross_skew_ps | 1.71 | 0.67 | 1.02 | <= 5: met |
| tx_ser_power_mw | 0.76 | 0.71 | 0.81 | <= 4: met (the first lane: 1.82) |
| tx_ser_flop_hold_ps / _setup_ps | 37.6 / 670.8 | 58.3 / **497.9** | **23.7** / 810.4 | > 0 |
| tx_ser_lockup_hold_ps / _setup_ps | 37.8 / 1135.9 | 73.2 / 1104.7 | **18.2** / 1162.7 | > 0 |
| tx_ser_mux_hold_ps / _setup_ps | 46.2 / 511.5 | 45.4 / **483.2** | **44.4** / 531.9 | > 0 |
| tx_ser_latency_ps (wclk rising to d0 on dq_o) | 4216 | 4195 | 4238 | fixed |
| dqs_ph01_offset_ps / dqs_ph10_offset_ps | 0.53 / 0.61 | 3.94 / 4.08 | 1.38 / 1.30 | ~0 |
| rise phase 00 / 01 / 10 (UI) | 0.499 / -0.002 / 0.998 | 0.500 / -0.006 / 0.993 | 0.499 / 0.000 / 1.002 | 0.5 / 0 / 1 |
| dqs_ph11 dqs_o max / dqs_ob min (V) | 0.002 / 1.799 | 0.002 / 1.709 | 0.003 / 1.889 | low / high |
| cin_ck0 / ck90 / ck180 / ck270 (fF) | 11.10 / 11.07 / 11.01 / 11.07 | 11.16 / 12.86 / 12.12 / 12.86 | 11.20 / 9.63 / 10.26 / 9.63 | equal |
| ck90 / ck180 spacing error at the pins (ps) | 0.91 / 0.33 | 3.98 / 2.03 | -1.11 / -0.80 | |
| cin_d0_ff | 0.57 | 0.62 | 0.51 | |
| wclk_period_ps | 10001.3 | 10002.5 | 10000.9 | 10000 |
| ngspice CPU, user s (the block 299 MOS, three tx_drv 735) | 568 | 487 | 561 | |

The ss jitter is mostly the pin balance: the MIM capacitors sit 1.0 fF (ck180)
and 1.7 fF (ck90) above ck0's gates at ss, which puts ck180 2 ps late at the
pin; at tt the pins match within 0.1 fF.

## Failures met on the way (what, cause, fix)

The first lane's notes 1 to 9 are in `doc/design-notes.md` under tx_ser;
these came with the lean flops.

10. 680 MOS against a write run of 900 MOS. Fix: word latches and 8:1
    selects, C2MOS flops on shared clocks, fewer legs, MIM balance (299).
11. "source stepping failed" at the operating point (tt once, ff with a
    `.nodeset`), the transient op then converging: six C2MOS slave outputs
    float at t = 0. Fix in the bench: source stepping off, so ngspice goes
    from Newton to its transient op.
12. Pin balance by MIM, first sizes: ck180 1.9 ps late at tt, dq_o jitter
    4.1 ps (6.8 at ss). Resized; a MIM follows the capacitor corner and a gate
    does not, so the balance is exact at tt only.
13. dqs_o/dqs_ob skew 2.6 ps at tt: the mux output fell 2.5 ps late into
    tx_drv. Output n 1.70 to 1.76 um (1.7 ps).
14. Lockup hold 2.3 ps at ff: the odd flop's slave pulled ro up as ckl_b shut
    the lockup. Shutting the lockup on c0n instead gave 29 ps of hold but
    opened it before the ck0 line had let go of the odd bit (mux hold -9 ps
    at tt and ff). Fix: lockup on ckl_b, the slave's data pair at l = 0.5 um
    (18 ps at ff, mux hold 44 ps).

## What was run and what was not

Run: tx_ser_tb at tt, ss and ff on this netlist (figures above). Not run:
mismatch samples; temperatures other than the corners'; a second reset in
one run (the latency and the reset-length rule are stated from one release
and from the design); supply noise (ideal supplies); the block in the lane
(the lane's write run, its CPU and its MOS count belong to the lane). All
three columns come from the committed bench, with source stepping off.
