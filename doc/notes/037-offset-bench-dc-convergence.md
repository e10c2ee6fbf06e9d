# 037 Offset bench: DC operating points of the mismatch run do not converge in bulk

Seen while building bench/offset.py at tt (ngspice-45, Sparse 1.3, `.options rshunt=1e9`):

- One deck with 102 comparators (34 bias_rx) did not finish its first operating point and a 20-point sweep in
  10 minutes. Three comparators with every trim code at -63 failed gmin and source stepping; the same three at
  code 0 converged in 3 s.
- A DC sweep of one code source, with the trim lines made from it by B sources using floor() and u(), failed at
  the first step (0 to 1) and fell back to gmin stepping, which failed too. The same lines as pwl() of the code
  source step without failing when nothing else moves.
- With a servo closed around the comparator (inp - inn = 10 (vdd/2 - out)), every point of a code sweep of one
  comparator falls back to dynamic gmin stepping (21 of 21 points; also with itl2 = 300, gmin = 1e-10, rshunt =
  1e8 or relaxed reltol), so a sweep costs what separate operating points cost, about 0.6 s each.
- The operating point at code +63 with the servo took 13 s (dynamic and true gmin stepping fail, source stepping
  succeeds). Presetting the servo near the expected trip point made it converge in 0.7 s, but the next point
  (code +62) then failed outright, so the preset was taken out.

Cause (not proven): the BSIM-CMG OSDI devices have no voltage limiting, and the comparator holds many nodes that
only off devices define (decoder stacks, switched-off DAC stacks); Newton from a neighbouring solution does not
converge where the loop gain through out is high, and the chance of a failure grows with the number of instances.

Fix: one comparator with its own bias_rx in the deck; samples are stepped by `alter @n.xc.NAME[delvtrand]`
inside one ngspice run, and every figure is an operating point (servo trip points, calibration reads with cal = 1).
At tt a sample costs about 27 CPU s (three samples, `python3 bench/offset.py --corner tt --samples 3`: 81 s), half
of it the +63 point, so 100 samples take about 45 minutes. Open: that is over the bench's 30 minutes in the
sign-off configuration. The end codes now come from a dc path from code 0 (note 081); the operating points of
the search and the servo still set the run time (note 081).
