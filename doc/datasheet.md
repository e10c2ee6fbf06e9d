# TORIL datasheet (pre-layout)

## 1. Description

TORIL is one 12.8 Gb/s die-to-die lane on three wires of a 2 mm silicon interposer, with the three-wire,
three-phase self-synchronous code: transmitter from the 16:8 boundary (8 bits at 1.6 GHz) to the wires, receiver
from the wires to the 1:8 outputs (8 bits and their word clock rck1g6). The cells are transistors on the ASAP7
FinFET models, with junction areas on every device (doc/junction.md) and 0.15 fF of wire load on every net; there
is no layout yet. The logic (gearboxes, FIFO, PRBS, calibration, training, registers) is SystemVerilog for eight
lanes (section 10), and the timing margin and calibration time come from a statistical model built on the
transistor blocks at each corner (section 11). Every figure names the command that made it and says whether it
is the schematic's (transistors) or the model's.

## 2. Operating conditions

The specification's corners, as the sign-off configuration runs them, are listed below. Resistors take rfac and
capacitors cfac.

| corner | process | supply | temperature | rfac | cfac |
|---|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | 1.00 | 1.00 |
| ss_hot, ss_cold | slow | 0.665 V | 105 °C, 0 °C | 0.85 | 1.10 |
| ff_hot, ff_cold | fast | 0.735 V | 105 °C, 0 °C | 1.15 | 0.90 |

The bench feeds the lane with three clocks (1.6, 3.2 and 6.4 GHz) through 50 Ω with 12 ps edges, ck3g2i and
ck1g6i starting 125 ps and 185 ps after ck6g4i, and with d0..d7 through 5.4 kΩ (the kit's DFFHQNx1 output
inverter at tt) with 10 ps ramps. Bias currents are 25 µA into bias_tx and 20 µA into bias_rx. The three
comparators carry a seeded mismatch (delvtrand on every device, seeds 1001, 1002 and 1003 for A−B, B−C and C−A)
and the trim codes that offset_cal (the RTL, in Icarus) finds on the model of those comparators at the corner.

## 3. Blocks

The lane is built from the leaf cells below, one a file in spice/.

| cell | function |
|---|---|
| txck | buffers of the three bench clocks, true and complement |
| ser | 8:4 and 4:2 latch-mux stages; de and do change together on the 3.2 GHz grid |
| enc | look-ahead latch pair at 6.4 GHz holding the three-phase state; do is retimed at the ck6g4 fall together with de |
| drv | +2 / −1 / −1 mA current steering into the three wires, common-mode loop |
| bias_tx, bias_rx | mirrors from the bench current; bias_rx makes cbias in an 8-cell replica of the comparator's trim base cell (1.25 µA a cell), dbias through a PMOS 4-stack mirror (9.64-10.40 µA over the corners, doc/notes/166) and vcal (0.3094 vdd) |
| term | three 50 Ω to a star, series R-C to ground for the common-mode wave |
| cmp | continuous-time comparator: a 40-fin PMOS slvt pair in weak inversion on a tail of 112 trim base cells, cal switches, and a 6-bit + sign current trim whose LSB follows only the pair's gm/ID (doc/notes/140-143) |
| wta | static winner-take-all latch with hold; break before make, no reset stack's mid node on the rising winner, and the set timed alike whichever comparator decides last (doc/notes/160, 165) |
| tdd | direction terms and rdat latch; the recovered clock rck is a one-shot, set by a start pulse that ends before the reset and timed by 2.10 fF that a 100 µA mirror of dbias discharges through a 24-fin switch (doc/notes/164, 166) |
| sdly | three inverters: rckd rises at rck's fall, so the first divider's edge follows tdd's timed pulse |
| div | TSPC ÷2 with reset (three in series); q's pull-up rvt, which balances its rise and fall at ff_cold (doc/notes/161) |
| des | 1:2, 2:4 and 4:8 latch stages; q changes on rck1g6's falling edge |

## 4. Lane figures at each corner

Each column is one run of the lane bench, PRBS7 through the channel model, 424 bits sent and a 381-bit window
checked after word alignment: `.ci/run` on a clean clone of the commit 1cc755c (bench lane of `signoff run
signoff/toril.toml`, the command `python3 bench/lane.py`), 2026-12-22. The comparators carry the seeded mismatch
and the codes of section 2, and every other receiver block a seeded mismatch of its own (section 6.1); the deck
has the Newton tolerances and largest step of doc/notes/076. The model's rows on the same bits are in section 11;
the lane with doubled wire loads is in section 12.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV) | 118.8 | 88.7 | 95.1 | 142.3 | 144.2 | ≥ 75 |
| recovered-clock pulse, min (ps) | 17.45 | 19.58 | 18.61 | 17.13 | 16.75 | ≥ 15 |
| recovered-clock pulse, max (ps) | 17.63 | 20.00 | 18.90 | 17.26 | 16.99 | ≤ 50 (own row ≤ 22) |
| energy (pJ/bit) | 0.216 | 0.184 | 0.186 | 0.253 | 0.248 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| lane power (mW) | 2.77 | 2.36 | 2.38 | 3.24 | 3.17 | — |
| sampling edge after rdat settles, min / max (ps) | 22.35 / 28.86 | 25.04 / 33.78 | 23.87 / 31.55 | 21.76 / 27.71 | 21.03 / 26.66 | own rows ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 25.7 / 47.1 | 36.2 / 67.5 | 33.8 / 61.7 | 21.3 / 39.0 | 19.5 / 35.3 | own row ≤ 250 |
| trim codes A−B, B−C, C−A | −4, 4, −19 | −1, 5, −11 | 0, 7, −14 | −8, 0, −22 | −6, 3, −26 | — |
| residual offsets, the model's, worse of the two crossings (mV) | 0.40, 0.43, 0.38 | 2.14, 0.30, 0.95 | 1.30, 0.33, 0.29 | 1.42, 1.80, 0.61 | 0.60, 0.29, 0.30 | — |
| simulator CPU time of the lane decks (s) | 860 | 807 | 821 | 883 | 934 | — |

