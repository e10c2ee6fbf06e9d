* Behavioural stand-in of div (same ports as spice/div.sp): a toggle flop on the rising edge of ck, reset to q = 0.
.subckt div vdd vss ck rst q qb
.param g=0.5m
Bm 0 m I = g*lo(v(ck))*(vdd*(1-lv(v(s))) - v(m)) + 2m*lv(v(rst))*(vdd - v(m))
Bs 0 s I = g*hi(v(ck))*(1-lv(v(rst)))*(vdd*lv(v(m)) - v(s)) - 2m*lv(v(rst))*v(s)
Cm m 0 1f
Cs s 0 1f
x1 s q bh_buf
x2 s qb bh_inv
.ends div
