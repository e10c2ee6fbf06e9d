# 120 afifo flagged overflow at the re-centred fill

**Failure.** The first afifo had the usual write-side full check (write pointer against the read pointer
through two wclk flops) and started reading one cycle after the read side saw DEPTH/2 words. With wclk at
1.6 GHz and a write every second cycle, phase 937.5 ps, the read side settled at a fill of 5, the write side
saw the FIFO full, dropped one word and set overflow (`.venv/bin/python bench/logic/test_datapath.py
afifo_every_phase`). Starting the reads in the cycle that sees DEPTH/2 moved the fill to 4, but the same case
with wclk at 800 MHz and a write every cycle still failed at phase 0 ps.

**Cause.** At equal word rates the write pointer reaches the read side one to two words late and the read
pointer reaches the write side one to two words late. The write side therefore sees the fill plus both lags,
about DEPTH/2 + 3 to 4 words, which is DEPTH for a depth of 8 at some phases, although at most six words
are held.

**Fix.** The write side has no full check; overflow is judged on the read side, where the write pointer
through its synchroniser minus the read pointer exceeding DEPTH means a word was overwritten before it was
read. Reads start in the cycle the read side sees DEPTH/2 words. Every one of 16 phases at 1.6 GHz and 8 at
800 MHz then holds a fill of exactly 4 after flush, with no word lost, doubled or reordered over 400 reads,
and a write rate doubled on purpose still sets overflow within 20 cycles.
