* tx_ser_tb: the write serialiser at 1.6 Gb/s, PRBS7 words, all four dqs_ph modes
.include header.spice
.include cells.spice

* ---------------- parameters ----------------
* UI 625 ps; ck0..ck270 at 800 MHz (1250 ps), ck90 312.5 ps after ck0.
* ck0 rises at the pin near 1.06 ns + n 1.25 ns; rst_b rises at 2.9 ns, so
* wclk first rises on the ck0 edge near 6.06 ns (E0) and d0 reaches dq_o near
* 10.7 ns (t0). Bits 0..63 (words 0..3) run with dqs_ph = 00, bits 64..71
* with 01, 72..79 with 10, 80..87 with 11 (dqs_ph steps 0.3 ns before each).
.param tdck=1000p rck=1k rd=1k
* operating point: plain Newton, then ngspice's transient op. Gmin stepping
* is off (the three drivers' interlocks made it give up first) and so is
* source stepping (it gave up at ff on the flops' floating slave outputs).
.options gminsteps=0 srcsteps=0 itl1=300
* start the flops' floating slave outputs (ck0 is low at t = 0) at 0
.nodeset v(xdut.jq2)=0 v(xdut.jq3)=0 v(xdut.jq4)=0 v(xdut.re)=0 v(xdut.ro)=0 v(xdut.sy1)=0

* ---------------- sources ----------------
Vdut vddd 0 {vdd} $ the serialiser's own supply (power measure)
Vbch vddb 0 {vdd} $ bench buffers and loads
* clock phases: 50 ps edges from pulse sources, each through a kit inverter
* (n 2 / p 4) as the clock source impedance; a 0 V source per pin measures charge
Vc0 s0 0 pulse({vdd} 0 {tdck} 50p 50p 575p 1250p)
Vc90 s90 0 pulse({vdd} 0 {tdck+312.5p} 50p 50p 575p 1250p)
Vc180 s180 0 pulse({vdd} 0 {tdck+625p} 50p 50p 575p 1250p)
Vc270 s270 0 pulse({vdd} 0 {tdck+937.5p} 50p 50p 575p 1250p)
XBP0 b0 s0 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN0 b0 s0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 b90 s90 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1 b90 s90 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 b180 s180 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN2 b180 s180 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3 b270 s270 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN3 b270 s270 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vam0 b0 ck0 0
Vam90 b90 ck90 0
Vam180 b180 ck180 0
Vam270 b270 ck270 0
* reset: low from the start, released once at 2.9 ns (between ck0 edges)
Vrst rsts 0 pwl(0 0 2.9n 0 2.95n {vdd})
Rrst rsts rst_b {rd}
* dqs_ph: 00 until 50.35 ns, 01 until 55.35 ns, 10 until 60.35 ns, then 11
Vph0 ph0s 0 pwl(0 0 50.35n 0 50.4n {vdd} 55.35n {vdd} 55.4n 0 60.35n 0 60.4n {vdd})
Vph1 ph1s 0 pwl(0 0 55.35n 0 55.4n {vdd})
Rph0 ph0s dqs_ph0 {rd}
Rph1 ph1s dqs_ph1 {rd}
* d[15:0] as the logic launches them: PRBS7 (x^7 + x^6 + 1 from all ones),
* bit 16k+i on d_i of word k, word k changing at 7.5 ns + k 10 ns (about 1 ns
* after wclk rises; the deck prints the launch offset), 50 ps edges, 1 kohm source
Vd0 d0s 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0 27.5n 0 27.55n {vdd} 47.5n {vdd} 47.55n 0 57.5n 0 57.55n {vdd})
Vd1 d1s 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0 27.5n 0 27.55n {vdd} 47.5n {vdd} 47.55n 0)
Vd2 d2s 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0 27.5n 0 27.55n {vdd} 37.5n {vdd} 37.55n 0 57.5n 0 57.55n {vdd})
Vd3 d3s 0 pwl(0 0 7.5n 0 7.55n {vdd} 27.5n {vdd} 27.55n 0 37.5n 0 37.55n {vdd})
Vd4 d4s 0 pwl(0 0 7.5n 0 7.55n {vdd} 27.5n {vdd} 27.55n 0 47.5n 0 47.55n {vdd} 57.5n {vdd} 57.55n 0)
Vd5 d5s 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0 27.5n 0 27.55n {vdd})
Vd6 d6s 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0)
Vd7 d7s 0 pwl(0 0 57.5n 0 57.55n {vdd})
Vd8 d8s 0 pwl(0 0 37.5n 0 37.55n {vdd} 47.5n {vdd} 47.55n 0 57.5n 0 57.55n {vdd})
Vd9 d9s 0 pwl(0 0 17.5n 0 17.55n {vdd} 57.5n {vdd} 57.55n 0)
Vd10 d10s 0 pwl(0 0 37.5n 0 37.55n {vdd} 47.5n {vdd} 47.55n 0 57.5n 0 57.55n {vdd})
Vd11 d11s 0 pwl(0 0 17.5n 0 17.55n {vdd} 47.5n {vdd} 47.55n 0 57.5n 0 57.55n {vdd})
Vd12 d12s 0 pwl(0 0 27.5n 0 27.55n {vdd})
Vd13 d13s 0 pwl(0 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0 57.5n 0 57.55n {vdd})
Vd14 d14s 0 pwl(0 0 37.5n 0 37.55n {vdd} 47.5n {vdd} 47.55n 0)
Vd15 d15s 0 pwl(0 0 17.5n 0 17.55n {vdd} 37.5n {vdd} 37.55n 0 47.5n 0 47.55n {vdd})
Rd0 d0s d0a {rd}
Vamd0 d0a d0 0
Rd1 d1s d1 {rd}
Rd2 d2s d2 {rd}
Rd3 d3s d3 {rd}
Rd4 d4s d4 {rd}
Rd5 d5s d5 {rd}
Rd6 d6s d6 {rd}
Rd7 d7s d7 {rd}
Rd8 d8s d8 {rd}
Rd9 d9s d9 {rd}
Rd10 d10s d10 {rd}
Rd11 d11s d11 {rd}
Rd12 d12s d12 {rd}
Rd13 d13s d13 {rd}
Rd14 d14s d14 {rd}
Rd15 d15s d15 {rd}

