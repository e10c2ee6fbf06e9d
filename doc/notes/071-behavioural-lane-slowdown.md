# 071 Behavioural lane: runs slowed to a crawl after ~20 ns

Seen: the all-stand-in lane ran 8 and 16 words in 22 s and 44 s, but 32 and 56 words did not finish in 900 s.

Causes, found one after another:
1. The ideal delays of the stand-ins (model/behavioural/lib.sp, bh_delay) were lossless T lines; ngspice keeps
   their whole history, so each step costs more as the run goes on.
2. Without `quit` at the end of the .control block, `ngspice -b` ran the analysis a second time after the
   control block (also doc/notes/043), which hid where the first failure was.
3. The stand-in toggle flop (div) and the encoder's latch pair were two latches round a loop on complementary
   clocks with overlapping enables: while the clock crossed mid-rail both were open, the loop ran as a ring
   oscillator, and the step collapsed ("timestep too small" at the div's output).

Fixes: bh_delay is four stages of two buffered R-C lags, squared between stages (narrow pulses pass whole);
every .control block of the benches ends with `quit`; latch enables hi()/lo() open only 0.1 V beyond mid-rail,
so two latches on complementary clocks are never open together. The 56-word stand-in lane then ran in 141 s.
