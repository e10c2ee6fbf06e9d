* Behavioural stand-in of sdly (same ports as spice/sdly.sp): rck inverted and about 13 ps late.
.subckt sdly vdd vss rck bias rckd
xd rck n bh_delay td=10p
xi n rckd bh_inv
.ends sdly
