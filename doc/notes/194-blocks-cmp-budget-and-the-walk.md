# 194 blocks: the comparator half over its 70 CPU s at four of seven runs, the walk now its largest part

**Failure.** After doc/notes/190-193 the comparator's decks of bench/blocks.py took 60.9 (ss_hot), 72.8 (tt),
73.7 (ff_cold), 75.7 (ff_hot) and 78.2 CPU s (ss_cold), and 63.0 and 77.9 s at ss_hot and ss_cold at wscale 2
(`python3 bench/model.py --corner C [--wscale 2] --out build/run/model-C-after` on 8ce9c32, two runs side by side,
load average 8.4 to 9.2 on the eight cores with other work), against about 70 s for this half at its worst
corner. The same decks at tt and ss_cold took 61.9 and 67.3 s an hour earlier (`python3 bench/blocks.py --corner
C --parts cmp,drv --out build/run/b2-C`).

**Cause.** The machine's load, on decks whose work did not change: the walk (`cmp_walk`) ran the same 4041 Newton
steps at ss_cold in 20.2 CPU s before the changes, 23.5 s in b2-ss_cold and 28.4 s in model-ss_cold-after; its
20.8 to 28.8 s are a third of the half. The walk is 36 symbols at the lane deck's 2.25 ps step (1349 time points,
three Newton steps each) over 545 devices, 282 of them static (each comparator's 44 decoder and cal-inverter devices and 50
devices of its switched-off trim units), which no analysis option skips: `bypass=1` left the matrix load time the same (27.4 against 30.3 s at tt, within
the load's spread).

**Left.** Measured in Newton steps, the half went from 98752 at tt (84111 of them the transfer's gmin steppings)
to 11695 and the transfer's (its deck removes each circuit before rusage, which then counts none); what is left is the walk's 4110 and the
operating points from nothing (cmp_trip_nominal's three, cmp_start's and cmp_walk_op's: 1820 + 587 + 783 at tt,
2070 + 599 + 1332 at ss_cold), which no partial nodeset shortened (doc/notes/193). The walk's lead (120 ps before
the first symbol) and its tail (2 UI after the last) are 9 % of its run; they were not cut, as they would move the
walk's cases, which the lane bench's agreement rows rest on.
