# TORIL datasheet (first cut, pre-layout)

TORIL is one 12.8 Gb/s die-to-die lane on three wires of a 2 mm silicon interposer, with the three-wire,
three-phase self-synchronous code: transmitter from the 16:8 boundary (8 bits at 1.6 GHz) to the wires, receiver
from the wires to the 1:8 outputs (8 bits and their word clock rck1g6). Transistor cells on the ASAP7 FinFET
models, no layout yet. The logic (gearboxes, FIFO, PRBS, calibration, training, registers) and the statistical
model are not built yet (signoff/pending).

## Operating conditions (the specification's corners)

| corner | process | supply | temperature |
|---|---|---|---|
| tt | typical | 0.70 V | 25 °C |
| ss_hot, ss_cold | slow | 0.665 V | 105 °C, 0 °C |
| ff_hot, ff_cold | fast | 0.735 V | 105 °C, 0 °C |

## Lane figures at each corner

All figures from one run of `signoff run signoff/toril.toml` (the lane bench, bench/lane.py, at each corner:
PRBS7 through the channel model, 424 bits sent, a 381-bit window checked after word alignment; run by `.ci/run` on
a clean clone, 2026-12-20). Bias currents from the bench: 25 µA into bias_tx, 20 µA into bias_rx; the comparator
trims held at code 0.

| figure | tt | ff_hot | ff_cold | ss_cold | ss_hot | limit |
|---|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 73 | 177 | 0 |
| eye height at the comparator inputs (mV) | 124.8 | 149.5 | 151.6 | not measured | not measured | ≥ 75 |
| recovered-clock pulse, min (ps) | 19.6 | 17.8 | 16.8 | 23.6 | 11.5 | ≥ 15 |
| recovered-clock pulse, max (ps) | 21.5 | 19.4 | 18.8 | 27.8 | 65.0 | ≤ 50 (own row ≤ 22) |
| energy (pJ/bit) | 0.210 | 0.249 | 0.252 | 0.173 | 0.168 | ≤ 0.7 at tt (stretch ≤ 0.45) |
| lane power (mW) | 2.68 | 3.19 | 3.23 | 2.21 | 2.15 | — |
| sampling edge after rdat settles, min / max (ps) | 24.7 / 28.3 | 22.5 / 25.6 | 20.4 / 23.7 | 28.8 / 33.9 | 31.5 / 72.2 | own rows ≥ 17.9 / ≤ 37 |
| q0..q7 after rck1g6's falling edge, min / max (ps) | 20.7 / 36.3 | 17.2 / 30.4 | 15.7 / 27.5 | 27.3 / 47.0 | 29.4 / 51.9 | own row ≤ 250 |

At ss_cold and ss_hot the transmitter's encoder misses its setup (doc/notes/015), so the wires carry wrong
symbols and no eye is measured; the misses stand in signoff/pending for the corners issue. At tt the eye is in
doc/plots/eye_tt.png.

## Channel

Three coupled lines beside a ground line, 2 mm, RLGC ladder with skin and dielectric branches, 120 fF of pad at
each end (`make channel`: 2.47 to 2.54 dB at 6.4 GHz per line; doc/plots/channel_loss.png).

## Margins with doubled wire loads

Not stated yet: the timing margin comes from the statistical model, which is not built (signoff/pending:
bench_model).

## Departures from the original design

The original is the 2007 three-wire self-synchronous interface of the thesis "Experimental Evaluation of
Electromagnetic Interference in a Three-Wire Self-Synchronous Transmission Scheme" (University of Tokyo).
As built so far:
- full-swing CMOS wires became a current-mode low-swing link: +2/−1/−1 mA into the three wires, a 50 Ω star
  termination and three continuous-time comparators (cells drv, term, cmp);
- the encoder's winner-take-all feedback became a look-ahead latch pair at half rate (cells ser, enc);
- the receiver's delay element is bias-controlled (tdd), and a replica of it on the same bias places the
  sampling edge (sdly);
- the rate is 12.8 Gb/s instead of 5.4 Gb/s.
Slip detection and realignment, the PRBS and the FIFO belong to the logic, which is not built yet.
