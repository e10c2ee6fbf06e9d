# 291 rck with doubled wires: the start pulse outlasted the reset, and the tail after D

**Failure.** The receive timing mismatch run with doubled wire loads (`python3 bench/rx_timing.py --corner ss_hot
--wscale 2`, 30 seeded copies, schematic, the drive of note 292) gave rck 20.41-23.00 ps on the cells of 9fbb92b, and
19.45-21.65 ps at ss_cold, against the 16-21 ps aimed at (1 ps inside the specification's 15 ps and the project's own
22 ps). At wscale 1 the widest pulse was 21.40 ps at ss_hot (the row rck_width_room of signoff/pending, removed with
this fix).

**Cause.** tdd's nets written out for 8 copies (a scratch wrapper of the bench, the cells of 9fbb92b; ps after rck's
rise through vdd/2; copy 0, and copy 2 for the pulse's end with doubled wires; on the ideal ramps of before at
ff_cold and at ss_hot with doubled wires, on the drive of note 292 at ss_hot):

| | ff_cold | ss_hot | ss_hot, wscale 2 |
|---|---|---|---|
| m through vdd/2 (D) | 11.9-12.1 | 11.5-12.0 | 11.9-12.6 |
| rst through vdd/2 | 13.6-13.8 | 14.4-14.8 | 15.1-15.7 |
| rck's fall after rst | 2.80-2.91 | 4.71-5.32 | 5.23-5.97 |
| start pulse's end (sbX through vdd/2) | 7.1-9.2 | 14.3-20.8 | 18.6-25.8 |

D moves little over the corners (the rvt gate on m, note 222), but the tail after it (rst and rck's fall) is 4.6 ps at
ff_cold and 8.4-9.1 ps at ss_hot with doubled wires. At ss the start pulse ended after rst had risen, so the set
device held rck against the reset device: rck fell 5.25 ps after rst where the pulse had ended before it and 5.9-6.0
ps where it ended 10 ps after. The pulse's end spread 7 ps over the three wires of one copy: one 1-fin lvt nmos (17 mV
sigma) sets it, at the slow end of a ramp into 0.4 fF. Over every copy the first pulse after the idle start is the
widest (21.05 ps mean against 20.33 for the others at ss_hot with doubled wires on the kept cell, whose other pulses
reach 21.11 ps): m starts it from vdd, and the later pulses start 5-10 mV under vdd after Nmp's recharge.

**Tried** (scratch copies of spice/tdd.sp in the same bench, 8 copies; ps; the copies' seeds differ from the
first try's where the number of devices changed):

| try | change | ss_hot, wscale 2: min-max (mean), peak / vdd | ff_cold: min-max (mean), peak / vdd |
|---|---|---|---|
| — | the cell of 9fbb92b | 20.42-22.52 (21.43), 0.948 | — |
| a | delay pull-down a 2-stack of 2 fins, 0.3 fF | 20.06-22.18 (21.19), 0.935 | 16.28-17.69 (17.15), 0.972 |
| b | a, rvt gate on m 30 fins, D's mirror 160 fins (200 uA) | 19.76-21.89 (20.86), 0.930 | 16.02-17.38 (16.85), 0.970 |
| c | a, rst inverter's pmos and the reset device 24 fins | 19.13-21.29 (20.31), 0.901 | 16.08-17.60 (17.06), 0.961 |
| d | a, both 32 fins | 19.12-22.88 (20.41), 0.746 | 16.31-18.06 (17.38), 0.948 |
| e | c, 0.35 fF | 19.09-21.32 (20.28), 0.909 | 16.05-17.46 (16.96), 0.973 |
| f | e, set devices 18 fins | 19.13-21.51 (20.40), 0.916 | 16.16-17.62 (17.10), 0.970 |
| g | f, both 28 fins | 18.98-21.33 (20.17), 0.883 | 16.21-17.71 (17.19), 0.964 |
| k | f, keeper pull-up 6 fins | 19.49-21.93 (20.75), 0.908 | — |
| m | f, delay pull-down 2-stack of 4 fins, NAND pmos on it 4 fins, 0.55 or 0.85 fF | pulses lost (the start pulse ended before rck rose) | — |
| j | f, 0.4 fF (kept) | 19.07-21.57 (20.41), 0.921 | — |

A stronger reset (c) took 0.9 ps from the pulse at ss_hot with doubled wires and 0.1 ps at ff_cold, the only
change that narrowed the corner spread; more (d, g) lets the reset start before rck has reached the rail. More
current and more rvt gate (b) moved every corner alike. f with all 30 copies kept its widths (19.14-21.48 ps at
ss_hot with doubled wires) but its lowest peak was 0.904 of vdd at ss_cold (copies 10 and 24); 0.4 fF (j) gave
0.934 on those copies.

**Fix.** j: the delay's pull-down a 2-stack of 2 fins into 0.4 fF, set devices 18 fins, the rst inverter's pmos
and the reset device 24 fins. With all 30 copies every pulse lies 16.13-20.30 ps at wscale 1 over the five
corners (rck's lowest peak 0.920 of vdd, ss_hot) and 18.52-20.41 ps at ss_cold with doubled wires, so the 1 ps
aimed at holds there. At ss_hot with doubled wires it gives 19.08-21.54 ps: 0.46 ps inside 22 ps, not 1 ps
(signoff/pending: doubled_wires_rck_width_ss_cold). The runs are listed in note 293.
