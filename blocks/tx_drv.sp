* tx_drv: POD output driver of one DQ / DQS pin (pull-down legs, pre-drivers,
* and the gate drivers of the pad's six odt_leg pull-ups).
*
* Pull-down: six legs of 240 ohm at pd_code 32 (40 ohm at the pad, VOL = VDDQ/2).
* Each leg is a base sub-leg (worth 32 units: one short wide poly and 32 unit
* nfets, for pad capacitance) plus six binary sub-legs (1, 2, 4, 8, 16, 32 unit
* copies). A unit is res_high_po (w 0.35, l 12.5) from the pad in series
* with one data nfet (W 0.55, source at vss); a sub-leg of weight k is k parallel
* copies (m=k on both devices), so nfet and poly scale in the same ratio and every
* code step adds the same conductance: G(code) = (32 + code) Gu, Gu = G(32)/64.
* The code does not sit in series with the leg: it gates the data nfets' gate.
* Sub-leg k's gate net gk takes the pull-down gate net pdg through a unit-scaled
* transmission gate when pd_code k is 1, and is held at vss when it is 0
* (the base sub-leg's gate net gb through an always-on copy of the same gate,
* so every sub-leg sees the same gate edge). Six legs share the seven gate nets.
* Why this structure: a series code nfet doubles the nfet share of R, and the
* nfet share sets the corner spread; with the nfet at the pad its source rides
* on the poly and it saturates (R 31 -> 72 ohm from pad 0.45 to 1.8 V, 167 ohm
* small-signal at 0.9 V: first cut, notes). Poly at the pad, nfet at vss: flat R.
*
* Pre-drivers: pdg = (pull-down request with duty skew) AND (pull-up off), from
* a base finger plus three binary fingers enabled by slew[2:0] (stacked
* enable devices, both edges). duty[3:0]: the request's rising edge is delayed
* by a switched MOS-capacitor delay cell (binary loads 1,2,4,8 units, code
* selects) and its falling edge by a replica cell with no load active: pdg rise
* (pad fall) moves by code x step against pdg fall (pad rise); code 8 sits mid
* range and cancels the driver's own DCD at tt (tx_drv_duty_tb).
* Higher code = later pad fall = longer high time (review R3: the skew is on the
* pull-down gate only, never pull-up against pull-down).
* Pull-up: pu_b4 (four legs) and pu_b2 (two legs), low = on, driven from vddq.
* All six on = (oe & dq_i) | odt_en; pu_b2 also on when odt2_en.
* Break-before-make (write path): the pull-down waits until both pu_b nets are
* above a high threshold (pfets off); the pull-up waits until the base gate net
* gb is below a low threshold (nfets off) and no pull-down request is in flight
* in the delayed request path. In ODT / odt2 modes the interlock is
* bypassed (pull-down against our own ODT is a calibration state).
* vdd powers the logic and pdg; vddq powers only the pu_b final inverters.
* Sizes: benches/tx_drv_tb.sp, tx_drv_edge_tb.sp, tx_drv_duty_tb.sp, tx_drv_prbs_tb.sp; doc/notes/tx_drv.md.
.subckt tx_drv dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 duty0 duty1 duty2 duty3 pd pu_b2 pu_b4 vdd vddq vss

* ======== helper cells ========
.subckt tx_drv_inv a y vp vn wn=0.42 wp=0.84
XMP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ width set per instance (reason at the instance)
XMN y a vn vn sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ width set per instance (reason at the instance)
.ends tx_drv_inv

.subckt tx_drv_nand2 a b y vdd vss wn=0.84 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet, set per instance
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet, set per instance
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 2-stack nfet, set per instance
XMNB n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 2-stack nfet, set per instance
.ends tx_drv_nand2

.subckt tx_drv_nand3 a b c y vdd vss wn=1.26 wp=0.84
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet, set per instance
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet, set per instance
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel pfet, set per instance
XMNA y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet, set per instance
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet, set per instance
XMNC n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ 3-stack nfet, set per instance
.ends tx_drv_nand3

.subckt tx_drv_nor2 a b y vdd vss wn=0.42 wp=1.68
XMPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack pfet, set per instance
XMPB y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2-stack pfet, set per instance
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet, set per instance
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel nfet, set per instance
.ends tx_drv_nor2

* pull-down sub-leg of weight k: k parallel unit copies (m={k} on both devices;
* ngspice ignores m on an X instance of a user subcircuit, so the weight is a parameter)
* unit: pad - res_high_po - data nfet - vss (poly at the pad, nfet source at vss)
.subckt tx_drv_unit pad g vss k=1
XR pad n1 vss sky130_fd_pr__res_high_po w=0.35 l=12.5 m={k} $ ~11.4 kohm, ~75% of the unit's R; unit = 15.4 kohm at pad 0.9 V tt = 240 ohm x 64 units (unit sweep, notes); poly share keeps R flat (+-1% over 0.45..1.35 V) and the spread small (1.20x ss, 0.84x ff)
XMD n1 g vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m={k} $ source at vss: full 1.8 V drive, ~25% of R; W 0.55 not 0.42 (narrow-width effect: 0.42 spreads more at ss, unit sweep)
.ends tx_drv_unit

* one 240 ohm leg: base (worth 32 units, always enabled through gb) + six binary sub-legs of unit copies
.subckt tx_drv_leg pad gb g0 g1 g2 g3 g4 g5 vss
XRB pad nb vss sky130_fd_pr__res_high_po w=2.8 l=2.4 $ base poly: one short wide resistor (~360 ohm) instead of 32 unit copies: ~1/16 of the poly area (pad cap 14 fF a leg, not 45); the base is always on, so its ratio sets only the code for 40 ohm, not the step evenness; spread 1.22x ss / 0.83x ff like the units (base sweep, notes)
XMB nb gb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=32 $ base nfet: 32 unit nfets (~120 ohm), same gate drive and share as the units; base = 480 ohm at tt = 32 units' worth: code 32 gives 240 ohm
XU0 pad g0 vss tx_drv_unit k=1 $ weight 1: step G(32)/64 = 1.6% at tt, ~1.9% at ff (40 ohm reached near code 22 there)
XU1 pad g1 vss tx_drv_unit k=2 $ weight 2
XU2 pad g2 vss tx_drv_unit k=4 $ weight 4
XU3 pad g3 vss tx_drv_unit k=8 $ weight 8
XU4 pad g4 vss tx_drv_unit k=16 $ weight 16
XU5 pad g5 vss tx_drv_unit k=32 $ weight 32
.ends tx_drv_leg

* code gate of weight k (m={k} on every device): passes pdg to the sub-leg gate net when en=1, holds it at vss when en=0
.subckt tx_drv_cg pdg g en enb vdd vss k=1
XMN pdg en g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k} $ pass nfet: unit load is 6 unit gates (~6 fF); ~2.5 kohm with the pfet gives RC ~ 15 ps against a ~200 ps gate edge
XMP pdg enb g vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k} $ pass pfet: full swing on the rising gate edge
XMK g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={k} $ keeps a disabled sub-leg's gate at vss; min size (static)
.ends tx_drv_cg

