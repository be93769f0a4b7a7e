* dqs_dly bench: the clock buffer into 200 fF
* Runs codes 0 and 127 with 200 fF on each output (the buffer's sizing load, above
* the 156 fF of slicer clock, deserialiser and wire) and prints, for each code,
* the 20 to 80% edges of dqs_d (budget <= 80 ps at ss), its swing (full swing),
* and the duty the line adds to the spacing of dqs_d and dqs_db rising (<= 5 ps).
*   python3 benches/sim.py benches/dqs_dly_tb.sp --corner ss
* ---- include
.include header.spice
.include cells.spice
* ---- options
.options klu=1
* ---- parameters
.param tper=1.25n
.param tedge=80p
.param tstart=20p
* ---- forces
vsup vdd 0 {vdd}
vgnd vss 0 0
ven en_s 0 {vdd}
ren en_s en 1k
* Drive the strobe legs, POD levels through the DRAM's source
vdt st 0 pulse({vdd/2} {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
vdc sc 0 pulse({vdd} {vdd/2} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
rst st dqs_t {dram_ohm}
rsc sc dqs_c {dram_ohm}
cpt dqs_t 0 200f
cpc dqs_c 0 200f
* Set the code through 1 kohm, static each run
vk0 k0 0 dc 0
vk1 k1 0 dc 0
vk2 k2 0 dc 0
vk3 k3 0 dc 0
vk4 k4 0 dc 0
vk5 k5 0 dc 0
vk6 k6 0 dc 0
rk0 k0 code0 1k
rk1 k1 code1 1k
rk2 k2 code2 1k
rk3 k3 code3 1k
rk4 k4 code4 1k
rk5 k5 code5 1k
rk6 k6 code6 1k
* ---- device under test
Xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx
cw dqs vss 10f
cwb dqsb vss 10f
Xdly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss dqs_dly
* Load each output with the buffer's sizing load
cld dqs_d vss 200f
cldb dqs_db vss 200f
* ---- measures (second strobe cycle, after the static preamble)
* edge_rise_ps, edge_fall_ps  20 to 80% of dqs_d      <= 80 ps at ss
* swing_v                     max - min of dqs_d      full swing
* line_dcd_ps                 (dqsb -> dqs_db) - (dqs -> dqs_d), rising, 2nd edges   <= 5 ps
* ---- control
.control
set num_threads=1
save dqs dqsb dqs_d dqs_db
foreach code 0 127
  if $code eq 127
    foreach k 0 1 2 3 4 5 6
      alter vk$k dc = $vs
    end
  end
  echo "code $code"
  tran 1p 5.5n 0 10p
  let vh = 0.5*v(vdd)[0]
  let v20 = 0.2*v(vdd)[0]
  let v80 = 0.8*v(vdd)[0]
  meas tran tr2 when v(dqs_d)=$&vh rise=2
  meas tran tr20 when v(dqs_d)=$&v20 rise=2
  meas tran tr80 when v(dqs_d)=$&v80 rise=2
  meas tran tf80 when v(dqs_d)=$&v80 fall=2
  meas tran tf20 when v(dqs_d)=$&v20 fall=2
  meas tran vmax max v(dqs_d) from=$&tr2 to=5.5n
  meas tran vmin min v(dqs_d) from=$&tr2 to=5.5n
  meas tran tl trig v(dqs) val=$&vh rise=2 targ v(dqs_d) val=$&vh rise=2
  meas tran tlb trig v(dqsb) val=$&vh rise=2 targ v(dqs_db) val=$&vh rise=2
  let er = (tr80 - tr20)*1e12
  let ef = (tf20 - tf80)*1e12
  let sw = vmax - vmin
  let dcd = (tlb - tl)*1e12
  echo "edge_rise_ps_code$code = $&er"
  echo "edge_fall_ps_code$code = $&ef"
  echo "swing_v_code$code = $&sw"
  echo "line_dcd_ps_code$code = $&dcd"
  let vv = v(vdd)[0]
  set vs = "$&vv"
  destroy all
end
rusage totalcputime
.endc
.end
