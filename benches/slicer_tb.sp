* slicer_tb: StrongARM slicer (blocks/slicer.sp): clk-to-q, resolution over
* common mode, kickback at inn through the Vref DAC's impedance, power at
* 800 MHz, aperture. Offset from mismatch: benches/slicer_offset.py.
.include header.spice
.include cells.spice

* ---- parameters
.param vcm=1.35 vod=10m
.param tck=1.25n tedge=50p
* data source: toggles +vod/-vod each clock (mode 0), or one step of
* -vap -> +vap at time tstep (aperture mode), 40 ps edge
.param tdin=0.15n tdr=50p pwin={tck-tdr} perin={2*tck}
.param vlo={-vod} vhi={vod} voff=0
.param rref=3k

* ---- forces
* core supply, one source a DUT so that XA's power is its own
vsa vdda 0 {vdd}
vsb vddb 0 {vdd}
* clock: the delayed strobe at 800 MHz a slicer from the delay line's output
* buffer, a real inverter pair (vck's 50 ps edges are the fine stage's). The
* output inverter n 11 / p 27 um gives 20 to 80% edges of 80 ps at ss into
* 200 fF (the copy XCK0 below prints it); each slicer clock sees that buffer
* with the deserialiser's 15 fF and 20 fF of wire beside the slicer.
vck ck 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tck/2-tedge} {tck})
vsk vddk 0 {vdd}
XCKA ck clka_b vddk 0 slicer_tb_ckbuf
XCKB ck clkb_b vddk 0 slicer_tb_ckbuf
XCK0 ck clk0 vddk 0 slicer_tb_ckbuf
* ammeters on the slicers' clock pins (clock load)
vika clka_b clka 0
vikb clkb_b clkb 0
cdsa clka 0 35f
cdsb clkb 0 35f
c200 clk0 0 200f
* data at the pad: 40 ohm (our ODT; the line adds a parallel 40 ohm) and the
* pad's 200 fF (pad_esd)
vdp dp 0 pulse({vcm+vlo} {vcm+vhi} {tdin} {tdr} {tdr} {pwin} {perin})
rpa dp inpa 40
cpa inpa 0 200f
rpb dp inpb 40
cpb inpb 0 200f
* reference: XA sees a like source (40 ohm, 200 fF) so that its figures are the
* slicer's own; XB sees the Vref DAC: ~3 kohm and the DAC's output cap
vra ra 0 {vcm+voff}
rna ra inna 40
cna inna 0 200f
vrb rb 0 {vcm}
rnb rb innb {rref}
XCnb innb 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ vref_dac output cap (1.3 pF)

* ---- the delay line's output buffer: pre-driver and output inverter
.subckt slicer_tb_ckbuf a y vd vs
XP1 m a vd vd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ pre-driver, a third of the output
XN1 m a vs vs sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP1
XP2 y m vd vd sky130_fd_pr__pfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 80 ps rising 20 to 80% into 200 fF at ss
XN2 y m vs vs sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 70 ps falling into 200 fF at ss
.ends slicer_tb_ckbuf

* ---- devices under test
XA inpa inna clka qa qba vdda 0 slicer
XB inpb innb clkb qb qbb vddb 0 slicer

* ---- loads: rx_deser's input (an inverter n 1 / p 2 um, conservative against
* its 0.42 um TG) and the 50 um route (10 fF, condax_slice); qb: route only
XLAp ya qa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLAn ya qa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwa qa 0 10f
cwab qba 0 3f
XLBp yb qb vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBn yb qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwb qb 0 10f
cwbb qbb 0 3f

* ---- measures (in .control; budget beside each)
* clock edges at the slicer's pin (50%): e0 ~0.6 ns, e1 ~1.85, e2 ~3.1,
* e3 ~4.35; data high at e0 and e2, low at e1 and e3 (mode 0)
*  slicer_clk_q_ps      <= 250 ps at ss (10 mV, cm 1.35 V; worst of q rise, q fall)
*  slicer_clk_q_1mv_ps  reported (1 mV)
*  slicer_resolve_pass  6 of 6 (cm 0.9, 1.35, 1.6 V; +-5 mV)
*  slicer_kick_mv       reported: inn's largest excursion through 3 kohm + 1.3 pF
*  slicer_kick_settle_ps < 312 ps (0.5 UI): last time after e2 that inn is more
*                        than 1 mV from its value where e2 starts, within the high phase
*  slicer_power_uw      reported (800 MHz, toggling data; energy budget 2 mW for
*                        slicers, DAC and deserialiser)
*  slicer_clk_load_ff   <= 160 fF: charge into the clock pin over a rising
*                        edge (from clk low) over the swing
*  slicer_clk_edge_ps   reported: 20 to 80% rise at the slicer's pin
*  ckbuf_edge_200f_ps   <= 80 ps at ss: the buffer's rise into 200 fF
*  slicer_aperture_ps   <= 20 ps at ss (10-90% width of the sampling function)

.control
set num_threads=1
* control variables (set) survive new plots; let-vectors live in one plot
let vh = 0.5*@vsa[dc]
set vhh = "$&vh"
let v2 = 0.2*@vsa[dc]
set sv2 = "$&v2"
let v8 = 0.8*@vsa[dc]
set sv8 = "$&v8"

