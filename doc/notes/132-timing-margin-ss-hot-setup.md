# 132 timing margin: ss_hot's setup side still 1.6 ps short after the des latch fix

**Failure.** With des's sampling latches balanced (doc/notes/130), the lane bench's model part
(`python3 bench/lane.py --corner C --out build/run/lane-d1-C`, model_* figures, ps):

| corner | hold | setup | divider | timing_margin UI | des setup / hold |
|---|---|---|---|---|---|
| tt | 18.22 | 25.29 | 28.35 | 0.233 | 3.0 / 1.0 |
| ss_hot | 23.77 | 14.02 | 16.66 | 0.179 | 2.0 / 1.0 |
| ff_cold | 15.67 | 31.59 | 35.04 | 0.2006 | 3.0 / 0.5 |
| ff_hot | 16.70 | 29.23 | 32.11 | 0.214 | 3.0 / 0.5 |
| ss_cold | not run (doc/notes/133) | | | | |

At ss_hot the hold side has 8 ps to spare, at ff_cold 0.07 ps: the sampling edge after rdat (per
transition) is 25.77 ps at ss_hot and 18.67 ps at ff_cold, and no shift common to both corners meets both rows.

**Tried** (each on a copy of spice/sdly.sp; sampling edge after rck from the blocks bench's rx_back deck):
1. A later edge from an RC in sdly, and one inverter behind a large RC: doc/notes/131.
2. sdly's first stage pulled up through a current source mirrored from bias_rx's dbias (the way tdd's D is
   timed by a current), meant to hold its delay while the gates slow down: current source 6 lvt fins: tt
   +4.76 ps; 10 fins: tt +2.34, ss_hot +2.69 (min) / +2.82 (max), ff_cold +2.29 ps. Later at every corner,
   most at ss_hot: the mirrored current falls at ss_hot. The blocks bench's div_low and des_win decks and
   bench/des_latch.sp tie sdly's bias to 0, so the cell also broke those decks ("the widest case does not
   toggle cleanly"). Reverted.

**Cause.** ss_hot's setup side = shortest decision interval at 1e-12 (58.44 ps in this run) + rck delay
spread over the transition kinds (-9.90) + earliest rdat change (31.25) - latest sampling edge (64.77) - des
hold (1.0). The spread of rck's delay (9.9 ps) and the sampling edge's spread over edge kinds (3.9 ps) take
13.8 ps of it; the des window is now 3 ps.

**Fix (open).** The spread of rck's delay over the six transition kinds in wta/tdd (cells outside this
change), or a sampling edge whose delay after rdat slopes less over the corners than three gates do. Listed as a
miss of row timing_margin at ss_hot.
