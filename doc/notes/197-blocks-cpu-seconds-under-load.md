# 197 blocks: a deck's CPU seconds moved by 1.8 times with the machine's load

**Failure.** KLU in place of Sparse in rx_back first looked like a third of its CPU time saved (tt 47.6 -> 30.3 s,
ss_hot 43.5 -> 28.5 s, same figures to 1e-17 s), then took 46.5 s at ss_cold against 44.9 s with Sparse.

**Cause.** The machine's load, not the solver: the same deck made 5101 to 5666 Newton iterations in every run, its
matrix load (the devices) took 28.7 to 52.5 s, 5.4 to 9.3 ms an iteration, as other runs on the machine came and
went (load average 4.7 to 12). The solver's share is the rest of the analysis time, 2.5 s with KLU and 5.6 s with
Sparse at tt.

**Fix.** Decks are compared by their Newton iterations and time points (ngspice's `rusage all`, in each run.log),
and the old and new measurement run side by side under one load for the CPU seconds (datasheet section 14). KLU is
kept where the figures do not move (rx_back, div_low).
