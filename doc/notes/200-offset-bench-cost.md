# 200 offset bench: trip points as operating points, a search that ends at its toggle

**Seen.** The offset bench took 650 to 690 CPU s a corner for 100 comparators in the sign-off of 813870c, and
603 s at tt on this machine beside three other runs (`python3 bench/offset.py --corner tt --out
build/run/base-tt`, the bench of 7a8f5ad). Its ngspice runs, as seconds of wall time on that machine and
nanoseconds of transient:

| run | what | transient | share |
|---|---|---|---|
| search | one code a slot from code 0 toward the toggle | 609 ns | 24 % |
| trips | five ramps (the code found at both crossings, the code before, ±63) and the reads at 0 V | 1550 ns | 60 % |
| drift | two ramps at the other temperature | 451 ns | 13 % |
| the rest | nominal, raw, reruns | — | 4 % |

A transient costs about the same for every nanosecond: 14 ps a time point and 2.8 Newton iterations a point,
nearly all of it the BSIM-CMG load (doc/notes/203). Each trip run waited 2 ns after each of five jumps of the
code for the bias line (note 084), 10 of its 15.5 ns.

**Cause.** Every trip point was a transient ramp after a jump of the code, though each is a static figure: note
081 had turned from operating points only because an operating point at a new code took gmin stepping.

**Fix** (bench/offset.py; the docstring lists the runs).
- Every trip point (raw, ±63, the code found at both crossings, the code before it, both crossings at the
  other temperature) is the servo operating point that raw already used, at reltol 1e-5 (doc/notes/202). Each
  code has its own ngspice run, whose `.nodeset` is composed from a short transient of the nominal comparator
  that visits the codes wanted (doc/notes/201). 0.02 to 0.03 CPU s a point.
- The search stays a transient with cal asserted, one code a slot as offset_cal steps, and toril.offset replays
  the plan's search on its reads as before. Its toggle is placed by two trip points at vcal (code 0 and a code
  near the toggle by the nominal LSB), so it runs to one code past the toggle instead of 4 + 15 % past a
  guess from the raw offset; 90 of 100 toggles at tt fell on the predicted code and the other ten one code
  away. Slots are 0.2 ns up to four codes before the predicted toggle and 0.5 ns from there, as the four codes
  before the guess were (doc/notes/203).
- The reads with the far transmitter's pads at 0 V run in their own transient as the trip run's last part did
  (cal rises with the pads at 0 V, code 0, the code found less one after the bias line's 2 ns, the code found);
  taken inside the search they moved its toggle at ff_hot (doc/notes/204).
- The search and the reads at 0 V run at TMAX 40 ps (19 % fewer iterations than 20 ps at ff_cold, the same
  reads); a sample that stops goes through the 10 ps fallback (transients_rerun).

**Result** (schematic, `python3 bench/offset.py --corner C`, 100 samples, seeds 1 to 100, commit 63d5159, by
hand beside three other runs on 8 cores, load average 8 to 9). Transient per corner about 800 ns (784 ns at
tt) instead of 2610; CPU s is sim_cpu_s.

| corner | CPU s before (sign-off of 813870c; by hand, 7a8f5ad) | CPU s after |
|---|---|---|
| tt | 690; 603 | 227 |
| ss_hot | 680; 628 | 196 |
| ss_cold | 661; 761 | 220 |
| ff_hot | 650; 752 | 247 |
| ff_cold | 676; 740 | 197 |

Figures that moved (before: the sign-off of 813870c, equal to the by-hand runs of 7a8f5ad except the reads at
0 V that differ, which the sign-off does not list and come from those runs; after: this change), in mV:

| corner | residual, worst | trim range | DAC step error, largest | drift, worst | reads at 0 V that differ |
|---|---|---|---|---|---|
| tt | 1.89 → 1.99 | 53.56 → 53.51 | 0.61 → 0.74 | 6.27 → 6.24 | 7 → 3 |
| ss_hot | 3.18 → 3.03 | 53.89 → 54.01 | 0.87 → 0.83 | 4.62 → 4.69 | 10 → 6 |
| ss_cold | 1.88 → 1.97 | 47.07 → 47.07 | 0.77 → 0.68 | 5.09 → 5.08 | 6 → 4 |
| ff_hot | 2.38 → 2.46 | 63.83 → 63.68 | 0.70 → 0.67 | 6.85 → 6.86 | 15 → 15 |
| ff_cold | 1.30 → 1.41 | 48.30 → 48.24 | 0.63 → 0.75 | 9.47 → 9.39 | 0 → 2 |

The codes found are the old ones on every sample at every corner but two: sample 5 at ff_hot (-30 → -29),
whose operating point with cal asserted at -30 gives out 0.356 V against the 0.3675 V read (doc/notes/203), and
sample 83 at ff_cold (-7 → -6), whose trip point at vcal at -7 is +0.015 mV by its servo point. Both read high
one code early in the new search; their residuals move by less than an LSB and stay below the worst (sample 5:
-0.36 / 0.84 → 0.67 / 1.98 mV at the full / half crossing; sample 83: -0.04 / 0.12 → 0.86 / 1.08 mV). Raw
offset, its mean and σ, the LSB and the largest code found move by less than 0.1 mV or not at all (raw by 0.09
mV at most, doc/notes/202); flagged stays 0 and the code found with the pads at 0 V stays within one code
(cal_far_tx_off_code_diff 1) at every corner. Each move of 0.1 mV or more, sample by sample against the runs of
7a8f5ad:
- The residual at tt rose by 0.10 mV (sample 47, code -20, half crossing: 1.887 → 1.987 mV), at ff_cold by
  0.11 mV (sample 47, code -26), at ss_cold by 0.09 mV, and fell at ss_hot by 0.15 mV (sample 4, code 30,
  half crossing: -3.178 → -3.030 mV). In each the old ramp came 2.3 to 3.4 ns after a jump of 20 to 30 codes
  from code 0, where note 084 measured the bias line 0.13 mV from its end. Held 10 ns at the code first, the
  same ramps give 1.99-2.02 mV (sample 47, tt) and -3.00 to -3.03 mV (sample 4, ss_hot) at 80, 20 and
  5 mV/ns, the slowest within 0.02 mV of the operating point. The new figures are the settled trip points; of
  the worst residuals only ss_hot's is smaller, by the 0.15 mV of the bias line's recovery in the old ramp.
- Over all samples of a corner the new half-crossing residual lies 0.04 to 0.06 mV above the old ramp's on
  average (0.00 to 0.03 mV at the full crossing); the ramp's mean of its two crossings is not quite the static
  trip point at the lower common mode.
- The DAC step error rose at tt by 0.13 mV (sample 95, code -24: its step 0.470 → 0.341 mV) and at ff_cold by
  0.11 mV (sample 47, code -26: 0.403 → 0.284 mV): the ramps at the code found and the code before it came at
  different times after the jump, so the step between them carried the bias line's recovery; both points are
  now settled.
- The trip points at ±63 moved by up to 2.0 mV on a few samples (sample 4 at -63 at tt: -111.65 → -109.66 mV,
  sample 73 at +63 at ff_cold by 1.24 mV), ramps 2.3 ns after a jump of 63 or 126 codes; the trim range, the
  smaller end over all samples, moved by 0.15 mV at most (ff_hot).
- The count of samples whose reads at 0 V differ from the search's (cal_far_tx_off_reads_differ) fell at four
  corners and rose by two at ff_cold. They are samples within a fraction of an LSB of the toggle, where a read
  depends on its time after cal rises, and the search's reads near the toggle now come at other times than
  before (full slots from four codes before the predicted toggle, not the guessed one).
