# The lane: runs by direction, their cost, and the cal bench

The lane carries PRBS7 through the slice's transistors at one corner. You run
it with `make lane` (`signoff sim signoff/condax.toml lane --corner tt`); it
prints every figure as `name = number` and reports its progress as `#` lines.
The corner script is `benches/lane.py`; its parts live in `benches/corner/`:
`runner.py` (sources, decks, run slots, ngspice, MOS count, run statistics),
`lane.py` (the run circuits by direction) and `cal.py` (the in-situ
calibration). The calibration alone is the `cal` bench (`benches/cal.py`).

## What a lane run does

1. Codes, from one call site (`find_codes`): the lane characterises the
   corner's blocks into the model's tables (`benches/corner/characterise.py`),
   and `trained_codes` (`benches/corner/train.py`) runs the logic on the model
   and gives every code and the model's read eye width. The in-situ
   calibration on transistors alone is the `cal` bench.
2. Idle paths. A short run of `tx_ser` alone gives the wclk edges on which
   the logic launches its words and the serialiser's idle clocking power; an
   operating point of `vref_dac` alone gives the DAC ladder's power.
3. Four PRBS7 runs, write and read on the short and the long channel, two
   at once, each on the circuit of its direction (below).
4. The judges: the DRAM model's sampler on writes, the deserialiser's words
   on reads, the read eye at the slicer input, write margins, energy.

## Run circuits by direction

A write run holds the write path and every device on the three pads; a read
run holds the read path and every device on the pads. `benches/corner/lane.py`
builds both from the elements of `blocks/condax_slice.sp`, so the slice stays
the one source of the wiring and the rebuilt pads drop in. A block is left out
only where it is on neither path nor a pad; kit devices hold the nets it would
drive, as when it is idle. Nothing ideal stands in for a block.

| run | holds | left out, and what holds its nets | MOS |
|---|---|---|---|
| write | `tx_ser`, three `condax_pad`, both DQ slicers and `dqs_rx` (idle), the slice's wires | `vref_dac`: a kit poly divider at the read code's tap; `dqs_dly`: kit inverters hold dqs_d low and dqs_db high, kit gate loads on dqs_r and dqsb_r; `rx_deser`: kit gate loads on qe and qo; `condax_zq`: its wclk wire and a kit gate load of the comparator's tail | 1,416 |
| read | three `condax_pad_idle` (below: drivers off, ODT on), `vref_dac`, both slicers, `dqs_rx`, `dqs_dly`, `rx_deser`, the wires | `tx_ser`: kit inverters hold dq_o high (words of ones), dqs_o low and dqs_ob high (static preamble); `condax_zq` | 1,569 |

The MOS counts are the lane's own `mos_write_*` and `mos_read_*` at this
commit (the read runs held 1,683 before their drivers were reduced).

An idle driver behind a pad. During a read the three drivers are off, and
most of `tx_drv` (the request path, the duty cell, the segment timers) only
holds static nets. `condax_pad_idle` is `condax_pad` with its driver reduced
to `tx_drv_idle`, which `benches/corner/lane.py` builds from
`blocks/tx_drv.sp` itself: it keeps every device on the pad (the three base
segments and the six branches of the pull-down), the stages that hold their
gates (the three segment gate inverters, the six code drivers and their code
inverters), the input buffers, and the three gates that drive the two ODT
groups. Kit inverters from the driver's own vdd hold `m1`, `m2`, `m3` and
`em` high, the levels the dropped stages give when `oe` is low and `odt_en`
high. A
change in `tx_drv.sp` that removes a kept element stops the lane. The
characterisation's read-state decks (delay, strobe, read pulses) use the same
pad.

The write run's divider holds the slicers' Vref at 1.339 V at tt (an
operating point of the write circuit), 4 mV below the DAC's 1.343 V in the
read runs; the slicers are idle during a write. The holders run from their own rails (`vdd_hold`, `vddq_hold`), which the
energy leaves out. The MOS count walks the run's deck as ngspice expands it
(`mos_count` in `runner.py`); on the first lane ngspice's own expanded
listing of the write and read decks gave the same counts as it (1,973 and
2,861 then).

