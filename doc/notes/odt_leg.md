# odt_leg, odt_gate and pad_esd: design notes

A pad carries six `odt_leg`s of 240 ohm to `vddq_odt`: two on the two-leg gate
group and four on the four-leg group, each group driven by one `odt_gate`
(`blocks/condax_pad.sp`). The ZQ pin carries one leg with its own `odt_gate`
(n=1). Benches: `benches/odt_leg_tb.sp` (one leg and its gate), `benches/pin_cap_tb.sp`
(the whole pad assembly), `benches/pad_esd_tb.sp`. Every figure below is a
schematic simulation (ngspice 45, kit devices with junction areas), printed by
`python3 benches/sim.py benches/NAME_tb.sp --corner tt|ss|ff` in this work tree.
No mismatch run was made.

## odt_leg

A leg is seven branches in parallel from vddq to the pad, each one pfet in
series with one poly resistor, the poly at the pad side:

| branch | weight (units) | pfet | poly |
|---|---|---|---|
| base | 92 | 92 copies of W 0.45 | one w 3, l 0.77 |
| trim0 | 1 | one W 0.45 | w 0.35, l 19.38 |
| trim1 | 2 | 2 copies | w 0.35, l 9.19 |
| trim2 | 4 | 4 copies | one segment, w 0.35, l 4.12 |
| trim3 | 8 | 8 copies | 2 segments |
| trim4 | 16 | 16 copies | 4 segments |
| trim5 | 32 | 32 copies | 8 segments |

So the conductance is G(code) = (92 + code) Gu. The trim branches from weight 4
up are copies of one pfet and one poly segment, so their weights hold exactly
at every corner; the two small branches use longer poly of the same width. The
base is one short wide poly: its ratio moves only the code that gives 240 ohm,
not the evenness of the steps. The 92 base units keep the step at code 0 below
2% of 240 ohm at ss. The pfets carry about a third of R at VDDQ/2, which keeps
R within 5% over 0.9 to 1.8 V.

A branch has a single pfet. It is on when its gate, driven by `odt_gate`, is
low: the group's enable and the trim bit are combined once for each group
instead of in each leg, which leaves seven MOS a leg and nothing between the
trim and the pad but the branch's own pfet.

### Figures (odt_leg_tb, one leg with odt_gate n=1)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| leg_ohm_code32 | 240.8 | 284.1 | 202.7 | 240 near mid-code at tt |
| leg_ohm_code0 | 324.4 | 383.3 | 272.8 | |
| leg_ohm_code63 | 192.6 | 227.2 | 162.3 | |
| leg_code_240 | 32 | 55 | 13 | inside 0..63 at every corner: met |
| leg_max_step_pct (all codes, % of 240 ohm) | 1.45 | 1.72 | 1.22 | at most 2: met |
| leg_step_240_pct | 0.81 | 0.68 | 0.96 | |
| leg_monotonic | 1 | 1 | 1 | met |
| leg_lin_err_pct (0.9 V to VDDQ, 240 ohm code) | 3.91 | 4.31 | 3.38 | at most 5: met |
| leg_poly_pct | 67.7 | 66.2 | 68.8 | |
| leg_pad_cap_ff (off, pad 1.35 V, 800 MHz) | 54.4 | 61.4 | 47.7 | first cut 164 / 193 / 134 |
| leg_onb_cap_ff (on_b input of odt_gate n=1) | 2.29 | 2.29 | 2.31 | |
| leg_ton_ps (on_b to 90% current, through odt_gate) | 269 | 350 | 220 | information |
| leg_ohm_into_rzq (code 32) | 240.8 | 285.5 | 202.0 | |

At ss the 240 ohm code is 55, leaving 8 codes (about 3.6%) above it; at ff it is
13. The ss side is the tighter one for mismatch and the ZQ comparator's offset.

Resistance against code at the pad forced to VDDQ/2 (ohm; the bench prints the
table as `table code N ohm R` in its run log):

