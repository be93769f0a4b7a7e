* StrongARM slicer
.subckt slicer inp inn clk q qb vdd vss

* ---- buffer helper: two inverters after a StrongARM output. Loaded by the
* latch directly, on/op carry a charge that depends on the held state (7.5 mV
* of hysteresis at tt); the first inverter starts every decision from the
* same state on both sides. m rises and y falls when this side fires.
.subckt slicer_buf a m y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong pull-up, weak pull-down: trip ~0.9 V, so m rises early in on/op's fall (gains 10 ps at ss)
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width: with XP1 sets the trip, below on/op's common dip (~1.0 V at ss) so that only the winning side fires; decisions at 1 and 5 mV right at all corners (slicer_tb)
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a NAND b input (7 um of gate, ~10 fF): FO3 of the first stage
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ y falls to set or reset the latch: the fast edge
.ends slicer_buf

* ---- StrongARM
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail switch: sizing runs at ss, 4 -> 8 -> 12 um: clk-to-q -20, -6 ps; aperture 37 -> 34 ps; 16 um no better
XM1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input pair: offset sigma 8.3 mV at 8 um (tt), 7.9 mV (tt, 50 seeds) and 8.1 mV (ss) at 12 um; 16 um (2.4 um2) for margin (slicer_offset.py); L 0.15 for clk-to-q at ss
XM2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XM1
XM3 on op x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch nfet: regeneration gm; 2 -> 3 um gains 20 ps at ss, 4 um no more
XM4 op on x2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM3
XM5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch pfet: brings the losing side back up fast (it holds the other NAND's input)
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM5
XMR1 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset of on: back to vdd within the low phase at ss with no memory (1 -> 2 um: -2 ps, less hysteresis)
XMR2 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMR1
XMR3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset of x1: clears the last decision; at 1 um the thresholds after a 1 and after a 0 differed by 2.5 mV at ss, 1.35 V (9.8 mV at 1.7 V)
XMR4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMR3

* ---- kickback cancel, one on each input. XMKN is a copy of XM2 with source
* and drain on clk: XM2 goes from near threshold (tail at ~Vcm - Vt, x2 at vdd)
* to full inversion at 0 V when clk rises, XMKN from full inversion to off, so
* their gate charges move oppositely and track Vcm, Vt and the corner; the
* same on the falling edge. inn sits on the Vref DAC (1.3 pF behind up to
* 12 kohm): without it the kick through 3 kohm was 9 mV (ss), recovering with
* a 3.9 ns time constant.
* XMKP keeps the two inputs alike (with one on inn only, the offset moved by
* +8 mV between equal sources; doc/notes/slicer.md).
XMKN clk inn clk vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to XM2 so the charges cancel (slicer_tb kickback)
XMKP clk inp clk vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to XM1: keeps inp and inn alike

* ---- buffer each side
XBS on ms sb vdd vss slicer_buf
XBR op mr rb vdd vss slicer_buf

* ---- drive the outputs: each output falls one gate after its side's m rises
* and rises two gates after, through y; the keeper holds them through the
* reset phase, when all four drivers are off
XQP q sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ q rises on set: ~20 fF of next stage and route
XQN q mr vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q falls on reset, one gate after mr
XQBP qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XQP
XQBN qb ms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XQN
* hold q and qb
XKP1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper: a tenth of a driver, so the drivers win at once
XKN1 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKP1
XKP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKP1
XKN2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XKP1
.ends slicer
