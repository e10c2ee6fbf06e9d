# TORIL datasheet (pre-layout)

## 1. Description

TORIL is one 12.8 Gb/s die-to-die lane on three wires of a 2 mm silicon interposer, with the three-wire,
three-phase self-synchronous code: transmitter from the 16:8 boundary (8 bits at 1.6 GHz) to the wires, receiver
from the wires to the 1:8 outputs (8 bits and their word clock rck1g6). The cells are transistors on the ASAP7
FinFET models, with junction areas on every device (doc/junction.md) and 0.15 fF of wire load on every net; there
is no layout yet. Every figure here is the schematic's (transistors) and names the command that made it. The
logic (gearboxes, FIFO, PRBS, calibration, training, registers) and the statistical model are not built yet
(signoff/pending).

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
inverter at tt) with 10 ps ramps. Bias currents are 25 µA into bias_tx and 20 µA into bias_rx. The comparator
trims are held at code 0.

## 3. Blocks

The lane is built from the leaf cells below, one a file in spice/.

| cell | function |
|---|---|
| txck | buffers of the three bench clocks, true and complement |
| ser | 8:4 and 4:2 latch-mux stages; de and do change together on the 3.2 GHz grid |
| enc | look-ahead latch pair at 6.4 GHz holding the three-phase state; do is retimed at the ck6g4 fall together with de |
| drv | +2 / −1 / −1 mA current steering into the three wires, common-mode loop |
| bias_tx, bias_rx | mirrors from the bench current; bias_rx makes cbias, dbias and vcal (0.3094 vdd) |
| term | three 50 Ω to a star, series R-C to ground for the common-mode wave |
| cmp | continuous-time comparator with cal switches and a 6-bit + sign current trim |
| wta | static winner-take-all latch with hold |
| tdd | direction terms and rdat latch; the recovered clock rck is a one-shot whose width is set by a capacitor that a mirror of dbias discharges |
| sdly | three inverters: rckd rises at rck's fall, so the first divider's edge follows tdd's timed pulse |
| div | TSPC ÷2 with reset (three in series) |
| des | 1:2, 2:4 and 4:8 latch stages; q changes on rck1g6's falling edge |

## 4. Lane figures at each corner

Each column is one run of the lane bench, PRBS7 through the channel model, 424 bits sent and a 381-bit window
checked after word alignment (`python3 bench/lane.py --corner C --out build/run/lane-t225-C`, the command that
`signoff run signoff/toril.toml` runs as bench lane; tt and ss_hot were run with `--source` on a copy of the same
netlists, folders build/run/lanetime-kept-tt and lanetime-g225-ss_hot). The deck has the Newton tolerances and
largest step of doc/notes/076; against the deck before it every figure moved by at most 0.12 ps and 0.3 mV at tt
and ss_hot (doc/notes/073).

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 | 0 |
| eye height at the comparator inputs (mV) | 120.0 | 88.5 | 95.5 | 143.7 | 145.6 | ≥ 75 |
| recovered-clock pulse, min (ps) | 17.60 | 21.90 | 20.88 | 15.77 | 15.07 | ≥ 15 |
| recovered-clock pulse, max (ps) | 17.64 | 21.92 | 20.93 | 15.86 | 15.18 | ≤ 50 (own row ≤ 22) |
| energy (pJ/bit) | 0.222 | 0.179 | 0.183 | 0.263 | 0.266 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| lane power (mW) | 2.84 | 2.29 | 2.34 | 3.37 | 3.40 | — |
| sampling edge after rdat settles, min / max (ps) | 20.60 / 28.09 | 24.99 / 35.16 | 23.77 / 32.87 | 18.93 / 25.46 | 17.97 / 24.06 | own rows ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's fall, min / max (ps) | 26.2 / 44.1 | 37.1 / 63.9 | 34.9 / 58.0 | 21.4 / 36.6 | 19.7 / 32.9 | own row ≤ 250 |
| simulator CPU time (s) | 1052 | 936 | 960 | 980 | 1057 | — |

The recovered-clock pulse holds 15-22 ps with 0.07 ps to spare at ff_cold and 0.08 ps at ss_hot, and the
sampling edge keeps 0.07 ps over its own row at ff_cold (doc/notes/048). The eye at tt is in
doc/plots/eye_tt.png.

## 5. The two dies on different supplies

The transmitter and the receiver are separate dies. The lane was run at tt with each die at the other's supply
extreme (`make -j2 lane-supplies`, run folders build/run/lane-tt-tx735-rx665 and lane-tt-tx665-rx735).

