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


.subckt tx_drv_nand2 a b y vdd vss wn=1.68 wp=1.68
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 2-stack nfet
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 2-stack nfet
.ends tx_drv_nand2

.subckt tx_drv_nand3 a b c y vdd vss wn=0.84 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet
.ends tx_drv_nand3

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

* slew load: binary MOS capacitors (an nfet and a pfet, so that the load holds
* over the whole swing), each through a transmission gate that is on while its
* slew bit is 0. MOS capacitance moves less over the corners than MIM, whose
* corner follows the poly's.
.subckt tx_drv_sl y s0 s1 s2 s3 s0b s1b s2b s3b vdd vss
XT0N y s0b t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: its junction is the load while the bit is 1
XT0P y s0 t0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet: both edges alike
XC0N vss t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, about 1.7 fF above the threshold
XC0P vdd t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, about 1.7 fF below VDD less the threshold
XT1N y s1b t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as for weight 1
XT1P y s1 t1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
XC1N vss t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weight 2
XC1P vdd t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weight 2
XT2N y s2b t2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum: its load charges in about 20 ps
XT2P y s2 t2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
XC2N vss t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weight 4
XC2P vdd t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weight 4
XT3N y s3b t3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times minimum: at three, code 8 was no faster than code 7 (make slew-check)
XT3P y s3 t3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ twice the nfet
XC3N vss t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ weight 8
XC3P vdd t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ weight 8
.ends tx_drv_sl

* segment timers: an inverter that charges its slew load through poly on the
* slow side, then a restorer and two stages that taper to the segment's buffer.
* Timer 1 (first segment) falls at once and rises through 5.7 kohm; timer 2
* moves through 3 kohm both ways; timer 3 (last segment) rises at once and
* falls through 4.9 kohm.
.subckt tx_drv_t1 q z s0 s1 s2 s3 s0b s1b s2b s3b vdd vss
XP x q vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about a fifth of the poly, so the poly sets the edge
XR x y vss sky130_fd_pr__res_high_po w=0.35 l=4.8 $ about 5.7 kohm, 1.9 times the middle timer's: sets how far the first segment's turn-off trails the middle one's
XN y q vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast side: the first segment turns on with the request
XL y s0 s1 s2 s3 s0b s1b s2b s3b vdd vss tx_drv_sl
XZ y zn vdd vss tx_drv_inv wn=0.42 wp=1.05 $ minimum restorer: light on the timed node
XZB zn zb vdd vss tx_drv_inv wn=1.26 wp=3.15 $ taper, 3 a stage
XZC zb z vdd vss tx_drv_inv wn=3.78 wp=9.45 $ taper, 3 a stage
XZD z zd vdd vss tx_drv_inv wn=8.5 wp=16.8 $ load: the middle buffer's, so that all three timers match
XK y zn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, light against XN
.ends tx_drv_t1
.subckt tx_drv_t2 q z s0 s1 s2 s3 s0b s1b s2b s3b vdd vss
XP x q vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as in the first timer
XR x y vss sky130_fd_pr__res_high_po w=0.35 l=2 $ R, about 3 kohm; equal on both edges, so that the middle segment's pulse is the request's
XRN y w vss sky130_fd_pr__res_high_po w=0.35 l=2 $ R on the fall
XN w q vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as in the first timer
XL y s0 s1 s2 s3 s0b s1b s2b s3b vdd vss tx_drv_sl
XZ y zn vdd vss tx_drv_inv wn=0.42 wp=1.05 $ as in the first timer
XZB zn zb vdd vss tx_drv_inv wn=1.26 wp=3.15 $ as in the first timer
XZC zb z vdd vss tx_drv_inv wn=3.78 wp=9.45 $ as in the first timer
.ends tx_drv_t2
.subckt tx_drv_t3 q z s0 s1 s2 s3 s0b s1b s2b s3b vdd vss
XP y q vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fast side: the last segment turns off with the request
XRN y w vss sky130_fd_pr__res_high_po w=0.35 l=4 $ about 4.9 kohm on the fall
XN w q vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as in the first timer
XL y s0 s1 s2 s3 s0b s1b s2b s3b vdd vss tx_drv_sl
XZ y zn vdd vss tx_drv_inv wn=0.42 wp=1.05 $ as in the first timer
XZB zn zb vdd vss tx_drv_inv wn=1.26 wp=3.15 $ as in the first timer
XZC zb z vdd vss tx_drv_inv wn=3.78 wp=9.45 $ as in the first timer
XZD z zd vdd vss tx_drv_inv wn=8.5 wp=16.8 $ as in the first timer
XK y zn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, light against XP
.ends tx_drv_t3

* pull-down branch of weight k: pad - poly - nfet - vss, k unit copies
.subckt tx_drv_br pad g vss k=1
XR pad n1 vss sky130_fd_pr__res_high_po w=0.35 l=3.31 m={k} $ unit segment 4.3 kohm, 75% of the unit's R: poly at the pad keeps R flat
XMD n1 g vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m={3*k} $ three W 0.49 nfets, 25% of the unit's R; wider than 0.42, which spreads more at ss
.ends tx_drv_br

