* pin capacitance bench: one pad assembly, every leg and the driver off, and the read state
.include header.spice
.include cells.spice
* ---- options
.options itl1=400 gminsteps=0 $ DC op: straight to source stepping (gmin stepping fails on this deck)
* ---- parameters
.param lvl=0.5 dv=0.025 odt=0
* lvl is the pad level as a fraction of VDDQ; in the read state the source sits
* at 2 lvl - 1 so that 40 ohm of ODT against 40 ohm of source puts the pad near lvl
.param vs={lvl+odt*(lvl-1)} sw={(1+odt)*dv}
* ---- forces
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqo vddq_odt 0 {vdd} $ ODT legs' own rail
* static controls through 1 kohm (logic outputs): driver off (oe 0), dq_i 1,
* pd_code 32, slew 8, duty 8, odt_code 32, odt2_en 0, odt_en from odt
vhi hi 0 {vdd}
rhi hi h 1k
vlo lo 0 0
rlo lo l 1k
vodt odts 0 {odt*vdd}
rodt odts odt_en 1k
* the real source: 40 ohm, 100 ps ramps, 2 ns holds, swing 2 dv around the level
* (twice that at the source in the read state, where 40 ohm of ODT halves it)
vsrc src 0 pwl(0 {vdd*(vs-sw)} 2n {vdd*(vs-sw)} 2.1n {vdd*(vs+sw)} 4.1n {vdd*(vs+sw)})
rsrc src srcr 40
vip srcr pad 0 $ source current probe
* ---- device under test
XPAD h l odt_en l l l l l l h l l l h l l l h l l l l l h pad vdd vddq vddq_odt 0 condax_pad
* ---- measures
* pin_cap_off_pf: charge over swing, every leg and the driver off, the largest over pad
*   0.5, 0.75 and 1.0 VDDQ (budget: at most 1.0 pF at every corner, aim 0.6)
* pin_cap_read_pf: the same with the six legs on (read state, ODT on), the largest (printed)
* The resistive current (read state, leakage) is taken out as a line through the
* settled currents at the two holds; C = (charge of the rest) / (pad swing).
* ---- control
.control
set num_threads=1
let worst = vector(2)
foreach o 0 1
  let cw = 0
  foreach l 50 75 100
    let lv = $l/100
    alterparam odt = $o
    alterparam lvl = $&lv
    echo "pin_cap_tb: odt $o, level $l% of VDDQ"
    reset
    tran 5p 4.1n
    meas tran va find v(pad) at=1.99n
    meas tran vb find v(pad) at=4.09n
    meas tran ia find i(vip) at=1.99n
    meas tran ib find i(vip) at=4.09n
    let ires = ia + (ib-ia)*(v(pad)-va)/(vb-va)
    let ic = i(vip) - ires
    meas tran q integ ic from=2n to=4.09n
    let cpf = q/(vb-va)*1e12
    let vm = (va+vb)/2
    if $o = 0
      echo "pin_cap_off_pf_at_$l = $&cpf"
      echo "pin_level_off_v_at_$l = $&vm"
    else
      echo "pin_cap_read_pf_at_$l = $&cpf"
      echo "pin_level_read_v_at_$l = $&vm"
    end
    if cpf > cw
      let cw = cpf
    end
  end
  let worst[$o] = cw
end
let coff = worst[0]
let cread = worst[1]
echo "pin_cap_off_pf = $&coff"
echo "pin_cap_read_pf = $&cread"
.endc
.end
