# 163 model bench at ss_cold: the comparator walk deck stops at its first time point

**Failure.** `python3 bench/model.py --corner ss_cold --out build/run/model-ss_cold` (cells of main after
doc/notes/160 and 161, the comparator of main at the time) exits 1 in the blocks bench: "ngspice run in
build/run/model-ss_cold/blocks/cmp_walk failed (exit 0): ... Timestep too small; simulation(s) aborted",
ngspice's log: "Transient op failed ... TRAN: Timestep too small; initial timepoint: trouble with node
xbias.inx". No model figure at ss_cold (timing_margin not run), as in doc/notes/133.

**Cause.** Not found here. The node is inside bias_rx, which neither tdd nor sdly touch; the deck stops at the
initial time point, before any of the receiver's back end switches.

**Fix.** Open: the walk deck's operating point at ss_cold belongs to the blocks bench and bias_rx. Until then
the model's timing margin is known at four corners (doc/notes/162 gives the back end's own figures at five).

**Found afterwards.** The deck's operating point fails under the lane's loose tolerances (reltol 3e-2, abstol
1 uA, vntol 1 mV): gmin and source stepping both fail at ss_cold, with KLU and with Sparse 1.3 alike. Under the
default tolerances Sparse converged (dynamic gmin stepping) and KLU did not; once bias_rx's dbias mirror became
4-stacks (doc/notes/166) it was the other way round. bench/blocks.py now solves the walk's operating point first
under the default tolerances, trying Sparse, then KLU, then rshunt 1e8, and starts the walk from it with every
node held by .ic, as the lane deck does. `python3 bench/model.py --corner ss_cold --out build/run/m2-ss_cold`:
timing_margin 0.267 UI (model), the walk's operating point by Sparse.
