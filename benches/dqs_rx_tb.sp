* dqs_rx_tb: DQS receiver, POD strobe at 800 MHz, loaded by dqs_dly's input stage
* Figures and the budgets they check (doc/budgets.md, dqs_rx row):
*   rx_delay_ps        input crossing (dqs_t = dqs_c) to dqs at VDD/2, worse of
*                      rising and falling, full POD swing            <= 250
*   rx_dcd_ps          half the high-low difference of dqs, full swing   <= 5
*   rx_dcd_150_ps      the same at 150 mV differential, 1.35 V common mode  <= 5
*   rx_dcd_150_cm1v1_ps, rx_dcd_150_cm1v6_ps  the same at 1.1 V and 1.6 V   <= 5
*   rx_first_edge_ps   the first rising edge's delay after the static
*                      preamble less a steady (third) one's, full swing
*                      (information)
*   rx_skew_ps         dqs rise -> dqsb rise minus half a period, i.e. the
*                      duty the two slicers see (information; R8 DQS duty)
*   rx_min_diff_mv     smallest differential (|dqs_t - dqs_c| at the settled
*                      levels, common mode 1.35 V) that still toggles cleanly
*                      at 800 MHz: every edge, duty 45-55%, rail to rail <= 150
*   rx_pass_150mv      1 when 150 mV toggles cleanly at 1.35 V common mode
*   rx_pass_150mv_cm1v1, rx_pass_150mv_cm1v6  the same at 1.1 V and 1.6 V
*   rx_current_ua      mean supply current, full swing at 800 MHz      <= 1000
*   rx_off_current_ua  supply current with en low (information)
*   rx_idle_edges      edges on dqs and dqsb with en low and both legs at VDDQ  0
*   rx_idle_dqs_max_mv, rx_idle_dqsb_min_mv   worst excursion then (no glitch)
*   rx_gated_edges     edges with en low while the strobe runs            0
.include header.spice
.include cells.spice

* ---- parameters
.param tper=1.25n   $ 800 MHz strobe
.param tedge=90p    $ POD edges at the pads, 80-100 ps
.param tstart=0.3n

