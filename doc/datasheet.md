# TORIL datasheet (pre-layout)

## 1. Description

TORIL is one 12.8 Gb/s die-to-die lane on three wires of a 2 mm silicon interposer, with the three-wire,
three-phase self-synchronous code. The transmitter runs from the 16:8 boundary (8 bits at 1.6 GHz) to the wires,
and the receiver from the wires to the 1:8 outputs (8 bits and their word clock rck1g6). The cells are transistors
on the ASAP7 FinFET models, with junction areas on every device (doc/junction.md) and 0.15 fF of wire load on every
net. There is no layout yet. The logic (gearboxes, FIFO, PRBS, calibration, training and registers) is
SystemVerilog for eight lanes (section 10). The timing margin and the calibration time come from a statistical
model built on the transistor blocks at each corner (section 11). Every figure names the command that made it and
says whether it is the schematic's (transistors) or the model's.

Unless a section says otherwise, its figures come from one whole sign-off, `signoff run signoff/toril.toml`, run
by `.ci/run` on a clean clone of the commit 1cc755c on 2026-12-22. That run is called "the sign-off run" below,
and each of its figures names the bench that printed it (`python3 bench/BENCH.py --corner C` by hand). Figures of
older runs are marked as such, with the commit or the cells they were made on.

## 2. Operating conditions

The specification's corners, as the sign-off configuration runs them, are listed below. Resistors take rfac and
capacitors cfac.

| corner | process | supply | temperature | rfac | cfac |
|---|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | 1.00 | 1.00 |
| ss_hot, ss_cold | slow | 0.665 V | 105 °C, 0 °C | 0.85 | 1.10 |
| ff_hot, ff_cold | fast | 0.735 V | 105 °C, 0 °C | 1.15 | 0.90 |

The bench feeds the lane with three clocks (1.6, 3.2 and 6.4 GHz) through 50 Ω with 12 ps edges, with ck3g2i and
ck1g6i starting 125 ps and 185 ps after ck6g4i. It drives d0..d7 through 5.4 kΩ (the kit's DFFHQNx1 output inverter
at tt) with 10 ps ramps. The bias currents are 25 µA into bias_tx and 20 µA into bias_rx. The three comparators
carry a seeded mismatch (delvtrand on every device, seeds 1001, 1002 and 1003 for A−B, B−C and C−A) and the trim
codes that offset_cal (the RTL, in Icarus) finds on the model of those comparators at the corner.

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

The lane bench sends PRBS7 through the channel model, 424 bits, and checks a 381-bit window after word alignment.
The comparators carry the seeded mismatch and codes of section 2, and every other receiver block carries a seeded
mismatch of its own (section 6.1). The deck has the Newton tolerances and largest step of doc/notes/076. The table
gives the lane bench of the sign-off run (`python3 bench/lane.py --corner C`, schematic) at each corner. The model's
rows on the same bits are in section 11, and the lane with doubled wire loads is in section 12.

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

The recovered-clock pulse keeps 1.75 ps or more inside 15-22 ps at every corner, and the mismatch run of section
6.1 is the narrower test. The sampling edge keeps 3.1 ps over its own row's 17.9 ps at ff_cold and 3.2 ps under
its 37 ps at ss_hot. D's mirror in tdd draws 160 µA all the time, which raised the energy at tt by 0.007 pJ/bit over the earlier
one-shot (doc/notes/280).

The eye at tt below is drawn from the waves of the sign-off run's lane at tt, read again from a copy of that run's
folder (`python3 bench/lane.py --corner tt --analyse-only --out build/run/signoff-1cc755c/lane-tt/lane_run --plot
doc/plots/eye_tt.png`). It gives the run's eye height, 118.8 mV.

![eye at tt, schematic](plots/eye_tt.png)

## 5. The two dies on different supplies

The transmitter and the receiver are separate dies. The lane was run at tt with each die at the other's supply
extreme (`make -j2 lane-supplies`, run folders build/run/lane-tt-tx735-rx665 and lane-tt-tx665-rx735, schematic).
That run is older than the sign-off run. It was made on the cells before the comparator's new input stage and the
receive back end of doc/notes/140-166, and its figures are these.

| figure | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|
| bits wrong of 381 | 0 | 0 |
| eye height (mV) | 125.0 | 114.2 |
| recovered-clock pulse, min / max (ps) | 18.10 / 18.15 | 17.21 / 17.29 |
| sampling edge after rdat settles, min / max (ps) | 21.1 / 28.9 | 20.2 / 27.5 |
| q0..q7 after rck1g6's fall, max (ps) | 48.2 | 40.9 |
| energy, both supplies (pJ/bit) | 0.222 | 0.221 |

The eye follows the transmitter's supply, which sets the common mode of the wires. The receiver's vcal follows its
own supply, so with the dies at opposite extremes vcal lies about 59.5 mV from one crossing instead of 37.5 mV
(design review K3). The offset bench was run by hand at tt with the two dies on separate supplies (`python3
bench/offset.py --corner tt --vdd-tx 0.735 --vdd-rx 0.665`, and with 0.665 / 0.735, 100 samples, seeds 1 to 100,
schematic, doc/notes/151), with the bench at equal supplies run first beside them. These runs are older than the
sign-off run and took their trip points from transient ramps, before the operating points of doc/notes/200. The
table gives their figures.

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

Each block also has a short bench of its own. These benches are run by hand and are not part of the sign-off, so
each paragraph below names the cells its run was made on.

The recovered-clock path alone, on comparator-like edges and with dbias from the bench's own 10 µA into a 2-fin
diode (`python3 -m toril.spicerun bench/tdd_pulse.sp --corner C`, schematic), gives the figures below in ps. They
are older figures, from the run of doc/notes/164 with tdd's timing capacitor at 2.0 fF, before the 2.10 fF of
doc/notes/166 and the one-shot of doc/notes/220-224. The cells' headers give no later run of this bench at every
corner. D is rck's rise to the capacitor node at half supply. The bench on the cells of ac6c144 with tdd's hold of
doc/notes/232 and 234 is in doc/notes/233.

| corner | rck width | D | WW hold | rdat after rck's rise | rck fall to rckd rise | divider edge after rdat settles |
|---|---|---|---|---|---|---|
| tt | 18.14-18.38 | 12.63 | 48.8 | 19.3-23.1 | 12.9 | 26.1-30.0 |
| ss_hot | 20.09-20.17 | 13.22 | 63.6 | 26.1-31.6 | 16.7 | 28.7-34.9 |
| ss_cold | 20.96-21.20 | 13.28 | 60.2 | 24.2-29.0 | 15.6 | 29.4-34.4 |
| ff_hot | 15.73-15.81 | 12.56 | 41.9 | 16.8-20.0 | 11.5 | 23.0-26.6 |
| ff_cold | 16.48-16.77 | 12.45 | 40.4 | 15.3-18.2 | 10.5 | 23.6-26.5 |

