# 210 flow: the planted SDC slip reran the whole flow

**Failure.** The planted fault of the flow (ck1g6's period typed in ns in flow/toril.sdc) was aimed at the row
flow_setup, so the sign-off reran the whole flow bench for it after the spec check: 29 minutes in the sign-off of
9c95439, and about 90 CPU minutes and 46 minutes of wall at two threads by hand (datasheet section 14). That was a
third of the sign-off's CPU time, spent to show a slip that the netlist shows as soon as it is synthesised.

**Cause.** A fault reruns its row's bench, and every row of the flow comes from the one bench that hardens the
lane and routes the top. The slip itself needs no layout: every ck1g6 path misses setup against a 0.625 ps
period before placement.

**Fix.** bench/flow_synth.py runs the stock flow's synthesis of the whole logic (flow/synth/config.mk: the same
RTL, SDC and slow library, the lane left in place) and times the netlist against flow/toril.sdc with ideal clocks
at both corners with the derate (flow/synth_timing.tcl). Recovery is left out there, because the reset nets are
not buffered until placement (15 ns on one INVx1 before it). The project's row flow_synth_setup (at least 0 ps)
judges it, and the fault is aimed at it: +23.75 ps on the project, the worst path lane 7's rx_gear on rck1g6 (the
routed flow's worst path too), and -298.45 ps with the fault (`python3 bench/flow_synth.py`, 2.3 CPU min either
way). The routed rows keep the flow bench, which still gives -346.92 ps with the fault.
