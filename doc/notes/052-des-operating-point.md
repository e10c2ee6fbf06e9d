# 052 decks with des stalled in the DC operating point

**Failure.** The first bench/des_latch.sp (eight des copies) ran 30 minutes and ended with "Transient op failed,
timestep too small" after dynamic gmin, true gmin and source stepping all failed. One des alone with its clocks
held low fails the same way in 90 s.

**Cause.** With the clocks static, half of des's 35 static latches are closed: each is a bistable loop (input
clocked inverter off, feedback clocked inverter on), and with BSIM-CMG the Newton iteration does not find one of
the two states from the all-zero start; the stepping methods do not help.

**Fix.** Decks that include des set `.options rshunt=1e10` (100 G from every node to ground: 70 pA at 0.7 V,
some 50 nW over the cell, far below the leakage). The operating point of one des then converges in 2 s.
bench/des_latch.sp and bench/rx_back.sp carry it; rx.sp and the lane deck will need the same option (or a
supply ramp from 0 V) when they include des.
