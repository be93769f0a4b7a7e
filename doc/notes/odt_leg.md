# odt_leg and pad_esd: design notes

Blocks `blocks/odt_leg.sp` and `blocks/pad_esd.sp`; benches `benches/odt_leg_tb.sp`
and `benches/pad_esd_tb.sp`. All figures below are schematic simulations
(ngspice, kit devices with junction areas, no wire loads), printed by the benches
with `python3 benches/sim.py benches/NAME_tb.sp --corner tt|ss|ff`. Every bench was
run at tt, ss and ff; no mismatch run was made (the `cal` bench's 3-sigma rows, which
R9 also asks for, are not done here).

## odt_leg

Ports: `pad on_b trim0 trim1 trim2 trim3 trim4 trim5 vddq vss`.

Topology. Conductance trim G(code) = Gb + code Gu: a base sub-leg (about 92 Gu)
and six binary sub-legs of 1, 2, 4, 8, 16, 32 parallel copies of one unit (the
unit subcircuit `odt_leg_unit` with parameter k; every device in it carries
m=k, so switch and poly scale in exactly the same ratio: review R9). Each trim
sub-leg is vddq - pfet gated by the inverted trim bit (static) - pfet gated by
on_b - res_high_po - pad: it conducts only when on_b is low AND its trim bit is 1.
The six trim inverters are minimum size, on vddq/vss, inside the leg. The base
sub-leg has the on_b pfet only. The poly sits at the pad side (ESD ballast, and
it keeps the pfet junctions one resistor away from the pad). Unit: two pfets
W 1.03 um (m=k), poly 0.35 x 20.85 um (~21.7 kohm, heads ~3%). Base: pfet 42.2 um,
28 x (0.35 x 5.65 um) poly (~236 ohm, heads ~11%). Pfets are ~27% of R, poly ~73%
(heads included; ~70% body only).

