# 047 sdly: a starved replica cannot delay a pulse by more than its width

**Failure.** The redesigned tdd (doc/notes/046) makes rck pulses of 15-22 ps. The first-cut sdly (the replica
of the old delay cell, 26 ps at tt, 35 ps at ss_hot), driven by an intermediate tdd whose ss_hot pulses were
16.0-19.8 ps, lost pulses at ss_hot: its rckd measures found no edge for the seventh and tenth pulses. A second try, a starved stage started by rck's falling edge and followed by three
inverters, placed rckd 52 ps after the rck rise at tt (sampling edge about 50 ps after rdat, against 17.9-37 ps):
the stages after the capacitor node, each driven by a slow ramp, took about 24 ps on their own.

**Cause.** A starved node that ramps for longer than its input pulse is pulled back before it switches
(doc/notes/044); with the pulse narrower than the wanted delay, a delay line of starved stages cannot work.

**Fix.** rck's own falling edge is already D after its rise, so sdly is three inverters (2, 3, then 5 fins, all
slvt): rckd rises on rck's fall and the divider toggles on that edge. In bench/tdd_pulse.sp, with a real div on
rckd, the divider's q edge comes 21.5-24.4 ps (ff_cold) to 28.1-34.9 ps (ss_hot) after rdat settles, inside the
17.9-37 ps of the own rows. rckd is low for the pulse width (at least 15.1 ps) and high for the rest of the UI.
With lvt in the first two inverters the ss_hot figure was 37.1 ps, over the row.
