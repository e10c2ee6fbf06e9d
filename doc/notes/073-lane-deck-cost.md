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
