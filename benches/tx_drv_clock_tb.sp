* tx_drv clock bench: pre-driver swing within a UI on the clock pattern
.include header.spice
.include cells.spice
* ---- options
.options itl1=400 method=gear
* ---- parameters
* pdc and odc: the codes that calibration trains at the corner (blocks bench, schematic)
.param slewc=8 dutyc=8
.param pdc={vdd<1.75 ? 54 : (vdd>1.85 ? 8 : 29)}
.param odc={vdd<1.75 ? 52 : (vdd>1.85 ? 14 : 32)}
.nodeset v(pad)={vdd} v(far)={vdd} v(xpad.xdrv.sg1)=0 v(xpad.xdrv.pdg)=0 v(xpad.xdrv.sg3)=0 v(xpad.pu_b4)=0 v(xpad.pu_b2)=0 $ start guess: dq_i = 1, pad high, pull-up on
* ---- forces
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqo vddqo 0 {vdd} $ the six ODT legs' rail
* pattern at 1.6 Gb/s: dq_i 1 until 0.2 ns, 0000 1111 (the settled levels and the 4-UI runs),
* then 0101 0101 0101 (12 UI of the clock pattern) and 1 held; the bench inverter inverts src (40 ps source edges)
vsrc src 0 pwl(0 0 0.2n 0 0.24n {vdd} 2.7n {vdd} 2.74n 0 5.2n 0 5.24n {vdd}
+ 5.825n {vdd} 5.865n 0 6.45n 0 6.49n {vdd} 7.075n {vdd} 7.115n 0 7.7n 0 7.74n {vdd}
+ 8.325n {vdd} 8.365n 0 8.95n 0 8.99n {vdd} 9.575n {vdd} 9.615n 0 10.2n 0 10.24n {vdd}
+ 10.825n {vdd} 10.865n 0 11.45n 0 11.49n {vdd} 12.075n {vdd} 12.115n 0)
rsrc src srcr 50
XBP dqin srcr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bench inverter: about 50 ps edges into dq_i and 20 fF of wire
XBN dqin srcr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rdqw dqin dq_i 10 $ wire: serialiser to pre-driver, 100 um
cdqw dq_i 0 20f
voe oe 0 {vdd}
vz z 0 0
* codes as static levels, each through 1 kohm (a logic output)
vs0 s0s 0 {vdd*(floor(slewc/1)-2*floor(slewc/2))}
rs0 s0s s0 1k
vs1 s1s 0 {vdd*(floor(slewc/2)-2*floor(slewc/4))}
rs1 s1s s1 1k
vs2 s2s 0 {vdd*(floor(slewc/4)-2*floor(slewc/8))}
rs2 s2s s2 1k
vs3 s3s 0 {vdd*(floor(slewc/8)-2*floor(slewc/16))}
rs3 s3s s3 1k
vd0 d0s 0 {vdd*(floor(dutyc/1)-2*floor(dutyc/2))}
rd0 d0s d0 1k
vd1 d1s 0 {vdd*(floor(dutyc/2)-2*floor(dutyc/4))}
rd1 d1s d1 1k
vd2 d2s 0 {vdd*(floor(dutyc/4)-2*floor(dutyc/8))}
rd2 d2s d2 1k
vd3 d3s 0 {vdd*(floor(dutyc/8)-2*floor(dutyc/16))}
rd3 d3s d3 1k
vp0 p0s 0 {vdd*(floor(pdc/1)-2*floor(pdc/2))}
rp0 p0s p0 1k
vp1 p1s 0 {vdd*(floor(pdc/2)-2*floor(pdc/4))}
rp1 p1s p1 1k
vp2 p2s 0 {vdd*(floor(pdc/4)-2*floor(pdc/8))}
rp2 p2s p2 1k
vp3 p3s 0 {vdd*(floor(pdc/8)-2*floor(pdc/16))}
rp3 p3s p3 1k
vp4 p4s 0 {vdd*(floor(pdc/16)-2*floor(pdc/32))}
rp4 p4s p4 1k
vp5 p5s 0 {vdd*(floor(pdc/32)-2*floor(pdc/64))}
rp5 p5s p5 1k
vo0 o0s 0 {vdd*(floor(odc/1)-2*floor(odc/2))}
ro0 o0s o0 1k
vo1 o1s 0 {vdd*(floor(odc/2)-2*floor(odc/4))}
ro1 o1s o1 1k
vo2 o2s 0 {vdd*(floor(odc/4)-2*floor(odc/8))}
ro2 o2s o2 1k
vo3 o3s 0 {vdd*(floor(odc/8)-2*floor(odc/16))}
ro3 o3s o3 1k
vo4 o4s 0 {vdd*(floor(odc/16)-2*floor(odc/32))}
ro4 o4s o4 1k
vo5 o5s 0 {vdd*(floor(odc/32)-2*floor(odc/64))}
ro5 o5s o5 1k
* ---- device under test: the pad assembly, odt off
XPAD dq_i oe z z p0 p1 p2 p3 p4 p5 s0 s1 s2 s3 d0 d1 d2 d3 o0 o1 o2 o3 o4 o5 pad vdd vddq vddqo 0 condax_pad
* ---- loads: 1 ns 40 ohm line, the DRAM's Rtt (dram_ohm) to vddq with 200 fF at the far end
T1 pad 0 far 0 z0=40 td=1n
rtt far vddq {dram_ohm}
ctt far 0 200f
* ---- measures (control section), at slew codes 0 4 8 12 15 against duty codes 0 8 15
* Pad levels VL/VH = the pad's own settled levels at the end of the 4-UI runs; duty distortion is
* half the high-low difference at their mid level (positive: the high time is the longer).
* dcd_4ui_ps_sS_dD      on the 4-UI runs, as tx_drv_edge_tb (printed; the duty code sets it, tx_drv_duty_tb)
* dcd_clock_ps_sS_dD    on the clock pattern, its four whole periods from its third UI (printed)
* dcd_diff_ps_sS_dD     clock minus 4-UI: at most 20 ps either way. Duty is trained on 4-UI runs
*                       (doc/training.md, step 6) to within half a 10 ps step, and DQS carries the
*                       clock pattern at those codes: 5 + 20 ps stays inside pad_dcd (25 ps).
* gate_short_mv_sS_dD_G each segment gate G (sg1, pdg, sg3): its worst shortfall from the rail it
*                       is due to leave, the closest it came over the UI before each of its
*                       transitions on the clock pattern after the first: at most 5% of vdd (the
*                       swing completes within a UI). Negative: the gate passes its rail; its
*                       driver's input couples a kick of some tens of mV onto it before each edge.
* dcd_diff_max_abs_ps, gate_short_max_mv_G, gate_short_max_mv: the worst over all codes
* Cost: 15 transient runs of 14.4 ns, 100 to 140 CPU-s a corner (one ngspice thread; tt, ss, ff).
.control
set num_threads=1
let ui = 625e-12
let dmax = 0
let gm = vector(3)
let gm = 0*gm - 1e3
set sp = $curplot
foreach sc 0 4 8 12 15
foreach dc 0 8 15
  echo "clock bench: slew code $sc, duty code $dc"
  alterparam slewc = $sc
  alterparam dutyc = $dc
  reset
