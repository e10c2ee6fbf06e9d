* ======================================================================================================
* bias_tx.sp: transmitter driver bias from the bench current
* ======================================================================================================
.subckt bias_tx vdd vss iin nbias pbias

* --- nbias --------------------------------------------------------------------------------------------
* master diode, 4 fins at 6.25 uA a fin (gm/ID ~12, 8.5 mV sigma of Vt), the flavour of drv's sinks
Nnd   iin   iin   vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
* 20 k and 0.2 pF (40 MHz, gates only) keep the kick-back of drv's sinks off the diode
Rnb   iin   nbias {20k*rfac}
Cnb   nbias vss   {0.2p*cfac}

* --- pbias --------------------------------------------------------------------------------------------
* mirror 7:4, 44 uA into the PMOS diode
Nnm   pbias iin   vss vss nmos_lvt nfin=7 asej=1.547e-15 adej=1.547e-15 psej=5.215e-07 pdej=5.215e-07
* PMOS diode, slvt 4 fins at 11 uA a fin, copied 54 times by drv's 2 mA source (216 fins)
Npd   pbias pbias vdd vdd pmos_slvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Cpb   pbias vdd   {0.2p*cfac}

* --- wire loads ---------------------------------------------------------------------------------------
Cw_iin   iin   0 {0.15f*wscale*cfac}
Cw_nbias nbias 0 {0.15f*wscale*cfac}
Cw_pbias pbias 0 {0.15f*wscale*cfac}
.ends bias_tx
