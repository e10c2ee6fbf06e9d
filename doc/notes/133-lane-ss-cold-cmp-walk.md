# 133 lane at ss_cold: the blocks bench's comparator walk stops the run before the lane deck

**Failure.** `python3 bench/lane.py --corner ss_cold --out build/run/lane-d1-ss_cold`, three times (19:54,
20:04 and 20:24 UTC, the blocks bench as it stood then), exit 1 in the model part:
"walk transition 4: cca does not follow its input" (bench/blocks.py, cmp_walk).

**Cause.** Not found here. The walk deck (build/run/lane-d1-ss_cold_model/blocks/cmp_walk/deck.sp) holds
bias_rx, three cmp, wta, tdd and sdly and no des; sdly is unchanged, so the des change of doc/notes/130 is not
in it. The comparator cca's output does not cross half swing after its input crosses the trip.

**Fix.** The blocks bench's owner. Until then no lane and no model figure at ss_cold for the des change; its
receiver part alone (`bench/blocks.py --parts rx` on the kept des): des window 3.0 / 1.5 ps on the 1.5 ps grid,
sampling edge after rdat (per transition) 24.19 ps, hold side 21.19 ps.

**Found afterwards.** At ss_cold the comparator of the two low wires (cca at transition 4) sat 0.3 mV above its
trip point, its output 0.02 V, then its input fell through the trip: the walk took that as an edge the output
had to follow, but the output had never left its new level. bench/blocks.py's walk_cases now skips a half
comparator that is already at its new level where its input crosses (as the model's decision does), and still
raises where one stays at its old level (tests/test_blocks.py). `python3 bench/blocks.py --corner ss_cold
--parts drv,cmp --out build/run/dbg2-ss_cold` then ran to its end.
