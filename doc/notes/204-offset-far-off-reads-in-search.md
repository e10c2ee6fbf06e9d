# 204 offset bench: reads at 0 V inside the search moved its toggle at ff_hot

**Failure.** With the reads at 0 V (far transmitter unpowered) taken inside the search transient (cal rising
with the pads at 0 V, a read, the pads to the full crossing level; at the predicted toggle and the code before
it the pads to 0 V for one more read), five comparators of 100 at ff_hot found a code one nearer zero than the
search before the change (`python3 bench/offset.py --corner ff_hot`, samples 5, 15, 16, 54 and 63; none at
ss_hot, ss_cold and ff_cold, two marginal ones at tt). Operating points with cal asserted and the pads driven
(by hand, decks not kept) put four of them on the old code: sample 15 reads low at -1 (out 0.361 V against
0.3675) and high at -2, sample 54 low at -3 (0.354 V), so the new search read high one code early, on trip
points 0.3 to 0.4 mV from the boundary by the servo points at vcal.

**Cause.** A step of the pads couples through the pass switches into ip and in, which the tie switches hold at
vcal; vcal (48k parallel 21.5k with 100 fF in bias_rx) recovers with a time constant of 1.5 ns, so the reads
with the pads driven that followed within 0.5 to 1.5 ns saw the common mode still moving, and the trip point
follows the common mode (note 142). The search before the change never moved the pads after cal rose.

**Tried.** The reads at 0 V and with the pads driven as operating points with cal asserted, grouped by code
like the trip points: the comparator's output at a rail made each run's first point take gmin stepping, 0.1 to
1.5 CPU s a run (17 s for twelve samples at ff_hot from a nodeset composed of the nominal comparator held high
or low, 37 s from the servo state's), more than the transient it replaced.

**Fix.** The search keeps the pads at the full crossing level throughout, as before, and the reads at 0 V run
in their own transient for every sample (bench/offset.py: off_reads, the run far_off), as the trip run took them
before: cal rises with the pads at 0 V, a read at code 0, the code found less one after the bias line's 2 ns,
the code found. The codes found at ff_hot are then the old ones (doc/notes/200).
