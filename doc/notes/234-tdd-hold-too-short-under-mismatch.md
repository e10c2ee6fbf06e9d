# 234 tdd: the 0.5 fF hold left the right term too short for rdat's latch in two mismatched copies

**Failure.** With the hold of doc/notes/232 at 0.5 fF (Nf?p 4 fins), the receive timing mismatch run at ss_hot
with doubled wire loads (`python3 bench/rx_timing.py --corner ss_hot --wscale 2`, 30 seeded copies, schematic) had
no rdat error. Run again with bias_rx left without mismatch (a scratch wrapper of the same bench; wta, tdd, sdly
and div as seeded), it gave 4 rdat errors: copies 21 and 26, transitions 3 and 8 (A -> C, ccw), where wci rose 51.4
and 49.6 ps after the decision and wwa fell 77.5 and 77.3 ps after it, so the term wc.WWa had both inputs high for
about 27 ps, and rdat did not reset. In the seeded run those copies' dbias made the hold longer.

**Cause.** The right term's pulse and the stale term's need move together with the hold's length (doc/notes/232,
point 1); 0.5 fF put the nominal pulse at 30.7 ps at ss_hot with doubled wires, inside the latch's need (more than
18, less than 31 ps nominal) plus the hold's spread under mismatch (60.4-71.3 ps over the 30 copies, 60.8-68.4
without bias_rx's mismatch: dbias is part of it, not most).

**Fix.** Cfa, Cfb, Cfc 0.8 fF: nominal hold 68.4-70.0 ps, pulse 36.9 ps, stale need 38.0 ps at ss_hot with doubled
wires (rx_back deck). The run without bias_rx's mismatch: no rdat error, hold 65.5-73.6 ps, worst win need 42.5 ps;
with 4 fins and a 1-fin switch into 0.3 fF (pulse 37.0 ps) also none, worst need 43.6 ps. The model's hold race at
ss_hot with doubled wires falls from 18.56 to about 13.5 ps (0.17 UI), still over the stretch row's 0.15 UI:
doc/notes/233.
