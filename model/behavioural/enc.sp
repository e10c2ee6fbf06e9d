* Behavioural stand-in of enc (same ports as spice/enc.sp): the look-ahead latch pair.
* Latch A (a0 a1 a2) is open while ck6g4 is high and holds rot(S_B, de) from the fall; latch B (b0 b1 b2) is open
* while ck6g4 is low and holds rot(S_A, do) from the rise; the output passes the holding latch (B while ck high,
* A while ck low). rot(S, 1) is clockwise: new[i] = S[i-1]; rot(S, 0): new[i] = S[i+1]. rst forces A on both.
.subckt enc vdd vss de do ck6g4 ck6g4b rst sa sb sc
.param g=0.5m
Ba0 0 a0 I = g*hi(v(ck6g4))*(vdd*((1-lv(v(rst)))*(lv(v(de))*lv(v(b2)) + (1-lv(v(de)))*lv(v(b1))) + lv(v(rst))) - v(a0))
Ba1 0 a1 I = g*hi(v(ck6g4))*(vdd*(1-lv(v(rst)))*(lv(v(de))*lv(v(b0)) + (1-lv(v(de)))*lv(v(b2))) - v(a1))
Ba2 0 a2 I = g*hi(v(ck6g4))*(vdd*(1-lv(v(rst)))*(lv(v(de))*lv(v(b1)) + (1-lv(v(de)))*lv(v(b0))) - v(a2))
Bb0 0 b0 I = g*hi(v(ck6g4b))*(vdd*((1-lv(v(rst)))*(lv(v(do))*lv(v(a2)) + (1-lv(v(do)))*lv(v(a1))) + lv(v(rst))) - v(b0))
Bb1 0 b1 I = g*hi(v(ck6g4b))*(vdd*(1-lv(v(rst)))*(lv(v(do))*lv(v(a0)) + (1-lv(v(do)))*lv(v(a2))) - v(b1))
Bb2 0 b2 I = g*hi(v(ck6g4b))*(vdd*(1-lv(v(rst)))*(lv(v(do))*lv(v(a1)) + (1-lv(v(do)))*lv(v(a0))) - v(b2))
Ca0 a0 0 1f
Ca1 a1 0 1f
Ca2 a2 0 1f
Cb0 b0 0 1f
Cb1 b1 0 1f
Cb2 b2 0 1f
Bm0 m0 0 V = vdd*(lv(v(ck6g4))*lv(v(b0)) + (1-lv(v(ck6g4)))*lv(v(a0)))
Bm1 m1 0 V = vdd*(lv(v(ck6g4))*lv(v(b1)) + (1-lv(v(ck6g4)))*lv(v(a1)))
Bm2 m2 0 V = vdd*(lv(v(ck6g4))*lv(v(b2)) + (1-lv(v(ck6g4)))*lv(v(a2)))
xa m0 sa bh_buf
xb m1 sb bh_buf
xc m2 sc bh_buf
.ends enc
