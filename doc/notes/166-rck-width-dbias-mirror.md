# 166 lane at ff_hot: rck 14.70 ps, under the specification's 15 ps, after the start-pulse change

**Failure.** With tdd's start pulse ended before the reset (doc/notes/164, 2.0 fF) and wta's set delay matched
(165), the lane at ff_hot (`python3 bench/lane.py --corner ff_hot --out build/run/l2-ff_hot`, schematic) gave
rclk_width_min_ps 14.70, under the specification's 15 ps (row rclk_width_min), with 0 of 381 bits wrong; ss_cold
gave 21.38 ps against the project's own 22 ps. The blocks bench gave 15.06 and 21.68 ps.

**Cause.** Two parts. The capacitor-timed share of the width now follows bias_rx's dbias current, which moved
from 10.60 uA at ff_hot to 9.57 uA at ss_cold (`python3 -m toril.spicerun bench/bias_rx.sp --corner C`): the
sink's drain pd and the mirror's output follow vdd while their references do not, and the 2-stacks let the
current follow them (about 5 %/0.1 V). The rest of the width is logic after D, slower cold than hot.

**Tried** (blocks bench rx_back, ff_hot / ss_cold rck width in ps): 2.07 fF: 15.23 / 21.98; D's switch 32
fins: 15.77 / 22.54; both: 15.94 / 22.83. Each moves ss_cold more than ff_hot (about 1.6 times).

**Fix.** bias_rx's PMOS diode and mirror for dbias as 4-stacks of 6 fins (9.64-10.40 uA over the five corners)
and 2.10 fF in tdd: blocks bench 15.50-15.58 ps at ff_hot, 20.68-20.79 ps at ss_hot, 16.42-16.72 ps at ff_cold
(`python3 bench/model.py --corner C --out build/run/m4-C`); model timing margin 0.230 UI at ff_hot, 0.239 at
ss_hot, 0.255 at ff_cold. The lane's figures are in the datasheet, section 4. The 1 ps aimed at on both sides of
15-22 ps is not reached (signoff/pending: rck_width_room).
