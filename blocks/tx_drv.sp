* tx_drv
.subckt tx_drv dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 pd pu_b2 pu_b4 vdd vddq vss

* define the helper cells
.subckt tx_drv_inv a y vp vn wn=0.42 wp=0.84 l=0.15 lnf=0.15
XMP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance
XMN y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l={lnf} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance; its own channel length lnf
.ends tx_drv_inv


.subckt tx_drv_nor2 a b y vdd vss wn=0.42 wp=1.68
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack pfet
XMPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack pfet
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet
.ends tx_drv_nor2


.subckt tx_drv_nand3 a b c y vdd vss wn=0.84 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
.ends tx_drv_nand3

* y = not (a and b and (c or d))
.subckt tx_drv_oai211 a b c d y vdd vss wn=1.26 wp=1.68
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ alone in the pull-up
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ alone in the pull-up
XMPC n1 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack with d
XMPD y d n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack with c
XMNA y a n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack over c or d
XMNB n2 b n3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack
XMNC n3 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel with d
XMND n3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel with c
.ends tx_drv_oai211

* y = not (a and b and c or d)
.subckt tx_drv_aoi31 a b c d y vdd vss wn=0.84 wp=4
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel, then d in series
XMPB n1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel
XMPC n1 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel
XMPD y d n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ series with the three
XMNA y a n2 vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn} as={0.435*wn} pd={3*wn+0.58} ps={3*wn+0.58} $ 3-stack, 1.5x
XMNB n2 b n3 vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn} as={0.435*wn} pd={3*wn+0.58} ps={3*wn+0.58} $ 3-stack
XMNC n3 c vss vss sky130_fd_pr__nfet_01v8 w={1.5*wn} l=0.15 ad={0.435*wn} as={0.435*wn} pd={3*wn+0.58} ps={3*wn+0.58} $ 3-stack
XMND y d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ alone
.ends tx_drv_aoi31

* slew finger of weight k: inverting, enabled on both edges by stacked devices
.subckt tx_drv_fing in out en enb vdd vss k=1
XMPE n1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.07 l=0.15 ad=0.6003 as=0.6003 pd=4.72 ps=4.72 m={k} $ enable pfet, as wide as the data pfet
XMPD out in n1 vdd sky130_fd_pr__pfet_01v8 w=2.07 l=0.15 ad=0.6003 as=0.6003 pd=4.72 ps=4.72 m={k} $ data pfet: pdg's rise, the pad's fall; 2.5 times the nfet, as the base's ratio, so that the slew code moves the duty little
XMND out in n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={k} $ data nfet: pdg's fall, the pad's rise; weak, so that pdg's edge sets the pad's
XMNE n2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={k} $ enable nfet
.ends tx_drv_fing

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

* buffer the inputs
XIDQ1 dq_i dqb vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min inverter: dq_i input about 2 fF
XIDQ2 dqb dqt vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives the delay and the pull-up gate

