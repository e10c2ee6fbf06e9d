* Behavioural stand-in of wta (same ports as spice/wta.sp): A wins on cab.!cca, B on cbc.!cab, C on cca.!cbc;
* the last winner is held otherwise, and while hold is high.
.subckt wta vdd vss cab cbc cca hold wa wb wc
.param g=0.5m
.func wina() {lv(v(cab))*(1-lv(v(cca)))}
.func winb() {lv(v(cbc))*(1-lv(v(cab)))}
.func winc() {lv(v(cca))*(1-lv(v(cbc)))}
Bsa 0 sa I = g*(1-lv(v(hold)))*(wina()+winb()+winc())*(vdd*wina() - v(sa))
Bsb 0 sb I = g*(1-lv(v(hold)))*(wina()+winb()+winc())*(vdd*winb() - v(sb))
Bsc 0 sc I = g*(1-lv(v(hold)))*(wina()+winb()+winc())*(vdd*winc() - v(sc))
Csa sa 0 1f
Csb sb 0 1f
Csc sc 0 1f
xa sa wa bh_buf
xb sb wb bh_buf
xc sc wc bh_buf
.ends wta
