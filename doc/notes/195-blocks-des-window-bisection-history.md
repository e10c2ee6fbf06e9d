# 195 blocks: des's window by bisection moved the hold figure by one to three grid steps

**Failure.** bench/blocks.py's des window from one run that bisects each kind of trial (rising or falling ck6g4r
edge, rdat rising or falling) on the 0.5 ps grid between -9 and +6 ps did not give the figures of the grid and
fine runs it replaced (doc/notes/103, 105): setup 1.5 / 2.0 / 2.0 ps as before at tt / ss_hot / ss_cold, hold 3.0 /
1.0 / 3.0 ps against 3.5 / 1.5 / 1.5 ps (`python3 bench/blocks.py --corner C --parts rx`, transistors; before: the
same command on 7a8f5ad).

**Cause.** Latch a1 with rdat rising 1.5 to 4.5 ps after the rising edge (the kind that sets the hold) is not
monotone in x and depends on rdat's earlier moves. In the grid run at tt it read, 30 ps after the edge: 0.037 V at
+1.5 ps, 0.375 V at +3.0 ps (and 0.698 V at 70 ps: a real capture of the new value), 0.008 V at +3.5, 0.239 V at
+4.0, 0.173 V at +4.5 ps; in the bisection run at tt the same kind read 0.459 V at +2.5 ps and 0.012 V at +3.0 ps.
There the trial before it was the other kinds' probe (x 0 ps), in the grid a trial at the grid's previous point
(x -1.5 ps). Near the window's edges many reads lie within 40 mV of vdd/2 (ss_hot, ss_cold). Neither method
samples this zone densely: the grid takes the first flip from the right on its 1.5 ps points, the bisection the
flip its brackets meet; the figures move both ways (hold -0.5 ps at tt and ss_hot, +1.5 ps at ss_cold).

**Fix.** Kept: the bisection's figures go to the model (it needs every kind's edge to within 0.5 ps, and the grid's
were no closer to the worst history). The hold side of the model's setup term moves with them (datasheet
section 11). A dense scan of -1.5..+4.5 ps with several histories would settle the latch's true hold; it costs about
what the grid did and was not run.
