# 103 blocks: des's latch window from a grid of data times, against bench/des_latch.sp

**Failure.** bench/des_latch.sp finds des's setup and hold by bisection over seven runs of eight des copies:
1657 CPU s at tt (`python3 -m toril.spicerun bench/des_latch.sp --corner tt`: setup 4.45 ps, hold 0.63 ps),
five times the whole block measurement's budget.

**Change.** bench/blocks.py's `des_win` runs one des on its div and sdly (rck ideal, 18 ps pulses every UI, as
des_latch.sp) for two ck6g4r periods a grid point. Each period holds one rdat move near the rising edge (latch
a1), one near the falling edge (latch b1) and one between them, so the direction of each latch's move
alternates from period to period; the move sits at edge + x, each x in both directions. Setup = - the largest
x up to which every trial takes the new value, hold = the smallest x from which every trial keeps the old one:
each figure is the grid point past the window, up to one step pessimistic. Grid: 1.5 ps steps from -10.5 to
+6 ps (54-74 CPU s).

**Difference.** On 1.5 ps steps setup 7.5 ps and hold 3.0 ps at tt, ss_hot and ss_cold; on 0.5 ps steps at tt
(x from -8 to +4 ps, 113 CPU s) setup 6.5 ps and hold 2.5 ps: a window of about 9 ps where des_latch.sp finds
5.1 ps at tt (and 7.3 ps at ss_hot). The worst cases are the rising edge with rdat rising (setup) and the
rising edge with rdat falling (hold). The thresholds that des_latch.sp reports per case agree where they
can be compared at ss_hot (rising edge, rdat rising: 6.0-7.5 against 6.6 ps; falling edge, rdat rising:
3.0-4.5 against 3.4 ps). Not explained: here rdat last moved 77-83 ps before each trial (as in the lane,
where it may move every UI), in des_latch.sp it was held since reset, and the trials come at the 2nd and
later ck6g4r edges instead of the first. The grid's figures are the ones the model takes (the wider window).

**Later.** The grid is now -9 to +4.5 ps with a 0.5 ps refinement around each edge (doc/notes/105), and des's
latches were rebalanced (doc/notes/130).
