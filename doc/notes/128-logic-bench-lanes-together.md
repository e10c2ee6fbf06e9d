# 128 logic bench: waiting for eight lanes to share one state

**Failure.** With the planted fault tests/faults/cal_first_read.patch applied to a copy, bench/logic.py reported
test_system.fifo_fill_every_phase failed as well as the two calibration cases: "after 1400 cycles lanes are in
0:LINK_UP, ..., 7:LINK_UP".

**Cause.** The case waited until every lane was in CHECK at the same cycle. Lanes leave CAL at different times, and
with the shorter searches of the fault one lane reached LINK_UP before the last reached CHECK. The design was
right; the case would also have failed on a correct design with other offsets.

**Fix.** The case waits for CHECK or LINK_UP, and the slip case follows each lane on its own (left LINK_UP, back
in LINK_UP). On the patched copy the fault is now caught by test_system.stale_first_read and
test_system.train_eight_lanes only.
