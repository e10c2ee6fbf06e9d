# 111 model: timing margin below 0.2 UI (hold side at tt, ss_cold and the fast corners, setup side at ss_hot)

**Failure.** `python3 bench/model.py --corner C` (blocks measured by bench/blocks.py at the corner; the model's
figures, estimated at 1e-12 with Q = 7.03 and 1 ps rms on each crossing), row timing_margin >= 0.2 UI (15.6 ps):

| corner | hold side ps | setup side ps | divider ps | timing_margin UI | binding side |
|---|---|---|---|---|---|
| tt | 12.55 | 23.42 | 29.31 | 0.161 | hold |
| ss_hot | 16.44 | 13.39 | 17.94 | 0.171 | setup |
| ss_cold | 15.50 | 17.26 | 21.58 | 0.198 | hold |
| ff_hot | 12.48 | 26.86 | 33.10 | 0.160 | hold |
| ff_cold | 11.65 | 29.49 | 36.19 | 0.149 | hold |
| tt, wscale 2 | 11.49 | 17.46 | 22.76 | 0.147 | hold (stretch row 0.15 UI) |

(`--wscale 2` for the last row. Runs of 18:55 to 19:21 UTC, while the blocks bench was still changing: a first
ss_cold run stopped in its des_win deck on "timestep too small" and the bench exited 1; the row is the rerun.)

**Terms at tt and ss_hot** (ps; the blocks these runs measured, written to build/run/model-C/blocks.json):
- hold side = earliest sampling edge after rck (46.72; 60.84) - latest rdat after rck (26.67; 36.90) - des
  latch setup (7.5; 7.5). One crossing: the channel's jitter cancels.
- setup side = shortest decision interval at 1e-12 (61.00; 59.73) + rck delay spread (40.66 - 47.58; 54.53 -
  64.43) + earliest rdat change (22.04; 31.24) - latest sampling edge (49.70; 64.67) - des latch hold (3.0; 3.0).
  The shortest interval: decisions of every 7-bit history on A, B, C at every sign of the residual offsets
  (74.97; 75.36) - the TX's peak-peak symbol jitter (4.02; 5.68) - 7.03 x sqrt(2) x 1 ps (9.94).
- hold + setup is what any placement of the sampling edge shares: 35.97 ps at tt, 29.83 ps at ss_hot, against
  2 x 15.6 = 31.25 ps. At tt the edge sits early (a later sdly edge by 3.1 to 7.8 ps would meet both sides); at
  ss_hot no placement meets both with these blocks (1.4 ps short).

**Tried (each figure the model's, same blocks):**
1. The hold side charged with the latch's hold instead of its setup (the wording of the plan's timing table,
   "incl. the latch's hold", which the second reading's case 1 corrects): tt 17.05 ps (0.218 UI). Not adopted:
   the edge must follow rdat by the setup.
2. The hold side from the edge and rdat of one transition, not the extremes of different ones: the lane bench's
   own figure at tt (sample_delay_min_ps 20.63, build/run/lane-mm-tt) less 7.5 ps: 13.13 ps (0.168 UI). Still short.
3. The des latch window of bench/des_latch.sp at ss_hot (setup 6.6, hold 0.6 ps, 0.55 ps bisection) instead of
   the blocks bench's 7.5 / 3.0 ps (1.5 ps grid): ss_hot setup 15.79 ps (0.202 UI), hold 17.34 ps, met; tt
   (same window) hold 13.45 ps (0.172 UI), ff_hot 11.88 ps (0.152 UI): still short.

**Cause.** The timing chain's spread, not the channel: the decisions themselves lose only 3 ps to ISI and the
comparators' slope-dependent delay at tt. The rest: rck's delay after the later comparator spreads 6.9 ps (tt)
to 9.9 ps (ss_hot) over the transition kinds, rdat after rck 4.6 to 5.7 ps, the latch's window 10.5 ps as
measured, the TX's jitter 4 to 5.7 ps, and 9.9 ps for 1e-12 on two crossings. At tt and the fast corners the
sampling edge comes too soon after rdat for a 7.5 ps setup.

**Fix.** Not in the model (the design's, or the blocks bench's resolution): a finer des window (the bench's 1.5
ps grid rounds each side up by up to 1.5 ps); the sampling edge's place (sdly) against the latch's setup at the
fast corners; the spread of rck's delay over the transition kinds. Listed as a miss of the row.

**After** (doc/notes/104, 105, 130; `signoff run signoff/toril.toml`, bench model, 2026-12-20): with des's
latches rebalanced (window 3.0 / 1.0 ps at tt, 2.0 / 1.0 ps at ss_hot, on the blocks bench's 0.5 ps refinement),
the comparator's delay taken in the receiver, and the hold side from the sampling edge after rdat of one
transition (rx.sample_after_rdat_min), the margin is 0.233 UI at tt, 0.179 at ss_hot (setup side 14.02 ps),
0.231 at ss_cold, 0.214 at ff_hot and 0.2006 at ff_cold. ss_hot stays open (doc/notes/131, 132).
