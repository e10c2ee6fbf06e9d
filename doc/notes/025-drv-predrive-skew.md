# 025 drv: skewed final pre-drivers made the gate kicks add instead of cancel

**Failure.** The first pre-drive had skewed final inverters (strong turn-on, weak turn-off: 12 n / 8 p for
the source switches, 16 p / 8 n for the sinks), to make each group make before it breaks. bench/o2_driver.sp
at tt: pad_current_sum_max_ua = 428; the old switch's gate moved 15-20 ps after the new one's.

**Cause.** Each switch's gate-drain capacitance kicks charge into its pad as its gate swings 0.7 V. With the
on and off gates moving together the two kicks (opposite sign, two pads) cancel in ia+ib+ic; with the off
gate 15-20 ps late they appear one after the other.

**Fix.** Balanced final stages (10 n / 12 p fins); make-before-break comes from the decode latch alone (a new
state sets in two gates, the old one clears in three). pad_current_sum_max_ua 428 -> 362 at tt. The remaining
part is note 023.
