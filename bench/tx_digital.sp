* ======================================================================================================
* tx_digital.sp: txck, ser and enc on PRBS7 data
* ======================================================================================================
.include header.spice
.include bench/tx_digital_fixture.sp
* power: 12 ck1g6 periods (7.5 ns, 96 bits at 12.8 Gb/s) from 2.5 ns, after reset and start-up
.meas tran idut avg i(vdut) from=2500p to=10000p
.meas tran power_mw param='-idut*vdd*1e3'
.tran 0.5p 11500p 0 0.5p
* --- measurements -------------------------------------------------------------------------------------
.control
run
set wr_singlescale
set wr_vecnames
wrdata tx_digital_wave.txt v(ck6g4) v(ck6g4b) v(de) v(do) v(sa) v(sb) v(sc) v(c6s)
echo tstop_ps = 11500
quit
.endc
.end
