# 104 blocks: the comparator's delay on ramps was 5-6 ps short of its delay in the receiver

**Failure.** The model's decision times on the symbols of the transistor lane run `build/run/lane-mm-tt` came
4.7 ps early on average, rms 5.10 ps over 395 transitions against the row's 3 ps (blocks of
`python3 bench/blocks.py --corner tt`, delays from the ramp cases; the check below). The comparators in the
lane take 25-31 ps from the input crossing to the output, the ramp cases 19-22.5 ps (doc/notes/110).

**Cause.** The ramp cases' context, not the comparator: on one bias_rx shared by three comparators as rx.sp wires
them, loaded by the real wta (and tdd, sdly behind it), and with inputs that carry the model's own pad waves
(slope about 6-7.5 V/ns at the full crossing, 2-4 V/ns at the half one, settling like an RC after it), the
nominal comparator takes 27.0-29.5 ps (full) and 23.8-25.3 ps (half) at tt, not 19-22.5 ps.

**Fix.** bench/blocks.py's `cmp_walk`: three comparators on one bias_rx, wta, tdd and sdly as rx.sp wires them
(rckd and rdat loaded by an inverter each), ra, rb, rc ideal sources carrying toril.model's waves (the drv,
term and c_in measured before in the same measure()) over a de Bruijn walk of 32 bits after 4 bits of warm-up
(every 5-bit history, every transition kind), under the lane deck's options and step. Each deciding comparator
edge is a case (kind, output, slope at its trip crossing, delay), 54 at tt. The full and half ramp cases are
gone; the away cases (race term) stay. toril.model's cmp_delay takes, where walk cases exist, the straight line of
delay against log(slope) fitted to them (ends held).
- The inputs are B sources with pwl(time): a PWL source's corners (1183 of them) cut the step to a tenth of
  their spacing, 68 against 24 CPU s at tt for the same delays (within 0.05 ps).
- The lane deck's options (reltol 3e-2, abstol 1 uA, vntol 1 mV, 2.25 ps step) against default tolerances and
  a 1 ps step: every delay within 0.05 ps, 68 against 133 CPU s (both with PWL sources).

**After** (`python3 bench/blocks.py --corner tt --out build/run/m3-blocks-tt`, then bench/lane.py's
agreement_figures on that blocks.json and the lane's waves, trip points 0): crossing_model_error_ps 2.49 (mean
+1.52 ps, 395 transitions), eye_model_error_pct 3.7. Per transition kind the model minus the lane: A->B +2.38,
A->C -0.36, B->A +1.69, B->C -1.57, C->A +2.83, C->B +4.17 ps (standard deviation 0.2-0.4 ps each): what is left
is the lane comparators' own mismatch and trims (codes +3 -2 0), which the nominal comparator cannot show.
