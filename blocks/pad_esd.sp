* pad_esd: bond pad and ESD clamps of one DQ / DQS / ZQ pin, 200 fF total.
* ESD to both rails by a gate-grounded nfet (pad to vss) and a gate-tied pfet
* (pad to vddq): their drain junctions are the ESD diodes (n+/p-well to vss,
* p+/n-well to vddq), and the channels clamp in snapback, which SPICE does not
* model. The kit's diode cells (diode_pw2nd_05v5, diode_pd2nw_05v5) were the
* first choice; their series resistance of about 1e-9 ohm stopped every lane
* transient with "timestep too small" at the pad (doc/design-notes.md), so the
* junctions are taken from the MOS devices, whose models carry them properly.
* Capacitance budget at tt (pad 0.9 .. 1.8 V, vddq 1.8 V): the two drain
* junctions ~ 60 fF (n+ falls and p+ rises with pad voltage: widths set so the
* slopes roughly cancel), bond pad metal 60 x 60 um on met5 ~ 35 fF estimated
* (the kit has no device for it: a cap_mim_m3_1 stands in), fill cap_mim_m3_1
* to 200 fF. Sizes: benches/pad_esd_tb.sp.
.subckt pad_esd pad vddq vss
XMN pad vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 ad=2.5 as=1.45 pd=11 ps=5.58 $ GGNMOS clamp, 20 um; wide drain (0.5 um) for ESD ballast; n+ drain junction ~ 35 fF at 0.9 V (pad_esd_tb)
XMP pad vddq vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=3 ad=2.5 as=1.45 pd=11 ps=5.58 $ gate-tied pfet clamp, 15 um; p+ drain junction rises with pad voltage against the n+ fall (pad_esd_tb)
XCPAD pad vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ stands in for the bond pad metal (60 x 60 um met5, ~35 fF estimated); ~2 fF/um^2
XCFILL pad vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ fill so that the pad totals 200 fF at tt (pad_esd_tb)
.ends pad_esd
