* tx_ser: 16:1 write serialiser, half-rate. Two 8-bit shift registers (even
* bits d0 d2 .. d14, odd bits d1 .. d15) loaded once per wclk cycle and shifted
* on ck0 (800 MHz); the odd register's last stage is retimed on ck180; a 2:1
* transmission-gate mux on ck0/ck180 makes dq_o at 1.6 Gb/s. Two more copies
* of that mux, with tied inputs swapped, make dqs_o and dqs_ob.
*
* Timing (ck0 edges counted from the one, E0, that raises wclk):
*  - wclk = ck0/8 from a 4-stage Johnson counter; rst_b low clears it at once
*    (wclk low); rst_b rising is synchronised by two flops on ck0. While the
*    counter is cleared the registers load d on every ck0 edge.
*  - d[15:0] is captured at ck0 edge E3 (3.75 ns after E0, so >= 3 ns after
*    wclk rising).
*  - Even bits leave on ck180 rising + mux delay, odd bits on ck0 rising + mux
*    delay: d0 starts at the ck180 edge after E3 (E3 + 625 ps), d1 at E4, ..
*    d15 at E11 (= E3 of the next word). Latency wclk rising (E0) to d0 =
*    4375 ps + mux delay - wclk delay (tx_ser_tb prints it).
*  - DQS: dqs_ph 00 clocks the DQS muxes by ck90/ck270 (dqs_o rises at the
*    middle of the even bits d0 d2 .., falls at the middle of the odd bits);
*    01 by ck0/ck180 (dqs_o rises where even bits start); 10 by ck180/ck0
*    (dqs_o rises where odd bits start); 11 holds dqs_o low and dqs_ob high.
*  - The mux clocks of all three output muxes come through identical
*    clock-select legs (inverter + transmission gate; for dq_o tied to ck0
*    and ck180), so dq_o, dqs_o and dqs_ob see the same clock-to-output delay
*    in every mode.
*  - Every clock phase pin sees the same five inverter inputs (one register
*    clock buffer or its dummy, four select legs or dummies), so the bench
*    phases keep their spacing.
* Sizes: doc/sizing-tables.md (inverter delay rows at tt) and tx_ser_tb.
.subckt tx_ser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck0 ck90 ck180 ck270 dqs_ph0 dqs_ph1 rst_b wclk dq_o dqs_o dqs_ob vdd vss

* ================= helper cells (nested) =================
.subckt tx_ser_inv a y vdd vss wn=1 wp=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
.ends tx_ser_inv

* y = not (a and b); b is the input next to the output
.subckt tx_ser_nand2 a b y vdd vss wn=1 wp=1
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
XNB y b n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair: size set per instance
XNA n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair: size set per instance
.ends tx_ser_nand2


.subckt tx_ser_nor2 a b y vdd vss wn=0.42 wp=1.68
XPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair: size set per instance
XPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair: size set per instance
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
.ends tx_ser_nor2

* y = not ((a or b) and c)
.subckt tx_ser_oai21 a b c y vdd vss wn=0.84 wp=1.68
XPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair: size set per instance
XPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair: size set per instance
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
XNA y a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
XNB y b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
XNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
.ends tx_ser_oai21

* clock-select leg: inverter from the phase pin, then a transmission gate to
* the line node b, on when en high (enb low). n 1 / p 2 throughout: the
* table inverter; the gate's ~2 kohm into ~12 fF costs ~20 ps, equal on all legs
.subckt tx_ser_leg a b en enb vdd vss
XI a ai vdd vss tx_ser_inv wn=1 wp=2 $ see above
XN ai en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see above
XP ai enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ see above
.ends tx_ser_leg

* positive-edge static master-slave flip-flop, transmission gates, local
* clock inverter. All minimum width: its load is one next stage or one mux
* input; 800 MHz needs clk-to-q << 625 ps (bench: about 150 ps)
.subckt tx_ser_dff d clk q vdd vss
XCI clk ckb vdd vss tx_ser_inv wn=0.42 wp=0.84 $ local clock inverter, minimum n, p twice
XT1N m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum
XT1P m clk d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum
XMI m mb vdd vss tx_ser_inv wn=0.42 wp=0.84 $ master forward inverter, minimum
XMF mb mf vdd vss tx_ser_inv wn=0.42 wp=0.42 $ master keeper, minimum (static hold)
XT2N m clk mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper gate, minimum
XT2P m ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper gate, minimum
XT3N s clk mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
XT3P s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
XSI s q vdd vss tx_ser_inv wn=0.84 wp=1.68 $ output inverter, 2x minimum: drives a mux input or a next stage
XSF q sf vdd vss tx_ser_inv wn=0.42 wp=0.42 $ slave keeper, minimum
XT4N s ckb sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper gate, minimum
XT4P s clk sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper gate, minimum
.ends tx_ser_dff