| figure | TX 0.735 V, RX 0.665 V | TX 0.665 V, RX 0.735 V |
|---|---|---|
| bits wrong of 381 | 0 | 0 |
| eye height (mV) | 125.0 | 114.2 |
| recovered-clock pulse, min / max (ps) | 18.10 / 18.15 | 17.21 / 17.29 |
| sampling edge after rdat settles, min / max (ps) | 21.1 / 28.9 | 20.2 / 27.5 |
| q0..q7 after rck1g6's fall, max (ps) | 48.2 | 40.9 |
| energy, both supplies (pJ/bit) | 0.222 | 0.221 |

The eye follows the transmitter's supply, which sets the common mode of the wires; the receiver's vcal follows
its own supply and is judged by the offset bench against the crossing levels the driver sets.

## 6. Block figures at each corner

The recovered-clock path alone, on comparator-like edges (`python3 -m toril.spicerun bench/tdd_pulse.sp
--corner C`), gives these figures in ps.

| corner | rck width | D | WW hold | rck fall to rckd rise | divider edge after rdat settles | wta + tdd + sdly power (µW) |
|---|---|---|---|---|---|---|
| tt | 17.4-17.5 | 7.5 | 48.8 | 13.3 | 24.3-27.9 | 184 |
| ss_hot | 21.4-21.5 | 8.9 | 63.6 | 18.2 | 27.9-34.8 | 158 |
| ss_cold | 20.2-20.4 | 8.5 | 60.3 | 16.4 | 27.9-32.3 | 153 |
| ff_hot | 16.0-16.1 | 7.3 | 42.0 | 11.8 | 22.6-25.8 | 229 |
| ff_cold | 15.2-15.3 | 7.0 | 40.4 | 10.7 | 21.4-24.2 | 217 |

