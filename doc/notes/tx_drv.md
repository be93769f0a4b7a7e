# tx_drv: design notes

The POD output driver of one DQ or DQS pin: a 40 ohm pull-down bank with a
6-bit trim, its pre-driver with a 4-bit slew code and a 4-bit duty code, and
the enables of the pad's two ODT gate groups. It sits in `condax_pad` with two
`odt_gate`, six `odt_leg` and `pad_esd` (`doc/notes/odt_leg.md`). Every
figure below is a schematic simulation (ngspice 45, kit devices with junction
areas, the wire loads of `condax_pad`), printed by
`python3 benches/sim.py benches/NAME.sp --corner tt|ss|ff` in this work tree.
No mismatch run was made.

## The design

| part | what it does | MOS |
|---|---|---|
| input buffers | dq_i to dqb and dqt | 4 |
| request | two inverters of L 0.35 (common delay), then an OAI gate: request = not dq_i and oe and (four-leg group off or odt_en) | 10 |
| duty cell | weak inverter with four binary switched MOS loads (duty code) delays the request's rise | 16 |
| fixed copy | the same cell with a fixed load delays the request's fall; two NOR gates join the two | 13 |
| slew | a base inverter and four binary fingers with stacked enables drive the pull-down gate `pdg` | 28 |
| code gates | for each code bit, a pass gate from `pdg` to the branch gate and a keeper to vss, scaled to the branch | 30 |
| pull-down bank | the six 240 ohm legs as one 40 ohm bank: a base and six binary branches | 7 |
| pull-up enables | a skewed sense of `pdg` low, an AOI gate for the four-leg group, an inverter and a NOR2 for the two-leg group | 16 |
| total | | 124 |

### Pull-down bank

Each branch runs pad, poly, nfet, vss: the poly at the pad keeps R flat over
the pad voltage, the nfet with its source at vss gets the full gate drive.

| branch | weight | nfets (W 0.49) | poly (w 0.35) |
|---|---|---|---|
| base | 96 units | 288 copies | w 5, l 1.45, 4 in parallel |
| code bit k | 2^k units | 3 x 2^k copies | 2^k copies of one segment, l 3.31 |

G(code) = (96 + code) Gu, and every weight is exact copies of one unit, at
every corner. The 96 base units keep the step at code 0 below 2% of 40 ohm at
ss; 40 ohm falls at code 30 at tt. The code is on the gate, never in series: a
series switch would double the nfet's share of R and with it the corner spread.

### Slew

The pull-down gate `pdg` is driven by a base inverter and four fingers of 1, 2,
4 and 8 units (each unit a stacked pair: data and enable pfets of 1.68 um,
nfets of 0.84 um). The base's nfet is worth 4.6 units and its pfet 8: the rise
(the nfet side releasing the pad) spreads more over the corners and needs the
wider span. A higher code is faster on both edges.

### Duty

The request's rise (the pad's fall) goes through a weak inverter loaded by four
binary MOS capacitors switched by the duty code (units of 0.83 um by 0.4 um);
the request's fall (the pad's rise) goes through a copy of the same cell with
a fixed load of about six units. A NOR of the request and its delayed copy
rises late and falls at once; a second NOR of that signal and the fixed copy's
output falls at once and rises late. So the duty code moves only the pad's
fall, the fixed copy only the pad's rise, and the two cells track over the
corners. Only the pull-down gate is skewed (review R3). A higher code lengthens
the pad's high time.

### Pull-up enables and break-before-make

`pu_b4` (four legs) is low for a driven 1 with the pull-down off (a skewed
inverter sees `pdg` below about 0.6 V), or for ODT: one AOI31 gate. `pu_b2`
(two legs) follows `pu_b4` and is also low for odt2_en (the 120 ohm level
reading). The request waits on `pu_b4` being high (the OAI gate), and odt_en
bypasses that wait: the calibration state pulls down against the legs. The
two-inverter delay on the request keeps the interlock from setting the pad's
fall. The figure `bbm_gate_gap_min_ps` is the smallest time between `pdg`
crossing 0.45 V and the legs' base gates (`gb2`, `gb4`, inside `odt_gate`)
crossing VDDQ - 0.45 V, over both edges.

## Figures

### Pull-down in the calibration state (benches/tx_drv_tb.sp)

The pad assembly with oe high, dq_i low and odt_en high: the pull-down against
its own six legs (odt_code 32), nothing else on the pad. R = V(pad) over the
legs' current (the `vddq_odt` rail). `pd_code` is swept by `.dc` over 64 codes.

DCTABLE
The two-leg level is at pd_code 32 (odt2_en high, odt_en low), against 0.25 VDDQ.

PDTABLE
### Slew against code (benches/tx_drv_edge_tb.sp)

Pattern 000111 at 1.6 Gb/s from a bench inverter into the pad assembly, a 1 ns
40 ohm line and the DRAM's Rtt (`dram_ohm`: 40, 44, 36 ohm at tt, ss, ff) with
200 fF at the far end. Slew is 20 to 80% of the pad's own swing. Duty code 8;
pd_code and odt_code are the corner's 40 and 240 ohm codes (30/32 at tt,
57/55 at ss, 8/13 at ff; the bench sets 57/51 and 8/15 from the previous
legs' table, within two codes).

SLEWTABLE
SLEWSUM
### Duty against code (benches/tx_drv_duty_tb.sp)

The same bench at slew code 8, duty codes 0 to 15. DCD is half the pad's high
time minus its low time at 50%; the bench's dq_i brings about -10 ps of its own
(-7 at ss, -11 at ff).

DUTYTABLE
DUTYSUM
### Power and break-before-make in PRBS (benches/tx_drv_prbs_tb.sp, tt)

24 PRBS7 bits at 1.6 Gb/s, slew 8, duty 8, pd_code 30; power of the driver's
vdd and vddq pins with the two group gates, termination current excluded.

PRBS
## What is not met

- Slew steps at most 10%: the largest step is at the slow end of the code
  (rise, code 0 to 1). A binary finger code adds equal drive, so its ratio
  steps are largest at code 0, while the span must cover about 2.9 to 1 between
  ss and ff. With the base large enough for 10% steps, ff's slowest code stays
  above 5.5 V/ns; with it small enough for the span, the first steps exceed
  10%. The three attempts are in `doc/design-notes.md`. A code inside 3.5 to
  5.5 V/ns on both edges exists at every corner.
- Latency: dq_i to the pad's edges takes about 1.2 ns at tt and 1.5 ns at ss,
  so the legs' pull-up (which waits for the pull-down to be off) engages only
  on runs of ones; the rising edge is made by the far end's termination.
- The aims of 110 MOS for tx_drv and 170 for a pad: 124 and 224. Two ODT gate
  groups cost 56 MOS and the six legs 42.

## Integration

- The ports gained `slew3` (the slew code's top bit). `pu_b2` and `pu_b4` now
  drive the inputs of the two `odt_gate` groups (about 10 fF each with wire),
  not the legs' gates.
- The pad's codes at each corner are in the tables above; the lane's corner
  script (`benches/lane.py`) sets `slew3` and uses these ranges.
