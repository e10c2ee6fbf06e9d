# 164 tdd: the start pulse ends before the reset; the recovered-clock pulse 15.73-21.20 ps

**Failure.** doc/notes/162: the recovered-clock pulse ran 15.19-15.30 ps at ff_cold and 21.45-21.47 ps at
ss_hot on bench/tdd_pulse.sp, against the aim of 16-21 ps at every corner. At tt and ss the start pulse (three
1-fin inverters and a NAND2) still held the 6-fin set device on when rst rose, and the reset's fight took
6.09 ps at ss_hot against 3.27 at ff_cold.

**Cause** (scratch copies of spice/tdd.sp in a copy of bench/tdd_pulse.sp, ss_hot and ff_cold; ps, pulse 1):
1. One inverter instead of three ended the fight (rst to rck's fall 1.6 ps at ss_hot, 1.2 at ff_cold) but
   the pulse then ended 5.4 ps after rck's rise at ss_hot, before rck was fully up, and D grew (8.9 to
   10.8 ps at ss_hot): 19.30-19.34 ps at ss_hot, 13.17-13.38 at ff_cold, 1.47 times.
2. 0.3 fF on the inverter's output ends the pulse 13.8 ps after rck's rise at ss_hot and 7.2 at ff_cold,
   after rck is up and before rst (15.5 and 11.8): 19.64-19.67 / 14.06-14.29.
3. The capacitor's own share still grew 1.25-1.38 times from ff_cold to ss_hot: the 8-fin slvt switch took
   the mirror's headroom at ss, and rst's 4p/4n inverter tripped near 0.26 V, on m's slow tail. With the
   inverter 8p/2n and 1.6 fF: switch 8 fins, D 12.08 / 9.50 ps (1.27 times), width 19.59-19.61 /
   13.95-14.15; switch 16, 18.87-18.89 / 14.58-14.85; switch 24, D 11.77 / 11.34 (1.04 times), width
   19.22-19.25 / 15.54-15.87; switch 16 and reset 16 fins, 18.41-18.43 / 14.34-14.57.

**Fix** (spice/tdd.sp): one start inverter with 0.3 fF, rst inverter 8p/2n, reset device 16 fins, switch
24 fins, timing capacitor 2.0 fF. Schematic, transistors, `python3 -m toril.spicerun bench/tdd_pulse.sp
--corner C` (ps):

| corner | width before | width after | D after | divider edge after rdat, after |
|---|---|---|---|---|
| tt | 17.36-17.47 | 18.14-18.38 | 12.63 | 26.1-30.0 |
| ss_hot | 21.45-21.47 | 20.09-20.17 | 13.22 | 28.7-34.9 |
| ss_cold | 20.25-20.43 | 20.96-21.20 | 13.28 | 29.4-34.4 |
| ff_hot | 16.03-16.07 | 15.73-15.81 | 12.56 | 23.0-26.6 |
| ff_cold | 15.19-15.30 | 16.48-16.77 | 12.45 | 23.6-26.5 |

11 divider toggles and 0 rdat errors at each corner. The width is 0.73 ps inside 15 ps and 0.80 ps inside 22 ps
(before: 0.19 and 0.53), but not 16-21 ps: with the fight gone the spread (5.47 ps) runs from ff_hot to
ss_cold. D is flat; the tail after D (m from vdd/2 to rst's trip, rst, rck's fall) is about 1 ps longer at
cold than hot. Tried and not kept: switch 32 fins, 1.9 fF: 21.38-21.62 ss_cold, 16.24-16.33 ff_hot; inverter
12p/2n, 2.0 fF: 14.83-14.90 ff_hot, 20.19-20.40 ss_cold. Next: a rst trip that moves less with temperature
(a trip set against dbias rather than by the inverter's p/n ratio).

**Open.** The receive blocks on bias_rx's dbias and the comparators' edges (`python3 bench/blocks.py --corner C
--parts rx --out build/run/rx-C`, schematic) give wider spread than the bench's ideal 10 uA: rck width
21.42-21.68 ps at ss_cold and 15.06-15.13 ps at ff_hot, sampling edge 28.23-33.28 / 20.46-24.26 ps after rdat.
Now that the capacitor sets two thirds of the width, dbias's own corner movement shows in it. Not yet run: the
blocks bench at tt, ss_hot, ff_cold, the lane, and bench/model.py's timing margin.