* delay the request on both edges
* Without it the request waits about 160 ps on the interlock, which would then
* set the pad's fall instead of the duty code.
XW1 dqb w1 vdd vss tx_drv_inv wn=0.42 wp=1.26 l=0.35 lnf=0.35 $ moderate channel length: about 100 ps a stage and still tracks the gates
XW2 w1 nd vdd vss tx_drv_inv wn=0.42 wp=1.26 l=0.35 lnf=0.35 $ common delay, nd = not dq_i
* gate the request behind the four-leg group's turn-off
XR nd oe pu_b4 odt_en r vdd vss tx_drv_oai211 wn=2.5 wp=1.68 $ r low = pull-down requested and allowed; odt_en bypasses the interlock (calibration state)
* delay the request's rise by the duty code
XD0 duty0 d0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD1 duty1 d1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD2 duty2 d2b vdd vss tx_drv_inv wn=0.84 wp=0.84 $ carries the weight-4 load's channel charge on every edge
XD3 duty3 d3b vdd vss tx_drv_inv wn=1.68 wp=1.68 $ carries the weight-8 load's channel charge: at min size its 5 kohm hid half the load
XDA r dn vdd vss tx_drv_inv wn=0.42 wp=0.84 $ weak stage, about 6 ps a fF: one unit load is one duty step
XC0 d0b dn d0b vss sky130_fd_pr__nfet_01v8 w=0.73 l=0.4 ad=0.2117 as=0.2117 pd=2.04 ps=2.04 $ unit MOS load: 6.4 ps at tt (tx_drv_duty_tb)
XC1 d1b dn d1b vss sky130_fd_pr__nfet_01v8 w=1.47 l=0.4 ad=0.4263 as=0.4263 pd=3.52 ps=3.52 $ weight 2
XC2 d2b dn d2b vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.4 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ weight 4 (tx_drv_duty_tb)
XC3 d3b dn d3b vss sky130_fd_pr__nfet_01v8 w=5.72 l=0.4 ad=1.6588 as=1.6588 pd=12.02 ps=12.02 $ weight 8, set with its stronger driver (tx_drv_duty_tb)
XDB dn rd vdd vss tx_drv_inv wn=0.42 wp=0.84 l=0.65 $ restores the edge; pfet as long as XEB's, so that rd rises after rc
* delay the request by a copy of the cell without the code loads
* Both copies delay both edges of the request, so no pulse is first cut by a
* whole cell delay and then restored: at ss that cut swallowed a lone low bit.
XEA r en vdd vss tx_drv_inv wn=0.42 wp=0.84 $ copy of XDA, so that both delays track over corners
XEB en rc vdd vss tx_drv_inv wn=0.42 wp=0.84 l=0.65 $ copy of XDB; its pfet of L 0.65 delays the pad's rise, so that the zero falls mid-code at every corner (tx_drv_duty_tb)
XPA rd rc pa vdd vss tx_drv_nor2 wn=0.84 wp=1.68 $ pa rises with the later copy (rd, by the duty code) and falls with the earlier (rc)
XPB pa pb vdd vss tx_drv_inv wn=2.3 wp=3.5 $ drives the fingers' data gates, about 70 fF

* drive pdg from a base and four binary fingers
XS0 slew0 s0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS1 slew1 s1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS2 slew2 s2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS3 slew3 s3b vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives eight fingers' enables
XFB pb pdg vdd vss tx_drv_inv wn=2.1 wp=5.17 $ base, the slowest edge (slew code 0): nfet worth 5 finger units, ff's rise at code 0 below 5.5 V/ns; pfet 2.5 times the nfet as in the fingers, ff's fall at code 0 about 4 V/ns
XF0 pb pdg slew0 s0b vdd vss tx_drv_fing k=1 $ slew0: one unit
XF1 pb pdg slew1 s1b vdd vss tx_drv_fing k=2 $ slew1: two units
XF2 pb pdg slew2 s2b vdd vss tx_drv_fing k=4 $ slew2: four units
XF3 pb pdg slew3 s3b vdd vss tx_drv_fing k=8 $ slew3: eight units

* pass pdg to the six branch gates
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

* pull down: the six 240 ohm legs as one 40 ohm bank
XRB pd nb vss sky130_fd_pr__res_high_po w=5 l=1.45 m=4 $ base poly, 44 ohm; its ratio moves only the 40 ohm code (tx_drv_tb)
XMB nb pdg vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m=288 $ base, 96 units: step at code 0 below 2% at ss
XB0 pd g0 vss tx_drv_br k=1 $ weight 1
XB1 pd g1 vss tx_drv_br k=2 $ weight 2
XB2 pd g2 vss tx_drv_br k=4 $ weight 4
XB3 pd g3 vss tx_drv_br k=8 $ weight 8
XB4 pd g4 vss tx_drv_br k=16 $ weight 16
XB5 pd g5 vss tx_drv_br k=32 $ weight 32

* enable the two leg groups
XPO pdg pdoff vdd vss tx_drv_inv wn=2.52 wp=1.26 $ strong n: high only when pdg is below about 0.6 V; p 1.26 for a prompt turn-on at ss
* A low bit of about one UI is still inside the request path when dq_i rises again:
* the pull-up waits until the path is empty, not only until pdg is low.
XEM pdoff pb r emb vdd vss tx_drv_nand3 wn=1.26 wp=0.84 $ emb low = pdg low, nothing at the fingers, nothing requested
XEI emb em vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives the AOI input
XU4 dqt oe em odt_en pu_b4 vdd vss tx_drv_aoi31 wn=2 wp=4 $ four-leg group: on for a driven 1 with the path empty, or for ODT; fast rise (turn-off)
XU2I pu_b4 pu4 vdd vss tx_drv_inv wn=0.84 wp=1.68 $ the two-leg group follows the four-leg group
XU2 pu4 odt2_en pu_b2 vdd vss tx_drv_nor2 wn=0.84 wp=4 $ two-leg group: also on for the level reading (odt2_en)
.ends tx_drv
