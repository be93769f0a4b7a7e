* delay: DQS receiver and 7-bit delay line over all 128 codes, real loads (signoff bench "delay")
* Rows (signoff/condax.limits.toml): dqs_delay_range (delay.range_ps >= 650),
* dqs_delay_step (delay.step_ps <= 15), dqs_delay_monotonic (delay.nonmonotonic_steps = 0).
* Figures:
*   range_ps            delay(127) - delay(0)
*   step_ps             largest delay(k+1) - delay(k)
*   nonmonotonic_steps  adjacent codes whose delay does not increase
*   (information) step_min_ps; insertion_ps (delay at code 0); rx_first_ps (pad
*   crossing -> dqs, code 0); line_insertion_ps, line_range_ps, line_step_ps,
*   line_step_min_ps, line_nonmonotonic_steps (dqs -> dqs_d, the line alone, as
*   benches/dqs_dly_tb.sp measures it); at codes 0 and 127: steady_insertion_ps,
*   steady_range_ps, first_extra_code0_ps / _code127_ps, rx_steady_ps, and the duty
*   added to the two slicer clocks' spacing, dcd_code0_ps / dcd_code127_ps (steady)
*   and dcd_first_code0_ps / dcd_first_code127_ps (first edges).
* delay(k) = pad crossing (dqs_t = dqs_c, first rising) -> even slicer clock (dqs_d_e,
* 50% of vdd, first rising), one transient a code with the code static (as the logic
* changes it only while the strobe is gated), code 0 first. Each code's delay is
* measured in its own run. Per-code lines "code K delay_ps D line_ps L" are printed
* without "=" (a table for doc/notes/delay.md, not figures).
* Signoff supplies models, temperature, .param vdd / dram_ohm and the cells:
* this deck includes neither.
*
* Surroundings (blocks/condax_slice.sp):
*   DRAM strobe legs: POD pulses (high VDDQ, low VDDQ/2, 80 ps edges) through
*     dram_ohm (40 ohm at tt) into a 200 fF capacitor on each leg, standing for
*     pad_esd (200 fF, flat with voltage by design). pad_esd itself is not used:
*     with a leg resting at VDDQ its p+ diode sits at zero bias and the transient
*     stops at t < 0.1 ns (timestep too small); with trapezoid damping (xmu 0.4)
*     it runs, at three times the Newton iterations, and moves code 64 by 1 ps
*     (doc/notes/delay.md);
*   dqs_rx (en high) -> 10 fF wires -> dqs_dly;
*   each output: 10 ohm + 20 fF wire -> one slicer's clk and rx_deser's dqs_d / dqs_db
*     (qe, qo static; rst_b low for the operating point, high from 60 ps, before
*     the first strobe edge, as the block's protocol asks); slicer inputs static: inp on a DQ level through
*     45 ohm (pad side), inn on a Vref level behind 10 ohm wire + 20 fF and the DAC's
*     output (1.3 pF, 3 kohm).

* ---- parameters
.param tper=1.25n        $ 800 MHz strobe
.param tedge=80p         $ POD edges at the DRAM
.param tstart=20p        $ first dqs_t rising edge starts here (static preamble before it)
.param vhi={vdd}         $ POD high: VDDQ
.param vlo={vdd/2}       $ POD low: ~VDDQ/2

* ---- supplies
vsup vdd 0 {vdd}
vsupq vddq 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}

