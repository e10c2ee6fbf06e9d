# 161 div: the first divider's rising q came 2-3 ps before its falling q and set the hold side at ff_cold

**Failure.** With wta's reset stacks reordered (doc/notes/160) the model's setup side at ss_hot has room, but
its hold side at ff_cold still keeps 0.09 ps over 0.2 UI (sampling edge after rdat, least of the transitions,
18.69 ps, less des's setup 3.0 ps). The least case is a rising ck6g4r: in the rx_back deck of the blocks bench
(schematic, transistors; ps from rckd's rise to ck6g4r's edge) q rose 13.0-14.2 and fell 14.6-15.1 at ff_cold,
rose 21.1-22.4 and fell 24.0-24.6 at ss_hot. q falls one stage later than it rises (b falls, then s rises),
and the 2p/4n output inverter of doc/notes/051 balanced the two at tt before the junction areas.

**Tried** (spice/div.sp's q pull-up, the rx_back deck, `python3 bench/blocks.py --corner C --parts rx`; sampling
edge after rdat min, sampling edge after rck max, ps):

| q pull-up | q rise / fall ff_cold | q rise / fall ss_hot | after rdat min ff_cold | after rck max ss_hot |
|---|---|---|---|---|
| lvt 2 fins (before) | 13.0-14.2 / 14.6-15.1 | 21.1-22.4 / 24.0-24.6 | 18.69 | 64.78 |
| rvt 2 fins (kept) | 14.7-16.1 / 14.5-15.1 | 24.5-26.2 / 23.9-24.5 | 19.52 | 66.07 |
| slvt 1 fin | 16.9-18.9 / 14.2-14.8 | 27.0-29.4 / 23.3-24.0 | 19.21 | 69.28 |

**Cause.** The early edge of one corner and the late edge of another are the two sides of the margin: a pull-up
that slows the rise moves ff_cold's least edge later (hold side) and, once the rise passes the fall, ss_hot's
latest edge too (setup side). The rvt pull-up slows more at ss_hot than at ff_cold, so it balances ff_cold and
overshoots ss_hot by 1.7 ps; the 1-fin slvt overshoots both.

**Fix.** q's pull-up rvt 2 fins: +0.83 ps on the hold side at ff_cold for -1.25 ps on the setup side at ss_hot,
where doc/notes/160 left 4.25 ps. The rest of the edge spread is the second divider's state (its clock pin
loads q differently in its two states, 1.2-1.7 ps).
