* StrongARM slicer
.subckt slicer inp inn clk q qb vdd vss

* ---- buffer helper, one for each side. m rises and y falls when the side
* fires. The first inverter keeps the held output's charge off on/op, which
* gave 7.5 mV of hysteresis at tt.
.subckt slicer_buf a m y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ skewed high: trip ~0.9 V, m rises early (10 ps at ss)
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: trip below the common dip, so only the winner fires (slicer_tb)
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets y; half of XN2's strength is enough
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ y falls to pull an output up: FO2 of XP1
.ends slicer_buf

* ---- input pair and tail
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 12 -> 24 um at ss: clk-to-q -6 ps, aperture -2.4 ps (slicer_tb)
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ offset sigma under 8 mV at ss (slicer_offset.py)
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XM1

* ---- latch
XM3 on op x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration gm: 2 -> 3 um gained 20 ps at ss
XM4 op on x2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM3
XM5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lifts the losing side back fast
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM5

* ---- reset
XMR1 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on back to vdd in the low phase at ss
XMR2 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMR1
XMR3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears the last decision: 1 um left 2.5 mV of memory at ss
XMR4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMR3

* ---- delay the clock for the late cancel half
XDP1 ckm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small: ~3 fF on clk
XDN1 ckm clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XDP1
XDP2 ckd ckm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the late halves (~30 fF) with an edge like clk's
XDN2 ckd ckm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XDP2

* ---- cancel the kick: a copy of the input device on each input, its channel
* vanishing as the pair's forms. Split across clk and the delayed clock: all
* on clk it came early and a pad on 20 ohm read 7.2 mV high against the DAC
* (slicer_cal_tb, tt); all on the delayed clock, 6.8 mV low.
XMKN1 clk inn clk vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ early part: ~0.9 mV of cal offset an um (slicer_cal_tb)
XMKN2 ckd inn ckd vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ late part: with XMKN1 the 16 um of XM2
XMKP1 clk inp clk vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XMKN1, keeps the inputs alike
XMKP2 ckd inp ckd vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as XMKN2

* ---- buffer each side
XBS on ms sb vdd vss slicer_buf
XBR op mr rb vdd vss slicer_buf

* ---- drive the outputs: down one gate after m, up through y. The keeper
* holds them in the reset phase, when all four drivers are off.
XQP q sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ~20 fF of next stage and route
XQN q mr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XQP, nfet mobility
XQBP qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XQP
XQBN qb ms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XQN

* ---- hold q and qb
XKP1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: a tenth of a driver
XKN1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKP1
XKP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKP1
XKN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKP1
.ends slicer
