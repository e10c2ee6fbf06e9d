# 092 bench/cmp_delay.sp at ff_hot: two bad cases from the comparator's own offset at code 0

**Failure.** `python3 -m toril.spicerun bench/cmp_delay.sp --corner ff_hot --out build/run/cmp_delay-ff_hot` exits
1: cmp_bad_cases 2 (hf75_cm150, hf150_cm150: "meas tran to ... failed"), and the other four half-fall cases read
9.3-11.5 ps, so cmp_delay_min_ps 9.31 and cmp_delay_spread_ps 14.83.

**Cause.** The bench, at this corner. The half cases start from the two-low-wires state held 8 mV on the wrong side
(the residual offset after trim), with every comparator at code 0. A DC sweep of one comparator at code 0
(build/run/cmp_delay-trip/trip.sp, the same bias) puts its own trip point at inp - inn = +7.96 / +7.35 / +7.14 /
+7.58 mV at CM 0.15 / 0.1875 / 0.225 / 0.30 V at ff_hot, against -1.64..+2.38 mV at tt and +2.78..+5.62 mV at
ff_hot_lv. So at ff_hot the +8 mV of the half-fall cases is at the trip point: out sits at 0.354-0.456 V at 225 ps
instead of near vdd, the cm150 cases never cross vdd/2 downwards (bad), and the others start half way down (the
short delays). In the lane the offset calibration trims this offset with the rest.

**Check.** The same deck with the 28 comparators at code -7 (trim0..2 = 1, sgn = 1; trip then -1.54..-0.67 mV;
build/run/cmp_delay-ff_hot-code-7.sp, an experiment): cmp_bad_cases 0, cmp_delay_ps 23.74 (ff75_cm150),
cmp_delay_min_ps 16.43, cmp_delay_spread_ps 7.32, the half cases 16.4-20.8 ps, power unchanged (0.309 mW). The
worst delay is over the plan's 20 ps either way (doc/notes/091).

**Fix.** For the owner of bench/cmp_delay.sp: run each corner at the code that trims the comparator's own offset
(as the lane's calibration leaves it), or hold the half cases 8 mV beyond the corner's measured trip point, not
beyond 0 V. For the owner of the cell: the systematic offset at ff_hot (+7 to +8 mV, about 7 LSB) takes a part of
the trim range that the mismatch budget may need.
