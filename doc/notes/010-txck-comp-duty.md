# 010 txck: complementary branch short high time

**Failure.** First cut of txck (all stages equal n/p fins): the complementary output's high time was 1.5 ps
short at 6.4 GHz (dcd_ck6g4b_ps = -1.54, ck1g6b -2.08; the true outputs +0.38 / -0.15), from
`python3 -m toril.spicerun bench/txck_char.sp --corner tt`. The 2 ps duty budget of ck6g4 was nearly gone on
one phase of the pair enc uses.

**Cause.** The complementary branch replaces the second inverter by an always-on transmission gate; the TG
passes the falling edge of x1 faster than the rising one, so x3c rises late and ckb's rise comes late.

**Fix.** The ckb output inverter's p has 5 fins instead of 4 (one fin is the smallest step). Tried too: a 3-fin
TG nmos moved it the wrong way (-1.76 ps); a 3-fin i3c nmos gave -0.65 / +0.42 ps on ck6g4 / ck6g4b. With the
5-fin p: dcd_ck6g4 = +0.27 ps, dcd_ck6g4b = -0.48 ps, pair skew 0.33 / 0.11 ps, ck1g6b -1.02 ps at tt (same
command; variants run from a scratch copy of the cell). Open: not checked at other corners.
