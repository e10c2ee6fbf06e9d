# 105 blocks: des's latch window on a 1.5 ps grid; refined to 0.5 ps, not reconciled with des_latch.sp

**Failure.** The blocks bench's des window came from a 1.5 ps grid, each side up to one step pessimistic: setup
7.5 ps, hold 3.0 ps at tt and ss_hot, where bench/des_latch.sp (bisection to 0.55 ps) gives 4.45 / 0.63 ps at
tt (doc/notes/103).

**Change.** bench/blocks.py's `des_win` runs the grid (1.5 ps, now -9 to +4.5 ps: the window's edges lay within
-7.5..-6 and 1.5..3 ps at tt, ss_hot and ss_cold), then `des_fine` runs the points 0.5 ps apart between the grid
points on either side of each edge (four points, eight ck6g4r periods), and des_window's rule takes every trial
of both runs. The pass criterion is des_latch.sp's: the latch (a1 for the rising edge, b1 for the falling one)
read at vdd/2 30 ps after its edge, each x in both directions.

**After.** On des.sp as it was until 19:52 UTC (`des_win` alone through bench/blocks.py, runs
build/run/m3-des-tt and m3-des-ss_hot): setup 7.5 ps, hold 2.5 ps at tt (des_win 52.3 + des_fine 18.9 CPU s)
and at ss_hot (48.9 + 16.3 CPU s). On des.sp with its re-balanced c6b/c6 (changed at 19:52 UTC,
doc/notes/130), in the whole measurement (`python3 bench/blocks.py --corner C --out build/run/m3-final-C`): tt setup
3.0 ps, hold 1.0 ps (des_win 38.3 + des_fine 16.4 CPU s); ss_hot setup 2.0 ps, hold 1.0 ps (34.3 + 17.4 CPU s).

**Not reconciled** (des.sp before 19:52 UTC). The worst case is the rising edge with rdat rising (a1 0 -> 1).
Its reads 30 ps after the edge at tt: x = -7.5 ps 0.673 V, -7.0 ps 0.334 V, -6.5 ps 0.496 V, -6.0 ps 0.239 V, -4.5 ps 0.013 V. Between -7 and
-6 ps a1 is still on its way 30 ps after the edge (a latch near its balance point), not monotone in x; at -4.5
ps it clearly keeps the old value, where des_latch.sp passes this case at 4.45 ps. The same grid with default
tolerances and a 0.2 ps step reads the same (0.234 V at -6 ps against 0.239 V): not the lane deck's tolerances.
What still differs: here rdat last moved 72-84 ps before each trial and a1 opened one UI before its edge (as in
the lane, where rdat may move every UI); in des_latch.sp rdat was held since reset and the trial is the first
ck6g4r edge after it. The model takes this bench's window (the lane's history). bench/des_latch.sp was not rerun on the new des.sp.
