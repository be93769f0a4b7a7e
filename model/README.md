# The link model

A bit-by-bit link simulator clocked at 100 MHz around the Verilated logic
(`rtl/`), fed by the tables and pulse responses that the `blocks` script
makes at its corner. It answers the logic only through the ports that the
transistors have (`rtl/README.md`): the ZQ comparator's decision and the
deserialised words. Its tables never reach the logic.

## Tables

One folder a corner (`TABLES/`), one plain text file a table. Lines that
start with `#` are comments; a line `key = value` sets a scalar; every other
line is a row of numbers separated by spaces, in the column order given
below. Codes not listed in a table are interpolated linearly between the
nearest listed codes; a table must list its first and last code. Times in
ps, voltages in V, resistances in ohm.

| file | scalars | rows | what |
|---|---|---|---|
| `corner.txt` | `name`, `vdd`, `temp`, `rzq`, `dram_ohm`, `ui_ps` | | the corner |
| `odt_leg.txt` | | code ohm | one ODT leg to VDDQ, pad at VDDQ/2 |
| `pulldown.txt` | | code ohm | the DQ driver's pull-down (six legs), pad at VDDQ/2, calibration state |
| `dac.txt` | | code ratio | Vref / VDDQ |
| `delay.txt` | | code ps | DQS pad crossing to the even slicer's clock rising, insertion included |
| `edges.txt` | | slew duty rise_ps fall_ps tpd_rise_ps tpd_fall_ps | pad 20 to 80% edges into a matched line, and data-to-pad delays at 50% |
| `slicer.txt` | `offset_mv`, `sigma_mv`, `aperture_ps`, `noise_mv`, `clk_q_ps` | | the slicer; `offset_mv` is the systematic offset at the calibration's input levels |
| `pulse_read_long.txt`, `pulse_read_short.txt` | `v0`, `v1` | t_ps v | read, DRAM launch to slicer input: `v0` and `v1` the steady all-0 and all-1 levels, `v` the response to one isolated 1 less `v0`, launch at t = 0 |
| `pulse_read_long_x1.txt`, `pulse_read_long_x2.txt` | | t_ps v | crosstalk at the victim's slicer input from one isolated 1 on neighbour 1 or 2 |
| `pulse_write_long.txt`, `pulse_write_short.txt` | `v0`, `v1` | t_ps v | write, our data input to the DRAM pad at the trained codes |
| `strobe.txt` | `read_long_ps`, `read_short_ps` | | DRAM strobe launch to the DQS pads' differential crossing |
