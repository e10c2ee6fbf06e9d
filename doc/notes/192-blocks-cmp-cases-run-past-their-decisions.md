# 192 blocks: the away cases ran 60 ps before their ramps and past their last decision

**Failure.** `cmp_cases` (12 comparators, the away cases at 2, 4 and 8 mV overdrive on 8 and 30 ps ramps) ran
to 300 ps at a 1 ps step: 319 time points, 837 Newton steps of all 12 comparators, 14.8 CPU s at tt and 16.5 s at
ss_cold (`python3 bench/model.py --corner C --out build/run/model-C-before`). The ramps started at 60 ps, though
the operating point is the start state itself; the 8 mV cases settle 70 to 90 ps before the 2 mV ones, and all
ran as long as those.

**Fix.** The ramps start at 10 ps (CASE_START); each overdrive is a run of its own (cmp_cases_8mV, _4mV, _2mV,
four comparators each), and each run stops (`stop when`) once every output lies within a quarter of vdd of its
new rail (a B source counts them and loads nothing); the cap stays 240 ps after the ramps' start (CASE_STOP
250 ps), where a case that has not decided reads as before (null).

**Met on the way.** ngspice's `linearize` after a stopped run fills its grid up to the tran line's stop time
with values past the data: a 2 mV case then read a crossing at 232 ps (delay 120.8 ps too long). The deck
echoes its last time point (`cases_stop`) and the bench cuts the waves there (cut_at_stop); tests/test_blocks.py
holds the cut and a garbled or missing stop.

**After** (`python3 bench/blocks.py --corner C --parts cmp,drv --out build/run/b2-C`): the runs stop at 109.5,
140.5 and 183.5 ps at tt (202.5 ps for 2 mV at ss_cold); 362 + 454 + 583 Newton steps of four comparators,
44 % of the comparator-steps before; 2.4 + 2.8 + 3.7 CPU s at tt, 2.0 + 2.4 + 3.8 s at ss_cold. Every away delay
within 0.004 ps of the old run's at tt and ss_cold.