* code driver of weight k: drives its branch's gate with the middle segment
* while the code bit is 1, holds it at vss while 0
.subckt tx_drv_cd mb enb g vdd vss k=1
XPA n1 mb vdd vdd sky130_fd_pr__pfet_01v8 w={0.917*k} l=0.15 ad={0.266*k} as={0.266*k} pd={1.834*k+0.58} ps={1.834*k+0.58} $ 2-stack: the segment drivers' pfet per unit
XPB g enb n1 vdd sky130_fd_pr__pfet_01v8 w={0.917*k} l=0.15 ad={0.266*k} as={0.266*k} pd={1.834*k+0.58} ps={1.834*k+0.58} $ 2-stack
XNA g mb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.229*k)} l=0.15 ad={0.29*max(0.42,0.229*k)} as={0.29*max(0.42,0.229*k)} pd={2*max(0.42,0.229*k)+0.58} ps={2*max(0.42,0.229*k)+0.58} $ the segment drivers' nfet per unit
XNB g enb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.229*k)} l=0.15 ad={0.29*max(0.42,0.229*k)} as={0.29*max(0.42,0.229*k)} pd={2*max(0.42,0.229*k)+0.58} ps={2*max(0.42,0.229*k)+0.58} $ holds the gate low while the bit is 0
.ends tx_drv_cd

* buffer the inputs
XIDQ1 dq_i dqb vdd vss tx_drv_inv wn=0.84 wp=1.68 $ twice minimum: drives XIDQ2 and the request gate; dq_i input about 4 fF
XIDQ2 dqb dqt vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives the pull-up gate

* request the pull-down
XR dqb oe r vdd vss tx_drv_nand2 wn=1.68 wp=1.68 $ r low = pull-down requested; the 2-stack of 1.68 pulls down as one 0.84 nfet, for the duty cell, its copy and XEM

* delay the request's start by the duty code
XD0 duty0 d0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD1 duty1 d1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD2 duty2 d2b vdd vss tx_drv_inv wn=0.84 wp=0.84 $ carries the weight-4 loads' channel charge on every edge
XD3 duty3 d3b vdd vss tx_drv_inv wn=1.68 wp=1.68 $ carries the weight-8 loads' channel charge
XDA r dn vdd vss tx_drv_inv wn=0.42 wp=0.84 $ weak stage, about 4 ps a unit load
XDB dn rd vdd vss tx_drv_inv wn=0.42 wp=0.84 $ as XDA: the code's load is split over dn and rd, so that each settles within a UI
XC0A d0b dn d0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit MOS load, half on each node
XC0B d0b rd d0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, the other half
XC1A d1b dn d1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weight 2
XC1B d1b rd d1b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weight 2
XC2A d2b dn d2b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weight 4
XC2B d2b rd d2b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ weight 4
XC3A d3b dn d3b vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ weight 8
XC3B d3b rd d3b vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ weight 8
* delay the request by a copy of the cell without the code loads
* Both copies delay both edges of the request, so no pulse is first cut by a
* whole cell delay and then restored: at ss that cut swallowed a lone low bit.
XEA r en vdd vss tx_drv_inv wn=0.42 wp=0.84 $ copy of XDA, so that both delays track over corners
XEB en rc vdd vss tx_drv_inv wn=0.42 wp=0.84 $ copy of XDB
XPA rd rc pa vdd vss tx_drv_nor2 wn=0.84 wp=3.36 $ pa rises with the later copy (rd, by the duty code) and falls with the earlier (rc)
* stretch the request's end
* The duty cell can only shorten the request, by the code's part of its delay;
* this stretch gives that back at the middle code, so the zero falls there.
XPD1 pa pd1 vdd vss tx_drv_inv wn=0.42 wp=0.84 l=0.25 lnf=0.25 $ with XPD2, about half the duty range at every corner (tx_drv_duty_tb)
XPD2 pd1 pd2 vdd vss tx_drv_inv wn=0.42 wp=0.84 l=0.25 lnf=0.25 $ crisp stages: every node settles within a UI
XPB pa pd2 pb vdd vss tx_drv_nor2 wn=1.26 wp=5 $ pb low from pa's rise to pd2's fall

