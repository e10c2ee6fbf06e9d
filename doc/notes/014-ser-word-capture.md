# 014 ser: one capture edge for the whole word cost six latches

**Failure.** The first plan of the 8:4 stage took all eight bits at one ck1g6 edge. d0 and d1 are needed first
(pair 0 of the word), d2..d5 half a ck1g6 period later and d6, d7 a whole period later, so d2..d5 needed two
latches each and d6, d7 three: 16 latches for 8 bits.

**Cause.** A latch holds only while its mux input is selected; anything needed later than that must be passed
down a latch chain, one latch per half period.

**Fix.** The word is taken in two halves: d0, d1 at the ck1g6 fall, d2..d7 at the next rise 312.5 ps later.
The RTL's launch (100 ps after the ck1g6i source rise) puts the data change 238 ps before the first and 75 ps
after the second (`python3 bench/o5_ser_enc.py --corner tt`, ser_d_setup_ps / ser_d_hold_ps), so one latch each
suffices for d0..d5 and d6, d7 need two: 10 latches.