* the same flip-flop with an asynchronous clear (clr high, clrb low: q = 0)
.subckt tx_ser_dffr d clk clr clrb q qb vdd vss
XCI clk ckb vdd vss tx_ser_inv wn=0.42 wp=0.84 $ local clock inverter, minimum n, p twice
XT1N m ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum
XT1P m clk d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate, minimum
XMI m clrb mb vdd vss tx_ser_nand2 wn=0.84 wp=0.84 $ master forward gate with clear, series n doubled
XMF mb mf vdd vss tx_ser_inv wn=0.42 wp=0.42 $ master keeper, minimum
XT2N m clk mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper gate, minimum
XT2P m ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper gate, minimum
XT3N s clk mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
XT3P s ckb mb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate, minimum
XSI s clr q vdd vss tx_ser_nor2 wn=0.84 wp=1.68 $ output gate with clear, series p doubled
XSF q qb vdd vss tx_ser_inv wn=0.42 wp=0.84 $ keeper and qb output, minimum n
XT4N s ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper gate, minimum
XT4P s clk qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper gate, minimum
.ends tx_ser_dffr

* one shift stage: ld high loads din, else shifts sin; flop on clk
.subckt tx_ser_stage din sin ld ldb clk q vdd vss
XLN mx ld din vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load gate, minimum: one flop input
XLP mx ldb din vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load gate, minimum
XSN mx ldb sin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift gate, minimum
XSP mx ld sin vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shift gate, minimum
XF mx clk q vdd vss tx_ser_dff
.ends tx_ser_stage

* half-rate 2:1 mux: y follows ina while ca is high (cb low), inb while cb is
* high. Each input drives a static inverter, and the clocks switch two
* transmission gates onto the common node x, then an output inverter. Every
* node is driven at all times, so an edge's time does not depend on older
* bits (a first cut with clocked inverters left their stack nodes floating:
* 28 ps of ISI spread). Sizes: tx_ser_tb (dq_jitter_pk_ps, dqs_cross_skew_ps).
.subckt tx_ser_mux2 ina inb ca cb y vdd vss
XDA ina xa vdd vss tx_ser_inv wn=1 wp=2 $ data driver, table inverter 1/2
XDB inb xb vdd vss tx_ser_inv wn=1 wp=2 $ as XDA
XTAN xa ca x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gate n, as the driver n
XTAP xa cb x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock gate p, as the driver p
XTBN xb cb x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAN
XTBP xb ca x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTAP
XOP y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ output p: ~35 fF load (pre-driver + wire) in ~60 ps; p/n set for rise = fall (tx_ser_tb)
XON y x vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ output n: see XOP (p 2.6 / n 1.8: dq_o rose 18 ps late; p 3.2 / n 1.4: fell 16 ps late; p 2.9 / n 1.6 into tx_drv: fell 6 ps late)
.ends tx_ser_mux2

* ================= clock phases in =================
* Each phase pin: one inverter (n1/p2) into a like second stage (n4/p8), and
* four clock-select legs. ck0's second stage clocks the registers, ck180's the
* retiming flop; ck90's and ck270's drive equal dummy gates.
XB0A ck0 ckl_b vdd vss tx_ser_inv wn=1 wp=2 $ first stage, table inverter (1/2): FO4 51/60 ps
XB0B ckl_b ckl vdd vss tx_ser_inv wn=4 wp=8 $ clock to 22 flops (~100 fF): fanout ~5
XB1A ck180 ckr_b vdd vss tx_ser_inv wn=1 wp=2 $ as XB0A (equal pin load)
XB1B ckr_b ckr vdd vss tx_ser_inv wn=4 wp=8 $ as XB0B (equal Miller load on XB1A)
XB2A ck90 dm90 vdd vss tx_ser_inv wn=1 wp=2 $ dummy: as XB0A (equal pin load)
XB2B dm90 dm90b vdd vss tx_ser_inv wn=4 wp=8 $ dummy: as XB0B
XB3A ck270 dm270 vdd vss tx_ser_inv wn=1 wp=2 $ dummy: as XB0A (equal pin load)
XB3B dm270 dm270b vdd vss tx_ser_inv wn=4 wp=8 $ dummy: as XB0B
Cdm90 dm90b vss 60f $ dummy load: stands for the register clock net, so XB2B switches like XB0B
Cdm270 dm270b vss 60f $ dummy load: as Cdm90

