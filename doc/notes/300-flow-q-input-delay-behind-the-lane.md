# 300 flow: the SDC timed des's q earlier than the lane gives it

**Failure.** flow/toril.sdc (and flow/lane/lane.sdc) timed q0..q7 at 19.6 to 63.9 ps after rck1g6's fall, but the
lane of the release sign-off of a41e470 gives 19.5 to 67.5 ps (`python3 bench/lane.py --corner C`, datasheet
section 4), and with doubled wire loads at ss_hot 45.2 to 83.3 ps (des of doc/notes/242, section 12). The routed
logic's setup slack on q was taken against a q 19.4 ps earlier than the lane's own worst, with no room.

**Cause.** The budget was one lane run's figures (the sign-off of 813870c), copied without room, and not read again
when des moved q later (doc/notes/130, 240-242) or when the lane was run with doubled wires. Nothing compares the
SDC's numbers with the lane's.

**Fix.** The lane's q_delay_min_ps and q_delay_max_ps over the five corners at wscale 1 (a41e470) and 2 (`make
doubled`, datasheet section 12), with ss_hot at wscale 2 run again on the cells of 9fbb92b (`python3 bench/lane.py
--corner ss_hot --wscale 2`, schematic, 0 of 381 wrong, rck 20.53-21.73 ps, eye 85.82 mV, q 45.20 to 83.35 ps,
532 CPU s). The SDC takes the latest q plus 20 % as the max (100.0 ps) and the earliest less 20 % as the min
(15.6 ps). The room covers what one run does not see: one seeded die (mismatch on des's own devices moved the
latest q by 4.1 ps, 79.2 to 83.3 ps), cells that still change (the wscale-1 worst moved 3.6 ps between the sign-offs
of 813870c and a41e470), and the wire from des's q to the logic's pin, which the lane deck does not carry. Both
delays still count from the mean rck1g6 arrival at the registers; since q and rck1g6 leave des together, that adds
the tree's latency to q, which is later for setup and earlier for hold, whose check is half a period away.

**Result** (`python3 bench/flow_synth.py`, ideal clocks, derate in): flow_synth_setup +23.75 ps at the slow corner
(an rx_gear path on rck1g6, unchanged) and +187.25 ps at the fast one (190.91 before), which is now q's own path.
On the same netlist (sta by hand) q's worst setup slack is +167.38 / +187.25 ps slow / fast (+203.48 / +223.35 with
the old delays) and its hold slack +303.83 / +309.31 ps. The planted fault (tests/faults/flow_ck1g6_ns.patch)
applies with no fuzz and gives -298.45 ps. The routed flow (`NUM_CORES=3 python3 bench/flow.py --cores 3`, 17.9 min
of wall, 33.7 CPU min) gives flow_setup +19.24 / +153.23 ps slow / fast (the slow one the same rx_gear path as
before, the fast one now q's own, +166.06 before), flow_hold +43.23 / +14.73 ps and 0 detailed-route violations
(lane 719, 46, 24, 4, 1, 1, 0; top 423, 50, 43, 0, as before). On the routed logic (flow/final_timing.tcl's design,
sta by hand) q keeps +89.50 / +153.23 ps of setup (+125.60 / +189.33 with the old delays) and +341.18 / +321.75 ps
of hold. No change to the logic was needed.
