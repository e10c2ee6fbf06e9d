* ======================================================================================================
* txck_char.sp: txck's delays, duty cycle and pair skew
* ======================================================================================================
.include header.spice
.include spice/txck.sp
.include spice/ser.sp
.include spice/enc.sp
* 10 G from every node to ground: the operating point at 0 C (doc/notes/090)
.options rshunt=1e10
.param t0=200p
* --- txck on ser and enc, held in reset ---------------------------------------------------------------
* sources as the lane bench drives them
vdut vdut 0 {vdd}
vc6 c6s 0 pulse(0 {vdd} {t0} 12p 12p {156.25p/2-12p} 156.25p)
vc3 c3s 0 pulse(0 {vdd} {t0} 12p 12p {312.5p/2-12p} 312.5p)
vc1 c1s 0 pulse(0 {vdd} {t0} 12p 12p {625p/2-12p} 625p)
rc6 c6s ck6g4i 50
rc3 c3s ck3g2i 50
rc1 c1s ck1g6i 50
vrst rst 0 {vdd}
vdat d 0 0
Xck vdut 0 ck1g6i ck3g2i ck6g4i ck1g6 ck1g6b ck3g2 ck3g2b ck6g4 ck6g4b txck
Xser vdut 0 d d d d d d d d ck1g6 ck1g6b ck3g2 ck3g2b de do ser
Xenc vdut 0 de do ck6g4 ck6g4b rst sa sb sc enc
* --- measurements -------------------------------------------------------------------------------------
.meas tran d6r trig v(c6s) val={vdd/2} rise=6 targ v(ck6g4) val={vdd/2} rise=6
.meas tran d6f trig v(c6s) val={vdd/2} fall=6 targ v(ck6g4) val={vdd/2} fall=6
.meas tran d3r trig v(c3s) val={vdd/2} rise=3 targ v(ck3g2) val={vdd/2} rise=3
.meas tran d3f trig v(c3s) val={vdd/2} fall=3 targ v(ck3g2) val={vdd/2} fall=3
.meas tran d1r trig v(c1s) val={vdd/2} rise=2 targ v(ck1g6) val={vdd/2} rise=2
.meas tran d1f trig v(c1s) val={vdd/2} fall=2 targ v(ck1g6) val={vdd/2} fall=2
.meas tran h6 trig v(ck6g4) val={vdd/2} rise=6 targ v(ck6g4) val={vdd/2} fall=6
.meas tran h6b trig v(ck6g4b) val={vdd/2} rise=6 targ v(ck6g4b) val={vdd/2} fall=7
.meas tran h3 trig v(ck3g2) val={vdd/2} rise=3 targ v(ck3g2) val={vdd/2} fall=3
.meas tran h3b trig v(ck3g2b) val={vdd/2} rise=3 targ v(ck3g2b) val={vdd/2} fall=4
.meas tran h1 trig v(ck1g6) val={vdd/2} rise=2 targ v(ck1g6) val={vdd/2} fall=2
.meas tran h1b trig v(ck1g6b) val={vdd/2} rise=2 targ v(ck1g6b) val={vdd/2} fall=3
.meas tran s6r trig v(ck6g4b) val={vdd/2} fall=6 targ v(ck6g4) val={vdd/2} rise=6
.meas tran s6f trig v(ck6g4b) val={vdd/2} rise=6 targ v(ck6g4) val={vdd/2} fall=6
.meas tran s3r trig v(ck3g2b) val={vdd/2} fall=3 targ v(ck3g2) val={vdd/2} rise=3
.meas tran s3f trig v(ck3g2b) val={vdd/2} rise=3 targ v(ck3g2) val={vdd/2} fall=3
.meas tran s1r trig v(ck1g6b) val={vdd/2} fall=2 targ v(ck1g6) val={vdd/2} rise=2
.meas tran s1f trig v(ck1g6b) val={vdd/2} rise=2 targ v(ck1g6) val={vdd/2} fall=2
.meas tran d6r_ps param='d6r*1e12'
.meas tran d6f_ps param='d6f*1e12'
.meas tran d3r_ps param='d3r*1e12'
.meas tran d3f_ps param='d3f*1e12'
.meas tran d1r_ps param='d1r*1e12'
.meas tran d1f_ps param='d1f*1e12'
.meas tran dcd_ck6g4_ps param='h6*1e12-78.125'
.meas tran dcd_ck6g4b_ps param='h6b*1e12-78.125'
.meas tran dcd_ck3g2_ps param='h3*1e12-156.25'
.meas tran dcd_ck3g2b_ps param='h3b*1e12-156.25'
.meas tran dcd_ck1g6_ps param='h1*1e12-312.5'
.meas tran dcd_ck1g6b_ps param='h1b*1e12-312.5'
.meas tran skew6_r_ps param='s6r*1e12'
.meas tran skew6_f_ps param='s6f*1e12'
.meas tran skew3_r_ps param='s3r*1e12'
.meas tran skew3_f_ps param='s3f*1e12'
.meas tran skew1_r_ps param='s1r*1e12'
.meas tran skew1_f_ps param='s1f*1e12'
.tran 0.25p 2000p 0 0.25p
.end
