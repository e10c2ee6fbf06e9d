# 044 sdly: the delay ate the pulse

**Failure.** sdly with the same 4-fin mirror as tdd's first cell delayed rck by 25.5 ps. The pulse that reached
the divider shrank from 18 ps to 12.9 ps (`rckd_width_min_ps`, bench/tdd_pulse.sp, tt). That is below the 15 ps
the divider is budgeted for, and the sampling edge came 31.6 ps after rdat against the 25 ps target.

**Cause.** A starved node that ramps for longer than the pulse is high gets pulled back before it finishes.
The rising edge (slow ramp through stage 1) was then delayed more than the falling edge.

**Fix.** The replica runs on an 8-fin mirror (40 uA while switching) where tdd has 5: delay 21.2 ps, rckd at
least 16.5 ps, sampling edge 24.9 ps after rdat settles (div clock-to-output assumed 12 ps). Wider mirrors gain
little (10 fins 20.5 ps, 12 fins 20.1 ps) because the restoring inverters set the floor.
