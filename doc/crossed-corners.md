# Crossed corners

The locked corners pair the extremes one way: slow transistors with a low
supply, heat and high passives (ss), fast ones with a high supply, cold and low
passives (ff). The specification's ranges also allow the crossings below, and
this page gives each block's shortest bench at each of them. You run them all
with `make crossed` (outside CI), or one with
`python3 benches/sim.py benches/NAME_tb.sp --corner CORNER`.

Every figure here is from the schematic (kit devices with junction areas, the
benches' own loads, no extraction, no mismatch), made by that command in this
tree on 20 December 2026, one run a bench and corner. The tt, ss and ff columns
are copied from the block's notes in `doc/notes/` and were not run again here,
except where a row says so.

| corner | transistors | supply | temperature | resistors and capacitors | rzq, ohm | dram_ohm, ohm |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | 242.4 | 44 |
| ff_hot | ff | 1.71 V | 105 C | low | 237.6 | 36 |
| ss_rclow | ss | 1.71 V | 105 C | low | 237.6 | 44 |
| ff_rchigh | ff | 1.89 V | -40 C | high | 242.4 | 36 |

A budget that the budgets page gives "at ss" is read here at the two slow
crossings (ss_cold, ss_rclow); a figure in bold misses its budget.

| block | bench run | runs | wall time a run here |
|---|---|---|---|
| tx_ser | `benches/tx_ser_tb.sp` | 4 of 4 | 226 to 467 s |
| tx_drv | `benches/tx_drv_tb.sp` | 4 of 4 | 4 to 30 CPU-s |
| tx_drv | `benches/tx_drv_edge_tb.sp` | 4 of 4, 1 flagged failed | 94 to 148 CPU-s |
| tx_drv | `benches/tx_drv_duty_tb.sp` | 4 of 4, 1 flagged failed | 89 to 130 CPU-s |
| tx_drv | `benches/tx_drv_clock_tb.sp` | 4 of 4, 1 flagged failed | 142 to 185 CPU-s |
| odt_leg, odt_gate | `benches/odt_leg_tb.sp` | 4 of 4 | 30 to 41 s |
| pad_esd | `benches/pad_esd_tb.sp` | 4 of 4 | 2 to 3 s |
| the pin | `benches/pin_cap_tb.sp` | 4 of 4 | 60 to 74 s |
| slicer | `benches/slicer_tb.sp` | 4 of 4 | 86 to 104 s |
| slicer | `benches/slicer_cal_tb.sp` | 4 of 4, 1 failed | 331 to 383 s |
| vref_dac | `benches/vref_dac_tb.sp` | 4 of 4 | 198 to 386 s |
| dqs_rx | `benches/dqs_rx_tb.sp` | 4 of 4 | 19 to 36 s |
| dqs_dly | `benches/dqs_dly_tb.sp` | 4 of 4, 4 failed | 34 to 52 s |
| rx_deser | `benches/rx_deser_tb.sp` | 4 of 4 | 76 to 99 s |

## tx_ser

`benches/tx_ser_tb.sp` sends 88 PRBS7 bits at 1.6 Gb/s through all four DQS
modes, with the clock phases from kit inverters. Its notes give no figures at
the locked corners, so the ss column was run here.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | ss, run here |
|---|---|---|---|---|---|---|
| `dq_jitter_pk_ps` | at most 10 | 8.51 | 4.53 | 4.61 | 3.79 | 5.68 |
| `dqs_mid_bit_err_ps` | within 15 | 2.71 | 0.634 | 2.96 | 1.56 | 0.213 |
| `dqs_cross_skew_ps` | at most 5 | **5.22** | 4.31 | 1.3 | 0.31 | 0.7 |
| `tx_ser_power_mw` | at most 4 | 0.671 | 0.704 | 0.695 | 0.819 | 0.708 |
| `tx_ser_bit_errors` | 0 (of 89) | 0 | 0 | 0 | 0 | 0 |
| `tx_ser_latency_ps` |  | 4153.5 | 4229.3 | 4180.9 | 4245.5 | 4193.0 |
| `dqs_ph01_offset_ps` | about 0 | 3.25 | 2.29 | 4.67 | 3.81 | 3.95 |
| `dqs_ph10_offset_ps` | about 0 | 3.39 | 2.21 | 4.58 | 3.9 | 4.08 |
| `dqs_ph11_o_max_v` | low | 0.0022 | 0.0026 | 0.0016 | 0.0026 | 0.0017 |
| `tx_ser_flop_hold_ps` | above 0 | 40.93 | 38.62 | 58.78 | 24.03 | 58.78 |
| `tx_ser_lockup_hold_ps` | above 0 | 55.86 | 41.07 | 71.72 | 28.92 | 71.72 |
| `tx_ser_mux_hold_ps` | above 0 | 57.12 | 40.97 | 8.73 | 42.75 | 2.44 |
| `ck90_spacing_err_ps` |  | 5.07 | -1.19 | -1.13 | 2.56 | 3.97 |

## tx_drv

The tx_drv runs below are of the driver whose pull-down base segments are 30,
44 and 22 units, made on 22 December 2026 with `python3 benches/sim.py
benches/NAME_tb.sp --corner C --out build/crossed30` (runs
`build/crossed30/NAME_tb/C`, schematic), several at once. The CPU seconds in
the table at the top are as `benches/sim.py` prints them. The tt, ss and ff
columns are the same driver's (`doc/notes/tx_drv.md`, runs
`build/seg30/NAME_tb/C`, and for the clock bench `build/seg30b` at tt and
`build/seg30c` at ss and ff). The trim (`benches/tx_drv_tb.sp`, DC) ran at
every crossed corner. The slew, duty and clock benches ran as they stand, the
clock bench with ngspice's gear integration, with the hazard below. The power
bench (`benches/tx_drv_prbs_tb.sp`) was not run, since its budget is at the
typical corner.

