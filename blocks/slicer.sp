* slicer: StrongARM latch with an nfet input pair and a NAND SR latch.
* On clk rising, q = 1 when inp > inn; q and qb hold until the next rising
* edge (the SR latch holds through the reset phase, clk low). Untrimmed.
* Works with both inputs from 0.8 to 1.7 V (0.45 to 0.95 VDDQ); clocked by the
* delayed strobe (DQ, 800 MHz a slicer) or by wclk (ZQ comparator, 100 MHz).
* inp is the signal side (pad), inn the reference side (Vref or vmid).
* Sizes: benches/slicer_tb.sp and benches/slicer_offset.py, with the
* figures and the sizing runs in doc/notes/slicer.md; gm/ID and delay
* tables in doc/sizing-tables.md.
* Nodes: x1/x2 input-pair drains; on falls when inp > inn (set, active low),
* op falls when inn > inp (reset, active low); sb/rb are on/op buffered.
.subckt slicer inp inn clk q qb vdd vss

* ---- NAND2 helper: a is the gate nearer the output, b the gate at vss
.subckt slicer_nand a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ q/qb pull-up: ~20 fF (next stage + 10 fF route + a NAND); slicer_tb sizing runs, clk-to-q at ss
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPA
XMNA y a m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two in series: 3 um each for the second gate of the q-fall path (slicer_tb sizing runs)
XMNB m b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMNA
.ends slicer_nand

* ---- buffer helper: two inverters between a StrongARM output and the NAND
* latch. Driven directly, a NAND's input charge depends on the latch's state:
* a 7.5 mV hysteresis at tt (doc/notes/slicer.md). The first inverter starts
* every decision from the same state on both sides.
.subckt slicer_buf a y vdd vss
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

* ---- NAND SR latch: sb low sets q, rb low resets it; both high (reset phase) hold
XBS on sb vdd vss slicer_buf
XBR op rb vdd vss slicer_buf
XNS qb sb q vdd vss slicer_nand
XNR q rb qb vdd vss slicer_nand
.ends slicer
