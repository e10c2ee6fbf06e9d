# 082 Calibration with the far transmitter off found a different code at ss_hot: the bench's pads

Seen: the offset bench now reruns the search with the pads at 0 V (far transmitter unpowered) wherever a read
at 0 V differs from the read with the pads at the full crossing level. `python3 bench/offset.py --corner
ss_hot --samples 10` (schematic, vcal at 0.3094 vdd): reads differ on 5 of 10 samples; codes found on / off:
sample 3 +9 / +8, sample 4 -20 / -21, sample 7 -6 / -7, sample 8 -3 / -4, sample 10 +1 / -1
(cal_far_tx_off_code_diff = 2; the design review's M4 asks for the same code within 1 LSB).

First guess (not the cause, see below): with the pads at 0 V, the off pass switches (nmos_slvt 4 fins, gate at 0 V, one side at
vcal ~0.21 V, the other at 0 V) leak at 105 C into ip and in against the tie switches (nmos_lvt 1 fin, a few
kOhm at ss); the two sides' leakages differ by mismatch. All four one-code moves go the same way. Sample 10's
trip at vcal lies within an LSB of code 0: a shift of a fraction of an LSB flips the search's direction, and the
search stops one code past the toggle on either side, so the codes differ by 2.

Cause: the bench. Its dif source was a pwl of the end path's sweep variable, which sat at 0 outside that sweep,
where dif was -60 mV; so during every calibration read the pads were not at one level but 30 mV below and above
it (with the far transmitter "off", at -30 mV and +30 mV: one nmos pass switch then sees 30 mV of gate drive).
Read from the bench's fixture (git a1555d6, bench/offset.py: `Bdif ... pwl(v(ph),0,-0.06,...)`) and confirmed
on sample 3 at ss_hot: with both pads at 0 V, the read at code 8 is high both from an operating point and after
20 ns of transient (out 0.373 V; the old bench read it low), as with the pads at the crossing level.

Fix: the bench holds dif at 0 during every calibration read (bench/offset.py since note 084). With it, no read
at 0 V differs from the read at the crossing level on 20 samples at ss_hot (`python3 bench/offset.py --corner
ss_hot --samples 20`); the whole runs are in the datasheet, section 7. The comparator is unchanged.
