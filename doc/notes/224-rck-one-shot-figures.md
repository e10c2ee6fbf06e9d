# 224 rck one-shot after R13: figures under PVT and mismatch

The one-shot of spice/tdd.sp and bias_rx's dbias after doc/notes/220-223: one 8-stack mirror pair from the bench
current to D (160 uA, steered between m and vdd), m's capacitance transistors only (an rvt gate of 20 fins), the
rst inverter 16p slvt / 2n lvt, the keeper's pull-up released by rst, set devices of 14 fins, `.ic` on rckk.
Figures are the schematic's (transistors), each from the command named.

## 1 Mismatch run of the receive timing path

`python3 bench/rx_timing.py --corner C` (30 seeded copies of bias_rx, wta, tdd, sdly and the first divider, the
specification's 12 mV * sqrt(2/fins) on every transistor, seeds 5000..5294); `--wscale 2` where named. Widths in
ps at vdd/2 over every pulse of every copy; sigma over the copies' means; the peak is rck's lowest over the pulses.

| corner | min | max | mean | sigma | mean -4 / +4 sigma | rck peak / vdd (min) | hold / cover min | sampling edge after rdat | rck/rdat/div errors | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.04 | 18.84 | 17.79 | 0.34 | 16.43-19.14 | 0.913 | 41.0 / 33.8 | 22.4-30.1 | 0/0/0 | 458.59 |
| ss_hot | 19.14 | 21.27 | 19.95 | 0.33 | 18.64-21.27 | 0.903 | 57.1 / 48.0 | 24.5-35.4 | 0/0/0 | 346.57 |
| ss_cold | 18.19 | 20.07 | 18.94 | 0.35 | 17.54-20.33 | 0.896 | 53.4 / 45.4 | 23.3-33.2 | 0/0/0 | 647.74 |
| ff_hot | 16.68 | 18.34 | 17.37 | 0.32 | 16.09-18.65 | 0.931 | 33.6 / 27.2 | 22.3-28.6 | 0/0/0 | 443.26 |
| ff_cold (e2, see below) | 16.31 | 18.19 | 17.12 | 0.37 | 15.65-18.59 | 0.929 | 30.9 / 24.9 | 21.5-27.4 | 0/0/0 | 561.60 |
| ss_cold, wscale 2 | 19.33 | 21.45 | 20.15 | 0.36 | 18.72-21.58 | 0.946 | 62.3 / 52.7 | 20.7-33.9 | 0/0/0 | 632.03 |
| ff_hot, wscale 2 | 17.45 | 19.07 | 18.10 | 0.32 | 16.80-19.40 | 0.958 | 38.2 / 30.8 | 21.4-29.2 | 0/0/0 | 452.46 |

Before (the cells of ac6c144, the same command): tt 14.06-26.31 ps (sigma 3.05), ss_hot 16.94-25.85 (2.20),
ss_cold 17.25-29.71 (3.13), ff_hot 11.69-21.38 (2.39), ff_cold 11.81-25.84 (3.47); peak 0.766-0.789 of vdd;
about 300 CPU s a corner.

ff_cold with these cells stopped in its operating point (doc/notes/223). Its row is the run of the same cells
with 10-fin set devices (e2 of doc/notes/222), the only other difference: 16.31-18.19 ps, mean 17.12, sigma
0.37, mean -/+ 4 sigma 15.65-18.59, peak 0.929, 562 CPU s.

Against the aim of 16-21 ps at every corner (1 ps inside the specification's 15 ps and the project's own 22 ps)
and a peak of 90 % of vdd: the widths hold 16.0-21.0 at tt, ss_cold, ff_hot and ff_cold (e2); ss_hot reaches
21.27 ps, 0.27 ps past 21 (inside 22 by 0.73 ps). The peak is under 90 % at ss_cold (0.896). With doubled wires
the widths stay inside 15-22 ps at ss_cold (21.45) and ff_hot.

## 2 The recovered-clock bench (ideal dbias)

`python3 -m toril.spicerun bench/tdd_pulse.sp --corner C` (wta, tdd, sdly and a divider on comparator-like edges,
dbias from an ideal 20 uA into the input diode's 8-stack; 11 pulses, 11 divider toggles and 0 rdat errors at
every corner):

| corner | rck width (ps) | D (ps) | rdat after rck rise (ps) | divider edge after rdat (ps) | CPU s |
|---|---|---|---|---|---|
| tt | 17.75-17.78 | 11.84 | 20.3-24.1 | 24.6-28.5 | 36.58 |
| ss_hot | 19.75-20.18 | 12.57 | 27.8-33.2 | 27.4-33.4 | 35.03 |
| ss_cold | 18.80-19.03 | 11.55 | 25.4-30.3 | 25.8-31.0 | 37.55 |
| ff_hot | 17.37-17.41 | 13.28 | 17.7-20.9 | 24.0-27.5 | 32.35 |
| ff_cold | 17.22-17.28 | 12.68 | 16.0-18.9 | 23.5-26.4 | 35.77 |

Before (2.10 fF, an ideal 10 uA into a 2-fin diode): 16.00-16.07 ps (ff_hot) to 21.35-21.59 ps (ss_cold), divider
edge after rdat 26.4-30.3 ps at tt, 29.8-34.8 at ss_cold, 23.3-26.8 at ff_hot; 32.5-33.8 CPU s a corner.
tdd_hold_ps (wa falling to wwa falling) fell from 50.8 to 43.9 ps at tt, 62.4 to 57.6 at ss_cold and 43.9 to
35.9 at ff_hot: the hold mirrors' 8-stacks put more junction on ua, ub, uc (fX falls faster at first); the
mismatch run's hold_cover_min_ps stays 24.9 ps or more and the lanes got every bit right.

## 3 The lane

`python3 bench/lane.py --corner C --out build/run/lane-C` (the lane deck with seeded mismatch on every receiver
block; 424 bits, 381 compared):

| figure | ff_hot | ss_cold | before (datasheet section 4, lane without mismatch on tdd) |
|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 / 0 |
| rclk_width_min_ps / max_ps | 16.87 / 17.25 | 18.63 / 18.91 | 15.15 / 15.28 (ff_hot), 21.61 / 21.70 (ss_cold) |
| sampling edge after rdat, min / max (ps) | 21.49 / 27.63 | 23.89 / 31.58 | 21.08 (ff_hot) |
| energy_pj_per_bit | 0.253 | 0.186 | 0.246 (ff_hot), 0.179 (ss_cold) |
| eye height (mV) | 142.3 | 95.1 | 142.3 / 95.1 |
| model_timing_margin_ui (lane run) | 0.251 | 0.271 | - |
| bench CPU s | 1238 | 1194 | - |

The energy rises by about 0.007 pJ/bit: D's mirror now carries 160 uA all the time (about 112 uW at 0.7 V)
where the switched 100 uA mirror ran only during the pulse, less the 20 uA of bias_rx's pmos branch.

## 4 The model bench

`python3 bench/model.py --corner C --out build/run/m-C` (the blocks measured on the cells, then the statistical
model; the timing margin is the model's estimate at 1e-12):

| figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| timing_margin_ui | 0.272 (0.294 before) | 0.241 (0.213 before) | 0.251 (0.236 before) |
| rck width on the blocks' rx_back deck (ps) | 17.73-17.78 | 19.74-20.19 | 17.35-17.38 |
| divider edge after rdat on that deck (ps) | 22.8-27.0 | 25.0-30.9 | 22.1-25.9 |
| bench CPU s | 453 | 231 (second run) | 275 |

The margin moved down at tt and up at ff_hot; the pulse, and with it the divider's edge (it follows rck's
fall), is 0.7 ps shorter at tt and 1.3 ps longer at ff_hot than before. Not analysed further.

## 5 Not reached, not run

- The model bench at ss_hot: its first run (build/run/m-ss_hot) ended inside the blocks' rx_back deck with no
  output and no error printed (cause not found); the second (build/run/m2-ss_hot) gives the column above.

- 16-21 ps at ss_hot (21.27 ps) and rck's peak at ss_cold (0.896 of vdd), by 0.27 ps and 0.4 %.
- ff_cold's mismatch run on the final cells (operating point, doc/notes/223).
- The lane at tt, ss_hot and ff_cold; the lane with doubled wires.
