* DQS receiver
.subckt dqs_rx dqs_t dqs_c en dqs dqsb vdd vss
* Buffer en
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, 2:1 p/n; en is static
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet
* Bias 40 uA while en is high
XMbsw rb en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch: drop < 20 mV at 40 uA (pfet 0.15 table, far below gm/ID=5 density)
XRb rb nb vss sky130_fd_pr__res_high_po w=0.36 l=22.63 $ ~24 kohm: (1.8 V - 0.82 V Vgs) / 40 uA. w 0.36: a 0.35 um body extracts as res_high_po_0p35, which the models lack
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference diode, L 0.3 like the tails; 40 uA at gm/ID~10 (11.2 uA/um) ~ 3.6 um
XMnbo nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the mirror gate to vss while en is low: tails off, no current
* Amplify with an nfet pair on resistor loads
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.3 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 6.5x reference = 260 uA; gm/ID~13 keeps Vdsat < 0.2 V under the pair's 0.25 V source (cm 1.1 V, ss_cold)
XM1 o1 dqs_t tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 130 uA at gm/ID~12 (tt table 5-19 uA/um) ~ 12 um: low Vgs for the tail's headroom at cm 1.1 V
XM2 o1b dqs_c tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM1
XR1 vdd o1 vss sky130_fd_pr__res_high_po w=0.36 l=2.57 $ ~2.7 kohm: 0.35 V drop at 130 uA, a ratio to XRb; the pair keeps Vds > Vdsat at cm 1.6 V (doc/notes/dqs.md)
XR2 vdd o1b vss sky130_fd_pr__res_high_po w=0.36 l=2.57 $ matched to XR1
* Fold into pfet diodes with a second pair
XMt2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4x reference = 160 uA; more speeds x but costs 2x in the mirrors (1 mA at ff)
XM3 o2 o1b tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 80 uA at gm/ID~8; small gate keeps o1's time constant short (6 um cost 60 ps at ss)
XM4 o2b o1 tail2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XM3
XP1 o2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load, 80 uA at gm/ID~5 (18.1 uA/um) ~ 4.4 um; its drop is off the input pair
XP2 o2b o2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XP1
* Keep both diodes conducting
XMk1 o2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ~2 uA keeps XP1 on while XM3 is off: first edge within 5 ps of a steady one (dqs_rx_tb)
XMk2 o2b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMk1
* Convert to x, high when dqs_t > dqs_c
XP3 x o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror of XP1: sources up to 160 uA into x (8 um cost 1,057 uA at ff)
XP4 n4 o2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror of XP2 into the nfet mirror
XN4 n4 n4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 80-160 uA at gm/ID~5 (71.8 uA/um) ~ 2 um
XN3 x n4 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 0.9:1 mirror of XN4: with XPx1, balances x's two edges on the extracted block (signoff/dqs_rx.toml); 0.1 um moves the duty ~15 ps
* Convert to y, the mirror image
XP5 y o2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP3
XP6 n6 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XP4
XN6 n6 n6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XN4
XN5 y n6 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ as XN3
* Gate x and y by en
XNg x en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds x low while en is low, 10x the off-state leakage of XP3
XPgd x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-off dummy: gives x the pfet junction that y has
XPg y en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds y high while en is low
XNgd y vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always-off dummy: gives y the nfet junction that x has
* Drive dqs and dqsb
XPx1 xi x vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ 5.1:1 p/n raises the trip to meet x's late fall; set with XN3 on the extracted block (3.2 before the drawn wiring)
XNx1 xi x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first inverter nfet
XPx2 dqs xi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives dqs_dly's input (~3 fF) plus the 10 fF wire
XNx2 dqs xi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 p/n (inv_fo4 table: tplh/tphl ~1.2 at 2:1)
XPy1 yi y vdd vdd sky130_fd_pr__pfet_01v8 w=5.1 l=0.15 ad=1.479 as=1.479 pd=10.78 ps=10.78 $ as XPx1
XNy1 yi y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XNx1
XPy2 dqsb yi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XPx2
XNy2 dqsb yi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XNx2
.ends dqs_rx
