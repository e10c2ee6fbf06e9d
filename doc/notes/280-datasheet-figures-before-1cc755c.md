# 280 Datasheet figures of the runs before the sign-off of 1cc755c

The datasheet's figures were read again against the whole sign-off run of 1cc755c (`.ci/run` on a clean clone,
2026-12-22), and each table that this run covers now gives its figures. The text and tables below are those that
the datasheet held before, kept word for word from its earlier version under the section they came from, so that
no earlier figure is lost. Each names its own run (commits 21ae33b, 63d5159, 813870c, 9c95439, 7a8f5ad, d0a0b5f,
b323589). The section and note references inside them are those of that version.

## Section 4, the lane at each corner

The recovered-clock pulse keeps 1.75 ps or more inside 15-22 ps at every corner (0.15 ps at ff_hot and 0.30 ps
at ss_cold before the one-shot of doc/notes/220-224; the mismatch run of section 6.1 is the narrower test). The
sampling edge keeps 3.1 ps over its own row's 17.9 ps at ff_cold and 3.2 ps under its 37 ps at ss_hot. The energy
rises by 0.007 pJ/bit at tt (0.209 before): D's mirror draws 160 µA all the time, less the 20 µA of bias_rx's
removed pmos branch. The eye at tt in doc/plots/eye_tt.png comes from `python3 bench/lane.py --corner tt --out
build/run/lane-plot-tt --plot doc/plots/eye_tt.png` on the cells of 813870c (eye 119.746 mV, rck 18.19 ps); the
plot names the command that made it and was not made again on the new cells.

## Section 6, the deserialiser's window and the transmitter's latency

The des latches' window was 7.3 ps at ss_hot before their clock phases were rebalanced (doc/notes/130). The model's own measurement of
the same window in an earlier sign-off run, with rdat moving every UI before the edge, gave 3.0 / 1.0 ps at tt and
2.0 / 1.0 ps at ss_hot.

The bit flop adds one 6.4 GHz period of latency (787 ps from the word to its first symbol at tt, 627 ps before).

In bench/cmp_delay.sp every case decides at every corner. The two ff_hot cases of doc/notes/092 that did not
decide had started on the wrong side of the comparator's own offset, counted from 0 V; counted from the trip, they
decide.

With both inputs at 0.30 V the tail kept 0.094 V of Vsd at ss_hot before doc/notes/140.

## Section 7, the offset bench by hand on 63d5159 and with ramps

The figures of the five
runs (schematic) come from `python3 bench/offset.py --corner C` on the commit 63d5159, by hand on 8 cores beside
three other runs, 2026-12-21, in mV unless marked; CPU s is sim_cpu_s, the ngspice runs' CPU time.

| corner | raw, worst | raw, mean / σ | residual, worst | trim range | trim_range_sigma (range / raw σ) | LSB, mean | DAC step error, largest | drift, worst | flagged | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26.5 | 3.00 / 9.30 | 1.99 | 53.5 | 5.75 | 1.03 | 0.74 | 6.24 | 0 | 227 |
| ss_hot | 34.5 | 1.08 / 10.08 | 3.03 | 54.0 | 5.36 | 1.11 | 0.83 | 4.69 | 0 | 196 |
| ss_cold | 28.6 | 0.37 / 9.11 | 1.97 | 47.1 | 5.17 | 0.92 | 0.68 | 5.08 | 0 | 220 |
| ff_hot | 33.6 | 7.71 / 9.81 | 2.46 | 63.7 | 6.49 | 1.21 | 0.67 | 6.86 | 0 | 247 |
| ff_cold | 27.4 | 4.57 / 9.28 | 1.41 | 48.2 | 5.20 | 0.93 | 0.75 | 9.39 | 0 | 197 |

Every run meets the rows residual_offset (≤ 8 mV, at least 4.97 mV to spare, ss_hot the worst), trim_range
(≥ 40 mV) and offset_samples (100), and no comparator was flagged (cal_flagged 0). The smaller end of the range
covers 5.2 to 6.5 σ of the raw offset, and the largest code found is 28 to 34. With the far transmitter's
pads at 0 V the code found is the same or one code away on every sample at every corner (design review M4; 2 to
15 samples read differently at the start code or beside the toggle and were searched again). The residual with the code found used at the other end of 0-105 °C (drift) is 4.69 to 9.39 mV; it
keeps the stretch row residual_offset_drift's 8 mV at four corners and misses it at ff_cold (design review K1;
signoff/pending: residual_offset_drift_stretch). At ff_hot the comparator has a systematic offset of +7.7 mV
that the trim takes up.

