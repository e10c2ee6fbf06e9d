# 193 blocks: the comparators' cold operating points, and the nodesets that did not help

**Failure.** Two decks of the comparator half solve an operating point from nothing by gmin stepping:
`cmp_start` (two start states and the four input-capacitance comparators, each on its own bias_rx; 7.2 CPU s at
tt, 8.8 at ss_cold) and `cmp_walk_op` (three comparators, bias_rx, wta, tdd, sdly; 9.3 and 7.8 s, 13.6 s in a
rerun at tt), with Sparse 1.3 (`python3 bench/model.py --corner C --out build/run/model-C-before`).

**Tried, no gain** (each still fell back to gmin stepping, the figures the same):
1. cmp_start with every comparator's nodes from the code-0 servo point (cmp_trip_nominal), the inputs at their
   levels: 9.5 CPU s at tt; without the analog core's nets (s, d1, d2, p, x, ts, out): 14.0 s.
2. cmp_start from the walk's operating point (cab for out high, cca for out low): 12.1 s.
3. cmp_walk_op with its comparators and bias_rx from cmp_start's start states, the back end left free:
   10.8 to 12.1 s.
4. cmp_walk_op with noopiter (14.0 s), gminfactor 100 (7.3 s), 1000 (7.6 s), 1e4 (9.7 s), gminsteps 20
   (timestep too small): within the spread of the machine's load.
A nodeset helps these circuits only where it is near the solution at every node (doc/notes/190).

**Fix.** KLU first, then Sparse (then rshunt 1e8 for the walk, as doc/notes/163): with KLU the same gmin
stepping took 587 steps against 798 for cmp_start and 783 against 2279 for cmp_walk_op at tt; the input
capacitance the same to 5 digits, the walk's nodes within 4 µV (`python3 bench/blocks.py --corner C --parts
cmp,drv --out build/run/b2-C`: cmp_start 4.9 / 3.9 CPU s, cmp_walk_op 4.2 / 8.9 s at tt / ss_cold). KLU converged
first for both at each of the seven model runs of doc/notes/194. A corner where KLU fails pays for its attempt
before Sparse runs; the blocks' cpu_s counts both.
