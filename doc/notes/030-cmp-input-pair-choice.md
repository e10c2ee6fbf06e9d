# 030 Comparator input pair: why PMOS slvt (and not NMOS)

Failure avoided, from the tables before any circuit (doc/tables/gmid_tt.md, python3 bench/gmid.py --corner tt).
The inputs sit at 0.10-0.35 V. An NMOS pair at a useful gm/ID of 12-15 needs Vgs 0.30-0.36 V (slvt 0.265-0.295,
lvt 0.33-0.355), so its common source would sit at -0.2..+0.05 V: no room for a tail, and a tail-less pair
moves its current ~e^(dVcm/(n UT)) with the common mode (well over x10 from 0.15 to 0.30 V). PMOS: pmos_slvt at gm/ID 10-12
needs |Vgs| 0.295-0.325 V, so the source sits at 0.40-0.67 V and a slvt tail keeps >= 0.08 V at CM 0.30 V at tt;
slvt rather than lvt for that headroom and its higher fT (218 against 199 GHz at gm/ID 10).
The loads are nmos_slvt diodes (Vgs ~0.31 V): the pair keeps ~0.1 V of Vsd at CM 0.1 V. Resistor loads would
sit lower but give no current to mirror into a rail-to-rail decision node.
First cut at tt: tail 30 fins (~195 uA), pair 16 fins a side (~97 uA, gm/ID ~10), 12-fin loads, 1:1 mirrors
onto x, one lvt inverter. At CM 0.30 V and ss (0.665 V) the tail is near triode: not checked yet.
