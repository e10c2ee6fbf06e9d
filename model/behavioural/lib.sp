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

* bh_delay: a delay of td: four buffered R-C lags (each tau = td/3.67; the 50 % point of four equal lags
* falls at 3.67 tau), squared up at the end. (A lossless T line here keeps a growing history in ngspice and slows
* long runs to a crawl.)
.subckt bh_delay a q td=20p
E1 n1i 0 a 0 1
R1 n1i n1 1k
C1 n1 0 {td/3.67/1k}
E2 n2i 0 n1 0 1
R2 n2i n2 1k
C2 n2 0 {td/3.67/1k}
E3 n3i 0 n2 0 1
R3 n3i n3 1k
C3 n3 0 {td/3.67/1k}
E4 n4i 0 n3 0 1
R4 n4i n4 1k
C4 n4 0 {td/3.67/1k}
Bo q 0 V = vdd*lv(v(n4))
.ends bh_delay
