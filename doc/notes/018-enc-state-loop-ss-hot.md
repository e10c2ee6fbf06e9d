# 018 enc: the state loop is too slow at ss_hot

**Failure.** With do retimed (note 016) every de/do window was over 55 ps, yet `python3 bench/o5_ser_enc.py
--corner ss_hot` still gave 3 of 119 bits wrong: one symbol with two wires high (A and C) and one wrong
rotation. A run of the fixture that saved enc's inner nodes showed latch A's next_a input (nx_a) settling 2.6 ps
before the fall that closes it, side B's 26 ps; the b and c bits had 33 ps or more.

**Cause.** The state goes round a loop of two transparent latches, one each half period: latch -> one-hot
decode (nand3, then nor with rst) -> for next_a a second nor (u0, u1) -> AOI22 -> the other latch. At ss_hot the
decode's nor output o_a rose in about 45 ps (10 to 90 %): a 2-fin pmos stack driving 14 fins (two AOI22 inputs
and both u nors), after a 1-fin nand3.

**Fix.** Sizes and flavour only: the decode, u nors and AOI22 in slvt; nand3 2 fins; the nors' pmos stacks 4 fins
and nmos 2 fins; the latches' q inverters slvt. After it `python3 bench/o5_ser_enc.py` gave 0 of 119 bits wrong
at ss_hot and at ss_cold (schematic), with every de/do/dor window 59.6 ps or more.
