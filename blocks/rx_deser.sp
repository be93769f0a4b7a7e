* rx_deser: 1:4 deserialiser per phase, strobe divider and parallel output register.
*
* qe is the even slicer's held output (slicer clocked by dqs_d rising, new bit
* up to 250 ps after it, held until the next dqs_d rising + clk-to-q); qo the
* odd slicer's (clocked by dqs_db rising). All flops are static master-slave
* transmission-gate flops, positive edge, each with its own clock inverters.
*
* Frame and timing (D0, D1, .. are dqs_d rising edges counted from the FIRST one
* after rst_b rises; Bk is the dqs_db rising edge half a strobe cycle after Dk):
*  - even shift register (4 flops on dqs_db): samples qe at Bk, half a cycle after
*    the even slicer fired at Dk (setup ~ 625 - 250 ps, hold ~ 625 ps + slicer clk-to-q);
*  - odd shift register (4 flops on dqs_d): samples qo at D(k+1), half a cycle
*    after the odd slicer fired at Bk;
*  - divider: 2-flop Johnson counter (a, b) on dqs_d, reset state 00; D0 makes it
*    01.., so the first dqs_d rising edge after rst_b rises is bit 0 of frame 0;
*  - r (flop on dqs_db, d = b) is rclk: rises at B1, B5, B9 .. (4 strobe cycles, 50% duty);
*  - ee (flop on dqs_db, d = r and not b) is high from B3 to B4 of every frame; eo
*    (flop on dqs_d, d = ee) from D4 to D5. Each enable is launched on the other
*    strobe phase, so it is settled for a whole half cycle around the edge it gates;
*  - no path launched at D0 is captured at B0 (b first changes at D1): the first strobe
*    pulse after the preamble may come out of the receiver and line narrow (seen at ss,
*    ~180 ps) and still counts;
*  - gce = dqs_d and ee: one pulse at D4 loads q0 q2 q4 q6 from the even register
*    (e0..e3, settled since B3, changing again at B4);
*    gco = dqs_db and eo: one pulse at B4 loads q1 q3 q5 q7 from the odd register
*    (o0..o3, settled since D4, changing again at D5);
*  - rclk rises 1 strobe cycle after the odd half of q is loaded (B4) and 2.5 cycles
*    before the even half changes again (D8);
*  - q0 = bit sliced at D0 (oldest even), q1 at B0, q2 at D1, .. q7 at B3.
*    rclk rising at B5 presents frame 0 (bits sliced at D0 .. B3), at B9 frame 1;
*    the first rclk rising after reset (B1) presents the reset word 00000000.
*  - rst_b low (asynchronous) clears the divider, the enables, rclk and q.
*    The release is safe by protocol: rst_b must rise while the strobe is static
*    (dqs_d low, dqs_db high: dqs_rx.en low, or en high in the DRAM's driven
*    preamble) and at least the recovery time (rx_deser_tb) before D0.
* Sizes: minimum-width devices wherever the load is internal (a flop drives one
* flop or gate: FO1-FO2, well under the 625 ps half cycle at ss by the delay
* table's 69-72 ps FO4 inverter); doc/sizing-tables.md and benches/rx_deser_tb.sp.
.subckt rx_deser qe qo dqs_d dqs_db rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss

* ================= helper cells (nested) =================
* ---- positive-edge static TG flop. m1 = d while ck low; slave s1 = not m2 while ck high.
.subckt rx_deser_dff d ck q qb vdd vss
XC1N ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverter: drives 4 TG gates + 1 inverter (~5 fF), ~35 ps at tt (delay table FO4 51-60 ps at 1/2 um)
XC1P ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XC2N cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XC1N: second local clock phase
XC2P cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XT1N d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input TG, on while ck low: minimum, drives one gate
XT1P d cki m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT1N
XI1N m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master forward inverter: drives the slave TG and feedback inverter (~3 fF)
XI1P m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XF1N mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper inverter: clocked (no fight), minimum
XF1P mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XF1N
XT2N mf cki m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, on while ck high: minimum
XT2P mf ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT2N
XT3N m2 cki s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input TG, on while ck high: minimum, drives one gate
XT3P m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT3N
XI2N q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave forward inverter: q drives the keeper and one flop or gate input (~4 fF)
XI2P q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XF2N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper inverter, also the qb output (one gate or TG load)
XF2P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XT4N qb ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG, on while ck low: minimum
XT4P qb cki s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT4N
.ends rx_deser_dff

* ---- the same flop with asynchronous reset: r high (rb low) forces q = 0 in
* either clock phase (master m2 high through the NAND, slave q low through the NOR),
* and rb rising with the clock static leaves q = 0 with no glitch.
.subckt rx_deser_dffr d ck rb r q qb vdd vss
XC1N ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ local clock inverter: drives 4 TG gates + 1 inverter (~5 fF), ~35 ps at tt (delay table FO4 51-60 ps at 1/2 um)
XC1P ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XC2N cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XC1N: second local clock phase
XC2P cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XT1N d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input TG, on while ck low: minimum, drives one gate
XT1P d cki m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT1N
XI1NA m2 m1 x1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ master NAND (m1, rb): series pair 0.65 um each pulls down like a 0.42 um inverter's n
XI1NB x1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as XI1NA; rb low forces m2 high (master stores 0)
XI1PA m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ master NAND pull-up: as an inverter's p
XI1PB m2 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-up of m2 (rb low)
XF1N mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper inverter: clocked (no fight), minimum
XF1P mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XF1N
XT2N mf cki m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper TG, on while ck high: minimum
XT2P mf ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT2N
XT3N m2 cki s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input TG, on while ck high: minimum, drives one gate
XT3P m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT3N
XI2NA q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave NOR (s1, r) pull-down: as an inverter's n
XI2NB q r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-down of q (r high)
XI2PA x2 r vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ slave NOR pull-up, series pair: 1.3 um each rises like a 0.65 um single p
XI2PB q s1 x2 vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as XI2PA
XF2N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper inverter, also the qb output (one gate or TG load)
XF2P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1 p:n for equal edges (delay table)
XT4N qb ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper TG, on while ck low: minimum
XT4P qb cki s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XT4N
.ends rx_deser_dffr

* ---- 2-input AND for the gated load clocks (nand + inverter)
.subckt rx_deser_and a b y vdd vss
XNA yb a xa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-down, series pair: 0.84 um each, as a 0.42 um single n
XNB xa b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNA
XPA yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand pull-up: as an inverter's p
XPB yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
XON y yb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives four flop clock inputs (~6 fF): 0.65/1.3 um, ~40 ps at tt (delay table)
XOP y yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
.ends rx_deser_and

* ================= top =================
* ---- reset buffer: r (active high) to 13 NOR gates, rb to 13 NAND gates (~25 fF each)
XRS1N r rst_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 13 NOR inputs (~13 x 1.7 um of gate, ~25 fF): 1/2 um, ~130 ps (delay table 50 fF row); reset is static, only recovery counts
XRS1P r rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 p:n for equal edges (delay table)
XRS2N rb r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XRS1N: 13 NAND inputs
XRS2P rb r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 p:n for equal edges (delay table)
* ---- even shift register on dqs_db: e3 <= qe, e2 <= e3, e1 <= e2, e0 <= e1
XE3 qe dqs_db e3 e3b vdd vss rx_deser_dff
XE2 e3 dqs_db e2 e2b vdd vss rx_deser_dff
XE1 e2 dqs_db e1 e1b vdd vss rx_deser_dff
XE0 e1 dqs_db e0 e0b vdd vss rx_deser_dff
* ---- odd shift register on dqs_d: o3 <= qo, .. o0 <= o1
XO3 qo dqs_d o3 o3b vdd vss rx_deser_dff
XO2 o3 dqs_d o2 o2b vdd vss rx_deser_dff
XO1 o2 dqs_d o1 o1b vdd vss rx_deser_dff
XO0 o1 dqs_d o0 o0b vdd vss rx_deser_dff
* ---- divider: Johnson counter on dqs_d (00 -> 10 -> 11 -> 01 -> 00, read as a b)
XDA bb dqs_d rb r a ab vdd vss rx_deser_dffr
XDB a dqs_d rb r b bb vdd vss rx_deser_dffr
* ---- frame enables: ee high B3..B4 (r = 1 and b = 0 seen at B3), eo high D4..D5
XNRNA nab rrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor(not r, b) = r and not b for the ee flop: one flop input, minimum
XNRNB nab b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XNRNA
XNRPA xn rrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor pull-up, series pair: settles within the 625 ps half cycle by far
XNRPB nab b xn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNRPA
XEE nab dqs_db rb r ee eeb vdd vss rx_deser_dffr
XEO ee dqs_d rb r eo eob vdd vss rx_deser_dffr
* ---- gated load clocks: each enable changes only while its clock is low
XGE dqs_d ee gce vdd vss rx_deser_and
XGO dqs_db eo gco vdd vss rx_deser_and
* ---- parallel output register, cleared by rst_b (the first rclk word is 00000000)
XQ0 e0 gce rb r y0 y0b vdd vss rx_deser_dffr
XQ2 e1 gce rb r y2 y2b vdd vss rx_deser_dffr
XQ4 e2 gce rb r y4 y4b vdd vss rx_deser_dffr
XQ6 e3 gce rb r y6 y6b vdd vss rx_deser_dffr
XQ1 o0 gco rb r y1 y1b vdd vss rx_deser_dffr
XQ3 o1 gco rb r y3 y3b vdd vss rx_deser_dffr
XQ5 o2 gco rb r y5 y5b vdd vss rx_deser_dffr
XQ7 o3 gco rb r y7 y7b vdd vss rx_deser_dffr
* ---- rclk flop on dqs_db, d = b: low in reset, rises at B1, B5, ..
XR b dqs_db rb r rr rrb vdd vss rx_deser_dffr
* ---- output buffers: each drives a FIFO flop (~5 fF) and its wire
XBQ0N q0 y0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ0P q0 y0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ1N q1 y1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ1P q1 y1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ2N q2 y2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ2P q2 y2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ3N q3 y3b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ3P q3 y3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ4N q4 y4b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ4P q4 y4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ5N q5 y5b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ5P q5 y5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ6N q6 y6b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ6P q6 y6b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBQ7N q7 y7b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ output inverter: ~5 fF FIFO flop + ~10 fF wire in ~60 ps at tt (delay table FO4/50 fF rows); isolates the flop's keeper
XBQ7P q7 y7b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2:1 p:n for equal edges (delay table)
XBRN rclk rrb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rclk driver: clock to the FIFO (5 fF + wire), sharper edge than the data: 1/2 um
XBRP rclk rrb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 p:n for equal edges (delay table)
.ends rx_deser
