# 031 Operating point of many comparators does not converge

Symptom: bench/cmp_delay.sp (28 comparators and bias_rx) stopped at the transient's operating point:
"Dynamic gmin stepping failed", "True gmin stepping failed", "source stepping failed", every node NaN,
after 2-5 minutes. One comparator alone converges only through dynamic gmin stepping; two converge;
12 identical static instances with ideal bias already fail (also with the trim DAC removed).
Not fixed by .nodeset on the bias lines, itl1/gminsteps/srcsteps, noopiter, gmin=1e-10, KLU, or rshunt=1e12.

Cause: the comparator has many nodes held only by off or near-off devices (decoder stack nodes, the DAC's
switched-off 4-stacks, the sign switch's idle side); with no voltage limiting in the OSDI BSIM-CMG the first
Newton steps go far out, and the chance that one instance fails grows with the instance count.

Fix (benches): `.options rshunt=1e9` (1 GOhm from every node to ground, <= 0.7 nA a node, far below the
1 uA trim LSB current): 12 instances converge in 15 s; bench/cmp_delay.sp (28 cases) runs in ~3.5 min. A power-up transient
(vdd ramped from 0 with `uic`) also works but needs .ic on the bias lines (cbias settles in ~16 ns from 0).
Open: the lane deck (bench/lane.py) will hold three comparators and must carry the same option.