* ================= DQS mode decode (static) =================
XPH0 dqs_ph0 ph0b vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum
XPH1 dqs_ph1 ph1b vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum
XS0 ph0b dqs_ph1 sel0 vdd vss tx_ser_nor2 $ 01: legs ck0 (line a) and ck180 (line b); default minimum sizes
XS180 dqs_ph0 ph1b sel180 vdd vss tx_ser_nor2 $ 10: legs ck180 (a) and ck0 (b)
XS90 sel0 sel180 sel90 vdd vss tx_ser_nor2 $ 00 and 11: legs ck90 (a) and ck270 (b)
XS11 ph0b ph1b p11 vdd vss tx_ser_nor2 $ 11: static preamble
XS11B p11 p11b vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum

* ================= clock select: four identical lines =================
* Each leg: an inverter from the phase pin (n1/p2, table inverter) and a
* transmission gate (static select) onto the line's node; the line: one
* inverter (n2/p4) to the clock gates of two muxes (2 x (1 um n + 2 um p)
* plus wire: FO4-like).
* Every leg is the same, and in every mode each leg drives at most one line,
* so the selected phase's delay is the same for every leg and every mode.
* (First cuts: NAND2 legs into a NAND3 put ck0 and ck180 at different depths
* of the n stack, 25 ps of DQS error in 10; legs straight from the pins made
* ck0 and ck180 drive two lines in 01 and 10, which moved dq_o by 18 ps.)
* DQS line a: ck90 / ck0 / ck180 ; line b: ck270 / ck180 / ck0
XSL0B sel0 sel0b vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static select complement, minimum
XSL1B sel180 sel180b vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum
XSL9B sel90 sel90b vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum
XTSA1 ck90 csa_n sel90 sel90b vdd vss tx_ser_leg
XTSA2 ck0 csa_n sel0 sel0b vdd vss tx_ser_leg
XTSA3 ck180 csa_n sel180 sel180b vdd vss tx_ser_leg
XISA csa_n csa vdd vss tx_ser_inv wn=2 wp=4 $ line driver, see above
XTSB1 ck270 csb_n sel90 sel90b vdd vss tx_ser_leg
XTSB2 ck180 csb_n sel0 sel0b vdd vss tx_ser_leg
XTSB3 ck0 csb_n sel180 sel180b vdd vss tx_ser_leg
XISB csb_n csb vdd vss tx_ser_inv wn=2 wp=4 $ as XISA
* DQ line a: ck0 leg on (ck90, ck180 legs off); line b: ck180 leg on
XTDA1 ck90 cda_n vss vdd vdd vss tx_ser_leg
XTDA2 ck0 cda_n vdd vss vdd vss tx_ser_leg
XTDA3 ck180 cda_n vss vdd vdd vss tx_ser_leg
XIDA cda_n cda vdd vss tx_ser_inv wn=2 wp=4 $ as XISA
XTDB1 ck270 cdb_n vss vdd vdd vss tx_ser_leg
XTDB2 ck180 cdb_n vdd vss vdd vss tx_ser_leg
XTDB3 ck0 cdb_n vss vdd vdd vss tx_ser_leg
XIDB cdb_n cdb vdd vss tx_ser_inv wn=2 wp=4 $ as XISA
* dummy legs (off): ck90 and ck270 carry four legs like ck0 and ck180
XTDM1 ck90 dmn1 vss vdd vdd vss tx_ser_leg
XTDM2 ck90 dmn1 vss vdd vdd vss tx_ser_leg
XTDM3 ck270 dmn2 vss vdd vdd vss tx_ser_leg
XTDM4 ck270 dmn2 vss vdd vdd vss tx_ser_leg

