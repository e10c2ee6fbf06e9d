# 055 div missed the first rck edge after the reset release

**Failure.** The div-driven version of bench/des_latch.sp released rst 7.5 ps (50 % points) before the first rck
rise: div did not toggle on that edge, ck6g4r rose one UI late (122.8 ps instead of ~44 ps) and the deck's
fall measurement found no edge.

**Cause.** During reset node a is held high; after the release a falls through n(s) and n(rstb) in series
(1 fin each, the slow non-critical path) only after rstb has risen through the 1-fin reset inverter. At the
next ck rise a is still high, b discharges and s stays 1: the edge is lost. A release a few ps closer to the
edge leaves a half-way, and the first q edge can be a runt.

**Fix.** The bench releases rst 30 ps before the first rck edge. In the receiver rx_rst is asynchronous to
rck, so the first edge after the release may be lost or short: the dividers and des then start in another
phase, which the word alignment in the logic absorbs (the words right after the release are not used; every
TSPC node is rewritten each cycle, so nothing persists). Open: the recovery time is not yet measured as a figure.
