* rx_deser: 1:4 deserialiser per phase
.subckt rx_deser qe qo dqs_d dqs_db rst_b q0 q1 q2 q3 q4 q5 q6 q7 rclk vdd vss

* ================= cells =================
.subckt rx_deser_inv a y vdd vss wn=0.42 wp=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ size set per instance
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ size set per instance
.ends rx_deser_inv

* y = not (a or b)
.subckt rx_deser_nor2 a b y vdd vss
XPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair: one flop input in a half cycle
XPB y b n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends rx_deser_nor2

* y = a and b, yb = not y: a load pulse for four latches
.subckt rx_deser_and a b y yb vdd vss
XNA yb a xa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, as a 0.42 um single n
XNB xa b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XNA
XPA yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ yb drives four latch p gates and XI
XPB yb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XPA
XI yb y vdd vss rx_deser_inv wn=0.65 wp=1.3 $ four latch n gates (~3 fF)
.ends rx_deser_and

* clocked inverter: y = not a while en is high (enb low), else y floats
.subckt rx_deser_cinv a en enb y vdd vss wpa=0.84 wpc=0.42 wn=0.42
XPA p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*(wpa+0.29)} ps={2*(wpa+0.29)} $ p twice n; the load is one gate pair
XPC y enb p1 vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)} $ clock gate, minimum: keeps the strobe load low
XNC y en n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ clock gate, minimum
XNA n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum
.ends rx_deser_cinv

* C2MOS flop on ck rising (ckb its complement strobe); q floats while ck is low
.subckt rx_deser_dff d ck ckb q vdd vss wpa=0.84 wpc=0.42 wn=0.42
XM d ckb ck m vdd vss rx_deser_cinv wpa={wpa} wpc={wpc} wn={wn}
XS m ck ckb q vdd vss rx_deser_cinv
.ends rx_deser_dff

