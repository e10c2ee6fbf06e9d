# 223 rx_timing stopped in its operating point: the one-shot's loop has a second DC point

**Failure.** `python3 bench/rx_timing.py --corner ff_hot` stopped twice with "Transient op failed, timestep too
small ... trouble with node iin_26" (after 609 and 152 CPU s, two of the sizings of doc/notes/222), while the same
cells passed at the other corners; single copies on bench/tdd_pulse.sp failed the same way at ss_hot for three
other sizings (set devices 14 fins; m's gate tied through a 1-fin device), "trouble with node dbias".

**Cause.** rck -> (D's switch) m -> rst -> (reset device) rck is a loop of three inversions. Beside the rest
state (rck low, held by the keeper; m at vdd; rst low) it has a DC point with every node near mid-rail, as a
ring oscillator has. Gmin and source stepping then fail or, with a different nodeset, land on it: with m held
at vdd by .ic the run started in a wrong state (-229 ps widths). The 8-stack diodes and the gate capacitor on m
(singular-matrix warnings at its internal nodes during gmin stepping) changed which sizings met it, not the
cause: without the gate the failing deck converged, and so did it with the gate and rck held low by .ic.

A second part is bias_rx's under the deck's loose Newton tolerances (reltol 3e-2, abstol 1 uA, the lane's):
bias_rx alone with those options settled at cbias = 1.59 V at ss_cold (0.326 V with the old 2-stack sink, and
0.325 V with the new one at the default tolerances, `python3 -m toril.spicerun bench/bias_rx.sp --corner
ss_cold`); a .nodeset of the stacks' nodes at their tt values made it worse (ss_hot and ff_hot too).

**Fix (part).** spice/tdd.sp holds rckk at vdd by `.ic v(rckk)={vdd}` while the operating point is solved: the
single-copy decks that had failed converge from the rest state, and the transient starts from it as before.
**Open.** With it, `python3 bench/rx_timing.py --corner ff_cold` on the final cells still stopped in its
operating point ("trouble with node iin_0", 297 CPU s); the same deck with 10-fin set devices had passed.
Not done: the mismatch deck's operating point solved at tight tolerances (or held by .ic from a nominal
pre-run, as the lane deck does) before its transient at the lane's tolerances; a loop without a second DC
point.
