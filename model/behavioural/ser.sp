* Behavioural stand-in of ser (same ports as spice/ser.sp).
* The clocks are taken 39 ps late (a quarter 6.4 GHz period), so de and do change 39 ps after each ck6g4 rise:
* de is sampled at the fall (setup 39 ps, hold 117 ps), do at the next rise (setup 117 ps, hold 39 ps).
* d0..d7 are registered at the late ck1g6 rise (r0..r7). A word has four 156 ps slots s = 0..3, told by the late
* ck1g6 and ck3g2 levels (slot 0: both high); de = r[2s] and do = r[2s+1] over slot s, so bits leave in the
* order d0, d1, ..., d7.
.subckt ser vdd vss d0 d1 d2 d3 d4 d5 d6 d7 ck1g6 ck1g6b ck3g2 ck3g2b de do
xd1 ck1g6 c1 bh_delay td=39p
xd3 ck3g2 c3 bh_delay td=39p
Bc1b c1b 0 V = vdd*(1-lv(v(c1)))
xm0 d0 c1b m0 bh_latch
xs0 m0 c1 r0 bh_latch
xm1 d1 c1b m1 bh_latch
xs1 m1 c1 r1 bh_latch
xm2 d2 c1b m2 bh_latch
xs2 m2 c1 r2 bh_latch
xm3 d3 c1b m3 bh_latch
xs3 m3 c1 r3 bh_latch
xm4 d4 c1b m4 bh_latch
xs4 m4 c1 r4 bh_latch
xm5 d5 c1b m5 bh_latch
xs5 m5 c1 r5 bh_latch
xm6 d6 c1b m6 bh_latch
xs6 m6 c1 r6 bh_latch
xm7 d7 c1b m7 bh_latch
xs7 m7 c1 r7 bh_latch
Be ev 0 V = vdd*( lv(v(c1))*lv(v(c3))*lv(v(r0)) + lv(v(c1))*(1-lv(v(c3)))*lv(v(r2))
+ + (1-lv(v(c1)))*lv(v(c3))*lv(v(r4)) + (1-lv(v(c1)))*(1-lv(v(c3)))*lv(v(r6)) )
Bo od 0 V = vdd*( lv(v(c1))*lv(v(c3))*lv(v(r1)) + lv(v(c1))*(1-lv(v(c3)))*lv(v(r3))
+ + (1-lv(v(c1)))*lv(v(c3))*lv(v(r5)) + (1-lv(v(c1)))*(1-lv(v(c3)))*lv(v(r7)) )
xe ev de bh_buf
xo od do bh_buf
.ends ser