* slew finger of weight k (m={k} on every device): stacked enable, inverting, both edges
.subckt tx_drv_fing in out en enb vdd vss k=1
XMPE n1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={k} $ enable pfet, 3.3x the n pair: pdg rise through 0.45..1 V matches its fall (at 2.5x the rise was 1.8x slower, tx_drv_edge_tb)
XMPD out in n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={k} $ data pfet of the finger
XMND out in n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={k} $ data nfet of the finger: pdg carries ~0.9 pF; at 2.4 um the pad rise was RC-limited (~4.6 V/ns at every slew code, pad ~2 pF x 40 ohm), so the gate is slowed until it sets the edge
XMNE n2 en vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m={k} $ enable nfet
.ends tx_drv_fing

* delay cell: inverter, switched MOS-capacitor loads (weights 1,2,4,8), inverter
* s0b..s3b low = load active (the load nfet's source/drain at vss)
.subckt tx_drv_dly in out s0b s1b s2b s3b vdd vss
XI1 in n vdd vss tx_drv_inv wn=0.42 wp=0.84 $ weak stage, ~6 ps/fF: one ~2 fF unit load gives a ~6 ps duty step (at 0.84/1.68 the step was 3.2 ps, tx_drv_duty_tb)
XC0 s0b n s0b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit MOS load: at l 0.5 the step was 9-10.5 ps (tx_drv_duty_tb), l 0.4 aims at ~8 ps
XC1 s1b n s1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 2
XC2 s2b n s2b vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weight 4
XC3 s3b n s3b vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.4 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ weight 8: w 4.7 not 4, the small loads carry more edge capacitance per width (at w 4 code 8 fell 1.8 ps below code 7, tx_drv_duty_tb)
XI2 n out vdd vss tx_drv_inv wn=0.42 wp=0.84 $ restores the edge, min size
.ends tx_drv_dly

* ======== input buffers ========
XIDQ1 dq_i dqb vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min inverter: dq_i input ~2 fF
XIDQ2 dqb dqt vdd vss tx_drv_inv wn=0.84 wp=1.68 $ drives NOR2 + NAND3 (~5 fF): FO3
XIOE oe oeb vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static control, min size
XIOD odt_en odtb vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static control, min size
XIO2 odt2_en odt2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static control, min size

* ======== pull-down request and duty skew ========
XX dqt oeb x vdd vss tx_drv_nor2 wn=0.42 wp=1.68 $ x = oe & !dq_i; 2-stack pfet 4x the nfet for similar edges
XDS0 duty0 d0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XDS1 duty1 d1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XDS2 duty2 d2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XDS3 duty3 d3b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XXB1 x xb1 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay on both edges (XXB1..8, ~35 ps each): keeps the pull-down request later than the pull-up turn-off + sense, so duty code 0 still sets the edge (not the interlock)
XXB2 xb1 xb2 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay
XXB3 xb2 xb3 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay
XXB4 xb3 xb4 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay
XXB5 xb4 xb5 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay
XXB6 xb5 xb6 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay
XXB7 xb6 xb7 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ common delay
XXB8 xb7 xx vdd vss tx_drv_inv wn=0.84 wp=1.68 $ common delay, drives D1 and NAND (with 4 stages duty codes 0..8 were set by the interlock, not by D1: tx_drv_duty_tb)
XD1 xx xd1 d0b d1b d2b d3b vdd vss tx_drv_dly $ delays the request's rise by code x step
XA1 xx xd1 y1b vdd vss tx_drv_nand2 wn=0.84 wp=0.84 $ y1 = x & xd1: rise late (D1), fall early
XA1I y1b y1 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min size
XD2 y1 y1d vdd vdd vdd vdd vdd vss tx_drv_dly $ replica of D1 with no load active (code 0): D1 - D2 = code x step; code 8 then cancels the driver's own ~-50 ps DCD (the pad's rise needs pdg to fall 1.8 -> ~0.6 V, its fall only 0 -> ~0.6 V)
XO2 y1 y1d yb vdd vss tx_drv_nor2 wn=0.42 wp=1.68 $ y = y1 | y1d: rise early, fall late (D2)
XO2I yb y vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min size

