* dqs_rx_first: the receiver's first edge after a static preamble
* Figures (signoff/dqs_rx.toml, bench first; information, no limit):
*   first_edge_ps    the first rising dqs edge's delay after the static
*                    preamble less a steady (third) one's, full POD swing
*   first_delay_ps   the first edge's delay, input crossing to dqs at VDD/2
*   steady_delay_ps  the third rising edge's delay
*   cpu_s            CPU seconds of this run (meas/ngspice_cpu.py)
* The strobe is benches/dqs_rx_tb.sp's: both legs 40 ohm sources into 200 fF
* pads swinging 0.9 to 1.8 V, held static (dqs_t low) until 0.3 ns; the
* transient starts from that static operating point.

* ---- options
.options method=gear

* ---- parameters
.param tper=1.25n   $ 800 MHz strobe
.param tedge=90p    $ POD edges at the pads, 80-100 ps
.param tstart=0.3n  $ static preamble

* ---- forces
vsup vdd 0 {vdd}
vgnd vss 0 0
vsq sq 0 pulse(-0.5 0.5 {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
bst st 0 v=1.35+0.9*v(sq)
bsc sc 0 v=1.35-0.9*v(sq)
rst st dqs_t 40
rsc sc dqs_c 40
cpt dqs_t 0 200f
cpc dqs_c 0 200f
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

* ---- measures (in .control)
.control
set num_threads=1
tran 2p 4.2n
let vh = 0.5*v(vdd)[0]
let vdf = v(dqs_t) - v(dqs_c)
* time the first and the third rising edge
meas tran t1 trig vdf val=0 rise=1 targ v(dqs) val=$&vh rise=1
meas tran t3 trig vdf val=0 rise=3 targ v(dqs) val=$&vh rise=3
let fe = (t1 - t3)*1e12
let d1 = t1*1e12
let d3 = t3*1e12
echo "first_edge_ps = $&fe"
echo "first_delay_ps = $&d1"
echo "steady_delay_ps = $&d3"
shell python3 $ROOT/meas/ngspice_cpu.py
.endc
.end
