* dqs_rx_chan: the receiver alone, fed by the DRAM strobe through the long channel
* Figures and the limits they check (signoff/dqs_rx.toml, bench rx):
*   duty_ps          largest |duty| of dqs at 150 mV over the three common
*                    modes, half the high-low difference      <= 5 (rx_duty)
*   duty_cm1v1_ps, duty_cm1v35_ps, duty_cm1v6_ps  each, signed (information)
*   delay_ps         pin crossing (dqs_t = dqs_c) to dqs at VDD/2, worse
*                    edge and common mode (information; budget 250)
*   gain             pin differential over the source's, 800 MHz (information)
*   cpu_s            CPU seconds of this run (meas/ngspice_cpu.py)
* The strobe is the DRAM's POD driver form (channel/dram.sp): a Thevenin
* source behind dram_ohm into the 200 fF DRAM pad, then each leg through
* ch_long_single (the long ladder; the DQS legs have no aggressors), into the
* controller's 200 fF pad and 40 ohm termination to the common mode. One
* calibration run scales the source so that the pin differential swings
* +-150 mV in the running strobe.
.include $ROOT/channel/channels.sp

* ---- options
.options method=gear

* ---- parameters
.param tper=1.25n   $ 800 MHz strobe
.param tedge=80p    $ the DRAM model's data edges

* ---- forces
vsup vdd 0 {vdd}
vgnd vss 0 0
* a square of zero mean from the start: both legs sit at the common mode
* until 0.3 ns, so the channel's slow loss tail holds no offset
vsq sq0 0 pulse(-0.5 0.5 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
von on 0 pulse(0 1 {0.3n+tper/2} 1p 1p 1 2)
bsq sq 0 v=v(sq0)*v(on)+0.5*(1-v(on))*(v(sq0)+0.5)
vcm cm 0 dc 1.35
vamp amp 0 dc 0.5
bst st 0 v=v(cm)+v(amp)*v(sq)
bsc sc 0 v=v(cm)-v(amp)*v(sq)
rdt st dt {dram_ohm}
rdc sc dc {dram_ohm}
cdt dt 0 200f
cdc dc 0 200f
xcht dqs_t dt 0 ch_long_single
xchc dqs_c dc 0 ch_long_single
cpt dqs_t 0 200f
cpc dqs_c 0 200f
rot dqs_t cm 40
roc dqs_c cm 40
ven en 0 {vdd}

* ---- device under test
xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx

* ---- loads: the slice's 10 fF wire and dqs_dly's input inverter with its ~6 fF
cwire dqs 0 10f
cwireb dqsb 0 10f
XLn1 lm dqs vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLp1 lm dqs vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLn2 lmb dqsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLp2 lmb dqsb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
clm lm 0 6f
clmb lmb 0 6f

* ---- measures (in .control): edges after 12 ns, past the channel's 7.3 ns
.control
set num_threads=1
* calibrate the pin swing at 1.35 V common mode
tran 5p 16n
let vdf = v(dqs_t) - v(dqs_c)
meas tran dfmx max vdf from=12n to=16n
meas tran dfmn min vdf from=12n to=16n
let g = (dfmx - dfmn)/2/0.5
let a150 = 0.15/g
echo "gain = $&g"
set a150 = "$&a150"
destroy all
* run 150 mV at each common mode
foreach cmv 1.1 1.35 1.6
  alter vcm dc = $cmv
  alter vamp dc = $a150
  tran 5p 16n
  let vh = 0.5*v(vdd)[0]
  let vdf = v(dqs_t) - v(dqs_c)
  meas tran tr1 when v(dqs)=$&vh td=12n rise=1
  meas tran tf1 when v(dqs)=$&vh td=$&tr1 fall=1
  meas tran tr2 when v(dqs)=$&vh td=$&tf1 rise=1
  let th = tf1 - tr1
  let tl = tr2 - tf1
  meas tran t1r when vdf=0 td=12n rise=1
  meas tran t1f when vdf=0 td=12n fall=1
  meas tran t2r when v(dqs)=$&vh td=$&t1r rise=1
  meas tran t2f when v(dqs)=$&vh td=$&t1f fall=1
  let duty = 0.5*(th-tl)*1e12
  let dl = (t2r - t1r)*1e12
  if t2f - t1f gt t2r - t1r
    let dl = (t2f - t1f)*1e12
  end
  set duty_$cmv = "$&duty"
  set dl_$cmv = "$&dl"
  destroy all
end
* print each, then the worst
echo "duty_cm1v1_ps = $duty_1.1"
echo "duty_cm1v35_ps = $duty_1.35"
echo "duty_cm1v6_ps = $duty_1.6"
let d = vector(3)
let d[0] = abs($duty_1.1)
let d[1] = abs($duty_1.35)
let d[2] = abs($duty_1.6)
let dw = vecmax(d)
echo "duty_ps = $&dw"
let l = vector(3)
let l[0] = $dl_1.1
let l[1] = $dl_1.35
let l[2] = $dl_1.6
let lw = vecmax(l)
echo "delay_ps = $&lw"
shell python3 $ROOT/meas/ngspice_cpu.py
.endc
.end
