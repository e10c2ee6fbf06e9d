# 045 bench/tdd_pulse.sp found no operating point at ss_cold

**Failure.** With the junction areas in place, `python3 -m toril.spicerun bench/tdd_pulse.sp --corner ss_cold`
stopped before the transient: dynamic gmin, true gmin and source stepping failed ("singular matrix: check node
n.xtdd.nrdn1#t", then "Transient op failed, timestep too small ... trouble with node dbias"). The other four
corners ran. The first-cut cells fail the same way, so the cause is not the new tdd.

**Cause.** The deck holds several bistable loops at once (the wta keepers, tdd's rdat latch, now also the rck
keeper and the divider) and, at 0 C on the slow models, the Newton iteration does not settle them from the
all-zero start, as in doc/notes/052.

**Fix.** The deck sets `.options rshunt=1e10` (100 G from every node to ground, about 7 pA at 0.7 V). With it
the first-cut cells ran at ss_cold (rck 26.7-30.5 ps) and so does the one-shot tdd (doc/notes/046).
