# 241 des: the slow latches' feedback with its q devices at x lost 29 bits

**Tried.** Before the lane's waves were read (doc/notes/240), the lost bit was taken for charge sharing: in
des_lats the feedback's clock devices sit at x, so when a closing edge turns them on x meets the inner node fn
or fp, which may still hold the other rail from the bit before. The feedback stacks were turned round (q devices
at x, clock devices at the rails; the same devices, fins and junction areas, so the same seeded draws).

**Result** (schematic, transistors; `python3 bench/des_keep.py --corner ss_hot --set wscale=2`, one copy on the
lane's seeds): 29 of 184 bits wrong, four latches (aa1, bb1, p2a, p7a) lost a bit (-338 mV from vdd/2), where
the cell before kept every bit (least 39.3 mV, aa1). CPU 137 s against 118 s.

**Cause.** The bits are lost when the latch closes on a write not yet through its output inverter (doc/notes/240):
q still has the old level, so its device at x is fully on and the clock device at the rail puts the whole rail
behind it; with the clock device at x the same fight goes through a half-charged inner node. Charge sharing does
occur (a 0 just written in aa1 bumps from 0.06 to 0.17 V when c3b falls), but it is the smaller part.

**Fix.** The feedback order of des_lats is kept; the write is made faster instead (doc/notes/242).
