# 232 tdd: hold chains tried for the hold race at ss_hot with doubled wire loads

**Failure.** With the 2-fin pull-ups of doc/notes/168 into 1.5 fF the hold node of a one-UI winner reaches 0.9 vdd
only 63.0 ps after its winner rises at ss_hot with doubled wires (rx_back deck of the blocks bench, schematic), and
a long winner's hold lasts 73.9-77.6 ps after it falls, so the term of the wire after next needs a 45.4 ps win of
the wire between. The hold-race term (doc/notes/231) needs both under about 40 ps there.

**Tried** (scratch copies of spice/tdd.sp, only Nf*p, Nf*n, Cf*, Ng*; the rx_back deck at ss_hot, wscale 2, with
tdd's hold nets saved; ps; win need = the larger of the charge and the stale need of bench/blocks.py hold_needs,
the pulse = the right direction term's pulse at vdd/2, shortest of the 14 transitions):

| pull-up fins / switch fins / Cf / ga fins | hold after the fall | stale need | charge need (at wX's fall) | right pulse | rck delay | result |
|---|---|---|---|---|---|---|
| 2 / 2 / 1.5 fF / 1 (the cell before) | 73.9-77.6 | 45.4 | 74.8 | 43.9 | 64.4-68.6 | a one-UI winner's node never full |
| 4 / 4 / 0.7 fF / 2 | 57.2-58.8 | — | — | 18 | — | rdat 1 after a ccw pulse at transition 3 |
| 4 / 4 / 1.0 fF / 1 | 67.1-68.7 | — | — | — | 66.3-70.5 | WWx up 54 ps after its winner |
| 6 / 2 / 1.2 fF / 2 | 71.6-73.2 | 40.3 | 47.7 | 39.5 | 66.0-70.3 | charge too slow |
| 6 / 1 / 0.8 fF / 2 | 77.9-79.4 | 47.1 | 43.7 | 46.8 | 65.6-69.9 | the 1-fin switch adds 12 ps of hold |
| 8 / 2 / 0.6 fF / 2 | 65.6-67.3 | 33.4 | 41.7 | 30.9 | 67.2-71.4 | wan's load: rck 2.8 ps later |
| 4 / 1 / 0.3 fF / 1 | 68.1-69.7 | 38.1 | 41.1 (26.6 at wXn) | 37.0 | 65.0-69.1 | stale need 38.1 |
| 4 / 2 / 0.5 fF / 1 | 63.5-65.1 | 33.0 | 29.7 at wXn | 30.7 | 65.4-69.6 | too short under mismatch (note 234) |
| 4 / 2 / 0.8 fF / 1 (kept) | 68.4-70.0 | 38.0 | 33.1 at wXn | 36.9 | 65.3-69.5 | kept |

1. Shorter holds end the stale term sooner but shorten the right term's pulse as much: the pulse must keep rdat's
   latch set, and its need lies between 18 ps (rdat wrong) and 30.7 ps (rdat right) at ss_hot with doubled wires
   (the latch's NOR pair after ccw's two inverters, 24 ps, takes 32 ps from ccwd's rise to rdatb's in the cell
   before); under mismatch 0.5 fF was too short (doc/notes/234), so the kept cell's hold is about 5 ps longer.
2. More pull-up fins load wan, the input inverter's output that also drives the start pulse: 8 fins put rck 2.8 ps
   later; 4 fins and a smaller capacitor charge as fast for 1.0 ps.
3. A 1-fin switch lengthens the hold by 12 ps (the switch, not the 40 uA mirror, then sets the fall).

**Fix** (spice/tdd.sp): Nfap, Nfbp, Nfcp 4 fins, Cfa, Cfb, Cfc 0.8 fF (0.5 fF first, doc/notes/234); the switch,
ga, WWx and the mirror as before. Runs with it: doc/notes/233.
