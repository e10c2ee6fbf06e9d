* ======================================================================================================
* enc_window.sp: de and do around enc's closing clock edges
* ======================================================================================================
.include header.spice
.include bench/tx_digital_fixture.sp
* power: as bench/tx_digital.sp
.meas tran idut avg i(vdut) from=2500p to=10000p
.meas tran power_mw param='-idut*vdd*1e3'
.tran 0.5p 11500p 0 0.5p
* --- measurements -------------------------------------------------------------------------------------
* waveforms for bench/enc_window.py
.control
run
set wr_singlescale
set wr_vecnames
wrdata enc_window_wave.txt v(ck6g4) v(ck6g4b) v(de) v(do) v(sa) v(sb) v(sc) v(c6s) v(ck3g2) v(ck1g6) v(xser.e0) v(xser.e1) v(xser.o0) v(xser.o1) v(d0) v(rst) v(xenc.de1) v(xenc.do1)
+ v(xenc.nxaa) v(xenc.nxab) v(xenc.nxac) v(xenc.nxba) v(xenc.nxbb) v(xenc.nxbc)
+ v(xenc.xaa) v(xenc.xab) v(xenc.xac) v(xenc.xba) v(xenc.xbb) v(xenc.xbc)
+ v(xenc.qaa) v(xenc.qab) v(xenc.qac) v(xenc.qba) v(xenc.qbb) v(xenc.qbc) v(xenc.nxla) v(xenc.nxlb) v(xenc.nxlc)
echo tstop_ps = 11500
quit
.endc
.end