Where the MOS are, from the blocks as they stand (`signoff/pending`,
`budget-lane-mos`, and `mos_count` on this commit's run circuits):

| part | MOS | in |
|---|---|---|
| three `condax_pad` (tx_drv 225, two odt_gate 56, six odt_leg 42, pad_esd 2, each) | 975 | write |
| three `condax_pad_idle` (tx_drv_idle 77, the rest as above) | 531 | read |
| `tx_ser` | 299 | write |
| `vref_dac` | 296 | read |
| `dqs_dly` | 386 | read |
| `rx_deser` | 208 | read |
| two slicers, `dqs_rx`, holders and gate loads | the rest | both |

The budget is 900 MOS a write run and 1,400 a read run: the write runs hold
1,416 and the read runs 1,569 (the lane at ss with the segmented tx_drv, run
`seg/lane_ss`), so both still miss it.

## Results at tt

All figures from the schematic (ngspice, transistors with junction areas and
estimated wire loads), at tt, with the codes the lane found or read (ODT 32,
pull-down 31 from the transistor calibration; slew 4, duty 8, Vref 39, DQS 67
from the first lane's code file, since replaced by the trained codes). The lane's own configuration (trap without
bypass, read tail 16 ns) ran as three `benches/lane.py` processes on the
corner's signoff header: `--runs read_short --solver trap`, `--runs
write_short --solver trap` and `--runs write_long,read_long`. The whole lane
in one `signoff sim` ran before the solver and tail changes (gear with
bypass, read tail 12.5 ns); its figures are in the second column.

| figure | trap, the lane's runs now | gear, `signoff sim ... lane --corner tt` |
|---|---|---|
| MOS, write runs / read runs | 1,973 / 2,861 | 1,973 / 2,861 |
| PRBS7 errors / bits compared, write short | 0 / 128 | 0 / 128 |
| write long | 0 / 128 | 0 / 128 |
| read short | 0 / 128 | 0 / 128 |
| read long | 0 / 128 | 63 / 128, the tail too short (0 / 128 on its rerun with 16 ns) |
| read eye at the slicer input, long: height / width | 289.1 mV / 0.5574 UI | 287.9 mV / 0.5619 UI |
| write margin at the DRAM, worst of both channels: setup / hold | 128.6 / 205.1 ps | 133.2 / 199.3 ps |
| energy per bit, four runs averaged, idle paths added | 4.43 pJ/bit | 4.43 pJ/bit |
| idle terms: serialiser clocking on reads / DAC ladder on writes | 0.958 / 0.179 pJ/bit | 0.958 / 0.179 pJ/bit |
| CPU-s: write short, write long, read short, read long | 719, 1,020, 874, 1,075 | 719, 1,109, 811, 1,143 |
| CPU-s: calibration, wclk and serialiser idle, DAC idle | 31, 95, 3 | 35, 131, 3 |
| CPU-s, the corner | about 3,820 (sum of the runs above) | 3,952 |

The budgets are 900 MOS a write run, 1,400 a read run and 2,000 CPU-s a
corner: none is met with the blocks as they stand (see the device table
below).

## Run sizes

A write compares one whole PRBS7 period after its first word, which is left
out as start-up: 144 bits are sent (9 words of 16), 128 compared. A read
sends 136 bits and compares the 128 from bit 8.

| run | start-up | bits | tail | length |
|---|---|---|---|---|
| write | reset at 2 ns, first wclk edge at 5.4 ns | 144, from 1 ns after that edge; 128 compared from bit 16 | 15 ns after the 10th wclk edge | 110.3 ns at ff |
| read | dqs_rx enabled at 2 ns, deserialiser re-framed at 3.5 ns, first bit at 5 ns | 136, the strobe running 28 UI longer; 128 compared from bit 8 | 16 ns | 106 ns |

Why these sizes, from the ff runs' own waveforms (`doc/design-notes.md`, the
lane, 16):

- The read's eye window must see every PRBS7 position after its periodic
  predecessors. The last 9 bits of a 136-bit read repeat positions 0 to 8
  after positions 119 to 126; a 128-bit read from bit 0 had those positions
  only after the idle ones, and the ff long read's eye height then read 348.1
  mV where the 144-bit read gave 329.9 (136 bits: 329.9 mV on the same
  waveform, 330.3 mV in its own run).
- The read's tail stays 16 ns: at ff the word holding the last bit came 6.1
  ns after that bit on the short channel; the long channel adds 4.7 ns, and
  the frame's slip can put the bit up to 7 UI before its word's end.
- The write's tail stays 15 ns, although the long write's last compared bit
  reached the DRAM 12.2 ns after the 10th wclk edge at ff: the write's energy
  and margin window runs to the run's end, and cutting the idle tail raised
  the write's energy per bit by 2.5 to 5% (the margins did not move).
- Bits 0 to 15 of both the ff short read and the ff writes were received
  right, so starting the compare earlier would be safe at ff; the windows
  above, not the errors, set the sizes.

## CPU at ff, and what was tried

The lane's PRBS7 runs at ff, each on its own deck, side by side with its
change on this machine while other sessions ran (load 4 to 7 on 8 cores), as
CPU-s of ngspice alone; the whole table with every figure is in
`doc/design-notes.md` (the lane, 16). The whole lane at ff on this branch
(`signoff sim signoff/condax.toml lane --corner ff`, two runs at once, on
signoff's start-up file before the run folders' own was restored) took 2,937
CPU-s: characterisation 431, training 4, idle runs 20, PRBS7 runs 378, 571,
744 and 789; CI's run at f869f96 took 3,021. The budget is 1,900 a corner.

| run at ff | before | after | what changed |
|---|---|---|---|
| write, short | 377 | 377 | nothing kept (without breakpoints 291, but the hold margin moved 1.07%) |
| write, long | 602 to 616 | 602 to 616 | nothing kept (without breakpoints 474, setup 34.88 to 33.69 ps; smooth clocks 547, setup 30.24 ps) |
| read, short | 718 (load 3) | 693 (load 5, not side by side) | drivers reduced, 136 bits |
| read, long | 930 | 818 (side by side, load 6 to 7; 9,891 and 9,436 points) | drivers reduced, 136 bits; with 128 bits 711 beside 850 |
| characterisation | 452 | 408 | the read-state decks' drivers reduced |

The run folders write a `.spiceinit` of their own (`ngbehavior=hs`,
`num_threads=1`), and ngspice reads a `.spiceinit` in the current folder in
place of the one in `SPICE_USERINIT_DIR`, signoff's start-up file
(`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`,
`ngbehavior=hsa`, the source path). Both cost the same on the ff short read.
The folder's file stays: the ff characterisation on signoff's file (`hsa`,
the kit's own mode) moved the model's window by 1.1% and the delays by 0.05%
against `hs`, on which every lane, blocks and cal figure was made. It keeps
one thread, and every lane deck also sets `num_threads=1` in its control
section. Moving the corner scripts onto `hsa` is open (`doc/design-notes.md`,
the lane, 16).

## Where the time goes

From `signoff sim signoff/condax.toml lane --corner tt`, gear with bypass, read
tail 12.5 ns (the run before the solver and tail changes). CPU-s per run from
the operating system; points and the timers from ngspice's `rusage` (elapsed
time, on a machine shared with other runs).

| run | MOS | length | points (rejected) | CPU-s | CPU-ms a point | operating point | expansion and parse |
|---|---|---|---|---|---|---|---|
| write, short | 1,973 | 110.4 ns | 10,707 (1,850) | 719 | 67.2 | 1.1 s | 113 + 41 s |
| write, long | 1,973 | 110.4 ns | 17,117 (3,615) | 1,109 | 64.8 | 1.7 s | 113 + 45 s |
| read, short | 2,861 | 107.5 ns | 7,866 (980) | 811 | 103.2 | 1.4 s | 124 + 40 s |
| read, long | 2,861 | 107.5 ns | 11,514 (2,497) | 1,143 | 99.3 | 3.1 s | 153 + 71 s |

The rest of that run: calibration 34.7, wclk and serialiser idle 131, DAC idle
2.9 CPU-s; 3,952 CPU-s in all against 2,000 a corner (about 1,700 for the lane
once characterisation and training take theirs). The transient is almost all
of it: about 34 us a MOS a point, the operating point a few seconds, reading
the netlist about 15%. The long runs take 45 to 60% more points than the short
ones (the neighbours' edges and the longer line's reflections). At the device
budgets (900 and 1,400 MOS) with these points the four runs would cost about
1,800 CPU-s, an estimate from 34 us a MOS a point: the points must come down
by about 10% as well.

Reading the netlist has come down since. Each deck now holds the project's
subcircuits as fixed-size copies, one for each set of parameter values a
subcircuit is called with (`benches/corner/fixed.py`): ngspice's expansion of
subcircuits that take parameters grows faster than their calls. At tt the read
run's expansion and parsing fell from 33.6 and 13.4 s (CI d556908) to 8.9 and
3.3 s, with every row within 0.02% (`doc/design-notes.md`, putting the slice
together, 14). The cal bench keeps its netlist as written, since a copy draws
the kit's mismatch in another order.

## Solver options

The PRBS7 runs use trap without bypass; gear with bypass moved the short
write's setup margin by 2.4% (`doc/design-notes.md`, the lane, note 13). The
calibration keeps gear with bypass: its decisions are DC, the codes and pad
levels were the same on both at tt, and it costs a quarter of the CPU.

## Energy

Each run's energy is its supplies' energy over its window, per bit, with the
termination DC left out (reads leave out the ODT legs' rail; writes sum the
legs' rail with VDDQ, since the legs are the driver's pull-up). A run by
direction leaves out the other path's idle power, so the lane adds it: the
serialiser's clocking (words of ones, static preamble, from the `tx_ser` idle
run) to each read, the DAC ladder at the read code (from its operating point)
to each write. The lane prints both terms (`energy_idle_ser_pj_bit`,
`energy_idle_dac_pj_bit`) and says so beside `energy_pj_bit`.

## The cal bench

`benches/cal.py` runs the calibration alone, once for each mismatch sample
(`$SIGNOFF_HEADER` carries the sample). One libngspice reads two small
circuits in turn:

| trials | circuit | decision |
|---|---|---|
| ZQ, 6 | `condax_zq` against rzq; vmid from a kit divider matched as the DAC's own | the ZQ comparator, one wclk edge from the bench |
| pull-down, 6 | the DQ `condax_pad` low against its own ODT at the ZQ code, both DQ slicers, `vref_dac` at code 4, the short channel with the DRAM in high impedance | the even slicer, one edge from the bench |

Each trial starts from its own operating point (straight to gmin stepping,
since the direct Newton from zero fails on both circuits) and runs 0.1 ns to
the edge and 0.67 ns after it, twice the slicer's clk-to-q at ss. It prints
`odt_code`, `pd_code`, `odt_ohm` (from the ZQ trial's level against rzq, six
legs), `pd_ohm` (from the pull-down trial's level against that ODT), `trials`
and `cpu_s`.

| figure, tt, 3 mismatch samples (`signoff sim -j 1 signoff/condax.toml cal --corner tt --samples 3`, schematic) | range |
|---|---|
| odt_code | 30 to 33 |
| pd_code | 30 to 32 |
| odt_ohm | 39.74 to 40.62 ohm |
| pd_ohm | 40.89 to 41.74 ohm |
| CPU-s a sample | 28.2 to 28.9 (budget 12) |

Of a sample's 28 CPU-s, reading the pull-down circuit takes about 11 and its
six trials 2.5 to 2.9 each; the ZQ circuit reads in under 1 s and decides in
0.07 s a trial. The DQ pad (397 MOS) and the DAC (552) set both.
