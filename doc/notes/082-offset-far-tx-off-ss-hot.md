# 082 Calibration with the far transmitter off finds a different code at ss_hot (open)

Seen: the offset bench now reruns the search with the pads at 0 V (far transmitter unpowered) wherever a read
at 0 V differs from the read with the pads at the full crossing level. `python3 bench/offset.py --corner
ss_hot --samples 10` (schematic, vcal at 0.3094 vdd): reads differ on 5 of 10 samples; codes found on / off:
sample 3 +9 / +8, sample 4 -20 / -21, sample 7 -6 / -7, sample 8 -3 / -4, sample 10 +1 / -1
(cal_far_tx_off_code_diff = 2; the design review's M4 asks for the same code within 1 LSB).

Cause (not proven): with the pads at 0 V, the off pass switches (nmos_slvt 4 fins, gate at 0 V, one side at
vcal ~0.21 V, the other at 0 V) leak at 105 C into ip and in against the tie switches (nmos_lvt 1 fin, a few
kOhm at ss); the two sides' leakages differ by mismatch. All four one-code moves go the same way. Sample 10's
trip at vcal lies within an LSB of code 0: a shift of a fraction of an LSB flips the search's direction, and the
search stops one code past the toggle on either side, so the codes differ by 2.

Fix: not done (the run time came first). Candidates: a wider tie switch (lower resistance against the leak),
a stacked or higher-threshold pass switch (less leakage at 0 V), and judging M4 by the residual the off code
leaves at the crossing levels rather than by the code.