The bench with trip points from transient ramps (the sign-off of 813870c, 650 to 690 CPU s a corner) gave a
worst residual of 1.89, 3.18, 1.88, 2.38 and 1.30 mV at the five corners (tt, ss_hot, ss_cold, ff_hot,
ff_cold), trim ranges of 53.6, 53.9, 47.1, 63.8 and 48.3 mV, DAC step errors of 0.61, 0.87, 0.77, 0.70 and
0.63 mV and drifts of 6.27, 4.62, 5.09, 6.85 and 9.47 mV. doc/notes/200 gives each move sample by sample: the
ramps came 2.3 to 3.4 ns after a jump of the code, while the bias line was still recovering. The codes found
are the same on every sample but two (sample 5 at ff_hot and 83 at ff_cold, each within 0.05 mV of a code
boundary).

## Section 10.9, the flow by hand and its cost by step

The figures below are from the flow bench run by hand on the committed flow (`NUM_CORES=4 python3 bench/flow.py
--out build/run/flow-final`, four threads, on a machine of 8 cores shared with three other runs, load average 7 to
11). The sign-off run of 9c95439 (`signoff run signoff/toril.toml`, within `.ci/run` on a clean clone, 8 cores) gave
the same figures except where its own are given in brackets; the same bench on 7a8f5ad, the flow before the changes
of this section (`--out build/run/flow-base`), gave the sign-off's figures throughout but the times.

| figure | value | row |
|---|---|---|
| cells / flops after synthesis at the slow library (eight lanes and the top) | 31,292 / 5,150: lane 3,797 / 630, top 916 / 110 beside its eight lanes | — |
| cells after routing, their area; die | 38,697 cells, 4,888 µm² (38,698, 4,888 µm²); 165.24 × 96.12 µm (15,883 µm²) | — |
| worst setup slack, slow / fast corner, derate in | +19.24 / +166.06 ps | flow_setup ≥ 0 |
| worst hold slack, slow / fast corner, derate in | +43.23 / +14.73 ps | flow_hold ≥ 0 |
| detailed router's violations after each iteration, lane; top | 719, 46, 24, 4, 1, 1, 0; 423, 50, 43, 0 (379, 38, 32, 0) | flow_drc = 0 |
| wall time of the lane's pass, the top's and the whole bench; CPU time of the passes | 15.2, 15.8 and 32.2 min; 36.3 and 46.6 min (9.5, 10.5 and 21.5 min; 35.5 and 48.8 min at 8 cores) | — |

