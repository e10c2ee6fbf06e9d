# 085 bench/des_latch.sp found no falling ck6g4r edge at ss_hot

**Failure.** `python3 -m toril.spicerun bench/des_latch.sp --corner ss_hot` failed its first measure `r_fall`
(no falling edge of ck1, the div's q, before the 170 ps stop time).

**Cause.** The bench released the div's reset at 10 ps and gave the first rck rise at 40 ps, 30 ps later. At
ss_hot the div does not recover from reset in 30 ps (the release path is the 1-fin reset inverter and the 1+1
fin stack of node a, doc/notes/055): the div lost the first edge. A one-des copy of the old deck at ss_hot
showed node a falling only at 59-81 ps, ck1 rising at 137.7 ps (second rck edge, 118.1 ps) and falling at
220.2 ps, after the stop time. The bench also clocked the div on rck's high pulses directly, the polarity of
the first-cut sdly; since the one-shot tdd the div runs on rckd, low for the pulse and rising at rck's fall.

**Fix (bench).** The div is clocked as in the receiver: an ideal rck of 18 ps pulses through sdly itself
(one sdly per div), so the div toggles at the rise of rckd, ~70 ps after the reset release. The first
measure takes the first rise of ck6g4r and the first fall after it, the run is 240 ps long, and the sanity
check is relative (rise within one UI of the first rck fall, fall one UI +-8 ps after the rise). No cell
changed. At ss_hot the bench now runs: ck6g4r rises at 107.1 ps and falls at 186.9 ps, setup 6.6 ps, hold
0.6 ps, window 7.3 ps (python3 -m toril.spicerun bench/des_latch.sp --corner ss_hot).