At ff_rchigh the edge, duty and clock benches printed every figure, and
`benches/sim.py` flagged each failed on ngspice's "Dynamic gmin stepping
failed" warnings (15, 16 and 12 of them), each followed by "True gmin
stepping completed". In the edge run the transient at slew code 7 also
stopped at 7.33 ns of its 7.6 ns with "Timestep too small" (at `vo5#branch`),
a line `benches/sim.py` does not count. Every measure of that code falls
before 6.2 ns, and its figures are printed with the others.

The pull-down in the calibration state, from `tx_drv_tb`:

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| `pd_ohm_mid` |  | 42.90 | 36.61 | 38.92 | 41.68 | 39.41 | 48.01 | 32.70 |
| `pd_ohm_code0` |  | 57.60 | 48.48 | 52.35 | 55.16 | 52.52 | 64.36 | 43.34 |
| `pd_ohm_code63` |  | 34.42 | 29.62 | 31.18 | 33.74 | 31.76 | 38.55 | 26.45 |
| `pd_code_for_40` | inside 0 to 63 | 41 | 21 | 29 | 38 | 30 | 57 | 8 |
| `pd_trim_max_step_pct` | at most 2 | 1.506 | 1.218 | 1.396 | 1.382 | 1.355 | 1.695 | 1.094 |
| `pd_trim_monotonic` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `pd_trim_step_at_40_pct` |  | 0.748 | 0.841 | 0.825 | 0.730 | 0.798 | 0.666 | 0.953 |
| `pd_cal_pad_ratio_at_40` |  | 0.456 | 0.530 | 0.497 | 0.494 | 0.499 | 0.457 | 0.543 |
| `two_leg_vol_ratio` | near 0.25 | 0.218 | 0.250 | 0.230 | 0.250 | 0.240 | 0.244 | 0.238 |

The slew, duty and clock benches choose the 40 ohm and 240 ohm codes (`pdc`,
`odc`) from the supply alone, as the codes that calibration trains at the
locked corners: below 1.75 V they take the ss codes (54 and 52), above 1.85 V
the ff codes (8 and 14), and tt's (29 and 32) between. At a crossed corner
those are not the codes calibration would set (the table above and the
odt_leg table give them), so the pad's drive and termination differ from 40
and 240 ohm and the slew and duty figures are off by that much. The fault is
in the benches, not the block.

