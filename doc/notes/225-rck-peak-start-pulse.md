# 225 rck's peak under mismatch: the start pulse, not the keeper

In the mismatch run of the receive timing path at ss_cold, rck peaked at 0.896 of vdd against the 0.9 that
design review R13 asks (`python3 bench/rx_timing.py --corner ss_cold`, 30 seeded copies, schematic).

## Cause
The low peaks were all in copy 22, on pulses started by wire B only (0.896-0.907), while its pulses started by A
and C peaked at 0.97. A deck of copies 1 and 22 alone, with the start pulses, rckk, kp, rst and m written out,
showed why. In copy 22, sbb fell only to 0.26 of vdd and began to rise 2 ps early. rck was 0.80 of vdd when the
set device let go, and from there the keeper took it up by about 1 % of vdd a picosecond, too slowly to reach
0.9 before rst rose. The start pulse's length comes from one 1-fin inverter into 0.3 fF, whose devices carry
17 mV of Vt sigma, so one wire's pulse in one copy can be short.

## Tried
Each run is the same command at ss_cold with the first 23 copies (copy 22 is the worst).

| change | lowest peak / vdd | rck width max (ps) |
|---|---|---|
| none | 0.896 | 20.07 |
| keeper pull-up 2-stack slvt 4 fins | 0.901 | 19.98 |
| keeper pull-up 2-stack lvt 8 fins | 0.899 | 21.20 |
| keeper pull-up 2-stack slvt 12 fins, rckk inverter slvt | 0.927 | 21.61 |
| keeper pull-up 2-stack slvt 8 fins, start delay 0.35 fF | 0.933 | 20.71 |
| start delay inverters 2 fins into 0.5 fF | 0.624, 9 divider errors | 67.04 |
| start delay 0.4 fF (1-fin inverters as before) | 0.950 | 19.63 |

A stronger keeper helps little and widens the pulse, because rckk falls slowly and the keeper then fights the
reset. The 2-fin delay inverter made every start pulse shorter and the peaks lower.

## Fix
Cda, Cdb and Cdc are now 0.4 fF. The set device stays on until rck is near the rail in every copy, and the pulse
still ends before rst rises. With all 30 copies, the same command at five corners gives:

| corner | lowest peak / vdd | rck width min-max (ps) | sampling edge after rdat (ps) | errors |
|---|---|---|---|---|
| tt | 0.957 | 17.10-18.72 | 22.55-30.05 | 0 |
| ss_hot | 0.934 | 19.28-21.40 | 25.07-35.64 | 0 |
| ss_cold | 0.950 | 18.30-20.15 | 23.66-33.37 | 0 |
| ff_hot | 0.961 | 16.73-18.27 | 22.37-28.56 | 0 |
| ff_cold | 0.968 | 16.38-18.14 | 21.64-27.44 | 0 |

Before, the peaks were 0.896-0.933 of vdd and the widths 16.40-21.27 ps. The widest pulse at ss_hot moved
0.14 ps wider, which leaves 0.60 ps to the project's 22 ps.
