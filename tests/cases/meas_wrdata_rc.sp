* meas test case: a known pulse into an RC, and a 1 mA DC load on a 1.8 V source.
* Run: ngspice -b meas_wrdata_rc.sp  (writes meas_wrdata_rc.txt and meas_wrdata_noscale.txt)
* v(a): 0 to 1.8 V in 100 ps from t = 0, high for 1 ns, falls in 100 ps: crosses 0.9 V at 50 ps and 1.15 ns.
* i(vs): -1 mA (ngspice: current into the + terminal; this source delivers 1.8 mW).
V1 a 0 PULSE(0 1.8 0 100p 100p 1n 2.2n)
R1 a b 1k
C1 b 0 100f
Vs vd 0 DC 1.8
Rl vd 0 1.8k
.control
tran 20p 2n
set wr_vecnames
wrdata meas_wrdata_noscale.txt v(a) v(b)
set wr_singlescale
wrdata meas_wrdata_rc.txt v(a) v(b) i(vs)
.endc
.end
