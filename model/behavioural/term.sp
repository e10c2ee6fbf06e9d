* Behavioural stand-in of term (same ports as spice/term.sp): the star of three 50 ohm and a common-mode R-C.
.subckt term vdd vss ra rb rc rs
Ra ra rs {50*rfac}
Rb rb rs {50*rfac}
Rc rc rs {50*rfac}
Rcm rs cm {17*rfac}
Ccm cm 0 {2p*cfac}
.ends term