* ---- clk-to-q at 10 mV and 1 mV, cm 1.35
set io = 0
foreach od 10m 1m
  alterparam vod=$od
  alterparam vlo=-$od
  alterparam vhi=$od
  reset
  tran 2p 5.2n
  meas tran tc2 when v(clka)=$vhh rise=3
  meas tran tc3 when v(clka)=$vhh rise=4
  meas tran tq2 when v(qa)=$vhh cross=1 from=3.0n
  meas tran tq3 when v(qa)=$vhh cross=1 from=4.25n
  let d2 = (tq2 - tc2)*1e12
  let d3 = (tq3 - tc3)*1e12
  let dq = d2
  if d3 > d2
    let dq = d3
  end
  if $io = 0
    echo "slicer_clk_q_ps = $&dq"
    echo "slicer_clk_q_rise_ps = $&d2"
    echo "slicer_clk_q_fall_ps = $&d3"
    * clock edge at the pin and into 200 fF
    meas tran ta2 when v(clka)=$sv2 rise=3
    meas tran ta8 when v(clka)=$sv8 rise=3
    let ea = (ta8 - ta2)*1e12
    echo "slicer_clk_edge_ps = $&ea"
    meas tran tb2 when v(clk0)=$sv2 rise=3
    meas tran tb8 when v(clk0)=$sv8 rise=3
    meas tran tf8 when v(clk0)=$sv8 fall=3
    meas tran tf2 when v(clk0)=$sv2 fall=3
    let eb = (tb8 - tb2)*1e12
    let ef = (tf2 - tf8)*1e12
    echo "ckbuf_edge_200f_ps = $&eb"
    echo "ckbuf_fall_200f_ps = $&ef"
    * clock load: charge into XA's clock pin from 150 ps before e2's 50%
    * point (clk low) to 250 ps after it, over the swing
    let tq0 = tc2 - 150e-12
    let tq1 = tc2 + 250e-12
    set stq0 = "$&tq0"
    set stq1 = "$&tq1"
    meas tran qck integ i(vika) from=$stq0 to=$stq1
    let cl = qck/@vsa[dc]*1e15
    echo "slicer_clk_load_ff = $&cl"
    * kickback at XB's inn (1.3 pF behind 3 kohm) from where e2 starts
    meas tran tk0 when v(clkb)=$sv2 rise=3
    meas tran vpre find v(innb) at=tk0
    let dk = abs(v(innb) - vpre)*1000
    let tk1 = tk0 + 600e-12
    set stk1 = "$&tk1"
    meas tran kmax max dk from=tk0 to=$stk1
    echo "slicer_kick_mv = $&kmax"
    let ks = 0
    if kmax > 1.0
      meas tran tks when dk=1.0 fall=last from=tk0 to=$stk1
      let ks = (tks - tk0)*1e12
    end
    echo "slicer_kick_settle_ps = $&ks"
    meas tran ia avg i(vsa) from=2.0n to=4.5n
    let pw = -ia*@vsa[dc]*1e6
    echo "slicer_power_uw = $&pw"
  else
    echo "slicer_clk_q_1mv_ps = $&dq"
  end
  set io = 1
end

* ---- resolution over common mode, +-5 mV: q high after e2, low after e3
set npass = 0
foreach cm 0.9 1.35 1.6
  alterparam vcm=$cm
  alterparam vod=5m
  alterparam vlo=-5m
  alterparam vhi=5m
  reset
  tran 2p 5.2n
  meas tran qa2 find v(qa) at=3.9n
  meas tran qa3 find v(qa) at=5.05n
  let np = $npass
  if qa2 > $vhh
    let np = np + 1
  end
  if qa3 < $vhh
    let np = np + 1
  end
  set npass = "$&np"
  meas tran tc2 when v(clka)=$vhh rise=3
  meas tran tq2 when v(qa)=$vhh cross=1 from=3.0n
  let d2 = (tq2 - tc2)*1e12
  echo "cm $cm V: q after e2 $&qa2, after e3 $&qa3, clk-q at 5 mV $&d2 ps"
end
echo "slicer_resolve_pass = $npass"

* ---- aperture: one step -20 mV -> +20 mV (40 ps edge) near e2, inn offset
* by +-16 mV (0.8 of the step): the step time where the decision flips is where
* 10% (90%) of the sampling function lies before it. Binary search, 11 steps
* over 350 ps around e2 (0.17 ps).
alterparam vcm=1.35
alterparam vlo=-20m
alterparam vhi=20m
alterparam tdr=40p
alterparam pwin=10n
alterparam perin=20n
set k = 0
foreach vo 16m -16m
  alterparam voff=$vo
  set lo = 2.9e-9
  set hi = 3.25e-9
  repeat 11
    let mid = 0.5*($lo + $hi)
    set smid = "$&mid"
    let tdv = mid - 20e-12
    set stdv = "$&tdv"
    alterparam tdin=$stdv
    reset
    tran 5p 4.0n
    meas tran qd find v(qa) at=3.9n
    if qd > $vhh
      set lo = $smid
    else
      set hi = $smid
    end
  end
  let tf = 0.5*($lo + $hi)
  if $k = 0
    set t10 = "$&tf"
  else
    set t90 = "$&tf"
  end
  set k = 1
end
meas tran tc2 when v(clka)=$vhh rise=3
let t10 = ($t10 - tc2)*1e12
let t90 = ($t90 - tc2)*1e12
let wraw = t90 - t10
* the 40 ps linear edge adds (40 ps)^2/12 to the variance; take the sampling
* function as Gaussian (10-90% = 2.563 sigma) to remove it
let sraw = wraw/2.563
let sap = sqrt(sraw*sraw - 40*40/12)
let ap = 2.563*sap
echo "slicer_aperture_raw_ps = $&wraw"
echo "slicer_sample_point_ps = $&t10"
echo "slicer_aperture_ps = $&ap"
.endc
.end
