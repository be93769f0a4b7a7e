* vref_dac_tb: 6-bit Vref DAC (blocks/vref_dac.sp): DC transfer over all 64
* codes (DNL, INL, code 4 and 39 ratios), ladder current, vmid, output
* resistance, and settling of a 0 -> 63 code step into a clocked slicer.
.include header.spice
.include cells.spice

* ---- parameters
.param tck=1.25n tedge=50p
.param tstep=5n
.param iinj=0
* tie = 1: code_o follows code_e (DC sweep); 0: code_o = 39
.param tie=1

* ---- forces
vq vddq 0 {vdd}
vsl vdds 0 {vdd}
* code bits from the logic. A bench code source (ncode_e, ncode_o: the code
* number + 0.5 as a voltage) is split into bits by behavioural sources, then
* each bit leaves through ~500 ohm (a CMOS logic output) with 30 fF of route:
* ~45 ps edges. DC: ncode_e is swept over 0..63 (ncode_o then 0..63 too); in
* transient, code_e steps 0 -> 63 at tstep and code_o holds 39.
vncode_e ncode_e 0 dc 0.5 pwl(0 0.5 {tstep} 0.5 {tstep+1p} 63.5)
Bncode_o ncode_o 0 V = {tie}*v(ncode_e) + (1 - {tie})*39.5
Bce0 se0 0 V = {vdd}*(floor(v(ncode_e)) - 2*floor(v(ncode_e)/2))
Bce1 se1 0 V = {vdd}*(floor(v(ncode_e)/2) - 2*floor(v(ncode_e)/4))
Bce2 se2 0 V = {vdd}*(floor(v(ncode_e)/4) - 2*floor(v(ncode_e)/8))
Bce3 se3 0 V = {vdd}*(floor(v(ncode_e)/8) - 2*floor(v(ncode_e)/16))
Bce4 se4 0 V = {vdd}*(floor(v(ncode_e)/16) - 2*floor(v(ncode_e)/32))
Bce5 se5 0 V = {vdd}*(floor(v(ncode_e)/32) - 2*floor(v(ncode_e)/64))
Bco0 so0 0 V = {vdd}*(floor(v(ncode_o)) - 2*floor(v(ncode_o)/2))
Bco1 so1 0 V = {vdd}*(floor(v(ncode_o)/2) - 2*floor(v(ncode_o)/4))
Bco2 so2 0 V = {vdd}*(floor(v(ncode_o)/4) - 2*floor(v(ncode_o)/8))
Bco3 so3 0 V = {vdd}*(floor(v(ncode_o)/8) - 2*floor(v(ncode_o)/16))
Bco4 so4 0 V = {vdd}*(floor(v(ncode_o)/16) - 2*floor(v(ncode_o)/32))
Bco5 so5 0 V = {vdd}*(floor(v(ncode_o)/32) - 2*floor(v(ncode_o)/64))
rce0 se0 ce0 500
rce1 se1 ce1 500
rce2 se2 ce2 500
rce3 se3 ce3 500
rce4 se4 ce4 500
rce5 se5 ce5 500
rco0 so0 co0 500
rco1 so1 co1 500
rco2 so2 co2 500
rco3 so3 co3 500
rco4 so4 co4 500
rco5 so5 co5 500
cce0 ce0 0 30f
cce1 ce1 0 30f
cce2 ce2 0 30f
cce3 ce3 0 30f
cce4 ce4 0 30f
cce5 ce5 0 30f
cco0 co0 0 30f
cco1 co1 0 30f
cco2 co2 0 30f
cco3 co3 0 30f
cco4 co4 0 30f
cco5 co5 0 30f
* test current into vref_e for the output resistance (0 except in that test)
iinj 0 vref_e dc {iinj}
* slicer clock: the delayed strobe, 800 MHz, 50 ps edges through 50 ohm; the
* odd slicer on the other phase
vck ck 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tck/2-tedge} {tck})
* the odd and ZQ slicers are loads only here (clocks held low): one clocked
* slicer is the kick the budget names, and it keeps the run short
vckb ckb 0 0
rcke ck clke 50
rcko ckb clko 50
* the pad: 1.35 V through 40 ohm and 200 fF (the slicers' inp)
vpad pd 0 1.35
rpad pd pad 40
cpad pad 0 200f

* ---- device under test
XD ce0 ce1 ce2 ce3 ce4 ce5 co0 co1 co2 co3 co4 co5 vref_e vref_o vmid vddq 0 vref_dac

* ---- loads: each output through its 100 um route (10 ohm, condax_slice) into
* its slicer's inn; vmid into the ZQ comparator (clocked at 100 MHz)
rwe vref_e vre_in 10
rwo vref_o vro_in 10
rwm vmid vm_in 10
XSE pad vre_in clke qe qeb vdds 0 slicer
XSO pad vro_in clko qo qob vdds 0 slicer
vckz ckz 0 0
rckz ckz clkz 50
XSZ pad vm_in clkz qz qzb vdds 0 slicer
cqe qe 0 10f
cqo qo 0 10f
cqz qz 0 10f

* ---- measures (in .control; budget beside each)
*  dac_dnl_lsb       < 0.5 LSB (worst |DNL| over 63 steps, vref_e, tt)
*  dac_inl_lsb       reported (worst |INL|, end-point line)
*  dac_code4_ratio   0.5003 target (vref_e / VDDQ at code 4)
*  dac_code39_ratio  0.7475 target
*  dac_eo_mismatch_lsb  reported: largest |vref_o(k) - vref_e(k)| over k
*  dac_ladder_ua     <= 200 uA (all of the block's vddq current: ladder, vmid
*                    divider and code inverters)
*  vmid_ratio        0.5
*  dac_rout_kohm     reported (largest over codes 0, 4, 8, 10, 12, 16, 39, 63)
*  dac_settle_ns     <= 100 ns (0 -> 63 step to within 0.5 LSB of the final
*                    value, read at the clocked slicer's sampling instants)
*  dac_vref_o_pp_mv  reported: the other output while code_e steps
*  dac_vref_o_settle_ns  reported: when vref_o is back within 0.5 LSB

.control
set num_threads=1
let vdq = @vq[dc]
set svdd = "$&vdq"

* ---- DC transfer: all 64 codes of each tree (the slicers' clocks sit at
* their t=0 values)
dc vncode_e 0.5 63.5 1
let ve = v(vref_e)/$svdd
let ivq = -i(vq)*1e6
let ivmax = vecmax(ivq)
let vmr = v(vmid)/$svdd
let vm = vmr[0]
let lsb = (ve[63] - ve[0])/63
let dnl = (ve[1,63] - ve[0,62])/lsb - 1
let idx = vector(64)
let inl = (ve - ve[0] - idx*lsb)/lsb
let dnlw = vecmax(abs(dnl))
let inlw = vecmax(abs(inl))
let c4 = ve[4]
let c39 = ve[39]
let c0 = ve[0]
let c63 = ve[63]
set sv63 = "$&c63"
let lsbmv = lsb*$svdd*1000
set slsb = "$&lsb"
echo "dac table (vref_e): index, vref_e/VDDQ, INL (LSB); then DNL (LSB) of step k -> k+1"
print ve inl
print dnl
echo "dac_lsb_mv = $&lsbmv"
echo "dac_dnl_lsb = $&dnlw"
echo "dac_inl_lsb = $&inlw"
echo "dac_code0_ratio = $&c0"
echo "dac_code4_ratio = $&c4"
echo "dac_code39_ratio = $&c39"
echo "dac_code63_ratio = $&c63"
echo "dac_ladder_ua = $&ivmax"
echo "vmid_ratio = $&vm"
let vo = v(vref_o)/$svdd
let eom = vecmax(abs(vo - ve))/lsb
echo "dac_eo_mismatch_lsb = $&eom"
print vo

* ---- output resistance of vref_e: 1 uA in, at codes 0, 4, 8, 10, 12, 16, 39, 63
set rmax = 0
foreach cd 0.5 4.5 8.5 10.5 12.5 16.5 39.5 63.5
  alter vncode_e dc = $cd
  alter iinj dc = 0
  op
  let v0 = v(vref_e)
  set sv0 = "$&v0"
  alter iinj dc = 1e-6
  op
  let ro = (v(vref_e) - $sv0)/1e-6/1000
  echo "dac_rout at code $cd - 0.5: $&ro kohm"
  let rr = $rmax
  if ro > rr
    let rr = ro
  end
  set rmax = "$&rr"
end
alter iinj dc = 0
alter vncode_e dc = 0.5
echo "dac_rout_kohm = $rmax"

* ---- settling: code_e 0 -> 63 at tstep (5 ns), the even slicer clocked at
* 800 MHz throughout. vref_e is read as the slicer reads it, 15 ps before each
* rising clock edge starts (samples n = 4 .. 86, 5 to 108 ns); final = the
* DC value at code 63 from the sweep above (the kick moves the sampled value by
* < 0.1 LSB); settled = every later sample within 0.5 LSB of it. A step not
* settled by 100 ns prints 999. vref_o (code 39) is read at the same instants
* against its value just before the step. (A final taken from the run's own
* last samples read 28 ns: the ladder was still moving; see the notes.)
alterparam tie=0
reset
tran 20p 110n 0 50p
let vfs = $sv63*$svdd
set svfin = "$&vfs"
meas tran vob0 find v(vref_o) at=4.985n
set svo0 = "$&vob0"
set lastbad = -1
set lastbado = -1
let eomax = 0
let n = 4
while n < 87
  let tsn = 0.5e-9 + n*1.25e-9 - 15e-12
  set stsn = "$&tsn"
  meas tran vsn find v(vref_e) at=$stsn
  let e = abs(vsn - $svfin)/($slsb*$svdd)
  if e > 0.5
    set lastbad = "$&n"
  end
  meas tran vso find v(vref_o) at=$stsn
  let eo = abs(vso - $svo0)/($slsb*$svdd)
  if eo > 0.5
    set lastbado = "$&n"
  end
  let n = n + 1
end
let ts = (($lastbad + 1)*1.25e-9 + 0.5e-9 - 15e-12 - 5e-9)*1e9
if $lastbad > 84
  let ts = 999
end
let tso = (($lastbado + 1)*1.25e-9 + 0.5e-9 - 15e-12 - 5e-9)*1e9
if $lastbado > 84
  let tso = 999
end
if $lastbado < 0
  let tso = 0
end
echo "dac_settle_ns = $&ts"
echo "dac_vref_o_settle_ns = $&tso"
meas tran vlast find v(vref_e) at=107.985n
let vfo = vlast/$svdd
echo "dac_code63_ratio_at_108ns = $&vfo"
meas tran vob max v(vref_o) from=5n to=110n
meas tran voa min v(vref_o) from=5n to=110n
let xt = (vob - voa)*1000
echo "dac_vref_o_pp_mv = $&xt"
.endc
.end
