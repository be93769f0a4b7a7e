* odt_leg: one 240 ohm ODT / ZQ pull-up leg from vddq to pad.
* Conductance trim: G(code) = Gb + code*Gu, the base sub-leg Gb ~ 92 Gu and six
* binary sub-legs of 1, 2, 4, 8, 16, 32 unit copies (m=k: switch and poly scale
* in the same ratio, so every code step adds the same conductance, review R9).
* Range: G(0) ~ 0.74 G(32), G(63) ~ 1.25 G(32); the leg's spread at code 32 is
* +15.6% (ss) / -14.1% (ff), so 240 ohm falls at code 32 (tt), 51 (ss), 15 (ff).
* Step ~ Gu = G(32)/124, <= 1.7% of 240 ohm at every code and corner.
* on_b load ~100 fF (charge on a full fall / VDDQ); pad capacitance, leg off,
* ~164 fF at tt (odt_leg_tb; see doc/notes/odt_leg.md).
* Each sub-leg: vddq - pfet (trim, static) - pfet (on_b, fast) - res_high_po - pad.
* The poly sits at the pad side (ballast for ESD, hides the pfet junctions).
* pfets ~27% of R, poly ~73%: keeps R within 5% over pad 0.9..1.8 V (3.6% at tt).
* A trim sub-leg conducts only when on_b is low AND its trim bit is 1: its
* top pfet is gated by the inverted trim bit (inverters on vddq/vss inside).
* The base sub-leg has only the on_b pfet (it is always part of the leg).
* Sizes: see benches/odt_leg_tb.sp and doc/notes/odt_leg.md.
.subckt odt_leg pad on_b trim0 trim1 trim2 trim3 trim4 trim5 vddq vss

* ---- trim sub-leg of weight k: k parallel copies (m=k) of the unit (weight 1): ~30 kohm at tt, pfets ~25% and poly ~75%
.subckt odt_leg_unit pad on_b tb vddq vss k=1
XMT vddq tb n1 vddq sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 m={k} $ trim switch: 3.3 kohm*um at |Vgs| 1.8 (odt_leg_tb), W 1.03 gives ~12% of the unit's R (240 ohm at code 32, odt_leg_tb)
XMO n1 on_b n2 vddq sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 m={k} $ on switch: same as the trim switch, ~12% of R; the two keep the pfet share ~25% for linearity
XR n2 pad vss sky130_fd_pr__res_high_po w=0.35 l=20.85 m={k} $ ~21.7 kohm (963 + 997*l ohm at tt): ~75% of the unit's R, heads ~3%; min width keeps the pad-side poly cap small
.ends odt_leg_unit

* ---- trim inverter: trim_b for the static trim switches
.subckt odt_leg_inv a y vddq vss
XMP y a vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic level, minimum-size inverter (2:1 p:n)
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic level, minimum nfet
.ends odt_leg_inv

XI0 trim0 tb0 vddq vss odt_leg_inv
XI1 trim1 tb1 vddq vss odt_leg_inv
XI2 trim2 tb2 vddq vss odt_leg_inv
XI3 trim3 tb3 vddq vss odt_leg_inv
XI4 trim4 tb4 vddq vss odt_leg_inv
XI5 trim5 tb5 vddq vss odt_leg_inv

* ---- binary trim sub-legs: m = weight, parallel copies of the unit
XU0 pad on_b tb0 vddq vss odt_leg_unit k=1 $ weight 1
XU1 pad on_b tb1 vddq vss odt_leg_unit k=2 $ weight 2
XU2 pad on_b tb2 vddq vss odt_leg_unit k=4 $ weight 4
XU3 pad on_b tb3 vddq vss odt_leg_unit k=8 $ weight 8
XU4 pad on_b tb4 vddq vss odt_leg_unit k=16 $ weight 16
XU5 pad on_b tb5 vddq vss odt_leg_unit k=32 $ weight 32

* ---- base sub-leg: ~325 ohm at tt (Gb ~ 92 Gu), on_b switch only
XMB vddq on_b nb vddq sky130_fd_pr__pfet_01v8 w=42.2 l=0.15 ad=12.238 as=12.238 pd=84.98 ps=84.98 $ base switch: 3.3 kohm*um / 42.2 um ~ 79 ohm, ~25% of the base's R (same share as the units)
XRB nb pad vss sky130_fd_pr__res_high_po w=0.35 l=5.65 m=28 $ 28 copies of ~6.6 kohm = ~236 ohm, ~75% of the base's R; 28 copies keep the heads ~10%
.ends odt_leg
