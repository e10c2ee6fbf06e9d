# 131 sdly: a later sampling edge for the fast corners costs the setup side at ss_hot; an RC stage eats rck's pulse

**Failure.** With des's four closings balanced (doc/notes/130) the model's hold side at ff_cold is 15.67 ps
(0.07 ps over 0.2 UI) and its setup side at ss_hot 15.3 ps (0.3 ps short): the fast corners want the sampling
edge later after rdat, ss_hot wants it earlier. sdly is three slvt inverters, so any delay it adds scales with
the logic as rdat's path does.

**Tried** (blocks bench, its receiver part, `python3 bench/blocks.py --corner C --parts rx` on a copy of
spice/sdly.sp with the kept des; ps):
1. 10 k (x rfac) between the first and second inverter, the stages upsized 2/3/5 -> 3/4/8 fins (R tracks the
   passive corner, high at ff). Sampling edge after rck, min / max: tt 46.77 / 49.79 -> 49.39 / 52.28 (+2.6),
   ss_hot 60.89 / 64.77 -> 63.15 / 66.93 (+2.2). Model terms: tt hold 21.08, setup 23.07; ss_hot hold 25.25,
   setup 12.43 (from 15.3). The upsizing saved little (rck's own load grew); the edge is later everywhere.
2. One 8-fin slvt inverter behind 13 k (x rfac) from rck (two stages fewer, the delay in the RC): at tt the
   gate node does not reach its trip before rck's 17.5 ps pulse ends; rckd falls at rck's fall and rises 6 ps
   later, its low level only 0.23 V; the first divider misses the edge (rx_back: "no ck6g4r edge within a UI
   of rck"). An RC large enough to set the edge filters the one-shot pulse itself.

**Cause.** The sampling edge is the end of a 15-22 ps pulse: a delay in its path must pass that pulse whole,
which leaves gates (corner-tracking like rdat's) or a small RC (a few ps, scaling with rfac at 0.85 to 1.15).
What separates ff_cold from ss_hot here is 0.4 ps of edge placement against 7 ps of corner slope between
the sampling edge after rdat (18.67 ps at ff_cold, 25.77 ps at ss_hot, per transition).

**Fix.** Not in sdly: sdly unchanged. The slope belongs to the edge's origin (tdd's capacitor-timed D against
rdat's gate path), or to the spread of rck's delay over the transition kinds (doc/notes/111).
