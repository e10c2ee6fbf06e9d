# 054 des: the sampling latches closed their two sides up to 8 ps apart

**Failure.** The first des made c6b = not ck6g4r and c6 = not c6b, with a 2+2 fin input stage. Its setups ran
from -0.5 to 9.4 ps and its holds from -8.7 to 1.2 ps over the four cases (ck6g4r edge x rdat direction): a
10.6 ps window where a 3 ps one is possible, and a sampling point that moved with the data direction.

**Cause.** A C2MOS latch closes its p side (a falling rdat) with one clock phase and its n side (a rising rdat)
with the other. c6 trailed c6b by one inverter (4-5 ps), and the slow 1-fin c6b ramp throttled the p side early;
the p side (two p fins in series) was also 2-4 ps slower than the n side.

**Fix.** c6 comes from ck6g4r through its own two fast inverters (c6m, c6) and c6b through one slow 1-fin
inverter (pmos rvt, nmos lvt); the input p side has 3 fins. The sizes were chosen on a stage-1-only copy of
des in bench/des_latch.sp (same results as the whole cell), with ck6g4r driven by a div, not by an ideal source
(an ideal 6 ps ramp had given a different balance). Now (python3 -m toril.spicerun bench/des_latch.sp
--corner tt): setup -0.5..2.3 ps, hold -1.6..1.2 ps, des_window_ps = 3.4.