Figures (odt_leg_tb):

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| leg_ohm_code32 | 240.0 | 277.4 | 206.2 | 240 near mid-code at tt: met |
| leg_ohm_code0 | 324.3 | 374.0 | 278.5 | |
| leg_ohm_code63 | 191.7 | 221.9 | 164.7 | |
| leg_code_240 | 32 | 51 | 15 | inside 0..63 at every corner: met |
| leg_max_step_pct (all codes, % of 240 ohm) | 1.47 | 1.68 | 1.26 | <= 2: met |
| leg_step_240_pct (at the 240-ohm code) | 0.82 | 0.71 | 0.95 | <= 2: met |
| leg_monotonic | 1 | 1 | 1 | 1: met |
| leg_lin_err_pct (pad 0.9..1.78 V, 240-ohm code) | 3.60 | 3.36 | 3.85 | <= 5: met |
| leg_poly_pct (at the 240-ohm code) | 72.5 | 72.1 | 72.7 | >= 60: met |
| leg_pad_cap_ff (off, code 32, pad 1.35 V, 800 MHz) | 163.9 | 193.3 | 134.2 | see below: too large |
| leg_pad_cap_10meg_ff | 165.7 | 197.2 | 134.9 | |
| leg_onb_cap_ff (charge on a full on_b fall / VDDQ) | 100.3 | 99.4 | 102.2 | "modest": stated |
| leg_ton_ps (on_b 50% to pad current 90%, 240 ohm) | 57.0 | 67.9 | 46.5 | information |
| leg_ohm_into_rzq (code 32, against the board's 240 ohm) | 240.0 | 278.3 | 205.4 | information |

Spread of the leg at code 32 against tt: ss +15.6%, ff -14.1%. The range is
G(0) = 0.74 G(32) to G(63) = 1.25 G(32), so at ss 12 codes (~6%) and at ff 15
codes (~7%) are left for mismatch and the ZQ comparator's offset. The largest
step is at code 0 (the weakest setting, ss: 1.68% of 240 ohm); at the codes the
calibration lands on, steps are 0.7 to 0.95% of 240 ohm.

R against code at pad = VDDQ/2 (ohm; the whole table printed by the bench in
`build/sim/odt_leg_tb/CORNER/run.log`, lines `table code N ohm R`):

| code | tt | ss | ff |
|---|---|---|---|
| 0 | 324.3 | 374.0 | 278.5 |
| 1 | 320.8 | 370.0 | 275.5 |
| 2 | 317.3 | 366.1 | 272.5 |
| 3 | 314.0 | 362.2 | 269.6 |
| 4 | 310.7 | 358.4 | 266.8 |
| 5 | 307.4 | 354.7 | 264.0 |
| 6 | 304.3 | 351.1 | 261.3 |
| 7 | 301.2 | 347.5 | 258.7 |
| 8 | 298.1 | 344.1 | 256.1 |
| 9 | 295.1 | 340.7 | 253.5 |
| 10 | 292.2 | 337.3 | 251.0 |
| 11 | 289.4 | 334.0 | 248.5 |
| 12 | 286.6 | 330.8 | 246.1 |
| 13 | 283.8 | 327.7 | 243.8 |
| 14 | 281.1 | 324.6 | 241.5 |
| 15 | 278.4 | 321.5 | 239.2 |
| 16 | 275.9 | 318.6 | 236.9 |
| 17 | 273.3 | 315.6 | 234.8 |
| 18 | 270.8 | 312.8 | 232.6 |
| 19 | 268.3 | 309.9 | 230.5 |
| 20 | 265.9 | 307.2 | 228.4 |
| 21 | 263.5 | 304.4 | 226.4 |
| 22 | 261.2 | 301.8 | 224.4 |
| 23 | 258.9 | 299.1 | 222.4 |
| 24 | 256.7 | 296.6 | 220.5 |
| 25 | 254.5 | 294.0 | 218.6 |
| 26 | 252.3 | 291.5 | 216.7 |
| 27 | 250.2 | 289.1 | 214.9 |
| 28 | 248.1 | 286.7 | 213.1 |
| 29 | 246.0 | 284.3 | 211.3 |
| 30 | 244.0 | 282.0 | 209.6 |
| 31 | 242.0 | 279.7 | 207.9 |
| 32 | 240.0 | 277.4 | 206.2 |
| 33 | 238.1 | 275.2 | 204.5 |
| 34 | 236.2 | 273.0 | 202.9 |
| 35 | 234.3 | 270.8 | 201.3 |
| 36 | 232.4 | 268.7 | 199.7 |
| 37 | 230.6 | 266.6 | 198.1 |
| 38 | 228.8 | 264.6 | 196.6 |
| 39 | 227.1 | 262.6 | 195.1 |
| 40 | 225.3 | 260.6 | 193.6 |
| 41 | 223.6 | 258.6 | 192.1 |
| 42 | 222.0 | 256.7 | 190.7 |
| 43 | 220.3 | 254.8 | 189.3 |
| 44 | 218.7 | 252.9 | 187.9 |
| 45 | 217.1 | 251.1 | 186.5 |
| 46 | 215.5 | 249.2 | 185.1 |
| 47 | 213.9 | 247.4 | 183.8 |
| 48 | 212.4 | 245.7 | 182.5 |
| 49 | 210.9 | 243.9 | 181.2 |
| 50 | 209.4 | 242.2 | 179.9 |
| 51 | 207.9 | 240.5 | 178.6 |
| 52 | 206.4 | 238.8 | 177.4 |
| 53 | 205.0 | 237.2 | 176.1 |
| 54 | 203.6 | 235.6 | 174.9 |
| 55 | 202.2 | 234.0 | 173.7 |
| 56 | 200.8 | 232.4 | 172.6 |
| 57 | 199.5 | 230.8 | 171.4 |
| 58 | 198.1 | 229.3 | 170.2 |
| 59 | 196.8 | 227.8 | 169.1 |
| 60 | 195.5 | 226.3 | 168.0 |
| 61 | 194.2 | 224.8 | 166.9 |
| 62 | 193.0 | 223.3 | 165.8 |
| 63 | 191.7 | 221.9 | 164.7 |

Review findings answered: R9 (impedance-against-code tables at every corner,
monotonic, largest step <= 2% of 240 ohm at every corner). R9's 3-sigma `cal` rows
are not answered here.

### Failures met and fixed

- `m=` on an instance of the block's own nested subcircuit (`odt_leg_unit m=8`)
  did not multiply it in ngspice: every binary sub-leg conducted as weight 1 and
  the code table was non-monotonic (steps up to 9% of 240 ohm at codes 8, 16, 32).
  Fix: the unit takes a parameter k and every device inside carries m={k}; the
  table is then monotonic with even steps. (`m=` on a kit device's own instance,
  e.g. the res_high_po, does work.)
- First cut was 247 ohm at code 32 (240 at code 36): switch widths and poly
  lengths scaled by 3% together.
- Bench: vectors made in one ngspice plot are not seen in the next analysis's
  plot; values passed on with `set` variables.

### Not met

- **Pad capacitance.** One leg, off, presents ~164 fF to the pad at tt (193 at ss,
  134 at ff). Split (tt, measured by removing junction areas in a scratch run):
  pfet drain junctions ~30 fF; the rest ~134 fF is the poly's parasitic to
  substrate (~57 fF: 0.106 fF/um^2 over w (l + 2.08 um), 63 units + 28 base
  copies) and the pfets' gate overlap and channel charge seen through the poly.
  Six legs on DQ add ~1 pF; the architecture's "drivers, legs and slicers add
  <= 200 fF" cannot hold with legs of this kind. The pfets can't shrink (linearity:
  a pfet share over ~35% breaks the 5% row, the chord R of a pfet rises ~25% from
  Vds 50 mV to 0.4 V) and the poly is at minimum width with bodies long enough
  for small heads. Ways out, not tried: short, head-heavy poly for the large
  weights (trades tracking of heads against bodies, about 0.4 LSB at code 31->32),
  fewer/combined legs for 40 ohm, or a larger pad capacitance budget in the
  channel model. Open; the figure is printed as is.