| code | tt | ss | ff |
|---|---|---|---|
| 0 | 324.4 | 383.3 | 272.8 |
| 1 | 321.0 | 379.2 | 269.8 |
| 2 | 317.5 | 375.2 | 267.0 |
| 3 | 314.2 | 371.2 | 264.2 |
| 4 | 310.9 | 367.3 | 261.5 |
| 5 | 307.7 | 363.5 | 258.8 |
| 6 | 304.6 | 359.8 | 256.1 |
| 7 | 301.5 | 356.2 | 253.6 |
| 8 | 298.5 | 352.6 | 251.1 |
| 9 | 295.6 | 349.1 | 248.6 |
| 10 | 292.7 | 345.6 | 246.2 |
| 11 | 289.8 | 342.3 | 243.8 |
| 12 | 287.0 | 339.0 | 241.5 |
| 13 | 284.3 | 335.7 | 239.2 |
| 14 | 281.6 | 332.6 | 236.9 |
| 15 | 279.0 | 329.4 | 234.7 |
| 16 | 276.4 | 326.4 | 232.6 |
| 17 | 273.9 | 323.4 | 230.5 |
| 18 | 271.4 | 320.4 | 228.4 |
| 19 | 268.9 | 317.5 | 226.3 |
| 20 | 266.5 | 314.7 | 224.3 |
| 21 | 264.2 | 311.9 | 222.4 |
| 22 | 261.9 | 309.1 | 220.4 |
| 23 | 259.6 | 306.5 | 218.5 |
| 24 | 257.4 | 303.8 | 216.6 |
| 25 | 255.2 | 301.2 | 214.8 |
| 26 | 253.0 | 298.6 | 213.0 |
| 27 | 250.9 | 296.1 | 211.2 |
| 28 | 248.8 | 293.6 | 209.5 |
| 29 | 246.7 | 291.2 | 207.7 |
| 30 | 244.7 | 288.8 | 206.0 |
| 31 | 242.7 | 286.5 | 204.4 |
| 32 | 240.8 | 284.1 | 202.7 |
| 33 | 238.8 | 281.9 | 201.1 |
| 34 | 236.9 | 279.6 | 199.5 |
| 35 | 235.1 | 277.4 | 198.0 |
| 36 | 233.2 | 275.2 | 196.4 |
| 37 | 231.4 | 273.1 | 194.9 |
| 38 | 229.7 | 271.0 | 193.4 |
| 39 | 227.9 | 268.9 | 191.9 |
| 40 | 226.2 | 266.9 | 190.5 |
| 41 | 224.5 | 264.9 | 189.1 |
| 42 | 222.8 | 262.9 | 187.7 |
| 43 | 221.2 | 260.9 | 186.3 |
| 44 | 219.5 | 259.0 | 184.9 |
| 45 | 217.9 | 257.1 | 183.6 |
| 46 | 216.4 | 255.2 | 182.3 |
| 47 | 214.8 | 253.4 | 180.9 |
| 48 | 213.3 | 251.6 | 179.7 |
| 49 | 211.8 | 249.8 | 178.4 |
| 50 | 210.3 | 248.0 | 177.1 |
| 51 | 208.8 | 246.3 | 175.9 |
| 52 | 207.3 | 244.6 | 174.7 |
| 53 | 205.9 | 242.9 | 173.5 |
| 54 | 204.5 | 241.2 | 172.3 |
| 55 | 203.1 | 239.6 | 171.1 |
| 56 | 201.7 | 238.0 | 170.0 |
| 57 | 200.4 | 236.4 | 168.9 |
| 58 | 199.1 | 234.8 | 167.7 |
| 59 | 197.7 | 233.2 | 166.6 |
| 60 | 196.4 | 231.7 | 165.5 |
| 61 | 195.2 | 230.2 | 164.5 |
| 62 | 193.9 | 228.7 | 163.4 |
| 63 | 192.6 | 227.2 | 162.3 |

## odt_gate

One gate block for each group of legs (parameter n, the number of legs it
drives). `gb` is `on_b` through two inverters; each trim gate `gk` is a NAND2
of the enable and trim bit k, so a branch is on only when its group is on and
its bit is 1. The pull-up pfet of each gate is 0.1 um a um of the pfet gate it
drives, so that every branch turns off about as fast as the base (turn-off is
the edge that break-before-make waits on). Each group costs 28 MOS.

## The pin (benches/pin_cap_tb.sp)

