# Design notes: failures met, their causes and fixes

Each design failure met while building CONDAX, with its cause and fix. The
lane-level notes come first; the block notes are taken from the block's own
notes file (`doc/notes/`), which also holds its figures and what was run.

## The lane (benches/lane.py, blocks/condax_slice.sp)

1. Operating point of the calibration deck took minutes and then failed. Cause: in
   the ZQ trial the DQ and DQS pads had nothing on them but ESD diodes (drivers off,
   ODT off, DRAM in high impedance, channel open), so their DC level hung on diode
   leakage alone. Fix: our ODT holds the idle pads at VDDQ during the ZQ trials.
2. Each ngspice run of the whole slice spent 5.5 minutes before its first time point.
   Cause: the kit's binned transistor models are expanded for every instance (about
   60 bins each, 3,583 transistors in the slice); ngspice's default keeps every bin.
   Fix: `set ngbehavior=hs` (ngspice keeps only the bin a device uses) in each lane
   run folder's `.spiceinit`, 2.4 minutes at tt; and the calibration reads its
   circuit once into libngspice and changes the code sources with `alter` between
   trials (each trial still starts from its own operating point).
3. A transient of the whole slice costs about 0.2 s a time point at tt (45 ms a
   matrix load for 3,583 BSIM4 devices). Cause: device count. Fix so far: the
   PRBS runs are cut to one PRBS7 period plus start-up and a 20 ps maximum step;
   `bypass=1` saves about 20% (the delay bench saw it move one delay by 16 ps, so
   the lane's timing figures carry that much doubt). The architecture's CI plan (a CPU second a bit)
   is missed by several times; leaner flops in tx_ser and rx_deser are the next step.
4. Every lane transient stopped with "timestep too small", with trapezoidal and with
   Gear integration, at the DQ pad's ESD diode. Cause: the kit's diode cells
   (diode_pw2nd_05v5, diode_pd2nw_05v5) carry a series resistance of about 1e-9 ohm
   (rs = 981e-12 and 600e-12), an internal node with a conductance near 1e9 S that the
   solver cannot take through a fast edge; a 40 ohm source into pad_esd alone, pulsed
   0.9 to 1.8 V, failed the same way at 3.7 ns. Fix: pad_esd takes its ESD junctions
   from a gate-grounded nfet and a gate-tied pfet (kit MOS devices, whose junctions
   are modelled without that resistance), MIM fill retuned: 200.6 to 201.7 fF from
   0.9 to 1.8 V at tt (benches/pad_esd_tb.sp), and the same pulse runs clean.
5. The calibration's first loopback strobe edge raced the dqs_ph change: dqs_ph
   switched at 0.3 ns against a ck90 edge at 0.3125 ns. Fix: dqs_ph and wr_rst_b
   change at 0.6 ns, midway between a ck90 and a ck270 edge.
6. The first whole CI run lost runs to the kernel's out-of-memory killer. Cause: each
   whole-slice ngspice run holds about 3 GB, and signoff runs the three corners at
   once (twelve runs). Fix: run slots shared by every lane process on the machine
   (file locks in /tmp), as many as 3.2 GB fits into the memory less 3 GB (six on
   24 GB); the calibration's libngspice runs in a child process that exits.
7. The lane at ff stopped on the energy measurement's sign check. Cause: on a write
   the ODT legs are the driver's pull-up, and on an overshoot they take a little
   energy back from the line, so their own rail read -1.35% of the total. Fix: on a
   write vddq and vddq_odt are summed as the one VDDQ rail they are.
8. The lane at ss stopped with "the deserialiser makes no rclk". Cause: at ss the
   delay line's outputs, loaded by the slicers' clocks (64 to 121 fF), reach only
   1.17 to 1.23 V of 1.71 V, and the deserialiser's divider miscounts. The design
   fault is open (signoff/pending: lane_bits, reframe-ss); the measurement fix is
   that a read with no aligned words prints no error count for that run instead
   of stopping the corner's other figures.
9. The first cut of the runs by direction counted MOS from ngspice's expanded
   listing (`listing e`). Cause of its failure: a read run's listing is 100 MB, and
   ngspice printed a truncation warning for each line into the run log. Fix: the
   lane counts MOS by walking the deck's subcircuit calls as ngspice expands them
   (`mos_count`, one kit nfet or pfet an instance); on the same decks it gives
   ngspice's own 1,973 (write) and 2,861 (read).
10. The first cut of the run sizes (9 words, tails of 6.5 ns on a write and 7 ns on
    a read) would have compared fewer than 127 bits on the long runs. Cause: the
    first lane's long write compared bits up to about 12.8 ns plus k UI after the
    first wclk edge, and its long read presented bit k about 11 ns plus k UI after
    the first strobe edge. Fix: tails of 15 ns and 12.5 ns, the read strobe running
    24 UI past the last bit. Those runs were stopped before any result. The lane
    at tt then met every write and the short read, but its long read printed 63
    errors: its 18th word came at 103.8 ns and the next was due after the run's
    end, so no shift compared 127 bits and the best of the shorter ones was
    wrong. Fix: a read tail of 16 ns (one more word), the strobe 28 UI past the
    last bit; the long read rerun at tt compared 128 bits with 0 errors (shift
    18, slip 2).
11. Four tracebacks opened every lane log (review L7). Cause: libngspice prints
    during `ngSpice_Init`, and the wrapper opened its log file after that call.
    Fix: `benches/ngshared.py` opens the log first; the calibration's
    `ngspice.log` now starts with ngspice's banner.
12. The first run of the `cal` bench (`signoff sim signoff/condax.toml cal --corner
    tt`, 30 mismatch samples) cost 37.8 to 40.2 CPU-s a sample against 12. Cause,
    measured with libngspice's rusage: reading the pull-down circuit (the DQ pad's
    397 MOS, vref_dac's 552, two slicers) costs about 12 s, 10.4 of them in
    subcircuit and parameter expansion, and each of its six trials about 3.6 s
    (an operating point of about 200 iterations with dynamic gmin stepping, then
    about 80 time points at 7 to 8 ms an iteration on 6,019 equations). The ZQ
    circuit reads in 1 s and decides in 0.07 s a trial.
    Fix so far: each trial goes straight to gmin stepping (`.options noopiter`:
    the direct Newton from zero failed after its 100 iterations on every trial;
    the pad levels and decisions came out the same to 0.01 mV), its edge comes at
    0.1 ns and it stops 0.67 ns later, with a 50 ps largest step: 28.2 to 28.9
    CPU-s a sample (`signoff sim -j 1 signoff/condax.toml cal --corner tt
    --samples 3`). Left: about 11 s to read the pull-down circuit and 2.5 to 2.9 s
    a pull-down trial, both set by the DQ pad's and the DAC's device counts.
13. The lane's solver options moved the write's timing (review L6). Run: the short
    read and the short write at tt, with the lane's calibrated codes (ODT 32,
    pull-down 31), once on gear with bypass=1 (the lane run of these notes) and
    once on trap with bypass=0 (`benches/lane.py --runs read_short --solver trap`,
    and the same for write_short).

    | figure | gear, bypass=1 | trap, bypass=0 | change |
    |---|---|---|---|
    | read eye width, short channel | 0.9382 UI | 0.9374 UI | -0.08% |
    | read eye height, short channel | 689.4 mV | 687.5 mV | -0.27% |
    | even slicer's sampling phase (diagnostic) | 0.492 UI | 0.460 UI | -20 ps |
    | write setup margin, short channel | 269.0 ps | 262.4 ps | -2.43% |
    | write hold margin, short channel | 279.7 ps | 283.8 ps | +1.45% |
    | CPU-s, short read / short write | 811 / 719 | 874 / 719 | +8% / 0 |
    | time points, short read / short write | 7,866 / 10,707 | 6,352 / 7,734 | |

    The long runs, run again on trap afterwards (`--runs write_long,read_long`,
    read tail 16 ns), agree: eye width 0.5574 against 0.5619 UI (-0.8%), write
    setup 128.6 against 133.2 ps (-3.5%), hold 205.1 against 199.3 ps (+2.9%),
    and trap took fewer points (12,908 against 17,117 on the long write) and
    less CPU (1,020 against 1,109 CPU-s).

    Decision: the write's setup margin moved by more than 2%, so the PRBS7 runs
    now use trap without bypass. The calibration keeps gear with bypass: a DC
    decision, the same codes and pad levels on both at tt, and 35 CPU-s against
    121 to 130 on trap.
14. The whole CI took about 14,600 CPU-s against 12,000 (review L5), most of it
    the lane's PRBS7 runs. Runs: the tt and ff lanes' own decks
    (`signoff sim signoff/condax.toml lane --corner tt`, and `--corner ff`, on an
    8-core machine with other runs beside it), run again with the options
    changed and judged by the lane's own judges; CPU-s of ngspice alone.

    | run, corner | trap, 20 ps (the lane's) | bypass | 40 ps largest step | both |
    |---|---|---|---|---|
    | short write, tt: CPU-s | 415 | 336 | 363 | 271 |
    | short write, tt: setup / hold | 252.8 / 275.7 ps | 253.1 / 276.1 | 253.0 / 275.4 | 254.0 / 275.6 |
    | long write, tt: CPU-s | 585 | 499 | 611 | 505 |
    | long write, tt: setup / hold | 113.0 / 198.1 ps | 113.3 / 200.4 | 114.8 / 197.9 | 115.2 / 198.3 |
    | long read, tt: CPU-s | 746 | | | 574 |
    | long read, tt: eye | 0.6244 UI, 302.3 mV | | | 0.6242 UI, 301.4 mV |
    | short write, ff: CPU-s | 414 | 323 | | 352 |
    | short read, ff: CPU-s | 844 | 647 | | 727 |
    | short read, ff: eye, Vref | 0.9728 UI, 1.4133 V | 0.9636 UI, 1.4248 V | | 1.4252 V |

    (1) Bypass saves 15 to 23%, but at ff it let the operating point pass its
    convergence test with the DAC's output 11.5 mV high (1.4248 V against
    1.4133 V, and 1.4127 V from the DAC's ratio), and it stays there: the DAC
    is static. The ff characterisation with bypass read every delay code up to
    96 as -309 ps (the even slicer's clock sat at 0.48 V at the operating point
    and rose before any strobe edge). Not kept. (2) A 40 ps largest step saves
    12% on the tt short write but costs more on the long write (611 against
    585 CPU-s, trap rejects more points), and with bypass at ff it cost 9 and
    12% more than bypass alone. Not kept. (3) Bypass after a
    bypass-free operating point (`stop when time > 1e-9`, `option bypass=1`,
    `resume`): the resumed transient keeps the options it started with (424
    CPU-s against 414 on the ff short write). Not kept. (4) The ff DC table
    (ZQ leg, pull-down and DAC swept over 64 codes) takes 149 CPU-s against 23
    at tt: every point falls into gmin stepping, and the DAC alone does so too.
    itl1 and itl2 of 400 to 3,000, gmin 1e-10 and 1e-9, source stepping first
    and rshunt 1e10 or 1e12 did not stop it; rshunt 1e8 did, but moved Vref by
    17 mV. Not kept. (5) Reading a circuit costs about 21 ms a MOS for 1,109 MOS
    and 11 ms a MOS for 600 (the kit's continuous models put a model card in
    every instance; `perf` shows 40% of the read in string compares), so the
    lane's four runs spend about 120 CPU-s a corner reading. (6) Kept: the
    characterisation's delay table in one run (codes 0 and 127, then the others
    with stops from those two, measured in the same run by `meas`): the same
    delays to 0.001 ps in 119 CPU-s against 200 at tt.
15. CI's run at 38784ca still took 14,090 CPU-s (eight cores, 44 minutes).
    Three more measures, each run by hand on this machine:

    | measure | run | before | after |
    |---|---|---|---|
    | the DAC's DC sweep apart from the pads (at ff every point of the DAC's sweep falls into gmin stepping, and with the pads in the same circuit each stepping solved them too) | `dc_tables` alone at ff, CPU-s | 140 (one circuit) | 53 (11 pads, the rest the DAC); tables the same to the printed digit |
    | the edge table on a cross: every slew code at duty 8, every duty code at slew 8 (the model reads a cross as the slew line plus the duty line's change) | blocks bench at tt, edge table CPU-s | 61 (18 points) | 27 (8 points); trained codes and every pad figure the same |
    | fewer runs at once | `benches/tx_drv_edge_tb.sp` at tt, CPU-s | 105.6 beside about six other runs | 87.5 alone |

    The last row is the largest: the same characterisation read 330, 365 and
    583 CPU-s in CI (eight and more ngspice runs at once) and 280, 301 and 516
    by hand beside eight, and the transient's device loading (78% of a
    write run) walks one model card for each instance, so it contends for the
    shared cache. CI now gives signoff four cores and the lane two runs at
    once; a 2-core machine runs two at a time, so CPU-s measured so are the
    nearer guide to its wall time. Not kept: the pull-down search in one
    transient (stop, alter the code, resume, 1.5 ns a trial): the same codes
    at tt sample 1, but the pad 10 to 17 mV short of its settled level at
    the decision, and 12.5 CPU-s against 13.1. CI's run at 9cc0344 with
    the three kept: 11,052 CPU-s and 41 minutes, every row of the
    specification that was met before still met.

    Three more whole runs of the same benches (`.ci/run` in fresh clones):
    11,161 CPU-s at fa0b43c and 12,092 at 112dc5f on four cores, then 11,797
    at f869f96 with signoff on two cores (71 minutes). Every bench read 5 to
    15% more in the 12,092 run than at 9cc0344, with nothing changed that it
    runs, so the count on this shared machine moves by about 10% from run to
    run; two cores gave no fewer CPU-s than four within that spread. CI keeps
    two cores, as a 2-core machine runs, and the margin under 12,000 stays
    thin (README, CI time and CPU).

