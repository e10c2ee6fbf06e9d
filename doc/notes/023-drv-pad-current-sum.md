# 023 drv: 0.36 mA leaves the bundle for ~20 ps at each edge (open)

**Finding.** The current-steering driver conserves each tail's current, so ia+ib+ic = 0 in steady state and
through any skew between the source and sink groups. bench/o2_driver.sp still prints
pad_current_sum_max_ua = 362 at tt (review O2 put the first driver at ~1 mA). Waveforms show a +-0.35 mA
spike in the 20 ps of the switch and a -0.1 to -0.3 mA tail that decays with the old high wire's pad.

**Cause.** (1) Sink 2 moves onto the wire that was high: its tail t2 follows that pad up by ~70 mV, and the
sink, at |Vds| ~0.1 V (all the headroom left, note 022), gives ~17 % more current per 80 mV (DIBL; sweep of
nmos_lvt, one fin at Vgs 0.35 V, Vds 0.10 -> 0.18 V: +17 %; a scratch run, not kept as a bench). The source sees the mirror image (ts dips 40 mV as it lands on the low wire) and
cancels part of it; its switch is nearer saturation, so less. (2) The tails' own charge (ts 40 mV, t1/t2
70 mV on ~15-25 fF) and the switches' gate-drain kicks.

**Next cut.** Keep the sink tails still: drive the NMOS switches' gates to a regulated on-level (~0.45 V,
from a replica) instead of vdd, so each on-switch is a cascode at the low pad; or balance the source's
and the sinks' output conductance. The CM it leaves is small: cm_ripple_pp_mv = 2.2 at rs in steady
data with Ct = 10 pF.
