# 195 blocks: a bisection of each kind of des trial missed the rising edge's late captures

**Failure.** bench/blocks.py's des window was first found by one run that bisected each kind of trial (rising or
falling ck6g4r edge, rdat rising or falling) on its own, two ck6g4r periods a step, the four kinds at four x.
Against the grid and fine runs it replaced (doc/notes/103, 105), by `python3 bench/model.py --corner C
[--wscale 2]` (transistor blocks, the model's figures): des_hold 3.5 -> 3.0 ps at tt, 1.5 -> 1.0 ps at ss_hot,
1.5 -> 3.0 ps at ss_cold (before: `python3 bench/blocks.py --corner C --parts drv,rx` on 7a8f5ad), -0.5 ps at
ff_hot and at ss_hot with doubled wires, where the model's setup side gained 1.5 ps against the sign-off run's
(datasheet sections 11, 12); the stretch row at ss_hot with doubled wires went from 0.152 to 0.171 UI.

**Cause.** The kind with rdat rising after the rising edge (latch a1) is not monotone in x: it keeps the old value
just after the edge and captures the new one again later. In the grid run at tt (7a8f5ad, `--parts drv,rx`)
a1 read, 30 ps after the edge: 0.037 V at +1.5 ps, 0.375 V at +3.0 ps (0.698 V at 70 ps: a real capture),
0.008 V at +3.5, 0.239 V at +4.0, 0.173 V at +4.5 ps. A bisection of that kind alone follows its first edge, on
the setup side (about -1.5 ps), and never probes +1..+4.5 ps, so the hold came from the other kinds only. The grid
tried every kind at every x and caught those captures on its 1.5 ps points.

**Fix.** The run bisects the window's two edges instead, each probe two periods at one x with all four kinds (the
grid's rule: the setup edge is the largest x taking the new value in all four trials, the hold the least x keeping
the old in all four): one unit for both edges, then a unit for each edge a step, 9 units (18 periods and a warm-up
period) against the grid's 14 points (28 periods). A late capture that a hold probe meets moves the hold past it
(tests/test_blocks.py); one between the probes can still be missed, as between the grid's points.

**After** (`python3 bench/model.py --corner C [--wscale 2] --out build/run/f-model-C`, datasheet section 11): setup /
hold 1.5 / 3.5 ps at tt (the grid's), 2.0 / 2.0 at ss_hot (grid 2.0 / 1.5), 2.0 / 3.5 at ss_cold (grid 2.0 / 1.5),
2.5 / 1.5 at ff_hot, 2.0 / 2.0 at ff_cold, 4.5 / -1.0 at ss_hot with doubled wires. What still moves is the
history: at ss_cold a1 (rdat rising) read 0.399, 0.367 and 0.331 V at +2.5, +3.0 and +3.5 ps (vdd/2 = 0.3325 V),
where the grid's run read 0.310 and 0.304 V at +1.5 and +3.0 ps; at ss_hot with doubled wires the hold's last
unit kept the old value by 2.5 mV. The read 30 ps after the edge falls mid-way through the latch's decision at the
slow corners, so its edges carry about 2 ps of that. A dense scan of -1.5..+4.5 ps over several histories, or a
later read, would settle the latch's true window; not run.
