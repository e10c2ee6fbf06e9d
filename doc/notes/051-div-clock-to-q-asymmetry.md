# 051 div's two clock-to-q delays differed by 4.6 ps

**Failure.** With a 3p/3n fin output inverter, div's q rose 11.2 ps and fell 15.8 ps after the rising ck edge
(tt, bench/div_char.sp). div1's q edges are the sampling edges of the 1:2 latches, rising and falling in turn,
so the sampling point moved by 4.6 ps from bit to bit: sdly can centre only one of the two, and the other
loses 4.6 ps of the 15.6 ps margin.

**Cause.** The TSPC state node s falls one stage after the ck edge (through n(ck), n(b)) but rises two stages
after it (b falls first, then p(b) pulls s up). q = not s inherits the difference.

**Fix.** The output inverter is skewed the other way: 2 pmos / 4 nmos lvt fins (same input load on s). The two
delays are now 14.1 / 14.6 ps (div_clk_q_rise_ps, div_clk_q_fall_ps of python3 -m toril.spicerun
bench/div_char.sp --corner tt); the larger one is 1.2 ps below the old worst edge.
