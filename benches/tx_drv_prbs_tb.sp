* tx_drv PRBS bench: dynamic power at 1.6 Gb/s (PRBS7, 24 bits) and break-before-make on currents
.include header.spice
.include cells.spice
* ---- parameters
.param slewc=8 dutyc=8
.options itl1=400 method=gear
.nodeset v(pad)={0.5*vdd} v(far)={0.5*vdd} v(xdut.sg1)={vdd} v(xdut.pdg)={vdd} v(xdut.sg3)={vdd} v(xdut.pb)=0 v(pu_b4)={vdd} v(pu_b2)={vdd} $ start guess: dq_i low, pull-down on
* ---- forces / sources
vvdd vdd 0 {vdd} $ bench logic supply
vvddd vddd 0 {vdd} $ the driver's vdd pin alone: power probe
vvddqd vddqd 0 {vdd} $ the driver's vddq pin and the two group gates: power probe
vvddq vddq 0 {vdd} $ pad_esd rail
vvddqo vddqo 0 {vdd} $ the six ODT legs' supply: pull-up current probe (termination current, not counted)
* PRBS7 x^7+x^6+1 from seed 1111111, bits 18..41 (11 transitions in 24, near the sequence's 64/127)
* at 625 ps from 0.3 ns: 011000010100011110010001; the power window (16 UI) holds 7 transitions
* (src is the inverse; the bench inverter gives dq_i with ~50 ps edges)
vsrc src 0 pwl(0 {vdd} 0.925n {vdd} 0.965n 0 2.175n 0 2.215n {vdd} 4.675n {vdd} 4.715n 0 5.3n 0 5.34n {vdd} 5.925n {vdd} 5.965n 0 6.55n 0 6.59n {vdd} 8.425n {vdd} 8.465n 0 10.93n 0 10.97n {vdd} 12.18n {vdd} 12.21n 0 12.8n 0 12.84n {vdd} 14.67n {vdd} 14.71n 0)
rsrc src srcr 50
XBP dqin srcr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bench inverter
XBN dqin srcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rdqw dqin dq_i 10 $ wire: serialiser to pre-driver, 100 um
cdqw dq_i 0 20f
voe oe 0 {vdd}
vz z 0 0
vh h 0 {vdd}
vs0 s0 0 {vdd*(floor(slewc/1)-2*floor(slewc/2))}
vs1 s1 0 {vdd*(floor(slewc/2)-2*floor(slewc/4))}
vs2 s2 0 {vdd*(floor(slewc/4)-2*floor(slewc/8))}
vd0 d0 0 {vdd*(floor(dutyc/1)-2*floor(dutyc/2))}
vd1 d1 0 {vdd*(floor(dutyc/2)-2*floor(dutyc/4))}
vd2 d2 0 {vdd*(floor(dutyc/4)-2*floor(dutyc/8))}
vd3 d3 0 {vdd*(floor(dutyc/8)-2*floor(dutyc/16))}
vs3 s3 0 {vdd*(floor(slewc/8)-2*floor(slewc/16))}
* ---- device under test: the pad assembly's parts with their own supply probes; pd_code 30, odt_code 32, odt off
XDUT dq_i oe z z z h h h h z s0 s1 s2 s3 d0 d1 d2 d3 drv pu_b2 pu_b4 vddd vddqd 0 tx_drv
vipd drv pad dc 0 $ pull-down current probe
* ---- loads: group gates, legs, wires, 1 ns 40 ohm line, far-end Rtt 40 ohm to vddq + 200 fF
cw2 pu_b2 0 10f $ wire: driver to the two-leg gate, 50 um
cw4 pu_b4 0 10f $ wire: driver to the four-leg gate, 50 um
XG2 pu_b2 z z z z z h gb2 g20 g21 g22 g23 g24 g25 vddqd 0 odt_gate n=2
XG4 pu_b4 z z z z z h gb4 g40 g41 g42 g43 g44 g45 vddqd 0 odt_gate n=4
XPAD pad vddq 0 pad_esd
XO1 padpu gb2 g20 g21 g22 g23 g24 g25 vddqo 0 odt_leg
XO2 padpu gb2 g20 g21 g22 g23 g24 g25 vddqo 0 odt_leg
XO3 padpu gb4 g40 g41 g42 g43 g44 g45 vddqo 0 odt_leg
XO4 padpu gb4 g40 g41 g42 g43 g44 g45 vddqo 0 odt_leg
XO5 padpu gb4 g40 g41 g42 g43 g44 g45 vddqo 0 odt_leg
XO6 padpu gb4 g40 g41 g42 g43 g44 g45 vddqo 0 odt_leg
vipu padpu pad dc 0 $ pull-up current probe at the legs' pad pins (gate-drive charge of the legs' pfets stays out of it)
T1 pad 0 far 0 z0=40 td=1n
rtt far vddq 40
ctt far 0 200f
* ---- measures
* tx_drv_power_mw <= 3 (driver's vdd and vddq pins with the group gates, 24 PRBS7 bits at 1.6 Gb/s; termination DC excluded by construction)
* bbm_current_overlap_ps = time with both pull-down and pull-up (at the legs' pad pins) current above 2 mA (~10% of the
* 22.5 mA on-current): 0 (no overlap); the legs' pad capacitance carries some mA of displacement current on an edge,
* so this figure is an upper bound; bbm_gate_overlap_ps is the conduction criterion
* bbm_gate_overlap_ps = time with sg1 (the first pull-down segment on, the last off) > 0.45 V and a legs' base gate (gb2, gb4) < vddq - 0.45 V: 0
.control
set num_threads=1
tran 10p 16.600n 0 10p
let t1 = 1.500e-9
let t2 = 11.5000e-9
meas tran ivdd avg i(vvddd) from=$&t1 to=$&t2
meas tran ivddq avg i(vvddqd) from=$&t1 to=$&t2
let pmw = -(ivdd*v(vddd)[0] + ivddq*v(vddqd)[0])*1e3
echo "tx_drv_power_mw = $&pmw"
let pnorm = pmw*(0.5*16/7)
echo "tx_drv_power_mw_at_density_0p5 = $&pnorm"
let epj = pmw*1e-3*6.25e-10/1e-12
echo "tx_drv_energy_pj_per_bit = $&epj"
let ipd = abs(i(vipd))
let ipu = abs(i(vipu))
let both = (ipd gt 2e-3) and (ipu gt 2e-3)
let bothn = both*1
meas tran ovc integ bothn from=0.5n to=$&t2
let ovc_ps = ovc*1e12
echo "bbm_current_overlap_ps = $&ovc_ps"
let vq = v(vddqd)[0]
let pdon = v(xdut.sg1) gt 0.45
let puon = (v(gb4) lt (vq-0.45)) or (v(gb2) lt (vq-0.45))
let gov = (pdon and puon)*1
meas tran ovg integ gov from=0.5n to=$&t2
let ovg_ps = ovg*1e12
echo "bbm_gate_overlap_ps = $&ovg_ps"
meas tran ipumax max ipu from=0.5n to=$&t2
let ipu_ma = ipumax*1e3
echo "pullup_current_peak_ma = $&ipu_ma"
.endc
.end