The whole pad assembly (`condax_pad`: tx_drv, two odt_gate, six odt_leg,
pad_esd and the wire loads), driven through 40 ohm with 100 ps ramps of
plus or minus 2.5% of VDDQ around each level, 2 ns holds. The capacitance is
the charge over the pad's swing, after the resistive current (a line through
the two settled currents) is taken out. Levels are 0.5, 0.75 and 1.0 VDDQ
(0.9, 1.35 and 1.8 V at tt). Off: oe and odt_en low (every leg and the driver
off, the state of the rising write edge). Read: odt_en high (six legs on), the
source set so that the pad sits near the same levels.

| figure (pF) | tt | ss | ff | budget |
|---|---|---|---|---|
| pin_cap_off_pf_at_50 | 0.709 | 0.797 | 0.623 | |
| pin_cap_off_pf_at_75 | 0.728 | 0.816 | 0.641 | |
| pin_cap_off_pf_at_100 | 0.776 | 0.882 | 0.681 | |
| pin_cap_off_pf | 0.776 | 0.882 | 0.681 | at most 1.0 (aim 0.6) |
| pin_cap_read_pf_at_50 | 0.579 | 0.676 | 0.491 | |
| pin_cap_read_pf_at_75 | 0.553 | 0.636 | 0.476 | |
| pin_cap_read_pf_at_100 | 0.537 | 0.614 | 0.467 | |
| pin_cap_read_pf | 0.579 | 0.676 | 0.491 | printed |

The first lane's pin carried 1.9 pF. The legs now add about 6 x 54 fF at tt
(pfet drain junctions and gate overlap of 63 um of pfet a leg; the poly is under
10 fF a leg), the driver's pull-down bank about 200 fF, and pad_esd 200 fF. The
largest figure is at the top of the swing, where the ESD pfet's junction and
the legs' pfet drains are least reverse biased. DQS_t and DQS_c are the same
`condax_pad` and show the same figures.

## pad_esd

The bond pad and its ESD clamps: a gate-grounded nfet (pad to vss, W 20 um,
L 0.5) and a gate-tied pfet (pad to vddq, W 15 um, L 0.5), whose drain
junctions are the ESD diodes (the kit's diode cells carry a series resistance
of about 1e-9 ohm that stops the lane's transients, `doc/design-notes.md`). The
n+ junction's capacitance falls as the pad rises while the p+ one's rises, so
their sum stays nearly flat; a cap_mim_m3_1 of 4.2 by 4.2 um stands in for the
bond pad metal (60 by 60 um on met5, about 35 fF estimated) and one of 8.1 by
8.1 um fills to 200 fF. ESD strength is not simulated.

Figures (`benches/pad_esd_tb.sp`, AC at 10 MHz through 50 ohm):

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| pad_cap_ff_0v9 | 200.9 | 229.2 | 174.4 | 200 plus or minus 10%: met at tt, ss +15%, ff -13% |
| pad_cap_ff_1v35 | 200.6 | 229 | 174.3 | |
| pad_cap_ff_1v8 | 201.7 | 231.1 | 174.9 | |
| pad_leak_ua | 8.773e-06 | 0.0003478 | 6.938e-06 | below 1 uA: met |

At ss and ff the kit's MIM and junction corners move the whole pad; the block
cannot track them.

## pad_esd

Bond pad and ESD clamps of one DQ, DQS or ZQ pin, 200 fF in all. ESD to both
rails by a gate-grounded nfet (pad to vss) and a gate-tied pfet (pad to vddq):
their drain junctions are the ESD diodes (n+/p-well to vss, p+/n-well to
vddq), and the channels clamp in snapback, which SPICE does not model. The
kit's diode cells (diode_pw2nd_05v5, diode_pd2nw_05v5) were the first choice;
their series resistance of about 1e-9 ohm stopped every lane transient with
"timestep too small" at the pad (doc/design-notes.md), so the junctions are
taken from the MOS devices, whose models carry them properly. Capacitance
budget at tt (pad 0.9 .. 1.8 V, vddq 1.8 V): the two drain junctions ~ 60 fF
(n+ falls and p+ rises with pad voltage: widths set so the slopes roughly
cancel), bond pad metal 60 x 60 um on met5 ~ 35 fF estimated (the kit has no
device for it: a cap_mim_m3_1 stands in), fill cap_mim_m3_1 to 200 fF. Sizes:
benches/pad_esd_tb.sp.