* time the three segments by the slew code
XS0 slew0 s0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS1 slew1 s1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XS2 slew2 s2b vdd vss tx_drv_inv wn=0.84 wp=1.68 $ twelve weight-4 gates
XS3 slew3 s3b vdd vss tx_drv_inv wn=1.68 wp=3.36 $ twelve weight-8 gates
XT0 s0b s0t vdd vss tx_drv_inv wn=0.84 wp=1.68 $ true code for the pfet gates
XT1 s1b s1t vdd vss tx_drv_inv wn=0.84 wp=1.68 $ true code
XT2 s2b s2t vdd vss tx_drv_inv wn=1.68 wp=3.36 $ true code
XT3 s3b s3t vdd vss tx_drv_inv wn=3.36 wp=6.72 $ true code
XQ0 pb q0 vdd vss tx_drv_inv wn=1.26 wp=2.52 $ request again true
XQ1 q0 q1 vdd vss tx_drv_inv wn=1 wp=2.5 $ taper to the three timers
XQ2 q1 q2 vdd vss tx_drv_inv wn=3 wp=7.5 $ drives three timers' inverters, about 30 fF
XT1T q2 z1 s0t s1t s2t s3t s0b s1b s2b s3b vdd vss tx_drv_t1
XT2T q2 z2 s0t s1t s2t s3t s0b s1b s2b s3b vdd vss tx_drv_t2
XT3T q2 z3 s0t s1t s2t s3t s0b s1b s2b s3b vdd vss tx_drv_t3
* drive the segment gates
XQB1 z1 m1 vdd vss tx_drv_inv wn=1.83 wp=3.67 $ a third of XG1's input load
XQB2 z2 m2 vdd vss tx_drv_inv wn=10.3 wp=20.5 $ a third of the middle driver and the six code drivers
XQB3 z3 m3 vdd vss tx_drv_inv wn=1.83 wp=3.67 $ two fifths of XG3's input load
XG1 m1 sg1 vdd vss tx_drv_inv wn=5.89 wp=11.78 $ 90 nfets, scaled from XG3
XG2 m2 pdg vdd vss tx_drv_inv wn=8.64 wp=17.28 $ 132 nfets, scaled from XG3
XG3 m3 sg3 vdd vss tx_drv_inv wn=4.32 wp=8.64 $ 66 nfets: 10 to 90% in about 120 ps up and 70 ps down at ss (tx_drv_clock_tb)
* drive the code branches with the middle segment
XK0 pd_code0 c0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK1 pd_code1 c1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK2 pd_code2 c2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK3 pd_code3 c3b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK4 pd_code4 c4b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XK5 pd_code5 c5b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XD20 m2 c0b g0 vdd vss tx_drv_cd k=1 $ weight 1
XD21 m2 c1b g1 vdd vss tx_drv_cd k=2 $ weight 2
XD22 m2 c2b g2 vdd vss tx_drv_cd k=4 $ weight 4
XD23 m2 c3b g3 vdd vss tx_drv_cd k=8 $ weight 8
XD24 m2 c4b g4 vdd vss tx_drv_cd k=16 $ weight 16
XD25 m2 c5b g5 vdd vss tx_drv_cd k=32 $ weight 32

* pull down: the six 240 ohm legs as one 40 ohm bank
* The base is three segments of 30, 44 and 22 units. The first turns on first
* and off last; the middle, with the code branches, holds the pad's mid-swing
* crossing; the last turns on last, off first.
XRB1 pd nb1 vss sky130_fd_pr__res_high_po w=6.245 l=1.45 $ 30 units of the base's 44 ohm poly
XMB1 nb1 sg1 vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m=90 $ 30 units: alone it holds the rising pad below 80% behind the long channel's package at ss, so the last step times the rise
XRB2 pd nb2 vss sky130_fd_pr__res_high_po w=9.164 l=1.45 $ 44 units
XMB2 nb2 pdg vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m=132 $ 44 units: with the code, its step holds 20% of the rise and 50% of the fall
XRB3 pd nb3 vss sky130_fd_pr__res_high_po w=4.58 l=1.45 $ 22 units
XMB3 nb3 sg3 vss vss sky130_fd_pr__nfet_01v8 w=0.49 l=0.15 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 m=66 $ 22 units: off first, its step alone keeps the rising pad below 20%
XB0 pd g0 vss tx_drv_br k=1 $ weight 1
XB1 pd g1 vss tx_drv_br k=2 $ weight 2
XB2 pd g2 vss tx_drv_br k=4 $ weight 4
XB3 pd g3 vss tx_drv_br k=8 $ weight 8
XB4 pd g4 vss tx_drv_br k=16 $ weight 16
XB5 pd g5 vss tx_drv_br k=32 $ weight 32

* enable the two leg groups
XPO sg1 pdoff vdd vss tx_drv_inv wn=2.52 wp=1.26 $ strong n: high only when the first segment, the last off, is below about 0.6 V
* A low bit of about one UI is still inside the request path when dq_i rises again:
* the pull-up waits until the path is empty, not only until the bank is off.
XEM pdoff pb r emb vdd vss tx_drv_nand3 wn=1.26 wp=0.84 $ emb low = bank off, nothing stretched, nothing requested
XEI emb em vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives the AOI input
XU4 dqt oe em odt_en pu_b4 vdd vss tx_drv_aoi31 wn=2 wp=4 $ four-leg group: on for a driven 1 with the path empty, or for ODT; fast rise (turn-off)
XU2I pu_b4 pu4 vdd vss tx_drv_inv wn=0.84 wp=1.68 $ the two-leg group follows the four-leg group
XU2 pu4 odt2_en pu_b2 vdd vss tx_drv_nor2 wn=0.84 wp=4 $ two-leg group: also on for the level reading (odt2_en)
.ends tx_drv
