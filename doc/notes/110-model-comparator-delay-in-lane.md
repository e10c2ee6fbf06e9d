# 110 model: the comparators decide later in the lane than on the blocks' ramps

**Failure.** The model's decision times, on the symbols of a transistor lane run at tt (PRBS7, three mismatched and
trimmed comparators, codes +3, -2, 0), come 4.9 ps early on average: rms 5.3 ps over 396 transitions against the
row crossing_model_agreement's 3 ps; standard deviation 1.96 ps. The eye height on the same bits agrees: model
114.9 mV, transistors 120.0 mV (4.2 %, row eye_model_agreement 20 %).

Method: the lane's waves of the run `build/run/lane-mm-tt` (bench/lane.py at tt, 424 bits, 17:49 UTC); symbols
from sa, sb, sc (toril.measure.symbol_states); the model through bench/model.py's model_for_lane() with the
blocks of `python3 bench/blocks.py --corner tt` (build/run/blocks-tt/blocks.json, 18:51 UTC) and trip points 0;
transistor decision times by toril.agreement.decision_times (lead 60 ps, window one UI). The script was a
development check and is not kept.

**Where the difference sits.** Split at the comparator inputs, per transition, for the full-swing comparator:
- the differential crossing at the pads (driver + network): model minus transistors 0.51 ps mean, 0.65 ps
  standard deviation. The linear network and the driver's measured edges hold.
- the comparator: in the lane its output crosses vdd/2 25.1 to 30.7 ps (mean 27.6 ps) after its input
  differential crosses 0, at 7.5 V/ns; the blocks' full cases give 21.7 to 22.5 ps at that slope (19.0 to 22.5
  ps over their 8 to 30 ps ramps; bench/cmp_delay.sp agrees at about 20 ps).
- per transition kind the error is nearly constant (standard deviation 0.15 to 0.28 ps) but differs by kind:
  A->B -4.7, B->A -4.9 (cab), A->C -6.1, C->A -3.2 (cca), B->C -8.4, C->B -2.5 ps (cbc). Each comparator's rise
  and fall differ by up to 5.9 ps: the mismatch moves its output edges apart, which the nominal comparator's
  cases cannot show; the residual offsets (at most 4 mV at about 7.5 mV/ps) account for 0.5 ps.

**Tried.** A first-order comparator (a lag tau and a fixed delay fitted to the three ramps of each case kind,
tau 13.5-14 ps for full swing, residuals within 0.35 ps) run on the lane's own input waves predicts the lane's
comparator outputs 4.0 ps early (standard deviation 1.85 ps): the shape of the real input (slower after the
crossing than a ramp) explains about 1 ps of the 5. The model keeps the plan's interpolation by slope.

**Cause (not settled).** What differs between the blocks' comparator bench and the lane: each case comparator has
its own bias_rx, while rx.sp ties the three tails' gates to one cbias (two comparators switch in every
transition, so their tails' gate-drain charge kicks the shared line); the lane's comparators carry mismatch
and trims. Both are measurable in the blocks bench (one bias_rx for three comparators as rx.sp wires them; the
cases repeated on the mismatch run's comparators at their codes).

**In the margin.** The model's decision intervals carry the nominal comparator's delay by kind and slope only.
Were the lane's per-comparator rise/fall differences (up to 5.9 ps between two kinds at tt) in them, the setup
side and the divider's term (two crossings each) would lose up to that much; the hold side (one crossing) not.

**Fix.** Pending: asked of the blocks bench (cases on three comparators sharing one bias as in rx.sp, and on
mismatched, trimmed ones); the model then takes those cases unchanged.
