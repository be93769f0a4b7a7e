* clock gate listing: a two-level block
.subckt top ck ckb d q vdd vss
.subckt top_inv a y vdd vss wn=0.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.29*2*wn} as={0.29*2*wn} pd=1 ps=1 $ p
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd=1 ps=1 $ n
.ends top_inv
X1 ck m vdd vss top_inv wn=1
X2 m q vdd vss top_inv
XT d ckb q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
.ends top
