# 196 blocks: the transmitter deck cut to the symbols of its 40 PRBS bits read less jitter

**Failure.** The drv deck (txck + ser + enc + drv + bias_tx, 40 bits of PRBS7) runs to 4.45 ns; its last nine
symbols repeat the last word (the data hold word 4 after it) and its first three PRBS bits leave during tx_rst.
Cutting the run after the symbol of the 40th bit (stop 3.80-3.87 ns, 14 % fewer time points) was tried on the
waves of `python3 bench/blocks.py --corner C --parts drv,rx` (7a8f5ad, transistors; tx_figures on the waves cut):
symbol jitter 4.00 -> 3.85-3.91 ps at tt and 6.15 -> 6.01 ps at ss_hot, duty error -3.17 -> -2.94 ps and
-2.75 -> -2.42 ps. Both moves make the model's margin larger.

**Cause.** The repeated word's boundary (00101100 00101100) is a pattern the PRBS's 40 bits do not hold, and it sets
part of the peak-peak. The deck's figures are the worst over what it runs; a shorter run sees fewer patterns.

**Fix.** Not cut. The deck keeps its stimulus, the lane's tolerances and its 2.25 ps step (doc/notes/102); only the
180 ps before the bench clocks start (the operating point held) are gone. Also tried: noopiter on its operating
point, 822 -> 721 Newton iterations (under 2 % of the deck), not kept; the step at 1.5 and 2 ps in rx_back moved
rck_delay by +0.25 and +0.5 ps at tt (1 ps kept).
