# The committed model tables

These folders hold the model's tables (`model/README.md`) at the three
corners, for the `logic` bench, which runs without a transistor corner. Every
file is generated: its first line names the generator,
`benches/corner/characterise.py`, and the corner. Do not edit them; you
regenerate all three with

    make model-tables

which runs the `blocks` bench at tt, ss and ff through `signoff sim` and copies
each run's tables here (about 11 to 15 CPU-minutes a corner on this machine).

## The runs that made them

All figures come from schematic simulations (ngspice 45, the SKY130 kit's
devices with junction areas, estimated wire loads, no extraction) of the
blocks as they stand on this branch, the first lane's circuits.

| corner | run | characterisation CPU-s |
|---|---|---|
| tt | `signoff sim signoff/condax.toml blocks --corner tt` (`make model-tables`), at commit bf139b6: its edge, read and strobe runs used the mid codes (odt 32, pd 32) where the DC tables give odt 31, pd 32 | 669 |
| ss | `signoff sim signoff/condax.toml blocks --corner ss --out build/so_ss` with `CONDAX_JOBS=1` (the copy as in `make model-tables`) | 632 |
| ff | `signoff sim signoff/condax.toml blocks --corner ff --out build/so_ff` with `CONDAX_JOBS=1`: the characterisation finished and wrote these tables into the run folder, then the bench hit its 30-minute limit in the pad runs, so the tables were copied from the run folder by hand | 1461 |

## What each table samples

| table | codes or span |
|---|---|
| `odt_leg.txt`, `pulldown.txt`, `dac.txt` | every code, 0 to 63 |
| `edges.txt` | slew 0, 4, 8, 15 by duty 0, 8, 15 |
| `delay.txt` | 0, 32, 64, 66, 68, 70, 96, 127 |
| `pulse_read_short.txt` | 12.5 ns from the launch |
| `pulse_read_long.txt` | 25 ns from the launch |
| `pulse_read_long_x1.txt`, `pulse_read_long_x2.txt` | 12.5 ns from the launch |
| `pulse_write_short.txt`, `pulse_write_long.txt` | 12.5 and 25 ns from the launch |

Two scalars of `slicer.txt` are the slicer's budget, not a simulation:
`sigma_mv = 8` and `noise_mv = 1` (`doc/notes/blocks.md` says why). The write
pulses use the codes that the calibration's search would reach on the same
run's DC and edge tables; each file's second line names them.
