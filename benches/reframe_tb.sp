* reframe bench: DQS at POD levels -> dqs_rx -> dqs_dly -> rx_deser (+ the two DQ slicers)
* Review R6 and the second-review case on re-framing. Sections: include, options, parameters,
* forces, devices, loads, measures, control. The control section writes the waveforms to
* reframe.txt in the run folder; benches/reframe_check.py reads them and prints the figures:
*   ungated_slips  (a) code steps made with the strobe running and en high (burst A): steps
*                  after which the frame moved against the DRAM's strobe edges (expected > 0:
*                  it shows the hazard R6 names); ungated_runts: dqs_d/dqs_db pulses < 300 ps
*   gated_slips    (b) bursts B1, B2, C1..C3, each re-framed by the protocol (en low, code
*                  changed, driven preamble, en high, rst_b high inside the preamble) whose frame
*                  is not tied to the burst's first strobe edge; must be 0
*   burst_alignment_changes (c) bursts C1..C3 (same code, the logic's en and rst_b at three
*                  other places against the strobe): bursts whose first word differs from C1's;
*                  must be 0
*   reframe_word_errors  q0..q7 at each rclk rising edge against the slicers' own decisions
*                  in the order the block promises; must be 0 in every gated burst
* Schedule (times at the sources; T = 1250 ps, 80 ps POD edges, preamble 2 T):
*   A: code 127, preamble from 1000 ps, en rises 1500, rst_b rises 2500, first dqs_t rising 3500, 16 cycles; code steps with en high (ungated): -> 0 at 10100 ps, -> 24 at 16700 ps
*   B1: code 127, preamble from 26500 ps, en rises 27000, rst_b rises 28000, first dqs_t rising 29000, 4 cycles
*   B2: code 24, preamble from 37000 ps, en rises 37500, rst_b rises 39100, first dqs_t rising 39500, 4 cycles
*   C1: code 0, preamble from 47500 ps, en rises 48000, rst_b rises 49000, first dqs_t rising 50000, 7 cycles
*   C2: code 0, preamble from 62050 ps, en rises 62350, rst_b rises 64250, first dqs_t rising 64550, 7 cycles
*   C3: code 0, preamble from 77000 ps, en rises 78200, rst_b rises 78900, first dqs_t rising 79500, 7 cycles
* stop at 89750 ps
* burst data (DQ, edge-aligned with DQS, the same in every burst): 1111000011110000
* DQ bits are launched 34 ps after their DQS edges (code 0 then samples mid-bit at tt).
* Each burst ends with en low 625 ps after its last falling DQS edge (inside the 1-cycle
* postamble), rst_b low 1.5 ns later, and the next code 3 ns after en low (line drained).
* Between bursts both DQS legs are undriven (at VDDQ through the 40 ohm: 0 V differential),
* DQ rests at VDDQ. The code bits, en and rst_b come from the logic through inverters (60 ps edges).
* PWL points: each change is an 80 ps (DQS, DQ) or 60 ps (logic) ramp centred on the stated time.
* ---- include
.include header.spice
.include cells.spice
* ---- options
* the slicers' NAND latches hold a state at the operating point (clock low): give it one
.nodeset v(qe)=0 v(qeb)={vdd} v(qo)=0 v(qob)={vdd}
* ---- parameters
* ---- forces
vsup vdd 0 {vdd}
vgnd vss 0 0
vlog vl 0 {vdd} $ the logic's supply (bench drivers)
* DRAM strobe and data: POD levels (VDDQ high, VDDQ/2 low: 40 ohm against our 40 ohm ODT),
* 40 ohm source impedance into each pad's 200 fF (a capacitor: the pad_esd block stopped this
* transient at t = 0 with 'timestep too small', doc/notes/rx_deser.md)
vdt st 0 pwl(0p {vdd} 960p {vdd} 1040p {vdd/2} 3460p {vdd/2} 3540p {vdd} 4085p {vdd} 4165p {vdd/2} 
+ 4710p {vdd/2} 4790p {vdd} 5335p {vdd} 5415p {vdd/2} 5960p {vdd/2} 6040p {vdd} 6585p {vdd} 6665p {vdd/2} 
+ 7210p {vdd/2} 7290p {vdd} 7835p {vdd} 7915p {vdd/2} 8460p {vdd/2} 8540p {vdd} 9085p {vdd} 9165p {vdd/2} 
+ 9710p {vdd/2} 9790p {vdd} 10335p {vdd} 10415p {vdd/2} 10960p {vdd/2} 11040p {vdd} 11585p {vdd} 
+ 11665p {vdd/2} 12210p {vdd/2} 12290p {vdd} 12835p {vdd} 12915p {vdd/2} 13460p {vdd/2} 13540p {vdd} 
+ 14085p {vdd} 14165p {vdd/2} 14710p {vdd/2} 14790p {vdd} 15335p {vdd} 15415p {vdd/2} 15960p {vdd/2} 
+ 16040p {vdd} 16585p {vdd} 16665p {vdd/2} 17210p {vdd/2} 17290p {vdd} 17835p {vdd} 17915p {vdd/2} 
+ 18460p {vdd/2} 18540p {vdd} 19085p {vdd} 19165p {vdd/2} 19710p {vdd/2} 19790p {vdd} 20335p {vdd} 
+ 20415p {vdd/2} 20960p {vdd/2} 21040p {vdd} 21585p {vdd} 21665p {vdd/2} 22210p {vdd/2} 22290p {vdd} 
+ 22835p {vdd} 22915p {vdd/2} 24710p {vdd/2} 24790p {vdd} 26460p {vdd} 26540p {vdd/2} 28960p {vdd/2} 
+ 29040p {vdd} 29585p {vdd} 29665p {vdd/2} 30210p {vdd/2} 30290p {vdd} 30835p {vdd} 30915p {vdd/2} 
+ 31460p {vdd/2} 31540p {vdd} 32085p {vdd} 32165p {vdd/2} 32710p {vdd/2} 32790p {vdd} 33335p {vdd} 
+ 33415p {vdd/2} 35210p {vdd/2} 35290p {vdd} 36960p {vdd} 37040p {vdd/2} 39460p {vdd/2} 39540p {vdd} 
+ 40085p {vdd} 40165p {vdd/2} 40710p {vdd/2} 40790p {vdd} 41335p {vdd} 41415p {vdd/2} 41960p {vdd/2} 
+ 42040p {vdd} 42585p {vdd} 42665p {vdd/2} 43210p {vdd/2} 43290p {vdd} 43835p {vdd} 43915p {vdd/2} 
+ 45710p {vdd/2} 45790p {vdd} 47460p {vdd} 47540p {vdd/2} 49960p {vdd/2} 50040p {vdd} 50585p {vdd} 
+ 50665p {vdd/2} 51210p {vdd/2} 51290p {vdd} 51835p {vdd} 51915p {vdd/2} 52460p {vdd/2} 52540p {vdd} 
+ 53085p {vdd} 53165p {vdd/2} 53710p {vdd/2} 53790p {vdd} 54335p {vdd} 54415p {vdd/2} 54960p {vdd/2} 
+ 55040p {vdd} 55585p {vdd} 55665p {vdd/2} 56210p {vdd/2} 56290p {vdd} 56835p {vdd} 56915p {vdd/2} 
+ 57460p {vdd/2} 57540p {vdd} 58085p {vdd} 58165p {vdd/2} 59960p {vdd/2} 60040p {vdd} 62010p {vdd} 
+ 62090p {vdd/2} 64510p {vdd/2} 64590p {vdd} 65135p {vdd} 65215p {vdd/2} 65760p {vdd/2} 65840p {vdd} 
+ 66385p {vdd} 66465p {vdd/2} 67010p {vdd/2} 67090p {vdd} 67635p {vdd} 67715p {vdd/2} 68260p {vdd/2} 
+ 68340p {vdd} 68885p {vdd} 68965p {vdd/2} 69510p {vdd/2} 69590p {vdd} 70135p {vdd} 70215p {vdd/2} 
+ 70760p {vdd/2} 70840p {vdd} 71385p {vdd} 71465p {vdd/2} 72010p {vdd/2} 72090p {vdd} 72635p {vdd} 
+ 72715p {vdd/2} 74510p {vdd/2} 74590p {vdd} 76960p {vdd} 77040p {vdd/2} 79460p {vdd/2} 79540p {vdd} 
+ 80085p {vdd} 80165p {vdd/2} 80710p {vdd/2} 80790p {vdd} 81335p {vdd} 81415p {vdd/2} 81960p {vdd/2} 
+ 82040p {vdd} 82585p {vdd} 82665p {vdd/2} 83210p {vdd/2} 83290p {vdd} 83835p {vdd} 83915p {vdd/2} 
+ 84460p {vdd/2} 84540p {vdd} 85085p {vdd} 85165p {vdd/2} 85710p {vdd/2} 85790p {vdd} 86335p {vdd} 
+ 86415p {vdd/2} 86960p {vdd/2} 87040p {vdd} 87585p {vdd} 87665p {vdd/2} 89460p {vdd/2} 89540p {vdd})
vdc sc 0 pwl(0p {vdd} 3460p {vdd} 3540p {vdd/2} 4085p {vdd/2} 4165p {vdd} 4710p {vdd} 4790p {vdd/2} 
+ 5335p {vdd/2} 5415p {vdd} 5960p {vdd} 6040p {vdd/2} 6585p {vdd/2} 6665p {vdd} 7210p {vdd} 7290p {vdd/2} 
+ 7835p {vdd/2} 7915p {vdd} 8460p {vdd} 8540p {vdd/2} 9085p {vdd/2} 9165p {vdd} 9710p {vdd} 9790p {vdd/2} 
+ 10335p {vdd/2} 10415p {vdd} 10960p {vdd} 11040p {vdd/2} 11585p {vdd/2} 11665p {vdd} 12210p {vdd} 
+ 12290p {vdd/2} 12835p {vdd/2} 12915p {vdd} 13460p {vdd} 13540p {vdd/2} 14085p {vdd/2} 14165p {vdd} 
+ 14710p {vdd} 14790p {vdd/2} 15335p {vdd/2} 15415p {vdd} 15960p {vdd} 16040p {vdd/2} 16585p {vdd/2} 
+ 16665p {vdd} 17210p {vdd} 17290p {vdd/2} 17835p {vdd/2} 17915p {vdd} 18460p {vdd} 18540p {vdd/2} 
+ 19085p {vdd/2} 19165p {vdd} 19710p {vdd} 19790p {vdd/2} 20335p {vdd/2} 20415p {vdd} 20960p {vdd} 
+ 21040p {vdd/2} 21585p {vdd/2} 21665p {vdd} 22210p {vdd} 22290p {vdd/2} 22835p {vdd/2} 22915p {vdd} 
+ 28960p {vdd} 29040p {vdd/2} 29585p {vdd/2} 29665p {vdd} 30210p {vdd} 30290p {vdd/2} 30835p {vdd/2} 
+ 30915p {vdd} 31460p {vdd} 31540p {vdd/2} 32085p {vdd/2} 32165p {vdd} 32710p {vdd} 32790p {vdd/2} 
+ 33335p {vdd/2} 33415p {vdd} 39460p {vdd} 39540p {vdd/2} 40085p {vdd/2} 40165p {vdd} 40710p {vdd} 
+ 40790p {vdd/2} 41335p {vdd/2} 41415p {vdd} 41960p {vdd} 42040p {vdd/2} 42585p {vdd/2} 42665p {vdd} 
+ 43210p {vdd} 43290p {vdd/2} 43835p {vdd/2} 43915p {vdd} 49960p {vdd} 50040p {vdd/2} 50585p {vdd/2} 
+ 50665p {vdd} 51210p {vdd} 51290p {vdd/2} 51835p {vdd/2} 51915p {vdd} 52460p {vdd} 52540p {vdd/2} 
+ 53085p {vdd/2} 53165p {vdd} 53710p {vdd} 53790p {vdd/2} 54335p {vdd/2} 54415p {vdd} 54960p {vdd} 
+ 55040p {vdd/2} 55585p {vdd/2} 55665p {vdd} 56210p {vdd} 56290p {vdd/2} 56835p {vdd/2} 56915p {vdd} 
+ 57460p {vdd} 57540p {vdd/2} 58085p {vdd/2} 58165p {vdd} 64510p {vdd} 64590p {vdd/2} 65135p {vdd/2} 
+ 65215p {vdd} 65760p {vdd} 65840p {vdd/2} 66385p {vdd/2} 66465p {vdd} 67010p {vdd} 67090p {vdd/2} 
+ 67635p {vdd/2} 67715p {vdd} 68260p {vdd} 68340p {vdd/2} 68885p {vdd/2} 68965p {vdd} 69510p {vdd} 
+ 69590p {vdd/2} 70135p {vdd/2} 70215p {vdd} 70760p {vdd} 70840p {vdd/2} 71385p {vdd/2} 71465p {vdd} 
+ 72010p {vdd} 72090p {vdd/2} 72635p {vdd/2} 72715p {vdd} 79460p {vdd} 79540p {vdd/2} 80085p {vdd/2} 
+ 80165p {vdd} 80710p {vdd} 80790p {vdd/2} 81335p {vdd/2} 81415p {vdd} 81960p {vdd} 82040p {vdd/2} 
+ 82585p {vdd/2} 82665p {vdd} 83210p {vdd} 83290p {vdd/2} 83835p {vdd/2} 83915p {vdd} 84460p {vdd} 
+ 84540p {vdd/2} 85085p {vdd/2} 85165p {vdd} 85710p {vdd} 85790p {vdd/2} 86335p {vdd/2} 86415p {vdd} 
+ 86960p {vdd} 87040p {vdd/2} 87585p {vdd/2} 87665p {vdd})
vdq sq 0 pwl(0p {vdd} 5994p {vdd} 6074p {vdd/2} 8494p {vdd/2} 8574p {vdd} 10994p {vdd} 11074p {vdd/2} 
+ 13494p {vdd/2} 13574p {vdd} 15994p {vdd} 16074p {vdd/2} 18494p {vdd/2} 18574p {vdd} 20994p {vdd} 
+ 21074p {vdd/2} 23494p {vdd/2} 23574p {vdd} 31494p {vdd} 31574p {vdd/2} 33994p {vdd/2} 34074p {vdd} 
+ 41994p {vdd} 42074p {vdd/2} 44494p {vdd/2} 44574p {vdd} 52494p {vdd} 52574p {vdd/2} 54994p {vdd/2} 
+ 55074p {vdd} 57494p {vdd} 57574p {vdd/2} 58744p {vdd/2} 58824p {vdd} 67044p {vdd} 67124p {vdd/2} 
+ 69544p {vdd/2} 69624p {vdd} 72044p {vdd} 72124p {vdd/2} 73294p {vdd/2} 73374p {vdd} 81994p {vdd} 
+ 82074p {vdd/2} 84494p {vdd/2} 84574p {vdd} 86994p {vdd} 87074p {vdd/2} 88244p {vdd/2} 88324p {vdd})
rst st dqs_t 40
rsc sc dqs_c 40
rsq sq dq 40
cpt dqs_t 0 200f
cpc dqs_c 0 200f
cpq dq 0 200f
* logic signals (sources inverted by their drivers)
ven en_s 0 pwl(0p {vdd} 1470p {vdd} 1530p 0 23470p 0 23530p {vdd} 26970p {vdd} 27030p 0 33970p 0 
+ 34030p {vdd} 37470p {vdd} 37530p 0 44470p 0 44530p {vdd} 47970p {vdd} 48030p 0 58720p 0 58780p {vdd} 
+ 62320p {vdd} 62380p 0 73270p 0 73330p {vdd} 78170p {vdd} 78230p 0 88220p 0 88280p {vdd})
vrs rst_s 0 pwl(0p {vdd} 2470p {vdd} 2530p 0 24970p 0 25030p {vdd} 27970p {vdd} 28030p 0 35470p 0 
+ 35530p {vdd} 39070p {vdd} 39130p 0 45970p 0 46030p {vdd} 48970p {vdd} 49030p 0 60220p 0 60280p {vdd} 
+ 64220p {vdd} 64280p 0 74770p 0 74830p {vdd} 78870p {vdd} 78930p 0 89720p 0 89780p {vdd})
vk0 k0_s 0 pwl(0p 0 10070p 0 10130p {vdd} 26470p {vdd} 26530p 0 36970p 0 37030p {vdd})
vk1 k1_s 0 pwl(0p 0 10070p 0 10130p {vdd} 26470p {vdd} 26530p 0 36970p 0 37030p {vdd})
vk2 k2_s 0 pwl(0p 0 10070p 0 10130p {vdd} 26470p {vdd} 26530p 0 36970p 0 37030p {vdd})
vk3 k3_s 0 pwl(0p 0 10070p 0 10130p {vdd} 16670p {vdd} 16730p 0 47470p 0 47530p {vdd})
vk4 k4_s 0 pwl(0p 0 10070p 0 10130p {vdd} 16670p {vdd} 16730p 0 47470p 0 47530p {vdd})
vk5 k5_s 0 pwl(0p 0 10070p 0 10130p {vdd} 26470p {vdd} 26530p 0 36970p 0 37030p {vdd})
vk6 k6_s 0 pwl(0p 0 10070p 0 10130p {vdd} 26470p {vdd} 26530p 0 36970p 0 37030p {vdd})
.subckt rftb_inv a y vd vs
XN y a vs vs sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP y a vd vd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends rftb_inv
XIEN en_s en vl 0 rftb_inv
XIRS rst_s rst_b vl 0 rftb_inv
XIK0 k0_s code0 vl 0 rftb_inv
XIK1 k1_s code1 vl 0 rftb_inv
XIK2 k2_s code2 vl 0 rftb_inv
XIK3 k3_s code3 vl 0 rftb_inv
XIK4 k4_s code4 vl 0 rftb_inv
XIK5 k5_s code5 vl 0 rftb_inv
XIK6 k6_s code6 vl 0 rftb_inv
Cwen en 0 20f $ wire from the logic
Cwrs rst_b 0 20f $ wire from the logic
* Vref for both slicers: 0.75 VDDQ (middle of the 0.9 .. 1.8 V POD swing) from four equal
* res_high_po segments (one above, three below), decoupled
XRV1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=5
XRV2 vref vr1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRV3 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRV4 vr2 vss vss sky130_fd_pr__res_high_po w=0.35 l=5
Cvref vref 0 2p
* ---- devices (wired as in blocks/condax_slice.sp, with its wire estimates)
XDRX dqs_t dqs_c en dqs_r dqsb_r vdd vss dqs_rx
Cw_dqsr dqs_r vss 10f
Cw_dqsbr dqsb_r vss 10f
XDLY dqs_r dqsb_r code0 code1 code2 code3 code4 code5 code6 dqs_do dqs_dbo vdd vss dqs_dly
Rw_de dqs_do dqs_d 10
Cw_de dqs_d vss 20f
Rw_do dqs_dbo dqs_db 10
Cw_do dqs_db vss 20f
Rw_dqin dq dq_in 5
Cw_dqin dq_in vss 10f
XSLE dq_in vref dqs_d qe qeb vdd vss slicer
XSLO dq_in vref dqs_db qo qob vdd vss slicer
Cw_qe qe vss 10f
Cw_qo qo vss 10f
XDES qe qo dqs_d dqs_db rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss rx_deser
* ---- loads: the logic's read-FIFO flops, ~5 fF each
Cl0 q0 0 5f
Cl1 q1 0 5f
Cl2 q2 0 5f
Cl3 q3 0 5f
Cl4 q4 0 5f
Cl5 q5 0 5f
Cl6 q6 0 5f
Cl7 q7 0 5f
Clr rclk 0 5f
* ---- measures: in benches/reframe_check.py (figures above); the deck prints reframe_rows
* ---- control
.control
set num_threads=1
tran 10p 89.8n 0 20p
set wr_singlescale
set wr_vecnames
let vin = v(dqs_t) - v(dqs_c)
let vsupply = v(vdd)
let vh = 0.5*v(vdd)
let ncode = (v(code0) gt vh) + 2*(v(code1) gt vh) + 4*(v(code2) gt vh) + 8*(v(code3) gt vh) + 16*(v(code4) gt vh) + 32*(v(code5) gt vh) + 64*(v(code6) gt vh)
wrdata reframe.txt vin vsupply v(en) v(rst_b) ncode v(dqs_d) v(dqs_db) v(qe) v(qo) v(rclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(dq_in) v(vref)
let nrows = length(time)
echo "reframe_rows = $&nrows"
.endc
.end
