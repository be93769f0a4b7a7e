* condax_slice
.subckt condax_slice
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck0 ck90 ck180 ck270 dqs_ph0 dqs_ph1 wr_rst_b wclk
+ oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 dqs_oe dqs_odt_en
+ odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 zq_on_b zq_hi
+ vref_e0 vref_e1 vref_e2 vref_e3 vref_e4 vref_e5
+ vref_o0 vref_o1 vref_o2 vref_o3 vref_o4 vref_o5
+ dqs_en dqs_code0 dqs_code1 dqs_code2 dqs_code3 dqs_code4 dqs_code5 dqs_code6
+ rd_rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk
+ dq dqs_t dqs_c zq vdd vddq vddq_odt vss

* ---- write path: serialiser to the three drivers
XSER d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck0 ck90 ck180 ck270
+ dqs_ph0 dqs_ph1 wr_rst_b wclk dq_o dqs_o dqs_ob vdd vss tx_ser
Cw_dqo dq_o vss 20f $ wire: serialiser to DQ pre-driver, 100 um
Cw_dqso dqs_o vss 20f $ wire: serialiser to DQS_t pre-driver, 100 um (equal to dqs_ob)
Cw_dqsob dqs_ob vss 20f $ wire: serialiser to DQS_c pre-driver, 100 um

* ---- the three pads (driver, six ODT legs, pad_esd)
XPAD_DQ dq_o oe odt_en odt2_en pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 dq vdd vddq vddq_odt vss condax_pad
XPAD_T dqs_o dqs_oe dqs_odt_en vss pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 dqs_t vdd vddq vddq_odt vss condax_pad
XPAD_C dqs_ob dqs_oe dqs_odt_en vss pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5
+ slew0 slew1 slew2 slew3 duty0 duty1 duty2 duty3 odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 dqs_c vdd vddq vddq_odt vss condax_pad

* ---- ZQ: one leg against the board's 240 ohm, the ZQ comparator on vmid
XZQ odt_code0 odt_code1 odt_code2 odt_code3 odt_code4 odt_code5 zq_on_b wclk vmid zq_hi zq vdd vddq vss condax_zq

* ---- read path: Vref DAC, two slicers, DQS receiver, delay, deserialiser
XDAC vref_e0 vref_e1 vref_e2 vref_e3 vref_e4 vref_e5 vref_o0 vref_o1 vref_o2 vref_o3 vref_o4 vref_o5
+ vref_e vref_o vmid vddq vss vref_dac
Rw_ve vref_e vref_e_in 10 $ wire: DAC to even slicer, 100 um
Cw_ve vref_e_in vss 20f
Rw_vo vref_o vref_o_in 10 $ wire: DAC to odd slicer, 100 um
Cw_vo vref_o_in vss 20f
Rw_dqin dq dq_in 5 $ wire: pad to both slicers, 50 um of wide metal
Cw_dqin dq_in vss 10f
XSLE dq_in vref_e_in dqs_d_e qe qeb vdd vss slicer
XSLO dq_in vref_o_in dqs_db_o qo qob vdd vss slicer
Cw_qe qe vss 10f $ wire: even slicer to deserialiser, 50 um
Cw_qo qo vss 10f $ wire: odd slicer to deserialiser, 50 um

XDRX dqs_t dqs_c dqs_en dqs_r dqsb_r vdd vss dqs_rx
Cw_dqsr dqs_r vss 10f $ wire: receiver to delay line, 50 um
Cw_dqsbr dqsb_r vss 10f
XDLY dqs_r dqsb_r dqs_code0 dqs_code1 dqs_code2 dqs_code3 dqs_code4 dqs_code5 dqs_code6
+ dqs_d dqs_db vdd vss dqs_dly
Rw_de dqs_d dqs_d_e 10 $ wire: delay line to even slicer and deserialiser, 100 um
Cw_de dqs_d_e vss 20f
Rw_do dqs_db dqs_db_o 10 $ wire: delay line to odd slicer and deserialiser, 100 um
Cw_do dqs_db_o vss 20f
XDES qe qo dqs_d_e dqs_db_o rd_rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss rx_deser
.ends condax_slice
