# 083 cmp: delay and its spread over the plan's budget once the junction areas are in

**Failure.** With the junction areas on every device, the comparator's worst delay at tt over the 28 cases of
bench/cmp_delay.sp (75 and 150 mV overdrive, rising and falling, full and half transitions, CM 0.15-0.30 V) is
25.9 ps and the spread between cases 8.1 ps (`python3 -m toril.spicerun bench/cmp_delay.sp --corner tt`,
schematic), against the plan's 20 ps and 4 ps. Before the areas it was 16.4 ps and 3.4 ps.

**Cause.** Not analysed yet. The preamp's diode loads (12 fins slvt) and the decision stage's 11-fin pmos
mirror now carry their drains' junction capacitance on the nodes that set the delay, and the half transitions'
common-mode kick (doc/notes/033) grew with them.

**Fix.** None yet. The lane carries PRBS7 with no error at the five corners with this comparator (section 4 of
the datasheet), so the delay is a cost in the timing margin, which the statistical model judges (not built).
The spread of 8.1 ps is the figure the model's crossing-time term must take; listed in signoff/pending
(cmp_delay_budget).