* slave with a clear: clr high forces q to 0. Used where rst_b rises while
* ck is low (the master is open and holds the cleared state's next bit).
.subckt rx_deser_dffs d ck ckb clr q vdd vss
XM d ckb ck m vdd vss rx_deser_cinv
XPA p1 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as rx_deser_cinv
XPR p2 clr p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cuts the pull-up in clear
XPC q ckb p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock gate, minimum
XNC q ck n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock gate, minimum
XNA n1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNR q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ q to 0 in clear
.ends rx_deser_dffs

* master also cleared (to 1): used where rst_b rises while ck is high
* (the slave is open and shows the master)
.subckt rx_deser_dffc d ck ckb clr clrb q m vdd vss wpr=0.42
XMPA p0 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as rx_deser_cinv
XMPC m ck p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock gate, minimum
XMNC m ckb n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock gate, minimum
XMNA n0 d n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNR n2 clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-down in clear
XMPR m clrb vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l=0.15 ad={0.29*wpr} as={0.29*wpr} pd={2*(wpr+0.29)} ps={2*(wpr+0.29)} $ master to 1 in clear; wider where a keeper holds m
XPA p1 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as rx_deser_cinv
XPR p2 clr p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cuts the pull-up in clear
XPC q ckb p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock gate, minimum
XNC q ck n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock gate, minimum
XNA n1 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNR q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ q to 0 in clear
.ends rx_deser_dffc

* output latch: transparent while g is high, cleared to 0 by clr
.subckt rx_deser_lat d g gb clr q vdd vss wn=0.65 wp=1.3
XTN d g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: one inverter gate
XTP d gb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XR s clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ s to 0 in clear (the latch is shut then)
XI s sb vdd vss rx_deser_inv $ minimum: one gate; s holds one frame (5 ns)
XO sb q vdd vss rx_deser_inv wn={wn} wp={wp} $ FIFO flop (~5 fF) + wire (~10 fF) in ~60 ps at tt (delay table)
.ends rx_deser_lat

* ================= reset =================
XCLR rst_b clr vdd vss rx_deser_inv wn=1 wp=2 $ 13 clear gates (~15 fF); reset is static, only recovery counts

* ================= shift registers =================
* Shift the even bits on dqs_db: e3 <= qe, .. e0 <= e1
XE3 qe dqs_db dqs_d e3 vdd vss rx_deser_dff wpa=1.68 wpc=1.26 wn=0.64 $ first stage, wider master: it sets the setup time (deser_tsu_ps)
XE2 e3 dqs_db dqs_d e2 vdd vss rx_deser_dff
XE1 e2 dqs_db dqs_d e1 vdd vss rx_deser_dff
XE0 e1 dqs_db dqs_d e0 vdd vss rx_deser_dff
* Shift the odd bits on dqs_d: o3 <= qo, .. o0 <= o1
XO3 qo dqs_d dqs_db o3 vdd vss rx_deser_dff wpa=1.68 wpc=1.26 wn=0.64 $ as XE3
XO2 o3 dqs_d dqs_db o2 vdd vss rx_deser_dff
XO1 o2 dqs_d dqs_db o1 vdd vss rx_deser_dff
XO0 o1 dqs_d dqs_db o0 vdd vss rx_deser_dff

* ================= divider and frame enables =================
* Count dqs_d by four (a b: 00 10 11 01); 00 is the reset state, so the
* first dqs_d rising edge after rst_b rises is bit 0 of frame 0
XDA bb dqs_d dqs_db clr a vdd vss rx_deser_dffs
XDB a dqs_d dqs_db clr b vdd vss rx_deser_dffs
XDBB b bb vdd vss rx_deser_inv $ minimum
* rclk: b taken on dqs_db (high B1 to B3). No path from D0 ends at B0, so
* a narrow first strobe pulse still counts.
XR b dqs_db dqs_d clr rst_b r rm vdd vss rx_deser_dffc wpr=1.5 $ clear beats the keeper's n pair (1.5 um p against 2 x 0.42 um n)
* Keep the master while it is shut (dqs_db high): when the strobe stops
* with rst_b high, a floating master would drift and move rclk
XRKI rm rmi vdd vss rx_deser_inv $ minimum
XRKF rmi dqs_db dqs_d rm vdd vss rx_deser_cinv
XRB r rrb vdd vss rx_deser_inv $ minimum
XRO rrb rclk vdd vss rx_deser_inv wn=1 wp=2 $ clock to the FIFO (5 fF + wire), sharper edge than the data
* ee: high B3 to B4 (r and not b), gates the odd load pulse D4 to B4
XNE rrb b nee vdd vss rx_deser_nor2
XEE nee dqs_db dqs_d clr rst_b ee eem vdd vss rx_deser_dffc
* e34: high D3 to D4 (state 01 seen at D3), gates the even load pulse B3 to D4
XN34 a bb n34 vdd vss rx_deser_nor2
XE34 n34 dqs_d dqs_db clr e34 vdd vss rx_deser_dffs

* ================= output latches =================
* Load each half in the middle of its steady window: even (e0..e3 steady
* from B3 to B4) shuts at D4, odd (o0..o3 steady from D4 to D5) at B4
XGE dqs_db e34 ge geb vdd vss rx_deser_and
XGO dqs_d ee go gob vdd vss rx_deser_and
XQ0 e0 ge geb clr q0 vdd vss rx_deser_lat
XQ2 e1 ge geb clr q2 vdd vss rx_deser_lat
XQ4 e2 ge geb clr q4 vdd vss rx_deser_lat
XQ6 e3 ge geb clr q6 vdd vss rx_deser_lat
XQ1 o0 go gob clr q1 vdd vss rx_deser_lat
XQ3 o1 go gob clr q3 vdd vss rx_deser_lat
XQ5 o2 go gob clr q5 vdd vss rx_deser_lat
XQ7 o3 go gob clr q7 vdd vss rx_deser_lat
.ends rx_deser
