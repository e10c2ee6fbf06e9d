* Behavioural stand-in of tdd (same ports as spice/tdd.sp): D = 20 ps ideal delay;
* cw = wb.WWa + wc.WWb + wa.WWc, ccw = wa.WWb + wb.WWc + wc.WWa, rck = cw + ccw, rdat = SR latch (set cw, reset ccw).
.subckt tdd vdd vss wa wb wc bias cw ccw rck rdat
xda wa wwa bh_delay td=20p
xdb wb wwb bh_delay td=20p
xdc wc wwc bh_delay td=20p
Bcw pcw 0 V = vdd*min(1, lv(v(wb))*lv(v(wwa)) + lv(v(wc))*lv(v(wwb)) + lv(v(wa))*lv(v(wwc)))
Bccw pccw 0 V = vdd*min(1, lv(v(wa))*lv(v(wwb)) + lv(v(wb))*lv(v(wwc)) + lv(v(wc))*lv(v(wwa)))
x1 pcw cw bh_buf
x2 pccw ccw bh_buf
Brck prck 0 V = vdd*min(1, lv(v(pcw)) + lv(v(pccw)))
x3 prck rck bh_buf
Bsr 0 sr I = 0.5m*(lv(v(pcw))*(vdd - v(sr)) - lv(v(pccw))*v(sr))
Csr sr 0 1f
x4 sr rdat bh_buf
.ends tdd
