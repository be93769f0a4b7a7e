# meas: the lane's measurement code

`meas/` is a small Python 3.11 package (numpy only) that turns ngspice
waveforms into the lane's figures. Tests: `python3 -m pytest -q tests/test_meas_*.py`
from the project root. Units are SI (s, V, A, ohm) unless a name says `_ui`
or `_pj`. A missing, empty, non-finite, mis-sized or garbled input raises
`ValueError` (`TypeError` for a non-bool SAR decision); nothing returns 0 in
place of a measurement.

| module | function | convention |
|---|---|---|
| `prbs` | `prbs7(n, seed=0x7F)` | x^7 + x^6 + 1: b[k] = b[k-6] xor b[k-7]; the seed is the 7 bits before the sequence, oldest in bit 6; seed 0x7F starts 0,0,0,0,0,0,1; period 127, 64 ones |
| | `words(bits, width=16)`, `unwords(ws, width=8)` | word bit 0 = the first bit in time (d0 leaves first, q0 is the oldest) |
| `wave` | `read_wrdata(path, vectors=(), scale="time")` | `wrdata` with `set wr_singlescale` and `set wr_vecnames`; names in lower case; a repeated name means wr_singlescale was not set |
| | `crossings(t, v, level, edge)` | linear interpolation; 'rise' = from <= level to > level |
| | `sample(t, v, times)` | linear interpolation, no extrapolation |
| `compare` | `align_and_count(sent, received, max_shift, min_compared)` | received[k + s] = sent[k]; lowest error rate wins; a constant sent window or a tie raises; keep max_shift < 127 |
| | `align_words(sent, qwords, max_shift, min_compared)` | 8-bit words, q0 first; returns (word latency, slip, errors, compared) |
| `dram` | `write_sample(t, dq, dqs_t, dqs_c, vddq, fraction=0.75, window=None)` | samples at every zero crossing of dqs_t - dqs_c, both directions; 1 if v > 0.75 VDDQ |
| | `write_margin(...)` | worst setup (DQS crossing minus the DQ threshold crossing before it) and worst hold (next DQ crossing minus the DQS crossing), s |
| `eye` | `read_eye(t, v, ui, bits, vref, origin=None, centres=None, n_phase=128)` | height, V, at the best phase over [-0.5, 1.5) UI; width, UI, the widest gap between vref crossings folded mod 1 in which every bit decides right |
| `energy` | `energy_pj_per_bit(t, [(v, i), ...], bits, window=None)` | i is ngspice's i(vsource), positive into the + terminal, so a supply delivering power reads negative; power = -sum(v i) |
| | `average_pj_per_bit([(pj_per_bit, bits), ...])` | weighted by bits |
| `impedance` | `pullup_ohm`, `pulldown_ohm`, `parallel`, `divider_level`, `pulldown_from_level` | currents positive in the direction of conduction; pad = VDDQ r_pd / (r_pd + r_pu) |
| | `sar_search(decide, bits=6)` | decide(code) True = code too high (too strong); MSB first; result floor(x) for decide(c) = c > x; `saturated` when every decision was the same |

## Known-answer tests

- PRBS7: first bits from seed 0x7F, the recurrence, period exactly 127
  (no shorter), 64 ones and 63 zeros, runs of 7 ones and 6 zeros at most.
- wrdata: `tests/cases/meas_wrdata_rc.sp` was run in ngspice 45 here and
  wrote `meas_wrdata_rc.txt` (single scale) and `meas_wrdata_noscale.txt`
  (one scale per vector, must be refused). Its 0 to 1.8 V, 100 ps pulse
  crosses 0.9 V at 50 ps and 1.15 ns, and its source reads -1 mA.
- Write sampler: trapezoid NRZ with the strobe 40 ps after each bit centre;
  on 0 to 1.8 V with 100 ps edges the 1.35 V threshold is crossed 75 ps into
  a rising edge and 25 ps into a falling one, so setup = 277.5 ps and hold =
  297.5 ps; one late (or early) edge, near the start or the end of the run,
  sets the worst.
- Read eye: 0.9 to 1.8 V trapezoid NRZ with 100 ps edges: height 0.9 V,
  width 1 UI at mid Vref and (625 - 50)/625 UI at 25% Vref; one post-cursor
  of 0.1 V takes 0.2 V off the height; inverted bits give -0.9 V and width 0;
  a runt that never reaches Vref gives width 0 though no crossing shows it.
- Energy: 1 mA on 1.8 V for 10 ns over 16 bits = 1.125 pJ/bit; a swapped
  current sign raises.
- SAR: every threshold 0..63 found exactly; error under one step, low side.

Each mutation of the code listed in the report (a swapped edge, a factor of
2, a swapped sign, min for max, a dropped check) was applied to a copy
outside the project and made at least one test fail.

## Limits

- The read eye is measured over the run's own bits only: a PRBS7 run of
  127 bits holds every 7-bit pattern once, no more; it proves no error rate.
- `read_eye` samples the waveform by linear interpolation on a phase grid of
  ui / n_phase (4.9 ps by default) for the height; the width uses the
  interpolated crossing times, not the grid.
- `align_and_count` needs max_shift below the pattern's period when the
  record is longer than one period, or two shifts match and it raises.
