# The committed model tables

These folders hold the model's tables (`model/README.md`) at the three
corners, for the `logic` bench, which runs without a transistor corner. Every
file is generated: its first line names the generator,
`benches/corner/characterise.py`, and the corner. Do not edit them; you
regenerate all three with

    make model-tables

which runs the `blocks` bench at tt, ss and ff through `signoff sim` and copies
each run's tables here (about 6 to 10 CPU-minutes a corner on this machine).

## The runs that made them

All figures come from schematic simulations (ngspice 45, the SKY130 kit's
devices with junction areas, estimated wire loads, the drawn receiver's
extraction) of the blocks as they stand in this tree. Three `signoff sim
signoff/condax.toml blocks --corner CORNER --out build/dqs_CORNER` runs, one
a corner side by side on 2026-12-22, each with `CONDAX_TABLES_OUT` naming a
folder that was then copied here, as `make model-tables` does one corner at a
time.

| corner | characterisation CPU-s | whole blocks bench CPU-s |
|---|---|---|
| tt | 437.6 | 768.4 |
| ss | 456.5 | 747.7 |
| ff | 819.9 | 1,209.0 |

The CPU figures were taken with the three corners' runs side by side on the
same 8 cores, each with two ngspice runs at once.

## What each table samples

| table | codes or span |
|---|---|
| `odt_leg.txt`, `pulldown.txt`, `dac.txt` | every code, 0 to 63 |
| `edges_short.txt`, `edges_long.txt` | a cross on each channel: every slew code at duty 8, and duty 0 and 15 at slew 8 |
| `pad_wave_short.txt`, `pad_wave_long.txt` | every slew code at duty 8, 0 to 2.2 ns from the data edge every 5 ps |
| `delay.txt` | 0, 32, 64, 66, 68, 70, 96, 127 |
| `pulse_read_short.txt` | 12.5 ns from the launch |
| `pulse_read_long.txt` | 25 ns from the launch |
| `pulse_read_long_x1.txt`, `pulse_read_long_x2.txt` | 12.5 ns from the launch |
| `pulse_write_short.txt`, `pulse_write_long.txt` | 12.5 and 25 ns from the launch |

Two scalars of `slicer.txt` are the slicer's budget, not a simulation:
`sigma_mv = 8` and `noise_mv = 1` (`doc/notes/blocks.md` says why). The write
pulses use the codes that the calibration's search would reach on the same
run's DC and edge tables; each file's second line names them.
