* tx_drv DC bench: pull-down impedance against pd_code (R9), two-leg level, input and pad capacitance
.include header.spice
.include cells.spice
* ---- parameters
.param code=32 dqv=0 oev=1 odtv=0 odt2v=0 vpad=0.9
.param trimc=32
.options itl1=400 gminsteps=0 $ DC op: straight to source stepping (dynamic gmin stepping does not converge on this pad assembly)
* ---- forces / sources
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqo vddqo 0 {vdd} $ ODT legs' own supply (termination current kept apart)
vdqs dqs 0 {(1-dqv)*vdd} $ the bench inverter inverts: dq_i = dqv
* dq_i from a bench inverter (sized like the serialiser's output stage) through 50 ohm
rdqs dqs dqsr 50
XBP dqin dqsr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN dqin dqsr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdqa dq_i dqin dc 0 ac 0 $ zero volts; AC probe for the dq_i input capacitance
voe oe 0 {oev*vdd}
vodt odt_en 0 {odtv*vdd}
vodt2 odt2_en 0 {odt2v*vdd}
vcv cv 0 {code} $ code as a voltage, swept by .dc; the bench turns it into six bit levels
bc0 pc0 0 v = {vdd}*(floor(v(cv)+0.25)-2*floor((v(cv)+0.25)/2))
bc1 pc1 0 v = {vdd}*(floor((v(cv)+0.25)/2)-2*floor((v(cv)+0.25)/4))
bc2 pc2 0 v = {vdd}*(floor((v(cv)+0.25)/4)-2*floor((v(cv)+0.25)/8))
bc3 pc3 0 v = {vdd}*(floor((v(cv)+0.25)/8)-2*floor((v(cv)+0.25)/16))
bc4 pc4 0 v = {vdd}*(floor((v(cv)+0.25)/16)-2*floor((v(cv)+0.25)/32))
bc5 pc5 0 v = {vdd}*(floor((v(cv)+0.25)/32)-2*floor((v(cv)+0.25)/64))
vc5a pd_code5 pc5 dc 0 ac 0 $ AC probe for a code pin (the MSB)
vsl slew 0 {vdd}
vdu0 du0 0 0
vdu1 du1 0 {vdd}
* ---- device under test (slew 7, duty 8 irrelevant at DC)
XDUT dq_i oe odt_en odt2_en pc0 pc1 pc2 pc3 pc4 pd_code5 slew slew slew du0 du0 du0 du1 drv pu_b2 pu_b4 vdd vddq 0 tx_drv
vipd drv pad dc 0 $ pull-down current probe
* ---- loads: the pad assembly (pad_esd + six odt_leg at trim 32)
vt5 t5 0 {vdd}
XPAD pad vddq 0 pad_esd
XO1 pad pu_b2 0 0 0 0 0 t5 vddqo 0 odt_leg
XO2 pad pu_b2 0 0 0 0 0 t5 vddqo 0 odt_leg
XO3 pad pu_b4 0 0 0 0 0 t5 vddqo 0 odt_leg
XO4 pad pu_b4 0 0 0 0 0 t5 vddqo 0 odt_leg
XO5 pad pu_b4 0 0 0 0 0 t5 vddqo 0 odt_leg
XO6 pad pu_b4 0 0 0 0 0 t5 vddqo 0 odt_leg
* pad force (switched in by the control section) and the unterminated line's far-end cap
vpadf padf 0 dc {vpad} ac 0
rpadf padf pad 1e-3
cfar pad 0 200f
* ---- measures (control section)
* pd_ohm_mid: 40 ohm at code 32 (budget: near mid-code at tt)
* pd_ohm_code0 / code63: range about +-30% around 40 ohm (every corner must reach 40)
* pd_trim_max_step_pct <= 2 (literal: over all 63 steps); pd_trim_monotonic = 1 (review R9)
* pd_trim_max_step_in_28_52_pct <= 2 (steps inside +-30% of 40 ohm); pd_trim_step_at_40_pct <= 2 (at the code nearest 40 ohm)
* two_leg_vol_ratio against 40/(40+120) = 0.25
.control
set num_threads=1
set wr_singlescale
dc vcv 0 63 1
let ohm = -v(pad)/i(vipd)
let k = 0
let smax = 0
let sin = 0
let s40 = 0
let dmin = 1e9
let mono = 1
while k < 64
  let r = ohm[k]
  echo "pd_code_$&k = $&r"
  if k > 0
    let st = 100*(ohm[k-1]-ohm[k])/40
    if st <= 0
      let mono = 0
    end
    if abs(st) > smax
      let smax = abs(st)
    end
    if ohm[k-1] <= 52
      if ohm[k] >= 28
        if abs(st) > sin
          let sin = abs(st)
        end
      end
    end
    if abs(ohm[k]-40) < dmin
      let dmin = abs(ohm[k]-40)
      let s40 = abs(st)
      let c40 = k
    end
  end
  let k = k + 1
end
let r32 = ohm[32]
let r0 = ohm[0]
let r63 = ohm[63]
echo "pd_ohm_mid = $&r32"
echo "pd_ohm_code0 = $&r0"
echo "pd_ohm_code63 = $&r63"
echo "pd_trim_max_step_pct = $&smax"
echo "pd_trim_monotonic = $&mono"
echo "pd_trim_max_step_in_28_52_pct = $&sin"
echo "pd_code_for_40 = $&c40"
echo "pd_trim_step_at_40_pct = $&s40"
* small-signal slope at code 32 around VDDQ/2 (information)
alterparam code = 32
alterparam vpad = 0.85
reset
op
let i1 = -i(vipd)
set i1v = "$&i1"
alterparam vpad = 0.95
reset
op
let i2 = -i(vipd)
let rs = 0.1/(i2-$i1v)
echo "pd_ohm_mid_slope = $&rs"
* VOL-range linearity: R at 0.45 V and 1.35 V pad (information)
alterparam vpad = 0.45
reset
op
let rlo = -v(pad)/i(vipd)
echo "pd_ohm_mid_at_045 = $&rlo"
* input capacitance of dq_i and of pd_code5 (AC, 100 MHz), pad held at 0.9 V
alterparam vpad = 0.9
reset
alter vdqa ac = 1
ac lin 1 100meg 100meg
let cdq = abs(imag(i(vdqa)))/(2*pi*100e6)*1e15
echo "cin_dq_i_ff = $&cdq"
alter vdqa ac = 0
alter vc5a ac = 1
ac lin 1 100meg 100meg
let ccode = abs(imag(i(vc5a)))/(2*pi*100e6)*1e15
echo "cin_pd_code5_ff = $&ccode"
alter vc5a ac = 0
* pad capacitance the driver adds (pull-down off: oe=0), at pad 0.9 and 1.8 V
alterparam oev = 0
alterparam vpad = 0.9
reset
alter vpadf ac = 1
ac lin 1 100meg 100meg
let cpad = abs(imag(i(vipd)))/(2*pi*100e6)*1e15
echo "drv_pad_cap_ff_at_0v9 = $&cpad"
alterparam vpad = 1.8
reset
alter vpadf ac = 1
ac lin 1 100meg 100meg
let cpad2 = abs(imag(i(vipd)))/(2*pi*100e6)*1e15
echo "drv_pad_cap_ff_at_1v8 = $&cpad2"
* two-leg level: oe=1, dq_i=0, odt2_en=1, odt_en=0, no far-end termination (pad force removed)
alterparam oev = 1
alterparam odt2v = 1
reset
alter rpadf r = 1e12
op
let ratio = v(pad)/v(vddq)
let err = ratio - 0.25
echo "two_leg_vol_ratio = $&ratio"
echo "two_leg_vol_ratio_err = $&err"
.endc
.end
