* Behavioural primitives shared by the stand-ins in model/behavioural/ (never a cell of the lane).
* lv(x): the logic value 0..1 of a voltage x, a smooth step at vdd/2 (20 mV wide).
.func lv(x) {0.5*(1+tanh((x-vdd/2)*50))}
* hi(x), lo(x): a latch enable that is on only when x is clearly high (above vdd/2 + 0.1 V) or clearly low (below
* vdd/2 - 0.1 V), so two latches on complementary clocks are never open together (no race round a loop).
.func hi(x) {0.5*(1+tanh((x-vdd/2-0.1)*100))}
.func lo(x) {0.5*(1-tanh((x-vdd/2+0.1)*100))}

* bh_latch: a D latch, transparent while en is clearly high; state on a 1 fF node, ~2 ps time constant.
.subckt bh_latch d en q
Bq 0 q I = 0.5m*hi(v(en))*(vdd*lv(v(d)) - v(q))
Cq q 0 1f
Rq q 0 1g
.ends bh_latch

* bh_buf: an output stage: q follows the logic value of a with a ~3 ps time constant (1k into 3 fF).
.subckt bh_buf a q
Bn n 0 V = vdd*lv(v(a))
Rn n q 1k
Cq q 0 3f
.ends bh_buf

* bh_inv: as bh_buf, inverted.
.subckt bh_inv a q
Bn n 0 V = vdd*(1-lv(v(a)))
Rn n q 1k
Cq q 0 3f
.ends bh_inv

* bh_delay: a delay of td: four stages, each two buffered R-C lags (tau = td/6.72; the 50 % point of two
* equal lags falls at 1.68 tau) squared up at its end, so pulses of 15 ps pass whole. (A lossless T line here
* keeps a growing history in ngspice and slows long runs to a crawl.)
.subckt bh_delay a q td=20p
E1a n1ai 0 a 0 1
R1a n1ai n1a 1k
C1a n1a 0 {td/6.72/1k}
E1b n1bi 0 n1a 0 1
R1b n1bi n1b 1k
C1b n1b 0 {td/6.72/1k}
B1 s1 0 V = vdd*lv(v(n1b))
E2a n2ai 0 s1 0 1
R2a n2ai n2a 1k
C2a n2a 0 {td/6.72/1k}
E2b n2bi 0 n2a 0 1
R2b n2bi n2b 1k
C2b n2b 0 {td/6.72/1k}
B2 s2 0 V = vdd*lv(v(n2b))
E3a n3ai 0 s2 0 1
R3a n3ai n3a 1k
C3a n3a 0 {td/6.72/1k}
E3b n3bi 0 n3a 0 1
R3b n3bi n3b 1k
C3b n3b 0 {td/6.72/1k}
B3 s3 0 V = vdd*lv(v(n3b))
E4a n4ai 0 s3 0 1
R4a n4ai n4a 1k
C4a n4a 0 {td/6.72/1k}
E4b n4bi 0 n4a 0 1
R4b n4bi n4b 1k
C4b n4b 0 {td/6.72/1k}
B4 s4 0 V = vdd*lv(v(n4b))
E0 q 0 s4 0 1
.ends bh_delay