* ---- forces
vsup vddl 0 {vdd}       $ supply of the stage under test alone (current figure)
vsup2 vdd 0 {vdd}       $ supply of the load
vgnd vss 0 0
* strobe: a unit square (+-0.5, real edges) scaled to the legs around a
* common mode; both legs are 40 ohm sources into 200 fF pads (DRAM driver,
* channel end). vcm, vamp (V, |dqs_t - dqs_c|) and ken (0/1) are set by alter.
vsq sq 0 pulse(-0.5 0.5 {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
vcm cm 0 dc 1.35
vamp amp 0 dc 0.9
vken ken 0 dc 1
bst st 0 v=v(cm)+v(amp)*v(sq)
bsc sc 0 v=v(cm)-v(amp)*v(sq)
rst st dqs_t 40
rsc sc dqs_c 40
cpt dqs_t 0 200f
cpc dqs_c 0 200f
ben en 0 v=v(vddl)*v(ken)  $ en from the logic, CMOS level
* ---- device under test
Xrx dqs_t dqs_c en dqs dqsb vddl vss dqs_rx

* ---- loads: the slice's wire on dqs and dqsb (10 fF each, the drawn
* slice's estimate), then the next stage's input. dqs_dly's input on each of dqs and dqsb
* is one chain inverter (nfet 0.84 / pfet 1.68 um) whose output carries the
* next inverter and a small dummy (~6 fF); that inverter is put here alone,
* since the whole line would cost 17x the receiver's simulation time. The
* receiver driving the real line is simulated in benches/dqs_dly_tb.sp
* (rx_delay_loaded_ps there).
XLn1 lm dqs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLp1 lm dqs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLn2 lmb dqsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLp2 lmb dqsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
clm lm 0 6f
clmb lmb 0 6f
cwire dqs 0 10f
cwireb dqsb 0 10f

* ---- measures (in .control)
.control
set num_threads=1
setplot const
let tp = 1.25e-9
* ======== 1. full POD swing: 0.9 to 1.8 V each leg (cm 1.35, |t-c| 0.9 V)
tran 4p 6.5n
let vh = 0.5*v(vddl)[0]
let vdf = v(dqs_t) - v(dqs_c)
meas tran tdr trig vdf val=0 rise=3 targ v(dqs) val=$&vh rise=3
meas tran tdf trig vdf val=0 fall=3 targ v(dqs) val=$&vh fall=3
meas tran th trig v(dqs) val=$&vh rise=3 targ v(dqs) val=$&vh fall=3
meas tran tl trig v(dqs) val=$&vh fall=3 targ v(dqs) val=$&vh rise=4
meas tran tdr1 trig vdf val=0 rise=1 targ v(dqs) val=$&vh rise=1
meas tran tsk trig v(dqs) val=$&vh rise=3 targ v(dqsb) val=$&vh rise=3
meas tran iav avg i(vsup) from=2.8e-9 to=6.55e-9
let dmax = 1e12*tdr
if tdf gt tdr
  let dmax = 1e12*tdf
end
let dcd = 0.5*(th-tl)*1e12
let skew = (tsk - 0.5*tp)*1e12
let iua = -1e6*iav
let tdr_ps = tdr*1e12
let tdf_ps = tdf*1e12
let fe = (tdr1 - tdr)*1e12
echo "rx_delay_rise_ps = $&tdr_ps"
echo "rx_delay_fall_ps = $&tdf_ps"
echo "rx_delay_ps = $&dmax"
echo "rx_dcd_ps = $&dcd"
echo "rx_first_edge_ps = $&fe"
echo "rx_skew_ps = $&skew"
echo "rx_current_ua = $&iua"
destroy all
* ======== 2. smallest clean differential at 1.35 V common mode (800 MHz)
* clean: 4 rising edges of dqs in 4 periods, time-average duty 45-55%,
* and dqs reaches both rails; amplitudes tried from large to small
compose amps values 0.2 0.15 0.1 0.07 0.05 0.035 0.025 0.018 0.012
let na = length(amps)
let minpass = 1000
let pass150 = 0
let ia = 0
while ia < na
  let a = amps[ia]
  alter vamp dc = $&a
  tran 5p 7.5n
  let vh = 0.5*v(vddl)[0]
  meas tran dav avg v(dqs) from=2.3e-9 to=7.3e-9
  meas tran dmn min v(dqs) from=2.3e-9 to=7.3e-9
  meas tran dmx max v(dqs) from=2.3e-9 to=7.3e-9
  let w = time ge 2.3e-9 and time le 7.3e-9
  let hi = (v(dqs) gt vh)
  let nr = 0
  let ii = 1
  let nt = length(time)
  while ii < nt
    if (hi[ii] gt hi[ii-1]) and w[ii-1]
      let nr = nr + 1
    end
    let ii = ii + 1
  end
  let duty = dav/v(vddl)[0]
  let ok = (nr eq 4) and (duty gt 0.45) and (duty lt 0.55) and (dmn lt 0.1*v(vddl)[0]) and (dmx gt 0.9*v(vddl)[0])
  let amv = a*1000
  echo "rx_try_$&amv mV: rising edges $&nr duty $&duty ok $&ok"
  if ok
    let minpass = amv
    if a ge 0.15
      let pass150 = 1
    end
  else
    let ia = na
  end
  if a eq 0.15
    if ok
      meas tran th trig v(dqs) val=$&vh rise=3 targ v(dqs) val=$&vh fall=3
      meas tran tl trig v(dqs) val=$&vh fall=3 targ v(dqs) val=$&vh rise=4
      let dcd150 = 0.5*(th-tl)*1e12
      echo "rx_dcd_150_ps = $&dcd150"
    end
  end
  destroy all
  let ia = ia + 1
end
echo "rx_min_diff_mv = $&minpass"
echo "rx_pass_150mv = $&pass150"
* ======== 3. 150 mV at the common-mode ends (1.1 V, 1.6 V)
alter vamp dc = 0.15
foreach cmv 1.1 1.6
  alter vcm dc = $cmv
  tran 5p 7.5n
  let vh = 0.5*v(vddl)[0]
  meas tran dav avg v(dqs) from=2.3e-9 to=7.3e-9
  meas tran dmn min v(dqs) from=2.3e-9 to=7.3e-9
  meas tran dmx max v(dqs) from=2.3e-9 to=7.3e-9
  let duty = dav/v(vddl)[0]
  let ok = (duty gt 0.45) and (duty lt 0.55) and (dmn lt 0.1*v(vddl)[0]) and (dmx gt 0.9*v(vddl)[0])
  echo "rx_cm_$cmv duty $&duty"
  meas tran th trig v(dqs) val=$&vh rise=3 targ v(dqs) val=$&vh fall=3
  meas tran tl trig v(dqs) val=$&vh fall=3 targ v(dqs) val=$&vh rise=4
  let dcdc = 0.5*(th-tl)*1e12
  if $cmv eq 1.1
    echo "rx_pass_150mv_cm1v1 = $&ok"
    echo "rx_dcd_150_cm1v1_ps = $&dcdc"
  else
    echo "rx_pass_150mv_cm1v6 = $&ok"
    echo "rx_dcd_150_cm1v6_ps = $&dcdc"
  end
  destroy all
end
* ======== 4. en low, nobody drives DQS: both legs at VDDQ (0 V differential)
alter vken dc = 0
alter vamp dc = 0
alter vcm dc = 1.8
tran 10p 10n
let vh = 0.5*v(vddl)[0]
meas tran qmx max v(dqs) from=0 to=10e-9
meas tran qbmn min v(dqsb) from=0 to=10e-9
meas tran ioff avg i(vsup) from=1e-9 to=10e-9
let e1 = (v(dqs) gt vh)
let e2 = (v(dqsb) lt vh)
let ne = 0
let ii = 1
let nt = length(time)
while ii < nt
  if e1[ii] ne e1[ii-1]
    let ne = ne + 1
  end
  if e2[ii] ne e2[ii-1]
    let ne = ne + 1
  end
  let ii = ii + 1
end
let qmv = qmx*1000
let qbmv = qbmn*1000
let ioffua = -1e6*ioff
echo "rx_idle_edges = $&ne"
echo "rx_idle_dqs_max_mv = $&qmv"
echo "rx_idle_dqsb_min_mv = $&qbmv"
echo "rx_off_current_ua = $&ioffua"
destroy all
* ======== 5. en low while the strobe runs (full swing): still no edge
alter vamp dc = 0.9
alter vcm dc = 1.35
tran 10p 6.5n
let vh = 0.5*v(vddl)[0]
let e1 = (v(dqs) gt vh)
let e2 = (v(dqsb) lt vh)
let ne = 0
let ii = 1
let nt = length(time)
while ii < nt
  if e1[ii] ne e1[ii-1]
    let ne = ne + 1
  end
  if e2[ii] ne e2[ii-1]
    let ne = ne + 1
  end
  let ii = ii + 1
end
echo "rx_gated_edges = $&ne"
.endc
.end
