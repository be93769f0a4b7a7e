* odt_leg bench: resistance against trim code, linearity, pad and on_b capacitance
.include header.spice
.include cells.spice
* ---- parameters
.param code=32
.param vpadf={vdd/2}
.param onb=0
.param rforce=1
* ---- forces
* vddq and vss rails; trim bits are static, each through 1 kohm (a logic output);
* bit k of code = floor(code/2^k) - 2*floor(code/2^(k+1))
vq vddq 0 {vdd}
vs vss 0 0
vt0 t0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k
* on_b: a pre-driver stand-in, 50 ohm source with a 60 ps edge (only the
* transient uses the pulse; DC runs take onb)
von onbs 0 dc {onb} pulse({vdd} 0 100p 60p 60p 2n 4n) ac 1
ron onbs on_b 50
* pad force: 1 ohm from a source (DC and .ac runs); R is taken from v(pad)
vpf padf 0 dc {vpadf} ac 1
* ---- device under test
XGATE on_b trim0 trim1 trim2 trim3 trim4 trim5 gb g0 g1 g2 g3 g4 g5 vddq vss odt_gate n=1
XLEG pad gb g0 g1 g2 g3 g4 g5 vddq vss odt_leg
* ---- loads: the board's 240 ohm (rzq) to ground, always there; DC and .ac runs
* force the pad through 1 ohm over it (the leg's R is taken from vddq's current),
* the transient opens the force (rforce = 1e12)
rpf padf pad {rforce}
rld pad rlb {rzq}
vil rlb vss 0
* ---- measures (budgets)
* leg_ohm_code32     ~240 ohm at tt (near mid-code)
* leg_ohm_code0      >= 240 ohm x (1 + ff spread) .. the ff end of the range
* leg_ohm_code63     <= 240 ohm x (1 - ss spread) .. the ss end of the range
* leg_code_240       the code nearest 240 ohm (0 < code < 63 at every corner: range covers the spread)
* leg_max_step_pct   largest adjacent step over all codes, % of 240 ohm: <= 2
* leg_step_240_pct   step at the 240-ohm code, % of 240 ohm: <= 2
* leg_monotonic      1 = R falls at every code step
* leg_lin_err_pct    worst |R(pad)/R(VDDQ/2) - 1| over pad 0.9 .. 1.78 V at the 240-ohm code: <= 5
* leg_poly_pct       poly share of R at the 240-ohm code, pad = VDDQ/2: >= 60
* leg_pad_cap_ff     pad capacitance of one leg, off (on_b high), pad 1.35 V, at 800 MHz and at 10 MHz
* leg_onb_cap_ff     on_b load of the leg with its odt_gate (n=1): charge drawn on a full on_b fall / VDDQ
* leg_ton_ps         on_b falling (50%) to pad current at 90% of final through odt_gate, 240 ohm load (information)
* ---- control
.control
set num_threads=1
* -- R against code, pad = VDDQ/2, leg on
let rtab = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  op
  let rtab[k] = (v(vddq) - v(pad)) / (-i(vq))
  let k = k + 1
end
let r32 = rtab[32]
let r0 = rtab[0]
let r63 = rtab[63]
echo "leg_ohm_code32 = $&r32"
echo "leg_ohm_code0 = $&r0"
echo "leg_ohm_code63 = $&r63"
let best = 0
let bdev = 1e9
let maxstep = 0
let mono = 1
let k = 0
while k < 64
  let dev = abs(rtab[k] - 240)
  if dev < bdev
    let bdev = dev
    let best = k
  end
  if k > 0
    let st = rtab[k-1] - rtab[k]
    if st <= 0
      let mono = 0
    end
    if abs(st) > maxstep
      let maxstep = abs(st)
    end
  end
  let rk = rtab[k]
  echo "table code $&k ohm $&rk"
  let k = k + 1
end
let steppct = maxstep / 240 * 100
if best > 0
  let st240 = (rtab[best-1] - rtab[best]) / 240 * 100
else
  let st240 = (rtab[0] - rtab[1]) / 240 * 100
end
echo "leg_code_240 = $&best"
echo "leg_max_step_pct = $&steppct"
echo "leg_step_240_pct = $&st240"
echo "leg_monotonic = $&mono"
* -- linearity at the 240-ohm code: pad swept 0.9 .. vdd-0.02 V
set bestv = $&best
alterparam code = $bestv
reset
op
let rmid = (v(vddq) - v(pad)) / (-i(vq))
set rmidv = $&rmid
let vpoly = v(xleg.nb) - v(pad)
let polypct = vpoly / (v(vddq) - v(pad)) * 100
echo "leg_poly_pct = $&polypct"
let vtop = v(vddq) - 0.02
set vtopv = $&vtop
dc vpf 0.9 $vtopv 0.02
let rv = (v(vddq) - v(pad)) / (-i(vq))
let lerr = abs(rv / $rmidv - 1) * 100
let lin = maximum(lerr)
echo "leg_lin_err_pct = $&lin"
* -- pad capacitance, leg off (on_b high), code 32, pad 1.35 V
alterparam code = 32
alterparam onb = $vtopv
alterparam vpadf = 1.35
reset
ac lin 1 800meg 800meg
let cp800 = imag(-i(vpf) / v(pad)) / (2*pi*800e6) * 1e15
echo "leg_pad_cap_ff = $&cp800"
ac lin 1 10meg 10meg
let cp10 = imag(-i(vpf) / v(pad)) / (2*pi*10e6) * 1e15
echo "leg_pad_cap_10meg_ff = $&cp10"
* -- transient: on_b falls, 240 ohm load (the board's rzq), code 32
alterparam onb = 0
alterparam vpadf = 0
alterparam rforce = 1e12
reset
tran 1p 1.6n
let ild = i(vil)
let ifin = ild[length(ild)-1]
let i90 = 0.9 * ifin
let vh = 0.5 * v(vddq)[0]
meas tran t_onb when v(on_b)=$&vh fall=1
meas tran t_i90 when ild=$&i90 rise=1
let ton = (t_i90 - t_onb) * 1e12
echo "leg_ton_ps = $&ton"
meas tran qonb integ i(von) from=50p to=1.5n
let conb = qonb / v(vddq)[0] * 1e15
echo "leg_onb_cap_ff = $&conb"
let ronl = (v(vddq)[length(ild)-1] - v(pad)[length(ild)-1]) / ifin
echo "leg_ohm_into_rzq = $&ronl"
.endc
.end
