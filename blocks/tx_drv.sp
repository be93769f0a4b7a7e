* tx_drv
.subckt tx_drv dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 pd pu_b2 pu_b4 vdd vddq vss

* ======== helper cells ========
.subckt tx_drv_inv a y vp vn wn=0.42 wp=0.84 l=0.15
XMP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
XMN y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance
.ends tx_drv_inv

.subckt tx_drv_nand3 a b c y vdd vss wn=1.26 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
.ends tx_drv_nand3

.subckt tx_drv_nor2 a b y vdd vss wn=0.42 wp=1.68
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack pfet
XMPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack pfet
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
.ends tx_drv_nor2

.subckt tx_drv_nor3 a b c y vdd vss wn=0.42 wp=2.52
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 3-stack pfet
XMPB n2 b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 3-stack pfet
XMPC y c n2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 3-stack pfet
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
.ends tx_drv_nor3

* y = not (a and (b or c))
.subckt tx_drv_oai21 a b c y vdd vss wn=0.84 wp=1.68
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ alone in the pull-up
XMPB n1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack with c
XMPC y c n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack with b
XMNA y a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 2-stack over b or c
XMNB n2 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel with c
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel with b
.ends tx_drv_oai21

* pull-down branch of weight k: pad - poly - nfet - vss, k unit copies
.subckt tx_drv_br pad g vss k=1
XR pad n1 vss sky130_fd_pr__res_high_po w=0.35 l=3.31 m={k} $ unit segment 4.3 kohm, 75% of the unit's R: poly at the pad keeps R flat
XMD n1 g vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m={3*k} $ three W 0.49 nfets, 25% of the unit's R; wider than 0.42, which spreads more at ss
.ends tx_drv_br

* code gate of weight k: passes pdg when the bit is 1, holds the gate at vss when 0
.subckt tx_drv_cg pdg g en enb vdd vss k=1
XMN pdg en g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k} $ pass nfet, one for two units of load: RC about 15 ps
XMP pdg enb g vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k} $ pass pfet: full swing on the rising edge
XMK g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k} $ keeper against the pad's coupling through the gate-drain overlap
.ends tx_drv_cg

* ======== input buffers ========
XIDQ1 dq_i dqb vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min inverter: dq_i input about 2 fF
XIDQ2 dqb dqt vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives NOR2 and NAND3
XIOE oe oeb vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static control, min size

* ======== pull-down request, interlock and duty skew ========
* make the request
XX dqt oeb x vdd vss tx_drv_nor2 wn=0.42 wp=1.68 $ x = oe and not dq_i
* sense the four-leg group off
XS4B pu_b4 s4b vdd vss tx_drv_inv wn=0.42 wp=1.68 $ weak n, strong p: falls only when pu_b4 is above about 1.1 V
XS4 s4b s4 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min size
* gate the request
XR x s4 odt_en r vdd vss tx_drv_oai21 wn=0.84 wp=1.68 $ r low = request allowed; odt_en bypasses the interlock (calibration state)
* delay the request's rise by the duty code
XD0 duty0 d0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD1 duty1 d1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD2 duty2 d2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD3 duty3 d3b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XDA r dn vdd vss tx_drv_inv wn=0.42 wp=0.84 $ weak stage, about 6 ps a fF: one unit load is one duty step
XC0 d0b dn d0b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit MOS load, about 7 ps
XC1 d1b dn d1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 2
XC2 d2b dn d2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 4
XC3 d3b dn d3b vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.4 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ weight 8: the small loads carry more edge capacitance per width
XDB dn rd vdd vss tx_drv_inv wn=0.42 wp=0.84 $ restores the edge
XEA r en1 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ replica of the delay with no load: the fall path
XEB en1 re vdd vss tx_drv_inv wn=0.42 wp=0.84 $ replica, second stage
XP re rd p vdd vss tx_drv_nor2 wn=0.84 wp=3.36 $ p rises when both are low (late, duty) and falls when one rises (fixed)

* ======== slew: pdg driver with switched MOS loads ========
XS0 slew0 s0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS1 slew1 s1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS2 slew2 s2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS3 slew3 s3b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XPB p pb vdd vss tx_drv_inv wn=2 wp=4 $ sets pb's edge; the slew loads slow it
* Each load is a pfet whose channel forms while pb is below about 1.3 V and its
* bit's inverted code is high: slew bit 0 adds the load, so a higher code is faster.
XL0 s0b pb s0b vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ unit load, about 9 fF (edge bench)
XL1 s1b pb s1b vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ weight 2
XL2 s2b pb s2b vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ weight 4
XL3 s3b pb s3b vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ weight 8
XPD pb pdg vdd vss tx_drv_inv wn=16 wp=52 $ pull-down gates, about 0.4 pF: strong enough that pb's edge sets pdg's

* ======== code gates: pdg to the six branch gates ========
XK0 pd_code0 c0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK1 pd_code1 c1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK2 pd_code2 c2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK3 pd_code3 c3b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK4 pd_code4 c4b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK5 pd_code5 c5b vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives 16 pass and keeper gates
XG0 pdg g0 pd_code0 c0b vdd vss tx_drv_cg k=1 $ weight 1
XG1 pdg g1 pd_code1 c1b vdd vss tx_drv_cg k=1 $ weight 2
XG2 pdg g2 pd_code2 c2b vdd vss tx_drv_cg k=2 $ weight 4
XG3 pdg g3 pd_code3 c3b vdd vss tx_drv_cg k=4 $ weight 8
XG4 pdg g4 pd_code4 c4b vdd vss tx_drv_cg k=8 $ weight 16
XG5 pdg g5 pd_code5 c5b vdd vss tx_drv_cg k=16 $ weight 32

* ======== pull-down: the six 240 ohm legs as one 40 ohm bank ========
XRB pd nb vss sky130_fd_pr__res_high_po w=5 l=1.45 m=4 $ base poly, 44 ohm; its ratio moves only the 40 ohm code (tx_drv_tb)
XMB nb pdg vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m=288 $ base, 96 units: step at code 0 below 2% at ss
XB0 pd g0 vss tx_drv_br k=1 $ weight 1
XB1 pd g1 vss tx_drv_br k=2 $ weight 2
XB2 pd g2 vss tx_drv_br k=4 $ weight 4
XB3 pd g3 vss tx_drv_br k=8 $ weight 8
XB4 pd g4 vss tx_drv_br k=16 $ weight 16
XB5 pd g5 vss tx_drv_br k=32 $ weight 32

* ======== pull-up gate drivers ========
XPO pdg pdoff vdd vss tx_drv_inv wn=1.68 wp=0.42 $ strong n, weak p: high only when pdg is below about 0.5 V
XA dqt oe pdoff a vdd vss tx_drv_nand3 wn=1.26 wp=0.84 $ a low = drive high, pull-down off
XAB a ab vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives both NORs
XU4 ab odt_en pu_b4 vdd vss tx_drv_nor2 wn=1 wp=4 $ four-leg group's odt_gate input and the sense: fast rise (turn-off)
XU2 ab odt_en odt2_en pu_b2 vdd vss tx_drv_nor3 wn=0.84 wp=4 $ two-leg group's odt_gate input, same rise as pu_b4
.ends tx_drv
