# 084 Offset bench: operating points from scratch set its run time; transients from a nodeset instead

Seen: the offset bench (notes 037, 081) took 23.6 CPU s a sample at tt (`python3 bench/offset.py --corner tt
--samples 20`, 472 s) and over 40 minutes for 100 samples, against the bench's 30 minutes; at ss_hot an
operating point failed every stepping on sample 82.

Cause: every figure was an operating point from scratch. In this comparator direct Newton does not converge
from ngspice's initial guess, so each one took dynamic gmin stepping, 0.45-1.3 s, and 13-54 s at large positive
codes (note 081). Measured by hand on sample 1 at tt (decks not kept):
- the servo operating point at code 0 with `.nodeset` of all 104 nodes from the nominal comparator's
  operating point in the same state: 0.020 s, against 0.7-4.5 s from scratch, same trip point to 0.01 uV;
- a dc sweep of the code (lines as pwl of a code source, cal = 1, 0.25 code steps): 27 gmin steppings in 80
  points, 27 s; every move of the code lines needs a new operating point, with or without the servo;
- a transient in which the code lines step one code every 1 ns (cal = 1): 0.1 s a code, and each read within
  0.001 V of the operating point at that code (0.5 ns: within 0.004 V at the toggle code, 0.015 mV input-referred);
- the trip point from dif ramped up and down through it (the mean of the two crossings): 0.03-0.04 mV from
  the servo operating point at 10, 20 and 40 mV/ns; the two crossings lie 1.8 to 5.5 mV apart.

Fix (bench/offset.py, attempt 3 of the row residual_offset's three): every run starts each sample from
`.nodeset` of the nominal comparator's nodes in the state it starts in; the raw trip points stay servo operating
points (0.02 s each); the search is one transient a sample (cal rises, then one code a 0.5 ns slot, toward the
toggle that the raw trip point predicts, run again over the whole range where its reads do not decide); the
residual, the code before, the end codes, and the reads with the pads at 0 V are one transient a sample with the
code found (ramps at 40 mV/ns); the drift run repeats the two residual ramps at the other end of 0-105 C. Each
code line is its own pwl source, so a change of code moves each line once (a code source through pwl() swept
every code between, and the transient stopped). Codes found by the transient search on samples 1-10 at ss_hot
are those of the operating-point search (note 082's run) on every sample.

Transients of these OSDI devices stop with "timestep too small" at some switching events (9 of 20 samples of
the trip run at ff_cold with TMAX 50 ps; also with 100 ps edges and with the gear method). A sample whose
transient stopped runs again with TMAX 10 ps, then with abstol 1e-10 and vntol 1e-5, then with TMAX 5 ps
(sample 1 at ff_cold: trip points within 0.005 mV of each other at 10 and 5 ps, 0.03 mV with the looser
tolerances); the bench prints how many ran again (transients_rerun) and fails where every setting stopped. Each
sample's block ends with a marker of whether its transient reached its end; lines of a stopped sample are
dropped (its later measures would print the previous sample's values).

A code jump disturbs the bias line (cbias, 100 fF), which recovers in about 1 ns: on sample 4 at ff_cold the trip
point at code -40 read 0.6-0.9 mV high 0.3 ns after the jump from code 0 and within 0.13 mV after 2.3 ns (by hand:
one transient with five ramps after the jump), so each read or ramp after a jump of more than one code waits 2 ns.

Result (schematic, `python3 bench/offset.py --corner C`, 100 samples): residual 4.04 mV tt, 6.96 ss_hot, 5.68
ss_cold, 2.97 ff_hot, 2.59 ff_cold; trim range 58.8, 82.9, 65.8, 60.5, 44.1 mV; 658-752 CPU s a corner, against
about 2400 s estimated for the bench before (23.6 s a sample). Every figure of the datasheet, section 7.