The recovered-clock pulse keeps 1.75 ps or more inside 15-22 ps at every corner (0.15 ps at ff_hot and 0.30 ps
at ss_cold before the one-shot of doc/notes/220-224; the mismatch run of section 6.1 is the narrower test). The
sampling edge keeps 3.1 ps over its own row's 17.9 ps at ff_cold and 3.2 ps under its 37 ps at ss_hot. The energy
rises by 0.007 pJ/bit at tt (0.209 before): D's mirror draws 160 µA all the time, less the 20 µA of bias_rx's
removed pmos branch. The eye at tt in doc/plots/eye_tt.png comes from `python3 bench/lane.py --corner tt --out
build/run/lane-plot-tt --plot doc/plots/eye_tt.png` on the cells of 813870c (eye 119.746 mV, rck 18.19 ps); the
plot names the command that made it and was not made again on the new cells.

## 5. The two dies on different supplies

The transmitter and the receiver are separate dies. The lane was run at tt with each die at the other's supply
extreme (`make -j2 lane-supplies`, run folders build/run/lane-tt-tx735-rx665 and lane-tt-tx665-rx735). That run
was made on the earlier cells, before the comparator's new input stage and the receive back end of
doc/notes/140-166. Its figures are these.

| figure | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|
| bits wrong of 381 | 0 | 0 |
| eye height (mV) | 125.0 | 114.2 |
| recovered-clock pulse, min / max (ps) | 18.10 / 18.15 | 17.21 / 17.29 |
| sampling edge after rdat settles, min / max (ps) | 21.1 / 28.9 | 20.2 / 27.5 |
| q0..q7 after rck1g6's fall, max (ps) | 48.2 | 40.9 |
| energy, both supplies (pJ/bit) | 0.222 | 0.221 |

The eye follows the transmitter's supply, which sets the common mode of the wires. The receiver's vcal follows
its own supply, so with the dies at opposite extremes vcal lies about 59.5 mV from one crossing instead of
37.5 mV (design review K3). The offset bench was run on the comparator of section 3 at tt with the two dies on
separate supplies (`python3 bench/offset.py --corner tt --vdd-tx 0.735 --vdd-rx 0.665`, and with 0.665 / 0.735;
100 samples, seeds 1 to 100, schematic; doc/notes/151). These runs are by hand, not the sign-off's. The table
gives their figures beside the same bench at equal supplies.

| figure | 0.70 V both | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|---|
| full / half crossing less vcal (mV) | +37.5 / −37.5 | +59.5 / −15.5 | +15.4 / −59.6 |
| residual offset, worst of 100 (mV) | 1.89 | 1.98 | 2.01 |
| trim range, smaller end (mV) | 53.56 | 50.84 | 55.97 |
| trim range over raw σ | 5.76 | 5.48 | 5.99 |
| comparators flagged | 0 | 0 | 0 |
| residual at 105 °C with the code found (mV) | 6.27 | 7.19 | 7.00 |

The residual keeps the specification's 8 mV at both extremes with 6.0 mV to spare. The trim range follows the
receiver's supply and keeps the row trim_range's 40 mV.

## 6. Block figures at each corner

The recovered-clock path alone, on comparator-like edges and with dbias from the bench's own 10 µA into a 2-fin
diode (`python3 -m toril.spicerun bench/tdd_pulse.sp --corner C`, schematic), gives the figures below in ps. They
are from the run of doc/notes/164, with tdd's timing capacitor at 2.0 fF, before the 2.10 fF of doc/notes/166;
the cells' headers give no run of this bench with 2.10 fF. D is rck's rise to the capacitor node at half supply.

| corner | rck width | D | WW hold | rdat after rck's rise | rck fall to rckd rise | divider edge after rdat settles |
|---|---|---|---|---|---|---|
| tt | 18.14-18.38 | 12.63 | 48.8 | 19.3-23.1 | 12.9 | 26.1-30.0 |
| ss_hot | 20.09-20.17 | 13.22 | 63.6 | 26.1-31.6 | 16.7 | 28.7-34.9 |
| ss_cold | 20.96-21.20 | 13.28 | 60.2 | 24.2-29.0 | 15.6 | 29.4-34.4 |
| ff_hot | 15.73-15.81 | 12.56 | 41.9 | 16.8-20.0 | 11.5 | 23.0-26.6 |
| ff_cold | 16.48-16.77 | 12.45 | 40.4 | 15.3-18.2 | 10.5 | 23.6-26.5 |

The same bench on the cells of ac6c144 (2.10 fF) and with tdd's hold of doc/notes/232 and 234 (4-fin pull-ups
into 0.8 fF; schematic) gives, tt / ss_hot / ss_cold / ff_hot / ff_cold: WW hold 50.77 / 66.08 / 62.42 / 43.89 /
42.13 ps before and 44.51 / 58.65 / 54.64 / 39.01 / 36.84 ps after; rck 18.51-18.76 / 20.45-20.54 / 21.38-21.61 /
16.03-16.10 / 16.82-17.10 ps after (0.02-0.04 ps wider) and its first rise 0.60-0.91 ps later; no rdat error, one
divider toggle and one direction pulse a transition in every run.

With 2.10 fF and the 4-stack mirror, the blocks bench's receive deck (`python3 bench/model.py --corner C`, on
bias_rx's dbias and the comparators' edges; doc/notes/166) gives rck 15.50-15.58 ps at ff_hot, 20.68-20.79 ps at
ss_hot and 16.42-16.72 ps at ff_cold. The lane's widths are in section 4.

