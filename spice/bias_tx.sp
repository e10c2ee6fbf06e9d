* bias_tx: bias of the TX line driver (drv) from the bench current.
* iin:   the bench draws 25 uA from the measured supply into iin (an ideal current source from vdd to iin).
* nbias: gate voltage of the NMOS mirrors in drv (the fixed part of the two 1 mA sinks), about 0.36 V at tt.
* pbias: gate voltage of the PMOS mirrors in drv (the 2 mA source, the CM loop's tail), about 0.32 V at tt (bench/drv_dc.sp: v_pbias_mv 316).
* Supply current 25 uA (bench) + 44 uA (PMOS diode branch) = 69 uA, 48 uW at tt.
.subckt bias_tx vdd vss iin nbias pbias
* NMOS master diode: 4 fins at 25 uA is 6.25 uA a fin, gm/ID ~12 (doc/tables/gmid_tt.md, nmos_lvt);
* 4 fins keep its threshold spread at 12 mV*sqrt(2/4) = 8.5 mV; same flavour as the drv sinks.
Nnd   iin   iin   vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
* nbias is the diode's gate voltage through an RC filter (no DC current: gates only): 20 k, 0.2 pF, 40 MHz,
* so the sinks' gates do not ride on kick-back from the drv tails onto the diode.
Rnb   iin   nbias {20k*rfac}
Cnb   nbias vss   {0.2p*cfac}
* NMOS mirror 7:4 makes 44 uA for the PMOS diode.
Nnm   pbias iin   vss vss nmos_lvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
* PMOS diode 4 fins slvt at 11 uA a fin, the current density of the drv source (pmos_slvt, 200 fins for 2 mA).
Npd   pbias pbias vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cpb   pbias vdd   {0.2p*cfac}
* wire loads: the input from the bench's current source and the driven nets
Cw_iin   iin   0 {0.15f*wscale*cfac}
Cw_nbias nbias 0 {0.15f*wscale*cfac}
Cw_pbias pbias 0 {0.15f*wscale*cfac}
.ends bias_tx
