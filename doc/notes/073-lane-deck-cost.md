# 073 Lane bench: 5.4 CPU seconds a bit, most of it solver, breakpoints and the operating point

Seen: the whole tt lane cost 2321 CPU s for 424 bits (5.5 s a bit) on the cells with junction areas
(`python3 bench/lane.py --corner tt --out build/run/lane-tt-jn0`) and 2266 s (5.3 s a bit) on the cells before
them; the goal is under 2 s a bit.

Causes, measured on 8-word runs (`rusage all` at the end of the deck):
1. Sparse 1.3 factors the matrix; KLU gives the same eye to 0.001 mV in about two thirds of the time (the kit
   and tool notes, "CI and run time"). With KLU, 91 % of the run is the devices' load (BSIM-CMG through OSDI,
   ~20 ms an iteration).
2. The lane's operating point: the receiver's logic (latches, no clock) failed the direct Newton solve and took
   dynamic gmin stepping, 568 iterations, about 90 CPU s.
3. Breakpoints: every corner of the clocks' pulse and the data's pwl sources (277 in 6 ns) cuts ngspice's step
   to a tenth and its order to 1; 1175 of the 1423 steps under 1.9 ps lay within 4 ps after one. Of 3869 steps,
   2446 were at TMAX (2 ps).

Fixes (bench/lane.py): `.options klu`; a second pre-run solves the receiver's logic alone with its inputs held
at the first pre-run's comparator outputs and dbias, and the lane starts with every node held by .ic (its
operating point then takes 4 iterations and every figure is the same to 1e-8 ps; both pre-runs 17 to 24 CPU s);
the clocks and data are B-sources with the same trapezoids (12 ps and 10 ps ramps, behind 50 ohm and 5.4 kohm),
which set no breakpoints. TSTEP, TMAX, the bits and the window are unchanged.