* ---- DRAM strobe legs into the pads
vdt st 0 pulse({vlo} {vhi} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
vdc sc 0 pulse({vhi} {vlo} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
rst st dqs_t {dram_ohm}
rsc sc dqs_c {dram_ohm}
cpt dqs_t vss 200f $ pad_esd's 200 fF (see above)
cpc dqs_c vss 200f

* ---- code bits: k0..k6 set 0/1 per run by alter, CMOS levels of the run's supply
vk0 k0 0 dc 0
vk1 k1 0 dc 0
vk2 k2 0 dc 0
vk3 k3 0 dc 0
vk4 k4 0 dc 0
vk5 k5 0 dc 0
vk6 k6 0 dc 0
bc0 code0 0 v=v(vdd)*v(k0)
bc1 code1 0 v=v(vdd)*v(k1)
bc2 code2 0 v=v(vdd)*v(k2)
bc3 code3 0 v=v(vdd)*v(k3)
bc4 code4 0 v=v(vdd)*v(k4)
bc5 code5 0 v=v(vdd)*v(k5)
bc6 code6 0 v=v(vdd)*v(k6)

* ---- receiver and delay line
Xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx
Cw_dqsr dqs vss 10f $ wire: receiver to delay line, 50 um (condax_slice)
Cw_dqsbr dqsb vss 10f
Xdly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss dqs_dly

* ---- the line's next stage (condax_slice): wires, two slicers, the deserialiser
Rw_de dqs_d dqs_d_e 10 $ wire: delay line to even slicer and deserialiser, 100 um
Cw_de dqs_d_e vss 20f
Rw_do dqs_db dqs_db_o 10 $ wire: delay line to odd slicer and deserialiser, 100 um
Cw_do dqs_db_o vss 20f
* static slicer inputs: DQ at 0.78 VDDQ (a '1' against Vref 0.72 VDDQ)
vdql dql 0 {0.78*vdd}
vrfl rfl 0 {0.72*vdd}
rdq dql dq_in 45
Cw_dqin dq_in vss 10f
rve rfl vref_e 3k
cve vref_e vss 1.3p
Rw_ve vref_e vref_e_in 10
Cw_ve vref_e_in vss 20f
rvo rfl vref_o 3k
cvo vref_o vss 1.3p
Rw_vo vref_o vref_o_in 10
Cw_vo vref_o_in vss 20f
XSLE dq_in vref_e_in dqs_d_e qe_s qeb_s vdd vss slicer
XSLO dq_in vref_o_in dqs_db_o qo_s qob_s vdd vss slicer
Cw_qe qe_s vss 10f
Cw_qo qo_s vss 10f
* rx_deser with static qe / qo (its data inputs; the slicers' outputs stay unconnected
* to it so that the deserialiser's state does not depend on the slicer's first decision)
vqe qe 0 {vdd}
vqo qo 0 0
vrstb rst_b 0 pwl(0 0 30p 0 60p {vdd})
XDES qe qo dqs_d_e dqs_db_o rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss rx_deser

* ---- sweep: one transient a code (code static, op first), code 0 then 127, then 1..126.
* Codes 0 and 127 run long enough for both slicer clocks; they give the duty
* figures. Every other run stops shortly after the even slicer's clock rises:
* at the previous code's crossing plus twice the mean step (from codes 0 and 127)
* plus 80 ps, so each run holds its own edge with margin and no more.
* Time step 20 ps max (adaptive below it), trapezoidal, default tolerances.
* Measured per run (first edges after the static preamble):
*   tpad: pad crossing rising (dqs_t - dqs_c = 0, 1st) -> dqs_d_e rising 1st: the delay
*   tln : dqs rising 1st -> dqs_d rising 1st: the line alone (as benches/dqs_dly_tb.sp)
* Codes 0 and 127 also (information; the strobe's steady state against its first edge):
*   tpad2: the same for the 2nd rising edges (steady delay; steady_range_ps, and
*          first_extra_*: how much later the first edge after the preamble comes)
*   tpb, tpb2: pad crossing falling 1st / 2nd -> dqs_db_o rising 1st / 2nd (odd slicer's
*          clock); dcd = tpb2 - tpad2 (steady) and tpb - tpad (first edges): the duty
*          the receiver and line add to the spacing of the two slicers' clocks (half
*          the difference of the two half periods)
.control
set num_threads=1
save dqs dqs_d dqs_d_e dqs_db_o dqs_t dqs_c vdd
setplot const
let dly = vector(128)
let lin = vector(128)
let rx1 = 0
let dcd0 = 0
let dcd127 = 0
let dcdf0 = 0
let dcdf127 = 0
let st0 = 0
let st127 = 0
let rxs = 0
let tcross = 0
let avgstep = 0
let order = vector(128) - 1
let order[0] = 0
let order[1] = 127
let kk = 0
while kk < 128
  let k = order[kk]
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b5 = floor(k/32) - 2*floor(k/64)
  let b6 = floor(k/64)
  if kk eq 0
    let tstop = 4.5e-9
  else
    if kk eq 1
      let tstop = 6.5e-9
    else
      let tstop = tcross + 2*avgstep + 80e-12
    end
  end
  alter vk0 dc = $&b0
  alter vk1 dc = $&b1
  alter vk2 dc = $&b2
  alter vk3 dc = $&b3
  alter vk4 dc = $&b4
  alter vk5 dc = $&b5
  alter vk6 dc = $&b6
  tran 20p $&tstop 0 20p
  let vh = 0.5*v(vdd)[0]
  let vdf = v(dqs_t) - v(dqs_c)
  meas tran tpad trig vdf val=0 rise=1 targ v(dqs_d_e) val=$&vh rise=1
  meas tran tln trig v(dqs) val=$&vh rise=1 targ v(dqs_d) val=$&vh rise=1
  meas tran tx when v(dqs_d_e)=$&vh rise=1
  let const.dly[k] = tpad*1e12
  let const.lin[k] = tln*1e12
  let const.tcross = tx
  if kk < 2
    meas tran tpb trig vdf val=0 fall=1 targ v(dqs_db_o) val=$&vh rise=1
    meas tran tpad2 trig vdf val=0 rise=2 targ v(dqs_d_e) val=$&vh rise=2
    meas tran tpb2 trig vdf val=0 fall=2 targ v(dqs_db_o) val=$&vh rise=2
    if kk eq 0
      meas tran trx trig vdf val=0 rise=1 targ v(dqs) val=$&vh rise=1
      meas tran trx2 trig vdf val=0 rise=2 targ v(dqs) val=$&vh rise=2
      let const.rx1 = trx*1e12
      let const.rxs = trx2*1e12
      let const.dcdf0 = (tpb - tpad)*1e12
      let const.dcd0 = (tpb2 - tpad2)*1e12
      let const.st0 = tpad2*1e12
    else
      let const.dcdf127 = (tpb - tpad)*1e12
      let const.dcd127 = (tpb2 - tpad2)*1e12
      let const.st127 = tpad2*1e12
      let const.avgstep = (const.dly[127] - const.dly[0])*1e-12/127
      let const.tcross = tx - tpad + const.dly[0]*1e-12
    end
  end
  let dk = tpad*1e12
  let lk = tln*1e12
  echo "code $&k delay_ps $&dk line_ps $&lk"
  destroy all
  let kk = kk + 1
end
setplot const
* figures over the sweep
let steps = dly[1,127] - dly[0,126]
let lsteps = lin[1,127] - lin[0,126]
let rng = dly[127] - dly[0]
let smax = vecmax(steps)
let smin = vecmin(steps)
let lrng = lin[127] - lin[0]
let lsmax = vecmax(lsteps)
let lsmin = vecmin(lsteps)
let nbad = 0
let lbad = 0
let j = 0
while j < 127
  if steps[j] le 0
    let nbad = nbad + 1
  end
  if lsteps[j] le 0
    let lbad = lbad + 1
  end
  let j = j + 1
end
let ins = dly[0]
let lins = lin[0]
echo "range_ps = $&rng"
echo "step_ps = $&smax"
echo "nonmonotonic_steps = $&nbad"
echo "step_min_ps = $&smin"
echo "insertion_ps = $&ins"
echo "rx_first_ps = $&rx1"
echo "line_insertion_ps = $&lins"
echo "line_range_ps = $&lrng"
echo "line_step_ps = $&lsmax"
echo "line_step_min_ps = $&lsmin"
echo "line_nonmonotonic_steps = $&lbad"
let srng = st127 - st0
let fx0 = dly[0] - st0
let fx127 = dly[127] - st127
echo "steady_insertion_ps = $&st0"
echo "steady_range_ps = $&srng"
echo "first_extra_code0_ps = $&fx0"
echo "first_extra_code127_ps = $&fx127"
echo "rx_steady_ps = $&rxs"
echo "dcd_code0_ps = $&dcd0"
echo "dcd_code127_ps = $&dcd127"
echo "dcd_first_code0_ps = $&dcdf0"
echo "dcd_first_code127_ps = $&dcdf127"
rusage totalcputime
.endc
.end
