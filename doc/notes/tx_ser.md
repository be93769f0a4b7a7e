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
