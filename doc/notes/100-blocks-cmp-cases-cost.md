# 100 blocks: the comparator-case transient cost 250-480 CPU s a corner

**Failure.** The first cut of bench/blocks.py's `cmp_cases` deck (30 comparators, each on its own bias_rx, and
four AC instances; `tran 0.25p 360p 0 0.5p`, as bench/cmp_delay.sp runs) took 247 CPU s at ss_hot and 482 at tt
(`python3 bench/blocks.py --corner tt --parts cmp`), against the whole measurement's budget of 300 s.

**Cause.** ngspice's own count (`rusage all`) on a three-comparator cut at tt: 2357 Newton iterations, 773 of
them in the operating point (gmin stepping from zero), 735 time points at the 0.5 ps step limit; matrix load
(the BSIM-CMG devices) 16.5 of 20.1 s. The cost is device evaluations: comparators x iterations.

**Fix.** A pre-run (`cmp_start`) solves one comparator in each distinct start state (four: the inputs at
V_L/V_H, V_H/V_L and the two half-transition holds) and the four input-capacitance instances, whose AC
analysis it runs (`.options keepopinfo` keeps that analysis's operating point); the start states' node
voltages become a .nodeset for every case in that state, so the cases' operating point takes a few
iterations, and the AC instances leave the transient. The step limit is 1 ps (2 ps moved the 2 mV overdrive
case by 0.6 ps, 1 ps by 0.1 ps). At tt: 8.4 + 40.4 CPU s, every delay within 0.1 ps of the first cut's (full
19.06 against 19.02 ps, away 2 mV 110.68 against 110.76 ps).
