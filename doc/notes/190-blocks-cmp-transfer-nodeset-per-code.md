# 190 blocks: the comparator's transfer, 127 servo points that each fell back to gmin stepping

**Failure.** bench/blocks.py's `cmp_transfer` (a servo operating point at each of the 127 trim codes) took 114.0
CPU s at tt and 104.1 s at ss_cold (`python3 bench/model.py --corner C --out build/run/model-C-before`, the
deck's share in blocks.json's cpu_s), two thirds of the comparator's measurement; doc/notes/101 and 106 had
found no cure.

**Cause.** Every point fell back to gmin stepping (0.4 to 1.2 s a point): an `op` never starts from the previous
solution (two `op` lines in a row at the same code both needed gmin stepping), and the code-0 nodeset holds the
trim decoder's nets, the trim paths' stack nodes and the code lines at code 0's values, a rail or a few hundred
mV from the solution at any other code. From a nodeset with those nets right, Newton converges in a dozen steps.

**Tried.**
1. One `dc` sweep of a dummy source driving the code lines through B sources (pwl of the sweep, every code a
   point): the sweep ran through, but every one of the 126 steps fell back to gmin stepping (226 CPU s at tt).
   With 20 sub-steps between codes 0 and 1 one step still did, where the inverter e0b flips: a 35 mV move of
   its input is a 0.43 V move of its output, too far for Newton on the BSIM-CMG models (no limiting).
2. A nodeset per code with the decoder outputs at their logic levels, each on trim path at +63's (or -63's)
   values and each off one at code 0's, every other net moved linearly in |code|, but the decoder's stack nodes
   (t3x1, t1x1, ...) left out: codes -33, -32, -1, 0, 1, 7, 8, 32 and 33 still fell back to gmin stepping.
3. ngspice's `sens` analysis (the trip's sensitivities in one solve) stops at once on OSDI devices: "Internal
   Error: node allocation in DEVsetup() during sensitivity analysis".

**Fix.** `code_nodeset`: the nets of the decoder, stack nodes included, from switch-level logic on cmp's own
netlist at the code (a net joined to a rail through devices the code lines turn on is at that rail); the trim
paths (nets joined through bias-gated devices and reached from the rest of the cell through one decoder-gated
switch) at the end's or code 0's values as their switch is on or off; the code lines at the code; every other
net moved linearly in |code| from code 0 to that sign's end. Each code is a circuit of its own (cN.cir) loaded
by `source` in one ngspice run. 0 gmin steppings of 127 at tt and ss_cold, and at each of the seven model runs
of doc/notes/194 (five corners, ss_hot and ss_cold at wscale 2). Newton then stops a step early
(a trim path's stack node within its 0.5 mV tolerance, 1.3 % of the path's current): the transfer's circuits
run at reltol 1e-4 and vntol 1e-7 (1e-5 and 1e-8 sent three codes back to gmin stepping).

**After** (`python3 bench/blocks.py --corner C --parts cmp,drv --out build/run/b2-C` against the before runs
above): cmp_transfer 7.0 CPU s at tt, 8.2 at ss_cold (7.0 to 10.6 s over the seven model runs of doc/notes/194,
under a heavier load). The trips at every code within 21 µV of the old run's at tt
and 0.2 µV at ss_cold (both within Newton's tolerance: the old points converged from gmin stepping); the
trim paths' current fractions (blocks cmp on) within 0.25 % and 0.11 %; the same 52 switched devices.
