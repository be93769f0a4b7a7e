* dqs_dly: 7-bit DQS delay line for CONDAX (SKY130, 1.8 V).
* Two matched paths (dqs -> dqs_d, dqsb -> dqs_db) of one design, sharing the
* code: the even slicer (dqs_d rising) and the odd one (dqs_db rising) see
* the same delay, so their spacing stays half a strobe cycle.
* Each path: a chain of 16 equal cells (two inverters each, both equally
* loaded); tap k = output of cell k. A buffer on every tap isolates the
* chain from the selection, so every cell sees the same load whatever the
* code. code6..code3 select the tap by a balanced 16:1 transmission-gate
* tree (four levels, an inverter after each of the first three): every tap
* goes through the same number and kind of stages. code2..code0 switch 4, 2
* and 1 unit loads (a transmission gate and a complementary pair of MOS gate
* capacitors, symmetric for both edges) onto the output stage's node;
* one unit is sized for 1/8 of a cell, so the fine range tracks the coarse step.
* delay(code) = insertion + (code >> 3) cells + (code & 7) units.
* The code must change only while dqs_rx.en is low (the strobe static).
* Sizes cite doc/sizing-tables.md (inverter delay table) and benches/dqs_dly_tb.sp.
.subckt dqs_dly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss

* ---- helper: chain / mux inverter (the unit of delay)
.subckt dqs_dly_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1 p/n for near-equal edges (inv_fo4 table); 2x minimum so a cell is ~2 stages at fan-out ~1.5
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum nfet
.ends dqs_dly_inv

* ---- helper: small inverter (tap buffer, the matching dummy)
.subckt dqs_dly_sinv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum 2:1 inverter: half the chain inverter's load
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
.ends dqs_dly_sinv

* ---- helper: code inverter (static)
.subckt dqs_dly_cinv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code complement, minimum size
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
.ends dqs_dly_cinv

* ---- helper: transmission gate, on when s is high (sb low)
.subckt dqs_dly_tg a b s sb vdd vss
XN a s b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on-resistance ~1.5 kohm with the pfet, against ~5 fF of the next node
XP a sb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the nfet so both edges pass alike around mid-rail
.ends dqs_dly_tg

* ---- helper: one delay cell; tap = buffered output for the selection tree
.subckt dqs_dly_cell in out tap vdd vss
Xi1 in m vdd vss dqs_dly_inv $ first inverter of the cell
Xi2 m out vdd vss dqs_dly_inv $ second inverter: drives the next cell and the tap buffer
Xdm m md vdd vss dqs_dly_sinv $ dummy on m, like the tap buffer: both inverters of the cell see fan-out 1.5, so the cell's rising and falling delays match
Xtb out tap vdd vss dqs_dly_sinv $ tap buffer (inverting): the tree's load never reaches the chain
.ends dqs_dly_cell

* ---- helper: one fine load unit: a TG onto a pair of MOS gate capacitors
.subckt dqs_dly_fu f s sb vdd vss
XTN f s u vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, R << unit delay / unit C
XTP f sb u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, equal to the nfet for both edges
XCN vss u vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet gate cap (inverted when u high); unit sized on the bench for 1/8 cell
XCP vdd u vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.175 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet gate cap (inverted when u low): together a near-flat C over the swing
.ends dqs_dly_fu