The deserialiser's 1:2 sampling latches at the ck6g4r pin (`python3 -m toril.spicerun bench/des_latch.sp --corner
C`, bisection to 0.55 ps, worst of rising and falling data at each edge) need the setup and hold below in ps. This
run was made before the divider's q pull-up became rvt (doc/notes/161), which changes the edges of ck6g4r. The
latches' clock phases c6 and c6b were rebalanced after the junction areas, when the n side of the first latch
closed 7 ps before its p side and the window was 7.3 ps at ss_hot (doc/notes/130). The model's own measurement of
the same window in an earlier sign-off run, with rdat moving every UI before the edge, gave 3.0 / 1.0 ps at tt and
2.0 / 1.0 ps at ss_hot.

| corner | setup | hold | window |
|---|---|---|---|
| tt | 2.3 | 1.2 | 3.4 |
| ss_hot | 2.8 | 0.1 | 2.9 |
| ss_cold | 2.3 | 1.2 | 3.4 |
| ff_hot | 1.7 | 0.1 | 1.8 |
| ff_cold | 1.7 | 0.6 | 2.3 |

The transmitter's digital cells alone (txck, ser, enc on PRBS7, 121 bits; `python3 bench/o5_ser_enc.py --corner
C`, and `--wscale 2` for doubled wire loads) send every bit right in every run below, made on the cells of
doc/notes/167 (enc's bits flopped at the ck6g4 fall and its state loop a look-ahead flop with a whole period; ser's
4:2 stage at 2 fins). Their windows at enc's bit flop, the state loop's slack (the worse of latch L's inputs before
the fall and latch B's before the rise), the output mux's select against the latch outputs and the clock-to-symbol
delay are given below in ps (schematic).

| corner, wscale | de setup / hold at the fall | do setup / hold at the fall | state loop | mux select setup / hold | clock to symbol, max | power (mW) |
|---|---|---|---|---|---|---|
| tt, 1 | 94.8 / 55.4 | 95.0 / 55.4 | 87.4 | 51.4 / 12.8 | 19.6 | 0.138 |
| ss_hot, 1 | 87.8 / 57.7 | 88.0 / 57.7 | 56.4 | 41.8 / 17.8 | 27.0 | 0.124 |
| ss_cold, 1 | 89.6 / 58.2 | 89.8 / 58.2 | 70.3 | 45.5 / 16.8 | 24.9 | 0.114 |
| ff_hot, 1 | 97.8 / 53.6 | 98.0 / 53.6 | 94.1 | 54.0 / 10.2 | 16.6 | 0.180 |
| ff_cold, 1 | 98.8 / 53.4 | 99.0 / 53.3 | 100.4 | 56.3 / 9.6 | 15.2 | 0.165 |
| tt, 2 | 90.8 / 57.1 | 91.0 / 57.1 | 79.2 | 49.1 / 14.9 | 23.0 | 0.161 |
| ss_hot, 2 | 80.8 / 60.1 | 81.2 / 60.1 | 41.8 | 34.1 / 20.9 | 32.4 | 0.147 |
| ss_cold, 2 | 83.7 / 60.7 | 84.0 / 60.7 | 54.2 | 42.2 / 20.0 | 29.8 | 0.136 |
| ff_hot, 2 | 95.0 / 54.6 | 95.2 / 54.6 | 88.2 | 52.5 / 11.9 | 19.1 | 0.205 |
| ff_cold, 2 | 96.3 / 54.5 | 96.5 / 54.4 | 95.2 | 55.0 / 10.9 | 17.5 | 0.188 |

The bit flop adds one 6.4 GHz period of latency (787 ps from the word to its first symbol at tt, 627 ps before).
Before these cells, at wscale 2, the old enc lost 27 of 119 bits at ss_hot and 2 of 119 at ss_cold (doc/notes/167).

The clock-to-symbol delay is over the plan's 20 ps budget at ss_hot and ss_cold; it is a latency and costs no
margin. The bench-clock phase window (`python3 bench/tx_phase.py --corner C`, ck3g2i swept over one period in
26 ps steps with ck1g6i 60 ps after it, and ck1g6i 45 ps either side of its nominal 60 ps after ck3g2i) passes at
every point at tt on the cells of doc/notes/167 (ck3g2i from 72.9 to 203.1 ps, 52.1 and 78.1 ps either side of
the nominal 125 ps; `python3 bench/tx_phase.py --corner tt --jobs 4`). On the earlier cells the lane's phases had
at least 52 ps to the nearest failing point at tt and ff, and 26 ps at ss; ss and ff were not run again.

The comparator alone (`python3 -m toril.spicerun bench/cmp_delay.sp --corner C`, schematic) runs 28 cases of
overdrive, common mode and transition at code 0. Each case is counted from the comparator's own trip, which four
servo comparators in the same deck find at its common mode (doc/notes/143). The figures below are those of the
header of spice/cmp.sp. Every case decides at every corner. The two ff_hot cases of doc/notes/092 that did not
decide had started on the wrong side of the comparator's own offset, counted from 0 V; counted from the trip, they
decide.

| corner | worst delay (ps) | best delay (ps) | spread (ps) | power (mW) | cases that did not decide |
|---|---|---|---|---|---|
| tt | 27.5 | 19.8 | 7.7 | 0.169 | 0 |
| ss_hot | 34.5 | 22.2 | 12.3 | 0.161 | 0 |
| ss_cold | 31.5 | 21.5 | 10.0 | 0.150 | 0 |
| ff_hot | 26.9 | 18.8 | 8.1 | 0.196 | 0 |
| ff_cold | 24.3 | 18.1 | 6.2 | 0.181 | 0 |

The delay and its spread are over the plan's 20 ps and 4 ps at every corner, and the spread is over 8 ps at
ss_hot, ss_cold and ff_hot (signoff/pending: cmp_delay_budget). A cut with 60 % more current spread 11.2 ps at
ss_hot but left the trim range 39.2 mV at ss_cold, and was not kept (doc/notes/145). The model takes the
comparator's measured delays on its own pad waves, so the spread is inside the margin of section 11, and the
lane carries PRBS7 with no error at all five corners (section 4). The trim at tt (`python3 -m toril.spicerun
bench/cmp_trim.sp --corner tt`) has an LSB of 1.03 mV, DNL 0.31 LSB and INL 2.6 LSB, with 0.207 mW of static power
at code 0 and 0.297 mW at code 63. With both inputs at 0.30 V, the tail keeps 0.161 V of Vsd at ss_hot, 0.169 V
at tt and 0.118 V at ss_cold (0.094 V at ss_hot before; doc/notes/140, a DC operating point by hand).

The driver's DC levels at the receiver (`python3 -m toril.spicerun bench/drv_dc.sp --corner C`) are V_H − V_L =
148.6 mV at tt, 107.4 mV at ss_hot and 114.6 mV at ss_cold, with the source current 1.98, 1.69 and 1.80 mA.

### 6.1 The receive timing path under mismatch

The recovered-clock one-shot was redesigned for mismatch (design review R13, doc/notes/220-224): bias_rx's input
diode is an 8-stack of 16 fins whose gate is dbias, and every mirror on dbias in tdd is the same 8-stack (D's
mirror 128 fins, 160 µA, steered between the timing node m and vdd by rck; the hold mirrors 32 fins, 40 µA), so a
single mirror pair lies between the bench current and D; m's capacitance is an rvt gate of 20 fins and the
gates on it; the keeper's pull-up, released by rst, takes rck to the rail. tdd's hold of the old winner is 4-fin
pull-ups into 1.0 fF (doc/notes/232-235).

The sign-off's bench rx_timing (`python3 bench/rx_timing.py --corner C`) puts 30 copies of bias_rx, wta, tdd, sdly
and the first divider in one deck, each with the specification's mismatch on every transistor (delvtrand, 12 mV
times sqrt(2/fins), seeds 5000 and up, a seed a cell and copy), on the same comparator-like edges (14 transitions,
each of the six kinds with either deciding comparator late). Its rows: every pulse 15-22 ps wide, rck at 90 % of
vdd, no rck, rdat or divider error. The table gives, in ps (schematic, transistors), the narrowest and widest
pulse over every pulse of every copy, the mean and sigma over the copies' means, and the mean ± 4 sigma, from the
bench rx_timing of `.ci/run` on a clean clone of 1cc755c (29.2 CPU minutes over the five corners).

| corner | min | max | mean | sigma | mean − 4σ | mean + 4σ | rck peak / vdd | old winner's hold, min (ps) | term overlap, min (ps) | errors (rck / rdat / div) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.05 | 18.81 | 17.78 | 0.34 | 16.42 | 19.14 | 0.912 | 38.8 | 31.8 | 0 / 0 / 0 | 382 |
| ss_hot | 19.19 | 21.27 | 19.94 | 0.33 | 18.64 | 21.25 | 0.905 | 54.3 | 45.4 | 0 / 0 / 0 | 327 |
| ss_cold | 18.18 | 20.07 | 18.93 | 0.35 | 17.52 | 20.34 | 0.896 | 50.0 | 42.1 | 0 / 0 / 0 | 338 |
| ff_hot | 16.71 | 18.37 | 17.39 | 0.32 | 16.11 | 18.67 | 0.932 | 32.5 | 26.2 | 0 / 0 / 0 | 360 |
| ff_cold | 16.40 | 18.26 | 17.20 | 0.37 | 15.74 | 18.67 | 0.933 | 29.6 | 23.8 | 0 / 0 / 0 | 347 |

Before the redesign (the cells of ac6c144, the same command): 14.06-26.31 ps at tt, 16.94-25.85 ss_hot,
17.25-29.71 ss_cold, 11.69-21.38 ff_hot and 11.81-25.84 ff_cold, sigma 2.20-3.47 ps, rck peaking at 0.766-0.789
of vdd. Against the aims: every pulse lies 1 ps inside 15-22 ps except at ss_hot (21.27 ps, 0.73 ps under 22), and
rck peaks under 90 % of vdd at ss_cold (signoff/pending: toril:spec:rx_timing_rck_peak, rck_width_room). With
doubled wire loads (`--wscale 2`) the run at ss_hot gives up to 22.79 ps and 4 divider errors, over the project's
22 ps (signoff/pending: doubled_wires_rck_width_ss_cold).

The lane deck carries seeded mismatch on every receiver block too (bench/lane.py RX_MISMATCH: bias_rx, wta, tdd,
sdly, the three dividers and des, des's 35 latches each a copy of its own, seeds 1011-1018), beside the three
comparators'; its figures are section 4's.

## 7. Comparator offset and trim

The offset bench (`python3 bench/offset.py --corner C`, bench offset of the sign-off) runs 100 comparators with
delvtrand on every device from seeds 1 to 100 (σ = 12 mV·√(2/fins)), each on its own bias_rx. It reads the raw
trip point at both crossing levels, calibrates each comparator through its own cal switches to vcal with the
plan's algorithm (direction from three settled reads, one code a step, stop at the first toggle seen twice,
flag at the end of the range; the code kept is the low side of the toggle in either direction), and measures
the residual at both crossing levels with the code found, the trip points at ±63, the step into the code found,
the reads with the far transmitter's pads at 0 V (the search again at 0 V where one differs), and the residual
at the other end of 0-105 °C with the code found. Every trip point is a servo operating point started from the
nominal comparator's nodes at the same code; the search (one code a slot) and the reads at 0 V are transients
with cal asserted (doc/notes/084, 200). A comparator whose raw offset lies beyond the range keeps its end code,
is flagged, and is measured there; its residual counts in the worst (doc/notes/150). The figures of the five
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

## 8. Crossed corners

Each block's short bench was also run once at four crossings beyond the locked corners: slow and cold at
0.735 V, fast and hot at 0.665 V, and the slow and fast devices against the opposite passive spread (`python3
bench/crossings.py`, every figure in doc/crossings.md). txck's duty-cycle error stays within ±1.61 ps, and the
transmitter's digital cells send all 119 bits right with at least 38.4 ps in every window (ff_cold_rc). txck's
bench needed `.options rshunt=1e10` for its operating point at 0 °C, which moves no figure at the other corners by
more than 0.0003 ps (doc/notes/090).

The changed cells' short benches were run at the four crossings on the cells of section 3 (`python3
bench/crossings.py --blocks cmp_delay,bias_rx,tdd_pulse,div_char_lane --jobs 3 --out
build/run/crossings-changed.md`, schematic); the table below gives their figures. bias_rx, the recovered-clock path
and the divider pass at every crossing. The comparator decides every case at every crossing and stays over the
plan's 20 ps of delay and 4 ps of spread there, as at the locked corners (signoff/pending: cmp_delay_budget).
des was not run again at the crossings (its cell did not change; its divider did, doc/notes/161). The rows of these
four blocks in doc/crossings.md are this run's.

| crossing | comparator worst / spread (ps), power (mW) | rck width (ps) | sampling edge after rdat (ps) | divider lane cases failed | dbias error (mV) |
|---|---|---|---|---|---|
| ss_cold_hv | 28.73 / 7.97, 0.176 | 20.64-20.93 | 29.03-33.15 | 0 | −0.76 |
| ff_hot_lv | 27.84 / 8.61, 0.169 | 16.12-16.19 | 23.62-27.88 | 0 | +1.12 |
| ss_hot_rc | 33.92 / 12.02, 0.161 | 18.65-18.68 | 27.50-33.47 | 0 | −2.61 |
| ff_cold_rc | 24.59 / 6.30, 0.181 | 18.55-18.89 | 25.49-28.50 | 0 | +1.22 |

## 9. Channel

Three coupled lines beside a ground line, 2 mm, RLGC ladder with skin and dielectric branches and 120 fF of pad at
each end, lose 2.47 to 2.54 dB at 6.4 GHz per line (`make channel`; doc/plots/channel_loss.png).

## 10. Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, for eight lanes. It runs on the local
800 MHz clock clk, on the transmitter's 1.6 GHz ck1g6 (clk is ck1g6 halved at its source) and on each lane's
recovered rck1g6, whose words are taken every second cycle, so no clock is made inside the logic. Every
crossing between these domains goes through two flops, a toggle and two flops, or the FIFO; the comparator
outputs enter offset_cal through two flops.

| module | clock | function |
|---|---|---|
| tx_gear | ck1g6 | 16-bit word into two bytes d[7:0] for ser, word[7:0] first, d[0] first on the wire |
| rx_gear | rck1g6 | q[7:0] into 16-bit words; bit-slip alignment on the marker (the sixteen compares registered), lock after 4 markers at one offset, lost after 32 words without one |
| afifo | rck1g6 into clk | 8 words of {marker, word}, Gray write pointer through two flops, flushed and re-centred to 4 words at each entry to ALIGN, sticky over- and underflow flags |
| prbs_gen, prbs_chk | clk | PRBS7 and PRBS15, 16 bits a word, the polynomials of toril/prbs.py; the checker seeds itself, locks after 4 good words and loses lock after 4 bad ones; its error count runs two cycles behind the word |
| offset_cal | clk | the three comparators of a lane at once: wait 8 cycles after cal, direction from three settled reads, one code every 4 cycles, stop at a toggle seen twice, keep the low side, flag at ±63, time-out at 80 steps |
| train_seq | clk | RESET, CAL, TX_PATTERN, ALIGN, CHECK, LINK_UP and FAIL, with a time-out and a cause code in every state (section 10.7) |
| lane_regs | clk | one lane's registers (sections 10.5, 10.6): its trim value, its slip counter and the read word of the addressed group |
| lane_logic | all | one lane: the pattern multiplexer, the blocks above, the marker check and the sideband |
| regs, toril_logic | clk | the bus port, registered, the shared registers and the choice of a lane's read word (sections 10.4 to 10.8); the eight-lane top |

### 10.1 Framing and training

The marker is 16'hE549, whose 16 rotations all differ from it in at least 8 bits. During training every word
is the marker. With the link up one word in 32 is the marker and the others carry user data (or PRBS in test
mode). The receiver keeps lock while a marker comes at its offset at least once every 32 words, so a bit
inserted or deleted (a wrong winner or a missed transition, design review M2) is found on user data within
about 32 words; the lane then returns to ALIGN, counts the slip, and its far transmitter sends the training
pattern again while the sideband reports ALIGN. A single wrong bit in a marker also counts as a slip. Each lane
exchanges two sideband bits with its far end, {rx_ready, tx_on}.

During CAL the wta is held, cal is asserted and rx_rst holds div and des. rx_rst falls once the far transmitter
reports that it sends; the recovered side of the logic leaves its own reset after four rck1g6 edges have been
seen (design review M1). The FIFO is flushed at each entry to ALIGN and starts to read once it holds 4 words.

### 10.2 Logic bench

The bench (`python3 bench/logic.py`, the sign-off's bench logic) runs every cocotb module of bench/logic/ on
Icarus Verilog 13 and lints every module of rtl/ with `verilator --lint-only -Wall`. The analog lane is a
Python model of the serial path (bench/logic/lane_model.py: latency, a recovered clock of any phase that stops
while the wta is held, inserted, deleted and flipped bits); the comparators are models with a raw offset, a trim
of 1 mV a code and a settle time (bench/logic/comparator.py). Its cases, each self-checking, are listed below
with their results from one run (42 cases, 0 failures, 171 s).

| case | result |
|---|---|
| eight lanes from reset to LINK_UP | all eight up after 301 cycles; every code within one of the ideal |
| a comparator offset of 90 mV, beyond the trim range | the lane stops in FAIL with cause CAL_RANGE read back over the bus, code −63; the other lanes train |
| the stale first read (design review M5): each comparator's last data decision opposes its offset | all 24 codes equal toril.offset.calibrate()'s, within one code of the ideal |
| a bit inserted and a bit deleted in LINK_UP (design review M2, second review case 2) | slip found after 21 words, relock within 188 words (bound 400), slip counter +1 on those lanes only |
| 10,000 words of user data in LINK_UP | 10,172 words a lane on eight lanes, in order, no slip |
| FIFO fill after ALIGN at 16 start phases of rck1g6 (design review M1) | 4 words at every phase, no flag |
| every state's time-out, each forced | the cause codes of section 10.8 |
| four slips within the window | FAIL with SLIP_LIMIT |
| PRBS7 and PRBS15 in test mode | no error over 1000 cycles; one flipped bit counts one error and no slip |
| registers, two ends linked, restart of one end | pass |
| reset test: every output of toril_logic after reset | no x or z on any of the 81 outputs |
| data path: PRBS against toril/prbs.py, checker counts, byte order, alignment at all 16 offsets, 10,000 data words, slips, FIFO at every phase and its flags | 12 cases, all pass |
| lint of every module | 11 modules clean |

A planted slip in offset_cal (tests/faults/cal_first_read.patch: the direction from the first read after cal)
fails the cases of the stale first read and of the eight lanes' training. The training trace of one run is in
doc/plots/training_trace.png.

### 10.3 Calibration time

The calibration of the 24 comparators of eight lanes is offset_cal itself in Icarus (toril/rtlcal.py with
bench/logic/cal_tb.sv) on the model's comparators at the corner (section 11): their raw offsets from the model's
mismatch run, their trim from the DAC transfer measured at the corner. The longest possible search, run to the
end of the range, holds cal for 265 cycles (331 ns).

### 10.4 Register bus

The registers sit in the clk domain (800 MHz) of toril_logic on a plain bus of an 8-bit address, 32-bit write
data, a write enable and 32-bit read data. The bus is registered at the port, so a write takes effect one clk
cycle after the edge where `we` is high, and `rdata` holds the register at `addr` two clk cycles after the
address is applied. Every register resets to the value below on `rst_n`. Bits not listed read 0 and ignore
writes.

### 10.5 Address map

The lane registers repeat at eight consecutive addresses, lane n at the base address plus n.

| address | name | access | content |
|---|---|---|---|
| 0x00 | ID | RO | 0x544F5231 |
| 0x01 | CONTROL | RW | lane enables, test mode, PRBS length, flag handling |
| 0x02 | RESTART | WO | restart of lanes, one bit a lane |
| 0x03 | TRIM_FORCE | RW | trim override enables, one bit a comparator |
| 0x04 | SUMMARY | RO | link up, FAIL and calibration done, one bit a lane each |
| 0x10 + n | STATUS | RO | sequencer state and cause, locks, FIFO of lane n |
| 0x20 + n | TRIM | RO | trim codes on the comparators' trim lines |
| 0x28 + n | CAL | RO | codes and flags found by the last calibration |
| 0x30 + n | TRIM_VALUE | RW | codes applied where TRIM_FORCE is set |
| 0x38 + n | CAL_CYCLES | RO | clk cycles of the last calibration |
| 0x40 + n | ERRORS | RO | PRBS bit errors (test mode) |
| 0x48 + n | SLIPS | RO, write clears | slips in LINK_UP |

### 10.6 Register fields

Trim codes are 7-bit fields {sgn, t5..t0} as the comparator's trim lines take them: sgn = 1 for a negative code,
t5..t0 the magnitude (-63..+63). Comparator k of a lane (k = 0, 1, 2) takes the bits below.

| register | bits | field | reset |
|---|---|---|---|
| CONTROL | 7:0 | enable, one bit a lane; a lane with enable low waits in RESET | 0xFF |
| CONTROL | 8 | test: PRBS in place of user data; CHECK waits for PRBS lock, and its loss is a slip | 0 |
| CONTROL | 9 | prbs15: PRBS15 in test mode (PRBS7 when 0) | 0 |
| CONTROL | 10 | flag_ignore: a flagged comparator does not stop the lane in CAL | 0 |
| RESTART | 7:0 | a 1 sends the lane to RESET and clears its cause (one-cycle pulse) | 0 |
| TRIM_FORCE | 3n + k | TRIM_VALUE replaces the calibration code of comparator k of lane n | 0 |
| SUMMARY | 7:0 | lane in LINK_UP | 0 |
| SUMMARY | 15:8 | lane in FAIL | 0 |
| SUMMARY | 23:16 | calibration done | 0 |
| STATUS | 2:0 | state (section 10.7) | 0 |
| STATUS | 7:4 | cause of the last FAIL (section 10.8) | 0 |
| STATUS | 8 | calibration done | 0 |
| STATUS | 9 | rx_gear locked (synchronised) | 0 |
| STATUS | 10 | marker slot found | 0 |
| STATUS | 11 | PRBS checker locked | 0 |
| STATUS | 15:12 | rx_gear bit offset | 0 |
| STATUS | 19:16 | FIFO fill, words | 0 |
| STATUS | 20 | FIFO overflow (sticky until the next ALIGN) | 0 |
| STATUS | 21 | FIFO underflow (sticky until the next ALIGN) | 0 |
| STATUS | 23:22 | far end's sideband {rx_ready, tx_on} | 0 |
| TRIM, CAL, TRIM_VALUE | 8k+6 : 8k | code of comparator k | 0 |
| CAL | 26:24 | flag: the range end or the step limit came first | 0 |
| CAL | 29:27 | step limit (80 steps) reached | 0 |
| CAL_CYCLES | 9:0 | cycles with cal high (1.25 ns each) | 0 |
| ERRORS | 15:0 | wrong bits while the PRBS checker was locked, saturating, cleared by rst_n | 0 |
| SLIPS | 15:0 | slips counted, saturating; any write clears it | 0 |

### 10.7 Sequencer states

The sequencer of each lane starts in RESET after `rst_n` and after a restart.

| code | state | outputs | leaves when |
|---|---|---|---|
| 0 | RESET | hold, tx_rst, rx_rst | 16 cycles passed, enabled and ck1g6 seen running |
| 1 | CAL | hold, tx_rst, rx_rst, cal | offset_cal is done (FAIL if a comparator is flagged) |
| 2 | TX_PATTERN | TX on, rx_rst until the far TX reports on | four rck1g6 activity edges seen |
| 3 | ALIGN | realign and FIFO flush for 12 cycles | lock and FIFO words held for 40 cycles |
| 4 | CHECK | sideband asks the far TX for data | 64 good words in a row |
| 5 | LINK_UP | user data or PRBS | a slip (back to ALIGN, or TX_PATTERN if rck1g6 stopped) |
| 6 | FAIL | hold, tx_rst, rx_rst | a restart |

### 10.8 Cause codes

The time-out of each state is counted in clk cycles from its entry. LINK_UP has no time-out; the fourth slip
within a window of 65536 cycles ends it instead. FAIL waits for a restart.

| code | cause | state | limit |
|---|---|---|---|
| 0 | none | | |
| 1 | RESET_TXCLK: ck1g6 not seen running | RESET | 256 |
| 2 | CAL_TIMEOUT: offset_cal not done | CAL | 512 |
| 3 | CAL_RANGE: a comparator held at +63 or -63 | CAL | |
| 4 | CAL_STEPS: a search ran out of its 80 steps | CAL | |
| 5 | TXP_PEER: the far TX never reported on | TX_PATTERN | 4096 |
| 6 | TXP_RCLK: rck1g6 never ran | TX_PATTERN | 4096 |
| 7 | ALIGN_LOCK: rx_gear not locked | ALIGN | 1024 |
| 8 | ALIGN_FILL: locked, but the FIFO gave no word | ALIGN | 1024 |
| 9 | CHECK_MARKER: the marker slot not found | CHECK | 1024 |
| 10 | CHECK_PRBS: the PRBS checker not locked (test mode) | CHECK | 1024 |
| 11 | SLIP_LIMIT: four slips within 65536 cycles | LINK_UP | |

Code 4 cannot occur with the search starting at code 0, because the range end comes after 63 steps.

### 10.9 Layout of the logic

The logic goes through the stock OpenROAD-flow-scripts on the asap7 platform by one script in two passes
(flow/run.sh; `make flow`, bench/flow.py). The first hardens lane_logic, with its registers, once in a fixed
34.56 µm square (flow/lane/config.mk) against its own port budgets (flow/lane/lane.sdc); its analog lane and user
data pins sit on the edge toward the die's edge and its register pins on the other (flow/lane/pins.tcl). The
second places eight of it in two rows of four on a 165.24 by 96.12 µm die, the upper row mirrored, with regs in
the 13 µm channel between them (flow/macros.tcl), under a sparse top grid (flow/pdn.tcl) and routed up to M6
(flow/config.mk). Synthesis maps at the slow library (CORNER = WC); repair and timing see the slow and fast
libraries with a 5 % derate on cell and net delays.

The SDC (flow/toril.sdc) declares clk (1250 ps) and ck1g6 (625 ps) as one related pair, each lane's rck1g6
(625 ps) as its own asynchronous group, the q inputs on rck1g6's fall at the lane bench's q delays (19.6 to 63.9
ps over the five corners, section 4), the d outputs to ser with a stated 60 ps setup and 20 ps hold budget, and
the comparator outputs, the sideband and the reset as asynchronous. The register bus's budgets count from the
clock pin of regs' flop of addr[0]; every other port's from the mean clock arrival over the registers, read again
after the tree (flow/post_cts.tcl). The bench times the routed logic as one flat netlist: the lane's routed
netlist linked into the top's, each instance with the lane's extracted parasitics and the top with its own, the
committed SDC read on the whole (flow/final_timing.tcl, in sta). Three RTL changes came with the flow:
prbs_chk's error count is two clk cycles behind the word and rx_gear registers its sixteen marker compares
(doc/notes/170), and each lane holds its own registers while regs registers the bus at its port
(doc/notes/171, 181); the logic bench gives failures = 0 on all of them.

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

![routed logic](plots/flow_layout.png)

## 11. Statistical model

The timing margin and the calibration time are the model's, not measured rates; every figure of this section is
an estimate from the model (toril/model.py), built at each corner on the transistor blocks' responses that its
bench measures at that corner (bench/blocks.py, through the sign-off's header and netlist; nothing is shared
between benches or runs). The transmitter is current-mode on all three wires, so the channel, the pads, the
driver's output capacitance, the 50 Ω star and the comparators' inputs form one fixed linear network: the pad
voltages are the sum of the driver's measured current edges (their shape, delay and levels at the corner)
through the 3×3 transimpedance of the scikit-rf channel (toril/channel.py) so terminated. The state walk of the
code is enumerated over the ISI span (6 UI, a de Bruijn walk of every 7-bit history) on all three wire
assignments. A comparator switches where its input difference crosses its trip point, one delay later; the
delay comes from the comparator's transistor responses at the corner (its start state, kind of transition and
input slope); a transition is decided by the later of its two deciding comparators.

The margin assumes 1 ps rms of random jitter on each crossing and takes the bit error rate of 1e-12 at Q = 7.03,
on top of the deterministic spread: ISI over every history, the comparators' pattern-dependent delay, the
transmitter's peak-to-peak symbol jitter and duty-cycle error as measured on the transmitter deck, and the trimmed
offsets of the model's own mismatch run, applied as the largest residual in every sign pattern on the three
comparators. The mismatch run has 240 comparators (seeds 1 to 240, delvtrand on every device). Each comparator's
trip is modelled at vcal, at the full and at the half crossing, each level with its own measured sensitivity to
every device and the DAC transfer scaled to that level. The trim's devices count only at the codes that switch
them on, so the trim's unit mismatch is in the run. offset_cal (in Icarus) calibrates on the trips at vcal, and
the residual is the worse of the two crossings at the code found (doc/notes/155; design review R7). The margin
with every trip at 8 mV, the residual's limit, in every sign pattern is printed beside it
(timing_margin_r_limit_ui); it is not the margin row. The three sides are:

- hold: the sampling edge after rdat settles, within one crossing (the channel's jitter cancels), less the des
  latch's setup;
- setup: the next rdat change after the sampling edge at the shortest decision interval at 1e-12, less the
  latch's hold;
- divider: the rck low time at the shortest interval less the divider's least low time;
- hold race (design review R14): the shortest interval less the shortest win at which tdd's hold still works
  (win_need, section 11.2).

timing_margin is the smallest of the four. The false-winner race of the second review's case 4 is printed
beside it: with every rising edge 8 ps late and the residuals in every sign pattern, the time by which the
comparator of the two low wires switches after the decision (the figure is a bound where it never switches).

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

### 11.1 The false winner on transistors

The second review's case 4 was run once on transistors (`make lane-race`: the lane at tt with a lossless 50 Ω
line of 8 ps between wire A's far end and its pad, so A rises and falls 8 ps late and in B → A and C → A all three
wires are low for a while; the seeded mismatch and codes of section 2). That run was made on the earlier cells,
before the receiver's redesign. 0 of 381 bits were wrong, the eye was 117.8 mV and
the recovered-clock pulse 17.28 to 17.80 ps. The model's race term at tt is now 96.8 ps (a bound) with the run's
residuals and 119.1 ps at 8 mV (above).

### 11.2 The old winner's hold race

tdd's direction terms take the new winner with the old winner's hold copy WWx (cw = wb.WWa + wc.WWb + wa.WWc, ccw
the reverse): a winner must hold its hold node fX long enough to make WWx rise, and WWx must stay up until rdat's
latch has taken the term, then fall before the wire after next reaches its own term, where WWx would fire the
other direction. The blocks bench reads both from tdd's nets on the receive deck's one-UI transitions
(bench/blocks.py hold_needs: fX, wXn, wXi and wwX saved with the deck, no run of its own; 0.6 CPU s more in the
deck at ss_hot with doubled wires), each as the shortest decision interval of a win at which it still holds:

- charge: the new winner's hold node at 0.9 vdd before its pull-up turns off (wYn rising): the interval less that
  time; a node that never gets there needs the interval and 2 UI more;
- stale: the old winner's hold copy fallen before the winner after next's buffered input (wZi) rises: the
  interval less that time.

win_need is the larger of the two over the deck's transitions; the model's hold race is its shortest decision
interval at 1e-12 less win_need. The model's figures (`python3 bench/model.py --corner C [--wscale 2]`, model on
transistor blocks; before: the cell of doc/notes/168, with the model before this term where marked), in ps unless
marked:

| figure (model) | tt | ss_hot | ss_hot, wscale 2 | ss_cold, wscale 2 | ff_hot, wscale 2 |
|---|---|---|---|---|---|
| win need, before (the old cell's blocks) | — | 54.51 | 61.16 (charge; stale 45.40) | — | — |
| win need, after | 25.23 | 32.17 | 37.97 (stale; charge 33.06) | 36.61 | 24.49 |
| shortest decision interval at 1e-12 | 58.35 | 56.39 | 51.52 | 54.17 | 55.80 |
| hold race, after (UI) | 0.424 | 0.310 | 0.174 | 0.225 | 0.401 |
| timing margin before (UI) | 0.294 | 0.213 without the term; 0.024 with it | 0.172 without the term; −0.123 with it | 0.198 | 0.211 |
| timing margin after (UI) and its side | 0.294, setup | 0.213, setup | 0.173, divider | 0.198, setup | 0.211, hold |

Before with the term: the old cell's blocks (a copy of the project with the tdd of ac6c144, the same command): the
one-UI winner's node at ss_hot with doubled wires reaches 0.9 vdd 63.0 ps after its winner rises, the hold race is
−9.65 ps and the margin −0.123 UI, under the stretch row's 0.15 UI, and at ss_hot with wscale 1 the margin is
0.024 UI, under the 0.2 UI row. The other before figures are those of section 12 and the sign-off run of d0a0b5f.
With the new cell the margins move by 0.001 UI or less (rck rises up to 1 ps later, doc/notes/233); at ss_hot with
doubled wires the hold race is 0.001 UI above the divider side. The first size of the new hold, 0.5 fF
(doc/notes/234), gave at ss_cold, ff_hot and ff_cold and at tt and ff_cold with doubled wires margins of 0.216,
0.237, 0.256, 0.271 and 0.233 UI, the hold race 0.393 UI or more; those corners were not run again at 0.8 fF.

Under mismatch, the receive timing mismatch run (`python3 bench/rx_timing.py --corner ss_hot --wscale 2`, 30
seeded copies, schematic) gives a worst win need of 46.02 ps, the old winner's hold 64.52-77.86 ps and no rdat error (65.72 ps with the old
cell, whose hold ran 69.97-87.72 ps): 5.5 ps under the model's shortest interval in the worst of the 30 copies; with bias_rx
left without mismatch (a scratch wrapper of the bench) 42.53 ps and no rdat error, where 0.5 fF had 4 (doc/notes/234).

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

## 13. Departures from the original design

The original is the 2007 three-wire self-synchronous interface of the thesis "Experimental Evaluation of
Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of Tokyo).
Full-swing CMOS wires became a current-mode low-swing link (+2/−1/−1 mA, a 50 Ω star and three continuous-time
comparators). The encoder's winner-take-all feedback became a flopped look-ahead: the two bits of each 6.4 GHz
period are flopped at its falling edge, a state flop computes the state two symbols on with a whole period for
its loop, and the symbol between is formed outside the loop (doc/notes/167). The receiver's
delay element became a capacitor-timed one-shot on a bench-derived current, which sets both the recovered-clock
pulse and the sampling edge. The rate is 12.8 Gb/s instead of 5.4 Gb/s. Slip detection and realignment, the
PRBS and the FIFO are added in the logic (section 10).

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
