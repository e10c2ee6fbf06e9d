# 150 Offset bench: a comparator beyond the trim range gave no figure; now measured at its end code

Seen (design review, finding R10; read in bench/offset.py, not run): a comparator whose raw offset lies beyond the trim
range runs the calibration search to the end code and is flagged, but the bench then gave no figure at all. Its
trip run was to read the pads at 0 V at the code below the code found, -64 for a comparator flagged at -63, and
toril.offset.code_lines raised while the deck was written; and its residual ramps were centred on 0 mV +-12 mV (+-36 mV wide), where the
trip point at the end code lies tens of mV away, so a ramp that did not cross left a missing trip point and the
log check raised.

Cause: the trip run assumed that the search always ends at a toggle, with the residual within an LSB of 0.

Fix (bench/offset.py, toril/offset.py): a flagged sample keeps its end code and is measured there. Its residual,
code-before and half-crossing ramps are centred on the end's trip point (raw trip point plus the nominal
comparator's end), in the end codes' 20 mV window; the reads at 0 V take only codes within the range
(toril.offset.off_codes: -63 alone at -63). toril.offset.figures makes every figure from every sample, the
flagged included (the bench's docstring lists what each figure takes from a flagged sample), and checks that a
flagged sample holds an end code. The bench prints cal_flagged, one line for each flagged sample (code, raw,
residual at both crossings, at the other temperature) and trim_range_sigma = trim_range / raw_offset_sigma. A
comparator can be forced beyond the range by hand: --beyond-range SAMPLE:MV adds MV to the delvtrand of N1 (the
inp side of the input pair) of that sample; the output then says it is not the sign-off's run, and
beyond_range_forced counts the samples forced (0 otherwise). Test: tests/test_offset.py with
tests/cases/offset_log_flagged.txt (one sample flagged at +63, one at -63).

Result (schematic, tt, ramps_rerun_wide counts the windows that needed the 3x rerun):
- `python3 bench/offset.py --corner tt --samples 6 --beyond-range 3:90 --beyond-range 5:-90`: sample 5
  (raw -97.3 mV) flagged at +63, residual -30.8 mV full, -36.0 mV half, -13.9 / -14.0 mV at 105 C; sample 3
  (raw +79.8 mV) was not flagged: its bottom end reaches 75.7 mV, and the search stopped at -61. cal_flagged = 1,
  residual_offset_mv = 35.99 (over the row's 8 mV, as it must be), trim_range_mv = 61.83, raw_offset_sigma_mv =
  52.73, trim_range_sigma = 1.17, residual_drift_mv = 34.66 (sample 3's half crossing at 105 C),
  ramps_rerun_wide = 1, 61 CPU s.
- `python3 bench/offset.py --corner tt --samples 6 --beyond-range 3:110`: sample 3 (raw +99.5 mV) flagged at -63,
  residual +22.6 mV full, +3.8 mV half, +0.7 / -23.4 mV at 105 C; reads at 0 V at codes 0 and -63 as with the
  pads driven. cal_flagged = 1, residual_offset_mv = 22.63, trim_range_mv = 62.26, trim_range_sigma = 1.75,
  residual_drift_mv = 23.36, ramps_rerun_wide = 2 (its half-crossing residual and its drift ramps), 44 CPU s.
- A comparator forced this far is not just offset: its half-crossing trip at the end code lies 19 mV from its
  full-crossing one (sample 3 at -63), against 3.3 mV apart at code 0.
- The sign-off's run, `python3 bench/offset.py --corner tt --samples 10`, before and after the change: every deck
  byte for byte the same and every figure the same (residual_offset_mv = 1.97252, trim_range_mv = 61.8617,
  residual_drift_mv = 6.1549, cal_flagged = 0, ...), sim_cpu_s 77.8 and 80.0; after it, trim_range_sigma = 5.91832
  (raw_offset_sigma_mv = 10.4526) and beyond_range_forced = 0.
