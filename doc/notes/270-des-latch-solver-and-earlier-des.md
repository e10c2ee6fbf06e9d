# 270 bench/des_latch.sp: KLU against Sparse 1.3, and the des before note 130

This was kept as a comment in bench/des_latch.sp until the deck's comments were cut to labels. It records no
failure. The deck runs on KLU (`.options klu`). Sparse 1.3 was run on the same deck without that line, its log
naming SPARSE 1.3 (`python3 -m toril.spicerun build/run/des_latch_sparse.sp --corner C --out
build/run/des_latch_sparse-C`), and KLU with `python3 -m toril.spicerun bench/des_latch.sp --corner tt --out
build/run/des_latch-tt`. Figures in ps (schematic, transistors), CPU in s:

| corner | solver | ck6g4r rise / fall | setup, rise d1 d0 / fall d1 d0 | hold, rise d1 d0 / fall d1 d0 | CPU s |
|---|---|---|---|---|---|
| tt | KLU | 97.96 / 177.57 | -0.47 1.17 / 2.27 1.72 | -0.47 1.17 / -1.02 -1.56 | 1556 |
| tt | Sparse | 97.96 / 177.57 | -0.47 1.17 / 2.27 1.72 | -0.47 1.17 / -1.02 -1.56 | 1635 |
| ss_hot | KLU | 107.2 / 187.0 | 0.6 1.7 / 2.8 1.7 | -1.0 0.1 / -1.0 -2.1 | |
| ss_hot | Sparse | 107.19 / 187.04 | 0.63 1.72 / 2.81 1.72 | -1.02 0.08 / -1.02 -2.11 | 1756 |

KLU at ss_hot is the deck's corner table (same deck and cells, not run again). The solvers give the same figure
in every case at tt, and agree to their printed digits at ss_hot.

The des before doc/notes/130 gave setup 6.6, hold 0.6 and window 7.3 ps on this deck at ss_hot.
