* Behavioural stand-in of des (same ports as spice/des.sp): an 8-stage shift register that takes rdat at every
* edge of ck6g4r (double-edge flops: a latch open while the clock is low, one open while high, and the output
* passing the closed one, switched 4 ps after the latches close); at each rise of ck1g6r the register is copied to q (q0 the oldest bit); rck1g6 is the
* inverse of ck1g6r, so q changes on the falling edge of rck1g6.
.subckt des vdd vss rdat ck6g4r ck3g2r ck1g6r rst q0 q1 q2 q3 q4 q5 q6 q7 rck1g6
xdm ck6g4r ckm bh_delay td=4p
Bckb ckb 0 V = vdd*(1-lv(v(ck6g4r)))
xl0 rdat ckb l0 bh_latch
xh0 rdat ck6g4r h0 bh_latch
Bs0 s0 0 V = vdd*(lv(v(ckm))*lv(v(l0)) + (1-lv(v(ckm)))*lv(v(h0)))
xl1 s0 ckb l1 bh_latch
xh1 s0 ck6g4r h1 bh_latch
Bs1 s1 0 V = vdd*(lv(v(ckm))*lv(v(l1)) + (1-lv(v(ckm)))*lv(v(h1)))
xl2 s1 ckb l2 bh_latch
xh2 s1 ck6g4r h2 bh_latch
Bs2 s2 0 V = vdd*(lv(v(ckm))*lv(v(l2)) + (1-lv(v(ckm)))*lv(v(h2)))
xl3 s2 ckb l3 bh_latch
xh3 s2 ck6g4r h3 bh_latch
Bs3 s3 0 V = vdd*(lv(v(ckm))*lv(v(l3)) + (1-lv(v(ckm)))*lv(v(h3)))
xl4 s3 ckb l4 bh_latch
xh4 s3 ck6g4r h4 bh_latch
Bs4 s4 0 V = vdd*(lv(v(ckm))*lv(v(l4)) + (1-lv(v(ckm)))*lv(v(h4)))
xl5 s4 ckb l5 bh_latch
xh5 s4 ck6g4r h5 bh_latch
Bs5 s5 0 V = vdd*(lv(v(ckm))*lv(v(l5)) + (1-lv(v(ckm)))*lv(v(h5)))
xl6 s5 ckb l6 bh_latch
xh6 s5 ck6g4r h6 bh_latch
Bs6 s6 0 V = vdd*(lv(v(ckm))*lv(v(l6)) + (1-lv(v(ckm)))*lv(v(h6)))
xl7 s6 ckb l7 bh_latch
xh7 s6 ck6g4r h7 bh_latch
Bs7 s7 0 V = vdd*(lv(v(ckm))*lv(v(l7)) + (1-lv(v(ckm)))*lv(v(h7)))
Bc1b c1b 0 V = vdd*(1-lv(v(ck1g6r)))
xm0 s7 c1b m0 bh_latch
xo0 m0 ck1g6r q0 bh_latch
xm1 s6 c1b m1 bh_latch
xo1 m1 ck1g6r q1 bh_latch
xm2 s5 c1b m2 bh_latch
xo2 m2 ck1g6r q2 bh_latch
xm3 s4 c1b m3 bh_latch
xo3 m3 ck1g6r q3 bh_latch
xm4 s3 c1b m4 bh_latch
xo4 m4 ck1g6r q4 bh_latch
xm5 s2 c1b m5 bh_latch
xo5 m5 ck1g6r q5 bh_latch
xm6 s1 c1b m6 bh_latch
xo6 m6 ck1g6r q6 bh_latch
xm7 s0 c1b m7 bh_latch
xo7 m7 ck1g6r q7 bh_latch
xr ck1g6r rck1g6 bh_inv
.ends des