* ---------------- device under test ----------------
XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck90 ck180 ck270
+ dqs_ph0 dqs_ph1 rst_b wclk dq_o dqs_o dqs_ob vddd 0 tx_ser

* ---------------- loads ----------------
* the next stage: blocks/tx_drv.sp, one copy on each output (dq_o, dqs_o,
* dqs_ob), writing at mid codes (oe 1, ODT off, pd_code 32, slew 4, duty 8),
* with the wire estimate of blocks/condax_slice.sp (20 fF a net) and its pad
* as the channel's far end: 40 ohm to vddq and 200 fF; the pu_b nets carry
* the odt_leg gates as capacitance (about 250 fF and 500 fF)
Vq vddq 0 {vdd} $ the drivers' I/O supply
XDRV1 dq_o hi lo lo lo lo lo lo lo hi lo lo hi lo lo lo lo hi pd1 pu21 pu41 vddb vddq 0 tx_drv
XDRV2 dqs_o hi lo lo lo lo lo lo lo hi lo lo hi lo lo lo lo hi pd2 pu22 pu42 vddb vddq 0 tx_drv
XDRV3 dqs_ob hi lo lo lo lo lo lo lo hi lo lo hi lo lo lo lo hi pd3 pu23 pu43 vddb vddq 0 tx_drv
Vhi hi 0 {vdd}
Vlo lo 0 0
Cw1 dq_o 0 20f
Cw2 dqs_o 0 20f
Cw3 dqs_ob 0 20f
Rt1 pd1 vddq 40
Rt2 pd2 vddq 40
Rt3 pd3 vddq 40
Cp1 pd1 0 200f
Cp2 pd2 0 200f
Cp3 pd3 0 200f
Cu21 pu21 0 250f
Cu22 pu22 0 250f
Cu23 pu23 0 250f
Cu41 pu41 0 500f
Cu42 pu42 0 500f
Cu43 pu43 0 500f
Cwclk wclk 0 20f $ the logic's clock net

