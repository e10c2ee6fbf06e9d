# 035 Trim bench too slow with full-range DC sweeps

Symptom: the first bench/cmp_trim.sp swept inp - inn over +-90 mV in 0.1 mV steps for each of the 127
codes; it ran for more than 10 minutes on the shared machine before it was stopped. A later version also
failed outright on ngspice control-language points: `sum()` does not exist (mean * length instead), and a
`let` vector is not seen once a dc plot is current (results are kept in their own plot through setplot).

Fix: the first code is found with a 1 mV sweep, every later code with a 0.05 mV sweep over +-4 mV around
the previous trip + 1.1 mV (about 160 points a code); the cal loop steps only 6 codes either side of the
expected flip.
