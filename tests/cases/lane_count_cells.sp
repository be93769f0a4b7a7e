* made-up cells for the MOS count: a nested helper, a kit resistor, m= ignored
.subckt inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt buf a y vdd vss
.subckt buf_core a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf_core
XC a y vdd vss buf_core m=4
XR y vss vss sky130_fd_pr__res_high_po w=1 l=10
.ends buf
