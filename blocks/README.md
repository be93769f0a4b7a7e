# Blocks

One subcircuit a file, hand-written SPICE on the SKY130 kit devices
(`sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__res_high_po`,
`sky130_fd_pr__cap_mim_m3_1`, the kit's diodes). Each file holds exactly one
top `.subckt NAME` ... `.ends NAME`; helper subcircuits are nested inside it and
named `NAME_xxx` (signoff lifts nested definitions out, so the prefix keeps them
apart). Every MOS carries its junction areas (ad, as, pd, ps for a 0.29 um
diffusion extent: ad = as = 0.29 W, pd = ps = 2 (W + 0.29)) and a short reason
for its size after `$` on its line, citing `doc/sizing-tables.md` (gm/ID and
delay tables made by `benches/gmid.sp`) or the block's own bench.

All supplies are 1.8 V nominal (1.71 to 1.89 V); `vdd` is the core supply,
`vddq` the I/O supply, `vss` ground. Logic levels are full-swing CMOS.

| block | ports, in order | meaning |
|---|---|---|
| `tx_ser` | d0 .. d15 ck0 ck90 ck180 ck270 dqs_ph0 dqs_ph1 rst_b wclk dq_o dqs_o dqs_ob vdd vss | 16:1 serialiser: sixteen word latches read by two 8:1 selects (even bits d0 d2 .. d14, odd bits d1 .. d15), each retimed on ck0, and a half-rate 2:1 mux on ck0/ck180; d0 leaves first. ck0..ck270 are 800 MHz bench phases. wclk = ck0/8 (100 MHz) for the logic; d is captured once per wclk cycle at a fixed edge. dqs_ph: 00 write strobe (edges from ck90/ck270, at dq_o mid-bit), 01 edges from ck0/ck180, 10 from ck180/ck0 (the delay-scale launches), 11 static preamble (dqs_o low, dqs_ob high). rst_b low resets the divider and wclk at once; hold it low over at least one ck0 rising edge. |
| `tx_drv` | dq_i oe odt_en odt2_en pd_code0 .. pd_code5 slew0 slew1 slew2 slew3 duty0 .. duty3 pd pu_b2 pu_b4 vdd vddq vss | POD driver: the six 240 ohm pull-down legs as one 40 ohm bank on `pd` (the pad), a base of three segments (22, 52 and 22 units) and six binary branches of poly and nfet, each branch's gate driven with the middle segment while its code bit is 1; a pre-driver that times the three segments by the slew code and skews the request by the duty code; `pu_b2` (two legs) and `pu_b4` (four legs) drive the two `odt_gate` groups, low = on. Pull-down on = oe and not dq_i. All six legs on = (oe and dq_i) or odt_en; the two legs on pu_b2 are also on when odt2_en (level reading with 120 ohm). Pull-up and pull-down break before make. Higher pd_code = stronger; higher slew = faster (slew3 the most significant bit); a higher duty code lengthens the pad's high time (neutral between codes 7 and 8 at tt, 9 and 10 at ss, 5 and 6 at ff, at slew code 8). |
| `odt_leg` | pad gb g0 g1 g2 g3 g4 g5 vddq vss | one 240 ohm leg to vddq: a base branch and six binary branches, each one pfet_01v8 in series with res_high_po; gate low = branch on (from `odt_gate`). |
| `odt_gate` | on_b trim0 .. trim5 gb g0 .. g5 vddq vss (parameter n, the legs it drives) | the gates of one group of legs: gb = on_b (buffered), gk low when on_b is low and trim k is 1; on vddq. Higher trim = stronger leg. |
| `pad_esd` | pad vddq vss | bond pad and ESD clamps to both rails (a gate-grounded nfet and a gate-tied pfet, whose drain junctions are the diodes), cap_mim_m3_1 for the rest: 200 fF. |
| `slicer` | inp inn clk q qb vdd vss | StrongARM latch, nfet input pair, outputs driven from each side's buffer with a keeper: on clk rising, q = (inp > inn); q and qb hold until the next rising edge. clk carries about 100 fF at every corner (charge over swing on a rising edge). |
| `vref_dac` | code_e0 .. code_e5 code_o0 .. code_o5 vref_e vref_o vmid vddq vss | one res_high_po ladder, tap k = (0.472 + 0.007063 k) VDDQ (code 4 = 0.5003 VDDQ, code 39 = 0.7475 VDDQ), a 64:1 tree for each phase (nfet, pfet or transmission-gate switches by the codes each passes), cap_mim_m3_1 on each output; vmid = VDDQ/2 from a matched divider. Each code pin drives its level's true gates directly (the leaf bits about 32 gates). |
| `dqs_rx` | dqs_t dqs_c en dqs dqsb vdd vss | differential receiver: dqs = (dqs_t > dqs_c) while en is high; en low holds dqs low and dqsb high. |
| `dqs_dly` | dqs dqsb code0 .. code6 dqs_d dqs_db vdd vss | 7-bit delay: code6..code3 coarse tap of 16 cells, code2..code0 fine (seven equal switched MOS-load units: one on code0, two on code1, four on code2); monotonic. Each code pin drives one inverter gate inside the line (6.72 / 3.36 um, about 10 fF), which makes both phases of that bit. dqs_d and dqs_db each drive up to 200 fF (one slicer's clock, rx_deser, 100 um of wire) with full swing. Change the code only while dqs_rx.en is low. |
| `rx_deser` | qe qo dqs_d dqs_db rst_b q0 .. q7 rclk vdd vss | qe is the even slicer (clocked by dqs_d rising), qo the odd one (clocked by dqs_db rising); each shifts into a 4-bit register; rclk = dqs_d/4 (200 MHz); q0 is the oldest even bit, q1 the oldest odd bit, .. q7 the newest odd bit, valid at rclk rising. rst_b low holds the divider and clears rclk and q; the first dqs_d rising edge after rst_b rises starts a frame. |
The pad assembly, `condax_pad.sp`, holds one `tx_drv`, two `odt_gate` groups
(n=2 and n=4), six `odt_leg` on `vddq_odt` and `pad_esd`, with estimated wire
loads; `condax_zq` holds the ZQ leg with its `odt_gate` (n=1), `pad_esd` and
the ZQ comparator (a `slicer` on vmid, clocked by wclk). Both are included by
the decks, not listed as cells.
| assembly | ports, in order |
|---|---|
| `condax_pad` | dq_i oe odt_en odt2_en pd_code0 .. pd_code5 slew0 slew1 slew2 slew3 duty0 .. duty3 odt_code0 .. odt_code5 pad vdd vddq vddq_odt vss |
| `condax_zq` | odt_code0 .. odt_code5 zq_on_b wclk vmid zq_hi zq vdd vddq vss |

The slice's top, `condax_slice.sp`, wires one DQ, the DQS pair and ZQ with
estimated wire loads on the nets between blocks; it is included by the decks,
not listed as a cell. Each block has a bench `benches/NAME_tb.sp` (`odt_gate` is measured with its leg in `odt_leg_tb`, the pad assembly in `pin_cap_tb`) that prints
the figures its budget names (`python3 benches/sim.py benches/NAME_tb.sp --corner tt`).
