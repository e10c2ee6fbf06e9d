* ======================================================================================================
* txck.sp: buffers of the three transmitter clocks
* ======================================================================================================
* The three buffers are alike so that their delays track, because the lane bench places the source phases
* from them (ser.sp).
.subckt txck vdd vss ck1g6i ck3g2i ck6g4i ck1g6 ck1g6b ck3g2 ck3g2b ck6g4 ck6g4b
Xb6 vdd vss ck6g4i ck6g4 ck6g4b txck_buf
Xb3 vdd vss ck3g2i ck3g2 ck3g2b txck_buf
Xb1 vdd vss ck1g6i ck1g6 ck1g6b txck_buf
.ends txck

* --- clock buffer -------------------------------------------------------------------------------------
* true and complement of one clock, private to txck. ASAP7 n and p of equal fins have equal delays (lvt 2 fins
* 4.54 / 4.75 ps), so equal fins keep the duty cycle, and an even number of inversions cancels the rest.
.subckt txck_buf vdd vss in ck ckb
* input inverter, 2 fins lvt, a light load on the 50 ohm source
Ni1p x1 in vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni1n x1 in vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* true branch
Ni2p x2 x1 vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni2n x2 x1 vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* complement branch, an always-on TG of 2 fins whose R_on stands in for i2's delay
Ntgn x1 vdd x2c vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ntgp x1 vss x2c vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* third stage, 2 fins each branch (FO 2 into the outputs)
Ni3tp x3t x2 vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni3tn x3t x2 vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni3cp x3c x2c vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni3cn x3c x2c vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* aligners, 1-fin cross-coupled pairs that pull the later branch onto the earlier one
Nk3ap x3c x3t vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk3an x3c x3t vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk3bp x3t x3c vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk3bn x3t x3c vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* output stage, 4 fins into the clock net of enc or ser (20-63 gate fins a phase). ckb's p has 5 fins because
* with 4 its high time was 1.5 ps short (note 010).
Ni4tp ck x3t vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Ni4tn ck x3t vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Ni4cp ckb x3c vdd vdd pmos_lvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ni4cn ckb x3c vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nk4ap ckb ck vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk4an ckb ck vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk4bp ck ckb vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk4bn ck ckb vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* wire loads
Cw_x1 x1 0 {0.15f*wscale*cfac}
Cw_x2 x2 0 {0.15f*wscale*cfac}
Cw_x2c x2c 0 {0.15f*wscale*cfac}
Cw_x3t x3t 0 {0.15f*wscale*cfac}
Cw_x3c x3c 0 {0.15f*wscale*cfac}
Cw_ck ck 0 {0.15f*wscale*cfac}
Cw_ckb ckb 0 {0.15f*wscale*cfac}
.ends txck_buf
