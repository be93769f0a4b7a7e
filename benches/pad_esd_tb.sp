* pad_esd bench: pad capacitance against pad voltage, and leakage
.include header.spice
.include cells.spice
* ---- parameters
.param vpad=0.9
* ---- forces: vddq; the pad is biased and probed through a 50 ohm source
* impedance (admittance is taken at the pad node, so the 50 ohm drops out)
vq vddq 0 {vdd}
vs vss 0 0
vp src 0 dc {vpad} ac 1
rs src pad 50
* ---- device under test
XESD pad vddq vss pad_esd
* ---- loads: none (the pin alone)
* ---- measures
* pad_cap_ff_0v9, pad_cap_ff_1v35, pad_cap_ff_1v8: budget 200 fF +- 10% (180 .. 220 fF)
* pad_leak_ua: leakage from the pad into both rails at 1.8 V (budget: < 1 uA, reverse diodes)
* ---- control
.control
set num_threads=1
foreach v 0.9 1.35 1.8
  alterparam vpad=$v
  reset
  ac lin 1 10meg 10meg
  let y = -i(vp)/v(pad)
  let cr = imag(y)/(2*pi*10e6)*1e15
  if $v = 0.9
    echo "pad_cap_ff_0v9 = $&cr"
  end
  if $v = 1.35
    echo "pad_cap_ff_1v35 = $&cr"
  end
  if $v = 1.8
    echo "pad_cap_ff_1v8 = $&cr"
  end
end
alterparam vpad=1.8
reset
op
* leakage is read at the rails (what the diodes pass into vddq and vss): the kit's
* pd2nw diode model settles its anode ~1 mV off at the op, which through the
* 50 ohm source would read as a false ~6 uA (doc/notes/odt_leg.md)
let il = (i(vq) + i(vs))*1e6
echo "pad_leak_ua = $&il"
.endc
.end
