# 043 benches: the transient ran twice and the second pass failed silently

**Failure.** bench/tdd_pulse.sp first had a `.tran` card and a `.control` block that called `run`. Under
`ngspice -b` the transient ran twice. The second pass printed `name = failed` for the `.meas ... param=` lines
(ngspice's "insertnumber: fails"). One run still passed toril.spicerun, because the runner does not treat
`name = failed` lines as errors and keeps the first value of each name.

**Cause.** In batch mode, ngspice runs the deck's analysis again after a `.control` block that has analysed
already.

**Fix.** The benches (tdd_pulse.sp, o4_tdd.sp) have no `.tran` card. They run `tran` inside `.control` and end it
with `quit`. Now each log holds one analysis (checked with `grep -c "Doing analysis"`). The runner's blind spot
is reported to the owner of toril/spicerun.py.
