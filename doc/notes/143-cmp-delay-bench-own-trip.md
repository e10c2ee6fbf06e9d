# 143 bench/cmp_delay.sp: half cases started on the wrong side of the comparator's own offset

**Failure.** At ff_hot the bench exited 1 on hf75_cm150 and hf150_cm150 (doc/notes/092): the half cases were held
8 mV beyond 0 V, and the comparator's own trip at code 0 sat at +7 to +8 mV there, so two cases never decided and
four started half way.

**Cause.** The bench, not the cell: it counted every level from 0 V while the lane's calibration counts from the
comparator's trip.

**Fix (bench).** Four servo comparators in the same deck find the trip T = inp - inn at CM 0.15 / 0.1875 / 0.225 /
0.30 V in the transient's operating point (out held at vdd/2 through a 1 MOhm x 1 nF hold that stays frozen over
the 470 ps run). Each case's inp wire rides on its CM's T (a half case's CM is its V_L), and the delay runs from
the time inp - inn crosses T. No bound changed: 8 mV start, 75/150 mV overdrive, the same 28 cases. With the new
cell at ff_hot: trips +4.71 / +3.90 / +3.56 / +3.41 mV, cmp_bad_cases 0 (`python3 -m toril.spicerun
bench/cmp_delay.sp --corner ff_hot`, a cut with 12-fin loads; doc/notes/142).
