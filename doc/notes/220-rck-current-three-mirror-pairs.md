# 220 rck under mismatch: three mirror pairs set D's current, and an 8-stack mirror switched under m

**Failure.** The receive timing path under the specification's mismatch (`python3 bench/rx_timing.py --corner C`,
30 seeded copies of bias_rx, wta, tdd, sdly and the first divider; schematic, transistors) on the cells of
ac6c144 gave rck pulses of 14.06-26.31 ps at tt, 16.94-25.85 ss_hot, 17.25-29.71 ss_cold, 11.69-21.38 ff_hot and
11.81-25.84 ff_cold, sigma of the copies' means 2.20-3.47 ps, against the 16-21 ps aimed at (1 ps inside the
specification's 15 ps and the project's own 22 ps), and rck peaking at 77-79 % of vdd.

**Cause.** D's current came from iin through three mirror pairs: bias_rx's input diode (a 2-stack of 2 fins,
m=2) to a 2-stack of 2 fins, a pmos 4-stack diode to its copy, and the 2-fin dbias diode (12 mV) to tdd's 20-fin
Nmc. Each pair adds its delta-Vt times gm/ID; at 5 uA a fin an lvt fin sits near gm/ID 14, so the 2-fin diode
alone gives about 17 %, the whole chain about 20-25 % of D's current, 2.5-3 ps of a 13 ps D.

A DC Monte Carlo of one diode carrying 20 uA and a 5x copy with its drain at 0.30 V (100 seeds, the
specification's 12 mV * sqrt(2/fins) on each device; a scratch deck, not kept; sigma of the copy's current):

| diode (nmos_lvt, 20 uA) | tt | ss_cold | ff_hot | copy at 95 % of its current from |
|---|---|---|---|---|
| one device, 4 fins | 12.4 % | 11.5 % | 11.9 % | 0.24 V |
| 2-stack, 4 fins | 6.0 % | 5.5 % | 5.8 % | 0.21 V |
| 4-stack, 8 fins | 3.5 % | 3.3 % | 3.4 % | 0.18-0.20 V |
| 8-stack, 16 fins | 1.97 % | 1.87 % | 1.89 % | 0.17-0.19 V |
| 8-stack, 32 fins | 1.90 % | - | 1.77 % | 0.14-0.16 V |

More fins at one current buy little (gm/ID rises as the density falls); the stack lowers gm/ID (about 10 for the
8-stack of 16 fins at 20 uA) and averages eight devices.

**Tried first** (scratch copies of spice/tdd.sp in a copy of bench/tdd_pulse.sp with an ideal 20 uA into the
8-stack diode; widths ps): Nmc as an 8-stack of 80 fins (100 uA) under the old 24-fin switch, with 2.10 fF, or
an lvt or rvt gate of 48 fins: 10.03-10.27 (tt), 13.24-13.52 (ss_cold), 9.62-10.34 (ff_hot, one run lost all
its sampling measures). D fell from 13 ps to 5-7 ps: the 80-fin stack's top drain ms sits at vss while rck is
low, and as the switch closes m shares its charge with it, about half of m's swing at once.

**Fix.** bias_rx's input diode becomes an 8-stack of 16 fins, its gate (through 20 k) is dbias, and every mirror
on dbias in tdd is the same 8-stack with fins in proportion to its current (the hold mirrors 32 fins, 40 uA; D's
128 fins, 160 uA): one pair between the bench current and each of them. The cbias sink Nkc is the same 8-stack
(8 fins, 10 uA): one DAC base cell replica at cbias carries 1.250-1.302 uA over the five corners (1.235-1.318
before; `python3 -m toril.spicerun bench/bias_rx.sp --corner C`). bias_rx's pmos branch (20 uA) is gone. D's
mirror no longer switches: it is steered (doc/notes/221).
