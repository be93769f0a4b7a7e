Design review table
===================

You find here every fault found in CONDAX's plan and in its first lane, with
the failing case, its severity, the fix (or the reason for none), the test or
run that covers it, and its state. Four rounds fed it: a review of the plan
before any circuit existed (R1 to R10), a second review of the plan (S1 to
S5), a review of the first transistor lane (L1 to L7) with a review of
the changes it led to (A1 to A7), and a review of the logic, model and
corners (C1 to C14, of which the rows below answer C1 to C4 and C14, the
work on the drawn receiver and line), with faults found during that work (F1 to F4). Figures are ngspice simulations of the
schematic (transistors with junction areas and estimated wire loads) unless a
row says model or extracted; each names the bench that printed it. Benches named
``benches/NAME_tb.sp`` run with ``python3 benches/sim.py benches/NAME_tb.sp
--corner tt``. "Answered" means the named bench was run and printed the
figure given; "open" rows are listed in ``signoff/pending``.

Severity: **high** loses a binding row of the specification or stops the
lane; **medium** eats a budget's margin or costs CI its time; **low** is a
loose end.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 25 13

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R1
     - DQS_c had no driver of its own polarity: DQS_t - DQS_c = 0 V, no strobe for the DRAM or the loopback
     - high
     - ``tx_ser`` gives dqs_o and dqs_ob from two matched 2:1 muxes with swapped tied inputs
     - ``benches/tx_ser_tb.sp`` (``dqs_cross_skew_ps``); the lane's write runs sample DQ on the DQS_t/DQS_c crossings
     - answered: skew 1.71, 0.67, 1.02 ps at tt, ss, ff on the lean serialiser (``tx_ser_tb``, budget 5); 5.22 ps at the crossed corner ss_cold (``crossed-tx-ser``); the lane's writes are error-free at tt, ss and ff with the receiver extracted (CI 09f91fc) and at tt and ff with both drawn blocks extracted (CI at e224ede)
   * - R2
     - the write strobe's place was stated a quarter UI off: the DRAM samples 156 ps from the eye's centre
     - high
     - DQS edges at DQ mid-bit within 15 ps
     - ``benches/tx_ser_tb.sp`` (``dqs_mid_bit_err_ps``); the lane's ``write_setup_ps`` and ``write_hold_ps`` at the DRAM model
     - answered at the serialiser: 0.20, 0.19, 0.18 ps (``tx_ser_tb``, budget 15); at the DRAM's sampler on the long channel the setup and hold are 172.4 and 227.4 ps at tt, 167.9 and 194.0 ps at ss and 106.9 and 200.3 ps at ff with the receiver extracted (CI 09f91fc); no row bounds them (C8)
   * - R3
     - a duty code on pull-up against pull-down timing cannot work in POD: V-shaped, saturating response
     - high
     - the duty code skews the pull-down gate's rise against its fall; the pull-up breaks before make; duty, then slew, then duty again
     - ``benches/tx_drv_duty_tb.sp`` (duty sweep), ``benches/tx_drv_prbs_tb.sp`` (gate overlap)
     - answered on the segmented driver: duty at least 42 ps either side of code 8 at tt, ss, ff, monotonic, largest step 8.7 ps at tt, 6.8 at ff; gate overlap 0 ps in PRBS at every corner (``tx_drv_prbs_tb``, runs ``build/seg30``); at ss the step is 12.6 ps: open (``budget-duty``)
   * - R4
     - nothing measured picoseconds per delay code in situ: a slew target set at tt lands at 3.3 V/ns at ss
     - high
     - ``tx_ser`` launches DQS on ck0/ck180 or ck180/ck0 (dqs_ph); the logic learns codes per half UI from two crossings 312.5 ps apart
     - the logic's delay-scale step in the ``logic`` bench (model); the slew row at every corner
     - answered on the model: the logic learns SCALE (codes a half UI) from two launches, 36, 28 and 46 codes at tt, ss and ff on the blocks bench's tables; the slew step times each edge's 20 and 80% crossings in those codes, and the trained slew lands inside 3.5 to 5.5 V/ns on both channels at every corner (``blocks`` bench, ``pad_slew``, ``pad_slew_long``)
   * - R5
     - the level search looked for a high level above the DAC's top tap
     - high
     - VOH = VDDQ by construction; VOL read with two ODT legs on and back-computed; 20% and 80% codes as ratios of VDDQ
     - ``benches/tx_drv_tb.sp`` (``two_leg_vol_ratio``); the levels step in the ``logic`` bench
     - answered: two-leg level 0.245, 0.243, 0.248 VDDQ at tt, ss, ff (``blocks`` bench, own row ``two_leg_level``); the levels step runs in the logic on the model
   * - R6
     - delay-code changes and an idle strobe made false strobe edges that slip the /4 divider
     - high
     - codes change only while ``dqs_rx.en`` is low; ``rx_deser`` re-framed after en rises; 11110000 patterns; the model carries the divider and its slips
     - ``benches/reframe_tb.sp``; the strobe cases of the ``logic`` bench
     - answered on transistors: ``benches/reframe_tb.sp`` gives 0 gated slips and 0 alignment changes at tt and ss with the repaired delay line; the model's ``slip`` case shows the slipped burst and a clean next one
   * - R7
     - at ff a whole read eye may not fit in the delay range: centring on a cut region lands 40 to 60 ps late
     - high
     - a region touching either end is joined to its copy one UI away; the line is designed for about 800 ps at ff
     - the strobe-insertion sweep of the ``logic`` bench; the window row at ff
     - answered on the model: the logic joins a region cut by a range end to its copy one UI away; the ``logic`` bench sweeps the strobe insertion over a strobe cycle (cases missed are listed under ``logic_failures``)
   * - R8
     - the timing-window budget did not add up (about 0.29 UI against 0.30)
     - high
     - the stack-up is stated; aperture at most 20 ps at ss; DQS duty 5 + 5 ps; one Vref tree a phase; the pad's capacitance budgeted
     - ``tests/test_channel.py`` (stack-up); the model's window with each term (``blocks`` bench)
     - answered: the model prints each window term; window 0.423, 0.376, 0.443 UI at tt, ss, ff with the receiver extracted (``blocks`` bench, CI 09f91fc); the aperture term (33.3, 37.3, 30.1 ps) and the noise with the DAC's half step exceed their budget terms (20 and 9 ps); the strobe's duty term is 5.13, 5.36 and 4.58 ps through the drawn receiver; at ss the strobe's centring costs 19.7 ps (``condax:spec:logic_failures``)
   * - R9
     - the impedance trim was too coarse at ff and its error one-sided: 11 to 17% at ff
     - high
     - conductance trim, 6 bits, steps at most 2%; one whole step budgeted
     - ``benches/odt_leg_tb.sp``, ``benches/tx_drv_tb.sp`` (impedance against code); the ``cal`` bench's 3-sigma rows
     - answered: odt_leg monotonic, largest step 1.45, 1.72, 1.22% at tt, ss, ff; tx_drv pull-down monotonic over 64 codes in the calibration state, largest step 1.35, 1.69, 1.09% of 40 ohm (``odt_leg_tb``, ``tx_drv_tb``); the ``cal`` bench's 3-sigma rows in CI
   * - R10
     - the calibration bench as planned would not fit CI (8 round trips a decision, 90 samples)
     - medium
     - the logic and the model wait the round trips; the transistor bench starts each trial from its operating point and simulates one decision
     - the ``cal`` bench's ``cpu_s`` a sample
     - answered: 14 to 19 CPU-s a sample at tt (budget 12: open, ``budget-cal-cpu``)
   * - S1
     - the delay-scale slicer at VDDQ/2 may never see a crossing at ff (the pad falls only to 0.526 VDDQ)
     - high
     - Vref code 39 (mid-swing) for the delay scale; code 4 for the pull-down only
     - the delay-scale step of the logic on the model at ff (``logic`` bench)
     - answered on the model: the logic's delay scale uses Vref code 39; it trains at ff (``blocks`` bench at ff)
   * - S2
     - each read re-framed the strobe divider at an uncontrolled phase
     - high
     - static preamble; en, then rst_b, inside it; the first strobe edge frames the burst
     - ``benches/reframe_tb.sp`` (repeated bursts); the repeated-read case of the ``logic`` bench
     - answered: ``benches/reframe_tb.sp`` 0 alignment changes at tt and ss; the ``logic`` bench's ``strobe_phase`` case (8 bursts over a whole clk cycle of launch, SLIP and DQS_CODE held) met
   * - S3
     - DQS driver slew and duty are not observable through the loopback
     - medium
     - the DQS drivers take the DQ driver's codes (``blocks/condax_slice.sp``)
     - the ``blocks`` bench's pad rows on DQ and both DQS pins
     - answered: the ``blocks`` bench measures pull-down, ODT, slew and duty on DQ, DQS_t and DQS_c
   * - S4
     - one slicer samples once every 1250 ps against a 650 to 800 ps delay range
     - high
     - the slicer and launch are chosen so that every crossing lies inside the range
     - the strobe-insertion sweep of the ``logic`` bench
     - answered on the model: the ``logic`` bench sweeps the insertion over 8 steps of a strobe cycle; misses are listed under ``logic_failures``
   * - S5
     - level reading needs two ODT legs, the driver switched all six
     - medium
     - ``tx_drv`` has ``odt2_en`` and split gate nets for two and four legs
     - ``benches/tx_drv_tb.sp`` and the ``blocks`` bench (``two_leg_vol_ratio``)
     - answered: ``two_leg_vol_ratio`` 0.245, 0.243, 0.248 (``blocks`` bench)
   * - L1
     - the DQ pin carried 1.9 pF; at ss the fastest slew code may miss 3.5 V/ns
     - high
     - a leg is a few poly segments, coarse bits switch segments, fine bits in a binary transistor bank
     - ``benches/pin_cap_tb.sp`` and the ``blocks`` bench (``pin_cap_off_pf``, own row ``pin_cap``)
     - answered: with every leg and the driver off the pin carries 0.81, 0.93, 0.72 pF at tt, ss, ff (``blocks`` bench, row ``pin_cap``, at most 1.0), read state 0.63, 0.68, 0.58 pF; aim 0.6 pF missed
   * - L2
     - the pull-down calibration landed at 49 ohm at ff (a 103 mV jump between codes 12 and 13) and chose 41.2 ohm at tt from a systematic slicer decision error
     - high
     - a monotonic trim with every step at most 2%; the decision error's cause found and removed
     - ``benches/tx_drv_tb.sp`` (64 codes, calibration state, tt ss ff); ``benches/slicer_tb.sp`` (``cal_offset_mv``); the ``blocks`` bench's ``pd_ohm``
     - answered: pull-down monotonic, steps at most 1.69% of 40 ohm at every corner; the slicer's calibration-level offset +0.8, +0.2, +2.0 mV at tt, ss, ff (``slicer_cal_tb``; the cause was the kick-cancel charge arriving before the pair's own kick, held by the DAC's 1.3 pF); the 103 mV jump at ff was not reproduced on the first lane's netlist; ``pd_ohm`` 40.6, 41.2, 40.3 ohm (``blocks``)
   * - L3
     - the delay line's output could not drive its load: dqs_d reached 1.17 V of 1.71 V at ss, the long read made no words
     - high
     - a clock buffer sized for 200 fF after the fine stage; 7 f < C and C - 7 f at most 15 ps
     - the ``delay`` bench at tt, ss and ff; ``benches/reframe_tb.sp`` at ss
     - answered: range 949.7 ps at tt (``delay`` bench), 1227 ps at ss and 762.8 ps at ff; step at most 11.4 ps; 0 non-monotonic steps; edges 39 to 57 ps into the real load, 70.8 ps into 200 fF at ss; ``reframe_tb`` 0 slips at ss
   * - L4
     - the slicer was slow at ss: clk-to-q 308 ps, aperture 35.6 ps
     - medium
     - sized with the repaired delay line's clock edge, its clock load counted
     - ``benches/slicer_tb.sp`` at ss driven by the buffer's edge
     - clk-to-q answered: 231 ps at ss with a buffered clock of 76 ps edges into 200 fF; aperture 39.7 ps at ss: open (``budget-slicer-ss``)
   * - L5
     - the lane cost ten times its plan: CI would run past 120 minutes on 2 cores
     - high
     - runs split by direction, fewer devices on each pad, leaner flops, a delay sweep by alter
     - CPU seconds per bench and per run, and MOS per run, printed by each bench in CI
     - answered for the whole, with a thin margin: CI took 11,797 CPU-s at commit f869f96 (71 minutes, signoff on two of 8 cores) against 12,000, and 11,052 to 12,092 over four whole runs; the write runs hold 1,100 MOS and the read runs 1,683 (from 3,591 in the first lane). Still open by bench (``signoff/pending``): lane 1,903 to 2,643 CPU-s a corner, blocks 532 at ff, delay 469 to 521 a corner, cal 12.7 to 20.2 a sample. Kept: the delay table in one run, the DAC's DC sweep apart, the edge table on a cross, fewer runs at once; tried and not kept: bypass, a longer largest step, bypass after the operating point, the ff DC sweep's convergence options, the pull-down search in one transient (``doc/design-notes.md``, the lane, 14 and 15)
   * - L6
     - the lane's solver options (gear, bypass) move timing by up to 32 ps
     - medium
     - compare one short read with trap and no bypass; keep the options only if eye width and write margins move less than 2%
     - the comparison in ``doc/design-notes.md``
     - answered: one short read and one short write at tt on both settings; eye width moved 0.08 %, write setup 2.4 %, hold 1.5 %, so the PRBS7 runs use trap without bypass; the calibration keeps gear (a DC decision, the same codes) (``doc/design-notes.md``, the lane, 13)
   * - L7
     - loose ends: tracebacks in every lane log, a README pointing outside the project, bench comments naming outside files, ``make plots`` needing matplotlib, the review table's place
     - low
     - open the log first; the project's own docs state the rows and budgets; documents cited by title; the targets' needs stated; this table in ``doc/``
     - a clean lane log; ``git grep``
     - answered: the lane and cal logs carry no traceback (the log opens first); the README states the rows and budgets in the project's own files; bench comments cite ``doc/budgets.md``; ``make plots`` needs matplotlib (README); this table is in ``doc/``
   * - A1
     - the lane could not fit its first CPU row (four runs cost 1,240 to 1,850 CPU-s each)
     - high
     - a device budget for each run: write at most 900 MOS, read at most 1,400
     - each run's MOS count and CPU seconds, printed by the lane
     - open: write runs 1,100 MOS against 900, read runs 1,683 against 1,400, printed by the lane in CI (``budget-lane-mos``)
   * - A2
     - the other CPU rows were below their measured cost
     - medium
     - each bench's measured unit cost beside its budget; alter sweeps; short characterisation
     - CPU seconds per bench and corner from CI's own run
     - open: every bench prints its CPU seconds; the measured figures stand beside their budgets in the README and in ``signoff/pending``
   * - A3
     - the pin capacitance was to be judged with the legs on, hiding most of it
     - high
     - judged with every leg and the driver off; the read state printed too
     - both figures from the ``blocks`` bench at every corner
     - answered: both figures from the ``blocks`` bench at every corner (L1)
   * - A4
     - trim in the switch bank alone breaks the 2% step
     - high
     - coarse bits switch poly segments, fine bits sit in the bank
     - the leg's largest step at every corner (``benches/odt_leg_tb.sp``)
     - answered: coarse branches are copies of one poly segment, fine branches binary pfets; largest step 1.45, 1.72, 1.22% (``odt_leg_tb``)
   * - A5
     - a 3-bit slew code cannot span the band at every corner
     - high
     - the budget is a code inside 3.5 to 5.5 V/ns at every corner; a fourth slew bit
     - slew against code at tt, ss and ff (``benches/tx_drv_edge_tb.sp``)
     - a code inside the band at every corner on the segmented driver of 30, 44 and 22 units (codes 3 to 9, 9 and 10, 0 to 4 at tt, ss, ff on its edge bench); the logic trains each channel: short-channel pads 4.28 to 4.35, 3.57 to 4.30 and 4.81 to 4.98 V/ns, long-channel pads 4.21 to 4.52, 3.76 to 3.90 and 4.79 to 5.22 V/ns, ``pad_slew`` and ``pad_slew_long`` met (``blocks`` bench, schematic, runs ``build/blk33_C``); steps 24.3, 14.7, 24.7% against 10%: open (``budget-slew-step``)
   * - A6
     - the delay line's output load was budgeted short (156 fF before margin)
     - medium
     - the buffer sized for 200 fF, the load printed
     - the ``delay`` bench's load and edge figures at ss
     - answered: 70.8 ps and 75.9 ps edges into 200 fF at ss (``dqs_dly_tb``); the real load 95 to 100 fF printed by the ``delay`` bench at ff, ss and tt in CI (commits 38784ca and 9cc0344)
   * - A7
     - runs split by direction drop the idle paths' power (about 15% of the energy)
     - low
     - each direction's idle-path current from a short idle run is added
     - the energy figure's terms, printed by the lane
     - answered: the lane adds the serialiser's idle clocking (0.31 pJ/bit) to each read and the DAC ladder (0.18 pJ/bit) to each write, from short idle runs, and says so beside ``energy_pj_bit`` (3.28 pJ/bit at tt)
   * - C1
     - the DQS receiver missed its drawn duty row in schematic: -6.7 ps at ss from 150 mV (-8.7 ps with the slice's wire), -21 to -34 ps at ff_hot; dqs fell from a current-starved node trimmed by a skewed inverter
     - high
     - resistor loads ahead of a folding pair; both output edges by the same kind of transition was tried (cross-coupled output latch: met the schematic, 12.4 ps extracted at ss) and not kept; the edges are balanced by a trim set on the extracted block (XN3, XN5 against XPx1, XPy1)
     - ``signoff/dqs_rx.toml``, bench ``rx`` (the drawn receiver extracted, behind the long channel, 150 mV, 1.1, 1.35 and 1.6 V common mode); ``benches/dqs_rx_tb.sp`` (schematic)
     - row met on the extracted block: ``rx.duty_ps`` 2.79, 1.72, 4.08 ps at tt, ss, ff (``signoff run signoff/dqs_rx.toml``, with the keep-alive, limit 5); the schematic reads -8.7 ps at ss and -5.7 ps at ff at 150 mV, and the same-transition fix is open (``rx-same-edges``); the temperature drift stands (25.2 ps at ss_cold, -15.9 at ff_hot, ``crossed-dqs-rx``)
   * - F1
     - the receiver's first rising edge after a static strobe preamble came 85 ps after a steady edge (extracted, tt; 32 ps on the schematic): with one side of the folding pair off, its pfet diode floated up to 0.1 V under VDD; the model's delay table times that first edge, so steady strobe edges sampled early
     - high
     - a 2 uA keep-alive nfet on each folding diode, mirrored from the bias, drawn in both halves
     - ``benches/dqs_rx_first.sp`` (``signoff sim signoff/dqs_rx.toml first``, extracted), ``rx_first_edge_ps`` in ``benches/dqs_rx_tb.sp`` (schematic); the delay bench's code-0 insertion
     - open: 11.0, 23.7, 5.0 ps extracted at tt, ss, ff (85.0, 100.4, 66.7 before), 1.9, 4.5, 0.6 ps on the schematic; the delay bench's code-0 insertion at tt went from 1,121 to 1,051 ps; a larger keep-alive costs the ff current (``rx-first-edge``)
   * - F2
     - clock-pattern duty distortion 28 to 112 ps: pull-down gates unfinished within a UI
     - high
     - three timed segments, each gate driven rail to rail
     - ``blocks`` ``dcd_clock_ps``; ``tx_drv_clock_tb``
     - answered: 8.4, 14.7, 6.9 ps at tt, ss, ff (CI 09f91fc)
   * - F3
     - slew step fitted three fixed samples; fast long-channel edges timed out
     - high
     - step 6 times 20% and 80% crossings; per-channel transistor waves; bank 30, 44, 22
     - ``blocks`` ``pad_slew_long``
     - answered: both channels in band at tt, ss, ff
   * - F4
     - duty step read levels at one delay code; long-channel pauses left 47 to 50 ps
     - high
     - step 6 times 50% crossings; model strobe at the DQS pair's crossing
     - ``blocks`` ``pad_dcd``, ``pad_dcd_clock``
     - answered: at most 17.49 ps at tt, ss, ff
   * - C2
     - the receiver starved at a high common mode on the slow, cold corner: each pfet diode load dropped 1.2 V, the pair in triode, 150 mV at 1.6 V never toggled
     - high
     - res_high_po loads whose 0.35 V drop is a ratio to the reference resistor, ahead of a folding pair
     - ``benches/dqs_rx_tb.sp`` at the four crossed corners; ``benches/dqs_rx_sat_tb.sp`` (Vds - Vdsat of the pair and the tail)
     - answered: 150 mV resolves at 1.1, 1.35 and 1.6 V at ss_cold, ff_hot, ss_rclow and ff_rchigh; the pair keeps at least 336 mV over Vdsat and the tail 131 mV over 1.1 to 1.6 V at seven corners (schematic); the receiver's delay is 312 ps at ss against 250 (``budget-rx-delay``)
   * - C3
     - the delay line's fine units sat 2.2 ps from a backward step at ff; 0.35 fF of extraction on each inner node would reverse it
     - high
     - the code bits driven inside the line (the code6 boundary bounced), the fine driver set for 5.1 ps at ff and 10.1 ps at ss on the schematic; drawn with the mux tree balanced and the fine loads as 1, 2 and 4 copies of one unit; seven unit cells with two inverters before a resized fine driver were tried and not kept
     - ``signoff/dqs_dly.toml``, bench ``line`` (the drawn line extracted, 128 codes, its real loads); the ``delay`` bench of ``signoff/condax.toml`` on both extractions
     - open: the kept drawing is monotonic extracted (``line_monotonic`` 0 at tt, ss, ff, ``signoff/dqs_dly.toml``), but its tap boundaries grow and spread with the wiring (on a running strobe 3.82 to 14.60 ps at tt, 8.11 to 20.05 at ss, 0.18 to 7.70 at ff; on first edges after a static preamble 3.04 to 14.82, 5.86 to 15.76, 0.15 to 7.01; ``line`` bench); with the line extracted in the slice the ``delay`` bench missed ``dqs_delay_step`` (17.61 ps at tt, 17.28 at ff, CI e224ede, on a later drawing with seven unit cells, not kept), so the slice simulates the line's schematic, where the ``delay`` rows hold (range 946.7, 1,223, 759.8 ps, largest step 8.58, 10.90, 7.23 ps, monotonic, at tt, ss, ff with the receiver extracted, on the tree); three drawings tried (``line-in-slice``, ``dly-boundaries``)
   * - C4
     - the two strobe paths must match to tens of attofarads (0.2 fF a chain node gives 32 ps of duty at ss)
     - high
     - the line's two paths one cell placed as mirror images about mirrored code-driver rows, one chain cell stepped, the tree nodes centred between their inputs; the receiver's halves mirrored with shared tracks for each pair of nets (the input pair mirrored, not interdigitated: the interdigitated pair left o1 and o1b 2.7 fF apart)
     - ``layout/dqs_dly_match.py`` on the extracted line; the ``line`` bench's duty; the receiver's extracted wiring and ``rx.duty_ps``
     - answered: every net of the line's two paths within the 0.1 aF the script prints ; the line's duty 0.31, 0.23, 0.42 ps at tt, ss, ff extracted (``line`` bench on the tree); the receiver's o1 and o1b carry 17.2 fF each
   * - C14
     - CI had no room for the drawn blocks, their sweeps and the faults (11,797 of 12,000 CPU-s)
     - medium
     - a CPU table with every part in it (``doc/budgets.md``); idle pad drivers in the read runs and the characterisation, reads trimmed to 136 bits; the line's own bench on the line and its real loads alone, on a running strobe; the delay bench's deserialiser as its clock gates, every node of it held at code 0's operating point and each run stopped at its edge; fixed-size subcircuit copies in the lane, characterisation and blocks decks; bypass on the line bench's sweep
     - each bench's ``cpu_s`` in CI's own run (``.ci/run`` in a fresh clone)
     - answered: CI 1e15fe1 passed in 1,502 s and 6,874 CPU-s, under the 12,000 budget (the lane 1,049 to 1,719 a corner, the ``delay`` bench 123 to 151, the ``line`` bench 125 to 142, cal 222 to 310, blocks 289 to 477); CI 09f91fc on the same code read 39% more; every missed budget is in ``signoff/pending``
