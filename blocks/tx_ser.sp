* tx_ser: 16:1 write serialiser
.subckt tx_ser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck0 ck90 ck180 ck270 dqs_ph0 dqs_ph1 rst_b wclk dq_o dqs_o dqs_ob vdd vss

* ================= cells =================
.subckt tx_ser_inv a y vdd vss wn=0.42 wp=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
.ends tx_ser_inv

.subckt tx_ser_nor2 a b y vdd vss wn=0.42 wp=1.68
XPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, static decode
XPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, static decode
XNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum
XNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum
.ends tx_ser_nor2

* y = not ((a or b) and c)
.subckt tx_ser_oai21 a b c y vdd vss wn=0.84 wp=1.68
XPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair
XPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as XPA
XNA y a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ over the series XNC
XNB y b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as XNA
XNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series, 2x minimum
.ends tx_ser_oai21

* clocked inverter: y = not a while en is high (enb low), else y floats
.subckt tx_ser_cinv a en enb y vdd vss wn=0.42 wp=0.84
XPA p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, p twice n
XPC y enb p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as XPA
XNC y en n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ load is one or two gates
XNA n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as XNC
.ends tx_ser_cinv

* transmission gate, on while en is high
.subckt tx_ser_tg a y en enb vdd vss
XN a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one gate or one tree node
XP a enb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends tx_ser_tg

* word latch: transparent while ld is high, y = not d
.subckt tx_ser_lat d ld ldb y vdd vss
XT d s ld ldb vdd vss tx_ser_tg
XI s y vdd vss tx_ser_inv $ minimum: drives one tree gate; s holds up to 9 ns (about 10 mV a ns of leakage)
.ends tx_ser_lat

* 2:1 select: y = a while s is low, b while s is high
.subckt tx_ser_sel a b s sb y vdd vss
XA a y sb s vdd vss tx_ser_tg
XB b y s sb vdd vss tx_ser_tg
.ends tx_ser_sel

* 8:1 select on the Johnson state (j1 j2 j3 j4): y = i_n in state n,
* states 0000 1000 1100 1110 1111 0111 0011 0001 are n = 0 .. 7
.subckt tx_ser_tree i0 i1 i2 i3 i4 i5 i6 i7 j1 j1b j2 j2b j3 j3b j4 j4b y vdd vss
XL12 i1 i2 j2 j2b l12 vdd vss tx_ser_sel
XL34 i3 i4 j4 j4b l34 vdd vss tx_ser_sel
XL65 i6 i5 j2 j2b l65 vdd vss tx_ser_sel
XL07 i0 i7 j4 j4b l07 vdd vss tx_ser_sel
XM1 l12 l34 j3 j3b m1 vdd vss tx_ser_sel
XM0 l07 l65 j3 j3b m0 vdd vss tx_ser_sel
XT m0 m1 j1 j1b y vdd vss tx_ser_sel
.ends tx_ser_tree

* C2MOS flop on the rising clock edge, q = d; q floats while ck is low
.subckt tx_ser_dff d ck ckb q vdd vss
XM d ckb ck m vdd vss tx_ser_cinv
XS m ck ckb q vdd vss tx_ser_cinv
.ends tx_ser_dff

* the Johnson counter's flop: wider slave for the tree's select gates
.subckt tx_ser_jff d ck ckb q qb vdd vss
XM d ckb ck m vdd vss tx_ser_cinv
XS m ck ckb q vdd vss tx_ser_cinv wn=0.64 wp=1.28 $ q drives five gates and eight tree gates (~8 fF)
XI q qb vdd vss tx_ser_inv wn=0.64 wp=1.28 $ as XS
.ends tx_ser_jff

* the same with a clear: clr high (clrb low) forces the master to 1 and q
* to 0, so a release just after a rising edge keeps q at 0 until the next one
.subckt tx_ser_jffc d ck ckb clr clrb q qb vdd vss
XMPA p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master, as tx_ser_cinv
XMPC m ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMPA
XMNC m ckb n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, minimum
XMNA n1 d n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNC
XMNR n2 clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-down in clear
XMPR m clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master to 1 in clear
XSPA p2 m vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ slave, as tx_ser_jff
XSPR p3 clr p2 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ cuts the pull-up in clear
XSPC q ckb p3 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ as XSPA
XSNC q ck n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as tx_ser_jff
XSNA n3 m vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as XSNC
XSNR q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ q to 0 in clear, at once
XI q qb vdd vss tx_ser_inv wn=1 wp=2 $ qb also feeds the wclk driver: table inverter
.ends tx_ser_jffc

