# 070 Lane bench: the TX common-mode loop took 30 ns to settle from power-up

Seen: the lane at tt with the transistor driver (`python3 bench/lane.py --behavioural
cmp,bias_rx,wta,tdd,sdly,div,des`) gave 0 bit errors but an eye of 50 mV. The wires' common mode rose from 0 to
0.55 V by 8 ns and came back to 0.24 V only by about 35 ns; the eye's single sampling phase saw the whole drift.

Cause: the run started from all nodes at 0 with a 100 ps supply ramp (`uic`). The line network has no DC path
but the sinks, so its ~11.6 pF (term's 10 pF, pads, lines) charge from the 2 mA source while the CM loop's
integrator (1 pF through 10 kohm) winds up, then overshoots and recovers slowly. A full DC operating point of the
lane did not converge (500 s, then "timestep too small"), as the comparators' note 031 predicts.

Fix (bench, not cell): bench/lane.py first solves the operating point of the driver, channel and termination
alone (state A, as while tx_rst holds the encoder; under 1 s) and starts the lane run from those node voltages
as initial conditions, every other node at 0. The power-up settling of the loop itself is a property of drv to
look at with the training sequencer (it is far below the link's training time).
