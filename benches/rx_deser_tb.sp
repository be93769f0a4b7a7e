* rx_deser bench: bit pattern through the 1:4 deserialiser, setup/hold sweep, power
* Sections: include, options, parameters, forces, devices under test, loads, measures, control.
* Two copies of the block run side by side on the same strobe sources, each with its own
* drivers and supply:
*  DUT1 (xdut1): PRBS7 bits (32 bits, 4 frames) from slicer-like held sources; after a
*    reset held while the strobe is static, the first dqs_d rising edge (D0) starts frame 0.
*  DUT2 (xdut2): qe2 toggles every strobe cycle with its edge swept across the dqs_db rising
*    edge that samples it (one offset a cycle:
*    x = -240 -180 -140 -110 -90 -70 -50 -30 -10 0 10 20 40 70 ps), and qo2 likewise
*    across dqs_d rising; the first register stage (e3, o3) is read after each edge.
* PWL points: the bit lists below, an edge (60 ps) per change, at Dk + 170 ps (even) and
* Bk + 170 ps (odd) at the source, Dk = 2.0 ns + k x 1.25 ns, Bk = Dk + 625 ps; the
* inverter driver adds ~30 ps, so qe/qo change ~200 ps after their slicer's clock
* (clk-to-q budget 250 ps at ss). Sources are inverted by the drivers.
* even bits (D0..): 1111000000100000
* odd bits  (B0..): 1110001001001101
* ---- include
.include header.spice
.include cells.spice
* ---- options
* (ngspice defaults; the transient keeps its step <= 10 ps for the edge timing)
* ---- parameters
.param tr=60p
* ---- forces
vdd1 vd1 0 {vdd} $ DUT1 supply (power figure)
vdd2 vd2 0 {vdd} $ DUT2 supply
vdrv vdr 0 {vdd} $ bench drivers
* strobe: sources into inverters (the delay line's output stage), first dqs_d rising at ~2 ns
vsd sd_s 0 pulse({vdd} 0 1940p {tr} {tr} 565p 1250p)
vsdb sdb_s 0 pulse(0 {vdd} 1940p {tr} {tr} 565p 1250p)
* rst_b from the logic: low, released at 1.2 ns while the strobe is static (D0 ~0.8 ns later)
vrst rst_s 0 pwl(0 {vdd} 1140p {vdd} 1200p 0)
* DUT2's rst_b is released late, ~300 ps before its D0 at the pins (recovery check)
vrst2 rst2_s 0 pwl(0 {vdd} 1610p {vdd} 1670p 0)
vqe1 qe1_s 0 pwl(0.0p {vdd} 2140.0p {vdd} 2200.0p 0 7140.0p 0 7200.0p {vdd} 14640.0p {vdd} 
+ 14700.0p 0 15890.0p 0 15950.0p {vdd})
vqo1 qo1_s 0 pwl(0.0p {vdd} 2765.0p {vdd} 2825.0p 0 6515.0p 0 6575.0p {vdd} 10265.0p {vdd} 
+ 10325.0p 0 11515.0p 0 11575.0p {vdd} 14015.0p {vdd} 14075.0p 0 15265.0p 0 15325.0p {vdd} 
+ 17765.0p {vdd} 17825.0p 0 20265.0p 0 20325.0p {vdd} 21515.0p {vdd} 21575.0p 0)
vqe2 qe2_s 0 pwl(0.0p {vdd} 2325.0p {vdd} 2385.0p 0 3635.0p 0 3695.0p {vdd} 
+ 4925.0p {vdd} 4985.0p 0 6205.0p 0 6265.0p {vdd} 7475.0p {vdd} 7535.0p 0 
+ 8745.0p 0 8805.0p {vdd} 10015.0p {vdd} 10075.0p 0 11285.0p 0 11345.0p {vdd} 
+ 12555.0p {vdd} 12615.0p 0 13815.0p 0 13875.0p {vdd} 15075.0p {vdd} 15135.0p 0 
+ 16335.0p 0 16395.0p {vdd} 17605.0p {vdd} 17665.0p 0 18885.0p 0 18945.0p {vdd})
vqo2 qo2_s 0 pwl(0.0p {vdd} 2950.0p {vdd} 3010.0p 0 4260.0p 0 4320.0p {vdd} 
+ 5550.0p {vdd} 5610.0p 0 6830.0p 0 6890.0p {vdd} 8100.0p {vdd} 8160.0p 0 
+ 9370.0p 0 9430.0p {vdd} 10640.0p {vdd} 10700.0p 0 11910.0p 0 11970.0p {vdd} 
+ 13180.0p {vdd} 13240.0p 0 14440.0p 0 14500.0p {vdd} 15700.0p {vdd} 15760.0p 0 
+ 16960.0p 0 17020.0p {vdd} 18230.0p {vdd} 18290.0p 0 19510.0p 0 19570.0p {vdd})
* ---- bench drivers (kit devices): inverters standing for the delay line's output
* stage (strobe), the slicer's NAND latch (qe, qo) and a logic gate (rst_b)
.subckt rxdtb_inv a y vd vs wn=1 wp=2
XN y a vs vs sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vd vd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends rxdtb_inv
* strobe wires as in the slice's top: 10 ohm, 20 fF, plus the two slicers' clock inputs (~15 fF each)
XSD1 sd_s dsd1 vdr 0 rxdtb_inv wn=2 wp=4
XSB1 sdb_s dsb1 vdr 0 rxdtb_inv wn=2 wp=4
Rwd1 dsd1 dqsd1 10
Cwd1 dqsd1 0 35f
Rwb1 dsb1 dqsdb1 10
Cwb1 dqsdb1 0 35f
XSD2 sd_s dsd2 vdr 0 rxdtb_inv wn=2 wp=4
XSB2 sdb_s dsb2 vdr 0 rxdtb_inv wn=2 wp=4
Rwd2 dsd2 dqsd2 10
Cwd2 dqsd2 0 35f
Rwb2 dsb2 dqsdb2 10
Cwb2 dqsdb2 0 35f
* slicer-like held outputs, 10 fF of wire each
XQE1 qe1_s qe1 vdr 0 rxdtb_inv wn=1.5 wp=3
XQO1 qo1_s qo1 vdr 0 rxdtb_inv wn=1.5 wp=3
XQE2 qe2_s qe2 vdr 0 rxdtb_inv wn=1.5 wp=3
XQO2 qo2_s qo2 vdr 0 rxdtb_inv wn=1.5 wp=3
Cqe1 qe1 0 10f
Cqo1 qo1 0 10f
Cqe2 qe2 0 10f
Cqo2 qo2 0 10f
XRS rst_s rstb vdr 0 rxdtb_inv wn=1 wp=2
Crs rstb 0 20f
XRS2 rst2_s rstb2 vdr 0 rxdtb_inv wn=1 wp=2
Crs2 rstb2 0 20f
* ---- devices under test
xdut1 qe1 qo1 dqsd1 dqsdb1 rstb q0 q1 q2 q3 q4 q5 q6 q7 rclk1 vd1 0 rx_deser
xdut2 qe2 qo2 dqsd2 dqsdb2 rstb2 p0 p1 p2 p3 p4 p5 p6 p7 rclk2 vd2 0 rx_deser
* ---- loads: the logic's read-FIFO flops, ~5 fF on each q and on rclk
Cl0 q0 0 5f
Cl1 q1 0 5f
Cl2 q2 0 5f
Cl3 q3 0 5f
Cl4 q4 0 5f
Cl5 q5 0 5f
Cl6 q6 0 5f
Cl7 q7 0 5f
Clr1 rclk1 0 5f
Cp0 p0 0 5f
Cp1 p1 0 5f
Cp2 p2 0 5f
Cp3 p3 0 5f
Cp4 p4 0 5f
Cp5 p5 0 5f
Cp6 p6 0 5f
Cp7 p7 0 5f
Clr2 rclk2 0 5f
* ---- measures (printed by the control section)
* deser_bit_errors: q0..q7 read 300 ps before and 300 ps after every rclk rising edge against the
*   sent bits (first word after reset = 00000000, then frames 0..3); budget 0
* deser_tsu_ps, deser_th_ps: setup and hold the first register stage needs (edge sweep at the
*   pins; a pass is the right value with clk-to-q within 10% of its settled-data value)
* deser_setup_ps = 625 - 10 (strobe duty allowance) - 250 (slicer clk-to-q, ss budget) - deser_tsu_ps;
*   budget >= 100 ps (at ss)
* deser_hold_ps = 625 - 10 - deser_th_ps (slicer clk-to-q taken as 0, the worst case); budget >= 100 ps
* deser_power_uw: DUT1 supply power over frames 1..3 with PRBS7 data; budget: part of the
*   2 mW of slicers, DAC and deserialiser (architecture energy budget)
* deser_recovery_tested_ps, deser_recovery_frame_errors: DUT2's rst_b rises this long before its
*   first dqs_d rising edge (pins, 50% points); errors 0 = that edge still started frame 0
* deser_latency_ps: D0 (first dqs_d rising) to the rclk rising edge that presents frame 0
* deser_rclk_delay_ps: dqs_db rising to rclk rising
* deser_q_setup_to_rclk_ps, deser_q_hold_to_rclk_ps: last q change before rclk rising, first after
*   (what the FIFO flops get; no budget stated, both should be >> 100 ps)
* ---- control
.control
set num_threads=1
tran 5p 26.1n 0 10p
let vh = 0.5*v(vd1)[0]
* ---------- bit errors (DUT1)
compose expw values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
let nerr = 0
let n = 1
while n le 5
  meas tran m.tr when v(rclk1)=$&vh rise=$&n
  let ta = m.tr - 300e-12
  let tb = m.tr + 300e-12
  let i = 0
  foreach qn q0 q1 q2 q3 q4 q5 q6 q7
    let idx = (n - 1)*8 + i
    let e = expw[idx]
    meas tran m.va find v($qn) at=$&ta
    meas tran m.vb find v($qn) at=$&tb
    let nerr = nerr + abs((m.va gt vh) - e) + abs((m.vb gt vh) - e)
    let i = i + 1
  end
  let n = n + 1
end
echo "deser_bit_errors = $&nerr"
let nbits = (5)*8
echo "deser_bits_checked = $&nbits"
* ---------- latency and output timing (DUT1)
meas tran m.d0 when v(dqsd1)=$&vh rise=1
meas tran m.r2 when v(rclk1)=$&vh rise=2
let lat = (m.r2 - m.d0)*1e12
echo "deser_latency_ps = $&lat"
meas tran m.b5 when v(dqsdb1)=$&vh rise=6
let rdl = (m.r2 - m.b5)*1e12
echo "deser_rclk_delay_ps = $&rdl"
meas tran m.ro when v(rclk1)=$&vh rise=3
let tfrom = m.ro - 4e-9
meas tran m.qo when v(q1)=$&vh cross=1 from=$&tfrom
let qsu = (m.ro - m.qo)*1e12
echo "deser_q_setup_to_rclk_ps = $&qsu"
meas tran m.re when v(rclk1)=$&vh rise=2
meas tran m.qe when v(q0)=$&vh cross=1 from=$&m.re
let qho = (m.qe - m.re)*1e12
echo "deser_q_hold_to_rclk_ps = $&qho"
* ---------- power (DUT1), frames 1 .. 3
meas tran m.p1 when v(dqsd1)=$&vh rise=5
meas tran m.p2 when v(dqsd1)=$&vh rise=17
meas tran m.iav avg i(vdd1) from=$&m.p1 to=$&m.p2
let pw = -m.iav*v(vd1)[0]*1e6
echo "deser_power_uw = $&pw"
* ---------- reference clk-to-q of the first register stage with data settled ~425 ps early (DUT1),
* falling and rising apart (a C2MOS slave rises and falls at different speeds): e3 falls at B4
* and rises at B10, o3 falls at D4 and rises at D7 (the bit lists above)
meas tran m.ce when v(dqsdb1)=$&vh rise=5
meas tran m.qe3 when v(xdut1.e3)=$&vh cross=1 from=$&m.ce
let tref_ef = m.qe3 - m.ce
meas tran m.ce when v(dqsdb1)=$&vh rise=11
meas tran m.qe3 when v(xdut1.e3)=$&vh cross=1 from=$&m.ce
let tref_er = m.qe3 - m.ce
meas tran m.co when v(dqsd1)=$&vh rise=5
meas tran m.qo3 when v(xdut1.o3)=$&vh cross=1 from=$&m.co
let tref_of = m.qo3 - m.co
meas tran m.co when v(dqsd1)=$&vh rise=8
meas tran m.qo3 when v(xdut1.o3)=$&vh cross=1 from=$&m.co
let tref_or = m.qo3 - m.co
* ---------- reset recovery (DUT2): rst_b rises ~300 ps before D0; its first rclk rising edge
* must follow exactly 2 dqs_d rising edges (it comes at B1: frame 0 started by D0)
meas tran m.rr when v(rstb2)=$&vh rise=1
meas tran m.dd0 when v(dqsd2)=$&vh rise=1
meas tran m.dd2 when v(dqsd2)=$&vh rise=2
meas tran m.dd3 when v(dqsd2)=$&vh rise=3
meas tran m.rk1 when v(rclk2)=$&vh rise=1
let trec = (m.dd0 - m.rr)*1e12
echo "deser_recovery_tested_ps = $&trec"
let recbad = (m.rk1 lt m.dd2) + (m.rk1 gt m.dd3)
echo "deser_recovery_frame_errors = $&recbad"
* ---------- setup/hold sweep (DUT2): even stage e3 vs dqs_db, odd stage o3 vs dqs_d
let tsu_w = -1e-9
let th_w = -1e-9
foreach ph 0 1
  if $ph eq 0
    let first = 0
    let treff = tref_ef
    let trefr = tref_er
    set nd = xdut2.e3
    set ck = dqsdb2
    set dn = qe2
  else
    let first = 1
    let treff = tref_of
    let trefr = tref_or
    set nd = xdut2.o3
    set ck = dqsd2
    set dn = qo2
  end
  let k = 0
  let par = 0
  let suok = 1
  let hfl = 1
  let xsu = -1
  let xh = 1
  while k lt 14
    let kk = k + 1
    let kc = k + 1 + first
    meas tran m.tc when v($ck)=$&vh rise=$&kc
    meas tran m.td when v($dn)=$&vh cross=$&kk
    let x = m.td - m.tc
    let t1 = m.tc - 15e-12
    let t2 = m.tc + 550e-12
    meas tran m.v1 find v($nd) at=$&t1
    meas tran m.v2 find v($nd) at=$&t2
    let par = 1 - par
    let b1 = m.v1 gt vh
    let b2 = m.v2 gt vh
    let tq = 0
    if b1 ne b2
      meas tran m.tq when v($nd)=$&vh cross=1 from=$&m.tc
      let tq = m.tq - m.tc
    end
    let tref = treff
    if b2
      let tref = trefr
    end
    let fast = tq le 1.1*tref
    let isnew = b2 eq par
    if suok and isnew and fast
      let xsu = x
    else
      let suok = 0
    end
    let isold = (b2 ne par) and fast
    if hfl and isold
      let xh = x
      let hfl = 0
    end
    if not isold
      let hfl = 1
    end
    let k = k + 1
  end
  let tsu_p = -xsu*1e12
  let th_p = xh*1e12
  let tref_p = treff*1e12
  let trefr_p = trefr*1e12
  if $ph eq 0
    echo "deser_tsu_even_ps = $&tsu_p"
    echo "deser_th_even_ps = $&th_p"
    echo "deser_tcq_even_ps = $&tref_p"
    echo "deser_tcq_even_rise_ps = $&trefr_p"
  else
    echo "deser_tsu_odd_ps = $&tsu_p"
    echo "deser_th_odd_ps = $&th_p"
    echo "deser_tcq_odd_ps = $&tref_p"
    echo "deser_tcq_odd_rise_ps = $&trefr_p"
  end
  if -xsu gt tsu_w
    let tsu_w = -xsu
  end
  if xh gt th_w
    let th_w = xh
  end
end
let tsu_ps = tsu_w*1e12
let th_ps = th_w*1e12
echo "deser_tsu_ps = $&tsu_ps"
echo "deser_th_ps = $&th_ps"
let msu = 625 - 10 - 250 - tsu_ps
let mho = 625 - 10 - th_ps
echo "deser_setup_ps = $&msu"
echo "deser_hold_ps = $&mho"
.endc
.end
