* Behavioural stand-in of drv (same ports as spice/drv.sp): +2 mA into the high wire, -1 mA from each low wire,
* 25 fF of output capacitance a pad, and a common-mode loop (1 mS on the pads' average toward 0.225 V).
.subckt drv vdd vss sa sb sc nbias pbias pa pb pc
Bpa 0 pa I = 3m*lv(v(sa)) - 1m + 1m*(0.225 - (v(pa)+v(pb)+v(pc))/3)
Bpb 0 pb I = 3m*lv(v(sb)) - 1m + 1m*(0.225 - (v(pa)+v(pb)+v(pc))/3)
Bpc 0 pc I = 3m*lv(v(sc)) - 1m + 1m*(0.225 - (v(pa)+v(pb)+v(pc))/3)
Cpa pa 0 25f
Cpb pb 0 25f
Cpc pc 0 25f
.ends drv
