# The logic

`condax_ctrl` is the slice's controller for one byte: eight DQ bits and one
DQS pair, on the 100 MHz clock that `tx_ser` makes (wclk), with a 16-bit word
for each bit each cycle. It calibrates and trains the slice through the ports
that the transistors have, and nothing else: the ZQ comparator's decision and
the deserialised words. The transistor slice holds one DQ (bit 0); the model
holds all eight.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `clk` | in | 1 | wclk, 100 MHz |
| `rst_n` | in | 1 | reset, low active, asynchronous assert |
| `reg_we` | in | 1 | register write strobe |
| `reg_addr` | in | 8 | register address |
| `reg_wdata` | in | 16 | register write data |
| `reg_rdata` | out | 16 | register read data at `reg_addr` (combinational) |
| `tx_d` | out | 8 x 16 | write word of bit i at `[16 i + 15 : 16 i]`; bit 0 of a word leaves first |
| `oe` | out | 1 | DQ drivers enabled (write, and the pull-down calibration) |
| `odt_en` | out | 1 | DQ ODT on (all six legs) |
| `odt2_en` | out | 1 | two DQ ODT legs on (levels step) |
| `pd_code` | out | 8 x 6 | pull-down code of bit i at `[6 i + 5 : 6 i]` |
| `slew` | out | 8 x 4 | slew code of bit i |
| `duty` | out | 8 x 4 | duty code of bit i (8 is neutral) |
| `odt_code` | out | 6 | the ZQ code, to every ODT leg and the ZQ leg |
| `zq_on_b` | out | 1 | ZQ leg on, low active |
| `zq_hi` | in | 1 | ZQ comparator decision (pad above vmid), taken at clk |
| `dqs_ph` | out | 2 | DQS launch: 00 write strobe, 01 ck0/ck180, 10 ck180/ck0, 11 static preamble |
| `dqs_oe` | out | 1 | DQS drivers enabled |
| `dqs_odt_en` | out | 1 | DQS ODT on |
| `vref_e` | out | 8 x 6 | even slicer's Vref code of bit i |
| `vref_o` | out | 8 x 6 | odd slicer's Vref code of bit i |
| `dqs_en` | out | 1 | `dqs_rx.en`: strobe gate |
| `dqs_code` | out | 7 | DQS delay code, changed only while `dqs_en` is low |
| `rd_rst_b` | out | 1 | `rx_deser` re-frame, low active; released after `dqs_en` rises, inside the static preamble |
| `rclk` | in | 1 | 200 MHz read clock from the deserialisers (one for the byte) |
| `rq` | in | 8 x 8 | deserialised bits of bit i at `[8 i + 7 : 8 i]`, valid at `rclk` rising: q0 oldest even bit, q1 oldest odd bit, .. q7 newest odd bit |
| `dram_cmd` | out | 2 | what the DRAM does: 0 high impedance (no drive, no Rtt), 1 terminated (Rtt on, receiving), 2 read burst (drives PRBS7 on each DQ with an edge-aligned DQS after a static preamble) |

The DQS drivers take bit 0's pull-down, slew and duty codes.

## Registers

Every code is readable and overridable. A write of a value outside a
register's range, or a write while the sequencer is busy, is refused and sets
the sticky `reg_err` bit of STATUS.

| address | name | range | access | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | | W | bit 0 start training; bits 3:2 traffic after training: 0 idle, 1 write PRBS7, 2 read PRBS7 |
| 0x01 | STATUS | | R, W1C | bit 0 busy, 1 done, 2 ZQ time-out, 3 pull-down time-out, 4 delay-scale time-out, 5 levels time-out, 6 duty and slew time-out, 7 read time-out, 8 reg_err; bits 15:12 the step running |
| 0x02 | ODT_CODE | 0 to 63 | RW | |
| 0x03 | DQS_CODE | 0 to 127 | RW | |
| 0x04 | SCALE | | R | delay codes per half UI, 8.8 fixed point |
| 0x05 | CYCLES_LO | | R | clk cycles from start to done, low half |
| 0x06 | CYCLES_HI | | R | high half |
| 0x10 + i | PD_CODE[i] | 0 to 63 | RW | |
| 0x18 + i | SLEW[i] | 0 to 15 | RW | |
| 0x20 + i | DUTY[i] | 0 to 15 | RW | |
| 0x28 + i | VREF_E[i] | 0 to 63 | RW | |
| 0x30 + i | VREF_O[i] | 0 to 63 | RW | |
| 0x38 + i | SLIP[i] | 0 to 15 | RW | bit slip of the read word |
| 0x40 + i | ERRORS[i] | | R, W clears | PRBS7 checker errors, saturating |
| 0x48 + i | CHECKED[i] | | R | PRBS7 words checked, saturating |
