# 086 bench/div_char.sp had no passing case at ss_hot and ss_cold

**Failure.** `python3 -m toril.spicerun bench/div_char.sp --corner ss_hot` (and ss_cold) ended with "no passing
case in group p/l/h": the sweeps reached only 10.6-11.3 ps high pulses and 3.5-5.9 ps low times at the ck
pin, and with the junction areas the div needs more at the slow corners. The nominal case (20 ps high pulses)
that sets the clock-to-q reference was itself the old rckd's shape, not the lane's (rckd low for the rck pulse,
high for the rest of the UI).

**Cause.** A bench range sized on the tt figures of the cell without junction areas (9.0 ps pulse, 4.5 ps low).

**Fix (bench).** A fixed grid of 24 cases a group in 0.75 ps steps: high pulses 6.1-23.25 ps at the source (one
UI period), low times 3.0-20.25 ps with 20 ps and with 35 ps high. The nominal case is a square clock of one UI
(both phases far above the needs), the reference of the clock-to-q test. Four cases of the lane's own shape
(rckd low 15 or 22 ps, high the rest of a 56 ps or a 78.125 ps UI) must all pass (div_lane_cases_failed = 0).
The first such run at tt failed the 56 ps / 15 ps case on a runt of q at the second ck rise after the reset
release (rise 26 ps after the release, doc/notes/055): the count window now starts at 300 ps, after the
release's first edges. At ss_hot the sweep now finds div_min_pulse_ps 17.0, div_min_low_ps 13.8 (20 ps high),
div_min_low_h35_ps 8.1 and passes the four lane cases (low 13.4-21.9 ps at the pin), clock-to-q 22.1 / 24.7 ps
(python3 -m toril.spicerun bench/div_char.sp --corner ss_hot); at ss_cold 14.7, 9.3, 8.0, 4 of 4, 19.9 / 22.5 ps. No cell changed: the lane's rckd (low 15-22 ps,
high >= 34 ps) is above every need found.
