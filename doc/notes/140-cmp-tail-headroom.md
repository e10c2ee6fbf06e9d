# 140 cmp: the input stage ran out of headroom at the top of its input range

**Failure.** The PMOS slvt pair (16 fins a side, ~6 uA/fin, gm/ID ~10, |Vgs| ~0.32 V) left its 30-fin tail about
0.1 V at CM 0.30 V and 0.665 V (0.094 V at ss_hot, doc/notes/091), and the comparator's current fell by a third
there. The delay spread was 16 ps at ss, and the offset moved with the common mode (design review R8).

**Cause.** vdd - CM_top - |Vgs(pair)| is all the tail gets; at gm/ID 10 the pair took 0.32 V of it.

**Fix.** The pair in weak inversion: 40 fins a side at 70 uA (1.75 uA/fin, gm/ID ~17.5 in doc/tables/gmid_tt.md,
|Vgs| 0.20-0.25 V). The tail is 112 copies of the trim DAC's base cell (4-stack of pmos_slvt 1 fin, 1.25 uA each,
deep weak inversion, saturated from a few UT), so it needs less Vsd than the old tail at gm/ID ~10 and its current
is a fixed multiple of the DAC unit's (doc/notes/141). An operating point with inp = inn (schematic,
build/run/op-C/deck.sp, an experiment run by `python3 -m toril.spicerun build/scratch/op.sp --corner C`) gives the
tail's Vsd at CM 0.30 V: 0.161 V at ss_hot (tail current 4 % below its value at CM 0.15 V), 0.169 V at tt,
0.118 V at ss_cold (current 17 % below), against 0.094 V at ss_hot before. ss_cold is now the tightest corner:
its pair needs 0.25 V of |Vgs| at 0 C.
