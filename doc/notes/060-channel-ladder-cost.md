# 060 Channel ladder: the first cut was slower than it needed to be

Symptom: the first generated ladder (model/channel.sp, 20 sections, 4 skin R||L rungs a line a section, 4 dielectric
R-C branches on each of the 6 capacitors a node) took 19 s of ngspice for a 30 ns, 0.5 ps-step run of three driven
lines (about 1,100 unknowns), a noticeable extra on every corner's lane deck.

Cause: branch counts chosen for fit accuracy, not weighed against what they buy. The dielectric loss is only
about 0.017 dB of the 2.5 dB at 6.4 GHz (tan d = 0.005 over a 13 ps line), so 4 branches a capacitor were cosmetic;
4 skin rungs placed from 0.25 to 75 GHz were not closer to the scikit-rf model than 3 (the error is the fit's
ripple, not the section count: 40 sections changed it by < 0.02 dB).

Fix: N_SKIN = 3, N_DIEL = 3 (toril/channel.py). Same run: 13-15 s. Ladder against model, pads excluded
(python3 -m toril.channel --report, .ac): the ladder loses 0.04 dB more at 6.4 GHz, differs by at most 0.09 dB
up to 30 GHz and by 0.2 dB at 40 GHz (outside the 0.5-30 GHz fit). The pulse test (tests/test_channel.py) still
passes with margin.
