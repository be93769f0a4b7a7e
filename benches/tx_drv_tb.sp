* tx_drv DC bench: pull-down against pd_code in the calibration state, two-leg level
.include header.spice
.include cells.spice
* ---- options
.options itl1=400
.nodeset v(pad)={0.5*vdd} v(xpad.xdrv.sg1)={vdd} v(xpad.xdrv.pdg)={vdd} v(xpad.xdrv.sg3)={vdd} v(xpad.pu_b4)=0 v(xpad.pu_b2)=0 $ start guess: the calibration state
* ---- parameters
.param odtv=1 odt2v=0
* ---- forces
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqo vddq_odt 0 {vdd} $ the ODT legs' rail: in DC their current is the pull-down's
* static controls through 1 kohm (logic outputs): oe 1, dq_i 0 (drive low),
* slew 8, duty 8, odt_code 32
vhi hi 0 {vdd}
rhi hi h 1k
vlo lo 0 0
rlo lo l 1k
vodt odts 0 {odtv*vdd}
rodt odts odt_en 1k
vodt2 odt2s 0 {odt2v*vdd}
rodt2 odt2s odt2_en 1k
* pd_code as a voltage, swept by .dc; the bench turns it into six bit levels
vcv cv 0 32
bc0 pc0 0 v = {vdd}*(floor(v(cv)+0.25)-2*floor((v(cv)+0.25)/2))
bc1 pc1 0 v = {vdd}*(floor((v(cv)+0.25)/2)-2*floor((v(cv)+0.25)/4))
bc2 pc2 0 v = {vdd}*(floor((v(cv)+0.25)/4)-2*floor((v(cv)+0.25)/8))
bc3 pc3 0 v = {vdd}*(floor((v(cv)+0.25)/8)-2*floor((v(cv)+0.25)/16))
bc4 pc4 0 v = {vdd}*(floor((v(cv)+0.25)/16)-2*floor((v(cv)+0.25)/32))
bc5 pc5 0 v = {vdd}*(floor((v(cv)+0.25)/32)-2*floor((v(cv)+0.25)/64))
* ---- device under test: the pad assembly, nothing else on the pad
XPAD l h odt_en odt2_en pc0 pc1 pc2 pc3 pc4 pc5 l l l h l l l h l l l l l h pad vdd vddq vddq_odt 0 condax_pad
* ---- measures
* pd_ohm_mid                 pull-down at code 32 (about 40 at tt)
* pd_trim_max_step_pct       largest step over all 63, % of 40 ohm: at most 2
* pd_trim_monotonic          1 = R falls at every code step
* pd_code_for_40             the code nearest 40 ohm (inside 0..63 at every corner)
* pd_trim_step_at_40_pct     step at that code, % of 40 ohm
* pd_cal_pad_ratio_at_40     pad level over VDDQ at that code (about 0.5: calibration state)
* two_leg_vol_ratio          odt2_en with the four-leg group off, code 32: about 0.25
* ---- control
.control
set num_threads=1
echo "tx_drv_tb: pull-down against 64 codes, calibration state"
dc vcv 0 63 1
let ohm = v(pad)/(-i(vvddqo))
let rat = v(pad)/v(vddq)
let k = 0
let smax = 0
let s40 = 0
let dmin = 1e9
let mono = 1
let c40 = 0
while k < 64
  let r = ohm[k]
  echo "table code $&k ohm $&r"
  if k > 0
    let st = 100*(ohm[k-1]-ohm[k])/40
    if st <= 0
      let mono = 0
    end
    if abs(st) > smax
      let smax = abs(st)
    end
  end
  if abs(ohm[k]-40) < dmin
    let dmin = abs(ohm[k]-40)
    let c40 = k
  end
  let k = k + 1
end
if c40 > 0
  let s40 = 100*(ohm[c40-1]-ohm[c40])/40
else
  let s40 = 100*(ohm[0]-ohm[1])/40
end
let r32 = ohm[32]
let r0 = ohm[0]
let r63 = ohm[63]
let rat40 = rat[c40]
echo "pd_ohm_mid = $&r32"
echo "pd_ohm_code0 = $&r0"
echo "pd_ohm_code63 = $&r63"
echo "pd_trim_max_step_pct = $&smax"
echo "pd_trim_monotonic = $&mono"
echo "pd_code_for_40 = $&c40"
echo "pd_trim_step_at_40_pct = $&s40"
echo "pd_cal_pad_ratio_at_40 = $&rat40"
echo "tx_drv_tb: two-leg level"
alterparam odtv = 0
alterparam odt2v = 1
reset
alter vcv dc = 32
op
let ratio = v(pad)/v(vddq)
echo "two_leg_vol_ratio = $&ratio"
.endc
.end
