# 076 Lane bench: four Newton iterations a time point, and what sets the deck's cost

Seen: the lane deck of note 073 (KLU, gear 2, TMAX 2 ps, reltol 1e-3, abstol 1 pA, vntol 1 uV) took 12166 Newton
iterations for 3032 time points in an 8-word run at tt, 4.01 a point, with one point rejected (`rusage all` after
`tran`). The devices' load took 225 of the transient's 244 s: 18.5 ms an iteration for 1574 BSIM-CMG instances,
about 12 us an instance (`python3 bench/lane.py --corner tt --words 8`, with `rusage all` added).

Causes:
1. Points. 3032 points in 6.01 ns, where steps of TMAX alone would make 3005: the truncation-error control hardly
   ever cuts a step, so trtol and chgtol can't lower the count; TMAX sets it, and with it the accuracy (note 072).
2. Iterations. ngspice accepts a point from its second iteration on, and the first starts from the last point's
   solution (ngspice's src/maths/ni/niiter.c and src/osdi/osdiload.c, read): the OSDI load has no predictor, no
   bypass and no device convergence test, so only the node and branch tests decide. A chain of 40 inverters
   (2-fin slvt, 0.5 fF each, 80 BSIM-CMG instances, a 6.4 GHz B-source clock) took 3.54 iterations a point at
   TMAX 2 ps and 2.99 at 0.5 ps; with reltol 1e-2, or reltol 3e-2, abstol 1 uA and vntol 1 mV, 3.04 and 2.98.
   Where a node moves, a point costs 3 iterations; the lane's 4.0 is that floor plus the points where a node's
   first guess is far off.
   On the lane (8 words, tt): vntol 1e-4 and abstol 1 nA (the tests on nodes near 0 V and on the small source
   currents such as vcal's) gave 3.82 a point; reltol 3e-3, 3.91; reltol 1e-2 with them, 3.48; reltol 3e-2,
   abstol 1 uA, vntol 1 mV, 3.10. None moved a figure by more than 0.06 ps or 0.04 mV: each point converges far
   past the test that stops it.
3. The bench's B-sources depend on time only (no Jacobian term): the chain driven by one takes 2.99 at 0.5 ps.
4. Per iteration: with `.options bypass=1` the chain's output was the same to the last digit, in the same 5352
   iterations, and its CPU time within the spread of repeated runs (3.7-5.5 s with either setting): the OSDI
   devices do not honour bypass; no option tried here cheapened a BSIM-CMG evaluation.

Fix (bench/lane.py): reltol 3e-2, abstol 1 uA, vntol 1 mV, and TMAX 2.25 ps. Whole runs at tt, side by side on the
same machine: the deck before took 70246 iterations for 17097 points (4.11 a point) and 1409 CPU s for 424 bits
(3.32 s a bit; its waveforms are build/run/lane-int2-tt's to the last digit; ngspice's `rusage` counted the
transient twice in this aborted run, the total is 70246); this deck 49041 for 15192 (3.23) and 990 s (2.33 s a bit,
30 % less), every figure within 0.03 ps and 0.3 mV. At ss_hot 46665 iterations, 936 CPU s (2.21 s a bit) against
1430 s (3.37) for the deck before, the figures within 0.12 ps and 0.3 mV (note 073 for the tables and commands).
The deck before stopped on "timestep too small" at its last point (vcal's current, note 075; 303 iterations there);
with abstol 1 uA the runs end normally. The stand-ins of model/behavioural/ keep the deck before: their figures
moved by up to 2.9 ps with these options.

Open: the aim of 2 CPU s a bit is not met. Under the accuracy kept (0.3 ps, 1 mV against the deck before), the
cost is points times iterations times ~20 ms: 3 iterations is the floor, and the step is held near 2 ps; 2.5 ps
(966 against 1052 CPU s for 2.25 ps, run side by side at tt) moved the eye by 0.81 mV. Below that needs a cheaper
device evaluation (the OSDI load evaluates every instance at every iteration) or a predictor in the simulator,
neither an option of the deck.
