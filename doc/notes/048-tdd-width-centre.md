# 048 tdd: the lane's widest pulse 0.08 ps over the divider's 22 ps at ss_hot

**Failure.** The first lane runs on the one-shot tdd (capacitor 0.9 fF) met every row at the five corners but
one: at ss_hot the widest recovered-clock pulse was 22.08 ps against the project's row rclk_width_divider
(22 ps); the narrowest, at ff_cold, was 15.24 ps against the specification's 15 ps
(`python3 bench/lane.py --corner C --out build/run/lane-int1-C`, schematic).

**Cause.** The lane's pulses are about 0.4 ps wider than bench/tdd_pulse.sp's at ss_hot and 0.1 ps narrower at
ff_cold (real comparator and wta edges against the bench's ramps), and the width's corner spread (6.8 ps) nearly
fills the 7 ps window, so the window's centre had to be set on the lane, not on the bench.

**Fix.** The timing capacitor went from 0.9 to 0.86 fF, which moves the width by -0.047 ps per 0.01 fF at ss_hot
and -0.034 ps at ff_cold (bench/tdd_pulse.sp with 0.90, 0.88 and 0.87 fF). Lane after it (`python3
bench/lane.py --corner C --out build/run/lane-int2-C`): 15.11-15.21 ps at ff_cold, 21.86-21.89 ps at ss_hot,
0 of 381 bits wrong at every corner. About 0.1 ps remains at each end; design review D1 lists what would widen
the room (a larger share of the width set by the capacitor).
