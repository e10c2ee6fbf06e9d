# 202 offset bench: a servo operating point is only as close as out's Newton tolerance

**Failure.** The trip point at +63 of the same sample came out 0.06 mV apart from two nodesets (nominal
comparator walked one code a step, or taken straight to +63): 62.4001 and 62.3436 mV for the nominal
comparator, 59.3474 and 59.3056 mV for sample 1 at tt; the points at -63 agreed to 0.0001 mV.

**Cause.** The servo sets inp - inn = 10 (vdd / 2 - out), and the trip point is read as v(pp) - v(pn), so any
error left in out by Newton's convergence test (reltol 1e-3 of 0.34 V, 0.34 mV) shows ten times over; at +63 out
sits 6 mV below vdd / 2 and the two starts stopped at different points inside that tolerance.

**Fix.** Every servo run (raw, ends, place, residual, drift) runs with `.options reltol=1e-5`: both nodesets then
give 62.3436 mV and sample 1 59.3056 mV, equal to 0.0001 mV on samples 0-10 at +63, at the same CPU time (0.29 to
0.40 s for the eleven points). The raw trip points, the same servo points as before, moved by 0.09 mV at most at
tt (raw_offset_mv 26.4869 to 26.5004).
