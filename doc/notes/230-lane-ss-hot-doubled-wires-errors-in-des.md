# 230 lane at ss_hot with doubled wires: the 6 wrong bits are des's, not tdd's hold race

**Failure.** `python3 bench/lane.py --corner ss_hot --wscale 2` gets 6 of 381 bits wrong, each a 0 read as 1
(doc/notes/168 read them as tdd's hold race). The lane deck now carries seeded mismatch on every receiver block
(bench/lane.py RX_MISMATCH).

**Cause.** Two runs of that lane by hand with the calibration's codes given (-1, 5, -11, those of its own
calibration) and more nets saved (scratch wrappers of bench/lane.py; the same deck and cells as ac6c144, tdd
before doc/notes/232; schematic): build/run/lane0-sshot-w2 with tdd's nets, build/run/laned0-sshot-w2 with des's and
the dividers'. Both: bit_errors 6, eye 85.8 mV, rck 19.24-20.73 ps, 984.6 CPU s for the lane deck.

- tdd: over the 399 transitions after 3 ns, wta's winners follow the sent states one for one; every transition
  gives its own direction pulse (cw or ccw), the shortest 42.1 ps wide at vdd/2, and no pulse of the other
  direction; the old winner's hold copy falls 28.0 ps or more before the wire after next reaches its term; the
  shortest winner interval is 62.3 ps and every hold node reaches 0.62 V or more. rdat 0.9 UI after each rck rise
  equals the sent bit at every transition.
- des, stage 1: rdat sampled at every ck6g4r edge equals the sent bits (0 of 398 wrong); at the latches' own clock
  c6, rdat settles 43.6 ps or more before an edge and moves 5.5 ps or more after it; a1 and b1 hold the value rdat
  had at each closing edge (0 of 199 wrong each). The first divider gives one ck6g4r edge a rck pulse (398 of 398).
- des, stage 2: the first latches of the "new" paths, ab1 (from sa) and bb1 (from sb), open on c3 high, hold 1
  after 3 and 5 of their 97 closing edges where their input had been 0 for 72 ps or more (ab1 at 14.062, 33.120,
  33.433 ns; bb1 at 7.496, 8.745, 24.683, 26.244, 33.120 ns): the latch's node rises back to vdd after the edge
  (bb1 at 26.244 ns: 0.378, 0.474, 0.663 V at 30, 60, 120 ps). These reach q2, q3, q6 and q7 (sab, sbb); the wrong
  bits are q3, q6 and q7 of six words. The inputs' setup and hold at stage 2 and 3 are 39 ps or more.

So des's stage-2 latches of this seeded copy (seed 1018; 1-fin rvt C2MOS latches) hold a 1 where their input was
0 at ss_hot with doubled wire loads; tdd decodes every transition right. Why the latch keeps the 1 (its write
against its feedback, or its clock c3 at the latch) was not resolved: des's inner nets were not saved. A tdd cell cannot close this row.

**Fix.** Not in tdd: des's stage-2 latches at ss_hot with doubled wires under mismatch (not done here; signoff/pending
doubled_wires_lane_ss_hot). tdd's hold was still
short of room for the shortest intervals at 1e-12 (doc/notes/231, 232); the lane with the new cell: doc/notes/233.
