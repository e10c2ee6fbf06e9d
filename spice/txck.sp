* txck: buffers for the three bench clocks of the transmitter (ck1g6i 1.6 GHz, ck3g2i 3.2 GHz, ck6g4i 6.4 GHz)
* Each input comes from a bench pulse source through 50 ohm with 12 ps edges. Per clock one buffer, all three
* alike so the three delays track (the lane bench places the source phases from them, see ser.sp):
*   in -> i1 (sharpens the 12 ps ramp; 2 fins see 50 ohm x ~0.2 fF = 0.01 ps, no loss of edge)
*        -> true branch:  i2 -> i3t -> i4t -> ck      (four inversions)
*        -> comp branch:  always-on transmission gate (stands in for i2's delay) -> i3c -> i4c -> ckb
*   weak cross-coupled inverters at the i3 and i4 nodes pull the two branches onto one crossing time.
* ASAP7 n and p of equal fins have equal delays (doc/tables/delay_tt.md, lvt 2 fins: tphl 4.54, tplh 4.75 ps),
* so equal n/p fins keep the duty cycle; an even number of inversions from the pad cancels the rest.
* Loads: ck6g4/ck6g4b drive enc (18 clock gates a phase), ck3g2 and ck1g6 drive ser (12 and 28 a phase).
* Figures at tt (schematic, junction areas; python3 -m toril.spicerun bench/txck_char.sp --corner tt): source 50 %
* -> output 50 % 30.6-31.0 / 29.0-29.5 / 30.4 ps (6.4 / 3.2 / 1.6 GHz); high time - T/2: ck6g4 +0.40, ck6g4b
* -0.69 ps; pair skew <= 0.86 ps.
.subckt txck vdd vss ck1g6i ck3g2i ck6g4i ck1g6 ck1g6b ck3g2 ck3g2b ck6g4 ck6g4b
Xb6 vdd vss ck6g4i ck6g4 ck6g4b txck_buf
Xb3 vdd vss ck3g2i ck3g2 ck3g2b txck_buf
Xb1 vdd vss ck1g6i ck1g6 ck1g6b txck_buf
.ends txck

* one clock buffer (private to txck)
.subckt txck_buf vdd vss in ck ckb
* i1: input inverter, 2 fins lvt: small pad load on the 50 ohm source, FO ~3 into i2 + TG
Ni1p x1 in vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni1n x1 in vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* true branch
Ni2p x2 x1 vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni2n x2 x1 vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* comp branch: always-on TG, 2 fins each: R_on ~ i2's pull resistance, so x2c lags x1 about as x2 does
Ntgn x1 vdd x2c vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ntgp x1 vss x2c vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* third stage, 2 fins each branch (FO 2 into the 4-fin outputs)
Ni3tp x3t x2 vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni3tn x3t x2 vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni3cp x3c x2c vdd vdd pmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
Ni3cn x3c x2c vss vss nmos_lvt nfin=2 asej=4.42e-16 adej=4.42e-16 psej=1.49e-07 pdej=1.49e-07
* aligners: 1 fin cross-coupled pairs, a quarter of the drive they couple, pull late edges onto early ones
Nk3ap x3c x3t vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk3an x3c x3t vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk3bp x3t x3c vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk3bn x3t x3c vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* output stage, 4 fins: drives the clock net of enc/ser (~1.5-2 fF). The comp branch's p has 5 fins: with 4 the
* TG branch's high time was 1.5 ps short (dcd_ck6g4b -1.54 ps, bench/txck_char.sp at tt); 5 gives -0.48 ps
Ni4tp ck x3t vdd vdd pmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Ni4tn ck x3t vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Ni4cp ckb x3c vdd vdd pmos_lvt nfin=5 asej=1.105e-15 adej=1.105e-15 psej=3.725e-07 pdej=3.725e-07
Ni4cn ckb x3c vss vss nmos_lvt nfin=4 asej=8.84e-16 adej=8.84e-16 psej=2.98e-07 pdej=2.98e-07
Nk4ap ckb ck vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk4an ckb ck vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk4bp ck ckb vdd vdd pmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nk4bn ck ckb vss vss nmos_lvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Cw_x1 x1 0 {0.15f*wscale*cfac}
Cw_x2 x2 0 {0.15f*wscale*cfac}
Cw_x2c x2c 0 {0.15f*wscale*cfac}
Cw_x3t x3t 0 {0.15f*wscale*cfac}
Cw_x3c x3c 0 {0.15f*wscale*cfac}
Cw_ck ck 0 {0.15f*wscale*cfac}
Cw_ckb ckb 0 {0.15f*wscale*cfac}
.ends txck_buf