* half-rate 2:1 mux: y follows ina while ca is high (cb low), inb while cb
* is high. Every node is driven at all times, so an edge's time does not
* depend on older bits.
.subckt tx_ser_mux2 ina inb ca cb y vdd vss
XDA ina xa vdd vss tx_ser_inv wn=1 wp=2 $ data driver, table inverter 1/2
XDB inb xb vdd vss tx_ser_inv wn=1 wp=2 $ as XDA
XTAN xa ca x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock gate n, as the driver n
XTAP xa cb x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock gate p, as the driver p
XTBN xb cb x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XTAN
XTBP xb ca x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XTAP
XOP y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ ~35 fF (tx_drv + wire) in ~60 ps; rise = fall into tx_drv (tx_ser_tb)
XON y x vss vss sky130_fd_pr__nfet_01v8 w=1.76 l=0.15 ad=0.5104 as=0.5104 pd=4.1 ps=4.1 $ as XOP (n 1.7: the fall 2.5 ps late)
.ends tx_ser_mux2

* clock-select leg: inverter from the phase pin, then a gate onto line b
.subckt tx_ser_leg a b en enb vdd vss
XI a ai vdd vss tx_ser_inv wn=1 wp=2 $ table inverter; each leg has its own, so a pin's load does not change with the mode
XN ai en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~2 kohm into ~12 fF, equal on all legs
XP ai enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN
.ends tx_ser_leg

* ================= register clock =================
* Make ckl and ckl_b from ck0 (C2MOS flops take both)
XB0A ck0 c0n vdd vss tx_ser_inv wn=1 wp=2 $ table inverter: the pin load of one leg
XB0B c0n ckl vdd vss tx_ser_inv wn=2 wp=4 $ 11 flops (~15 fF)
XB0C ckl ckl_b vdd vss tx_ser_inv wn=2 wp=4 $ as XB0B
* Balance the pin loads: ck0 carries XB0A and two legs, the others fewer
XC180 ck180 vss sky130_fd_pr__cap_mim_m3_1 w=1.21 l=1.21 $ one leg's input (cin_ck* in tx_ser_tb)
XC90 ck90 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79 $ two legs' input (cin_ck* in tx_ser_tb)
XC270 ck270 vss sky130_fd_pr__cap_mim_m3_1 w=1.79 l=1.79 $ as XC90

* ================= reset and /8 divider =================
* Synchronise the rst_b release (two flops on ck0)
XRI rst_b rclr vdd vss tx_ser_inv $ static, minimum
* first flop takes 1: its master pulls low while ck0 is low, held 1 by rst_b low
XY1N m1 ckl_b y1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master, minimum
XY1R y1n rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts it in reset
XY1P m1 rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master to 1 in reset
XY1S m1 ckl ckl_b sy1 vdd vss tx_ser_cinv
* second flop: its slave is cleared at once
XY2M sy1 ckl_b ckl m2 vdd vss tx_ser_cinv
XY2PA p2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slave, as tx_ser_cinv
XY2PR p3 rclr p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cuts the pull-up in reset
XY2PC rsb ckl_b p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XY2PA
XY2NC rsb ckl n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave, minimum
XY2NA n3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XY2NC
XY2NR rsb rclr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rsb to 0 in reset
XCC rsb cclr vdd vss tx_ser_inv $ clear of the first counter flop, minimum
* Count ck0 by eight (0000 1000 1100 1110 1111 0111 0011 0001). Only the
* first flop is cleared: it then shifts zeros through the others on the
* ck0 edges of the reset and of the synchroniser (at least three).
XJ1 jq4b ckl ckl_b cclr rsb jq1 jq1b vdd vss tx_ser_jffc
XJ2 jq1 ckl ckl_b jq2 jq2b vdd vss tx_ser_jff
XJ3 jq2 ckl ckl_b jq3 jq3b vdd vss tx_ser_jff
XJ4 jq3 ckl ckl_b jq4 jq4b vdd vss tx_ser_jff
XW jq1b wclk vdd vss tx_ser_inv wn=2 wp=4 $ the logic's clock net (~20 fF): FO4-like
* Open the word latches in state 1110 (E2 to E3), and all through the clear
XLD jq3b jq4 rsb ld vdd vss tx_ser_oai21 $ 16 latch gates n (~13 fF)
XLDB ld ldb vdd vss tx_ser_inv wn=1 wp=2 $ 16 latch gates p (~13 fF)

