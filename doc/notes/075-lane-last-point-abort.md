# 075 Lane bench: one run stopped on "timestep too small" at its last time point

Seen: `make -j2 lane-supplies` (tt, the cells of note 074): the run with TX 0.665 V and RX 0.735 V stopped with
"Timestep too small; time = 3.4125e-08, timestep = 2.5e-24: trouble with node vcal#branch", at exactly its stop
time (34.125 ns), so the bench failed. Its waveforms reach the stop time; measured from them
(`python3 bench/lane.py --corner tt --vdd-tx 0.665 --vdd-rx 0.735 --out build/run/lane-tt-tx665-rx735
--analyse-only`): 0 of 381 bits wrong, eye 114.5 mV. The other run (TX 0.735 V, RX 0.665 V) ended normally.

Cause (not proven): the last step, cut to land on the stop time, was tiny; at a step of 1e-20 s the capacitors'
currents are round-off, Newton does not converge on a 0 V source's current (abstol 1e-12 A) and the step is cut
further. Nothing in the circuit changes at 34.125 ns.

Fix: not made yet. To try: run the transient one TMAX past the stop time the analysis uses, so that no figure
depends on the last point, and see whether the abort still appears at the new end (the runner treats the message
as an error wherever it comes).