* run past the pad's last crossing: at ss it follows dq_i's last edge (12.1 ns) by about 1.7 ns
  tran 8p 14.4n 0 8p
  let vh0 = 0.5*v(vdd)[0]
* find the 4-UI runs and the clock's start on dq_i
  meas tran tdqf1 when v(dq_i)=$&vh0 fall=1
  meas tran tdqr1 when v(dq_i)=$&vh0 rise=1
  meas tran tdqf2 when v(dq_i)=$&vh0 fall=2
* take the settled levels at the runs' ends
  let a1 = tdqr1-0.1e-9
  let a2 = tdqf2-0.1e-9
  meas tran vl avg v(pad) from=$&a1 to=$&tdqr1
  meas tran vh avg v(pad) from=$&a2 to=$&tdqf2
  let v50 = vl + 0.5*(vh-vl)
* time the 4-UI runs at the pad
  meas tran tf1 when v(pad)=$&v50 fall=1 td=$&tdqf1
  meas tran tr1 when v(pad)=$&v50 rise=1 td=$&tdqr1
  meas tran tf2 when v(pad)=$&v50 fall=1 td=$&tdqf2
  let dcd4 = ((tf2-tr1)-(tr1-tf1))/2*1e12
* time the clock's periods 2 to 5 at the pad (fall k starts period k)
  meas tran cf2 when v(pad)=$&v50 fall=2 td=$&tdqf2
  meas tran cr2 when v(pad)=$&v50 rise=2 td=$&tdqf2
  meas tran cf3 when v(pad)=$&v50 fall=3 td=$&tdqf2
  meas tran cr3 when v(pad)=$&v50 rise=3 td=$&tdqf2
  meas tran cf4 when v(pad)=$&v50 fall=4 td=$&tdqf2
  meas tran cr4 when v(pad)=$&v50 rise=4 td=$&tdqf2
  meas tran cf5 when v(pad)=$&v50 fall=5 td=$&tdqf2
  meas tran cr5 when v(pad)=$&v50 rise=5 td=$&tdqf2
  meas tran cf6 when v(pad)=$&v50 fall=6 td=$&tdqf2