* ======== break-before-make interlock ========
XSA pu_b2 pu_b4 sa vdd vss tx_drv_nand2 wn=0.42 wp=1.68 $ weak n-stack, strong p: trips only when both pu_b are high (~1.3 V), i.e. the odt pfets are off
XSB pu_b4 odt2_en sb vdd vss tx_drv_nand2 wn=0.42 wp=1.68 $ odt2 mode: only the four-leg group must be off
XSC sa sb odtb allow vdd vss tx_drv_nand3 wn=1.26 wp=0.84 $ allow = pull-up off | odt_en
XPG y allow pgb vdd vss tx_drv_nand2 wn=1.68 wp=1.68 $ pd_go = y & allow; drives the buffer
XPB1 pgb pgc vdd vss tx_drv_inv wn=2 wp=4 $ taper ~3x toward the finger gates
XPB2 pgc fin vdd vss tx_drv_inv wn=4 wp=8 $ drives the finger gates (13 x 5.2 um, ~100 fF)

* ======== slew fingers: pdg ========
XSL0 slew0 s0n vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XSL1 slew1 s1n vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XSL2 slew2 s2n vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static code, min size
XFB fin pdg vdd vss vdd vss tx_drv_fing k=6 $ base: 6 finger units, sets the slowest edge (slew code 0)
XF0 fin pdg slew0 s0n vdd vss tx_drv_fing k=1 $ slew0: +1 unit (~10% steps at code 0 less at higher codes)
XF1 fin pdg slew1 s1n vdd vss tx_drv_fing k=2 $ slew1: +2 units
XF2 fin pdg slew2 s2n vdd vss tx_drv_fing k=4 $ slew2: +4 units

