* tx_drv duty bench: duty skew and slew at each duty code (slew 8), review R3; BBM gate gaps
.include header.spice
.include cells.spice
* ---- options
.options itl1=400
* ---- parameters
* pdc and odc: the codes that calibration trains at the corner (blocks bench, schematic)
.param slewc=8 dutyc=8
.param pdc={vdd<1.75 ? 54 : (vdd>1.85 ? 8 : 29)}
.param odc={vdd<1.75 ? 52 : (vdd>1.85 ? 14 : 32)}
.nodeset v(pad)={vdd} v(far)={vdd} v(xpad.xdrv.sg1)=0 v(xpad.xdrv.pdg)=0 v(xpad.xdrv.sg3)=0 v(xpad.pu_b4)=0 v(xpad.pu_b2)=0 $ start guess: dq_i = 1, pad high, pull-up on
* ---- forces
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqo vddqo 0 {vdd} $ the six ODT legs' rail: pull-up current probe
* pattern 00001111 at 1.6 Gb/s (4 UI low, 4 UI high; the matched line gives one clean step at the pad): dq_i 1 until 0.2 ns,
* 0 for 4 UI, 1 for 4 UI, then 0 (the bench inverter inverts src; 40 ps source edges). At ss the path takes
* about 1.6 ns and the legs' pull-up follows the pull-down's release, so 3 UI were too short to see it.
vsrc src 0 pwl(0 0 0.2n 0 0.24n {vdd} 2.7n {vdd} 2.74n 0 5.2n 0 5.24n {vdd})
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
* ---- measures (control section), pad levels VL/VH = the pad's own low and high levels
* slew_rise/fall_vns_sN: a code inside 3.5 .. 5.5 V/ns, steps at most 10% (20-80% of VH-VL)
* dcd_ps_dN = (high time - low time)/2 at 50%: range >= +-40 ps around neutral, step <= 10 ps, monotonic (R3)
* bbm_gate_gap_ps: first pull-down segment's gate (sg1, the first on and the last off) at 0.45 V against the legs' base gates (gb2, gb4) at VDDQ - 0.45 V; overlap = -gap <= 0
.control
set num_threads=1
set modes = ( 1 )
let srs = vector(16)
let sfs = vector(16)
let dcdv = vector(16)
let srd = vector(16)
let sfd = vector(16)
let gaps = vector(64)
set sp = $curplot
let run = 0
foreach mode $modes
if $mode = 0
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
else
  set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
end
foreach c $codes
  echo "edge bench: mode $mode, code $c"
  if $mode = 0
    alterparam slewc = $c
    alterparam dutyc = 8
  else
    alterparam slewc = 8
    alterparam dutyc = $c
  end
  reset
