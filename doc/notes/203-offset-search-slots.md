# 203 offset bench: shorter slots in the search read a toggle one code early

**Failure.** With the search's reads more than one code before the predicted toggle in 0.1 ns slots (0.2 ns
before), four comparators of 100 at tt found a code one away from the one found before the change
(`python3 bench/offset.py --corner tt`, samples 16, 30, 71 and 79), against two (30 and 79) with 0.2 ns slots
and two full slots before the toggle. Samples 16 and 71 read high at -10 and -14 in the search, while an
operating point with cal asserted at those codes gives out 0.324 V, low (by hand, decks not kept).
Two other tries gave no saving on the search transient: TMAX 40 ps instead of 20 ps (5.9 against 5.2 CPU s on
three samples) and 50 ps control edges instead of 20 ps (13.3 s).

**Cause.** Each code step kicks the bias line, which recovers over about a nanosecond (note 084); ten steps in
1.2 ns left the trip point a fraction of an LSB off at the 0.5 ns read before the toggle. All four comparators
lie within about 0.05 mV of a code boundary at vcal (out 0.324-0.351 V at the operating point), where any
change of the read timing can move the toggle. The transient's cost follows its length, not its events: about
14 ps a time point (LTE, not TMAX, sets the step) and 2.8 Newton iterations a point, nearly all of it the
BSIM-CMG load (sample 4's search at tt: 721 points, 2008 iterations, 2.76 of 3.05 s in the matrix load).

**Fix.** The far codes keep 0.2 ns slots and the four codes before the predicted toggle 0.5 ns, as the four
codes before the guess were read in the search before the change (bench/offset.py: SLOT_FAR, NEAR). With two
such codes (and the reads at 0 V in a transient of their own, doc/notes/204), sample 90 at tt and samples 5
and 16 at ff_hot still found the neighbouring code (operating points at ff_hot: out 0.356 and 0.357 V at the
old code, low against 0.3675 V); with four, every code found at tt equals the one before the change, and at
ff_hot every one but sample 5's (doc/notes/200).
