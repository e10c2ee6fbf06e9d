# 222 rck: the corner spread of the pulse, tries on the trip, the keeper and D's capacitor

**Failure.** With D steered at 100 uA (doc/notes/221) the pulse ran 16.91 ps (ff_cold) to 20.64 ps (ss_hot) on
bench/tdd_pulse.sp: 3.7 ps of corner spread, and the mismatch run (`python3 bench/rx_timing.py --corner ss_cold`)
added about 1 ps each side (18.61-20.59 ps, sigma 0.41 ps). The 16-21 ps window leaves 5 ps for both.

**Cause.** The tail after D (m through the rst inverter's trip, then rst turning the reset device on and rck's
fall) is 6.5-6.8 ps at ss against 2.7-3.3 ps at ff, and D itself was 0.8-1 ps longer hot than cold.

**Tried** (scratch copies of spice/tdd.sp in a copy of bench/tdd_pulse.sp; widths ps, the narrowest of ff_hot
and ff_cold to the widest of ss_hot and ss_cold; schematic, transistors):

| try | change | min (ff) | max (ss) | spread |
|---|---|---|---|---|
| s11 | 100 uA, rst inverter 6p/2n slvt, no capacitor | 16.91 | 20.64 | 3.73 |
| x1 | rst 10p/1n slvt | 15.33 | 19.02 | 3.69 |
| x2 | rst 8p slvt / 1n lvt | 15.32 | 19.15 | 3.83 |
| x3 | rst 12p slvt / 1n lvt, lvt gate of 6 fins on m | 16.54 | 19.78 | 3.24 |
| y1 | x3, reset device 24 fins | 16.66 | 19.83 | 3.17 |
| y3 | x3, switches 12 fins | 17.93 | 21.32 | 3.39 |
| z1 | rst 4p/4n slvt (trips low) | 20.08 | 23.58 | 3.50 |
| z2 | rst 6p/3n slvt | 17.84 | 21.32 | 3.48 |
| w1 | x3, keeper pull-up 4 fins lvt gated by rst | 17.74 | 21.11 | 3.37 |
| w2 | w1, set devices 6 fins | 18.10 | 21.71 | 3.61 |
| f2 | x3, rst 16p slvt / 2n lvt | 17.20 | 20.26 | 3.06 |
| g3 | f2, keeper as w1, keeper inverter 4 fins | 17.79 | 20.90 | 3.11 |
| n2 | g3, keeper pull-up 8 fins | 14.39 | 22.10 | fights the reset |
| h1 | g3, switches 16 fins | 20.51 | 23.44 | 2.93 |
| h3 | g3, m's gate rvt, 8 fins | 18.20 | 21.17 | 2.97 |
| r1 | g3, rvt gate of 16 fins | 19.96 | 22.52 | 2.56 |
| q4 | r1, dbias decoupling 200 fF | 20.15 | 22.62 | 2.47 |
| p1 | q4, 140 uA | 17.33 | 20.17 | 2.84 |
| p4 | p1, 150 uA, rvt gate of 20 fins | 17.49 | 20.24 | 2.75 |
| e2 | p4, m recharged by 4 fins slvt, 160 uA | 17.17 | 20.08 | 2.91 |

The inverter's trip and the reset's strength each moved the spread by tenths of a ps. What moved it was the kind
of capacitance on m: an rvt gate, whose inversion charge between vdd and the trip falls with vdd and with Vt,
gives a D that is shorter at ss and cold; the switches' drains help the same way. More rvt fins narrow the
spread further but lengthen D, and the current must rise with them; above about 140 uA the pulses after the
first at ss_hot ran up to 0.6 ps shorter than the first.

Mismatch runs on the way (`python3 bench/rx_timing.py --corner C`, 30 copies; widths ps, rck's lowest peak):
f2: tt 17.21-19.14 (0.896), ss_hot 19.31-21.37 (0.911), ff_cold 16.24-18.23 (0.909), ff_hot 16.42-18.22
(0.930). p4: ss_hot 18.93-21.37 (0.896), ss_cold 18.24-20.32 (0.8997), ff_cold 16.62-18.53 (0.937); ff_hot
stopped in its operating point (doc/notes/223). At ss_hot p4's first pulse after the idle start ran 0.4 ps
longer on average than the others and a copy's pulses spread by 0.5-1.1 ps: the 3-fin lvt pmos did not bring
m back to vdd within the 58 ps that rck is low. Scratch runs with mismatch on one cell only (10 copies at tt):
tdd alone 0.28 ps sigma (f2), bias_rx alone 0.16 ps, wta alone 0.006 ps.

Under mismatch e2 gave 18.98-21.19 ps at ss_hot with rck's lowest peak at 0.890 of vdd, and 16.31-18.19 ps
at ff_cold (0.929). Set devices of 14 fins instead of 10 (k1) raised the peak at ss_hot on bench/tdd_pulse.sp
from 0.935 to 0.949 of vdd (19.75-20.18 ps; ff_cold 17.22-17.28); with also a 0.4 fF start-pulse capacitor
(k5) 0.958, but the spread grew to 3.17 ps (the set devices' drains slow rck's fall).

**Fix.** k1: rst inverter 16p slvt / 2n lvt, the keeper's pull-up released by rst, rvt gate of 20 fins on m,
160 uA, 200 fF on dbias, m recharged by a 4-fin slvt pmos, set devices 14 fins. Its figures are in
doc/notes/224.
