# 142 cmp: the trip moved 9 mV with the common mode at ss_hot (12-fin loads)

**Failure.** A cut of the new input stage (doc/notes/140) with 12-fin loads and mirrors and 7-fin Np3/Np4 had its
own trip (code 0, schematic) at -13.4 / -9.2 / -6.9 / -3.9 mV at CM 0.15 / 0.1875 / 0.225 / 0.30 V at ss_hot
(`python3 -m toril.spicerun bench/cmp_delay.sp --corner ss_hot`, cmp_trip_mv_*), against a move of under 1 mV at tt.
The offset bench calibrates at vcal and reads the residual at V_L and at the full crossing, so a slope of
0.06 mV/mV costs ~2.5 mV of residual.

**Cause.** The pair's Vsd at CM 0.15 V was 0.091 V at ss_hot (under 3 UT at 105 C): the loads' Vgs (0.30 V at 12
fins) left the pair near triode, and a pair near triode turns the decision stage's systematic Vds difference
(p at 0.27 V against x at vdd/2 on N3/N4) into an input offset that grows as the pair's gain falls.

**Fix.** Loads and N3/N4 16 fins (Vgs 0.275 V at ss_hot: pair Vsd 0.108 V at CM 0.15 V), Np3/Np4 10 fins (p at
0.31-0.33 V, near x's vdd/2). The trip then reads -1.52 / -0.61 / +0.54 mV at CM 0.15 / 0.225 / 0.30 V at ss_hot
and +1.72 / +1.57 / +1.70 mV at tt (DC sweep of one comparator, build/run/trip3-C/deck.sp, an experiment run by
`python3 -m toril.spicerun build/scratch/trip.sp --corner C`).
