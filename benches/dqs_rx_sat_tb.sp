* dqs_rx_sat_tb: the receiver's input pair and tail in saturation, 1.1 to 1.6 V
* Figures and the limits they check (doc/notes/dqs.md, C2):
*   rx_pair_margin_mv_cmN  Vds - Vdsat of the input nfet XM1, both legs at the
*                          common mode N (1v1, 1v35, 1v6), en high        > 0
*   rx_tail_margin_mv_cmN  Vds - Vdsat of the tail XMt at the same points  > 0
*   rx_pair_margin_mv, rx_tail_margin_mv  the smallest over the three     > 0
*   rx_o1_v_cmN            the load resistor's node o1 (information)
.include header.spice
.include cells.spice

* ---- options
.options klu=0

* ---- forces
vsup vdd 0 {vdd}
vgnd vss 0 0
vt dqs_t 0 dc 1.35
vc dqs_c 0 dc 1.35
ven en 0 {vdd}

* ---- device under test
xrx dqs_t dqs_c en dqs dqsb vdd vss dqs_rx

* ---- measures (in .control)
.control
set num_threads=1
let pmin = 10
let tmin = 10
foreach cm 1.1 1.35 1.6
  alter vt dc = $cm
  alter vc dc = $cm
  op
  let vp = v(xrx.o1) - v(xrx.tail) - @m.xrx.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let vtl = v(xrx.tail) - @m.xrx.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  let pmv = 1000*vp
  let tmv = 1000*vtl
  let o1v = v(xrx.o1)
  if vp lt pmin
    let pmin = vp
  end
  if vtl lt tmin
    let tmin = vtl
  end
  set tag = "$cm"
  if $cm eq 1.1
    set tag = "1v1"
  end
  if $cm eq 1.35
    set tag = "1v35"
  end
  if $cm eq 1.6
    set tag = "1v6"
  end
  echo "rx_pair_margin_mv_cm$tag = $&pmv"
  echo "rx_tail_margin_mv_cm$tag = $&tmv"
  echo "rx_o1_v_cm$tag = $&o1v"
end
let pminmv = 1000*pmin
let tminmv = 1000*tmin
echo "rx_pair_margin_mv = $&pminmv"
echo "rx_tail_margin_mv = $&tminmv"
.endc
.end