16. The lane at ff cost 3,021 CPU-s in CI's run at f869f96 against a budget of
    1,900 (review C14, D4). Each measure below was run on the ff lane's own
    decks (trained codes ODT 14, pull-down 7, slew 0, duty 10, Vref 38 and 38,
    DQS 60; schematic), the two sides of each row side by side on this
    machine while three other sessions ran theirs (load 4 to 7 on 8 cores), and
    judged by the lane's own judges; CPU-s of ngspice alone. The PRBS7 pairs
    ran both sides on signoff's start-up file (note 3 below). A change was
    kept only where every figure moved by less than 1%.

    | measure | run at ff | CPU-s, before and after | time points | figures, before and after | kept |
    |---|---|---|---|---|---|
    | no `.spiceinit` in the run folder, so that signoff's start-up file applies (one thread, `hsa`, no model check); the folder's file replaces it with `hs` and one thread | short read | 718, 718 | 8,342, 8,320 | 0 errors both; eye 766.2 mV, 0.9608 UI both; energy 3.659, 3.657 pJ/bit; but the ff tables moved (below, 3) | no |
    | bench sources without breakpoints (behavioural sources of the same PWL points, clocks as points) | short read | 718, 711 | 8,342, 7,293 | eye height 766.2, 765.3 mV | no: 1% saved |
    | the same | short write | 377, 291 | 8,755, 5,589 | setup 207.1, 206.4 ps; hold 224.8, 227.2 ps (+1.07%) | no |
    | the same | long write | 602, 474 | 13,393, 9,064 | setup 34.88, 33.69 ps (-3.4%); hold 107.8, 107.5 ps | no |
    | the four clocks as smooth periodic sources (the same 50 ps ramps and crossings, corners rounded over 10 ps either side), the other sources as before | long write | 616, 547 | 13,393, 10,901 | setup 34.88, 30.24 ps (-13%); hold 107.8, 111.0 ps | no |
    | operating point straight to gmin stepping (`noopiter`) | short read, operating point alone | 29.5, 30.4 s | 2,753, 2,652 iterations | | no |
    | the read runs' three pad drivers reduced to the stages that hold their output gates (1,683 to 1,551 MOS), and 128 bits sent and compared from bit 0 (111 to 101 ns) | long read | 850, 711 | 9,891, 8,994 | 0 errors both; eye 329.9 mV, 0.6210 UI against 349.5 mV, 0.6211 UI | drivers yes, bits no |
    | 136 bits sent, 128 compared from bit 8 (106 ns), with the reduced drivers | long read | 930, 818 (side by side, load 6 to 7) | 9,891, 9,436 | 0 errors; eye 329.9 mV, 0.621 UI against 330.3 mV, 0.6204 UI; energy 3.706, 3.708 pJ/bit | yes |
    | the write's tail cut to 1.5 to 3 ns after its last compared bit (judged on the ff writes' own waveforms) | short and long write | about 5 to 14% shorter | | margins the same; energy per bit 2.5 to 5% higher (the idle tail leaves the window) | no |
    | the characterisation's read-state decks (delay, strobe, read pulses) with the pads' drivers reduced as in the read runs | characterise at ff, one ngspice run at a time | 452 (`hs`), 408 (`hsa`) side by side; 418 (`hs`) later, beside two long reads | | on `hs`: the same trained codes, model eye 0.6928 UI, window 0.444815 against 0.444814 UI, training 67.36 us | yes |
    | the cal trials' clock edges without breakpoints | cal at ff, sample 1, two runs each | 16.7 and 13.8, 15.7 and 18.9 | | the same codes; ODT 39.01, 38.89 ohm; pull-down 39.25, 39.20 ohm | no |

    (1) The write margins at ff are the most sensitive figures: the setup of
    the long write (34.9 ps in these decks, 33.3 in CI) moves by 1 to 5 ps
    with any change to the time step, so the write runs keep every
    breakpoint of their bench clocks. (2) The 128-bit read left PRBS7
    positions 1 to 8 after the idle ones only; their periodic predecessors
    set the long read's eye height (329.9 mV), and without them it read 348.1
    mV on the same waveform. Sending 9 bits past the period keeps them. (3)
    Signoff's start-up file sets `ngbehavior=hsa`, as the kit's own ngspice
    start-up file does; the run folders' `.spiceinit` sets `hs`. The same ff
    characterisation on `hsa` (one deck at a time, its read-state pads
    reduced) gave the same trained codes and model eye, but propagation delays
    0.4 ps (0.05%) shorter, duty codes one step higher on four bits, the
    window 0.4498 UI against 0.4448 (+1.1%) and the training 67.06 us against
    67.36; on `hs` with the reduced pads it gave 0.444815 UI against 0.444814,
    so the pads moved nothing and the mode moved the window. The cal bench
    on `hsa` drew other mismatch values for the same seed (sample 1 at ff:
    codes 14 and 6 against 17 and 10). The run folders keep their `hs` file,
    which sets one thread; moving every corner script onto the kit's `hsa`
    is left open, to be made at once with every figure rerun. The read decks
    as committed (reduced drivers, 136 bits), run on the folders' `hs` file:
    short read 0 errors, eye 768.8 mV and 0.9608 UI (766.2 mV and 0.9608 UI
    before), energy 3.662 pJ/bit (3.659); long read 0 errors, eye 329.3 mV
    and 0.6205 UI (CI at f869f96: 329.0 mV, 0.621 UI), energy 3.708 pJ/bit
    (3.706). With the model's 0.6928 UI the agreement figure reads 11.65%
    against CI's 11.53%. (4) Left open:
    nodesets for the operating points (30 to 53 s a run at ff, about 2,700
    Newton iterations of gmin stepping through the DAC's floating tree
    nodes); a nodeset from a previous solution needs a run of its own.

## tx_ser (from doc/notes/tx_ser.md)

1. First run: flops dead, 9 CPU-minutes. The local clock inverter of both
   flop cells had its ports swapped (it drove the clock net backwards).
   Fixed the instance.
2. The bench's bit check passed while dq_o was stuck: `!=` is not an
   operator in ngspice's control language (it parsed `!` as a vector and
   warned only). Now `ne`; the bench also prints the number of dq_o crossings
   it timed, and a missing crossing makes a `meas` fail (sim.py exits 1).
3. NAND2 legs into a NAND3 for the clock select: the ck0 and ck180 legs sat at
   different depths of the NAND3's n stack, so mode 10 was 25 ps (0.04 UI)
   late against 01. Replaced by identical transmission-gate legs.
4. Legs driven straight from the pins: in 01 and 10 the ck0 and ck180 pins
   each drove two selected lines (DQ and DQS), their edges slowed and dq_o
   moved 18 ps between modes. Each leg now has its own inverter from the pin.
5. Clocked-inverter mux: its stack nodes float while the input changes, so
   an edge's time depended on older bits: 28 ps of ISI spread and 28 ps
   rise/fall difference (dq_jitter_pk_ps = 57). Replaced by the
   transmission-gate mux with driven inputs: spread within each edge type
   now below 0.5 ps.
6. Rise against fall of the output: p 2.6 / n 1.8 gave dq_o rising 18 ps
   late, p 3.2 / n 1.4 falling 16 ps late (both into the stand-in load);
   p 2.9 / n 1.6 gave 3.1 ps skew into the stand-in but 6.3 ps into the real
   tx_drv (its dq_i is one n 0.42 / p 0.84 inverter, lighter than the stand-in
   n 2 / p 4); now p 2.8 / n 1.7.
7. The DQS crossings sat 6 to 8 ps late against dq_o mid-bit (all modes):
   each DQS clock line drives two muxes (dqs_o, dqs_ob), each DQ line one. A
   dummy mux on the DQ lines fixed it (0.2 ps at tt).
8. sim.py treated ngspice's "Dynamic gmin stepping failed" note as a failure
   once the three tx_drv loads were in (the operating point then converged by
   true gmin stepping). The bench now sets `.options gminsteps=0 itl1=300`.
9. Bench CPU: about 3 CPU-minutes at tt with the stand-in loads (about 700
   transistors in the block, 66 ns, ~8000 time points at ~20 ms each), and
   more with three tx_drv copies as loads (13 minutes wall on a machine with
   load average ~25, so the CPU share is not known exactly): over the 90 s
   aim. Shortened from 91 ns by loading the registers during reset (no flush).

10. The first lane's flops cost 680 MOS in tx_ser, against a write-run budget
   of 900 MOS for the whole write path and pads. Cause: a 22-MOS stage (static
   transmission-gate master-slave flop, local clock inverter, load mux) for
   each of 16 shift-register bits, 22-MOS flops in the divider, three legs on
   every clock line and dummy legs. Fix: sixteen 4-MOS word latches read by two
   8:1 transmission-gate selects on the Johnson counter, C2MOS flops (8 MOS) on
   shared ck0 clocks, two legs on a DQS line and one on a DQ line, kit MIM
   capacitors for the pin and line balance: 299 MOS.
11. The first lean run's operating point at tt printed "source stepping failed"
   (the transient op then converged, but sim.py fails on the word). Cause: six
   C2MOS slave outputs float at t = 0 (ck0 low). Fix in the bench: `.nodeset`
   of those six nodes at 0.
12. Pin balance with MIM capacitors, first sizes (2.0 and 1.4 um squares):
   ck90 12.8 fF and ck180 12.1 fF against ck0 11.1 fF at tt, the ck180 phase
   1.9 ps late at the pin (4.3 ps at ss), dq_o jitter 4.1 ps (6.8 at ss).
   Resized to 1.79 and 1.21 um. A MIM capacitor follows the capacitor corner
   and a gate does not, so the balance is exact at tt only (cin_ck* at ss
   and ff in the notes).
13. dqs_o/dqs_ob crossing skew 2.6 ps at tt (1.5 ps in the first lane): the
   mux output fell 2.5 ps late into tx_drv. Output n 1.70 to 1.76 um.
14. Lockup hold 2.3 ps at ff (tx_ser_lockup_hold_ps): the odd flop's slave
   pulled ro up as ckl_b shut the lockup. Shutting the lockup on c0n gave
   29 ps of hold but opened it before the ck0 line had let go of the odd bit
   (tx_ser_mux_hold_ps -9 ps at tt and ff). Fix: lockup on ckl_b, the slave's
   data pair at l = 0.5 um: 18 ps at ff, mux hold 44 ps.
15. The operating point at ff printed "source stepping failed" even with the
   `.nodeset` of item 11. Fix in the bench: source stepping off too, so
   ngspice goes from Newton straight to its transient op.

## tx_drv (from doc/notes/tx_drv.md)

1. `m=` on an X instance of a user subcircuit is ignored by ngspice 45 when the
   subcircuit holds kit X devices (checked: one unit with m=1 and m=44 gave the
   same 18.2 kohm); `m=` on a kit device instance works. First netlist: every
   sub-leg was weight 1. Fix: the weight is a subcircuit parameter `k` passed
   as `m={k}` to the kit devices. `blocks/odt_leg.sp` had the same problem in an early netlist
   and was fixed the same way.
2. Data nfet on the pad (poly below it): the nfet's source rides on the poly and
   it saturates: R 31 ohm at pad 0.45 V, 40 at 0.9, 72 at 1.8; small-signal
   167 ohm at 0.9 V; two-leg level 0.196 instead of 0.25. Fix: poly at the pad,
   nfet source at vss: R 39.9 / 40.1 / 40.5 (0.45 V / 0.9 V / slope at 0.9 V).
3. A series static code nfet per unit doubles the nfet share and the corner
   spread (unit sweep: W 0.42 units spread 1.39x at ss, 0.75x at ff). Fix: code
   on the gate (transmission gates), one W 0.55 nfet per unit (1.20x / 0.84x).
4. Pad capacitance: 32 base units cost ~270 fF. Fix: compact base poly
   (805 -> 628 fF at tt). Still far over budget (see below).
5. Dynamic gmin stepping does not converge on the pad assembly's DC op and
   `sim.py` treats its "failed" warning as a failure. Fix: `.options
   gminsteps=0` (source stepping) and, in the transient decks, a `.nodeset`.
   At ff one DC op still prints "source stepping failed" before converging
   another way, so `sim.py` exits 1 there although every figure printed (open).
6. Finger pre-driver first sized 0.8/1.6 um a unit: `gb` edges 400-750 ps,
   latency 1.2 ns. At 2.4/8 um the pad rise was RC-limited (pad ~2 pF x 40 ohm)
   and the slew code no longer moved it; set to 1.2/4 um.
7. Duty codes 0..8 first gave only 4 ps (the interlock, not D1, set the falling
   edge): pull-up turn-off + sense arrived after the request. Fix: 4 more
   common delay stages (request now 94 ps after `allow` at duty 0). Duty step
   first 3.2 ps (delay-cell driver too strong): driver 0.42/0.84 gives ~7 ps.
8. The intrinsic DCD at duty 8 with a code-8 replica was ~-50 ps (the pad rise
   needs `pdg` to fall 1.8 -> ~0.6 V, its fall only 0 -> ~0.6 V). Fix: replica
   at code 0, so code 8 sits mid-range and near zero DCD.
9. BBM in PRBS: see the PRBS section (pull-up now also waits for an empty
   request path, and for a 4-stage hold-off after the pull-down gate sense).
10. The pin carried 1.9 pF (review L1): every trim sub-leg was unit copies of
   a long poly, 63 units a leg, and six legs of them. Fix: the six pull-down legs
   are one 40 ohm bank, a base of 96 units and six binary branches, each branch k
   copies of one short poly segment and three W 0.49 nfets; the ODT legs are one
   pfet and one poly a branch. The pin with every leg and the driver off is in
   `doc/notes/odt_leg.md`.
11. The pad level at ff jumped 103 mV between pd_code 12 and 13 in the first lane
   (review L2). Not reproduced on the old netlist here: the old tx_drv with six old
   odt_legs at ff in the calibration state, swept over 64 codes (with and without
   `ngbehavior=hs`), and each of codes 11 to 14 from its own operating point with
   `ngbehavior=hs` and `bypass=1` (as the lane's trials), gave even steps of about
   11 mV (49.6, 48.5, 47.4, 46.4 ohm). The jump therefore needs the lane's transient
   trial; its cause is not found. The new bank cannot make a step of that size from
   its weights: each weight is k copies of one unit of poly and nfet with its code
   gate scaled to it, and `tx_drv_tb` checks all 64 codes in the calibration state
   at tt, ss and ff.
12. Slew by switched MOS loads on the node before one strong final inverter: 6.6 to
   10 V/ns at every code, the code moving the slew by 1%. Cause: the strong final
   stage hid its input's edge. Fix: a base finger and four binary fingers drive the
   pull-down gate.
13. Pad distortion +231 ps at duty code 8: the request waited about 400 ps on the
   interlock, which then set the pad's fall. Fix: a short common delay on the
   request (two inverters of L 0.35) and an AOI gate for the pull-up (one stage
   instead of three), so that the four-leg group is off before the request.
14. A long-channel replica (L 1.1 to 2 um) set the pad's rise at tt, but at ss the
   path took 2 ns and the pad distortion at duty 8 was -74 ps against -10 ps at tt:
   long channels slow down more than gates at ss. Fix: the pad's rise is delayed by
   a copy of the duty cell with a fixed load, combined by two NOR gates so that the
   duty cell sets only the rise of the request and the copy only its fall.
15. The new pad assembly's operating point: `gminsteps=0` (source stepping first)
   fails at ff in `tx_drv_tb` but is needed in `pin_cap_tb`, where gmin stepping
   fails at every corner. Each deck keeps the option that converges on it.
16. Slew steps of at most 10% with a code inside 3.5 to 5.5 V/ns at every corner
   (review A5), three attempts, not met. (1) Binary switched MOS loads before one
   strong final inverter: 6.6 to 10 V/ns at tt at every code (failure 12). (2) A base
   of seven units and four binary fingers, equal on both sides: tt fall 2.9 to 7.2
   and rise 3.8 to 7.1 V/ns, first step 13.5%, and ff's slowest rise (about 1.9 times
   tt) above 5.5. (3) The base's nfet cut to 4.6 units, its pfet raised to 8: a code
   in the band at every corner (tt 2 to 7, ss 11 to 15, ff 0), but the first steps
   are 14 to 23%. Cause: binary fingers add equal drive, so the ratio step is about
   1/(base + code), largest at code 0, while ss to ff spans about 2.9 to 1 and
   forces a small base. (4, not kept) A poly resistor of 8 kohm a unit in series
   with every finger and ten units of base, the fingers' MOS made 2.4 times wider
   so that the poly sets the edge: ff code 0 4.98/4.48 V/ns, ss code 15 3.16/2.94,
   ff/ss still 3.2 to 1 at code 15, so the spread is not in the drive's resistance
   (the pre-driver's and the pull-down's own speed set it) and the ss band was
   lost. What remains: weights that grow with the code, or a wider code.
17. Duty code 8 fell 3 ps below code 7: the weight-8 load's channel charge came
   through a minimum inverter (about 5 kohm), which hid half of it. Fix: the
   weight-4 and weight-8 loads' inverters carry their charge (0.84 and 1.68 um),
   loads resized to 3.3 and 6.5 um.
18. In PRBS at tt the legs' base gates and the pull-down gate overlapped for 505 ps:
   the pull-up looked only at `pdg` low, and a low bit of one UI was still inside
   the request path (about 1.1 ns) when dq_i rose again. Fix: the pull-up waits for
   the whole path to be empty (`pdg` low, `pb` high, `r` high): overlap 0 ps.
19. Duty step at most 10 ps at ss and range of plus or minus 40 ps at ff, three
   attempts, not both met. The duty step is a gate delay into a MOS load, so it
   spreads about 2 to 1 between ss and ff (11.8 and 5.9 ps for the same loads),
   more than the 1.75 to 1 that the two limits leave. (1) Loads of 0.83 um a unit,
   minimum code inverters: code 8 below code 7 at tt (failure 17). (2) Stronger
   inverters for the two large loads, units 0.83 um: about 11 ps a code at ss
   (codes 0, 8 and 15). (3) Units 0.73 um: largest step 7.9 ps at tt, 11.8 at ss,
   5.9 at ff, range +45/-57 ps at tt and +35/-43 ps at ff (`doc/notes/tx_drv.md`). What would meet both: a load whose delay tracks the corner less,
   such as a poly resistor in series with the duty cell's weak stage.
