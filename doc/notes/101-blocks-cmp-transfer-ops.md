# 101 blocks: the comparator's transfer costs a cold operating point a code

**Failure.** The trim transfer (trip at each of the 127 codes, servo inp - inn = 10 (vdd/2 - out)) took 57 CPU s
at tt and 48 s at ss_hot in `cmp_transfer` (`python3 bench/blocks.py --corner tt --parts cmp`): 126 of the 127
operating points fell back to gmin stepping although each starts from the code-0 .nodeset. The sensitivity
points (111 devices, +5 mV delvtrand each, the same nodeset) take 0.02 s each.

**Cause.** The nodeset holds the trim decoder's and DAC's nodes at code 0; at any other code some of them sit at
the opposite rail, Newton from there fails and ngspice restarts with gmin stepping (0.4 s a point).

**Tried.** (1) One `dc` sweep of a voltage that sets the seven code lines through B-sources (floor of the code):
the sweep stopped at code 52 ("trouble with node iin"). (2) The same with the lines moving linearly between
neighbouring codes in 4 or 16 sub-steps: still one gmin stepping a code and 143-246 CPU s. (3) A nested sweep
of the differential (servo open) about each code's predicted trip: stopped at code -47. (4) The servo with the
predicted trip added: 126 gmin steppings again. B-source code lines made every point slower; plain DC sources
changed by `alter` are kept.

**Fix.** None yet: the transfer stays at one operating point a code (about 50 s of the budget).

**Later.** Each code's circuit now carries its own nodeset, put together from the three ends and the decoder's
switch-level logic: no gmin stepping, 7 to 11 CPU s for the 127 codes (doc/notes/190).
