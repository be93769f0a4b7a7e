* DQS delay line
.subckt dqs_dly dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss

* Delay one stage
.subckt dqs_dly_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2:1 p/n for near-equal edges (inv_fo4 table); cell C sets the range at ff (delay bench)
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum nfet
.ends dqs_dly_inv

* Buffer a tap
.subckt dqs_dly_sinv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum 2:1 inverter: half a chain inverter's load on a tap
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
.ends dqs_dly_sinv

* Drive a code net
.subckt dqs_dly_kinv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ holds the switch gates while an edge passes: tap steps at ss within 0.2 ps (2x), 0.4 ps (1x), 4.3 ps from the 1 kohm pins (line bench, doc/notes/delay.md)
XN y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 2:1 p/n, both phases alike
.ends dqs_dly_kinv

* Pass while s is high
.subckt dqs_dly_tg a b s sb vdd vss
XN a s b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 1.5 kohm with the pfet against a few fF a tree node
XP a sb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the nfet so both edges pass alike
.ends dqs_dly_tg

* Load f with a switched gate
.subckt dqs_dly_fu f s sb vdd vss w=0.42
XTN f s u vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ switch scales with the load: same RC in every bit
XTP f sb u vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ equal to the nfet for both edges
XCN vss u vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.18 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ nfet gate load; with the fine driver sets the unit (line bench)
XCP vdd u vdd vdd sky130_fd_pr__pfet_01v8 w={w} l=0.18 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ pfet gate load: with the nfet a near-flat C over the swing
.ends dqs_dly_fu

* Delay one cell, buffer its tap
.subckt dqs_dly_cell in out tap vdd vss
Xi1 in m vdd vss dqs_dly_inv $ first inverter
Xi2 m out vdd vss dqs_dly_inv $ drives the next cell and the tap buffer
Xtb out tap vdd vss dqs_dly_sinv $ keeps the tree's load off the chain
.ends dqs_dly_cell

* Build one path
.subckt dqs_dly_path in out c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b c6 c6b vdd vss
* Chain 16 cells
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
Xend o15 oend vdd vss dqs_dly_inv $ dummy: the last cell sees the others' load
* Select taps by code3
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
* Select by code4, restore the edge
Xg2a0 a1_0 a2_0 c4b c4 vdd vss dqs_dly_tg
Xg2b0 a1_1 a2_0 c4 c4b vdd vss dqs_dly_tg
Xg2a1 a1_2 a2_1 c4b c4 vdd vss dqs_dly_tg
Xg2b1 a1_3 a2_1 c4 c4b vdd vss dqs_dly_tg
Xg2a2 a1_4 a2_2 c4b c4 vdd vss dqs_dly_tg
Xg2b2 a1_5 a2_2 c4 c4b vdd vss dqs_dly_tg
Xg2a3 a1_6 a2_3 c4b c4 vdd vss dqs_dly_tg
Xg2b3 a1_7 a2_3 c4 c4b vdd vss dqs_dly_tg
Xi2_0 a2_0 b2_0 vdd vss dqs_dly_inv
Xi2_1 a2_1 b2_1 vdd vss dqs_dly_inv
Xi2_2 a2_2 b2_2 vdd vss dqs_dly_inv
Xi2_3 a2_3 b2_3 vdd vss dqs_dly_inv
* Select by code5
Xg3a0 b2_0 a3_0 c5b c5 vdd vss dqs_dly_tg
Xg3b0 b2_1 a3_0 c5 c5b vdd vss dqs_dly_tg
Xg3a1 b2_2 a3_1 c5b c5 vdd vss dqs_dly_tg
Xg3b1 b2_3 a3_1 c5 c5b vdd vss dqs_dly_tg
* Select by code6
Xg4a0 a3_0 a4 c6b c6 vdd vss dqs_dly_tg
Xg4b0 a3_1 a4 c6 c6b vdd vss dqs_dly_tg
* Drive the fine node
XFP f a4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.85 l=0.15 ad=0.8265 as=0.8265 pd=6.28 ps=6.28 $ weaker than 2:1: the falling output's fine unit to match the rising one (line bench)
XFN f a4 vss vss sky130_fd_pr__nfet_01v8 w=1.63 l=0.15 ad=0.4727 as=0.4727 pd=3.84 ps=3.84 $ 1.94 chain nfets: the rising output's unit near (C - 5.5 ps) / 7 at ff (line bench)
* Switch binary loads on f
Xu0 f c0 c0b vdd vss dqs_dly_fu w=0.42 $ code0: one unit
Xu1 f c1 c1b vdd vss dqs_dly_fu w=0.84 $ code1: two units
Xu2 f c2 c2b vdd vss dqs_dly_fu w=1.68 $ code2: four units
* Buffer the clock for 200 fF
XB1P g1 f vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light fixed load on f, a chain inverter
XB1N g1 f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p/n
XB2P g2 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ fan-out 5 from the first stage
XB2N g2 g1 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2:1 p/n; its fall makes the output's rise
XB3P out g2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 200 fF with 20 to 80% edges <= 80 ps at ss (24 um gave 85 ps, dqs_dly_tb)
XB3N out g2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ p/n 3: the pfet edge is the slower one
.ends dqs_dly_path

* Drive both phases of each code bit
Xkb0 code0 c0b vdd vss dqs_dly_kinv
Xkt0 c0b c0 vdd vss dqs_dly_kinv
Xkb1 code1 c1b vdd vss dqs_dly_kinv
Xkt1 c1b c1 vdd vss dqs_dly_kinv
Xkb2 code2 c2b vdd vss dqs_dly_kinv
Xkt2 c2b c2 vdd vss dqs_dly_kinv
Xkb3 code3 c3b vdd vss dqs_dly_kinv
Xkt3 c3b c3 vdd vss dqs_dly_kinv
Xkb4 code4 c4b vdd vss dqs_dly_kinv
Xkt4 c4b c4 vdd vss dqs_dly_kinv
Xkb5 code5 c5b vdd vss dqs_dly_kinv
Xkt5 c5b c5 vdd vss dqs_dly_kinv
Xkb6 code6 c6b vdd vss dqs_dly_kinv
Xkt6 c6b c6 vdd vss dqs_dly_kinv
* Match two paths
Xpt dqs dqs_d c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b c6 c6b vdd vss dqs_dly_path $ even strobe
Xpc dqsb dqs_db c0 c0b c1 c1b c2 c2b c3 c3b c4 c4b c5 c5b c6 c6b vdd vss dqs_dly_path $ odd strobe
.ends dqs_dly
