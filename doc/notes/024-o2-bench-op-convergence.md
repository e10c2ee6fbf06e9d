# 024 bench/o2_driver.sp: no operating point with three comparators

**Failure.** With drv, the channel, term, bias_rx and three cmp cells, ngspice's operating point failed
(gmin and source stepping; "trouble with node iin"). Any two comparators, or none, converged.

**Cause.** In state A the B-C comparator sees B = C exactly: its decision stage has three solutions and the
stepping homotopies wander between them while the TX bias and the CM loop (a floating node held by an
integrator) move too.

**Fix.** .nodeset on the TX bias (iin, nbias, pbias), the CM loop (vl, vz, od1, vcm), the star (rs, rcm) and
each comparator's decision node x (spice/cmp.sp) on its side (cbc on either side: both are solutions).
The bench names the comparator's internal node xc??.x: if cmp.sp renames it, the bench must follow.
