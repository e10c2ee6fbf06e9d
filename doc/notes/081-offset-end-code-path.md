# 081 Offset bench: operating points at the end codes, and the bench's run time (open)

Seen (schematic, tt, sample 1, one comparator and its bias_rx, `.options rshunt=1e9`, times from ngspice's
`rusage time`, deck as bench/offset.py's fixture):

- An operating point from scratch at code +63 took 13.8 s; with dif = +80 mV 52 s, at +62 54 s, +56 14.6 s,
  +40 10.4 s; at -40 0.55 s. At ss_hot the servo point at +63 failed on 13 of 100 samples (note 039).
- Every operating point, also at code 0, goes through dynamic gmin stepping: direct Newton does not converge
  even with itl1 = 1000 (1.3 s a point instead of 0.45). rshunt = 1e8: 0.54-0.80 s and 8.2 s at +40;
  noopiter: 0.47-1.44 s; gminsteps = 3 (source stepping): 0.45-7.3 s. Cal reads at codes 0, -1, -2, -3, +5,
  +20, +40: 0.41, 0.60, 0.48, 0.45, 0.44, 0.61, 1.08 s with the default options.
- A dc sweep of dif from a converged point costs 7.5-13 ms a point, but continuation across a change of code
  does not: dc vcode 0 -10 -0.05 (cal = 1) took 5.8 s with 22 gmin steppings, 0.58 s a code, no cheaper than
  an operating point (0.1 and 0.2 code steps: 12 s and 8 s).

Cause (not proven): note 037's; the decoder nodes swing rail to rail within a fraction of a code, and the
OSDI BSIM-CMG devices have no voltage limiting, so Newton from the neighbouring point fails there.

Fix: the trip points at +63 and -63 come from one dc sweep over a path that starts at code 0 (converged) and
moves the seven trim lines straight to the +63 levels in 8 points, sweeps dif from -60 to +180 mV, moves the
lines to the -63 levels and sweeps dif from +60 to -180 mV (bench/offset.py, end_sweep): 3.1-4.4 s a sample
at 1 mV steps; 2 mV steps moved the end trip points by at most 0.14 mV on samples 1-3 at tt and are used.
At ss_hot it converged on samples 8 and 9, two of the 13 that failed before
(`python3 bench/offset.py --corner ss_hot --samples 10`, 197 CPU s).

Open: the run time. `python3 bench/offset.py --corner tt --samples 20` took 472 CPU s (23.6 s a sample);
profile of sample 1 at ss_hot: 16 operating points of 0.35-1.3 s (7 search reads, 3 far-TX-off reads, 5 servo
trip points; 1 more at the other temperature for each of 2 drift points) and the path (4.4 s at 1 mV). The
search needs |code| + 1 operating points (12.3 reads a sample on average at tt, up to 31), so 100 samples
take about 35-40 CPU minutes at tt, over the bench's 30. Not tried for lack of time: reading the search by
bisection with the codes between inferred from a monotonic trim (the reads at the code found and the one
before it still simulated), and a transient staircase of codes (no operating point per code).

100 samples at ss_hot (`python3 bench/offset.py --corner ss_hot`, path at 1 mV, 33.4 min wall, 32.9 CPU min):
the run stopped with an ngspice error. The path's dc sweep stopped early ("DC solution failed") on sample 82
(raw -42.8 mV, code +37), so its -63 crossing was not found (meas ph_bottom failed, caught by spicerun), a
second meas ph_bottom fell out of its interval, and one operating point failed every stepping ("trouble with
node iin"; the log does not say which). Bottom trip points reached -168.9 mV against the sweep's end at
-180 mV, so the sweeps now end at +-250 mV. Open: a path that does not stop on a failed point (smaller steps
where it fails, or a second path), and the run time above.