* check that each crossing lies in its own UI
* A pad that misses a clock edge would shift the crossings' count: fail the run instead.
  let latf = tf2 - tdqf2
  let latr = tr1 - tdqr1
  let devs = vector(9)
  let devs[0] = cf2 - (tdqf2 + 2*ui + latf)
  let devs[1] = cr2 - (tdqf2 + 3*ui + latr)
  let devs[2] = cf3 - (tdqf2 + 4*ui + latf)
  let devs[3] = cr3 - (tdqf2 + 5*ui + latr)
  let devs[4] = cf4 - (tdqf2 + 6*ui + latf)
  let devs[5] = cr4 - (tdqf2 + 7*ui + latr)
  let devs[6] = cf5 - (tdqf2 + 8*ui + latf)
  let devs[7] = cr5 - (tdqf2 + 9*ui + latr)
  let devs[8] = cf6 - (tdqf2 + 10*ui + latf)
  let cdev = vecmax(abs(devs))
  if cdev > 0.5*ui
    let cdev_ps = cdev*1e12
    echo "clock bench: a pad crossing lies $&cdev_ps ps off its UI: the clock measure failed"
  end
* take the clock's duty distortion over the four periods
  let thigh = (cf3-cr2) + (cf4-cr3) + (cf5-cr4) + (cf6-cr5)
  let tlow = (cr2-cf2) + (cr3-cf3) + (cr4-cf4) + (cr5-cf5)
  let dcdk = (thigh-tlow)/8*1e12
  let ddif = dcdk - dcd4
* print the duty figures, keep the worst difference
  set tp = $curplot
  setplot $sp
  let tdcd4 = {$tp}.dcd4
  let tdcdk = {$tp}.dcdk
  let tddif = {$tp}.ddif
  echo "dcd_4ui_ps_s{$sc}_d{$dc} = $&tdcd4"
  echo "dcd_clock_ps_s{$sc}_d{$dc} = $&tdcdk"
  echo "dcd_diff_ps_s{$sc}_d{$dc} = $&tddif"
  if abs(tddif) > dmax
    let dmax = abs(tddif)
  end
  let gi = 0
  setplot $tp
* check each segment gate over the clock pattern
* Its transitions j = 1..12 are due one UI apart, each after dq_i's by the gate's own turn-on
* or turn-off delay on the 4-UI runs. The window of the UI before transition j is centred
* between transitions j-1 and j and is two UI wide: it holds that UI's extreme while the
* clock pattern moves the gate's edges by less than half a UI, and a gate that skips a UI
* reads as a full swing short. The first transition follows a settled run.
  foreach g sg1 pdg sg3
    meas tran gon when v(xpad.xdrv.$g)=$&vh0 rise=1 td=$&tdqf1
    meas tran goff when v(xpad.xdrv.$g)=$&vh0 fall=1 td=$&tdqr1
    let lmid = 0.5*((gon-tdqf1) + (goff-tdqr1))
    let gs = -1
    let j = 2
    while j <= 12
      let tc = tdqf2 + (j-1.5)*ui + lmid
      let win = (time ge (tc-ui)) and (time le (tc+ui))
      if j - 2*floor(j/2) = 1
* take the gate's lowest before a turn-on (from vss)
        let sh = vecmin(v(xpad.xdrv.$g) + 10*(1-win))
      else
* take its highest before a turn-off (from vdd)
        let sh = v(vdd)[0] - vecmax(v(xpad.xdrv.$g) - 10*(1-win))
      end
      if sh > gs
        let gs = sh
      end
      let j = j + 1
    end
    let gs_mv = gs*1e3
* print the gate's figure, keep its worst
    set tp = $curplot
    setplot $sp
    let tgs = {$tp}.gs_mv
    echo "gate_short_mv_s{$sc}_d{$dc}_{$g} = $&tgs"
    if tgs > gm[gi]
      let gm[gi] = tgs
    end
    let gi = gi + 1
    setplot $tp
  end
  setplot $sp
end
end
setplot $sp
* summarise over the codes
let gm0 = gm[0]
let gm1 = gm[1]
let gm2 = gm[2]
let gmax = vecmax(gm)
echo "dcd_diff_max_abs_ps = $&dmax"
echo "gate_short_max_mv_sg1 = $&gm0"
echo "gate_short_max_mv_pdg = $&gm1"
echo "gate_short_max_mv_sg3 = $&gm2"
echo "gate_short_max_mv = $&gmax"
.endc
.end
