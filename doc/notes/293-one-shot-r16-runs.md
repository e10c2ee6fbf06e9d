# 293 the one-shot of note 291 and the drive of note 292: the runs

Every figure here is the schematic's (transistors), each from the command named, on the cells of note 291 and the
bench of notes 290 and 292, on a machine that other runs shared.

**Receive timing mismatch run** (`python3 bench/rx_timing.py --corner C`, `--wscale 2` where marked, 30 seeded
copies): every row met at the five corners, 16.13 (ff_cold) to 20.30 ps (ss_hot), rck's lowest peak 0.920 of vdd
(ss_hot), no rck, rdat, divider or hold error; with doubled wires 19.08-21.54 ps at ss_hot (peak 0.911) and
18.52-20.41 ps at ss_cold (0.951), no error. The table with means, sigmas, holds and latencies is datasheet
section 6.1. The bench's CPU time at tt: 212.4 s for the bench and cells of 9fbb92b and 226.0 s for these (200 s
in a run before), one after the other, so the stand-ins cost no more than the run-to-run spread of the machine.

**Lane** (`python3 bench/lane.py --corner C`, `--wscale 2` where marked; 424 bits, 381 compared):

| figure | tt | ss_hot | ff_cold | ss_hot, wscale 2 | ss_cold, wscale 2 |
|---|---|---|---|---|---|
| bits wrong of 381 | 0 | 0 | 0 | 0 | 0 |
| eye height (mV) | 118.8 | 88.7 | 144.2 | 85.8 | 93.0 |
| recovered-clock pulse, min / max (ps) | 17.28 / 17.51 | 18.82 / 19.63 | 16.71 / 16.94 | 19.32 / 20.77 | 19.01 / 19.80 |
| sampling edge after rdat settles, min / max (ps) | 22.97 / 28.82 | 25.54 / 33.37 | 21.71 / 26.71 | 23.05 / 33.33 | 21.96 / 30.63 |
| q0..q7 after rck1g6's fall, min / max (ps) | 25.8 / 47.0 | 36.2 / 67.5 | 19.5 / 35.2 | 45.2 / 83.4 | 42.4 / 76.1 |
| energy (pJ/bit) | 0.217 | 0.186 | 0.249 | 0.193 | 0.193 |
| model's timing margin on the lane's blocks (UI) | 0.276 | 0.239 | 0.257 | 0.187 | 0.236 |
| trim codes A−B, B−C, C−A | −4, 4, −19 | −1, 5, −11 | −6, 3, −26 | −1, 5, −11 | 0, 7, −14 |
| lane deck CPU (s) | 538 | 482 | 573 | 500 | 507 |

**Model** (`python3 bench/model.py --corner ss_hot`, and `--wscale 2`; the margin is the model's estimate at
1e-12): 0.239 UI, the setup side (18.66 ps), and 0.187 UI with doubled wires, the hold race (14.58 ps) and the
divider side (14.60 ps) within 0.02 ps; 0.238 and 0.174 UI in the release sign-off of a41e470.

**Checks**: `python3 bench/o4_check.py` prints o4 ok on this tdd and 'cw and ccw swapped' on a copy with
tests/faults/swap_cw_ccw.patch applied (exit 1); both planted patches apply with no fuzz; `make pytest` passes.

Not run on these cells: the lane at ss_cold and ff_hot, the lane at wscale 2 at tt, ff_hot and ff_cold, the model at
the other corners, the offset bench (no cell of it changed), the whole sign-off.
