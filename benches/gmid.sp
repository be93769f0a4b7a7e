* gm/ID and delay tables for sizing (SKY130 nfet_01v8, pfet_01v8)
* Sections: include, parameters, forces, devices, measures, control.
* Output: gmid_n.txt, gmid_p.txt (wrdata), inverter delays printed as name = value.
.include header.spice
.include cells.spice
.param lch=0.15
* ---- forces: Vds = VDD/2 for the gm/ID sweep; the gate is swept
vdn dn 0 {vdd/2}
vgn gn 0 0.9
vdp dp 0 {vdd/2}
vgp gp 0 0.9
vddp sp 0 {vdd}
* ---- devices: 1 um wide, length stepped by alterparam
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l={lch} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l={lch} ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- delay table: an inverter of 1 um n / 2 um p driving FO1, FO4 and 50 fF,
* fed through a real edge (50 ps) from a sized inverter
vsup vd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)
XI1p a in vd vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1n a in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDp y1 a vd vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn y1 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLp z1 y1 vd vd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLn z1 y1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2p y2 a vd vd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2n y2 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cl2 y2 0 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach l 0.15 0.3 0.5 1.0
  alterparam lch=$l
  reset
  dc vgn 0 1.8 0.02
  let idn = i(vdn)*(-1)
  let gmn = deriv(idn)
  let gmid_n = gmn/idn
  wrdata gmid_n_$l idn gmid_n
  dc vgp 1.8 0 -0.02
  let idp = i(vdp)
  let gmp = deriv(idp)*(-1)
  let gmid_p = gmp/idp
  wrdata gmid_p_$l idp gmid_p
end
alterparam lch=0.15
reset
tran 2p 2.2n
let vh = 0.5*v(vd)[0]
meas tran tphl_fo4 trig v(a) val=$&vh rise=1 targ v(y1) val=$&vh fall=1
meas tran tplh_fo4 trig v(a) val=$&vh fall=1 targ v(y1) val=$&vh rise=1
meas tran tphl_50f trig v(a) val=$&vh rise=1 targ v(y2) val=$&vh fall=1
meas tran tplh_50f trig v(a) val=$&vh fall=1 targ v(y2) val=$&vh rise=1
let tphl_fo4_ps = tphl_fo4*1e12
echo "inv_fo4_tphl_ps = $&tphl_fo4_ps"
let tplh_fo4_ps = tplh_fo4*1e12
echo "inv_fo4_tplh_ps = $&tplh_fo4_ps"
let tphl_50f_ps = tphl_50f*1e12
echo "inv_50f_tphl_ps = $&tphl_50f_ps"
let tplh_50f_ps = tplh_50f*1e12
echo "inv_50f_tplh_ps = $&tplh_50f_ps"
.endc
.end
