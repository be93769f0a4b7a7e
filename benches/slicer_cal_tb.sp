* slicer_cal_tb: slicer offset at the calibration's input levels
.include header.spice
.include cells.spice

* ---- parameters
* code: the Vref code of both trees; the pad sits at the DAC's own level at
* that code (vbase, set from an operating point) plus a ramp of dv
.param code=4 tck=1.25n tedge=50p
.param tset=20n tramp=50n dvmax=8m
.param cb0={vdd*(floor(code) - 2*floor(code/2))}
.param cb1={vdd*(floor(code/2) - 2*floor(code/4))}
.param cb2={vdd*(floor(code/4) - 2*floor(code/8))}
.param cb3={vdd*(floor(code/8) - 2*floor(code/16))}
.param cb4={vdd*(floor(code/16) - 2*floor(code/32))}
.param cb5={vdd*(floor(code/32) - 2*floor(code/64))}

* ---- forces
vsa vdda 0 {vdd}
vq vddq 0 {vdd}
vsk vddk 0 {vdd}
* clocks: the delay line's output buffer (as in slicer_tb), dqs_d to the
* even slicer and dqs_db to the odd one, each with 35 fF of deserialiser and wire
vck ck 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tck/2-tedge} {tck})
vckb ckb 0 pulse({vdd} 0 0.5n {tedge} {tedge} {tck/2-tedge} {tck})
XCKE ck clke vddk 0 slicer_cal_tb_ckbuf
XCKO ckb clko vddk 0 slicer_cal_tb_ckbuf
cdse clke 0 35f
cdso clko 0 35f
* code bits from the logic: ~500 ohm, 30 fF
vc0 sc0 0 {cb0}
vc1 sc1 0 {cb1}
vc2 sc2 0 {cb2}
vc3 sc3 0 {cb3}
vc4 sc4 0 {cb4}
vc5 sc5 0 {cb5}
rc0 sc0 c0 500
rc1 sc1 c1 500
rc2 sc2 c2 500
rc3 sc3 c3 500
rc4 sc4 c4 500
rc5 sc5 c5 500
cc0 c0 0 30f
cc1 c1 0 30f
cc2 c2 0 30f
cc3 c3 0 30f
cc4 c4 0 30f
cc5 c5 0 30f
* the pad in calibration: pull-down against our ODT, 40 ohm || 40 ohm = 20 ohm,
* and 1.0 pF of pin (pad_esd's 200 fF and the legs and driver, the read
* state's limit); the ramp runs -dvmax -> +dvmax -> -dvmax after tset
vbase pb 0 0.9
vramp pd pb pwl(0 {-dvmax} {tset} {-dvmax} {tset+tramp} {dvmax} {tset+2*tramp} {-dvmax})
rpad pd pad 20
cpad pad 0 1p

* ---- device under test: the DAC and both DQ slicers, as in the slice
XD c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5 vref_e vref_o vmid vddq 0 vref_dac
rwe vref_e vre_in 10
rwo vref_o vro_in 10
rwp pad dq_in 5
XSE dq_in vre_in clke qe qeb vdda 0 slicer
XSO dq_in vro_in clko qo qob vdda 0 slicer

* ---- loads: the deserialiser's input (inverter n 1 / p 2 um) and 10 fF of route
XLEp ye qe vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLEn ye qe 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwe qe 0 10f
XLOp yo qo vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOn yo qo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwo qo 0 10f

* ---- the delay line's output buffer (as in slicer_tb)
.subckt slicer_cal_tb_ckbuf a y vd vs
XP1 m a vd vd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ pre-driver, a third of the output
XN1 m a vs vs sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP1
XP2 y m vd vd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 80 ps rising 20 to 80% into 200 fF at ss
XN2 y m vs vs sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 70 ps falling into 200 fF at ss
.ends slicer_cal_tb_ckbuf

* ---- measures (in .control)
*  cal_offset_mv         printed: code 4, the even slicer's threshold of pad - vref_e
*  cal_offset_code39_mv  printed: the same at code 39 (the read's level)
* The threshold is the pad level, against the DAC's DC output at the code,
* where the even slicer's decisions change: the first 1 on the rising ramp and
* the first 0 on the falling ramp, each less half a ramp step, averaged.
* Ramp: 2 dvmax over 40 clocks, 0.4 mV a clock.

.control
set num_threads=1
let vh = 0.5*@vsa[dc]
set vhh = "$&vh"
set k = 0
foreach cd 4 39
  alterparam code=$cd
  reset
  * the DAC's DC output at this code, pad at the same level
  alter vbase dc = 0
  op
  let vdac = v(vref_e)
  set svdac = "$&vdac"
  echo "code $cd: vref_e $svdac V"
  alter vbase dc = $svdac
  tran 10p 121n
  * first 1 after the rising ramp starts, first 0 after it turns
  meas tran tup when v(qe)=$vhh rise=1 from=21n
  meas tran tdn when v(qe)=$vhh fall=1 from=71n
  * the clock edge that made each: the last rising clock 50% before it
  let ncu = floor((tup - 0.55e-9)/1.25e-9)
  let ncd = floor((tdn - 0.55e-9)/1.25e-9)
  let teu = 0.55e-9 + ncu*1.25e-9
  let ted = 0.55e-9 + ncd*1.25e-9
  set steu = "$&teu"
  set sted = "$&ted"
  meas tran veu find v(pd) at=$steu
  meas tran ved find v(pd) at=$sted
  meas tran vru find v(vre_in) at=$steu
  meas tran vrd find v(vre_in) at=$sted
  let thu = (veu - $svdac)*1000 - 0.2
  let thd = (ved - $svdac)*1000 + 0.2
  let th = 0.5*(thu + thd)
  let kru = (vru - $svdac)*1000
  let krd = (vrd - $svdac)*1000
  echo "code $cd: threshold rising $&thu mV, falling $&thd mV; vref_e at those edges $&kru, $&krd mV off its DC value"
  if $k = 0
    echo "cal_offset_mv = $&th"
  else
    echo "cal_offset_code39_mv = $&th"
  end
  set k = 1
end
.endc
.end
