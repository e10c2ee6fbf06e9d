# 290 the divider errors with doubled wires were toggles counted in the next pulse's window

**Failure.** The receive timing mismatch run with doubled wire loads (`python3 bench/rx_timing.py --corner ss_hot
--wscale 2`, 30 seeded copies, schematic, the cells of 9fbb92b) gave 8 divider errors, two each at transitions
9/10 of copies 3 and 4 and at 2/3 and 12/13 of copy 29, with every pulse of those copies 22.1 ps or less.

**Cause.** No divider missed an edge. The bench counted the first divider's toggles between one rck rise and the
next. q toggles after rck's rise by the pulse, sdly (rck's fall to rckd's rise) and the divider's clock to q:
21.64 + 21.70 + 28.20 = 71.54 ps in copy 3 at transition 9, and 70.56-71.77 ps at the four failing windows.
The stimulus's rck rises there came 67.6-71.1 ps apart (the UI less the 5 ps skew of the deciding comparators
and the copy's own wta and tdd), so the toggle fell 0.4-3.0 ps after the next rise: one window had none and the
next had two. In every copy q toggled once on each rckd rise, 25.4 ps (q falling) or 28.2 ps (q rising, the
rvt pull-up of note 161) after it. The other suspects hold with room: rckd is low for the pulse, 20.5-23.0 ps,
against the divider's low-time need of 10.23 ps at ss_hot (datasheet section 3.12), and the reset is released
more than 100 ps before the first rckd edge (note 055). In the lane the rck rises of a data pattern come as
close as the model's shortest interval (51.5 ps at ss_hot with doubled wires), so a toggle after the next rise
is normal operation; the sampling edge's place is held by rows sample_after_rdat_min and _max.

**Fix.** bench/rx_timing.py counts the divider on its own clock: one q toggle between each pulse's rckd rise and
the next, a pulse without its rckd rise an error. A missed or a double toggle still counts (tests/
test_rx_timing.py), and a toggle after the next rck rise no longer does. The run prints the latency from rck's
rise to q's toggle (div_latency_max_ps). spice/div.sp is unchanged. With the count on rckd the same cells give no
divider error (`--corner ss_hot --wscale 2`: 0, latency up to 71.73 ps; note 292 for the drive of that run).