* ---- helper: one path (the dqs and the dqsb paths are two of these)
.subckt dqs_dly_path in out c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b c6 c6b vdd vss
* chain of 16 cells
Xc0 in o0 t0 vdd vss dqs_dly_cell
Xc1 o0 o1 t1 vdd vss dqs_dly_cell
Xc2 o1 o2 t2 vdd vss dqs_dly_cell
Xc3 o2 o3 t3 vdd vss dqs_dly_cell
Xc4 o3 o4 t4 vdd vss dqs_dly_cell
Xc5 o4 o5 t5 vdd vss dqs_dly_cell
Xc6 o5 o6 t6 vdd vss dqs_dly_cell
Xc7 o6 o7 t7 vdd vss dqs_dly_cell
Xc8 o7 o8 t8 vdd vss dqs_dly_cell
Xc9 o8 o9 t9 vdd vss dqs_dly_cell
Xc10 o9 o10 t10 vdd vss dqs_dly_cell
Xc11 o10 o11 t11 vdd vss dqs_dly_cell
Xc12 o11 o12 t12 vdd vss dqs_dly_cell
Xc13 o12 o13 t13 vdd vss dqs_dly_cell
Xc14 o13 o14 t14 vdd vss dqs_dly_cell
Xc15 o14 o15 t15 vdd vss dqs_dly_cell
Xend o15 oend vdd vss dqs_dly_inv $ dummy: the last cell sees the same load as the others
* level 1 (code3): taps 2j, 2j+1 -> a1_j, inverter -> b1_j
Xg1a0 t0 a1_0 c3b c3 vdd vss dqs_dly_tg
Xg1b0 t1 a1_0 c3 c3b vdd vss dqs_dly_tg
Xg1a1 t2 a1_1 c3b c3 vdd vss dqs_dly_tg
Xg1b1 t3 a1_1 c3 c3b vdd vss dqs_dly_tg
Xg1a2 t4 a1_2 c3b c3 vdd vss dqs_dly_tg
Xg1b2 t5 a1_2 c3 c3b vdd vss dqs_dly_tg
Xg1a3 t6 a1_3 c3b c3 vdd vss dqs_dly_tg
Xg1b3 t7 a1_3 c3 c3b vdd vss dqs_dly_tg
Xg1a4 t8 a1_4 c3b c3 vdd vss dqs_dly_tg
Xg1b4 t9 a1_4 c3 c3b vdd vss dqs_dly_tg
Xg1a5 t10 a1_5 c3b c3 vdd vss dqs_dly_tg
Xg1b5 t11 a1_5 c3 c3b vdd vss dqs_dly_tg
Xg1a6 t12 a1_6 c3b c3 vdd vss dqs_dly_tg
Xg1b6 t13 a1_6 c3 c3b vdd vss dqs_dly_tg
Xg1a7 t14 a1_7 c3b c3 vdd vss dqs_dly_tg
Xg1b7 t15 a1_7 c3 c3b vdd vss dqs_dly_tg
Xi1_0 a1_0 b1_0 vdd vss dqs_dly_inv
Xi1_1 a1_1 b1_1 vdd vss dqs_dly_inv
Xi1_2 a1_2 b1_2 vdd vss dqs_dly_inv
Xi1_3 a1_3 b1_3 vdd vss dqs_dly_inv
Xi1_4 a1_4 b1_4 vdd vss dqs_dly_inv
Xi1_5 a1_5 b1_5 vdd vss dqs_dly_inv
Xi1_6 a1_6 b1_6 vdd vss dqs_dly_inv
Xi1_7 a1_7 b1_7 vdd vss dqs_dly_inv
* level 2 (code4)
Xg2a0 b1_0 a2_0 c4b c4 vdd vss dqs_dly_tg
Xg2b0 b1_1 a2_0 c4 c4b vdd vss dqs_dly_tg
Xg2a1 b1_2 a2_1 c4b c4 vdd vss dqs_dly_tg
Xg2b1 b1_3 a2_1 c4 c4b vdd vss dqs_dly_tg
Xg2a2 b1_4 a2_2 c4b c4 vdd vss dqs_dly_tg
Xg2b2 b1_5 a2_2 c4 c4b vdd vss dqs_dly_tg
Xg2a3 b1_6 a2_3 c4b c4 vdd vss dqs_dly_tg
Xg2b3 b1_7 a2_3 c4 c4b vdd vss dqs_dly_tg
Xi2_0 a2_0 b2_0 vdd vss dqs_dly_inv
Xi2_1 a2_1 b2_1 vdd vss dqs_dly_inv
Xi2_2 a2_2 b2_2 vdd vss dqs_dly_inv
Xi2_3 a2_3 b2_3 vdd vss dqs_dly_inv
* level 3 (code5)
Xg3a0 b2_0 a3_0 c5b c5 vdd vss dqs_dly_tg
Xg3b0 b2_1 a3_0 c5 c5b vdd vss dqs_dly_tg
Xg3a1 b2_2 a3_1 c5b c5 vdd vss dqs_dly_tg
Xg3b1 b2_3 a3_1 c5 c5b vdd vss dqs_dly_tg
Xi3_0 a3_0 b3_0 vdd vss dqs_dly_inv
Xi3_1 a3_1 b3_1 vdd vss dqs_dly_inv
* level 4 (code6)
Xg4a0 b3_0 a4 c6b c6 vdd vss dqs_dly_tg
Xg4b0 b3_1 a4 c6 c6b vdd vss dqs_dly_tg
* fine stage: inverter onto f, 4 + 2 + 1 switched units
XFP f a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same device as the chain inverter, so unit delay tracks cell delay over corners
XFN f a4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the chain inverter's nfet
Xu0 f c0 c0b vdd vss dqs_dly_fu $ code0: one unit
Xu1a f c1 c1b vdd vss dqs_dly_fu $ code1: two units
Xu1b f c1 c1b vdd vss dqs_dly_fu
Xu2a f c2 c2b vdd vss dqs_dly_fu $ code2: four units
Xu2b f c2 c2b vdd vss dqs_dly_fu
Xu2c f c2 c2b vdd vss dqs_dly_fu
Xu2d f c2 c2b vdd vss dqs_dly_fu
* output driver: ~15 fF of slicer clock and deserialiser input
XOP out f vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives ~15 fF at fan-out ~4 from f; 2:1 p/n
XON out f vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 p/n
.ends dqs_dly_path

* ---- code complements (shared by both paths)
Xk0 code0 c0b vdd vss dqs_dly_cinv
Xk1 code1 c1b vdd vss dqs_dly_cinv
Xk2 code2 c2b vdd vss dqs_dly_cinv
Xk3 code3 c3b vdd vss dqs_dly_cinv
Xk4 code4 c4b vdd vss dqs_dly_cinv
Xk5 code5 c5b vdd vss dqs_dly_cinv
Xk6 code6 c6b vdd vss dqs_dly_cinv
* ---- the two matched paths
Xpt dqs dqs_d code0 c0b code1 c1b code2 c2b code3 c3b code4 c4b code5 c5b code6 c6b vdd vss dqs_dly_path $ even strobe
Xpc dqsb dqs_db code0 c0b code1 c1b code2 c2b code3 c3b code4 c4b code5 c5b code6 c6b vdd vss dqs_dly_path $ odd strobe
.ends dqs_dly
