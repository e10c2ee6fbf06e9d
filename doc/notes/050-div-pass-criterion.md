# 050 div_char passed a divider running on half-charged nodes

**Failure.** The first bench/div_char.sp passed a case when q changed once per rising ck edge and swung beyond
10/90 % of vdd. At a 3.0 ps low time (measured at the ck pin, 20 ps high) it passed, but the TSPC node b only
recharged to 0.35-0.5 V and s moved slowly: q still alternated on the periodic clock, with clock-to-q 18 and
23 ps against 11 and 16 ps nominal, and q starting to move before the ck edge. On a real rck (jitter, varying
UI) such a divider misses or doubles a toggle.

**Cause.** On a strictly periodic clock, counting toggles cannot see a dynamic node that is only part charged:
the error repeats identically every cycle and still alternates.

**Fix.** A case must also keep both clock-to-q delays (two successive ck rises late in the run) within 2 ps of
the nominal 20 ps / 78.125 ps case. The sweeps were refined to 0.5 ps steps at the source. The figure
div_min_low_ps is the narrowest low time from which every wider case passes by all three tests.
(python3 -m toril.spicerun bench/div_char.sp --corner tt)