* ================= output muxes =================
* dq_o: ina = odd (retimed on ck180), selected while ck0 high; inb = even,
* selected while ck180 high
XMDQ qor qe0 cda cdb dq_o vdd vss tx_ser_mux2
* dqs_o: 0 on line a, 1 on line b (0 in mode 11); dqs_ob: the swap (1 in 11)
XMDS vss p11b csa csb dqs_o vdd vss tx_ser_mux2
XMDSB vdd p11 csa csb dqs_ob vdd vss tx_ser_mux2
* dummy mux on the DQ lines: each DQS line drives two muxes, so each DQ line
* does too (without it the DQS crossings sat 6 to 8 ps late against dq_o)
XMDD vss vdd cda cdb dqdum vdd vss tx_ser_mux2

* ================= reset and /8 divider =================
XRI rst_b rclr vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum
XRB rclr rclrb vdd vss tx_ser_inv wn=0.42 wp=0.84 $ static, minimum
XSY1 vdd ckl rclr rclrb sy1 sy1b vdd vss tx_ser_dffr
XSY2 sy1 ckl rclr rclrb rsb rsbb vdd vss tx_ser_dffr
XCC rsb cclr vdd vss tx_ser_inv wn=0.84 wp=1.68 $ clear to four flops, 2x minimum
XCCB cclr cclrb vdd vss tx_ser_inv wn=0.84 wp=1.68 $ as XCC
* Johnson counter: 0000 1000 1100 1110 1111 0111 0011 0001
XJ1 jq4b ckl cclr cclrb jq1 jq1b vdd vss tx_ser_dffr
XJ2 jq1 ckl cclr cclrb jq2 jq2b vdd vss tx_ser_dffr
XJ3 jq2 ckl cclr cclrb jq3 jq3b vdd vss tx_ser_dffr
XJ4 jq3 ckl cclr cclrb jq4 jq4b vdd vss tx_ser_dffr
XW1 jq1 wclkb vdd vss tx_ser_inv wn=0.84 wp=1.68 $ wclk buffer, 2x minimum
XW2 wclkb wclk vdd vss tx_ser_inv wn=2 wp=4 $ drives the logic's clock net (~20 fF): FO4-like
* load in state 1110 (after E2), captured at E3; also on every ck0 edge while
* the counter is cleared, so the registers hold the logic's d (not old bits)
* when the first word comes: ld = (jq3 and not jq4) or cclr
XLD jq3b jq4 cclrb ld0 vdd vss tx_ser_oai21 wn=0.84 wp=1.68 $ decode (ld0 = ld), 2x minimum n (series), p 2x n
XLD1 ld0 ldb vdd vss tx_ser_inv wn=1 wp=2 $ drives 16 load-gate p + 16 shift-gate n (~15 fF)
XLD2 ldb ld vdd vss tx_ser_inv wn=1 wp=2 $ as XLD1

* ================= shift registers (stage 0 is the output end) =================
XE0 d0 qe1 ld ldb ckl qe0 vdd vss tx_ser_stage
XE1 d2 qe2 ld ldb ckl qe1 vdd vss tx_ser_stage
XE2 d4 qe3 ld ldb ckl qe2 vdd vss tx_ser_stage
XE3 d6 qe4 ld ldb ckl qe3 vdd vss tx_ser_stage
XE4 d8 qe5 ld ldb ckl qe4 vdd vss tx_ser_stage
XE5 d10 qe6 ld ldb ckl qe5 vdd vss tx_ser_stage
XE6 d12 qe7 ld ldb ckl qe6 vdd vss tx_ser_stage
XE7 d14 vss ld ldb ckl qe7 vdd vss tx_ser_stage
XO0 d1 qo1 ld ldb ckl qo0 vdd vss tx_ser_stage
XO1 d3 qo2 ld ldb ckl qo1 vdd vss tx_ser_stage
XO2 d5 qo3 ld ldb ckl qo2 vdd vss tx_ser_stage
XO3 d7 qo4 ld ldb ckl qo3 vdd vss tx_ser_stage
XO4 d9 qo5 ld ldb ckl qo4 vdd vss tx_ser_stage
XO5 d11 qo6 ld ldb ckl qo5 vdd vss tx_ser_stage
XO6 d13 qo7 ld ldb ckl qo6 vdd vss tx_ser_stage
XO7 d15 vss ld ldb ckl qo7 vdd vss tx_ser_stage
* odd bit retimed half a cycle later, so it is steady while ck0 is high
XRT qo0 ckr qor vdd vss tx_ser_dff
.ends tx_ser
