# 042 tdd: rdat set and reset 8 ps apart

**Failure.** With rdat taken from a NOR SR latch (rdat = NOR(ccw, rdatb), rdatb = NOR(cw, rdat)), a reset
reached rdat one gate after ccw and a set two gates after cw. In bench/tdd_pulse.sp at tt, rdat crossed vdd/2
from 2.1 ps before to 5.9 ps after the rck rise. The setup side of the deserialiser then has to allow for the
earliest change and the hold side for the latest, so the 8 ps between them came off the timing margin.

**Cause.** A single-output SR latch is one gate faster on one of its two inputs.

**Fix.** ccw reaches the latch through two inverters (ccwd). Both changes now come 5.9-8.4 ps after the rck rise
(`rdat_settle_min_ps`, `rdat_settle_ps`), and sdly was re-timed on the latest of them (spice/sdly.sp header).