| corner | codes the bench sets (pd, odt) | codes for 40 and 240 ohm here (pd, odt) |
|---|---|---|
| ss_cold | 54, 52 | 41, 54 |
| ff_hot | 54, 52 | 21, 18 |
| ss_rclow | 54, 52 | 29, 33 |
| ff_rchigh | 8, 14 | 38, 35 |

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| slew codes with both edges in 3.5 to 5.5 V/ns (`tx_drv_edge_tb`) | at least one | 10 to 12 | 0 to 4 | 3 to 5 | 6 to 10 | 3 to 9 | 9, 10 | 0 to 4 |
| `slew_min_vns` |  | 1.95 | 4.00 | 3.16 | 2.60 | 3.15 | 2.22 | 4.06 |
| `slew_max_vns` |  | 7.79 | 14.30 | 10.13 | 10.62 | 11.83 | 7.93 | 15.53 |
| `slew_max_step_pct` | at most 10 | **24.51** | **18.66** | 9.87 | **38.77** | 24.32 | 14.74 | 24.72 |
| `slew_monotonic` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `bbm_gate_gap_min_ps` | above 0 | 352.0 | 246.6 | 379.2 | 203.0 | 267.4 | 378.7 | 203.9 |
| `duty_dcd_at_code8_ps` |  | 50.82 | -25.17 | -26.36 | 8.24 | -13.25 | -30.61 | 0.58 |
| `duty_range_lo_ps` | -40 or below | -86.81 | -53.03 | -86.20 | -50.29 | -63.6 | -86.5 | -49.0 |
| `duty_range_hi_ps` | 40 or above | 73.52 | 46.17 | 73.71 | 41.87 | 54.5 | 73.5 | 42.1 |
| `duty_max_step_ps` | at most 10 | **12.53** | 7.42 | **12.48** | 6.95 | 8.68 | 12.62 | 6.78 |
| `duty_monotonic` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| duty code nearest zero distortion (`tx_drv_duty_tb`) | | 3 (-3.8 ps) | 12 (+0.9 ps) | 11 (+5.4 ps) | 7 (+1.3 ps) | 10 (+2.5 ps) | 11 (+1.1 ps) | 8 (+0.6 ps) |
| `bbm_gate_gap_min_ps` (duty bench) | above 0 | 290.9 | 215.4 | 321.5 | 171.0 | 225.1 | 321.9 | 171.3 |
| clock minus 4-UI runs, largest (`tx_drv_clock_tb`) | at most 20 either way | **24.80** | 9.17 | **20.96** | **22.72** | 12.6 | 35.1 | 29.4 |
| segment gates within a UI on the clock pattern (`tx_drv_clock_tb`) | every gate | **`sg3` short by 1.7 V at slew 0 with duty 8 and 15, by 1.5 V at slew 4 with duty 15** | every gate | every gate | every gate | every gate | **`sg1` at slew 0, duty 0** | every gate |

The largest slew steps are the fall's at the fast end of the code, as at tt
and ff: from code 12 to 13 at ss_cold (4.80 to 5.98 V/ns), from 10 to 11 at
ff_hot (8.04 to 9.54 V/ns) and from 14 to 15 at ff_rchigh (7.65 to 10.62
V/ns). At ss_rclow every step is within 10%, the largest being the fall's
from code 4 to 5 (9.87%).

