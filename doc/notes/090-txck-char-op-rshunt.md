# 090 bench/txck_char.sp: the operating point at 0 C, fixed with rshunt

**Failure.** `python3 bench/crossings.py --blocks txck_char --corners ss_cold_hv` (and ff_cold_rc) stopped at the
transient's operating point: "Transient op failed, timestep too small", "trouble with node ck6g4i", every node NaN,
no figure.

**Cause.** The bench, not txck: txck drives ser and enc on their real loads, and at the operating point the three
clock sources sit at 0 V, so half of ser's and enc's static latches are closed bistable loops, as in doc/notes/052
for des (not checked node by node). With BSIM-CMG the Newton iteration from the all-zero start goes to NaN at 0 C;
the stepping methods do not recover it. tt, the hot corners and the hot crossings converged without help.

**Fix.** bench/txck_char.sp sets `.options rshunt=1e10` (10 G from every node to ground, at most 74 pA a node at
0.735 V). The bench now runs at all four crossings and the five locked corners, and passes the duty-cycle bound
(|high time - T/2| <= 2 ps on ck6g4 and ck6g4b) at each. The shunts move no figure: over all 18 figures of the
bench the runs with and without them differ by at most 0.00015 ps at tt, 0.00027 ps at ss_hot and 0.00010 ps at
ff_hot; without them ss_cold and ff_cold fail their operating point as the two cold crossings did ("Dynamic gmin
stepping failed"), so the bench had not run there before. ff_hot_lv and ss_hot_rc without the option are the
figures of doc/crossings.md before this change (four digits). (`python3 -m toril.spicerun bench/txck_char.sp
--corner C`, and the same deck without the two option lines; `python3 bench/crossings.py --blocks txck_char
--corners C` for the crossings)

| corner | dcd_ck6g4_ps with / without | dcd_ck6g4b_ps with / without | d6r_ps with / without | d6f_ps with / without |
|---|---|---|---|---|
| tt | 0.398 / 0.397 | -0.691 / -0.691 | 30.584 / 30.584 | 30.982 / 30.982 |
| ss_hot | 1.490 / 1.490 | -1.685 / -1.684 | 40.528 / 40.529 | 42.018 / 42.018 |
| ss_cold | 0.843 / no op | -1.191 / no op | 37.549 / no op | 38.393 / no op |
| ff_hot | 0.198 / 0.198 | -0.305 / -0.305 | 26.591 / 26.591 | 26.789 / 26.789 |
| ff_cold | -0.002 / no op | -0.269 / no op | 24.598 / no op | 24.596 / no op |
| ss_cold_hv | 0.526 / no op | -0.712 / no op | 33.961 / no op | 34.487 / no op |
| ff_hot_lv | 0.379 / 0.379 | -0.610 / -0.6099 | 28.878 / 28.88 | 29.257 / 29.26 |
| ss_hot_rc | 1.396 / 1.396 | -1.612 / -1.612 | 39.192 / 39.19 | 40.589 / 40.59 |
| ff_cold_rc | 0.008 / no op | -0.272 / no op | 25.287 / no op | 25.294 / no op |
