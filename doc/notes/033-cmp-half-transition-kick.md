# 033 Half transitions: a common-mode step becomes a false differential kick

Symptom: bench/cmp_delay.sp, first full run: delay spread 6.0 ps (budget 4). A rise from the two-low-wires
state (one wire rising, "hr") took 18.5 ps and the mirrored fall ("hf") 14.7 ps at 75 mV; with Np3/Np4
cut to 8 fins the sign turned (hf slower by 4.8 ps at CM 0.225 V).

Cause: in a half transition the inputs' common mode moves by half the step (40-80 mV in 20 ps). The charge
of the pair's common source node (tail drain + pair sources, ~3 fF) comes out of both pair currents
alike, a common-mode dip. The decision stage is single-ended: the d2 path reaches x through one mirror
(N4), the d1 path through two (N3, Np3/Np4). The dip arrives at x twice, with opposite signs, one p-node
delay apart: a differential kick ~ tau_p * d(dip)/dt, whose sign depends on which path is faster.

Fix (first cut): Np3/Np4 sized between the two signs. With the final 30-fin tail: 10 fins 4.7 ps, 12 fins
4.3 ps, 11 fins 3.4 ps spread at tt over 28 cases (half transitions from V_L = 0.15-0.225 V), worst delay
16.4 ps (python3 -m toril.spicerun bench/cmp_delay.sp --corner tt). Open: the balance is a sizing, not a cure, and will move over
corners; the cure is a symmetric decision stage (both paths through the same number of mirrors, or a
differential x/xb pair) or a smaller common-source node.