* ================= word latches and 8:1 selects =================
* Latch d, read each bit in its state: even d0 in state 3 (1110), d2 in 4,
* .. d14 in 2; odd likewise. Bits in states 0 to 2 are read after the
* latches have closed and before they open again.
XLE0 d0 ld ldb ne0 vdd vss tx_ser_lat
XLE1 d2 ld ldb ne1 vdd vss tx_ser_lat
XLE2 d4 ld ldb ne2 vdd vss tx_ser_lat
XLE3 d6 ld ldb ne3 vdd vss tx_ser_lat
XLE4 d8 ld ldb ne4 vdd vss tx_ser_lat
XLE5 d10 ld ldb ne5 vdd vss tx_ser_lat
XLE6 d12 ld ldb ne6 vdd vss tx_ser_lat
XLE7 d14 ld ldb ne7 vdd vss tx_ser_lat
XLO0 d1 ld ldb no0 vdd vss tx_ser_lat
XLO1 d3 ld ldb no1 vdd vss tx_ser_lat
XLO2 d5 ld ldb no2 vdd vss tx_ser_lat
XLO3 d7 ld ldb no3 vdd vss tx_ser_lat
XLO4 d9 ld ldb no4 vdd vss tx_ser_lat
XLO5 d11 ld ldb no5 vdd vss tx_ser_lat
XLO6 d13 ld ldb no6 vdd vss tx_ser_lat
XLO7 d15 ld ldb no7 vdd vss tx_ser_lat
XTE ne5 ne6 ne7 ne0 ne1 ne2 ne3 ne4 jq1 jq1b jq2 jq2b jq3 jq3b jq4 jq4b te vdd vss tx_ser_tree
XTO no5 no6 no7 no0 no1 no2 no3 no4 jq1 jq1b jq2 jq2b jq3 jq3b jq4 jq4b to vdd vss tx_ser_tree

* ================= retiming =================
* Take the even bit at ck0 rising; steady while ck180 is high
XRE te ckl ckl_b re vdd vss tx_ser_dff
XREI re qe vdd vss tx_ser_inv $ minimum: one mux input
* Take the odd bit at ck0 rising, hold it through ck0 high
XRO to ckl ckl_b ro vdd vss tx_ser_dff
* Shut the lockup's n side on c0n, two inverters before ckl_b: the flop's
* slave pulls ro up on ckl_b, which left 2 ps of hold at ff
XROL ro c0n ckl qo vdd vss tx_ser_cinv $ lockup latch, open while ck0 is low

* ================= DQS mode decode (static) =================
* Pick ck90/ck270 in 00, ck0/ck180 otherwise; 10 swaps the DQS data
XPH1 dqs_ph1 ph1b vdd vss tx_ser_inv $ static, minimum
XS90 dqs_ph0 dqs_ph1 sel90 vdd vss tx_ser_nor2
XS90B sel90 sel90b vdd vss tx_ser_inv $ static, minimum
XSA ph1b dqs_ph0 sa vdd vss tx_ser_nor2 $ 1 in 10 only

* ================= clock lines =================
* DQS line a: ck90 in 00, else ck0; line b: ck270 in 00, else ck180
XTSA1 ck90 csa_n sel90 sel90b vdd vss tx_ser_leg
XTSA2 ck0 csa_n sel90b sel90 vdd vss tx_ser_leg
XISA csa_n csa vdd vss tx_ser_inv wn=2 wp=4 $ clock gates of two muxes (~12 fF): FO4-like
XTSB1 ck270 csb_n sel90 sel90b vdd vss tx_ser_leg
XTSB2 ck180 csb_n sel90b sel90 vdd vss tx_ser_leg
XISB csb_n csb vdd vss tx_ser_inv wn=2 wp=4 $ as XISA
* DQ line a: ck0 leg on; line b: ck180 leg on
XTDA ck0 cda_n vdd vss vdd vss tx_ser_leg
XIDA cda_n cda vdd vss tx_ser_inv wn=2 wp=4 $ as XISA
XTDB ck180 cdb_n vdd vss vdd vss tx_ser_leg
XIDB cdb_n cdb vdd vss tx_ser_inv wn=2 wp=4 $ as XISA
* Load each DQ line as a DQS line: one more mux's clock gates
XCDA cda vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ ~5 fF, one mux's n 1 + p 2 gates
XCDB cdb vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ as XCDA

* ================= output muxes =================
* dq_o: odd while ck0 is high, even while ck180 is high
XMDQ qo qe cda cdb dq_o vdd vss tx_ser_mux2
* dqs_o: 1 in line b's half in 00 and 01, in line a's half in 10, never in 11
XMDS sa ph1b csa csb dqs_o vdd vss tx_ser_mux2
* dqs_ob: the complement
XSAB sa sab vdd vss tx_ser_inv $ static, minimum
XMDSB sab dqs_ph1 csa csb dqs_ob vdd vss tx_ser_mux2
.ends tx_ser