The deserialiser's 1:2 sampling latches at the ck6g4r pin (`python3 -m toril.spicerun bench/des_latch.sp --corner
C`, bisection to 0.55 ps, worst of rising and falling data at each edge, schematic) need the setup and hold below
in ps. These are older figures, made before the divider's q pull-up became rvt (doc/notes/161), which changes the
edges of ck6g4r. The latches' clock phases c6 and c6b were rebalanced after the junction areas, when the n side of
the first latch closed 7 ps before its p side (doc/notes/130). The model measures the window again at every corner
on the current cells (section 11).

| corner | setup | hold | window |
|---|---|---|---|
| tt | 2.3 | 1.2 | 3.4 |
| ss_hot | 2.8 | 0.1 | 2.9 |
| ss_cold | 2.3 | 1.2 | 3.4 |
| ff_hot | 1.7 | 0.1 | 1.8 |
| ff_cold | 1.7 | 0.6 | 2.3 |

The transmitter's digital cells alone (txck, ser and enc on PRBS7, 121 bits, `python3 bench/o5_ser_enc.py --corner
C`, and `--wscale 2` for doubled wire loads, schematic) send every bit right in every run below. The runs were made
on the cells of doc/notes/167 (enc's bits flopped at the ck6g4 fall and its state loop a look-ahead flop with a
whole period, ser's 4:2 stage at 2 fins). The table gives, in ps, the windows at enc's bit flop, the state loop's
slack (the worse of latch L's inputs before the fall and latch B's before the rise), the output mux's select
against the latch outputs and the clock-to-symbol delay.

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

The bit flop adds one 6.4 GHz period of latency (787 ps from the word to its first symbol at tt). The
clock-to-symbol delay is over its 20 ps budget ("TORIL lane architecture", Receive decoding and timing) at ss_hot
and ss_cold. It is a latency and costs no margin.
The earlier enc lost 27 of 119 bits at ss_hot and 2 of 119 at ss_cold at wscale 2 (doc/notes/167).

The bench-clock phase window (`python3 bench/tx_phase.py --corner C`) sweeps ck3g2i over one period in 26 ps steps
with ck1g6i 60 ps after it, and ck1g6i 45 ps either side of its nominal 60 ps after ck3g2i. On the cells of
doc/notes/167 it passes at every point at tt (`python3 bench/tx_phase.py --corner tt --jobs 4`), with ck3g2i from
72.9 to 203.1 ps, which is 52.1 and 78.1 ps either side of the nominal 125 ps. On the earlier cells the lane's
phases had at least 52 ps to the nearest failing point at tt and ff and 26 ps at ss. ss and ff were not run again
on the current cells.

The comparator alone (`python3 -m toril.spicerun bench/cmp_delay.sp --corner C`, schematic) runs 28 cases of
overdrive, common mode and transition at code 0. Each case is counted from the comparator's own trip, which four
servo comparators in the same deck find at its common mode (doc/notes/143). The table gives the figures of the
header of spice/cmp.sp. Every case decides at every corner.

| corner | worst delay (ps) | best delay (ps) | spread (ps) | power (mW) | cases that did not decide |
|---|---|---|---|---|---|
| tt | 27.5 | 19.8 | 7.7 | 0.169 | 0 |
| ss_hot | 34.5 | 22.2 | 12.3 | 0.161 | 0 |
| ss_cold | 31.5 | 21.5 | 10.0 | 0.150 | 0 |
| ff_hot | 26.9 | 18.8 | 8.1 | 0.196 | 0 |
| ff_cold | 24.3 | 18.1 | 6.2 | 0.181 | 0 |

The delay and its spread are over the 20 ps and 4 ps of "TORIL lane architecture" (Transistor blocks) at every
corner, and the spread is over 8 ps at
ss_hot, ss_cold and ff_hot (signoff/pending: cmp_delay_budget). A cut with 60 % more current spread 11.2 ps at
ss_hot but left the trim range 39.2 mV at ss_cold, and was not kept (doc/notes/145). The model takes the
comparator's measured delays on its own pad waves, so the spread is inside the margin of section 11, and the lane
carries PRBS7 with no error at all five corners (section 4).

The trim at tt (`python3 -m toril.spicerun bench/cmp_trim.sp --corner tt`, schematic) has an LSB of 1.03 mV, a DNL
of 0.31 LSB and an INL of 2.6 LSB, with 0.207 mW of static power at code 0 and 0.297 mW at code 63. With both
inputs at 0.30 V, the tail keeps 0.161 V of Vsd at ss_hot, 0.169 V at tt and 0.118 V at ss_cold (a DC operating
point by hand, doc/notes/140).

The driver's DC levels at the receiver (`python3 -m toril.spicerun bench/drv_dc.sp --corner C`, schematic) give
V_H − V_L = 148.6 mV at tt, 107.4 mV at ss_hot and 114.6 mV at ss_cold, with a source current of 1.98, 1.69 and
1.80 mA.

### 6.1 The receive timing path under mismatch

The recovered-clock one-shot is built for mismatch (design review R13, doc/notes/220-224). bias_rx's input diode
is an 8-stack of 16 fins whose gate is dbias, and every mirror on dbias in tdd is the same 8-stack, so a single
mirror pair lies between the bench current and D. D's mirror is 128 fins (160 µA), steered between the timing node
m and vdd by rck, and the hold mirrors are 32 fins (40 µA). m's capacitance is an rvt gate of 20 fins and the gates
on it. The keeper's pull-up, released by rst, takes rck to the rail. tdd's hold of the old winner is 4-fin
pull-ups into 1.0 fF (doc/notes/232-235).

The sign-off's bench rx_timing (`python3 bench/rx_timing.py --corner C`) puts 30 copies of bias_rx, wta, tdd, sdly
and the first divider in one deck. Each copy carries the specification's mismatch on every transistor (delvtrand,
12 mV times sqrt(2/fins), seeds 5000 and up, a seed a cell and copy), on the same comparator-like edges (14
transitions, each of the six kinds with either deciding comparator late). Its rows ask for every pulse 15-22 ps
wide, rck at 90 % of vdd, and no rck, rdat or divider error. The table gives the sign-off run's figures (schematic,
in ps unless marked): the narrowest and widest pulse over every pulse of every copy, the mean and sigma over the
copies' means, the mean ± 4 sigma, and the bench's CPU time.

| corner | min | max | mean | sigma | mean − 4σ | mean + 4σ | rck peak / vdd | old winner's hold, min | term overlap, min | errors (rck / rdat / div) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.05 | 18.81 | 17.78 | 0.34 | 16.42 | 19.14 | 0.912 | 38.8 | 31.8 | 0 / 0 / 0 | 382 |
| ss_hot | 19.19 | 21.27 | 19.94 | 0.33 | 18.64 | 21.25 | 0.905 | 54.3 | 45.4 | 0 / 0 / 0 | 327 |
| ss_cold | 18.18 | 20.07 | 18.93 | 0.35 | 17.52 | 20.34 | 0.896 | 50.0 | 42.1 | 0 / 0 / 0 | 338 |
| ff_hot | 16.71 | 18.37 | 17.39 | 0.32 | 16.11 | 18.67 | 0.932 | 32.5 | 26.2 | 0 / 0 / 0 | 360 |
| ff_cold | 16.40 | 18.26 | 17.20 | 0.37 | 15.74 | 18.67 | 0.933 | 29.6 | 23.8 | 0 / 0 / 0 | 347 |

Every pulse lies 1 ps inside 15-22 ps except at ss_hot (21.27 ps, 0.73 ps under 22). rck peaks under 90 % of vdd
at ss_cold, so the sign-off's row rx_timing_rck_peak is open (signoff/pending: toril:spec:rx_timing_rck_peak,
rck_width_room). The one-shot before this design gave 11.69-29.71 ps over the corners with a sigma of 2.20-3.47 ps
(doc/notes/224). With doubled wire loads (`--wscale 2`, by hand, doc/notes/235) the run at ss_hot gives pulses up
to 22.79 ps and 4 divider errors, over the project's 22 ps (signoff/pending: doubled_wires_rck_width_ss_cold).

The lane deck carries seeded mismatch on every receiver block too (bench/lane.py RX_MISMATCH: bias_rx, wta, tdd,
sdly, the three dividers and des, des's 35 latches each a copy of its own, seeds 1011-1018), beside the three
comparators'. Its figures are those of section 4.

## 7. Comparator offset and trim

The offset bench (`python3 bench/offset.py --corner C`, bench offset of the sign-off) runs 100 comparators with
delvtrand on every device from seeds 1 to 100 (σ = 12 mV·√(2/fins)), each on its own bias_rx. It reads the raw
trip point at both crossing levels and calibrates each comparator through its own cal switches to vcal with the
algorithm of offset_cal. That algorithm takes its direction from three settled reads, steps one code at a time,
stops at the first toggle seen twice, keeps the low side of the toggle in either direction, and flags a comparator
at the end of the range. The bench then measures the residual at both crossing levels with the code found, the
trip points at ±63, the step into the code found, the reads with the far transmitter's pads at 0 V (the search
again at 0 V where one differs), and the residual at the other end of 0-105 °C with the code found.

Every trip point is a servo operating point started from the nominal comparator's nodes at the same code. The
search (one code a slot) and the reads at 0 V are transients with cal asserted (doc/notes/084, 200). A comparator
whose raw offset lies beyond the range keeps its end code, is flagged and is measured there, and its residual
counts in the worst (doc/notes/150). The table gives the sign-off run's figures (schematic), in mV unless marked.
CPU s is sim_cpu_s, the ngspice runs' CPU time.

| corner | raw, worst | raw, mean / σ | residual, worst | trim range | trim_range_sigma (range / raw σ) | LSB, mean | DAC step error, largest | drift, worst | flagged | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 26.5 | 3.00 / 9.30 | 1.97 | 53.5 | 5.76 | 1.03 | 0.74 | 6.24 | 0 | 198 |
| ss_hot | 34.6 | 0.98 / 10.08 | 3.26 | 53.8 | 5.34 | 1.11 | 0.98 | 4.56 | 0 | 148 |
| ss_cold | 28.7 | 0.30 / 9.10 | 1.79 | 46.9 | 5.16 | 0.92 | 0.69 | 5.00 | 0 | 156 |
| ff_hot | 33.7 | 7.78 / 9.82 | 2.58 | 63.5 | 6.47 | 1.21 | 0.67 | 6.89 | 0 | 160 |
| ff_cold | 27.5 | 4.59 / 9.29 | 1.29 | 48.1 | 5.18 | 0.93 | 0.48 | 10.25 | 0 | 165 |

Every run meets the rows residual_offset (≤ 8 mV, with at least 4.74 mV to spare at ss_hot, the worst), trim_range
(≥ 40 mV) and offset_samples (100), and no comparator was flagged (cal_flagged 0). The smaller end of the range
covers 5.2 to 6.5 σ of the raw offset, and the largest code found is 28 to 35. With the far transmitter's pads at
0 V the code found is the same or one code away on every sample at every corner (design review M4). Between 0 and
13 samples a corner read differently at the start code or beside the toggle and were searched again. At ff_hot the
comparator has a systematic offset of +7.8 mV that the trim takes up.

The residual with the code found used at the other end of 0-105 °C (drift) is 4.56 to 10.25 mV. It keeps the
stretch row residual_offset_drift's 8 mV at four corners and misses it at ff_cold (design review K1,
signoff/pending: residual_offset_drift_stretch). The same bench with its trip points from transient ramps, in the
sign-off of 813870c, is compared sample by sample in doc/notes/200.

## 8. Crossed corners

Each block's short bench was also run once at four crossings beyond the locked corners: slow and cold at 0.735 V,
fast and hot at 0.665 V, and the slow and fast devices against the opposite passive spread (`python3
bench/crossings.py`, schematic, every figure in doc/crossings.md). txck's duty-cycle error stays within ±1.61 ps,
and the transmitter's digital cells send all 119 bits right with at least 38.4 ps in every window (ff_cold_rc).
txck's bench needs `.options rshunt=1e10` for its operating point at 0 °C, which moves no figure at the other
corners by more than 0.0003 ps (doc/notes/090).

The short benches of the cells changed for the corners were run again at the four crossings on the cells of
813870c (`python3 bench/crossings.py --blocks cmp_delay,bias_rx,tdd_pulse,div_char_lane --jobs 3 --out
build/run/crossings-changed.md`, schematic). That run is older than the one-shot of doc/notes/220-224 and was not
made again on it. The table below gives their figures, which are also the rows
of these four blocks in doc/crossings.md. bias_rx, the recovered-clock path and the divider pass at every crossing.
The comparator decides every case at every crossing and stays over the budget's 20 ps of delay and 4 ps of spread
there, as at the locked corners (signoff/pending: cmp_delay_budget). des was not run again at the crossings (its
cell did not change, but its divider did, doc/notes/161).

| crossing | comparator worst / spread (ps), power (mW) | rck width (ps) | sampling edge after rdat (ps) | divider lane cases failed | dbias error (mV) |
|---|---|---|---|---|---|
| ss_cold_hv | 28.73 / 7.97, 0.176 | 20.64-20.93 | 29.03-33.15 | 0 | −0.76 |
| ff_hot_lv | 27.84 / 8.61, 0.169 | 16.12-16.19 | 23.62-27.88 | 0 | +1.12 |
| ss_hot_rc | 33.92 / 12.02, 0.161 | 18.65-18.68 | 27.50-33.47 | 0 | −2.61 |
| ff_cold_rc | 24.59 / 6.30, 0.181 | 18.55-18.89 | 25.49-28.50 | 0 | +1.22 |

## 9. Channel

The channel is three coupled lines beside a ground line, 2 mm long, modelled as an RLGC ladder with skin and
dielectric branches and 120 fF of pad at each end. `make channel` (`python3 -m toril.channel --report`) writes the
ladder (model/channel.sp), prints its loss and draws the plot below. The scikit-rf model loses 2.47 to 2.54 dB per
line at 6.4 GHz (A 2.490, B 2.543, C 2.473 dB), against the specification's 2.5 dB, and the SPICE ladder fitted to
it loses 2.51 to 2.58 dB.

![channel loss, channel model](plots/channel_loss.png)

## 10. Logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, for eight lanes. It runs on the local
800 MHz clock clk, on the transmitter's 1.6 GHz ck1g6 (clk is ck1g6 halved at its source) and on each lane's
recovered rck1g6, whose words are taken every second cycle, so no clock is made inside the logic. Every
crossing between these domains goes through two flops, a toggle and two flops, or the FIFO, and the comparator
outputs enter offset_cal through two flops. The modules are listed below.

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
about 32 words. The lane then returns to ALIGN and counts the slip, and its far transmitter sends the training
pattern again while the sideband reports ALIGN. A single wrong bit in a marker also counts as a slip. Each lane
exchanges two sideband bits with its far end, {rx_ready, tx_on}.

During CAL the wta is held, cal is asserted and rx_rst holds div and des. rx_rst falls once the far transmitter
reports that it sends, and the recovered side of the logic leaves its own reset after four rck1g6 edges have
been seen (design review M1). The FIFO is flushed at each entry to ALIGN and starts to read once it holds 4 words.

### 10.2 Logic bench

The bench (`python3 bench/logic.py`, the sign-off's bench logic) runs every cocotb module of bench/logic/ on
Icarus Verilog 13 and lints every module of rtl/ with `verilator --lint-only -Wall`. The analog lane is a
Python model of the serial path (bench/logic/lane_model.py), with its latency, a recovered clock of any phase that
stops while the wta is held, and inserted, deleted and flipped bits. The comparators are models with a raw offset, a
trim of 1 mV a code and a settle time (bench/logic/comparator.py). Its cases, each self-checking, are listed below
with their results in the logic bench of the sign-off run (42 cases, 0 failures, 177 s).

| case | result |
|---|---|
| eight lanes from reset to LINK_UP | all eight up after 301 cycles; every code within one of the ideal |
| a comparator offset of 90 mV, beyond the trim range | the lane stops in FAIL with cause CAL_RANGE read back over the bus, code −63; the other lanes train |
| the stale first read (design review M5): each comparator's last data decision opposes its offset | all 24 codes equal toril.offset.calibrate()'s, within one code of the ideal |
| a bit inserted and a bit deleted in LINK_UP (design review M2, second review case 2) | slip found after 22 words, relock within 188 words (bound 400), slip counter +1 on those lanes only |
| 10,000 words of user data in LINK_UP | 10,172 words a lane on eight lanes, in order, no slip |
| FIFO fill after ALIGN at 16 start phases of rck1g6 (design review M1) | 4 words at every phase, no flag |
| every state's time-out, each forced | the cause codes of section 10.8 |
| four slips within the window | FAIL with SLIP_LIMIT |
| PRBS7 and PRBS15 in test mode | no error over 1000 cycles; one flipped bit counts one error and no slip |
| registers, two ends linked, restart of one end | pass |
| reset test: every output of toril_logic after reset | no x or z on any of the 81 outputs |
| data path: PRBS against toril/prbs.py, checker counts, byte order, alignment at all 16 offsets, 10,000 data words, slips, FIFO at every phase and its flags | 12 cases, all pass |
| lint of every module | 11 modules clean |

A planted slip in offset_cal (tests/faults/cal_first_read.patch, the direction taken from the first read after
cal) fails the cases of the stale first read and of the eight lanes' training. The training trace below is the one that
the logic bench of the sign-off run drew (bench/logic.py, its run folder's training_trace.png, copied to
doc/plots/ as `python3 bench/logic.py --plot` does). It shows the eight lanes' states from reset to LINK_UP and the
24 comparators' codes during CAL.

![training trace of eight lanes, logic bench](plots/training_trace.png)

### 10.3 Calibration time

The calibration of the 24 comparators of eight lanes is offset_cal itself in Icarus (toril/rtlcal.py with
bench/logic/cal_tb.sv) on the model's comparators at the corner (section 11). Their raw offsets come from the
model's mismatch run, and their trim from the DAC transfer measured at the corner. The longest possible search, run to
the end of the range, holds cal for 265 cycles (331 ns). The times at each corner are in section 11.

### 10.4 Register bus

The registers sit in the clk domain (800 MHz) of toril_logic on a plain bus of an 8-bit address, 32-bit write
data, a write enable and 32-bit read data. The bus is registered at the port, so a write takes effect one clk
cycle after the edge where `we` is high, and `rdata` holds the register at `addr` two clk cycles after the
address is applied. Every register resets to the value below on `rst_n`. Bits not listed read 0 and ignore
writes.

### 10.5 Address map

The shared registers sit at the addresses below, and the lane registers repeat at eight consecutive addresses,
lane n at the base address plus n.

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

Trim codes are 7-bit fields {sgn, t5..t0} as the comparator's trim lines take them, with sgn = 1 for a negative
code and t5..t0 the magnitude (-63..+63). Comparator k of a lane (k = 0, 1, 2) takes the bits given in the table, which
lists every field with its reset value.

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

The sequencer of each lane starts in RESET after `rst_n` and after a restart. Its states, their outputs and the
condition that ends each are these.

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

The time-out of each state is counted in clk cycles from its entry. LINK_UP has no time-out, and the fourth slip
within a window of 65536 cycles ends it instead. FAIL waits for a restart. The causes and their limits are these.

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
(flow/run.sh, run by `make flow` or bench/flow.py). The first hardens lane_logic, with its registers, once in a
fixed 34.56 µm square (flow/lane/config.mk) against its own port budgets (flow/lane/lane.sdc). Its analog lane and
user data pins sit on the edge toward the die's edge and its register pins on the other (flow/lane/pins.tcl). The
second places eight of it in two rows of four on a 165.24 by 96.12 µm die, the upper row mirrored, with regs in
the 13 µm channel between them (flow/macros.tcl), under a sparse top grid (flow/pdn.tcl) and routed up to M6
(flow/config.mk). Synthesis maps at the slow library (CORNER = WC), and repair and timing see the slow and fast
libraries with a 5 % derate on cell and net delays.

The SDC (flow/toril.sdc) declares clk (1250 ps) and ck1g6 (625 ps) as one related pair and each lane's rck1g6
(625 ps) as its own asynchronous group. The q inputs are timed on rck1g6's fall at the q delays of an earlier lane
run, 19.6 to 63.9 ps over the five corners, while the sign-off run's lane gives 19.5 to 67.5 ps (section 4). The d
outputs to ser have a stated 60 ps setup and 20 ps hold budget, and the comparator outputs, the sideband and the
reset are asynchronous. The register bus's budgets count from the clock pin of regs' flop of addr[0], and every
other port's from the mean clock arrival over the registers, read again after the tree (flow/post_cts.tcl).

The bench times the routed logic as one flat netlist. The lane's routed netlist is linked into the top's, each
instance with the lane's extracted parasitics and the top with its own, and the committed SDC is read on the whole
(flow/final_timing.tcl, in sta). Three RTL changes came with the flow: prbs_chk's error count runs two clk cycles
behind the word, rx_gear registers its sixteen marker compares (doc/notes/170), and each lane holds its own
registers while regs registers the bus at its port (doc/notes/171, 181). The logic bench passes on all of them.

The table gives the flow bench of the sign-off run (`python3 bench/flow.py`, one slot of signoff's 8, beside the
five lanes).

| figure | value | row |
|---|---|---|
| cells / flops after synthesis at the slow library (eight lanes and the top) | 31,292 / 5,150 (lane 3,797 / 630, top 916 / 110 beside its eight lanes) | — |
| cells after routing, their area | 38,697 cells, 4,888 µm² | — |
| die | 165.24 × 96.12 µm (15,883 µm²) | — |
| worst setup slack, slow / fast corner, derate in | +19.24 / +166.06 ps | flow_setup ≥ 0 |
| worst hold slack, slow / fast corner, derate in | +43.23 / +14.73 ps | flow_hold ≥ 0 |
| detailed router's violations after each iteration, lane | 719, 46, 24, 4, 1, 1, 0 | flow_drc = 0 |
| detailed router's violations after each iteration, top | 423, 50, 43, 0 | flow_drc = 0 |
| wall time of the lane's steps and the top's (the flow's step logs) | 10.8 and 14.2 min (the flow 26.1 min) | — |
| CPU time of the lane's steps and the top's | 26.8 and 42.3 min (the bench 71.0 CPU min in 27.1 min) | — |

The worst setup path lies inside rx_gear on lane 7's rck1g6 at the slow corner. The same path keeps 60.91 ps in
lanes 0 to 6, which differ from lane 7 only in the top's wiring. The worst hold path is the sideband's synchroniser
flop pair in lane 0 at the fast corner. No pin breaks the library's slew or capacitance limits (report_check_types
in flow/final_timing.tcl). The two detailed routes took 6.5 minutes of wall on the lane and 11.0 on the top, and
39.0 of the flow's 69.1 CPU minutes went to the top's.

Two settings of the flow are not ORFS's defaults. The top is placed without the routability loop
(GPL_ROUTABILITY_DRIVEN = 0 in flow/config.mk), because its congestion estimate counted the lanes' blocked layers as
overflow on 44 % of its tiles, never reached its target in four rounds and went back to its first placement. That
loop took 169 of the 203 CPU s of the top's global placement. OpenMP's idle threads sleep at once instead of
spinning (OMP_WAIT_POLICY = PASSIVE in both configurations), which gives the same placed lane and the same router
iterations at a lower CPU cost. The settings tried to make the router cheaper and their costs by step are in
doc/notes/205-209 and doc/notes/280. The whole logic as one block took 144 minutes by hand, 130 of them in the
detailed router (doc/notes/171).

Before placement the flow's synthesis bench (`python3 bench/flow_synth.py`, signoff's bench flow_synth) synthesises
the whole logic flat with the flow's own synthesis (flow/synth/config.mk). It times the netlist against
flow/toril.sdc with ideal clocks and the derate (flow/synth_timing.tcl), with recovery left out because the reset
nets are buffered only at placement. In the sign-off run it gives +23.75 ps at the slow corner and +190.91 ps at the
fast one, for 30,456 cells and 5,133 flops, in 1.8 CPU minutes (own row flow_synth_setup, at least 0 ps). The
flow's planted SDC fault, ck1g6's period typed in ns (tests/faults/flow_ck1g6_ns.patch), is aimed at this bench
(doc/notes/210) and gives −298.45 ps there.

The routed layout below is drawn from the GDS of the sign-off run's flow bench, read again from a copy of its run
folder (`python3 bench/flow.py --no-run --out build/run/signoff-1cc755c/flow-tt --plot doc/plots/flow_layout.png`,
which also gives the timing figures above again), and reduced to 64 colours afterwards.

![routed logic, flow bench](plots/flow_layout.png)

## 11. Statistical model

The timing margin and the calibration time are the model's estimates, not measured rates. The model
(toril/model.py) is built at each corner on the transistor blocks' responses that its bench measures at that
corner (bench/blocks.py, through the sign-off's header and netlist), and nothing is shared between benches or runs.
The transmitter is current-mode on all three wires, so the channel, the pads, the driver's output capacitance, the
50 Ω star and the comparators' inputs form one fixed linear network. The pad voltages are therefore the sum of the
driver's measured current edges (their shape, delay and levels at the corner) through the 3×3 transimpedance of
the scikit-rf channel (toril/channel.py) so terminated. The state walk of the code is enumerated over the ISI span
(6 UI, a de Bruijn walk of every 7-bit history) on all three wire assignments. A comparator switches one delay
after its input difference crosses its trip point, with the delay taken from the comparator's transistor responses
at the corner (its start state, kind of transition and input slope). A transition is decided by the later of its
two deciding comparators.

The margin assumes 1 ps rms of random jitter on each crossing and takes the bit error rate of 1e-12 at Q = 7.03,
on top of the deterministic spread. That spread holds the ISI over every history, the comparators'
pattern-dependent delay, the transmitter's peak-to-peak symbol jitter and duty-cycle error as measured on the
transmitter deck, and the trimmed offsets of the model's own mismatch run, applied as the largest residual in
every sign pattern on the three comparators. The mismatch run has 240 comparators (seeds 1 to 240, delvtrand on
every device). Each comparator's trip is modelled at vcal, at the full and at the half crossing, each level with
its own measured sensitivity to every device and the DAC transfer scaled to that level. The trim's devices count
only at the codes that switch them on, so the trim's unit mismatch is in the run. offset_cal (in Icarus)
calibrates on the trips at vcal, and the residual is the worse of the two crossings at the code found
(doc/notes/155, design review R7). The margin is the smallest of four sides:

- hold, the sampling edge after rdat settles within one crossing (the channel's jitter cancels), less the des
  latch's setup
- setup, the next rdat change after the sampling edge at the shortest decision interval at 1e-12, less the
  latch's hold
- divider, the rck low time at the shortest interval less the divider's least low time
- hold race (design review R14), the shortest interval less the shortest win at which tdd's hold still works
  (win_need, section 11.2)

Two further figures are printed beside the margin and are not its row. The first is the margin with every trip at
8 mV, the residual's limit, in every sign pattern (timing_margin_r_limit_ui). The second is the false-winner race
of the second review's case 4: with every rising edge 8 ps late and the residuals in every sign pattern, the time by
which the comparator of the two low wires switches after the decision. Where that comparator never switches, the
figure is a bound.

The table gives the model bench of the sign-off run at the five corners (`python3 bench/model.py --corner C`, by
hand `make model CORNER=C`). Every figure is the model's estimate on the transistor blocks, in ps unless marked.

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, every history (mV) | 116.5 | 88.4 | 95.4 | 135.2 | 139.1 | — |
| hold side | 21.29 | 23.00 | 21.97 | 19.65 | 19.83 | — |
| setup side | 24.82 | 18.79 | 21.16 | 27.79 | 29.29 | — |
| divider side | 31.18 | 23.13 | 26.82 | 32.60 | 35.00 | — |
| hold race | 36.06 | 24.85 | 27.81 | 39.92 | 41.93 | — |
| timing margin (UI) | 0.272 | 0.240 | 0.271 | 0.251 | 0.254 | ≥ 0.2 |
| side that sets it | hold | setup | setup | hold | hold | — |
| timing margin, every trip at 8 mV (UI) | 0.272 | 0.207 | 0.233 | 0.251 | 0.254 | — |
| shortest decision interval at 1e-12 | 58.36 | 56.38 | 57.85 | 57.87 | 58.67 | — |
| race term, residuals of the run / at 8 mV | 96.0 (bound) / 116.8 | 149.4 / 84.8 | 96.7 (bound) / 80.7 | 98.0 (bound) / 97.1 | 94.5 (bound) / 93.5 | — |
| raw offset σ at the full crossing, the model's mismatch run (mV) | 9.38 | 10.32 | 9.21 | 9.91 | 9.34 | — |
| largest residual offset, the model's (mV) | 1.85 | 2.82 | 1.68 | 2.52 | 1.37 | — |
| calibration of 24 comparators, µs (cycles) | 0.168 (134) | 0.168 (134) | 0.183 (146) | 0.188 (150) | 0.218 (174) | ≤ 5 µs |

The timing margin holds 0.2 UI at all five corners. The least is 0.240 UI at ss_hot, where the setup side sets it,
as at ss_cold, and the hold side sets it at tt, ff_hot and ff_cold. With every trip at 8 mV the margin is 0.207 UI at
ss_hot. The model's largest residual lies within 14 % of the offset bench's of section 7 (1.97, 3.26, 1.79, 2.58
and 1.29 mV), ss_hot the farthest (2.82 against 3.26 mV). The race term is positive everywhere. With every rising
wire 8 ps late, the comparator of the two low wires switches 80.7 ps or more after the decision at 8 mV, and with
the run's residuals it switches at ss_hot only (149.4 ps) and never at the other corners. The model's figures of
earlier runs, before and after des's window and the divider's need were found by bisection (doc/notes/195-197), are
kept in doc/notes/280.

The statistical eye and the bathtub at tt below were drawn from the blocks that the sign-off run's model bench
measured at tt, read again from a copy of its blocks.json (`python3 bench/model.py --corner tt --blocks
build/run/signoff-1cc755c/model-tt/blocks.json --out build/run/signoff-1cc755c/model-tt --plots`). That command gives
every figure of the run at tt again, bit for bit (timing margin 0.272496 UI, eye 116.514 mV).

![statistical eye at tt, model](plots/model_eye_tt.png)

![bathtub at tt, model](plots/bathtub_tt.png)

The model was compared with the transistor lane on the lane's own symbols in the same run (bench lane). The model's
pad voltages and decision times (the later deciding comparator's output at half supply) are set against the
transistors', with each transition's window placed by the model. The agreement figures are these.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| eye height, model / transistors (mV) | 116.5 / 118.8 | 88.4 / 88.7 | 95.4 / 95.1 | 135.2 / 142.3 | 139.1 / 144.2 | — |
| eye height error (%) | 3.8 | 3.5 | 2.2 | 6.9 | 5.1 | ≤ 20 |
| decision times, rms error / mean (ps) | 1.91 / +1.82 | 1.32 / +1.20 | 1.40 / +1.29 | 2.55 / +2.39 | 2.36 / +2.23 | ≤ 3 rms |

The comparator's delay comes from the three comparators on one bias_rx, loaded by the real wta, tdd and sdly and
driven by the model's own pad waves over a 32-bit walk (doc/notes/104). From linear input ramps alone the model was
5 ps early (doc/notes/110). The model's decisions are still 1.2 to 2.4 ps late on average, because the lane's
comparators carry their own mismatch and trim, which the nominal comparator's walk cannot show. The walk's operating
point is solved first under the default tolerances with KLU, then with Sparse, then with rshunt 1e8
(doc/notes/163, 193).

A planted slip in the comparator (tests/faults/dac_sign_swap.patch, the trim DAC's sign steering swapped) is the
sign-off's fault item dac_sign_swap, judged on the row timing_margin at the five corners. offset_cal then runs all
240 comparators of the model's mismatch run to the end of the range (cal_flagged 240). A transition that never
decides carries no bit at any sampling position, so the model takes the shortest decision interval as zero there
and prints eye_closed = 1 (toril/model.py, shortest_decision_or_closed). In the sign-off run's faults check the
patched copy gave a timing margin of −0.608 UI at tt, −0.687 at ss_hot, −0.664 at ss_cold, −0.554 at ff_hot and
−0.163 UI at ff_cold, with the eye closed at every corner but ff_cold, so the row fails and the fault is caught.
How the model handled a closed eye before is in doc/notes/280.

### 11.1 The false winner on transistors

The second review's case 4 was run once on transistors (`make lane-race`, schematic). It is the lane at tt with a
lossless 50 Ω line of 8 ps between wire A's far end and its pad, so A rises and falls 8 ps late and all three wires
are low for a while in B → A and C → A, with the seeded mismatch and codes of section 2. That run is older than
the sign-off run, made on the cells before the receiver's redesign of doc/notes/140-166. It got 0 of 381 bits
wrong, with an eye of 117.8 mV and a recovered-clock pulse of 17.28 to 17.80 ps. The model's race term at tt in the
sign-off run is 96.0 ps (a bound) with the run's residuals and 116.8 ps at 8 mV (section 11).

### 11.2 The old winner's hold race

tdd's direction terms take the new winner with the old winner's hold copy WWx (cw = wb.WWa + wc.WWb + wa.WWc, ccw
the reverse). A winner must hold its hold node fX long enough to make WWx rise. WWx must stay up until rdat's
latch has taken the term, and then fall before the wire after next reaches its own term, where WWx would fire the
other direction. The blocks bench reads both from tdd's nets on the receive deck's one-UI transitions
(bench/blocks.py hold_needs, with fX, wXn, wXi and wwX saved with the deck and no run of its own). Each is read as
the shortest decision interval of a win at which the hold still works:

- charge, the interval less the time at which the new winner's hold node reaches 0.9 vdd before its pull-up turns
  off (wYn rising), where a node that never gets there needs the interval and 2 UI more
- stale, the interval less the time at which the old winner's hold copy has fallen before the winner after next's
  buffered input (wZi) rises.

win_need is the larger of the two over the deck's transitions, and the model's hold race is its shortest decision
interval at 1e-12 less win_need. The table gives the model bench of the sign-off run at every corner, with normal
and doubled wire loads (model on transistor blocks, in ps unless marked).

| figure (model) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| win need, wscale 1 | 22.30 | 31.53 | 30.04 | 17.95 | 16.75 |
| shortest decision interval at 1e-12, wscale 1 | 58.36 | 56.38 | 57.85 | 57.87 | 58.67 |
| hold race, wscale 1 (UI) | 0.462 | 0.318 | 0.356 | 0.511 | 0.537 |
| win need, wscale 2 | 25.80 | 37.33 | 35.44 | 20.42 | 19.00 |
| shortest decision interval at 1e-12, wscale 2 | 55.59 | 51.52 | 54.17 | 55.74 | 56.55 |
| hold race, wscale 2 (UI) | 0.381 | 0.182 | 0.240 | 0.452 | 0.481 |

The hold race sets the margin at no corner. It comes nearest at ss_hot with doubled wires, 0.182 UI against the
divider side's 0.176 UI. With the hold of ac6c144, before doc/notes/232-235, the one-UI winner's node at ss_hot with
doubled wires reached 0.9 vdd 63.0 ps after its winner rose, and the margin with this term was −0.123 UI there and
0.024 UI at ss_hot with normal wires (doc/notes/233).

The receive timing mismatch run of the sign-off (section 6.1) reads the same needs on each of its 30 copies. Its
worst win need is 26.58 ps at tt, 37.44 at ss_hot, 36.01 at ss_cold, 20.86 at ff_hot and 19.66 ps at ff_cold, so
the worst copy still wins 18.9 ps inside the model's shortest interval at ss_hot. With doubled wire loads the same
run at ss_hot by hand (`python3 bench/rx_timing.py --corner ss_hot --wscale 2`, 30 seeded copies, schematic, on the
cells with tdd's hold at 0.8 fF) gave a worst win need of 46.02 ps, the old winner's hold 64.52-77.86 ps and no
rdat error. That is 5.5 ps under the model's shortest interval in the worst of the 30 copies (65.72 ps with the old
cell, whose hold ran 69.97-87.72 ps). With bias_rx left without mismatch it gave 42.53 ps and no rdat error, where
0.5 fF had 4 errors (doc/notes/234).

## 12. Margins with doubled wire loads

On ASAP7 no analog block is drawn, so the layout step of the lane is taken as its wire loads doubled (wscale = 2,
every local net 0.3 fF times cfac). The sign-off runs the model at wscale 2 at every corner for the stretch row
timing_margin_doubled_wires. `make doubled` runs the lane, the offset bench and the model at wscale 2 at all five
corners by hand (not in CI). The model's margin at each corner in the sign-off run is given below in UI, with the
side that sets it at wscale 2 (model on transistor blocks, 1 ps rms on each crossing).

| corner | wscale 1 | wscale 2 | side that sets it at wscale 2 |
|---|---|---|---|
| tt | 0.272 | 0.243 | hold (18.97 ps) |
| ss_hot | 0.240 | 0.176 | divider (13.79 ps) |
| ss_cold | 0.271 | 0.238 | hold (18.58 ps) |
| ff_hot | 0.251 | 0.226 | hold (17.65 ps) |
| ff_cold | 0.254 | 0.229 | hold (17.91 ps) |

Doubled wires cost the model's margin 0.025 to 0.064 UI, most at ss_hot, where it keeps the stretch row's 0.15 UI
by 0.026 UI. With every trip at 8 mV the margin at wscale 2 is 0.141 UI at ss_hot, 0.198 UI at ss_cold and the
margin itself at the other three corners. The eye height of the model falls by 0.7 to 1.1 mV.

The lane at wscale 2 was run by hand on the cells of 1cc755c at ss_hot and ss_cold (`python3 bench/lane.py --corner
C --wscale 2`, schematic, PRBS7, 424 bits, 381 checked). The lane at wscale 2 runs its own calibration on the model
at wscale 2. The table sets its figures beside the sign-off run's lane at wscale 1.

| figure | ss_hot, wscale 1 | ss_hot, wscale 2 | ss_cold, wscale 1 | ss_cold, wscale 2 | limit |
|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 |
| eye height (mV) | 88.7 | 85.8 | 95.1 | 93.0 | ≥ 75 |
| recovered-clock pulse, min / max (ps) | 19.58 / 20.00 | 20.34 / 21.46 | 18.61 / 18.90 | 19.82 / 20.23 | 15 to 50 (own ≤ 22) |
| sampling edge after rdat settles, min / max (ps) | 25.04 / 33.78 | 22.50 / 34.04 | 23.87 / 31.55 | 21.75 / 31.39 | own ≥ 17.9 / ≤ 37 |

The other three corners were not run at wscale 2 on these cells. The mismatch run with doubled wires reaches
22.79 ps at ss_hot with 4 divider errors (section 6.1, signoff/pending: doubled_wires_rck_width_ss_cold). tdd's
capacitor and mirror are not scaled for doubled wires.

The lane at wscale 2 at every corner is older. It was run by `make doubled` on the cells before the one-shot of
doc/notes/220-224 (schematic), and its figures are these.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 (6 before doc/notes/242) | 0 | 0 | 0 |
| eye height (mV) | 116.5 | 85.8 | 93.0 | 139.9 | 142.1 |
| recovered-clock pulse, min / max (ps) | 19.16 / 19.26 | 21.13 / 21.85 | 22.75 / 22.96 | 15.79 / 15.93 | 16.86 / 17.07 |
| sampling edge after rdat, min / max (ps) | 23.71 / 30.25 | 25.63 / 36.13 | 27.30 / 35.09 | 20.30 / 26.26 | 21.06 / 26.58 |
| q0..q7 after rck1g6's fall, min / max (ps) | 32.8 / 53.2 | 46.7 / 79.2 | 44.2 / 71.5 | 25.9 / 43.0 | 23.9 / 38.6 |
| energy (pJ/bit) | 0.216 | 0.185 | 0.186 | 0.252 | 0.247 |

At ss_hot that lane first got 6 of 381 bits wrong (179 before the transmitter of doc/notes/167). With every receiver
block of the lane deck seeded, its waves show tdd and rdat right at every transition and the wrong bits in des's
second stage (doc/notes/230). With seeded mismatch on every transistor of des it got 4 of 381 wrong, because des's
first latches of stage 2 lost bits written late, cut short by c3b's early edge (doc/notes/240). With des of
doc/notes/242 it gets 0 of 381, with q0..q7 45.2-83.3 ps after rck1g6's fall. The column's other figures are those
of the run before mismatch reached des's latches. The pulse at ss_cold, 22.96 ps, was over the project's own 22 ps
(rclk_width_divider) though far inside the specification's 50 ps (signoff/pending: doubled_wires_lane_ss_hot,
doubled_wires_rck_width_ss_cold). That lane ran its own calibration on the model at wscale 2 and found the same
codes as at wscale 1 at every corner. The offset bench at wscale 2 in the same `make doubled` gave a worst residual
of 3.16 mV (ss_hot) and a trim range of 47.1 mV (ss_cold), the figures of wscale 1 in the runs of that time, because
the comparator's own nodes are large.

## 13. Departures from the original design

The original design is the three-wire self-synchronous interface of the 2007 master's thesis "Experimental
Evaluation of Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of
Tokyo). TORIL keeps its code and departs from it in the parts below.

| part | original | TORIL |
|---|---|---|
| wires | full-swing CMOS | a current-mode low-swing link (+2/−1/−1 mA, a 50 Ω star and three continuous-time comparators) |
| encoder | winner-take-all feedback | a flopped look-ahead: the two bits of each 6.4 GHz period are flopped at its falling edge, a state flop computes the state two symbols on with a whole period for its loop, and the symbol between is formed outside the loop (doc/notes/167) |
| receiver's delay element | a delay element | a capacitor-timed one-shot on a bench-derived current, which sets both the recovered-clock pulse and the sampling edge |
| rate | 5.4 Gb/s | 12.8 Gb/s |
| logic | none of these parts | slip detection and realignment, PRBS and an asynchronous FIFO (section 10) |

## 14. Simulation cost

The sign-off run (`.ci/run` on a clean clone of 1cc755c, empty HOME, 8 cores) took 46 minutes of wall and 276.5 CPU
minutes (271.2 user and 5.2 system, the shell's `times`). Its spec check took 2025 s, its faults 662 s and pytest
28 s, and it ended SIGNOFF OPEN on the row rx_timing_rck_peak (section 6.1). The 45 minutes and 250 CPU minutes
aimed at are missed (signoff/pending: ci_wall_time). The tables below were made from that run's folder
by `python3 bench/cost_table.py build/signoff/toril`, with wall from the times signoff wrote each run's command line
and last output and CPU from each bench's own bench_cpu_s (toril/cost.py). The first sums each bench and fault over
its runs.

| phase | bench | runs | CPU (min) | longest run (min) | span (min) |
|---|---|---|---|---|---|
| spec | logic | 1 | 2.9 | 3.0 | 3.0 |
| spec | flow | 1 | 71.0 | 27.1 | 27.1 |
| spec | offset | 5 | 14.0 | 4.2 | 11.1 |
| spec | lane | 5 | 93.4 | 26.5 | 26.5 |
| spec | model | 10 | 37.9 | 6.5 | 19.6 |
| spec | rx_timing | 5 | 29.2 | 6.4 | 8.3 |
| spec | flow_synth | 1 | 1.8 | 1.8 | 1.8 |
| faults, clean run | command | 1 | 0.4 | 0.4 | 0.4 |
| fault flow_ck1g6_ns | flow_synth | 1 | 2.2 | 2.1 | 2.1 |
| fault cal_first_read | logic | 1 | 2.4 | 2.4 | 2.4 |
| fault dac_sign_swap | model | 5 | 18.9 | 4.6 | 10.9 |
| fault swap_cw_ccw | command | 1 | 0.3 | 0.3 | 0.3 |
| spec check | | 28 | 250.2 | | 33.7 |
| faults | | 9 | 24.2 | | 10.9 |
| all | | 37 | 274.5 | | 44.8 |

The second gives each run in the order signoff started it, in minutes from the first start.

| phase | bench | corner | start (min) | wall (min) | CPU (min) |
|---|---|---|---|---|---|
| spec | logic | tt | 0.0 | 3.0 | 2.9 |
| spec | flow | tt | 0.0 | 27.1 | 71.0 |
| spec | offset | tt | 0.0 | 3.4 | 3.3 |
| spec | lane | ss_hot | 0.0 | 24.3 | 17.6 |
| spec | lane | ff_hot | 0.0 | 25.5 | 19.0 |
| spec | lane | ff_cold | 0.0 | 26.5 | 20.0 |
| spec | lane | tt | 0.0 | 25.2 | 18.5 |
| spec | lane | ss_cold | 0.0 | 24.8 | 18.2 |
| spec | offset | ss_hot | 3.0 | 3.5 | 2.5 |
| spec | offset | ss_cold | 3.4 | 4.2 | 2.6 |
| spec | offset | ff_hot | 6.5 | 3.7 | 2.7 |
| spec | offset | ff_cold | 7.7 | 3.4 | 2.8 |
| spec | model | tt | 10.2 | 3.6 | 3.6 |
| spec | model | ss_hot | 11.1 | 3.7 | 3.4 |
| spec | model | ss_cold | 13.8 | 6.4 | 3.8 |
| spec | model | ff_hot | 14.8 | 6.5 | 3.7 |
| spec | model | ff_cold | 20.2 | 5.1 | 3.9 |
| spec | model | tt_wscale_2 | 21.3 | 4.5 | 3.7 |
| spec | model | ss_hot_wscale_2 | 24.3 | 3.7 | 3.6 |
| spec | model | ss_cold_wscale_2 | 24.8 | 3.9 | 3.9 |
| spec | model | ff_hot_wscale_2 | 25.2 | 3.8 | 3.7 |
| spec | model | ff_cold_wscale_2 | 25.3 | 4.5 | 4.5 |
| spec | rx_timing | tt | 25.5 | 6.4 | 6.4 |
| spec | rx_timing | ss_hot | 25.8 | 5.5 | 5.4 |
| spec | rx_timing | ss_cold | 26.6 | 5.6 | 5.6 |
| spec | rx_timing | ff_hot | 27.1 | 6.0 | 6.0 |
| spec | rx_timing | ff_cold | 28.0 | 5.8 | 5.8 |
| spec | flow_synth | tt | 28.7 | 1.8 | 1.8 |
| faults, clean run | command | - | 33.8 | 0.4 | 0.4 |
| fault flow_ck1g6_ns | flow_synth | tt | 33.9 | 2.1 | 2.2 |
| fault cal_first_read | logic | tt | 33.9 | 2.4 | 2.4 |
| fault dac_sign_swap | model | tt | 33.9 | 4.6 | 4.6 |
| fault dac_sign_swap | model | ss_hot | 33.9 | 4.1 | 4.1 |
| fault swap_cw_ccw | command | - | 34.3 | 0.3 | 0.3 |
| fault dac_sign_swap | model | ss_cold | 38.0 | 3.3 | 3.3 |
| fault dac_sign_swap | model | ff_hot | 38.5 | 3.4 | 3.4 |
| fault dac_sign_swap | model | ff_cold | 41.3 | 3.5 | 3.5 |

signoff starts the runs in the order of the locked rows. The logic bench, the flow, the first offset run and the
five lanes took the eight slots at once, so the flow, the longest chain, ran beside the lanes from the start. The
lanes ended 24 to 27 minutes in and the flow 27 minutes in. The five rx_timing runs and the synthesis bench,
started as those ended, ran to the check's end at 33.7 minutes. The spec check spent 250.2 CPU minutes in 33.7 minutes,
7.4 of the 8 cores on average, so another order of the same runs could gain little. The faults' length is set by
the DAC fault's five model runs, two at a time on the quarter of the cores that signoff gives each fault (10.9
minutes).

The blocks' measurement (bench/blocks.py) ran 15 times in the spec check, in the ten model runs and in the five
lanes. It took 153.4 to 225.0 CPU s of ngspice a run (187.6 s on average), so the 150 s a corner aimed at is missed
(signoff/pending: blocks_measurement_cpu). The table gives each deck's CPU s over those 15 runs and its mean share
of the run's total.

| deck | least | most | share |
|---|---|---|---|
| cmp_trip_nominal | 1.0 | 6.6 | 1 % |
| cmp_trip, cmp_trip_pos, cmp_trip_neg (each) | 2.5 | 4.7 | 2 % |
| cmp_transfer | 4.7 | 8.7 | 3 % |
| cmp_start | 1.8 | 6.6 | 2 % |
| cmp_cases_8mV, _4mV, _2mV (each) | 1.8 | 5.2 | 1 to 2 % |
| drv_ac | 0.9 | 3.7 | 1 % |
| drv | 34.9 | 83.5 | 27 % |
| cmp_walk_op | 2.0 | 8.5 | 3 % |
| cmp_walk | 18.2 | 26.6 | 12 % |
| rx_back | 28.1 | 40.1 | 19 % |
| div_low | 2.8 | 6.8 | 2 % |
| des_op | 0.9 | 2.2 | 1 % |
| des_win | 28.9 | 45.3 | 19 % |

The comparator's decks build each code's operating point from its own nodeset, leave the trim decoder out of the
sensitivity runs and stop the away cases once settled (doc/notes/190 to 194). des's window and the divider's need
are found by bisection, and drv_ac solves one operating point (doc/notes/195 to 197). What is left is drv (40 bits
of PRBS7 through the real transmitter), rx_back (14 transitions at a 1 ps step) and the walk, because a shorter
PRBS run or a longer step moved the figures that the model reads (doc/notes/196, 197). A sensitivity by AC or .tf
does not pay in ngspice, because each analysis solves its own operating point, and .sens stops on the OSDI devices
(doc/notes/191). The same deck's CPU time moves by up to 1.8 times with the machine's load (doc/notes/197).

The model itself (model_cpu_s, the Python model on the measured blocks) took 32.4 to 57.0 CPU s a run. The offset
bench took 150.1 to 200.6 CPU s a corner for 100 comparators, its trip points being servo operating points from a
nodeset of each code and its search transient aiming at a toggle placed by two of them (doc/notes/200 to 204,
section 7). The rx_timing bench took 326.5 to 382.4 CPU s a corner for 30 copies.

The lane decks took 806.7 to 934.4 CPU s for 424 bits (1.90 to 2.20 s a bit, sim_cpu_s), so the 2 s a bit aimed at
is reached at ss_hot and ss_cold and missed at tt, ff_hot and ff_cold (signoff/pending: lane_deck_time).

The flow bench took 71.0 CPU min and 27.1 min of wall in the run (flow's own count 69.1 CPU min in its steps, the
top's detailed router 39.0 of them), beside the lanes. The 40 CPU min and 12 minutes aimed at are missed
(signoff/pending: flow_cpu). Its planted fault, ck1g6's period in ns, is caught by the flow's synthesis bench
(row flow_synth_setup, −298.45 ps, 2.2 CPU min), not by a second whole flow (doc/notes/210). The flow bench gives
−346.92 ps with the same fault (about 90 CPU min and 46 minutes at NUM_CORES 2 by hand, an older run). The logic
bench took 2.9 CPU min. The cost tables of the earlier whole CI on d0a0b5f (51 minutes, 298.8 CPU minutes, without
the rx_timing bench) are kept in doc/notes/280.

## 15. Benches
