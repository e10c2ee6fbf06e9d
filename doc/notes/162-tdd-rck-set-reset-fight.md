# 162 tdd: rck's fall fights the start pulse, and three tries at a 16-21 ps pulse

**Failure.** The recovered-clock pulse runs 15.19-15.30 ps at ff_cold and 21.45-21.47 ps at ss_hot on
bench/tdd_pulse.sp (schematic, transistors; `python3 -m toril.spicerun bench/tdd_pulse.sp --corner C`, cells of
doc/notes/160 and 161), 15.07-21.92 ps in the lane. The aim was 16-21 ps at every corner, 1 ps inside both the
specification's 15 ps and the own row's 22 ps; the corner slope (6.3 ps) is wider than that 5 ps window.

**Cause.** Node probes of the same deck (ps after rck's rise at vdd/2, pulse 1; sb = the start pulse of the
new winner, active low):

| corner | m at vdd/2 | rst at vdd/2 | rck falls | sb ends | rst to rck fall |
|---|---|---|---|---|---|
| tt | 7.47 | 12.94 | 17.36 | 19.30 | 4.41 |
| ss_hot | 8.91 | 15.36 | 21.45 | 27.29 | 6.09 |
| ff_cold | 6.99 | 11.92 | 15.19 | 14.63 | 3.27 |

The start pulse (three 1-fin inverters and a NAND2) outlasts the pulse at tt and ss: the reset device pulls rck
down against the 6-fin set device that is still on. The fight takes 1.86 times longer at ss_hot than at
ff_cold, more than any other part of the width (D to vdd/2 1.27, m to rst 1.31). A second slope: m's inverter
trips near 0.26 V, so m's slow ramp below vdd/2 (5-6 ps) is part of the width too.

**Tried** (scratch copies of spice/tdd.sp in a copy of bench/tdd_pulse.sp, ss_hot and ff_cold; widths ps):

| try | change | ss_hot | ff_cold |
|---|---|---|---|
| 1a | D by a 4 k x rfac resistor (R x C falls 10 % from ff to ss) instead of the mirror; the set devices' sources through a 12-fin pmos gated by rst (no fight) | 30.08-30.09 | 24.44-24.49 |
| 1b | as 1a, 16-fin gate, 12-fin switch, 6p/2n detector, 2 k, 1.5 fF | 24.21-24.33 | 18.09-18.17 |
| 2 | as 1b, D also started by NAND3 of the three start pulses (s), 3 k | 12.18-28.51, 10 divider toggles for 11 pulses | 21.86-22.84 |
| 3a | mirror kept; each start NAND gets m as a third input, so the start pulse ends once D has begun (no fight, no stack on rck) | 23.79-23.83 | 19.80-20.01 |
| 3b | as 3a, mirror 30 fins (150 uA) | 20.98-21.02 | 15.16-15.34 |
| 3c | as 3a, mirror 26 fins | not run | 16.53-16.73 |

1. The gated set ended the fight, but rck now rises through two devices in series (start pulse to rck 10.0 ps
   at ss_hot, 5.9 at ff_cold), so rck's switch turns on slowly and D from rck's rise to m at vdd/2 still grows
   1.20 times from ff_cold to ss_hot although R x C falls 10 %. The reset still took 5.45 / 2.83 ps: the
   header turns off and the reset device on with the same slow rst.
2. At ff_cold the start pulses end before D does and m hangs on rck's switch alone; at ss_hot some pulses ended
   early and the divider lost one. The NAND3's stack place spreads the widths by up to 1 ps.
3. Slope 4.0 ps with a 100 uA mirror, but the pulse is then 4 ps too wide (m carries the three NAND3 inputs);
   with the current raised to bring it back the slope grows again (5.8 ps at 150 uA: the shorter D leaves the
   logic a larger share), and the 3-stack start NAND puts rck's rise later, so the sampling edge came 37.05 ps
   after rdat at ss_hot, over the own row's 37 ps.

**Fix.** None that meets 16-21 ps: spice/tdd.sp stays as on main (the best state: 15.19 ps at ff_cold and
21.47 ps at ss_hot on this bench). What would: try 3's ended start pulse with less gate on m (a single
detector inverter feeding the three NANDs), and a current that falls at ss with a charge set by R x C, so that
the capacitor-timed share leaves fewer than 5 ps of logic in the width.
