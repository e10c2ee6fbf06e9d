# 201 offset bench: a servo operating point after a change of code takes gmin stepping

**Failure.** Trip points as servo operating points in one ngspice run, the code changed between them: each point
at a new code took 1.0 to 1.4 s of dynamic gmin stepping (sample 1 at tt, codes 0, +5, -12, +30, +63, -63:
0.045 s at code 0 from the nominal servo state's `.nodeset`, 1.0-1.4 s at each of the others). A short transient
that walks the code lines there first, then the operating point, still took 0.4-0.7 s a point. A `.nodeset` of
every node from a transient of the nominal comparator held at the code (dif at the nominal trip point, out
still slewing at 0.098 V) took 7.9 s on its first sample. 100 samples at five codes each would have cost more
than the transients they replace.

**Cause.** Note 037's: the decoder and the switched-off DAC stacks swing rail to rail with the code and only off
devices define some of them, so Newton from a neighbouring code's solution does not converge. A transient's
dump holds those nodes right, but its analog nodes (out, x, p, d1, d2, the inputs) sat far from the servo's
balance point.

**Fix.** One ngspice run a code (a run starts in under 0.1 CPU s), its `.nodeset` composed from the nominal
comparator: the digital and DAC nodes from a short transient that visits the codes wanted (0.1 ns at each,
every node written by wrdata), the analog nodes, those that move by 10 mV or more between the start state and
the servo state, from the servo state's operating point (bench/offset.py: stair, composed). The first sample's
point then takes 0.02 s, and each later one starts from the one before (sample 1-3 at code 13, tt: 0.055 s for
the three). A sample whose point does not lock runs again from the servo state's nodeset alone; none did in the
runs of doc/notes/200 (servo_points_rerun = 0).
