# 233 tdd's hold race: the runs with the new hold and the model's hold-race term

The cell: spice/tdd.sp with the hold of doc/notes/232 and 234 (Nfap, Nfbp, Nfcp 4 fins; Cfa, Cfb, Cfc 0.8 fF).
The code: bench/blocks.py hold_needs on the rx_back deck (rx.win_need, win_need_charge, win_need_stale, hold_max,
hold_min, hold_charge_max), toril/model.py hold_race (timing_margin = min(hold, setup, divider, hold race)),
bench/model.py hold_race_ps, hold_race_ui, win_need_ps, bench/rx_timing.py win_need_max_ps and hold_max_ps.
"Before" is the cell of ac6c144 (doc/notes/168), run from a copy of the project with only spice/tdd.sp put back,
unless marked. Schematic (transistors) for every deck; the margins are the model's estimates on those blocks.

**Model** (`python3 bench/model.py --corner C [--wscale 2] --out build/run/...`):

| corner | win need before / after (ps) | hold race after (ps, UI) | timing margin before / after (UI) | side after |
|---|---|---|---|---|
| tt | — / 25.23 | 33.13, 0.424 | 0.294 (sign-off of d0a0b5f, no term) / 0.294 | setup |
| ss_hot | 54.51 / 32.17 | 24.23, 0.310 | 0.213 without the term, 0.024 with it / 0.213 | setup |
| ss_hot, wscale 2 | 61.16 / 37.97 | 13.56, 0.174 | 0.172 without the term, -0.123 with it / 0.173 | divider (hold race 0.001 UI above) |
| ss_cold, wscale 2 | — / 36.61 | 17.55, 0.225 | 0.198 (d0a0b5f, no term) / 0.198 | setup |
| ff_hot, wscale 2 | — / 24.49 | 31.31, 0.401 | 0.211 (d0a0b5f, no term) / 0.211 | hold |

The old cell fails its row with the term at ss_hot, 0.024 UI against 0.2 at wscale 1 and -0.123 UI against the
stretch row's 0.15 at wscale 2: its one-UI winner's hold node reaches 0.9 vdd 63.0 ps after the winner rises
(wscale 2), later than the shortest interval at 1e-12 (51.52 ps) allows. The new cell holds every row run; at
ss_hot with doubled wires the hold race (0.174 UI) is within 0.001 UI of the divider side that sets the margin.
The blocks' CPU (s): rx_back 36.5 before (old code, old cell, ss_hot wscale 2), 37.1 with the new code on the old
cell, 36.7 after (blocks 205.9, 210.9, 186.4); after at ss_hot 39.0 (190.6), ff_hot wscale 2 40.7 (200.4), tt
42.6 (211.9), ss_cold wscale 2 34.9 (210.1); a machine shared with other runs (175.8-224.1 s in the sign-off
of d0a0b5f). The runs of the 0.5 fF cell (doc/notes/234) at ss_cold, ff_hot, ff_cold and tt with doubled wires gave margins of 0.216, 0.237,
0.256, 0.271 and 0.233 UI (ff_cold wscale 2) with hold races of 0.393 UI or more; they were not run again at
0.8 fF.

**Under mismatch** (`python3 bench/rx_timing.py --corner C --wscale 2`, 30 seeded copies; ps):

| corner, cell | win need, worst copy | old winner's hold | rdat errors | rck errors | div errors | CPU s |
|---|---|---|---|---|---|---|
| ss_hot, before | 65.72 (charge; stale 56.43) | 69.97-87.72 | 0 | 0 | 64 | 352.7 |
| ss_hot, 0.8 fF | 46.02 (stale; charge 37.28) | 64.52-77.86 | 0 | 1 | 61 | 341.0 |
| ss_hot, 0.8 fF, bias_rx without mismatch | 42.53 | 65.52-73.63 | 0 | 1 | 9 | — |
| ss_hot, 0.5 fF | 39.87 | 60.37-71.33 | 0 | 1 | 61 | 347.1 |
| ss_hot, 0.5 fF, bias_rx without mismatch | 37.41 | 60.81-68.40 | 4 | 1 | 9 | — |
| ss_cold, 0.5 fF | 40.99 | 55.20-69.70 | 0 | 0 | 32 | 341.4 |
| ff_hot, 0.5 fF | 28.84 | 36.13-48.39 | 0 | 0 | 0 | 395.8 |
| ff_cold, 0.5 fF | 31.86 | 32.92-49.43 | 0 | 0 | 0 | 380.7 |

The rck errors are the bench's window, not a missing pulse: copy 29's rck for transition 2 rises 73.2-73.3 ps
after its decision (72.3 before: the new hold's 2 gate fins on wXn), 0.0-0.1 ps after transition 3's decision,
73.2 ps later, so the window of transition 3 holds two rises (every run with the new hold, 0.5 and 0.8 fF). The divider errors are those of the recovered
clock's width under mismatch (design review R13), before and after alike. The worst copy's need lies under the
model's shortest interval at ss_hot with doubled wires by 5.5 ps (46.02 against 51.52 ps, 0.07 UI; the copy
with the longest hold) and by 9.0 ps without bias_rx's mismatch: the model's term is the nominal cell's, and
under mismatch its room at that corner is thin.

**Lane** (`python3 bench/lane.py --corner ss_hot --wscale 2`, its own calibration, codes -1, 5, -11; run in a copy of
the project holding this cell): 6 of 381 bits wrong, the same six bits as before (doc/notes/230: des's second
stage), eye 85.81 mV, rck 19.23-20.70 ps (19.24-20.73 before), the sampling edge 23.54-35.39 ps after rdat
(23.52-35.00 before), q0..q7 45.98-103.30 ps after rck1g6's fall (45.97-109.42 before), energy 0.1801 pJ/bit
(0.1803), the model's margin 0.173 UI with hold race 13.56 ps, its decision times 0.57 ps rms from the lane's;
rdat at every ck6g4r edge equals the sent bit (398 of 398). CPU: the lane deck 944.1 s (984.6 s before, a run by
hand with more nets saved and no model part), the bench 1181.7 s. The 0.5 fF cell gave the same six bits, eye
85.81 mV, rck 19.23-20.70 ps, the sampling edge 22.82-35.56 ps (build/run/lane1-ss_hot-w2).

**Short benches**: bench/tdd_pulse.sp at the five corners (`python3 -m toril.spicerun bench/tdd_pulse.sp --corner
C`): no rdat error, 11 rck pulses and 11 divider toggles, 6 cw and 5 ccw pulses, none during hold, at every corner
before and after; WW hold 44.51 / 58.65 / 54.64 / 39.01 / 36.84 ps (tt, ss_hot, ss_cold, ff_hot, ff_cold; 50.77 /
66.08 / 62.42 / 43.89 / 42.13 before), rck 0.02-0.04 ps wider, its first rise 0.60-0.91 ps later; it costs 22-31
CPU s a run before and after alike (tt and ss_hot, timed by hand on the shared machine, 0.5 fF cell).
`python3 bench/o4_check.py`: o4 ok (6 cw, 6 ccw, none on the wrong output, 12 rck pulses, 0 rdat errors), 16.6
CPU s (15.1 with 0.5 fF).

Not run: the lane at the other corners and at wscale 1, rx_timing at tt and at wscale 1, the old cell with the
term at corners other than ss_hot, the offset bench (no cell of it changed), the whole sign-off.