20. PRBS7 writes at ss made 8 errors on the short channel and 12 on the long (CI's
   lane). A rerun of both write decks at CI's codes (schematic, run `txdrv/base_ss`)
   gave the same counts and margins; every error was a lone 0 after two or more 1s.
   Cause: the duty cell cut the request pulse by its whole delay before the fixed
   copy stretched it back. At ss with duty code 11 the request fell 620 ps before
   `pb`, while a low bit's request lasts one UI less the wait on the four-leg
   group's turn-off (about 650 ps after a run of ones). What was left at `pa` was
   too short to pass the copy: `pdg` peaked at 0.96 V and the pad fell to 1.50 V
   instead of 0.82 V. Fix: the duty cell and the copy both take the request and
   delay both of its edges, and a NOR of the two takes the later start and the
   earlier end, so a pulse is shortened only by the code's part. The short write at
   ss with duty code 15, the largest cut, then made 0 errors (run `txdrv/v1_ss`), and
   with failures 21 and 22 fixed the lane at ss ran error-free (run `txdrv/lane_ss2`).
21. Pad distortion at ff of 42.1 ps with the duty code at its top (CI). Cause: the
   slew code moved the pad's duty, and ff trains slew code 0. At a low code the base
   alone drives `pdg`, and its pfet (8 units) was strong against its nfet (4.6)
   next to a finger's ratio, so `pdg` crossed the bank's middle band (about 1.0 V
   at ff) sooner on its rise than on its fall and the pad's rise came late. At ff
   with duty 8 the rise came 178 ps later at slew 0 than at slew 8 and the fall
   74 ps later: 101 ps less distortion (`tx_drv_edge_tb`, run `txdrv/edge0`), so ff
   needed about 100 ps more of the duty range than ss (slew 15) and tt (slew 4).
   Tried and not kept: a poly resistor under a base nfet twice as wide, to make the
   fall of `pdg` exponential (107 ps, run `txdrv/vc`); finger pfets 1.6 times as wide
   with the old base (75 ps, run `txdrv/vf`). Fix: the base's nfet worth 5 units and
   its pfet cut to 5.17 um, the fingers' pfets widened to 2.07 um, so that base and
   fingers share one ratio (2.5 to 1); the loss from slew 8 to slew 0 at ff is then
   39 ps (run `txdrv/v3`). The blocks bench at ff then trained slew 0 and duty 8
   and measured 11.5 ps on the worst pin (run `txdrv/blocks_ff2`, schematic).
22. The duty code's zero moved with the corner: with the copy side by side and
   unloaded (failure 20), code 0 already gave +69 to +79 ps at slew 8 at every
   corner (run `txdrv/v1`). A copy whose nfet was 1.2 um long delayed the pad's rise
   and centred the code (run `txdrv/v2`), but the duty cell's nfet had to be as long
   (so that `rd` rises after `rc`), and its loaded node `dn` then could not fall
   within a lone 1 at ss: `rd` stayed low, a lone 1 lost the code's stretch and came
   out 278 ps short at the pad, and the long write at ss made 3 errors on lone 1s
   (lane at ss, run `txdrv/lane_ss1`; duty code 7 in place of the trained 5 gave the
   same levels, run `txdrv/e1_ss`). A narrow slow pfet in the request's gate, in
   place of the long nfet, put the zero at slew 8 at code 12 at ss and below 0 at ff
   (run `txdrv/vA`). And
   at ff the logic's duty step timed out: at its first readings (slew 8, duty 4
   and 12) the pad showed +37 and +79 ps, beyond what its edge samples can take, so
   slew and duty stayed at 8 (9.0 V/ns, 67 ps; run `txdrv/blocks_ff1`). Fix: the
   delay sits in the restoring inverters' pfets (L 0.65 um in both cells, so `rd`
   still rises after `rc`), which moves ss and ff by about the same number of codes
   (4 codes for 0.1 um), and the loaded node stays fast on both edges. The long write at ss at duty
   11 then made 0 errors with 29 mV left on the worst one (run `txdrv/e2_ss`).

23. Duty distortion of 28 to 112 ps on a clock pattern at the trained codes
   (1010 into the short channel, schematic), while the blocks bench read 6 to
   10 ps on 0000 1111: no bench toggled the pad every UI. Cause: `pdg`, driven
   by the base and the slew fingers, did not finish its swing within a UI (it
   peaked at 1.57 V of 1.89 V at ff), and at ss the duty cell's L 0.65 restoring
   pfets did not complete `rd`; each edge after a one-UI run started from a
   partly swung gate. Fix: the pre-driver rebuilt as three timed segments of
   the base (22, 52 and 22 units), each gate driven rail to rail by its own
   buffer, the slew code a switched MOS load on each timer's poly-charged node,
   and the duty cell at the kit's shortest channels with its loads split over
   two nodes. The blocks bench gained `dcd_clock_ps` (row `pad_dcd_clock`):
   three pads driven from copies of the serialiser's mux, on both channels.
   CI e41eb5f: 3.3, 5.9 and 9.5 ps at tt, ss and ff.
24. Tried on the way to item 23 and not kept. (1) Level-sensed finishers that
   pull a gate to its rail once it passes a threshold: every threshold fell
   inside the band where the bank conducts, so the finisher moved the pad's
   edge. (2) Two segments: the mid-swing crossing jumped from one step to the
   other between slew codes, so the duty moved with the slew code. (3) MOS
   capacitors on taps of one chain, joined by NAND and NOR gates: the paths
   did not match, and each restorer steepened the mismatch. (4) MIM
   capacitors as the timers' load: the MIM's corner follows the poly's, so
   the RC moved 1.6 to 1.76 times from ff to ss, against about 1.3 with MOS
   gate capacitance. (5) Outer segments of 28 units: behind the long
   channel's package the first step alone reached mid-swing at ff, and the
   long channel's duty sat 40 to 55 ps below the short one's; 22 units keep
   the first step below half. (6) A large fixed capacitor on each timer node,
   against the restorer's own load: replaced by a minimum restorer and a taper
   of three a stage. (7) Keepers switched
   late, from the segment's buffer: they fought the fast side on the next
   edge; they now take the restorer's own output.
25. Code 8 no faster than code 7 (`make slew-check`: rise 5.84 against 5.87
   V/ns at tt). Cause: the weight-8 load's transmission gate, three times
   minimum, hid part of its load behind its resistance. Fix: four times
   minimum; code 8 is then 3.9% faster than code 7 on the rise and 5.5% on
   the fall (run `seg/slew_check`).
26. The clock pattern's distortion sat 8 to 17 ps below the 4-UI runs' at
   every code (tx_drv_clock_tb). Cause, found node by node: 7.5 ps of it came
   in at the request `r`, where the request waited for the four-leg group's
   turn-off. After a long high the pull-up was on and the wait delayed the
   fall; on the clock the pull-up never came on and nothing waited. Fix: the
   request no longer waits (a NAND of dq_i and oe), and the two slow
   inverters that kept that wait short went with it; break before make holds
   by timing, 165 ps or more between the legs' gates and the first segment at
   every corner, 0 ps of overlap in PRBS. The difference then lies within 9 ps
   at the middle duty codes (runs `seg/clock_C`).
27. The blocks bench read 24.9 ps on DQS_c's clock pattern at ss against 5 ps
   on DQS_t. Cause, in the bench: the channel's loss leaves a tail of tens of
   mV for several ns, so the first 4-UI run's level was 45 mV short of
   settled, and DQS_c, the complement, idled low while every pad in the slice
   idles high. The mid level moved 5% of the swing, about 20 ps of distortion.
   Fix: the levels come from the two runs just before the clock, the clock
   runs 24 UI and is measured over its last 12, and DQS_c idles high as DQ
   does (a test in `tests/test_blocks_pads.py` lifts the first run by 45 mV).
28. `tx_drv_prbs_tb` stopped at ff with "timestep too small" at 3.58 ns once
   the request's wait was gone. Fix: the bench integrates with ngspice's gear
   method, which runs at every corner; it moved the tt power by 0.8%.
29. Left open: at ss the first segment's gate does not turn off within a lone
   1 at slew codes 0 to 2 with duty codes 0 to 4 (the clock bench at slew 0,
   duty 0, and a sweep of slew 0 to 3 by duty 0, 2, 4, 6). The first segment
   is on for the middle one's pulse and both staircase steps beside it, about
   360 ps more at ss slew 0, and those duty codes already cut the pad's high
   below 450 ps (-87 to -139 ps of distortion). Tried and not kept: the three
   timers in a row (first, middle, last on and off in the same order, the
   last timer fed by the middle one), so that no segment's pulse grows. Every
   pulse then kept its width, but the chain put a fixed delay between the
   middle and last steps: the slew fell to 1.8 to 3.3 V/ns at tt on the rise
   and the last gate failed at ss at slew 15. ss trains slew 6 and duty 10,
   where every gate completes.
30. CI's cal bench stopped at ff, sample 28: "pull-down search saturated at
   code 0", the pad at 1.019 V at code 8 where the other samples sat at 0.94
   to 0.97 V. Cause: with device bypass on, the trial's operating point ended
   in true gmin stepping on a false solution (dq_i at 0 V, its inverter at
   0.89 V, the segment gates at 0.9 V), and the comparator's edge at 0.1 ns
   came before the driver settled. Fix: bypass off in the pull-down circuit;
   sample 28 then trains code 8 (39.99 ohm), four other ff samples keep their
   codes, and a sample costs about 6% more (10.3 to 11.3 CPU-s).
31. On the long channel no slew code put the pad's rise inside 3.5 to 5.5
   V/ns. The rise is a staircase of the three segments, and behind the
   package's bond wire the first segment alone, at 22 units, let the pad ring
   past 80% of its swing: the rise's 20 to 80% time was the middle segment's
   own step, about 60 ps at every slew code from 0 to 11 at tt and ss (8.3 to
   9.1 V/ns at the codes trained there), while the fall followed the code.
   Three attempts on the gates' drive, on the edges deck at even slew codes
   on both channels at tt, ss and ff, were not kept: (1) the middle gate's
   nfet 10.2 to 2.0 um and the code drivers' nfets five times longer: the
   middle segment then turned off last, and the long rise at tt was 58 ps at
   slew 0; (2) as (1) with the outer gates' nfets 4.32 to 0.85 um: long rise
   88 to 64 ps at tt, 110 to 83 at ss, 82 to 53 at ff over slew 0 to 14, still
   6.1 V/ns at tt slew 0 against a fall of 2.9 V/ns; (3) as (2) with the
   gates' pfets four times weaker: the rise no longer followed the code and
   the ss fall on the short channel went to 264 to 290 ps at every code. Fix
   (4): the segments 30, 44 and 22 units (26 and 28 left the ss rise at 70 to
   80 ps; 34 moved the long fall's mid-swing crossing to the first step at
   tt). The long rise then follows the code, 156 to 54 ps at tt, and the
   blocks bench at the trained codes reads 4.21 to 4.52, 3.76 to 3.90 and
   4.79 to 5.22 V/ns on the long channel at tt, ss and ff (runs
   `build/blk33_C`, schematic). At ff the long fall's mid-swing crossing is on
   the first step, 56 ps before the rise's at slew 0, and the logic trains
   duty 14 there.
32. `tx_drv_clock_tb` stopped at tt, slew 12, duty 8, with "Timestep too
   small" at 7.17 ns on the resized bank (trouble at a code source's branch),
   and its later measures failed. Fix: gear integration, as in
   `tx_drv_prbs_tb`; every gate completes at tt (run `build/seg30b`).
33. `benches/sim.py` did not see a transient that stopped short: at
   ff_rchigh the edge bench's slew 7 stopped at 7.33 ns with "Timestep too
   small" after its last measure, and no line of it said "failed" (the run
   was flagged only for its gmin stepping warnings). Fix: the runner
   also fails on "timestep too small" and "simulation(s) aborted"
   (`tests/test_sim_log.py`); that run is listed as failed in
   `doc/crossed-corners.md`.