* ======== code gates: pdg to the seven sub-leg gate nets ========
XPC0 pd_code0 c0b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ input buffer: code pin load ~2 fF
XPC1 pd_code1 c1b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ input buffer
XPC2 pd_code2 c2b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ input buffer
XPC3 pd_code3 c3b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ input buffer
XPC4 pd_code4 c4b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ input buffer
XPC5 pd_code5 c5b vdd vss tx_drv_inv wn=0.42 wp=0.84 $ input buffer
XPD0 c0b c0 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static, min size
XPD1 c1b c1 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static, min size
XPD2 c2b c2 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static, min size
XPD3 c3b c3 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static, min size
XPD4 c4b c4 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static, min size
XPD5 c5b c5 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ static, min size
XGB pdg gb vdd vss vdd vss tx_drv_cg k=32 $ base: always on, same gate as the sub-legs so all edges match
XG0 pdg g0 c0 c0b vdd vss tx_drv_cg k=1 $ weight 1
XG1 pdg g1 c1 c1b vdd vss tx_drv_cg k=2 $ weight 2
XG2 pdg g2 c2 c2b vdd vss tx_drv_cg k=4 $ weight 4
XG3 pdg g3 c3 c3b vdd vss tx_drv_cg k=8 $ weight 8
XG4 pdg g4 c4 c4b vdd vss tx_drv_cg k=16 $ weight 16
XG5 pdg g5 c5 c5b vdd vss tx_drv_cg k=32 $ weight 32

* ======== six pull-down legs ========
XL1 pd gb g0 g1 g2 g3 g4 g5 vss tx_drv_leg $ leg 1 of 6
XL2 pd gb g0 g1 g2 g3 g4 g5 vss tx_drv_leg $ leg 2 of 6
XL3 pd gb g0 g1 g2 g3 g4 g5 vss tx_drv_leg $ leg 3 of 6
XL4 pd gb g0 g1 g2 g3 g4 g5 vss tx_drv_leg $ leg 4 of 6
XL5 pd gb g0 g1 g2 g3 g4 g5 vss tx_drv_leg $ leg 5 of 6
XL6 pd gb g0 g1 g2 g3 g4 g5 vss tx_drv_leg $ leg 6 of 6

* ======== pull-up gate drivers ========
XSD gb pdoff vdd vss tx_drv_inv wn=1.68 wp=0.42 $ strong n, weak p: high only when gb < ~0.5 V (pull-down nfets off)
XSD1 pdoff pd1 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ turn-on hold-off (XSD1..4, ~35 ps each): the sense trips near gb ~0.5 V while the pull-down still carries > 1 mA; the pull-up's turn-on is not timing-critical (the far-end termination makes the rising pad edge), its turn-off path does not pass here
XSD2 pd1 pd2 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ hold-off
XSD3 pd2 pd3 vdd vss tx_drv_inv wn=0.42 wp=0.84 $ hold-off
XSD4 pd3 pdoffd vdd vss tx_drv_inv wn=0.42 wp=0.84 $ hold-off
XH xx y h vdd vss tx_drv_nor2 wn=0.42 wp=1.68 $ h = no pull-down request in flight (early xx and late y both low): a 1-UI low bit is still inside the ~0.6 ns request path when dq_i is already high again (PRBS bench: 546 ps overlap without it)
XPU dqt oe h gq vdd vss tx_drv_nand3 wn=1.26 wp=0.84 $ !(oe & dq_i & nothing in flight)
XPUI gq gqa vdd vss tx_drv_inv wn=0.42 wp=0.84 $ min size
XPU2 gqa pdoffd g vdd vss tx_drv_nand2 wn=0.84 wp=0.84 $ g = !(oe & dq_i & nothing in flight & pull-down off)
XP4 g odtb p4 vdd vss tx_drv_nand2 wn=0.84 wp=0.84 $ p4 = four legs on
XP2 g odtb odt2b p2 vdd vss tx_drv_nand3 wn=1.26 wp=0.84 $ p2 = two legs on
XQ41 p4 q41 vdd vss tx_drv_inv wn=1.5 wp=3 $ taper ~4x
XQ42 q41 q42 vdd vss tx_drv_inv wn=4 wp=8 $ taper ~4x
XQ43 q42 pu_b4 vddq vss tx_drv_inv wn=10 wp=40 $ four odt_leg gates (~500 fF + wire): fast turn-off (rise) for BBM; on vddq so off = full vddq
XQ21 p2 q21 vdd vss tx_drv_inv wn=0.84 wp=1.68 $ half of the four-leg chain
XQ22 q21 q22 vdd vss tx_drv_inv wn=2 wp=4 $ half of the four-leg chain
XQ23 q22 pu_b2 vddq vss tx_drv_inv wn=5 wp=20 $ two odt_leg gates (~250 fF): same edge as pu_b4
.ends tx_drv