The clock's largest departures from the 4-UI runs are +24.80 ps at ss_cold
and +20.96 ps at ss_rclow, both at slew 0 with duty 15, and -22.72 ps at
ff_rchigh at slew 8 with duty 15. At ss_cold the last segment's gate (`sg3`)
does not complete its swing within a UI at the high duty codes of the slow
slew codes (the bench's limit is 5% of vdd, 86 mV there). The duty code
nearest zero there is 3.

## odt_leg with odt_gate

`benches/odt_leg_tb.sp` takes one leg with its gate (n=1) over 64 codes by DC,
then linearity, capacitance and turn-on.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| `leg_ohm_code32` |  | 283.8 | 213.4 | 242.2 | 245.2 | 240.8 | 284.1 | 202.7 |
| `leg_ohm_code0` |  | 384.3 | 285.8 | 327.4 | 328.9 | 324.4 | 383.3 | 272.8 |
| `leg_ohm_code63` |  | 226.4 | 171.3 | 193.5 | 196.7 | 192.6 | 227.2 | 162.3 |
| `leg_code_240` | inside 0 to 63 | 54 | 18 | 33 | 35 | 32 | 55 | 13 |
| `leg_max_step_pct` | at most 2 | 1.76 | 1.25 | 1.48 | 1.45 | 1.45 | 1.72 | 1.22 |
| `leg_step_240_pct` |  | 0.701 | 0.899 | 0.813 | 0.782 | 0.81 | 0.68 | 0.96 |
| `leg_monotonic` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `leg_lin_err_pct` | at most 5 | **6.67** | 3.32 | **6.33** | 2.18 | 3.91 | 4.31 | 3.38 |
| `leg_poly_pct` |  | 63.54 | 68.16 | 59.09 | 74.76 | 67.7 | 66.2 | 68.8 |
| `leg_pad_cap_ff` |  | 59.37 | 51.57 | 57.37 | 51.55 | 54.4 | 61.4 | 47.7 |
| `leg_onb_cap_ff` |  | 2.13 | 2.4 | 2.29 | 2.31 | 2.29 | 2.29 | 2.31 |
| `leg_ton_ps` |  | 342.0 | 261.4 | 354.1 | 219.0 | 269 | 350 | 220 |
| `leg_ohm_into_rzq` |  | 286.2 | 213.0 | 242.4 | 245.2 | 240.8 | 285.5 | 202.0 |

## pad_esd

`benches/pad_esd_tb.sp` reads the pad by AC at 10 MHz through 50 ohm.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| `pad_cap_ff_0v9` | 180 to 220 | **228.2** | **175.6** | 180.4 | **223.2** | 200.9 | 229.2 | 174.4 |
| `pad_cap_ff_1v35` | 180 to 220 | **227.9** | **175.7** | 180.2 | **223.0** | 200.6 | 229 | 174.3 |
| `pad_cap_ff_1v8` | 180 to 220 | **228.9** | **177.8** | 182.3 | **223.7** | 201.7 | 231.1 | 174.9 |
| `pad_leak_ua` | below 1 | 7.5e-06 | 0.00046 | 0.00035 | 6.9e-06 | 8.8e-06 | 0.00035 | 6.9e-06 |

## The pin

`benches/pin_cap_tb.sp` charges the whole pad assembly, off (every leg and the
driver off) and in the read state (ODT on).

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| `pin_cap_off_pf_at_50` |  | 0.784 | 0.639 | 0.708 | 0.709 | 0.709 | 0.797 | 0.623 |
| `pin_cap_off_pf_at_75` |  | 0.801 | 0.659 | 0.728 | 0.727 | 0.728 | 0.816 | 0.641 |
| `pin_cap_off_pf_at_100` |  | 0.84 | 0.739 | 0.794 | 0.767 | 0.776 | 0.882 | 0.681 |
| `pin_cap_off_pf` | at most 1.0 (aim 0.6) | 0.84 | 0.739 | 0.794 | 0.767 | 0.776 | 0.882 | 0.681 |
| `pin_cap_read_pf` | printed | 0.673 | 0.518 | 0.634 | 0.555 | 0.579 | 0.676 | 0.491 |

## slicer

`benches/slicer_tb.sp` (clock-to-q, resolution, kickback, power, aperture) and
`benches/slicer_cal_tb.sp` (offset at the calibration's input levels). The
notes' figures predate the slicer now in this tree, so the ss column was run
again here with `slicer_tb` (marked "ss, run here").

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff | ss, run here |
|---|---|---|---|---|---|---|---|---|---|
| `slicer_clk_q_ps` | at most 250 at ss | 235.3 | 167.4 | 223.8 | 133.0 | 236.3 | 307.7 | 178.9 | 223.8 |
| `slicer_clk_q_rise_ps` |  | 235.3 | 167.4 | 223.8 | 133.0 | 199.1 | 253.5 | 153.1 | 223.8 |
| `slicer_clk_q_fall_ps` |  | 204.7 | 151.5 | 201.5 | 116.9 | 236.3 | 307.7 | 178.9 | 201.5 |
| `slicer_clk_q_1mv_ps` |  | 374.5 | 199.9 | 277.8 | 162.3 | 277.2 | 360.1 | 207.6 | 277.8 |
| `slicer_resolve_pass` | 6 of 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| `slicer_kick_mv` |  | 7.67 | 10.41 | 9.7 | 8.95 | 7.52 | 7.32 | 7.52 | 7.69 |
| `slicer_kick_settle_ps` | below 312 (0.5 UI) | 202.9 | 150.8 | 203.4 | 118.3 | 36.7 | 48.8 | 24.5 | 198.4 |
| `slicer_power_uw` |  | 414.9 | 433.8 | 450.1 | 475.7 | 357 | 345 | 371 | 450.1 |
| `slicer_aperture_ps` | at most 20 at ss | **33.14** | 31.29 | **35.16** | 27.91 | 31.7 | 35.6 | 28.0 | 35.16 |
| `slicer_aperture_raw_ps` |  | 44.43 | 43.07 | 45.96 | 40.68 | 43.4 | 46.3 | 40.7 | 45.96 |
| `slicer_sample_point_ps` |  | -10.48 | -16.05 | -11.95 | -20.14 | -12.5 | -9.4 | -16.5 | -11.95 |

The offset at the calibration's input levels comes from `slicer_cal_tb`, a slow
ramp at the pad around the DAC's own level at codes 4 and 39.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| `cal_offset_mv` | printed | 0.4 | 0.4 | 0 | 2 |
| `cal_offset_code39_mv` | printed | 3.6 | 2.8 | 3.2 | 1.6 |

At ff_rchigh the run printed both offsets but `benches/sim.py` failed it (an
operating point needed source stepping after gmin stepping failed).

## vref_dac

`benches/vref_dac_tb.sp` takes the DC transfer over 64 codes, the ladder
current, the output resistance and a 0 to 63 code step into a clocked slicer.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| `dac_dnl_lsb` | below 0.5 | 0.0561 | 0.0038 | 0.0089 | 8.1e-06 | 0.0044 | 0.0032 | 0.0000 |
| `dac_inl_lsb` |  | 0.0561 | 0.0037 | 0.0095 | 1.6e-05 | 0.0044 | 0.0031 | 0.0000 |
| `dac_lsb_mv` |  | 12.04 | 12.04 | 12.04 | 13.31 | 12.68 | 12.04 | 13.31 |
| `dac_code4_ratio` | 0.5003 | 0.5 | 0.5 | 0.5 | 0.5 | 0.50000 | 0.50000 | 0.50000 |
| `dac_code39_ratio` | 0.7475 | 0.746 | 0.746 | 0.746 | 0.746 | 0.74648 | 0.74648 | 0.74648 |
| `dac_ladder_ua` | at most 200 | 136.5 | 174.8 | 170.9 | 149.9 | 159.3 | 129.3 | 198.1 |
| `dac_rout_kohm` |  | 140.4 | 6.97 | 11.49 | 13.58 | 8.55 | 10.95 | 5.20 |
| `dac_settle_ns` | at most 100 (0 to 63) | 40.48 | 27.98 | 30.48 | 37.98 | 34.2 | 44.2 | 26.7 |
| `dac_vref_o_settle_ns` |  | 64.23 | 41.73 | 45.48 | 55.48 | 55.5 | 70.5 | 41.7 |
| `dac_vref_o_pp_mv` |  | 38.99 | 65.66 | 52.24 | 64.77 | 39.0 | 37.2 | 41.0 |

The vref_dac notes predate the DAC and its bench in this tree: their
`dac_rout_kohm` was the largest of codes 0, 4, 39 and 63, while the bench now
also reads codes 8, 10, 12 and 16. At ss_cold the largest is at code 8.

| code | 0 | 4 | 8 | 10 | 12 | 16 | 39 | 63 |
|---|---|---|---|---|---|---|---|---|
| ss_cold, kohm | 12.8 | 37.4 | 140.4 | 125.2 | 108.6 | 68.4 | 6.7 | 2.8 |
| ff_hot, kohm | 5.0 | 5.7 | 6.4 | 6.4 | 7.0 | 6.6 | 4.1 | 2.2 |
| ss_rclow, kohm | 6.7 | 8.6 | 11.1 | 11.1 | 11.5 | 9.7 | 4.8 | 2.6 |
| ff_rchigh, kohm | 4.7 | 5.3 | 8.2 | 9.7 | 13.6 | 10.6 | 4.6 | 2.3 |

## dqs_rx

`benches/dqs_rx_tb.sp` drives a POD strobe at 800 MHz into the receiver, loaded
by the delay line's input stage.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| `rx_delay_ps` | at most 250 | 232.6 | 165.9 | 197.6 | 152.0 | 176.4 | 219.2 | 137.7 |
| `rx_dcd_ps` | within 5 | **21.17** | -3.91 | -0.157 | 2.2 | 3.44 | -0.82 | 3.00 |
| `rx_dcd_150_ps` |  | 47.89 | -18.43 | -1.21 | -8.26 | -2.08 | -6.68 | -4.47 |
| `rx_skew_ps` |  | 0.0195 | 0.0153 | 0.0225 | 0.0121 | 0.017 | 0.027 | 0.012 |
| `rx_min_diff_mv` | at most 150 | 150 | 50 | 50 | 25 | 18 | 25 | 12 or less |
| `rx_pass_150mv` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `rx_pass_150mv_cm1v1` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `rx_pass_150mv_cm1v6` | 1 | **0** | 1 | **0** | 1 | 1 | 1 | 1 |
| `rx_current_ua` | at most 1000 | 432.2 | 604.3 | 571.4 | 551.7 | 558 | 485 | 660 |
| `rx_off_current_ua` |  | 0.00036 | 1.15 | 0.0324 | 0.0067 | 0.005 | 0.032 | 0.007 |
| `rx_idle_edges` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `rx_gated_edges` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The table above is the first cut's, with pfet diode loads. The repaired
receiver (resistor loads ahead of a folding pair, `doc/notes/dqs.md`) ran the
same bench, now loaded by the slice's 10 fF wire on dqs and dqsb as well,
at the four crossings (schematic, `python3 benches/sim.py
benches/dqs_rx_tb.sp --corner C`). It resolves 150 mV at every common mode
there; its duty drifts with temperature and its delay is over budget. With
the keep-alive on the folding diodes (XMk1, XMk2, about 2 uA each) the same
runs read:

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| 150 mV resolved at 1.1, 1.35, 1.6 V | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| duty at 150 mV and 1.35 V, ps | within 5 | **25.1** | **-16.4** | **-8.4** | **-6.8** |
| `rx_delay_ps` | at most 250 | **324.3** | 234.4 | **280.2** | 219.6 |
| `rx_current_ua` | at most 1000 | 658 | 871 | 843 | 807 |
| `rx_min_diff_mv` | at most 150 | 35 | 12 | 25 | 12 |
| `rx_first_edge_ps` (information) | | 2.3 | 2.2 | 3.3 | 0.9 |

Before the keep-alive: duty 25.2, -15.9, -8.2, -5.7 ps; delay 325.9, 236.2,
281.1, 222.0 ps; current 651, 857, 834, 791 uA; the same smallest
differentials.

## dqs_dly

The shortest bench of the line, `benches/dqs_dly_tb.sp` (codes 0 and 127 into
200 fF), prints no figure at any corner, tt included: its control section
keeps only `dqs dqsb dqs_d dqs_db` (`save`), then reads `v(vdd)` for its
thresholds, so every measurement fails and the code-127 run is never set to
127. The fault is in the bench, not the block. To see the block at the
crossed corners, a copy of the bench with `vdd` added to its `save` line was
run from the run folder (not kept in the tree); its figures follow, and they
are not the bench's own.

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| `edge_rise_ps_code0` | at most 80 at ss | **94.78** | 71.71 | **85.20** | 61.81 |
| `edge_rise_ps_code127` | at most 80 at ss | **94.71** | 71.47 | **85.35** | 61.98 |
| `edge_fall_ps_code0` | at most 80 at ss | 64.59 | 65.88 | 76.08 | 44.55 |
| `edge_fall_ps_code127` | at most 80 at ss | 64.51 | 65.86 | 76.08 | 44.53 |
| `swing_v_code0` | full swing | 1.79 | 1.76 | 1.77 | 1.95 |
| `swing_v_code127` | full swing | 1.78 | 1.76 | 1.77 | 1.95 |
| `line_dcd_ps_code0` | within 5 | -0.0845 | 0.279 | -0.0275 | 0.0165 |
| `line_dcd_ps_code127` | within 5 | -0.028 | 0.001 | -0.026 | -0.202 |

The bench now keeps `vdd` in its `save` line and prints its figures. On
the repaired line (the code drivers inside the line, seven fine units, the same output
buffer), the bench itself ran at the two slow crossings (schematic,
`python3 benches/sim.py benches/dqs_dly_tb.sp --corner C`, commit
cdfc7ed): both meet the 80 ps edge now.

| figure | budget | ss_cold | ss_rclow |
|---|---|---|---|
| `edge_rise_ps_code0`, `_code127` | at most 80 at ss | 77.31, 77.53 | 70.58, 70.80 |
| `edge_fall_ps_code0`, `_code127` | at most 80 at ss | 64.15, 64.25 | 75.77, 76.09 |
| `swing_v_code0`, `_code127` | full swing | 1.795, 1.792 | 1.775, 1.772 |
| `line_dcd_ps_code0`, `_code127` | within 5 | -0.026, -0.041 | -0.007, -0.031 |

The fast crossings were not run on the repaired line, nor the 128-code
sweep at any crossing.

## rx_deser

`benches/rx_deser_tb.sp` runs PRBS7 frames through the deserialiser, a setup
and hold sweep, power and reset recovery. Its notes give only the latency at
the locked corners (7147, 7257 and 7076 ps at tt, ss and ff).

| figure | budget | ss_cold | ff_hot | ss_rclow | ff_rchigh |
|---|---|---|---|---|---|
| `deser_bit_errors` | 0 | 0 | 0 | 0 | 0 |
| `deser_tsu_ps` |  | 187.8 | 110.8 | 163.5 | 115.8 |
| `deser_th_ps` |  | -66.65 | -46.10 | -58.01 | -44.19 |
| `deser_setup_ps` | at least 100 at ss | 177.2 | 254.2 | 201.5 | 249.2 |
| `deser_hold_ps` | at least 100 at ss | 681.6 | 661.1 | 673.0 | 659.2 |
| `deser_power_uw` |  | 94.71 | 107.2 | 103.9 | 117.9 |
| `deser_latency_ps` |  | 7174.4 | 7059.8 | 7185.7 | 7023.4 |
| `deser_recovery_frame_errors` | 0 | 0 | 0 | 0 | 0 |

## What failed

Each item names the block, the corner, the figure and the bench run that
made it (schematic).

| block | corner | figure | budget | what happened |
|---|---|---|---|---|
| tx_ser | ss_cold | `dqs_cross_skew_ps` 5.22 | at most 5 | missed by 0.22 ps; the bench's own clock phases sit 5.1 ps off their spacing there (`ck90_spacing_err_ps`), against 2.6 ps or less at the other crossings |
| tx_drv | ss_cold, ff_hot, ff_rchigh | `slew_max_step_pct` 24.5, 18.7, 38.8 | at most 10 | missed, as at tt, ss and ff (24.3, 14.7 and 24.7), on the fall's steps at the fast end of the code (the tx_drv section) |
| tx_drv | ss_cold, ss_rclow | `duty_max_step_ps` 12.5, 12.5 | at most 10 | missed, as at ss (12.6) |
| tx_drv | ss_cold, ss_rclow, ff_rchigh | clock minus 4-UI runs, largest, 24.8, 21.0, 22.7 ps (`tx_drv_clock_tb`) | at most 20 either way | missed, as at ss (35.1) and ff (29.4), at slew 0 with duty 15 at the slow crossings and at slew 8 with duty 15 at ff_rchigh |
| tx_drv | ss_cold | `sg3` short by 1.7 V on the clock pattern at slew 0 with duty 8 and 15, by 1.5 V at slew 4 with duty 15 (`tx_drv_clock_tb`) | every segment gate within a UI | missed, as at ss for `sg1` at slew 0, duty 0. The duty code nearest zero at ss_cold is 3 |
| tx_drv | ff_rchigh | `tx_drv_edge_tb`, `tx_drv_duty_tb` and `tx_drv_clock_tb` flagged failed | a run without error | ngspice's dynamic gmin stepping failed on operating points and true gmin stepping then completed, which `benches/sim.py` counts as a failure. The figures they printed stand in the tables. The edge run's transient at slew code 7 also stopped at 7.33 ns ("Timestep too small"), after its last measure; `benches/sim.py` counts that as a failure too |
| odt_leg | ss_cold, ss_rclow | `leg_lin_err_pct` 6.67, 6.33 | at most 5 | missed, the slow pfets carry more of R (poly 63.5% and 59.1% of R, against 66 to 69% at the locked corners) |
| pad_esd | ss_cold, ff_hot, ff_rchigh | `pad_cap_ff_0v9` 228.2, 175.6, 223.2 | 180 to 220 | missed, as at ss and ff (ss_rclow is inside at 180.2 to 182.3) |
| slicer | ss_cold, ss_rclow | `slicer_aperture_ps` 33.1, 35.2 | at most 20 at ss | missed (31.3 and 27.9 at the fast crossings) |
| dqs_rx | ss_cold | `rx_dcd_ps` 21.2 | within 5 | missed by the first cut, with 47.9 ps at 150 mV (`rx_dcd_150_ps`); the repaired receiver reads 25.1 ps at 150 mV there and -16.4 at ff_hot (with the keep-alive), missed |
| dqs_rx | ss_cold, ss_rclow | `rx_pass_150mv_cm1v6` 0 | 1 | missed by the first cut; the repaired receiver resolves 150 mV at 1.1, 1.35 and 1.6 V at every crossing |
| dqs_rx | ss_cold, ss_rclow | `rx_delay_ps` 324.3, 280.2 (repaired receiver, keep-alive) | at most 250 | missed, as at ss (310.9) |
| slicer | ff_rchigh | `slicer_cal_tb` failed | a run without error | ngspice's gmin stepping failed on an operating point and source stepping then converged; `benches/sim.py` counts that as a failure, so the two offsets it printed (2.0 and 1.6 mV) stand in the table but the run is failed |
| dqs_dly | every corner, tt included | `dqs_dly_tb` prints nothing | every figure | the bench's fault (its `save` line leaves out `vdd`, which its thresholds read) |
| dqs_dly | ss_cold, ss_rclow | `edge_rise_ps_code0` 94.8, 85.2 (the copy with `vdd` saved) | at most 80 at ss | missed by the first cut on the rising edge; the repaired line reads 77.3 and 70.6 ps (met) |

Beside the budgets, you should know of these figures:

| block | corner | figure | what it means |
|---|---|---|---|
| vref_dac | ss_cold | `dac_rout_kohm` 140.4, at code 8 | the block's own sizing allows 12 kohm with its 1.3 pF (16 ns). With 140 kohm the time constant is about 180 ns, so a code step into codes 8 to 16 should take several hundred ns to settle to 0.5 LSB, against 100 ns. An estimate only: the bench times the 0 to 63 step alone (40.5 ns, met) |
| tx_ser | ss_rclow | `tx_ser_mux_hold_ps` 8.7 | the mux inputs' hold margin, 41 to 57 ps at the other crossings and 2.4 ps at ss (run here); no budget names it |
| tx_drv | ss_cold | `two_leg_vol_ratio` 0.218 | the two-leg level, 0.24 at the locked corners, near 0.25 is the aim |
| tx_drv | every crossing | the slew, duty and clock rows | made at the locked corners' codes, not at the codes the corner calibrates to (the table in the tx_drv section) |
| dqs_rx | ff_hot | `rx_off_current_ua` 1.15 | leakage with en low, 0.03 or less elsewhere |

These budgets hold at every crossed corner:

| block | met |
|---|---|
| tx_ser | jitter (8.51 ps or less), DQS at mid-bit, power, no bit error |
| tx_drv | pull-down trim in range, steps of at most 1.51% and monotonic, break before make (171 ps or more between the legs' gates and the first segment), a slew code with both edges in 3.5 to 5.5 V/ns, a duty range of 40 ps or more either way of code 8, slew and duty monotonic |
| odt_leg | 240 ohm at codes 18 to 54, steps of at most 1.76%, monotonic |
| the pin | 0.74 to 0.84 pF off, at most 1.0 (the 0.6 pF aim is missed at every crossing) |
| slicer | clock-to-q at the slow crossings (235.3 and 223.8 ps), kickback settling, resolution |
| vref_dac | DNL, ladder current, the 0 to 63 settling |
| dqs_rx | delay, current, no edge while gated |
| dqs_dly | the line's duty into 200 fF, full swing (the copy with `vdd` saved) |
| rx_deser | setup (177.2 ps or more) and hold (659.2 ps or more), no bit error |

## What was not run

| what | why |
|---|---|
| `benches/tx_drv_prbs_tb.sp` (driver power) | its budget is at the typical corner |
| the slew, duty and clock benches at each crossing's own 40 and 240 ohm codes | the benches pick the codes from the supply; running them at other codes needs a change to the benches, which this page does not make |
| slicer offset sigma (`benches/slicer_offset.py`) | mismatch samples, 25 to 50 seeds a corner, more than the time this page had |
| slicer noise | no bench prints it (the notes give an estimate) |
| the delay bench (`benches/delay_sweep.py`, signoff bench `delay`) | it runs through `signoff sim`, whose corners come from the locked limits, and costs about 1,134 CPU-s a corner (its notes), so range, step, monotonicity and C - 7 f were not taken at any crossing |
| `benches/rx_deser_narrow_tb.sp`, `benches/reframe_tb.sp` | not the shortest bench of the block |
| the lane, and any mismatch sample | outside this page |