## odt_leg and pad_esd (from doc/notes/odt_leg.md)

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
- The leakage read through the 50 ohm source at the op gave a false 6 uA: the kit's
  pd2nw diode model settles the pad ~0.3 mV off (the op converges within its
  voltage tolerance with the diode's ~1e-12 S conductance), and tighter options did
  not change it. The bench reads the leakage at the rails instead (what the diodes
  pass into vddq and vss), which is the pA figure above.
- The pin's capacitance (review L1, A3): a leg of binary sub-legs of unit copies
  presented 164 fF at tt. Fix: one pfet and one poly a branch, trim gates once a
  group in `odt_gate`: 54 fF a leg at tt.
- The new leg came out at 259 ohm at code 32 (240 at code 42): the unit pfet
  went from W 0.42 to 0.45 and every poly 7.4% shorter.

## slicer and vref_dac (from doc/notes/slicer.md)

1. **Hysteresis from the NAND latch loading the StrongARM directly.** First
   cut: on/op straight into the NAND latch's upper inputs. At +-10 mV the
   slicer always answered 0 (tt): the NAND input's gate charge depends on the
   latch's state (the upper nfet's channel is formed only when the NAND's
   output is low), an imbalance of ~2 fF on a ~12 fF node. Moving on/op to the
   lower (vss-side) inputs left 7.5 mV of hysteresis at tt (threshold -3.7 mV
   after a 1, +3.8 mV after a 0: the NAND's pfet is in saturation on one
   side and in triode on the other). Fix: two inverters between each
   StrongARM output and the NAND latch (the first one is reset to the same
   state on both sides every cycle). Hysteresis now <= 0.16 mV at tt (the
   search's step) over 50 seeds. Cost: ~60 ps of clk-to-q.
2. **Tail too strong for the latch (slow decision).** With a 6 um tail and a
   4/0.3 um pair, x1/x2 collapsed to 0 in ~40 ps, before on/op moved; the pair
   left saturation and the integration gain was ~0.3, so 10 mV reached the
   latch as ~1 mV and clk-to-q was 289 ps at tt. Fix: pair 12/0.15 um (more gm
   than 4/0.3; now 16/0.15 for offset), latch nfets 3 um, and the buffer's first inverter skewed
   (p 2.5 / n 0.42 um) so that it fires early in on/op's fall.
3. **Offset over budget with an 8/0.15 um pair**: 8.32 mV sigma over seeds 1
   to 25. 12/0.15 um gave 7.90 mV over seeds 1 to 50 at tt but 8.12 mV over
   seeds 1 to 25 at ss. Fix: 16/0.15 um (7.15 mV tt, 7.13 mV ss).
4. **Kick-cancel on inn only made a systematic offset.** With XMKN alone, the
   threshold moved by +8.4 mV between equal 40 ohm sources and by +17.7 mV in
   the lane's configuration (inp 40 ohm + 200 fF, inn 3 kohm + 1.3 pF), against
   0 and +8.5 mV with no cancel device: the cancel charge arrives on the clock
   edge, before the pair's own kick. Fix: a cancel device on each input
   (threshold 0 between equal sources; lane configuration see the figures).
   Without any cancel device the kick at inn through 3 kohm and 1.3 pF was
   9.2 mV (ss) and recovered with a 3.9 ns time constant (no settling within
   0.5 UI; a burst's first decisions would see a different threshold).
5. **Memory at ss from slow x-node reset.** With 1 um x-node reset pfets the
   threshold after a 1 and after a 0 differed by 2.5 mV at ss, 1.35 V and by
   9.8 mV at 1.7 V (and 1 mV toggling failed). Fix: 3 um (XMR3/XMR4) and 2 um
   on on/op (XMR1/XMR2): thresholds after a 1 and after a 0 then within 0.94, 0.63, 1.25, 1.56 mV at 0.9, 1.35, 1.6, 1.7 V (ss; 12 um pair, before XMR1/XMR2 went to 2 um).
6. **clk-to-q at ss (not fixed, budget missed).** See below.
7. **clk-to-q at ss with the NAND latch.** With the clock from a real
   buffer (48 ps edges at the pin, ss) the first cut took 313 ps (q falling:
   both NANDs in turn). Fix: q and qb driven straight from the buffers (down
   one gate after m, up from y) with a weak keeper: 230 ps (slicer_tb, ss),
   231 ps with the final 20 um pair.
8. **Calibration offset (the lane's 6 mV at code 4).** slicer_cal_tb (pad
   from 20 ohm and 1.0 pF, inn on the DAC at code 4) read +7.2 mV at tt.
   Cause: the cancel copies on clk push their charge at the start of the
   edge, before the pair's channels form; the pad's 20 ohm clears that kick
   in about 20 ps while the DAC's 1.3 pF keeps it through the decision.
   vref_e itself sat 2.4 mV below its DC value at the edges, so the slow
   square wave on the DAC was not the cause. All copies on a clock delayed
   by two inverters read -6.8 mV. Fix: 0.45 of each copy on clk, the rest on
   the delayed clock: +0.8, +0.2 and +2.0 mV at code 4 (tt, ss, ff),
   +5.2, +4.0 and +5.4 mV at code 39 (20 um pair, 9 and 11 um halves).
9. **Aperture at ss (not met).** Attempt 1: tail 12 to 24 um, 37.6 to
   35.2 ps, but offset sigma at ss went to 8.52 mV (item 10). Attempt 2: no
   x-node reset (x1, x2 precharged through the latch nfets): clk-to-q
   202 ps, but the threshold remembered the last decision (5 of 6 resolved
   at 5 mV, aperture 106 ps). Attempt 3: the tail on its own
   two-inverter clock (n 1 / p 2, then n 4 / p 8 um): aperture 12.5 ps, but
   clk-to-q 339 ps (the small chain adds 108 ps). Cause: the pair
   integrates from the tail's turn-on, inside the clock's 45 ps rise at ss,
   until on and op fall by a pfet threshold, after x1 and x2 (reset to vdd)
   fall by an nfet threshold. Best kept: 39.7 ps at ss.
10. **Offset sigma at ss with the 24 um tail.** 8.52 mV over seeds 1 to 25
   (slicer_offset.py, ss): the faster tail leaves less integration gain
   before the latch, so the latch's mismatch counts for more. Tail 12 um:
   7.17 mV; tail 12 um and a 20 um pair: 6.43 mV, kept (aperture 39.7 ps).
1. **Tree resistance near 0.9 V.** First cut with 1/2 um gates: 77 kohm at
   code 4 (both halves of each gate weak there: the body effect lifts the
   nfet's threshold at a 0.9 V source, and the pfet's overdrive is only 0.9 V
   minus its raised threshold); tau with 1.3 pF ~100 ns. Fix: 8/16 um gates,
   codes buffered by larger inverters: worst over all codes 11.4 kohm at tt,
   12.1 kohm at ss (code ~16, 1.05 V; 3.3 kohm of it is the ladder).
2. **Settling read against the run's own end value was optimistic.** The
   first settling figure (28 ns) took the final value from the last samples of
   a 65 ns run while the ladder itself was still recovering; the bench now
   takes the DC value at code 63 as the reference and runs to 110 ns (34 ns at
   tt). The last part of the approach is slow (1.6453 V at 60 ns, 1.6472 V at
   108 ns against 1.6479 V DC): the ladder and the trees' inner nodes
   recovering.
3. **One tree's step disturbs the other output.** Charging 1.3 pF by 0.8 V
   through the ladder sags every tap (tap 63 by 110 mV, tap 39 by 50 mV at the
   step); vref_o at code 39 moves by ~39 mV peak to peak and is back within
   0.5 LSB after 55 ns at tt and 70 ns at ss. The logic must wait >= 100 ns after a code
   change on either phase before it trusts either slicer.
4. **Settling measure vs kick.** The slicer's kick makes 8 mV spikes of ~50 ps
   at each clock edge on vref_e; a plain "last time outside 0.5 LSB" never
   settles. The bench reads vref_e as the slicer does: 15 ps before each
   rising clock edge starts.
5. **552 MOS in the read run's budget of 1,400.** Two trees of 63
   transmission-gate 2:1 selects and two inverters a bit. Fix: a switch
   passing only codes 0 to 7 is one nfet, only codes 12 to 63 one pfet, and
   only switches that pass any of codes 8 to 11 keep both (switch on
   resistance against voltage at each corner, 16 um: nfet 1.4 kohm at
   0.89 V ss, pfet 2.4 kohm at 1.05 V ff); one inverter a bit for the
   complement, the code pin driving the true gates. 296 MOS; DNL, settling
   and ladder current as in doc/notes/slicer.md.

## dqs_rx and dqs_dly (from doc/notes/dqs.md)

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

Second cut of the line (after the first lane's review, L3, L5, A2, A6):

5. The output could not drive its load (L3). Cause: a 1 / 2 um output
   inverter sized for 15 fF drove 64 to 121 fF of slicer clock, the
   deserialiser and 20 fF of wire; at ss dqs_d reached 1.17 V of 1.71 V.
   Fix: a three-stage clock buffer after the fine stage sized for 200 fF,
   with one light gate on node f. Its first last stage (10 / 24 um) rose in
   85.3 ps into 200 fF at ss (dqs_dly_tb), against 80; at 10 / 30 um with a
   4.5 / 9 um middle stage it rises in 70.8 ps and falls in 75.9 ps.
6. Eight fine units exceeded a coarse cell (L3). First try of the second cut,
   fine driver equal to a chain inverter: f 10.8 ps against C 60 ps at tt.
   Fix: the fine driver at 1.8 chain inverters; f is then about C / 7.7 and
   every tap boundary steps forward at tt, ss and ff (notes/delay.md).
7. The line held 514 MOS (L5). Fix: no dummy in the chain cell's middle node
   (the two paths see the same edge types, so the rise-to-rise spacing does
   not need the cell's two edges equal), one inverter level in the tap tree
   instead of three, binary fine loads instead of seven unit copies: 386 MOS
   with both buffers.
8. Each code's operating point went through dynamic gmin stepping at ff
   (1,600 Newton iterations, 13 CPU-s a code): the slicers' and the
   deserialiser's latches have two states. Fix: the delay bench holds every
   node that no code bit moves at its code-0 operating point by `.ic`; a code
   then takes about 30 iterations, and code 9 moved by 0.1 ps.
9. A 20 ps largest time step read the 2.7 ps boundary step of codes 7 and 8
   at ff as 6.9 ps (reference: 1 ps and reltol 1e-4). Fix: 10 ps, which read
   2.97 ps.
10. The delay bench misses its CPU budget, 150 CPU-s a corner. Attempts:
    (a) KLU: a 1.2 ns run from 9.5 to 6.2 CPU-s, delays equal; (b) bypass:
    under 15% on the load time, not kept; (c) the `.ic` hold of item 8: the
    operating point from 1,600 to 30 iterations at ff. Cause of what is left:
    about 1,000 MOS and 5,400 equations cost about 8 ms a Newton iteration,
    and a code needs its whole simulated delay (0.6 to 2.3 ns) at four or
    five iterations a point. Figures in doc/notes/delay.md.

### The receiver repaired

You now get a resistor-loaded input pair (XR1, XR2, a 0.35 V drop set as a
ratio to the reference resistor) ahead of the first cut's folded converter,
with a 2 uA keep-alive on each folding diode (item 14), drawn by `layout/dqs_rx.tcl` and signed off alone in `signoff/dqs_rx.toml`
(doc/notes/dqs.md has the topology, the layout and every table). Figures
from `benches/dqs_rx_tb.sp` (schematic) and `signoff run
signoff/dqs_rx.toml` (extracted):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| rx.duty_ps, extracted, 150 mV, worst of 1.1 / 1.35 / 1.6 V | 2.79 | 1.72 | 4.08 | <= 5 |
| duty at 150 mV, schematic bench, worst of the three | -3.80 | -8.71 | -5.69 | <= 5 |
| rx_delay_ps, schematic, full swing | 248.0 | 310.9 | 195.0 | <= 250 |
| rx_current_ua, schematic | 823 | 706 | 978 | <= 1000 |
| rx_first_edge_ps, schematic, full swing (information) | 1.9 | 4.5 | 0.6 | |
| first_edge_ps, extracted (`signoff sim signoff/dqs_rx.toml first`) | 11.0 | 23.7 | 5.0 | |
| 150 mV resolved at 1.1 and 1.6 V, also at ss_cold, ff_hot, ss_rclow, ff_rchigh | yes | yes | yes | yes |

Met: the drawn block's locked row (rx_duty), the input pair's saturation at
every corner (C2), current, resolution at the crossed corners. Missed: the
delay at ss (311 ps against 250) and the schematic duty at ss and ff (-8.7
and -5.7 ps); the
duty is a trim of the nfet mirror against the first inverter, set on the
extracted block, and it drifts 41 ps between ss_cold and ff_hot. Both output
edges are still not made by the same kind of transition (C1's fix): the
tied variants (items 3, 4 and 13) added delay, and the last one, drawn,
missed the row at ss (12.4 ps).

1. The input pair starved at a high common mode (C2). The first cut's pfet
   diode loads dropped about 1.2 V at ss_cold, so 150 mV at 1.6 V never
   toggled. Fix: res_high_po loads (0.35 V drop, a ratio to the reference
   resistor XRb) and a second, folding pair behind them; the pair keeps at
   least 336 mV of Vds over Vdsat and the tail 131 mV, 1.1 to 1.6 V, at the
   seven corners (`benches/dqs_rx_sat_tb.sp`).
2. A resistor-loaded limiter with cross-coupled pfets, then a NAND and an
   inverter a side: duty +60 ps at tt (150 mV). Cause: an nfet pair fed from
   a 1.36 V common mode cannot pull x below about 0.6 V, so x's fall reaches
   the gate's trip point late. Not kept.
3. A latch of cross-coupled pfets pulled down by x and y (both edges by the
   same kind of transition), with cross-coupled output inverters on dqs and
   dqsb: duty -8.9, -0.1 and -12.9 ps at tt, ss, ff (full swing), -23 ps at
   ss_cold, 277 ps at ss. With en low it drew 230 to 380 uA: the latch's two
   sides met through one shared en switch (one switch a side cured it). The
   latch's late edge waits for x's slow fall: it did not remove the cause of
   item 2. Not kept.
4. Cross-coupled inverters on dqs and dqsb behind the kept converter: with a
   2:1 first inverter the duty went from +26 to +9 ps at ss and -0.6 ps at
   ss_cold, but the delay rose to 311 ps at ss. Not kept.
5. Delay and current of the kept stages (schematic, full swing, ss / ff):
   first pair 300 uA and folding pair 200 uA gave 265 ps and 1,078 uA; 260
   and 200 uA with larger output inverters 268 ps and 1,037 uA; 260 and 160
   uA (kept) 291 ps and 951 uA. The converters' four mirror branches cost
   twice the folding tail. Delay missed (312 ps at ss with the final trim).
6. The first drawing ran every net's track across the block: o1 30 fF and x
   17.5 fF of wiring, 622 ps of extracted delay at tt. Fix: nets with nfets
   only under the nfet row, diffusions aligned at the track band, the two
   halves' nets sharing one track: o1 17.2 fF, x 9.8 fF, 495 ps at tt.
7. The input pair ABBA across the axis put o1 and o1b on two tracks: 2.7 fF
   apart in extraction, duty -16.5, -31.7, -13.9 ps extracted at tt, ss, ff.
   Fix: the pair mirrored (XM1 left, XM2 right), o1 and o1b on one track:
   both 17.2 fF.
8. LVS: a 0.35 um high-po body extracts as res_high_po_0p35, which the
   models lack. Fix: 0.36 um wide, l scaled to keep the resistance.
9. DRC: Magic's via1, via2 and via3 are drawn with their enclosure (0.26,
   0.28, 0.32 um), not as bare cuts; the kit's resistor cell is placed by its
   corner, and its rpm layer needs 0.4 um to other poly. Fixes in the script.
10. The extracted duty with the schematic's trim (first inverter 3.2 um,
    nfet mirror 2 um): 2.28, -9.04 and 1.05 ps at tt, ss, ff. Fix, a trim
    found on the extracted netlist in the channel bench: nfet mirror 1.8 um,
    first inverter 5.1 um; extracted 2.25, 3.38, 3.94 ps. The schematic then
    reads -3.1, -8.4, -6.0 ps in the same bench. 0.1 um on the mirror moves
    the duty by about 15 ps.
11. Wider converter mirrors (XP3 8 um, XN3 3.5 um) were 60 ps faster at ss
    but drew 1,057 uA at ff. Not kept.
12. Tool: ngspice 45 stopped with a segmentation fault on three trial
    netlists (the extracted receiver with edited widths and junction areas)
    at tt; the signoff runs of the drawn sizes did not.
13. A cross-coupled output latch (3.5 / 1.2 um) with a plain 2:1 first
    inverter and 1:1 mirrors, that is both output edges made by one flip
    (C1's fix), and the first tail at 220 uA to stay under 1 mA: schematic
    duty -1.1, 4.3 and -3.5 ps at tt, ss, ff (150 mV), -8.7 ps at ss_cold
    (25.2 without the latch), 969 uA at ff, 256 and 319 ps of delay at tt and
    ss. Drawn (dqs and dqsb then need a track each, 23 fF of wiring), the
    extracted duty was 4.7, 12.4 and -1.0 ps at tt, ss, ff. Not kept: the
    latch narrows the temperature drift but not the spread between tt, ss and
    ff once the wiring is on.
14. The first rising edge after a static preamble came late: 31.8, 35.6 and
    27.0 ps behind a steady edge on the schematic at tt, ss, ff
    (`rx_first_edge_ps`, `benches/dqs_rx_tb.sp`), 85.0, 100.4 and 66.7 ps on
    the extracted block (`benches/dqs_rx_first.sp`); in the slice's delay
    bench at tt (`signoff sim signoff/condax.toml delay`, receiver
    extracted) the insertion at code 0 read 1,121 ps and the first rising
    slicer clock came 94.1 ps behind the first falling one
    (`dcd_first_ps_code0`). The model's delay table times that first edge,
    so the lane sampled the steady bits early. Cause: with a static input
    one folding transistor (XM3 or XM4) carries no current, its pfet diode
    (XP1 or XP2) floats to 0.11 V under vdd, and the first edge must pull it
    down from there; while toggling it recovers only to about 1.14 V
    (schematic, tt). Fix: a keep-alive nfet from each diode node to vss
    (XMk1, XMk2, 0.42 / 1.5 um on the bias, about 2 uA). Schematic: 1.9, 4.5
    and 0.6 ps at tt, ss, ff, 823, 706 and 978 uA. Extracted: 11.0, 23.7 and
    5.0 ps; the rest comes from the off diode's slow recovery into its 18 fF
    of wiring (at tt it sits at 1.12 V after the preamble against 1.04 V at
    a steady edge) and from the nfet mirror's diode (n4 or n6), 63 mV lower
    after the preamble. More current buys little: the keep-alive at L 1.0 um
    gave 8.9 and 19.7 ps extracted at tt and ss for 984 uA at ff, and at L
    0.75 um 7.8 and 18.4 ps for 989 uA; a trial at about 10 uA drew 1,028 uA
    at ff, since the L 0.15 mirrors XP3 to XP6 copy the keep-alive about
    five times over at their large Vds. rx_duty stays met (2.79, 1.72, 4.08
    ps extracted, no new trim). The delay bench at tt now reads 1,051 ps of
    insertion and -17.7 ps for `dcd_first_ps_code0`; range 945.1 ps and
    largest step 8.53 ps (946.7 and 8.58 before).

### The line repaired

The second cut's tap boundaries (C - 7 f, the step from a tap's last fine
code to the next tap's first) were 2.3 ps at ff at codes 63 to 64 and spread
by 3 ps; extraction could reverse them. Figures in doc/notes/delay.md.

11. The delay bench's 10 ps time step read the boundaries up to 1 ps off,
    mostly high, and the spread partly came from it: at ff the old line's
    boundaries read 3.0 to 5.5 ps at 10 ps and 2.3 to 4.5 ps at 2 ps
    (line bench, four to six boundaries). Kept at 10 ps: 2 ps costs three
    times as much, and monotonicity is judged against steps of 5 ps and
    more; the C - 7 f figures read a few tenths of a ps high.
12. The boundary that flips code6 stood 3 to 4 ps below the others at ss.
    Cause: an edge passing a transmission gate couples charge into its gate;
    the code pins came through 1 kohm and each complement from a minimum
    inverter, and code6 (4 switch gates against code3's 32) bounced the
    most. Fix: both phases of each code bit from two 6.72 / 3.36 um
    inverters inside the line: the four sampled boundaries at ss within
    0.21 ps (from 4.3 ps). MOS capacitors on the code nets (34 and 136 fF)
    were tried first and helped less than a strong driver: they lower the
    bump but lengthen it.
13. With the code nets held, every boundary sat near 3.5 ps at ff, and the
    falling output's near 13 ps at ss. Fix: the fine driver's nfet 1.51 to
    1.63 um and its pfet 3.02 to 2.85 um. Line bench on the schematic:
    boundaries 5.11 to 6.57 ps at ff, 6.92 to 7.58 at tt, 9.49 to 10.08 at
    ss; range 758.7 ps at ff, largest step 10.80 ps at ss, monotonic at
    every corner, duty 0.24 to 0.40 ps.
14. The extracted line (`signoff run signoff/dqs_dly.toml`, layout at
    ed1e9bc: SIGNOFF PASS, monotonic at tt, ss and ff) has boundaries of
    8.56 to 14.40 ps at ff and 16.06 to 41.78 ps at ss, and a largest step
    of 41.78 ps at ss, against 5.11 to 6.57, 9.49 to 10.08 and 10.80 on the
    schematic.
    Cause: extraction adds about 1.3 fF to each chain node o and 0.9 fF to
    each m, so C grows 20% and f 11% at ff; the boundaries spread by 5.8 ps
    at ff and 25.7 ps at ss; and the fine loads' inner nodes carry 0.69, 0.87
    and 1.03 fF, so the binary weights read 1 : 1.73 : 3.16 and the fine
    steps run from 4.40 to 8.70 ps. Most of it is coupling between signal
    nets: with every coupling capacitor moved to ground the sampled ss
    boundaries fall from 16.1 to 41.8 ps to 6.0 to 12.8 ps; the coupling
    across the tree's switches (b2_1 to a3_0 0.98 fF against 0.34 fF from
    b2_0) favours some taps, and f to u (0.22 to 0.48 fF) keeps off loads
    on f. After the drawing's answer (84d08c5: tree balanced, coupling
    evened, loads as unit copies) the line bench at ss extracted reads
    boundaries 6.26 to 16.39 ps and a largest step of 16.39 ps, monotonic:
    better, still past 15 ps. With the seven unit cells, the fine driver's
    input inverters and its size set on the extracted line (items 11 to 14
    of "The line drawn") the rows hold; see doc/notes/delay.md.
15. The line bench costs 351 (tt), 469 (ss) and 310 (ff) CPU-s on the
    schematic and 618, 739 and 636 extracted, against 650 CPU-s for the
    whole configuration. Tried: each code's operating point straight by gmin
    stepping (noopiter), 23% less, delays equal (kept); the odd path held
    still in the sweep, no saving (not kept); eight fine codes a run on one
    strobe train, wrong: at 500 ps a pulse the tree's nodes had not settled
    (the second edge 40 ps early), and at 1.25 ns each first edge after the
    operating point read 1.4 ps slow against the rest (not kept).
16. The delay bench misses its 320 CPU-s a corner: 592, 789 and 1,418
    CPU-s at tt, ss and ff on the schematic (shared machine). At ff each
    code's operating point cost 9 CPU-s: the direct solve failed after its
    iterations, then gmin stepping. Fix: noopiter, 2.5 to 2.9 CPU-s a code
    there; the whole bench at ff 1,418 to 862 CPU-s with every figure
    equal (figures equal at tt too). A first whole-bench
    comparison at tt had read noopiter as worse (790 against 592 CPU-s): it
    ran beside other loads. Also tried: the deserialiser as
    its clock gates, 493 CPU-s with the rows within 0.6% but the clock
    edges 3% slower (not kept: more than 1%); each code stopped one mean
    step and 40 ps past its edge instead of two and 80 ps, figures equal
    (kept, about 3 to 4% of simulated time). Open.

### The line drawn

You build the layout with `make layout` or `$PYTHON_EXE layout/dqs_dly.py
build/layout/dqs_dly.gds`. The script reads every W and L from
blocks/dqs_dly.sp, so a size change needs no edit of the layout. The two
paths are one cell placed twice, mirrored about the code drivers. Each path
is a tree row (the mux tree under its taps, then the fine driver, the fine
loads and the clock buffer) under a chain row (16 chain cells of 3 um, one
cell drawn once and stepped, the end inverter, and a shorted dummy at each
end). Each tree node sits centred between its two inputs, so the two routes
into it are mirror images. Two chain inverters sharpen the tree's output
a4 before the fine driver. The fine loads are seven equal units (one for
code0, two for code1, four for code2), one cell drawn once and stepped, each
with its own u, and the code tracks run over all seven. The code drivers sit in two rows that are mirror images, half
of every driver in each, so the paths see the same shapes on either side.
doc/dqs_dly_layout.png shows it (layout/dqs_dly_render.py).

Extracted by `signoff extract signoff/dqs_dly.toml dqs_dly` at the merge
of the two (layout/dqs_dly.py after 84d08c5 and d0dee43),
wiring capacitance per net (to ground and to other nets) summed by
layout/dqs_dly_match.py (0.0 means under the 0.1 aF it prints; it pairs the
units' u nets, which extraction names by position, by their x):

| nets | one path (aF) | largest difference between the paths (aF) |
|---|---|---|
| chain nodes o0 .. o15 | 1,301 .. 1,311 | 0.0 |
| chain nodes m, cells 0 .. 15 | 917 .. 936 | 0.0 |
| taps t0 .. t14 (t15) | 2,162 .. 2,191 (2,053) | 0.0 |
| tree a1, a2, b2, a3 | 1,335 .. 1,365, 2,641 .. 2,710, 756 .. 761, 2,617 .. 2,618 | 0.0 |
| a4, s1, s2, f | 5,611, 926, 1,015, 4,185 | 0.0 |
| u of the seven units | 691.6 (unit 0), 684.9 .. 688.1 | 0.0 |
| g2, dqs_d | 7,142, 8,933 | 0.0 |

At 84d08c5 (loads as 1, 2 and 4 copies with one u a code bit, no input
inverters) u carried 701, 1,528 and 3,203 aF, a4 5,974 aF and f 4,256 aF,
and g2 differed by 0.3 aF between the paths.

`signoff run signoff/dqs_dly.toml --only drc,lvs,pex` on that layout: no
DRC violation in the kit's KLayout deck or Magic's full rules, 400 devices
and 13 ports match, 892.2 fF of wiring, 3,602 um2.

Coupling across each tree switch, from its inputs to its output (aF, same
netlist): t to a1 243 and 285 (one input of each pair against the other),
a1 to a2 207 and 240, b2 to a3 185 and 205, a3 to a4 193 and 193; f to u
219, 433 and 991 (1, 2 and 4 copies).

1. npc.2 (KLayout) between the two gate contacts of each fine unit's MOS
   load, 0.19 um apart. Cause: one npc patch a contact. Fix: one gate
   contact a load, on the u column (item 3).
2. licon.7 and diff/tap.10 (Magic) at the row ends. Cause: the tap strips
   ran to the end of the well. Fix: taps stop 0.25 um inside the well.
3. Wiring on u. With a met1 link from the u column to the load's gate
   contact, u0 carried 0.86 fF. Fix: the load's gate poly runs to a contact
   on the u column: 0.69 fF. Binary loads drawn as one switch and one load
   of W, 2W and 4W then carried 0.69, 0.87 and 1.03 fF, weights 1 : 1.73 :
   3.16 with the gates (the line bench's extracted steps ran from 4.4 to 8.7
   ps at ff, doc/notes/delay.md). Fix: every load drawn as copies of the
   smallest, paired about their loads: 0.70, 1.53 and 3.20 fF.
4. LVS failed after the schematic's new code drivers and fine driver (XFN
   1.51, 1.6, then 1.63 um). Cause: the script kept its own sizes. Fix: it
   reads them from blocks/dqs_dly.sp and prints them.
5. licon.9 + psdm.5a (Magic) at the end dummies' pfet gate contact, 0.19 um
   from pdiff against 0.235. Fix: 0.32 um, one npc patch over both contacts.
6. npc.2 between the two drivers of a code bit, m2.2 at a 0.03 um notch
   between the via1 and via2 pads of a channel stub, m1.2 between a code pin
   and the previous bit's via. Fix: drivers 0.4 um apart, stubs as wide as
   the via2 pad, a shorter pin stub.
7. Tree nodes 13 aF apart between the paths (a3_0), f 3 aF, u 3 aF, with
   the code drivers in one row on the axis. Cause: that row's nwell faced
   the dqs path and its tracks were not mirrored, within Magic's 8 um side
   halo of the tree rows. Fix: the two mirrored driver rows.
8. The tree's wiring differed from tap to tap: a1 1,053 to 1,490 aF, b2
   1,948 to 2,509 aF, and the extracted tap boundaries spread 8.56 to 14.40
   ps at ff (doc/notes/delay.md). Cause: each L2 pair and inverter sat just
   right of its first input, so one route was short and the other long, and
   a3's and a4's tracks ran beside some a2 tracks only. Fix: every node
   centred between its inputs, a3 in met3 over the gap, a4 in met3 over the
   n band with a vss track mirroring it, vss met3 over the outer taps.
9. LU.3 and hvi.5 (Magic) after the copies lengthened the output part: the
   rows ended inside the clock buffer. Fix: rows to 80 um.
10. Coupling across the tree's switches, which the line bench found behind
    the large extracted boundaries (doc/notes/delay.md): at 9bd7d75 a3_1
    carried 422 aF to a4 against 193 from a3_0, and in each first-level pair
    the input whose column the output route crossed 285 aF against 190.
    Fix: a vss met3 shield between the a3 and a4 tracks (193 and 193), a
    met1 stub from each a1 over its pair's other input column (243 and
    285), a2's met2 run under both a1 routes. Left: 42 aF on t to a1, 33 on
    a1 to a2 (the a1 route that ends near the inverter's input), 20 on b2
    to a3.
11. The copies of item 3 kept one u for each code bit (701, 1,528 and 3,203
    aF, weights 1 : 2.18 : 4.57 on the wiring), and LVS merged parallel
    devices. Fix: the schematic's fine loads are seven `dqs_dly_fu`
    instances and the layout steps one unit cell seven times, each with its
    own u: 684.9 to 691.6 aF, weights 1 : 1.98 : 3.96; LVS matches 440
    devices one for one. Line bench (extracted, ff, codes 0 to 8 and every
    boundary): fine steps 6.00 to 8.04 ps, boundaries 4.58 to 10.80 ps, down
    by about 3.5 ps with the old pattern.
12. Dummy stubs that gave every t, a1, a2, b2 and a3 the same wiring (within
    14 aF) spread the extracted boundaries further, to -0.43 .. 12.73 ps at
    ff (b14 reversed). Cause: a stub loads its net for every tap, but the
    coupling that sets a tap's delay depends on which neighbours the
    selected switches join to the path and which move the other way (a3_0
    faced b2_1 with 979 aF on parallel met2 tracks, a load only while group
    0 is selected). Stubs set against the measured boundaries did better
    (b1 to b6 5.42 to 8.23 ps at ff) but were replaced by the balanced tree
    of items 8 and 10, which removes the asymmetry by construction.
13. The extracted fine unit grew 1.40 times from ff to ss against 1.60 for
    the cell, so a line with 5.5 ps boundaries at ff had 26 to 30 ps at ss.
    Cause: a4 carries 4.3 to 5.2 fF of wiring behind two switches, and the
    fine driver's output then follows its slow input, whatever its load.
    Fix: two chain inverters between a4 and the driver. Then f grows 1.84 to
    1.89 times (its steps at ff 3.09 to 3.70 ps at the old driver 2.68 /
    1.53 um), and minimum-size inverters gave the same ratio.
14. With C growing 1.60 times and f 1.88 times from ff to ss, no fine driver
    meets both aims: 1.37 / 0.78 um gave 5.40 ps at ff and -5.89 ps at ss
    (reversed). The driver is set for the rows at ss: 1.59 / 0.91 um left
    b3 at 16.18 ps at ss, 1.49 / 0.85 um is kept (boundaries at ss near 9
    ps, the unit near 12 ps), and the boundaries at ff stand near 13 ps
    instead of 5.5. Open: a unit whose ff-to-ss ratio follows the cell's.

`signoff run signoff/dqs_dly.toml --only drc,lvs,pex` on the merged
layout: no DRC violation in either deck, 440 devices and 13 ports match,
909.9 fF of wiring, 3,602 um2. The line bench's and the delay bench's
figures (on d0dee43, before the merge brought item 10's shield and stubs)
are in doc/notes/delay.md ("The extracted line repaired").

Not run here: antenna and density rules (signoff runs neither for this
block).

15. Items 11 to 14 were not kept. With both drawn blocks extracted in the
    slice, CI's delay bench (run at e224ede) read a largest step of 17.61 ps
    at tt and 17.28 ps at ff (row `dqs_delay_step`, 15 ps; 14.26 at ss),
    from tap boundaries of 4.97 to 17.61 ps at tt, and the same line's
    schematic reversed at ss (boundaries near -1.9 ps, the delay bench
    stopped at code 22). The line went back to the drawing of 84d08c5 (the
    balanced tree, the fine loads as 1, 2 and 4 copies, the fine driver
    2.85 / 1.63 um), whose schematic meets the delay rows, and the slice's
    benches simulate that schematic while the drawn line is judged alone in
    `signoff/dqs_dly.toml` (`signoff/pending`: line-in-slice). Three
    drawings were tried against the extracted steps: ed1e9bc (41.78 ps at
    ss), 84d08c5 (16.39 ps at ss) and items 11 to 14 (17.61 ps at tt).

## rx_deser (from doc/notes/rx_deser.md)

- First reframe run stopped at t = 0 with "timestep too small" (trouble reported on the
  code sources' branches). Cause, found by removing parts one at a time: the three
  `pad_esd` instances (diode models print "IKR too small"); without them the deck runs.
  Fix in the bench: a 200 fF capacitor per pad, as `dqs_dly_tb` does. Noted for the lane
  that `pad_esd` in a transient deck of this kind failed here (not investigated further).
- The code read back from the code nets (sum of v(code_i)/VDD) wobbled by +-1 code while
  the line switched (the code nets couple to the tap gates); the checker took that as code
  steps. Fix: the deck writes the code from thresholded bits.
- One code step arrives as several bit changes tens of ps apart: the checker merges
  changes closer than 500 ps into one step.
- The first schedule put the first ungated step before the first rclk edge (the line's
  insertion at code 127 is 2.03 ns at tt), so the frame phase before the step could not be
  read; the steps now follow an rclk edge.
- Divider race on a narrow first strobe pulse (ss, first version): rclk was a flop on
  dqs_db with d = not a, and ee had d = nor(a, b): both captured at B0 what a changed at
  D0, half a strobe cycle (or one narrow first pulse) earlier; with a's 280 ps clk-to-q
  at ss and a 180 to 240 ps first pulse (a short /tmp deck at ss failed at every width
  from 120 to 240 ps), rclk rose at B0 and the frame slipped. Fix: r takes d = b (b first
  changes at D1) and ee = r and not b, so no path from D0 ends at B0; rclk now rises at
  B1, B5 .. (frame 0 at B5, 1 cycle after the odd half loads).
- Runtime: the first rx_deser_tb (14 frames, 56-point sweep, 4 ps steps) took 11 CPU-min;
  cut to 4 frames, a 14-point sweep and 10 ps steps (2.3 CPU-min). reframe_tb is about
  5 CPU-min at tt with 20 ps steps: over the ~2 min aim (see below).

- The first lane's rx_deser cost 510 MOS (21 static flops of 20 to 24 MOS), against a read-run
  budget of 1,400 MOS. Fix: C2MOS flops clocked by the strobe pair itself (8 to 12 MOS), and
  the word register as eight 7-MOS latches that shut in the middle of their half word's
  steady window (an extra enable flop, e34, gates the even half): 208 MOS.
- rclk's master keeper, a weak inverter pair: at l = 1 um it held the master against its
  C2MOS driver and r never fell at B3; at l = 4 um its gates loaded the keeper's inverter so
  much that the master shut half-way and r sat at 1.2 V for a strobe cycle. Cause: a
  ratioed keeper against a stack of two minimum pfets. Fix: a clocked feedback (off while
  the master is open) and the master's clear pfet widened to 1.5 um to beat it.
- The setup sweep read tsu = 1E12 (no passing point): the C2MOS first stage needs about
  120 ps at tt, beyond the sweep's -60 ps. Offsets widened to -240 .. 70 ps. It then read
  233 ps: the pass test compared rising captures (74 ps clock-to-q) against the one
  falling reference (66 ps) within 10%. The bench now takes a reference for each edge
  direction.
- A narrow first strobe pulse (143 ps at the block, ss, rx_deser_narrow_tb) did not move
  the divider: a's slave pulls up through three series pfets (data, clear, a 0.42 um
  clock gate). Fix: that slave's pfets 2.5 um and its clock pfet 1.68 um; 143 and 218 ps
  pass at ss. A 46 ps runt (the bench's 120 ps source pulse) still fails at ss: listed miss.

## channels and the DRAM model (from doc/notes/channel.md)

1. First cut: 17 loss cells per line, each between T-line segments, coupled
   L-C at every cell. The 150 ns `ch_long` transient took 35 CPU-s and 476 MB.
   Cause: 57 TRA lines and about 1000 nodes. Fix: matched (constant-resistance
   bridged-T) loss cells, which can be cascaded without T lines between them:
   4 cells and 3 T lines per line, 8.7 CPU-s.
2. Fitting each cell's Z1 to exp(u l/K) - 1 (exact loss per cell) failed:
   NNLS error above 100% (the target is not a positive-real R||L chain). Fix:
   first-order Z1 = z0 u l/K, exact as R||L, with a loss scale to meet the
   800 MHz figure; shape within 0.35 dB of the continuous line to 3 GHz.
3. The first eye-width search scanned each integer-UI delay with a circular
   phase and split an eye that straddled two delays (540 ps instead of 625 ps
   on a clean synthetic stream). Caught by the known-answer test. Fix: scan
   one continuous delay range.
4. ngspice's wrdata repeats a time point at breakpoints; the reader rejected
   the file as non-increasing. Fix: drop repeated points, still reject
   decreasing time.
5. First crosstalk setting (Cm/C 0.30, K 0.10) gave 110 ps worst-case loss;
   0.13/0.043 gave 49 ps; 0.10/0.033 gives 39 ps (kept).


## The logic (rtl/)

Failures met while building `condax_ctrl` on its behavioural stand-in
(`rtl/tests/phy_stub.sv`, `make rtl-check`); no model or transistor run yet.

1. The delay scale came out 34 codes for a line of 36.9 codes a half UI.
   Cause: the duty error splits each crossing into a rising and a falling one
   (20 ps apart on bit 0 of the stand-in), and the first search found the
   falling one on ck90 but the rising one on ck0. Fix: every launch times the
   falling-edge crossing alone (a sample that read 1 reads 0); 37 codes since.
2. Duty and slew by a 4-bit search each (duty, slew, duty) ran out of their
   2,500-cycle budget at 2,509 cycles. Cause: 12 Vref searches of 6 points for
   each bit of each code. Fix: two codes a quantity (4 and 12) and a straight
   line through them, then one more duty point with the first slope: 1,926
   cycles.
3. Two bits (lane skew -10 and -20 ps) failed the slew fit at the fast code.
   Cause: both samples of each edge, 25 ps either side of bit 0's crossing,
   lay beyond 20 to 80% of the swing. Fix: a third sample at the crossing and
   the widest pair of the three inside 20 to 80%.
4. Yosys rejected `return` with a constant or a concatenation. Fix: every
   function assigns its own name.
5. The duty fit sat 0.6 code high. Cause: each Vref search reads the highest
   code below the sample, half a code low on average, and the 50% code was
   rounded. Fix: the sum takes 1 back and the levels table gives twice the
   50% code.

6. Run in the link model (`make logic-bench` on the characterised tables):
   the strobe of the short channel landed 590 ps off the eye's centre, with 3
   read errors. Cause: the failing region there is 4 codes wide and fell
   between two points of the 8-code coarse grid, so all 17 points passed and
   the centre of "every code passes" was the crossing itself. Fix: each coarse
   point keeps bit 0's PRBS7 lock; two passing neighbours locked on different
   words lie in two eyes and cut the run, the runs at both ends join only when
   the upper one's lock is the lower one's one bit later, and every later read
   point is re-framed and checked against the eye's lock (moved by a bit for a
   code one UI away), so a code in the next eye fails. 102, 4 ps of centring.
7. Every Vref search read levels off by up to 2 codes, and differently on
   identical bits: trained slew codes 1 to 5 and duty codes 9 to 15 on eight
   bits that the model makes alike (insertion 1 and 4 at tt: slew 3.33 and
   2.97 V/ns, duty 36 and 42 ps). Cause: the logic took a Vref change as seen
   4 cycles later, while the DAC's budget is 100 ns to 0.5 LSB for a full-scale
   step (tau 2.1 cycles); a successive-approximation step of 16 codes was still
   2 codes short. Fix: the logic compares its Vref outputs each cycle and holds
   every measurement point until the largest change J has settled to 0.25 LSB
   (3 cycles for 1 code to 12 for a full-scale step).
8. Duty at the trained slew missed by up to 3 codes where the slew moved far
   from 8. Cause: the last duty point used the slope measured at slew 8, and a
   duty code moves an edge by fewer mV at a slower slew. Fix: duty is measured
   again at codes 4 and 12 at the trained slew and fitted by its own line.
9. Slew still came out one code slow at tt (3.3 to 3.8 V/ns at the low end).
   Causes: the window meant as 3 S / 32 a side was truncated to 3 codes (22
   ps), a swing of 16 DAC steps an edge, so one step of quantisation was 6%;
   and the edge rate is concave in the slew code, so the line through 4 and 12
   is three times too shallow near 4. Fixes: the window is rounded (4 codes,
   30 ps, at tt); the slew is measured once more and refitted through that
   point and the trial code on the target's side of it. Three details mattered
   on other seeds: every bit takes the same refit code (bit 0's first fit),
   since the strobe follows bit 0's codes and a bit at another slew code lies
   46 ps a code off the crossing; that code keeps two codes from 4 and 12, as
   a line one code long turned one DAC step of noise into two slew codes; and
   the refit is kept only when both edges lay inside 20 to 80%, since at ff
   slew 0 the duty fitted at slew 8 (dcd 110 ps) put one edge 55 ps off.
10. The read centre missed the 1e-12 eye by 1 to 3 codes (typical ff 26.7 ps
    against 17.2, insertion 6 and 7 39.0 and 19.5 ps against 18.7). Causes:
    (a) 4 words a point put the edges near a PRBS7 error rate of 1e-3, where
    the tails differ most from side to side; (b) the fine search assumed the
    coarse edge passed and its failing neighbour failed; (c) a Vref point that
    ran on in the burst locked on its own first word, and one bit error there
    (a lock one PRBS7 step off) failed a Vref that passes: one slicer ended 4
    codes off (44 against 40), its eye then 2 codes off in time;
    (d) SCALE had whole-code resolution, so a region joined across one UI (2 S
    codes) was off by up to 2 codes. Fixes: wide fine edges on 32 words over two
    grid steps outside the coarse edge to one inside, then narrow ones (4
    codes either side) at the trained Vref on 120 words, an error rate near
    1e-5 (on the first Vref ss landed a code low); Vref points re-framed
    and checked against the eye's lock; SCALE from a
    third crossing one UI from the first where it lies in range (half-code
    resolution, 41.5 at tt). Model, `make logic-bench` (seed 1, characterised
    tables): centring 4.5, 1.8 and 10.1 ps at tt, ss and ff, 4.1 ps on the
    short channel, every insertion case met.
11. Left open: at ff the duty code saturates at 15 with 44.9 ps of duty
    distortion at slew 0 (tx_drv's duty range; slew 1 would leave 22 ps but
    misses the 4.5 V/ns target by 0.5 V/ns). And the read centre is the middle
    of the PRBS7 pass region, which sits up to a code from the 1e-12 eye's
    centre on an asymmetric channel. Over seeds 1 to 8 of the model (other
    slicer offsets, 21 cases each, run outside the bench) one centring miss
    was left (ss, seed 4); seed 8 at ss also ends with a pull-down time-out on
    two bits, as it did before these changes (step 3, not looked into here).

Training on the model went from 39.5 to 68.7 us at tt (68.9 at ss, 67.4 at
ff; limit 100 us): the Vref waits, the slew refit, the second duty pair and
the two passes of fine edges. The step budgets became 800 cycles for the
delay scale, 4,000 for duty and slew and 3,500 for the read, so that a
training whose every step runs out of budget still ends within about 98 us.
12. At ff the logic trained slew code 1, where the model's own edge table
   gives a rise of 5.80 V/ns and a fall of 4.54 V/ns (code 0: 4.81 and 3.79):
   `pad_slew` at ff read 5.94 V/ns on the pads, and the logic bench's typical
   ff case 4.26 to 5.53 V/ns on the model. Traced with the step's levels
   printed from a copy of the logic (model, ff tables, seed 1): at code 0 the
   window read the rise at 4.36 and the fall at 3.11 V/ns, the fall's three
   samples all past its crossing (the window sits on the crossing found at
   slew 8), so the mean of the two lay 8% under the table's and the line
   through codes 0 and 4 put 4.5 V/ns at code 1.13. A target on the mean also
   misses the point: at ff the rise is 27% faster than the fall, so a mean
   on target leaves the faster edge past 5.5 V/ns. Then, with the faster edge
   alone against 4.5 V/ns, single bits split between codes 0 and 1 at ff and
   one bit went to code 2 at tt (3.26 V/ns, insertion case 2): each bit's own
   Vref searches moved its fit by up to two codes. Fix: the faster edge
   counts against 4.4 V/ns, the middle of 3.5 to 5.5 V/ns on a log scale, and
   the byte takes one slew code fitted on the sum of its eight bits. Model,
   `make logic-bench`: slew 4, 13 and 0 at tt, ss and ff, 0 of 21 cases
   missed; seeds 2 to 8 run outside the bench keep the slew inside at every
   corner (seed 3 at ff trains code 1, 5.47 V/ns; seed 8 at ss still ends
   with its old pull-down time-out). Schematic, `blocks` bench run by hand
   at each corner: pads 4.16 to 4.54, 3.84 to 4.10 and 3.82 to 4.91 V/ns
   (the same in CI's run at 9cc0344). The cost, from that run: at ff the long
   write's setup margin at the DRAM's sampler fell from 70.9 to 33.3 ps
   (hold 105.9 ps, no bit in error), and at ss the long write's hold from
   118.8 to 84.3 ps.
13. The slew step read the pad's level at three fixed delay codes, the
   crossing and 3 S / 32 codes (about 29 ps) either side, and fitted the
   swing over that window. An edge whose 20 to 80% time is under about 58 ps
   left no pair of samples inside 20 to 80% (at ff on the long channel the
   pad went from 8% to 99% inside the window), the step timed out and kept
   the reset codes; and on a curved edge the centre's rate is steeper than
   the 20 to 80% rate, so it chose too slow a code; the model hid it (the
   link model, 4). Fix: the step searches each edge's 20% and 80% crossings
   with the delay code at each bit's own levels, the byte's majority
   deciding, then fits
   the code whose two 20 to 80% times sum to that of 4.39 V/ns. Runs
   `build/blk30_tt`, `_ss`, `_ff` (`signoff sim` blocks, schematic): no
   time-out on either channel, training 61 to 63 us, the short channel's
   pads 4.19 to 4.91, 3.71 to 4.39 and 4.20 to 5.26 V/ns at slew 5, 6 and 2.
   The long channel trained slew 0 and missed (tx_drv, 31).
14. With tx_drv's segments resized, the ff long channel trained slew 3 and
   its pads rose at 5.52 to 5.57 V/ns (runs `build/blk32_ff`): each crossing
   was known to a whole delay code (5.5 ps at ff), so the sum of the two 20
   to 80% times to two codes either way, about 5% of the aim, as much as a
   slew step. Fix: each crossing is placed between the bisection's last two
   codes where half the byte's samples lie past the edge, to a sixteenth of
   a code; ff long then trains slew 2, 4.79 to 5.22 V/ns (runs
   `build/blk33_ff`).
15. The duty step read each bit's rising and falling sample's level at one
   delay code, the crossing X, and fitted the code where their sum less twice
   the 50% code was zero. On the long channel each pad edge pauses for about
   40 ps near mid-swing (the package's reflection), and the DQS pair's
   crossing, which clocks the slicer, moves unevenly with the duty code
   because it sits on those pauses: the level at X stopped following the
   high time. Transistor runs of the DQ pad on 11110000 and the DQS pair on
   its clock, long channel, put that reading's zero at duty 13.5 at tt and
   13.65 at ss, where the pads read 49.9 and 47.1 ps on a clock pattern
   (limit 25); at ff the reading moved by less than one DAC code between
   duty 4 and 12. The model hid it (the link model, 5). With the model
   mended and the step unchanged, the long channel trained duty 11 at tt and
   ss and `pad_dcd` read 26.23 ps at tt (blocks bench at commit 0de0609 with
   the logic of f8c37d6). Fix: the duty is timed with the delay line at each
   bit's 50% code, as the slew is. The rise's and the fall's samples are
   taken by the same strobe edge two cycles apart, so the strobe's crossing
   drops out, and the fall's crossing less the rise's is the high time less
   4 UI. At the trained slew each bit is timed on its own by a sweep of 12
   codes about the byte's crossing. Runs `build/blk36_tt`, `_ss`, `_ff`
   (`signoff sim` blocks, schematic): the long channel trains duty 8, 10 and
   15, its DQ pad's 4-UI distortion is -1.33, -1.45 and -1.93 ps, and the
   worst pad on either channel reads 17.49, 14.67 and 12.15 ps. Step 6 now
   takes 3,340 to 3,492 cycles on the stand-in (2,538 to 2,555 before, its
   time-out 4,000), and training 71.4 to 73.3 us on the model. At ff the long
   channel lands on the top duty code.

## The link model (model/)

1. A read burst never started on the first cycles of a run: the link took the
   first cycle's outputs as their own previous state, so `dram_cmd` 2 at cycle
   0 made no rising command. Fix: the state before cycle 0 is the reset state
   of every output.
2. The hand-written test tables first gave an ISI width of 0.89 UI, far from the
   channel benches' 0.635 UI: their step response was too fast. Slower edge
   and longer tails now give 0.585 UI and 34 ps of crosstalk, close to the
   channel notes (shapes only; a characterisation replaces them).
3. With an untrimmed ZQ comparator (sigma 7.15 mV) the search lands about two
   codes from the exact one on the tt tables: the pad moves 4.3 mV a code, so
   one sigma is almost two codes. The unit test checks the search with no
   offset and with a known +10 mV offset (234.7 ohm), not with a drawn one.
4. Every pad edge was a linear ramp with the 20 to 80% time and delay of
   `edges.txt`, taken into a matched line, on whichever channel the model
   trained: the slew step never met the long channel's edge, fast at its
   start behind the package's bond wire. Fix: `pad_wave_short.txt` and
   `pad_wave_long.txt` give the pad's rise and fall at every slew code from
   the transistor runs, and the model's pad, strobe, write sampler and judged
   slew take the trained channel's waves (`model/README.md`).
5. The model timed our strobe at the mean of bit 0's two data-to-pad
   delays and moved every edge by the short channel's duty shifts on either
   channel, so the long channel's DQS pair, whose crossing sits on the edges'
   pauses near mid-swing, never moved the model's strobe unevenly, and the
   level-reading duty step of then trained duty 9 and 10 there, codes the
   chip would not find (the logic, 15). Fix: our strobe crosses where the
   DQS pair's waves cross, built from the trained channel's pad waves at bit
   0's codes, and each channel has its own edges file (`edges_long.txt` adds
   duty 0 and 15 at slew 8 on the long channel). It then trained duty 11
   where the transistors gave 13 and 14 (the logic, 15): it still draws the
   DQS pads from the DQ pad's waves (theirs run on single lines) and times
   each duty shift at a wave's first 50% crossing. The timed duty step does
   not depend on the strobe's crossing.

## The blocks bench and the model's tables (from doc/notes/blocks.md)

1. One operating point a code (17 codes, libngspice and `alter`) cost 62
   CPU-s: each began with a second or more of dynamic gmin stepping on the pad
   assembly. Fix: one DC sweep of a code level whose six bits drive the code
   nets; each point starts from the last, and all 64 codes cost 37 CPU-s.
2. The edge table missed every second fall: the first lane's driver takes
   about 1.1 ns from its data input to the pad, and the run stopped 0.8 ns
   after the last input edge. Fix: stop 1.6 ns after it. At ss (1.5 ns) the
   last fall still ran past the stop; now 2.4 ns, in the pad slew run too.
3. The slicer's aperture read 140 ps with inn behind the DAC's 3 kohm and
   1.3 pF: each decision's kick recovers with a 3.9 ns time constant and moves
   the threshold between trials. Fix: both inputs from 40 ohm and 200 fF for
   the aperture and clock-to-q, as the slicer's own bench; the DAC's impedance
   only for the threshold at the calibration's levels (32.2 ps and 7.9 mV at
   tt).
4. The all-1 level of the long read came out at -0.94 V from an operating
   point taken after the transient; the same operating point alone gives
   1.800 V. Fix: take it before the transient, and fail when v1 is not above
   v0 and below 1.01 VDDQ.
5. The pull-down and ODT of the three pins in one operating point cost 150
   CPU-s of gmin stepping. Fix: one pin a deck (the DQ deck 34 CPU-s).
6. CPU: the first characterisation at tt cost 898 CPU-s against 300: the
   delay table 388 (12 codes on the read clock path with two pads and the
   deserialiser, about 32 CPU-s a code), the edges 188 (15 points, 12.5 CPU-s
   each on one pad), the strobe 161 (four pads in one 23.5 ns run). Cut to 8
   delay codes, 12 edge points, and one strobe run a channel of 8 UI: 669
   CPU-s, still over. The whole bench takes 892 CPU-s at tt against 400; the
   first lane's pad assembly (about 11 CPU-ms a time point) and the read clock
   path (about 100 CPU-ms a point) set the cost.
7. The first crosstalk tables started in the victim pulse's tail (6 mV left
   after 12.5 ns on the long channel) and read it as crosstalk. Fix: the
   neighbours' pulses come first, the victim's last, with two windows for
   its tail.
8. The first ff run chose duty code 15 from an edge table made at the mid
   impedance codes (pd 32, odt 32), where the table's duty distortion was
   14 ps; the pads at the calibrated codes (pd 21, odt 15) showed 41 ps.
   Fix: the DC sweep runs first and the edge, read and strobe runs take its
   impedance codes.
9. At ff the DC sweep falls back to gmin stepping at every code (the code
   bits jump, and Newton from the last point fails at -40 C): 392 CPU-s
   against 40 at tt and ss. Not fixed; smaller code steps, or the bits
   ramped between codes, are the next try.
10. The logic trained slew code 1 at ff on tables that sampled slew 0, 4, 8 and
   15, and the pad's faster edge came out at 5.94 V/ns (CI's blocks bench,
   limit 5.5). Cause, in part: the model drew codes 1 to 3 on a straight line
   in time between codes 0 and 4, while the edge time falls fastest at the
   low codes (at ff the rise takes 117.8, 97.8, 85.4 and 71.8 ps at codes 0,
   1, 2 and 4). Fix: the edge table samples slew 0, 1, 2, 4, 8 and 15. The
   logic still trains code 1 at ff on the new table (`signoff sim
   signoff/condax.toml blocks --corner ff`): see the logic, 12.
11. With the segmented tx_drv the edge table samples slew 0, 2, 4, 6, 8, 10,
   12, 14 and 15: its edge time changes almost evenly with the code.
12. The committed tables, refreshed from the blocks bench with the segmented
   tx_drv, made the logic bench fail ss/typical: the strobe sits 23.2 ps from
   the centre of its worst slicer against 20.6 allowed (DQS code 21; code 20
   gives 3.8 ps). The tables before the refresh had been made before the
   receiver was extracted (1,067 ps at delay code 0, now 1,398) and passed at
   seeds 1 to 8 (code 54). On the refreshed ss tables four of seeds 1 to 8
   miss, and on the blocks bench's ss tables at the driver before this one,
   three: the read centre's offset from the 1e-12 eye (the logic, 11), met
   again on the delay table the slice now uses. Not fixed (`signoff/pending`,
   condax:spec:logic_failures).
13. At ff the edges deck on the long channel gave one good point and then a pad
   at -1.5 V for every later one: each transient's operating point began from
   the last run's solution and landed on a false one. Fix: `reset` between
   the points; code 2 then matches its run alone (86.8 and 126.3 ps).

## Putting the slice together (the lane, blocks, cal and logic benches)

1. The `blocks` and `cal` benches stopped at once with "unknown subckt
   odt_gate". Cause: the pad gained a leaf block (`odt_gate`), and a command
   bench's `$SIGNOFF_NETLIST` holds only the cells its `cell` list names.
   Fix: `odt_gate` in every bench's `cell` list that holds a pad.
2. The model refused every characterised table set ("missing scalar
   duty_ps" in `delay.txt`): the model's delay table had gained the line's
   duty, the characterisation did not write it. Fix: `duty_of` in
   `benches/corner/characterise.py`, with tests.
3. The first duty figure read 15 ps at tt and 31 ps at ss, and it took 31 ps
   off the window at ss (0.300 UI). Cause: it timed the strobe's first cycle
   after the static preamble, whose rising edge comes 15 to 30 ps later
   through the receiver and line than a steady one; the falling edge after it
   does not. Fix: time the second cycle (0.56, 0.48, 0.37 ps at tt, ss, ff);
   the window at ss then read 0.369 UI.
4. Three `signoff sim` runs of one bench at three corners, started side by
   side, emptied each other's run folders. Fix: one `signoff sim` without
   `--corner` runs every corner of a bench at once (or give each its own
   `--out`).
5. The lane took its codes from the first lane's code file and a transistor
   calibration of its own. Fix: the lane characterises its corner and trains
   on the model before its PRBS7 runs, as the blocks bench does, and takes
   every code from the logic; the transistor calibration is the `cal` bench.
6. Three blocks runs after the logic changed trained on the old logic: the
   corner script ran `make model` only when no model binary was there, so a
   tree that had built the model before kept it. Fix: the script always runs
   `make model`, whose rules rebuild the binary when the logic or the model's
   sources are newer.
7. The circuit fault `slew_finger_polarity` (`tests/faults/`): the weight-8
   slew finger takes its two enables the wrong way round, so it drives at
   codes 0 to 7 and not at 8 to 15. On the patched tree the blocks bench at tt
   trained slew code 8 on the model (5 without the fault) and measured the
   pads at 2.39 to 2.92 V/ns, outside `pad_slew`, with the window at 0.415 UI
   (0.418 without it; `signoff sim signoff/condax.toml blocks --corner tt`
   on each tree). The blocks bench would catch it, but a fault reruns its row
   at every corner (about 1,500 CPU-s here); the fault runs the slew check of
   `tx_drv` instead (`make slew-check`, the edge bench at tt, each slew code
   faster than the one below, about 110 CPU-s), which fails on it at code 8
   on both edges.
8. With both drawn blocks extracted in the slice, CI's blocks bench at tt
   (run at cdfc7ed, stopped) trained no slew or duty code (slew 8, duty 8,
   status 0x0042, a time-out), read 5.81 V/ns at the pad and a window of 0.
   Cause: the extracted receiver and line put the strobe's insertion at code
   0 at 1,343 ps against 865 ps on the schematic, past one strobe period,
   and the characterisation's duty measurement took the first slicer clock
   after the strobe's second rising crossing, which then belonged to the
   first. The table's duty read 1,158 ps, and the model placed the odd
   slicer's clock a strobe period away. Fix: each clock edge is paired with
   its pad crossing by count (`benches/corner/characterise.py`, with a test at
   a 1.4 ns insertion). The blocks bench at tt then trained slew 4 and duty
   7, window 0.414 UI, 68.8 us (`signoff sim signoff/condax.toml blocks
   --corner tt`, both blocks extracted).
9. At ss the same delay table stopped its code-0 run at 3.8 ns, before the
   odd slicer's clock of the strobe's second cycle (insertion about 1.8 ns
   there). Fix: codes 0 and 127 run to 5 ns. The delay bench's code 0 had
   the same stop at 3.6 ns and failed at ss; its ends now run on by 1 ns while
   the second cycle is not through (twice at most). The blocks bench at ss
   and ff then met every row with both blocks extracted (window 0.371 and
   0.434 UI).

10. The line bench cost 610, 713 and 608 CPU-s at tt, ss and ff (one run a
    code, each from its own operating point) against 650 for the whole
    `dqs_dly` configuration. It now runs codes 0 and 127 alone, then every
    code in one transient on a running strobe, a cycle a code and two where a
    tap-select bit changes (doc/notes/delay.md, the line bench on a running
    strobe): 523, 515 and 589 CPU-s, `line_monotonic` 0 at each corner as
    before. Failures met on the way: (a) with one cycle at every code, the
    codes that change a tap-select bit read up to 109 ps off (code 64 at tt),
    because the tap tree's nodes still carried the last selection's edges;
    two cycles there move no code by more than 0.17 ps against three. (b)
    The code bits first went in by `alter @vk0[pwl]` through libngspice, and
    every bit stopped switching after about 20 changes (codes 20 to 127 read
    in groups of two, four and eight): the library kept only the first part
    of a long vector, where batch ngspice kept it whole. Fix: the PWL sources
    are written into a second deck. (c) The same sweep in the slice's `delay`
    bench cost 555 CPU-s at tt against 802, but its largest step moved from
    8.58 to 9.41 ps (steady edges against first edges), past the 1% a CPU
    lever may move a row: not kept, the `delay` bench runs one code at a
    time as before. (d) The direct Newton solve of each code's operating
    point, without `noopiter`, cost 25% less at tt and twice as much at ff
    (3.5 to 6.3 against 8.0 to 11.5 CPU-s a code): not kept.
11. The steady edges showed two things the first edges after a static
    preamble hide. The drawn line's steady edges come earlier than its first
    edge, by 1.7 to 4.8 ps at tt, 7.8 to 23.7 ps at ss and 0.1 to 2.2 ps at
    ff, more with every tap passed, and at ss its tap boundaries reach 20.05
    ps on a running strobe (15.76 on first edges; `signoff/pending`:
    dly-boundaries). And the receiver's first edge after the preamble comes
    85 ps after a steady one in the slice's delay bench at tt (1,121 ps
    against 1,036 at code 0, the receiver extracted), 32 ps on its schematic:
    the model's delay table times that first edge. A 2 uA keep-alive on
    each folding diode brought the receiver's part to 11.0 ps at tt
    extracted (the receiver repaired, 14; `rx-first-edge`).
12. The delay bench loads the slicer clocks with the deserialiser's clock
    gates instead of the whole block. Run side by side with the whole block
    (receiver extracted, line schematic), the rows moved by 0.12% at most:
    range 946.7 and 946.6 ps at tt, 759.8 and 759.8 at ff, largest step
    8.576 and 8.586 ps, 7.232 and 7.234 ps, monotonic both; every delay
    came 0.7 to 1.0 ps later. The bench cost 549 against 802 CPU-s at tt and
    500 against 810 at ff (beside other runs). Its clock edge read 2.7% and
    its charged load 4% higher, which had kept the whole block at first;
    neither is a row of this bench, and the edge budget is judged on
    `benches/dqs_dly_tb.sp`. `--loads full` runs the whole block.
13. CI d556908 (a fresh clone, nothing else running) passed in 3,495 s and
    14,506 CPU-s, past the 13,000 ceiling by about 1,500; the lane took 7,615
    of it. Each lane run spends 22 to 36 s in ngspice's subcircuit and
    parameter expansion and 9 to 14 s parsing (the run logs' `expansion` and
    `parse`), about 500 CPU-s over the lane's twelve runs. The expansion
    grows faster than the device count: the read run's slice expands in 29 s
    on this machine, 8.5 s without its three pads (a third of its MOS), and
    1,600 kit transistors in a flat deck, or nested four levels deep in
    subcircuits without parameters, expand in 4 s; flattening the slice's
    subcircuit one level into the deck left it at 27 s. The cost follows the
    instances of subcircuits that take parameters: `condax_pad_idle` alone
    1, 2, 3 and 6 times took 0.8, 3.0, 5.1 and 20.4 s, `odt_gate` (n, and
    its NANDs' d) 2, 4 and 8 times 0.27, 0.63 and 1.93 s, `tx_drv_idle` 1,
    2 and 4 times 0.55, 1.10 and 2.86 s, while `odt_leg` and `pad_esd`
    (none) stay near constant. A scratch script that wrote every sized
    subcircuit of the read run's netlist out once for each set of values it
    is called with (the same devices and sizes, no parameters left) brought
    that run's expansion and parsing from 29 and 12 s to 6.1 and 2.5 s; it
    was measured on the netlist alone, not simulated, and is not in the
    project. Left to try: such fixed-size subcircuits in every deck of the
    lane, blocks and cal benches (about 30 s a lane run, and every cal
    sample reads two circuits), kept if the rows do not move.
14. Fixed-size subcircuits, built (`benches/corner/fixed.py`, tests in
    `tests/test_fixed_sizes.py`). Every deck of the lane, the characterisation
    and the blocks bench now reads the project's netlists in, each
    subcircuit that takes parameters written out once for each set of values
    it is called with. `signoff sim signoff/condax.toml lane --corner tt`
    beside other runs: expansion and parsing of the read run 8.9 and 3.3 s
    (33.6 and 13.4 in CI d556908), of the write runs 4.7 to 6.9 and 1.7 to
    2.5 s (22 to 23 and 9 to 10); every row within 0.02% of CI d556908 (eye
    304.65 against 304.65 mV, 0.62756 against 0.62767 UI, agreement 11.92
    against 11.91%, energy 3.414, write setup 108.05 against 108.07 ps), the
    characterised tables equal but for 1 nV in two pulse tables. The blocks
    bench at tt printed the same rows to the last digit. Three failures met
    on the way:
    - The lane's first run characterised a delay 71 ps longer than CI's.
      Cause: the run folder's receiver came from a layout built before the
      keep-alive devices (`build/layout` was not rebuilt before a direct
      `signoff sim`). Fix: `make layout` first; `make lane` does it.
    - The write decks' `lane_load` pfets came out with half the drain and
      source area and perimeter that ngspice had given them. Cause:
      ngspice reads `w` in `ad={0.58*w}` as the device's own width, just
      set by `w={2*w}`, not the subcircuit's parameter, so the deck as
      written had twice the intended junctions on those five idle loads.
      Fix: the parameter is now `wn`, and the copier refuses any line that
      sets a device parameter named as a subcircuit parameter and uses the
      name again.
    - The cal bench's samples changed. Cause: a cal sample is one draw of
      the kit's mismatch at a fixed seed, and ngspice draws it in another
      order from fixed-size copies (the same device sizes, other delvto
      values), so every sample would be another one. Fix: the cal decks
      keep the netlist as written (`fixed=False`), and their 90 readings of
      the pad, 4 to 7 s each, stay.

15. Where the delay bench's CPU goes. Run: a scratch copy of the bench that
    printed ngspice's `rusage all` after each transient (not in the project),
    at tt, receiver extracted, line schematic, on codes 0, 127 and 1 to 16.
    A code took 3.5 to 4.6 CPU-s: 138 to 153 time points (the 10 ps largest
    step alone sets 116 in 1.16 ns), none rejected, 491 to 557 Newton iterations (3.6 a point) and 38 to 49
    more for its operating point (gmin stepping, `noopiter`). The transient's
    load took 1.9 to 2.3 s (4 ms an iteration), its factor 0.2 to 0.3 s and
    its solve 0.07 s; the operating point's load took 0.8 to 1.6 s (20 to
    25 ms an iteration), about a third of the code. Codes 0 and 127 (two
    strobe cycles) took 10.4 and 15.9 CPU-s.
16. The operating point of each code, tried on the same codes (iterations
    from ngspice, CPU-s from runs made beside one other run). The 34 nodes a
    code moves are its pins and code nets (k, code, c, cb) and the fine
    loads' inner nodes u, each set by one code bit; an off unit's u floats at
    0.79 to 1.76 V on leakage. (a) The direct solve without `noopiter`, the
    other nodes held as before: 23 to 25 iterations at tt with every delay
    equal, but at ff it failed after 100 iterations every code and fell back
    to gmin stepping (149 to 151 iterations, 5.4 to 7.4 CPU-s a code): not
    kept. (b) `.nodeset` of the 34 nodes at code 0's levels: 13 to 15
    iterations at tt, the same failure at ff; of the u nodes alone with
    `noopiter`, 51 to 53 at tt and ff: not kept. (c) The u nodes held too:
    9 at tt, failed at ff (so the code nets stop the direct solve there): not
    kept. (d) `uic` from code 0's operating point, every node set by `.ic`:
    the kit's transistors carry inner body nodes (`#sbody`, `#body`,
    `#dbody`) that `.ic` cannot reach, `uic` starts them at 0 V, dqs_d stood
    at 0.67 V at t = 0 and reached 1.5 V at 100 ps, and the first delay read
    2.5 ps: not kept. (e) Every node held at code 0's operating point (`.ic`
    without `uic`), a direct solve: 6 iterations at tt and at ff, 0.4 to 0.6
    CPU-s for the operating point and two time points against 1.1 to 1.9;
    the nodes the code moves settle after their release, long before the
    strobe reaches the line (the code nets 0.008 mV off their levels there at
    ss and ff); every delay within 0.01 ps of the unchanged bench at tt
    (codes 0 to 16 and 127) and ff (0 to 7 and 127), 0.02 ps at ss (0 to 16
    and 127). Kept, with a check that fails any code whose code nets sit
    more than 1 mV off when the strobe reaches the line
    (`meas.delay.settled`, with tests).
17. The length of each code's transient. (a) 10 ps past the expected edge
    instead of 40: 1.8% fewer Newton iterations over the 18 codes above, but
    code 4 moved by 0.11 ps, since the stop time's breakpoint shortens the
    steps just before the edge: not kept. (b) ngspice's `stop when` at the
    first time point past the even slicer clock's mid-level, the stop time
    as before: every delay equal as printed (0.01 ps; the time points up to
    the edge are the same), about 40 ps of simulated time less a code: kept.
    The largest step was not tried again: 20 ps moved a boundary by 2 ps on
    the line bench (doc/notes/delay.md).
18. The solver, on the same 18 codes at tt with every node held. (a) Gear
    with bypass, as the lane's gear setting: every delay 2.8 to 16.1 ps
    later (code 127): not kept. (b) Gear alone: 2.7 to 16.0 ps later: not
    kept. (c) bypass=1 alone (trapezoidal): the analysis of codes 1 to 16
    took 33.9 against 43.3 s (22% less, each run beside another screening
    run), delays 0.04 to 0.12 ps later at tt. The whole bench with every
    node held and bypass on (`signoff sim signoff/condax.toml delay`, beside
    the unchanged bench; at tt without the stop of 22 (b), at ss with it)
    moved every delay by 0.03 to 0.14 ps at tt but 0.16 to 0.41 ps at ss
    (code 119), past the 0.3 ps a lever may move a delay: not kept. It cost
    442 against 641 CPU-s at tt and 528 against 681 at ss, rows within 0.2%
    (largest step 8.531 against 8.546 ps, 10.91 against 10.89; range 945.1
    and 1,223 ps both; monotonic).
19. The strobe as a behavioural source of the same points (`pwl(time)`, no
    source breakpoints), with bypass and the stop of 22 (b): 134 to 136 time
    points a code, but every delay 0.29 to 1.39 ps later than without it
    (code 127), as the corners of the edges fall between time points: not
    kept.
20. bypass=1 with reltol 1e-4 (the tolerance under which bypass skips a
    device drops tenfold), every node held and the stop of 22 (b), on codes
    0 to 16 and 127 at ss beside the same bench without them: every delay
    -0.06 to +0.14 ps from the unchanged bench, but 8% more time points and
    13% more Newton iterations, the analysis of codes 1 to 16 10% shorter
    (55.5 against 61.6 s) and the run 7% shorter (83.3 against 89.2 CPU-s).
    Over all 128 codes at ss (`signoff sim`, beside the kept bench of 26):
    every delay -0.13 to +0.14 ps from the unchanged bench, range 1,223.18
    against 1,223.23 ps, largest step 10.91 against 10.89 ps (+0.18%),
    monotonic, 492.1 against 539.2 CPU-s (-9%; the kept bench read 630.7 in
    its own pair of 26, so the machine's load moves a run by more than this
    lever). At tt and ff (the two runs beside each other, no pair) it failed:
    every delay -0.63 to +1.12 ps from the unchanged bench at tt, largest
    step 8.670 against 8.546 ps (+1.5%); at ff every delay 1.15 to 6.13 ps
    earlier, largest step 7.780 against 7.213 ps (+7.9%), range 755.47
    against 758.58 ps; 463.2 and 527.3 CPU-s. Not kept.
21. Kept: every node held at code 0's operating point (16 e) and each run
    stopped at its edge (17 b), at commit 819171a. Run: `signoff sim
    signoff/condax.toml delay --corner C` on it and on the unchanged bench
    (06c1abe), side by side, receiver extracted, line schematic, other work
    on the machine:

    | corner | CPU-s, unchanged | CPU-s, kept | range, ps | largest step, ps | non-monotonic steps | every delay moved by |
    |---|---|---|---|---|---|---|
    | tt | 550.1 | 491.0 (-11%) | 945.07 and 945.06 | 8.546 and 8.546 | 0 and 0 | -0.01 to +0.01 ps |
    | ss | 691.6 | 630.7 (-9%) | 1,223.23 and 1,223.22 | 10.89 and 10.89 | 0 and 0 | -0.01 to +0.02 ps |
    | ff | 545.7 | 447.1 (-18%) | 758.58 and 758.59 | 7.213 and 7.212 | 0 and 0 | -0.01 to +0.01 ps |

    The edge, load and duty figures of codes 0 and 127 agree within the last
    printed digit (dcd_ps -6.283 against -6.282 at tt). The code nets sat at
    most 0.0083 mV off their levels when the strobe reached the line. The
    bench still misses its 320 CPU-s a corner: the transients are now three
    quarters of it (about 140 time points a code at 3.8 Newton iterations);
    bypass on them moves the delays past 0.3 ps (18 c), with reltol 1e-4
    too by up to 6 ps at ff (20).

22. Where the line bench's CPU goes, from ngspice's `rusage all` after each
    transient (now written into the run folder's `ngspice.log`; `signoff sim
    signoff/dqs_dly.toml line --corner tt`, extracted, the bench of 06c1abe
    with the rusage lines added): the sweep took 21,231 time points over 183.5
    ns (115 a ns, of which the 10 ps largest step sets 100), 186 rejected,
    4.06 Newton iterations a point and 589 s of analysis: matrix load 453 s
    (77%), factor 57, solve 15, truncation 26. Code 0 alone took 344 points
    (9.8 s), code 127 alone 542 (15.6 s); each deck read spent 2 to 3 s in
    expansion and 1 s parsing; the operating points about 75 iterations each.
    At ss code 127's first run alone stops before its second edge and runs
    again (451 points spent). The cost is the sweep's simulated time at a time
    step the 10 ps limit holds, and the BSIM4 load of each iteration.
    The CPU seconds in items 22 to 30 were read beside the other runs of the
    machine, two of these runs at once: compare them pair by pair only.
23. Kept: `bypass=1` on the sweep's deck alone (`SWEEP_OPTIONS`), with two
    settling cycles at code 0 (item 24). A/B pairs, the unchanged bench beside
    the changed one, `signoff sim signoff/dqs_dly.toml line --corner C`,
    extracted layout:

    | corner | CPU-s, unchanged / kept | range_ps | step_ps | nonmonotonic | duty_ps | largest delay change |
    |---|---|---|---|---|---|---|
    | tt | 615.5 / 525.5 (-14.6%) | 1,135 / 1,135 | 14.60 / 14.60 | 0 / 0 | 0.3589 / 0.3589 | 0.30 ps (code 80; rms 0.04) |
    | ss | 532.2 / 454.2 (-14.7%) | 1,458 / 1,458 | 20.05 / 19.97 (-0.40%) | 0 / 0 | 0.2729 / 0.2729 | 0.20 ps (codes 108, 111; rms 0.06) |
    | ff | 619.5 / 527.2 (-14.9%) | 915.4 / 915.4 | 10.04 / 10.04 | 0 / 0 | 0.4178 / 0.4178 | 0.20 ps (code 121; rms 0.03) |

    Over the three corners 1,506.9 against 1,767.2 CPU-s, 260 less (14.7%).
    The matrix load of the sweep fell from 453 to 364 s at tt (85,553
    iterations against 86,161), 457 to 365 s at ff. The smallest step,
    not a row, moved from 3.818 to 3.847 ps at tt (boundary b10 by 0.34
    ps) and from 0.179 to 0.207 ps at ff; edges, swing and
    `range_first_edges_ps` are those of the runs alone and did not move.
    With bypass the sweep's operating point at ff took 1,187 iterations
    against 529 (the lane found bypass can pass an operating point with a
    node off, "The lane" 14 (1)); the delays at ff moved by 0.20 ps at most,
    so it did not here.
    The runs alone keep the options without bypass: with it their duty moved
    by 5% (item 25), and they are about 5% of the bench.
24. Kept: two strobe cycles at code 0 before its measured edge, not three.
    On codes 0 to 15 and 56 to 71 at tt (the bench run directly with
    signoff's tt header and extracted netlist, `--codes`, no bypass in
    either) every delay read the same to 0.01 ps, 139 points fewer (177
    against 195.8 CPU-s, different pairs). It saves a cycle of the sweep's 146.
25. Not kept: `bypass=1` in both decks. On codes 0 to 15 and 56 to 71 at tt
    (beside the unchanged bench on the same codes) the delays moved by 0.10 ps
    at most, the sweep's load time by 15% and the run's CPU by 12% (172 against
    195.8 CPU-s), but the duty of code 0 moved from 0.3589 to 0.3780 ps (5.3%)
    and of code 127 from 0.1548 to 0.1467 ps: hence bypass on the sweep alone.
26. Not kept: the lane's solver, gear with bypass (`--option method=gear
    --option bypass=1`, all 128 codes at tt beside the unchanged bench):
    557.4 against 613.0 CPU-s, but the range moved from 1,135 to 1,146 ps
    (0.97%), the largest step from 14.60 to 15.85 ps (8.6%), the duty from
    0.3589 to 0.3867 ps (7.8%) and the delays by up to 12.4 ps (code 120).
    Gear rejected 888 sweep points against 186.
27. Not kept: a 12.5 ps largest step (`--tmax 12.5e-12`, codes 0 to 15 and
    56 to 71 at tt): 18% fewer sweep points and 144.9 against 195.8 CPU-s
    (different pairs), but the delays moved by up to 2.3 ps (code 62), b1
    from 6.70 to 7.11 ps and code 127's duty from 0.155 to 0.499 ps.
28. Not kept: ngspice's tolerances, `abstol=1e-10` and `vntol=1e-5` (codes 0
    to 15 and 56 to 71 at tt, run side by side): the sweep's iterations fell
    by 0.8% and 1.7%, every delay read the same to 0.01 ps, and the CPU (189
    and 188 against 195.8 CPU-s, different pairs) stayed within what the
    machine's load moves. `trtol=10` on the sweep: 1.2% fewer points, no
    rejected ones, the delays moved by up to 0.48 ps (code 58). `reltol=2e-3`
    on the sweep with bypass, beside the kept bench on the same codes: 1.8%
    fewer points, 3.2% fewer iterations, 141.9 against 145.6 CPU-s, the delays
    moved by up to 0.52 ps (code 58). The time step follows the 10 ps limit,
    not the error estimate, and the iterations do not follow these tolerances.
29. Not kept: one cycle at a code that changes code3 alone, two only where
    code4 to code6 change (`--coarse-bit 4`, codes 0 to 15 and 56 to 71 at
    tt): code 8 read 9.47 ps late, as item 10 (a) found for every tap
    change. It would have saved 8 of the sweep's 146 cycles.
30. Not tried: sharing the runs alone with the sweep. The sweep's schedule
    needs both their delays before it starts (each code is set 200 ps after
    its predecessor's expected edge), its PWL code sources cannot change once
    read (item 10 (b)), and code 127's duty is timed after a static start,
    which the sweep never has. The runs alone cost 25 s of analysis and one
    deck read at tt (about 5%). Left to try: a first guess of code 127's stop
    that covers ss, which would save the rerun of item 22 (about 2% at ss).
    Not tried either: a shorter AFTER, which moves only where each code is set
    inside its cycle and the sweep's end (by 200 ps of 183 ns).
31. The trial flag `--option` gave ngspice's `option` command after the first
    deck was read, and an `option` reaches only the circuit then loaded: a 1
    kohm, 1 pF deck read through `benches/ngshared.py` ran at 80 C after
    `option temp=80`, and a second deck read after it at 27 C. So the flag
    never reached the sweep. Fix: `--option` writes its options onto the
    `.options` line of both decks (`deck`, with a test).
32. CI 1b55f85 (a fresh clone, nothing else running), with the fixed-size
    copies (14), the line bench's kept levers (23, 24) and the delay
    bench's (21), passed in 2,945 s and 12,461 CPU-s against 14,506 for CI
    d556908: the lane 7,222 (7,615), delay 1,278 (1,693), line 1,086
    (1,636), blocks 1,042 (1,398), cal 1,261 (1,572). Cal did not change
    and read a fifth less: some of every bench's drop is the four benches
    at once contending less. Every row stayed within 0.4%: the eye
    at ff 327.4 against 327.9 mV, agreement 11.92, 9.02 and 9.00
    against 11.91, 9.03 and 9.01%, the line's largest step at ss 19.97
    against 20.05 ps (23). The long write's margins at ff, which no row
    bounds, moved further: setup 30.0 against 31.6 ps, hold 102.6 against
    97.5 ps; at tt they read the same to 0.1 ps. That figure moved by 1 to 5
    ps under every breakpoint change tried before (the lane, 16), and here
    the write decks changed by the `lane_load` junctions (14) as well as by
    the copies.
33. The lane's operating points, tried and not kept. Each write run's
    operating point takes 1,700 to 4,100 Newton iterations of gmin or
    source stepping (17 to 43 s at tt, 38 to 55 s at ff in CI d556908 and
    at tt on the fixed-size decks), and the count moves by chance with any
    change of the deck: the write_long run's rose from 1,674 to 3,546
    iterations with the copies, its write_short's fell from 40.9 to 25.4 s.
    On the op alone of three CI d556908 decks (tt write_short, ff read_long,
    ff write_long, fixed-size, several at once on this machine): `noopiter`
    took 4 to 11 s off each; `rshunt` of 1e12 and 1e9 ohm 2 to 32 s, with
    the ff write's source stepping gone; `itl1=400` nothing; `itl1=1500`
    added 12 to 35 s; `gminsteps=1` nothing; ngspice's transient operating
    point (`optran`) left the iterations unchanged. None was kept: the
    savings follow no pattern a next change of the deck would keep, and the
    shunts add a conductance to every node of the lane.
