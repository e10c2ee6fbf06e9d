# 021 term: the open star lets the bundle's common mode wander; choice of Rt and Ct

**Failure (first plan).** With the star rs open (no path to vss) the common mode of the three wires is set
only by the line capacitance: each edge's net charge (ia+ib+ic is not zero for ~20 ps, note 023) moves it.
`python3 -m toril.spicerun bench/term_cm.sp --corner tt`, Ct = 1 fF (open star): 11.4 mV at rs.

**Analysis.** A common-mode wave on the bundle sees 50/3 + Rt. From the channel's L and C matrices
(model/channel.sp header): C_cm = 1'C1 = 323 pF/m, L_cm = 1/(1'L^-1 1) = 134 nH/m, Z_cm = 20.4 ohm,
so Rt = 20.4 - 16.7 = 3.7 ohm matches it (a single line is 43-46 ohm; the even mode 61 ohm).

**Sweep (same command, tt, largest |v(rs) - idle| after the first edge, mV):**

| Ct \ Rt | 0 | 2 | 4 | 8 | 17 |
|---|---|---|---|---|---|
| 2 pF | 7.2 | 7.2 | 7.2 | 7.3 | 7.7 |
| 5 pF | 5.4 | 5.4 | 5.5 | 5.8 | 6.4 |
| 10 pF | 3.7 | 3.7 | 3.9 | 4.4 | 5.0 |
| 20 pF | 2.2 | 2.4 | 2.7 | 3.1 | 3.9 |

Ct dominates: what is left is charge, not a reflected wave. **Fix:** Rt = 4 ohm (matched; within 0.3 mV of
0 ohm at 10 pF), Ct = 10 pF (half the wander of 2 pF, half the area of 20 pF). Not about 50/3 ohm as first
guessed: that would match a 100 ohm even mode, twice this channel's.
