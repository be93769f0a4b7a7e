* condax pad assemblies
.subckt condax_pad dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3
+ odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 pad vdd vddq vddq_odt vss
* driver; slew3 is not used by this tx_drv
XDRV dq_i oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 duty0 duty1 duty2 duty3 drv pu2 pu4 vdd vddq vss tx_drv
Cw_pu2 pu2 vss 10f $ wire: pre-driver to two leg gates, 50 um
Cw_pu4 pu4 vss 20f $ wire: pre-driver to four leg gates, 100 um
Rw_pad drv pad 0.5 $ wire: driver to pad, 50 um of wide metal
* six ODT legs, two on pu2 and four on pu4
XO1 pad pu2 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq_odt vss odt_leg
XO2 pad pu2 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq_odt vss odt_leg
XO3 pad pu4 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq_odt vss odt_leg
XO4 pad pu4 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq_odt vss odt_leg
XO5 pad pu4 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq_odt vss odt_leg
XO6 pad pu4 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq_odt vss odt_leg
XESD pad vddq vss pad_esd
.ends condax_pad

.subckt condax_zq odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 zq_on_b wclk vmid
+ zq_hi zq vdd vddq vss
XOZQ zq zq_on_b odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 vddq vss odt_leg
XESD zq vddq vss pad_esd
Rw_zq zq zq_in 2 $ wire: pad to comparator, 200 um of narrow metal
Cw_zq zq_in vss 20f
Rw_wz wclk wclk_z 10 $ wire: logic clock to the ZQ comparator, 100 um
Cw_wz wclk_z vss 20f
Rw_vm vmid vmid_in 10 $ wire: vmid to the comparator, 100 um
Cw_vm vmid_in vss 20f
XSLZ zq_in vmid_in wclk_z zq_hi zq_hib vdd vss slicer
.ends condax_zq
