* odt_leg
.subckt odt_leg pad gb g0 g1 g2 g3 g4 g5 vddq vss

* conduct the base branch, 92 units
XMB nb gb vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=92 $ 92 unit pfets: code 0 at 0.74 G(32), step at code 0 below 1.5% (odt_leg_tb)
XRB pad nb vss sky130_fd_pr__res_high_po w=3 l=0.77 $ one short wide poly, 3% of the unit area a unit; its ratio moves only the 240 ohm code (odt_leg_tb)

* conduct the trim branches, weights 1 to 32
XM0 n0 g0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=1 $ unit pfet, 0.45 um: 27% of the unit's R (linearity)
XR0 pad n0 vss sky130_fd_pr__res_high_po w=0.35 l=19.38 $ unit poly, about two thirds of the unit's R (linearity)
XM1 n1 g1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=2 $ weight 2
XR1 pad n1 vss sky130_fd_pr__res_high_po w=0.35 l=9.19 $ half the unit poly
XM2 n2 g2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=4 $ weight 4
XR2 pad n2 vss sky130_fd_pr__res_high_po w=0.35 l=4.12 $ the segment: a quarter of the unit poly
XM3 n3 g3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=8 $ weight 8
XR3 pad n3 vss sky130_fd_pr__res_high_po w=0.35 l=4.12 m=2 $ two segments
XM4 n4 g4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=16 $ weight 16
XR4 pad n4 vss sky130_fd_pr__res_high_po w=0.35 l=4.12 m=4 $ four segments
XM5 n5 g5 vddq vddq sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 m=32 $ weight 32
XR5 pad n5 vss sky130_fd_pr__res_high_po w=0.35 l=4.12 m=8 $ eight segments
.ends odt_leg
