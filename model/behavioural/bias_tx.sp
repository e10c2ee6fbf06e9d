* Behavioural stand-in of bias_tx (same ports as spice/bias_tx.sp): iin sinks into a 10 kohm load; fixed levels.
.subckt bias_tx vdd vss iin nbias pbias
Rin iin 0 10k
Vn nbias 0 0.35
Vp pbias 0 0.35
.ends bias_tx