* ---------------- measures (in .control) ----------------
* tx_ser_latency_ps   wclk rising (first, at vdd/2) to d0's first dq_o crossing
* dq_jitter_pk_ps     peak-to-peak spread of dq_o crossings about the 625 ps grid (budget <= 10)
* dqs_mid_bit_err_ps  worst DQS differential crossing from dq_o mid-bit, dqs_ph=00 (budget +-15, R2)
* dqs_cross_skew_ps   worst |dqs_o crossing - dqs_ob crossing| at vdd/2, dqs_ph=00 (budget <= 5, R1)
* tx_ser_power_mw     supply power over words 0..3 (64 PRBS bits, dqs_ph=00) (budget <= 4)
* tx_ser_bit_errors   dq_o sampled at each bit's middle against PRBS7, 88 bits plus the bit before d0 (0)
* dqs_ph01_offset_ps, dqs_ph10_offset_ps  worst DQS crossing from the dq_o grid (at transitions: ~0)
* dqs_phXX_rise_phase_ui  dqs_o rising, in UI after an even bit's start (00: 0.5, 01: 0, 10: 1)
* dqs_ph11_o_max_v, dqs_ph11_ob_min_v   dqs_o held low, dqs_ob held high
* cin_*_ff            charge into a pin over one rising edge / vdd
* tx_ser_flop_hold_ps, _setup_ps    worst clocked-input crossing after ckl_b falls / before ckl rises
*                     (retiming flops' tree inputs, counter flops), first crossings after d0
* tx_ser_lockup_hold_ps, _setup_ps  the same for the odd lockup latch
* tx_ser_mux_hold_ps, _setup_ps     mux inputs against their select line (even: line b, odd: line a)

.control
set num_threads=1
tran 5p 66.2n 0 10p
let vh = 0.5*v(vddd)[0]
let ui = 625e-12
* ---- PRBS7, the same sequence as the d sources
let s = vector(7)*0 + 1
let bits = vector(88)
let n = 0
while n < 88
  let bits[n] = s[6]
  let nb = abs(s[6] - s[5])
  let j = 6
  while j > 0
    let s[j] = s[j-1]
    let j = j - 1
  end
  let s[0] = nb
  let n = n + 1
end
* ---- wclk and latency
meas tran tw0 when v(wclk)=$&vh rise=1
meas tran tdl when v(d0)=$&vh rise=1
let launch_ps = (tdl - tw0)*1e12
echo "d_launch_after_wclk_ps = $&launch_ps"
meas tran tw1 when v(wclk)=$&vh rise=2
let wclk_period_ps = (tw1 - tw0)*1e12
echo "wclk_period_ps = $&wclk_period_ps"
meas tran tref when v(dq_o)=$&vh rise=1 td=$&tw0
let lat = (tref - tw0)*1e12
echo "tx_ser_latency_ps = $&lat"
* ---- dq_o crossings about the grid tref + n UI
let rmax = 0
let rmin = 0
let rsum = 0
let ncr = 1
let n = 1
while n < 88
  if bits[n] ne bits[n-1]
    let tg = tref + n*ui - 200e-12
    meas tran tc when v(dq_o)=$&vh cross=1 td=$&tg
    let r = tc - tref - n*ui
    if r > rmax
      let rmax = r
    end
    if r < rmin
      let rmin = r
    end
    let rsum = rsum + r
    let ncr = ncr + 1
  end
  let n = n + 1
end
let rbar = rsum/ncr
let jit = (rmax - rmin)*1e12
echo "dq_crossings = $&ncr"
echo "dq_jitter_pk_ps = $&jit"
let t0 = tref + rbar
* ---- bits: sample at each bit's middle; the bit before d0 must be 0
let errs = 0
let tsm = t0 - 0.5*ui
meas tran vs find v(dq_o) at=$&tsm
if vs > vh
  let errs = errs + 1
end
let n = 0
while n < 88
  let tsm = t0 + (n + 0.5)*ui
  meas tran vs find v(dq_o) at=$&tsm
  let b = 0
  if vs > vh
    let b = 1
  end
  if b ne bits[n]
    let errs = errs + 1
  end
  let n = n + 1
end
echo "tx_ser_bits_checked = 89"
echo "tx_ser_bit_errors = $&errs"
* ---- dqs_ph = 00: crossings at mid-bit, words 0..3
let emax = 0
let smax = 0
let n = 0
while n < 64
  let tg = t0 + (n + 0.5)*ui
  let tw = tg - 200e-12
  meas tran tx when v(dqs_o)=v(dqs_ob) cross=1 td=$&tw
  let e = abs(tx - tg)
  if e > emax
    let emax = e
  end
  meas tran ta when v(dqs_o)=$&vh cross=1 td=$&tw
  meas tran tb when v(dqs_ob)=$&vh cross=1 td=$&tw
  let e = abs(ta - tb)
  if e > smax
    let smax = e
  end
  let n = n + 1
end
let emax = emax*1e12
let smax = smax*1e12
echo "dqs_mid_bit_err_ps = $&emax"
echo "dqs_cross_skew_ps = $&smax"
let tw = t0 + 10*ui
meas tran tr when v(dqs_o)=$&vh rise=1 td=$&tw
let x = (tr - t0)/ui
let ph = x - 2*floor((x + 0.5)/2)
echo "dqs_ph00_rise_phase_ui = $&ph"
* ---- dqs_ph = 01 (bits 64..71) and 10 (72..79): crossings at dq_o transitions
let emax = 0
let n = 65
while n < 72
  let tg = t0 + n*ui
  let tw = tg - 200e-12
  meas tran tx when v(dqs_o)=v(dqs_ob) cross=1 td=$&tw
  let e = abs(tx - tg)
  if e > emax
    let emax = e
  end
  let n = n + 1
end
let emax = emax*1e12
echo "dqs_ph01_offset_ps = $&emax"
let tw = t0 + 65.5*ui
meas tran tr when v(dqs_o)=$&vh rise=1 td=$&tw
let x = (tr - t0)/ui
let ph = x - 2*floor((x + 0.5)/2)
echo "dqs_ph01_rise_phase_ui = $&ph"
let emax = 0
let n = 73
while n < 80
  let tg = t0 + n*ui
  let tw = tg - 200e-12
  meas tran tx when v(dqs_o)=v(dqs_ob) cross=1 td=$&tw
  let e = abs(tx - tg)
  if e > emax
    let emax = e
  end
  let n = n + 1
end
let emax = emax*1e12
echo "dqs_ph10_offset_ps = $&emax"
let tw = t0 + 73.5*ui
meas tran tr when v(dqs_o)=$&vh rise=1 td=$&tw
let x = (tr - t0)/ui
let ph = x - 2*floor((x + 0.5)/2)
echo "dqs_ph10_rise_phase_ui = $&ph"
* ---- dqs_ph = 11 (bits 80..87): static preamble
let ta = t0 + 81*ui
let tb = t0 + 88*ui
meas tran omax max v(dqs_o) from=$&ta to=$&tb
meas tran obmin min v(dqs_ob) from=$&ta to=$&tb
echo "dqs_ph11_o_max_v = $&omax"
echo "dqs_ph11_ob_min_v = $&obmin"
* ---- power over words 0..3
let tb = t0 + 64*ui
meas tran iav avg i(vdut) from=$&t0 to=$&tb
let pmw = -iav*v(vddd)[0]*1e3
echo "tx_ser_power_mw = $&pmw"
* ---- flop and latch timing: every crossing of a clocked input after d0
* starts, against the clock edges around it (hold at ff, setup at ss)
let ta = tref
let hmin = 1
let smin = 1
foreach nd xdut.te xdut.to xdut.jq4b xdut.jq1 xdut.jq2 xdut.jq3
  let i = 1
  while i le 6
    meas tran tc when v($nd)=$&vh cross=$&i td=$&ta
    let tp = tc - 1250e-12
    meas tran tf when v(xdut.ckl_b)=$&vh fall=1 td=$&tp
    meas tran tn when v(xdut.ckl)=$&vh rise=1 td=$&tc
    if tc - tf lt hmin
      let hmin = tc - tf
    end
    if tn - tc lt smin
      let smin = tn - tc
    end
    let i = i + 1
  end
end
let hmin = hmin*1e12
let smin = smin*1e12
echo "tx_ser_flop_hold_ps = $&hmin"
echo "tx_ser_flop_setup_ps = $&smin"
* lockup latch: open while ck0 is low, shuts as ckl rises and ckl_b falls
* (timed against ckl_b, the later)
let hmin = 1
let smin = 1
let i = 1
while i le 10
  meas tran tc when v(xdut.ro)=$&vh cross=$&i td=$&ta
  let tp = tc - 1250e-12
  meas tran tf when v(xdut.ckl_b)=$&vh fall=1 td=$&tp
  meas tran tn when v(xdut.ckl)=$&vh rise=1 td=$&tc
  if tc - tf lt hmin
    let hmin = tc - tf
  end
  if tn - tc lt smin
    let smin = tn - tc
  end
  let i = i + 1
end
let hmin = hmin*1e12
let smin = smin*1e12
echo "tx_ser_lockup_hold_ps = $&hmin"
echo "tx_ser_lockup_setup_ps = $&smin"
* output mux: the even input changes while line b (ck180) is low, the odd
* one while line a (ck0) is low
let hmin = 1
let smin = 1
let i = 1
while i le 10
  meas tran tc when v(xdut.qe)=$&vh cross=$&i td=$&ta
  let tp = tc - 1250e-12
  meas tran tf when v(xdut.cdb)=$&vh fall=1 td=$&tp
  meas tran tn when v(xdut.cdb)=$&vh rise=1 td=$&tc
  if tc - tf lt hmin
    let hmin = tc - tf
  end
  if tn - tc lt smin
    let smin = tn - tc
  end
  meas tran tc when v(xdut.qo)=$&vh cross=$&i td=$&ta
  let tp = tc - 1250e-12
  meas tran tf when v(xdut.cda)=$&vh fall=1 td=$&tp
  meas tran tn when v(xdut.cda)=$&vh rise=1 td=$&tc
  if tc - tf lt hmin
    let hmin = tc - tf
  end
  if tn - tc lt smin
    let smin = tn - tc
  end
  let i = i + 1
end
let hmin = hmin*1e12
let smin = smin*1e12
echo "tx_ser_mux_hold_ps = $&hmin"
echo "tx_ser_mux_setup_ps = $&smin"
* ---- pin capacitance: charge over one rising edge
meas tran te when v(ck0)=$&vh rise=20
let ta = te - 150e-12
let tb = te + 350e-12
meas tran q0 integ i(vam0) from=$&ta to=$&tb
meas tran te when v(ck90)=$&vh rise=20
let ta = te - 150e-12
let tb = te + 350e-12
meas tran q90 integ i(vam90) from=$&ta to=$&tb
meas tran te when v(ck180)=$&vh rise=20
let ta = te - 150e-12
let tb = te + 350e-12
meas tran q180 integ i(vam180) from=$&ta to=$&tb
meas tran te when v(ck270)=$&vh rise=20
let ta = te - 150e-12
let tb = te + 350e-12
meas tran q270 integ i(vam270) from=$&ta to=$&tb
let c0 = q0/v(vddd)[0]*1e15
let c90 = q90/v(vddd)[0]*1e15
let c180 = q180/v(vddd)[0]*1e15
let c270 = q270/v(vddd)[0]*1e15
echo "cin_ck0_ff = $&c0"
echo "cin_ck90_ff = $&c90"
echo "cin_ck180_ff = $&c180"
echo "cin_ck270_ff = $&c270"
meas tran qd integ i(vamd0) from=7.4n to=8.5n
let cd = qd/v(vddd)[0]*1e15
echo "cin_d0_ff = $&cd"
* pin spacing of the bench phases (loaded by the DUT): ck90 - ck0 - 312.5 ps
meas tran ta when v(ck0)=$&vh rise=20
meas tran tb when v(ck90)=$&vh rise=20
let sk = (tb - ta)*1e12 - 312.5
echo "ck90_spacing_err_ps = $&sk"
meas tran tb when v(ck180)=$&vh rise=20
let sk = (tb - ta)*1e12 - 625
echo "ck180_spacing_err_ps = $&sk"
.endc
.end
