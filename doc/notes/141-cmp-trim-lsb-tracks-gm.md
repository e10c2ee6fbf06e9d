# 141 cmp: a trim LSB that did not follow the pair's gm, and a range short of 4 sigma

**Failure.** The trim LSB was a fixed current (1.0 uA, from bias_rx's replica of the lvt base cell) over the pair's
gm, while the tail (a single slvt device on the same gate line) moved with the corner. The LSB spread 0.79 mV
(ff_cold) to 1.67 mV (ss_hot), and the smaller end of the range covered 3.1-5.0 sigma of the raw offset (design
review R9; 44 mV at ff_cold against a raw sigma of 14.3 mV).

**Cause.** LSB = I_unit / gm = (I_unit / I_tail) x 2 / (gm/ID): with the tail in another flavour and length than the
unit, I_unit / I_tail carried the whole corner spread of the tail current (a factor ~1.5) on top of gm/ID's.

**Fix.** The tail is made of the DAC's own cell: 112 copies of the 4-stack of pmos_slvt 1 fin, on the same gate line,
and bias_rx's replica is eight of the same cells at 10 uA (1.25 uA a cell, 140 uA a tail). I_tail / I_unit = 112 at
every corner up to the Vds of the two, so LSB = 2 / (112 gm/ID) follows only the pair's gm/ID. The raw offset is
smaller too: the pair runs at gm/ID ~17.5 with 40 fins (sigma(Vt) 2.7 mV a device) and the loads' and mirrors'
mismatch refers to the input through gm_load / gm_pair ~0.6-0.85 (it was ~1). Figures: doc/notes/143.
