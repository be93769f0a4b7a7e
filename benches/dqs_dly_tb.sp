* dqs_dly_tb: the DQS delay line over all 128 codes, strobe from dqs_rx at 800 MHz
* Figures and the budgets they check (doc/budgets.md, dqs_dly row; limits rows
* dqs_delay_range, dqs_delay_step, dqs_delay_monotonic):
*   dly_range_ps            code 127 minus code 0          >= 650 at ff (design ~800 at ff)
*   dly_step_max_ps         largest step between codes      <= 15 at ss
*   dly_step_min_ps         smallest step                   > 0 (monotonic)
*   dly_nonmonotonic_steps  steps that do not increase      0 at every corner
*   dly_insertion_ps        code 0, dqs 50% to dqs_d 50%    (information; R7)
*   dly_dcd_ps              worst over codes of the duty the line adds, half the
*                           difference of the two half periods dqs_d rise -> dqs_db
*                           rise -> dqs_d rise (what the two slicers see), output
*                           minus input                    <= 5
*   dly_own_dcd_ps          worst over codes of dqs_d's own duty added, half its
*                           high-low difference, output minus input (information;
*                           _min/_max give its signed spread)
*   dly_code_N              delay at code N (the table in doc/notes/dqs.md)
*   rx_delay_loaded_*_ps, rx_dcd_loaded_ps, rx_skew_loaded_ps: dqs_rx driving
*                           the real line (code 0), first edges (dqs_rx budget:
*                           delay <= 250, duty <= 5)
* Static code per run (alter + tran); the code changes with the strobe stopped
* between runs, as the logic changes it only while dqs_rx.en is low.
.include header.spice
.include cells.spice

* ---- parameters
.param tper=1.25n   $ 800 MHz strobe
.param tedge=90p    $ POD edges at the pads, 80-100 ps
.param vhi=vdd      $ POD high: VDDQ
.param vlo={vdd/2}  $ POD low: ~0.9 V (40 ohm against 40 ohm)
.param tstart=0.1n

* ---- forces
vsup vdd 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
* DRAM strobe legs: 40 ohm sources with real edges into 200 fF pads
vdt st 0 pulse({vlo} {vhi} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
vdc sc 0 pulse({vhi} {vlo} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
rst st dqs_t 40
rsc sc dqs_c 40
cpt dqs_t 0 200f
cpc dqs_c 0 200f
* code bits (CMOS levels from the logic): bit k0..k6 set 0/1 per run by alter,
* scaled to the run's supply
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

* ---- device under test (and the stage before it)
Xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx
Xdly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss dqs_dly

* ---- loads: per output, slicer clk gate plus rx_deser input (~15 fF, brief's estimate)
cld dqs_d 0 15f
cldb dqs_db 0 15f

* ---- measures (in .control: one run a code, code 0 first)
* per code k: tin  = dqs rise 1 -> dqs_d rise 1 (the delay, dly_code_k)
*             tinb = dqsb rise 1 -> dqs_db rise 1 (the odd path)
*             tfl  = dqs fall 1 -> dqs_d fall 1
* The slicers' spacing dqs_d rise -> dqs_db rise is the input's spacing plus
* (tinb - tin), so the duty the line adds (half the difference of the two
* half periods) is tinb - tin; dqs_d's own added duty is tfl - tin.
* Time step 20 ps max (adaptive below it): against 5 ps it moved single steps
* by < 0.5 ps at tt (doc/notes/dqs.md).
.control
set num_threads=1
setplot const
let ncode = 128
let dly = vector(128)
let dcdadd = vector(128)
let owndcd = vector(128)
let tscale = 1
let k = 0
while k < ncode
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b5 = floor(k/32) - 2*floor(k/64)
  let b6 = floor(k/64)
  * long enough for dqs_d's first fall: start, half a period, and the
  * expected delay scaled by this corner's code-0 delay (tscale), plus margin
  let tstop = 0.1e-9 + 0.625e-9 + 1.2*tscale*(0.7e-9 + k*8.6e-12) + 0.15e-9
  if k eq 0
    let tstop = 4e-9
  end
  alter vk0 dc = $&b0
  alter vk1 dc = $&b1
  alter vk2 dc = $&b2
  alter vk3 dc = $&b3
  alter vk4 dc = $&b4
  alter vk5 dc = $&b5
  alter vk6 dc = $&b6
  tran 20p $&tstop
  let vh = 0.5*v(vdd)[0]
  meas tran tin trig v(dqs) val=$&vh rise=1 targ v(dqs_d) val=$&vh rise=1
  meas tran tinb trig v(dqsb) val=$&vh rise=1 targ v(dqs_db) val=$&vh rise=1
  meas tran tfl trig v(dqs) val=$&vh fall=1 targ v(dqs_d) val=$&vh fall=1
  let const.dly[k] = tin*1e12
  let const.dcdadd[k] = (tinb-tin)*1e12
  let const.owndcd[k] = (tfl-tin)*1e12
  if k eq 0
    let const.tscale = (tin + 0.2e-9)/0.7e-9
    * the receiver driving the real line: crossing to dqs, both edges; the
    * first rising edge comes after the static preamble, the second is steady
    let vdf = v(dqs_t) - v(dqs_c)
    meas tran rx1 trig vdf val=0 rise=1 targ v(dqs) val=$&vh rise=1
    meas tran rxr trig vdf val=0 rise=2 targ v(dqs) val=$&vh rise=2
    meas tran rxf trig vdf val=0 fall=2 targ v(dqs) val=$&vh fall=2
    meas tran rxs trig v(dqs) val=$&vh rise=2 targ v(dqsb) val=$&vh rise=2
    let rx1_ps = rx1*1e12
    let rxr_ps = rxr*1e12
    let rxf_ps = rxf*1e12
    let rxd_ps = 0.5*(rxf-rxr)*1e12
    let rxs_ps = (rxs-0.625e-9)*1e12
    echo "rx_delay_loaded_first_ps = $&rx1_ps"
    echo "rx_delay_loaded_rise_ps = $&rxr_ps"
    echo "rx_delay_loaded_fall_ps = $&rxf_ps"
    echo "rx_dcd_loaded_ps = $&rxd_ps"
    echo "rx_skew_loaded_ps = $&rxs_ps"
  end
  let dk = tin*1e12
  echo "dly_code_$&k = $&dk"
  destroy all
  let k = k + 1
end
setplot const
* figures over the sweep
let steps = dly[1,127] - dly[0,126]
let rng = dly[127] - dly[0]
let smax = vecmax(steps)
let smin = vecmin(steps)
let nbad = 0
let j = 0
while j < 127
  if steps[j] le 0
    let nbad = nbad + 1
  end
  let j = j + 1
end
let ins = dly[0]
let dcdw = vecmax(abs(dcdadd))
let owndw = vecmax(abs(owndcd))
let owndmin = vecmin(owndcd)
let owndmax = vecmax(owndcd)
echo "dly_range_ps = $&rng"
echo "dly_step_max_ps = $&smax"
echo "dly_step_min_ps = $&smin"
echo "dly_nonmonotonic_steps = $&nbad"
echo "dly_insertion_ps = $&ins"
echo "dly_dcd_ps = $&dcdw"
echo "dly_own_dcd_ps = $&owndw"
echo "dly_own_dcd_min_ps = $&owndmin"
echo "dly_own_dcd_max_ps = $&owndmax"
rusage totalcputime
.endc
.end
