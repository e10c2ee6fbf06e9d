# 039 Offset run at ss_hot: residual at V_L over 8 mV, and the +63 point does not converge

Seen: python3 bench/offset.py --corner ss_hot (100 samples, 44 CPU minutes) stopped with an ngspice error: the
servo operating point at code +63 failed gmin and source stepping on 13 samples (and at -63 on one), so the
bench printed no figures. Its log (build/run/offset-ss_hot/search/run.log) holds every sample's other points:
raw offset up to 54.9 mV, residual after calibration up to 4.6 mV at the full crossing level (0.2437 V) and
8.09 mV at V_L (0.1705 V), both schematic.

Cause: the residual at V_L is the comparator's offset change between vcal (rs, 0.218 V at ss_hot) and V_L,
47.5 mV lower, on top of the last step; at tt the same difference cost at most 2.1 mV on the first three samples.
The +63 failure is note 037's convergence problem.

Attempt 1: vcal moved to midway between the crossing levels, rs - 12.5 mV = 0.3094 vdd (spice/bias_rx.sp:
48k / 21.5k; 0.2057 V at ss_hot). On samples 1-10 (python3 bench/offset.py --corner ss_hot --samples 10,
before and after): residual at V_L 4.59 -> 4.29 mV, at the full level 2.48 -> 3.04 mV; the offset moves by
-3.0 mV (sd 1.4) from the full level to V_L at ss_hot, -1.7 mV at tt, and the trim LSB is 1.66 mV at ss_hot
against 1.08 at tt. The 100-sample run (python3 bench/offset.py --corner ss_hot) stopped on two failed points (note 081) and
printed no figures; its log holds the residual trip points of 100 samples at V_L and 99 at the full level
(sample 63's servo point failed): worst 6.76 mV at the full level (sample 82, code +37; 5.59 mV at V_L) and
5.59 mV at V_L, against 8.09 mV at V_L before, read from the log by hand, not by the bench.
The +63 point now comes from a dc path (note 081); it converged on samples 8 and 9, and failed on sample 82.
