* CONDAX bench: DRAM end of a DQ or DQS line (behavioural; bench side, not the IP).
* Hand-written (not generated). Checked by tests/test_channel.py (levels, impedance,
* high impedance, edge time); see doc/notes/channel.md for what was run.
*
* dram_dq pad data drv_en rtt_en vddq vss   params: ohm=40
*   data    PWL from the lane, 0 .. vddq with 80 ps edges: the bit to drive
*   drv_en  high (> vddq/2) = POD driver on: pull-up of ohm to vddq while data is
*           high, pull-down of ohm to vss while data is low
*   rtt_en  high = termination of ohm to vddq
*   both low = high impedance (only the 200 fF pad capacitance)
* The enables are meant to be static in a run (smooth tanh control, 20 mV wide).
* The driver is two conductances, G_up = s/ohm to vddq and G_dn = (1-s)/ohm to
* vss, with s = data/vddq clipped to 0..1: its Thevenin equivalent is s*vddq
* behind exactly ohm at every instant, so the pad edge follows the data edge
* (80 ps) into a matched line, and the supply currents go to the right rails.
* The lane passes ohm={dram_ohm} (the corner's .param in the header).
.subckt dram_dq pad data drv_en rtt_en vddq vss ohm=40
Bdq_up pad vddq I = (0.5 + 0.5*tanh((v(drv_en,vss) - 0.5*v(vddq,vss))/0.02))
+ * min(max(v(data,vss)/max(v(vddq,vss),0.1), 0), 1) * v(pad,vddq) / ohm
Bdq_dn pad vss I = (0.5 + 0.5*tanh((v(drv_en,vss) - 0.5*v(vddq,vss))/0.02))
+ * (1 - min(max(v(data,vss)/max(v(vddq,vss),0.1), 0), 1)) * v(pad,vss) / ohm
Bdq_rtt pad vddq I = (0.5 + 0.5*tanh((v(rtt_en,vss) - 0.5*v(vddq,vss))/0.02)) * v(pad,vddq) / ohm
Cdq_pad pad vss 200f
.ends dram_dq