- on_b load: ~100 fF per leg (104 um of pfet gate); tx_drv drives pu_b2 with two
  legs (~200 fF) and pu_b4 with four (~400 fF), plus wire.
- on_b and the trim inverters run from vddq; trim inputs must be vddq-level
  logic (full swing). Trim changes are static (the inverters are minimum size).
- ZQ use: the same cell, `on_b` low, against the board's rzq; at code 32 the
  leg measures 240.0 ohm into rzq at tt.

## pad_esd

Ports: `pad vddq vss`.

ESD diodes: `sky130_fd_pr__diode_pw2nd_05v5` area 60 um^2, perimeter 124 um (pad to
vss) and `sky130_fd_pr__diode_pd2nw_05v5` area 40, perimeter 84 (pad to vddq). The
n+ diode's capacitance falls as the pad rises while the p+ diode's rises; areas in
about 1.5:1 cancel the two slopes, so the sum stays within 1.2% over 0.9..1.8 V.
Bond pad metal (60 x 60 um, met5 with met4 under it): ~35 fF estimated to substrate
(an estimate, ~0.008 fF/um^2 and fringe; the kit has no device for it), stood in for
by a cap_mim_m3_1 4.2 x 4.2 um. Fill: cap_mim_m3_1 5.94 x 5.94 um. ESD strength
(diode perimeter) is a first estimate, not simulated against an ESD event.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| pad_cap_ff_0v9 | 201.8 | 233.3 | 171.2 | 200 +- 10%: met at tt; ss +17%, ff -15% |
| pad_cap_ff_1v35 | 199.5 | 230.8 | 169.3 | |
| pad_cap_ff_1v8 | 201.2 | 235.6 | 170.0 | |
| pad_leak_ua (pad 1.8 V, into both rails) | 1.9e-6 | 4.6e-3 | 1.7e-6 | ~0 |

Over 0.9..1.8 V the capacitance stays within +-1% of 200 fF at tt. At ss and ff the
kit's MIM and junction corners (cap high / low) move the whole pad by +17% / -15%;
nothing in the block can track that, the channel benches should take the corner's
value.

### Failures met

- The leakage read through the 50 ohm source at the op gave a false 6 uA: the kit's
  pd2nw diode model settles the pad ~0.3 mV off (the op converges within its
  voltage tolerance with the diode's ~1e-12 S conductance), and tighter options did
  not change it. The bench reads the leakage at the rails instead (what the diodes
  pass into vddq and vss), which is the pA figure above.
