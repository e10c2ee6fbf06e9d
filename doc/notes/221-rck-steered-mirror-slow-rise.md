# 221 rck: D's mirror steered at 50 uA, a 27-36 ps pulse with a slow rck

**Failure.** With D's 8-stack steered instead of switched (a slvt pair: Nmn, gate rck, into m; Nmd, gate rckk,
into vdd; so ms keeps its voltage in both states), 50 uA (8-stack of 40 fins), a 1 fF capacitor or an lvt or rvt
gate of 24 fins, switches of 12 fins: rck 32.6-36.5 ps at tt, 34.6-36.3 at ss_cold, and the ff_hot runs lost D's
measure (m never reached vdd/2). With the rst inverter skewed to 12p/1n to trip higher: 26.6-31.5 ps (scratch
copies of spice/tdd.sp in a copy of bench/tdd_pulse.sp; schematic, transistors).

**Cause.** Node probes at tt (ps of the deck): rck took 16 ps to rise (224 to 240) and peaked at 0.62 V, and m
began to fall only as rckk fell (236), since the current stays in Nmd until rck passes rckk. m then fell at
27 mV/ps: 1.9 fF for 50 uA, most of it the switches' drains and the rst inverter's gates, not the capacitor.
At ff_hot m hung at vdd/2: the steered switch leaves ms at rck - Vgs, and m below it joins ms's capacitance.

**Fix.** 100 uA (8-stack of 80 fins), 8-fin switches, no capacitor beyond the gates, 10-fin set devices (6: rck
0.86 of vdd at ss_cold): 17.39-17.54 ps at tt, 18.84-18.98 ss_cold, 16.75-16.86 ff_hot, rck's peak 0.93-0.96 of
vdd on the same bench. The corner spread that was left is doc/notes/222.
