# 041 tdd: pulse width set by which AOI branch fired

**Failure.** With cw_b and ccw_b as AOI222 gates (pull-down 2-stacks, pull-up three series pairs) and
rck = NAND2(cw_b, ccw_b), the rck pulses of one run spread from 10.7 to 25.7 ps at tt (bench/tdd_pulse.sp), and
cw_b fell in ~10 ps as a slow ramp.

**Cause.** When the rising input sat in the pull-up group next to vdd, the two series nodes of the pull-up had to
discharge through the output as well; next to the output they did not. So the start of each pulse depended on
which of the six terms fired. Low-threshold slvt pull-ups, still half on while the new winner rose, made it worse.

**Fix.** One path for all six terms: t = NAND2(new winner, WW of the old one), cw = NAND3(t1..t3),
ccw = NAND3(t4..t6), rck = not NOR2(cw, ccw), sized for ~4 ps a gate. The pulse-end path (pmos of the NAND2, the
nmos 3-stack, the NOR's pmos 2-stack) is sped up with slvt so it trails the start path by ~2 ps only. Pulses now
18.1-20.9 ps with D = 22.5 ps (mirror 5 fins); the remaining spread is the wta's 3-5 ps none.

**Open.** The starved stages are only about half of D; the rest is logic that moves with the process corner.
