# 331 model: the first worst stimuli closed the eye less than random neighbours

**Failure.** toril/model.py aggressor_stimulus must give the two neighbours' bits that close the victim's eye
most in a run of its bits. Its unit test (tests/test_model.py: a 30 ps RC victim, high-pass couplings, 120 bits)
compares it with random neighbour bits at the same phase. Three versions lost to the best of 20 random patterns
(eyes in mV, model on the test's made-up network):

| version | couplings 10 % and 6 % of r: stimulus / best random | 3 % and 2 %: stimulus / best random |
|---|---|---|
| 1. bits maximising the closing crosstalk summed over the symbols, each weighted by exp(-(its eye - the least) / 2 mV) | 104.68 / 103.99 | 115.21 / 114.96 |
| 2. the same, weights taken again from the eye with the last crosstalk, three rounds | 104.18 / 103.99 | 115.21 / 114.96 |
| 3. symbols in order of the least eye that the peak crosstalk can push them to, each whose window is free | — | 115.14 / 114.97 |

**Cause.** A weighted sum spreads the crosstalk over many symbols of nearly equal eye, while the eye is the least
of them: a random pattern that puts its whole peak on one symbol wins. Version 3 took symbol 0 first, whose
neighbours come out of reset in the victim's state and so cannot take every history before it; it reached 2.6 mV
the wrong way instead of 5.0 mV.

**Fix.** The least eye each symbol can be pushed to is first estimated from the peak tables (every history), and
the phase that pushes the least of these lowest is taken. The 16 lowest are then reached again by dynamic
programming from the neighbours' start, and the lowest is the worst symbol. It takes a weight of 1000 against 1
for the other symbols taken with free windows. The stimulus then gives 104.00 mV against 104.02 at 10 % and 6 %,
and 114.96 against 114.97 at 3 % and 2 %. The test compares it with ten random patterns. On the blocks at tt and
PRBS7 over 381 bits (model, FEXT), the stimulus gives 109.12 mV in the dense layout against 109.50-110.11 mV for
three random patterns, and 116.27 mV shielded against 116.31-116.41 mV.
