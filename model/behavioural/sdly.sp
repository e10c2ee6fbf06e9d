* Behavioural stand-in of sdly (same ports as spice/sdly.sp): rck delayed 25 ps.
.subckt sdly vdd vss rck bias rckd
xd rck rckd bh_delay td=25p
.ends sdly
