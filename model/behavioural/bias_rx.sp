* Behavioural stand-in of bias_rx (same ports as spice/bias_rx.sp): fixed levels.
.subckt bias_rx vdd vss iin cbias dbias vcal
Rin iin 0 10k
Vc cbias 0 0.35
Vd dbias 0 0.35
Vv vcal 0 {0.3094*vdd}
.ends bias_rx
