* pad_esd
.subckt pad_esd pad vddq vss
XMN pad vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 ad=2.5 as=1.45 pd=11 ps=5.58 $ GGNMOS clamp, 20 um; wide drain (0.5 um) for ESD ballast; n+ drain junction ~ 35 fF at 0.9 V (pad_esd_tb)
XMP pad vddq vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=3 ad=2.5 as=1.45 pd=11 ps=5.58 $ gate-tied pfet clamp, 15 um; p+ drain junction rises with pad voltage against the n+ fall (pad_esd_tb)
XCPAD pad vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ stands in for the bond pad metal (60 x 60 um met5, ~35 fF estimated); ~2 fF/um^2
XCFILL pad vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ fill so that the pad totals 200 fF at tt (pad_esd_tb)
.ends pad_esd
