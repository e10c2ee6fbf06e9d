# 070 Lane bench: the wires' common mode collapsed at the start of every run

Seen: the lane at tt with the transistor driver gave an eye of 50 mV where the driver's own bench gave 127 mV.
From all nodes at 0 (`uic`, 100 ps supply ramp) the common mode rose to 0.55 V by 8 ns and came back to 0.24 V
only by about 35 ns. With the driver, channel and termination started at their operating point instead (node
voltages from a DC pre-run, as `.ic`), it still fell from 0.23 V to 0.03 V within 2 ns and recovered by 8 ns;
the recovered clock was missing for the first 2.6 to 5.3 ns and, with the start-up shortened, 18 of 381 bits
were lost (`signoff sim signoff/toril.toml lane --corner tt`).

Causes: (1) from all nodes at 0 the line network's ~11.6 pF (term's 10 pF, pads, lines) charges from the 2 mA
source while the CM loop's integrator winds up, then overshoots and recovers slowly; (2) with `uic`, `.ic` sets
node voltages only: every inductor of the channel ladder started at 0 A while the operating point has 2 mA and
-1 mA in the lines, so the lines rang and the common mode was dragged down for nanoseconds. A full DC operating
point of the lane did not converge (500 s, then "timestep too small"), as the comparators' note 031 predicts.

A first fix started the run (`uic`) from the pre-run below, with the channel inductors' currents set by
`alter ... ic`: the common mode still fell to 0.03 V within 2 ns, recovered by 8 ns, and 18 of 381 bits were lost
at tt. Under `uic` every transistor's internal nodes (BSIM-CMG's n.DEVICE#di, #si, #t) start at 0 V whatever the
terminals' `.ic`, and ngspice refuses `.ic` on them; the kick of those nodes upset the driver's loop.

Fix (bench, not cell): bench/lane.py first solves the operating point of the lane with the transmitter in reset
(the whole tx with its clocks low, the channel, term, the three comparators and bias_rx) and gives its node
voltages to the lane run as `.ic`, without `uic`. ngspice then holds those nodes while it solves the rest of the
lane's operating point (the receiver's logic, every internal node, the inductors' currents) and releases them at
t = 0. At tt (`python3 bench/lane.py --corner tt --words 14`) the common mode at the receiver stays at 0.222 to
0.230 V from t = 0, the first recovered-clock pulse comes at 0.84 ns, and the eye is 125 mV where the `uic`
start gave 54 mV. The power-up settling of the CM loop from all nodes at 0 (cause 1) is a property of drv to
look at with the training sequencer; it is far below the link's training time.