* run past 7 ns: at ss with slew code 0 the last fall ends after it
  tran 8p 7.6n 0 8p
  let vh0 = 0.5*v(vdd)[0]
  meas tran tdqf1 when v(dq_i)=$&vh0 fall=1
  meas tran tdqr1 when v(dq_i)=$&vh0 rise=1
  meas tran tdqf2 when v(dq_i)=$&vh0 fall=2
  let a1 = tdqr1-0.1e-9
  let a2 = tdqf2-0.1e-9
  meas tran vl avg v(pad) from=$&a1 to=$&tdqr1
  meas tran vh avg v(pad) from=$&a2 to=$&tdqf2
  let v20 = vl + 0.2*(vh-vl)
  let v50 = vl + 0.5*(vh-vl)
  let v80 = vl + 0.8*(vh-vl)
  let vq = v(vddq)[0]
  let vpon = vq - 0.45
  let vnon = 0.45
  meas tran tf trig v(pad) val=$&v80 fall=1 td=$&tdqf2 targ v(pad) val=$&v20 fall=1 td=$&tdqf2
  meas tran tr trig v(pad) val=$&v20 rise=1 td=$&tdqr1 targ v(pad) val=$&v80 rise=1 td=$&tdqr1
  meas tran tf1 when v(pad)=$&v50 fall=1 td=$&tdqf1
  meas tran tr1 when v(pad)=$&v50 rise=1 td=$&tdqr1
  meas tran tf2 when v(pad)=$&v50 fall=1 td=$&tdqf2
  meas tran tpu4off when v(xpad.gb4)=$&vpon rise=1 td=$&tdqf2
  meas tran tpu2off when v(xpad.gb2)=$&vpon rise=1 td=$&tdqf2
  meas tran tpdon when v(xpad.xdrv.sg1)=$&vnon rise=1 td=$&tdqf2
  meas tran tpdoff when v(xpad.xdrv.sg1)=$&vnon fall=1 td=$&tdqr1
  meas tran tpu4on when v(xpad.gb4)=$&vpon fall=1 td=$&tdqr1
  meas tran tpu2on when v(xpad.gb2)=$&vpon fall=1 td=$&tdqr1
  meas tran tyr when v(xpad.xdrv.pa)=$&vh0 rise=1 td=$&tdqf2
  meas tran tallow when v(xpad.pu_b4)=$&vh0 rise=1 td=$&tdqf2
  let sf = 0.6*(vh-vl)/tf*1e-9
  let sr = 0.6*(vh-vl)/tr*1e-9
  let dcd = ((tf2-tr1)-(tr1-tf1))/2*1e12
  let dcdin = ((tdqf2-tdqr1)-(tdqr1-tdqf1))/2*1e12
  let g1 = (tpdon-tpu4off)*1e12
  let g2 = (tpdon-tpu2off)*1e12
  let g3 = (tpu4on-tpdoff)*1e12
  let g4 = (tpu2on-tpdoff)*1e12
  let vlr = vl/vq
  let ym = (tyr-tallow)*1e12
  let latf = (tf2-tdqf2)*1e12
  let latr = (tr1-tdqr1)*1e12
  set tp = $curplot
  setplot $sp
  let gaps[4*run] = {$tp}.g1
  let gaps[4*run+1] = {$tp}.g2
  let gaps[4*run+2] = {$tp}.g3
  let gaps[4*run+3] = {$tp}.g4
  let tsr = {$tp}.sr
  let tsf = {$tp}.sf
  let tdcd = {$tp}.dcd
  let tvlr = {$tp}.vlr
  let tym = {$tp}.ym
  let tlf = {$tp}.latf
  let tlr = {$tp}.latr
  if $mode = 0
    let srs[$c] = tsr
    let sfs[$c] = tsf
    echo "slew_rise_vns_s$c = $&tsr"
    echo "slew_fall_vns_s$c = $&tsf"
    echo "dcd_ps_s$c = $&tdcd"
  else
    let dcdv[$c] = tdcd
    let srd[$c] = tsr
    let sfd[$c] = tsf
    echo "dcd_ps_d$c = $&tdcd"
    echo "slew_rise_vns_d$c = $&tsr"
    echo "slew_fall_vns_d$c = $&tsf"
  end
  echo "pad_vl_ratio_r$&run = $&tvlr"
  echo "req_after_allow_ps_r$&run = $&tym"
  echo "latency_fall_ps_r$&run = $&tlf"
  echo "latency_rise_ps_r$&run = $&tlr"
  let tdin = {$tp}.dcdin
  echo "dq_i_dcd_ps_r$&run = $&tdin"
  let run = run + 1
end
end
setplot $sp
if $modes[1] = 0
* slew summary: largest step between adjacent slew codes (% of the lower), both edges
  let k = 1
  let sstep = 0
  let smono = 1
  while k < 16
    let a1 = 100*(srs[k]/srs[k-1]-1)
    let a2 = 100*(sfs[k]/sfs[k-1]-1)
    if a1 > sstep
      let sstep = a1
    end
    if a2 > sstep
      let sstep = a2
    end
    if a1 <= 0
      let smono = 0
    end
    if a2 <= 0
      let smono = 0
    end
    let k = k + 1
  end
  let smin = srs[0]
  if sfs[0] < smin
    let smin = sfs[0]
  end
  let smax = srs[15]
  if sfs[15] > smax
    let smax = sfs[15]
  end
  echo "slew_min_vns = $&smin"
  echo "slew_max_vns = $&smax"
  echo "slew_max_step_pct = $&sstep"
  echo "slew_monotonic = $&smono"
else
* duty summary (R3)
  let k = 1
  let dstep = 0
  let dmono = 1
  while k < 16
    let a1 = dcdv[k]-dcdv[k-1]
    if abs(a1) > dstep
      let dstep = abs(a1)
    end
    if a1 <= 0
      let dmono = 0
    end
    let k = k + 1
  end
  let dlo = dcdv[0] - dcdv[8]
  let dhi = dcdv[15] - dcdv[8]
  let dneu = dcdv[8]
  echo "duty_dcd_at_code8_ps = $&dneu"
  echo "duty_range_lo_ps = $&dlo"
  echo "duty_range_hi_ps = $&dhi"
  echo "duty_max_step_ps = $&dstep"
  echo "duty_monotonic = $&dmono"
  let dsmin = vecmin(srd)
  if vecmin(sfd) < dsmin
    let dsmin = vecmin(sfd)
  end
  let dsmax = vecmax(srd)
  if vecmax(sfd) > dsmax
    let dsmax = vecmax(sfd)
  end
  echo "duty_slew_min_vns = $&dsmin"
  echo "duty_slew_max_vns = $&dsmax"
end
let nrun = 4*run
let gmin = gaps[0]
let k = 1
while k < nrun
  if gaps[k] < gmin
    let gmin = gaps[k]
  end
  let k = k + 1
end
let ov = -gmin
echo "bbm_gate_gap_min_ps = $&gmin"
echo "bbm_gate_overlap_ps = $&ov"
.endc
.end
