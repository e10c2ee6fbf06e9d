# 233 tdd's hold race: the runs with the new hold and the model's hold-race term

The cell: spice/tdd.sp with the hold of doc/notes/232 (Nfap, Nfbp, Nfcp 4 fins; Cfa, Cfb, Cfc 0.5 fF). The code:
bench/blocks.py hold_needs on the rx_back deck (rx.win_need, win_need_charge, win_need_stale, hold_max, hold_min,
hold_charge_max), toril/model.py hold_race (timing_margin = min(hold, setup, divider, hold race)), bench/model.py
hold_race_ps, hold_race_ui, win_need_ps, bench/rx_timing.py win_need_max_ps and hold_max_ps. "Before" is the cell
of ac6c144 (doc/notes/168), run from a copy of the project with only spice/tdd.sp put back, unless marked.
Schematic (transistors) for every deck; the margins are the model's estimates on those blocks.

**Model** (`python3 bench/model.py --corner C [--wscale 2] --out build/run/...`):

| corner | win need before / after (ps) | hold race after (UI) | timing margin before / after (UI) | side after |
|---|---|---|---|---|
| tt | — / 21.23 | 0.475 | 0.294 (sign-off of d0a0b5f, no term) / 0.293 | setup |
| ss_hot | 54.51 / 27.22 | 0.373 | 0.213 without the term, 0.024 with it / 0.212 | setup |
| ss_hot, wscale 2 | 61.16 / 32.97 | 0.238 | 0.172 without the term, -0.123 with it / 0.173 | divider |
| ss_cold, wscale 2 | — / 31.57 | 0.290 | 0.198 (d0a0b5f, no term) / 0.198 | setup |
| ff_hot, wscale 2 | — / 21.22 | 0.443 | 0.211 (d0a0b5f, no term) / 0.211 | hold |
| ss_cold | — / 26.25 | 0.405 | 0.216 (d0a0b5f, no term) / 0.216 | setup |
| ff_hot | — / 18.51 | 0.505 | 0.236 (d0a0b5f, no term) / 0.237 | hold |
| ff_cold | — / 18.25 | 0.518 | 0.255 (d0a0b5f, no term) / 0.256 | hold |
| tt, wscale 2 | — / 24.88 | 0.393 | 0.270 (d0a0b5f, no term) / 0.271 | hold |
| ff_cold, wscale 2 | — / 20.80 | 0.458 | 0.233 (d0a0b5f, no term) / 0.233 | hold |

The old cell fails its row with the term at ss_hot, 0.024 UI against 0.2 at wscale 1 and -0.123 UI against the
stretch row's 0.15 at wscale 2: its one-UI winner's hold node reaches 0.9 vdd 63.0 ps after the winner rises
(wscale 2), later than the shortest interval at 1e-12 (51.52 ps) allows. The new cell holds every row with room:
the hold race is never the least side. The blocks' CPU: rx_back 36.5 s before (old code, old cell, ss_hot wscale
2), 37.1 s with the new code on the old cell, 39.2 s after (the blocks 205.9, 210.9 and 209.5 s); at the other
corners after: 45.6 s (blocks 223.0) tt, 39.0 (206.8) ss_hot, 34.6 (199.2) ss_cold wscale 2, 37.4 (187.9) ff_hot
wscale 2; the blocks 226.4 s ss_cold, 209.9 ff_hot, 207.9 ff_cold, 199.7 tt wscale 2, 236.4 ff_cold wscale 2 (a
machine shared with other runs; 175.8-224.1 s in the sign-off of d0a0b5f).

**Under mismatch** (`python3 bench/rx_timing.py --corner C --wscale 2`, 30 seeded copies; ps):

| corner | win need, worst copy | old winner's hold | rdat errors | rck errors | div errors | CPU s |
|---|---|---|---|---|---|---|
| ss_hot before | 65.72 (charge; stale 56.43) | 69.97-87.72 | 0 | 0 | 64 | 352.7 |
| ss_hot after | 39.87 (stale; charge 33.91) | 60.37-71.33 | 0 | 1 | 61 | 347.1 |
| ss_cold after | 40.99 (stale) | 55.20-69.70 | 0 | 0 | 32 | 341.4 |
| ff_hot after | 28.84 (stale) | 36.13-48.39 | 0 | 0 | 0 | 395.8 |
| ff_cold after | 31.86 (stale) | 32.92-49.43 | 0 | 0 | 0 | 380.7 |

The worst copy's need lies 11.7 ps under the model's shortest interval at ss_hot with doubled wires (0.149 UI),
13.2 ps at ss_cold, 27.0 at ff_hot and 24.7 at ff_cold: the hold's spread under mismatch is mostly dbias's (bias_rx's 2-fin diode), which sets
both its fall and D's. The rck error at ss_hot is the bench's window, not a missing pulse: copy 29's rck for
transition 2 rises 73.3 ps after its decision (72.3 before, the new hold's 2 gate fins on wXn), 0.1 ps after
transition 3's decision, 73.2 ps later, so the window of transition 3 holds two rises. The divider errors are
those of the recovered clock's width under mismatch (design review R13), before and after alike.

**Lane** (`python3 bench/lane.py --corner ss_hot --wscale 2 --out build/run/lane1-ss_hot-w2`, its own
calibration, codes -1, 5, -11): 6 of 381 bits wrong, the same six bits as before (doc/notes/230: des's second
stage), eye 85.81 mV, rck 19.23-20.70 ps (19.24-20.73 before), the sampling edge 22.82-35.56 ps after rdat (23.52-
35.00 before), q0..q7 45.98-103.19 ps after rck1g6's fall (45.97-109.42 before), energy 0.1799 pJ/bit (0.1803),
model margin 0.173 UI with hold race 18.56 ps, the model's decision times 0.57 ps rms from the lane's; rdat at
every ck6g4r edge equals the sent bit (398 of 398). CPU: the lane deck 924.6 s (984.6 s before, a run by hand
with more nets saved and no model part), the bench 1216.7 s.

**Short benches**: bench/tdd_pulse.sp at the five corners (`python3 -m toril.spicerun bench/tdd_pulse.sp --corner
C`): no rdat error, 11 rck pulses and 11 divider toggles, 6 cw and 5 ccw pulses, none during hold, at every corner
before and after; WW hold 40.53 / 53.83 / 49.82 / 35.66 / 33.39 ps (tt, ss_hot, ss_cold, ff_hot, ff_cold; 50.77 /
66.08 / 62.42 / 43.89 / 42.13 before), rck 0.02-0.06 ps wider, its first rise 0.64-0.97 ps later.
`python3 bench/o4_check.py`: o4 ok (6 cw, 6 ccw, none on the wrong output, 12 rck pulses, 0 rdat errors).

bench/tdd_pulse.sp costs 22-31 CPU s a run before and after alike (tt and ss_hot, timed by hand on the shared
machine).

Not run: the lane at the other corners and at wscale 1, rx_timing at tt and at wscale 1, the old cell with the
term at corners other than ss_hot, the offset bench (no cell of it changed), the whole sign-off.
