# 145 cmp: more current in the same topology brought the spread within 8 ps except at ss_hot and ss_cold

**Failure.** The comparator of doc/notes/144 spread its delay over the 28 cases of bench/cmp_delay.sp by
12.3 ps at ss_hot and 10.0 ps at ss_cold, against the plan's 8 ps, while it drew 0.15-0.17 mW of the 0.35 mW
allowed.

**Attempts** (schematic; ss_hot; bench/cmp_delay.sp on a copy of the cell with the sizes below, an experiment
run by `python3 -m toril.spicerun build/scratch/<cut>/cmp_delay.sp --corner ss_hot`; the last row is the cell,
`python3 -m toril.spicerun bench/cmp_delay.sp --corner ss_hot`). Base cell current from bias_rx's replica
(10 uA into 8, 6 or 5 cells); loads and N3/N4 have the same fins.

| cut | base cell | pair | loads, N3/N4 | Np3/Np4 | bleed | worst / best / spread (ps) | trip CM 0.15 .. 0.30 (mV) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| before (doc/notes/144) | 1.25 uA | 40 | 16 | 10 | - | 34.5 / 22.2 / 12.3 | | 0.161 |
| 1 | 2.0 uA | 48 | 16 | 10 | - | 31.0 / 20.3 / 10.7 | -18.3 .. -3.6 | 0.231 |
| 2 | 1.67 uA | 44 | 18 | 12 | - | 33.1 / 21.3 / 11.8 | -3.4 .. +0.4 | 0.20 |
| 3 | 2.0 uA | 48 | 20 | 14 | - | 32.8 / 21.1 / 11.8 | -3.7 .. +0.8 | 0.24 |
| 4 (the cell) | 2.0 uA | 48 | 20 | 14 | 4 cells a side | 32.2 / 21.0 / 11.2 | -6.2 .. -0.3 | 0.255 |

Cut 1 was the fastest, but its 16-fin loads at 7 uA/fin left the pair 0.098 V of Vsd at CM 0.15 V (the failure
of doc/notes/142 again: the trip moved 15 mV with the common mode).

**Cause.** With the operating points held (the pair's |Vgs| for the tail's headroom, the loads' Vgs for the pair's
Vsd), every device on d1, d2, p and x grows with its current, so the capacitance of each node grows about as fast
as its gm and the preamp's time constants hardly move: 60 % more current bought 1.7 ps of spread. What is left
is the start state (a full swing from -150 mV against a half case 8 mV from the trip: 5-6 ps) and the overdrive
(75 against 150 mV: 3-4 ps). A bleed of 4 base cells into each load (the side the pair turns off keeps its load
and mirror on) took 0.6 ps more of the start state.

**Tried as the fix.** Cut 4: 2.0 uA base cells (bias_rx's replica 5 cells at the same 10 uA, tail 224 uA,
LSB = 2 / (112 gm/ID) unchanged in form), 48-fin pair (gm/ID ~16.5), 20-fin loads and N3/N4, 14-fin Np3/Np4,
8 uA bleed into d1 and d2. Schematic, `python3 -m toril.spicerun bench/cmp_delay.sp --corner C`, 0 bad cases:

| corner | worst (ps) | best (ps) | spread (ps) | power (mW) | before: worst / spread / power |
|---|---|---|---|---|---|
| tt | 24.5 | 18.1 | 6.4 | 0.282 | 27.5 / 7.7 / 0.169 |
| ss_hot | 32.2 | 21.0 | 11.2 | 0.255 | 34.5 / 12.3 / 0.161 |
| ss_cold | 29.1 | 19.9 | 9.2 | 0.243 | 31.5 / 10.0 / 0.150 |
| ff_hot | 23.5 | 17.2 | 6.2 | 0.328 | (earlier cut: spread 7.2) |
| ff_cold | 20.8 | 16.4 | 4.4 | 0.305 | (earlier cut: spread 5.4) |

Headroom, inp = inn, CM 0.30 V (DC operating point of one comparator, an experiment run by
`python3 -m toril.spicerun build/scratch/op.sp --corner C`): tail Vsd 0.150 V at ss_hot, 0.110 V at ss_cold,
0.156 V at tt; the 2.0 uA cell is less deep in weak inversion, so the tail gives 80 % of its CM-0.15 V current
there at ss_hot and 74 % at ss_cold (88 % and 83 % before). The pair keeps 0.107 V of Vsd at CM 0.15 V at ss_hot,
as before. The power is at code 0; the DAC adds up to 63 base cells (126 uA) at the ends of the code range:
by arithmetic, 0.328 mW + 126 uA x 0.735 V = 0.42 mW for a comparator at code +-63 at ff_hot (not simulated).

Offset, 100 mismatched comparators (`python3 bench/offset.py --corner C`), cal_flagged 0 at every corner:

| corner | residual worst (mV) | range in sigma | LSB (mV) | largest step error (mV) | before: residual / range in sigma / LSB |
|---|---|---|---|---|---|
| tt | 1.86 | 5.85 | 0.90 | 0.76 | 1.89 / 5.76 / 1.03 |
| ss_hot | 3.95 | 4.86 | 0.92 | 1.85 | 3.18 / 5.35 / 1.11 |
| ss_cold | 2.28 | 4.86 | 0.77 | 1.29 | 1.88 / 5.17 / 0.92 |
| ff_cold | 1.27 | 6.42 | 0.95 | 0.62 | 1.30 / 5.20 / 0.93 |
| ff_hot | 2.96 | 7.24 | 1.14 | 0.83 | 2.38 / 6.50 / 1.21 |

The current cost offset room at ss: the LSB fell 13-17 % and the step error doubled at ss_hot (not isolated; the DAC's units
now carry 2.0 uA a cell through the same 6-fin sign switches, so ts sits higher at a given code, and the tail
showed the 2.0 uA cell needs more Vsd); the raw sigma fell (48-fin pair, 20-fin loads). Every figure stays inside its bound (residual 6.5 mV, 4.5 sigma).

**Still open.** ss_hot and ss_cold stay over 8 ps. The next lever is the one current cannot reach: the start
state, by a decision stage whose two paths to x see the same number of mirrors and a preamp whose nodes swing
less from a full-scale input (doc/notes/033, 144).

**Not kept.** The trim range's smaller end fell to 39.2 mV at ss_cold (`python3 bench/offset.py --corner ss_cold`
on this cut), under the specification's trim range of at least 40 mV, for 1.0 ps of spread at ss_hot. spice/cmp.sp
and spice/bias_rx.sp stay at the 1.25 uA cut of doc/notes/140-144 (spread 12.3 ps at ss_hot, trim range 47.1 mV
at ss_cold); the model's timing margin takes the comparator's measured delays (datasheet, section 11).
