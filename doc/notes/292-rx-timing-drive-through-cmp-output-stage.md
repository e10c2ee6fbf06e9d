# 292 rx_timing: wta driven through a stand-in of the comparator's output stage

**Failure.** The receive timing mismatch run drove the three wta inputs of all 30 copies from three ideal PWL
sources with 10 ps ramps (design review R18): no source impedance, edges faster than a comparator's, and one net
for 30 wta copies.

**Cause.** The run was built from the blocks' rx_back deck, which drives one wta the same way.

**Fix.** Each copy has its own three stand-ins of cmp's output stage: the cell's output inverter (pmos_lvt and
nmos_lvt of 4 fins, junction areas by the rule) and its out net's wire load (0.15 fF times wscale times cfac),
so every wta sees the comparator's own source impedance, which moves with the corner, and no copy loads
another. Their gate is x, cmp's decision node, as a full-swing ramp of 30 ps from the same three sources. In
one comparator into a wta at 20 mV overdrive (a scratch deck, not kept; schematic), x took 32.8 ps from 0.46 to
0.2 V at tt and cmp's out had 20-80 % edges of 14.2 / 17.3 ps at tt (fall / rise), 27.8 / 27.8 ps at ss_hot
and 10.5 / 14.1 ps at ff_cold. The stand-in gives 9.4 / 12.5 ps at ss_hot with doubled wires in the run, between
the old ramps (6 ps) and a comparator at 20 mV; the lane's comparators see 85-142 mV of eye, so their edges are
faster than at 20 mV. Each copy's decision times are now read from its own comparator outputs (the later of a
transition's two through vdd/2), 6-7 ps after the ramps' own, and every window of the run is taken from them.

With the old cells (9fbb92b) and the new drive, `python3 bench/rx_timing.py --corner C --wscale 2` (30 copies,
schematic) gave at ss_hot 20.41-23.00 ps (20.48-23.02 before), rck's lowest peak 0.941 of vdd, no rck, rdat or
hold error, and at ss_cold 19.45-21.65 ps, 0.964; the divider counted as in note 290.
