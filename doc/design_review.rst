Second review of the plan: cases that held
==========================================

A second reading of the plan (architecture.md) and the specification found five cases; nothing was simulated by
that reading. Each case below held for the plan as written. For each: the case in brief, what the project does
about it, and where it is checked. Figures name the command that made them.

1. Latch setup and hold charged to the wrong sides
--------------------------------------------------
The sampling edge captures the rdat value that has just settled, so the time from settling to the edge must
cover the deserialiser latch's *setup*, and the time from the edge to the next change its *hold*. The plan's
timing table does the reverse and, with it, lets a failing margin pass (edge 20 ps after settling, setup 10 ps:
the plan's 0.26 UI is really 0.13 UI). Its lower sdly window of 16 ps leaves under a picosecond for setup.

Handling: sdly is sized on the corrected sides (spice/sdly.sp's header: edge = 25 ps after rdat settles, room for
a latch setup of up to 9 ps above 15.6 ps), and the lane bench prints the edge's delay after rdat settles
(``sample_delay_min_ps``, ``sample_delay_max_ps``). The project's own configuration bounds
``sample_delay_min_ps`` from below by 15.6 ps plus the des latch's setup measured by bench/des_latch.sp (the
project's row ``sample_after_rdat_min`` in signoff/toril.toml). At tt the edge comes 24.7 to 28.3 ps after rdat
settles (``signoff sim signoff/toril.toml lane --corner tt``). The statistical model, which must subtract setup on the edge side and hold on
the next-change side, is not built yet (signoff/pending: bench_model).

2. Slip detection in LINK_UP relies on PRBS lock
------------------------------------------------
Once the link carries user data the PRBS checker loses lock at once; if the sequencer takes that as a slip the
link never stays up, and if it ignores it a real slip (an inserted or deleted bit) shifts every later word
unseen. A logic bench that sends PRBS in LINK_UP passes either way.

Handling: not built yet. The rule goes into the logic's description (signoff/pending: rtl_rx_gear,
rtl_train_seq): a slip check that works on user data (a periodic alignment marker whose position rx_gear
checks), PRBS lock only in test mode, and the far TX resending its training pattern while its peer is in ALIGN.

3. The allowed pulse width leaves the divider 3 ps of margin
------------------------------------------------------------
The timing margin includes the divider's low time less its need. At the shortest UI (about 56 ps at 1e-12), a
35 ps pulse and an 18 ps need leave 3 ps against the 15.6 ps required: each block meets its own budget and the
assembled receiver fails.

Handling: tdd's pulse is designed for about 20 ps (15-22 ps budget at every corner) and div is designed for a
small low-time need, measured by bench/div_char.sp. The lane bench prints the widest pulse
(``rclk_width_max_ps``); the project's row ``rclk_width_divider`` bounds it by 22 ps. At tt the divider needs 4.5 ps of low time
(``python3 -m toril.spicerun bench/div_char.sp --corner tt``) and the lane's pulses are 19.6 to 21.5 ps
(``signoff sim signoff/toril.toml lane --corner tt``); at ss_cold they reach 27.8 ps, a listed miss. Over corners the pulse is
not yet held inside 15-22 ps (doc/notes/041), which is the corners issue's work.

4. No bench or model term shows the false-winner slip
-----------------------------------------------------
On A to B with A early, B late and residual offsets present, A can fall to within cca's offset of C before cbc
rises; C then wins and a bit is inserted. The plan guards this only with an 8 ps skew budget; the lane run has
no mismatch and the model always assumes the right winner.

Handling: not built yet (signoff/pending: review2_case4_false_winner): the timing margin gets the race term
(false-winner comparator switching time less the correct one's, with trimmed offsets, jitter and a stated wire
skew) and one skewed, mismatched transistor run confirms it. Measured so far: bench/o2_driver.sp at tt prints
the time between the two deciding comparators (``rise_fall_skew_ps``); the rising wire's comparator decides
first, which is the safe order.

5. No timing agreed where des hands data to the logic
-----------------------------------------------------
If q changes on the same rck1g6 edge that the synthesised logic uses, a clock tree delay lets some flops take the
new byte and others the old. The lane bench stops at q, RTL simulation has no delays, and the flow checks hold
only against an assumed input delay.

Handling: des changes q on the falling edge of rck1g6, for capture on its rising edge (spice/des.sp). The lane
bench samples q at the rising edges and prints the q delay after the falling edge (``q_delay_min_ps``,
``q_delay_max_ps``; 20.7 to 36.3 ps at tt, bounded by the project's row ``q_after_rck1g6_fall``). Putting those delays at every corner into the flow's input constraints waits for the flow
(signoff/pending: review2_case5_des_timing).
