* condax pad assemblies
.subckt condax_pad dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3
+ odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 pad vdd vddq vddq_odt vss
* drive the pad
XDRV dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 drv pu_b2 pu_b4 vdd vddq vss tx_drv
Cw_pu2 pu_b2 vss 10f $ wire: driver to the two-leg gate, 50 um
Cw_pu4 pu_b4 vss 10f $ wire: driver to the four-leg gate, 50 um
Rw_pad drv pad 0.5 $ wire: driver to pad, 50 um of wide metal
* gate the two leg groups
XG2 pu_b2 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5
+ gb2 g20 g21 g22 g23 g24 g25 vddq vss odt_gate n=2
XG4 pu_b4 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5
+ gb4 g40 g41 g42 g43 g44 g45 vddq vss odt_gate n=4
Cw_gb2 gb2 vss 10f $ wire: gate to two legs, 50 um
Cw_g25 g25 vss 10f
Cw_g24 g24 vss 10f
Cw_gb4 gb4 vss 20f $ wire: gate to four legs, 100 um
Cw_g45 g45 vss 20f
Cw_g44 g44 vss 20f
* terminate with six ODT legs
XO1 pad gb2 g20 g21 g22 g23 g24 g25 vddq_odt vss odt_leg
XO2 pad gb2 g20 g21 g22 g23 g24 g25 vddq_odt vss odt_leg
XO3 pad gb4 g40 g41 g42 g43 g44 g45 vddq_odt vss odt_leg
XO4 pad gb4 g40 g41 g42 g43 g44 g45 vddq_odt vss odt_leg
XO5 pad gb4 g40 g41 g42 g43 g44 g45 vddq_odt vss odt_leg
XO6 pad gb4 g40 g41 g42 g43 g44 g45 vddq_odt vss odt_leg
* clamp the pad
XESD pad vddq vss pad_esd
.ends condax_pad

* calibrate against the ZQ resistor
.subckt condax_zq odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 zq_on_b wclk vmid
+ zq_hi zq vdd vddq vss
XGZ zq_on_b odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5
+ gbz gz0 gz1 gz2 gz3 gz4 gz5 vddq vss odt_gate n=1
XOZQ zq gbz gz0 gz1 gz2 gz3 gz4 gz5 vddq vss odt_leg
XESD zq vddq vss pad_esd
Rw_zq zq zq_in 2 $ wire: pad to comparator, 200 um of narrow metal
Cw_zq zq_in vss 20f
Rw_wz wclk wclk_z 10 $ wire: logic clock to the ZQ comparator, 100 um
Cw_wz wclk_z vss 20f
Rw_vm vmid vmid_in 10 $ wire: vmid to the comparator, 100 um
Cw_vm vmid_in vss 20f
XSLZ zq_in vmid_in wclk_z zq_hi zq_hib vdd vss slicer
.ends condax_zq
