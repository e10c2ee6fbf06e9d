* Behavioural stand-in of txck (same ports as spice/txck.sp): bench clocks squared up, true and complement.
.subckt txck vdd vss ck1g6i ck3g2i ck6g4i ck1g6 ck1g6b ck3g2 ck3g2b ck6g4 ck6g4b
x1 ck1g6i ck1g6 bh_buf
x2 ck1g6i ck1g6b bh_inv
x3 ck3g2i ck3g2 bh_buf
x4 ck3g2i ck3g2b bh_inv
x5 ck6g4i ck6g4 bh_buf
x6 ck6g4i ck6g4b bh_inv
.ends txck