Check, whole runs at tt on one copy of the cells (git HEAD's spice/, phases 27/87 ps), data behind 5.4 kohm;
slow = the deck before (Sparse, one pre-run, pulse/pwl sources), fast = this bench; both run as
`python3 bench/lane.py --corner tt --source COPY --out DIR` from copies of the script with PH3, PH1 = 27, 87 ps:

| | slow | fast |
|---|---|---|
| bits wrong of 381 | 0 | 0 |
| eye height (mV) | 124.77 | 124.56 |
| rck pulse min / max (ps) | 19.65 / 21.50 | 19.77 / 21.39 |
| sampling edge after rdat, min / max (ps) | 24.66 / 28.25 | 24.47 / 28.24 |
| q after rck1g6 fall, min / max (ps) | 20.67 / 36.29 | 20.76 / 36.23 |
| energy (pJ/bit) | 0.20964 | 0.20967 |
| CPU s (a bit) | 2266 (5.34) | 1367 (3.22) |

Over the whole run every edge of sa..sc, rck, rdat, ck6g4r, rck1g6 and q0..q7 is within 1.0 ps of the slow run
and ra..rc within 3.5 mV (at their edges); the figures moved less than TMAX 1 against 2 ps moved them (0.5 mV,
0.3 ps, note 072). The machine ran 6 to 8 simulations on 8 cores throughout; CPU seconds are from that load.

Still 3.2 s a bit, above the goal. Attempts on 8 words (HEAD's cells, KLU, both pre-runs, B-sources):
- TMAX 3 ps, gear: 10088 iterations against 12600; eye 1.4 mV lower, pulse widths and sampling edge up to
  0.34 ps. Not taken.
- TMAX 4 ps, gear: "timestep too small" at 1.82 ns on iin_rx; with 0.15 fF on iin_rx and iin_tx at 1.98 ns on
  iin_tx (14 Newton iterations a point before it). TMAX 5 ps with pulse/pwl sources: the same at 0.89 ns.
- abstol 1e-9, vntol 1e-5: 3 % fewer iterations (ran with the later phases 125/185 ps, not comparable).
- Trapezoidal rule, TMAX 3 ps: 9358 iterations; whole run 1028 CPU s (2.42 s a bit), 0 of 381 wrong, eye
  124.76 mV, rck 19.55 / 21.42 ps, sampling edge 24.40 / 28.71 ps (+0.46 ps on the max), q 20.71 / 36.16 ps,
  every edge within 1.1 ps. Not taken here: the sampling edge moved more than note 072's 0.3 ps.
The 4.2 Newton iterations a point did not come down with looser tolerances; why, was not found. What is left is
the step count (TMAX, or the trapezoidal rule above) and the device count.

## Later attempts: Newton's tolerances and the step (second pass)

Reference: the deck above on the cells with junction areas, `python3 bench/lane.py --corner tt --out
build/run/lane-int2-tt` (and `--corner ss_hot`): 0 of 381 wrong, eye 120.32 mV, 1467 CPU s (3.46 s a bit) at tt;
eye 88.72 mV, 1430 s (3.37) at ss_hot. Every run below used one copy of spice/ and the channel (`--source COPY`,
the same netlist as those runs but for comments), with the options line or TMAX of bench/lane.py changed and
`rusage all` after `tran`; the machine ran 5 to 10 simulations on 8 cores, so CPU seconds spread by about 10 %
for the same work and the iteration count is the measure to compare.

8-word runs at tt (`--words 8`; 6.01 ns), each against the unchanged deck's 8-word run (eye 120.81 mV, rck
17.61 / 17.63 ps, sampling edge 22.21 / 28.06 ps, q 26.51 / 43.72 ps). Options: reltol, abstol, vntol; gear 2
unless named. Edge: the largest shift of any vdd/2 crossing of sa..sc, rck, rdat, ck6g4r, rck1g6, q0..q7.

| change | points | iterations | a point | CPU s | eye (mV) | rck, sampling, q (ps) | edge (ps) |
|---|---|---|---|---|---|---|---|
| none (1e-3, 1 pA, 1 uV; TMAX 2 ps) | 3032 | 12166 | 4.01 | 274 | | | |
| trapezoidal rule, TMAX 2 ps | 3029 | 11984 | 3.96 | 258 | +1.16 | -0.08, -0.38, -0.07 | 1.97 |
| reltol 3e-3 | 3028 | 11848 | 3.91 | 297 | +0.001 | < 0.001 | 0.02 |
| abstol 1 nA, vntol 0.1 mV | 3032 | 11595 | 3.82 | 269 | +0.005 | < 0.003 | 0.01 |
| 1e-2, 1 nA, 0.1 mV | 3027 | 10548 | 3.48 | 274 | +0.02 | -0.01, -0.04, +0.01 | 0.08 |
| 3e-2, 1 uA, 1 mV | 3027 | 9398 | 3.10 | 207 | +0.04 | -0.01, -0.06, +0.02 | 0.54 * |
| TMAX 2.5 ps | 2436 | 10125 | 4.16 | 249 | -0.87 | +0.05, +0.23, +0.07 | 1.28 |
| 1e-2, 1 nA, 0.1 mV; TMAX 2.25 ps | 2692 | 9806 | 3.64 | 224 | -0.48 | +0.02, +0.06, +0.02 | 0.67 |
| 3e-2, 1 uA, 1 mV; TMAX 2.25 ps | 2692 | 8492 | 3.15 | 195 | -0.44 | +0.01, -0.05, +0.03 | 0.57 |
| 3e-2, 1 uA, 1 mV; TMAX 2.5 ps | 2426 | 7848 | 3.24 | 181 | -0.74 | +0.03, +0.23, +0.05 | 1.08 |

(*: the first clock edges at 0.26 ns, the transmitter in reset; 0.22 ps at most after 0.8 ns.) Why the
iterations stay near 4 and where their floor is: note 076. `.options bypass=1` changed nothing (note 076). With
the kept options, `itl4=3` and `itl4=4` gave the same 8492 iterations and the same waveforms to the last digit as
without: the limit did not act, though the points average 3.15 iterations.

Whole runs, 424 bits, both looser-tolerance candidates (reltol 3e-2, abstol 1 uA, vntol 1 mV) against the deck
above; edge shifts are over the whole run (at ss_hot the largest of sa..sc are at the first clock edges, 0.28 ns,
the transmitter in reset; a row gives those after 1.2 ns):

| tt | deck above | TMAX 2.25 ps (kept) | TMAX 2.5 ps |
|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 |
| eye height (mV) | 120.32 | 120.02 | 119.51 |
| rck pulse min / max (ps) | 17.605 / 17.627 | 17.600 / 17.640 | 17.597 / 17.678 |
| sampling edge min / max (ps) | 20.599 / 28.063 | 20.600 / 28.085 | 20.690 / 28.105 |
| q after rck1g6 fall min / max (ps) | 26.245 / 44.107 | 26.223 / 44.136 | 26.253 / 44.202 |
| energy (pJ/bit) | 0.22150 | 0.22160 | 0.22170 |
| edges sa..sc / rck, rdat, ck6g4r / rck1g6, q (ps) | | 0.28 / 0.57 / 0.56 | 0.37 / 1.04 / 1.18 |
| ra..rc at the eye's sampling phase (mV) | | 0.41 | 0.71 |
| iterations / points | 70246 / 17097 | 49041 / 15192 | 45368 / 13676 |
| CPU s (a bit) | 1467 (3.46) | 1052 (2.48) | 966 (2.28) |
| CPU s (a bit), run again side by side | 1409 (3.32) | 990 (2.33) | |

| ss_hot | deck above | TMAX 2.25 ps (kept) | TMAX 2.5 ps |
|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 |
| eye height (mV) | 88.72 | 88.45 | 88.18 |
| rck pulse min / max (ps) | 21.863 / 21.887 | 21.899 / 21.917 | 21.931 / 21.949 |
| sampling edge min / max (ps) | 24.868 / 35.080 | 24.986 / 35.162 | 25.085 / 35.249 |
| q after rck1g6 fall min / max (ps) | 37.090 / 63.878 | 37.083 / 63.899 | 37.113 / 63.894 |
| energy (pJ/bit) | 0.17858 | 0.17863 | 0.17869 |
| edges sa..sc / rck, rdat, ck6g4r / rck1g6, q (ps) | | 0.70 / 0.56 / 0.57 | 0.82 / 1.04 / 1.12 |
| edges after 1.2 ns: sa..sc / rck (ps) | | 0.17 / 0.40 | 0.27 / (one rck edge past the end) |
| ra..rc at the eye's sampling phase (mV) | | 0.22 | 0.34 |
| iterations / points | | 46665 / 15192 | 42787 / 13676 |
| CPU s (a bit) | 1430 (3.37) | 936 (2.21) | 866 (2.04) |

Kept in bench/lane.py: reltol 3e-2, abstol 1 uA, vntol 1 mV and TMAX 2.25 ps; every figure within 0.12 ps and
0.3 mV of the deck above at tt and ss_hot, the edges within 0.7 ps (the deck above moved them 1.0 ps from the one
before it). TMAX 2.5 ps is cheaper but moved the eye by 0.81 mV (tt) and the sampling edge by 0.22 ps (ss_hot),
too close to the 1 mV / 0.3 ps bounds to keep. Still above 2 s a bit: note 076.
The second pair at tt ran side by side from 15:23: the deck above (the same waveforms as lane-int2-tt to the last
digit) and the kept bench, `python3 bench/lane.py --corner tt --source COPY --out build/run/lanetime-kept-tt`
(the same waveforms as lanetime-g225-tt). The other runs are build/run/lanetime-g225-CORNER, lanetime-g25-CORNER
and lanetime-w8-NAME (8 words).
