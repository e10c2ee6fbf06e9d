# 195 blocks: a bisection of each kind of des trial missed the rising edge's late captures

**Failure.** bench/blocks.py's des window was first found by one run that bisected each kind of trial (rising or
falling ck6g4r edge, rdat rising or falling) on its own, two ck6g4r periods a step, the four kinds at four x.
Against the grid and fine runs it replaced (doc/notes/103, 105), by `python3 bench/model.py --corner C
[--wscale 2]` (transistor blocks, the model's figures): des_hold 3.5 -> 3.0 ps at tt, 1.5 -> 1.0 ps at ss_hot,
1.5 -> 3.0 ps at ss_cold, 1.0 -> -0.5 ps at ff_hot and at ss_hot with doubled wires; the model's setup side moved
by the same (+1.5 ps at ff_hot and ss_hot wscale 2, -1.5 ps at ss_cold), the stretch row at ss_hot wscale 2 from
0.152 to 0.171 UI.

**Cause.** The kind with rdat rising after the rising edge (latch a1) is not monotone in x: it keeps the old value
just after the edge and captures the new one again later. In the grid run at tt (7a8f5ad, `--parts drv,rx`)
a1 read, 30 ps after the edge: 0.037 V at +1.5 ps, 0.375 V at +3.0 ps (0.698 V at 70 ps: a real capture),
0.008 V at +3.5, 0.239 V at +4.0, 0.173 V at +4.5 ps. A bisection of that kind alone follows its first edge, on
the setup side (about -1.5 ps), and never probes +1..+4.5 ps, so the hold came from the other kinds only. The grid
tried every kind at every x and caught those captures on its 1.5 ps points.

**Fix.** The run bisects the window's two edges instead, each probe two periods at one x with all four kinds (the
grid's rule: the setup edge is the largest x taking the new value in all four trials, the hold the least x keeping
the old in all four): one unit for both edges, then a unit for each edge a step, 9 units (18 periods) against the
grid's 14 points (28 periods). A late capture that a hold probe meets moves the hold past it
(tests/test_blocks.py); one between the probes can still be missed, as between the grid's points. A dense scan of
+1..+4.5 ps over several histories would settle the latch's true hold; not run.
