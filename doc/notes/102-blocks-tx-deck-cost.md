# 102 blocks: the transmitter deck's cost and its tolerances

**Failure.** The `drv` deck of bench/blocks.py (txck + ser + enc + drv + bias_tx on the lane's bench clocks,
56 bits of PRBS7, pads held at the loaded network's common level) took 107 CPU s at tt and 85 s at ss_hot with
KLU, default tolerances and a 1 ps step limit (`python3 bench/blocks.py --corner tt --parts drv`): a third of
the measurement's 300 s budget.

**Cause.** 2549 time points and 9766 Newton iterations, 2068 of them in the operating point (the whole
transmitter from zero with tx_rst high); matrix load (the devices) 48 of 52 s.

**Fix.** The lane deck's own options (bench/lane.py: reltol 3e-2, abstol 1 uA, vntol 1 mV, step limit
2.25 ps, doc/notes/076): 52 CPU s for the same 56 bits at tt, enc-to-pad delay 41.98 against 41.58 ps, duty
error -1.02 against -0.87 ps, symbol jitter 3.85 against 3.80 ps peak-peak (the 0.4 ps in the delay is a
latency, common to every symbol). Then 40 bits (the fewest allowed for this deck): 29-38 CPU s at tt, ss_hot, ss_cold.
The duty error of 40, 48 or 56 bits differs by up to 0.6 ps (tt: -1.56, -1.00, -1.01 ps at the pads): the
pattern-dependent delay (5.8-7.6 ps between the fastest and slowest edge) does not average out in 20 intervals
of each parity, so the duty error carries about that uncertainty.
