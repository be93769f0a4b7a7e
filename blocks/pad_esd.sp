* pad_esd: bond pad and ESD diodes of one DQ / DQS / ZQ pin, 200 fF total.
* Capacitance budget at tt (pad 0.9 .. 1.8 V, vddq 1.8 V):
*   ESD diodes to both rails ~ 90 fF, nearly flat with pad voltage: the n+/p-well
*   diode loses capacitance as the pad rises while the p+/n-well diode gains it;
*   their areas are set in the ratio (~1.5:1) that cancels the two slopes.
*   Bond pad metal: 60 x 60 um on met5 (met4 under it, via-stacked), estimated
*   ~35 fF to substrate (~0.008 fF/um^2 area + fringe). The kit has no device for it,
*   so it is stood in for by a cap_mim_m3_1 of the same value (XCPAD).
*   Fill to 200 fF: cap_mim_m3_1 to vss (XCFILL).
* Sizes: benches/pad_esd_tb.sp, docs/notes/odt_leg.md.
.subckt pad_esd pad vddq vss
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=124 $ ESD to vss: two 1 x 30 um n+ stripes; area 1.5x the p+ diode's so its falling C(V) cancels the p+ diode's rising C(V) (pad_esd_tb)
XDP pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=84 $ ESD to vddq: two 1 x 20 um p+ stripes in n-well; ~30 fF at pad 0.9 V rising to ~40 fF at 1.8 V
XCPAD pad vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ stands in for the bond pad metal (60 x 60 um met5, ~35 fF estimated); ~2 fF/um^2
XCFILL pad vss sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94 $ fill so that the pad totals 200 fF at tt (pad_esd_tb); ~2 fF/um^2
.ends pad_esd