The transmitter's digital cells alone (txck, ser, enc on PRBS7, 119 bits; `python3 bench/o5_ser_enc.py --corner
C`) send every bit right at the five corners. Their windows at enc's inputs and the clock-to-symbol delay are
given below in ps.

| corner | de setup / hold at the fall | do setup / hold at the fall | dor setup / hold at the rise | clock to symbol, max | power (mW) |
|---|---|---|---|---|---|
| tt | 90.2 / 60.4 | 93.1 / 57.2 | 106.8 / 47.5 | 17.2 | 0.109 |
| ss_hot | 81.9 / 63.9 | 86.0 / 59.6 | 83.6 / 66.4 | 23.5 | 0.098 |
| ss_cold | 84.5 / 63.6 | 88.0 / 60.0 | 91.4 / 61.1 | 21.8 | 0.090 |
| ff_hot | 93.2 / 58.6 | 96.1 / 55.5 | 115.2 / 39.7 | 14.8 | 0.140 |
| ff_cold | 94.8 / 58.0 | 97.3 / 55.2 | 118.9 / 36.3 | 13.5 | 0.129 |

The clock-to-symbol delay is over the plan's 20 ps budget at ss_hot and ss_cold; it is a latency and costs no
margin. The bench-clock phase window (`python3 bench/tx_phase.py --corner C`, ck3g2i swept over one period in
26 ps steps with ck1g6i 60 ps after it, and ck1g6i at 15 and 105 ps after ck3g2i) passes at every point at tt;
the lane's phases have at least 52 ps to the nearest failing point at tt and ff, and 26 ps at ss.

The comparator alone (`python3 -m toril.spicerun bench/cmp_delay.sp --corner C`, 28 cases of overdrive, common
mode and transition at code 0; doc/notes/083, 091) is slower and spreads more than the plan's 20 ps and 4 ps at
every corner; the lane nevertheless carries PRBS7 with no error at all five (section 4). Its figures are these.

| corner | worst delay (ps) | best delay (ps) | spread (ps) | power (mW) | cases that did not decide |
|---|---|---|---|---|---|
| tt | 25.9 | 17.8 | 8.1 | 0.249 | 0 |
| ss_hot | 35.9 | 20.0 | 15.9 | 0.182 | 0 |
| ss_cold | 33.0 | 17.0 | 16.0 | 0.185 | 0 |
| ff_hot | 24.2 | 9.3 | 14.8 | 0.309 | 2, started on the wrong side of the comparator's own offset (doc/notes/092) |
| ff_cold | 20.2 | 14.3 | 5.9 | 0.327 | 0 |

The driver's DC levels at the receiver (`python3 -m toril.spicerun bench/drv_dc.sp --corner C`) are V_H − V_L =
148.6 mV at tt, 107.4 mV at ss_hot and 114.6 mV at ss_cold, with the source current 1.98, 1.69 and 1.80 mA.

## 7. Comparator offset and trim

The offset bench (`python3 bench/offset.py --corner C`, bench offset of the sign-off) runs 100 comparators with
delvtrand on every device from seeds 1 to 100 (σ = 12 mV·√(2/fins)), each on its own bias_rx. It reads the raw
trip point at both crossing levels, calibrates each comparator through its own cal switches to vcal with the
plan's algorithm (direction from three settled reads, one code a step, stop at the first toggle seen twice,
flag at the end of the range; the code kept is the low side of the toggle in either direction), and measures
the residual at both crossing levels with the code found, the trip points at ±63, the step into the code found,
the search again with the far transmitter's pads at 0 V, and the residual at the other end of 0-105 °C with the
code found. The search and the trip points are transients from the nominal comparator's operating point
(doc/notes/084). The figures of the five runs (schematic) are in mV.

| corner | raw, worst | raw, mean / σ | residual, worst | trim range | LSB, mean | DAC step error, largest | drift, worst | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 45.6 | 0.85 / 15.0 | 4.04 | 58.8 | 1.09 | 0.97 | 14.2 | 676 |
| ss_hot | 54.9 | 0.03 / 16.7 | 6.96 | 82.9 | 1.67 | 1.38 | 12.5 | 658 |
| ss_cold | 49.9 | −1.90 / 15.1 | 5.68 | 65.8 | 1.26 | 0.99 | 16.5 | 711 |
| ff_hot | 55.1 | 6.98 / 15.4 | 2.97 | 60.5 | 1.10 | 0.71 | 13.9 | 680 |
| ff_cold | 44.6 | 2.56 / 14.3 | 2.59 | 44.1 | 0.79 | 0.72 | 18.1 | 752 |

Every run meets the rows residual_offset (≤ 8 mV), trim_range (≥ 40 mV) and offset_samples (100); no comparator
ran to the end of its range. With the far transmitter's pads at 0 V the code found is the same or one code away
on every sample at every corner (design review M4; 0 to 8 samples read differently at the start code or beside
the toggle and were searched again). The residual with the code found at the other end of 0-105 °C is 12.5 to
18.1 mV, over the stretch row residual_offset_drift's 8 mV (design review M3; signoff/pending). At ff_hot the
comparator has a systematic offset of +7.0 mV that the trim takes up.

## 8. Crossed corners

Each block's short bench was also run once at four crossings beyond the locked corners: slow and cold at
0.735 V, fast and hot at 0.665 V, and the slow and fast devices against the opposite passive spread (`python3
bench/crossings.py`, every figure in doc/crossings.md). Every block works at all four. txck's duty-cycle error
stays within ±1.61 ps; the transmitter's digital cells send all 119 bits right with at least 38.4 ps in every
window (ff_cold_rc); the deserialiser's latch needs at most 5.55 ps of setup; the divider and deserialiser
carry PRBS7 with no error, q settling at most 70.4 ps after rck1g6 falls (ss_hot_rc); the recovered-clock pulse
is 16.3 to 20.2 ps. The comparator misses the plan's delay and spread there as at every locked corner (worst
35.2 / 15.6 ps at ss_hot_rc; section 6; signoff/pending: cmp_delay_budget). txck's bench needed `.options
rshunt=1e10` for its operating point at 0 °C, which moves no figure at the other corners by more than 0.0003 ps
(doc/notes/090).

## 9. Channel

Three coupled lines beside a ground line, 2 mm, RLGC ladder with skin and dielectric branches and 120 fF of pad at
each end, lose 2.47 to 2.54 dB at 6.4 GHz per line (`make channel`; doc/plots/channel_loss.png).

## 10. Margins with doubled wire loads

Not stated yet. The timing margin comes from the statistical model, which is not built (signoff/pending:
bench_model).

## 11. Departures from the original design

The original is the 2007 three-wire self-synchronous interface of the thesis "Experimental Evaluation of
Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of Tokyo).
Full-swing CMOS wires became a current-mode low-swing link (+2/−1/−1 mA, a 50 Ω star and three continuous-time
comparators). The encoder's winner-take-all feedback became a look-ahead latch pair at half rate. The receiver's
delay element became a capacitor-timed one-shot on a bench-derived current, which sets both the recovered-clock
pulse and the sampling edge. The rate is 12.8 Gb/s instead of 5.4 Gb/s. Slip detection and realignment, the
PRBS and the FIFO belong to the logic, which is not built yet.

## 12. Simulation cost

The offset bench takes 658 to 752 CPU s a corner for 100 comparators (section 7); before its transient search
it took 23.6 CPU s a comparator (doc/notes/084).

The lane deck solves with KLU from a two-step operating point and takes 2.2 to 2.5 CPU s a simulated bit on a
loaded machine (section 4; 2.33 s at tt beside a run of the deck before at 3.32 s, doc/notes/073 and 076); the
first deck took 5.3 s. The 2 s a bit aimed at is not reached (signoff/pending: lane_deck_time).
