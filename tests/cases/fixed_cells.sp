* made-up cells for fixed-size copies: defaults, nesting, a global, a local cell
.subckt finv a y vdd vss wn=0.42 wp={2*wn}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ a comment
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends finv
.subckt fbuf a y vdd vss k=1
X1 a m vdd vss finv wn={0.42*k}
X2 m y vdd vss finv wn={0.84*k}
Rw y vss {rload*k}
.ends fbuf
.subckt fterm pad vss ohm=40
B1 pad vss I = v(pad,vss) / ohm
.ends fterm
.subckt fouter a y vdd vss
.subckt fcore a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends fcore
X1 a y vdd vss fcore
X2 y z vdd vss finv wn=0.5
.ends fouter
