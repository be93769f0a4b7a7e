# DQS receiver and delay line: design notes

Blocks `blocks/dqs_rx.sp` and `blocks/dqs_dly.sp`, benches
`benches/dqs_rx_tb.sp` and `benches/dqs_dly_tb.sp`. All figures here are
from the schematic (kit devices with junction areas, no wire loads yet),
run with `python3 benches/sim.py benches/NAME_tb.sp --corner C`.

## dqs_rx

Ports: `dqs_t dqs_c en dqs dqsb vdd vss`.

- nfet pair (6 um, L 0.15) on a 200 uA tail (5x mirror of a 40 uA
  res_high_po reference, switched by en), pfet diode loads.
- Two mirror-image converters (pfet mirror of one diode, nfet mirror of the
  other, 1:1) give x (high when dqs_t > dqs_c) and y (high when dqs_c >
  dqs_t) at CMOS levels; equal inverter pairs drive dqs and dqsb. dqs rising
  and dqsb rising come from mirror-image circuits, so the spacing the two
  slicers see follows the input crossings (rx_skew_ps).
- en low: the reference and tail are off (no current), x is held low by an
  nfet, y high by a pfet (each node also carries an always-off dummy of the
  other type, so x and y see equal junctions). An undriven pair (both legs
  at VDDQ) makes no edge: the amplifier has no bias at all.
- Input capacitance: 6.9 fF a leg at 1.35 V, en high (ac at 100 MHz, tt,
  scratch deck), against the pad's 200 fF.
- Load on dqs and dqsb: dqs_dly's input, one chain inverter (0.84/1.68 um,
  3.0 fF by ac at tt) with ~6 fF on its output in the receiver bench; the
  whole line (with 15 fF on each of its outputs) in the delay bench.

### dqs_rx figures (schematic, `benches/dqs_rx_tb.sp`, loaded by dqs_dly's input stage)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| rx_delay_ps (worse edge, full POD swing) | 176.4 | 219.2 | 137.7 | <= 250 |
| rx_dcd_ps (half high-low of dqs, full swing) | 3.44 | -0.82 | 3.00 | <= 5 |
| rx_dcd_150_ps (at 150 mV) | -2.08 | -6.68 | -4.47 | (information) |
| rx_skew_ps (dqs rise to dqsb rise minus T/2) | 0.017 | 0.027 | 0.012 | (what the slicers see) |
| rx_min_diff_mv (smallest clean, tried 200..12 mV) | 18 | 25 | <= 12 | <= 150 |
| rx_pass_150mv at cm 1.1 / 1.35 / 1.6 V | 1/1/1 | 1/1/1 | 1/1/1 | pass |
| rx_current_ua (full swing, 800 MHz) | 558 | 485 | 660 | <= 1000 |
| rx_off_current_ua (en low) | 0.005 | 0.032 | 0.007 | |
| rx_idle_edges (en low, both legs at VDDQ, 10 ns) | 0 | 0 | 0 | 0 |
| rx_idle_dqs_max_mv / rx_idle_dqsb_min_mv | 0.0002 / 1800 | 0.003 / 1710 | 0.00004 / 1890 | no glitch |
| rx_gated_edges (en low, strobe running) | 0 | 0 | 0 | 0 |

"Differential" here is |dqs_t - dqs_c| at the settled levels (each leg
swings half of it around the common mode): 150 mV means +-150 mV
differential. The 18 mV figure at tt is the smallest amplitude with every
edge, a duty of 45-55% and rail-to-rail dqs; it is not a sensitivity
claim (no mismatch sample was run).

Wake-up: with en rising 0.2 ns after a strobe edge, the next strobe edge
(1.1 ns after en) already has the steady delay (within 0.01 ps at tt, 0.07
ps at ss; a scratch deck, not kept). The first rising edge after a long
static preamble is slower than the steady one (rx_delay_loaded_first_ps in
the delay bench), because the off side's diode node has recovered fully.


## dqs_dly

