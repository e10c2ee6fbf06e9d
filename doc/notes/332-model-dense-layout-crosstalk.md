# 332 model: the dense layout misses the 6 mV crosstalk budget at every corner

**Failure.** In the dense layout (a ground line every two lanes) the model's FEXT crosstalk on a comparator's
difference, both neighbours summed at the worst phase and bits, is 8.77 mV at tt, 6.09 at ss_hot, 6.65 at
ss_cold, 10.84 at ff_hot and 11.22 mV at ff_cold against the 6 mV budget of TORIL lane architecture (Model with
neighbours), and 5.96 mV at ss_hot with doubled wire loads (`python3 bench/model.py --corner C`, model on the
blocks of each run, figure xtalk_fext_dense_mv). With it the timing margin falls to 0.204 UI at ss_hot and to
0.139 UI with doubled wire loads there, below the stretch row's 0.15 UI.

**Cause.** Neighbour 1's C lies 2 µm from the victim's A with no ground line between. At 6.4 GHz its
transimpedance onto the victim's C−A is 3.95 Ω, against 0.15 Ω from the nearest aggressor wire in the shielded
layout, so A−B and C−A take almost all of it (B−C 0.9 to 1.8 mV). The three-phase code cancels little of a
coupling that one wire pair dominates (1.32 to 1.37 times less than three NRZ lines, datasheet section 16.6).

**Fix.** None in the dense layout: the shielded layout stays the plan of record (0.30 to 0.55 mV, the row
xtalk_fext), and the dense layout is given in the datasheet only (section 16.3). A dense bundle would need a wider
space between the two unshielded lanes of a pair, which was not modelled.
