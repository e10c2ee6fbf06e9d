# 091 cmp: delay and spread over the plan's budget at the other corners and the crossings

**Failure.** doc/notes/083 found the comparator's worst delay 25.9 ps and spread 8.1 ps at tt against the plan's 20
and 4 ps. At the other four locked corners and the four crossings the bench misses the same two bounds everywhere;
ff_cold and ff_cold_rc come closest. Power stays within 0.35 mW. Schematic (transistors), 28 cases each, code 0:

| corner | cmp_delay_ps | worst case | cmp_delay_min_ps | cmp_delay_spread_ps | cmp_power_mw | cmp_bad_cases |
|---|---|---|---|---|---|---|
| tt | 25.89 | ff75_cm300 | 17.76 | 8.13 | 0.249 | 0 |
| ss_hot | 35.90 | ff75_cm300 | 19.97 | 15.93 | 0.182 | 0 |
| ss_cold | 32.98 | ff75_cm300 | 16.95 | 16.03 | 0.185 | 0 |
| ff_hot | 24.15 | fr75_cm150 | 9.31 | 14.83 | 0.309 | 2 (doc/notes/092) |
| ff_cold | 20.19 | fr75_cm300 | 14.29 | 5.90 | 0.327 | 0 |
| ss_cold_hv | 28.01 | ff75_cm300 | 18.57 | 9.44 | 0.254 | 0 |
| ff_hot_lv | 25.80 | fr75_cm300 | 15.42 | 10.38 | 0.243 | 0 |
| ss_hot_rc | 35.22 | ff75_cm300 | 19.63 | 15.59 | 0.182 | 0 |
| ff_cold_rc | 20.52 | fr75_cm300 | 14.50 | 6.02 | 0.327 | 0 |

(`python3 -m toril.spicerun bench/cmp_delay.sp --corner C --out build/run/cmp_delay-C` for the locked corners;
`python3 bench/crossings.py --blocks cmp_delay --corners C` for the crossings; the tt row, run again the same way,
repeats doc/notes/083's figures to the last digit.)

**Cause.** The block (the 28 cases are the plan's), not analysed in full. What the runs show: the worst case at
every slow corner is ff75_cm300 (full swing, 75 mV final overdrive, crossing CM 0.30 V, out falling) and the best
there is hr150_cm150, so the spread lies between the top and the bottom of the input common-mode range as much as
between the overdrives; the slow corners at 0.665 V (ss_hot, ss_hot_rc) are the worst, ss_cold_hv at 0.735 V is 5
ps faster than ss_cold. A DC sweep of one comparator with +-37.5 mV about the CM (build/run/cmp_delay-trip/
tail.sp) shows why the top of the range is slow: the PMOS tail's Vsd (vdd - the pair's source) falls from 0.195 to
0.100 V between CM 0.15 and 0.30 V at tt, and the comparator's current (tail and mirrors) from 395 to 263 uA; at
ss_hot from 0.172 to 0.094 V and 309 to 200 uA; at ss_cold_hv 0.202 to 0.107 V and 381 to 260 uA; at ff_cold 0.234
to 0.124 V and 477 to 353 uA. At the top of the range the tail is left about 0.1 V and the current, and with it the
pair's gm, drops by a third (the tail's saturation margin itself was not measured). cmp_power_mw (one comparator
toggling at CM 0.225 V) is 0.18 mW at ss_hot against the 0.35 mW bound, so there is room to spend current or
headroom.

**Fix.** None here (the cell is not this note's to change). The lane carries PRBS7 with no error at the five locked
corners with this comparator; the figures above are what the timing margin and the statistical model's
crossing-time term must take. The signoff/pending row cmp_delay_budget should carry them.