**Cost of the flow.** The flow's CPU and wall time by step, before (7a8f5ad, `NUM_CORES=4 python3 bench/flow.py
--out build/run/flow-base`) and after (`--out build/run/flow-final`), from ORFS's own step logs (`Elapsed time` and
`CPU time: user, sys` of each step; the bench prints them as `step_PASS_STEP_s` and `step_PASS_STEP_cpu_s`). The two
runs were made one after the other on the same loaded machine, each alone among the flow's runs.

| pass | steps | wall / CPU s, before | wall / CPU s, after |
|---|---|---|---|
| lane | synthesis and floorplan (1_1 to 2_4) | 66 / 67 | 71 / 71 |
| lane | global placement (3_1, 3_3) | 28 / 42 | 28 / 28 |
| lane | pins, resizing, detailed placement (3_2, 3_4, 3_5) | 33 / 34 | 36 / 37 |
| lane | clock tree and its repair (4_1) | 58 / 71 | 43 / 56 |
| lane | global route and its repair (5_1) | 62 / 77 | 46 / 66 |
| lane | detailed route (5_2) | 624 / 1520 | 625 / 1854 |
| lane | fill, extraction, GDS merge, abstract (5_3 to generate_abstract) | 85 / 80 | 63 / 69 |
| top | synthesis and floorplan | 78 / 66 | 54 / 55 |
| top | global placement | 146 / 203 | 30 / 32 |
| top | pins, resizing, detailed placement | 38 / 35 | 32 / 33 |
| top | clock tree and its repair | 18 / 20 | 15 / 17 |
| top | global route and its repair | 16 / 20 | 17 / 21 |
| top | detailed route | 1035 / 2885 | 736 / 2570 |
| top | fill, extraction, GDS merge | 70 / 68 | 65 / 65 |
| both | the flow's steps; the whole bench (wall) | 2357 / 5188 (86.5 CPU min); 40.8 min | 1860 / 4973 (82.9 CPU min); 32.2 min |

Two settings changed. The top is placed without the routability loop (GPL_ROUTABILITY_DRIVEN = 0 in flow/config.mk):
its congestion estimate counted the lanes' blocked layers as overflow on 44 % of its tiles, never reached its target
in four rounds and went back to its first placement, and took 169 of the 203 CPU s of the top's global placement.
OpenMP's idle threads sleep at once instead of spinning (OMP_WAIT_POLICY = PASSIVE in both configurations): the
lane's placed block is the same file (3_place.odb, same checksum) and its router took the same iterations to the
same counts, and the top's first global placement (3_1) took 15, 18 and 24 CPU s with it against 34 and 62 s without
it in five runs of the top. The detailed router is 73 of the flow's 83 CPU min, and it changed by the machine's load
alone: the lane's router did the same work to the same result in 1,520 and 1,854 CPU s at the same 624 and 625 s of
wall time. CPU figures of single steps on this shared machine move by up to a quarter from run to run, so only the
placement's saving is a measured one.

The flow stays too long for the CI's aimed wall time (signoff/pending: ci_wall_time): what the router costs follows
the wire it routes (12.5 mm in the lane, 31.1 mm at the top, 1.2 to 1.4 CPU min a mm in its first two passes, which
route every net), and none of the settings tried cut it. Tried and not kept (doc/notes/205 to 209): the top's ports
unbuffered (its hold repair ran out of buffers), its outputs unbuffered (488 violations after the first pass against
379, and 138 more hold buffers), the top routed only up to M5 (429 violations after the first pass), the lane's
cells padded by a site (pin access 50 s of CPU against 201 s, but 887 violations after the first pass against 719),
and the lane routed only up to M4 (870). The planted fault of the flow (ck1g6's period in ns,
tests/faults/flow_ck1g6_ns.patch) on this flow is given in section 14.

Before placement the flow's synthesis bench (`python3 bench/flow_synth.py`, signoff's bench flow_synth) synthesises
the whole logic flat with the flow's own synthesis (flow/synth/config.mk) and times it against flow/toril.sdc with
ideal clocks and the derate (flow/synth_timing.tcl; recovery left out, as the reset nets are buffered only at
placement): +23.75 ps at the slow corner and +190.91 ps at the fast one, 30,456 cells and 5,133 flops, the worst
path again lane 7's rx_gear on rck1g6 (the sign-off run of d0a0b5f; own row flow_synth_setup, at least 0 ps). It
takes 2.4 CPU min, and the flow's planted SDC fault is aimed at it (doc/notes/210).

The worst setup path lies inside rx_gear on lane 7's rck1g6 at the slow corner; the same path keeps 60.91 ps in
lanes 0 to 6, which differ from lane 7 only in the top's wiring. The worst hold path is the sideband's
synchroniser flop pair in lane 0 at the fast corner. No pin breaks the library's slew or capacitance limits
(report_check_types in flow/final_timing.tcl). The whole logic as one block took 144 minutes by hand, 130 of
them in the detailed router (doc/notes/171); in the sign-off run the detailed router took 4.7 minutes of wall on the lane and
7.5 on the top, in flow-final 10.4 and 12.3 at four threads. The worst paths of flow-final are those of the
sign-off run. The routed layout, drawn from the sign-off run's GDS (the floorplan is unchanged since) by `python3 bench/flow.py --no-run --out build/signoff/toril/spec/flow/tt --plot doc/plots/flow_layout.png`
on the CI's clone and reduced to 64 colours afterwards:

## Section 11, the model bench of 21ae33b and the decks of doc/notes/195-197

The model's figures at the five corners come from the same sign-off run as section 4 (`signoff run
signoff/toril.toml` on a clean clone of the commit 21ae33b, bench model, the command `python3 bench/model.py`; by
hand `make model CORNER=C`). They are estimates of the model, in ps unless marked.

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, every history (mV) | 116.5 | 88.4 | 95.4 | 135.2 | 139.1 | — |
| hold side | 23.15 | 25.24 | 26.47 | 17.97 | 19.93 | — |
| setup side | 22.95 | 17.12 | 18.89 | 29.42 | 30.16 | — |
| divider term | 30.34 | 22.45 | 23.68 | 34.57 | 35.56 | — |
| timing margin (UI) | 0.294 | 0.219 | 0.242 | 0.230 | 0.255 | ≥ 0.2 |
| timing margin, every trip at 8 mV (UI) | 0.263 | 0.185 | 0.204 | 0.230 | 0.255 | — |
| shortest decision interval at 1e-12 | 58.35 | 56.39 | 57.86 | 57.94 | 58.70 | — |
| race term, residuals of the run / at 8 mV | 96.0 (bound) / 116.9 | 149.8 / 85.1 | 96.9 (bound) / 81.1 | 97.7 (bound) / 96.7 | 94.4 (bound) / 93.4 | — |
| raw offset σ at the full crossing, the model's mismatch run (mV) | 9.38 | 10.32 | 9.22 | 9.90 | 9.33 | — |
| largest residual offset, the model's (mV) | 1.88 | 2.82 | 1.68 | 2.34 | 1.40 | — |
| calibration of 24 comparators, µs (cycles) | 0.168 (134) | 0.168 (134) | 0.183 (146) | 0.188 (150) | 0.218 (174) | ≤ 5 µs |

The timing margin holds 0.2 UI at all five corners. The least is 0.219 UI at ss_hot, set by its setup side (0.239
UI in the run of 813870c, before the flopped encoder of doc/notes/167: the setup side lost 1.6 ps and the shortest
decision interval 0.8 to 1.6 ps over the corners with the new transmitter's edges); the setup side sets it at ss_hot and
ss_cold, the hold side at tt, ff_hot and ff_cold. With every trip at 8 mV the margin is 0.185 UI at ss_hot.
The model's largest residual was within 12 % of the offset bench's at every corner
when the bench took its trip points from transient ramps (1.89, 3.18, 1.88, 2.38 and 1.30 mV); against the
bench's operating points of section 7 (1.99, 3.03, 1.97, 2.46 and 1.41 mV) it lies within 15 %, ss_cold the
farthest (1.68 against 1.97 mV). The race term is positive everywhere: with every rising wire 8 ps
late, the comparator of the two low wires switches 81.1 ps or more after the decision at 8 mV, and with the run's
residuals it switches at ss_hot only (149.8 ps) and never at the other corners, where the figure is a bound.

Since that run the blocks' decks of the transmitter and the receiver's back end changed (doc/notes/195 to 197): des's
window comes from one run that bisects its setup and hold edges on the 0.5 ps grid (each probe two ck6g4r periods at
one x, the four kinds of trial, the grid's rule), the first divider's need from a bisection over its widths, drv_ac
from one operating point, and drv and rx_back start their stimulus sooner after their operating points (the same
figures). The model bench was run again by hand on the new decks (`python3 bench/model.py --corner C [--wscale 2]
--out build/run/f-model-C`; the model's figures on transistor blocks). Only des's setup and hold and the divider's
need moved, and with them the three sides; the eye, the race terms, the offsets and the calibration time are the
figures of the table above at every corner. Before: the table above and section 12 (the same figures at ss_hot
from `python3 bench/model.py --corner ss_hot` on 7a8f5ad); des's window before from `python3 bench/blocks.py
--corner C --parts drv,rx` on 7a8f5ad (— where not run). In ps unless marked.

| figure (model), before / after | tt | ss_hot | ss_cold | ff_hot | ff_cold | ss_hot, wscale 2 | ss_cold, wscale 2 |
|---|---|---|---|---|---|---|---|
| des setup / hold | 1.5, 3.5 / 1.5, 3.5 | 2.0, 1.5 / 2.0, 2.0 | 2.0, 1.5 / 2.0, 3.5 | — / 2.5, 1.5 | — / 2.0, 2.0 | — / 4.5, -1.0 | — / 4.0, 0.5 |
| hold side | 23.15 / 23.15 | 25.24 / 25.24 | 26.47 / 26.47 | 17.97 / 18.47 | 19.93 / 19.92 | — / 21.03 | — / 23.24 |
| setup side | 22.95 / 22.95 | 17.12 / 16.62 | 18.89 / 16.89 | 29.42 / 28.92 | 30.16 / 29.16 | 11.90 / 13.90 | 14.44 / 15.44 |
| divider term | 30.34 / 30.28 | 22.45 / 22.55 | 23.68 / 23.85 | 34.57 / 34.49 | 35.56 / 35.52 | — / 13.43 | — / 16.11 |
| timing margin (UI) | 0.294 / 0.294 | 0.219 / 0.213 | 0.242 / 0.216 | 0.230 / 0.236 | 0.255 / 0.255 | 0.152 / 0.172 | 0.185 / 0.198 |
| timing margin, every trip at 8 mV (UI) | 0.263 / 0.263 | 0.185 / 0.179 | 0.204 / 0.178 | 0.230 / 0.236 | 0.255 / 0.255 | — / 0.136 | — / 0.156 |

The margin holds 0.2 UI at every corner, least at ss_hot (0.213 UI, its setup side), and the stretch row at ss_hot
with doubled wires holds 0.15 UI. des's hold moved by up to 2 ps either way: latch a1 with rdat rising 1 to 4.5 ps
after the rising edge reads within a few tens of mV of vdd/2 30 ps after it at the slow corners (within 3 mV at
ss_hot with doubled wires) and depends on rdat's earlier moves, which a bisection's probes order differently from
the grid's (doc/notes/195). The divider's need moved by up to 0.11 ps (fewer copies in each run: another time
step). The lane bench at ff_hot and ss_hot on the decks of 332d85d (des's window then bisected one kind of trial
at a time, note 195; the lane's rows do not read it) (`python3 bench/lane.py --corner C --out build/run/lane-C`,
schematic) gave the figures of section 4 and of the agreement table below: 0 of 381 bits wrong,
eye 142.3 / 88.7 mV, model error 6.86 / 3.49 %, decision times 2.67 / 1.40 ps rms (+2.52 / +1.27 ps mean).

The model was compared with the transistor lane on the lane's own symbols in the same run (bench lane): the
model's pad voltages and decision times (the later deciding comparator's output at half supply) against the
transistors', each transition's window placed by the model. The statistical eye and the bathtub at tt in
doc/plots/model_eye_tt.png and doc/plots/bathtub_tt.png come from `python3 bench/model.py --corner tt --plots
--out build/run/mplot-tt` on the same commit, whose figures equal the sign-off run's at tt (timing margin 0.296
UI); each plot names its command. The agreement figures are these.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, model / transistors (mV) | 116.5 / 118.8 | 88.4 / 88.7 | 95.4 / 95.1 | 135.2 / 142.3 | 139.1 / 144.3 | — |
| eye height error (%) | 3.8 | 3.5 | 2.2 | 6.9 | 5.1 | ≤ 20 |
| decision times, rms error / mean (ps) | 2.02 / +1.92 | 1.40 / +1.27 | 1.49 / +1.37 | 2.67 / +2.52 | 2.47 / +2.34 | ≤ 3 rms |

The comparator's delay comes from the three comparators on one bias_rx, loaded by the real wta, tdd and sdly and
driven by the model's own pad waves over a 32-bit walk (doc/notes/104); from linear input ramps alone the model
was 5 ps early (doc/notes/110). The model's decisions are still 1.3 to 2.5 ps late on average: the lane's
comparators carry their own mismatch and trim, which the nominal comparator's walk cannot show. The walk's
operating point is solved first under the default tolerances, with KLU, then Sparse, then rshunt 1e8
(doc/notes/163, 193).

A planted slip in the comparator (tests/faults/dac_sign_swap.patch: the trim DAC's sign steering swapped) is the
sign-off's fault item dac_sign_swap, judged on the row timing_margin at the five corners. offset_cal then runs all
240 comparators of the model's mismatch run to the end of the range (cal_flagged 240). In the sign-off run of
813870c the model bench stopped at tt, ss_hot, ss_cold and ff_hot with "transition 1 (B->C): cbc does not end on
its new side: the eye is closed" and gave no figure, and the sign-off counted the item as failed ("no item of
spec:timing_margin went from pass to fail (error timing_margin: 4 of 5 runs gave no value ...)"); only ff_cold gave
−0.141 UI. A transition that never decides carries no bit at any sampling position, so the model now takes the
shortest decision interval as zero there and prints eye_closed = 1 (toril/model.py, shortest_decision_or_closed).
On a clean clone of de0ccc1, `signoff run signoff/toril.toml --only faults` ran the patched copy's row and printed
"fail timing_margin: -0.702442 UI (at least 0.2) at ss_hot; 5 values from -0.70244 to -0.14109, 5 outside"
(model: tt −0.630, ss_hot −0.702, ss_cold −0.689, ff_hot −0.530, ff_cold −0.141 UI). That run was stopped while it
ran the unpatched rows again; the whole sign-off of 813870c had passed timing_margin at every corner, and the
change moves no figure of a run whose eye is open.

## Section 12, doubled wire loads on the runs of 21ae33b and d0a0b5f

## 12. Margins with doubled wire loads

On ASAP7 no analog block is drawn, so the layout step of the lane is its wire loads doubled (wscale = 2: every
local net 0.3 fF times cfac). `make doubled` runs the lane, the offset bench and the model at wscale 2 at all five
corners (not in CI); the sign-off runs the model at wscale 2 for the stretch row timing_margin_doubled_wires. The
table below sets each figure at wscale 1 beside wscale 2, each at its worst corner over the five. Schematic
figures unless marked as the model's. Runs: wscale 1, `signoff run signoff/toril.toml` on a clean clone of the
commit 21ae33b (benches lane, offset, model), 2026-12-21; wscale 2, the lane and the offset bench from `make
doubled` (`python3 bench/lane.py --corner C --wscale 2`, `python3 bench/offset.py --corner C --wscale 2`) on the
same cells, and the model from the same sign-off run (its corners C_wscale_2). The lane at wscale 2 runs its own
calibration on the model at wscale 2; it found the same codes as at wscale 1 at every corner.

| figure | wscale 1, worst (corner) | wscale 2, worst (corner) | limit |
|---|---|---|---|
| bits wrong of 381 | 0 (all) | 0 (ss_hot, des of doc/notes/242; 6 before); 0 at the other four | 0 |
| eye height at the comparator inputs (mV) | 88.7 (ss_hot) | 85.8 (ss_hot) | ≥ 75 |
| recovered-clock pulse, min (ps) | 15.15 (ff_hot) | 15.79 (ff_hot) | ≥ 15 |
| recovered-clock pulse, max (ps) | 21.70 (ss_cold) | 22.96 (ss_cold) | ≤ 50 (own row ≤ 22) |
| sampling edge after rdat settles, min / max (ps) | 21.08 (ff_hot) / 36.07 (ss_hot) | 20.30 (ff_hot) / 36.13 (ss_hot) | own rows ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 19.6 (ff_cold) / 63.8 (ss_hot) | 23.9 (ff_cold) / 79.2 (ss_hot) | own row ≤ 250 |
| comparator residual offset, worst of 100 (mV) | 3.18 (ss_hot) | 3.16 (ss_hot) | ≤ 8 |
| trim range, smaller end (mV) | 47.1 (ss_cold) | 47.1 (ss_cold) | ≥ 40 |
| timing margin at 1e-12, the model's (UI) | 0.213 (ss_hot; 0.219 before doc/notes/195) | 0.172 (ss_hot; 0.152 before) | ≥ 0.2 (stretch ≥ 0.15 at wscale 2) |
| the same with the hold race and tdd's new hold (UI; section 11.2, by hand) | 0.213 (ss_hot) | 0.173 (ss_hot) | ≥ 0.2 (stretch ≥ 0.15 at wscale 2) |
| energy (pJ/bit) at tt | 0.209 | 0.216 | ≤ 0.7 (stretch ≤ 0.45) |

The model's timing margin at each corner, in UI (the model's estimates, 1 ps rms on each crossing; the model bench of the sign-off run of d0a0b5f, `.ci/run` on a clean clone, after des's window and the divider's need were found by bisection, doc/notes/195):

| corner | wscale 1 | wscale 2 | side that sets it at wscale 2 |
|---|---|---|---|
| tt | 0.294 | 0.270 | hold (21.09 ps) |
| ss_hot | 0.213 | 0.172 | divider (13.43 ps) |
| ss_cold | 0.216 | 0.198 | setup (15.44 ps) |
| ff_hot | 0.236 | 0.211 | hold (16.46 ps) |
| ff_cold | 0.255 | 0.233 | hold (18.20 ps) |

The lane at wscale 2, every corner (schematic, PRBS7, 424 bits, 381 checked):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 (6 before doc/notes/242) | 0 | 0 | 0 |
| eye height (mV) | 116.5 | 85.8 | 93.0 | 139.9 | 142.1 |
| recovered-clock pulse, min / max (ps) | 19.16 / 19.26 | 21.13 / 21.85 | 22.75 / 22.96 | 15.79 / 15.93 | 16.86 / 17.07 |
| sampling edge after rdat, min / max (ps) | 23.71 / 30.25 | 25.63 / 36.13 | 27.30 / 35.09 | 20.30 / 26.26 | 21.06 / 26.58 |
| q0..q7 after rck1g6's fall, min / max (ps) | 32.8 / 53.2 | 46.7 / 79.2 | 44.2 / 71.5 | 25.9 / 43.0 | 23.9 / 38.6 |
| energy (pJ/bit) | 0.216 | 0.185 | 0.186 | 0.252 | 0.247 |

At ss_hot the lane got 6 of 381 bits wrong (179 before the transmitter of doc/notes/167). They were read as tdd's
hold race (doc/notes/168); with every receiver block of the lane deck seeded, its waves show tdd and rdat right at
every transition and the wrong bits in des's second stage (doc/notes/230). tdd's hold was still short of room for
the shortest intervals at 1e-12 (section 11.2) and was resized (doc/notes/232, 234; the same 6 wrong bits with it,
doc/notes/233). With seeded mismatch on every transistor of des the lane got 4 of 381 wrong: des's first latches
of stage 2 lost bits written late, cut short by c3b's early edge (doc/notes/240). With des of doc/notes/242 it
gets 0 of 381 (`python3 bench/lane.py --corner ss_hot --wscale 2`, schematic, q0..q7 45.2-83.3 ps after rck1g6's
fall; the column's other figures are those of the run before mismatch reached des's latches). At ss_cold the
recovered-clock pulse
reaches 22.96 ps, over the project's own 22 ps (rclk_width_divider), though far inside the specification's 50 ps;
tdd's capacitor and mirror are not scaled for doubled wires. The offset figures do not move (the comparator's
own nodes are large), and the model's margin loses 0.02 to 0.04 UI, most at ss_hot, where it keeps the stretch
row's 0.15 UI by 0.022 UI (0.002 UI before des's window was found by bisection, doc/notes/195: the hold figure of
des's latch at ss_hot with doubled wires rests on a read 2.5 mV from half the supply, so that gain is a fragile
one). signoff/pending: doubled_wires_lane_ss_hot.

On the cells of 1cc755c (the one-shot of doc/notes/220-224, tdd's hold at 1.0 fF, des of doc/notes/242, every
receiver block seeded), `python3 bench/lane.py --corner C --wscale 2` gives 0 of 381 wrong at ss_hot (eye 85.8 mV,
rck 20.34-21.46 ps, sampling edge 22.50-34.04 ps after rdat) and at ss_cold (eye 93.0 mV, rck 19.82-20.23 ps,
21.75-31.39 ps); the other three corners were not run at wscale 2 on these cells, and the mismatch run with
doubled wires reaches 22.79 ps at ss_hot (signoff/pending: doubled_wires_rck_width_ss_cold).

## Section 14, the cost of the CI on d0a0b5f

## 14. Simulation cost

The latest whole CI, `.ci/run` on a clean clone of 1cc755c (empty HOME, 8 cores, nothing else running), took 46
minutes and 276.5 CPU minutes, with the bench rx_timing added (29.2 CPU minutes over the five corners, section 6.1):
the spec check 2025 s, the faults 662 s. The tables below are of the earlier run of d0a0b5f and were not made
again for it.

The whole CI (`.ci/run` on a clean clone of d0a0b5f, empty HOME, 8 cores, nothing else on the machine) took 51
minutes of wall and 298.8 CPU minutes (292.9 user and 5.9 system, the shell's `times`), against 82.2 minutes and
about 450 CPU minutes on 9c95439. Its sign-off ended SIGNOFF PASS: the spec check took 2090 s and the faults
906 s, pytest 20 s and the set-up about a minute. The 45 minutes and 250 CPU minutes aimed at are missed
(signoff/pending: ci_wall_time). The tables below were made from that run's folder by `python3
bench/cost_table.py build/signoff/toril` (wall from the times signoff wrote each run's command line and last
output, CPU from each bench's own bench_cpu_s, toril/cost.py). Every run shared the machine: the load average
was 11 to 14 while the flow and the five lanes ran together.

The same CI on a clean clone of b323589 (the same benches and faults, the commits after d0a0b5f being documents, tests and
two refactors with the same figures) took 47 minutes and 282.0 CPU minutes: spec check 1973 s, SIGNOFF PASS. The
two runs differ by the machine's own spread; the tables keep the first.

Each bench and fault, summed over its runs:

| phase | bench | runs | CPU (min) | longest run (min) | span (min) |
|---|---|---|---|---|---|
| spec | flow | 1 | 89.5 | 32.9 | 32.9 |
| spec | logic | 1 | 2.5 | 2.5 | 2.5 |
| spec | offset | 5 | 18.3 | 5.9 | 14.4 |
| spec | lane | 5 | 110.3 | 32.0 | 32.0 |
| spec | model | 10 | 43.1 | 7.8 | 22.5 |
| spec | flow_synth | 1 | 2.4 | 2.4 | 2.4 |
| faults, clean run | command | 1 | 0.3 | 0.3 | 0.3 |
| fault dac_sign_swap | model | 5 | 24.8 | 5.3 | 15.0 |
| fault cal_first_read | logic | 1 | 2.8 | 2.8 | 2.8 |
| fault flow_ck1g6_ns | flow_synth | 1 | 2.4 | 2.4 | 2.4 |
| fault swap_cw_ccw | command | 1 | 0.2 | 0.2 | 0.2 |
| spec check | | 23 | 266.1 | | 34.8 |
| faults | | 9 | 30.5 | | 15.0 |
| all | | 32 | 296.6 | | 49.9 |

Each run, in the order signoff started it (minutes from the first start):

| phase | bench | corner | start (min) | wall (min) | CPU (min) |
|---|---|---|---|---|---|
| spec | flow | tt | 0.0 | 32.9 | 89.5 |
| spec | logic | tt | 0.0 | 2.5 | 2.5 |
| spec | offset | tt | 0.0 | 3.5 | 3.4 |
| spec | lane | ff_hot | 0.0 | 31.2 | 22.4 |
| spec | lane | tt | 0.0 | 30.3 | 21.8 |
| spec | lane | ss_hot | 0.0 | 29.2 | 20.8 |
| spec | lane | ss_cold | 0.0 | 30.3 | 21.7 |
| spec | lane | ff_cold | 0.0 | 32.0 | 23.6 |
| spec | offset | ss_hot | 2.5 | 4.5 | 3.2 |
| spec | offset | ss_cold | 3.5 | 5.9 | 3.7 |
| spec | offset | ff_hot | 7.0 | 5.3 | 4.0 |
| spec | offset | ff_cold | 9.4 | 5.0 | 4.2 |
| spec | model | tt | 12.3 | 4.6 | 4.6 |
| spec | model | ss_hot | 14.4 | 5.7 | 4.6 |
| spec | model | ss_cold | 17.0 | 7.8 | 4.6 |
| spec | model | ff_hot | 20.1 | 7.2 | 4.3 |
| spec | model | ff_cold | 24.8 | 5.9 | 4.2 |
| spec | model | tt_wscale_2 | 27.3 | 5.0 | 4.3 |
| spec | model | ss_hot_wscale_2 | 29.2 | 4.3 | 4.2 |
| spec | model | ss_cold_wscale_2 | 30.3 | 4.2 | 4.2 |
| spec | model | ff_hot_wscale_2 | 30.3 | 4.0 | 4.0 |
| spec | model | ff_cold_wscale_2 | 30.7 | 4.1 | 4.1 |
| spec | flow_synth | tt | 31.2 | 2.4 | 2.4 |
| faults, clean run | command | - | 34.9 | 0.3 | 0.3 |
| fault dac_sign_swap | model | tt | 34.9 | 4.9 | 4.9 |
| fault dac_sign_swap | model | ss_hot | 34.9 | 4.4 | 4.3 |
| fault cal_first_read | logic | tt | 34.9 | 2.8 | 2.8 |
| fault flow_ck1g6_ns | flow_synth | tt | 34.9 | 2.4 | 2.4 |
| fault swap_cw_ccw | command | - | 35.2 | 0.2 | 0.2 |
| fault dac_sign_swap | model | ss_cold | 39.3 | 5.3 | 5.3 |
| fault dac_sign_swap | model | ff_hot | 39.8 | 5.0 | 5.0 |
| fault dac_sign_swap | model | ff_cold | 44.6 | 5.3 | 5.3 |

signoff started the runs in the order of the locked rows: the logic bench, the flow, the five lanes and the
first offset run took the eight slots at once, and the flow, the longest chain, ran beside the lanes from the
start. The lanes and the flow ended 29 to 33 minutes in, and the five model runs at wscale 2 and the synthesis
bench, started as lanes ended, set the check's last two minutes. The spec check spent 266.1 CPU minutes in 34.8
minutes, 7.6 of the 8 cores on average, so another order of the same runs could gain at most about two minutes.
The faults' length is set by the DAC fault's five model runs, two at a time on the quarter of the cores that
signoff gives each fault (15.0 minutes).

The blocks' measurement (bench/blocks.py) ran 15 times: in the ten model runs and in the five lanes. It took
175.8 to 224.1 CPU s of ngspice a run (198.7 s on average), against 289.5 to 549.6 s in the sign-off of 813870c;
the 150 s a corner aimed at is missed (signoff/pending: blocks_measurement_cpu). Each deck's CPU s over those 15
runs, and its mean share of the run's total:

| deck | least | most | share |
|---|---|---|---|
| cmp_trip_nominal | 1.0 | 3.2 | 1 % |
| cmp_trip, cmp_trip_pos, cmp_trip_neg (each) | 2.6 | 5.2 | 2 % |
| cmp_transfer | 4.5 | 9.1 | 3 % |
| cmp_start | 2.2 | 6.5 | 2 % |
| cmp_cases_8mV, _4mV, _2mV (each) | 1.5 | 5.9 | 1 to 2 % |
| drv_ac | 1.0 | 3.0 | 1 % |
| drv | 36.4 | 64.1 | 25 % |
| cmp_walk_op | 2.3 | 8.1 | 2 % |
| cmp_walk | 18.5 | 30.6 | 12 % |
| rx_back | 26.2 | 46.5 | 18 % |
| div_low | 2.1 | 7.2 | 2 % |
| des_op | 0.9 | 2.5 | 1 % |
| des_win | 29.5 | 50.7 | 21 % |

Before, at the worst corner, cmp_transfer took 125 s (127 gmin-stepped operating points), drv 70, the three
des decks 55 and rx_back 49. The comparator's decks now build each code's operating point from its own nodeset,
leave the trim decoder out of the sensitivity runs and stop the away cases once settled (doc/notes/190 to 194);
des's window and the divider's need are found by bisection and drv_ac solves one operating point (195 to 197).
What is left is drv (40 bits of PRBS7 through the real transmitter), rx_back (14 transitions at a 1 ps step) and
the walk: a shorter PRBS run or a longer step moved the figures the model reads (doc/notes/196, 197). A
sensitivity by AC or .tf does not pay in ngspice, because each analysis solves its own operating point, and
.sens stops on the OSDI devices (doc/notes/191). The same deck's CPU time moves by up to 1.8 times with the
machine's load (doc/notes/197): the runs above are from a loaded machine.

The model itself (model_cpu_s, the Python model on the measured blocks) took 41.8 to 53.6 CPU s a run. The
offset bench took 190.4 to 250.2 CPU s a corner for 100 comparators (650 to 690 s before): its trip points are
servo operating points from a nodeset of each code, and its search transient aims at a toggle placed by two of
them (doc/notes/200 to 204, section 7).

The lane decks took 1014.6 to 1155.6 CPU s for 424 bits (2.39 to 2.73 s a bit, sim_cpu_s) on this loaded
machine; the same decks took 879 to 1010 s in the sign-off of 21ae33b. The 2 s a bit aimed at is reached at no
corner (signoff/pending: lane_deck_time).

The flow bench took 89.5 CPU min and 32.9 min of wall in the run (flow's own count: 87.2 CPU min in its steps,
the top's detailed router 48.8 of them), beside the lanes on a machine loaded to 11 to 14. By hand at NUM_CORES 4
it took 82.9 CPU min and 32.2 min of wall (section 10.9). The 40 CPU min and 12 minutes aimed at are missed
(signoff/pending: flow_cpu). Its planted fault (ck1g6's period in ns) is caught now by the flow's synthesis bench
(bench/flow_synth.py, row flow_synth_setup: -298.45 ps, 2.4 CPU min), not by rerunning the whole flow (doc/notes/210);
the flow bench gives -346.92 ps with it (about 90 CPU min and 46 minutes at NUM_CORES 2 by hand). The logic
bench took 2.5 CPU min.