Ports: `dqs dqsb code0 code1 code2 code3 code4 code5 code6 dqs_d dqs_db vdd vss`.

- Two matched paths of one design (dqs -> dqs_d, dqsb -> dqs_db) share the
  code: the even slicer (dqs_d rising) and the odd one (dqs_db rising) keep
  the input's half-cycle spacing (dly_dcd_ps).
- Each path: 16 equal cells of two inverters (0.84/1.68 um); both inverters
  of a cell see fan-out 1.5 (a small dummy on the middle node matches the
  small tap buffer on the output), so rising and falling delays match.
- Tap select: a small buffer on every tap, then a balanced 16:1
  transmission-gate tree (code3 first, code6 last) with an inverter after
  each of the first three levels: every code goes through the same stages,
  and the chain's loading does not depend on the code.
- Fine: the tree drives an inverter (same device as the chain's) onto node
  f, which carries 1, 2 and 4 switched units (code0, code1, code2); a unit is
  a transmission gate (0.42/0.42) onto an nfet and a pfet gate capacitor
  (0.42 x 0.175 um each, complementary so the load is alike for both edges).
  A unit is sized for 1/8 of a cell (unit / cell 0.129, 0.130, 0.125 at tt,
  ss, ff), so the fine range tracks the coarse step over the corners.
- delay(code) = insertion + (code >> 3) cells + (code & 7) units.
- Output: an inverter (1/2 um) for ~15 fF of slicer clock and rx_deser input.
- Input capacitance (ac at 100 MHz, tt): 3.0 fF on each of dqs and dqsb;
  code3 31.5 fF (16 transmission gates a path plus the code inverter),
  code4 about half, code5 a quarter, code6 an eighth; code0..code2 switch
  1, 2, 4 units a path.
- After a code change (with the strobe stopped, en low) every tap of a path
  sits at the same static level, so the tap switch should make no edge at
  the output (not simulated: the R6 bench stepping the code is not written).
  The first strobe edge after en rises reaches dqs_d after dly(code): at
  most 1.55 ns at tt, 2.04 ns at ss (code 127). Allow the code inverters
  ~100 ps to settle before en rises, and en ~1 ns before the first strobe
  edge that is used (receiver wake-up below).

### dqs_dly figures (schematic, `benches/dqs_dly_tb.sp`, strobe from dqs_rx, 15 fF on each output)

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| dly_range_ps (code 127 - code 0) | 1074.2 | 1387.2 | 861.8 | >= 650 at ff (design ~800) |
| dly_step_max_ps | 9.35 | 12.18 | 11.36 | <= 15 at ss |
| dly_step_min_ps | 4.37 | 6.79 | 3.82 | > 0 |
| dly_nonmonotonic_steps | 0 | 0 | 0 | 0 at every corner |
| dly_insertion_ps (code 0) | 476.3 | 651.7 | 359.3 | (R7) |
| dly_dcd_ps (duty added, dqs_d rise to dqs_db rise) | 3.08 | 1.48 | 3.13 | <= 5 |
| dly_own_dcd_ps (dqs_d's own high-low, added; min..max over codes) | 2.9..11.8 | -10.2..-5.5 | 5.1..20.9 | (information) |
| rx_delay_loaded_rise/fall_ps (2nd edges) | 175.7 / 176.9 | 218.9 / 218.0 | 138.1 / 138.5 | <= 250 |
| rx_delay_loaded_first_ps (first edge after the preamble) | 193.0 | 237.7 | 154.1 | |
| rx_dcd_loaded_ps / rx_skew_loaded_ps | 0.60 / 0.011 | -0.47 / 0.018 | 0.18 / -0.06 | <= 5 |
| CPU time of the 128-code sweep (8 cores shared with other runs) | 7.2 min | 8.5 min | 11.9 min | ~3 min target: missed |

Cell (mean coarse step) and fine unit: tt 67.5 / 8.7 ps, ss 87.2 / 11.4 ps, ff 54.4 / 6.8 ps (unit/cell 0.129, 0.130, 0.125).
The largest step is the first fine unit (code 1, 9, 17, ...); the smallest
is the coarse boundary (code 8, 16, ...: one cell minus seven units), so
the fine unit is a little over 1/8 of a cell. Both stay positive with
margin at every corner run.

Which duty figure answers "DQS duty through it": the even slicer samples on
dqs_d rising and the odd one on dqs_db rising, so what the window budget
counts is the spacing of those two edges (dly_dcd_ps, <= 3.1 ps). dqs_d's
own high time is not used by any next stage; it is printed for information
(up to 11.8 ps at tt, 20.9 ps at ff), and it would miss 5 ps if it were the figure.

Delay against code (ps, dqs 50% to dqs_d 50%, first edge, 20 ps maximum
time step):

| code | tt delay ps | tt step ps | ss delay ps | ss step ps | ff delay ps | ff step ps |
|---|---|---|---|---|---|---|
| 0 | 476.3 |  | 651.7 |  | 359.3 |  |
| 1 | 485.5 | 9.19 | 663.8 | 12.15 | 366.3 | 6.99 |
| 2 | 494.4 | 8.93 | 675.6 | 11.72 | 372.8 | 6.48 |
| 3 | 503.3 | 8.87 | 687.0 | 11.49 | 379.9 | 7.07 |
| 4 | 511.9 | 8.61 | 698.5 | 11.48 | 386.2 | 6.30 |
| 5 | 520.5 | 8.66 | 709.5 | 11.02 | 392.6 | 6.43 |
| 6 | 529.1 | 8.61 | 720.5 | 11.00 | 399.3 | 6.72 |
| 7 | 537.5 | 8.33 | 731.3 | 10.75 | 405.5 | 6.18 |
| 8 | 544.2 | 6.72 | 739.4 | 8.11 | 412.8 | 7.31 |
| 9 | 553.2 | 8.98 | 751.3 | 11.89 | 420.1 | 7.29 |
| 10 | 562.2 | 9.07 | 763.2 | 11.86 | 426.9 | 6.78 |
| 11 | 571.0 | 8.74 | 774.7 | 11.50 | 433.6 | 6.67 |
| 12 | 579.6 | 8.64 | 786.0 | 11.36 | 440.3 | 6.69 |
| 13 | 588.2 | 8.55 | 797.2 | 11.18 | 446.3 | 6.07 |
| 14 | 596.5 | 8.36 | 808.1 | 10.86 | 452.8 | 6.46 |
| 15 | 604.9 | 8.40 | 818.9 | 10.86 | 459.2 | 6.44 |
| 16 | 613.1 | 8.12 | 827.4 | 8.46 | 469.9 | 10.66 |
| 17 | 622.3 | 9.24 | 839.4 | 11.98 | 477.4 | 7.56 |
| 18 | 631.2 | 8.86 | 851.0 | 11.68 | 484.1 | 6.69 |
| 19 | 639.9 | 8.71 | 862.6 | 11.59 | 491.2 | 7.09 |
| 20 | 648.7 | 8.85 | 874.0 | 11.37 | 497.9 | 6.66 |
| 21 | 657.2 | 8.46 | 885.1 | 11.09 | 504.1 | 6.20 |
| 22 | 665.7 | 8.51 | 896.1 | 11.03 | 510.5 | 6.42 |
| 23 | 673.9 | 8.18 | 906.8 | 10.68 | 516.8 | 6.27 |
| 24 | 679.7 | 5.79 | 914.5 | 7.70 | 525.7 | 8.87 |
| 25 | 688.8 | 9.16 | 926.7 | 12.18 | 532.6 | 6.98 |
| 26 | 697.6 | 8.78 | 938.5 | 11.79 | 539.2 | 6.56 |
| 27 | 706.6 | 9.03 | 949.9 | 11.43 | 545.8 | 6.64 |
| 28 | 715.2 | 8.62 | 961.3 | 11.37 | 552.6 | 6.82 |
| 29 | 723.9 | 8.61 | 972.3 | 11.06 | 559.2 | 6.55 |
| 30 | 732.2 | 8.32 | 983.3 | 10.91 | 565.9 | 6.71 |
| 31 | 740.6 | 8.40 | 994.1 | 10.85 | 572.2 | 6.25 |
| 32 | 747.0 | 6.48 | 1000.9 | 6.80 | 576.0 | 3.82 |
| 33 | 756.0 | 8.99 | 1012.9 | 12.03 | 582.2 | 6.19 |
| 34 | 765.2 | 9.21 | 1024.6 | 11.64 | 589.4 | 7.21 |
| 35 | 773.9 | 8.63 | 1036.2 | 11.62 | 595.8 | 6.39 |
| 36 | 782.7 | 8.80 | 1047.5 | 11.34 | 602.3 | 6.50 |
| 37 | 791.2 | 8.48 | 1058.6 | 11.09 | 609.1 | 6.86 |
| 38 | 799.6 | 8.48 | 1069.6 | 10.97 | 615.3 | 6.20 |
| 39 | 807.9 | 8.30 | 1080.5 | 10.91 | 621.5 | 6.17 |
| 40 | 812.3 | 4.37 | 1088.8 | 8.24 | 632.8 | 11.36 |
| 41 | 821.5 | 9.22 | 1100.7 | 11.95 | 639.3 | 6.41 |
| 42 | 830.4 | 8.92 | 1112.5 | 11.78 | 646.3 | 7.02 |
| 43 | 839.1 | 8.65 | 1124.0 | 11.55 | 652.9 | 6.62 |
| 44 | 848.0 | 8.89 | 1135.3 | 11.30 | 659.3 | 6.39 |
| 45 | 856.4 | 8.46 | 1146.5 | 11.18 | 666.1 | 6.86 |
| 46 | 865.0 | 8.52 | 1157.5 | 10.94 | 672.5 | 6.36 |
| 47 | 873.1 | 8.17 | 1168.3 | 10.81 | 678.6 | 6.13 |
| 48 | 880.7 | 7.56 | 1175.3 | 7.01 | 686.1 | 7.46 |
| 49 | 889.7 | 9.06 | 1187.4 | 12.09 | 693.5 | 7.43 |
| 50 | 898.6 | 8.82 | 1199.0 | 11.67 | 700.0 | 6.45 |
| 51 | 907.6 | 9.03 | 1210.6 | 11.56 | 707.0 | 7.03 |
| 52 | 916.2 | 8.60 | 1222.0 | 11.45 | 713.5 | 6.49 |
| 53 | 924.8 | 8.62 | 1233.1 | 11.03 | 719.7 | 6.20 |
| 54 | 933.1 | 8.32 | 1244.1 | 11.03 | 726.4 | 6.70 |
| 55 | 941.6 | 8.42 | 1254.8 | 10.71 | 732.7 | 6.35 |
| 56 | 948.6 | 7.06 | 1262.6 | 7.77 | 739.2 | 6.52 |
| 57 | 957.7 | 9.03 | 1274.6 | 11.99 | 746.3 | 7.01 |
| 58 | 966.9 | 9.21 | 1286.4 | 11.84 | 753.2 | 6.95 |
| 59 | 975.5 | 8.59 | 1297.9 | 11.45 | 759.6 | 6.42 |
| 60 | 984.3 | 8.86 | 1309.3 | 11.42 | 766.7 | 7.04 |
| 61 | 992.8 | 8.46 | 1320.4 | 11.15 | 773.0 | 6.35 |
| 62 | 1001.2 | 8.43 | 1331.3 | 10.87 | 779.2 | 6.14 |
| 63 | 1009.4 | 8.21 | 1342.2 | 10.88 | 785.6 | 6.47 |
| 64 | 1016.6 | 7.22 | 1350.7 | 8.51 | 796.5 | 10.83 |
| 65 | 1025.7 | 9.07 | 1362.6 | 11.91 | 802.6 | 6.15 |
| 66 | 1034.4 | 8.69 | 1374.3 | 11.71 | 809.8 | 7.20 |
| 67 | 1043.3 | 8.95 | 1385.9 | 11.60 | 816.2 | 6.44 |
| 68 | 1052.1 | 8.73 | 1397.2 | 11.32 | 822.8 | 6.59 |
| 69 | 1060.9 | 8.80 | 1408.4 | 11.14 | 829.7 | 6.81 |
| 70 | 1069.2 | 8.36 | 1419.4 | 11.02 | 835.8 | 6.17 |
| 71 | 1077.6 | 8.40 | 1430.1 | 10.70 | 842.0 | 6.22 |
| 72 | 1084.0 | 6.35 | 1437.8 | 7.70 | 847.0 | 4.94 |
| 73 | 1092.9 | 8.89 | 1450.0 | 12.17 | 854.2 | 7.18 |
| 74 | 1101.7 | 8.84 | 1461.7 | 11.75 | 860.5 | 6.39 |
| 75 | 1110.5 | 8.73 | 1473.2 | 11.45 | 867.6 | 7.06 |
| 76 | 1119.0 | 8.59 | 1484.6 | 11.48 | 874.0 | 6.36 |
| 77 | 1127.7 | 8.65 | 1495.7 | 11.04 | 880.3 | 6.30 |
| 78 | 1136.0 | 8.35 | 1506.7 | 10.99 | 887.0 | 6.74 |
| 79 | 1144.4 | 8.35 | 1517.5 | 10.80 | 893.3 | 6.28 |
| 80 | 1152.8 | 8.38 | 1524.3 | 6.85 | 903.2 | 9.96 |
| 81 | 1162.0 | 9.26 | 1536.2 | 11.88 | 910.9 | 7.61 |
| 82 | 1171.4 | 9.36 | 1548.0 | 11.85 | 917.4 | 6.57 |
| 83 | 1180.1 | 8.70 | 1559.5 | 11.50 | 924.1 | 6.71 |
| 84 | 1189.0 | 8.93 | 1570.9 | 11.36 | 930.9 | 6.81 |
| 85 | 1197.5 | 8.48 | 1582.0 | 11.14 | 937.1 | 6.12 |
| 86 | 1206.0 | 8.52 | 1592.9 | 10.89 | 943.5 | 6.46 |
| 87 | 1214.3 | 8.25 | 1603.7 | 10.77 | 950.0 | 6.43 |
| 88 | 1220.0 | 5.78 | 1610.7 | 6.99 | 959.2 | 9.21 |
| 89 | 1229.3 | 9.24 | 1622.8 | 12.09 | 966.1 | 6.88 |
| 90 | 1238.0 | 8.73 | 1634.5 | 11.75 | 973.0 | 6.92 |
| 91 | 1246.9 | 8.86 | 1646.1 | 11.56 | 979.4 | 6.38 |
| 92 | 1255.6 | 8.75 | 1657.5 | 11.39 | 986.4 | 7.00 |
| 93 | 1264.1 | 8.49 | 1668.5 | 11.02 | 992.7 | 6.37 |
| 94 | 1272.6 | 8.45 | 1679.5 | 10.99 | 998.9 | 6.13 |
| 95 | 1280.8 | 8.21 | 1690.2 | 10.72 | 1005.4 | 6.53 |
| 96 | 1285.6 | 4.84 | 1697.7 | 7.46 | 1010.5 | 5.11 |
| 97 | 1294.7 | 9.03 | 1709.8 | 12.07 | 1017.3 | 6.75 |
| 98 | 1303.5 | 8.80 | 1721.4 | 11.65 | 1023.9 | 6.59 |
| 99 | 1312.5 | 9.02 | 1733.1 | 11.68 | 1030.8 | 6.90 |
| 100 | 1321.1 | 8.59 | 1744.4 | 11.36 | 1037.0 | 6.28 |
| 101 | 1329.7 | 8.61 | 1755.5 | 11.03 | 1043.5 | 6.49 |
| 102 | 1338.0 | 8.32 | 1766.5 | 11.02 | 1050.0 | 6.46 |
| 103 | 1346.4 | 8.42 | 1777.2 | 10.68 | 1056.3 | 6.36 |
| 104 | 1353.7 | 7.29 | 1784.2 | 7.04 | 1064.4 | 8.05 |
| 105 | 1362.7 | 9.01 | 1796.4 | 12.15 | 1071.4 | 6.99 |
| 106 | 1371.9 | 9.18 | 1808.1 | 11.76 | 1078.1 | 6.74 |
| 107 | 1380.5 | 8.57 | 1819.5 | 11.42 | 1084.6 | 6.48 |
| 108 | 1389.3 | 8.85 | 1831.0 | 11.47 | 1091.4 | 6.76 |
| 109 | 1397.8 | 8.47 | 1842.1 | 11.07 | 1098.2 | 6.83 |
| 110 | 1406.3 | 8.52 | 1853.0 | 10.95 | 1104.5 | 6.33 |
| 111 | 1414.5 | 8.23 | 1863.9 | 10.87 | 1110.9 | 6.35 |
| 112 | 1421.5 | 6.94 | 1871.6 | 7.71 | 1121.8 | 10.89 |
| 113 | 1430.7 | 9.24 | 1883.4 | 11.80 | 1128.2 | 6.41 |
| 114 | 1439.4 | 8.70 | 1895.3 | 11.87 | 1134.6 | 6.46 |
| 115 | 1448.3 | 8.93 | 1906.8 | 11.57 | 1141.2 | 6.61 |
| 116 | 1457.0 | 8.70 | 1918.2 | 11.30 | 1147.6 | 6.37 |
| 117 | 1465.6 | 8.55 | 1929.3 | 11.20 | 1154.3 | 6.69 |
| 118 | 1474.0 | 8.38 | 1940.2 | 10.89 | 1160.6 | 6.34 |
| 119 | 1482.2 | 8.25 | 1951.1 | 10.83 | 1166.9 | 6.29 |
| 120 | 1489.7 | 7.50 | 1959.4 | 8.35 | 1173.7 | 6.73 |
| 121 | 1498.6 | 8.89 | 1971.5 | 12.04 | 1180.7 | 7.07 |
| 122 | 1507.7 | 9.13 | 1983.1 | 11.66 | 1188.3 | 7.57 |
| 123 | 1516.5 | 8.73 | 1994.7 | 11.56 | 1195.1 | 6.84 |
| 124 | 1525.2 | 8.68 | 2006.1 | 11.44 | 1201.7 | 6.56 |
| 125 | 1533.7 | 8.54 | 2017.2 | 11.04 | 1208.6 | 6.87 |
| 126 | 1542.1 | 8.39 | 2028.2 | 11.04 | 1214.8 | 6.26 |
| 127 | 1550.5 | 8.41 | 2038.9 | 10.70 | 1221.2 | 6.34 |



## Failures met, causes and fixes

1. Bench run time. The first sweep deck took 26 s a code (2 ps maximum time
   step, 4 ns a run, ~550 MOS): 128 codes would cost ~55 min. Cause: matrix
   load of every device at every time point. Fix: the time step is capped at
   20 ps (adaptive below), each run stops after dqs_d's first falling edge,
   and the added duty is computed from the first edges alone (tinb - tin,
   tfl - tin). Against 5 ps steps the 20 ps cap moved single code steps by
   less than 0.5 ps at tt (codes 0, 1, 7, 8, 9). Still missed: the full
   sweep cost 7.2 (tt), 8.5 (ss) and 11.9 (ff) CPU-minutes, on a machine
   shared with other runs, against the ~3 CPU-minute target. Ways left: time
   the 96 codes whose fine part is 1..6 on the rising edge alone (about a
   third shorter), or run four codes side by side in one transient (four
   line instances on one receiver) to share the fixed cost per run.
2. First fine unit too large. With 0.5 x 0.5 um capacitors and a minimum
   inverter driving f, one unit was 39 ps against a 85 ps cell: code 7 to 8
   would step backwards. Fix: the f driver is the chain's inverter, the unit
   0.42 x 0.175 um; then 8.4-9 ps a unit against a 67 ps cell.
3. Receiver duty. With 1:1 mirrors and a 1.2/1 first inverter, dqs was high
   80 ps longer than low (rx_dcd_ps 40): x falls late, because the pfet
   diode node of the side that turns off recovers slowly and its mirror
   (XP3) fights the pull-down. A 1.4:1 nfet mirror cured full swing (0.7 ps)
   but is a static offset: at 150 mV the duty was 47% (-33 ps). Fix: 1:1
   mirrors and the first inverter's trip point raised (pfet 3.2 um), which
   meets the slow edge earlier: within about +-5 ps at 0.07 to 0.9 V input
   at tt, ss and ff (variant bench, see the table below).
4. Common mode 1.6 V at 150 mV fails: the pair's drains sit ~0.8 V (pfet
   diode drop), so at a 1.6 V gate the input nfets leave saturation. POD
   reads centre at ~1.35 V, where it passes; wider load pfets (a smaller
   drop) would widen the range. Not fixed.

Receiver variants (scratch decks, not kept; 40 ohm / 200 fF legs, 8 fF
load; dcd = half the high-low difference of dqs, ps):

| nfet mirror XN3/XN5 | first inverter pfet | corner | 0.9 V | 150 mV | 70 mV |
|---|---|---|---|---|---|
| 1:1 | 1.2 um | tt | 40.7 | 44.8 | 73.8 |
| 1.4:1 | 1.2 um | tt | 0.5 | -33 (full bench) | |
| 1:1 | 3.0 um | tt / ss / ff | 4.5 / 1.5 / 3.5 | -0.1 / -3.4 / -3.1 | 6.3 / 5.6 / -6.0 |
| 1:1 | 3.6 um | tt / ss / ff | -2.1 / -6.8 / -2.5 | -8.5 / -14.0 / -10.6 | -5.3 / -8.6 / -16.5 |
| 1:1 (kept) | 3.2 um | tt, bench | 3.4 | -2.1 | |

Load pfets 6 or 8 um instead of 4 (a smaller diode drop, for a higher common
mode) made the duty worse at 1.35 V (8.0 and 12.7 ps at 0.9 V) and were
not kept; with 4 um, 150 mV at a 1.6 V common mode passes at every corner.


## What was run and what was not

Run (schematic, this design session):
- `benches/dqs_rx_tb.sp` at tt, ss and ff (about 15 CPU-s a corner).
- `benches/dqs_dly_tb.sp` (all 128 codes, static code per run, strobe from
  dqs_rx at 800 MHz) at tt, ss and ff.
- Scratch decks (not kept): receiver variants above; en wake-up; time-step
  comparison (2, 5, 10, 20 ps) on codes 0, 1, 7, 8, 9.

Not run: mismatch samples (receiver offset, path mismatch between dqs_d
and dqs_db), supply noise, the real rx_deser and slicer loads (15 fF
capacitors stand for them), estimated wire loads, the R6 bench stepping the
code with the strobe running gated and ungated, layout. The receiver bench
loads dqs_rx with dqs_dly's input inverter only; the delay bench drives the
real line from the real receiver.

Review findings these figures answer: R4 (the ps-per-code table at each
corner for the delay-scale step: cell 67.5 ps tt, 87.2 ps ss), R6 (en low
with both legs at VDDQ and with the strobe running: zero edges, dqs within
0.003 mV of ground; the code path itself is untested while running), R7
(range 1074 ps tt, 861.8 ps ff, over 625 ps; insertion 476 ps tt), R8
(duty: receiver 3.4 ps, line 3.1 ps at tt, rise-to-rise).

