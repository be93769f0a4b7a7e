* rx_deser_narrow_tb: a narrow first strobe pulse still starts frame 0
* Sections: include, options, parameters, forces, devices under test, loads, measures, control.
* Three copies of the block, each with its own strobe: after rst_b rises, the first dqs_d
* high pulse (D0) lasts 120, 180 or 240 ps (dqs_db's low pulse with it), then the strobe
* runs at 800 MHz from D1 on. The first rclk rising edge must come at B1 (after D1, before
* D2), the second at B5 (after D5, before D6), as with a full first pulse.
* ---- include
.include header.spice
.include cells.spice
* ---- options
* (ngspice defaults)
* ---- parameters
.param t0=1970p
* ---- forces
vdd1 vd1 0 {vdd} $ the blocks' supply
vdrv vdr 0 {vdd} $ bench drivers
vhi shi 0 {vdd}
* strobe sources in dqs_db's polarity (an inverter makes dqs_d): the narrow pulse at D0 plus
* the running strobe from D1 = t0 + 1250 ps, 60 ps edges
vn1 n1 shi pwl(0 0 {t0} 0 {t0+60p} {-vdd} {t0+120p} {-vdd} {t0+180p} 0)
vr1 sd1 n1 pulse(0 {-vdd} {t0+1220p} 60p 60p 565p 1250p)
vn2 n2 shi pwl(0 0 {t0} 0 {t0+60p} {-vdd} {t0+180p} {-vdd} {t0+240p} 0)
vr2 sd2 n2 pulse(0 {-vdd} {t0+1220p} 60p 60p 565p 1250p)
vn3 n3 shi pwl(0 0 {t0} 0 {t0+60p} {-vdd} {t0+240p} {-vdd} {t0+300p} 0)
vr3 sd3 n3 pulse(0 {-vdd} {t0+1220p} 60p 60p 565p 1250p)
vm1 m1 0 pwl(0 0 {t0} 0 {t0+60p} {vdd} {t0+120p} {vdd} {t0+180p} 0)
vb1 sb1 m1 pulse(0 {vdd} {t0+1220p} 60p 60p 565p 1250p)
vm2 m2 0 pwl(0 0 {t0} 0 {t0+60p} {vdd} {t0+180p} {vdd} {t0+240p} 0)
vb2 sb2 m2 pulse(0 {vdd} {t0+1220p} 60p 60p 565p 1250p)
vm3 m3 0 pwl(0 0 {t0} 0 {t0+60p} {vdd} {t0+240p} {vdd} {t0+300p} 0)
vb3 sb3 m3 pulse(0 {vdd} {t0+1220p} 60p 60p 565p 1250p)
* rst_b from the logic: low, released at 1.2 ns while the strobe is static
vrst rst_s 0 pwl(0 {vdd} 1140p {vdd} 1200p 0)
* ---- bench drivers (kit devices): inverters standing for the delay line's output stage
.subckt rxdntb_inv a y vd vs wn=1 wp=2
XN y a vs vs sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vd vd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rxdntb_inv
XD1 sd1 dqsd1 vdr 0 rxdntb_inv wn=2 wp=4
XB1 sb1 dqsdb1 vdr 0 rxdntb_inv wn=2 wp=4
XD2 sd2 dqsd2 vdr 0 rxdntb_inv wn=2 wp=4
XB2 sb2 dqsdb2 vdr 0 rxdntb_inv wn=2 wp=4
XD3 sd3 dqsd3 vdr 0 rxdntb_inv wn=2 wp=4
XB3 sb3 dqsdb3 vdr 0 rxdntb_inv wn=2 wp=4
XRS rst_s rstb vdr 0 rxdntb_inv wn=1 wp=2
* the slicers' clock inputs and the wire on each strobe (~35 fF)
Cd1 dqsd1 0 35f
Cb1 dqsdb1 0 35f
Cd2 dqsd2 0 35f
Cb2 dqsdb2 0 35f
Cd3 dqsd3 0 35f
Cb3 dqsdb3 0 35f
Crs rstb 0 20f
* ---- devices under test (slicer outputs held low)
x1 0 0 dqsd1 dqsdb1 rstb a0 a1 a2 a3 a4 a5 a6 a7 rclk1 vd1 0 rx_deser
x2 0 0 dqsd2 dqsdb2 rstb b0 b1 b2 b3 b4 b5 b6 b7 rclk2 vd1 0 rx_deser
x3 0 0 dqsd3 dqsdb3 rstb c0 c1 c2 c3 c4 c5 c6 c7 rclk3 vd1 0 rx_deser
* ---- loads: the logic's read-FIFO flop on rclk (~5 fF)
Cr1 rclk1 0 5f
Cr2 rclk2 0 5f
Cr3 rclk3 0 5f
* ---- measures (printed by the control section)
* narrow_wNNN_d0_width_ps   dqs_d's first high pulse at vdd/2, as the block saw it
* narrow_wNNN_frame_errors  0 when rclk rises first between D1 and D2 and again between
*                           D5 and D6; budget 0 (re-frame rule, review R6)
* narrow_frame_errors       the sum over the three widths; budget 0
* ---- control
.control
set num_threads=1
tran 5p 12n 0 10p
let vh = 0.5*v(vd1)[0]
let tot = 0
echo "narrow case 120 ps: timing the first rclk edges"
meas tran m.r0 when v(dqsd1)=$&vh rise=1
meas tran m.f0 when v(dqsd1)=$&vh fall=1
let wd = (m.f0 - m.r0)*1e12
echo "narrow_w120_d0_width_ps = $&wd"
meas tran m.d1 when v(dqsd1)=$&vh rise=2
meas tran m.d2 when v(dqsd1)=$&vh rise=3
meas tran m.d5 when v(dqsd1)=$&vh rise=6
meas tran m.d6 when v(dqsd1)=$&vh rise=7
meas tran m.k1 when v(rclk1)=$&vh rise=1
meas tran m.k2 when v(rclk1)=$&vh rise=2
let e = (m.k1 lt m.d1) + (m.k1 gt m.d2) + (m.k2 lt m.d5) + (m.k2 gt m.d6)
echo "narrow_w120_frame_errors = $&e"
let tot = tot + e
echo "narrow case 180 ps: timing the first rclk edges"
meas tran m.r0 when v(dqsd2)=$&vh rise=1
meas tran m.f0 when v(dqsd2)=$&vh fall=1
let wd = (m.f0 - m.r0)*1e12
echo "narrow_w180_d0_width_ps = $&wd"
meas tran m.d1 when v(dqsd2)=$&vh rise=2
meas tran m.d2 when v(dqsd2)=$&vh rise=3
meas tran m.d5 when v(dqsd2)=$&vh rise=6
meas tran m.d6 when v(dqsd2)=$&vh rise=7
meas tran m.k1 when v(rclk2)=$&vh rise=1
meas tran m.k2 when v(rclk2)=$&vh rise=2
let e = (m.k1 lt m.d1) + (m.k1 gt m.d2) + (m.k2 lt m.d5) + (m.k2 gt m.d6)
echo "narrow_w180_frame_errors = $&e"
let tot = tot + e
echo "narrow case 240 ps: timing the first rclk edges"
meas tran m.r0 when v(dqsd3)=$&vh rise=1
meas tran m.f0 when v(dqsd3)=$&vh fall=1
let wd = (m.f0 - m.r0)*1e12
echo "narrow_w240_d0_width_ps = $&wd"
meas tran m.d1 when v(dqsd3)=$&vh rise=2
meas tran m.d2 when v(dqsd3)=$&vh rise=3
meas tran m.d5 when v(dqsd3)=$&vh rise=6
meas tran m.d6 when v(dqsd3)=$&vh rise=7
meas tran m.k1 when v(rclk3)=$&vh rise=1
meas tran m.k2 when v(rclk3)=$&vh rise=2
let e = (m.k1 lt m.d1) + (m.k1 gt m.d2) + (m.k2 lt m.d5) + (m.k2 gt m.d6)
echo "narrow_w240_frame_errors = $&e"
let tot = tot + e
echo "narrow_frame_errors = $&tot"
.endc
.end
