* Behavioural stand-in of cmp (same ports as spice/cmp.sp): out = vdd when inp > inn (5 mV wide), two ~3 ps
* stages and a 10 ps delay; trim, sgn and bias are ignored; cal ties the decision to vcal - vcal (zero).
.subckt cmp vdd vss inp inn cal vcal trim0 trim1 trim2 trim3 trim4 trim5 sgn bias out
Bd d 0 V = vdd*(1-lv(v(cal)))*0.5*(1+tanh((v(inp)-v(inn))/5m))
xd d dd bh_delay td=10p
x1 dd o1 bh_buf
x2 o1 out bh_buf
.ends cmp
